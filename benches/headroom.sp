* issel_core output swing at the largest input of each code, meant for 1.35 V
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

* tone through the source impedance; the code is held on EN as the logic
* leaves it, and each code gets the largest input of the port table times
* scale, which a sweep lowers to find the range that the output can carry
.param scale=1 amp=0.1 en0=1 en1=0 en2=0
BIN ins vcms V=scale * amp * sin(2 * pi * 30 * time)
RIN ins in 10k
VEN0 en0 0 {vdd * en0}
VEN1 en1 0 {vdd * en1}
VEN2 en2 0 {vdd * en2}

XDUT vdd 0 iref in vcm en0 en1 en2 vdd out issel_core
CL out 0 2p

.include benches/floating_wells.inc

.control
save v(out)
* code 01 at 100 mV times scale
tran 10u 0.35 0 20u
write headroom_01.raw v(out)
* code 10 at 75 mV times scale
alterparam amp=0.075
alterparam en1=1
reset
foreach device $wells
  altermod $device rbodymod=0
end
tran 10u 0.35 0 20u
write headroom_10.raw v(out)
* code 11 at 37 mV times scale
alterparam amp=0.037
alterparam en2=1
reset
foreach device $wells
  altermod $device rbodymod=0
end
tran 10u 0.35 0 20u
write headroom_11.raw v(out)
.endc
.end
