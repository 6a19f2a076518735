* model_seed: the seed that the overlap clock leaves in resonator B
.include $ROOT/benches/supply.spice
.include $ROOT/benches/drive.spice
.options method=trap
@PARAMS@

XDUT vdd 0 ra_p ra_n rb_p rb_n outp outn drv iref_h iref_b iref_d d4 d3 d2 d1 d0
+ sel_a sel_b arm rdy_en ready avelyn_osc
.nodeset v(xdut.xl.xg.q)=0 v(xdut.xl.xg.qb)={vdd} v(xdut.xl.xk.y)=0 v(xdut.xl.xk.yb)={vdd}
+ v(ready)=0
XLOAD drv vddn 0 drv_load
XRRDY ready ready_c vddl 0 ctrl_rx
XRB rb_p rb_n resonator_b

* TANK A
* A block run for the model, driven as the sweep's forced amplitudes are: no start-up is read
* from it, and the oscillator's own start-up benches start from noise.
* Resonator A itself, pumped up to the hold amplitude by a sine current that stops before the
* overlap: during the overlap B's pads load A through two on switches, and A's motional current
* falls within the clock (a current source in its place held A's pads and gave 14-31% more seed)
XRA ra_p ra_n resonator_a
BPUMP ra_p ra_n I = sin(2*pi*f_drive*time) * @AMPLITUDE@

* CONTROLLER OUTPUTS
* A at hold from the start; B selected at t_sel and A dropped one clock later, as in the
* overlap clock; ARM stays low, so the seed is read from B's drains before any hold growth adds
* to it
VSELA sel_a_c 0 pwl(0 {vdd} 't_sel+tck' {vdd} 't_sel+tck+0.1n' 0)
VSELB sel_b_c 0 pwl(0 0 t_sel 0 't_sel+0.1n' {vdd})
VARM arm_c 0 0
VREN rdy_en_c 0 0
XBSELA sel_a_c sel_a vddl 0 ctrl_out
XBSELB sel_b_c sel_b vddl 0 ctrl_out
XBARM arm_c arm vddl 0 ctrl_out
XBREN rdy_en_c rdy_en vddl 0 ctrl_out

.save v(rb_p) v(rb_n) v(ra_p) v(ra_n)
.control
tran 55p @TSTOP@ 0 55p
set filetype=binary
write model_seed.raw
.endc
.end
