* avelyn_osc: the whole analog circuit of Avelyn

* OPEN-LOOP VIEW
* Each branch's cross-coupling is brought out (CPx/CNx the coupling capacitors' gate ends, GPx/GNx
* the pair's gates), so the stability bench can open one loop with the rest of the circuit in place.
* comp5t is armed by RDY_EN rather than ARM, so its latch stays reset through the blanking and a
* kick on OUTP/OUTN as a branch is selected cannot end the boost before the tone is up.
.subckt avelyn_osc_loops VDD VSS RA_P RA_N RB_P RB_N OUTP OUTN DRV IREF_H IREF_B IREF_D
+ D4 D3 D2 D1 D0 SEL_A SEL_B ARM RDY_EN READY CPA CNA GPA GNA CPB CNB GPB GNB
XC RA_P RA_N RB_P RB_N OUTP OUTN SA SNA BA SB SNB BB IREF_H IREF_B IREF_D D4 D3 D2 D1 D0
+ CPA CNA GPA GNA CPB CNB GPB GNB VSS avelyn_core
XLA RA_P RA_N SNA BNA VCMR IREF_H VDD VSS pmos_load
XLB RB_P RB_N SNB BNB VCMR IREF_H VDD VSS pmos_load
XR IREF_H IREF_B IREF_D VCMR VDD VSS bias_ref
XG SEL_A SEL_B ARM READY RDY_EN SA SNA BA BNA SB SNB BB BNB VDD VSS gate_drv
XD OUTP OUTN DET DREF IREF_H VDD VSS amp_det
XK DET DREF READY RDY_EN IREF_H VDD VSS comp5t
XI OUTP OUTN DRV IREF_H VDD VSS drv_inv
XO OUTP OUTN VCMR VSS out_keep
XW OUTP OUTN SA SNA BA BNA SB SNB BB BNB IREF_H IREF_B IREF_D VCMR RA_P RA_N RB_P RB_N VSS
+ avelyn_wires
.ends avelyn_osc_loops

* THE IP
.subckt avelyn_osc VDD VSS RA_P RA_N RB_P RB_N OUTP OUTN DRV IREF_H IREF_B IREF_D
+ D4 D3 D2 D1 D0 SEL_A SEL_B ARM RDY_EN READY
XL VDD VSS RA_P RA_N RB_P RB_N OUTP OUTN DRV IREF_H IREF_B IREF_D D4 D3 D2 D1 D0
+ SEL_A SEL_B ARM RDY_EN READY GA_P GA_N GA_P GA_N GB_P GB_N GB_P GB_N avelyn_osc_loops
.ends avelyn_osc
