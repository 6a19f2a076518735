v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_inv: the driver's first stages, three class-AB inverters, MIM-coupled
from OUTP; a dummy of the input network loads OUTN the same way.} -420 -300 0 0 0.4 0.4 {}
T {~75 fF: ~4x the gate of MN1,
so 80% of OUTP reaches it} -60 66 0 0 0.25 0.25 {}
T {rhigh ~110 kOhm: MN1's gate
at VBH; rhigh, not rppd, for
5x less capacitance an ohm} 260 66 0 0 0.25 0.25 {}
T {2u/0.5u, a finger like the VBH
diode: 8 uA at every corner} 600 66 0 0 0.25 0.25 {}
T {~75 fF (see C1N)} -60 306 0 0 0.25 0.25 {}
T {self-bias: MP1 carries MN1's
current, whatever VDD and
the thresholds add up to} 260 306 0 0 0.25 0.25 {}
T {2u/0.13u, moderate inversion
at 8 uA for g_m} 600 306 0 0 0.25 0.25 {}
T {mirror of MP1 at half width:
4 uA quiescent, class AB} 940 66 0 0 0.25 0.25 {}
T {~25 fF: over 10x MN2's gate} 940 306 0 0 0.25 0.25 {}
T {self-bias of MN2 (see R1P)} 1260 66 0 0 0.25 0.25 {}
T {0.5u/0.13u} 1280 306 0 0 0.25 0.25 {}
T {mirror of MN2 at twice the
width: 8 uA quiescent} 1620 66 0 0 0.25 0.25 {}
T {~25 fF: ~6x MP3's gate} 1600 306 0 0 0.25 0.25 {}
T {self-bias of MP3 (see R1P)} 1920 66 0 0 0.25 0.25 {}
T {1.5u/0.13u: 96% of VDD into the
next stage at slow_hot, the
weakest pull-up (driver bench)} 1940 306 0 0 0.25 0.25 {}
T {dummy of C1N} -60 546 0 0 0.25 0.25 {}
T {dummy of R1N} 260 546 0 0 0.25 0.25 {}
T {dummy gate of MN1} 600 546 0 0 0.25 0.25 {}
T {dummy of C1P} -60 786 0 0 0.25 0.25 {}
T {held in inversion like MP1} 260 786 0 0 0.25 0.25 {}
T {dummy gate of MP1} 600 786 0 0 0.25 0.25 {}
N 0 -50 0 -30 {lab=IN}
N 0 30 0 50 {lab=G1N}
N 320 -50 320 -30 {lab=G1N}
N 320 30 320 50 {lab=VBH}
N 620 0 640 0 {lab=G1N}
N 680 -50 680 -30 {lab=X1}
N 680 0 680 50 {lab=VSS}
N 0 190 0 210 {lab=IN}
N 0 270 0 290 {lab=G1P}
N 320 190 320 210 {lab=G1P}
N 320 270 320 290 {lab=X1}
N 620 240 640 240 {lab=G1P}
N 680 190 680 240 {lab=VDD}
N 680 270 680 290 {lab=X1}
N 960 0 980 0 {lab=X1}
N 1020 -50 1020 0 {lab=VDD}
N 1020 30 1020 50 {lab=X2}
N 1000 190 1000 210 {lab=X1}
N 1000 270 1000 290 {lab=G2N}
N 1320 -50 1320 -30 {lab=G2N}
N 1320 30 1320 50 {lab=X2}
N 1300 240 1320 240 {lab=G2N}
N 1360 190 1360 210 {lab=X2}
N 1360 240 1360 290 {lab=VSS}
N 1640 0 1660 0 {lab=X2}
N 1700 -50 1700 -30 {lab=OUT}
N 1700 0 1700 50 {lab=VSS}
N 1660 190 1660 210 {lab=X2}
N 1660 270 1660 290 {lab=G3P}
N 1980 -50 1980 -30 {lab=G3P}
N 1980 30 1980 50 {lab=OUT}
N 1960 240 1980 240 {lab=G3P}
N 2020 190 2020 240 {lab=VDD}
N 2020 270 2020 290 {lab=OUT}
N 0 430 0 450 {lab=INB}
N 0 510 0 530 {lab=GD1}
N 320 430 320 450 {lab=GD1}
N 320 510 320 530 {lab=VBH}
N 620 480 640 480 {lab=GD1}
N 680 430 680 450 {lab=VSS}
N 680 480 680 530 {lab=VSS}
N 0 670 0 690 {lab=INB}
N 0 750 0 770 {lab=GD2}
N 320 670 320 690 {lab=GD2}
N 320 750 320 770 {lab=VSS}
N 620 720 640 720 {lab=GD2}
N 680 670 680 720 {lab=VDD}
N 680 750 680 770 {lab=VDD}
C {ipin.sym} -400 -150 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=INB}
C {opin.sym} -400 -90 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -60 0 0 {name=p4 lab=VBH}
C {iopin.sym} -400 -30 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1N model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -50 0 1 {name=l7 lab=IN}
C {lab_pin.sym} 0 50 0 1 {name=l8 lab=G1N}
C {sg13g2_pr/rhigh.sym} 320 0 0 0 {name=R1N w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -50 0 1 {name=l10 lab=G1N}
C {lab_pin.sym} 320 50 0 1 {name=l11 lab=VBH}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l13 lab=G1N}
C {lab_pin.sym} 680 -50 0 1 {name=l14 lab=X1}
C {lab_pin.sym} 680 50 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=C1P model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l17 lab=IN}
C {lab_pin.sym} 0 290 0 1 {name=l18 lab=G1P}
C {sg13g2_pr/rhigh.sym} 320 240 0 0 {name=R1P w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 190 0 1 {name=l20 lab=G1P}
C {lab_pin.sym} 320 290 0 1 {name=l21 lab=X1}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 240 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 240 0 0 {name=l23 lab=G1P}
C {lab_pin.sym} 680 190 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 680 290 0 1 {name=l25 lab=X1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 0 0 0 {name=l27 lab=X1}
C {lab_pin.sym} 1020 -50 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1020 50 0 1 {name=l29 lab=X2}
C {sg13g2_pr/cap_cmim.sym} 1000 240 0 0 {name=C2N model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 190 0 1 {name=l31 lab=X1}
C {lab_pin.sym} 1000 290 0 1 {name=l32 lab=G2N}
C {sg13g2_pr/rhigh.sym} 1320 0 0 0 {name=R2N w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -50 0 1 {name=l34 lab=G2N}
C {lab_pin.sym} 1320 50 0 1 {name=l35 lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 240 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 240 0 0 {name=l37 lab=G2N}
C {lab_pin.sym} 1360 190 0 1 {name=l38 lab=X2}
C {lab_pin.sym} 1360 290 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 0 0 0 {name=l41 lab=X2}
C {lab_pin.sym} 1700 -50 0 1 {name=l42 lab=OUT}
C {lab_pin.sym} 1700 50 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1660 240 0 0 {name=C3P model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 190 0 1 {name=l45 lab=X2}
C {lab_pin.sym} 1660 290 0 1 {name=l46 lab=G3P}
C {sg13g2_pr/rhigh.sym} 1980 0 0 0 {name=R3P w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 -50 0 1 {name=l48 lab=G3P}
C {lab_pin.sym} 1980 50 0 1 {name=l49 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 240 0 0 {name=MP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 240 0 0 {name=l51 lab=G3P}
C {lab_pin.sym} 2020 190 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 2020 290 0 1 {name=l53 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=CD1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 430 0 1 {name=l55 lab=INB}
C {lab_pin.sym} 0 530 0 1 {name=l56 lab=GD1}
C {sg13g2_pr/rhigh.sym} 320 480 0 0 {name=RD1 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 430 0 1 {name=l58 lab=GD1}
C {lab_pin.sym} 320 530 0 1 {name=l59 lab=VBH}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 480 0 0 {name=MD1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 480 0 0 {name=l61 lab=GD1}
C {lab_pin.sym} 680 430 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 680 530 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CD2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l65 lab=INB}
C {lab_pin.sym} 0 770 0 1 {name=l66 lab=GD2}
C {sg13g2_pr/rhigh.sym} 320 720 0 0 {name=RD2 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 670 0 1 {name=l68 lab=GD2}
C {lab_pin.sym} 320 770 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 720 0 0 {name=MD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l71 lab=GD2}
C {lab_pin.sym} 680 670 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 680 770 0 1 {name=l73 lab=VDD}
