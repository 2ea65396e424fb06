v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ca: one mim unit 14 x 14 um (0.39 pF), a large ca keeps
the pseudo-resistor noise 1/(R ca^2) low} -60 -130 0 0 0.3 0.3 {}
T {cb: nine equal units, ca/cb = 1/9
(alpha 0.092, ota bench at typical)} 440 -130 0 0 0.3 0.3 {}
T {pair units lvt 1.75/20, 35 um2 each for matching; lvt for tail headroom at 1.35 V slow,
wells at VDD so body effect lifts v_sg for the cascode at fast, long for r_out} -100 170 0 0 0.3 0.3 {}
T {five dump units per side, P2 to P6 and N2 to N6,
equal to the output unit} 660 170 0 0 0.3 0.3 {}
T {output cascodes lvt 2/4,
r_out for A >= 300} -100 470 0 0 0.3 0.3 {}
T {dump cascodes lvt 10/4, hold the dump drains
at the output unit's drain voltage} 660 470 0 0 0.3 0.3 {}
T {back-to-back lvt pseudo-resistors 0.42/20, the narrowest lvt device, so the
floating gate carries the least drain junction; gates on GP, GN, wells on MP, MN} -100 1070 0 0 0.3 0.3 {}
N 0 -50 0 -30 {lab=INP}
N 0 30 0 50 {lab=FGP}
N 200 -50 200 -30 {lab=INN}
N 200 30 200 50 {lab=FGN}
N 500 -50 500 -30 {lab=FGP}
N 500 30 500 50 {lab=VCM}
N 700 -50 700 -30 {lab=FGN}
N 700 30 700 50 {lab=VCM}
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
N 20 630 20 650 {lab=OUTN}
N 20 570 20 600 {lab=DP}
N 240 600 260 600 {lab=VBPC}
N 300 550 300 570 {lab=DN}
N 300 630 300 650 {lab=OUTP}
N 300 570 300 600 {lab=DN}
N 720 600 740 600 {lab=VBPC}
N 780 550 780 570 {lab=XP}
N 780 630 780 650 {lab=VSS}
N 780 570 780 600 {lab=XP}
N 1000 600 1020 600 {lab=VBPC}
N 1060 550 1060 570 {lab=XN}
N 1060 630 1060 650 {lab=VSS}
N 1060 570 1060 600 {lab=XN}
N -40 1200 -20 1200 {lab=GP}
N 20 1150 20 1170 {lab=MP}
N 20 1230 20 1250 {lab=INP}
N 20 1170 20 1200 {lab=MP}
N 240 1200 260 1200 {lab=GP}
N 300 1150 300 1170 {lab=MP}
N 300 1230 300 1250 {lab=FGP}
N 300 1170 300 1200 {lab=MP}
N 520 1200 540 1200 {lab=GN}
N 580 1150 580 1170 {lab=MN}
N 580 1230 580 1250 {lab=INN}
N 580 1170 580 1200 {lab=MN}
N 800 1200 820 1200 {lab=GN}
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
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=VPR}
C {devices/ipin.sym} -400 220 0 0 {name=p21 lab=VPR2}
C {devices/ipin.sym} -400 250 0 0 {name=p22 lab=RST_N}
C {devices/opin.sym} -400 70 0 0 {name=p10 lab=OUTP}
C {devices/opin.sym} -400 100 0 0 {name=p11 lab=OUTN}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=P1
W=1.75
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
W=1.75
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
W=1.75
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
W=1.75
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
C {devices/lab_pin.sym} 20 650 0 1 {name=l29 sig_type=std_logic lab=OUTN}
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
C {devices/lab_pin.sym} 300 650 0 1 {name=l32 sig_type=std_logic lab=OUTP}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=RPA
W=0.42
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
C {devices/lab_pin.sym} -40 1200 0 0 {name=l53 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l54 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l55 sig_type=std_logic lab=INP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 1200 0 0 {name=RPB
W=0.42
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
C {devices/lab_pin.sym} 240 1200 0 0 {name=l56 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 300 1150 0 1 {name=l57 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 300 1250 0 1 {name=l58 sig_type=std_logic lab=FGP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1200 0 0 {name=RNA
W=0.42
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
C {devices/lab_pin.sym} 520 1200 0 0 {name=l59 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 580 1150 0 1 {name=l60 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 580 1250 0 1 {name=l61 sig_type=std_logic lab=INN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1200 0 0 {name=RNB
W=0.42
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
C {devices/lab_pin.sym} 800 1200 0 0 {name=l62 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 1150 0 1 {name=l63 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l64 sig_type=std_logic lab=FGN}
T {midpoint divider: the well of each pair sits at (1 + alpha)/2 of its input's swing,
halfway between the input and the floating gate, so both devices see equal swings;
cma 10.3 x 10.3 (220 fF), cmb 7.72 x 7.72 (125 fF): the drawn well adds about
35 fF to ground (nwell to substrate and wiring) and 9 fF to the input, which the
schematic cannot carry and which does not follow the mim corner, so the divider is
twice the size it needs without them, and cmb centres the extracted walk between
slow and fast} 1060 1330 0 0 0.3 0.3 {}
T {gate bootstrap: cg ties the pair's gate to its well at signal frequency, so the
gate-to-well voltage and the conduction stay fixed and the current is odd in the voltage} 1060 1390 0 0 0.3 0.3 {}
T {gate dc from VPR through a pair like the main one with its gates on VPR2 = VPR + (VPR - VCM), so it
conducts like the main pair at every corner and cg sets the gate at every signal frequency; reset
switches 0.42/0.5 hold the floating gate and the well on its input, and the gate and its pair on VPR,
while RST_N is low, so every node of the pair starts from its input's level} 1580 1330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1500 0 0 {name=CMAP model=cap_mim_m3_1 W=10.3 L=10.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l901 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l902 sig_type=std_logic lab=MP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1500 0 0 {name=CMBP model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1470 0 1 {name=l903 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 1260 1530 0 1 {name=l904 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 1500 0 0 {name=CGP model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l905 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l906 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 1500 0 0 {name=RQAP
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
C {devices/lab_pin.sym} 1640 1530 0 1 {name=l907 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 1600 1500 0 0 {name=l908 sig_type=std_logic lab=VPR2}
C {devices/lab_pin.sym} 1640 1470 0 1 {name=l909 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1640 1500 0 1 {name=l910 sig_type=std_logic lab=QP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 1500 0 0 {name=RQBP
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
C {devices/lab_pin.sym} 1880 1530 0 1 {name=l911 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1840 1500 0 0 {name=l912 sig_type=std_logic lab=VPR2}
C {devices/lab_pin.sym} 1880 1470 0 1 {name=l913 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1880 1500 0 1 {name=l914 sig_type=std_logic lab=QP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1500 0 0 {name=SFP
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l915 sig_type=std_logic lab=FGP}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l916 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l917 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l918 sig_type=std_logic lab=MP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 1500 0 0 {name=SGP
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2360 1530 0 1 {name=l919 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 2320 1500 0 0 {name=l920 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2360 1470 0 1 {name=l921 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 2360 1500 0 1 {name=l922 sig_type=std_logic lab=QP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 1500 0 0 {name=SQP
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2600 1530 0 1 {name=l923 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 2560 1500 0 0 {name=l924 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2600 1470 0 1 {name=l925 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 2600 1500 0 1 {name=l926 sig_type=std_logic lab=QP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1800 0 0 {name=CMAN model=cap_mim_m3_1 W=10.3 L=10.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1770 0 1 {name=l927 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1100 1830 0 1 {name=l928 sig_type=std_logic lab=MN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1800 0 0 {name=CMBN model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1770 0 1 {name=l929 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=l930 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 1800 0 0 {name=CGN model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l931 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l932 sig_type=std_logic lab=GN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 1800 0 0 {name=RQAN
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
C {devices/lab_pin.sym} 1640 1830 0 1 {name=l933 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 1600 1800 0 0 {name=l934 sig_type=std_logic lab=VPR2}
C {devices/lab_pin.sym} 1640 1770 0 1 {name=l935 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1640 1800 0 1 {name=l936 sig_type=std_logic lab=QN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 1800 0 0 {name=RQBN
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
C {devices/lab_pin.sym} 1880 1830 0 1 {name=l937 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1840 1800 0 0 {name=l938 sig_type=std_logic lab=VPR2}
C {devices/lab_pin.sym} 1880 1770 0 1 {name=l939 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1880 1800 0 1 {name=l940 sig_type=std_logic lab=QN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1800 0 0 {name=SFN
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l941 sig_type=std_logic lab=FGN}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l942 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l943 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l944 sig_type=std_logic lab=MN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 1800 0 0 {name=SGN
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2360 1830 0 1 {name=l945 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2320 1800 0 0 {name=l946 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2360 1770 0 1 {name=l947 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 2360 1800 0 1 {name=l948 sig_type=std_logic lab=QN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 1800 0 0 {name=SQN
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2600 1830 0 1 {name=l949 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2560 1800 0 0 {name=l950 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2600 1770 0 1 {name=l951 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 2600 1800 0 1 {name=l952 sig_type=std_logic lab=QN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 1500 0 0 {name=SMP
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2840 1530 0 1 {name=l953 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 2800 1500 0 0 {name=l954 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2840 1470 0 1 {name=l955 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2840 1500 0 1 {name=l956 sig_type=std_logic lab=MP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 1800 0 0 {name=SMN
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2840 1830 0 1 {name=l957 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 2800 1800 0 0 {name=l958 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2840 1770 0 1 {name=l959 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2840 1800 0 1 {name=l960 sig_type=std_logic lab=MN}
T {well switch 0.42/0.5, the narrowest lvt
device: least junction on the well and
least charge into it when RST_N rises} 2760 1400 0 0 0.3 0.3 {}
T {well switch 0.42/0.5, as on the P side} 2760 1700 0 0 0.3 0.3 {}
N 1000 -50 1000 -30 {lab=FGP}
N 1000 30 1000 50 {lab=VSS}
N 1160 -50 1160 -30 {lab=FGN}
N 1160 30 1160 50 {lab=VSS}
N 1420 -50 1420 -30 {lab=OUTP}
N 1420 30 1420 50 {lab=VSS}
N 1580 -50 1580 -30 {lab=OUTN}
N 1580 30 1580 50 {lab=VSS}
C {devices/capa.sym} 1000 0 0 0 {name=CWP
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -50 0 1 {name=lw1 sig_type=std_logic lab=FGP}
C {devices/lab_pin.sym} 1000 50 0 1 {name=lw2 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1160 0 0 0 {name=CWN
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 -50 0 1 {name=lw3 sig_type=std_logic lab=FGN}
C {devices/lab_pin.sym} 1160 50 0 1 {name=lw4 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1420 0 0 0 {name=CWOP
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=lw5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1420 50 0 1 {name=lw6 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1580 0 0 0 {name=CWON
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1580 -50 0 1 {name=lw7 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1580 50 0 1 {name=lw8 sig_type=std_logic lab=VSS}
T {estimated wire loads, as issel_gmsw's, until the cell is drawn} 1000 -130 0 0 0.3 0.3 {}
T {no mirror: the p-side output unit sources OUTN and the n-side unit OUTP,
the node pair's sinks sit in issel_cmfb} -100 700 0 0 0.3 0.3 {}
