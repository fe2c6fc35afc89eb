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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MMIRD l=0.5u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=MIRROR}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=MIRROR}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=VDD}
T {6 units of 5/0.5, both pairs' current at MOUT's density} -80 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MMIRO l=0.5u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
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
T {8 times MMIRD for zero systematic offset, gm 4.2 mS} 820 -250 0 0 0.2 0.2 {}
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
T {DC level correction} -700 800 0 0 0.3 0.3 {}
T {A half-size auxiliary pair in parallel with the input pair takes twice the x stage's offset from two stacked replicas, so the loop sets OUT at INP less that offset. Its gates are held at DC, so no node is added inside the loop.} -700 840 0 0 0.2 0.2 {}
C {ipin.sym} -640 900 0 0 {name=p9 lab=IRX}
T {Auxiliary pair} -80 900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MQA1 l=0.6u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=lq1 lab=MIRROR}
C {lab_pin.sym} -20 1000 0 0 {name=lq2 lab=XRF}
C {lab_pin.sym} 20 1030 0 1 {name=lq3 lab=TAILA}
C {lab_pin.sym} 20 1000 0 1 {name=lq4 lab=VSS}
T {half of MINN, gm/2 at its density} -80 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MQA2 l=0.6u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=lq5 lab=GATE2}
C {lab_pin.sym} 280 1000 0 0 {name=lq6 lab=YRF}
C {lab_pin.sym} 320 1030 0 1 {name=lq7 lab=TAILA}
C {lab_pin.sym} 320 1000 0 1 {name=lq8 lab=VSS}
T {half of MINP} 240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1150 0 0 {name=MQT l=1u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1120 0 1 {name=lq9 lab=TAILA}
C {lab_pin.sym} 280 1150 0 0 {name=lq10 lab=IB}
C {lab_pin.sym} 320 1180 0 1 {name=lq11 lab=VSS}
C {lab_pin.sym} 320 1150 0 1 {name=lq12 lab=VSS}
T {half of MTAIL, 50 uA, so the pair's gm is exactly half} 240 1200 0 0 0.2 0.2 {}
T {Two replicas of the x stage at half scale in series, bodies at sources, biased from IRX} -80 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 1400 0 0 {name=MQC l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1370 0 1 {name=lq13 lab=VDD}
C {lab_pin.sym} -320 1400 0 0 {name=lq14 lab=PDB}
C {lab_pin.sym} -280 1430 0 1 {name=lq15 lab=NBR}
C {lab_pin.sym} -280 1400 0 1 {name=lq16 lab=VDD}
T {clamp, rail-to-rail gate, L 0.5} -380 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MQ2 l=2u w=18u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=lq17 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=lq18 lab=NBR}
C {lab_pin.sym} 20 1430 0 1 {name=lq19 lab=NBR}
C {lab_pin.sym} 20 1400 0 1 {name=lq20 lab=VDD}
T {half of MR5} -80 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1400 0 0 {name=MQ3 l=2u w=18u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=lq21 lab=VDD}
C {lab_pin.sym} 280 1400 0 0 {name=lq22 lab=NBR}
C {lab_pin.sym} 320 1430 0 1 {name=lq23 lab=N1R}
C {lab_pin.sym} 320 1400 0 1 {name=lq24 lab=VDD}
T {half of MR6} 240 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1700 0 0 {name=MQ1 l=2.8u w=13.23u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=lq25 lab=NBR}
C {lab_pin.sym} -20 1700 0 0 {name=lq26 lab=IRX}
C {lab_pin.sym} 20 1730 0 1 {name=lq27 lab=VSS}
C {lab_pin.sym} 20 1700 0 1 {name=lq28 lab=VSS}
T {half of MR4, copies the CCII's IRX diode in both states} -80 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1700 0 0 {name=MQ4 l=2.8u w=13.23u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=lq29 lab=N2R}
C {lab_pin.sym} 280 1700 0 0 {name=lq30 lab=IRX}
C {lab_pin.sym} 320 1730 0 1 {name=lq31 lab=VSS}
C {lab_pin.sym} 320 1700 0 1 {name=lq32 lab=VSS}
T {half of MR3} 240 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1400 0 0 {name=MQ5 l=0.5u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=lq33 lab=N1R}
C {lab_pin.sym} 580 1400 0 0 {name=lq34 lab=YR}
C {lab_pin.sym} 620 1430 0 1 {name=lq35 lab=D1R}
C {lab_pin.sym} 620 1400 0 1 {name=lq36 lab=N1R}
T {half of M1} 540 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1650 0 0 {name=MQ6 l=1u w=2.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1620 0 1 {name=lq37 lab=D2R}
C {lab_pin.sym} 580 1650 0 0 {name=lq38 lab=YR}
C {lab_pin.sym} 620 1680 0 1 {name=lq39 lab=N2R}
C {lab_pin.sym} 620 1650 0 1 {name=lq40 lab=N2R}
T {half of M2} 540 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1400 0 0 {name=MQ7 l=1u w=4.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=lq41 lab=D3R}
C {lab_pin.sym} 880 1400 0 0 {name=lq42 lab=N1R}
C {lab_pin.sym} 920 1430 0 1 {name=lq43 lab=XR}
C {lab_pin.sym} 920 1400 0 1 {name=lq44 lab=XR}
T {half of M3, as M3A} 840 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1650 0 0 {name=MQ8 l=0.5u w=8.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1620 0 1 {name=lq45 lab=XR}
C {lab_pin.sym} 880 1650 0 0 {name=lq46 lab=N2R}
C {lab_pin.sym} 920 1680 0 1 {name=lq47 lab=D4R}
C {lab_pin.sym} 920 1650 0 1 {name=lq48 lab=XR}
T {half of M4, as M4A} 840 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=MQ10 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=lq49 lab=VDD}
C {lab_pin.sym} 1180 1400 0 0 {name=lq50 lab=D2R}
C {lab_pin.sym} 1220 1430 0 1 {name=lq51 lab=D2R}
C {lab_pin.sym} 1220 1400 0 1 {name=lq52 lab=VDD}
T {half of MP2D} 1140 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1650 0 0 {name=MQ9 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1620 0 1 {name=lq53 lab=D1R}
C {lab_pin.sym} 1180 1650 0 0 {name=lq54 lab=D1R}
C {lab_pin.sym} 1220 1680 0 1 {name=lq55 lab=VSS}
C {lab_pin.sym} 1220 1650 0 1 {name=lq56 lab=VSS}
T {half of MN1D} 1140 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1400 0 0 {name=MQ11 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=lq57 lab=VDD}
C {lab_pin.sym} 1480 1400 0 0 {name=lq58 lab=D3R}
C {lab_pin.sym} 1520 1430 0 1 {name=lq59 lab=D3R}
C {lab_pin.sym} 1520 1400 0 1 {name=lq60 lab=VDD}
T {half of MP3, holds VDS of MQ7 at M3's} 1440 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1650 0 0 {name=MQ12 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1620 0 1 {name=lq61 lab=D4R}
C {lab_pin.sym} 1480 1650 0 0 {name=lq62 lab=D4R}
C {lab_pin.sym} 1520 1680 0 1 {name=lq63 lab=VSS}
C {lab_pin.sym} 1520 1650 0 1 {name=lq64 lab=VSS}
T {half of MN4} 1440 1700 0 0 0.2 0.2 {}
T {second replica, input XR, output XR2} 1800 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1400 0 0 {name=MQ14 l=2u w=18u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=lq85 lab=VDD}
C {lab_pin.sym} 1780 1400 0 0 {name=lq86 lab=NBR}
C {lab_pin.sym} 1820 1430 0 1 {name=lq87 lab=N1R2}
C {lab_pin.sym} 1820 1400 0 1 {name=lq88 lab=VDD}
T {as MQ3} 1740 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1700 0 0 {name=MQ13 l=2.8u w=13.23u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=lq89 lab=N2R2}
C {lab_pin.sym} 1780 1700 0 0 {name=lq90 lab=IRX}
C {lab_pin.sym} 1820 1730 0 1 {name=lq91 lab=VSS}
C {lab_pin.sym} 1820 1700 0 1 {name=lq92 lab=VSS}
T {as MQ4} 1740 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1400 0 0 {name=MQ15 l=0.5u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=lq93 lab=N1R2}
C {lab_pin.sym} 2080 1400 0 0 {name=lq94 lab=XR}
C {lab_pin.sym} 2120 1430 0 1 {name=lq95 lab=D1R2}
C {lab_pin.sym} 2120 1400 0 1 {name=lq96 lab=N1R2}
T {as MQ5} 2040 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1650 0 0 {name=MQ16 l=1u w=2.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1620 0 1 {name=lq97 lab=D2R2}
C {lab_pin.sym} 2080 1650 0 0 {name=lq98 lab=XR}
C {lab_pin.sym} 2120 1680 0 1 {name=lq99 lab=N2R2}
C {lab_pin.sym} 2120 1650 0 1 {name=lq100 lab=N2R2}
T {as MQ6} 2040 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1400 0 0 {name=MQ17 l=1u w=4.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=lq101 lab=D3R2}
C {lab_pin.sym} 2380 1400 0 0 {name=lq102 lab=N1R2}
C {lab_pin.sym} 2420 1430 0 1 {name=lq103 lab=XR2}
C {lab_pin.sym} 2420 1400 0 1 {name=lq104 lab=XR2}
T {as MQ7} 2340 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1650 0 0 {name=MQ18 l=0.5u w=8.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1620 0 1 {name=lq105 lab=XR2}
C {lab_pin.sym} 2380 1650 0 0 {name=lq106 lab=N2R2}
C {lab_pin.sym} 2420 1680 0 1 {name=lq107 lab=D4R2}
C {lab_pin.sym} 2420 1650 0 1 {name=lq108 lab=XR2}
T {as MQ8} 2340 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1400 0 0 {name=MQ20 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 1 {name=lq109 lab=VDD}
C {lab_pin.sym} 2680 1400 0 0 {name=lq110 lab=D2R2}
C {lab_pin.sym} 2720 1430 0 1 {name=lq111 lab=D2R2}
C {lab_pin.sym} 2720 1400 0 1 {name=lq112 lab=VDD}
T {as MQ10} 2640 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1650 0 0 {name=MQ19 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1620 0 1 {name=lq113 lab=D1R2}
C {lab_pin.sym} 2680 1650 0 0 {name=lq114 lab=D1R2}
C {lab_pin.sym} 2720 1680 0 1 {name=lq115 lab=VSS}
C {lab_pin.sym} 2720 1650 0 1 {name=lq116 lab=VSS}
T {as MQ9} 2640 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1400 0 0 {name=MQ21 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 1 {name=lq117 lab=VDD}
C {lab_pin.sym} 2980 1400 0 0 {name=lq118 lab=D3R2}
C {lab_pin.sym} 3020 1430 0 1 {name=lq119 lab=D3R2}
C {lab_pin.sym} 3020 1400 0 1 {name=lq120 lab=VDD}
T {as MQ11} 2940 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1650 0 0 {name=MQ22 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1620 0 1 {name=lq121 lab=D4R2}
C {lab_pin.sym} 2980 1650 0 0 {name=lq122 lab=D4R2}
C {lab_pin.sym} 3020 1680 0 1 {name=lq123 lab=VSS}
C {lab_pin.sym} 3020 1650 0 1 {name=lq124 lab=VSS}
T {as MQ12} 2940 1700 0 0 0.2 0.2 {}
T {Divider and low-pass} -80 1900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MQS l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=lq65 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=lq66 lab=NBR}
C {lab_pin.sym} 20 2030 0 1 {name=lq67 lab=YT}
C {lab_pin.sym} 20 2000 0 1 {name=lq68 lab=VDD}
T {closes with the replica's bias, so YR and XR rise together; open in power-down} -80 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MQD l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=lq125 lab=XR2}
C {lab_pin.sym} -20 2200 0 0 {name=lq126 lab=PD}
C {lab_pin.sym} 20 2230 0 1 {name=lq127 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=lq128 lab=VSS}
T {clears XR2 in power-down, rail-to-rail gate, L 0.6} -80 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 2000 0 0 {name=RQ1 w=0.5e-6 l=67.54e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1970 0 1 {name=lq69 lab=YT}
C {lab_pin.sym} 300 2030 0 1 {name=lq70 lab=YR}
C {sg13g2_pr/rhigh.sym} 300 2150 0 0 {name=RQ2 w=0.5e-6 l=67.54e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2120 0 1 {name=lq71 lab=YR}
C {lab_pin.sym} 300 2180 0 1 {name=lq72 lab=VSS}
T {200 kOhm each, YR at VDD/2 for 8 uA} 240 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 2000 0 0 {name=RQ3 w=0.5e-6 l=135.18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1970 0 1 {name=lq73 lab=XR2}
C {lab_pin.sym} 700 2030 0 1 {name=lq74 lab=XRF}
T {400 kOhm} 640 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 2150 0 0 {name=RQ4 w=0.5e-6 l=101.36e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 2120 0 1 {name=lq75 lab=YR}
C {lab_pin.sym} 700 2180 0 1 {name=lq76 lab=YRF}
T {300 kOhm, with the divider's 100 kOhm matches RQ3} 640 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 2000 0 0 {name=CQF1 w=28.87e-6 l=28.87e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1100 1970 0 1 {name=lq77 lab=XRF}
C {lab_pin.sym} 1100 2030 0 1 {name=lq78 lab=YRF}
C {sg13g2_pr/cap_cmim.sym} 1100 2150 0 0 {name=CQF2 w=28.87e-6 l=28.87e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1100 2120 0 1 {name=lq81 lab=YRF}
C {lab_pin.sym} 1100 2180 0 1 {name=lq82 lab=XRF}
T {2.5 pF across the pair's gates, pole near 80 kHz keeps the replica's noise out of the band. The two halves face opposite ways, so both gates carry the same plate parasitics and the wake-up step stays common mode.} 1040 2220 0 0 0.2 0.2 {}
C {ipin.sym} 1400 -480 0 0 {name=p10 lab=LVL}
C {ipin.sym} 1400 -460 0 0 {name=p11 lab=BG}
C {ipin.sym} 1400 -440 0 0 {name=p12 lab=BGB}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MQE1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=lq200 lab=N1R}
C {lab_pin.sym} -20 2600 0 0 {name=lq201 lab=PD}
C {lab_pin.sym} 20 2630 0 1 {name=lq202 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=lq203 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2600 0 0 {name=MQE2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 1 {name=lq204 lab=N1R2}
C {lab_pin.sym} 280 2600 0 0 {name=lq205 lab=PD}
C {lab_pin.sym} 320 2630 0 1 {name=lq206 lab=VSS}
C {lab_pin.sym} 320 2600 0 1 {name=lq207 lab=VSS}
T {clamp the followers' sources in power-down, or a gate left high after wake draws 10 uA through the XR2 clear} -80 2650 0 0 0.2 0.2 {}
