v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
seatune_level.sch  DC level of VIN for the hold gates
==============================================================} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=VIN}
C {iopin.sym} -380 -310 0 0 {name=p2 lab=LVL}
C {iopin.sym} -380 -280 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RH1 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=LVL}
T {5 kOhm. With the 20 pF held on O it low-passes VIN at 1.6 MHz
and brings O from a rail to the level within 1 us.} 40 -10 0 0 0.2 0.2 {}
