* avelyn_branch: one resonator branch of Avelyn
*
* The resonator (outside the IP, on DP/DN) sits directly across the pair's drains, so the tank
* loop holds no switch. The pair is cross-coupled through MIM (xc_couple), its gates biased at
* VBD apart from the drains; the drains' common mode is held at VCMR by the load's own loop.
* The coupling is brought out as CP/CN (the capacitors' gate ends) and GP/GN (the pair's gates):
* avelyn_osc joins them, the stability bench opens them.
.subckt avelyn_branch DP DN CP CN GP GN OUTP OUTN SEL SELB BST BSTB VBH VBB VBD VCMR
+ D4 D3 D2 D1 D0 VDD VSS
XP DP DN GP GN SP SN VSS xcp_pair
XC DP DN CP CN VBD VSS xc_couple
XD SP SN D4 D3 D2 D1 D0 VSS degen_bank
XT SP SN SEL BST VBH VBB VSS split_tail
XL DP DN SELB BSTB VCMR VBH VDD VSS pmos_load
XS DP DN OUTP OUTN SEL SELB VDD VSS sel_switch
.ends avelyn_branch
