v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
seatune_ta.sch  Transconductor with gain-2 z-copy output
==============================================================} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -380 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -610 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -580 0 0 {name=p3 lab=INP}
C {ipin.sym} -380 -550 0 0 {name=p4 lab=INN}
C {opin.sym} -380 -520 0 0 {name=p5 lab=ZC}
C {ipin.sym} -380 -490 0 0 {name=p6 lab=ITA}
C {ipin.sym} -380 -460 0 0 {name=p7 lab=PD}
C {ipin.sym} -380 -430 0 0 {name=p8 lab=PDB}

T {Tail and bias} -400 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=MD1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l1 lab=ITA}
C {lab_pin.sym} -320 -200 0 0 {name=l2 lab=ITA}
C {lab_pin.sym} -280 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -280 -200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -50 0 0 {name=MD2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l5 lab=ITA}
C {lab_pin.sym} -320 -50 0 0 {name=l6 lab=ITA}
C {lab_pin.sym} -280 -20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -50 0 1 {name=l8 lab=VSS}
T {diode for 2 IGM, two units, 10/2 um for matching} -250 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -200 0 0 {name=MT1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -120 -200 0 0 {name=l10 lab=ITA}
C {lab_pin.sym} -80 -170 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -80 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -50 0 0 {name=MT2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -80 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} -120 -50 0 0 {name=l14 lab=ITA}
C {lab_pin.sym} -80 -20 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 -50 0 1 {name=l16 lab=VSS}
T {tail 1:1, vdsat 0.28 V under 0.6 V} -50 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=MT3 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l17 lab=VPC}
C {lab_pin.sym} 80 -200 0 0 {name=l18 lab=ITA}
C {lab_pin.sym} 120 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 -200 0 1 {name=l20 lab=VSS}
T {half current for cascode bias} 150 -210 0 0 0.2 0.2 {}

