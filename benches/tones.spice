* tones: one tone at hold bias, rung up by a short sine current, then ringing on its own
.include $ROOT/benches/common.spice
.include $ROOT/benches/drive.spice
.options method=trap
@PARAMS@

XDUT vdd 0 ra_p ra_n rb_p rb_n outp outn drv iref_h iref_b iref_d d4 d3 d2 d1 d0
+ sel_a sel_b arm rdy_en ready avelyn_osc
.nodeset v(xdut.xl.xg.q)=0 v(xdut.xl.xg.qb)={vdd} v(xdut.xl.xk.y)=0 v(xdut.xl.xk.yb)={vdd}
+ v(ready)=0
XLOAD drv vddn 0 drv_load
XRRDY ready ready_c vddl 0 ctrl_rx

* the selected tank's pads get a sine current at its tone as simulated at this step, up to
* t_pump, which brings it near its hold amplitude (model.py's seed run sizes it the same way);
* from t_pump it rings at hold bias alone
BPUMP @PADS@ I = sin(2*pi*f_drive*time) * @AMPLITUDE@

* CONTROLLER OUTPUTS: one branch selected from the start, ARM and RDY_EN low (hold bias only)
VSELA sel_a_c 0 {sela*vdd}
VSELB sel_b_c 0 {selb*vdd}
VARM arm_c 0 0
VREN rdy_en_c 0 0
XBSELA sel_a_c sel_a vddl 0 ctrl_out
XBSELB sel_b_c sel_b vddl 0 ctrl_out
XBARM arm_c arm vddl 0 ctrl_out
XBREN rdy_en_c rdy_en vddl 0 ctrl_out

.save v(outp) v(outn)
.control
tran @STEP@ @TSTOP@ 0 @STEP@
set filetype=binary
write @RAW@
.endc
.end
