v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_det: amplitude detector. A max detector of OUTP/OUTN (DET) against a
replica on their common mode (DREF); its sinks stay on (a few uA each), so DET and DREF
are settled when a boost is armed.} -420 -300 0 0 0.4 0.4 {}
T {follower 10u/0.13u ng=2 (max detector,
sources joined at DET): large W at a few uA
keeps it in weak inversion: rectifies well} -60 66 0 0 0.25 0.25 {}
T {twin of MF1 (OUTN)} 300 66 0 0 0.25 0.25 {}
T {sink 0.5u/8u, gate on VDD: ~3 uA, always
on: gated by ARM, DET and DREF settled
unequally for ~130 ns after ARM rose and
READY ended boosts at once (design note 11)} -60 306 0 0 0.25 0.25 {}
T {~0.3 pF: ripple at 2f0 < 5 mV,
slews 100 mV in ~10 ns} 300 306 0 0 0.25 0.25 {}
T {replica 40u/0.13u ng=4 on CMO: wider than
the followers, so DREF sits above the
no-signal DET by the threshold, ~0.7 x the
hold amplitude's rectified level} 660 66 0 0 0.25 0.25 {}
T {same sink as MS1} 660 306 0 0 0.25 0.25 {}
T {same filter as CF1} 1020 306 0 0 0.25 0.25 {}
T {~100 kOhm to CMO, the common mode of
OUTP/OUTN (200 kOhm differential load); no
filter cap on CMO: DREF must follow a
common-mode step as fast as DET does
(a 0.2 pF filter gave false READY: note 13)} -60 586 0 0 0.25 0.25 {}
T {twin of R1 (OUTN)} 660 586 0 0 0.25 0.25 {}
N -40 0 -20 0 {lab=OUTP}
N 20 -50 20 -30 {lab=VDD}
N 20 30 20 50 {lab=DET}
N 20 0 140 0 {lab=VSS}
N 320 0 340 0 {lab=OUTN}
N 380 -50 380 -30 {lab=VDD}
N 380 30 380 50 {lab=DET}
N 380 0 500 0 {lab=VSS}
N -40 240 -20 240 {lab=VDD}
N 20 190 20 210 {lab=DET}
N 20 240 20 290 {lab=VSS}
N 360 190 360 210 {lab=DET}
N 360 270 360 290 {lab=VSS}
N 680 0 700 0 {lab=CMO}
N 740 -50 740 -30 {lab=VDD}
N 740 30 740 50 {lab=DREF}
N 740 0 860 0 {lab=VSS}
N 680 240 700 240 {lab=VDD}
N 740 190 740 210 {lab=DREF}
N 740 240 740 290 {lab=VSS}
N 1080 190 1080 210 {lab=DREF}
N 1080 270 1080 290 {lab=VSS}
N 0 470 0 490 {lab=OUTP}
N 0 550 0 570 {lab=CMO}
N 720 470 720 490 {lab=OUTN}
N 720 550 720 570 {lab=CMO}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=OUTN}
C {opin.sym} -400 -60 0 0 {name=p3 lab=DET}
C {opin.sym} -400 -30 0 0 {name=p4 lab=DREF}
C {iopin.sym} -400 30 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l8 lab=OUTP}
C {lab_pin.sym} 20 -50 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l10 lab=DET}
C {lab_pin.sym} 140 0 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MF2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=OUTN}
C {lab_pin.sym} 380 -50 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 380 50 0 1 {name=l14 lab=DET}
C {lab_pin.sym} 500 0 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MS1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 240 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=DET}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 240 0 0 {name=CF1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 190 0 1 {name=l19 lab=DET}
C {lab_pin.sym} 360 290 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MR1 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l21 lab=CMO}
C {lab_pin.sym} 740 -50 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 740 50 0 1 {name=l23 lab=DREF}
C {lab_pin.sym} 860 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=MS2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 240 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 740 190 0 1 {name=l26 lab=DREF}
C {lab_pin.sym} 740 290 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1080 240 0 0 {name=CF2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 190 0 1 {name=l28 lab=DREF}
C {lab_pin.sym} 1080 290 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R1 w=0.5e-6 l=390e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l30 lab=OUTP}
C {lab_pin.sym} 0 570 0 1 {name=l31 lab=CMO}
C {sg13g2_pr/rppd.sym} 720 520 0 0 {name=R2 w=0.5e-6 l=390e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 470 0 1 {name=l32 lab=OUTN}
C {lab_pin.sym} 720 570 0 1 {name=l33 lab=CMO}
