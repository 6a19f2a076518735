v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_ref: diode references for the tail gates (VBH, VBB) and the pair's
gate bias (VBD), each decoupled by MIM. Driven by bench/top current sources.} -420 -300 0 0 0.4 0.4 {}
T {2u/0.5u diode for IREF_H (8 uA) -> VBH} -60 66 0 0 0.25 0.25 {}
T {~1.0 pF: filters the reference's
noise and kicks} 260 66 0 0 0.25 0.25 {}
T {2u/1u diode for IREF_B (10 uA) -> VBB, a finger of the boost tails} -60 306 0 0 0.25 0.25 {}
T {~2.0 pF: filters VBB's noise and kicks
(the boost sources' large gates)} 260 306 0 0 0.25 0.25 {}
T {0.4u/0.13u diode at the pair's boost
current density: VBD = V_GS(pair at
boost) + 0.2 V} -60 546 0 0 0.25 0.25 {}
T {~1.0 pF: filters VBD's noise and kicks} 260 546 0 0 0.25 0.25 {}
T {~20 kOhm: +0.2 V, so the pair's sources
sit ~0.39 V at hold (pair V_DS ~0.27 V: less
output conductance across the tank, +12%
A_hold) and ~0.2 V at boost (tail headroom)} 580 546 0 0 0.25 0.25 {}
N -40 0 -20 0 {lab=IREF_H}
N 20 -50 20 -30 {lab=IREF_H}
N 20 0 20 50 {lab=VSS}
N 320 -50 320 -30 {lab=IREF_H}
N 320 30 320 50 {lab=VSS}
N -40 240 -20 240 {lab=IREF_B}
N 20 190 20 210 {lab=IREF_B}
N 20 240 20 290 {lab=VSS}
N 320 190 320 210 {lab=IREF_B}
N 320 270 320 290 {lab=VSS}
N -40 480 -20 480 {lab=IREF_D}
N 20 430 20 450 {lab=IREF_D}
N 20 510 20 530 {lab=RD}
N 20 480 140 480 {lab=VSS}
N 320 430 320 450 {lab=IREF_D}
N 320 510 320 530 {lab=VSS}
N 640 430 640 450 {lab=RD}
N 640 510 640 530 {lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=IREF_H}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=IREF_B}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=IREF_D}
C {iopin.sym} -400 -30 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MH l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l5 lab=IREF_H}
C {lab_pin.sym} 20 -50 0 1 {name=l6 lab=IREF_H}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CH model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -50 0 1 {name=l8 lab=IREF_H}
C {lab_pin.sym} 320 50 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 240 0 0 {name=l10 lab=IREF_B}
C {lab_pin.sym} 20 190 0 1 {name=l11 lab=IREF_B}
C {lab_pin.sym} 20 290 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 240 0 0 {name=CB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l13 lab=IREF_B}
C {lab_pin.sym} 320 290 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MD l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 480 0 0 {name=l15 lab=IREF_D}
C {lab_pin.sym} 20 430 0 1 {name=l16 lab=IREF_D}
C {lab_pin.sym} 20 530 0 1 {name=l17 lab=RD}
C {lab_pin.sym} 140 480 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 480 0 0 {name=CD model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l19 lab=IREF_D}
C {lab_pin.sym} 320 530 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} 640 480 0 0 {name=RD w=0.5e-6 l=39e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 430 0 1 {name=l21 lab=RD}
C {lab_pin.sym} 640 530 0 1 {name=l22 lab=VSS}
