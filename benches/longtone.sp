* issel_ota floating-gate drift under a long 75 mV tone at 30 Hz
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

XBIAS vdd 0 iref vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vbpc vbnc vpr vpr2 issel_bias

VIN ins vcms SIN(0 75m 30)
RIN ins inp 10k
XDUT vdd 0 t1 inp out vcm vbpc vbnc vpr vpr2 vdd out issel_ota
CL out 0 4p

.include benches/floating_wells.inc

.control
save v(xdut.fgp) v(inp)
tran 100u 30 0 200u
let drift = 1000 * (v(xdut.fgp) - v(inp))
meas tran drift_10s_mv avg drift from=9 to=10
meas tran drift_30s_mv avg drift from=29 to=30
.endc
.end
