* issel_ota floating-gate walk under the largest 10 Hz swing of each kind of input, floating gates free
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

XBIAS vdd 0 iref vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vbpc vbnc vpr vpr2 issel_bias

* IN at 100 mV (codes 00 and 01), a band-pass node at 181 mV (code 01 with
* 100 mV in) and OUT at 300 mV as the load OTAs' feedback input (code 10 with
* 75 mV in)
* the tone sits at the band's lower edge: at the peaks the pseudo-resistors
* conduct tens of times their small-signal value, the bootstraps turn
* resistive and the walk grows toward low frequency (10.3 mV after 60 s at
* 10 Hz against 3.3 mV after 20 s at 30 Hz at typical under the 300 mV drive)
VIN1 in1 vcms dc 0 sin(0 100m 10)
VIN2 in2 vcms dc 0 sin(0 181m 10)
VIN3 in3 vcms dc 0 sin(0 300m 10)
RIN1 in1 inp1 10k
RIN2 in2 inp2 10k
RIN3 in3 inp3 10k
XIN vdd 0 t1 inp1 inn1 vcm vbpc vbnc vpr vpr2 vdd out1 issel_ota
XBP vdd 0 t2 inp2 inn2 vcm vbpc vbnc vpr vpr2 vdd out2 issel_ota
XOUT vdd 0 t3 inp3 inn3 vcm vbpc vbnc vpr vpr2 vdd out3 issel_ota

* each loop closed at dc through LF and opened at the tone by CF and CO, as in
* benches/ota.sp, so the outputs stay at rest
LF1 out1 inn1 1e12
LF2 out2 inn2 1e12
LF3 out3 inn3 1e12
CF1 inn1 vcm 1
CF2 inn2 vcm 1
CF3 inn3 vcm 1
CO1 out1 0 1
CO2 out2 0 1
CO3 out3 0 1

* two of 30 samples at slow stopped 7.5 us into the record with too small a
* timestep at the VPR2 follower of issel_bias under trapezoidal steps; gear
* integration runs them through
.option method=gear

* the gates start from the operating point and walk with the midpoints' and
* gates' own dynamics, slowest at the slow corner; in a 120 s record (make
* walklong) OUT's gate moves 0.1 mV or less after 60 s at every corner.
* A trial-level hold on the gate alone does not shorten this, because the
* midpoint well MP and the pair's gate GP settle in seconds and both shift
* the gate's level

* the kit's body-resistor network stays on here, unlike every other deck:
* switched off on the floating wells, the slow corner's record stopped
* with too small a timestep at a dump cascode's source within 4 s, under
* gear with abstol, maxord or reltol changed as well, while with it on the
* operating point converges and the record runs at every corner and sample

.control
save v(inp1) v(inp2) v(inp3) v(xin.fgp) v(xbp.fgp) v(xout.fgp)
* 50 points a period agreed with 250 within 0.16 mV over 20 s, while 25
* move the settled walk by up to 0.46 mV
tran 2m 60 0 2m
write prwalk.raw v(inp1) v(inp2) v(inp3) v(xin.fgp) v(xbp.fgp) v(xout.fgp)
.endc
.end
