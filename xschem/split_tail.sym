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
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 0 50 0 70 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=SP dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=SN dir=inout}
B 5 -142.5 -32.5 -137.5 -27.5 {name=EN dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=BST dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=VBH dir=inout}
B 5 -142.5 27.5 -137.5 32.5 {name=VBB dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {EN} -115 -36 0 0 0.2 0.2 {}
T {BST} -115 -16 0 0 0.2 0.2 {}
T {VBH} -115 4 0 0 0.2 0.2 {}
T {VBB} -115 24 0 0 0.2 0.2 {}
T {SP} -20 -47 0 0 0.2 0.2 {hcenter=true}
T {SN} 20 -47 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 35 0 0 0.2 0.2 {hcenter=true}
T {@symname} -120 -76 0 0 0.3 0.3 {}
T {@name} 120 -74 0 1 0.25 0.25 {}
