* issel Verilog-A model in transient: a tone at IN, with an interferer beside it

.param amp=75m freq=30 amp2=0 freq2=1k tstep=50u tstop=1.5

VCMS vcms 0 0.45
RCM vcms vcm 10k
VIN ins vcms dc 0 sin(0 {amp} {freq})
VIN2 ins2 ins dc 0 sin(0 {amp2} {freq2})
RIN ins2 in 10k
NDUT in vcm out filter
CL out 0 2p

.tran {tstep} {tstop} 0 {tstep}

.control
run
write tone.raw v(out) v(in)
.endc
.end
