* avelyn_branch: one resonator branch of Avelyn (hand-written SPICE above the xschem leaves)
*
* The resonator (outside the IP, on DP/DN) sits directly across the pair's drains, so the tank
* loop holds no switch (review R5). The pair is cross-coupled through MIM (xc_couple): the gates
* are biased apart from the drains at VBD, which closes the headroom at 1.2 V and removes the DC
* loop (R3, R7). The loop is brought out as two port pairs: CP/CN (the coupling capacitors' gate
* ends) and GP/GN (the pair's gates). avelyn_osc joins them; the stability bench opens them.
*
* Ports: DP DN   drains = resonator pads
*        CP CN   coupling outputs (gate side of the MIM), GP GN pair gates
*        OUTP OUTN the shared output nodes (detector and driver inverter), through sel_switch
*        SEL SELB  select (hold tail on, switch on) and its complement
*        BST BSTB  boost (tail boost leg on, load boost leg on) and its complement
*        VBH VBB VBD  hold-tail, boost-tail and pair-gate bias rails from bias_ref
*        D4..D0    degeneration code, VDD VSS
.subckt avelyn_branch DP DN CP CN GP GN OUTP OUTN SEL SELB BST BSTB VBH VBB VBD D4 D3 D2 D1 D0
+ VDD VSS
XP DP DN GP GN SP SN VSS xcp_pair
XC DP DN CP CN VBD VSS xc_couple
XD SP SN D4 D3 D2 D1 D0 VSS degen_bank
XT SP SN SEL BST VBH VBB VSS split_tail
XL DP DN BSTB VDD pmos_load
XS DP DN OUTP OUTN SEL SELB VDD VSS sel_switch
.ends avelyn_branch
