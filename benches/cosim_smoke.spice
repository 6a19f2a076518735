* cosim_smoke: boost_ctrl in ngspice through XSPICE d_cosim and Icarus Verilog
*
* Proves that the co-simulation runs: a 32 MHz clock and the asynchronous
* inputs are analog sources into adc_bridge, the controller runs in the
* d_cosim image build/rtl/boost_ctrl_cosim.vvp (make rtl), its outputs come
* back through dac_bridge as 0 / 1.2 V nodes.
*
* Sequence (limit = 10, blank = 2):
*   100 ns  rst_n high
*   200 ns  en high, data 0: cold start on A (select and arm together)
*   450 ns  ready pulse after ready_en: ready ending
*   710 ns  data 0 -> 1: overlap, arm on B
*   1010 ns ready pulse after ready_en: ready ending
*   1310 ns data 1 -> 0: overlap, arm on A, no ready: limit ending
* Edges of the inputs sit between clock edges.
*
* The sign-off tool replaces $ROOT by the project root. By hand, from the
* project root:
*   make -f mk/rtl.mk rtl
*   sed 's|\$ROOT|'"$PWD"'|g' benches/cosim_smoke.spice > build/rtl/cosim_smoke.spice
*   ngspice -b build/rtl/cosim_smoke.spice
*
* Printed: "name = number" lines, times in ns; a figure whose meas failed is
* not printed.

.param vdd = 1.2

* ---- analog stimulus ----
vhi   hi    0  {vdd}
vlo   lo    0  0
* 32 MHz: 31.25 ns period, 100 ps edges
vclk  clk   0  pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
vrst  rst_n 0  pwl(0 0 100n 0 100.1n {vdd})
ven   en    0  pwl(0 0 200n 0 200.1n {vdd})
vdata data  0  pwl(0 0 710n 0 710.1n {vdd} 1310n {vdd} 1310.1n 0)
vrdy  ready 0  pwl(0 0 450n 0 450.1n {vdd} 520n {vdd} 520.1n 0
+                 1010n 0 1010.1n {vdd} 1080n {vdd} 1080.1n 0)

* ---- analog to digital: one threshold, no unknown band (an x on clk
* would count as a second rising edge), 100 ps instead of the 1 ns default
.model a2d adc_bridge(in_low = 0.6 in_high = 0.6 rise_delay = 100p fall_delay = 100p)

* limit = 10 = 001010, blank = 2 = 010, MSB first; mode and ook_tone low (FSK)
aadc [clk rst_n en data ready lo lo hi lo hi lo lo hi lo lo lo]
+    [d_clk d_rst_n d_en d_data d_ready d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_b2 d_b1 d_b0 d_mode d_tone] a2d

* ---- the controller: boost_ctrl_cosim, one input and one output vector
* d_in  = clk rst_n en data ready limit[5:0] blank[2:0] mode ook_tone (FSK)
* d_out = sel_a sel_b arm ready_en
acosim [d_clk d_rst_n d_en d_data d_ready d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_b2 d_b1 d_b0 d_mode d_tone]
+      [d_sel_a d_sel_b d_arm d_ready_en] ctrl
.model ctrl d_cosim(simulation = "ivlng"
+                   sim_args = ["$ROOT/build/rtl/boost_ctrl_cosim.vvp"]
+                   delay = 100p)

* ---- digital to analog, 100 ps edges
.model d2a dac_bridge(out_low = 0 out_high = {vdd} out_undef = 0.6
+                     t_rise = 100p t_fall = 100p)
adac [d_sel_a d_sel_b d_arm d_ready_en] [sel_a sel_b arm ready_en] d2a

.options method = trap

.control
set num_threads = 1
tran 0.05n 2u 0 0.1n

* every figure starts at a sentinel; a failed meas leaves it there
let m_en_to_arm = -1
let m_cold_sel_to_arm = -1
let m_ready_en_after_arm = -1
let m_ready_to_arm_off = -1
let m_ready_en_off_vs_arm_off = -1
let m_data_to_sel = -1
let m_overlap = -1
let m_arm_after_sel = -1
let m_data_to_arm = -1
let m_overlap2 = -1
let m_arm_after_sel2 = -1
let m_arm_gap = -1
let m_limit_arm = -1

