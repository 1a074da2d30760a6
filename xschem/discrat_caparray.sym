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
L 4 -80 70 80 70 {}
L 4 -80 -10 -80 70 {}
L 4 80 -10 80 70 {}
B 5 -102.5 7.5 -97.5 12.5 {name=CREF dir=inout}
L 7 -100 10 -80 10 {}
T {CREF} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=CCHK dir=inout}
L 7 -100 30 -80 30 {}
T {CCHK} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
L 7 -100 50 -80 50 {}
T {VSS} -75 44 0 0 0.2 0.2 {}
T {@symname} -60 75 0 0 0.25 0.25 {}
T {@name} -80 -30 0 0 0.25 0.25 {}
