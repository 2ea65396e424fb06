* issel_core harmonic distortion: 75 mV peak at 30 Hz, code 00
.include spice/issel_biquad.spice
.include spice/issel_biquad_caps.spice
.include spice/issel_gain.spice
.include spice/issel_core.spice

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

* tone through the source impedance
VIN ins vcms SIN(0 75m 30)
RIN ins in 10k

* code 00: enables held low by the logic's reset state
XDUT vdd 0 iref in vcm 0 0 0 vdd out issel_core
CL out 0 2p

.include benches/floating_wells.inc

.control
save v(out) v(in)
tran 100u 0.35 0 100u
write thd.raw v(out)
.endc
.end
