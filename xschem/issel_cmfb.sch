v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=VBF}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=VBNC}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=VCM}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=NP}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=NN}
T {issel_cmfb: one filter unit (1.85 nA a side) of the sinks and common-mode loop of a node pair;
a pair fed by n output units takes n instances of this cell side by side, so sinks, sense and loop scale together.
Every ratio is a count of equal devices: the kit bins its models by width, and current does not scale with W} -400 -380 0 0 0.3 0.3 {}
T {sense tails: four pfet 1.5/6 on VBP in series, a bias unit of issel_bias at four times its length
(three gave 2.45 nA at tt, since a stack carries more than its length ratio in weak inversion): about 1.9 nA each, one filter unit, so the sense costs what it steers} 0 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=TA1
W=1.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -40 -150 -20 -150 {lab=VBP}
C {devices/lab_pin.sym} -40 -150 0 0 {name=l1 sig_type=std_logic lab=VBP}
N 20 -200 20 -180 {lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 20 -120 20 -100 {lab=SA2}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l3 sig_type=std_logic lab=SA2}
N 20 -150 120 -150 {lab=VDD}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -30 0 0 {name=TA2
W=1.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -40 -30 -20 -30 {lab=VBP}
C {devices/lab_pin.sym} -40 -30 0 0 {name=l5 sig_type=std_logic lab=VBP}
N 20 -80 20 -60 {lab=SA2}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l6 sig_type=std_logic lab=SA2}
N 20 0 20 20 {lab=SA3}
C {devices/lab_pin.sym} 20 20 0 1 {name=l7 sig_type=std_logic lab=SA3}
N 20 -30 120 -30 {lab=VDD}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 90 0 0 {name=TA3
W=1.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -40 90 -20 90 {lab=VBP}
C {devices/lab_pin.sym} -40 90 0 0 {name=l9 sig_type=std_logic lab=VBP}
N 20 40 20 60 {lab=SA3}
C {devices/lab_pin.sym} 20 40 0 1 {name=l10 sig_type=std_logic lab=SA3}
N 20 120 20 140 {lab=SA4}
C {devices/lab_pin.sym} 20 140 0 1 {name=l11 sig_type=std_logic lab=SA4}
N 20 90 120 90 {lab=VDD}
C {devices/lab_pin.sym} 120 90 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 210 0 0 {name=TA4
W=1.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -40 210 -20 210 {lab=VBP}
C {devices/lab_pin.sym} -40 210 0 0 {name=l13 sig_type=std_logic lab=VBP}
N 20 160 20 180 {lab=SA4}
C {devices/lab_pin.sym} 20 160 0 1 {name=l14 sig_type=std_logic lab=SA4}
N 20 240 20 260 {lab=SA}
C {devices/lab_pin.sym} 20 260 0 1 {name=l15 sig_type=std_logic lab=SA}
N 20 210 120 210 {lab=VDD}
C {devices/lab_pin.sym} 120 210 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=TB1
W=1.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 360 -150 380 -150 {lab=VBP}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l17 sig_type=std_logic lab=VBP}
N 420 -200 420 -180 {lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 420 -120 420 -100 {lab=SB2}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l19 sig_type=std_logic lab=SB2}
N 420 -150 520 -150 {lab=VDD}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -30 0 0 {name=TB2
W=1.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 360 -30 380 -30 {lab=VBP}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l21 sig_type=std_logic lab=VBP}
N 420 -80 420 -60 {lab=SB2}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l22 sig_type=std_logic lab=SB2}
N 420 0 420 20 {lab=SB3}
C {devices/lab_pin.sym} 420 20 0 1 {name=l23 sig_type=std_logic lab=SB3}
N 420 -30 520 -30 {lab=VDD}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 90 0 0 {name=TB3
W=1.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 360 90 380 90 {lab=VBP}
C {devices/lab_pin.sym} 360 90 0 0 {name=l25 sig_type=std_logic lab=VBP}
N 420 40 420 60 {lab=SB3}
C {devices/lab_pin.sym} 420 40 0 1 {name=l26 sig_type=std_logic lab=SB3}
N 420 120 420 140 {lab=SB4}
C {devices/lab_pin.sym} 420 140 0 1 {name=l27 sig_type=std_logic lab=SB4}
N 420 90 520 90 {lab=VDD}
C {devices/lab_pin.sym} 520 90 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 210 0 0 {name=TB4
W=1.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 360 210 380 210 {lab=VBP}
C {devices/lab_pin.sym} 360 210 0 0 {name=l29 sig_type=std_logic lab=VBP}
N 420 160 420 180 {lab=SB4}
C {devices/lab_pin.sym} 420 160 0 1 {name=l30 sig_type=std_logic lab=SB4}
N 420 240 420 260 {lab=SB}
C {devices/lab_pin.sym} 420 260 0 1 {name=l31 sig_type=std_logic lab=SB}
N 420 210 520 210 {lab=VDD}
C {devices/lab_pin.sym} 520 210 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {two matched lvt pairs 1/2, one gate on a node and one on VCM; the node sides
sum into X and the VCM sides into Y, so a differential swing leaves X and Y
unchanged for matched tanh pairs, even when it drives both pairs to their ends;
small gates (2 um2) keep the load on each node near 10 fF a unit;
wells on their sources so the body does not move with the common source} 800 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=A1
W=1
L=2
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
N 760 200 780 200 {lab=NP}
C {devices/lab_pin.sym} 760 200 0 0 {name=l33 sig_type=std_logic lab=NP}
N 820 150 820 170 {lab=SA}
C {devices/lab_pin.sym} 820 150 0 1 {name=l34 sig_type=std_logic lab=SA}
N 820 230 820 250 {lab=X}
C {devices/lab_pin.sym} 820 250 0 1 {name=l35 sig_type=std_logic lab=X}
N 820 200 920 200 {lab=SA}
C {devices/lab_pin.sym} 920 200 0 1 {name=l36 sig_type=std_logic lab=SA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=A2
W=1
L=2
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
N 960 200 980 200 {lab=VCM}
C {devices/lab_pin.sym} 960 200 0 0 {name=l37 sig_type=std_logic lab=VCM}
N 1020 150 1020 170 {lab=SA}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l38 sig_type=std_logic lab=SA}
N 1020 230 1020 250 {lab=Y}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l39 sig_type=std_logic lab=Y}
N 1020 200 1120 200 {lab=SA}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l40 sig_type=std_logic lab=SA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=B1
W=1
L=2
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
N 1160 200 1180 200 {lab=NN}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l41 sig_type=std_logic lab=NN}
N 1220 150 1220 170 {lab=SB}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l42 sig_type=std_logic lab=SB}
N 1220 230 1220 250 {lab=X}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l43 sig_type=std_logic lab=X}
N 1220 200 1320 200 {lab=SB}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l44 sig_type=std_logic lab=SB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=B2
W=1
L=2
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
N 1360 200 1380 200 {lab=VCM}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l45 sig_type=std_logic lab=VCM}
N 1420 150 1420 170 {lab=SB}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l46 sig_type=std_logic lab=SB}
N 1420 230 1420 250 {lab=Y}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l47 sig_type=std_logic lab=Y}
N 1420 200 1520 200 {lab=SB}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l48 sig_type=std_logic lab=SB}
T {X and Y diodes: four nfet 1/8 each, equal so both pairs see the same drain voltage;
Y carries half the sense current (1.85 nA) at balance} 0 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=DX[4:1]
W=1
L=8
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
N -40 480 -20 480 {lab=X}
C {devices/lab_pin.sym} -40 480 0 0 {name=l49 sig_type=std_logic lab=X}
N 20 430 20 450 {lab=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l50 sig_type=std_logic lab=X}
N 20 510 20 530 {lab=VSS}
C {devices/lab_pin.sym} 20 530 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 20 480 120 480 {lab=VSS}
C {devices/lab_pin.sym} 120 480 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=DY[4:1]
W=1
L=8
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
N 360 480 380 480 {lab=Y}
C {devices/lab_pin.sym} 360 480 0 0 {name=l53 sig_type=std_logic lab=Y}
N 420 430 420 450 {lab=Y}
C {devices/lab_pin.sym} 420 430 0 1 {name=l54 sig_type=std_logic lab=Y}
N 420 510 420 530 {lab=VSS}
C {devices/lab_pin.sym} 420 530 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 420 480 520 480 {lab=VSS}
C {devices/lab_pin.sym} 520 480 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {steered sinks: two nfet 1/8 on Y a side, half of the Y diode: 0.93 nA each side at balance,
half of the node current; the loop can move it from 0 to twice that, so its range is bounded
to half of the node current either way. A quarter left the gain stage's OUT pair at code 11
within 5 % of its current, less than three sigma of its sinks' mismatch} 0 590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 730 0 0 {name=SP[2:1]
W=1
L=8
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
N -40 730 -20 730 {lab=Y}
C {devices/lab_pin.sym} -40 730 0 0 {name=l57 sig_type=std_logic lab=Y}
N 20 680 20 700 {lab=KP}
C {devices/lab_pin.sym} 20 680 0 1 {name=l58 sig_type=std_logic lab=KP}
N 20 760 20 780 {lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 20 730 120 730 {lab=VSS}
C {devices/lab_pin.sym} 120 730 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 730 0 0 {name=SN[2:1]
W=1
L=8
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
N 360 730 380 730 {lab=Y}
C {devices/lab_pin.sym} 360 730 0 0 {name=l61 sig_type=std_logic lab=Y}
N 420 680 420 700 {lab=KN}
C {devices/lab_pin.sym} 420 680 0 1 {name=l62 sig_type=std_logic lab=KN}
N 420 760 420 780 {lab=VSS}
C {devices/lab_pin.sym} 420 780 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 420 730 520 730 {lab=VSS}
C {devices/lab_pin.sym} 520 730 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {fixed sinks: one nfet 4/20 on VBF a side, the filter unit, biased at half of it (0.93 nA);
long for matching between the two nodes, since their mismatch is a differential offset current} 0 830 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=FP
W=4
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
N -40 980 -20 980 {lab=VBF}
C {devices/lab_pin.sym} -40 980 0 0 {name=l65 sig_type=std_logic lab=VBF}
N 20 930 20 950 {lab=KP}
C {devices/lab_pin.sym} 20 930 0 1 {name=l66 sig_type=std_logic lab=KP}
N 20 1010 20 1030 {lab=VSS}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 20 980 120 980 {lab=VSS}
C {devices/lab_pin.sym} 120 980 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=FN
W=4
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
N 360 980 380 980 {lab=VBF}
C {devices/lab_pin.sym} 360 980 0 0 {name=l69 sig_type=std_logic lab=VBF}
N 420 930 420 950 {lab=KN}
C {devices/lab_pin.sym} 420 930 0 1 {name=l70 sig_type=std_logic lab=KN}
N 420 1010 420 1030 {lab=VSS}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 420 980 520 980 {lab=VSS}
C {devices/lab_pin.sym} 520 980 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {cascodes nfet 8/1 on VBNC, as the filter mirrors of issel per unit,
raise r_out so the node keeps the OTA output resistance} 0 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1230 0 0 {name=CP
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
N -40 1230 -20 1230 {lab=VBNC}
C {devices/lab_pin.sym} -40 1230 0 0 {name=l73 sig_type=std_logic lab=VBNC}
N 20 1180 20 1200 {lab=NP}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l74 sig_type=std_logic lab=NP}
N 20 1260 20 1280 {lab=KP}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l75 sig_type=std_logic lab=KP}
N 20 1230 120 1230 {lab=VSS}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1230 0 0 {name=CN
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
N 360 1230 380 1230 {lab=VBNC}
C {devices/lab_pin.sym} 360 1230 0 0 {name=l77 sig_type=std_logic lab=VBNC}
N 420 1180 420 1200 {lab=NN}
C {devices/lab_pin.sym} 420 1180 0 1 {name=l78 sig_type=std_logic lab=NN}
N 420 1260 420 1280 {lab=KN}
C {devices/lab_pin.sym} 420 1280 0 1 {name=l79 sig_type=std_logic lab=KN}
N 420 1230 520 1230 {lab=VSS}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {estimated wire loads until the cell is drawn} 800 1080 0 0 0.3 0.3 {}
C {devices/capa.sym} 800 1230 0 0 {name=CWY
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 800 1180 800 1200 {lab=Y}
C {devices/lab_pin.sym} 800 1180 0 1 {name=l81 sig_type=std_logic lab=Y}
N 800 1260 800 1280 {lab=VSS}
C {devices/lab_pin.sym} 800 1280 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1000 1230 0 0 {name=CWX
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1000 1180 1000 1200 {lab=X}
C {devices/lab_pin.sym} 1000 1180 0 1 {name=l83 sig_type=std_logic lab=X}
N 1000 1260 1000 1280 {lab=VSS}
C {devices/lab_pin.sym} 1000 1280 0 1 {name=l84 sig_type=std_logic lab=VSS}
