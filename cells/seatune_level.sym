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
L 4 160 0 160 80 {}
L 4 160 80 0 80 {}
L 4 0 80 0 0 {}
T {@symname} 40 -30 0 0 0.3 0.3 {}
T {@name} 40 90 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=VIN dir=inout}
L 4 -20 20 0 20 {}
T {VIN} 5 14 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=LVL dir=inout}
L 4 -20 40 0 40 {}
T {LVL} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VSS dir=inout}
L 4 -20 60 0 60 {}
T {VSS} 5 54 0 0 0.2 0.2 {}
