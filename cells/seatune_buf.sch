v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================
seatune_buf.sch  Two-stage Miller output buffer
=====================================================} -700 -620 0 0 0.3 0.3 {}
C {iopin.sym} -640 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -640 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -640 -440 0 0 {name=p3 lab=INP}
C {ipin.sym} -640 -420 0 0 {name=p4 lab=INN}
C {opin.sym} -640 -400 0 0 {name=p5 lab=OUT}
C {ipin.sym} -640 -380 0 0 {name=p6 lab=IB}
C {ipin.sym} -640 -360 0 0 {name=p7 lab=PD}
C {ipin.sym} -640 -340 0 0 {name=p8 lab=PDB}
T {Power-down clamps} -420 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -300 0 0 {name=MPDMIR l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=PDB}
C {lab_pin.sym} -280 -270 0 1 {name=l3 lab=MIRROR}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=VDD}
T {clamp, rail-to-rail gate, L 0.5} -380 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 300 0 0 {name=MPDBIAS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l5 lab=IB}
C {lab_pin.sym} -320 300 0 0 {name=l6 lab=PD}
C {lab_pin.sym} -280 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 300 0 1 {name=l8 lab=VSS}
T {clamp, rail-to-rail gate, L 0.6} -380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPDSTAGE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 620 -270 0 1 {name=l11 lab=GATE2}
C {lab_pin.sym} 620 -300 0 1 {name=l12 lab=VDD}
T {clamp, also turns OUT off} 520 -250 0 0 0.2 0.2 {}
T {First stage} -80 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MMIRD l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=MIRROR}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=MIRROR}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=VDD}
T {4 units of 5/0.5, same density as MOUT} -80 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MMIRO l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} 320 -270 0 1 {name=l19 lab=GATE2}
C {lab_pin.sym} 320 -300 0 1 {name=l20 lab=VDD}
T {matches MMIRD} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MINN l=0.6u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=MIRROR}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=VSS}
T {gm 0.6 mS at 50 uA, L 0.6 as OUT floats in power-down} -80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MINP l=0.6u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l25 lab=GATE2}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 320 30 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l28 lab=VSS}
T {matches MINN} 240 80 0 0 0.2 0.2 {}
T {Second stage and compensation} 520 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MOUT l=0.5u w=240u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l30 lab=GATE2}
C {lab_pin.sym} 920 -270 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 920 -300 0 1 {name=l32 lab=VDD}
T {12 times MMIRD for zero systematic offset, gm 4.2 mS} 820 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RNULL w=1e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l33 lab=GATE2}
C {lab_pin.sym} 600 30 0 1 {name=l34 lab=ZERO}
T {1.6 kOhm, zero just above the output pole} 520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CMILLER w=22e-6 l=22e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l35 lab=ZERO}
C {lab_pin.sym} 800 30 0 1 {name=l36 lab=OUT}
T {0.73 pF sets GBW near 120 MHz, bottom plate on OUT} 720 80 0 0 0.2 0.2 {}
T {Bias mirror} -80 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MBIAS l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=IB}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 20 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l40 lab=VSS}
T {diode unit 8/1 at 20 uA} -80 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MTAIL l=1u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 280 300 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 320 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l44 lab=VSS}
T {5 units, 100 uA, 0.35 V above vdsat at ss} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MSINK l=1u w=240u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=SINK}
C {lab_pin.sym} 920 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l48 lab=VSS}
T {30 units, 600 uA for the 2 pF load} 820 350 0 0 0.2 0.2 {}
C {ipin.sym} 1400 -480 0 0 {name=p9 lab=LVL}
C {ipin.sym} 1400 -460 0 0 {name=p10 lab=BG}
C {ipin.sym} 1400 -440 0 0 {name=p11 lab=BGB}
T {Wake order} 1400 -360 0 0 0.3 0.3 {}
T {MSINK's gate follows IB through RH1, so the output sink comes up after GATE2 has
left VDD and cannot pull OUT down on its own. OUT is held at the level until bias is good.} 1400 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=RH1 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -130 0 1 {name=l100 lab=IB}
C {lab_pin.sym} 1500 -70 0 1 {name=l101 lab=SINK}
T {about 100 kOhm, 60 ns with the MSINK gate} 1540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MH1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l102 lab=SINK}
C {lab_pin.sym} 1480 300 0 0 {name=l103 lab=PD}
C {lab_pin.sym} 1520 330 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l105 lab=VSS}
T {clamp, rail-to-rail gate, L 0.6} 1420 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MH2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l106 lab=OUT}
C {lab_pin.sym} 1780 300 0 0 {name=l107 lab=BGB}
C {lab_pin.sym} 1820 330 0 1 {name=l108 lab=LVL}
C {lab_pin.sym} 1820 300 0 1 {name=l109 lab=VSS}
T {OUT to the level until bias is good} 1720 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MH3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l110 lab=LVL}
C {lab_pin.sym} 1980 300 0 0 {name=l111 lab=BG}
C {lab_pin.sym} 2020 330 0 1 {name=l112 lab=OUT}
C {lab_pin.sym} 2020 300 0 1 {name=l113 lab=VDD}