* cold start: en to arm, and select and arm in the same clock
meas tran m_en_to_arm trig v(en) val=0.6 rise=1 targ v(arm) val=0.6 rise=1 > /dev/null
meas tran m_cold_sel_to_arm trig v(sel_a) val=0.6 rise=1 targ v(arm) val=0.6 rise=1 > /dev/null
* blanking: ready_en blank+1 = 3 clocks after arm
meas tran m_ready_en_after_arm trig v(arm) val=0.6 rise=1 targ v(ready_en) val=0.6 rise=1 > /dev/null
* ready ending: ready to arm low, ready_en falls with arm
meas tran m_ready_to_arm_off trig v(ready) val=0.6 rise=1 targ v(arm) val=0.6 fall=1 > /dev/null
meas tran m_ready_en_off_vs_arm_off trig v(arm) val=0.6 fall=1 targ v(ready_en) val=0.6 fall=1 > /dev/null
* first data edge (A -> B): overlap of one clock, arm one clock after the new select
meas tran m_data_to_sel trig v(data) val=0.6 rise=1 targ v(sel_b) val=0.6 rise=1 > /dev/null
meas tran m_overlap trig v(sel_b) val=0.6 rise=1 targ v(sel_a) val=0.6 fall=1 > /dev/null
meas tran m_arm_after_sel trig v(sel_b) val=0.6 rise=1 targ v(arm) val=0.6 rise=2 > /dev/null
meas tran m_data_to_arm trig v(data) val=0.6 rise=1 targ v(arm) val=0.6 rise=2 > /dev/null
* second data edge (B -> A)
meas tran m_overlap2 trig v(sel_a) val=0.6 rise=2 targ v(sel_b) val=0.6 fall=1 > /dev/null
meas tran m_arm_after_sel2 trig v(sel_a) val=0.6 rise=2 targ v(arm) val=0.6 rise=3 > /dev/null
* arm low time between the second boost (ready ending) and the third
meas tran m_arm_gap trig v(arm) val=0.6 fall=2 targ v(arm) val=0.6 rise=3 > /dev/null
* limit ending: arm high for limit = 10 clocks
meas tran m_limit_arm trig v(arm) val=0.6 rise=3 targ v(arm) val=0.6 fall=3 > /dev/null

if m_en_to_arm > -0.5
  let en_to_arm_ns = m_en_to_arm * 1e9
  echo "en_to_arm_ns = $&en_to_arm_ns"
end
if m_cold_sel_to_arm > -0.5
  let cold_sel_to_arm_ns = m_cold_sel_to_arm * 1e9
  echo "cold_sel_to_arm_ns = $&cold_sel_to_arm_ns"
end
if m_ready_en_after_arm > -0.5
  let ready_en_after_arm_ns = m_ready_en_after_arm * 1e9
  echo "ready_en_after_arm_ns = $&ready_en_after_arm_ns"
end
if m_ready_to_arm_off > -0.5
  let ready_to_arm_off_ns = m_ready_to_arm_off * 1e9
  echo "ready_to_arm_off_ns = $&ready_to_arm_off_ns"
end
if m_ready_en_off_vs_arm_off > -0.5
  let ready_en_off_vs_arm_off_ns = m_ready_en_off_vs_arm_off * 1e9
  echo "ready_en_off_vs_arm_off_ns = $&ready_en_off_vs_arm_off_ns"
end
if m_data_to_sel > -0.5
  let data_to_sel_ns = m_data_to_sel * 1e9
  echo "data_to_sel_ns = $&data_to_sel_ns"
end
if m_overlap > -0.5
  let overlap_ns = m_overlap * 1e9
  echo "overlap_ns = $&overlap_ns"
end
if m_arm_after_sel > -0.5
  let arm_after_sel_ns = m_arm_after_sel * 1e9
  echo "arm_after_sel_ns = $&arm_after_sel_ns"
end
if m_data_to_arm > -0.5
  let data_to_arm_ns = m_data_to_arm * 1e9
  echo "data_to_arm_ns = $&data_to_arm_ns"
end
if m_overlap2 > -0.5
  let overlap2_ns = m_overlap2 * 1e9
  echo "overlap2_ns = $&overlap2_ns"
end
if m_arm_after_sel2 > -0.5
  let arm_after_sel2_ns = m_arm_after_sel2 * 1e9
  echo "arm_after_sel2_ns = $&arm_after_sel2_ns"
end
if m_arm_gap > -0.5
  let arm_gap_ns = m_arm_gap * 1e9
  echo "arm_gap_ns = $&arm_gap_ns"
end
if m_limit_arm > -0.5
  let limit_arm_ns = m_limit_arm * 1e9
  let limit_clocks = m_limit_arm / 31.25n
  echo "limit_arm_ns = $&limit_arm_ns"
  echo "limit_clocks = $&limit_clocks"
end
.endc

.end
