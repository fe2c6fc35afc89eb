v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
seatune_ccii.sch  Class-AB translinear CCII with x current to z
==============================================================} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -380 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -610 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -580 0 0 {name=p3 lab=Y}
C {iopin.sym} -380 -550 0 0 {name=p4 lab=X}
C {opin.sym} -380 -520 0 0 {name=p5 lab=Z}
C {ipin.sym} -380 -490 0 0 {name=p6 lab=IRX}
C {ipin.sym} -380 -460 0 0 {name=p7 lab=PD}
C {ipin.sym} -380 -430 0 0 {name=p8 lab=PDB}

T {Follower bias} -400 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=MR1 l=2.8u w=22.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l1 lab=IRX}
C {lab_pin.sym} -320 -200 0 0 {name=l2 lab=IRX}
C {lab_pin.sym} -280 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -280 -200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -50 0 0 {name=MR2 l=2.8u w=22.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l5 lab=IRX}
C {lab_pin.sym} -320 -50 0 0 {name=l6 lab=IRX}
C {lab_pin.sym} -280 -20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -50 0 1 {name=l8 lab=VSS}
T {Iset_Rx diode, sixteen 2.8/2.8 um fingers, vdsat 0.3 V leaves MR3 headroom at the low-pass current} -250 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -200 0 0 {name=MR3 l=2.8u w=26.46u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l9 lab=N2}
C {lab_pin.sym} -120 -200 0 0 {name=l10 lab=IRX}
C {lab_pin.sym} -80 -170 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -80 -200 0 1 {name=l12 lab=VSS}
T {follower sinks, nine 2.94 um fingers against sixteen 2.8 um, 0.59 Iset_Rx a follower, sets gm Rx} -50 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -50 0 0 {name=MR4 l=2.8u w=26.46u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -80 0 1 {name=l13 lab=NB}
C {lab_pin.sym} -120 -50 0 0 {name=l14 lab=IRX}
C {lab_pin.sym} -80 -20 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 -50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -600 0 0 {name=MR5 l=2u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -630 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -120 -600 0 0 {name=l18 lab=NB}
C {lab_pin.sym} -80 -570 0 1 {name=l19 lab=NB}
C {lab_pin.sym} -80 -600 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -600 0 0 {name=MR6 l=2u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 80 -600 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 120 -570 0 1 {name=l23 lab=N1}
C {lab_pin.sym} 120 -600 0 1 {name=l24 lab=VDD}
T {source for the PMOS follower, 6/2 um fingers in strong inversion} 150 -610 0 0 0.2 0.2 {}

T {Translinear loop, bodies at sources} 400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=M1 l=0.5u w=8.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 480 -300 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 520 -270 0 1 {name=l27 lab=D1}
C {lab_pin.sym} 520 -300 0 1 {name=l28 lab=N1}
T {follower, half of M4} 550 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=M2 l=1u w=4.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l29 lab=D2}
C {lab_pin.sym} 480 -100 0 0 {name=l30 lab=Y}
C {lab_pin.sym} 520 -70 0 1 {name=l31 lab=N2}
C {lab_pin.sym} 520 -100 0 1 {name=l32 lab=N2}
T {follower, half of M3, isolated p-well} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -450 0 0 {name=M3A l=1u w=4.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -480 0 1 {name=l33 lab=D3}
C {lab_pin.sym} 780 -450 0 0 {name=l34 lab=N1}
C {lab_pin.sym} 820 -420 0 1 {name=l35 lab=X}
C {lab_pin.sym} 820 -450 0 1 {name=l36 lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -450 0 0 {name=M3B l=1u w=4.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 1 {name=l37 lab=D3}
C {lab_pin.sym} 980 -450 0 0 {name=l38 lab=N1}
C {lab_pin.sym} 1020 -420 0 1 {name=l39 lab=X}
C {lab_pin.sym} 1020 -450 0 1 {name=l40 lab=X}
T {x pull-up, long L sets Rx in strong inversion} 1050 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -250 0 0 {name=M4A l=0.5u w=8.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l41 lab=X}
C {lab_pin.sym} 780 -250 0 0 {name=l42 lab=N2}
C {lab_pin.sym} 820 -220 0 1 {name=l43 lab=D4}
C {lab_pin.sym} 820 -250 0 1 {name=l44 lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -250 0 0 {name=M4B l=0.5u w=8.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l45 lab=X}
C {lab_pin.sym} 980 -250 0 0 {name=l46 lab=N2}
C {lab_pin.sym} 1020 -220 0 1 {name=l47 lab=D4}
C {lab_pin.sym} 1020 -250 0 1 {name=l48 lab=X}
T {x pull-down, gm matched to M3} 1050 -260 0 0 0.2 0.2 {}

T {x current conveyed to z, two mirrors a side} 1300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -600 0 0 {name=MP3 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1380 -600 0 0 {name=l50 lab=D3}
C {lab_pin.sym} 1420 -570 0 1 {name=l51 lab=D3}
C {lab_pin.sym} 1420 -600 0 1 {name=l52 lab=VDD}
T {diode out of weak inversion for a shorter z lag, VSG still leaves M3 saturated at 3.0 V} 1450 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -600 0 0 {name=MP3Z l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1580 -600 0 0 {name=l54 lab=D3}
C {lab_pin.sym} 1620 -570 0 1 {name=l55 lab=A3}
C {lab_pin.sym} 1620 -600 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 0 {name=MN5 l=0.9u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l57 lab=N5}
C {lab_pin.sym} 1580 -300 0 0 {name=l58 lab=N5}
C {lab_pin.sym} 1620 -270 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1620 -300 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -300 0 0 {name=MN5Z l=0.9u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l61 lab=Z}
C {lab_pin.sym} 1780 -300 0 0 {name=l62 lab=N5}
C {lab_pin.sym} 1820 -270 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1820 -300 0 1 {name=l64 lab=VSS}
T {sinks i3 from z} 1850 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -50 0 0 {name=MN4 l=0.6u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 1 {name=l65 lab=D4}
C {lab_pin.sym} 1380 -50 0 0 {name=l66 lab=D4}
C {lab_pin.sym} 1420 -20 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 -50 0 1 {name=l68 lab=VSS}
T {diode, low VGS keeps M4 saturated, short L for the z pole} 1450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -50 0 0 {name=MN4Z l=0.6u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 1 {name=l69 lab=A4}
C {lab_pin.sym} 1580 -50 0 0 {name=l70 lab=D4}
C {lab_pin.sym} 1620 -20 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 -50 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -600 0 0 {name=MP6 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1780 -600 0 0 {name=l74 lab=P6}
C {lab_pin.sym} 1820 -570 0 1 {name=l75 lab=P6}
C {lab_pin.sym} 1820 -600 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -600 0 0 {name=MP6Z l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1980 -600 0 0 {name=l78 lab=P6}
C {lab_pin.sym} 2020 -570 0 1 {name=l79 lab=A6}
C {lab_pin.sym} 2020 -600 0 1 {name=l80 lab=VDD}
T {sources i4 into z, so z gives +i_x} 2050 -610 0 0 0.2 0.2 {}

T {Power-down clamps} 2300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -200 0 0 {name=MC1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l81 lab=IRX}
C {lab_pin.sym} 2380 -200 0 0 {name=l82 lab=PD}
C {lab_pin.sym} 2420 -170 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2420 -200 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -200 0 0 {name=MC2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l85 lab=N1}
C {lab_pin.sym} 2580 -200 0 0 {name=l86 lab=PD}
C {lab_pin.sym} 2620 -170 0 1 {name=l87 lab=X}
C {lab_pin.sym} 2620 -200 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -200 0 0 {name=MC3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l89 lab=D4}
C {lab_pin.sym} 2780 -200 0 0 {name=l90 lab=PD}
C {lab_pin.sym} 2820 -170 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2820 -200 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -200 0 0 {name=MC4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l93 lab=N5}
C {lab_pin.sym} 2980 -200 0 0 {name=l94 lab=PD}
C {lab_pin.sym} 3020 -170 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3020 -200 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -600 0 0 {name=MC5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2380 -600 0 0 {name=l98 lab=PDB}
C {lab_pin.sym} 2420 -570 0 1 {name=l99 lab=NB}
C {lab_pin.sym} 2420 -600 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -600 0 0 {name=MC6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -630 0 1 {name=l101 lab=X}
C {lab_pin.sym} 2580 -600 0 0 {name=l102 lab=PDB}
C {lab_pin.sym} 2620 -570 0 1 {name=l103 lab=N2}
C {lab_pin.sym} 2620 -600 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -600 0 0 {name=MC7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2780 -600 0 0 {name=l106 lab=PDB}
C {lab_pin.sym} 2820 -570 0 1 {name=l107 lab=D3}
C {lab_pin.sym} 2820 -600 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -600 0 0 {name=MC8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2980 -600 0 0 {name=l110 lab=PDB}
C {lab_pin.sym} 3020 -570 0 1 {name=l111 lab=P6}
C {lab_pin.sym} 3020 -600 0 1 {name=l112 lab=VDD}
T {minimum rated lengths, gates swing rail to rail} 2400 -110 0 0 0.2 0.2 {}

T {Follower drain loads, match VDS of M3 and M4} 400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -800 0 0 {name=MP2D l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -830 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 480 -800 0 0 {name=l114 lab=D2}
C {lab_pin.sym} 520 -770 0 1 {name=l115 lab=D2}
C {lab_pin.sym} 520 -800 0 1 {name=l116 lab=VDD}
T {half of MP3} 550 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -800 0 0 {name=MN1D l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 1 {name=l117 lab=D1}
C {lab_pin.sym} 780 -800 0 0 {name=l118 lab=D1}
C {lab_pin.sym} 820 -770 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 820 -800 0 1 {name=l120 lab=VSS}
T {half of MN4} 850 -810 0 0 0.2 0.2 {}

T {Cascodes of the z mirrors} 1300 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -1000 0 0 {name=MP3ZC l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1030 0 1 {name=l121 lab=A3}
C {lab_pin.sym} 1580 -1000 0 0 {name=l122 lab=VCP}
C {lab_pin.sym} 1620 -970 0 1 {name=l123 lab=N5}
C {lab_pin.sym} 1620 -1000 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1000 0 0 {name=MP6ZC l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1030 0 1 {name=l125 lab=A6}
C {lab_pin.sym} 1780 -1000 0 0 {name=l126 lab=VCP}
C {lab_pin.sym} 1820 -970 0 1 {name=l127 lab=Z}
C {lab_pin.sym} 1820 -1000 0 1 {name=l128 lab=VDD}
T {hold the mirror VSD at the diode's} 1850 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -1000 0 0 {name=MN4ZC l=0.6u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -1030 0 1 {name=l129 lab=P6}
C {lab_pin.sym} 1980 -1000 0 0 {name=l130 lab=VCN}
C {lab_pin.sym} 2020 -970 0 1 {name=l131 lab=A4}
C {lab_pin.sym} 2020 -1000 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -850 0 0 {name=MR7 l=2.8u w=14u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -880 0 1 {name=l133 lab=VCP}
C {lab_pin.sym} 2280 -850 0 0 {name=l134 lab=IRX}
C {lab_pin.sym} 2320 -820 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2320 -850 0 1 {name=l136 lab=VSS}
T {5/16 Iset_Rx into the stacks} 2350 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -1150 0 0 {name=MB1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -1180 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2280 -1150 0 0 {name=l138 lab=VA}
C {lab_pin.sym} 2320 -1120 0 1 {name=l139 lab=VA}
C {lab_pin.sym} 2320 -1150 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -1000 0 0 {name=MB2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -1030 0 1 {name=l141 lab=VA}
C {lab_pin.sym} 2280 -1000 0 0 {name=l142 lab=VCP}
C {lab_pin.sym} 2320 -970 0 1 {name=l143 lab=VCP}
C {lab_pin.sym} 2320 -1000 0 1 {name=l144 lab=VA}
T {VCP two VSG below VDD} 2350 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -1150 0 0 {name=MR8 l=2u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -1180 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 2580 -1150 0 0 {name=l146 lab=NB}
C {lab_pin.sym} 2620 -1120 0 1 {name=l147 lab=VCN}
C {lab_pin.sym} 2620 -1150 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -1000 0 0 {name=MB3 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -1030 0 1 {name=l149 lab=VCN}
C {lab_pin.sym} 2580 -1000 0 0 {name=l150 lab=VCN}
C {lab_pin.sym} 2620 -970 0 1 {name=l151 lab=VB}
C {lab_pin.sym} 2620 -1000 0 1 {name=l152 lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -850 0 0 {name=MB4 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -880 0 1 {name=l153 lab=VB}
C {lab_pin.sym} 2580 -850 0 0 {name=l154 lab=VB}
C {lab_pin.sym} 2620 -820 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2620 -850 0 1 {name=l156 lab=VSS}
T {VCN two VGS above VSS} 2650 -860 0 0 0.2 0.2 {}
T {N1 and N2 rest on X in power-down, near their operating levels rather than at the rails,
so neither output device leads when IRX arrives (MC2, MC6)} 3500 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -600 0 0 {name=MH1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -630 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 3480 -600 0 0 {name=l301 lab=PDB}
C {lab_pin.sym} 3520 -570 0 1 {name=l302 lab=VCP}
C {lab_pin.sym} 3520 -600 0 1 {name=l303 lab=VDD}
T {clamp, cascodes off} 3420 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -200 0 0 {name=MH2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=l304 lab=VCN}
C {lab_pin.sym} 3480 -200 0 0 {name=l305 lab=PD}
C {lab_pin.sym} 3520 -170 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 3520 -200 0 1 {name=l307 lab=VSS}
T {clamp, cascode off} 3420 -150 0 0 0.2 0.2 {}
C {opin.sym} 3500 -900 0 0 {name=p9 lab=RDYB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -200 0 0 {name=MH3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -230 0 1 {name=l308 lab=RDYB}
C {lab_pin.sym} 3680 -200 0 0 {name=l309 lab=VCN}
C {lab_pin.sym} 3720 -170 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 3720 -200 0 1 {name=l311 lab=VSS}
T {x stage ready: VCN is up once NB has settled, so the servo's
bias-good waits for MR6 as well} 3620 -150 0 0 0.2 0.2 {}
