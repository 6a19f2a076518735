# Avelyn — the project's review table

One line for each finding of the shared design review (`../shared/design-review.md`, R1–R14) and
each case of the second review (issue 4), naming the bench, figure or test that shows it handled
and its status now. Figures name their run: run2, stab2 and rd are described in the README's
results section (run2: the `signoff run` of `.ci/run` on a clean clone of commit 5b8e27d, all
four corners, stopped before its slow_cold stability run; stab2: the stability bench at
slow_cold; rd: the ring-down bench).

## Findings R1–R14

| id | finding (short) | shown by | status |
|---|---|---|---|
| R1 | the boost ends late | READY ends the boost inside gate_drv (NOR latch on READY AND RDY_EN, until ARM falls); pattern prints `edgeN_ready_to_boost_off_ns`, `ready_to_boost_off_max_ns` (row `kill_latency` ≤ 30 ns) and `edgeN_a_end_over_hold`, `a_end_over_hold_min/max` (rows `boost_end_low` ≥ 0.7, `boost_end_high` ≤ 1.3) | met at typical (2.85 ns; 0.895–0.898); A_end/A_hold 2.0 at the slow corners and 1.36 at fast_cold: pending (run2) |
| R2 | no seed at a data edge | the controller overlaps the selects by one clock (rtl/boost_ctrl.sv, checked by tests/rtl); pattern prints `edgeN_seed_mv` and `seed_min_mv` (the new resonator's amplitude when its boost starts) | printed: 15.8 mV typical, 34.3 mV fast_cold, 3.1 mV slow_cold, 3.7 mV slow_hot (run2; 6.2 mV typical before note 15) |
| R3 | headroom at slow_cold | MIM cross-coupling (xc_couple) with the gates at VBD; pattern prints `tail_vds_min_mv`, `load_vsd_min_mv` (rows `headroom_tail`, `headroom_load` ≥ 150 mV) | met at every corner: settled tail V_DS 176 mV at slow_cold, load V_SD 308 mV at fast_cold (run2) |
| R4 | the common mode moves with the boost | boosted PMOS leg in pmos_load, ratioed to the boost tail; pattern prints `edgeN_cm_step_mv`, `cm_step_max_mv` (row `cm_step` ≤ 30 mV) and `ready_in_blanking` | met at every corner: 0.3–10.3 mV (run2) |
| R5 | a shared load puts the switch in the tank | per-branch loads; sel_switch joins only OUTP/OUTN (detector and driver inverter); amplitude bench | amplitude met at typical (least sample 274.8 mV) and fast_cold; the slow corners hold 51–145 mV: pending (run2) |
| R6 | the driver inverter is biased off its trip point | drv_inv is MIM-coupled and rppd self-biased, with a dummy on OUTN; pattern prints `drv_swing_min_pct` (row `driver_swing` ≥ 90 % of VDD) | met at typical and fast_cold (92.4%, 92.7%); 14–33% at the slow corners: pending (run2) |
| R7 | a resistive loop-gain region below the plateau | MIM cross-coupling removes the DC loop; stability bench from 1 kHz at hold and boost, every code (a first cut with a 3 MHz coupling corner latched at boost: doc/design-notes.md, note 2) | met at every corner: −8.14 dB typical, −7.60 dB slow_cold, both code 31 at boost (run2, stab2) |
| R8 | no margin at the top code | C_0 = 8 pF in benches/resonator.spice; stability bench, code 31, with its hand estimate in the deck's header (`plateau_c31_db` beside it) | code 31 is the worst code at every corner: −7.60 to −8.78 dB at boost; plateau −9.32 dB at typical hold against the hand bound −6.9 dB (deck header) (run2, stab2) |
| R9 | the hold amplitude is not fully current-limited | pair 128 µm, hold 0.28 mA a side, losses measured (doc/design-notes.md, note 8); amplitude bench with the locked 8 mismatch samples and the project's 3-sigma row | least sample 274.8 mV at typical; 51.4 mV at slow_cold: pending (run2) |
| R10 | power did not close | pattern prints `p_avg_mw` (locked row `power`), `edgeN_boost_charge_nc`, `boost_charge_max_nc` (row `boost_charge` ≤ 0.6 nC); the detector's sinks and the comparator's tail stay on (design notes 11, 12) | power 0.9745 mW at typical, met; boost charge 0.575 nC typical, met; 1.08–1.18 nC at the slow corners: pending (run2; design note 15) |
| R11 | OOK, clock phase and mismatch escape the benches | pattern's four edges at four phases of the 32 MHz clock; `edgeN_ended_by` (1 READY, 2 limit) and `limit_ends` (row `limit_ends` = 0); amplitude with mismatch; OOK bench and the threshold bench are not built | clock phases and limit endings shown; OOK and threshold pending |
| R12 | numerical damping and warping | trapezoidal integration everywhere; ringdown bench: `q_err_pct` (row `ringdown_q` ≤ 5 %) and the zero-step frequency `f_err_ppm_extrap_abs` (row `ringdown_f`); tones identified against the simulated pair (`f_a_sim_mhz`, `f_b_sim_mhz`, row `right_tone`) | met: Q error 1.655%, zero-step frequency 2.06 ppm (rd) |
| R13 | simulation budget | benches at 55 ps (20 points a cycle), `xtrtol=7`, a seed without breakpoints; CI's own time in the README | a whole run's time is in the README |
| R14 | low codes cannot start fast | fixed code 20 (3.26 pF) in benches/common.spice; every code in the stability bench | code 20; cold-start boost M 5.07 typical, 4.10 slow_hot, 3.84 slow_cold, 5.24 fast_cold (run2) |

## Second review (issue 4)

| case | what | how it is handled | status |
|---|---|---|---|
| 1 | the blanking count never reached gate_drv | boost_ctrl has a registered `ready_en` output (`RDY_EN` on avelyn_osc and gate_drv); gate_drv ends the boost only on READY AND RDY_EN and latches it off until ARM falls; tests/rtl checks ready_en after `blank` clocks and ready before it ignored | fixed |
| 2 | tones read 3.3 MHz low at 30 points a cycle | the ringdown bench measures the resonator's frequency at its step and at two finer steps and extrapolates to zero step (row `ringdown_f` ≤ 10 ppm); the datasheet's tones by the same method are not made yet (the datasheet is not built) | ringdown fixed; datasheet tones pending |
