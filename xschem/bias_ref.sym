v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -70 120 -70 {}
L 4 120 -70 120 70 {}
L 4 -120 70 120 70 {}
L 4 -120 -70 -120 70 {}
L 4 -140 -50 -120 -50 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=IREF_H dir=inout}
T {IREF_H} -115 -56 0 0 0.2 0.2 {}
L 4 -140 -30 -120 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=IREF_B dir=inout}
T {IREF_B} -115 -36 0 0 0.2 0.2 {}
L 4 -140 -10 -120 -10 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=IREF_D dir=inout}
T {IREF_D} -115 -16 0 0 0.2 0.2 {}
L 4 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=VCMR dir=out}
T {VCMR} -115 4 0 0 0.2 0.2 {}
L 4 -140 30 -120 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=VDD dir=inout}
T {VDD} -115 24 0 0 0.2 0.2 {}
L 4 -140 50 -120 50 {}
B 5 -142.5 47.5 -137.5 52.5 {name=VSS dir=inout}
T {VSS} -115 44 0 0 0.2 0.2 {}
T {@symname} -120 -96 0 0 0.3 0.3 {}
T {@name} 120 -94 0 1 0.25 0.25 {}
