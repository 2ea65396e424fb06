.include spice/issel_biquadfd.spice
.include spice/issel_biquad_capsfd.spice
.include spice/issel_gainfd.spice
.include spice/issel_corefd.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply, VCM and IREF ramp together over 100 us from every node at 0 V
VSUP sup 0 PWL(0 0 100u {vdd})
RSUP sup vdd 10
VCMS vcms 0 PWL(0 0 100u 0.45)
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15*min(1, time/100u)
RIREF iref 0 1G
CIREF iref 0 0.2p

* inputs at rest through the source impedance
RINP vcms inp 10k
RINN vcms inn 10k

* code 11 through kit buffers; RST_N low for 50 ms, the datasheet's minimum after
* the supply ramp, then high with a 5 ns edge
VEN en 0 PWL(0 0 100u {vdd})
REN en ena 1k
XB0 ena 0 0 vdd vdd en0 sky130_fd_sc_hd__buf_1
XB1 ena 0 0 vdd vdd en1 sky130_fd_sc_hd__buf_1
XB2 ena 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_1
VRST rstd 0 PWL(0 0 50m 0 50.000005m {vdd})
RRST rstd rst_n 1k

XDUT vdd 0 iref inp inn vcm en0 en1 en2 rst_n outp outn issel_corefd
CLP outp 0 2p
CLN outn 0 2p

* differential probe around VCM, no load on the pins
EOUT out vcm outp outn 1
