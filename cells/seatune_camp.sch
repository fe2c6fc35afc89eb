v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
seatune_camp.sch  B current amplifier, three units in, 1 + code out
==============================================================} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -380 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -610 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -580 0 0 {name=p3 lab=IN}
C {iopin.sym} -380 -550 0 0 {name=p4 lab=OUT}
C {ipin.sym} -380 -520 0 0 {name=p5 lab=ISETB}
C {ipin.sym} -380 -490 0 0 {name=p6 lab=B0}
C {ipin.sym} -380 -460 0 0 {name=p7 lab=B1}
C {ipin.sym} -380 -430 0 0 {name=p8 lab=B2}
C {ipin.sym} -380 -400 0 0 {name=p9 lab=PD}
C {ipin.sym} -380 -370 0 0 {name=p10 lab=PDB}

T {Input units} -400 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=MI1 l=1.2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -320 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -280 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -280 -200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -50 0 0 {name=MI2 l=1.2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l5 lab=IN}
C {lab_pin.sym} -320 -50 0 0 {name=l6 lab=IN}
C {lab_pin.sym} -280 -20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=MI3 l=1.2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l9 lab=IN}
C {lab_pin.sym} -320 100 0 0 {name=l10 lab=IN}
C {lab_pin.sym} -280 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -280 100 0 1 {name=l12 lab=VSS}
T {three diode units at Iu each, short L for a GHz pole} -250 150 0 0 0.2 0.2 {}

