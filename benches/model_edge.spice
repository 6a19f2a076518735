* model_edge: one FSK edge (A to B) of the whole circuit, for the model's comparison
.include $ROOT/benches/common.spice
.include $ROOT/benches/drive.spice
.options method=trap
@PARAMS@

.include noise_a.inc
.include noise_b.inc

XDUT vdd 0 ra_p ra_n rb_p rb_n outp outn drv iref_h iref_b iref_d d4 d3 d2 d1 d0
+ sel_a sel_b arm rdy_en ready avelyn_osc
.nodeset v(xdut.xl.xg.q)=0 v(xdut.xl.xg.qb)={vdd} v(xdut.xl.xk.y)=0 v(xdut.xl.xk.yb)={vdd}
+ v(ready)=0
XLOAD drv vddn 0 drv_load
XRRDY ready ready_c vddl 0 ctrl_rx

* CONTROLLER OUTPUTS, TIMED AS BOOST_CTRL TIMES THEM
* tone A from noise at 0.1 us; the clean-up 50 ns before te; at te B is selected, A dropped one
* clock later as ARM rises, RDY_EN blank + 1 clocks after ARM. The data edge itself lies a
* fraction of a clock before the synchroniser's third edge and is not simulated.
VSELA sel_a_c 0 pwl(0 0 0.1u 0 '0.1u+tr' {vdd} 'te+tck' {vdd} 'te+tck+tr' 0)
VSELB sel_b_c 0 pwl(0 0 te 0 'te+tr' {vdd})
VARM arm_c 0 pwl(0 0 0.1u 0 '0.1u+tr' {vdd} 'te-50n' {vdd} 'te-50n+tr' 0 'te+tck' 0
+ 'te+tck+tr' {vdd})
VREN rdy_en_c 0 pwl(0 0 '0.1u+(blank+1)*tck' 0 '0.1u+(blank+1)*tck+tr' {vdd} 'te-50n' {vdd}
+ 'te-50n+tr' 0 'te+(blank+2)*tck' 0 'te+(blank+2)*tck+tr' {vdd})
XBSELA sel_a_c sel_a vddl 0 ctrl_out
XBSELB sel_b_c sel_b vddl 0 ctrl_out
XBARM arm_c arm vddl 0 ctrl_out
XBREN rdy_en_c rdy_en vddl 0 ctrl_out

.save v(outp) v(outn) v(rb_p) v(rb_n) v(ready) v(xdut.xl.bb) i(vdd)
.control
tran 55p @TSTOP@ 0 55p
set filetype=binary
write model_edge.raw
.endc
.end
