* loop gains of issel_fd's biquads, gain stage, common-mode loops and bias replicas by double injection
.include spice/issel_biquad_capsfd.spice

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

XBIAS vdd 0 iref vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vbpc vbnc vpr vpr2 issel_bias
XBIASFD vdd 0 iref vbnc vbf issel_biasfd

RINP vcms inp 10k
RINN vcms inn 10k

* spice/issel_biquadfd.spice with gm2 and gm4 fed back from the pairs B1 and
* B2, so that probes can open both loops
.subckt stab_biquadfd VDD VSS T1 T2 T3 T4 VBP VBPC VBNC VBF VPR VPR2 RST_N INP INN VCM BPP BPN LPP LPN B1P B1N B2P B2N
XGM1 VDD VSS T1 INP INN VCM VBPC VPR VPR2 RST_N BPP BPN issel_otafd
XGM2 VDD VSS T2 B1N B1P VCM VBPC VPR VPR2 RST_N BPP BPN issel_otafd
XGM3 VDD VSS T3 BPP BPN VCM VBPC VPR VPR2 RST_N LPP LPN issel_otafd
XGM4 VDD VSS T4 B2N B2P VCM VBPC VPR VPR2 RST_N BPP BPN issel_otafd
XCMB1 VDD VSS VBP VBF VBNC VCM BPP BPN issel_cmfb
XCMB2 VDD VSS VBP VBF VBNC VCM BPP BPN issel_cmfb
XCMB3 VDD VSS VBP VBF VBNC VCM BPP BPN issel_cmfb
XCML VDD VSS VBP VBF VBNC VCM LPP LPN issel_cmfb
XCAPS BPP BPN LPP LPN VSS issel_biquad_capsfd
.ends

* the filter as in spice/issel_corefd.spice, with the second input transconductor
XBQ1 vdd 0 t0 t1 t2 t3 iref vbpc vbnc vbf vpr vpr2 vdd inp inn vcm bp1p bp1n lp1p lp1n b1p b1n b2p b2n stab_biquadfd
XGM1B vdd 0 t0 inp inn vcm vbpc vpr vpr2 vdd bp1p bp1n issel_otafd
XCMB1B vdd 0 iref vbf vbnc vcm bp1p bp1n issel_cmfb
XBQ2 vdd 0 t4 t5 t6 t7 iref vbpc vbnc vbf vpr vpr2 vdd bp1p bp1n vcm bp2p bp2n lp2p lp2n b3p b3n b4p b4n stab_biquadfd

* gain stage at code 00, both loads fed back through probe pair 5
XSW vdd 0 t8 bp2p bp2n vcm vbpc vbnc vpr vpr2 vdd outp outn 0 0 0 issel_gmswfd
XLD1 vdd 0 t9 b5n b5p vcm vbpc vpr vpr2 vdd outp outn issel_otafd
XLD2 vdd 0 t9 b5n b5p vcm vbpc vpr vpr2 vdd outp outn issel_otafd
XCMO1 vdd 0 iref vbf vbnc vcm outp outn issel_cmfb
XCMO2 vdd 0 iref vbf vbnc vcm outp outn issel_cmfb
XCMO3 vdd 0 iref vbf vbnc vcm outp outn issel_cmfb
XCMO4 vdd 0 iref vbf vbnc vcm outp outn issel_cmfb
XCMO5 vdd 0 iref vbf vbnc vcm outp outn issel_cmfb
XCMO6 vdd 0 iref vbf vbnc vcm outp outn issel_cmfb
CLP outp 0 2p
CLN outn 0 2p

