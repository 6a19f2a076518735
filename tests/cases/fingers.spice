* three fingers of one NMOS, a second NMOS, three MIM units (two in parallel) and a wiring
* capacitor, as Magic writes them
.subckt cut D G S VSS
X0 D G n1 VSS sg13_lv_nmos ad=1p pd=4u as=0.5p ps=2u w=2u l=0.13u pre_layout=0
X1 n1 G D VSS sg13_lv_nmos ad=0.5p pd=2u as=1p ps=4u w=2u l=0.13u pre_layout=0
X2 D G n1 VSS sg13_lv_nmos ad=0 pd=0 as=0.5p ps=2u w=2u l=0.13u pre_layout=0
X3 n1 S VSS VSS sg13_lv_nmos ad=2p pd=8u as=2p ps=8u w=2u l=0.5u pre_layout=0
X4 D n1 cap_cmim l=12.2u w=12.2u
X5 D n1 cap_cmim l=12.2u w=12.2u
X6 n1 D cap_cmim l=12.2u w=12.2u
Cw0 D G 1.5e-16
.ends cut
