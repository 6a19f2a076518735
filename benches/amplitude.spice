* amplitude: both tones settled at hold current, the cold start of A and the switch to B
.include $ROOT/benches/common.spice
.include $ROOT/benches/drive.spice
.options method=trap
* reltol stays at its default 1e-3: 1e-4 cost 37% more time points and iterations for the same
* envelope (doc/design-notes.md, note 10)
.param tr=0.1n tck=31.25n t_a=0.1u t_b=2.3u
* After a boost the hold amplitude settles with a time constant of 0.3-0.55 us (the pattern
* bench's settle_tau figures). Each tone's final window is the specification's 0.5 us before the
* next edge: A's ends 2.2 us after its select, B's 1.3 us after its own (the run's end), each
* starting at least 0.3 us after the latest settling of the 32 samples; they read within 1.3% of
* windows 0.2 us later (doc/design-notes.md, note 52).
.csparam t_a={t_a} t_b={t_b} tck={tck}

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
* cold start of A at t_a; at t_b B is selected, A drops one clock later as ARM rises again
VSELA sel_a_c 0 pwl(0 0 {t_a} 0 't_a+tr' {vdd} 't_b+tck' {vdd} 't_b+tck+tr' 0)
VSELB sel_b_c 0 pwl(0 0 {t_b} 0 't_b+tr' {vdd})
* ARM falls 50 ns before the switch (the controller's clean-up after READY)
VARM arm_c 0 pwl(0 0 {t_a} 0 't_a+tr' {vdd} 't_b-50n' {vdd} 't_b-50n+tr' 0 't_b+tck' 0
+ 't_b+tck+tr' {vdd})
* blanking: RDY_EN three clocks after ARM (blank = 2)
VREN rdy_en_c 0 pwl(0 0 't_a+3*tck' 0 't_a+3*tck+tr' {vdd} 't_b-50n' {vdd} 't_b-50n+tr' 0
+ 't_b+4*tck' 0 't_b+4*tck+tr' {vdd})
XBSELA sel_a_c sel_a vddl 0 ctrl_out
XBSELB sel_b_c sel_b vddl 0 ctrl_out
XBARM arm_c arm vddl 0 ctrl_out
XBREN rdy_en_c rdy_en vddl 0 ctrl_out

.save v(outp) v(outn) v(ready)
.tran 55p 3.6u 0 55p
.control
run
set filetype=binary
write amplitude.raw
print t_a t_b tck > amplitude_params.txt
.endc
.end
