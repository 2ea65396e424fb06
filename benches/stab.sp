* loop gains of both biquads, the gain stage and the bias replicas by double injection
.include spice/issel_biquad_caps.spice

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

XBIAS vdd 0 iref vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vbpc vbnc vpr vpr2 issel_bias

VIN ins vcms dc 0
RIN ins in 10k

* spice/issel_biquad.spice with gm2 and gm4 fed back from B1 and B2, so
* that probes can open both loops
.subckt stab_biquad VDD VSS T1 T2 T3 T4 VBPC VBNC VPR VPR2 RST_N IN VCM BP LP B1 B2
XGM1 VDD VSS T1 IN VCM VCM VBPC VBNC VPR VPR2 RST_N BP issel_ota
XGM2 VDD VSS T2 VCM B1 VCM VBPC VBNC VPR VPR2 RST_N BP issel_ota
XGM3 VDD VSS T3 BP VCM VCM VBPC VBNC VPR VPR2 RST_N LP issel_ota
XGM4 VDD VSS T4 VCM B2 VCM VBPC VBNC VPR VPR2 RST_N BP issel_ota
XCAPS BP LP VCM VSS issel_biquad_caps
.ends

* the filter as in spice/issel_core.spice, with the second input transconductor
XBQ1 vdd 0 t0 t1 t2 t3 vbpc vbnc vpr vpr2 vdd in vcm bp1 lp1 b1 b2 stab_biquad
XGM1B vdd 0 t0 in vcm vcm vbpc vbnc vpr vpr2 vdd bp1 issel_ota
XBQ2 vdd 0 t4 t5 t6 t7 vbpc vbnc vpr vpr2 vdd bp1 vcm bp2 lp2 b3 b4 stab_biquad

* gain stage at code 00, both loads fed back through probe 5
XSW vdd 0 t8 bp2 vcm vcm vbpc vbnc vpr vpr2 vdd out 0 0 0 issel_gmsw
XLD1 vdd 0 t9 vcm b5 vcm vbpc vbnc vpr vpr2 vdd out issel_ota
XLD2 vdd 0 t9 vcm b5 vcm vbpc vbnc vpr vpr2 vdd out issel_ota
CL out 0 2p

* probes: VI from the return side to the loop input, II into the loop input
VI1 bp1 b1 dc 0 ac 0
II1 0 b1 dc 0 ac 0
VI2 lp1 b2 dc 0 ac 0
II2 0 b2 dc 0 ac 0
VI3 bp2 b3 dc 0 ac 0
II3 0 b3 dc 0 ac 0
VI4 lp2 b4 dc 0 ac 0
II4 0 b4 dc 0 ac 0
VI5 out b5 dc 0 ac 0
II5 0 b5 dc 0 ac 0

* replica loops of issel_bias (RD to RG through XPF, RD2 to RG2 through XPF2);
* the probes close them again in the run's copy of the cell, whose follower
* gates sit on RDF and RDF2
VI6 xbias.rd xbias.rdf dc 0 ac 0
II6 0 xbias.rdf dc 0 ac 0
VI7 xbias.rd2 xbias.rdf2 dc 0 ac 0
II7 0 xbias.rdf2 dc 0 ac 0

* KLU solves the operating point that every ac run repeats several times
* faster than the sparse solver at the fast corner
.option klu

.include benches/floating_wells.inc

* the loops open only in a copy of issel_bias made from this run's netlist, so
* this block writes a copy of the deck (run.sp, as signoff names it) with that
* cell in place and runs it; the block below runs in the copy alone and quits
* there. The script runs under shell because backquotes drop PYTHONPATH
.control
shell PYTHONPATH=$ROOT python3 -m measure.stab open run.sp stab_open.sp
source stab_open.sp
echo "ERROR: the copy of the deck with the replica loops open did not run"
quit 1
.endc

.control
op
* an output far off VCM means a false operating point, not an offset
let bp1_off = abs(v(bp1) - 0.45)
let bp2_off = abs(v(bp2) - 0.45)
let out_off = abs(v(out) - 0.45)
if bp1_off > 0.15 or bp2_off > 0.15 or out_off > 0.15
  echo "ERROR: operating point off VCM"
  quit 1
end

alter vi1 acmag=1
ac dec 20 0.01 100k
let va = v(bp1)
let vb = v(b1)
let ivi = i(vi1)
write stab_gm2_v.raw va vb ivi
alter vi1 acmag=0
alter ii1 acmag=1
ac dec 20 0.01 100k
let va = v(bp1)
let vb = v(b1)
let ivi = i(vi1)
write stab_gm2_i.raw va vb ivi
alter ii1 acmag=0

alter vi2 acmag=1
ac dec 20 0.01 100k
let va = v(lp1)
let vb = v(b2)
let ivi = i(vi2)
write stab_twoint_v.raw va vb ivi
alter vi2 acmag=0
alter ii2 acmag=1
ac dec 20 0.01 100k
let va = v(lp1)
let vb = v(b2)
let ivi = i(vi2)
write stab_twoint_i.raw va vb ivi
alter ii2 acmag=0

alter vi3 acmag=1
ac dec 20 0.01 100k
let va = v(bp2)
let vb = v(b3)
let ivi = i(vi3)
write stab_gm2_2_v.raw va vb ivi
alter vi3 acmag=0
alter ii3 acmag=1
ac dec 20 0.01 100k
let va = v(bp2)
let vb = v(b3)
let ivi = i(vi3)
write stab_gm2_2_i.raw va vb ivi
alter ii3 acmag=0

alter vi4 acmag=1
ac dec 20 0.01 100k
let va = v(lp2)
let vb = v(b4)
let ivi = i(vi4)
write stab_twoint_2_v.raw va vb ivi
alter vi4 acmag=0
alter ii4 acmag=1
ac dec 20 0.01 100k
let va = v(lp2)
let vb = v(b4)
let ivi = i(vi4)
write stab_twoint_2_i.raw va vb ivi
alter ii4 acmag=0

alter vi5 acmag=1
ac dec 20 0.01 100k
let va = v(out)
let vb = v(b5)
let ivi = i(vi5)
write stab_load_v.raw va vb ivi
alter vi5 acmag=0
alter ii5 acmag=1
ac dec 20 0.01 100k
let va = v(out)
let vb = v(b5)
let ivi = i(vi5)
write stab_load_i.raw va vb ivi
alter ii5 acmag=0

alter vi6 acmag=1
ac dec 20 0.01 100k
let va = v(xbias.rd)
let vb = v(xbias.rdf)
let ivi = i(vi6)
write stab_vpr_v.raw va vb ivi
alter vi6 acmag=0
alter ii6 acmag=1
ac dec 20 0.01 100k
let va = v(xbias.rd)
let vb = v(xbias.rdf)
let ivi = i(vi6)
write stab_vpr_i.raw va vb ivi
alter ii6 acmag=0

alter vi7 acmag=1
ac dec 20 0.01 100k
let va = v(xbias.rd2)
let vb = v(xbias.rdf2)
let ivi = i(vi7)
write stab_vpr2_v.raw va vb ivi
alter vi7 acmag=0
alter ii7 acmag=1
ac dec 20 0.01 100k
let va = v(xbias.rd2)
let vb = v(xbias.rdf2)
let ivi = i(vi7)
write stab_vpr2_i.raw va vb ivi
alter ii7 acmag=0
quit
.endc
.end
