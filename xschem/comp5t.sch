v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp5t: 5-transistor comparator of DET against DREF, biased from the hold reference, with a latch on its output:
READY, once high, stays high until ARM falls; ARM low holds Y, and READY, low.} -420 -300 0 0 0.4 0.4 {}
T {ARM inverter} -60 66 0 0 0.25 0.25 {}
T {tail 6 x 4u/2u, mirrored from MPB:
11 uA at every corner, so the delay
stays under 15 ns at slow_hot, where
a gate on VSS gave 6 uA} 700 66 0 0 0.25 0.25 {}
T {input 16u/1u, bulk on T: DET and
DREF sit 0.3-0.6 V} 1080 66 0 0 0.25 0.25 {}
T {twin of M1 (DREF)} -60 326 0 0 0.25 0.25 {}
T {mirror 2u/4u: long, for a low g_m
against the inputs' (offset)} 320 326 0 0 0.25 0.25 {}
T {twin of M3} 700 326 0 0 0.25 0.25 {}
T {holds Y low while not armed;
stronger than ML, so it also
releases the latch} 1080 326 0 0 0.25 0.25 {}
T {latch: once YB falls, pulls Y high and
holds READY until ARM falls} -60 586 0 0 0.25 0.25 {}
T {inverter 1, NMOS 4x the PMOS: a low
trip point, so the latch closes early} 320 586 0 0 0.25 0.25 {}
T {inverter 2: drives READY} 1080 586 0 0 0.25 0.25 {}
N -40 0 -20 0 {lab=ARM}
N 20 -50 20 -30 {lab=VDD}
N 20 30 20 50 {lab=ARMB}
N 20 0 80 0 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=IB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=ARM}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=ARMB}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=VDD}
N 340 0 360 0 {lab=ARM}
N 400 -50 400 -30 {lab=ARMB}
N 400 30 400 50 {lab=VSS}
N 400 0 460 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=IA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=ARM}
C {lab_pin.sym} 400 -50 0 1 {name=l6 lab=ARMB}
C {lab_pin.sym} 400 50 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 460 0 0 1 {name=l8 lab=VSS}
N 720 0 740 0 {lab=PB}
N 780 -50 780 -30 {lab=VDD}
N 780 30 780 50 {lab=T}
N 780 0 840 0 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MT l=2u w=4u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 0 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 780 -50 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 780 50 0 1 {name=l11 lab=T}
C {lab_pin.sym} 840 0 0 1 {name=l12 lab=VDD}
N 1100 0 1120 0 {lab=DET}
N 1160 -50 1160 -30 {lab=T}
N 1160 30 1160 50 {lab=X}
N 1160 0 1220 0 {lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=M1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l13 lab=DET}
C {lab_pin.sym} 1160 -50 0 1 {name=l14 lab=T}
C {lab_pin.sym} 1160 50 0 1 {name=l15 lab=X}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=T}
N -40 260 -20 260 {lab=DREF}
N 20 210 20 230 {lab=T}
N 20 290 20 310 {lab=Y}
N 20 260 80 260 {lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 260 0 0 {name=l17 lab=DREF}
C {lab_pin.sym} 20 210 0 1 {name=l18 lab=T}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 80 260 0 1 {name=l20 lab=T}
N 340 260 360 260 {lab=X}
N 400 210 400 230 {lab=X}
N 400 290 400 310 {lab=VSS}
N 400 260 460 260 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 260 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 260 0 0 {name=l21 lab=X}
C {lab_pin.sym} 400 210 0 1 {name=l22 lab=X}
C {lab_pin.sym} 400 310 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 460 260 0 1 {name=l24 lab=VSS}
N 720 260 740 260 {lab=X}
N 780 210 780 230 {lab=Y}
N 780 290 780 310 {lab=VSS}
N 780 260 840 260 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 260 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 260 0 0 {name=l25 lab=X}
C {lab_pin.sym} 780 210 0 1 {name=l26 lab=Y}
C {lab_pin.sym} 780 310 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 840 260 0 1 {name=l28 lab=VSS}
N 1100 260 1120 260 {lab=ARMB}
N 1160 210 1160 230 {lab=Y}
N 1160 290 1160 310 {lab=VSS}
N 1160 260 1220 260 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 260 0 0 {name=MC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 260 0 0 {name=l29 lab=ARMB}
C {lab_pin.sym} 1160 210 0 1 {name=l30 lab=Y}
C {lab_pin.sym} 1160 310 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=VSS}
N -40 520 -20 520 {lab=YB}
N 20 470 20 490 {lab=VDD}
N 20 550 20 570 {lab=Y}
N 20 520 80 520 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=ML l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 520 0 0 {name=l33 lab=YB}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=Y}
C {lab_pin.sym} 80 520 0 1 {name=l36 lab=VDD}
N 340 520 360 520 {lab=Y}
N 400 470 400 490 {lab=VDD}
N 400 550 400 570 {lab=YB}
N 400 520 460 520 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 520 0 0 {name=I1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 520 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 400 470 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 400 570 0 1 {name=l39 lab=YB}
C {lab_pin.sym} 460 520 0 1 {name=l40 lab=VDD}
N 720 520 740 520 {lab=Y}
N 780 470 780 490 {lab=YB}
N 780 550 780 570 {lab=VSS}
N 780 520 840 520 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 520 0 0 {name=I1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 520 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 780 470 0 1 {name=l42 lab=YB}
C {lab_pin.sym} 780 570 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 840 520 0 1 {name=l44 lab=VSS}
N 1100 520 1120 520 {lab=YB}
N 1160 470 1160 490 {lab=VDD}
N 1160 550 1160 570 {lab=READY}
N 1160 520 1220 520 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 520 0 0 {name=I2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 520 0 0 {name=l45 lab=YB}
C {lab_pin.sym} 1160 470 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1160 570 0 1 {name=l47 lab=READY}
C {lab_pin.sym} 1220 520 0 1 {name=l48 lab=VDD}
N -40 780 -20 780 {lab=YB}
N 20 730 20 750 {lab=READY}
N 20 810 20 830 {lab=VSS}
N 20 780 80 780 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=I2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 780 0 0 {name=l49 lab=YB}
C {lab_pin.sym} 20 730 0 1 {name=l50 lab=READY}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 80 780 0 1 {name=l52 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=DET}
C {ipin.sym} -400 -90 0 0 {name=p2 lab=DREF}
C {opin.sym} -400 -60 0 0 {name=p3 lab=READY}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=ARM}
C {ipin.sym} -400 0 0 0 {name=p7 lab=VBH}
C {iopin.sym} -400 30 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 60 0 0 {name=p6 lab=VSS}
N -40 1040 -20 1040 {lab=PB}
N 20 990 20 1010 {lab=VDD}
N 20 1070 20 1090 {lab=PB}
N 20 1040 80 1040 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 1040 0 0 {name=l53 lab=PB}
C {lab_pin.sym} 20 990 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 20 1090 0 1 {name=l55 lab=PB}
C {lab_pin.sym} 80 1040 0 1 {name=l56 lab=VDD}
T {tail diode 4u/2u at 1.85 uA:
0.18 V overdrive, so the tail
stays saturated on 1.08 V} -60 1106 0 0 0.25 0.25 {}
N 340 1040 360 1040 {lab=VBH}
N 400 990 400 1010 {lab=PB}
N 400 1070 400 1090 {lab=B1}
N 400 1040 460 1040 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1040 0 0 {name=MB1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1040 0 0 {name=l57 lab=VBH}
C {lab_pin.sym} 400 990 0 1 {name=l58 lab=PB}
C {lab_pin.sym} 400 1090 0 1 {name=l59 lab=B1}
C {lab_pin.sym} 460 1040 0 1 {name=l60 lab=VSS}
T {a quarter of the hold diode:
its stack of 2u/0.5u fingers,
m = 1 against 4: 1.85 uA} 320 1106 0 0 0.25 0.25 {}
N 720 1040 740 1040 {lab=VBH}
N 780 990 780 1010 {lab=B1}
N 780 1070 780 1090 {lab=B2}
N 780 1040 840 1040 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1040 0 0 {name=MB2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1040 0 0 {name=l61 lab=VBH}
C {lab_pin.sym} 780 990 0 1 {name=l62 lab=B1}
C {lab_pin.sym} 780 1090 0 1 {name=l63 lab=B2}
C {lab_pin.sym} 840 1040 0 1 {name=l64 lab=VSS}
T {stack, as MB1} 700 1106 0 0 0.25 0.25 {}
N 1100 1040 1120 1040 {lab=VBH}
N 1160 990 1160 1010 {lab=B2}
N 1160 1070 1160 1090 {lab=B3}
N 1160 1040 1220 1040 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1040 0 0 {name=MB3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1040 0 0 {name=l65 lab=VBH}
C {lab_pin.sym} 1160 990 0 1 {name=l66 lab=B2}
C {lab_pin.sym} 1160 1090 0 1 {name=l67 lab=B3}
C {lab_pin.sym} 1220 1040 0 1 {name=l68 lab=VSS}
T {stack, as MB1} 1080 1106 0 0 0.25 0.25 {}
N 1480 1040 1500 1040 {lab=VBH}
N 1540 990 1540 1010 {lab=B3}
N 1540 1070 1540 1090 {lab=VSS}
N 1540 1040 1600 1040 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1040 0 0 {name=MB4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1040 0 0 {name=l69 lab=VBH}
C {lab_pin.sym} 1540 990 0 1 {name=l70 lab=B3}
C {lab_pin.sym} 1540 1090 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1600 1040 0 1 {name=l72 lab=VSS}
T {stack, as MB1} 1460 1106 0 0 0.25 0.25 {}
