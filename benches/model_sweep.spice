* model_sweep: branch B's admittance at its drains against drive amplitude, hold and boost bias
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
XRA ra_p ra_n resonator_a
* added to the boost reference for the boost-current sweep (0 for the design)
IREFBX vdd iref_b {irefb_extra}

* DRIVE
* Resonator B replaced by a differential sine, so the drains' common mode stays with the load's
* loop. The amplitude ramps by about 1.4 mV a cycle, so each window of a few cycles is a
* describing-function point of the core at that amplitude.
VDRVI rb_p xdrv 0
* the amplitude's ramps, filled in as literal points (B-source pwl() takes no parameters, and
* only after the sine): 0 until t_h0, a_hold_max at t_h1, 0 again 2 ns later and until t_b0,
* a_max at t_b1, then a_end from 20 ns later
BDRV xdrv rb_n V = sin(2*pi*f_drive*time) * @AMPLITUDE@

* CONTROLLER OUTPUTS
* B selected throughout. Hold ramp: ARM low, RDY_EN high arms the comparator, so READY marks the
* threshold. Boost ramp: RDY_EN low, ARM high, the boost on whatever READY does. Boost end
* (design run only): the amplitude held above the threshold, RDY_EN rises at t_off and READY
* ends the boost in gate_drv, and the core's recovery is read at that amplitude.
VSELA sel_a_c 0 0
VSELB sel_b_c 0 {vdd}
VARM arm_c 0 pwl(0 0 t_arm 0 't_arm+0.1n' {vdd})
VREN rdy_en_c 0 pwl(0 0 t_ren 0 't_ren+0.1n' {vdd*ren_on} t_h1 {vdd*ren_on} 't_h1+0.1n' 0
+ {t_off} 0 't_off+0.1n' {vdd*ren_on})
XBSELA sel_a_c sel_a vddl 0 ctrl_out
XBSELB sel_b_c sel_b vddl 0 ctrl_out
XBARM arm_c arm vddl 0 ctrl_out
XBREN rdy_en_c rdy_en vddl 0 ctrl_out

.save v(rb_p) v(rb_n) v(outp) v(outn) i(vdrvi) i(vdd) v(ready) v(xdut.xl.det) v(xdut.xl.dref)
+ v(xdut.xl.bb)
.control
tran 55p @TSTOP@ 0 55p
set filetype=binary
write @RAW@
.endc
.end
