* common mode of each node pair of issel_corefd against VCM, and the steered share of each CMFB, at every gain code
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

* inputs at rest through the source impedance on each pin
RINP vcms inp 10k
RINN vcms inn 10k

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

.include benches/floating_wells.inc

* KLU, as in the ac and stab benches
.option klu

* the steered share of a CMFB, read on its first unit, is the part of its sense current on the VCM
* side (Y), 0.5 at its centre; 0 or 1 is the end of the steering range;
* ngspice has no two-argument max, so max(a, b) is (a + b + |a - b|) / 2
.control
let supply = @vsup[dc]
let worst_cm = 0
let share_min = 1
let share_max = 0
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
  op
  let out_cm = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
  echo "out_cm_{$code}_mv = $&out_cm"
  let iy = abs(@m.xdut.xgain.xcmo1.xa2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xgain.xcmo1.xb2.msky130_fd_pr__pfet_01v8_lvt[id])
  let ix = abs(@m.xdut.xgain.xcmo1.xa1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xgain.xcmo1.xb1.msky130_fd_pr__pfet_01v8_lvt[id])
  let share = iy / (ix + iy)
  echo "steer_out_{$code} = $&share"
  let share_min = (share_min + share - abs(share_min - share)) / 2
  let share_max = (share_max + share + abs(share_max - share)) / 2
  let worst_cm = (worst_cm + abs(out_cm) + abs(worst_cm - abs(out_cm))) / 2
  * pairs 1 to 4 are BP1, LP1, BP2 and LP2 (a string test would read the name as a vector)
  foreach pair 1 2 3 4
    if $pair eq 1
      let pair_cm = 1000 * ((v(xdut.bp1p) + v(xdut.bp1n)) / 2 - v(vcm))
      let iy = abs(@m.xdut.xbq1.xcmb1.xa2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbq1.xcmb1.xb2.msky130_fd_pr__pfet_01v8_lvt[id])
      let ix = abs(@m.xdut.xbq1.xcmb1.xa1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbq1.xcmb1.xb1.msky130_fd_pr__pfet_01v8_lvt[id])
    end
    if $pair eq 2
      let pair_cm = 1000 * ((v(xdut.xbq1.lpp) + v(xdut.xbq1.lpn)) / 2 - v(vcm))
      let iy = abs(@m.xdut.xbq1.xcml.xa2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbq1.xcml.xb2.msky130_fd_pr__pfet_01v8_lvt[id])
      let ix = abs(@m.xdut.xbq1.xcml.xa1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbq1.xcml.xb1.msky130_fd_pr__pfet_01v8_lvt[id])
    end
    if $pair eq 3
      let pair_cm = 1000 * ((v(xdut.bp2p) + v(xdut.bp2n)) / 2 - v(vcm))
      let iy = abs(@m.xdut.xbq2.xcmb1.xa2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbq2.xcmb1.xb2.msky130_fd_pr__pfet_01v8_lvt[id])
      let ix = abs(@m.xdut.xbq2.xcmb1.xa1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbq2.xcmb1.xb1.msky130_fd_pr__pfet_01v8_lvt[id])
    end
    if $pair eq 4
      let pair_cm = 1000 * ((v(xdut.xbq2.lpp) + v(xdut.xbq2.lpn)) / 2 - v(vcm))
      let iy = abs(@m.xdut.xbq2.xcml.xa2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbq2.xcml.xb2.msky130_fd_pr__pfet_01v8_lvt[id])
      let ix = abs(@m.xdut.xbq2.xcml.xa1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbq2.xcml.xb1.msky130_fd_pr__pfet_01v8_lvt[id])
    end
    let share = iy / (ix + iy)
    let share_min = (share_min + share - abs(share_min - share)) / 2
    let share_max = (share_max + share + abs(share_max - share)) / 2
    let worst_cm = (worst_cm + abs(pair_cm) + abs(worst_cm - abs(pair_cm))) / 2
  end
end
echo "cm_worst_mv = $&worst_cm"
echo "steer_min = $&share_min"
echo "steer_max = $&share_max"
.endc
.end
