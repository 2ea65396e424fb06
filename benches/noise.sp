* issel_core input-referred noise at code 00, with its split by block and kind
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

VIN ins vcms dc 0 ac 1
RIN ins in 10k

XDUT vdd 0 iref in vcm 0 0 0 vdd out issel_core
CL out 0 2p

.include benches/floating_wells.inc

.control
noise v(out) vin lin 121 10 70 1
setplot noise2
write noise_split.raw all
noise v(out) vin dec 20 1 1k
setplot noise3
write noise.raw frequency inoise_spectrum
.endc
.end
