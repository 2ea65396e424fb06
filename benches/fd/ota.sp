* issel_otafd as gm2 of a biquad with issel_cmfb as its load: transconductance, output conductance, input capacitance and operating point

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

XBIAS vdd 0 iref vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vbpc vbnc vpr vpr2 issel_bias
XBIASFD vdd 0 iref vbnc vbf issel_biasfd

* input through the source impedance
VIN ins vcms dc 0 ac 1
RIN ins inp 10k

* the differential loop is closed at DC through LF, from OUTP to INN, and
* opened in AC by CF and the output shorts; the load's CMFB holds OUTN
XDUT vdd 0 t1 inp inn vcm vbpc vpr vpr2 vdd outp outn issel_otafd
XLOAD vdd 0 iref vbf vbnc vcm outp outn issel_cmfb
LF outp inn 1e12
CF inn vcm 1
VSCP outp scp dc 0 ac 0
CSCP scp 0 1
VSCN outn scn dc 0 ac 0
CSCN scn 0 1
CLP outp 0 2p
CLN outn 0 2p

.include benches/floating_wells.inc

.control
save all
op
let outp_off = abs(v(outp) - 0.45)
let outn_off = abs(v(outn) - 0.45)
if outp_off > 0.15 or outn_off > 0.15
  echo "ERROR: operating point did not settle (outp = $&v(outp), outn = $&v(outn))"
  quit 1
end
let out_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "out_cm_mv = $&out_cm_mv"
let fgp_mv = 1000 * abs(v(xdut.fgp) - v(inp))
let fgn_mv = 1000 * abs(v(xdut.fgn) - v(inn))
let fg_offset = (fgp_mv + fgn_mv + abs(fgp_mv - fgn_mv)) / 2
echo "fg_offset_mv = $&fg_offset"
let tail_vsd = 1000 * (v(vdd) - v(t1))
echo "tail_vsd_mv = $&tail_vsd"

* differential transconductance and input capacitance at the centre frequency
ac lin 1 26.5 26.5
let gm = abs(i(vscp) - i(vscn)) / abs(v(inp))
let gm_nav = 1e9 * gm
echo "gm_nav = $&gm_nav"
set gm_value = $&gm
let alpha = abs(v(xdut.fgp)) / abs(v(inp))
echo "alpha = $&alpha"
let iin = (v(ins) - v(inp)) / 10k
let cin_pf = 1e12 * imag(iin / v(inp)) / (2 * pi * 26.5)
echo "cin_pf = $&cin_pf"

* output conductance of one node, from a differential output voltage with the input at rest
alter vin acmag=0
alter vscp acmag=0.5
alter vscn acmag=0.5
alter vscn acphase=180
ac lin 1 26.5 26.5
let gout = abs(real(i(vscp) - i(vscn)))
let gain_a = $gm_value / gout
echo "gain_a = $&gain_a"
.endc
.end
