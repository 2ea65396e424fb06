* issel_ota as gm2 of a biquad: transconductance, output conductance, input capacitance and operating point

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

XBIAS vdd 0 iref vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vbpc vbnc vpr vpr2 issel_bias

* input through the source impedance
VIN ins vcms dc 0 ac 1
RIN ins inp 10k

* the loop is closed at DC through LF and opened in AC by CF and CSC
XDUT vdd 0 t1 inp inn vcm vbpc vbnc vpr vpr2 vdd out issel_ota
LF out inn 1e12
CF inn vcm 1
VSC out sc dc 0 ac 0
CSC sc 0 1
CL out 0 4p

* pseudo-resistor probe, idle except in its own run
IPR 0 xdut.fgp dc 0 ac 0

.include benches/floating_wells.inc

.control
save all
op
if (abs(v(out) - 0.45) > 0.15)
  echo "ERROR: operating point did not settle (out = $&v(out))"
  quit 1
end
let fgp_mv = 1000 * abs(v(xdut.fgp) - v(inp))
let fgn_mv = 1000 * abs(v(xdut.fgn) - v(inn))
let fg_offset = (fgp_mv + fgn_mv + abs(fgp_mv - fgn_mv)) / 2
echo "fg_offset_mv = $&fg_offset"
let tail_vsd = 1000 * (v(vdd) - v(t1))
echo "tail_vsd_mv = $&tail_vsd"

* transconductance, alpha and input capacitance at the centre frequency
ac lin 1 26.5 26.5
let gm = abs(i(vsc)) / abs(v(inp))
let gm_nav = 1e9 * gm
echo "gm_nav = $&gm_nav"
set gm_value = $&gm
let alpha = abs(v(xdut.fgp)) / abs(v(inp))
echo "alpha = $&alpha"
set alpha_value = $&alpha
let iin = (v(ins) - v(inp)) / 10k
let cin_pf = 1e12 * imag(iin / v(inp)) / (2 * pi * 26.5)
echo "cin_pf = $&cin_pf"

* output conductance with the input at rest
alter vin acmag=0
alter vsc acmag=1
ac lin 1 26.5 26.5
let gout = abs(real(i(vsc)))
let gain_a = $gm_value / gout
echo "gain_a = $&gain_a"

* floating-gate zero and pseudo-resistor
alter vsc acmag=0
alter vin acmag=1
ac dec 20 1e-4 10
let h = abs(v(xdut.fgp)) / abs(v(inp))
let h_zero = 1.414 * $alpha_value
meas ac fg_zero_hz when h=h_zero
alter vin acmag=0
alter ipr acmag=1
ac lin 1 1e-6 1e-6
let pr_tohm = 1e-12 * abs(v(xdut.fgp))
echo "pr_tohm = $&pr_tohm"
.endc
.end
