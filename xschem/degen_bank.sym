v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 -120 60 120 60 {}
L 4 -120 -60 -120 60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
L 4 0 60 0 80 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=SP dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=SN dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=D4 dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=D3 dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=D2 dir=in}
B 5 137.5 17.5 142.5 22.5 {name=D1 dir=in}
B 5 137.5 37.5 142.5 42.5 {name=D0 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {SP} -115 -46 0 0 0.2 0.2 {}
T {SN} -115 -26 0 0 0.2 0.2 {}
T {D4} 115 -46 0 1 0.2 0.2 {}
T {D3} 115 -26 0 1 0.2 0.2 {}
T {D2} 115 -6 0 1 0.2 0.2 {}
T {D1} 115 14 0 1 0.2 0.2 {}
T {D0} 115 34 0 1 0.2 0.2 {}
T {VSS} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@symname} -120 -86 0 0 0.3 0.3 {}
T {@name} 120 -84 0 1 0.25 0.25 {}
