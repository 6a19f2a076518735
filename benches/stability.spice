* stability: loop gain of each branch's differential loop, 1 kHz to 100 MHz, every code, hold and
* boost bias, the rest of the circuit connected
*
* Loop-breaking method: Middlebrook's double injection (R. D. Middlebrook, "Measurement of loop
* gain in feedback systems", 1975), differential. The loop of each branch is opened where the
* MIM cross-coupling meets the pair's gates: avelyn_osc_loops brings out CPx/CNx (the coupling
* capacitors' gate ends, the driving side) and GPx/GNx (the pair's gates, the loaded side). Here
* they are joined by 0 V sources VZP/VZN (so the DC bias and every load stay as in the product)
* and two AC runs are made:
*   voltage injection, +vz/-vz in VZP/VZN:   T_v = -v_dm(CP) / v_dm(GP)
*   current injection, +iz/-iz into GP/GN:   T_i = -i_y / i_x, with i_x the current from the
*       junction into the pair's gates and i_y the current from the coupling side into it
*   T = (T_v T_i - 1) / (T_v + T_i + 2)
* which is the return ratio of the loop whatever the impedances at the break. The figure is the
* largest |T| in dB from 1 kHz to 100 MHz (the oscillation itself, near 914 MHz, lies above).
* The other branch's loop stays closed (0 V sources with no AC).
*
* What the figure is: with both gates broken at once and a differential injection, T is the
* return ratio of the differential loop, i.e. the half circuit's gain A from one gate to the
* other side's gate. The ring gain around a single break (one gate only) is about A^2, so this
* figure is the stricter one in dB: the architecture's (C_hp / C_drain)^2 estimates are in
* that squared scale.
*
* Hand estimate of the plateau at code 31 (between the load's pole and the degeneration zero,
* with the pair's g_m well above the source capacitance's admittance, so the drain current is
* the source capacitance's current): A = k_c C_src / C_dr, with, per side to AC ground,
* C_src = 2 x 4.5 pF (bank at code 31, typical) + ~0.6 pF (pair, switch and tail junctions)
* = 9.6 pF, C_dr = 2 (C_0 + C_m) + ~1 pF = 17.8 pF, and k_c = C_c / (C_c + C_gg + C_w) = 2.4 /
* (2.4 + 0.3 + 0.09) = 0.86 with the drawn gate wiring C_w: A = 0.86 x 9.6 / 17.8 = 0.46, -6.7 dB
* (an upper bound: g_m finite lowers it). Simulated (stability.py prints plateau_c31_db: branch
* A, hold bias, code 31, at 30 MHz) with the schematic's 1.6 pF coupling and no wiring
* (`signoff sim signoff/avelyn.toml stability --corner typical` of 2026-12-19, and CI's run of
* commit 7308d1b on 2026-12-20): -9.3 dB against its bound of -6.9 dB, as expected from
* g_m ~ 5 mS against omega C_src = 1.8 mS at 30 MHz (g_m / (g_m + j omega C_src) = 0.94, and
* C_src's parasitics and k_c are estimates).
*
* Run by `python3 benches/stability.py` (a command bench), which prepends the models, the cells
* and the levels above them, and fills in the list of runs (the line below .control that holds
* only the marker). One code only: CODE=17 in the environment.
.include $ROOT/benches/common.spice
.options reltol=1e-4
.param sela=1 selb=0 armv=0

XDUT vdd 0 ra_p ra_n rb_p rb_n outp outn drv iref_h iref_b iref_d d4 d3 d2 d1 d0
+ sel_a sel_b arm rdy_en ready cpa cna gpa gna cpb cnb gpb gnb avelyn_osc_loops
XLOAD drv vddn 0 drv_load
XRRDY ready ready_c vddl 0 ctrl_rx
* branch A's break
VZPA gpa cpa dc 0 ac 0
VZNA gna cna dc 0 ac 0
IZPA 0 gpa dc 0 ac 0
IZNA 0 gna dc 0 ac 0
* branch B's break
VZPB gpb cpb dc 0 ac 0
VZNB gnb cnb dc 0 ac 0
IZPB 0 gpb dc 0 ac 0
IZNB 0 gnb dc 0 ac 0
* bias: the branch under test selected; boost bias is ARM high with RDY_EN low (nothing ends it)
.include $ROOT/benches/drive.spice
VSELA sel_a_c 0 {vdd*sela}
VSELB sel_b_c 0 {vdd*selb}
VARM arm_c 0 {vdd*armv}
VREN rdy_en_c 0 0
XBSELA sel_a_c sel_a vddl 0 ctrl_out
XBSELB sel_b_c sel_b vddl 0 ctrl_out
XBARM arm_c arm vddl 0 ctrl_out
XBREN rdy_en_c rdy_en vddl 0 ctrl_out
* gate_drv's latch is bistable while ARM is high and READY AND RDY_EN is low; in the product ARM
* rises from low, where the latch is reset (Q = 0, boost allowed). A DC operating point has no
* history, and at slow_hot, slow_cold and fast_cold it settled with the latch set (boost off):
* Newton from a zero start failed there and gmin stepping, which loads every node, lost a
* .nodeset of the latch alone (doc/design-notes.md, note 16). So the boost bias is reached as
* the product reaches it: stability.py first runs this deck as a short transient from the hold
* bias with ARM rising (the line @RUNS@ then holds that transient, and VARM a ramp), and takes
* every node's final voltage as a .nodeset for the boost-bias sweeps of that branch (the line
* @NODESET@), from which Newton converges at once. The hold-bias sweeps run without it. Each
* sweep's boost gate is still checked against its bias.
@NODESET@
.control
set noaskquit
@RUNS@
.endc
.end
