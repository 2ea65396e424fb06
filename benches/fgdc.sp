* issel_ota floating-gate levels against gmin
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

XBIAS vdd 0 iref vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vbpc vbnc vpr vpr2 issel_bias

VIN ins vcms dc 0
RIN ins inp 10k
XDUT vdd 0 t1 inp out vcm vbpc vbnc vpr vpr2 vdd out issel_ota
CL out 0 4p

.include benches/floating_wells.inc

.control
option gmin=1e-18
op
let fgp_ref = v(xdut.fgp)
let fgn_ref = v(xdut.fgn)
set fgp_value = $&fgp_ref
set fgn_value = $&fgn_ref
option gmin=1e-15
op
let move_p = 1000 * abs(v(xdut.fgp) - $fgp_value)
let move_n = 1000 * abs(v(xdut.fgn) - $fgn_value)
let shift_15 = (move_p + move_n + abs(move_p - move_n)) / 2
set shift_15_value = $&shift_15
option gmin=1e-12
op
let move_p = 1000 * abs(v(xdut.fgp) - $fgp_value)
let move_n = 1000 * abs(v(xdut.fgn) - $fgn_value)
let shift_12 = (move_p + move_n + abs(move_p - move_n)) / 2
let fg_gmin_shift_mv = (shift_12 + $shift_15_value + abs(shift_12 - $shift_15_value)) / 2
echo "fg_gmin_shift_mv = $&fg_gmin_shift_mv"
.endc
.end
