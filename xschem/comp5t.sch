v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp5t: 5-transistor comparator of DET against DREF, always biased;
READY is held low while ARM is low (Y pulled down), so it is settled when a boost is armed.} -420 -300 0 0 0.4 0.4 {}
T {ARM inverter PMOS 1u/0.13u} -60 66 0 0 0.25 0.25 {}
T {ARM inverter NMOS 0.5u/0.13u:
makes ARMB} -60 306 0 0 0.25 0.25 {}
T {tail 1u/4u PMOS, gate on VSS: 3-6 uA with
DET = DREF at 0.3-0.6 V (op, typical), half
of 1u/2u's (15.5 uA in the whole circuit),
always on: gated by ARM, the comparator's
start-up raised READY for ~100 ns after ARM
and ended boosts at once (design note 12)} 420 66 0 0 0.25 0.25 {}
T {PMOS input 4u/0.3u: DET and DREF sit
~0.25-0.3 V, below an NMOS pair's range} 260 306 0 0 0.25 0.25 {}
T {twin of M1 (DREF)} 580 306 0 0 0.25 0.25 {}
T {NMOS mirror 1u/0.3u (diode side)} 260 546 0 0 0.25 0.25 {}
T {NMOS mirror 1u/0.3u (output side)} 580 546 0 0 0.25 0.25 {}
T {0.5u/0.13u: holds Y low
while not armed} 900 546 0 0 0.25 0.25 {}
T {squaring inverter 1, PMOS 1u} 900 66 0 0 0.25 0.25 {}
T {squaring inverter 1, NMOS 0.5u} 900 306 0 0 0.25 0.25 {}
T {inverter 2, PMOS 2u: drives READY} 1220 66 0 0 0.25 0.25 {}
T {inverter 2, NMOS 1u} 1220 306 0 0 0.25 0.25 {}
N -40 0 -20 0 {lab=ARM}
N 20 -50 20 0 {lab=VDD}
N 20 30 20 50 {lab=ARMB}
N -40 240 -20 240 {lab=ARM}
N 20 190 20 210 {lab=ARMB}
N 20 240 20 290 {lab=VSS}
N 440 0 460 0 {lab=VSS}
N 500 -50 500 0 {lab=VDD}
N 500 30 500 50 {lab=T}
N 280 240 300 240 {lab=DET}
N 340 190 340 210 {lab=T}
N 340 270 340 290 {lab=X}
N 340 240 460 240 {lab=VDD}
N 600 240 620 240 {lab=DREF}
N 660 190 660 210 {lab=T}
N 660 270 660 290 {lab=Y}
N 660 240 780 240 {lab=VDD}
N 280 480 300 480 {lab=X}
N 340 430 340 450 {lab=X}
N 340 480 340 530 {lab=VSS}
N 600 480 620 480 {lab=X}
N 660 430 660 450 {lab=Y}
N 660 480 660 530 {lab=VSS}
N 920 480 940 480 {lab=ARMB}
N 980 430 980 450 {lab=Y}
N 980 480 980 530 {lab=VSS}
N 920 0 940 0 {lab=Y}
N 980 -50 980 0 {lab=VDD}
N 980 30 980 50 {lab=YB}
N 920 240 940 240 {lab=Y}
N 980 190 980 210 {lab=YB}
N 980 240 980 290 {lab=VSS}
N 1240 0 1260 0 {lab=YB}
N 1300 -50 1300 0 {lab=VDD}
N 1300 30 1300 50 {lab=READY}
N 1240 240 1260 240 {lab=YB}
N 1300 190 1300 210 {lab=READY}
N 1300 240 1300 290 {lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=DET}
C {ipin.sym} -400 -90 0 0 {name=p2 lab=DREF}
C {opin.sym} -400 -60 0 0 {name=p3 lab=READY}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=ARM}
C {iopin.sym} -400 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=IB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l7 lab=ARM}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l9 lab=ARMB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=IA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 240 0 0 {name=l10 lab=ARM}
C {lab_pin.sym} 20 190 0 1 {name=l11 lab=ARMB}
C {lab_pin.sym} 20 290 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MT l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 500 -50 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 500 50 0 1 {name=l15 lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=M1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 240 0 0 {name=l16 lab=DET}
C {lab_pin.sym} 340 190 0 1 {name=l17 lab=T}
C {lab_pin.sym} 340 290 0 1 {name=l18 lab=X}
C {lab_pin.sym} 460 240 0 1 {name=l19 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=M2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 240 0 0 {name=l20 lab=DREF}
C {lab_pin.sym} 660 190 0 1 {name=l21 lab=T}
C {lab_pin.sym} 660 290 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 780 240 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=M3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 480 0 0 {name=l24 lab=X}
C {lab_pin.sym} 340 430 0 1 {name=l25 lab=X}
C {lab_pin.sym} 340 530 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=M4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 480 0 0 {name=l27 lab=X}
C {lab_pin.sym} 660 430 0 1 {name=l28 lab=Y}
C {lab_pin.sym} 660 530 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 480 0 0 {name=l30 lab=ARMB}
C {lab_pin.sym} 980 430 0 1 {name=l31 lab=Y}
C {lab_pin.sym} 980 530 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=I1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 980 -50 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 980 50 0 1 {name=l35 lab=YB}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=I1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 240 0 0 {name=l36 lab=Y}
C {lab_pin.sym} 980 190 0 1 {name=l37 lab=YB}
C {lab_pin.sym} 980 290 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=I2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l39 lab=YB}
C {lab_pin.sym} 1300 -50 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1300 50 0 1 {name=l41 lab=READY}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=I2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 240 0 0 {name=l42 lab=YB}
C {lab_pin.sym} 1300 190 0 1 {name=l43 lab=READY}
C {lab_pin.sym} 1300 290 0 1 {name=l44 lab=VSS}
