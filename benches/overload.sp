* issel_core overload recovery: 100 mV at code 11 for 1 s, then a 5 mV tone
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

* the step falls on a zero crossing of the 26.5 Hz tone; the reference run
* keeps the 5 mV tone throughout
.param overload=1
BSIG ins vcms V=(time < 1 ? 0.005 + overload * 0.095 : 0.005) * sin(2 * pi * 26.5 * time)
RIN ins in 10k

XDUT vdd 0 iref in vcm vdd vdd vdd vdd out issel_core
CL out 0 2p

.include benches/floating_wells.inc

.control
save v(out) v(in)
tran 20u 2.5 0 100u
write overload.raw v(out) v(in)
alterparam overload=0
reset
foreach device $wells
  altermod $device rbodymod=0
end
tran 20u 2.5 0 100u
write overload_ref.raw v(out) v(in)
.endc
.end
