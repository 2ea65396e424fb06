* issel_fd supply power with the clock running
.include spice/issel_biquadfd.spice
.include spice/issel_biquad_capsfd.spice
.include spice/issel_gainfd.spice
.include spice/issel_corefd.spice
.include spice/issel_fd.spice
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

RINP vcms inp 10k
RINN vcms inn 10k

* pins through 1 kohm with 5 ns edges, code 01, 32.768 kHz clock for the whole run;
* code 01 loads on the fourth rising edge, at 132 us
VS1 s1d 0 {vdd}
VS2 s2d 0 0
VRST rstd 0 PWL(0 0 20u 0 20.005u {vdd})
VCLK clkd 0 PULSE(0 {vdd} 40u 5n 5n 15.254u 30.518u)
RS1 s1d s1 1k
RS2 s2d s2 1k
RRST rstd rst_n 1k
RCLK clkd clk 1k

XDUT vdd 0 iref inp inn vcm s1 s2 clk rst_n outp outn issel_fd
CLP outp 0 2p
CLN outn 0 2p

* the logic keeps its code under gear and a reltol of 1e-4: with trapezoidal
* steps the EN0 flop of issel_ctrl failed to load, and with gear alone the
* fast corner lost code 01 within the record
.option method=gear reltol=1e-4
.include benches/floating_wells.inc

.control
save i(vsup) v(sup) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2)
tran 100n 1.3m 0 1u

* 33 whole clock periods from the ninth rising edge
let period = 30.518u
let start = 40u + 8 * period
let stop = start + 33 * period
let supply = -v(sup) * i(vsup)
meas tran supply_mean avg supply from=$&start to=$&stop
let power_uw = 1e6 * supply_mean

* code 01 loaded before the window and held to the end of the run
meas tran en0_low min v(xdut.en0) from=$&start to=1.3m
meas tran en1_high max v(xdut.en1) from=$&start to=1.3m
meas tran en2_high max v(xdut.en2) from=$&start to=1.3m
meas tran vdd_end find v(vdd) at=1.3m
if (en0_low < 0.5 * vdd_end) | (en1_high > 0.5 * vdd_end) | (en2_high > 0.5 * vdd_end)
  echo "ERROR: code 01 did not load or did not hold (EN0 low $&en0_low, EN1 high $&en1_high, EN2 high $&en2_high)"
  quit 1
end
echo "power_uw = $&power_uw"
.endc
.end
