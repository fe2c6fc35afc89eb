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
L 4 160 0 160 420 {}
L 4 160 420 0 420 {}
L 4 0 420 0 0 {}
T {@symname} 40 -30 0 0 0.3 0.3 {}
T {@name} 40 430 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=VDD dir=inout}
L 4 -20 20 0 20 {}
T {VDD} 5 14 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=VSS dir=inout}
L 4 -20 40 0 40 {}
T {VSS} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=IREF dir=inout}
L 4 -20 60 0 60 {}
T {IREF} 5 54 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=IGM dir=inout}
L 4 -20 80 0 80 {}
T {IGM} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=B0 dir=in}
L 4 -20 100 0 100 {}
T {B0} 5 94 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=B1 dir=in}
L 4 -20 120 0 120 {}
T {B1} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=B2 dir=in}
L 4 -20 140 0 140 {}
T {B2} 5 134 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=LP dir=in}
L 4 -20 160 0 160 {}
T {LP} 5 154 0 0 0.2 0.2 {}
B 5 -22.5 177.5 -17.5 182.5 {name=PD dir=in}
L 4 -20 180 0 180 {}
T {PD} 5 174 0 0 0.2 0.2 {}
B 5 -22.5 197.5 -17.5 202.5 {name=ITA dir=out}
L 4 -20 200 0 200 {}
T {ITA} 5 194 0 0 0.2 0.2 {}
B 5 -22.5 217.5 -17.5 222.5 {name=IRX dir=out}
L 4 -20 220 0 220 {}
T {IRX} 5 214 0 0 0.2 0.2 {}
B 5 -22.5 237.5 -17.5 242.5 {name=ISETB dir=out}
L 4 -20 240 0 240 {}
T {ISETB} 5 234 0 0 0.2 0.2 {}
B 5 -22.5 257.5 -17.5 262.5 {name=IBIN dir=out}
L 4 -20 260 0 260 {}
T {IBIN} 5 254 0 0 0.2 0.2 {}
B 5 -22.5 277.5 -17.5 282.5 {name=IBUF dir=out}
L 4 -20 280 0 280 {}
T {IBUF} 5 274 0 0 0.2 0.2 {}
B 5 -22.5 297.5 -17.5 302.5 {name=IREFO dir=out}
L 4 -20 300 0 300 {}
T {IREFO} 5 294 0 0 0.2 0.2 {}
B 5 -22.5 317.5 -17.5 322.5 {name=PDO dir=out}
L 4 -20 320 0 320 {}
T {PDO} 5 314 0 0 0.2 0.2 {}
B 5 -22.5 337.5 -17.5 342.5 {name=PDBO dir=out}
L 4 -20 340 0 340 {}
T {PDBO} 5 334 0 0 0.2 0.2 {}
B 5 -22.5 357.5 -17.5 362.5 {name=BO0 dir=out}
L 4 -20 360 0 360 {}
T {BO0} 5 354 0 0 0.2 0.2 {}
B 5 -22.5 377.5 -17.5 382.5 {name=BO1 dir=out}
L 4 -20 380 0 380 {}
T {BO1} 5 374 0 0 0.2 0.2 {}
B 5 -22.5 397.5 -17.5 402.5 {name=BO2 dir=out}
L 4 -20 400 0 400 {}
T {BO2} 5 394 0 0 0.2 0.2 {}
