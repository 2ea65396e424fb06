v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 80 {}
L 4 -120 80 120 80 {}
L 4 -120 -60 -120 80 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 100 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IREF dir=inout}
L 4 -140 -20 -120 -20 {}
T {IREF} -115 -24 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBNC dir=in}
L 4 -140 0 -120 0 {}
T {VBNC} -115 -4 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=VBF dir=out}
L 4 120 -20 140 -20 {}
T {VBF} 115 -24 0 1 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -100 0 0 0.2 0.2 {hcenter=true}
