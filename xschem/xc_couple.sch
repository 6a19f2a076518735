v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xc_couple: AC cross-coupling of the pair through MIM, gates biased from VBD
through rppd. No DC path from drain to gate, so no loop below the high-pass.} -420 -300 0 0 0.4 0.4 {}
T {~2.4 pF, ~8x the pair's gate C
(~0.3 pF at 128u) with the drawn gate
wiring (~90 fF): coupling ~0.86} -60 66 0 0 0.25 0.25 {}
T {twin of C1 (DP to GN)} -60 306 0 0 0.25 0.25 {}
T {~5.2 kOhm: high-pass ~12.7 MHz with 2.4 pF,
so the tail's output conductance cannot close
a loop below it (3 MHz latched at boost; 8 MHz
left -4.6 dB at code 31, boost); loads the
gate < 1%} 260 66 0 0 0.25 0.25 {}
T {twin of R1 (GN bias)} 260 306 0 0 0.25 0.25 {}
N 0 -50 0 -30 {lab=DN}
N 0 30 0 50 {lab=GP}
N 0 190 0 210 {lab=DP}
N 0 270 0 290 {lab=GN}
N 320 -50 320 -30 {lab=GP}
N 320 30 320 50 {lab=VBD}
N 320 190 320 210 {lab=GN}
N 320 270 320 290 {lab=VBD}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=DP}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=DN}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=GP}
C {iopin.sym} -400 -30 0 0 {name=p4 lab=GN}
C {iopin.sym} -400 0 0 0 {name=p5 lab=VBD}
C {iopin.sym} -400 30 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -50 0 1 {name=l7 lab=DN}
C {lab_pin.sym} 0 50 0 1 {name=l8 lab=GP}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=C2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l9 lab=DP}
C {lab_pin.sym} 0 290 0 1 {name=l10 lab=GN}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -50 0 1 {name=l11 lab=GP}
C {lab_pin.sym} 320 50 0 1 {name=l12 lab=VBD}
C {sg13g2_pr/rppd.sym} 320 240 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 190 0 1 {name=l13 lab=GN}
C {lab_pin.sym} 320 290 0 1 {name=l14 lab=VBD}
