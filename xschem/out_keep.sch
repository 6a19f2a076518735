v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_keep: holds OUTP/OUTN at the branches' common mode (VCMR) while no branch is
selected, as in OOK between '1's, so that selecting a branch steps neither the
detector nor the driver.} -420 -300 0 0 0.4 0.4 {}
T {rhigh ~220 kOhm: about 30 ns with
OUTP's ~0.15 pF when deselected; 440 kOhm
across the tank when selected, under
0.3% of its 1 kOhm} -60 66 0 0 0.25 0.25 {}
T {twin of RP (OUTN)} 260 66 0 0 0.25 0.25 {}
N 0 -50 0 -30 {lab=OUTP}
N 0 30 0 50 {lab=VCMR}
N 320 -50 320 -30 {lab=OUTN}
N 320 30 320 50 {lab=VCMR}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=VCMR}
C {iopin.sym} -400 -30 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RP w=0.5e-6 l=80e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -50 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 0 50 0 1 {name=l6 lab=VCMR}
C {sg13g2_pr/rhigh.sym} 320 0 0 0 {name=RN w=0.5e-6 l=80e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -50 0 1 {name=l7 lab=OUTN}
C {lab_pin.sym} 320 50 0 1 {name=l8 lab=VCMR}
