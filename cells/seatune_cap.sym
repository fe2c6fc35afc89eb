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
L 4 160 0 160 60 {}
L 4 160 60 0 60 {}
L 4 0 60 0 0 {}
T {@symname} 40 -30 0 0 0.3 0.3 {}
T {@name} 40 70 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=TOP dir=inout}
L 4 -20 20 0 20 {}
T {TOP} 5 14 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=VSS dir=inout}
L 4 -20 40 0 40 {}
T {VSS} 5 34 0 0 0.2 0.2 {}
