* ESTIMATED WIRE CAPACITANCE
*
* Parasitic estimates, to VSS, on the nets that run between blocks outside the drawn core.
* The core (layout/avelyn_core.tcl: both branches side by side, about 400 um tall and 360 um
* wide, their select switches joined on OUTP/OUTN along its bottom edge) is simulated from its
* extraction, which holds its own wiring, so only the runs outside it are estimated here.
* Floorplan assumed: gate_drv, bias_ref, detector, comparator and driver along the core's
* bottom edge where its pins are, the loads beside the branches' drains, and the four resonator
* pads at the die edge.
*
* Per unit length, from the kit's Magic extraction rules (ihp-sg13g2-extract.tech, over
* substrate): Metal2 18.2 aF/um2 and 34.8 aF/um of fringe a side, Metal3 12.0 aF/um2 and
* 31.4 aF/um. A 0.5 um line is then 79 aF/um on Metal2 and 69 aF/um on Metal3; with about
* 25 aF/um more to its neighbours, 0.1 fF/um is used for every signal line below.
.subckt avelyn_wires OUTP OUTN SA SNA BA BNA SB SNB BB BNB IREF_H IREF_B IREF_D VCMR
+ RA_P RA_N RB_P RB_N VSS

* SELECTED TONE
* from the core's OUTP/OUTN pins to the detector and the driver: 200 um, Metal3
CWOP OUTP VSS 20f
CWON OUTN VSS 20f

* GATE LINES FROM GATE_DRV
* to the core's pins, 150 um, Metal2 (the runs along the tails and switches are in the core's
* extraction); BNA and BNB go only to the loads, 250 um
CWSA SA VSS 15f
CWSNA SNA VSS 15f
CWBA BA VSS 15f
CWBNA BNA VSS 25f
CWSB SB VSS 15f
CWSNB SNB VSS 15f
CWBB BB VSS 15f
CWBNB BNB VSS 25f

* BIAS RAILS
* from bias_ref to the core's pins, the loads, detector and driver: 200 um, Metal2 (the rails
* along the tails are in the core's extraction); VCMR to both loads, 400 um
CWIH IREF_H VSS 20f
CWIB IREF_B VSS 20f
CWID IREF_D VSS 20f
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
