v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {degen_bank: switched source-degeneration capacitance between SP and SN,
5 binary-weighted bits of unit MIM caps (D4 = MSB), 1.0-4.5 pF differential.} -420 -300 0 0 0.4 0.4 {}
T {~1.0 pF differential:
the bank's fixed floor} -60 66 0 0 0.25 0.25 {}
T {bit 0: one 12.2u-square unit, 0.226 pF
a side; bit k adds 2^k x 0.113 pF diff:
1.0-4.5 pF in 32 monotonic codes} 260 66 0 0 0.25 0.25 {}
T {bit 0 switch to VSS, 3u, L=0.13;
bit k: 2^k x 3u, so R_on x C is the
same in every bit} 260 306 0 0 0.25 0.25 {}
T {twin of C0P (SN side)} 260 546 0 0 0.25 0.25 {}
T {twin of S0P (SN side)} 260 786 0 0 0.25 0.25 {}
T {bit 1: 2 units (m=2), 0.45 pF a side} 580 66 0 0 0.25 0.25 {}
T {bit 1: 2 x 3u} 580 306 0 0 0.25 0.25 {}
T {twin of C1P (SN side)} 580 546 0 0 0.25 0.25 {}
T {twin of S1P (SN side)} 580 786 0 0 0.25 0.25 {}
T {bit 2: 4 units (m=4), 0.90 pF a side} 900 66 0 0 0.25 0.25 {}
T {bit 2: 4 x 3u (2 fingers)} 900 306 0 0 0.25 0.25 {}
T {twin of C2P (SN side)} 900 546 0 0 0.25 0.25 {}
T {twin of S2P (SN side)} 900 786 0 0 0.25 0.25 {}
T {bit 3: 8 units (m=8), 1.8 pF a side} 1220 66 0 0 0.25 0.25 {}
T {bit 3: 8 x 3u (4 fingers)} 1220 306 0 0 0.25 0.25 {}
T {twin of C3P (SN side)} 1220 546 0 0 0.25 0.25 {}
T {twin of S3P (SN side)} 1220 786 0 0 0.25 0.25 {}
T {MSB: 16 units (m=16), 3.6 pF a side} 1540 66 0 0 0.25 0.25 {}
T {MSB: 16 x 3u (8 fingers):
R_on ~11 Ohm against 3.6 pF} 1540 306 0 0 0.25 0.25 {}
T {twin of C4P (SN side)} 1540 546 0 0 0.25 0.25 {}
T {twin of S4P (SN side)} 1540 786 0 0 0.25 0.25 {}
N 0 -50 0 -30 {lab=SP}
N 0 30 0 50 {lab=SN}
N 320 -50 320 -30 {lab=SP}
N 320 30 320 50 {lab=N0P}
N 280 240 300 240 {lab=D0}
N 340 190 340 210 {lab=N0P}
N 340 240 340 290 {lab=VSS}
N 320 430 320 450 {lab=SN}
N 320 510 320 530 {lab=N0N}
N 280 720 300 720 {lab=D0}
N 340 670 340 690 {lab=N0N}
N 340 720 340 770 {lab=VSS}
N 640 -50 640 -30 {lab=SP}
N 640 30 640 50 {lab=N1P}
N 600 240 620 240 {lab=D1}
N 660 190 660 210 {lab=N1P}
N 660 240 660 290 {lab=VSS}
N 640 430 640 450 {lab=SN}
N 640 510 640 530 {lab=N1N}
N 600 720 620 720 {lab=D1}
N 660 670 660 690 {lab=N1N}
N 660 720 660 770 {lab=VSS}
N 960 -50 960 -30 {lab=SP}
N 960 30 960 50 {lab=N2P}
N 920 240 940 240 {lab=D2}
N 980 190 980 210 {lab=N2P}
N 980 240 980 290 {lab=VSS}
N 960 430 960 450 {lab=SN}
N 960 510 960 530 {lab=N2N}
N 920 720 940 720 {lab=D2}
N 980 670 980 690 {lab=N2N}
N 980 720 980 770 {lab=VSS}
N 1280 -50 1280 -30 {lab=SP}
N 1280 30 1280 50 {lab=N3P}
N 1240 240 1260 240 {lab=D3}
N 1300 190 1300 210 {lab=N3P}
N 1300 240 1300 290 {lab=VSS}
N 1280 430 1280 450 {lab=SN}
N 1280 510 1280 530 {lab=N3N}
N 1240 720 1260 720 {lab=D3}
N 1300 670 1300 690 {lab=N3N}
N 1300 720 1300 770 {lab=VSS}
N 1600 -50 1600 -30 {lab=SP}
N 1600 30 1600 50 {lab=N4P}
N 1560 240 1580 240 {lab=D4}
N 1620 190 1620 210 {lab=N4P}
N 1620 240 1620 290 {lab=VSS}
N 1600 430 1600 450 {lab=SN}
N 1600 510 1600 530 {lab=N4N}
N 1560 720 1580 720 {lab=D4}
N 1620 670 1620 690 {lab=N4N}
N 1620 720 1620 770 {lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=SP}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=SN}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=D4}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=D3}
C {ipin.sym} -400 0 0 0 {name=p5 lab=D2}
C {ipin.sym} -400 30 0 0 {name=p6 lab=D1}
C {ipin.sym} -400 60 0 0 {name=p7 lab=D0}
C {iopin.sym} -400 90 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF model=cap_cmim w=25.7e-6 l=25.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -50 0 1 {name=l9 lab=SP}
C {lab_pin.sym} 0 50 0 1 {name=l10 lab=SN}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C0P model=cap_cmim w=12.2e-6 l=12.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -50 0 1 {name=l11 lab=SP}
C {lab_pin.sym} 320 50 0 1 {name=l12 lab=N0P}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=S0P l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 240 0 0 {name=l13 lab=D0}
C {lab_pin.sym} 340 190 0 1 {name=l14 lab=N0P}
C {lab_pin.sym} 340 290 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 480 0 0 {name=C0N model=cap_cmim w=12.2e-6 l=12.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l16 lab=SN}
C {lab_pin.sym} 320 530 0 1 {name=l17 lab=N0N}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=S0N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 720 0 0 {name=l18 lab=D0}
C {lab_pin.sym} 340 670 0 1 {name=l19 lab=N0N}
C {lab_pin.sym} 340 770 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C1P model=cap_cmim w=12.2e-6 l=12.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 640 -50 0 1 {name=l21 lab=SP}
C {lab_pin.sym} 640 50 0 1 {name=l22 lab=N1P}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=S1P l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 240 0 0 {name=l23 lab=D1}
C {lab_pin.sym} 660 190 0 1 {name=l24 lab=N1P}
C {lab_pin.sym} 660 290 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 480 0 0 {name=C1N model=cap_cmim w=12.2e-6 l=12.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 640 430 0 1 {name=l26 lab=SN}
C {lab_pin.sym} 640 530 0 1 {name=l27 lab=N1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=S1N l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l28 lab=D1}
C {lab_pin.sym} 660 670 0 1 {name=l29 lab=N1N}
C {lab_pin.sym} 660 770 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C2P model=cap_cmim w=12.2e-6 l=12.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 960 -50 0 1 {name=l31 lab=SP}
C {lab_pin.sym} 960 50 0 1 {name=l32 lab=N2P}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=S2P l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 240 0 0 {name=l33 lab=D2}
C {lab_pin.sym} 980 190 0 1 {name=l34 lab=N2P}
C {lab_pin.sym} 980 290 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 480 0 0 {name=C2N model=cap_cmim w=12.2e-6 l=12.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 960 430 0 1 {name=l36 lab=SN}
C {lab_pin.sym} 960 530 0 1 {name=l37 lab=N2N}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=S2N l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 980 670 0 1 {name=l39 lab=N2N}
C {lab_pin.sym} 980 770 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=C3P model=cap_cmim w=12.2e-6 l=12.2e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1280 -50 0 1 {name=l41 lab=SP}
C {lab_pin.sym} 1280 50 0 1 {name=l42 lab=N3P}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=S3P l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 240 0 0 {name=l43 lab=D3}
C {lab_pin.sym} 1300 190 0 1 {name=l44 lab=N3P}
C {lab_pin.sym} 1300 290 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 480 0 0 {name=C3N model=cap_cmim w=12.2e-6 l=12.2e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l46 lab=SN}
C {lab_pin.sym} 1280 530 0 1 {name=l47 lab=N3N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=S3N l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 720 0 0 {name=l48 lab=D3}
C {lab_pin.sym} 1300 670 0 1 {name=l49 lab=N3N}
C {lab_pin.sym} 1300 770 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C4P model=cap_cmim w=12.2e-6 l=12.2e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1600 -50 0 1 {name=l51 lab=SP}
C {lab_pin.sym} 1600 50 0 1 {name=l52 lab=N4P}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=S4P l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 240 0 0 {name=l53 lab=D4}
C {lab_pin.sym} 1620 190 0 1 {name=l54 lab=N4P}
C {lab_pin.sym} 1620 290 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 480 0 0 {name=C4N model=cap_cmim w=12.2e-6 l=12.2e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1600 430 0 1 {name=l56 lab=SN}
C {lab_pin.sym} 1600 530 0 1 {name=l57 lab=N4N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=S4N l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 720 0 0 {name=l58 lab=D4}
C {lab_pin.sym} 1620 670 0 1 {name=l59 lab=N4N}
C {lab_pin.sym} 1620 770 0 1 {name=l60 lab=VSS}
