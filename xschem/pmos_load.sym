v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 120 -20 120 20 {}
L 4 -120 20 120 20 {}
L 4 -120 -20 -120 20 {}
L 4 -140 0 -120 0 {}
L 4 0 -40 0 -20 {}
L 4 -20 20 -20 40 {}
L 4 20 20 20 40 {}
B 5 -22.5 37.5 -17.5 42.5 {name=DP dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=DN dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=BSTB dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {BSTB} -115 -6 0 0 0.2 0.2 {}
T {VDD} 0 -17 0 0 0.2 0.2 {hcenter=true}
T {DP} -20 5 0 0 0.2 0.2 {hcenter=true}
T {DN} 20 5 0 0 0.2 0.2 {hcenter=true}
T {@symname} -120 -46 0 0 0.3 0.3 {}
T {@name} 120 -44 0 1 0.25 0.25 {}
