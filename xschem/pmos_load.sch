v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos_load: one branch's PMOS load. Its common mode is held at VCMR by
a loop: rppd sense, a 5T amplifier, the legs' gates G. The legs follow the tail:
keep-alive always, hold with SELB, boost with BSTB.} -420 -300 0 0 0.4 0.4 {}
T {CM sense 0.5u/140u, ~71 kOhm a side:
loads the tank by < 1.5%} -60 66 0 0 0.25 0.25 {}
T {twin of RSP (DN side)} 260 66 0 0 0.25 0.25 {}
T {keep-alive leg, the unit: 4u/0.3u
carries the tail's 8 uA keep-alive,
always on} 580 66 0 0 0.25 0.25 {}
T {twin of MKP (DN side)} 900 66 0 0 0.25 0.25 {}
T {hold-leg switch 40u/0.13u, gate SELB:
15-36 mV at 0.5 mA (branch bench,
four corners)} -60 306 0 0 0.25 0.25 {}
T {hold leg, 31 units: matches the
hold tail's 31 fingers, so the gate
G stays put when SELB switches it} 260 306 0 0 0.25 0.25 {}
T {twin of MHP (DN side)} 580 306 0 0 0.25 0.25 {}
T {boost-leg switch 320u/0.13u, gate BSTB:
10-21 mV at 2.2 mA (branch bench)} 900 306 0 0 0.25 0.25 {}
T {boost leg, 150 units (1.2 mA over
8 uA): feed-forward of the boost
tail, the loop trims the rest} -60 546 0 0 0.25 0.25 {}
T {twin of MBP (DN side)} 260 546 0 0 0.25 0.25 {}
T {amplifier tail 2u/2u on VBH, ~2 uA} 580 546 0 0 0.25 0.25 {}
T {sense input 2u/1u: the drains'
common mode (CM)} 900 546 0 0 0.25 0.25 {}
T {0 V probe between the sense and the
amplifier: the stability bench injects
here to open the loop} -60 786 0 0 0.25 0.25 {}
T {reference input 2u/1u: VCMR =
0.68 VDD from bias_ref} 260 786 0 0 0.25 0.25 {}
T {mirror diode 2u/1u} 580 786 0 0 0.25 0.25 {}
T {mirror output onto G: CM up, G up,
less load current (negative feedback)} 900 786 0 0 0.25 0.25 {}
T {23 kOhm: with CZ a zero near 0.95 MHz;
the idle branch's loop has two low
poles (30 deg of phase margin without it,
51-54 deg with it; branch bench)} -60 1026 0 0 0.25 0.25 {}
T {~7.3 pF compensation} 260 1026 0 0 0.25 0.25 {}
T {~0.08 pF from SELB onto G, as CK for
the hold legs: a select step's common-
mode swing falls from -145/+40 mV to
about +-65 mV (branch bench)} 580 1026 0 0 0.25 0.25 {}
T {~0.4 pF from BSTB onto G: as BSTB
falls it takes from G the charge the
boost legs' channels draw from it as
LB rises; the common mode dips
10-12 mV at a boost's start, not 310 mV
(branch bench, four corners)} 900 1026 0 0 0.25 0.25 {}
N 0 -50 0 -30 {lab=DP}
N 0 30 0 50 {lab=CM}
N 320 -50 320 -30 {lab=DN}
N 320 30 320 50 {lab=CM}
N 600 0 620 0 {lab=G}
N 660 -50 660 -30 {lab=VDD}
N 660 30 660 50 {lab=DP}
N 660 0 700 0 {lab=VDD}
N 920 0 940 0 {lab=G}
N 980 -50 980 -30 {lab=VDD}
N 980 30 980 50 {lab=DN}
N 980 0 1020 0 {lab=VDD}
N -40 240 -20 240 {lab=SELB}
N 20 190 20 210 {lab=VDD}
N 20 270 20 290 {lab=LH}
N 20 240 60 240 {lab=VDD}
N 280 240 300 240 {lab=G}
N 340 190 340 210 {lab=LH}
N 340 270 340 290 {lab=DP}
N 340 240 380 240 {lab=VDD}
N 600 240 620 240 {lab=G}
N 660 190 660 210 {lab=LH}
N 660 270 660 290 {lab=DN}
N 660 240 700 240 {lab=VDD}
N 920 240 940 240 {lab=BSTB}
N 980 190 980 210 {lab=VDD}
N 980 270 980 290 {lab=LB}
N 980 240 1020 240 {lab=VDD}
N -40 480 -20 480 {lab=G}
N 20 430 20 450 {lab=LB}
N 20 510 20 530 {lab=DP}
N 20 480 60 480 {lab=VDD}
N 280 480 300 480 {lab=G}
N 340 430 340 450 {lab=LB}
N 340 510 340 530 {lab=DN}
N 340 480 380 480 {lab=VDD}
N 600 480 620 480 {lab=VBH}
N 660 430 660 450 {lab=T}
N 660 510 660 530 {lab=VSS}
N 660 480 700 480 {lab=VSS}
N 920 480 940 480 {lab=CMA}
N 980 430 980 450 {lab=D1}
N 980 510 980 530 {lab=T}
N 980 480 1020 480 {lab=VSS}
N 0 670 0 690 {lab=CMA}
N 0 750 0 770 {lab=CM}
N 280 720 300 720 {lab=VCMR}
N 340 670 340 690 {lab=G}
N 340 750 340 770 {lab=T}
N 340 720 380 720 {lab=VSS}
N 600 720 620 720 {lab=D1}
N 660 670 660 690 {lab=VDD}
N 660 750 660 770 {lab=D1}
N 660 720 700 720 {lab=VDD}
N 920 720 940 720 {lab=D1}
N 980 670 980 690 {lab=VDD}
N 980 750 980 770 {lab=G}
N 980 720 1020 720 {lab=VDD}
N 0 910 0 930 {lab=G}
N 0 990 0 1010 {lab=Z}
N 320 910 320 930 {lab=Z}
N 320 990 320 1010 {lab=VDD}
N 640 910 640 930 {lab=SELB}
N 640 990 640 1010 {lab=G}
N 960 910 960 930 {lab=BSTB}
N 960 990 960 1010 {lab=G}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=DP}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=DN}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=SELB}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=BSTB}
C {ipin.sym} -400 0 0 0 {name=p5 lab=VCMR}
C {ipin.sym} -400 30 0 0 {name=p6 lab=VBH}
C {iopin.sym} -400 60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 90 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSP w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -50 0 1 {name=l1 lab=DP}
C {lab_pin.sym} 0 50 0 1 {name=l2 lab=CM}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RSN w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -50 0 1 {name=l3 lab=DN}
C {lab_pin.sym} 320 50 0 1 {name=l4 lab=CM}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MKP l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=G}
C {lab_pin.sym} 660 -50 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 660 50 0 1 {name=l7 lab=DP}
C {lab_pin.sym} 700 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MKN l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=l9 lab=G}
C {lab_pin.sym} 980 -50 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 980 50 0 1 {name=l11 lab=DN}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=SH l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 240 0 0 {name=l13 lab=SELB}
C {lab_pin.sym} 20 190 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=LH}
C {lab_pin.sym} 60 240 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=MHP l=0.3u w=124u ng=31 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 240 0 0 {name=l17 lab=G}
C {lab_pin.sym} 340 190 0 1 {name=l18 lab=LH}
C {lab_pin.sym} 340 290 0 1 {name=l19 lab=DP}
C {lab_pin.sym} 380 240 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=MHN l=0.3u w=124u ng=31 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 240 0 0 {name=l21 lab=G}
C {lab_pin.sym} 660 190 0 1 {name=l22 lab=LH}
C {lab_pin.sym} 660 290 0 1 {name=l23 lab=DN}
C {lab_pin.sym} 700 240 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=SB l=0.13u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 240 0 0 {name=l25 lab=BSTB}
C {lab_pin.sym} 980 190 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 980 290 0 1 {name=l27 lab=LB}
C {lab_pin.sym} 1020 240 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MBP l=0.3u w=600u ng=150 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 480 0 0 {name=l29 lab=G}
C {lab_pin.sym} 20 430 0 1 {name=l30 lab=LB}
C {lab_pin.sym} 20 530 0 1 {name=l31 lab=DP}
C {lab_pin.sym} 60 480 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=MBN l=0.3u w=600u ng=150 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 480 0 0 {name=l33 lab=G}
C {lab_pin.sym} 340 430 0 1 {name=l34 lab=LB}
C {lab_pin.sym} 340 530 0 1 {name=l35 lab=DN}
C {lab_pin.sym} 380 480 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=MT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 480 0 0 {name=l37 lab=VBH}
C {lab_pin.sym} 660 430 0 1 {name=l38 lab=T}
C {lab_pin.sym} 660 530 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 700 480 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 480 0 0 {name=l41 lab=CMA}
C {lab_pin.sym} 980 430 0 1 {name=l42 lab=D1}
C {lab_pin.sym} 980 530 0 1 {name=l43 lab=T}
C {lab_pin.sym} 1020 480 0 1 {name=l44 lab=VSS}
C {vsource.sym} 0 720 0 0 {name=VPRB value=0 savecurrent=false}
C {lab_pin.sym} 0 670 0 1 {name=l45 lab=CMA}
C {lab_pin.sym} 0 770 0 1 {name=l46 lab=CM}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=MR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 720 0 0 {name=l47 lab=VCMR}
C {lab_pin.sym} 340 670 0 1 {name=l48 lab=G}
C {lab_pin.sym} 340 770 0 1 {name=l49 lab=T}
C {lab_pin.sym} 380 720 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 720 0 0 {name=MDA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l51 lab=D1}
C {lab_pin.sym} 660 670 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 660 770 0 1 {name=l53 lab=D1}
C {lab_pin.sym} 700 720 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MDB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l55 lab=D1}
C {lab_pin.sym} 980 670 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 980 770 0 1 {name=l57 lab=G}
C {lab_pin.sym} 1020 720 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RZ w=0.5e-6 l=45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 910 0 1 {name=l59 lab=G}
C {lab_pin.sym} 0 1010 0 1 {name=l60 lab=Z}
C {sg13g2_pr/cap_cmim.sym} 320 960 0 0 {name=CZ w=70e-6 l=70e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 320 910 0 1 {name=l61 lab=Z}
C {lab_pin.sym} 320 1010 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 640 960 0 0 {name=CKH w=7.3e-6 l=7.3e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 640 910 0 1 {name=l63 lab=SELB}
C {lab_pin.sym} 640 1010 0 1 {name=l64 lab=G}
C {sg13g2_pr/cap_cmim.sym} 960 960 0 0 {name=CK w=16.3e-6 l=16.3e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 960 910 0 1 {name=l65 lab=BSTB}
C {lab_pin.sym} 960 1010 0 1 {name=l66 lab=G}
