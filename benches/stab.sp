* loop gains of the first biquad and the gain stage by double injection
* the biquad is assembled here from its cells, with the capacitors of
* spice/issel_biquad.spice, so that its loops can be opened

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

XBIAS vdd 0 iref vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vbpc vbnc vpr vdd issel_bias

VIN ins vcms dc 0
RIN ins in 10k

* first biquad, gm2 fed back through probe 1 and gm4 through probe 2
XGM1 vdd 0 t0 in vcm vcm vbpc vbnc vpr bp issel_ota
XGM1B vdd 0 t0 in vcm vcm vbpc vbnc vpr bp issel_ota
XGM2 vdd 0 t1 vcm b1 vcm vbpc vbnc vpr bp issel_ota
XGM3 vdd 0 t2 bp vcm vcm vbpc vbnc vpr lp issel_ota
XGM4 vdd 0 t3 vcm b2 vcm vbpc vbnc vpr bp issel_ota
XC1_1 bp vcm sky130_fd_pr__cap_mim_m3_1 W=19 L=19
XC1_2 bp vcm sky130_fd_pr__cap_mim_m3_1 W=19 L=19
XC1_3 bp vcm sky130_fd_pr__cap_mim_m3_1 W=19 L=19
XC1_4 bp vcm sky130_fd_pr__cap_mim_m3_1 W=19 L=19
XC2_1 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_2 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_3 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_4 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_5 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_6 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_7 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_8 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_9 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_10 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_11 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_12 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_13 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_14 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_15 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_16 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_17 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_18 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_19 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_20 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_21 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_22 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_23 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_24 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_25 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_26 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_27 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_28 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_29 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_30 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_31 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_32 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_33 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_34 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_35 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_36 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_37 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_38 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_39 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_40 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_41 lp vcm sky130_fd_pr__cap_mim_m3_1 W=30 L=30
CWB bp 0 30f
CWL lp 0 30f

* the second biquad's input on bp, as a follower
XNEXT vdd 0 t4 bp next vcm vbpc vbnc vpr next issel_ota
CNEXT next 0 4p

* gain stage at code 00, both loads fed back through probe 3
XSW vdd 0 t8 vcm vcm vcm vbpc vbnc vpr out 0 0 0 issel_gmsw
XLD1 vdd 0 t9 vcm b3 vcm vbpc vbnc vpr out issel_ota
XLD2 vdd 0 t9 vcm b3 vcm vbpc vbnc vpr out issel_ota
CL out 0 2p

* probes: VI from the return side to the loop input, II into the loop input
VI1 bp b1 dc 0 ac 0
II1 0 b1 dc 0 ac 0
VI2 lp b2 dc 0 ac 0
II2 0 b2 dc 0 ac 0
VI3 out b3 dc 0 ac 0
II3 0 b3 dc 0 ac 0

.control
op
* an output far off VCM means a false operating point, not an offset
let bp_off = abs(v(bp) - 0.45)
let lp_off = abs(v(lp) - 0.45)
let out_off = abs(v(out) - 0.45)
if bp_off > 0.15 or lp_off > 0.15 or out_off > 0.15
  echo "ERROR: operating point off VCM"
  quit 1
end

alter vi1 acmag=1
ac dec 20 0.01 100k
let va = v(bp)
let vb = v(b1)
let ivi = i(vi1)
write stab_gm2_v.raw va vb ivi
alter vi1 acmag=0
alter ii1 acmag=1
ac dec 20 0.01 100k
let va = v(bp)
let vb = v(b1)
let ivi = i(vi1)
write stab_gm2_i.raw va vb ivi
alter ii1 acmag=0

alter vi2 acmag=1
ac dec 20 0.01 100k
let va = v(lp)
let vb = v(b2)
let ivi = i(vi2)
write stab_twoint_v.raw va vb ivi
alter vi2 acmag=0
alter ii2 acmag=1
ac dec 20 0.01 100k
let va = v(lp)
let vb = v(b2)
let ivi = i(vi2)
write stab_twoint_i.raw va vb ivi
alter ii2 acmag=0

alter vi3 acmag=1
ac dec 20 0.01 100k
let va = v(out)
let vb = v(b3)
let ivi = i(vi3)
write stab_load_v.raw va vb ivi
alter vi3 acmag=0
alter ii3 acmag=1
ac dec 20 0.01 100k
let va = v(out)
let vb = v(b3)
let ivi = i(vi3)
write stab_load_i.raw va vb ivi
.endc
.end
