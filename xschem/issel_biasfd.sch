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
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=VBF}
T {issel_biasfd: VBF, the bias of the fixed part of every CMFB sink, from the mirror of issel_bias.
The sinks are the nfet 4/20 unit, so the line is a diode of such units} -400 -380 0 0 0.3 0.3 {}
T {two mirror units pfet 1.5/6 on IREF, as the units of issel_bias: 11.1 nA;
two rather than one halve the spread that a single unit gives the whole line} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=PF[2:1]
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
N 20 -70 20 -50 {lab=VBF}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=VBF}
N 20 -100 120 -100 {lab=VDD}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {cascode nfet 48/1 on VBNC, the density of the CMFB cascodes (8/1 per 1.85 nA),
so the diode sits at the drain voltage of the sinks it mirrors} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=NCF
W=48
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
C {devices/lab_pin.sym} -40 150 0 0 {name=l5 sig_type=std_logic lab=VBNC}
N 20 100 20 120 {lab=VBF}
C {devices/lab_pin.sym} 20 100 0 1 {name=l6 sig_type=std_logic lab=VBF}
N 20 180 20 200 {lab=KF}
C {devices/lab_pin.sym} 20 200 0 1 {name=l7 sig_type=std_logic lab=KF}
N 20 150 120 150 {lab=VSS}
C {devices/lab_pin.sym} 120 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {twelve units share 11.1 nA, 0.93 nA each: half of the filter unit,
the fixed part of each CMFB sink} 0 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=NF[12:1]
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
N -40 400 -20 400 {lab=VBF}
C {devices/lab_pin.sym} -40 400 0 0 {name=l9 sig_type=std_logic lab=VBF}
N 20 350 20 370 {lab=KF}
C {devices/lab_pin.sym} 20 350 0 1 {name=l10 sig_type=std_logic lab=KF}
N 20 430 20 450 {lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 20 400 120 400 {lab=VSS}
C {devices/lab_pin.sym} 120 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {estimated wire load of the line} 400 250 0 0 0.3 0.3 {}
C {devices/capa.sym} 400 400 0 0 {name=CWVBF
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
N 400 350 400 370 {lab=VBF}
C {devices/lab_pin.sym} 400 350 0 1 {name=l13 sig_type=std_logic lab=VBF}
N 400 430 400 450 {lab=VSS}
C {devices/lab_pin.sym} 400 450 0 1 {name=l14 sig_type=std_logic lab=VSS}
