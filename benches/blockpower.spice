* blockpower: supply current of each block, one cold start of branch A then hold
.include $ROOT/benches/common.spice
.include $ROOT/benches/drive.spice
.options method=trap
.param tr=0.1n tck=31.25n

.include noise_a.inc
.include noise_b.inc

* BLOCK SUPPLIES
VDDA vdd_a 0 {vdd}
VDDB vdd_b 0 {vdd}
VDDR vdd_r 0 {vdd}
VDDG vdd_g 0 {vdd}
VDDD vdd_d 0 {vdd}
VDDK vdd_k 0 {vdd}
VDDI vdd_i 0 {vdd}

* AVELYN_OSC_LOOPS, A SUPPLY A BLOCK
* A copy of avelyn_osc_loops' instances: a port changed there must be changed here too.
* The core draws no supply of its own: each branch's tails, pair and switches take their current
* through that branch's load, so VDDA and VDDB carry the branch with its common-mode loop.
.subckt power_osc_loops VDDA VDDB VDDR VDDG VDDD VDDK VDDI VSS RA_P RA_N RB_P RB_N OUTP OUTN DRV
+ IREF_H IREF_B IREF_D D4 D3 D2 D1 D0 SEL_A SEL_B ARM RDY_EN READY
XC RA_P RA_N RB_P RB_N OUTP OUTN SA SNA BA SB SNB BB IREF_H IREF_B IREF_D D4 D3 D2 D1 D0
+ GA_P GA_N GA_P GA_N GB_P GB_N GB_P GB_N VSS avelyn_core
XLA RA_P RA_N SNA BNA VCMR IREF_H VDDA VSS pmos_load
XLB RB_P RB_N SNB BNB VCMR IREF_H VDDB VSS pmos_load
XR IREF_H IREF_B IREF_D VCMR VDDR VSS bias_ref
XG SEL_A SEL_B ARM READY RDY_EN SA SNA BA BNA SB SNB BB BNB VDDG VSS gate_drv
XD OUTP OUTN DET DREF IREF_H VDDD VSS amp_det
XK DET DREF READY RDY_EN IREF_H VDDK VSS comp5t
XI OUTP OUTN DRV IREF_H VDDI VSS drv_inv
XO OUTP OUTN VCMR VSS out_keep
XW OUTP OUTN SA SNA BA BNA SB SNB BB BNB IREF_H IREF_B IREF_D VCMR RA_P RA_N RB_P RB_N VSS
+ avelyn_wires
.ends power_osc_loops

* one level more, so that node names match those of avelyn_osc in tranbench's state check
.subckt power_osc VDDA VDDB VDDR VDDG VDDD VDDK VDDI VSS RA_P RA_N RB_P RB_N OUTP OUTN DRV
+ IREF_H IREF_B IREF_D D4 D3 D2 D1 D0 SEL_A SEL_B ARM RDY_EN READY
XL VDDA VDDB VDDR VDDG VDDD VDDK VDDI VSS RA_P RA_N RB_P RB_N OUTP OUTN DRV
+ IREF_H IREF_B IREF_D D4 D3 D2 D1 D0 SEL_A SEL_B ARM RDY_EN READY power_osc_loops
.ends power_osc

XDUT vdd_a vdd_b vdd_r vdd_g vdd_d vdd_k vdd_i 0 ra_p ra_n rb_p rb_n outp outn drv
+ iref_h iref_b iref_d d4 d3 d2 d1 d0 sel_a sel_b arm rdy_en ready power_osc
* the latches of gate_drv and comp5t start reset (Q low, READY low), as before an enable
.nodeset v(xdut.xl.xg.q)=0 v(xdut.xl.xg.qb)={vdd} v(xdut.xl.xk.y)=0 v(xdut.xl.xk.yb)={vdd}
+ v(ready)=0

* LOADS AND DRIVE
XLOAD drv vddn 0 drv_load
XRRDY ready ready_c vddl 0 ctrl_rx
* idle until 0.1 us, then the cold start of A; RDY_EN three clocks after ARM (blank = 2);
* ARM and RDY_EN fall at 1.5 us as the controller's clean-up; hold read over 2.0-2.5 us
VSELA sel_a_c 0 pwl(0 0 0.1u 0 '0.1u+tr' {vdd})
VSELB sel_b_c 0 0
VARM arm_c 0 pwl(0 0 0.1u 0 '0.1u+tr' {vdd} 1.5u {vdd} '1.5u+tr' 0)
VREN rdy_en_c 0 pwl(0 0 '0.1u+3*tck' 0 '0.1u+3*tck+tr' {vdd} 1.5u {vdd} '1.5u+tr' 0)
XBSELA sel_a_c sel_a vddl 0 ctrl_out
XBSELB sel_b_c sel_b vddl 0 ctrl_out
XBARM arm_c arm vddl 0 ctrl_out
XBREN rdy_en_c rdy_en vddl 0 ctrl_out

.save v(outp) v(outn) v(arm) v(xdut.xl.ba) v(drv) i(vdd) i(vdda) i(vddb) i(vddr) i(vddg) i(vddd) i(vddk)
+ i(vddi) i(vddl) i(vddn)
.tran 55p 2.5u 0 55p
.control
run
set filetype=binary
write blockpower.raw
.endc
.end
