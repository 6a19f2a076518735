* ook: OOK on branch B, a '1' after a long '0', a '0', then a '1' after a short '0'
.include $ROOT/benches/common.spice
.include $ROOT/benches/drive.spice
.options method=trap
.param t_en=0.1u t1=0.3u t0=2.3u t2=3.6u tph=7.8125n tr=1n
* A '1' gets 1.5 us to settle and its 0.5 us final window; a '0' 1.3 us, as the output then keeps
* only what the open switch couples from the tank, decaying at the tank's own rate.

* seeded noise across each resonator (tranbench writes these, sized from .noise)
.include noise_a.inc
.include noise_b.inc

* the operating point has every select open, as a '0' of any length leaves the outputs
XDUT vdd 0 ra_p ra_n rb_p rb_n outp outn drv iref_h iref_b iref_d d4 d3 d2 d1 d0
+ sel_a sel_b arm rdy_en ready avelyn_osc
* the latches of gate_drv and comp5t start reset (Q low, READY low), as before an enable
.nodeset v(xdut.xl.xg.q)=0 v(xdut.xl.xg.qb)={vdd} v(xdut.xl.xk.y)=0 v(xdut.xl.xk.yb)={vdd}
+ v(ready)=0
XLOAD drv vddn 0 drv_load

* bench clock, reset, enable and data, straight into the controller's bridge: the host's pins
* and the controller's input buffers are digital, on VDDL, and no figure reads them; simulated
* they cost about 10% of the run (doc/design-notes.md, note 52). READY keeps its pin and buffer,
* the load on the IP's output.
VHI hi 0 {vdd}
VLO lo 0 0
VCLK clk 0 pulse(0 {vdd} 0 {tr} {tr} '15.625n-tr' 31.25n)
VRST rst_n 0 pwl(0 0 50n 0 '50n+tr' {vdd})
* EN at 0.1 us in OOK with DATA low changes nothing at the IP; edge k is moved by k tph, so the
* three edges meet the synchroniser at three phases of the clock
VEN en 0 pwl(0 0 {t_en} 0 't_en+tr' {vdd})
VDATA data 0 pwl(0 0 't1+1*tph' 0 't1+1*tph+tr' {vdd} 't0+2*tph' {vdd} 't0+2*tph+tr' 0
+ 't2+3*tph' 0 't2+3*tph+tr' {vdd})

XRRDY ready ready_c vddl 0 ctrl_rx

.model a2d adc_bridge(in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p)
* d_in = clk rst_n en data ready limit[5:0] blank[2:0] mode ook_tone; limit = 48 = 110000,
* blank = 2 = 010, OOK on branch B
AADC [clk rst_n en data ready_c hi hi lo lo lo lo lo hi lo hi hi]
+ [d_clk d_rst_n d_en d_data d_ready d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_b2 d_b1 d_b0 d_mode d_tone] a2d
ACTRL [d_clk d_rst_n d_en d_data d_ready d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_b2 d_b1 d_b0 d_mode d_tone]
+ [d_sel_a d_sel_b d_arm d_ready_en] ctrl
.model ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/boost_ctrl_cosim.vvp"] delay=100p)
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef=0.6 t_rise=100p t_fall=100p)
ADAC [d_sel_a d_sel_b d_arm d_ready_en] [sel_a_c sel_b_c arm_c rdy_en_c] d2a

* controller outputs to the IP through its output buffers
XBSELA sel_a_c sel_a vddl 0 ctrl_out
XBSELB sel_b_c sel_b vddl 0 ctrl_out
XBARM arm_c arm vddl 0 ctrl_out
XBREN rdy_en_c rdy_en vddl 0 ctrl_out

.save v(outp) v(outn) v(data) v(en) v(arm) v(ready) v(rdy_en) v(sel_a) v(sel_b) v(drv)
+ v(xdut.xl.bb)
.tran 55p 5.63u 0 55p
.control
run
set filetype=binary
write ook.raw
.endc
.end
