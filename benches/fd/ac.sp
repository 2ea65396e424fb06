* issel_corefd band-pass response at each gain code, EN driven by kit buffers
.include spice/issel_biquadfd.spice
.include spice/issel_biquad_capsfd.spice
.include spice/issel_gainfd.spice
.include spice/issel_corefd.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

* balanced drive through the source impedance on each pin
VIN drive 0 dc 0 ac 1
EINP insp vcms drive 0 0.5
EINN insn vcms drive 0 -0.5
RINP insp inp 10k
RINN insn inn 10k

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

XDUT vdd 0 iref inp inn vcm en0 en1 en2 vdd outp outn issel_corefd
CLP outp 0 2p
CLN outn 0 2p

* differential probes around VCM, no load on the pins
EOUT out vcm outp outn 1
EIN in vcm inp inn 1

.option klu keepopinfo

.include benches/floating_wells.inc

.control
save v(out) v(in) v(outp) v(outn) v(xdut.bp1p) v(xdut.bp1n) v(xdut.bp2p) v(xdut.bp2n)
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
  * 1 Hz to 1 kHz at 50 points a decade, the points of a sweep from 0.1 Hz to
  * 10 kHz that the band's edges and centre use, two fifths fewer
  ac dec 50 1 1k
  let sweeps = sweeps + 1
  set response = $curplot

  * the sweep's own operating point, which keepopinfo writes as the plot before it
  setplot previous
  set expected = "op$&sweeps"
  strcmp other $curplot $expected
  if $other ne 0
    echo "ERROR: plot $curplot is not the operating point of sweep $&sweeps"
    quit 1
  end

  * a node far off VCM means a false operating point, not an offset
  let off = vector(6)
  let off[0] = abs(v(outp) - 0.45)
  let off[1] = abs(v(outn) - 0.45)
  let off[2] = abs(v(xdut.bp1p) - 0.45)
  let off[3] = abs(v(xdut.bp1n) - 0.45)
  let off[4] = abs(v(xdut.bp2p) - 0.45)
  let off[5] = abs(v(xdut.bp2n) - 0.45)
  let worst = vecmax(off)
  if worst > 0.15
    echo "ERROR: operating point off VCM at code $code"
    quit 1
  end

  * OUT's common mode and the steered share of its CMFB at this code, as the
  * cm bench reads them, so that the mismatch samples print them too
  let out_cm = 1000 * ((v(outp) + v(outn)) / 2 - 0.45)
  let iy = abs(@m.xdut.xgain.xcmo1.xa2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xgain.xcmo1.xb2.msky130_fd_pr__pfet_01v8_lvt[id])
  let ix = abs(@m.xdut.xgain.xcmo1.xa1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xgain.xcmo1.xb1.msky130_fd_pr__pfet_01v8_lvt[id])
  let share = iy / (ix + iy)
  echo "out_cm_{$code}_mv = $&out_cm"
  echo "steer_out_{$code} = $&share"
  setplot $response
  write ac_{$code}.raw v(out) v(in)
end
.endc
.end
