v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ca: one mim unit 14 x 14 um (0.39 pF), a large ca keeps
the pseudo-resistor noise 1/(R ca^2) low} -60 -130 0 0 0.3 0.3 {}
T {cb: nine equal units, ca/cb = 1/9
(alpha measured 0.10)} 440 -130 0 0 0.3 0.3 {}
T {estimated floating-gate
wiring, 20 fF} 940 -130 0 0 0.3 0.3 {}
T {estimated output
wiring, 10 fF} 1360 -130 0 0 0.3 0.3 {}
T {output unit: lvt for tail headroom at 1.35 V slow, wells at VDD so body
effect lifts v_sg for the cascode at fast, long for r_out and matching} -100 170 0 0 0.3 0.3 {}
T {five dump units per side (M = 5),
equal to the output unit} 660 170 0 0 0.3 0.3 {}
T {output cascodes lvt 2/4,
r_out for A >= 300} -100 470 0 0 0.3 0.3 {}
T {dump cascodes lvt 10/4, hold the dump drains
at the output unit's drain voltage} 660 470 0 0 0.3 0.3 {}
T {mirror cascodes 8/1, keep the mirror v_ds
above 4 U_T at the gain stage's 5.6 nA} -100 770 0 0 0.3 0.3 {}
T {nmos mirror 16/20, deep subthreshold, area for flicker
at 1.85 nA, long for matching} 660 770 0 0 0.3 0.3 {}
T {back-to-back lvt pseudo-resistors 0.5/20, gate at VPR,
well at the midpoint (MP, MN), 3-30 Tohm} -100 1070 0 0 0.3 0.3 {}
N 0 -50 0 -30 {lab=INP}
N 0 30 0 50 {lab=FGP}
N 200 -50 200 -30 {lab=INN}
N 200 30 200 50 {lab=FGN}
N 500 -50 500 -30 {lab=FGP}
N 500 30 500 50 {lab=VCM}
N 700 -50 700 -30 {lab=FGN}
N 700 30 700 50 {lab=VCM}
N 1000 -50 1000 -30 {lab=FGP}
N 1000 30 1000 50 {lab=VSS}
N 1160 -50 1160 -30 {lab=FGN}
N 1160 30 1160 50 {lab=VSS}
N 1420 -50 1420 -30 {lab=OUT}
N 1420 30 1420 50 {lab=VSS}
N -40 300 -20 300 {lab=FGP}
N 20 250 20 270 {lab=TAIL}
N 20 330 20 350 {lab=DP}
C {devices/lab_pin.sym} 20 300 0 1 {name=lwell1 sig_type=std_logic lab=VDD}
N 240 300 260 300 {lab=FGN}
N 300 250 300 270 {lab=TAIL}
N 300 330 300 350 {lab=DN}
C {devices/lab_pin.sym} 300 300 0 1 {name=lwell2 sig_type=std_logic lab=VDD}
N 720 300 740 300 {lab=FGP}
N 780 250 780 270 {lab=TAIL}
N 780 330 780 350 {lab=XP}
C {devices/lab_pin.sym} 780 300 0 1 {name=lwell3 sig_type=std_logic lab=VDD}
N 1000 300 1020 300 {lab=FGN}
N 1060 250 1060 270 {lab=TAIL}
N 1060 330 1060 350 {lab=XN}
C {devices/lab_pin.sym} 1060 300 0 1 {name=lwell4 sig_type=std_logic lab=VDD}
N -40 600 -20 600 {lab=VBPC}
N 20 550 20 570 {lab=DP}
N 20 630 20 650 {lab=MIR}
N 20 570 20 600 {lab=DP}
N 240 600 260 600 {lab=VBPC}
N 300 550 300 570 {lab=DN}
N 300 630 300 650 {lab=OUT}
N 300 570 300 600 {lab=DN}
N 720 600 740 600 {lab=VBPC}
N 780 550 780 570 {lab=XP}
N 780 630 780 650 {lab=VSS}
N 780 570 780 600 {lab=XP}
N 1000 600 1020 600 {lab=VBPC}
N 1060 550 1060 570 {lab=XN}
N 1060 630 1060 650 {lab=VSS}
N 1060 570 1060 600 {lab=XN}
N -40 900 -20 900 {lab=VBNC}
N 20 850 20 870 {lab=MIR}
N 20 930 20 950 {lab=YP}
N 20 900 120 900 {lab=VSS}
N 240 900 260 900 {lab=VBNC}
N 300 850 300 870 {lab=OUT}
N 300 930 300 950 {lab=YN}
N 300 900 400 900 {lab=VSS}
N 720 900 740 900 {lab=MIR}
N 780 850 780 870 {lab=YP}
N 780 930 780 950 {lab=VSS}
N 780 900 780 930 {lab=VSS}
N 1000 900 1020 900 {lab=MIR}
N 1060 850 1060 870 {lab=YN}
N 1060 930 1060 950 {lab=VSS}
N 1060 900 1060 930 {lab=VSS}
N -40 1200 -20 1200 {lab=VPR}
N 20 1150 20 1170 {lab=MP}
N 20 1230 20 1250 {lab=INP}
N 20 1170 20 1200 {lab=MP}
N 240 1200 260 1200 {lab=VPR}
N 300 1150 300 1170 {lab=MP}
N 300 1230 300 1250 {lab=FGP}
N 300 1170 300 1200 {lab=MP}
N 520 1200 540 1200 {lab=VPR}
N 580 1150 580 1170 {lab=MN}
N 580 1230 580 1250 {lab=INN}
N 580 1170 580 1200 {lab=MN}
N 800 1200 820 1200 {lab=VPR}
N 860 1150 860 1170 {lab=MN}
N 860 1230 860 1250 {lab=FGN}
N 860 1170 860 1200 {lab=MN}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=TAIL}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=VCM}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=VBPC}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=VBNC}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=VPR}
C {devices/opin.sym} -400 70 0 0 {name=p10 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CAP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=FGP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CAN model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l3 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 200 50 0 1 {name=l4 sig_type=std_logic lab=FGN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CBP[9:1] model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l5 sig_type=std_logic lab=FGP}
C {devices/lab_pin.sym} 500 50 0 1 {name=l6 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CBN[9:1] model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l7 sig_type=std_logic lab=FGN}
C {devices/lab_pin.sym} 700 50 0 1 {name=l8 sig_type=std_logic lab=VCM}
C {devices/capa.sym} 1000 0 0 0 {name=CWP
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -50 0 1 {name=l9 sig_type=std_logic lab=FGP}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1160 0 0 0 {name=CWN
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 -50 0 1 {name=l11 sig_type=std_logic lab=FGN}
C {devices/lab_pin.sym} 1160 50 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1420 0 0 0 {name=CWO
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=P1
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -40 300 0 0 {name=l15 sig_type=std_logic lab=FGP}
C {devices/lab_pin.sym} 20 250 0 1 {name=l16 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 350 0 1 {name=l17 sig_type=std_logic lab=DP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 300 0 0 {name=N1
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 300 0 0 {name=l18 sig_type=std_logic lab=FGN}
C {devices/lab_pin.sym} 300 250 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 300 350 0 1 {name=l20 sig_type=std_logic lab=DN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 300 0 0 {name=P[6:2]
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 300 0 0 {name=l21 sig_type=std_logic lab=FGP}
C {devices/lab_pin.sym} 780 250 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 350 0 1 {name=l23 sig_type=std_logic lab=XP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 300 0 0 {name=N[6:2]
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l24 sig_type=std_logic lab=FGN}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l26 sig_type=std_logic lab=XN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=CP
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -40 600 0 0 {name=l27 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 550 0 1 {name=l28 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 20 650 0 1 {name=l29 sig_type=std_logic lab=MIR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 600 0 0 {name=CN
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 600 0 0 {name=l30 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 300 550 0 1 {name=l31 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 300 650 0 1 {name=l32 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 600 0 0 {name=DP
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 600 0 0 {name=l33 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 780 550 0 1 {name=l34 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 780 650 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 600 0 0 {name=DN
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l36 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l37 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M2
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 900 0 0 {name=l39 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 850 0 1 {name=l40 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 20 950 0 1 {name=l41 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 120 900 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 900 0 0 {name=M4
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 900 0 0 {name=l43 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 300 850 0 1 {name=l44 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 300 950 0 1 {name=l45 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 400 900 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 900 0 0 {name=M1
W=16
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 900 0 0 {name=l47 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 780 850 0 1 {name=l48 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 780 950 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=M3
W=16
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 900 0 0 {name=l50 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1060 850 0 1 {name=l51 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 1060 950 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=RPA
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l53 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l54 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l55 sig_type=std_logic lab=INP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 1200 0 0 {name=RPB
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l56 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 300 1150 0 1 {name=l57 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 300 1250 0 1 {name=l58 sig_type=std_logic lab=FGP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1200 0 0 {name=RNA
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l59 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 580 1150 0 1 {name=l60 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 580 1250 0 1 {name=l61 sig_type=std_logic lab=INN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1200 0 0 {name=RNB
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l62 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 860 1150 0 1 {name=l63 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l64 sig_type=std_logic lab=FGN}
