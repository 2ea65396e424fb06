* issel_corefd harmonic distortion: 75 mV differential peak at 30 Hz, code 00
.include spice/issel_biquadfd.spice
.include spice/issel_biquad_capsfd.spice
.include spice/issel_gainfd.spice
.include spice/issel_corefd.spice

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

* balanced tone through the source impedance on each pin
VIN drive 0 SIN(0 75m 30)
EINP insp vcms drive 0 0.5
EINN insn vcms drive 0 -0.5
RINP insp inp 10k
RINN insn inn 10k

* code 00: enables held low by the logic's reset state
XDUT vdd 0 iref inp inn vcm 0 0 0 vdd outp outn issel_corefd
CLP outp 0 2p
CLN outn 0 2p

* differential probe around VCM, no load on the pins
EOUT out vcm outp outn 1

.include benches/floating_wells.inc

.control
save v(out)
tran 100u 0.35 0 100u
write thd.raw v(out)
.endc
.end
