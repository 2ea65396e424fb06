* issel in transient: 26.5 Hz tone with a 1 kHz interferer, code 01 loaded through the logic
.include spice/issel_biquad.spice
.include spice/issel_biquad_caps.spice
.include spice/issel_gain.spice
.include spice/issel_core.spice
.include spice/issel.spice
.include build/issel_ctrl.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

* 20 mV at 26.5 Hz and 20 mV at 1 kHz through the source impedance
VSIG ins tone SIN(0 20m 26.5)
VHUM tone vcms SIN(0 20m 1k)
RIN ins in 10k

* pins through 1 kohm with 5 ns edges: S1 high and S2 low (code 01), reset
* released at 50 us, then eight clock cycles load the code and the clock
* holds low for the rest of the run to keep the time step long
VS1 s1d 0 PWL(0 0 1u 0 1.005u {vdd})
VS2 s2d 0 0
VRST rstd 0 PWL(0 0 50u 0 50.005u {vdd})
VCLK clkd 0 PULSE(0 {vdd} 100u 5n 5n 15.254u 30.518u 8)
RS1 s1d s1 1k
RS2 s2d s2 1k
RRST rstd rst_n 1k
RCLK clkd clk 1k

XDUT vdd 0 iref in vcm s1 s2 clk rst_n out issel
CL out 0 2p

* the logic switches under gear: with trapezoidal steps the EN0 flop of issel_ctrl
* failed to load, which tighter reltol and gear both cure
.option method=gear
.include benches/floating_wells.inc

.control
save v(out) v(in) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(vdd)
tran 20u 0.3 0 50u
meas tran en0_end find v(xdut.en0) at=0.3
meas tran en1_end find v(xdut.en1) at=0.3
meas tran en2_end find v(xdut.en2) at=0.3
write tran.raw v(out) v(in) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(vdd)
.endc
.end
