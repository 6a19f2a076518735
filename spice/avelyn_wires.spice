* ESTIMATED WIRE CAPACITANCE
*
* Parasitic estimates, to VSS, on the nets that run between blocks, until the layout is drawn
* and its extraction stands in for them. Floorplan assumed: the two branches side by side, each
* about 150 um wide, with the select outputs, detector, comparator, driver, gate_drv and
* bias_ref between them, and the four resonator pads at the die edge.
*
* Per unit length, from the kit's Magic extraction rules (ihp-sg13g2-extract.tech, over
* substrate): Metal2 18.2 aF/um2 and 34.8 aF/um of fringe a side, Metal3 12.0 aF/um2 and
* 31.4 aF/um. A 0.5 um line is then 79 aF/um on Metal2 and 69 aF/um on Metal3; with about
* 25 aF/um more to its neighbours, 0.1 fF/um is used for every signal line below.
.subckt avelyn_wires OUTP OUTN SA SNA BA BNA SB SNB BB BNB IREF_H IREF_B IREF_D VCMR
+ RA_P RA_N RB_P RB_N VSS

* SELECTED TONE
* switch A to switch B across the middle, detector and driver tapped on the way: 300 um, Metal3
CWOP OUTP VSS 30f
CWON OUTN VSS 30f

* GATE LINES FROM GATE_DRV
* 150 um from the middle into each branch and 100 um along its tails and switch: 250 um, Metal2
CWSA SA VSS 25f
CWSNA SNA VSS 25f
CWBA BA VSS 25f
CWBNA BNA VSS 25f
CWSB SB VSS 25f
CWSNB SNB VSS 25f
CWBB BB VSS 25f
CWBNB BNB VSS 25f

* BIAS RAILS
* from bias_ref in the middle to both branches (VCMR to both loads), 200 um each way: 400 um,
* Metal2
CWIH IREF_H VSS 40f
CWIB IREF_B VSS 40f
CWID IREF_D VSS 40f
CWCM VCMR VSS 40f

* RESONATOR PADS
* Each drain runs 150 um to its bond pad on a 2 um Metal3 line (87 aF/um, 13 fF). The pad is
* 80 um square on TopMetal2, about 15 um of oxide over substrate: 2.4 aF/um2 over 6400 um2 and
* about 30 aF/um of fringe over its 320 um edge, 25 fF. ESD protection is not included.
CWRAP RA_P VSS 40f
CWRAN RA_N VSS 40f
CWRBP RB_P VSS 40f
CWRBN RB_N VSS 40f
.ends avelyn_wires
