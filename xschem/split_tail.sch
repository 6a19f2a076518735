v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {split_tail: the branch's tail, split per side: keep-alive (always on),
hold (EN) and boost (BST) sources, switched in their drains.} -420 -300 0 0 0.4 0.4 {}
T {keep-alive 2u/0.5u on VBH: ~8 uA a side,
always on; holds the idle branch's
common mode} -60 66 0 0 0.25 0.25 {}
T {hold switch 10u/0.13u, gate EN, in the
drain: VBH stays undisturbed, < 5 mV drop} 260 66 0 0 0.25 0.25 {}
T {hold 70u/0.5u ng=35, 2u fingers like the
VBH diode: 35 x 8 uA ~ 0.28 mA a side (sets
A_hold ~0.29 V against the loaded tank)} 260 306 0 0 0.25 0.25 {}
T {boost switch 60u/0.13u, gate BST: < 20 mV
at 1.2 mA; in the drain, so the big boost
gates stay on VBB (no charge sharing, ns edges)} 580 66 0 0 0.25 0.25 {}
T {boost 240u/1u ng=120 (2u fingers, like
the VBB diode): 120 x 10 uA ~ 1.2 mA a side
(with the wider select switches 0.575 nC an
edge, run2; 1.6 mA drew 0.85 nC, run1);
L=1u for output resistance: the boosted
loop gain near the coupling corner fell
from -5.6 to -7.8 dB at code 31} 580 306 0 0 0.25 0.25 {}
T {twin of MKP (SN side)} -60 546 0 0 0.25 0.25 {}
T {twin of SHP (SN side)} 260 546 0 0 0.25 0.25 {}
T {twin of MHP (SN side)} 260 786 0 0 0.25 0.25 {}
T {twin of SBP (SN side)} 580 546 0 0 0.25 0.25 {}
T {twin of MBP (SN side)} 580 786 0 0 0.25 0.25 {}
N -40 0 -20 0 {lab=VBH}
N 20 -50 20 -30 {lab=SP}
N 20 0 20 50 {lab=VSS}
N 280 0 300 0 {lab=EN}
N 340 -50 340 -30 {lab=SP}
N 340 30 340 50 {lab=HP}
N 340 0 460 0 {lab=VSS}
N 280 240 300 240 {lab=VBH}
N 340 190 340 210 {lab=HP}
N 340 240 340 290 {lab=VSS}
N 600 0 620 0 {lab=BST}
N 660 -50 660 -30 {lab=SP}
N 660 30 660 50 {lab=BP}
N 660 0 780 0 {lab=VSS}
N 600 240 620 240 {lab=VBB}
N 660 190 660 210 {lab=BP}
N 660 240 660 290 {lab=VSS}
N -40 480 -20 480 {lab=VBH}
N 20 430 20 450 {lab=SN}
N 20 480 20 530 {lab=VSS}
N 280 480 300 480 {lab=EN}
N 340 430 340 450 {lab=SN}
N 340 510 340 530 {lab=HN}
N 340 480 460 480 {lab=VSS}
N 280 720 300 720 {lab=VBH}
N 340 670 340 690 {lab=HN}
N 340 720 340 770 {lab=VSS}
N 600 480 620 480 {lab=BST}
N 660 430 660 450 {lab=SN}
N 660 510 660 530 {lab=BN}
N 660 480 780 480 {lab=VSS}
N 600 720 620 720 {lab=VBB}
N 660 670 660 690 {lab=BN}
N 660 720 660 770 {lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=SP}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=SN}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=BST}
C {iopin.sym} -400 0 0 0 {name=p5 lab=VBH}
C {iopin.sym} -400 30 0 0 {name=p6 lab=VBB}
C {iopin.sym} -400 60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MKP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l8 lab=VBH}
C {lab_pin.sym} 20 -50 0 1 {name=l9 lab=SP}
C {lab_pin.sym} 20 50 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=SHP l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 340 -50 0 1 {name=l12 lab=SP}
C {lab_pin.sym} 340 50 0 1 {name=l13 lab=HP}
C {lab_pin.sym} 460 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MHP l=0.5u w=70u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 240 0 0 {name=l15 lab=VBH}
C {lab_pin.sym} 340 190 0 1 {name=l16 lab=HP}
C {lab_pin.sym} 340 290 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=SBP l=0.13u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l18 lab=BST}
C {lab_pin.sym} 660 -50 0 1 {name=l19 lab=SP}
C {lab_pin.sym} 660 50 0 1 {name=l20 lab=BP}
C {lab_pin.sym} 780 0 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=MBP l=1u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 240 0 0 {name=l22 lab=VBB}
C {lab_pin.sym} 660 190 0 1 {name=l23 lab=BP}
C {lab_pin.sym} 660 290 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MKN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 480 0 0 {name=l25 lab=VBH}
C {lab_pin.sym} 20 430 0 1 {name=l26 lab=SN}
C {lab_pin.sym} 20 530 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=SHN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 480 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 340 430 0 1 {name=l29 lab=SN}
C {lab_pin.sym} 340 530 0 1 {name=l30 lab=HN}
C {lab_pin.sym} 460 480 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=MHN l=0.5u w=70u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 720 0 0 {name=l32 lab=VBH}
C {lab_pin.sym} 340 670 0 1 {name=l33 lab=HN}
C {lab_pin.sym} 340 770 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=SBN l=0.13u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 480 0 0 {name=l35 lab=BST}
C {lab_pin.sym} 660 430 0 1 {name=l36 lab=SN}
C {lab_pin.sym} 660 530 0 1 {name=l37 lab=BN}
C {lab_pin.sym} 780 480 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=MBN l=1u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l39 lab=VBB}
C {lab_pin.sym} 660 670 0 1 {name=l40 lab=BN}
C {lab_pin.sym} 660 770 0 1 {name=l41 lab=VSS}
