v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_inv: self-biased output inverter, AC-coupled from IN (OUTP); a dummy
of its input network loads INB (OUTN) the same way.} -420 -300 0 0 0.4 0.4 {}
T {~0.1 pF: couples OUTP to the gate} -60 66 0 0 0.25 0.25 {}
T {3u/0.13u, with MN an inverter of ~28 uA
at its trip point: swings 0.05-1.15 V on
0.145 V at 914 MHz (0.5u/1.2u with 200 kOhm
gave 0.2 V: too slow for its own load)} 260 66 0 0 0.25 0.25 {}
T {1.2u/0.13u (see MP)} 260 306 0 0 0.25 0.25 {}
T {~50 kOhm feedback: self-biases the
inverter at its trip point (review R6);
short, so its own capacitance stays small} 580 66 0 0 0.25 0.25 {}
T {dummy of CC: loads OUTN like the
real inverter loads OUTP} -60 546 0 0 0.25 0.25 {}
T {dummy gate 4.2u/0.13u: the gate
capacitance of MN + MP} 260 546 0 0 0.25 0.25 {}
T {dummy of RF} 580 546 0 0 0.25 0.25 {}
N 0 -50 0 -30 {lab=IN}
N 0 30 0 50 {lab=G}
N 280 0 300 0 {lab=G}
N 340 -50 340 0 {lab=VDD}
N 340 30 340 50 {lab=OUT}
N 280 240 300 240 {lab=G}
N 340 190 340 210 {lab=OUT}
N 340 240 340 290 {lab=VSS}
N 640 -50 640 -30 {lab=OUT}
N 640 30 640 50 {lab=G}
N 0 430 0 450 {lab=INB}
N 0 510 0 530 {lab=GD}
N 280 480 300 480 {lab=GD}
N 340 430 340 450 {lab=VSS}
N 340 480 340 530 {lab=VSS}
N 640 430 640 450 {lab=GD}
N 640 510 640 530 {lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -90 0 0 {name=p2 lab=INB}
C {opin.sym} -400 -60 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -30 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -50 0 1 {name=l6 lab=IN}
C {lab_pin.sym} 0 50 0 1 {name=l7 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=G}
C {lab_pin.sym} 340 -50 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 340 50 0 1 {name=l10 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 240 0 0 {name=l11 lab=G}
C {lab_pin.sym} 340 190 0 1 {name=l12 lab=OUT}
C {lab_pin.sym} 340 290 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=RF w=0.5e-6 l=195e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -50 0 1 {name=l14 lab=OUT}
C {lab_pin.sym} 640 50 0 1 {name=l15 lab=G}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=CD model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 430 0 1 {name=l16 lab=INB}
C {lab_pin.sym} 0 530 0 1 {name=l17 lab=GD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=MD l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 480 0 0 {name=l18 lab=GD}
C {lab_pin.sym} 340 430 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 340 530 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} 640 480 0 0 {name=RD w=0.5e-6 l=195e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 430 0 1 {name=l21 lab=GD}
C {lab_pin.sym} 640 530 0 1 {name=l22 lab=VSS}
