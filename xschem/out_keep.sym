v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 120 -40 {}
L 4 120 -40 120 40 {}
L 4 -120 40 120 40 {}
L 4 -120 -40 -120 40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 0 40 0 60 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=OUTP dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=OUTN dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=VCMR dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {OUTP} -115 -26 0 0 0.2 0.2 {}
T {OUTN} -115 -6 0 0 0.2 0.2 {}
T {VCMR} -115 14 0 0 0.2 0.2 {}
T {VSS} 0 25 0 0 0.2 0.2 {hcenter=true}
T {@symname} -120 -66 0 0 0.3 0.3 {}
T {@name} 120 -64 0 1 0.25 0.25 {}