T {Input pair, two units a side} 500 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M1A l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l33 lab=N1}
C {lab_pin.sym} 580 -200 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 620 -170 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 620 -200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -50 0 0 {name=M1B l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l37 lab=N1}
C {lab_pin.sym} 580 -50 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 620 -20 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 620 -50 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M2A l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l41 lab=N2}
C {lab_pin.sym} 780 -200 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 820 -170 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 820 -200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -50 0 0 {name=M2B l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l45 lab=N2}
C {lab_pin.sym} 780 -50 0 0 {name=l46 lab=INN}
C {lab_pin.sym} 820 -20 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 820 -50 0 1 {name=l48 lab=VSS}
T {unit of the gm servo's replica, gm/Id about 11} 650 20 0 0 0.2 0.2 {}

T {Diode loads and gain-2 mirrors} 500 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MP1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l50 lab=N1}
C {lab_pin.sym} 620 -570 0 1 {name=l51 lab=P1}
C {lab_pin.sym} 620 -600 0 1 {name=l52 lab=VDD}
T {single diode, L = 1 um for matching} 650 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MP1O1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 780 -600 0 0 {name=l54 lab=N1}
C {lab_pin.sym} 820 -570 0 1 {name=l55 lab=PC}
C {lab_pin.sym} 820 -600 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=MP1O2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 -600 0 0 {name=l58 lab=N1}
C {lab_pin.sym} 1020 -570 0 1 {name=l59 lab=PC}
C {lab_pin.sym} 1020 -600 0 1 {name=l60 lab=VDD}
T {gain 2, two units} 1050 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -450 0 0 {name=MPC l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 1 {name=l61 lab=PC}
C {lab_pin.sym} 980 -450 0 0 {name=l62 lab=VPC}
C {lab_pin.sym} 1020 -420 0 1 {name=l63 lab=ZC}
C {lab_pin.sym} 1020 -450 0 1 {name=l64 lab=VDD}
T {cascode, ZC above 1 MOhm} 1050 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -600 0 0 {name=MP2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1280 -600 0 0 {name=l66 lab=N2}
C {lab_pin.sym} 1320 -570 0 1 {name=l67 lab=N2}
C {lab_pin.sym} 1320 -600 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -600 0 0 {name=MP2O1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1480 -600 0 0 {name=l70 lab=N2}
C {lab_pin.sym} 1520 -570 0 1 {name=l71 lab=N3}
C {lab_pin.sym} 1520 -600 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -600 0 0 {name=MP2O2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1680 -600 0 0 {name=l74 lab=N2}
C {lab_pin.sym} 1720 -570 0 1 {name=l75 lab=N3}
C {lab_pin.sym} 1720 -600 0 1 {name=l76 lab=VDD}
T {gain 2 into the NMOS mirror} 1750 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=MN3A l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l77 lab=N3S}
C {lab_pin.sym} 1480 -200 0 0 {name=l78 lab=N3}
C {lab_pin.sym} 1520 -170 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -50 0 0 {name=MN3B l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 1 {name=l81 lab=N3S}
C {lab_pin.sym} 1480 -50 0 0 {name=l82 lab=N3}
C {lab_pin.sym} 1520 -20 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1520 -50 0 1 {name=l84 lab=VSS}
T {diode, two units} 1550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 0 {name=MN3O1 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l85 lab=NC}
C {lab_pin.sym} 1280 -200 0 0 {name=l86 lab=N3}
C {lab_pin.sym} 1320 -170 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1320 -200 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -50 0 0 {name=MN3O2 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -80 0 1 {name=l89 lab=NC}
C {lab_pin.sym} 1280 -50 0 0 {name=l90 lab=N3}
C {lab_pin.sym} 1320 -20 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1320 -50 0 1 {name=l92 lab=VSS}
T {1:1 sink} 1350 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -350 0 0 {name=MNC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -380 0 1 {name=l93 lab=ZC}
C {lab_pin.sym} 1280 -350 0 0 {name=l94 lab=VNC}
C {lab_pin.sym} 1320 -320 0 1 {name=l95 lab=NC}
C {lab_pin.sym} 1320 -350 0 1 {name=l96 lab=VSS}
T {cascode} 1350 -360 0 0 0.2 0.2 {}

T {Power-down clamps} 1900 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MC1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l97 lab=ITA}
C {lab_pin.sym} 1980 -200 0 0 {name=l98 lab=PD}
C {lab_pin.sym} 2020 -170 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2020 -200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -200 0 0 {name=MC2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l101 lab=N3}
C {lab_pin.sym} 2180 -200 0 0 {name=l102 lab=PD}
C {lab_pin.sym} 2220 -170 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2220 -200 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -200 0 0 {name=MC3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l105 lab=VNC}
C {lab_pin.sym} 2380 -200 0 0 {name=l106 lab=PD}
C {lab_pin.sym} 2420 -170 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2420 -200 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -600 0 0 {name=MC4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1980 -600 0 0 {name=l110 lab=PDB}
C {lab_pin.sym} 2020 -570 0 1 {name=l111 lab=N1}
C {lab_pin.sym} 2020 -600 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -600 0 0 {name=MC5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2180 -600 0 0 {name=l114 lab=PDB}
C {lab_pin.sym} 2220 -570 0 1 {name=l115 lab=N2}
C {lab_pin.sym} 2220 -600 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -600 0 0 {name=MC6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2380 -600 0 0 {name=l118 lab=PDB}
C {lab_pin.sym} 2420 -570 0 1 {name=l119 lab=VPC}
C {lab_pin.sym} 2420 -600 0 1 {name=l120 lab=VDD}
T {minimum rated lengths, gates swing rail to rail} 2000 -110 0 0 0.2 0.2 {}
T {Precharge switches}  1950 180 0 0 0.3 0.3 {}
T {Cascode bias stacks} 50 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 300 0 0 {name=MPS1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 80 300 0 0 {name=l202 lab=VPC}
C {lab_pin.sym} 120 330 0 1 {name=l203 lab=VPC}
C {lab_pin.sym} 120 300 0 1 {name=l204 lab=VDD}
T {weak diode at five times the cascodes' density, PC sits about 1.2 Vov below VDD} 150 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MPB3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 480 300 0 0 {name=l210 lab=VPA}
C {lab_pin.sym} 520 330 0 1 {name=l211 lab=VNC}
C {lab_pin.sym} 520 300 0 1 {name=l212 lab=VDD}
T {copies MT4 into the NMOS cascode stack} 550 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MNS1 l=2.4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l217 lab=VNC}
C {lab_pin.sym} 480 600 0 0 {name=l218 lab=VNC}
C {lab_pin.sym} 520 630 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l220 lab=VSS}
T {weak diode at six times the cascodes' density, NC sits about 1.45 Vov above VSS} 550 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -450 0 0 {name=MP1C l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l225 lab=P1}
C {lab_pin.sym} 580 -450 0 0 {name=l226 lab=VPC}
C {lab_pin.sym} 620 -420 0 1 {name=l227 lab=N1}
C {lab_pin.sym} 620 -450 0 1 {name=l228 lab=VDD}
T {diode-side cascode, P1 tracks PC} 650 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MSON l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l229 lab=INP}
C {lab_pin.sym} 1980 300 0 0 {name=l230 lab=BGB}
C {lab_pin.sym} 2020 330 0 1 {name=l231 lab=LVL}
C {lab_pin.sym} 2020 300 0 1 {name=l232 lab=VSS}
T {O to the level until bias is good, 8 um so the 20 pF settles within 1 us} 2050 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 300 0 0 {name=MSOP l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l233 lab=LVL}
C {lab_pin.sym} 2180 300 0 0 {name=l234 lab=BG}
C {lab_pin.sym} 2220 330 0 1 {name=l235 lab=INP}
C {lab_pin.sym} 2220 300 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 450 0 0 {name=MSXN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l237 lab=ZC}
C {lab_pin.sym} 1980 450 0 0 {name=l238 lab=BGB}
C {lab_pin.sym} 2020 480 0 1 {name=l239 lab=LVL}
C {lab_pin.sym} 2020 450 0 1 {name=l240 lab=VSS}
T {X to the level until bias is good} 2050 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 450 0 0 {name=MSXP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 420 0 1 {name=l241 lab=LVL}
C {lab_pin.sym} 2180 450 0 0 {name=l242 lab=BG}
C {lab_pin.sym} 2220 480 0 1 {name=l243 lab=ZC}
C {lab_pin.sym} 2220 450 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -50 0 0 {name=MT4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l245 lab=VPA}
C {lab_pin.sym} 80 -50 0 0 {name=l246 lab=ITA}
C {lab_pin.sym} 120 -20 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 120 -50 0 1 {name=l248 lab=VSS}
T {one tail unit for the NMOS cascode bias} 150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MPS2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l250 lab=VPA}
C {lab_pin.sym} 320 330 0 1 {name=l251 lab=VPA}
C {lab_pin.sym} 320 300 0 1 {name=l252 lab=VDD}
T {diode at the cascodes' density, so MPB3 keeps a low vdsat} 350 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -600 0 0 {name=MC7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -630 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 2580 -600 0 0 {name=l254 lab=PDB}
C {lab_pin.sym} 2620 -570 0 1 {name=l255 lab=VPA}
C {lab_pin.sym} 2620 -600 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -350 0 0 {name=MN3C l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -380 0 1 {name=l257 lab=N3}
C {lab_pin.sym} 1480 -350 0 0 {name=l258 lab=VNC}
C {lab_pin.sym} 1520 -320 0 1 {name=l259 lab=N3S}
C {lab_pin.sym} 1520 -350 0 1 {name=l260 lab=VSS}
T {diode-side cascode, N3S tracks NC} 1550 -360 0 0 0.2 0.2 {}
C {ipin.sym} 3100 -640 0 0 {name=p9 lab=LVL}
C {ipin.sym} 3100 -610 0 0 {name=p10 lab=BG}
C {ipin.sym} 3100 -580 0 0 {name=p11 lab=BGB}
