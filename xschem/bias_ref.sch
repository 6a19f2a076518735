v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_ref: diode references for the tail gates (VBH, VBB), the pair's gate
bias (VBD) and the common-mode reference VCMR of the load loops.} -420 -300 0 0 0.4 0.4 {}
T {IREF_H diode (7.4 uA), VBH: MH1-MH4 in series,
four 2u/0.5u tail fingers each: one finger's W/L,
a quarter of its offset, which all tails share (one
finger alone spread the hold amplitude 7% over
mismatch samples). Being longer, it gives each tail
finger 12% more current than one finger did: 7.4 uA
is 4% more hold current than 8 uA into one finger} -60 66 0 0 0.25 0.25 {}
T {~1.0 pF on VBH} 260 66 0 0 0.25 0.25 {}
T {3u/1u diode for IREF_B (10 uA): VBB,
a finger of the boost tails} 580 66 0 0 0.25 0.25 {}
T {~1.9 pF on VBB (the boost
tails' large gates)} 900 66 0 0 0.25 0.25 {}
T {one pair finger 8u/0.13u at the pair's
hold density (16 uA / 8 um as 256 uA /
128 um): VBD = V_S + V_GS(pair, hold)} -60 306 0 0 0.25 0.25 {}
T {~23 kOhm: V_S ~0.38 V at 16 uA, so the
pair's sources sit ~0.38 V at hold and
~0.29 V at boost (boost tail in
saturation, slow_hot)} 260 306 0 0 0.25 0.25 {}
T {~1.0 pF on VBD} 580 306 0 0 0.25 0.25 {}
T {divider 150.4u over 319.6u: VCMR =
0.68 VDD (0.73 V at 1.08 V) whatever the
rppd corner; ~240 kOhm, 5 uA} 900 306 0 0 0.25 0.25 {}
T {lower leg of the divider} -60 546 0 0 0.25 0.25 {}
T {~0.6 pF on VCMR} 260 546 0 0 0.25 0.25 {}
N -40 0 -20 0 {lab=IREF_H}
N 20 -50 20 -30 {lab=IREF_H}
N 20 30 20 50 {lab=VSS}
N 20 0 60 0 {lab=VSS}
N 320 -50 320 -30 {lab=IREF_H}
N 320 30 320 50 {lab=VSS}
N 600 0 620 0 {lab=IREF_B}
N 660 -50 660 -30 {lab=IREF_B}
N 660 30 660 50 {lab=VSS}
N 660 0 700 0 {lab=VSS}
N 960 -50 960 -30 {lab=IREF_B}
N 960 30 960 50 {lab=VSS}
N -40 240 -20 240 {lab=IREF_D}
N 20 190 20 210 {lab=IREF_D}
N 20 270 20 290 {lab=RD}
N 20 240 60 240 {lab=VSS}
N 320 190 320 210 {lab=RD}
N 320 270 320 290 {lab=VSS}
N 640 190 640 210 {lab=IREF_D}
N 640 270 640 290 {lab=VSS}
N 960 190 960 210 {lab=VDD}
N 960 270 960 290 {lab=VCMR}
N 0 430 0 450 {lab=VCMR}
N 0 510 0 530 {lab=VSS}
N 320 430 320 450 {lab=VCMR}
N 320 510 320 530 {lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=IREF_H}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=IREF_B}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=IREF_D}
C {opin.sym} -400 -30 0 0 {name=p4 lab=VCMR}
C {iopin.sym} -400 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MH1 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=IREF_H}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=IREF_H}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=H1}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CH w=26e-6 l=26e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 320 -50 0 1 {name=l5 lab=IREF_H}
C {lab_pin.sym} 320 50 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MB l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l7 lab=IREF_B}
C {lab_pin.sym} 660 -50 0 1 {name=l8 lab=IREF_B}
C {lab_pin.sym} 660 50 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CB w=36e-6 l=36e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 960 -50 0 1 {name=l11 lab=IREF_B}
C {lab_pin.sym} 960 50 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MD l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 240 0 0 {name=l13 lab=IREF_D}
C {lab_pin.sym} 20 190 0 1 {name=l14 lab=IREF_D}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=RD}
C {lab_pin.sym} 60 240 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 320 240 0 0 {name=RD w=0.5e-6 l=46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 190 0 1 {name=l17 lab=RD}
C {lab_pin.sym} 320 290 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 240 0 0 {name=CD w=26e-6 l=26e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 640 190 0 1 {name=l19 lab=IREF_D}
C {lab_pin.sym} 640 290 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=RT w=0.5e-6 l=150.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 190 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 960 290 0 1 {name=l22 lab=VCMR}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RB w=0.5e-6 l=319.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 430 0 1 {name=l23 lab=VCMR}
C {lab_pin.sym} 0 530 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 480 0 0 {name=CR w=20e-6 l=20e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 320 430 0 1 {name=l25 lab=VCMR}
C {lab_pin.sym} 320 530 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MH2 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N -40 720 -20 720 {lab=IREF_H}
N 20 670 20 690 {lab=H1}
N 20 750 20 770 {lab=H2}
N 20 720 60 720 {lab=VSS}
C {lab_pin.sym} -40 720 0 0 {name=l27 lab=IREF_H}
C {lab_pin.sym} 20 670 0 1 {name=l28 lab=H1}
C {lab_pin.sym} 20 770 0 1 {name=l29 lab=H2}
C {lab_pin.sym} 60 720 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=MH3 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 280 720 300 720 {lab=IREF_H}
N 340 670 340 690 {lab=H2}
N 340 750 340 770 {lab=H3}
N 340 720 380 720 {lab=VSS}
C {lab_pin.sym} 280 720 0 0 {name=l31 lab=IREF_H}
C {lab_pin.sym} 340 670 0 1 {name=l32 lab=H2}
C {lab_pin.sym} 340 770 0 1 {name=l33 lab=H3}
C {lab_pin.sym} 380 720 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=MH4 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 600 720 620 720 {lab=IREF_H}
N 660 670 660 690 {lab=H3}
N 660 750 660 770 {lab=VSS}
N 660 720 700 720 {lab=VSS}
C {lab_pin.sym} 600 720 0 0 {name=l35 lab=IREF_H}
C {lab_pin.sym} 660 670 0 1 {name=l36 lab=H3}
C {lab_pin.sym} 660 770 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 700 720 0 1 {name=l38 lab=VSS}
T {MH2-MH4: the rest of the IREF_H diode's stack (gates on IREF_H)} -60 786 0 0 0.25 0.25 {}