* differential probes: VI from the return side to the loop input, II into the
* loop input, the N wire of each in opposite phase
VI1P bp1p b1p dc 0 ac 0
VI1N bp1n b1n dc 0 ac 0 180
II1P 0 b1p dc 0 ac 0
II1N 0 b1n dc 0 ac 0 180
VI2P lp1p b2p dc 0 ac 0
VI2N lp1n b2n dc 0 ac 0 180
II2P 0 b2p dc 0 ac 0
II2N 0 b2n dc 0 ac 0 180
VI3P bp2p b3p dc 0 ac 0
VI3N bp2n b3n dc 0 ac 0 180
II3P 0 b3p dc 0 ac 0
II3N 0 b3n dc 0 ac 0 180
VI4P lp2p b4p dc 0 ac 0
VI4N lp2n b4n dc 0 ac 0 180
II4P 0 b4p dc 0 ac 0
II4N 0 b4n dc 0 ac 0 180
VI5P outp b5p dc 0 ac 0
VI5N outn b5n dc 0 ac 0 180
II5P 0 b5p dc 0 ac 0
II5N 0 b5n dc 0 ac 0 180

* replica loops of issel_bias, closed again by the probes in the run's copy of
* the cell, whose follower gates sit on RDF and RDF2
VI6 xbias.rd xbias.rdf dc 0 ac 0
II6 0 xbias.rdf dc 0 ac 0
VI7 xbias.rd2 xbias.rdf2 dc 0 ac 0
II7 0 xbias.rdf2 dc 0 ac 0

* common-mode loops, closed again by the probes in the run's copy of
* issel_cmfb, whose sense gates sit on SNP and SNN
VI8P bp1p xbq1.xcmb1.snp dc 0 ac 0
VI8N bp1n xbq1.xcmb1.snn dc 0 ac 0
II8P 0 xbq1.xcmb1.snp dc 0 ac 0
II8N 0 xbq1.xcmb1.snn dc 0 ac 0
VI9P lp1p xbq1.xcml.snp dc 0 ac 0
VI9N lp1n xbq1.xcml.snn dc 0 ac 0
II9P 0 xbq1.xcml.snp dc 0 ac 0
II9N 0 xbq1.xcml.snn dc 0 ac 0
VI10P bp2p xbq2.xcmb1.snp dc 0 ac 0
VI10N bp2n xbq2.xcmb1.snn dc 0 ac 0
II10P 0 xbq2.xcmb1.snp dc 0 ac 0
II10N 0 xbq2.xcmb1.snn dc 0 ac 0
VI11P lp2p xbq2.xcml.snp dc 0 ac 0
VI11N lp2n xbq2.xcml.snn dc 0 ac 0
II11P 0 xbq2.xcml.snp dc 0 ac 0
II11N 0 xbq2.xcml.snn dc 0 ac 0
VI12P outp xcmo1.snp dc 0 ac 0
VI12N outn xcmo1.snn dc 0 ac 0
II12P 0 xcmo1.snp dc 0 ac 0
II12N 0 xcmo1.snn dc 0 ac 0

* the sense gates of every unit of a loop, tied to those of its first unit
VTxbq1_xcmb2_snp xbq1.xcmb1.snp xbq1.xcmb2.snp dc 0
VTxbq1_xcmb2_snn xbq1.xcmb1.snn xbq1.xcmb2.snn dc 0
VTxbq1_xcmb3_snp xbq1.xcmb1.snp xbq1.xcmb3.snp dc 0
VTxbq1_xcmb3_snn xbq1.xcmb1.snn xbq1.xcmb3.snn dc 0
VTxcmb1b_snp xbq1.xcmb1.snp xcmb1b.snp dc 0
VTxcmb1b_snn xbq1.xcmb1.snn xcmb1b.snn dc 0
VTxbq2_xcmb2_snp xbq2.xcmb1.snp xbq2.xcmb2.snp dc 0
VTxbq2_xcmb2_snn xbq2.xcmb1.snn xbq2.xcmb2.snn dc 0
VTxbq2_xcmb3_snp xbq2.xcmb1.snp xbq2.xcmb3.snp dc 0
VTxbq2_xcmb3_snn xbq2.xcmb1.snn xbq2.xcmb3.snn dc 0
VTxcmo2_snp xcmo1.snp xcmo2.snp dc 0
VTxcmo2_snn xcmo1.snn xcmo2.snn dc 0
VTxcmo3_snp xcmo1.snp xcmo3.snp dc 0
VTxcmo3_snn xcmo1.snn xcmo3.snn dc 0
VTxcmo4_snp xcmo1.snp xcmo4.snp dc 0
VTxcmo4_snn xcmo1.snn xcmo4.snn dc 0
VTxcmo5_snp xcmo1.snp xcmo5.snp dc 0
VTxcmo5_snn xcmo1.snn xcmo5.snn dc 0
VTxcmo6_snp xcmo1.snp xcmo6.snp dc 0
VTxcmo6_snn xcmo1.snn xcmo6.snn dc 0

