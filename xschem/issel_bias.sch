v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror unit pfet 1.5/6 at 5.56 nA, legs are parallel units because narrow
devices carry more current per width (sum of widths is not a ratio)} -100 -170 0 0 0.3 0.3 {}
T {master diode,
nine units (50 nA)} -100 -100 0 0 0.3 0.3 {}
T {filter tails, four units each (22.2 nA, Gm 3.07 nA/V), T0 eight for the two input transconductors} 240 -100 0 0 0.3 0.3 {}
T {gmsw tail, 18 units
(9 per side)} 2540 -100 0 0 0.3 0.3 {}
T {load ota tails,
24 units for two loads} 2820 -100 0 0 0.3 0.3 {}
T {estimated wire load, 20 fF on every output} -100 170 0 0 0.3 0.3 {}
T {nmos reference 2/8, long for matching with the 2/8 sinks NC and NS} -100 520 0 0 0.3 0.3 {}
T {cascode bias diode 0.42/8, narrow and long so VBNC
sits one large v_gs up for the mirror cascodes} 180 520 0 0 0.3 0.3 {}
T {pair replica: ru lvt 2/20, well at VDD, at the pair's current density gives the common source,
rd lvt 0.42/10 sets VBPC for about 0.2 V of pair v_sd at typical} 560 480 0 0 0.3 0.3 {}
T {two units feed the replica} 560 550 0 0 0.3 0.3 {}
T {lvt follower 1/16 from VCM, VRS sits one v_sg
above VCM so VCM carries no dc} -100 1220 0 0 0.3 0.3 {}
T {replica of the pseudo-resistor, lvt 360/4 in 36 fingers,
3600 times its W/L} 460 1220 0 0 0.3 0.3 {}
T {follower 20/1 from RD to RG closes the loop,
regular vt keeps RD in range at every corner; drawn without nrd and nrs,
whose internal node a few ohms from VSS stalled the timestep of long
walk runs, and which drop under 0.1 uV at its 5.56 nA} 460 1650 0 0 0.3 0.3 {}
T {two units feed RG} 1020 1220 0 0 0.3 0.3 {}
T {lvt diode 1/16 matched to the follower, shifts RG down by the
same v_sg to VPR; NS 2/8 sinks one unit so both carry 5.56 nA} 1300 1220 0 0 0.3 0.3 {}
T {replica current 5.56 nA / 20 / 20 * 1/3 = 4.6 pA,
unit devices so the ratio holds at every corner} -100 2020 0 0 0.3 0.3 {}
N -40 0 -20 0 {lab=IREF}
N 20 -50 20 -30 {lab=VDD}
N 20 30 20 50 {lab=IREF}
N 20 -30 20 0 {lab=VDD}
N 300 0 320 0 {lab=IREF}
N 360 -50 360 -30 {lab=VDD}
N 360 30 360 50 {lab=T0}
N 360 -30 360 0 {lab=VDD}
N 580 0 600 0 {lab=IREF}
N 640 -50 640 -30 {lab=VDD}
N 640 30 640 50 {lab=T1}
N 640 -30 640 0 {lab=VDD}
N 860 0 880 0 {lab=IREF}
N 920 -50 920 -30 {lab=VDD}
N 920 30 920 50 {lab=T2}
N 920 -30 920 0 {lab=VDD}
N 1140 0 1160 0 {lab=IREF}
N 1200 -50 1200 -30 {lab=VDD}
N 1200 30 1200 50 {lab=T3}
N 1200 -30 1200 0 {lab=VDD}
N 1420 0 1440 0 {lab=IREF}
N 1480 -50 1480 -30 {lab=VDD}
N 1480 30 1480 50 {lab=T4}
N 1480 -30 1480 0 {lab=VDD}
N 1700 0 1720 0 {lab=IREF}
N 1760 -50 1760 -30 {lab=VDD}
N 1760 30 1760 50 {lab=T5}
N 1760 -30 1760 0 {lab=VDD}
N 1980 0 2000 0 {lab=IREF}
N 2040 -50 2040 -30 {lab=VDD}
N 2040 30 2040 50 {lab=T6}
N 2040 -30 2040 0 {lab=VDD}
N 2260 0 2280 0 {lab=IREF}
N 2320 -50 2320 -30 {lab=VDD}
N 2320 30 2320 50 {lab=T7}
N 2320 -30 2320 0 {lab=VDD}
N 2600 0 2620 0 {lab=IREF}
N 2660 -50 2660 -30 {lab=VDD}
N 2660 30 2660 50 {lab=T8}
N 2660 -30 2660 0 {lab=VDD}
N 2880 0 2900 0 {lab=IREF}
N 2940 -50 2940 -30 {lab=VDD}
N 2940 30 2940 50 {lab=T9}
N 2940 -30 2940 0 {lab=VDD}
N 0 250 0 270 {lab=T0}
N 0 330 0 350 {lab=VSS}
N 160 250 160 270 {lab=T1}
N 160 330 160 350 {lab=VSS}
N 320 250 320 270 {lab=T2}
N 320 330 320 350 {lab=VSS}
N 480 250 480 270 {lab=T3}
N 480 330 480 350 {lab=VSS}
N 640 250 640 270 {lab=T4}
N 640 330 640 350 {lab=VSS}
N 800 250 800 270 {lab=T5}
N 800 330 800 350 {lab=VSS}
N 960 250 960 270 {lab=T6}
N 960 330 960 350 {lab=VSS}
N 1120 250 1120 270 {lab=T7}
N 1120 330 1120 350 {lab=VSS}
N 1280 250 1280 270 {lab=T8}
N 1280 330 1280 350 {lab=VSS}
N 1440 250 1440 270 {lab=T9}
N 1440 330 1440 350 {lab=VSS}
N 1600 250 1600 270 {lab=VBPC}
N 1600 330 1600 350 {lab=VSS}
N 1760 250 1760 270 {lab=VBNC}
N 1760 330 1760 350 {lab=VSS}
N 1920 250 1920 270 {lab=VPR}
N 1920 330 1920 350 {lab=VSS}
N -40 650 -20 650 {lab=IREF}
N 20 600 20 620 {lab=VDD}
N 20 680 20 700 {lab=NR}
N 20 620 20 650 {lab=VDD}
N -40 850 -20 850 {lab=NR}
N 20 800 20 820 {lab=NR}
N 20 880 20 900 {lab=VSS}
N 20 850 20 880 {lab=VSS}
N 240 650 260 650 {lab=IREF}
N 300 600 300 620 {lab=VDD}
N 300 680 300 700 {lab=VBNC}
N 300 620 300 650 {lab=VDD}
N 240 850 260 850 {lab=VBNC}
N 300 800 300 820 {lab=VBNC}
N 300 880 300 900 {lab=VSS}
N 300 850 300 880 {lab=VSS}
N 620 650 640 650 {lab=IREF}
N 680 600 680 620 {lab=VDD}
N 680 680 680 700 {lab=RCS}
N 680 620 680 650 {lab=VDD}
N 620 850 640 850 {lab=VCM}
N 680 800 680 820 {lab=RCS}
N 680 880 680 900 {lab=VSS}
C {devices/lab_pin.sym} 680 850 0 1 {name=lwell1 sig_type=std_logic lab=VDD}
N 900 850 920 850 {lab=VBPC}
N 960 800 960 820 {lab=RCS}
N 960 880 960 900 {lab=VBPC}
C {devices/lab_pin.sym} 960 850 0 1 {name=lwell2 sig_type=std_logic lab=RCS}
N 900 1050 920 1050 {lab=NR}
N 960 1000 960 1020 {lab=VBPC}
N 960 1080 960 1100 {lab=VSS}
N 960 1050 960 1080 {lab=VSS}
N -40 1350 -20 1350 {lab=IREF}
N 20 1300 20 1320 {lab=VDD}
N 20 1380 20 1400 {lab=VRS}
N 20 1320 20 1350 {lab=VDD}
N -40 1550 -20 1550 {lab=VCM}
N 20 1500 20 1520 {lab=VRS}
N 20 1580 20 1600 {lab=VSS}
N 20 1520 20 1550 {lab=VRS}
N 520 1550 540 1550 {lab=RG}
N 580 1500 580 1520 {lab=VRS}
N 580 1580 580 1600 {lab=RD}
N 580 1520 580 1550 {lab=VRS}
N 520 1780 540 1780 {lab=RD}
N 580 1730 580 1750 {lab=RG}
N 580 1810 580 1830 {lab=VSS}
N 580 1750 580 1780 {lab=RG}
N 1080 1350 1100 1350 {lab=IREF}
N 1140 1300 1140 1320 {lab=VDD}
N 1140 1380 1140 1400 {lab=RG}
N 1140 1320 1140 1350 {lab=VDD}
N 1360 1550 1380 1550 {lab=VPR}
N 1420 1500 1420 1520 {lab=RG}
N 1420 1580 1420 1600 {lab=VPR}
N 1420 1520 1420 1550 {lab=RG}
N 1360 1750 1380 1750 {lab=NR}
N 1420 1700 1420 1720 {lab=VPR}
N 1420 1780 1420 1800 {lab=VSS}
N 1420 1750 1420 1780 {lab=VSS}
N -40 2150 -20 2150 {lab=IREF}
N 20 2100 20 2120 {lab=VDD}
N 20 2180 20 2200 {lab=NL}
N 20 2120 20 2150 {lab=VDD}
N -40 2350 -20 2350 {lab=NL}
N 20 2300 20 2320 {lab=NL}
N 20 2380 20 2400 {lab=VSS}
N 20 2350 20 2380 {lab=VSS}
N 240 2350 260 2350 {lab=NL}
N 300 2300 300 2320 {lab=PD}
N 300 2380 300 2400 {lab=VSS}
N 300 2350 300 2380 {lab=VSS}
N 520 2150 540 2150 {lab=PD}
N 580 2100 580 2120 {lab=VDD}
N 580 2180 580 2200 {lab=PD}
N 580 2120 580 2150 {lab=VDD}
N 800 2150 820 2150 {lab=PD}
N 860 2100 860 2120 {lab=VDD}
N 860 2180 860 2200 {lab=NM}
N 860 2120 860 2150 {lab=VDD}
N 800 2350 820 2350 {lab=NM}
N 860 2300 860 2320 {lab=NM}
N 860 2380 860 2400 {lab=VSS}
N 860 2350 860 2380 {lab=VSS}
N 1080 2350 1100 2350 {lab=NM}
N 1140 2300 1140 2320 {lab=RD}
N 1140 2380 1140 2400 {lab=VSS}
N 1140 2350 1140 2380 {lab=VSS}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=VCM}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=T0}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=T1}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=T2}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=T3}
C {devices/opin.sym} -400 40 0 0 {name=p9 lab=T4}
C {devices/opin.sym} -400 70 0 0 {name=p10 lab=T5}
C {devices/opin.sym} -400 100 0 0 {name=p11 lab=T6}
C {devices/opin.sym} -400 130 0 0 {name=p12 lab=T7}
C {devices/opin.sym} -400 160 0 0 {name=p13 lab=T8}
C {devices/opin.sym} -400 190 0 0 {name=p14 lab=T9}
C {devices/opin.sym} -400 220 0 0 {name=p15 lab=VBPC}
C {devices/opin.sym} -400 250 0 0 {name=p16 lab=VBNC}
C {devices/opin.sym} -400 280 0 0 {name=p17 lab=VPR}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=P0[9:1]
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
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=T0[8:1]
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
C {devices/lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 50 0 1 {name=l6 sig_type=std_logic lab=T0}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=T1[4:1]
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
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 640 -50 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 50 0 1 {name=l9 sig_type=std_logic lab=T1}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=T2[4:1]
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
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 50 0 1 {name=l12 sig_type=std_logic lab=T2}
C {sky130_fd_pr/pfet_01v8.sym} 1180 0 0 0 {name=T3[4:1]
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
C {devices/lab_pin.sym} 1140 0 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l15 sig_type=std_logic lab=T3}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=T4[4:1]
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
C {devices/lab_pin.sym} 1420 0 0 0 {name=l16 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1480 -50 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 50 0 1 {name=l18 sig_type=std_logic lab=T4}
C {sky130_fd_pr/pfet_01v8.sym} 1740 0 0 0 {name=T5[4:1]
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
C {devices/lab_pin.sym} 1700 0 0 0 {name=l19 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1760 -50 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 50 0 1 {name=l21 sig_type=std_logic lab=T5}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 0 {name=T6[4:1]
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
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2040 -50 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 50 0 1 {name=l24 sig_type=std_logic lab=T6}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=T7[4:1]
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
C {devices/lab_pin.sym} 2260 0 0 0 {name=l25 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2320 -50 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 50 0 1 {name=l27 sig_type=std_logic lab=T7}
C {sky130_fd_pr/pfet_01v8.sym} 2640 0 0 0 {name=T8[18:1]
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
C {devices/lab_pin.sym} 2600 0 0 0 {name=l28 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2660 -50 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 50 0 1 {name=l30 sig_type=std_logic lab=T8}
C {sky130_fd_pr/pfet_01v8.sym} 2920 0 0 0 {name=T9[24:1]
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
C {devices/lab_pin.sym} 2880 0 0 0 {name=l31 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2940 -50 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 50 0 1 {name=l33 sig_type=std_logic lab=T9}
C {devices/capa.sym} 0 300 0 0 {name=CWT0
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 250 0 1 {name=l34 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 0 350 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 160 300 0 0 {name=CWT1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 160 250 0 1 {name=l36 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 160 350 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 320 300 0 0 {name=CWT2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 250 0 1 {name=l38 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 320 350 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 480 300 0 0 {name=CWT3
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 250 0 1 {name=l40 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 480 350 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 640 300 0 0 {name=CWT4
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 250 0 1 {name=l42 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 640 350 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 300 0 0 {name=CWT5
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 250 0 1 {name=l44 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 800 350 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 960 300 0 0 {name=CWT6
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 250 0 1 {name=l46 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 960 350 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1120 300 0 0 {name=CWT7
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l48 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1280 300 0 0 {name=CWT8
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l50 sig_type=std_logic lab=T8}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1440 300 0 0 {name=CWT9
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1440 250 0 1 {name=l52 sig_type=std_logic lab=T9}
C {devices/lab_pin.sym} 1440 350 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 300 0 0 {name=CWVBPC
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 250 0 1 {name=l54 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1760 300 0 0 {name=CWVBNC
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 250 0 1 {name=l56 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1760 350 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1920 300 0 0 {name=CWVPR
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l58 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=BR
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
C {devices/lab_pin.sym} -40 650 0 0 {name=l60 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 600 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 700 0 1 {name=l62 sig_type=std_logic lab=NR}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=NR
W=2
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
C {devices/lab_pin.sym} -40 850 0 0 {name=l63 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 20 800 0 1 {name=l64 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 20 900 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 280 650 0 0 {name=BN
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
C {devices/lab_pin.sym} 240 650 0 0 {name=l66 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 300 600 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 700 0 1 {name=l68 sig_type=std_logic lab=VBNC}
C {sky130_fd_pr/nfet_01v8.sym} 280 850 0 0 {name=NB
W=0.42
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
C {devices/lab_pin.sym} 240 850 0 0 {name=l69 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 300 800 0 1 {name=l70 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 300 900 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 660 650 0 0 {name=BC[2:1]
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
C {devices/lab_pin.sym} 620 650 0 0 {name=l72 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 680 600 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 700 0 1 {name=l74 sig_type=std_logic lab=RCS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 850 0 0 {name=RU
W=2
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
C {devices/lab_pin.sym} 620 850 0 0 {name=l75 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 680 800 0 1 {name=l76 sig_type=std_logic lab=RCS}
C {devices/lab_pin.sym} 680 900 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 850 0 0 {name=RD
W=0.42
L=10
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
C {devices/lab_pin.sym} 900 850 0 0 {name=l78 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 960 800 0 1 {name=l79 sig_type=std_logic lab=RCS}
C {devices/lab_pin.sym} 960 900 0 1 {name=l80 sig_type=std_logic lab=VBPC}
C {sky130_fd_pr/nfet_01v8.sym} 940 1050 0 0 {name=NC
W=2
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
C {devices/lab_pin.sym} 900 1050 0 0 {name=l81 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 960 1000 0 1 {name=l82 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 960 1100 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=BP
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
C {devices/lab_pin.sym} -40 1350 0 0 {name=l84 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l86 sig_type=std_logic lab=VRS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1550 0 0 {name=PA
W=1
L=16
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
C {devices/lab_pin.sym} -40 1550 0 0 {name=l87 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l88 sig_type=std_logic lab=VRS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1550 0 0 {name=PR
W=360
L=4
nf=36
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
C {devices/lab_pin.sym} 520 1550 0 0 {name=l90 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 580 1500 0 1 {name=l91 sig_type=std_logic lab=VRS}
C {devices/lab_pin.sym} 580 1600 0 1 {name=l92 sig_type=std_logic lab=RD}
C {sky130_fd_pr/pfet_01v8.sym} 560 1780 0 0 {name=PF
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1780 0 0 {name=l93 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 580 1730 0 1 {name=l94 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 580 1830 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1350 0 0 {name=BG[2:1]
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
C {devices/lab_pin.sym} 1080 1350 0 0 {name=l96 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1140 1300 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 1400 0 1 {name=l98 sig_type=std_logic lab=RG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1550 0 0 {name=PB
W=1
L=16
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
C {devices/lab_pin.sym} 1360 1550 0 0 {name=l99 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l100 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l101 sig_type=std_logic lab=VPR}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1750 0 0 {name=NS
W=2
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
C {devices/lab_pin.sym} 1360 1750 0 0 {name=l102 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1420 1700 0 1 {name=l103 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2150 0 0 {name=BL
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
C {devices/lab_pin.sym} -40 2150 0 0 {name=l105 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l107 sig_type=std_logic lab=NL}
C {sky130_fd_pr/nfet_01v8.sym} 0 2350 0 0 {name=NL[20:1]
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
C {devices/lab_pin.sym} -40 2350 0 0 {name=l108 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l109 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 2350 0 0 {name=NM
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
C {devices/lab_pin.sym} 240 2350 0 0 {name=l111 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 300 2300 0 1 {name=l112 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 300 2400 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 2150 0 0 {name=PD[20:1]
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 2150 0 0 {name=l114 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 580 2100 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 2200 0 1 {name=l116 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 840 2150 0 0 {name=PM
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 2150 0 0 {name=l117 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 860 2100 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 2200 0 1 {name=l119 sig_type=std_logic lab=NM}
C {sky130_fd_pr/nfet_01v8.sym} 840 2350 0 0 {name=NN[3:1]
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
C {devices/lab_pin.sym} 800 2350 0 0 {name=l120 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 860 2300 0 1 {name=l121 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 860 2400 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2350 0 0 {name=NO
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
C {devices/lab_pin.sym} 1080 2350 0 0 {name=l123 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 1140 2300 0 1 {name=l124 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 1140 2400 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {second replica for VPR2, a copy of the loop above with VPR in place of VCM: VPR2 - VPR equals
VPR - VCM, the gate-to-well voltage of the main pseudo-resistors, so the pairs that hold their
gates at dc conduct like them at every corner} 2340 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1550 0 0 {name=BP2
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
C {devices/lab_pin.sym} 2420 1580 0 1 {name=l951 sig_type=std_logic lab=VRS2}
C {devices/lab_pin.sym} 2380 1550 0 0 {name=l952 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2420 1520 0 1 {name=l953 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 1550 0 1 {name=l954 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 1550 0 0 {name=PA2
W=1
L=16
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
C {devices/lab_pin.sym} 2700 1580 0 1 {name=l955 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 1550 0 0 {name=l956 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 2700 1520 0 1 {name=l957 sig_type=std_logic lab=VRS2}
C {devices/lab_pin.sym} 2700 1550 0 1 {name=l958 sig_type=std_logic lab=VRS2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 1550 0 0 {name=PR2
W=360
L=4
nf=36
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
C {devices/lab_pin.sym} 2980 1580 0 1 {name=l959 sig_type=std_logic lab=RD2}
C {devices/lab_pin.sym} 2940 1550 0 0 {name=l960 sig_type=std_logic lab=RG2}
C {devices/lab_pin.sym} 2980 1520 0 1 {name=l961 sig_type=std_logic lab=VRS2}
C {devices/lab_pin.sym} 2980 1550 0 1 {name=l962 sig_type=std_logic lab=VRS2}
C {sky130_fd_pr/pfet_01v8.sym} 3240 1550 0 0 {name=PF2
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 1580 0 1 {name=l963 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 1550 0 0 {name=l964 sig_type=std_logic lab=RD2}
C {devices/lab_pin.sym} 3260 1520 0 1 {name=l965 sig_type=std_logic lab=RG2}
C {devices/lab_pin.sym} 3260 1550 0 1 {name=l966 sig_type=std_logic lab=RG2}
C {sky130_fd_pr/pfet_01v8.sym} 3520 1550 0 0 {name=BG2[2:1]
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
C {devices/lab_pin.sym} 3540 1580 0 1 {name=l967 sig_type=std_logic lab=RG2}
C {devices/lab_pin.sym} 3500 1550 0 0 {name=l968 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 3540 1520 0 1 {name=l969 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3540 1550 0 1 {name=l970 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 1550 0 0 {name=PB2
W=1
L=16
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
C {devices/lab_pin.sym} 3820 1580 0 1 {name=l971 sig_type=std_logic lab=VPR2}
C {devices/lab_pin.sym} 3780 1550 0 0 {name=l972 sig_type=std_logic lab=VPR2}
C {devices/lab_pin.sym} 3820 1520 0 1 {name=l973 sig_type=std_logic lab=RG2}
C {devices/lab_pin.sym} 3820 1550 0 1 {name=l974 sig_type=std_logic lab=RG2}
C {sky130_fd_pr/nfet_01v8.sym} 4080 1550 0 0 {name=NS2
W=2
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
C {devices/lab_pin.sym} 4100 1520 0 1 {name=l975 sig_type=std_logic lab=VPR2}
C {devices/lab_pin.sym} 4060 1550 0 0 {name=l976 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 4100 1580 0 1 {name=l977 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4100 1550 0 1 {name=l978 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4360 1550 0 0 {name=NO2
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
C {devices/lab_pin.sym} 4380 1520 0 1 {name=l979 sig_type=std_logic lab=RD2}
C {devices/lab_pin.sym} 4340 1550 0 0 {name=l980 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 4380 1580 0 1 {name=l981 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4380 1550 0 1 {name=l982 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4600 1550 0 0 {name=CWVPR2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4600 1520 0 1 {name=l983 sig_type=std_logic lab=VPR2}
C {devices/lab_pin.sym} 4600 1580 0 1 {name=l984 sig_type=std_logic lab=VSS}
C {devices/opin.sym} -400 330 0 0 {name=pvpr2 lab=VPR2}
