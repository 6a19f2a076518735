* boost: one FSK edge (A to B) with the boost and without it; prints t_ratio
*
* Run by `python3 benches/tranbench.py boost` (a command bench), which prepends the models, the
* cells, the levels above them and the seeded noise sources, then runs benches/boost_post.py.
* Trapezoidal, 55 ps maximum step. The bench drives SEL_A, SEL_B, ARM and RDY_EN through the
* controller's output buffers (benches/drive.spice), timed as the controller times them
* (one-clock select overlap, ARM after it, RDY_EN blank + 1 = 4 clocks after ARM, blank = 3);
* gate_drv ends the boost on READY as in the product. Times run from SEL_B rising: the
* controller's synchroniser delay before it is the same with and without the boost.
*   0.1 us  SEL_A, ARM: A starts from noise with its boost (the same in both runs)
*   2.0 us  the data edge: SEL_B rises; one clock later SEL_A falls and, in the boosted run only,
*           ARM rises (it fell at 1.95 us); RDY_EN 4 clocks after ARM (blank = 3)
* Run 1 (boost_on = 1) ends at 4 us; run 2 (boost_on = 0, hold only) ends at 12 us, long enough
* for the hold-only build-up to settle. The seeded noise is the same in both runs.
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

VSELA sel_a_c 0 pwl(0 0 0.1u 0 '0.1u+tr' {vdd} 'te+tck' {vdd} 'te+tck+tr' 0)
VSELB sel_b_c 0 pwl(0 0 te 0 'te+tr' {vdd})
VARM arm_c 0 pwl(0 0 0.1u 0 '0.1u+tr' {vdd} 'te-50n' {vdd} 'te-50n+tr' 0 'te+tck' 0
+ 'te+tck+tr' {vdd*boost_on})
VREN rdy_en_c 0 pwl(0 0 '0.1u+4*tck' 0 '0.1u+4*tck+tr' {vdd} 'te-50n' {vdd} 'te-50n+tr' 0 'te+5*tck' 0
+ 'te+5*tck+tr' {vdd*boost_on})
XBSELA sel_a_c sel_a vddl 0 ctrl_out
XBSELB sel_b_c sel_b vddl 0 ctrl_out
XBARM arm_c arm vddl 0 ctrl_out
XBREN rdy_en_c rdy_en vddl 0 ctrl_out

.save v(outp) v(outn)
.control
tran 55p 4u 0 55p
set filetype=binary
write boost_on.raw
alterparam boost_on=0
reset
tran 55p 12u 0 55p
write boost_off.raw
.endc
.end