T {Output units} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MO0 l=1.2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=D0}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -200 0 0 {name=MO1 l=1.2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -230 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 130 -200 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 170 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 170 -200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MO2 l=1.2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 280 -200 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 320 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -200 0 0 {name=MO3 l=1.2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -230 0 1 {name=l25 lab=D2}
C {lab_pin.sym} 430 -200 0 0 {name=l26 lab=IN}
C {lab_pin.sym} 470 -170 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 470 -200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MO4 l=1.2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l29 lab=D4}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=IN}
C {lab_pin.sym} 620 -170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -200 0 0 {name=MO5 l=1.2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -230 0 1 {name=l33 lab=D4}
C {lab_pin.sym} 730 -200 0 0 {name=l34 lab=IN}
C {lab_pin.sym} 770 -170 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 770 -200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=MO6 l=1.2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l37 lab=D4}
C {lab_pin.sym} 880 -200 0 0 {name=l38 lab=IN}
C {lab_pin.sym} 920 -170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 -200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -200 0 0 {name=MO7 l=1.2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -230 0 1 {name=l41 lab=D4}
C {lab_pin.sym} 1030 -200 0 0 {name=l42 lab=IN}
C {lab_pin.sym} 1070 -170 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1070 -200 0 1 {name=l44 lab=VSS}
T {unit 0 fixed, 1, 2 and 4 units by B0, B1, B2, same size as the input units} 0 -130 0 0 0.2 0.2 {}

T {Drain steering, to the cascode or to VDD} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -450 0 0 {name=MS0 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l45 lab=S0}
C {lab_pin.sym} -20 -450 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 20 -420 0 1 {name=l47 lab=D0}
C {lab_pin.sym} 20 -450 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -450 0 0 {name=MS1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -480 0 1 {name=l49 lab=S1}
C {lab_pin.sym} 130 -450 0 0 {name=l50 lab=B0}
C {lab_pin.sym} 170 -420 0 1 {name=l51 lab=D1}
C {lab_pin.sym} 170 -450 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -600 0 0 {name=MD1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -630 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 130 -600 0 0 {name=l54 lab=B0B}
C {lab_pin.sym} 170 -570 0 1 {name=l55 lab=D1}
C {lab_pin.sym} 170 -600 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -450 0 0 {name=MS2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l57 lab=S2}
C {lab_pin.sym} 280 -450 0 0 {name=l58 lab=B1}
C {lab_pin.sym} 320 -420 0 1 {name=l59 lab=D2}
C {lab_pin.sym} 320 -450 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -600 0 0 {name=MD2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 280 -600 0 0 {name=l62 lab=B1B}
C {lab_pin.sym} 320 -570 0 1 {name=l63 lab=D2}
C {lab_pin.sym} 320 -600 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -450 0 0 {name=MS4 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -480 0 1 {name=l65 lab=S4}
C {lab_pin.sym} 430 -450 0 0 {name=l66 lab=B2}
C {lab_pin.sym} 470 -420 0 1 {name=l67 lab=D4}
C {lab_pin.sym} 470 -450 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -600 0 0 {name=MD4 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -630 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 430 -600 0 0 {name=l70 lab=B2B}
C {lab_pin.sym} 470 -570 0 1 {name=l71 lab=D4}
C {lab_pin.sym} 470 -600 0 1 {name=l72 lab=VSS}
T {switches scale with the units they carry, rated L, unit 0 always on to match VDS} 0 -380 0 0 0.2 0.2 {}

T {Code inverters} 1000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -600 0 0 {name=MIP0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1080 -600 0 0 {name=l78 lab=B0}
C {lab_pin.sym} 1120 -570 0 1 {name=l79 lab=B0B}
C {lab_pin.sym} 1120 -600 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -450 0 0 {name=MIN0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -480 0 1 {name=l81 lab=B0B}
C {lab_pin.sym} 1080 -450 0 0 {name=l82 lab=B0}
C {lab_pin.sym} 1120 -420 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1120 -450 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -600 0 0 {name=MIP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -630 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1230 -600 0 0 {name=l86 lab=B1}
C {lab_pin.sym} 1270 -570 0 1 {name=l87 lab=B1B}
C {lab_pin.sym} 1270 -600 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 -450 0 0 {name=MIN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -480 0 1 {name=l89 lab=B1B}
C {lab_pin.sym} 1230 -450 0 0 {name=l90 lab=B1}
C {lab_pin.sym} 1270 -420 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1270 -450 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -600 0 0 {name=MIP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1380 -600 0 0 {name=l94 lab=B2}
C {lab_pin.sym} 1420 -570 0 1 {name=l95 lab=B2B}
C {lab_pin.sym} 1420 -600 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -450 0 0 {name=MIN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -480 0 1 {name=l97 lab=B2B}
C {lab_pin.sym} 1380 -450 0 0 {name=l98 lab=B2}
C {lab_pin.sym} 1420 -420 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1420 -450 0 1 {name=l100 lab=VSS}
T {rated lengths, inputs swing rail to rail} 1100 -380 0 0 0.2 0.2 {}

T {Iset_B source into OUT and cascode bias} 1700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -200 0 0 {name=MB1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l101 lab=ISETB}
C {lab_pin.sym} 1680 -200 0 0 {name=l102 lab=ISETB}
C {lab_pin.sym} 1720 -170 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1720 -200 0 1 {name=l104 lab=VSS}
T {Iset_B diode, long L for a slow and exact copy} 1750 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -200 0 0 {name=MB2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l105 lab=PB}
C {lab_pin.sym} 1880 -200 0 0 {name=l106 lab=ISETB}
C {lab_pin.sym} 1920 -170 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1920 -200 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -600 0 0 {name=MB3 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -570 0 1 {name=l109 lab=PB}
C {lab_pin.sym} 1880 -600 0 0 {name=l110 lab=PB}
C {lab_pin.sym} 1920 -630 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1920 -600 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -600 0 0 {name=MB4 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -570 0 1 {name=l113 lab=OUT}
C {lab_pin.sym} 2080 -600 0 0 {name=l114 lab=PB}
C {lab_pin.sym} 2120 -630 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2120 -600 0 1 {name=l116 lab=VDD}
T {sources (1 + code) Iu into OUT, the units sink it back} 2150 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -600 0 0 {name=MB5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -570 0 1 {name=l117 lab=VCASN}
C {lab_pin.sym} 2280 -600 0 0 {name=l118 lab=PV}
C {lab_pin.sym} 2320 -630 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2320 -600 0 1 {name=l120 lab=VDD}
T {one Iu into the cascode bias} 2350 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -350 0 0 {name=MV1 l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -380 0 1 {name=l121 lab=VCASN}
C {lab_pin.sym} 2280 -350 0 0 {name=l122 lab=VCASN}
C {lab_pin.sym} 2320 -320 0 1 {name=l123 lab=VMS}
C {lab_pin.sym} 2320 -350 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -200 0 0 {name=MV2 l=1.2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l125 lab=VM}
C {lab_pin.sym} 2280 -200 0 0 {name=l126 lab=VM}
C {lab_pin.sym} 2320 -170 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2320 -200 0 1 {name=l128 lab=VSS}
T {MV1 matches a group cascode, MV2 an input unit} 2350 -210 0 0 0.2 0.2 {}

T {Power-down clamps} 2600 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -200 0 0 {name=MC1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l129 lab=IN}
C {lab_pin.sym} 2580 -200 0 0 {name=l130 lab=PD}
C {lab_pin.sym} 2620 -170 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2620 -200 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -200 0 0 {name=MC2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l133 lab=ISETB}
C {lab_pin.sym} 2780 -200 0 0 {name=l134 lab=PD}
C {lab_pin.sym} 2820 -170 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2820 -200 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -200 0 0 {name=MC3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l137 lab=VCASN}
C {lab_pin.sym} 2980 -200 0 0 {name=l138 lab=PD}
C {lab_pin.sym} 3020 -170 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 3020 -200 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -600 0 0 {name=MC4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -570 0 1 {name=l141 lab=PB}
C {lab_pin.sym} 2580 -600 0 0 {name=l142 lab=PDB}
C {lab_pin.sym} 2620 -630 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2620 -600 0 1 {name=l144 lab=VDD}
T {rated lengths, gates swing rail to rail} 2600 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -200 0 0 {name=MV0 l=1.2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l200 lab=PV}
C {lab_pin.sym} 2480 -200 0 0 {name=l201 lab=IN}
C {lab_pin.sym} 2520 -170 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 2520 -200 0 1 {name=l203 lab=VSS}
T {one more unit, a fixed Iu for the bias} 2450 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -600 0 0 {name=MV3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -630 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 2480 -600 0 0 {name=l205 lab=PV}
C {lab_pin.sym} 2520 -570 0 1 {name=l206 lab=PV}
C {lab_pin.sym} 2520 -600 0 1 {name=l207 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -800 0 0 {name=MC5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -830 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 2780 -800 0 0 {name=l209 lab=PDB}
C {lab_pin.sym} 2820 -770 0 1 {name=l210 lab=PV}
C {lab_pin.sym} 2820 -800 0 1 {name=l211 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -750 0 0 {name=MCAS0 l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -780 0 1 {name=l212 lab=OUT}
C {lab_pin.sym} 680 -750 0 0 {name=l213 lab=VCASN}
C {lab_pin.sym} 720 -720 0 1 {name=l214 lab=S0}
C {lab_pin.sym} 720 -750 0 1 {name=l215 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 -750 0 0 {name=MCAS1 l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -780 0 1 {name=l216 lab=OUT}
C {lab_pin.sym} 830 -750 0 0 {name=l217 lab=VCASN}
C {lab_pin.sym} 870 -720 0 1 {name=l218 lab=S1}
C {lab_pin.sym} 870 -750 0 1 {name=l219 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -750 0 0 {name=MCAS2 l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -780 0 1 {name=l220 lab=OUT}
C {lab_pin.sym} 980 -750 0 0 {name=l221 lab=VCASN}
C {lab_pin.sym} 1020 -720 0 1 {name=l222 lab=S2}
C {lab_pin.sym} 1020 -750 0 1 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -750 0 0 {name=MCAS4 l=0.6u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -780 0 1 {name=l224 lab=OUT}
C {lab_pin.sym} 1130 -750 0 0 {name=l225 lab=VCASN}
C {lab_pin.sym} 1170 -720 0 1 {name=l226 lab=S4}
C {lab_pin.sym} 1170 -750 0 1 {name=l227 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -50 0 0 {name=MVS l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -80 0 1 {name=l228 lab=VMS}
C {lab_pin.sym} 2280 -50 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 2320 -20 0 1 {name=l230 lab=VM}
C {lab_pin.sym} 2320 -50 0 1 {name=l231 lab=VSS}
T {replica of an on switch} 2350 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -200 0 0 {name=MH1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=l300 lab=VM}
C {lab_pin.sym} 3480 -200 0 0 {name=l301 lab=PD}
C {lab_pin.sym} 3520 -170 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 3520 -200 0 1 {name=l303 lab=VSS}
T {clamp, VM has no current in power-down} 3420 -150 0 0 0.2 0.2 {}
