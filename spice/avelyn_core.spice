* avelyn_core: the drawn core of Avelyn: both branches, their select switches and the bias
* reference (hand-written SPICE above the xschem leaves).
*
* Branch A is the space tone (data 0, resonator A on RA_P/RA_N), branch B the mark tone (data 1).
* The bench references enter at IREF_H, IREF_B, IREF_D, which are the bias rails themselves
* (diode-connected in bias_ref). The gate-drive signals come from gate_drv: SA/SNA select A and
* enable its hold tail, BA/BNA boost it; likewise for B. The loop ports (CPx/CNx coupling side,
* GPx/GNx pair gates) are joined one level up, in avelyn_osc.
.subckt avelyn_core RA_P RA_N RB_P RB_N OUTP OUTN SA SNA BA BNA SB SNB BB BNB IREF_H IREF_B IREF_D
+ D4 D3 D2 D1 D0 CPA CNA GPA GNA CPB CNB GPB GNB VDD VSS
XA RA_P RA_N CPA CNA GPA GNA OUTP OUTN SA SNA BA BNA IREF_H IREF_B IREF_D D4 D3 D2 D1 D0 VDD VSS
+ avelyn_branch
XB RB_P RB_N CPB CNB GPB GNB OUTP OUTN SB SNB BB BNB IREF_H IREF_B IREF_D D4 D3 D2 D1 D0 VDD VSS
+ avelyn_branch
XR IREF_H IREF_B IREF_D VSS bias_ref
.ends avelyn_core