.option klu

.include benches/floating_wells.inc

* the loops inside issel_bias and issel_cmfb open only in copies made from
* this run's netlist, so this block writes a copy of the deck with both cells
* in place and runs it; the block below runs in the copy alone and quits there
.control
shell PYTHONPATH=$ROOT python3 -m measure.stab open run.sp stab_open.sp issel_bias issel_cmfb
source stab_open.sp
echo "ERROR: the copy of the deck with the inner loops open did not run"
quit 1
.endc

.control
op
* a node far off VCM means a false operating point, not an offset
let off = vector(10)
let off[0] = abs(v(bp1p) - 0.45)
let off[1] = abs(v(bp1n) - 0.45)
let off[2] = abs(v(lp1p) - 0.45)
let off[3] = abs(v(lp1n) - 0.45)
let off[4] = abs(v(bp2p) - 0.45)
let off[5] = abs(v(bp2n) - 0.45)
let off[6] = abs(v(lp2p) - 0.45)
let off[7] = abs(v(lp2n) - 0.45)
let off[8] = abs(v(outp) - 0.45)
let off[9] = abs(v(outn) - 0.45)
let worst = vecmax(off)
if worst > 0.15
  echo "ERROR: operating point off VCM"
  quit 1
end

* differential loops, half the injection on each wire; a difference of two
* node voltages is untyped, so each vector takes its type before it is written
alter vi1p acmag=0.5
alter vi1n acmag=0.5
ac dec 20 0.01 100k
let va = v(bp1p) - v(bp1n)
let vb = v(b1p) - v(b1n)
let ivi = i(vi1p) - i(vi1n)
settype voltage va vb
settype current ivi
write stabfd_gm2_v.raw va vb ivi
alter vi1p acmag=0
alter vi1n acmag=0
alter ii1p acmag=0.5
alter ii1n acmag=0.5
ac dec 20 0.01 100k
let va = v(bp1p) - v(bp1n)
let vb = v(b1p) - v(b1n)
let ivi = i(vi1p) - i(vi1n)
settype voltage va vb
settype current ivi
write stabfd_gm2_i.raw va vb ivi
alter ii1p acmag=0
alter ii1n acmag=0

alter vi2p acmag=0.5
alter vi2n acmag=0.5
ac dec 20 0.01 100k
let va = v(lp1p) - v(lp1n)
let vb = v(b2p) - v(b2n)
let ivi = i(vi2p) - i(vi2n)
settype voltage va vb
settype current ivi
write stabfd_twoint_v.raw va vb ivi
alter vi2p acmag=0
alter vi2n acmag=0
alter ii2p acmag=0.5
alter ii2n acmag=0.5
ac dec 20 0.01 100k
let va = v(lp1p) - v(lp1n)
let vb = v(b2p) - v(b2n)
let ivi = i(vi2p) - i(vi2n)
settype voltage va vb
settype current ivi
write stabfd_twoint_i.raw va vb ivi
alter ii2p acmag=0
alter ii2n acmag=0

alter vi3p acmag=0.5
alter vi3n acmag=0.5
ac dec 20 0.01 100k
let va = v(bp2p) - v(bp2n)
let vb = v(b3p) - v(b3n)
let ivi = i(vi3p) - i(vi3n)
settype voltage va vb
settype current ivi
write stabfd_gm2_2_v.raw va vb ivi
alter vi3p acmag=0
alter vi3n acmag=0
alter ii3p acmag=0.5
alter ii3n acmag=0.5
ac dec 20 0.01 100k
let va = v(bp2p) - v(bp2n)
let vb = v(b3p) - v(b3n)
let ivi = i(vi3p) - i(vi3n)
settype voltage va vb
settype current ivi
write stabfd_gm2_2_i.raw va vb ivi
alter ii3p acmag=0
alter ii3n acmag=0

