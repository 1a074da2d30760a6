v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 4 -60 -40 60 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDA dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=VBP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VBN dir=out}
T {------------------------------------------------------------
discrat_iref.sym   Self-biased VGS current reference with start-up
------------------------------------------------------------} -60 -140 0 0 0.15 0.15 {layer=13 hide=instance}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
T {VDDA} 5 -37 0 0 0.15 0.15 {}
T {VSS} 5 26 0 0 0.15 0.15 {}
T {VBP} 55 -27 0 1 0.15 0.15 {}
T {VBN} 55 13 0 1 0.15 0.15 {}
