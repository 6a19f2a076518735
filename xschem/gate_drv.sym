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
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 120 -70 140 -70 {}
L 4 120 -50 140 -50 {}
L 4 120 -30 140 -30 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
L 4 120 30 140 30 {}
L 4 120 50 140 50 {}
L 4 120 70 140 70 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=SEL_A dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=SEL_B dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=ARM dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=READY dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=RDY_EN dir=in}
B 5 137.5 -72.5 142.5 -67.5 {name=SA dir=out}
B 5 137.5 -52.5 142.5 -47.5 {name=SNA dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=BA dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=BNA dir=out}
B 5 137.5 7.5 142.5 12.5 {name=SB dir=out}
B 5 137.5 27.5 142.5 32.5 {name=SNB dir=out}
B 5 137.5 47.5 142.5 52.5 {name=BB dir=out}
B 5 137.5 67.5 142.5 72.5 {name=BNB dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {SEL_A} -115 -76 0 0 0.2 0.2 {}
T {SEL_B} -115 -56 0 0 0.2 0.2 {}
T {ARM} -115 -36 0 0 0.2 0.2 {}
T {READY} -115 -16 0 0 0.2 0.2 {}
T {RDY_EN} -115 4 0 0 0.2 0.2 {}
T {SA} 115 -76 0 1 0.2 0.2 {}
T {SNA} 115 -56 0 1 0.2 0.2 {}
T {BA} 115 -36 0 1 0.2 0.2 {}
T {BNA} 115 -16 0 1 0.2 0.2 {}
T {SB} 115 4 0 1 0.2 0.2 {}
T {SNB} 115 24 0 1 0.2 0.2 {}
T {BB} 115 44 0 1 0.2 0.2 {}
T {BNB} 115 64 0 1 0.2 0.2 {}
T {VDD} 0 -87 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 75 0 0 0.2 0.2 {hcenter=true}
T {@symname} -120 -116 0 0 0.3 0.3 {}
T {@name} 120 -114 0 1 0.25 0.25 {}
