* avelyn_core: what is drawn: both branches' pairs with their MIM coupling, degeneration banks,
* tails with their boost devices, and select switches
*
* Branch A is the space tone (data 0, resonator A on RA_P/RA_N), branch B the mark tone (data 1).
* SA/SNA select branch A (hold tail and switch), BA boosts its tail; likewise for B. VBH, VBB
* and VBD are the bias rails from bias_ref. The coupling capacitors' gate ends (CPx/CNx) and
* the pair's gates (GPx/GNx) are pins of their own, joined one level up in avelyn_osc.
.subckt avelyn_core RA_P RA_N RB_P RB_N OUTP OUTN SA SNA BA SB SNB BB VBH VBB VBD
+ D4 D3 D2 D1 D0 CPA CNA GPA GNA CPB CNB GPB GNB VSS
* BRANCH A
XPA RA_P RA_N GPA GNA A_SP A_SN VSS xcp_pair
XCA RA_P RA_N CPA CNA VBD VSS xc_couple
XDA A_SP A_SN D4 D3 D2 D1 D0 VSS degen_bank
XTA A_SP A_SN SA BA VBH VBB VSS split_tail
XSA RA_P RA_N OUTP OUTN SA SNA VSS sel_switch
* BRANCH B
XPB RB_P RB_N GPB GNB B_SP B_SN VSS xcp_pair
XCB RB_P RB_N CPB CNB VBD VSS xc_couple
XDB B_SP B_SN D4 D3 D2 D1 D0 VSS degen_bank
XTB B_SP B_SN SB BB VBH VBB VSS split_tail
XSB RB_P RB_N OUTP OUTN SB SNB VSS sel_switch
.ends avelyn_core
