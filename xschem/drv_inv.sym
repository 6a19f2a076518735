v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -30 120 -30 {}
L 4 120 -30 120 30 {}
L 4 -120 30 120 30 {}
L 4 -120 -30 -120 30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 120 -10 140 -10 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=IN dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=INB dir=in}
B 5 137.5 -12.5 142.5 -7.5 {name=OUT dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {IN} -115 -16 0 0 0.2 0.2 {}
T {INB} -115 4 0 0 0.2 0.2 {}
T {OUT} 115 -16 0 1 0.2 0.2 {}
T {VDD} 0 -27 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 15 0 0 0.2 0.2 {hcenter=true}
T {@symname} -120 -56 0 0 0.3 0.3 {}
T {@name} 120 -54 0 1 0.25 0.25 {}
