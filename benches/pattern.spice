* pattern: enable, then four data edges at 250 kb/s, the whole circuit with its controller
.include $ROOT/benches/common.spice
.include $ROOT/benches/drive.spice
.options method=trap
* reltol stays at its default 1e-3: 1e-4 cost 37% more time points and iterations for the same
* envelope (doc/design-notes.md, note 10)
.param t_en=0.2u tr=1n

* seeded noise across each resonator (tranbench writes these, sized from .noise)
.include noise_a.inc
.include noise_b.inc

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
VEN en 0 pwl(0 0 {t_en} 0 't_en+tr' {vdd})
* edge k at t1 + (k-1) tb + k tph (t1 = 2.5 us): four phases of the clock, the fourth on a rising
* edge
* DATA as a B-source: its edges set no breakpoints. As a PWL source, an edge at a clock edge
* put two breakpoints one rounding step apart (7 tb + 4 tph against 897 clock periods), and
* ngspice's step of a tenth of their gap did not advance time: "timestep too small" at the
* edge (doc/design-notes.md, note 45). The 1 ns ramp is still taken in 55 ps steps. A flat last
* point, as pwl() extrapolates its last slope.
BDATA data 0 V = {vdd}*pwl(time, 0,0, 2.5078125u,0, 2.5088125u,1, 6.515625u,1,
+ 6.516625u,0, 10.5234375u,0, 10.5244375u,1, 14.53125u,1,
+ 14.53225u,0, 20u,0)

XRRDY ready ready_c vddl 0 ctrl_rx

.model a2d adc_bridge(in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p)
* d_in = clk rst_n en data ready limit[5:0] blank[2:0] mode ook_tone; limit = 48 = 110000,
* blank = 2 = 010, FSK (mode 0)
AADC [clk rst_n en data ready_c hi hi lo lo lo lo lo hi lo lo lo]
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

.save v(outp) v(outn) v(ra_p) v(ra_n) v(rb_p) v(rb_n) v(data) v(en) v(arm) v(ready) v(rdy_en)
+ v(sel_a) v(sel_b) v(drv) v(xdut.xl.ba) v(xdut.xl.bb)
+ v(xdut.xl.xla.cm) v(xdut.xl.xlb.cm)
+ v(xdut.xl.xc.xta_hp) v(xdut.xl.xc.xta_hn) v(xdut.xl.xc.xta_bp) v(xdut.xl.xc.xta_bn)
+ v(xdut.xl.xc.xtb_hp) v(xdut.xl.xc.xtb_hn) v(xdut.xl.xc.xtb_bp) v(xdut.xl.xc.xtb_bn)
+ i(vdd)
.tran 55p 16.14u 0 55p
.control
run
set filetype=binary
write pattern.raw
.endc
.end