alter vi4p acmag=0.5
alter vi4n acmag=0.5
ac dec 20 0.01 100k
let va = v(lp2p) - v(lp2n)
let vb = v(b4p) - v(b4n)
let ivi = i(vi4p) - i(vi4n)
settype voltage va vb
settype current ivi
write stabfd_twoint_2_v.raw va vb ivi
alter vi4p acmag=0
alter vi4n acmag=0
alter ii4p acmag=0.5
alter ii4n acmag=0.5
ac dec 20 0.01 100k
let va = v(lp2p) - v(lp2n)
let vb = v(b4p) - v(b4n)
let ivi = i(vi4p) - i(vi4n)
settype voltage va vb
settype current ivi
write stabfd_twoint_2_i.raw va vb ivi
alter ii4p acmag=0
alter ii4n acmag=0

alter vi5p acmag=0.5
alter vi5n acmag=0.5
ac dec 20 0.01 100k
let va = v(outp) - v(outn)
let vb = v(b5p) - v(b5n)
let ivi = i(vi5p) - i(vi5n)
settype voltage va vb
settype current ivi
write stabfd_load_v.raw va vb ivi
alter vi5p acmag=0
alter vi5n acmag=0
alter ii5p acmag=0.5
alter ii5n acmag=0.5
ac dec 20 0.01 100k
let va = v(outp) - v(outn)
let vb = v(b5p) - v(b5n)
let ivi = i(vi5p) - i(vi5n)
settype voltage va vb
settype current ivi
write stabfd_load_i.raw va vb ivi
alter ii5p acmag=0
alter ii5n acmag=0

* replica loops of issel_bias
alter vi6 acmag=1
ac dec 20 0.01 100k
let va = v(xbias.rd)
let vb = v(xbias.rdf)
let ivi = i(vi6)
settype voltage va vb
settype current ivi
write stabfd_vpr_v.raw va vb ivi
alter vi6 acmag=0
alter ii6 acmag=1
ac dec 20 0.01 100k
let va = v(xbias.rd)
let vb = v(xbias.rdf)
let ivi = i(vi6)
settype voltage va vb
settype current ivi
write stabfd_vpr_i.raw va vb ivi
alter ii6 acmag=0

alter vi7 acmag=1
ac dec 20 0.01 100k
let va = v(xbias.rd2)
let vb = v(xbias.rdf2)
let ivi = i(vi7)
settype voltage va vb
settype current ivi
write stabfd_vpr2_v.raw va vb ivi
alter vi7 acmag=0
alter ii7 acmag=1
ac dec 20 0.01 100k
let va = v(xbias.rd2)
let vb = v(xbias.rdf2)
let ivi = i(vi7)
settype voltage va vb
settype current ivi
write stabfd_vpr2_i.raw va vb ivi
alter ii7 acmag=0

* common-mode loops
alter vi8p acmag=1
alter vi8n acmag=1
ac dec 20 0.01 100k
let va = (v(bp1p) + v(bp1n)) / 2
let vb = (v(xbq1.xcmb1.snp) + v(xbq1.xcmb1.snn)) / 2
let ivi = (i(vi8p) + i(vi8n)) / 2
settype voltage va vb
settype current ivi
write stabfd_cm_bp1_v.raw va vb ivi
alter vi8p acmag=0
alter vi8n acmag=0
alter ii8p acmag=1
alter ii8n acmag=1
ac dec 20 0.01 100k
let va = (v(bp1p) + v(bp1n)) / 2
let vb = (v(xbq1.xcmb1.snp) + v(xbq1.xcmb1.snn)) / 2
let ivi = (i(vi8p) + i(vi8n)) / 2
settype voltage va vb
settype current ivi
write stabfd_cm_bp1_i.raw va vb ivi
alter ii8p acmag=0
alter ii8n acmag=0

