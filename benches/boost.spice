* boost: one data edge (A to B) with the boost and without it, typical corner
.include $ROOT/benches/common.spice
.include $ROOT/benches/drive.spice
.options method=trap
* reltol stays at its default 1e-3: 1e-4 cost 37% more time points and iterations for the same
* envelope (doc/design-notes.md, note 10)
.param tr=0.1n tck=31.25n te=2u boost_on=1

.include noise_a.inc
.include noise_b.inc

XDUT vdd 0 ra_p ra_n rb_p rb_n outp outn drv iref_h iref_b iref_d d4 d3 d2 d1 d0
+ sel_a sel_b arm rdy_en ready avelyn_osc
* the latches of gate_drv and comp5t start reset (Q low, READY low), as before an enable
.nodeset v(xdut.xl.xg.q)=0 v(xdut.xl.xg.qb)={vdd} v(xdut.xl.xk.y)=0 v(xdut.xl.xk.yb)={vdd}
+ v(ready)=0
XLOAD drv vddn 0 drv_load
XRRDY ready ready_c vddl 0 ctrl_rx

* CONTROLLER OUTPUTS, TIMED AS BOOST_CTRL TIMES THEM
* cold start of A at 0.1 us; the data edge at te: B selected, A dropped one clock later as ARM
* rises again (boosted run only), RDY_EN three clocks after ARM (blank = 2)
VSELA sel_a_c 0 pwl(0 0 0.1u 0 '0.1u+tr' {vdd} 'te+tck' {vdd} 'te+tck+tr' 0)
VSELB sel_b_c 0 pwl(0 0 te 0 'te+tr' {vdd})
VARM arm_c 0 pwl(0 0 0.1u 0 '0.1u+tr' {vdd} 'te-50n' {vdd} 'te-50n+tr' 0 'te+tck' 0
+ 'te+tck+tr' {vdd*boost_on})
VREN rdy_en_c 0 pwl(0 0 '0.1u+3*tck' 0 '0.1u+3*tck+tr' {vdd} 'te-50n' {vdd} 'te-50n+tr' 0 'te+4*tck' 0
+ 'te+4*tck+tr' {vdd*boost_on})
XBSELA sel_a_c sel_a vddl 0 ctrl_out
XBSELB sel_b_c sel_b vddl 0 ctrl_out
XBARM arm_c arm vddl 0 ctrl_out
XBREN rdy_en_c rdy_en vddl 0 ctrl_out

.save v(outp) v(outn)
* the hold-only build-up settles in about 1.5 us at typical: its run ends 4 us after the edge
.control
tran 55p 4u 0 55p
set filetype=binary
write boost_on.raw
alterparam boost_on=0
reset
tran 55p 6u 0 55p
write boost_off.raw
.endc
.end
