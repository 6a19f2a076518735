v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos_load: PMOS load of one branch with common-mode feedback through a
resistive CM sense; a wider leg (ML) joins through MS while boosting.} -420 -300 0 0 0.4 0.4 {}
T {leg switch 320u/0.13u ng=32, gate BSTB:
~7 ohm, < 25 mV at 3.2 mA (120u dropped
51 mV and the CM fell 48 mV at boost)} 420 66 0 0 0.25 0.25 {}
T {75u/0.3u ng=10: carries the 0.29 mA hold
current at V_SG ~0.54 V (V_CM ~0.66 V typ);
L=0.3 for output resistance} -60 306 0 0 0.25 0.25 {}
T {boosted leg 440u/0.3u ng=55: MP's current
density at the 1.6 mA boost, with the switch's
drop allowed for, so V_CM moves little when
the boost is on (review R4)} 260 306 0 0 0.25 0.25 {}
T {twin of ML1 (DN side)} 580 306 0 0 0.25 0.25 {}
T {twin of MP1 (DN side)} 900 306 0 0 0.25 0.25 {}
T {~60 kOhm CM sense (>= 50 kOhm a side):
loads the tank < 1%} -60 546 0 0 0.25 0.25 {}
T {twin of R1 (DN side)} 580 546 0 0 0.25 0.25 {}
N 440 0 460 0 {lab=BSTB}
N 500 -50 500 0 {lab=VDD}
N 500 30 500 50 {lab=LS}
N -40 240 -20 240 {lab=CM}
N 20 190 20 240 {lab=VDD}
N 20 270 20 290 {lab=DP}
N 280 240 300 240 {lab=CM}
N 340 190 340 210 {lab=LS}
N 340 270 340 290 {lab=DP}
N 340 240 460 240 {lab=VDD}
N 600 240 620 240 {lab=CM}
N 660 190 660 210 {lab=LS}
N 660 270 660 290 {lab=DN}
N 660 240 780 240 {lab=VDD}
N 920 240 940 240 {lab=CM}
N 980 190 980 240 {lab=VDD}
N 980 270 980 290 {lab=DN}
N 0 430 0 450 {lab=DP}
N 0 510 0 530 {lab=CM}
N 640 430 640 450 {lab=DN}
N 640 510 640 530 {lab=CM}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=DP}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=DN}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=BSTB}
C {iopin.sym} -400 -30 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MS l=0.13u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l5 lab=BSTB}
C {lab_pin.sym} 500 -50 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 500 50 0 1 {name=l7 lab=LS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP1 l=0.3u w=75u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 240 0 0 {name=l8 lab=CM}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=DP}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=ML1 l=0.3u w=440u ng=55 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 240 0 0 {name=l11 lab=CM}
C {lab_pin.sym} 340 190 0 1 {name=l12 lab=LS}
C {lab_pin.sym} 340 290 0 1 {name=l13 lab=DP}
C {lab_pin.sym} 460 240 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=ML2 l=0.3u w=440u ng=55 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 240 0 0 {name=l15 lab=CM}
C {lab_pin.sym} 660 190 0 1 {name=l16 lab=LS}
C {lab_pin.sym} 660 290 0 1 {name=l17 lab=DN}
C {lab_pin.sym} 780 240 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=MP2 l=0.3u w=75u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 240 0 0 {name=l19 lab=CM}
C {lab_pin.sym} 980 190 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 980 290 0 1 {name=l21 lab=DN}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R1 w=0.5e-6 l=117e-6 model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 430 0 1 {name=l22 lab=DP}
C {lab_pin.sym} 0 530 0 1 {name=l23 lab=CM}
C {sg13g2_pr/rppd.sym} 640 480 0 0 {name=R2 w=0.5e-6 l=117e-6 model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 430 0 1 {name=l24 lab=DN}
C {lab_pin.sym} 640 530 0 1 {name=l25 lab=CM}
