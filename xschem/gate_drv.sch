v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_drv: select buffers, the set gate, the SR latch that keeps the boost off once
READY has ended it (until ARM falls), and the boost gates of both branches.
Logic devices 0.5-2u, L=0.13: a few tens of ps each, far inside the 30 ns
READY-to-boost-off budget.} -420 -300 0 0 0.4 0.4 {}
T {select buffers: SEL_A -> SNA -> SA, SEL_B -> SNB -> SB} -60 -140 0 0 0.4 0.4 {layer=4}
T {set: RS = READY & RDY_EN;  ARMN = !ARM} 1300 -140 0 0 0.4 0.4 {layer=4}
T {NOR SR latch: Q = NOR(ARMN, QB), QB = NOR(RS, Q)} -60 820 0 0 0.4 0.4 {layer=4}
T {boost A: BA = SA & ARM & QB & SNB, BNA = NOT BA} 1300 820 0 0 0.4 0.4 {layer=4}
T {boost B: BB = SB & ARM & QB & SNA, BNB = NOT BB} 2660 820 0 0 0.4 0.4 {layer=4}
T {SEL_A buffer, 1st inverter:
6u PMOS: SNA drives the select
switches' and hold leg's PMOS} -60 66 0 0 0.25 0.25 {}
T {3u NMOS} -60 306 0 0 0.25 0.25 {}
T {2nd inverter 6u/3u: SA drives
the tails' hold switches and the
select NMOS} 260 66 0 0 0.25 0.25 {}
T {3u NMOS} 260 306 0 0 0.25 0.25 {}
T {SEL_B buffer, as A1} 580 66 0 0 0.25 0.25 {}
T {as A1N} 580 306 0 0 0.25 0.25 {}
T {as A2P} 900 66 0 0 0.25 0.25 {}
T {as A2N} 900 306 0 0 0.25 0.25 {}
T {NAND(READY, RDY_EN), PMOS 1u} 1300 66 0 0 0.25 0.25 {}
T {NAND PMOS 1u} 1620 66 0 0 0.25 0.25 {}
T {NAND NMOS 1u (stack of 2)} 1300 306 0 0 0.25 0.25 {}
T {NAND NMOS 1u (stack of 2)} 1300 546 0 0 0.25 0.25 {}
T {inverter: RS = set} 1940 66 0 0 0.25 0.25 {}
T {0.5u NMOS} 1940 306 0 0 0.25 0.25 {}
T {inverter: ARMN, the
latch's reset} 2260 66 0 0 0.25 0.25 {}
T {0.5u NMOS} 2260 306 0 0 0.25 0.25 {}
T {Q = NOR(ARMN, QB): PMOS 2u
(stack of 2)} -60 1026 0 0 0.25 0.25 {}
T {NOR PMOS 2u (stack of 2)} -60 1266 0 0 0.25 0.25 {}
T {NOR NMOS 0.5u} -60 1506 0 0 0.25 0.25 {}
T {NOR NMOS 0.5u} 260 1506 0 0 0.25 0.25 {}
T {QB = NOR(RS, Q): PMOS 2u
(stack of 2)} 580 1026 0 0 0.25 0.25 {}
T {NOR PMOS 2u (stack of 2)} 580 1266 0 0 0.25 0.25 {}
T {NOR NMOS 0.5u} 580 1506 0 0 0.25 0.25 {}
T {NOR NMOS 0.5u} 900 1506 0 0 0.25 0.25 {}
T {NAND4(SA, ARM, QB, SNB): PMOS 1u} 1300 1026 0 0 0.25 0.25 {}
T {NAND4 PMOS 1u} 1620 1026 0 0 0.25 0.25 {}
T {NAND4 PMOS 1u} 1940 1026 0 0 0.25 0.25 {}
T {NAND4 NMOS 1.5u (stack of 4)} 1300 1266 0 0 0.25 0.25 {}
T {NAND4 NMOS 1.5u (stack of 4)} 1300 1506 0 0 0.25 0.25 {}
T {NAND4 NMOS 1.5u (stack of 4)} 1300 1746 0 0 0.25 0.25 {}
T {inverter: BA drives the tails'
boost switches and GxO, PMOS 6u} 2260 1026 0 0 0.25 0.25 {}
T {3u NMOS} 2260 1266 0 0 0.25 0.25 {}
T {NAND4(SB, ARM, QB, SNA): PMOS 1u} 2660 1026 0 0 0.25 0.25 {}
T {NAND4 PMOS 1u} 2980 1026 0 0 0.25 0.25 {}
T {NAND4 PMOS 1u} 3300 1026 0 0 0.25 0.25 {}
T {NAND4 NMOS 1.5u (stack of 4)} 2660 1266 0 0 0.25 0.25 {}
T {NAND4 NMOS 1.5u (stack of 4)} 2660 1506 0 0 0.25 0.25 {}
T {NAND4 NMOS 1.5u (stack of 4)} 2660 1746 0 0 0.25 0.25 {}
T {inverter: BB drives the tails'
boost switches and GxO, PMOS 6u} 3620 1026 0 0 0.25 0.25 {}
T {3u NMOS} 3620 1266 0 0 0.25 0.25 {}
N -40 0 -20 0 {lab=SEL_A}
N 20 -50 20 0 {lab=VDD}
N 20 30 20 50 {lab=SNA}
N -40 240 -20 240 {lab=SEL_A}
N 20 190 20 210 {lab=SNA}
N 20 240 20 290 {lab=VSS}
N 280 0 300 0 {lab=SNA}
N 340 -50 340 0 {lab=VDD}
N 340 30 340 50 {lab=SA}
N 280 240 300 240 {lab=SNA}
N 340 190 340 210 {lab=SA}
N 340 240 340 290 {lab=VSS}
N 600 0 620 0 {lab=SEL_B}
N 660 -50 660 0 {lab=VDD}
N 660 30 660 50 {lab=SNB}
N 600 240 620 240 {lab=SEL_B}
N 660 190 660 210 {lab=SNB}
N 660 240 660 290 {lab=VSS}
N 920 0 940 0 {lab=SNB}
N 980 -50 980 0 {lab=VDD}
N 980 30 980 50 {lab=SB}
N 920 240 940 240 {lab=SNB}
N 980 190 980 210 {lab=SB}
N 980 240 980 290 {lab=VSS}
N 1320 0 1340 0 {lab=READY}
N 1380 -50 1380 0 {lab=VDD}
N 1380 30 1380 50 {lab=RN}
N 1640 0 1660 0 {lab=RDY_EN}
N 1700 -50 1700 0 {lab=VDD}
N 1700 30 1700 50 {lab=RN}
N 1320 240 1340 240 {lab=READY}
N 1380 190 1380 210 {lab=RN}
N 1380 270 1380 290 {lab=X1}
N 1380 240 1500 240 {lab=VSS}
N 1320 480 1340 480 {lab=RDY_EN}
N 1380 430 1380 450 {lab=X1}
N 1380 480 1380 530 {lab=VSS}
N 1960 0 1980 0 {lab=RN}
N 2020 -50 2020 0 {lab=VDD}
N 2020 30 2020 50 {lab=RS}
N 1960 240 1980 240 {lab=RN}
N 2020 190 2020 210 {lab=RS}
N 2020 240 2020 290 {lab=VSS}
N 2280 0 2300 0 {lab=ARM}
N 2340 -50 2340 0 {lab=VDD}
N 2340 30 2340 50 {lab=ARMN}
N 2280 240 2300 240 {lab=ARM}
N 2340 190 2340 210 {lab=ARMN}
N 2340 240 2340 290 {lab=VSS}
N -40 960 -20 960 {lab=ARMN}
N 20 910 20 960 {lab=VDD}
N 20 990 20 1010 {lab=X2}
N -40 1200 -20 1200 {lab=QB}
N 20 1150 20 1170 {lab=X2}
N 20 1230 20 1250 {lab=Q}
N 20 1200 140 1200 {lab=VDD}
N -40 1440 -20 1440 {lab=ARMN}
N 20 1390 20 1410 {lab=Q}
N 20 1440 20 1490 {lab=VSS}
N 280 1440 300 1440 {lab=QB}
N 340 1390 340 1410 {lab=Q}
N 340 1440 340 1490 {lab=VSS}
N 600 960 620 960 {lab=RS}
N 660 910 660 960 {lab=VDD}
N 660 990 660 1010 {lab=X3}
N 600 1200 620 1200 {lab=Q}
N 660 1150 660 1170 {lab=X3}
N 660 1230 660 1250 {lab=QB}
N 660 1200 780 1200 {lab=VDD}
N 600 1440 620 1440 {lab=RS}
N 660 1390 660 1410 {lab=QB}
N 660 1440 660 1490 {lab=VSS}
N 920 1440 940 1440 {lab=Q}
N 980 1390 980 1410 {lab=QB}
N 980 1440 980 1490 {lab=VSS}
N 1320 960 1340 960 {lab=SA}
N 1380 910 1380 960 {lab=VDD}
N 1380 990 1380 1010 {lab=XA}
N 1640 960 1660 960 {lab=ARM}
N 1700 910 1700 960 {lab=VDD}
N 1700 990 1700 1010 {lab=XA}
N 1960 960 1980 960 {lab=QB}
N 2020 910 2020 960 {lab=VDD}
N 2020 990 2020 1010 {lab=XA}
N 1320 1200 1340 1200 {lab=SA}
N 1380 1150 1380 1170 {lab=XA}
N 1380 1230 1380 1250 {lab=Y1}
N 1380 1200 1500 1200 {lab=VSS}
N 1320 1440 1340 1440 {lab=ARM}
N 1380 1390 1380 1410 {lab=Y1}
N 1380 1470 1380 1490 {lab=Y2}
N 1380 1440 1500 1440 {lab=VSS}
N 1320 1680 1340 1680 {lab=QB}
N 1380 1630 1380 1650 {lab=Y2}
N 1380 1710 1380 1730 {lab=Y3}
N 1380 1680 1500 1680 {lab=VSS}
N 2280 960 2300 960 {lab=XA}
N 2340 910 2340 960 {lab=VDD}
N 2340 990 2340 1010 {lab=BA}
N 2280 1200 2300 1200 {lab=XA}
N 2340 1150 2340 1170 {lab=BA}
N 2340 1200 2340 1250 {lab=VSS}
N 2680 960 2700 960 {lab=SB}
N 2740 910 2740 960 {lab=VDD}
N 2740 990 2740 1010 {lab=XB}
N 3000 960 3020 960 {lab=ARM}
N 3060 910 3060 960 {lab=VDD}
N 3060 990 3060 1010 {lab=XB}
N 3320 960 3340 960 {lab=QB}
N 3380 910 3380 960 {lab=VDD}
N 3380 990 3380 1010 {lab=XB}
N 2680 1200 2700 1200 {lab=SB}
N 2740 1150 2740 1170 {lab=XB}
N 2740 1230 2740 1250 {lab=Z1}
N 2740 1200 2860 1200 {lab=VSS}
N 2680 1440 2700 1440 {lab=ARM}
N 2740 1390 2740 1410 {lab=Z1}
N 2740 1470 2740 1490 {lab=Z2}
N 2740 1440 2860 1440 {lab=VSS}
N 2680 1680 2700 1680 {lab=QB}
N 2740 1630 2740 1650 {lab=Z2}
N 2740 1710 2740 1730 {lab=Z3}
N 2740 1680 2860 1680 {lab=VSS}
N 3640 960 3660 960 {lab=XB}
N 3700 910 3700 960 {lab=VDD}
N 3700 990 3700 1010 {lab=BB}
N 3640 1200 3660 1200 {lab=XB}
N 3700 1150 3700 1170 {lab=BB}
N 3700 1200 3700 1250 {lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=SEL_A}
C {ipin.sym} -400 -90 0 0 {name=p2 lab=SEL_B}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=ARM}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=READY}
C {ipin.sym} -400 0 0 0 {name=p5 lab=RDY_EN}
C {opin.sym} -400 30 0 0 {name=p6 lab=SA}
C {opin.sym} -400 60 0 0 {name=p7 lab=SNA}
C {opin.sym} -400 90 0 0 {name=p8 lab=BA}
C {opin.sym} -400 120 0 0 {name=p9 lab=BNA}
C {opin.sym} -400 150 0 0 {name=p10 lab=SB}
C {opin.sym} -400 180 0 0 {name=p11 lab=SNB}
C {opin.sym} -400 210 0 0 {name=p12 lab=BB}
C {opin.sym} -400 240 0 0 {name=p13 lab=BNB}
C {iopin.sym} -400 270 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 300 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=A1P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l16 lab=SEL_A}
C {lab_pin.sym} 20 -50 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l18 lab=SNA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=A1N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 240 0 0 {name=l19 lab=SEL_A}
C {lab_pin.sym} 20 190 0 1 {name=l20 lab=SNA}
C {lab_pin.sym} 20 290 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=A2P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=SNA}
C {lab_pin.sym} 340 -50 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 340 50 0 1 {name=l24 lab=SA}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=A2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 240 0 0 {name=l25 lab=SNA}
C {lab_pin.sym} 340 190 0 1 {name=l26 lab=SA}
C {lab_pin.sym} 340 290 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=B1P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l28 lab=SEL_B}
C {lab_pin.sym} 660 -50 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 660 50 0 1 {name=l30 lab=SNB}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=B1N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 240 0 0 {name=l31 lab=SEL_B}
C {lab_pin.sym} 660 190 0 1 {name=l32 lab=SNB}
C {lab_pin.sym} 660 290 0 1 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=B2P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=l34 lab=SNB}
C {lab_pin.sym} 980 -50 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 980 50 0 1 {name=l36 lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=B2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 240 0 0 {name=l37 lab=SNB}
C {lab_pin.sym} 980 190 0 1 {name=l38 lab=SB}
C {lab_pin.sym} 980 290 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=R1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 0 0 0 {name=l40 lab=READY}
C {lab_pin.sym} 1380 -50 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 50 0 1 {name=l42 lab=RN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=R2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 0 0 0 {name=l43 lab=RDY_EN}
C {lab_pin.sym} 1700 -50 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1700 50 0 1 {name=l45 lab=RN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 240 0 0 {name=R1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 240 0 0 {name=l46 lab=READY}
C {lab_pin.sym} 1380 190 0 1 {name=l47 lab=RN}
C {lab_pin.sym} 1380 290 0 1 {name=l48 lab=X1}
C {lab_pin.sym} 1500 240 0 1 {name=l49 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 480 0 0 {name=R2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 480 0 0 {name=l50 lab=RDY_EN}
C {lab_pin.sym} 1380 430 0 1 {name=l51 lab=X1}
C {lab_pin.sym} 1380 530 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=RSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 0 0 0 {name=l53 lab=RN}
C {lab_pin.sym} 2020 -50 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 2020 50 0 1 {name=l55 lab=RS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 240 0 0 {name=RSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 240 0 0 {name=l56 lab=RN}
C {lab_pin.sym} 2020 190 0 1 {name=l57 lab=RS}
C {lab_pin.sym} 2020 290 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 0 0 0 {name=ANP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l59 lab=ARM}
C {lab_pin.sym} 2340 -50 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 2340 50 0 1 {name=l61 lab=ARMN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 240 0 0 {name=ANN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 240 0 0 {name=l62 lab=ARM}
C {lab_pin.sym} 2340 190 0 1 {name=l63 lab=ARMN}
C {lab_pin.sym} 2340 290 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=Q1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 960 0 0 {name=l65 lab=ARMN}
C {lab_pin.sym} 20 910 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 1010 0 1 {name=l67 lab=X2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Q2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 1200 0 0 {name=l68 lab=QB}
C {lab_pin.sym} 20 1150 0 1 {name=l69 lab=X2}
C {lab_pin.sym} 20 1250 0 1 {name=l70 lab=Q}
C {lab_pin.sym} 140 1200 0 1 {name=l71 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=Q1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1440 0 0 {name=l72 lab=ARMN}
C {lab_pin.sym} 20 1390 0 1 {name=l73 lab=Q}
C {lab_pin.sym} 20 1490 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1440 0 0 {name=Q2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1440 0 0 {name=l75 lab=QB}
C {lab_pin.sym} 340 1390 0 1 {name=l76 lab=Q}
C {lab_pin.sym} 340 1490 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 960 0 0 {name=P1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 960 0 0 {name=l78 lab=RS}
C {lab_pin.sym} 660 910 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 660 1010 0 1 {name=l80 lab=X3}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=P2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1200 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 660 1150 0 1 {name=l82 lab=X3}
C {lab_pin.sym} 660 1250 0 1 {name=l83 lab=QB}
C {lab_pin.sym} 780 1200 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=P1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1440 0 0 {name=l85 lab=RS}
C {lab_pin.sym} 660 1390 0 1 {name=l86 lab=QB}
C {lab_pin.sym} 660 1490 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1440 0 0 {name=P2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1440 0 0 {name=l88 lab=Q}
C {lab_pin.sym} 980 1390 0 1 {name=l89 lab=QB}
C {lab_pin.sym} 980 1490 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 960 0 0 {name=GA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 960 0 0 {name=l91 lab=SA}
C {lab_pin.sym} 1380 910 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1380 1010 0 1 {name=l93 lab=XA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 960 0 0 {name=GA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 960 0 0 {name=l94 lab=ARM}
C {lab_pin.sym} 1700 910 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1700 1010 0 1 {name=l96 lab=XA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 960 0 0 {name=GA3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 960 0 0 {name=l97 lab=QB}
C {lab_pin.sym} 2020 910 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 2020 1010 0 1 {name=l99 lab=XA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1200 0 0 {name=GA1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1200 0 0 {name=l100 lab=SA}
C {lab_pin.sym} 1380 1150 0 1 {name=l101 lab=XA}
C {lab_pin.sym} 1380 1250 0 1 {name=l102 lab=Y1}
C {lab_pin.sym} 1500 1200 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1440 0 0 {name=GA2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1440 0 0 {name=l104 lab=ARM}
C {lab_pin.sym} 1380 1390 0 1 {name=l105 lab=Y1}
C {lab_pin.sym} 1380 1490 0 1 {name=l106 lab=Y2}
C {lab_pin.sym} 1500 1440 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1680 0 0 {name=GA3N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1680 0 0 {name=l108 lab=QB}
C {lab_pin.sym} 1380 1630 0 1 {name=l109 lab=Y2}
C {lab_pin.sym} 1380 1730 0 1 {name=l110 lab=Y3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 960 0 0 {name=GAIP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 960 0 0 {name=l111 lab=XA}
C {lab_pin.sym} 2340 910 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 2340 1010 0 1 {name=l113 lab=BA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1200 0 0 {name=GAIN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1200 0 0 {name=l114 lab=XA}
C {lab_pin.sym} 2340 1150 0 1 {name=l115 lab=BA}
C {lab_pin.sym} 2340 1250 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 960 0 0 {name=GB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 960 0 0 {name=l117 lab=SB}
C {lab_pin.sym} 2740 910 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 2740 1010 0 1 {name=l119 lab=XB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 960 0 0 {name=GB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3000 960 0 0 {name=l120 lab=ARM}
C {lab_pin.sym} 3060 910 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 3060 1010 0 1 {name=l122 lab=XB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 960 0 0 {name=GB3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 960 0 0 {name=l123 lab=QB}
C {lab_pin.sym} 3380 910 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 3380 1010 0 1 {name=l125 lab=XB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1200 0 0 {name=GB1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1200 0 0 {name=l126 lab=SB}
C {lab_pin.sym} 2740 1150 0 1 {name=l127 lab=XB}
C {lab_pin.sym} 2740 1250 0 1 {name=l128 lab=Z1}
C {lab_pin.sym} 2860 1200 0 1 {name=l129 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1440 0 0 {name=GB2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1440 0 0 {name=l130 lab=ARM}
C {lab_pin.sym} 2740 1390 0 1 {name=l131 lab=Z1}
C {lab_pin.sym} 2740 1490 0 1 {name=l132 lab=Z2}
C {lab_pin.sym} 2860 1440 0 1 {name=l133 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1680 0 0 {name=GB3N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1680 0 0 {name=l134 lab=QB}
C {lab_pin.sym} 2740 1630 0 1 {name=l135 lab=Z2}
C {lab_pin.sym} 2740 1730 0 1 {name=l136 lab=Z3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 960 0 0 {name=GBIP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 960 0 0 {name=l137 lab=XB}
C {lab_pin.sym} 3700 910 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 3700 1010 0 1 {name=l139 lab=BB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 1200 0 0 {name=GBIN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 1200 0 0 {name=l140 lab=XB}
C {lab_pin.sym} 3700 1150 0 1 {name=l141 lab=BB}
C {lab_pin.sym} 3700 1250 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 960 0 0 {name=GAOP l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4260 960 4280 960 {lab=BA}
N 4320 910 4320 930 {lab=VDD}
N 4320 990 4320 1010 {lab=BNA}
N 4320 960 4360 960 {lab=VDD}
C {lab_pin.sym} 4260 960 0 0 {name=l901 lab=BA}
C {lab_pin.sym} 4320 910 0 1 {name=l902 lab=VDD}
C {lab_pin.sym} 4320 1010 0 1 {name=l903 lab=BNA}
C {lab_pin.sym} 4360 960 0 1 {name=l904 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 1200 0 0 {name=GAON l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4260 1200 4280 1200 {lab=BA}
N 4320 1150 4320 1170 {lab=BNA}
N 4320 1230 4320 1250 {lab=VSS}
N 4320 1200 4360 1200 {lab=VSS}
C {lab_pin.sym} 4260 1200 0 0 {name=l905 lab=BA}
C {lab_pin.sym} 4320 1150 0 1 {name=l906 lab=BNA}
C {lab_pin.sym} 4320 1250 0 1 {name=l907 lab=VSS}
C {lab_pin.sym} 4360 1200 0 1 {name=l908 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 960 0 0 {name=GBOP l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4660 960 4680 960 {lab=BB}
N 4720 910 4720 930 {lab=VDD}
N 4720 990 4720 1010 {lab=BNB}
N 4720 960 4760 960 {lab=VDD}
C {lab_pin.sym} 4660 960 0 0 {name=l909 lab=BB}
C {lab_pin.sym} 4720 910 0 1 {name=l910 lab=VDD}
C {lab_pin.sym} 4720 1010 0 1 {name=l911 lab=BNB}
C {lab_pin.sym} 4760 960 0 1 {name=l912 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1200 0 0 {name=GBON l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4660 1200 4680 1200 {lab=BB}
N 4720 1150 4720 1170 {lab=BNB}
N 4720 1230 4720 1250 {lab=VSS}
N 4720 1200 4760 1200 {lab=VSS}
C {lab_pin.sym} 4660 1200 0 0 {name=l913 lab=BB}
C {lab_pin.sym} 4720 1150 0 1 {name=l914 lab=BNB}
C {lab_pin.sym} 4720 1250 0 1 {name=l915 lab=VSS}
C {lab_pin.sym} 4760 1200 0 1 {name=l916 lab=VSS}
T {BNA = NOT BA, 12u/6u in two fingers: drives the
load's 320u boost-leg switch and its 0.4 pF, so the
switch's edge and the charge that cancels it on G
meet within a fraction of a ns} 4240 1306 0 0 0.25 0.25 {}
T {as GAOP/GAON, branch B} 4640 1306 0 0 0.25 0.25 {}
N 1320 1920 1340 1920 {lab=SNB}
N 1380 1870 1380 1890 {lab=Y3}
N 1380 1950 1380 1970 {lab=VSS}
N 1380 1920 1440 1920 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1920 0 0 {name=GA4N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1920 0 0 {name=l917 lab=SNB}
C {lab_pin.sym} 1380 1870 0 1 {name=l918 lab=Y3}
C {lab_pin.sym} 1380 1970 0 1 {name=l919 lab=VSS}
C {lab_pin.sym} 1440 1920 0 1 {name=l920 lab=VSS}
T {SNB: BA cannot rise while B's
select is high, as ARM rises
before SA falls at an edge} 1300 1986 0 0 0.25 0.25 {}
N 1640 1200 1660 1200 {lab=SNB}
N 1700 1150 1700 1170 {lab=VDD}
N 1700 1230 1700 1250 {lab=XA}
N 1700 1200 1760 1200 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=GA4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 1200 0 0 {name=l921 lab=SNB}
C {lab_pin.sym} 1700 1150 0 1 {name=l922 lab=VDD}
C {lab_pin.sym} 1700 1250 0 1 {name=l923 lab=XA}
C {lab_pin.sym} 1760 1200 0 1 {name=l924 lab=VDD}
T {NAND4 PMOS 1u} 1620 1266 0 0 0.25 0.25 {}
N 2680 1920 2700 1920 {lab=SNA}
N 2740 1870 2740 1890 {lab=Z3}
N 2740 1950 2740 1970 {lab=VSS}
N 2740 1920 2800 1920 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1920 0 0 {name=GB4N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1920 0 0 {name=l925 lab=SNA}
C {lab_pin.sym} 2740 1870 0 1 {name=l926 lab=Z3}
C {lab_pin.sym} 2740 1970 0 1 {name=l927 lab=VSS}
C {lab_pin.sym} 2800 1920 0 1 {name=l928 lab=VSS}
T {SNA: as GA4N} 2660 1986 0 0 0.25 0.25 {}
N 3000 1200 3020 1200 {lab=SNA}
N 3060 1150 3060 1170 {lab=VDD}
N 3060 1230 3060 1250 {lab=XB}
N 3060 1200 3120 1200 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 1200 0 0 {name=GB4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3000 1200 0 0 {name=l929 lab=SNA}
C {lab_pin.sym} 3060 1150 0 1 {name=l930 lab=VDD}
C {lab_pin.sym} 3060 1250 0 1 {name=l931 lab=XB}
C {lab_pin.sym} 3120 1200 0 1 {name=l932 lab=VDD}
T {NAND4 PMOS 1u} 2980 1266 0 0 0.25 0.25 {}
C {lab_pin.sym} 1500 1680 0 1 {name=l933 lab=VSS}
C {lab_pin.sym} 2860 1680 0 1 {name=l934 lab=VSS}
