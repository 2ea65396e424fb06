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
L 4 120 -60 120 120 {}
L 4 -120 120 120 120 {}
L 4 -120 -60 -120 120 {}
L 4 0 -80 0 -60 {}
L 4 0 120 0 140 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VBP dir=in}
L 4 -140 -20 -120 -20 {}
T {VBP} -115 -24 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBF dir=in}
L 4 -140 0 -120 0 {}
T {VBF} -115 -4 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VBNC dir=in}
L 4 -140 20 -120 20 {}
T {VBNC} -115 16 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VCM dir=in}
L 4 -140 40 -120 40 {}
T {VCM} -115 36 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=NP dir=inout}
L 4 120 -20 140 -20 {}
T {NP} 115 -24 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=NN dir=inout}
L 4 120 0 140 0 {}
T {NN} 115 -4 0 1 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 105 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -100 0 0 0.2 0.2 {hcenter=true}
