v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -150 120 -150 {}
L 4 120 -150 120 150 {}
L 4 -120 150 120 150 {}
L 4 -120 -150 -120 150 {}
L 4 0 -170 0 -150 {}
L 4 0 150 0 170 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 120 -120 140 -120 {}
L 4 120 -100 140 -100 {}
L 4 120 -80 140 -80 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
L 4 120 60 140 60 {}
L 4 120 80 140 80 {}
L 4 120 100 140 100 {}
L 4 120 120 140 120 {}
L 4 120 140 140 140 {}
L 4 -140 -80 -120 -80 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=VDD dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=VSS dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=IREF dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VCM dir=in}
B 5 137.5 -122.5 142.5 -117.5 {name=T0 dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=T1 dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=T2 dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=T3 dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=T4 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=T5 dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=T6 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=T7 dir=out}
B 5 137.5 37.5 142.5 42.5 {name=T8 dir=out}
B 5 137.5 57.5 142.5 62.5 {name=T9 dir=out}
B 5 137.5 77.5 142.5 82.5 {name=VBPC dir=out}
B 5 137.5 97.5 142.5 102.5 {name=VBNC dir=out}
B 5 137.5 117.5 142.5 122.5 {name=VPR dir=out}
B 5 137.5 137.5 142.5 142.5 {name=VPR2 dir=out}
T {VDD} 0 -145 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 133 0 0 0.2 0.2 {hcenter=true}
T {IREF} -115 -126 0 0 0.2 0.2 {}
T {VCM} -115 -106 0 0 0.2 0.2 {}
T {T0} 115 -126 0 1 0.2 0.2 {}
T {T1} 115 -106 0 1 0.2 0.2 {}
T {T2} 115 -86 0 1 0.2 0.2 {}
T {T3} 115 -66 0 1 0.2 0.2 {}
T {T4} 115 -46 0 1 0.2 0.2 {}
T {T5} 115 -26 0 1 0.2 0.2 {}
T {T6} 115 -6 0 1 0.2 0.2 {}
T {T7} 115 14 0 1 0.2 0.2 {}
T {T8} 115 34 0 1 0.2 0.2 {}
T {T9} 115 54 0 1 0.2 0.2 {}
T {VBPC} 115 74 0 1 0.2 0.2 {}
T {VBNC} 115 94 0 1 0.2 0.2 {}
T {VPR} 115 114 0 1 0.2 0.2 {}
T {VPR2} 115 134 0 1 0.2 0.2 {}
T {@symname} 0 105 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -170 0 1 0.2 0.2 {}
