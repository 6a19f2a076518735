* pattern: enable, then 250 kb/s alternating data, the whole circuit with its controller
*
* Run by `python3 benches/tranbench.py pattern` (a command bench of signoff/avelyn.toml), which
* prepends the models, the cells, the levels above them and the seeded noise sources, then
* runs benches/pattern_post.py on the raw file. Trapezoidal integration, 55 ps maximum step
* (20 points a cycle); only the nodes the post script reads are saved.
*
* Sequence: EN rises at 0.2 us with DATA = 0 (space tone, branch A): the cold start from noise.
* DATA then alternates every 4 us (250 kb/s); since 4 us is exactly 128 periods of the 32 MHz
* clock, edge k is moved by k x 7.8125 ns so the four edges meet the synchroniser at four
* different phases of the clock . The run ends 20 us after t = 0.
*
* Controller: rtl/boost_ctrl.sv in Icarus through d_cosim (build/rtl/boost_ctrl_cosim.vvp, made
* by `make rtl`), limit = 48 clocks (1.5 us), blank = 3: RDY_EN 4 clocks (125 ns) after ARM,
* past the common-mode transients of select and boost; a longer blanking let the boost run on
* past READY at typical and fast_cold (design note 23).
* Clock, reset, enable and data reach the controller through 500 ohm sources with 1 ns edges,
* and its outputs reach the IP through the kit's buffers on a supply of their own
* (benches/drive.spice); DRV drives the driver's next stage.
.include $ROOT/benches/common.spice
.include $ROOT/benches/drive.spice
.options method=trap
* reltol stays at its default 1e-3: 1e-4 cost 37% more time points and iterations for the same
* envelope (doc/design-notes.md, note 10)
.param t_en=0.2u tb=4u tph=7.8125n tr=1n

* seeded noise across each resonator (tranbench writes these, sized from .noise)
.include noise_a.inc
.include noise_b.inc

XDUT vdd 0 ra_p ra_n rb_p rb_n outp outn drv iref_h iref_b iref_d d4 d3 d2 d1 d0
+ sel_a sel_b arm rdy_en ready avelyn_osc
* the latches of gate_drv and comp5t start reset (Q low, READY low), as before an enable
.nodeset v(xdut.xl.xg.q)=0 v(xdut.xl.xg.qb)={vdd} v(xdut.xl.xk.y)=0 v(xdut.xl.xk.yb)={vdd}
+ v(ready)=0
XLOAD drv vddn 0 drv_load

* bench clock, reset, enable and data, through the pins into the controller's input buffers
VHI hi 0 {vdd}
VLO lo 0 0
VCLK clk_s 0 pulse(0 {vdd} 0 {tr} {tr} '15.625n-tr' 31.25n)
VRST rst_n_s 0 pwl(0 0 50n 0 '50n+tr' {vdd})
VEN en_s 0 pwl(0 0 {t_en} 0 't_en+tr' {vdd})
VDATA data_s 0 pwl(0 0 '1*tb+1*tph' 0 '1*tb+1*tph+tr' {vdd} '2*tb+2*tph' {vdd} '2*tb+2*tph+tr' 0
+ '3*tb+3*tph' 0 '3*tb+3*tph+tr' {vdd} '4*tb+4*tph' {vdd} '4*tb+4*tph+tr' 0)

XSCLK clk_s clk clk_c vddl 0 ctrl_src
XSRST rst_n_s rst_n rst_n_c vddl 0 ctrl_src
XSEN en_s en en_c vddl 0 ctrl_src
XSDATA data_s data data_c vddl 0 ctrl_src
XRRDY ready ready_c vddl 0 ctrl_rx

.model a2d adc_bridge(in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p)
* d_in = clk rst_n en data ready limit[5:0] blank[2:0]; limit = 48 = 110000, blank = 3 = 011
AADC [clk_c rst_n_c en_c data_c ready_c hi hi lo lo lo lo lo hi hi]
+ [d_clk d_rst_n d_en d_data d_ready d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_b2 d_b1 d_b0] a2d
ACTRL [d_clk d_rst_n d_en d_data d_ready d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_b2 d_b1 d_b0]
+ [d_sel_a d_sel_b d_arm d_ready_en] ctrl
.model ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/boost_ctrl_cosim.vvp"] delay=100p)
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef=0.6 t_rise=100p t_fall=100p)
ADAC [d_sel_a d_sel_b d_arm d_ready_en] [sel_a_c sel_b_c arm_c rdy_en_c] d2a

* controller outputs to the IP through its output buffers
XBSELA sel_a_c sel_a vddl 0 ctrl_out
XBSELB sel_b_c sel_b vddl 0 ctrl_out
XBARM arm_c arm vddl 0 ctrl_out
XBREN rdy_en_c rdy_en vddl 0 ctrl_out

.save v(outp) v(outn) v(ra_p) v(ra_n) v(rb_p) v(rb_n) v(data) v(en) v(arm) v(ready) v(rdy_en)
+ v(sel_a) v(sel_b) v(drv) v(xdut.xl.ba) v(xdut.xl.bb)
+ v(xdut.xl.xla.cm) v(xdut.xl.xlb.cm)
+ v(xdut.xl.xc.xta_hp) v(xdut.xl.xc.xta_hn) v(xdut.xl.xc.xta_bp) v(xdut.xl.xc.xta_bn)
+ v(xdut.xl.xc.xtb_hp) v(xdut.xl.xc.xtb_hn) v(xdut.xl.xc.xtb_bp) v(xdut.xl.xc.xtb_bn)
+ i(vdd)
.tran 55p 20u 0 55p
.control
run
set filetype=binary
write pattern.raw
.endc
.end
