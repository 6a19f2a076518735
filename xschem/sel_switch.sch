v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel_switch: transmission gates from a branch's drains to the shared outputs
(detector and output inverters). They carry no DC.} -420 -300 0 0 0.4 0.4 {}
T {TG NMOS 10u/0.13u ng=2, with P1: at the FSK
overlap the old tank charges the new one through
two of them: seed 15-17 mV in the 31 ns overlap
(pattern bench, typical), 6 mV at 4u/8u} -60 66 0 0 0.25 0.25 {}
T {TG PMOS 20u/0.13u ng=2: off C 17 fF a side
at DP (AC, typical; <= 25 fF budget)} 300 66 0 0 0.25 0.25 {}
T {twin of N1 (DN to OUTN)} -60 306 0 0 0.25 0.25 {}
T {twin of P1 (DN to OUTN)} 300 306 0 0 0.25 0.25 {}
N -40 0 -20 0 {lab=SEL}
N 20 -50 20 -30 {lab=DP}
N 20 30 20 50 {lab=OUTP}
N 20 0 140 0 {lab=VSS}
N 320 0 340 0 {lab=SELB}
N 380 -50 380 -30 {lab=OUTP}
N 380 30 380 50 {lab=DP}
N 380 0 500 0 {lab=VDD}
N -40 240 -20 240 {lab=SEL}
N 20 190 20 210 {lab=DN}
N 20 270 20 290 {lab=OUTN}
N 20 240 140 240 {lab=VSS}
N 320 240 340 240 {lab=SELB}
N 380 190 380 210 {lab=OUTN}
N 380 270 380 290 {lab=DN}
N 380 240 500 240 {lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=DP}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=DN}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -30 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 0 0 0 {name=p5 lab=SEL}
C {ipin.sym} -400 30 0 0 {name=p6 lab=SELB}
C {iopin.sym} -400 60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 90 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l9 lab=SEL}
C {lab_pin.sym} 20 -50 0 1 {name=l10 lab=DP}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 140 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=P1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l13 lab=SELB}
C {lab_pin.sym} 380 -50 0 1 {name=l14 lab=OUTP}
C {lab_pin.sym} 380 50 0 1 {name=l15 lab=DP}
C {lab_pin.sym} 500 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=N2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 240 0 0 {name=l17 lab=SEL}
C {lab_pin.sym} 20 190 0 1 {name=l18 lab=DN}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 140 240 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 240 0 0 {name=P2 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 240 0 0 {name=l21 lab=SELB}
C {lab_pin.sym} 380 190 0 1 {name=l22 lab=OUTN}
C {lab_pin.sym} 380 290 0 1 {name=l23 lab=DN}
C {lab_pin.sym} 500 240 0 1 {name=l24 lab=VDD}
