v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_det: amplitude detector. A max detector of OUTP/OUTN less the threshold drop I_T R_T (DET)
against a replica follower on their common mode (DREF); I_T mirrors the hold reference.} -420 -300 0 0 0.4 0.4 {}
T {follower 32u/0.5u in 4u fingers: weak inversion
at half of I_T; 16 um2 for matching; ~45 fF
on OUTP (AC runs of 16u and 40u: 26, 56 fF)} -60 66 0 0 0.25 0.25 {}
T {twin of MF1 (OUTN)} 320 66 0 0 0.25 0.25 {}
T {~0.3 pF: ripple at 2f0 ~2 mV} 700 66 0 0 0.25 0.25 {}
T {R_T 2u x 70.7u (~9 kOhm): the threshold drop
I_T R_T, at 0.78 of the drawn core's hold
amplitude at typical (77u fired at 0.85 of it,
and at 1.12 of the hold amplitude at slow_hot,
where rppd is high and the tank's amplitude a
current low); 2 um wide for its width mismatch} 1080 66 0 0 0.25 0.25 {}
T {I_T: 6 in series of 6 hold-tail fingers
(2u/0.5u on VBH), one finger's current;
drawn as 36 fingers (in simulation each m=6
stage is one mismatch draw, so it reads
pessimistic)} -60 326 0 0 0.25 0.25 {}
T {~68 kOhm to CMO, the common mode of
OUTP/OUTN (136 kOhm across them, <1% of
the tank's loss); no filter cap on CMO.
At 200 kOhm DREF lagged a rising
common mode by ~5 ns: false READY} 700 586 0 0 0.25 0.25 {}
T {twin of R1 (OUTN)} 1080 586 0 0 0.25 0.25 {}
T {replica 32u/0.5u, same fingers as MF1,
at twice their density: its PTAT step
(~22 mV) offsets most of the rectifier's
own temperature drift} -60 846 0 0 0.25 0.25 {}
T {same filter as CF} 320 846 0 0 0.25 0.25 {}
T {DREF sink: the same array as I_T} 700 846 0 0 0.25 0.25 {}
N -40 0 -20 0 {lab=OUTP}
N 20 -50 20 -30 {lab=VDD}
N 20 30 20 50 {lab=S}
N 20 0 80 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF1 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=S}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=VSS}
N 340 0 360 0 {lab=OUTN}
N 400 -50 400 -30 {lab=VDD}
N 400 30 400 50 {lab=S}
N 400 0 460 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MF2 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 400 -50 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 400 50 0 1 {name=l7 lab=S}
C {lab_pin.sym} 460 0 0 1 {name=l8 lab=VSS}
N 760 -50 760 -30 {lab=S}
N 760 30 760 50 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=CF model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -50 0 1 {name=l9 lab=S}
C {lab_pin.sym} 760 50 0 1 {name=l10 lab=VSS}
N 1140 -50 1140 -30 {lab=S}
N 1140 30 1140 50 {lab=DET}
C {sg13g2_pr/rppd.sym} 1140 0 0 0 {name=RT w=2e-6 l=70.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -50 0 1 {name=l11 lab=S}
C {lab_pin.sym} 1140 50 0 1 {name=l12 lab=DET}
N -40 260 -20 260 {lab=VBH}
N 20 210 20 230 {lab=DET}
N 20 290 20 310 {lab=T1}
N 20 260 80 260 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MT1 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 260 0 0 {name=l13 lab=VBH}
C {lab_pin.sym} 20 210 0 1 {name=l14 lab=DET}
C {lab_pin.sym} 20 310 0 1 {name=l15 lab=T1}
C {lab_pin.sym} 80 260 0 1 {name=l16 lab=VSS}
N 340 260 360 260 {lab=VBH}
N 400 210 400 230 {lab=T1}
N 400 290 400 310 {lab=T2}
N 400 260 460 260 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 260 0 0 {name=MT2 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 260 0 0 {name=l17 lab=VBH}
C {lab_pin.sym} 400 210 0 1 {name=l18 lab=T1}
C {lab_pin.sym} 400 310 0 1 {name=l19 lab=T2}
C {lab_pin.sym} 460 260 0 1 {name=l20 lab=VSS}
N 720 260 740 260 {lab=VBH}
N 780 210 780 230 {lab=T2}
N 780 290 780 310 {lab=T3}
N 780 260 840 260 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 260 0 0 {name=MT3 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 260 0 0 {name=l21 lab=VBH}
C {lab_pin.sym} 780 210 0 1 {name=l22 lab=T2}
C {lab_pin.sym} 780 310 0 1 {name=l23 lab=T3}
C {lab_pin.sym} 840 260 0 1 {name=l24 lab=VSS}
N 1100 260 1120 260 {lab=VBH}
N 1160 210 1160 230 {lab=T3}
N 1160 290 1160 310 {lab=T4}
N 1160 260 1220 260 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 260 0 0 {name=MT4 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 260 0 0 {name=l25 lab=VBH}
C {lab_pin.sym} 1160 210 0 1 {name=l26 lab=T3}
C {lab_pin.sym} 1160 310 0 1 {name=l27 lab=T4}
C {lab_pin.sym} 1220 260 0 1 {name=l28 lab=VSS}
N -40 520 -20 520 {lab=VBH}
N 20 470 20 490 {lab=T4}
N 20 550 20 570 {lab=T5}
N 20 520 80 520 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MT5 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 520 0 0 {name=l29 lab=VBH}
C {lab_pin.sym} 20 470 0 1 {name=l30 lab=T4}
C {lab_pin.sym} 20 570 0 1 {name=l31 lab=T5}
C {lab_pin.sym} 80 520 0 1 {name=l32 lab=VSS}
N 340 520 360 520 {lab=VBH}
N 400 470 400 490 {lab=T5}
N 400 550 400 570 {lab=VSS}
N 400 520 460 520 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 520 0 0 {name=MT6 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 520 0 0 {name=l33 lab=VBH}
C {lab_pin.sym} 400 470 0 1 {name=l34 lab=T5}
C {lab_pin.sym} 400 570 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 460 520 0 1 {name=l36 lab=VSS}
N 760 470 760 490 {lab=OUTP}
N 760 550 760 570 {lab=CMO}
C {sg13g2_pr/rppd.sym} 760 520 0 0 {name=R1 w=0.5e-6 l=130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 470 0 1 {name=l37 lab=OUTP}
C {lab_pin.sym} 760 570 0 1 {name=l38 lab=CMO}
N 1140 470 1140 490 {lab=OUTN}
N 1140 550 1140 570 {lab=CMO}
C {sg13g2_pr/rppd.sym} 1140 520 0 0 {name=R2 w=0.5e-6 l=130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 470 0 1 {name=l39 lab=OUTN}
C {lab_pin.sym} 1140 570 0 1 {name=l40 lab=CMO}
N -40 780 -20 780 {lab=CMO}
N 20 730 20 750 {lab=VDD}
N 20 810 20 830 {lab=DREF}
N 20 780 80 780 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MR l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 780 0 0 {name=l41 lab=CMO}
C {lab_pin.sym} 20 730 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 20 830 0 1 {name=l43 lab=DREF}
C {lab_pin.sym} 80 780 0 1 {name=l44 lab=VSS}
N 380 730 380 750 {lab=DREF}
N 380 810 380 830 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 380 780 0 0 {name=CR model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 730 0 1 {name=l45 lab=DREF}
C {lab_pin.sym} 380 830 0 1 {name=l46 lab=VSS}
N 720 780 740 780 {lab=VBH}
N 780 730 780 750 {lab=DREF}
N 780 810 780 830 {lab=U1}
N 780 780 840 780 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 780 0 0 {name=MU1 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 780 0 0 {name=l47 lab=VBH}
C {lab_pin.sym} 780 730 0 1 {name=l48 lab=DREF}
C {lab_pin.sym} 780 830 0 1 {name=l49 lab=U1}
C {lab_pin.sym} 840 780 0 1 {name=l50 lab=VSS}
N 1100 780 1120 780 {lab=VBH}
N 1160 730 1160 750 {lab=U1}
N 1160 810 1160 830 {lab=U2}
N 1160 780 1220 780 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 780 0 0 {name=MU2 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 780 0 0 {name=l51 lab=VBH}
C {lab_pin.sym} 1160 730 0 1 {name=l52 lab=U1}
C {lab_pin.sym} 1160 830 0 1 {name=l53 lab=U2}
C {lab_pin.sym} 1220 780 0 1 {name=l54 lab=VSS}
N -40 1040 -20 1040 {lab=VBH}
N 20 990 20 1010 {lab=U2}
N 20 1070 20 1090 {lab=U3}
N 20 1040 80 1040 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MU3 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1040 0 0 {name=l55 lab=VBH}
C {lab_pin.sym} 20 990 0 1 {name=l56 lab=U2}
C {lab_pin.sym} 20 1090 0 1 {name=l57 lab=U3}
C {lab_pin.sym} 80 1040 0 1 {name=l58 lab=VSS}
N 340 1040 360 1040 {lab=VBH}
N 400 990 400 1010 {lab=U3}
N 400 1070 400 1090 {lab=U4}
N 400 1040 460 1040 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1040 0 0 {name=MU4 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1040 0 0 {name=l59 lab=VBH}
C {lab_pin.sym} 400 990 0 1 {name=l60 lab=U3}
C {lab_pin.sym} 400 1090 0 1 {name=l61 lab=U4}
C {lab_pin.sym} 460 1040 0 1 {name=l62 lab=VSS}
N 720 1040 740 1040 {lab=VBH}
N 780 990 780 1010 {lab=U4}
N 780 1070 780 1090 {lab=U5}
N 780 1040 840 1040 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1040 0 0 {name=MU5 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1040 0 0 {name=l63 lab=VBH}
C {lab_pin.sym} 780 990 0 1 {name=l64 lab=U4}
C {lab_pin.sym} 780 1090 0 1 {name=l65 lab=U5}
C {lab_pin.sym} 840 1040 0 1 {name=l66 lab=VSS}
N 1100 1040 1120 1040 {lab=VBH}
N 1160 990 1160 1010 {lab=U5}
N 1160 1070 1160 1090 {lab=VSS}
N 1160 1040 1220 1040 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1040 0 0 {name=MU6 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1040 0 0 {name=l67 lab=VBH}
C {lab_pin.sym} 1160 990 0 1 {name=l68 lab=U5}
C {lab_pin.sym} 1160 1090 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1220 1040 0 1 {name=l70 lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=OUTN}
C {opin.sym} -400 -60 0 0 {name=p3 lab=DET}
C {opin.sym} -400 -30 0 0 {name=p4 lab=DREF}
C {ipin.sym} -400 0 0 0 {name=p5 lab=VBH}
C {iopin.sym} -400 30 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 60 0 0 {name=p7 lab=VSS}
