# Avelyn — the project's review table

One line for each finding of the shared design review (`../shared/design-review.md`, R1–R14) and
each case of the second review (issue 4), naming the bench, figure or test that shows it handled
and its status now. Figures name their run: run1 and stab are described in the README's results section (run1: a
`signoff run` of this revision's circuit at all four corners, stopped before its last benches;
stab: the stability and ring-down benches at each corner).

## Findings R1–R14

| id | finding (short) | shown by | status |
|---|---|---|---|
| R1 | the boost ends late | READY ends the boost inside gate_drv (NOR latch on READY AND RDY_EN, until ARM falls); pattern prints `edgeN_ready_to_boost_off_ns`, `ready_to_boost_off_max_ns` (row `kill_latency` ≤ 30 ns) and `edgeN_a_end_over_hold`, `a_end_over_hold_min/max` (rows `boost_end_low` ≥ 0.7, `boost_end_high` ≤ 1.3) | met at typical (2.88 ns; 0.93); A_end/A_hold 2.3–2.7 at the slow corners: pending |
| R2 | no seed at a data edge | the controller overlaps the selects by one clock (rtl/boost_ctrl.sv, checked by tests/rtl); pattern prints `edgeN_seed_mv` and `seed_min_mv` (the new resonator's amplitude when its boost starts) | printed: 6.2 mV typical, 14.3 mV fast_cold, 1.0 mV slow_cold (run1) |
| R3 | headroom at slow_cold | MIM cross-coupling (xc_couple) with the gates at VBD; pattern prints `tail_vds_min_mv`, `load_vsd_min_mv` (rows `headroom_tail`, `headroom_load` ≥ 150 mV) | settled tail V_DS 142.7 mV at slow_cold (limit 150): pending; load V_SD met at every corner (run1) |
| R4 | the common mode moves with the boost | boosted PMOS leg in pmos_load, ratioed to the boost tail; pattern prints `edgeN_cm_step_mv`, `cm_step_max_mv` (row `cm_step` ≤ 30 mV) and `ready_in_blanking` | met at every corner: 7.6–21.6 mV (run1) |
| R5 | a shared load puts the switch in the tank | per-branch loads; sel_switch joins only OUTP/OUTN (detector and driver inverter); amplitude bench | amplitude met at typical (least sample 259.8 mV); the slow corners hold 39–124 mV: pending (run1) |
| R6 | the driver inverter is biased off its trip point | drv_inv is MIM-coupled and rppd self-biased, with a dummy on OUTN; pattern prints `drv_swing_min_pct` (row `driver_swing` ≥ 90 % of VDD) | met at typical and fast_cold (90.9%, 92.1%); 10–28% at the slow corners: pending (run1) |
| R7 | a resistive loop-gain region below the plateau | MIM cross-coupling removes the DC loop; stability bench from 1 kHz at hold and boost, every code (a first cut with a 3 MHz coupling corner latched at boost: docs/design-notes.md, note 2) | met at typical (−7.80 dB, boost, code 31); hold bias met at every corner; boost bias not measured at the other corners: pending (stab, design note 16) |
| R8 | no margin at the top code | C_0 = 8 pF in benches/resonator.spice; stability bench, code 31, with its hand estimate in the deck's header (`plateau_c31_db` beside it) | code 31 at typical: −7.80 dB boost; plateau −9.29 dB at hold against the hand bound −6.9 dB (deck header); cap wcs corners at hold −8.58/−9.16 dB; boost pending (stab) |
| R9 | the hold amplitude is not fully current-limited | pair 128 µm, hold 0.28 mA a side, losses measured (docs/design-notes.md, note 8); amplitude bench with the locked 8 mismatch samples and the project's 3-sigma row | least sample 259.8 mV at typical; 39.0 mV at slow_cold: pending (run1) |
| R10 | power did not close | pattern prints `p_avg_mw` (locked row `power`), `edgeN_boost_charge_nc`, `boost_charge_max_nc` (row `boost_charge` ≤ 0.6 nC); detector and comparator on only while armed | power 1.076 mW at typical (limit 1.0): pending; boost charge 0.85 nC typical: pending (run1) |
| R11 | OOK, clock phase and mismatch escape the benches | pattern's four edges at four phases of the 32 MHz clock; `edgeN_ended_by` (1 READY, 2 limit) and `limit_ends` (row `limit_ends` = 0); amplitude with mismatch; OOK bench and the threshold bench are not built | clock phases and limit endings shown; OOK and threshold pending |
| R12 | numerical damping and warping | trapezoidal integration everywhere; ringdown bench: `q_err_pct` (row `ringdown_q` ≤ 5 %) and the zero-step frequency `f_err_ppm_extrap_abs` (row `ringdown_f`); tones identified against the simulated pair (`f_a_sim_mhz`, `f_b_sim_mhz`, row `right_tone`) | met: Q error 1.66%, zero-step frequency 2.1 ppm (stab) |
| R13 | simulation budget | benches at 55 ps (20 points a cycle), `xtrtol=7`, a seed without breakpoints; CI's own time in the README | a whole run ≈ 450 core-minutes (README) |
| R14 | low codes cannot start fast | fixed code 20 (3.26 pF) in benches/common.spice; every code in the stability bench | code 20; cold-start boost M 5.73 typical, 4.44 slow_hot, 3.95 slow_cold, 5.86 fast_cold (run1) |

## Second review (issue 4)

| case | what | how it is handled | status |
|---|---|---|---|
| 1 | the blanking count never reached gate_drv | boost_ctrl has a registered `ready_en` output (`RDY_EN` on avelyn_osc and gate_drv); gate_drv ends the boost only on READY AND RDY_EN and latches it off until ARM falls; tests/rtl checks ready_en after `blank` clocks and ready before it ignored | fixed |
| 2 | tones read 3.3 MHz low at 30 points a cycle | the ringdown bench measures the resonator's frequency at its step and at two finer steps and extrapolates to zero step (row `ringdown_f` ≤ 10 ppm); the datasheet's tones by the same method are not made yet (the datasheet is not built) | ringdown fixed; datasheet tones pending |
