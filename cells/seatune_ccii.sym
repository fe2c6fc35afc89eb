v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 160 0 {}
L 4 160 0 160 200 {}
L 4 160 200 0 200 {}
L 4 0 200 0 0 {}
T {@symname} 40 -30 0 0 0.3 0.3 {}
T {@name} 40 210 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=VDD dir=inout}
L 4 -20 20 0 20 {}
T {VDD} 5 14 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=VSS dir=inout}
L 4 -20 40 0 40 {}
T {VSS} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=Y dir=in}
L 4 -20 60 0 60 {}
T {Y} 5 54 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=X dir=inout}
L 4 -20 80 0 80 {}
T {X} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=Z dir=out}
L 4 -20 100 0 100 {}
T {Z} 5 94 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=IRX dir=in}
L 4 -20 120 0 120 {}
T {IRX} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=PD dir=in}
L 4 -20 140 0 140 {}
T {PD} 5 134 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=PDB dir=in}
L 4 -20 160 0 160 {}
T {PDB} 5 154 0 0 0.2 0.2 {}
B 5 -22.5 177.5 -17.5 182.5 {name=RDYB dir=out}
L 4 -20 180 0 180 {}
T {RDYB} 5 174 0 0 0.2 0.2 {}
