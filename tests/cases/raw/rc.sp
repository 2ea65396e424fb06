* rc low-pass for the raw file reader tests
vin in 0 dc 0 ac 1 sin(0 0.1 30)
r1 in out 1k
c1 out 0 1u

.control
ac dec 10 1 1k
write rc_ac.raw v(out) v(in)
tran 0.5m 100m
write rc_tran.raw v(out) v(in)
noise v(out) vin dec 10 1 1k
setplot noise1
write rc_noise.raw inoise_spectrum

set filetype=ascii
setplot ac1
write rc_ac_ascii.raw v(out) v(in)
setplot tran1
write rc_tran_ascii.raw v(out) v(in)
setplot noise1
write rc_noise_ascii.raw inoise_spectrum
.endc
.end
