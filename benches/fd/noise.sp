* issel_corefd noise at code 00, referred to the differential input, with its split by block and kind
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

* balanced drive from one source, so that noise refers to the differential input
VIN drive 0 dc 0 ac 1
EINP insp vcms drive 0 0.5
EINN insn vcms drive 0 -0.5
RINP insp inp 10k
RINN insn inn 10k

XDUT vdd 0 iref inp inn vcm 0 0 0 vdd outp outn issel_corefd
CLP outp 0 2p
CLN outn 0 2p

.include benches/floating_wells.inc

.control
noise v(outp,outn) vin lin 121 10 70 1
setplot noise2
write noise_split.raw all
noise v(outp,outn) vin dec 20 1 1k
setplot noise3
write noise.raw frequency inoise_spectrum
.endc
.end
