v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {split_tail: the branch's tail, split per side: keep-alive (always on),
hold (EN) and boost (BST) sources, switched in their drains.} -420 -300 0 0 0.4 0.4 {}
T {keep-alive 2u/0.5u on VBH: 8 uA a side,
always on; holds the idle branch's
common-mode loop alive} -60 66 0 0 0.25 0.25 {}
T {hold switch 40u/0.13u, gate EN, in
the drain: 5-28 mV at 0.25 mA
(branch bench, four corners)} 260 66 0 0 0.25 0.25 {}
T {hold 62u/0.5u ng=31, 2u fingers like
the VBH diode: 31 x 8 uA = 0.25 mA
a side with the keep-alive} 580 66 0 0 0.25 0.25 {}
T {boost switch 60u/0.13u, gate BST:
13-40 mV at 1.1 mA (branch bench)} 900 66 0 0 0.25 0.25 {}
T {boost 360u/1u ng=120, 3u fingers like
the VBB diode: 1.12 mA a side at
typical (branch bench); L=1u for
output resistance near the
coupling corner} -60 306 0 0 0.25 0.25 {}
T {twin of MKP (SN side)} 260 306 0 0 0.25 0.25 {}
T {twin of SHP (SN side)} 580 306 0 0 0.25 0.25 {}
T {twin of MHP (SN side)} 900 306 0 0 0.25 0.25 {}
T {twin of SBP (SN side)} -60 546 0 0 0.25 0.25 {}
T {twin of MBP (SN side)} 260 546 0 0 0.25 0.25 {}
N -40 0 -20 0 {lab=VBH}
N 20 -50 20 -30 {lab=SP}
N 20 30 20 50 {lab=VSS}
N 20 0 60 0 {lab=VSS}
N 280 0 300 0 {lab=EN}
N 340 -50 340 -30 {lab=SP}
N 340 30 340 50 {lab=HP}
N 340 0 380 0 {lab=VSS}
N 600 0 620 0 {lab=VBH}
N 660 -50 660 -30 {lab=HP}
N 660 30 660 50 {lab=VSS}
N 660 0 700 0 {lab=VSS}
N 920 0 940 0 {lab=BST}
N 980 -50 980 -30 {lab=SP}
N 980 30 980 50 {lab=BP}
N 980 0 1020 0 {lab=VSS}
N -40 240 -20 240 {lab=VBB}
N 20 190 20 210 {lab=BP}
N 20 270 20 290 {lab=VSS}
N 20 240 60 240 {lab=VSS}
N 280 240 300 240 {lab=VBH}
N 340 190 340 210 {lab=SN}
N 340 270 340 290 {lab=VSS}
N 340 240 380 240 {lab=VSS}
N 600 240 620 240 {lab=EN}
N 660 190 660 210 {lab=SN}
N 660 270 660 290 {lab=HN}
N 660 240 700 240 {lab=VSS}
N 920 240 940 240 {lab=VBH}
N 980 190 980 210 {lab=HN}
N 980 270 980 290 {lab=VSS}
N 980 240 1020 240 {lab=VSS}
N -40 480 -20 480 {lab=BST}
N 20 430 20 450 {lab=SN}
N 20 510 20 530 {lab=BN}
N 20 480 60 480 {lab=VSS}
N 280 480 300 480 {lab=VBB}
N 340 430 340 450 {lab=BN}
N 340 510 340 530 {lab=VSS}
N 340 480 380 480 {lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=SP}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=SN}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=BST}
C {iopin.sym} -400 0 0 0 {name=p5 lab=VBH}
C {iopin.sym} -400 30 0 0 {name=p6 lab=VBB}
C {iopin.sym} -400 60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MKP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=VBH}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=SP}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=SHP l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 340 -50 0 1 {name=l6 lab=SP}
C {lab_pin.sym} 340 50 0 1 {name=l7 lab=HP}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MHP l=0.5u w=62u ng=31 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l9 lab=VBH}
C {lab_pin.sym} 660 -50 0 1 {name=l10 lab=HP}
C {lab_pin.sym} 660 50 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=SBP l=0.13u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=l13 lab=BST}
C {lab_pin.sym} 980 -50 0 1 {name=l14 lab=SP}
C {lab_pin.sym} 980 50 0 1 {name=l15 lab=BP}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MBP l=1u w=360u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 240 0 0 {name=l17 lab=VBB}
C {lab_pin.sym} 20 190 0 1 {name=l18 lab=BP}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 60 240 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MKN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 240 0 0 {name=l21 lab=VBH}
C {lab_pin.sym} 340 190 0 1 {name=l22 lab=SN}
C {lab_pin.sym} 340 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 240 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=SHN l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 240 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 660 190 0 1 {name=l26 lab=SN}
C {lab_pin.sym} 660 290 0 1 {name=l27 lab=HN}
C {lab_pin.sym} 700 240 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MHN l=0.5u w=62u ng=31 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 240 0 0 {name=l29 lab=VBH}
C {lab_pin.sym} 980 190 0 1 {name=l30 lab=HN}
C {lab_pin.sym} 980 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 240 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=SBN l=0.13u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 480 0 0 {name=l33 lab=BST}
C {lab_pin.sym} 20 430 0 1 {name=l34 lab=SN}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=BN}
C {lab_pin.sym} 60 480 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=MBN l=1u w=360u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 480 0 0 {name=l37 lab=VBB}
C {lab_pin.sym} 340 430 0 1 {name=l38 lab=BN}
C {lab_pin.sym} 340 530 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 380 480 0 1 {name=l40 lab=VSS}
