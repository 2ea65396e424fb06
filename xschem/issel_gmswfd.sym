v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 120 -90 120 150 {}
L 4 -120 150 120 150 {}
L 4 -120 -90 -120 150 {}
L 4 0 -110 0 -90 {}
L 4 0 150 0 170 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=TAIL dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=INP dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INN dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VCM dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VBPC dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=VBNC dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=VPR dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=VPR2 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=RST_N dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=OUTP dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=OUTN dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=EN0 dir=in}
B 5 137.5 17.5 142.5 22.5 {name=EN1 dir=in}
B 5 137.5 37.5 142.5 42.5 {name=EN2 dir=in}
T {VDD} 0 -85 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 133 0 0 0.2 0.2 {hcenter=true}
T {INP} -115 -66 0 0 0.2 0.2 {}
T {INN} -115 -46 0 0 0.2 0.2 {}
T {VCM} -115 -26 0 0 0.2 0.2 {}
T {TAIL} -115 -6 0 0 0.2 0.2 {}
T {VBPC} -115 14 0 0 0.2 0.2 {}
T {VBNC} -115 34 0 0 0.2 0.2 {}
T {VPR} -115 74 0 0 0.2 0.2 {}
T {VPR2} -115 94 0 0 0.2 0.2 {}
T {RST_N} -115 114 0 0 0.2 0.2 {}
T {OUTP} 115 -66 0 1 0.2 0.2 {}
T {OUTN} 115 -46 0 1 0.2 0.2 {}
T {EN0} 115 -6 0 1 0.2 0.2 {}
T {EN1} 115 14 0 1 0.2 0.2 {}
T {EN2} 115 34 0 1 0.2 0.2 {}
T {@symname} 0 85 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -110 0 1 0.2 0.2 {}
