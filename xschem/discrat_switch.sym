v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 110 80 110 {}
L 4 -80 -10 -80 110 {}
L 4 80 -10 80 110 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDDA dir=inout}
L 7 -100 10 -80 10 {}
T {VDDA} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 7 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=DISCH dir=in}
L 7 -100 50 -80 50 {}
T {DISCH} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=MODE dir=in}
L 7 -100 70 -80 70 {}
T {MODE} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=TEST dir=in}
L 7 -100 90 -80 90 {}
T {TEST} -75 84 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=SENSE dir=inout}
L 7 80 10 100 10 {}
T {SENSE} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=CX dir=inout}
L 7 80 30 100 30 {}
T {CX} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=CREF dir=inout}
L 7 80 50 100 50 {}
T {CREF} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=CCHK dir=inout}
L 7 80 70 100 70 {}
T {CCHK} 75 64 0 1 0.2 0.2 {}
T {@symname} -60 115 0 0 0.25 0.25 {}
T {@name} -80 -30 0 0 0.25 0.25 {}
