v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=VBNC}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=VBF}
T {issel_biasfd: the sink biases of issel_fd from two units of the mirror of issel_bias.
Every sink of issel_fd is the nfet 4/20 unit, so each line is a diode of such units} -400 -380 0 0 0.3 0.3 {}
T {mirror units pfet 1.5/6 on IREF, as the units of issel_bias: 5.56 nA each} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=PB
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
N -40 -100 -20 -100 {lab=IREF}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l1 sig_type=std_logic lab=IREF}
N 20 -150 20 -130 {lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 20 -70 20 -50 {lab=VBN}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=VBN}
N 20 -100 120 -100 {lab=VDD}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=PF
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
N 460 -100 480 -100 {lab=IREF}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l5 sig_type=std_logic lab=IREF}
N 520 -150 520 -130 {lab=VDD}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 520 -70 520 -50 {lab=VBF}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l7 sig_type=std_logic lab=VBF}
N 520 -100 620 -100 {lab=VDD}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {cascodes nfet 24/1 on VBNC, the density of the sink cascodes (8/1 per 1.85 nA),
so each diode sits at the drain voltage of the sinks it mirrors} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=NCB
W=24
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
N -40 150 -20 150 {lab=VBNC}
C {devices/lab_pin.sym} -40 150 0 0 {name=l9 sig_type=std_logic lab=VBNC}
N 20 100 20 120 {lab=VBN}
C {devices/lab_pin.sym} 20 100 0 1 {name=l10 sig_type=std_logic lab=VBN}
N 20 180 20 200 {lab=KB}
C {devices/lab_pin.sym} 20 200 0 1 {name=l11 sig_type=std_logic lab=KB}
N 20 150 120 150 {lab=VSS}
C {devices/lab_pin.sym} 120 150 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=NCF
W=24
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
N 460 150 480 150 {lab=VBNC}
C {devices/lab_pin.sym} 460 150 0 0 {name=l13 sig_type=std_logic lab=VBNC}
N 520 100 520 120 {lab=VBF}
C {devices/lab_pin.sym} 520 100 0 1 {name=l14 sig_type=std_logic lab=VBF}
N 520 180 520 200 {lab=KF}
C {devices/lab_pin.sym} 520 200 0 1 {name=l15 sig_type=std_logic lab=KF}
N 520 150 620 150 {lab=VSS}
C {devices/lab_pin.sym} 620 150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {VBN: three units share 5.56 nA, 1.85 nA each, the full filter unit; a gain unit of
issel_gmswfd is three of them.  VBF: four units share it, 1.39 nA each, three quarters
of the filter unit for the fixed part of each CMFB sink} 0 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=NB[3:1]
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
N -40 400 -20 400 {lab=VBN}
C {devices/lab_pin.sym} -40 400 0 0 {name=l17 sig_type=std_logic lab=VBN}
N 20 350 20 370 {lab=KB}
C {devices/lab_pin.sym} 20 350 0 1 {name=l18 sig_type=std_logic lab=KB}
N 20 430 20 450 {lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 20 400 120 400 {lab=VSS}
C {devices/lab_pin.sym} 120 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=NF[4:1]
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
N 460 400 480 400 {lab=VBF}
C {devices/lab_pin.sym} 460 400 0 0 {name=l21 sig_type=std_logic lab=VBF}
N 520 350 520 370 {lab=KF}
C {devices/lab_pin.sym} 520 350 0 1 {name=l22 sig_type=std_logic lab=KF}
N 520 430 520 450 {lab=VSS}
C {devices/lab_pin.sym} 520 450 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 520 400 620 400 {lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {estimated wire loads of the two lines} 900 250 0 0 0.3 0.3 {}
C {devices/capa.sym} 900 400 0 0 {name=CWVBN
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
N 900 350 900 370 {lab=VBN}
C {devices/lab_pin.sym} 900 350 0 1 {name=l25 sig_type=std_logic lab=VBN}
N 900 430 900 450 {lab=VSS}
C {devices/lab_pin.sym} 900 450 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1100 400 0 0 {name=CWVBF
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
N 1100 350 1100 370 {lab=VBF}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l27 sig_type=std_logic lab=VBF}
N 1100 430 1100 450 {lab=VSS}
C {devices/lab_pin.sym} 1100 450 0 1 {name=l28 sig_type=std_logic lab=VSS}
