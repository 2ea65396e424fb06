v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb: mim units 17.15 x 17.15 um; ca 17.7 x 17.7 um, 6.5 % larger, raises its alpha by
about 6 %, which centres code 00 on 0 dB
against the biquads' finite gain and the load otas (-0.33 dB with equal units)} -60 -130 0 0 0.3 0.3 {}
T {cb: nine equal units} 440 -130 0 0 0.3 0.3 {}
T {estimated floating-gate
wiring, 30 fF} 940 -130 0 0 0.3 0.3 {}
T {estimated output
wiring, 10 fF} 1360 -130 0 0 0.3 0.3 {}
T {pair units lvt 1.75/20, 35 um2 each for matching, wells at VDD} -100 130 0 0 0.3 0.3 {}
T {always-on output unit} -100 170 0 0 0.3 0.3 {}
T {EN0 group, one unit} 520 170 0 0 0.3 0.3 {}
T {EN1 group, two units} 1140 170 0 0 0.3 0.3 {}
T {EN2 group, four units} 1760 170 0 0 0.3 0.3 {}
T {always dumping, through its own cascode} 2380 170 0 0 0.3 0.3 {}
T {steering switches nfet 0.42/1 at the cascode drains, on at v_gs of 0.9 V or more.
nmos on VSS, since a pmos well tied to a dumping drain forward-biases OUT and MIR} -100 470 0 0 0.3 0.3 {}
T {enable inverters 0.42/0.5, they drive only switch gates} -100 970 0 0 0.3 0.3 {}
T {unit cascodes lvt 8/4, one per group and scaled with it, so every pair unit
sees the same drain voltage at every code (the density of 64/4 at 8 units)} -100 1470 0 0 0.3 0.3 {}
T {ninth unit, same 8/4 cascode as every unit} 660 1470 0 0 0.3 0.3 {}
T {mirror cascodes 160/1, low v_gs keeps the mirror v_ds up at 44 nA} -100 1770 0 0 0.3 0.3 {}
T {mirror 64/20 for 44 nA in subthreshold, area for flicker} 660 1770 0 0 0.3 0.3 {}
T {EN0, EN1, EN2 group cascodes, 8/4 per unit} 1220 1470 0 0 0.3 0.3 {}
T {pseudo-resistors as in issel_ota} -100 2070 0 0 0.3 0.3 {}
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
N 580 300 600 300 {lab=FGP}
N 640 250 640 270 {lab=TAIL}
N 640 330 640 350 {lab=G0P}
C {devices/lab_pin.sym} 640 300 0 1 {name=lwell3 sig_type=std_logic lab=VDD}
N 860 300 880 300 {lab=FGN}
N 920 250 920 270 {lab=TAIL}
N 920 330 920 350 {lab=G0N}
C {devices/lab_pin.sym} 920 300 0 1 {name=lwell4 sig_type=std_logic lab=VDD}
N 1200 300 1220 300 {lab=FGP}
N 1260 250 1260 270 {lab=TAIL}
N 1260 330 1260 350 {lab=G1P}
C {devices/lab_pin.sym} 1260 300 0 1 {name=lwell5 sig_type=std_logic lab=VDD}
N 1480 300 1500 300 {lab=FGN}
N 1540 250 1540 270 {lab=TAIL}
N 1540 330 1540 350 {lab=G1N}
C {devices/lab_pin.sym} 1540 300 0 1 {name=lwell6 sig_type=std_logic lab=VDD}
N 1820 300 1840 300 {lab=FGP}
N 1880 250 1880 270 {lab=TAIL}
N 1880 330 1880 350 {lab=G2P}
C {devices/lab_pin.sym} 1880 300 0 1 {name=lwell7 sig_type=std_logic lab=VDD}
N 2100 300 2120 300 {lab=FGN}
N 2160 250 2160 270 {lab=TAIL}
N 2160 330 2160 350 {lab=G2N}
C {devices/lab_pin.sym} 2160 300 0 1 {name=lwell8 sig_type=std_logic lab=VDD}
N 2440 300 2460 300 {lab=FGP}
N 2500 250 2500 270 {lab=TAIL}
N 2500 330 2500 350 {lab=XP}
C {devices/lab_pin.sym} 2500 300 0 1 {name=lwell9 sig_type=std_logic lab=VDD}
N 2720 300 2740 300 {lab=FGN}
N 2780 250 2780 270 {lab=TAIL}
N 2780 330 2780 350 {lab=XN}
C {devices/lab_pin.sym} 2780 300 0 1 {name=lwell10 sig_type=std_logic lab=VDD}
N -40 1100 -20 1100 {lab=EN0}
N 20 1050 20 1070 {lab=VDD}
N 20 1130 20 1150 {lab=EN0B}
N 20 1070 20 1100 {lab=VDD}
N -40 1260 -20 1260 {lab=EN0}
N 20 1210 20 1230 {lab=EN0B}
N 20 1290 20 1310 {lab=VSS}
N 20 1260 20 1290 {lab=VSS}
N 240 1100 260 1100 {lab=EN1}
N 300 1050 300 1070 {lab=VDD}
N 300 1130 300 1150 {lab=EN1B}
N 300 1070 300 1100 {lab=VDD}
N 240 1260 260 1260 {lab=EN1}
N 300 1210 300 1230 {lab=EN1B}
N 300 1290 300 1310 {lab=VSS}
N 300 1260 300 1290 {lab=VSS}
N 520 1100 540 1100 {lab=EN2}
N 580 1050 580 1070 {lab=VDD}
N 580 1130 580 1150 {lab=EN2B}
N 580 1070 580 1100 {lab=VDD}
N 520 1260 540 1260 {lab=EN2}
N 580 1210 580 1230 {lab=EN2B}
N 580 1290 580 1310 {lab=VSS}
N 580 1260 580 1290 {lab=VSS}
N -40 1600 -20 1600 {lab=VBPC}
N 20 1550 20 1570 {lab=DP}
N 20 1630 20 1650 {lab=MIR}
N 20 1570 20 1600 {lab=DP}
N 240 1600 260 1600 {lab=VBPC}
N 300 1550 300 1570 {lab=DN}
N 300 1630 300 1650 {lab=OUT}
N 300 1570 300 1600 {lab=DN}
N 720 1600 740 1600 {lab=VBPC}
N 780 1550 780 1570 {lab=XP}
N 780 1630 780 1650 {lab=VSS}
N 780 1570 780 1600 {lab=XP}
N 1000 1600 1020 1600 {lab=VBPC}
N 1060 1550 1060 1570 {lab=XN}
N 1060 1630 1060 1650 {lab=VSS}
N 1060 1570 1060 1600 {lab=XN}
N -40 1900 -20 1900 {lab=VBNC}
N 20 1850 20 1870 {lab=MIR}
N 20 1930 20 1950 {lab=YP}
N 20 1900 120 1900 {lab=VSS}
N 240 1900 260 1900 {lab=VBNC}
N 300 1850 300 1870 {lab=OUT}
N 300 1930 300 1950 {lab=YN}
N 300 1900 400 1900 {lab=VSS}
N 720 1900 740 1900 {lab=MIR}
N 780 1850 780 1870 {lab=YP}
N 780 1930 780 1950 {lab=VSS}
N 780 1900 780 1930 {lab=VSS}
N 1000 1900 1020 1900 {lab=MIR}
N 1060 1850 1060 1870 {lab=YN}
N 1060 1930 1060 1950 {lab=VSS}
N 1060 1900 1060 1930 {lab=VSS}
N -40 2200 -20 2200 {lab=GP}
N 20 2150 20 2170 {lab=MP}
N 20 2230 20 2250 {lab=INP}
N 20 2170 20 2200 {lab=MP}
N 240 2200 260 2200 {lab=GP}
N 300 2150 300 2170 {lab=MP}
N 300 2230 300 2250 {lab=FGP}
N 300 2170 300 2200 {lab=MP}
N 520 2200 540 2200 {lab=GN}
N 580 2150 580 2170 {lab=MN}
N 580 2230 580 2250 {lab=INN}
N 580 2170 580 2200 {lab=MN}
N 800 2200 820 2200 {lab=GN}
N 860 2150 860 2170 {lab=MN}
N 860 2230 860 2250 {lab=FGN}
N 860 2170 860 2200 {lab=MN}
N -40 600 -20 600 {lab=EN0}
N 20 550 20 570 {lab=MIR}
N 20 630 20 650 {lab=H0P}
N 20 600 120 600 {lab=VSS}
N -40 800 -20 800 {lab=EN0B}
N 20 750 20 770 {lab=H0P}
N 20 830 20 850 {lab=VSS}
N 20 800 120 800 {lab=VSS}
N 240 600 260 600 {lab=EN0}
N 300 550 300 570 {lab=OUT}
N 300 630 300 650 {lab=H0N}
N 300 600 400 600 {lab=VSS}
N 240 800 260 800 {lab=EN0B}
N 300 750 300 770 {lab=H0N}
N 300 830 300 850 {lab=VSS}
N 300 800 400 800 {lab=VSS}
N 520 600 540 600 {lab=EN1}
N 580 550 580 570 {lab=MIR}
N 580 630 580 650 {lab=H1P}
N 580 600 680 600 {lab=VSS}
N 520 800 540 800 {lab=EN1B}
N 580 750 580 770 {lab=H1P}
N 580 830 580 850 {lab=VSS}
N 580 800 680 800 {lab=VSS}
N 800 600 820 600 {lab=EN1}
N 860 550 860 570 {lab=OUT}
N 860 630 860 650 {lab=H1N}
N 860 600 960 600 {lab=VSS}
N 800 800 820 800 {lab=EN1B}
N 860 750 860 770 {lab=H1N}
N 860 830 860 850 {lab=VSS}
N 860 800 960 800 {lab=VSS}
N 1080 600 1100 600 {lab=EN2}
N 1140 550 1140 570 {lab=MIR}
N 1140 630 1140 650 {lab=H2P}
N 1140 600 1240 600 {lab=VSS}
N 1080 800 1100 800 {lab=EN2B}
N 1140 750 1140 770 {lab=H2P}
N 1140 830 1140 850 {lab=VSS}
N 1140 800 1240 800 {lab=VSS}
N 1360 600 1380 600 {lab=EN2}
N 1420 550 1420 570 {lab=OUT}
N 1420 630 1420 650 {lab=H2N}
N 1420 600 1520 600 {lab=VSS}
N 1360 800 1380 800 {lab=EN2B}
N 1420 750 1420 770 {lab=H2N}
N 1420 830 1420 850 {lab=VSS}
N 1420 800 1520 800 {lab=VSS}
N 1280 1600 1300 1600 {lab=VBPC}
N 1340 1550 1340 1570 {lab=G0P}
N 1340 1630 1340 1650 {lab=H0P}
N 1340 1570 1340 1600 {lab=G0P}
N 1560 1600 1580 1600 {lab=VBPC}
N 1620 1550 1620 1570 {lab=G0N}
N 1620 1630 1620 1650 {lab=H0N}
N 1620 1570 1620 1600 {lab=G0N}
N 1840 1600 1860 1600 {lab=VBPC}
N 1900 1550 1900 1570 {lab=G1P}
N 1900 1630 1900 1650 {lab=H1P}
N 1900 1570 1900 1600 {lab=G1P}
N 2120 1600 2140 1600 {lab=VBPC}
N 2180 1550 2180 1570 {lab=G1N}
N 2180 1630 2180 1650 {lab=H1N}
N 2180 1570 2180 1600 {lab=G1N}
N 2400 1600 2420 1600 {lab=VBPC}
N 2460 1550 2460 1570 {lab=G2P}
N 2460 1630 2460 1650 {lab=H2P}
N 2460 1570 2460 1600 {lab=G2P}
N 2680 1600 2700 1600 {lab=VBPC}
N 2740 1550 2740 1570 {lab=G2N}
N 2740 1630 2740 1650 {lab=H2N}
N 2740 1570 2740 1600 {lab=G2N}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=TAIL}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=VCM}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=VBPC}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=VBNC}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=VPR}
C {devices/ipin.sym} -400 220 0 0 {name=p21 lab=VPR2}
C {devices/ipin.sym} -400 250 0 0 {name=p22 lab=RST_N}
C {devices/opin.sym} -400 70 0 0 {name=p10 lab=OUT}
C {devices/ipin.sym} -400 100 0 0 {name=p11 lab=EN0}
C {devices/ipin.sym} -400 130 0 0 {name=p12 lab=EN1}
C {devices/ipin.sym} -400 160 0 0 {name=p13 lab=EN2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CAP model=cap_mim_m3_1 W=17.7 L=17.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=FGP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CAN model=cap_mim_m3_1 W=17.7 L=17.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l3 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 200 50 0 1 {name=l4 sig_type=std_logic lab=FGN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CBP[9:1] model=cap_mim_m3_1 W=17.15 L=17.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l5 sig_type=std_logic lab=FGP}
C {devices/lab_pin.sym} 500 50 0 1 {name=l6 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CBN[9:1] model=cap_mim_m3_1 W=17.15 L=17.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l7 sig_type=std_logic lab=FGN}
C {devices/lab_pin.sym} 700 50 0 1 {name=l8 sig_type=std_logic lab=VCM}
C {devices/capa.sym} 1000 0 0 0 {name=CWP
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -50 0 1 {name=l9 sig_type=std_logic lab=FGP}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1160 0 0 0 {name=CWN
m=1
value=30f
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 300 0 0 {name=P2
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
C {devices/lab_pin.sym} 580 300 0 0 {name=l21 sig_type=std_logic lab=FGP}
C {devices/lab_pin.sym} 640 250 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 640 350 0 1 {name=l23 sig_type=std_logic lab=G0P}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=N2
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
C {devices/lab_pin.sym} 860 300 0 0 {name=l24 sig_type=std_logic lab=FGN}
C {devices/lab_pin.sym} 920 250 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 920 350 0 1 {name=l26 sig_type=std_logic lab=G0N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 300 0 0 {name=P[4:3]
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
C {devices/lab_pin.sym} 1200 300 0 0 {name=l27 sig_type=std_logic lab=FGP}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l28 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l29 sig_type=std_logic lab=G1P}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 300 0 0 {name=N[4:3]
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
C {devices/lab_pin.sym} 1480 300 0 0 {name=l30 sig_type=std_logic lab=FGN}
C {devices/lab_pin.sym} 1540 250 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1540 350 0 1 {name=l32 sig_type=std_logic lab=G1N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 300 0 0 {name=P[8:5]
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
C {devices/lab_pin.sym} 1820 300 0 0 {name=l33 sig_type=std_logic lab=FGP}
C {devices/lab_pin.sym} 1880 250 0 1 {name=l34 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1880 350 0 1 {name=l35 sig_type=std_logic lab=G2P}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 300 0 0 {name=N[8:5]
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
C {devices/lab_pin.sym} 2100 300 0 0 {name=l36 sig_type=std_logic lab=FGN}
C {devices/lab_pin.sym} 2160 250 0 1 {name=l37 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2160 350 0 1 {name=l38 sig_type=std_logic lab=G2N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 300 0 0 {name=P9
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
C {devices/lab_pin.sym} 2440 300 0 0 {name=l39 sig_type=std_logic lab=FGP}
C {devices/lab_pin.sym} 2500 250 0 1 {name=l40 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2500 350 0 1 {name=l41 sig_type=std_logic lab=XP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 300 0 0 {name=N9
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
C {devices/lab_pin.sym} 2720 300 0 0 {name=l42 sig_type=std_logic lab=FGN}
C {devices/lab_pin.sym} 2780 250 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2780 350 0 1 {name=l44 sig_type=std_logic lab=XN}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=S0PO
W=0.42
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
C {devices/lab_pin.sym} -40 600 0 0 {name=l137 sig_type=std_logic lab=EN0}
C {devices/lab_pin.sym} 20 550 0 1 {name=l138 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 20 650 0 1 {name=l139 sig_type=std_logic lab=H0P}
C {devices/lab_pin.sym} 120 600 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=S0PD
W=0.42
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
C {devices/lab_pin.sym} -40 800 0 0 {name=l141 sig_type=std_logic lab=EN0B}
C {devices/lab_pin.sym} 20 750 0 1 {name=l142 sig_type=std_logic lab=H0P}
C {devices/lab_pin.sym} 20 850 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 800 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 600 0 0 {name=S0NO
W=0.42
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
C {devices/lab_pin.sym} 240 600 0 0 {name=l145 sig_type=std_logic lab=EN0}
C {devices/lab_pin.sym} 300 550 0 1 {name=l146 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 300 650 0 1 {name=l147 sig_type=std_logic lab=H0N}
C {devices/lab_pin.sym} 400 600 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 800 0 0 {name=S0ND
W=0.42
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
C {devices/lab_pin.sym} 240 800 0 0 {name=l149 sig_type=std_logic lab=EN0B}
C {devices/lab_pin.sym} 300 750 0 1 {name=l150 sig_type=std_logic lab=H0N}
C {devices/lab_pin.sym} 300 850 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 800 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=S1PO
W=0.42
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
C {devices/lab_pin.sym} 520 600 0 0 {name=l153 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 580 550 0 1 {name=l154 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 580 650 0 1 {name=l155 sig_type=std_logic lab=H1P}
C {devices/lab_pin.sym} 680 600 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=S1PD
W=0.42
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
C {devices/lab_pin.sym} 520 800 0 0 {name=l157 sig_type=std_logic lab=EN1B}
C {devices/lab_pin.sym} 580 750 0 1 {name=l158 sig_type=std_logic lab=H1P}
C {devices/lab_pin.sym} 580 850 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 800 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=S1NO
W=0.42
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
C {devices/lab_pin.sym} 800 600 0 0 {name=l161 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 860 550 0 1 {name=l162 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 860 650 0 1 {name=l163 sig_type=std_logic lab=H1N}
C {devices/lab_pin.sym} 960 600 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=S1ND
W=0.42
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
C {devices/lab_pin.sym} 800 800 0 0 {name=l165 sig_type=std_logic lab=EN1B}
C {devices/lab_pin.sym} 860 750 0 1 {name=l166 sig_type=std_logic lab=H1N}
C {devices/lab_pin.sym} 860 850 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 800 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 600 0 0 {name=S2PO
W=0.42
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
C {devices/lab_pin.sym} 1080 600 0 0 {name=l169 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 1140 550 0 1 {name=l170 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1140 650 0 1 {name=l171 sig_type=std_logic lab=H2P}
C {devices/lab_pin.sym} 1240 600 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 800 0 0 {name=S2PD
W=0.42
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
C {devices/lab_pin.sym} 1080 800 0 0 {name=l173 sig_type=std_logic lab=EN2B}
C {devices/lab_pin.sym} 1140 750 0 1 {name=l174 sig_type=std_logic lab=H2P}
C {devices/lab_pin.sym} 1140 850 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 800 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=S2NO
W=0.42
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
C {devices/lab_pin.sym} 1360 600 0 0 {name=l177 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l178 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l179 sig_type=std_logic lab=H2N}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=S2ND
W=0.42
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
C {devices/lab_pin.sym} 1360 800 0 0 {name=l181 sig_type=std_logic lab=EN2B}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l182 sig_type=std_logic lab=H2N}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=I0P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 1100 0 0 {name=l81 sig_type=std_logic lab=EN0}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l83 sig_type=std_logic lab=EN0B}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=I0N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 1260 0 0 {name=l84 sig_type=std_logic lab=EN0}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l85 sig_type=std_logic lab=EN0B}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 280 1100 0 0 {name=I1P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l87 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 300 1050 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1150 0 1 {name=l89 sig_type=std_logic lab=EN1B}
C {sky130_fd_pr/nfet_01v8.sym} 280 1260 0 0 {name=I1N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 1260 0 0 {name=l90 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 300 1210 0 1 {name=l91 sig_type=std_logic lab=EN1B}
C {devices/lab_pin.sym} 300 1310 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 1100 0 0 {name=I2P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l93 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 580 1050 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1150 0 1 {name=l95 sig_type=std_logic lab=EN2B}
C {sky130_fd_pr/nfet_01v8.sym} 560 1260 0 0 {name=I2N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1260 0 0 {name=l96 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 580 1210 0 1 {name=l97 sig_type=std_logic lab=EN2B}
C {devices/lab_pin.sym} 580 1310 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=CP
W=8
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
C {devices/lab_pin.sym} -40 1600 0 0 {name=l99 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l100 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l101 sig_type=std_logic lab=MIR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 1600 0 0 {name=CN
W=8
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
C {devices/lab_pin.sym} 240 1600 0 0 {name=l102 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 300 1550 0 1 {name=l103 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 300 1650 0 1 {name=l104 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 1600 0 0 {name=DP
W=8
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
C {devices/lab_pin.sym} 720 1600 0 0 {name=l105 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 780 1550 0 1 {name=l106 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 780 1650 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1600 0 0 {name=DN
W=8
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
C {devices/lab_pin.sym} 1000 1600 0 0 {name=l108 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1060 1550 0 1 {name=l109 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1060 1650 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1600 0 0 {name=CP0
W=8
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
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l185 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1340 1550 0 1 {name=l186 sig_type=std_logic lab=G0P}
C {devices/lab_pin.sym} 1340 1650 0 1 {name=l187 sig_type=std_logic lab=H0P}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1600 0 0 {name=CN0
W=8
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
C {devices/lab_pin.sym} 1560 1600 0 0 {name=l188 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1620 1550 0 1 {name=l189 sig_type=std_logic lab=G0N}
C {devices/lab_pin.sym} 1620 1650 0 1 {name=l190 sig_type=std_logic lab=H0N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1600 0 0 {name=CP1
W=16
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
C {devices/lab_pin.sym} 1840 1600 0 0 {name=l191 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1900 1550 0 1 {name=l192 sig_type=std_logic lab=G1P}
C {devices/lab_pin.sym} 1900 1650 0 1 {name=l193 sig_type=std_logic lab=H1P}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 1600 0 0 {name=CN1
W=16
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
C {devices/lab_pin.sym} 2120 1600 0 0 {name=l194 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2180 1550 0 1 {name=l195 sig_type=std_logic lab=G1N}
C {devices/lab_pin.sym} 2180 1650 0 1 {name=l196 sig_type=std_logic lab=H1N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 1600 0 0 {name=CP2
W=32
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
C {devices/lab_pin.sym} 2400 1600 0 0 {name=l197 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2460 1550 0 1 {name=l198 sig_type=std_logic lab=G2P}
C {devices/lab_pin.sym} 2460 1650 0 1 {name=l199 sig_type=std_logic lab=H2P}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 1600 0 0 {name=CN2
W=32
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
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l200 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2740 1550 0 1 {name=l201 sig_type=std_logic lab=G2N}
C {devices/lab_pin.sym} 2740 1650 0 1 {name=l202 sig_type=std_logic lab=H2N}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=M2
W=160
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
C {devices/lab_pin.sym} -40 1900 0 0 {name=l111 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l112 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l113 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 120 1900 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 1900 0 0 {name=M4
W=160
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
C {devices/lab_pin.sym} 240 1900 0 0 {name=l115 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 300 1850 0 1 {name=l116 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 300 1950 0 1 {name=l117 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 400 1900 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 1900 0 0 {name=M1
W=64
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
C {devices/lab_pin.sym} 720 1900 0 0 {name=l119 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 780 1850 0 1 {name=l120 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 780 1950 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1900 0 0 {name=M3
W=64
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
C {devices/lab_pin.sym} 1000 1900 0 0 {name=l122 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1060 1850 0 1 {name=l123 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 1060 1950 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=RPA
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
C {devices/lab_pin.sym} -40 2200 0 0 {name=l125 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l126 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l127 sig_type=std_logic lab=INP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 2200 0 0 {name=RPB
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
C {devices/lab_pin.sym} 240 2200 0 0 {name=l128 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 300 2150 0 1 {name=l129 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 300 2250 0 1 {name=l130 sig_type=std_logic lab=FGP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 2200 0 0 {name=RNA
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
C {devices/lab_pin.sym} 520 2200 0 0 {name=l131 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 580 2150 0 1 {name=l132 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 580 2250 0 1 {name=l133 sig_type=std_logic lab=INN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2200 0 0 {name=RNB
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
C {devices/lab_pin.sym} 800 2200 0 0 {name=l134 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 2150 0 1 {name=l135 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 860 2250 0 1 {name=l136 sig_type=std_logic lab=FGN}
T {midpoint divider: the well of each pair sits at (1 + alpha)/2 of its input's swing,
halfway between the input and the floating gate, so both devices see equal swings} 1060 2330 0 0 0.3 0.3 {}
T {gate bootstrap: cg ties the pair's gate to its well at signal frequency, so the
gate-to-well voltage and the conduction stay fixed and the current is odd in the voltage} 1060 2390 0 0 0.3 0.3 {}
T {gate dc from VPR through a pair like the main one with its gates on VPR2 = VPR + (VPR - VCM), so it
conducts like the main pair at every corner and cg sets the gate at every signal frequency; reset
switches 0.42/0.5 hold the floating gate and the well on its input, and the gate and its pair on VPR,
while RST_N is low, so every node of the pair starts from its input's level} 1580 2330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2500 0 0 {name=CMAP model=cap_mim_m3_1 W=7.28 L=7.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2470 0 1 {name=l901 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1100 2530 0 1 {name=l902 sig_type=std_logic lab=MP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2500 0 0 {name=CMBP model=cap_mim_m3_1 W=6.56 L=6.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2470 0 1 {name=l903 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 1260 2530 0 1 {name=l904 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 2500 0 0 {name=CGP model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2470 0 1 {name=l905 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 1420 2530 0 1 {name=l906 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 2500 0 0 {name=RQAP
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
C {devices/lab_pin.sym} 1640 2530 0 1 {name=l907 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 1600 2500 0 0 {name=l908 sig_type=std_logic lab=VPR2}
C {devices/lab_pin.sym} 1640 2470 0 1 {name=l909 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1640 2500 0 1 {name=l910 sig_type=std_logic lab=QP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 2500 0 0 {name=RQBP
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
C {devices/lab_pin.sym} 1880 2530 0 1 {name=l911 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1840 2500 0 0 {name=l912 sig_type=std_logic lab=VPR2}
C {devices/lab_pin.sym} 1880 2470 0 1 {name=l913 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1880 2500 0 1 {name=l914 sig_type=std_logic lab=QP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2500 0 0 {name=SFP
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
C {devices/lab_pin.sym} 2120 2530 0 1 {name=l915 sig_type=std_logic lab=FGP}
C {devices/lab_pin.sym} 2080 2500 0 0 {name=l916 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2120 2470 0 1 {name=l917 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2120 2500 0 1 {name=l918 sig_type=std_logic lab=MP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 2500 0 0 {name=SGP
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
C {devices/lab_pin.sym} 2360 2530 0 1 {name=l919 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 2320 2500 0 0 {name=l920 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2360 2470 0 1 {name=l921 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 2360 2500 0 1 {name=l922 sig_type=std_logic lab=QP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 2500 0 0 {name=SQP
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
C {devices/lab_pin.sym} 2600 2530 0 1 {name=l923 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 2560 2500 0 0 {name=l924 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2600 2470 0 1 {name=l925 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 2600 2500 0 1 {name=l926 sig_type=std_logic lab=QP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2800 0 0 {name=CMAN model=cap_mim_m3_1 W=7.28 L=7.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2770 0 1 {name=l927 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1100 2830 0 1 {name=l928 sig_type=std_logic lab=MN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2800 0 0 {name=CMBN model=cap_mim_m3_1 W=6.56 L=6.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2770 0 1 {name=l929 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 1260 2830 0 1 {name=l930 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 2800 0 0 {name=CGN model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2770 0 1 {name=l931 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 1420 2830 0 1 {name=l932 sig_type=std_logic lab=GN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 2800 0 0 {name=RQAN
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
C {devices/lab_pin.sym} 1640 2830 0 1 {name=l933 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 1600 2800 0 0 {name=l934 sig_type=std_logic lab=VPR2}
C {devices/lab_pin.sym} 1640 2770 0 1 {name=l935 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1640 2800 0 1 {name=l936 sig_type=std_logic lab=QN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 2800 0 0 {name=RQBN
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
C {devices/lab_pin.sym} 1880 2830 0 1 {name=l937 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1840 2800 0 0 {name=l938 sig_type=std_logic lab=VPR2}
C {devices/lab_pin.sym} 1880 2770 0 1 {name=l939 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1880 2800 0 1 {name=l940 sig_type=std_logic lab=QN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2800 0 0 {name=SFN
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
C {devices/lab_pin.sym} 2120 2830 0 1 {name=l941 sig_type=std_logic lab=FGN}
C {devices/lab_pin.sym} 2080 2800 0 0 {name=l942 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2120 2770 0 1 {name=l943 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2120 2800 0 1 {name=l944 sig_type=std_logic lab=MN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 2800 0 0 {name=SGN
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
C {devices/lab_pin.sym} 2360 2830 0 1 {name=l945 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2320 2800 0 0 {name=l946 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2360 2770 0 1 {name=l947 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 2360 2800 0 1 {name=l948 sig_type=std_logic lab=QN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 2800 0 0 {name=SQN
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
C {devices/lab_pin.sym} 2600 2830 0 1 {name=l949 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2560 2800 0 0 {name=l950 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2600 2770 0 1 {name=l951 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 2600 2800 0 1 {name=l952 sig_type=std_logic lab=QN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 2500 0 0 {name=SMP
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
C {devices/lab_pin.sym} 2840 2530 0 1 {name=l953 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 2800 2500 0 0 {name=l954 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2840 2470 0 1 {name=l955 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2840 2500 0 1 {name=l956 sig_type=std_logic lab=MP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 2800 0 0 {name=SMN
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
C {devices/lab_pin.sym} 2840 2830 0 1 {name=l957 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 2800 2800 0 0 {name=l958 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2840 2770 0 1 {name=l959 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2840 2800 0 1 {name=l960 sig_type=std_logic lab=MN}
T {well switch 0.42/0.5, the narrowest lvt
device: least junction on the well and
least charge into it when RST_N rises} 2760 2400 0 0 0.3 0.3 {}
T {well switch 0.42/0.5, as on the P side} 2760 2700 0 0 0.3 0.3 {}
