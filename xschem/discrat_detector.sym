v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 120 0 140 0 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VDDA dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VSS dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VBP dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBN dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=SENSE dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=DISCH dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=PULSE dir=out}
T {VDDA} -115 -66 0 0 0.2 0.2 {}
T {VSS} -115 -46 0 0 0.2 0.2 {}
T {VBP} -115 -26 0 0 0.2 0.2 {}
T {VBN} -115 -6 0 0 0.2 0.2 {}
T {SENSE} -115 14 0 0 0.2 0.2 {}
T {DISCH} -115 34 0 0 0.2 0.2 {}
T {PULSE} 115 -6 0 1 0.2 0.2 {}
T {@symname} -60 -105 0 0 0.3 0.3 {}
T {@name} 125 -100 0 0 0.2 0.2 {}
