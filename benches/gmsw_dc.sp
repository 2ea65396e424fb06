* issel_gmsw output current at each gain code, output held at VCM

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

XBIAS vdd 0 iref vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vbpc vbnc vpr vpr2 issel_bias

* input as in the gain stage, INN on VCM
VIN ins vcms dc 0 ac 1
RIN ins inp 10k

* gain code, pins driven through 1 kohm
VE0 e0 0 dc 0
VE1 e1 0 dc 0
VE2 e2 0 dc 0
RE0 e0 en0 1k
RE1 e1 en1 1k
RE2 e2 en2 1k

XDUT vdd 0 t8 inp vcm vcm vbpc vbnc vpr vpr2 vdd out en0 en1 en2 issel_gmsw

* output held at VCM, i(vout) is the current out of OUT
VOUT out vcms dc 0

.include benches/floating_wells.inc

.control
* at abstol 1e-14 Newton does not settle at some codes and ngspice falls
* back to a transient op, which leaves the floating gates off their level
option abstol=1e-13
save all @m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xp9.msky130_fd_pr__pfet_01v8_lvt[id]

* the pseudo-resistors hold the floating gates on their inputs at DC, so the
* pair sees the whole step
set step = 10m
op
let supply = v(sup)
set high = $&supply

foreach code 00 01 10 11
  if $code eq 01
    alter ve0 dc=$high
  end
  if $code eq 10
    alter ve1 dc=$high
  end
  if $code eq 11
    alter ve2 dc=$high
  end

  * at rest
  alter vin dc=0
  op
  if abs(v(xdut.fgp) - v(inp)) > 0.02 or abs(v(xdut.fgn) - v(vcm)) > 0.02
    echo "ERROR: floating gates off their inputs at code $code"
    quit 1
  end
  let iout = 1e9 * i(vout)
  let unit_on = 1e9 * @m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
  let unit_en0 = 1e9 * @m.xdut.xp2.msky130_fd_pr__pfet_01v8_lvt[id]
  let unit_dump = 1e9 * @m.xdut.xp9.msky130_fd_pr__pfet_01v8_lvt[id]
  let vsd_on = 1000 * (v(t8) - v(xdut.dp))
  let vsd_en0 = 1000 * (v(t8) - v(xdut.g0p))
  let vsd_dump = 1000 * (v(t8) - v(xdut.xp))
  echo "iout_{$code}_na = $&iout"
  echo "unit_on_{$code}_na = $&unit_on"
  echo "unit_en0_{$code}_na = $&unit_en0"
  echo "unit_dump_{$code}_na = $&unit_dump"
  echo "vsd_on_{$code}_mv = $&vsd_on"
  echo "vsd_en0_{$code}_mv = $&vsd_en0"
  echo "vsd_dump_{$code}_mv = $&vsd_dump"

  * output current at plus and minus the step
  alter vin dc=$step
  op
  let plus = 1e9 * i(vout)
  set plus_value = $&plus
  echo "iout_{$code}_plus_na = $&plus"
  alter vin dc=-$step
  op
  let minus = 1e9 * i(vout)
  echo "iout_{$code}_minus_na = $&minus"
  let gm_dc = ($plus_value - minus) / (2 * $step)
  if $code eq 00
    set gm_dc_unit = $&gm_dc
  end
  let units_dc = gm_dc / $gm_dc_unit
  echo "gm_dc_{$code}_nav = $&gm_dc"
  echo "units_dc_{$code} = $&units_dc"

  * in-band, through the floating-gate divider
  alter vin dc=0
  ac lin 1 26.5 26.5
  let gm_ac = 1e9 * abs(i(vout) / v(inp))
  let alpha = abs(v(xdut.fgp) / v(inp))
  echo "alpha_{$code} = $&alpha"
  if $code eq 00
    set gm_ac_unit = $&gm_ac
  end
  let units_ac = gm_ac / $gm_ac_unit
  echo "gm_ac_{$code}_nav = $&gm_ac"
  echo "units_ac_{$code} = $&units_ac"
end
.endc
.end
