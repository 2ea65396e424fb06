* issel_fd start-up: supply ramp from every node at 0 V, 26.5 Hz tone, code 01 through the logic
.include spice/issel_biquadfd.spice
.include spice/issel_biquad_capsfd.spice
.include spice/issel_gainfd.spice
.include spice/issel_corefd.spice
.include spice/issel_fd.spice
.include build/issel_ctrl.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply, VCM and IREF ramp together over 100 us
VSUP sup 0 PWL(0 0 100u {vdd})
RSUP sup vdd 10
VCMS vcms 0 PWL(0 0 100u 0.45)
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15*min(1, time/100u)
RIREF iref 0 1G
CIREF iref 0 0.2p

* 20 mV differential tone through the source impedance on each pin
VSIG drive 0 SIN(0 20m 26.5)
EINP insp vcms drive 0 0.5
EINN insn vcms drive 0 -0.5
RINP insp inp 10k
RINN insn inn 10k

* pins through 1 kohm with 5 ns edges: the power-on reset holds RST_N low for
* 50 ms, the datasheet's minimum, eight clock cycles then load code 01, and
* the clock holds low for the rest of the run
VS1 s1d 0 PWL(0 0 100u {vdd})
VS2 s2d 0 0
VRST rstd 0 PWL(0 0 50m 0 50.000005m {vdd})
VCLK clkd 0 PULSE(0 {vdd} 50.05m 5n 5n 15.254u 30.518u 8)
RS1 s1d s1 1k
RS2 s2d s2 1k
RRST rstd rst_n 1k
RCLK clkd clk 1k

XDUT vdd 0 iref inp inn vcm s1 s2 clk rst_n outp outn issel_fd
CLP outp 0 2p
CLN outn 0 2p

* differential probes around VCM, no load on the pins
EOUT out vcm outp outn 1
EIN in vcm inp inn 1

* the logic switches under gear and a reltol of 1e-4: with trapezoidal steps the
* EN0 flop of issel_ctrl failed to load, and with gear alone the flops of the
* fast corner lost their state on every third clock edge after a 50 ms reset.
* The burst is resolved by the clock source's own breakpoints, so the step cap
* only serves the tone and is 400 us (94 points a period)
.option method=gear reltol=1e-4
.include benches/floating_wells.inc

.control
save v(out) v(in) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(vdd)
tran 20u 1.5 0 400u uic
write startup.raw v(out) v(in) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(vdd)
.endc
.end
