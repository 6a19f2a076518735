* amplitude: both tones settled at hold current (run with the locked row's mismatch samples)
*
* Run by `python3 benches/tranbench.py amplitude` (a command bench), which prepends the models,
* the cells, the levels above them and the seeded noise sources (sized from .noise), then runs
* benches/amplitude_post.py. Trapezoidal, 55 ps maximum step (20 points a cycle;
* benches/ringdown.spice shows the numerical Q at this step), 7 us simulated.
*
* The controller is not needed here: the bench drives SEL_A, SEL_B, ARM and RDY_EN through the
* controller's output buffers (benches/drive.spice), timed as the controller would time them,
* and gate_drv ends each boost on READY as in the product.
*   0.1 us   SEL_A, ARM: branch A starts from noise with its boost
*   0.22 us  RDY_EN (end of blanking, 4 clocks after ARM as the controller with blank = 3): READY
*            ends the boost; A settles at hold current
*   3.5 us   SEL_B rises; one clock (31.25 ns) later SEL_A falls and ARM rises again
*            (ARM fell at 3.45 us, so the latch in gate_drv is reset); RDY_EN 4 clocks after ARM
*   7.0 us   end. A is read over 3.0-3.5 us, B over 6.5-7.0 us (the final 0.5 us of each).
.include $ROOT/benches/common.spice
.include $ROOT/benches/drive.spice
.options method=trap
* reltol stays at its default 1e-3: 1e-4 cost 37% more time points and iterations for the same
* envelope (doc/design-notes.md, note 10)
.param tr=0.1n tck=31.25n

.include noise_a.inc
.include noise_b.inc

XDUT vdd 0 ra_p ra_n rb_p rb_n outp outn drv iref_h iref_b iref_d d4 d3 d2 d1 d0
+ sel_a sel_b arm rdy_en ready avelyn_osc
* the latches of gate_drv and comp5t start reset (Q low, READY low), as before an enable
.nodeset v(xdut.xl.xg.q)=0 v(xdut.xl.xg.qb)={vdd} v(xdut.xl.xk.y)=0 v(xdut.xl.xk.yb)={vdd}
+ v(ready)=0
XLOAD drv vddn 0 drv_load
XRRDY ready ready_c vddl 0 ctrl_rx

VSELA sel_a_c 0 pwl(0 0 0.1u 0 '0.1u+tr' {vdd} '3.5u+tck' {vdd} '3.5u+tck+tr' 0)
VSELB sel_b_c 0 pwl(0 0 3.5u 0 '3.5u+tr' {vdd})
VARM arm_c 0 pwl(0 0 0.1u 0 '0.1u+tr' {vdd} 3.45u {vdd} '3.45u+tr' 0 '3.5u+tck' 0 '3.5u+tck+tr' {vdd})
VREN rdy_en_c 0 pwl(0 0 '0.1u+4*tck' 0 '0.1u+4*tck+tr' {vdd} 3.45u {vdd} '3.45u+tr' 0 '3.5u+5*tck' 0
+ '3.5u+5*tck+tr' {vdd})
XBSELA sel_a_c sel_a vddl 0 ctrl_out
XBSELB sel_b_c sel_b vddl 0 ctrl_out
XBARM arm_c arm vddl 0 ctrl_out
XBREN rdy_en_c rdy_en vddl 0 ctrl_out

.save v(outp) v(outn) v(ready)
.tran 55p 7u 0 55p
.control
run
set filetype=binary
write amplitude.raw
.endc
.end
