* issel_core band-pass response at code 00, for the model's comparison

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

* signal through the source impedance
VIN ins vcms dc 0 ac 1
RIN ins in 10k

* code 00 from a kit buffer, RST_N high
XB0 0 0 0 vdd vdd en0 sky130_fd_sc_hd__buf_1
XDUT vdd 0 iref in vcm en0 en0 en0 vdd out issel_core
CL out 0 2p

* KLU, as in the ac bench
.option klu

.include benches/floating_wells.inc

.control
save v(out) v(in) v(xdut.bp1) v(xdut.bp2)
op
* an output far off VCM means a false operating point, not an offset
let out_off = abs(v(out) - 0.45)
let bp1_off = abs(v(xdut.bp1) - 0.45)
let bp2_off = abs(v(xdut.bp2) - 0.45)
if out_off > 0.15 or bp1_off > 0.15 or bp2_off > 0.15
  echo "ERROR: operating point off VCM"
  quit 1
end
ac dec 50 0.1 10k
write filter.raw v(out) v(in)
.endc
.end
