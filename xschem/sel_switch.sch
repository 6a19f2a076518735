v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel_switch: transmission gates from a branch's drains to the shared outputs
OUTP/OUTN (detector and driver); they carry no DC.} -420 -300 0 0 0.4 0.4 {}
T {NMOS 2u/0.13u: conducts only when the
common mode dips (start-up, boost edges);
at 0.68 VDD its V_GS is under threshold} -60 66 0 0 0.25 0.25 {}
T {PMOS 64u/0.13u, n-well on the tank
side (no body effect). 64u, not 32u:
the tank reaches OUTP/OUTN's load
through it, and at slow_hot its R_on
cost 14 mV of hold amplitude on the
drawn core. Off: 41 fF at OUTP, 15 fF
of it to DP (AC, 906 MHz, typical)} 260 66 0 0 0.25 0.25 {}
T {twin of N1 (DN to OUTN)} 580 66 0 0 0.25 0.25 {}
T {twin of P1 (DN to OUTN)} 900 66 0 0 0.25 0.25 {}
N -40 0 -20 0 {lab=SEL}
N 20 -50 20 -30 {lab=DP}
N 20 30 20 50 {lab=OUTP}
N 20 0 60 0 {lab=VSS}
N 280 0 300 0 {lab=SELB}
N 340 -50 340 -30 {lab=OUTP}
N 340 30 340 50 {lab=DP}
N 340 0 380 0 {lab=DP}
N 600 0 620 0 {lab=SEL}
N 660 -50 660 -30 {lab=DN}
N 660 30 660 50 {lab=OUTN}
N 660 0 700 0 {lab=VSS}
N 920 0 940 0 {lab=SELB}
N 980 -50 980 -30 {lab=OUTN}
N 980 30 980 50 {lab=DN}
N 980 0 1020 0 {lab=DN}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=DP}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=DN}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -30 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 0 0 0 {name=p5 lab=SEL}
C {ipin.sym} -400 30 0 0 {name=p6 lab=SELB}
C {iopin.sym} -400 60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=SEL}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=DP}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=OUTP}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=P1 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=SELB}
C {lab_pin.sym} 340 -50 0 1 {name=l6 lab=OUTP}
C {lab_pin.sym} 340 50 0 1 {name=l7 lab=DP}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=DP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=N2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l9 lab=SEL}
C {lab_pin.sym} 660 -50 0 1 {name=l10 lab=DN}
C {lab_pin.sym} 660 50 0 1 {name=l11 lab=OUTN}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=P2 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=l13 lab=SELB}
C {lab_pin.sym} 980 -50 0 1 {name=l14 lab=OUTN}
C {lab_pin.sym} 980 50 0 1 {name=l15 lab=DN}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=DN}
