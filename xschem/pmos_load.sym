v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 120 -90 120 90 {}
L 4 -120 90 120 90 {}
L 4 -120 -90 -120 90 {}
L 4 -140 -70 -120 -70 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=DP dir=inout}
T {DP} -115 -76 0 0 0.2 0.2 {}
L 4 -140 -50 -120 -50 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=DN dir=inout}
T {DN} -115 -56 0 0 0.2 0.2 {}
L 4 -140 -30 -120 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=SELB dir=in}
T {SELB} -115 -36 0 0 0.2 0.2 {}
L 4 -140 -10 -120 -10 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=BSTB dir=in}
T {BSTB} -115 -16 0 0 0.2 0.2 {}
L 4 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=VCMR dir=in}
T {VCMR} -115 4 0 0 0.2 0.2 {}
L 4 -140 30 -120 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=VBH dir=in}
T {VBH} -115 24 0 0 0.2 0.2 {}
L 4 -140 50 -120 50 {}
B 5 -142.5 47.5 -137.5 52.5 {name=VDD dir=inout}
T {VDD} -115 44 0 0 0.2 0.2 {}
L 4 -140 70 -120 70 {}
B 5 -142.5 67.5 -137.5 72.5 {name=VSS dir=inout}
T {VSS} -115 64 0 0 0.2 0.2 {}
T {@symname} -120 -116 0 0 0.3 0.3 {}
T {@name} 120 -114 0 1 0.25 0.25 {}
