v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
seatune_cap.sch  Integrating capacitor, four 5 pF MIM units
==============================================================} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=TOP}
C {iopin.sym} -380 -310 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=PLATE}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=C2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 -30 0 0 {name=l3 lab=PLATE}
C {lab_pin.sym} 150 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=PLATE}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=C4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -30 0 0 {name=l7 lab=PLATE}
C {lab_pin.sym} 450 30 0 0 {name=l8 lab=VSS}
T {5 pF each, one device stays under the kit's 5625 um2 limit} 0 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -150 0 0 {name=RZ1 w=10e-6 l=6.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -180 0 1 {name=l9 lab=TOP}
C {lab_pin.sym} -200 -120 0 1 {name=l10 lab=PLATE}
T {Rz, 170 Ohm, its zero cancels the loop lag, 10 um wide for mismatch} -90 -160 0 0 0.2 0.2 {}