alter vi9p acmag=1
alter vi9n acmag=1
ac dec 20 0.01 100k
let va = (v(lp1p) + v(lp1n)) / 2
let vb = (v(xbq1.xcml.snp) + v(xbq1.xcml.snn)) / 2
let ivi = (i(vi9p) + i(vi9n)) / 2
settype voltage va vb
settype current ivi
write stabfd_cm_lp1_v.raw va vb ivi
alter vi9p acmag=0
alter vi9n acmag=0
alter ii9p acmag=1
alter ii9n acmag=1
ac dec 20 0.01 100k
let va = (v(lp1p) + v(lp1n)) / 2
let vb = (v(xbq1.xcml.snp) + v(xbq1.xcml.snn)) / 2
let ivi = (i(vi9p) + i(vi9n)) / 2
settype voltage va vb
settype current ivi
write stabfd_cm_lp1_i.raw va vb ivi
alter ii9p acmag=0
alter ii9n acmag=0

alter vi10p acmag=1
alter vi10n acmag=1
ac dec 20 0.01 100k
let va = (v(bp2p) + v(bp2n)) / 2
let vb = (v(xbq2.xcmb1.snp) + v(xbq2.xcmb1.snn)) / 2
let ivi = (i(vi10p) + i(vi10n)) / 2
settype voltage va vb
settype current ivi
write stabfd_cm_bp2_v.raw va vb ivi
alter vi10p acmag=0
alter vi10n acmag=0
alter ii10p acmag=1
alter ii10n acmag=1
ac dec 20 0.01 100k
let va = (v(bp2p) + v(bp2n)) / 2
let vb = (v(xbq2.xcmb1.snp) + v(xbq2.xcmb1.snn)) / 2
let ivi = (i(vi10p) + i(vi10n)) / 2
settype voltage va vb
settype current ivi
write stabfd_cm_bp2_i.raw va vb ivi
alter ii10p acmag=0
alter ii10n acmag=0

alter vi11p acmag=1
alter vi11n acmag=1
ac dec 20 0.01 100k
let va = (v(lp2p) + v(lp2n)) / 2
let vb = (v(xbq2.xcml.snp) + v(xbq2.xcml.snn)) / 2
let ivi = (i(vi11p) + i(vi11n)) / 2
settype voltage va vb
settype current ivi
write stabfd_cm_lp2_v.raw va vb ivi
alter vi11p acmag=0
alter vi11n acmag=0
alter ii11p acmag=1
alter ii11n acmag=1
ac dec 20 0.01 100k
let va = (v(lp2p) + v(lp2n)) / 2
let vb = (v(xbq2.xcml.snp) + v(xbq2.xcml.snn)) / 2
let ivi = (i(vi11p) + i(vi11n)) / 2
settype voltage va vb
settype current ivi
write stabfd_cm_lp2_i.raw va vb ivi
alter ii11p acmag=0
alter ii11n acmag=0

alter vi12p acmag=1
alter vi12n acmag=1
ac dec 20 0.01 100k
let va = (v(outp) + v(outn)) / 2
let vb = (v(xcmo1.snp) + v(xcmo1.snn)) / 2
let ivi = (i(vi12p) + i(vi12n)) / 2
settype voltage va vb
settype current ivi
write stabfd_cm_out_v.raw va vb ivi
alter vi12p acmag=0
alter vi12n acmag=0
alter ii12p acmag=1
alter ii12n acmag=1
ac dec 20 0.01 100k
let va = (v(outp) + v(outn)) / 2
let vb = (v(xcmo1.snp) + v(xcmo1.snn)) / 2
let ivi = (i(vi12p) + i(vi12n)) / 2
settype voltage va vb
settype current ivi
write stabfd_cm_out_i.raw va vb ivi
alter ii12p acmag=0
alter ii12n acmag=0
quit
.endc
.end
