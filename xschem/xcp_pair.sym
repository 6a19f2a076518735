v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -50 120 -50 {}
L 4 120 -50 120 50 {}
L 4 -120 50 120 50 {}
L 4 -120 -50 -120 50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 120 -30 140 -30 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
L 4 120 30 140 30 {}
L 4 0 50 0 70 {}
B 5 137.5 -32.5 142.5 -27.5 {name=DP dir=inout}
B 5 137.5 -12.5 142.5 -7.5 {name=DN dir=inout}
B 5 -142.5 -32.5 -137.5 -27.5 {name=GP dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=GN dir=in}
B 5 137.5 7.5 142.5 12.5 {name=SP dir=inout}
B 5 137.5 27.5 142.5 32.5 {name=SN dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {GP} -115 -36 0 0 0.2 0.2 {}
T {GN} -115 -16 0 0 0.2 0.2 {}
T {DP} 115 -36 0 1 0.2 0.2 {}
T {DN} 115 -16 0 1 0.2 0.2 {}
T {SP} 115 4 0 1 0.2 0.2 {}
T {SN} 115 24 0 1 0.2 0.2 {}
T {VSS} 0 35 0 0 0.2 0.2 {hcenter=true}
T {@symname} -120 -76 0 0 0.3 0.3 {}
T {@name} 120 -74 0 1 0.25 0.25 {}
