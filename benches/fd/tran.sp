* issel_fd in transient: 26.5 Hz tone with a 1 kHz interferer at code 01 loaded through the logic, then a code step from 00 to 11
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

* 20 mV at 26.5 Hz and 20 mV at 1 kHz, differential, through the source impedance on each pin
VSIG drive hum SIN(0 20m 26.5)
VHUM hum 0 SIN(0 20m 1k)
EINP insp vcms drive 0 0.5
EINN insn vcms drive 0 -0.5
RINP insp inp 10k
RINN insn inn 10k

* pins through 1 kohm with 5 ns edges: code 01 loads after reset as in issel's
* bench, the pins fall to 00 at 0.3 s and rise together to 11 at 0.33 s, and
* eight clock cycles after each change load the code; the clock holds low
* otherwise to keep the time step long
VS1 s1d 0 PWL(0 0 1u 0 1.005u {vdd} 0.3 {vdd} 0.300000005 0 0.33 0 0.330000005 {vdd})
VS2 s2d 0 PWL(0 0 0.33 0 0.330000005 {vdd})
VRST rstd 0 PWL(0 0 50u 0 50.005u {vdd})
VCLK1 clk1 0 PULSE(0 {vdd} 100u 5n 5n 15.254u 30.518u 8)
VCLK2 clk2 clk1 PULSE(0 {vdd} 0.3001 5n 5n 15.254u 30.518u 8)
VCLK3 clkd clk2 PULSE(0 {vdd} 0.3301 5n 5n 15.254u 30.518u 8)
RS1 s1d s1 1k
RS2 s2d s2 1k
RRST rstd rst_n 1k
RCLK clkd clk 1k

XDUT vdd 0 iref inp inn vcm s1 s2 clk rst_n outp outn issel_fd
CLP outp 0 2p
CLN outn 0 2p

* differential probes around VCM and OUT's common mode, no load on the pins
EOUT out vcm outp outn 1
EIN in vcm inp inn 1
ECM outcm 0 outp 0 0.5
ECM2 cm outcm outn 0 0.5

* the logic switches under gear, as in issel's bench; a latch node of the
* kit's flops holds a few fC, under ngspice's default chgtol of 10 fC, and at
* the fast corner the flops lost their state at a clock edge unless chgtol
* is set below it
.option method=gear chgtol=1e-16
.include benches/floating_wells.inc

.control
save v(out) v(in) v(cm) v(vcm) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(vdd)
tran 20u 0.45 0 50u
write tran.raw v(out) v(in) v(cm) v(vcm) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(vdd)
.endc
.end
