* avelyn_core: both branches, their select switches and the bias reference
*
* Branch A is the space tone (data 0, resonator A on RA_P/RA_N), branch B the mark tone (data 1).
* The bench references enter at IREF_H, IREF_B and IREF_D, which are the bias rails themselves
* (diode-connected in bias_ref). SA/SNA select branch A and enable its hold tail and hold load
* leg, BA/BNA boost it; likewise for B. The loop ports are joined one level up, in avelyn_osc.
.subckt avelyn_core RA_P RA_N RB_P RB_N OUTP OUTN SA SNA BA BNA SB SNB BB BNB IREF_H IREF_B IREF_D
+ D4 D3 D2 D1 D0 CPA CNA GPA GNA CPB CNB GPB GNB VDD VSS
XA RA_P RA_N CPA CNA GPA GNA OUTP OUTN SA SNA BA BNA IREF_H IREF_B IREF_D VCMR D4 D3 D2 D1 D0
+ VDD VSS avelyn_branch
XB RB_P RB_N CPB CNB GPB GNB OUTP OUTN SB SNB BB BNB IREF_H IREF_B IREF_D VCMR D4 D3 D2 D1 D0
+ VDD VSS avelyn_branch
XR IREF_H IREF_B IREF_D VCMR VDD VSS bias_ref
.ends avelyn_core
