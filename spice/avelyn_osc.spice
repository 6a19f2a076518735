* avelyn_osc: the whole analog circuit of Avelyn
*
* Two subcircuits in this one block file:
* - avelyn_osc_loops: everything, with each branch's cross-coupling loop brought out as ports
*   (CPx/CNx: the coupling capacitors' gate ends; GPx/GNx: the pair's gates), so that the
*   stability bench can open the loop of one branch with the rest of the circuit connected;
* - avelyn_osc: the IP itself, avelyn_osc_loops with both loops closed.
*
* Ports of avelyn_osc:
*   VDD VSS                 supply
*   RA_P RA_N RB_P RB_N     resonator pads (A: space tone, data 0; B: mark tone, data 1)
*   OUTP OUTN               the selected tone, into the detector and the driver inverter
*   DRV                     the driver's first inverter's output
*   IREF_H IREF_B IREF_D    bench reference currents in (hold tail, boost tail, pair-gate bias)
*   D4..D0                  degeneration code
*   SEL_A SEL_B ARM RDY_EN  from the controller (boost_ctrl); RDY_EN is the end of blanking
*   READY                   to the controller: the detector says the new tone is up
* The boost is ended asynchronously inside gate_drv on READY AND RDY_EN, and stays off until
* ARM falls. comp5t is armed by RDY_EN, not by ARM: its latch is held reset through the
* blanking, so a kick on OUTP/OUTN as a branch is selected and boosted cannot latch READY
* before the tone is up; RDY_EN falls with ARM, so READY still stays high until then.
* avelyn_core is what is drawn; each branch's PMOS load with its common-mode loop,
* the bias reference and the gates, detector and driver sit around it.
.subckt avelyn_osc_loops VDD VSS RA_P RA_N RB_P RB_N OUTP OUTN DRV IREF_H IREF_B IREF_D
+ D4 D3 D2 D1 D0 SEL_A SEL_B ARM RDY_EN READY CPA CNA GPA GNA CPB CNB GPB GNB
XC RA_P RA_N RB_P RB_N OUTP OUTN SA SNA BA SB SNB BB IREF_H IREF_B IREF_D D4 D3 D2 D1 D0
+ CPA CNA GPA GNA CPB CNB GPB GNB VSS avelyn_core
XLA RA_P RA_N SNA BNA VCMR IREF_H VDD VSS pmos_load
XLB RB_P RB_N SNB BNB VCMR IREF_H VDD VSS pmos_load
XR IREF_H IREF_B IREF_D VCMR VDD VSS bias_ref
XG SEL_A SEL_B ARM READY RDY_EN SA SNA BA BNA SB SNB BB BNB VDD VSS gate_drv
XD OUTP OUTN DET DREF IREF_H VDD VSS amp_det
XK DET DREF READY RDY_EN VDD VSS comp5t
XI OUTP OUTN DRV IREF_H VDD VSS drv_inv
XW OUTP OUTN SA SNA BA BNA SB SNB BB BNB IREF_H IREF_B IREF_D VCMR RA_P RA_N RB_P RB_N VSS
+ avelyn_wires
.ends avelyn_osc_loops

.subckt avelyn_osc VDD VSS RA_P RA_N RB_P RB_N OUTP OUTN DRV IREF_H IREF_B IREF_D
+ D4 D3 D2 D1 D0 SEL_A SEL_B ARM RDY_EN READY
XL VDD VSS RA_P RA_N RB_P RB_N OUTP OUTN DRV IREF_H IREF_B IREF_D D4 D3 D2 D1 D0
+ SEL_A SEL_B ARM RDY_EN READY GA_P GA_N GA_P GA_N GB_P GB_N GB_P GB_N avelyn_osc_loops
.ends avelyn_osc
