* issel_core band-pass response at each gain code, EN driven by kit buffers
.include spice/issel_biquad.spice
.include spice/issel_biquad_caps.spice
.include spice/issel_gain.spice
.include spice/issel_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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

* gain code through kit buffers, pins driven through 1 kohm
VS0 s0 0 0
VS1 s1 0 0
VS2 s2 0 0
RS0 s0 a0 1k
RS1 s1 a1 1k
RS2 s2 a2 1k
XB0 a0 0 0 vdd vdd en0 sky130_fd_sc_hd__buf_1
XB1 a1 0 0 vdd vdd en1 sky130_fd_sc_hd__buf_1
XB2 a2 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_1

XDUT vdd 0 iref in vcm en0 en1 en2 vdd out issel_core
CL out 0 2p

* with the sparse solver the nodes between the NMOS mirrors and their cascodes
* read singular at gmin 1e-18, and the operating points of the extracted filter
* at typical and of four of 30 mismatch samples at slow fell back to a
* transient op; KLU solves each of them, three times faster, and moves the
* gains by 0.01 dB at most. ngspice's noise analysis has no KLU, so this deck
* alone sets it
.option klu keepopinfo

.include benches/floating_wells.inc

.control
save v(out) v(in) v(xdut.bp1) v(xdut.bp2)
* each code raises one more pin, as issel_ctrl's thermometer does; the pins
* are altered in place because a reset would reload the body-resistor models
let supply = @vsup[dc]
let sweeps = 0
foreach code 00 01 10 11
  if $code eq 01
    alter vs0 dc = $&supply
  end
  if $code eq 10
    alter vs1 dc = $&supply
  end
  if $code eq 11
    alter vs2 dc = $&supply
  end
  ac dec 50 0.1 10k
  let sweeps = sweeps + 1
  set response = $curplot

  * the sweep's own operating point, which keepopinfo writes as the plot
  * before it; a separate op would solve the same point a second time
  setplot previous
  set expected = "op$&sweeps"
  strcmp other $curplot $expected
  if $other ne 0
    echo "ERROR: plot $curplot is not the operating point of sweep $&sweeps"
    quit 1
  end

  * an output far off VCM means a false operating point, not an offset
  let worst = abs(v(out) - 0.45)
  let bp1_off = abs(v(xdut.bp1) - 0.45)
  let bp2_off = abs(v(xdut.bp2) - 0.45)
  if worst > 0.15 or bp1_off > 0.15 or bp2_off > 0.15
    echo "ERROR: operating point off VCM at code $code"
    quit 1
  end
  setplot $response
  write ac_{$code}.raw v(out) v(in)
end
.endc
.end
