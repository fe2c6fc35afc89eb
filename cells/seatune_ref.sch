v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
seatune_ref.sch  gm servo to an rppd resistor
============================================================} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -360 -880 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -860 0 0 {name=p2 lab=VSS}
C {iopin.sym} -360 -840 0 0 {name=p3 lab=IIN}
C {iopin.sym} -360 -820 0 0 {name=p4 lab=IGM}
C {iopin.sym} -360 -800 0 0 {name=p5 lab=EAO}
C {iopin.sym} -360 -780 0 0 {name=p6 lab=TG}
C {iopin.sym} -360 -760 0 0 {name=p7 lab=PD}
C {iopin.sym} -360 -740 0 0 {name=p8 lab=PDB}
T {Input and mirror lines} 0 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MN0 l=8u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=IIN}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=IIN}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VSS}
T {IIN diode, 10 units of 1 uA} 110 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -480 0 0 {name=MNR l=8u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=PB}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=IIN}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=VSS}
T {feeds the PMOS line, 5 uA} 110 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=MPB l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -360 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 20 -360 0 1 {name=l12 lab=VDD}
T {PMOS line diode, 2 units of 2.5 uA} 110 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=MNV l=8u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=VB}
C {lab_pin.sym} -20 -240 0 0 {name=l14 lab=IIN}
C {lab_pin.sym} 20 -210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -240 0 1 {name=l16 lab=VSS}
T {dV sink, 5 uA, matches MPV} 110 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MPV l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 20 -90 0 1 {name=l19 lab=VA}
C {lab_pin.sym} 20 -120 0 1 {name=l20 lab=VDD}
T {dV source, 5 uA through RV1 to RV8} 110 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNT l=8u w=14.57u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=NA}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=IIN}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=VSS}
T {target, 7.29 uA, sets the pole between both pole rows} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MPZA l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 20 150 0 1 {name=l27 lab=NA}
C {lab_pin.sym} 20 120 0 1 {name=l28 lab=VDD}
T {standing current, defines NA and NB at start} 110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MPZB l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=NB}
C {lab_pin.sym} 20 240 0 1 {name=l32 lab=VDD}
T {standing current, defines NA and NB at start} 110 230 0 0 0.2 0.2 {}
T {Reference voltage and dV} 560 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -600 0 0 {name=MPS l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -630 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 540 -600 0 0 {name=l34 lab=PD}
C {lab_pin.sym} 580 -570 0 1 {name=l35 lab=DT}
C {lab_pin.sym} 580 -600 0 1 {name=l36 lab=VDD}
T {divider switch, long for rail-to-rail gate} 670 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 -480 0 0 {name=RT w=0.5e-6 l=63e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 580 -510 0 1 {name=l37 lab=DT}
C {lab_pin.sym} 580 -450 0 1 {name=l38 lab=VB}
T {divider top, VB near VDD/2, 5 uA} 690 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 -360 0 0 {name=RB w=0.5e-6 l=63e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 580 -390 0 1 {name=l39 lab=VB}
C {lab_pin.sym} 580 -330 0 1 {name=l40 lab=VSS}
T {divider bottom, matches RT} 690 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 -240 0 0 {name=RV1 w=1e-6 l=10.33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -270 0 1 {name=l41 lab=VA}
C {lab_pin.sym} 580 -210 0 1 {name=l42 lab=V1}
T {dV across eight segments, 112 mV at tt; each segment draws its own sheet-resistance mismatch, so eight cut the spread of dV by sqrt(8)} 690 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 -120 0 0 {name=RV2 w=1e-6 l=10.33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -150 0 1 {name=l43 lab=V1}
C {lab_pin.sym} 580 -90 0 1 {name=l44 lab=V2}
T {} 690 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 0 0 0 {name=RV3 w=1e-6 l=10.33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -30 0 1 {name=l45 lab=V2}
C {lab_pin.sym} 580 30 0 1 {name=l46 lab=V3}
T {} 690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 120 0 0 {name=RV4 w=1e-6 l=10.33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 90 0 1 {name=l47 lab=V3}
C {lab_pin.sym} 580 150 0 1 {name=l48 lab=V4}
T {} 690 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 240 0 0 {name=RV5 w=1e-6 l=10.33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 210 0 1 {name=l49 lab=V4}
C {lab_pin.sym} 580 270 0 1 {name=l50 lab=V5}
T {} 690 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 360 0 0 {name=RV6 w=1e-6 l=10.33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 330 0 1 {name=l51 lab=V5}
C {lab_pin.sym} 580 390 0 1 {name=l52 lab=V6}
T {} 690 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 480 0 0 {name=RV7 w=1e-6 l=10.33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 450 0 1 {name=l53 lab=V6}
C {lab_pin.sym} 580 510 0 1 {name=l54 lab=V7}
T {} 690 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 600 0 0 {name=RV8 w=1e-6 l=10.33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 570 0 1 {name=l55 lab=V7}
C {lab_pin.sym} 580 630 0 1 {name=l56 lab=VB}
T {} 690 590 0 0 0.2 0.2 {}
T {Replica pair} 1120 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -600 0 0 {name=MRA1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -630 0 1 {name=l57 lab=D1}
C {lab_pin.sym} 1100 -600 0 0 {name=l58 lab=VA}
C {lab_pin.sym} 1140 -570 0 1 {name=l59 lab=S}
C {lab_pin.sym} 1140 -600 0 1 {name=l60 lab=VSS}
T {matches TA unit} 1230 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -480 0 0 {name=MRA2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -510 0 1 {name=l61 lab=D1}
C {lab_pin.sym} 1100 -480 0 0 {name=l62 lab=VA}
C {lab_pin.sym} 1140 -450 0 1 {name=l63 lab=S}
C {lab_pin.sym} 1140 -480 0 1 {name=l64 lab=VSS}
T {matches TA unit} 1230 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -360 0 0 {name=MRA3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -390 0 1 {name=l65 lab=D1}
C {lab_pin.sym} 1100 -360 0 0 {name=l66 lab=VA}
C {lab_pin.sym} 1140 -330 0 1 {name=l67 lab=S}
C {lab_pin.sym} 1140 -360 0 1 {name=l68 lab=VSS}
T {matches TA unit} 1230 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -240 0 0 {name=MRA4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -270 0 1 {name=l69 lab=D1}
C {lab_pin.sym} 1100 -240 0 0 {name=l70 lab=VA}
C {lab_pin.sym} 1140 -210 0 1 {name=l71 lab=S}
C {lab_pin.sym} 1140 -240 0 1 {name=l72 lab=VSS}
T {matches TA unit} 1230 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -120 0 0 {name=MRB1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -150 0 1 {name=l73 lab=D2}
C {lab_pin.sym} 1100 -120 0 0 {name=l74 lab=VB}
C {lab_pin.sym} 1140 -90 0 1 {name=l75 lab=S}
C {lab_pin.sym} 1140 -120 0 1 {name=l76 lab=VSS}
T {matches TA unit} 1230 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=MRB2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l77 lab=D2}
C {lab_pin.sym} 1100 0 0 0 {name=l78 lab=VB}
C {lab_pin.sym} 1140 30 0 1 {name=l79 lab=S}
C {lab_pin.sym} 1140 0 0 1 {name=l80 lab=VSS}
T {matches TA unit} 1230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 120 0 0 {name=MRB3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 90 0 1 {name=l81 lab=D2}
C {lab_pin.sym} 1100 120 0 0 {name=l82 lab=VB}
C {lab_pin.sym} 1140 150 0 1 {name=l83 lab=S}
C {lab_pin.sym} 1140 120 0 1 {name=l84 lab=VSS}
T {matches TA unit} 1230 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 240 0 0 {name=MRB4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 210 0 1 {name=l85 lab=D2}
C {lab_pin.sym} 1100 240 0 0 {name=l86 lab=VB}
C {lab_pin.sym} 1140 270 0 1 {name=l87 lab=S}
C {lab_pin.sym} 1140 240 0 1 {name=l88 lab=VSS}
T {matches TA unit} 1230 230 0 0 0.2 0.2 {}
T {Tail and IGM output} 1680 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -600 0 0 {name=MT1 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 1 {name=l89 lab=S}
C {lab_pin.sym} 1660 -600 0 0 {name=l90 lab=TG}
C {lab_pin.sym} 1700 -570 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1700 -600 0 1 {name=l92 lab=VSS}
T {tail unit, 0.25 V or more above vdsat} 1790 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -480 0 0 {name=MT2 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -510 0 1 {name=l93 lab=S}
C {lab_pin.sym} 1660 -480 0 0 {name=l94 lab=TG}
C {lab_pin.sym} 1700 -450 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1700 -480 0 1 {name=l96 lab=VSS}
T {tail unit} 1790 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -360 0 0 {name=MT3 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -390 0 1 {name=l97 lab=S}
C {lab_pin.sym} 1660 -360 0 0 {name=l98 lab=TG}
C {lab_pin.sym} 1700 -330 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1700 -360 0 1 {name=l100 lab=VSS}
T {tail unit} 1790 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -240 0 0 {name=MT4 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -270 0 1 {name=l101 lab=S}
C {lab_pin.sym} 1660 -240 0 0 {name=l102 lab=TG}
C {lab_pin.sym} 1700 -210 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1700 -240 0 1 {name=l104 lab=VSS}
T {tail unit} 1790 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -120 0 0 {name=MO l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -150 0 1 {name=l105 lab=IO}
C {lab_pin.sym} 1660 -120 0 0 {name=l106 lab=TG}
C {lab_pin.sym} 1700 -90 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1700 -120 0 1 {name=l108 lab=VSS}
T {IGM copy, one tail unit, n = 4} 1790 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MOC l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l109 lab=IGM}
C {lab_pin.sym} 1660 0 0 0 {name=l110 lab=VB}
C {lab_pin.sym} 1700 30 0 1 {name=l111 lab=IO}
C {lab_pin.sym} 1700 0 0 1 {name=l112 lab=VSS}
T {cascode, 2 replica units hold IO near S} 1790 -10 0 0 0.2 0.2 {}
T {Replica loads} 2240 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -600 0 0 {name=MPL1 l=4u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -630 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2220 -600 0 0 {name=l114 lab=D1}
C {lab_pin.sym} 2260 -570 0 1 {name=l115 lab=D1}
C {lab_pin.sym} 2260 -600 0 1 {name=l116 lab=VDD}
T {load diode, 8 units, drain near VDD - 1 V} 2350 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -480 0 0 {name=MPL2 l=4u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -510 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2220 -480 0 0 {name=l118 lab=D2}
C {lab_pin.sym} 2260 -450 0 1 {name=l119 lab=D2}
C {lab_pin.sym} 2260 -480 0 1 {name=l120 lab=VDD}
T {load diode, 8 units} 2350 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -360 0 0 {name=MPM1 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -390 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2220 -360 0 0 {name=l122 lab=D1}
C {lab_pin.sym} 2260 -330 0 1 {name=l123 lab=NA}
C {lab_pin.sym} 2260 -360 0 1 {name=l124 lab=VDD}
T {copy of I1 / 8} 2350 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -240 0 0 {name=MPM2 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -270 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2220 -240 0 0 {name=l126 lab=D2}
C {lab_pin.sym} 2260 -210 0 1 {name=l127 lab=NB}
C {lab_pin.sym} 2260 -240 0 1 {name=l128 lab=VDD}
T {copy of I2 / 8} 2350 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -120 0 0 {name=MNA l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -150 0 1 {name=l129 lab=NA}
C {lab_pin.sym} 2220 -120 0 0 {name=l130 lab=NA}
C {lab_pin.sym} 2260 -90 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2260 -120 0 1 {name=l132 lab=VSS}
T {comparator diode, long for low gm} 2350 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MNB l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l133 lab=NB}
C {lab_pin.sym} 2220 0 0 0 {name=l134 lab=NB}
C {lab_pin.sym} 2260 30 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2260 0 0 1 {name=l136 lab=VSS}
T {comparator diode, matches MNA} 2350 -10 0 0 0.2 0.2 {}
T {Error amplifier} 2800 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -600 0 0 {name=MPT l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2780 -600 0 0 {name=l138 lab=PB}
C {lab_pin.sym} 2820 -570 0 1 {name=l139 lab=OS}
C {lab_pin.sym} 2820 -600 0 1 {name=l140 lab=VDD}
T {EA tail, 5 uA} 2910 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -480 0 0 {name=MEA l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -510 0 1 {name=l141 lab=OS}
C {lab_pin.sym} 2780 -480 0 0 {name=l142 lab=NA}
C {lab_pin.sym} 2820 -450 0 1 {name=l143 lab=EAO}
C {lab_pin.sym} 2820 -480 0 1 {name=l144 lab=VDD}
T {PMOS input, large for low offset} 2910 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -360 0 0 {name=MEB l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -390 0 1 {name=l145 lab=OS}
C {lab_pin.sym} 2780 -360 0 0 {name=l146 lab=NB}
C {lab_pin.sym} 2820 -330 0 1 {name=l147 lab=LB}
C {lab_pin.sym} 2820 -360 0 1 {name=l148 lab=VDD}
T {input, matches MEA} 2910 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -240 0 0 {name=MLA l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 1 {name=l149 lab=EAO}
C {lab_pin.sym} 2780 -240 0 0 {name=l150 lab=LB}
C {lab_pin.sym} 2820 -210 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2820 -240 0 1 {name=l152 lab=VSS}
T {mirror load} 2910 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -120 0 0 {name=MLB l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -150 0 1 {name=l153 lab=LB}
C {lab_pin.sym} 2780 -120 0 0 {name=l154 lab=LB}
C {lab_pin.sym} 2820 -90 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2820 -120 0 1 {name=l156 lab=VSS}
T {mirror load diode} 2910 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2820 0 0 0 {name=CC model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l157 lab=EAO}
C {lab_pin.sym} 2820 30 0 1 {name=l158 lab=VSS}
T {3 pF, dominant pole, PM 80 deg or more} 2930 -10 0 0 0.2 0.2 {}
T {Missing IIN hold-off} 3360 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -600 0 0 {name=MW l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -630 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 3340 -600 0 0 {name=l160 lab=PD}
C {lab_pin.sym} 3380 -570 0 1 {name=l161 lab=X}
C {lab_pin.sym} 3380 -600 0 1 {name=l162 lab=VDD}
T {weak pull-up, about 1 uA} 3470 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -480 0 0 {name=MNX l=8u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -510 0 1 {name=l163 lab=X}
C {lab_pin.sym} 3340 -480 0 0 {name=l164 lab=IIN}
C {lab_pin.sym} 3380 -450 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 3380 -480 0 1 {name=l166 lab=VSS}
T {3 uA, overrides MW while IIN flows} 3470 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -360 0 0 {name=MK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -390 0 1 {name=l167 lab=EAO}
C {lab_pin.sym} 3340 -360 0 0 {name=l168 lab=X}
C {lab_pin.sym} 3380 -330 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 3380 -360 0 1 {name=l170 lab=VSS}
T {holds EAO low without IIN} 3470 -370 0 0 0.2 0.2 {}
T {Power-down clamps} 3920 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 -600 0 0 {name=MC0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 -630 0 1 {name=l171 lab=IIN}
C {lab_pin.sym} 3900 -600 0 0 {name=l172 lab=PD}
C {lab_pin.sym} 3940 -570 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 3940 -600 0 1 {name=l174 lab=VSS}
T {clamp, L 1 um for rail-to-rail gate} 4030 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 -480 0 0 {name=MCP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -510 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 3900 -480 0 0 {name=l176 lab=PDB}
C {lab_pin.sym} 3940 -450 0 1 {name=l177 lab=PB}
C {lab_pin.sym} 3940 -480 0 1 {name=l178 lab=VDD}
T {clamp, L 1 um for rail-to-rail gate} 4030 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 -360 0 0 {name=MCD1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -390 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 3900 -360 0 0 {name=l180 lab=PDB}
C {lab_pin.sym} 3940 -330 0 1 {name=l181 lab=D1}
C {lab_pin.sym} 3940 -360 0 1 {name=l182 lab=VDD}
T {clamp} 4030 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 -240 0 0 {name=MCD2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -270 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 3900 -240 0 0 {name=l184 lab=PDB}
C {lab_pin.sym} 3940 -210 0 1 {name=l185 lab=D2}
C {lab_pin.sym} 3940 -240 0 1 {name=l186 lab=VDD}
T {clamp} 4030 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 -120 0 0 {name=MCE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 -150 0 1 {name=l187 lab=EAO}
C {lab_pin.sym} 3900 -120 0 0 {name=l188 lab=PD}
C {lab_pin.sym} 3940 -90 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 3940 -120 0 1 {name=l190 lab=VSS}
T {clamp} 4030 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 0 0 0 {name=MCT l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 -30 0 1 {name=l191 lab=TG}
C {lab_pin.sym} 3900 0 0 0 {name=l192 lab=PD}
C {lab_pin.sym} 3940 30 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 3940 0 0 1 {name=l194 lab=VSS}
T {clamp} 4030 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 120 0 0 {name=MCX l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 90 0 1 {name=l195 lab=X}
C {lab_pin.sym} 3900 120 0 0 {name=l196 lab=PD}
C {lab_pin.sym} 3940 150 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 3940 120 0 1 {name=l198 lab=VSS}
T {clamp} 4030 110 0 0 0.2 0.2 {}
C {opin.sym} 4460 -880 0 0 {name=p9 lab=BG}
C {opin.sym} 4460 -860 0 0 {name=p10 lab=BGB}
T {Bias good} 4420 -760 0 0 0.3 0.3 {}
T {BG rises once the replica's error branch NA carries 0.9 of NB's current, that is once the
servo's output is near its own target. It has no hysteresis: a current fed back from BG into CMP,
and a Schmitt trigger on CMP, each left the awake operating point without convergence. BG also
waits for the x stage (RDYB low), and PD forces it low.} 4420 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -600 0 0 {name=MH1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -630 0 1 {name=l300 lab=NA}
C {lab_pin.sym} 4480 -600 0 0 {name=l301 lab=PD}
C {lab_pin.sym} 4520 -570 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 4520 -600 0 1 {name=l303 lab=VSS}
T {clamp} 4420 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 -600 0 0 {name=MH2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 -630 0 1 {name=l304 lab=NB}
C {lab_pin.sym} 4680 -600 0 0 {name=l305 lab=PD}
C {lab_pin.sym} 4720 -570 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 4720 -600 0 1 {name=l307 lab=VSS}
T {clamp} 4620 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 -600 0 0 {name=MH3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -630 0 1 {name=l308 lab=LB}
C {lab_pin.sym} 4880 -600 0 0 {name=l309 lab=PD}
C {lab_pin.sym} 4920 -570 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 4920 -600 0 1 {name=l311 lab=VSS}
T {clamp} 4820 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -200 0 0 {name=MH4 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -230 0 1 {name=l312 lab=CMP}
C {lab_pin.sym} 4480 -200 0 0 {name=l313 lab=NA}
C {lab_pin.sym} 4520 -170 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 4520 -200 0 1 {name=l315 lab=VSS}
T {copy of MNA} 4420 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 -200 0 0 {name=MH5 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 -230 0 1 {name=l316 lab=NBP}
C {lab_pin.sym} 4680 -200 0 0 {name=l317 lab=NB}
C {lab_pin.sym} 4720 -170 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 4720 -200 0 1 {name=l319 lab=VSS}
T {copy of MNB} 4620 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 200 0 0 {name=MH6 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 170 0 1 {name=l320 lab=VDD}
C {lab_pin.sym} 4680 200 0 0 {name=l321 lab=NBP}
C {lab_pin.sym} 4720 230 0 1 {name=l322 lab=NBP}
C {lab_pin.sym} 4720 200 0 1 {name=l323 lab=VDD}
T {diode, 10 units} 4620 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 200 0 0 {name=MH7 l=4u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 170 0 1 {name=l324 lab=VDD}
C {lab_pin.sym} 4480 200 0 0 {name=l325 lab=NBP}
C {lab_pin.sym} 4520 230 0 1 {name=l326 lab=CMP}
C {lab_pin.sym} 4520 200 0 1 {name=l327 lab=VDD}
T {9 units, trips at 0.9 of NB} 4420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 200 0 0 {name=MH10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 170 0 1 {name=l336 lab=VDD}
C {lab_pin.sym} 5080 200 0 0 {name=l337 lab=PDB}
C {lab_pin.sym} 5120 230 0 1 {name=l338 lab=NBP}
C {lab_pin.sym} 5120 200 0 1 {name=l339 lab=VDD}
T {clamp} 5020 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 200 0 0 {name=MH11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 170 0 1 {name=l340 lab=VDD}
C {lab_pin.sym} 5280 200 0 0 {name=l341 lab=PDB}
C {lab_pin.sym} 5320 230 0 1 {name=l342 lab=CMP}
C {lab_pin.sym} 5320 200 0 1 {name=l343 lab=VDD}
T {clamp} 5220 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 200 0 0 {name=MH12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 170 0 1 {name=l344 lab=VDD}
C {lab_pin.sym} 5480 200 0 0 {name=l345 lab=CMP}
C {lab_pin.sym} 5520 230 0 1 {name=l346 lab=BGI}
C {lab_pin.sym} 5520 200 0 1 {name=l347 lab=VDD}
T {inverters only, since a stacked gate's inner node is kicked past the rails at the PD edges} 5420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 400 0 0 {name=MH13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 370 0 1 {name=l348 lab=VDD}
C {lab_pin.sym} 5480 400 0 0 {name=l349 lab=RDY}
C {lab_pin.sym} 5520 430 0 1 {name=l350 lab=CMP}
C {lab_pin.sym} 5520 400 0 1 {name=l351 lab=VDD}
T {holds CMP high until the x stage is ready} 5420 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 600 0 0 {name=MH14 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 570 0 1 {name=l352 lab=BGI}
C {lab_pin.sym} 5480 600 0 0 {name=l353 lab=CMP}
C {lab_pin.sym} 5520 630 0 1 {name=l354 lab=VSS}
C {lab_pin.sym} 5520 600 0 1 {name=l355 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 600 0 0 {name=MH15 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 570 0 1 {name=l356 lab=BGI}
C {lab_pin.sym} 5680 600 0 0 {name=l357 lab=PD}
C {lab_pin.sym} 5720 630 0 1 {name=l358 lab=VSS}
C {lab_pin.sym} 5720 600 0 1 {name=l359 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5900 200 0 0 {name=MH16 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5920 170 0 1 {name=l360 lab=VDD}
C {lab_pin.sym} 5880 200 0 0 {name=l361 lab=BGI}
C {lab_pin.sym} 5920 230 0 1 {name=l362 lab=BGB}
C {lab_pin.sym} 5920 200 0 1 {name=l363 lab=VDD}
T {drivers of the hold gates} 5820 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 600 0 0 {name=MH17 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 570 0 1 {name=l364 lab=BGB}
C {lab_pin.sym} 5880 600 0 0 {name=l365 lab=BGI}
C {lab_pin.sym} 5920 630 0 1 {name=l366 lab=VSS}
C {lab_pin.sym} 5920 600 0 1 {name=l367 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6100 200 0 0 {name=MH18 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 170 0 1 {name=l368 lab=VDD}
C {lab_pin.sym} 6080 200 0 0 {name=l369 lab=BGB}
C {lab_pin.sym} 6120 230 0 1 {name=l370 lab=BG}
C {lab_pin.sym} 6120 200 0 1 {name=l371 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 600 0 0 {name=MH19 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 570 0 1 {name=l372 lab=BG}
C {lab_pin.sym} 6080 600 0 0 {name=l373 lab=BGB}
C {lab_pin.sym} 6120 630 0 1 {name=l374 lab=VSS}
C {lab_pin.sym} 6120 600 0 1 {name=l375 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6400 -600 0 0 {name=CH1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6400 -630 0 1 {name=l376 lab=X}
C {lab_pin.sym} 6400 -570 0 1 {name=l377 lab=VSS}
T {0.6 pF. MW's channel charge at the PD edges would otherwise kick X about
0.8 V past the rails.} 6440 -610 0 0 0.2 0.2 {}
C {ipin.sym} 4460 -840 0 0 {name=p11 lab=RDYB}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 800 0 0 {name=MH20 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 770 0 1 {name=l378 lab=VDD}
C {lab_pin.sym} 5480 800 0 0 {name=l379 lab=RDYB}
C {lab_pin.sym} 5520 830 0 1 {name=l380 lab=RDY}
C {lab_pin.sym} 5520 800 0 1 {name=l381 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 800 0 0 {name=MH21 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 770 0 1 {name=l382 lab=RDY}
C {lab_pin.sym} 5680 800 0 0 {name=l383 lab=RDYB}
C {lab_pin.sym} 5720 830 0 1 {name=l384 lab=VSS}
C {lab_pin.sym} 5720 800 0 1 {name=l385 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 200 0 0 {name=MH22 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 170 0 1 {name=l386 lab=VDD}
C {lab_pin.sym} 6380 200 0 0 {name=l387 lab=PB}
C {lab_pin.sym} 6420 230 0 1 {name=l388 lab=RDYB}
C {lab_pin.sym} 6420 200 0 1 {name=l389 lab=VDD}
T {RDYB pull-up, 0.6 uA} 6320 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 200 0 0 {name=MH23 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 170 0 1 {name=l390 lab=VDD}
C {lab_pin.sym} 6580 200 0 0 {name=l391 lab=PDB}
C {lab_pin.sym} 6620 230 0 1 {name=l392 lab=RDYB}
C {lab_pin.sym} 6620 200 0 1 {name=l393 lab=VDD}
T {clamp} 6520 250 0 0 0.2 0.2 {}
