v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xcp_pair: cross-coupled NMOS pair of one resonator branch. Gates are brought
out: the cross-coupling is through MIM capacitors (xc_couple), not wires.} -420 -300 0 0 0.4 0.4 {}
T {128u/0.13u ng=16 (8u fingers): near its weak-
inversion g_m at the 0.25 mA hold: the branch
gives -1.7 to -2.0 mS at hold and -4.9 to -5.5 mS
at boost, against ~1.07 mS of the loaded
resonator (branch bench, four corners); min L
for f_T; gate out: MIM cross-coupling} -60 66 0 0 0.25 0.25 {}
T {twin of M1 (N half); 16 fingers of 8u} 260 66 0 0 0.25 0.25 {}
N -40 0 -20 0 {lab=GP}
N 20 -50 20 -30 {lab=DP}
N 20 30 20 50 {lab=SP}
N 20 0 140 0 {lab=VSS}
N 280 0 300 0 {lab=GN}
N 340 -50 340 -30 {lab=DN}
N 340 30 340 50 {lab=SN}
N 340 0 460 0 {lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=DP}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=DN}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=GP}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=GN}
C {iopin.sym} -400 0 0 0 {name=p5 lab=SP}
C {iopin.sym} -400 30 0 0 {name=p6 lab=SN}
C {iopin.sym} -400 60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l8 lab=GP}
C {lab_pin.sym} 20 -50 0 1 {name=l9 lab=DP}
C {lab_pin.sym} 20 50 0 1 {name=l10 lab=SP}
C {lab_pin.sym} 140 0 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=GN}
C {lab_pin.sym} 340 -50 0 1 {name=l13 lab=DN}
C {lab_pin.sym} 340 50 0 1 {name=l14 lab=SN}
C {lab_pin.sym} 460 0 0 1 {name=l15 lab=VSS}
