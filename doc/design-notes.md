# Avelyn — design notes

Each design failure met on the way: what failed, its cause, its fix. Figures name the run that
made them; "branch bench" runs are short ngspice runs of one branch with its resonator and its
output loads at typical (tt, 1.2 V, 27 °C), made while designing and not kept as benches.

## Departures from the architecture
- `xc_couple` is a leaf of its own (the MIM cross-coupling and the gates' rppd bias), so that the
  loop can be opened at the pair's gates for the stability bench (avelyn_osc_loops brings the
  two ends out; avelyn_osc joins them).
- `avelyn_osc` and `gate_drv` have an RDY_EN input, so that the blanking count reaches the gate
  driver, which ends a boost only on READY AND RDY_EN; gate_drv gives both
  polarities of its outputs (SA/SNA, BA/BNA), as the select switches and the load leg need them.
- `split_tail` switches its hold and boost devices in their drains (EN, BST), so the large tail
  gates stay on VBH and VBB; `bias_ref`'s IREF pins are the bias rails themselves.
- `amp_det` has no ARM pin and the comparator's tail is always on (notes 11, 12): the detector
  drew 12.6 µA and the comparator 15.5 µA at typical before note 15 made its tail 1u/4u.
- The benches' step is 55 ps (20 points a cycle), not 30 points a cycle (note 10); the
  ring-down bench shows the numerical Q within 1.7% at that step.
- The noise seed is a seeded PWL in a B-source, not trrandom (note 7).
- Blanking is 4 clocks (blank = 3, 125 ns): 7 clocks first (note 13), then shortened (note 23).
- The core drawn in Magic holds only the pairs, couplings, banks, tails and select switches;
  each branch's load with its common-mode loop and the bias reference sit one level up, in
  avelyn_osc.
- The select switches' PMOS halves have their n-wells on the tank nodes (note 19), and the
  driver's bias resistors are rhigh (note 22).
- The select switch's off capacitance is 41 fF a side at OUTP, not 25 fF: a PMOS half twice as
  wide holds more amplitude at slow_hot, extra load and all (note 39).
- The detector's threshold is centred at 0.78 of the hold amplitude, not near 0.85, so that
  rppd's high corner does not put it above the hold amplitude at slow_hot (note 40).

## 1. The branch's first operating point shorted the select complement to a source node
- **Failed:** the first branch netlist oscillated at no frequency and sat with 0.94 V across the
  resonator after a kick.
- **Cause:** the branch used `SN` both for the select switch's complement port and for the
  pair's N-side source node, so the source was tied to 0 V through the select line.
- **Fix:** the branch ports are `SEL SELB BST BSTB`; the sources stay `SP SN` inside.

## 2. A low-frequency mode at boost (MIM coupling corner too low, tail near triode)
- **Failed:** with the pair cross-coupled through 1 pF and 50 kΩ (3.2 MHz high-pass) and the
  sources at 0.18 V at boost, the boosted branch grew a slow differential mode (no 914 MHz
  zero crossings, the drains moving apart over 300 ns) instead of the tone.
- **Cause:** above the coupling corner the loop gain of a half is about g_tail / (ω C_drain):
  with the tail near triode (V_DS 0.18 V at 1.6 mA) its output conductance is several mS while
  the drain's 17 pF is only 3 kΩ at 3 MHz, so the loop gain there was well above 1 (the
  resistive region below the loop-gain plateau, moved up in frequency by the coupling capacitor).
- **Fix:** the pair's gate bias VBD is the pair's V_GS at boost density plus 0.3 V (a replica
  diode over rppd in bias_ref), so the sources sit ≈ 0.3 V at boost and the tails stay in
  saturation; the coupling corner is raised to ≈ 8 MHz, where the drain's reactance is a
  third of what it is at 3 MHz. The stability bench sweeps from 1 kHz at hold and boost bias.

## 3. The boost current came out 1.55 times too large (mirror finger widths)
- **Failed:** the boost tail drew 1.85 mA a side instead of 1.2 mA.
- **Cause:** the reference diode had one 2 µm finger and the boost device 14 µm fingers: the
  narrow-width shift of the threshold made the mirror ratio wrong.
- **Fix:** every tail device is drawn in 2 µm fingers like its reference diode (hold 28–35,
  boost 80 fingers).

## 4. The whole oscillator's operating point did not converge inside `.noise`
- **Failed:** `.noise` of the whole circuit stopped with "Too many iterations without
  convergence" (the plain `.op` converged with gmin stepping).
- **Cause:** the detector, comparator and the SR latch of gate_drv give a hard operating point;
  `.noise` does its own, without the stepping.
- **Fix:** the seed is sized, as the specification says, from a `.noise` run of the resonators
  and the core (benches/seednoise.spice), both branches at keep-alive as before an enable.

## 5. A d_cosim image runs once per ngspice session
- **Failed:** an `op` followed by `noise` and `tran` in one deck: "This VVP simulation has
  already run and can not be reused".
- **Cause:** Icarus' libvvp is loaded once per process and cannot be restarted.
- **Fix:** the transient benches are command benches (benches/tranbench.py) that run two
  ngspice processes: the `.noise` sizing run, then the transient.

## 6. XSPICE bridges cut trtol to 1 for the whole circuit
- **Failed:** 0.6 µs of the whole circuit took 507 s with the controller in the loop.
- **Cause:** ngspice sets trtol = 1 whenever XSPICE 'A' devices are present, so the analog
  circuit took several times the time points its maximum step (36 ps at the time) asks for.
- **Fix:** `xtrtol=7` in the configuration's `[spice] options`, the default truncation
  tolerance; the bridges only carry logic levels.

## 7. The noise seed's breakpoints damped the resonator
- **Failed:** with a `trrandom` seed of 0.5 ns steps, the bench resonator's ring-down gave a
  numerical Q of 739 instead of 999 (ring-down deck with a 1 nA seed added, 55 ps step).
- **Cause:** every step of `trrandom` (and every corner of a PWL source) is a breakpoint, and
  ngspice restarts its integration at a breakpoint with a backward-Euler step, which damps.
- **Fix:** the seed is a seeded PWL inside a B-source's `pwl()` (samples every 0.5 ns,
  numpy's generator with a fixed seed), which sets no breakpoints: Q back to 999.3 at 55 ps.
  Its density is matched to `.noise` at f_p through the sinc⁴ of linear interpolation.
  The pwl() of a B-source extrapolates its last slope past its end; the sequence ends on two
  zeros (a first cut that ended on a random value drove 1.1 V of DC across the resonator).

## 8. The hold amplitude was current-starved (M_hold ≈ 1.4)
- **Failed:** after the boost the amplitude fell towards ≈ 0.13 V (whole circuit, first cut).
- **Cause:** at 0.22 mA a side a 64 µm pair gives g_m ≈ 3.3 mS; through the 0.8 pF coupling
  divider and against 0.35 mS of the branch's own losses (mostly the pair's output
  conductance at V_DS ≈ 0.2 V) the net negative conductance was −1.41 mS against the
  resonator's 0.98 mS (branch AC bench: current into the drains at 914 MHz).
- **Fix:** see the sizes now in xschem/: pair 128 µm (g_m nearer its weak-inversion limit),
  coupling 1.6 pF (12.5 kΩ for the same corner), hold tail 0.28 mA a side: −1.95 mS.

## 9. The boosted loop gain at code 31 was −4.6 dB (limit −6 dB)
- **Failed:** stability bench, typical, first cut with the 8 MHz coupling corner: largest loop
  gain −4.64 dB, code 31, branch A, boost bias, at ≈ 6–8 MHz; hold bias −8.8 dB.
- **Cause:** the same mechanism as note 2, weaker: near the coupling corner the boost tail's
  output conductance (160 µm, L = 0.5 µm, V_DS ≈ 0.2 V) against the drain's reactance.
- **Fix:** boost tails at L = 1 µm (320 µm, 4 µm fingers, with the VBB diode 4u/1u), and the
  coupling resistors at 7.8 kΩ (corner 12.7 MHz): −7.80 dB at code 31, boost; −9.16 dB hold;
  −8.9 dB at code 0, boost (branch A, typical, variant runs of the stability deck).

## 10. The whole-circuit benches did not fit CI's time
- **Failed:** the pattern bench took about 100 s per simulated µs, the amplitude bench (8
  mismatch samples at 4 corners) alone about 400 core-minutes: with the pattern at 4 corners the
  sign-off run would not fit its budget of 600 core-minutes or CI's two hours.
- **Cause:** three costs: trtol cut to 1 by the XSPICE bridges (note 6), the seed's breakpoints
  (note 7), and `reltol=1e-4`; the step is set by the truncation error at about 50 ps, not
  by the 55 ps maximum, so a larger maximum step would not help (73 ps gave 4% fewer points).
- **Fix:** `xtrtol=7`, a seed without breakpoints, and the default `reltol=1e-3`: 0.4 µs of the
  whole circuit (cold start with boost) fell from 39.3 s to 28.8 s of CPU (reltol alone, same
  deck, typical). The seed's B-source pwl() is searched linearly at each evaluation and costs
  15–20% of a run; it stays, as the specification's start-up from noise needs it.

## 11. READY ended the cold-start boost as soon as blanking ended
- **Failed:** amplitude bench, typical, sample 1 (first cut): branch A's boost ended 100 ns
  after ARM, at noise level, and A grew at hold current only; it was still 42% off its final
  amplitude in its window.
- **Cause:** the detector's sinks were gated by ARM. While disarmed DET and DREF floated up
  (0.84 and 0.87 V); at ARM both were pulled down, undershot, and recovered at different
  rates, so DET > DREF (READY high) for up to 130 ns after ARM, past the end of blanking.
- **Fix:** the detector's two 3 µA sinks stay on (their gates on VDD; amp_det has no ARM pin
  now), so DET and DREF are settled when a boost is armed. Cost: ≈ 7 µW. The comparator's
  tail is still gated by ARM. A departure from the architecture's "detector on only while
  armed", for the reason above.

## 12. The comparator's start-up raised READY after ARM
- **Failed:** amplitude bench, typical, samples 6 and 7 (after note 11): READY high from 30 to
  130 ns after ARM, so the cold-start boost ended when RDY_EN rose; branch A then grew at hold
  current and was at 16 and 74 mV in its window.
- **Cause:** the comparator's tail was gated by ARM. At start-up the output node Y charges
  through the input device before the mirror's diode side has come up, so Y (READY) is high
  until the few-µA tail has charged the mirror: about 100 ns.
- **Fix:** the tail is always on (gate on VSS, ≈ 12 µW); ARM now only releases the pull-down
  that holds Y, and READY, low. The comparator is settled when the boost is armed.

## 13. A common-mode step at select and boost gave a false READY
- **Failed:** after notes 11 and 12, amplitude bench, typical, sample 6 (a 0.6 µs rerun with the
  detector's nodes saved): READY high from 30 to 120 ns after ARM again.
- **Cause:** at a cold start SEL and ARM rise together; OUTP/OUTN move from the idle branch's
  common mode to the selected one's and then the boost moves it again.
  DET follows OUTP/OUTN at once, while DREF followed CMO through a 0.2 pF filter, so DET rose
  above DREF while the common mode recovered.
- **Fix:** no filter capacitor on CMO (DREF now follows a common-mode step like DET does), and
  blanking of 7 clocks (blank = 6, 219 ns) in the benches, twice the 110 ns the detector took
  to settle after the step (same rerun). With both, READY stayed low from 0.22 µs and the boost
  ran on. The common-mode step itself is printed by the pattern bench (row `cm_step`).

## 14. The drains jump when a boost ends; the tails sag when it starts (open)
- **Seen:** short pattern run at typical (bit period 1.8 µs, made to check the post script):
  at each boost's end the drains of the boosted branch rose for a few ns to 1.06 V (load V_SD
  141 mV), and at each boost's start the boost tails' drain nodes took ≈ 40 ns to rise from 0 V
  to their settled 0.25 V (settled tail V_DS 177 mV at hold and boost).
- **Cause:** the tail's boost switch and the load's boosted-leg switch do not open and close
  at the same instant, and the load's common-mode loop (rppd sense into ≈ 1 pF of PMOS gates)
  takes ≈ 40 ns to bring the boosted leg in, so the drains' common mode steps until it has.
- **Now:** the headroom rows judge the settled states (60 ns after each switch edge left out);
  the pattern bench prints the transient values beside them (`tail_vds_min_all_mv`,
  `load_vsd_min_all_mv`). Ramping the boost (a slower tail switch) is the fix to try next.

## 15. Average power at typical was 1.08 mW (limit 1.0 mW)
- **Failed:** `signoff run` of commit c0460f2 (circuit as e073713), pattern, typical:
  `p_avg_mw` 1.076; the boost drew 0.85 nC an edge (`boost_charge_max_nc`, budget 0.6 nC).
- **Cause:** the hold current had been raised to 0.28 mA a side for amplitude (note 8), and the
  overlap seed is 6–9 mV at typical, under the 10 mV the boost budget assumed, so each
  boost lasts ≈ 3.5 τ_b (τ_b = 72 ns at typical). The supply current at hold was 684.7 µA:
  560 in the hold tails, ≈ 32 in the keep-alives, 38 in the bench references, 28.7 in the
  driver inverter, 15.5 in the comparator, 12.6 in the detector (a 1.25 µs run of one edge,
  each block on a supply of its own; not kept).
- **Tried:** hold tails at 0.24 mA a side (30 fingers) with the keep-alive halved: amplitude
  bench, typical, mismatch samples 5 and 6 (the two lowest at 0.28 mA, 260 and 263 mV) fell
  to 207 and 215 mV; at 0.28 mA the slow corners already held only 39–124 mV, so it was not
  kept. Then, on a short one-edge bench driven like the amplitude bench (not kept), at
  typical, charge from the edge to 50 ns after the boost (0.87 nC and a 6.0 mV seed as it
  was): select switches 2.5 times wider gave a 12.5 mV seed and 0.71 nC; 4 times wider,
  15.5 mV and 0.70 nC (the boost then ended at the end of blanking); a second overlap clock,
  11.9 mV and 0.73 nC; the boost at 1.0 mA a side with the old switches, 0.69 nC but a 350 ns
  boost; switches 2.5 times wider with the boost at 1.2 mA a side, 0.57 nC.
- **Fix:** select switches 10u/20u in two fingers (off capacitance 17 fF a side at DP, AC run
  at typical, within the 25 fF budget), the boost at 1.2 mA a side (the budget's 2.4 mA a
  branch; 240u/1u from a 2u/1u diode at IREF_B = 10 µA), the comparator's tail 1u/4u.
  run2, pattern, typical: seed 15.8 mV (least edge), 0.575 nC an edge, `p_avg_mw` 0.9745;
  with hold tails at 0.272 mA a side as well the pattern gave 0.959 mW (signoff sim, typical;
  not kept, as the slow corners need more hold amplitude, not less). The wider switches also
  raised the amplitude at OUTP/OUTN: least typical sample 274.8 mV (run2), 259.8 before.

## 16. The stability bench's boost bias was not held at the corners
- **Failed:** `signoff sim … stability` at slow_hot, slow_cold and fast_cold: the boost-bias
  sweeps came out identical to the hold-bias ones. With a check added (stability.py reads
  the boost gate at each sweep's operating point), 64 of 128 sweeps at each of those corners
  were not at the bias they claim, and the bench failed there; typical held (−7.80 dB at
  boost, −9.18 dB at hold, code 31).
- **Cause:** gate_drv's NOR latch is bistable while ARM is high and READY AND RDY_EN is low.
  In the product ARM rises from low, where the latch is reset; a DC operating point has no
  history. At those corners Newton from a zero start failed and ngspice fell back on gmin
  stepping (12 times in a 4-sweep run at slow_cold), which loads every node and so lost a
  `.nodeset` of the latch's two nodes; a DC sweep of ARM from 0, which also fell back on gmin
  stepping at one of its points, had the latch set from ARM = 0.55 V on.
- **Fix:** the bench reaches the boost bias as the product does: for each branch a 60 ns
  transient from the hold bias with ARM rising, whose final node voltages (all of them) become
  the `.nodeset` of that branch's sweeps; Newton then converges at once to that state.
  slow_cold, code 31 (signoff sim, before run2): the boost gate high at both boost sweeps,
  −7.60 dB at boost. In run2 the slow_cold run did not finish: its branch-A deck ran for over
  8 minutes (the other corners took 1.5–4.5 minutes in all) and was stopped. The likely cause,
  not shown by a log (the deck's log is written at its end): the boost state's .nodeset also
  steered the hold-bias sweeps, whose state is far from it. The hold-bias sweeps, whose
  operating point is unique, now run in a deck without it: slow_cold in 1 min 51 s, −7.60 dB
  at boost, −8.60 dB at hold (stab2).

## 17. CI failed on the ring-down rows' configuration
- **Failed:** CI of commit 3051c62: `signoff run` ended SIGNOFF FAIL with `error ringdown_q` and
  `error ringdown_f`: the ringdown deck never uses `{vdd}`, which the rows' corners set; every
  other failing row stood in signoff/pending. Not seen earlier because run1 was stopped before
  its ringdown bench and the ring-down figures came from `signoff sim`, which does not judge this.
- **Cause:** the rows ran at the four corners of the locked file, and their bench, the bench
  resonator alone, has no supply.
- **Fix:** both rows run at typical only, with that reason (signoff/avelyn.toml); run3 judged
  them: 1.655% and 2.06 ppm, met.

## 18. The pair sat in triode at the slow corners, so the hold amplitude was voltage-limited
- **Failed:** amplitude bench of the first cut: 51–116 mV at slow_cold and 63–145 mV at
  slow_hot (limit 200 mV), and from that one cause the transition, enable, boost-end, boost-charge
  and driver-swing rows at the slow corners.
- **Cause:** the pair's gate bias VBD was a ground-referred diode plus 0.2 V (0.97 V at
  slow_cold) while the drains' common mode was VDD − V_SG of the load (0.49 V there): the pair's
  V_DS − V_DSsat was −17 mV at slow_cold and −40 mV at slow_hot at hold, and the largest swing
  before triode about 44 mV. No gate bias alone closes it: with V_G eliminated the hold stack
  needs V_CM ≥ switch + tail V_DS + overdrive + (1 + k)·A_edge/2 ≈ 0.52 V at slow_cold for
  A_edge = 250 mV, against 0.485 V.
- **Fix:** the drains' common mode is held by a loop, not by V_SG. Each pmos_load senses it
  through its rppd pair and a 5-transistor amplifier drives the legs' gates towards
  VCMR = 0.68 VDD (an rppd divider in bias_ref, so the ratio holds at every rppd corner). The
  load has a leg for each tail state (keep-alive always, hold switched by SELB, boost by BSTB),
  sized in the tails' ratio 1 : 31 : 150, so the gate voltage hardly moves between states and
  the loop only trims. The gate bias VBD is V_S + V_GS of one pair finger at the pair's hold
  density (16 µA in 8 µm, as 256 µA in 128 µm) over an rppd, so the pair's sources sit at
  about 0.4 V at hold whatever the corner. The tails keep their drain switches, 4 times wider
  for hold: with the common mode at 0.73 V at 1.08 V the stack has 0.2 V to spare, and a
  switch at the tail's gate would have to pass VBH (0.46 V at slow_cold) with an NMOS or PMOS
  whose threshold with body effect is above what 1.08 V leaves it.
- **Stack budget** (branch bench: one branch with its resonator and 50 fF on OUTP/OUTN, `op`,
  hold and boost bias, code 20, 2026-12-20):

  | | slow_cold hold | slow_cold boost | slow_hot hold | slow_hot boost |
  |---|---|---|---|---|
  | V_CM (VCMR 0.734 V) | 0.733 | 0.734 | 0.732 | 0.734 |
  | load V_SD, leg switch drop | 0.347, 30 mV | 0.346, 18 mV | 0.348, 36 mV | 0.346, 21 mV |
  | pair gate V_G | 0.956 | 0.956 | 0.890 | 0.890 |
  | pair sources V_S | 0.399 | 0.319 | 0.407 | 0.313 |
  | pair V_DS − V_DSsat | 0.231 | 0.277 | 0.184 | 0.250 |
  | tail switch drop | 28 mV | 40 mV | 24 mV | 38 mV |
  | tail V_DS (V_DSsat) | 0.372 (0.121) | 0.279 (0.134) | 0.383 (0.172) | 0.276 (0.194) |

  At boost V_S ≥ switch + V_DSsat + 0.05 V holds with 95 mV to spare at slow_cold and 31 mV
  at slow_hot (0.313 against 0.282 V), which is why the boost tail went to 3 µm fingers
  (360u/1u, V_DSsat 0.194 V at slow_hot against 0.216 V with 2 µm fingers) and V_S to 0.4 V.
  The swing before the pair leaves saturation, A_edge = 2(V_CM − V_S − V_ov)/(1 + k) with
  k = 0.84, is 0.33 V at slow_cold and 0.35 V at slow_hot. Branch bench transients (4 µs, the
  boost to 0.7 µs, then hold): 279 / 261 / 291 / 303 mV across the tank at slow_cold / slow_hot
  / typical / fast_cold, still rising at slow_hot; 241 mV at OUTP/OUTN at slow_cold before the
  switch's well went to the tank side (note 19).
- **The loop** (branch bench, the loop opened at the amplifier's input by voltage injection):
  DC gain 52–59 dB; selected branch (hold and boost) unity gain at 4.9–10 MHz with 66–91° of
  phase margin. The idle branch (keep-alive only) has two low poles and had 30° until a zero
  was added at the legs' gates: 30 kΩ with 4 pF to VDD gave 50–58° on the branch bench but
  45.1° at slow_cold in the stability bench (the whole circuit, with note 20's capacitor on G);
  23 kΩ with 7.3 pF gives 51–54° on the branch bench. The stability bench prints both states,
  and the pair's margin, at every corner (rows `cm_loop`, `pair_margin`).

## 19. The select switches clipped the tone at slow_cold on the new common mode
- **Failed:** branch bench, slow_cold: 279 mV across the tank but 241 mV at OUTP/OUTN (−1.3 dB).
- **Cause:** on a 0.73 V common mode at 1.08 V the NMOS half has V_GS = 0.35 V and never
  conducts; the PMOS half has V_SG = 0.73 V against a threshold raised by body effect (well on
  VDD), so on the trough of each cycle it nearly opens and OUTP/OUTN stop following.
- **Fix:** the PMOS half is 32u/0.13u with its n-well on the tank side (no body effect), the
  NMOS half 2u for the common-mode dips at start-up and at boost edges. Switch alone, 140 mV
  peak a side into 100 fF, slow_cold: −0.35 dB (−0.92 dB with the well on VDD, 32u); off
  capacitance 23 fF a side (AC at 906 MHz).

## 20. The common mode fell 360 mV at every boost's start
- **Failed:** pattern bench at the four corners on the new load (a run of the circuit of
  note 18, old detector and driver): `cm_step` −339 to −366 mV, tail V_DS down to 72 mV, the
  common mode back only after about 100 ns; +130 to −166 mV at each boost's end.
- **Cause:** the boost legs are switched at their common source LB. Off, LB floats down to
  about 0.82 V (typical), so the legs' channels are gone; when BSTB closes the switch LB steps
  0.37 V and the channels form, drawing their charge from the legs' gate node G through C_gs.
  G rose 0.1 V (branch bench, typical), the legs carried a fraction of their current, and the
  loop took its own settling time to bring G back. The same charge returns at the boost's end.
- **Fix:** a 0.4 pF MIM from BSTB to G. BSTB falls by VDD as LB rises, so it takes the same
  charge from G in the other direction. Branch bench, a boost step with no oscillation: the
  common mode dips 10–12 mV and jumps at most 6 mV at the end at the four corners (0.5 and
  0.6 pF gave 12–17 mV, the cancellation is broad).

## 21. The driver inverter could not drive its next stage
- **Failed:** one self-biased inverter (1.2u/3u), on 200 mV differential peak at 906 MHz with a
  4x inverter and 10 fF on DRV, swung 16.7 / 6.3 / 4.3 / 34.4% of VDD at typical / slow_hot /
  slow_cold / fast_cold and idled at 10.5–78 µA (driver deck, scratch runs).
- **Cause:** one inverter's gain into about 30 fF at 906 MHz is only 1–2, and a self-biased
  inverter's current is set by VDD less both thresholds: starved at ss and 1.08 V (where the
  thresholds add up to more than VDD), heavy at ff and 1.32 V.
- **Fix:** three class-AB stages with split gates. In each stage one gate is MIM-coupled and
  self-biased through a resistor, the other DC-coupled as a mirror, so every stage's current is a
  ratio of IREF_H whatever the corner. Driver bench (next stage 1.5u/2.25u and 20 fF): 99.3 /
  95.7 / 99.8 / 99.6% of VDD on 200 mV at the four corners, 60 µA running at typical.

## 22. rppd bias resistors loaded the driver's nodes
- **Failed:** with rppd 150 µm (78 kΩ) as the stages' bias resistors, slow_hot reached 91.6% of
  VDD at about 100 µA; with 40 µm (21 kΩ), 62%.
- **Cause:** rppd carries 90 aF/µm² and 25 aF/µm of edge capacitance in the kit's model, about
  7 fF at each end of 78 kΩ, on nodes of 5–10 fF.
- **Fix:** rhigh, with a fifth of the capacitance for the same resistance: slow_hot 99% and the
  current cut to 59 µA at typical. A departure from the rppd that the first cut used; rhigh is
  the kit's high-resistance poly.

## 23. The boost ran on past READY at typical and fast_cold
- **Failed:** pattern bench, four corners (a run of commit ee058db): the amplitude at the
  boost's end was 1.36–1.41 times the hold amplitude at typical and 1.84–1.86 at fast_cold
  (limit 1.3), and the transitions there 1.0–1.24 µs; kill latency 2.8–4.6 ns.
- **Cause:** READY fired during blanking. With the new seed (33 mV at typical, 56 mV at
  fast_cold) the tone reached the threshold about 160 ns after ARM, while RDY_EN came 7 clocks
  (219 ns) after it, so the boost ended at RDY_EN, well above the threshold.
- **Fix:** blanking of 4 clocks (blank = 3, 125 ns). The common-mode transients of the select
  and the boost settle within about 40 ns (note 24), and the threshold bench's ±50 mV
  common-mode steps raise no false READY.

## 24. The common mode still swung 230–440 mV at the boost's edges in the whole circuit
- **Failed:** the same run as note 23: `cm_step` −220 to −441 mV and `headroom_tail` 33–63 mV at
  the four corners, although the branch bench had shown 10–12 mV with the charge-cancelling
  capacitor of note 20. At the select edge the common mode also dipped 70 mV.
- **Cause:** in the whole circuit BNA came straight from gate_drv's NAND3 (1u PMOS, three
  1.5u NMOS in series) into the 320u leg switch and the 0.4 pF, a slow edge: the capacitor
  took its charge from G throughout the edge, the leg's channel only near its threshold, so
  the two no longer met. The hold legs, switched by SNA, had no cancellation at all.
- **Fix:** BNA = NOT BA through a 12u/6u inverter and BA from a 6u/3u one, the select buffers
  6u/3u; a 0.08 pF MIM from SELB to G for the hold legs (branch bench: a select step's swing
  from −145/+40 mV to about ±65 mV).

## 25. The rectifier's threshold drifted with temperature
- **Failed:** with the followers and the replica at equal density, the threshold against a fixed
  target read +15.7 / +17.6 / −4.5 / +10.1% at typical / slow_hot / slow_cold / fast_cold
  (scratch decks of amp_det and comp5t, no mismatch).
- **Cause:** the rectifier's shortfall from the peak grows with n·kT/q: DET rose 0.31 mV per mV
  of amplitude at 85 °C and 0.36 at −40 °C.
- **Fix:** the replica at twice the followers' density; its PTAT step of about 22 mV cancels most
  of the drift, and the spread over corners fell to about 11%.

## 26. A replica in wider fingers sat 17 mV off its followers
- **Failed:** a replica in 16 µm fingers against followers in 8 µm fingers, at equal density.
- **Cause:** the narrow-width threshold shift, as in note 3.
- **Fix:** every follower and the replica in 4 µm fingers.

## 27. I_T·R_T spread 5% over mismatch samples
- **Failed:** σ 5% over 16 samples (scratch run).
- **Cause:** mostly bias_ref's 2u/0.5u diode, whose mismatch the hold tails share, and a single
  finger for I_T.
- **Fix:** the threshold bench scales its reference with a bank of hold fingers on the same VBH,
  so the diode's mismatch moves both; I_T is a 6 × 6 array of hold fingers; R_T is 2 µm wide.
  The 3σ offset referred to amplitude is still 11–12% against 3% (signoff/pending).

## 28. A rising common mode gave a false READY
- **Failed:** threshold bench, fast_cold, one mismatch sample: READY at the +50 mV common-mode step.
- **Cause:** DREF followed CMO through 2 × 200 kΩ into the replica's gate, about 5 ns behind DET.
- **Fix:** the CMO resistors at 130 µm (about 68 kΩ each); no false READY in 32 runs since.

## 29. The comparator decided too slowly
- **Failed:** 18 ns with a 2.5 µA tail and a 4u/4u mirror (scratch bench, typical); then, in
  the threshold bench with a 1u/3u tail, 16.9 ns at slow_hot (limit 15 ns).
- **Cause:** the tail's gate is on VSS, so its current falls with VDD and rises with the
  threshold: 4 µA at slow_hot.
- **Fix:** a 2u/4u mirror, a latch that closes early, and the tail at 1.5u/3u: 8.2 ns at typical
  and 14.1 ns at slow_hot (threshold bench).

## 30. The first threshold fired near 0.7 of the hold amplitude
- **Failed:** R_T 64 µm fired at 170–213 mV at typical, while the pattern bench measured a hold
  amplitude of 272 mV there.
- **Cause:** the design figure of 500 Ω per ampere of hold current (250 mV at 0.5 mA) was low:
  the loaded, current-limited tank gives about 530 Ω.
- **Fix:** R_T 77 µm; the threshold bench's reference uses 531 Ω and all 64 hold and keep-alive
  fingers at the tails' settled V_DS of 0.35 V (0.2 V read 10% low).

## 31. Layout: ext2spice hung on a crossing gate bus
- **Failed:** Magic's ext2spice looped forever printing coupling capacitances.
- **Cause:** a row's second gate bus reached through Metal2 stubs that crossed the first bus.
- **Fix:** the second gate net is contacted at the bottom of the row.

## 32. Layout: tap cuts on the diffusion edge, and the generator's gate pads
- **Failed:** DRC Cnt.c and Cnt.g2 at the substrate taps; M1.b and M2.d at short fingers' gates.
- **Cause:** Magic's psc/nsc layers are the cut area only; the generator leaves 80 nm of Metal1
  between short fingers' gate pads, each with under the minimum Metal2 area.
- **Fix:** the tap diffusion painted first, 0.1 µm larger; the pads bridged in Metal1 and joined
  in Metal2 by a bar beyond them.

## 33. Layout: rppd without its EXTBlock, and sources open through the substrate
- **Failed:** LVS saw the rppd as the wrong device, and opens on the tails' sources.
- **Cause:** Magic writes rppd without the EXTBlock layer; the substrate strips and branch B's
  ring reached VSS only through the substrate, which LVS does not count.
- **Fix:** layout/core_gds.py adds EXTBlock over each resistor; the strips and rings are joined
  to VSS in metal.

## 34. The extracted core was too slow to simulate in every bench
- **Failed:** the start-up bench took 58 s on Magic's flat extraction of the core against about
  10 s on the schematic (typical), so the pattern bench would have taken about two and a half
  hours a corner.
- **Cause:** the flat extraction writes every finger as a device of its own (828 MOS fingers
  in the core against its 60 or so schematic devices) and every bank unit as a cap_cmim with an
  inner node of its own (130 of them). ext2spice's `merge aggressive` gathers the fingers but
  renames the nets and puts every junction of a net on one of its devices.
- **Fix:** `make core-netlist` takes `signoff extract`'s flat netlist and gathers the parallel
  devices itself (`layout/parallel_fingers.py`): fingers with the same nets, model and size
  become one device with m and the fingers' mean junction areas (a flipped finger's drain and
  source areas are swapped first, so each junction stays on its net), and parallel MIM units
  one MIM with m. Nets keep the schematic's names and every wiring capacitor stays. The first
  version averaged the areas without the swap, which put the pair's larger drain junctions on
  its sources; tests/test_fingers.py now checks the totals on each net. The file is
  the core's `extracted` netlist in `signoff/avelyn.toml`, which the sign-off matches against the
  schematic before any bench runs. The start-up bench's simulation takes 9.8 s on it against
  9.7 s on the schematic and 11.7 s with the fingers gathered but the MIM units not (typical,
  ngspice alone on its deck).

## 35. The drawn core's wiring took a fifth of the pair's negative conductance
- **Failed:** the first whole-circuit runs on the extracted core held 150 mV at typical
  (262 mV on the schematic), grew 1.6 times slower in the boost (τ 136 against 87 ns), and
  missed transition (1.60 µs), enable (2.10 µs) and boost end (1.68 × hold); at slow_hot the
  transition took 3.2 µs. Pattern bench at typical and slow_hot on the first drawing.
- **Cause:** branch A's admittance at its drains at hold (`benches/admittance.spice`, 910 MHz,
  typical) is −1.84 mS on the schematic and was −1.44 mS on the first drawing, against about
  1.1 mS of resonator loss, so the excess conductance fell from 0.76 to 0.33 mS. Removing the
  extraction's capacitors by groups in copies of the netlist showed where it went: the
  capacitance on OUTP/OUTN (215 fF a side), which the tank reaches through the select switch's
  on-resistance of about 300 Ω, so it dissipates (ω²C²R), and the gate nets' 90–100 fF, which
  divide the 1.6 pF coupling. Every Metal4 trunk ran the branch's full height, 370 µm, beside
  swinging neighbours (OUTP beside OUTN and SELB, GP beside GN, CN beside SP).
- **Fix:** each trunk stops at its net's highest track (OUTP/OUTN at the select switches, 90 µm
  up; the gates at the pair and the coupling network) and the trunk order puts a quiet net (VSS,
  a code line, a bias rail or a gate line) between any two swinging ones, also in the shared
  links under the rings. OUTP fell to 101 fF, the gate nets to 29–55 fF, the core's wiring from
  6.1 to 4.6 pF, and the admittance to −1.675 mS (`signoff sim signoff/avelyn.toml admittance
  --corner typical`, with `--schematic` for the schematic and on the first drawing). The rest,
  −0.16 mS, was about two thirds gate wiring and one third OUTP/OUTN, and the amplitude bench
  held 191.6 mV at slow_hot without mismatch (limit 200 mV).
- **Fix, second step:** the coupling is sized for the drawn gate nets: 2.4 pF (40 µm MIMs)
  against the pair's 0.3 pF and about 90 fF of wiring brings the divider back to 0.86, and the
  gate rppd go from 15 to 10 µm so the high-pass stays at 12.7 MHz. Admittance −1.756 mS on the
  drawing (same run as above). The larger divider raises the low-frequency loop gain with it,
  which the stability row judges at every corner (−7.07 dB at slow_cold, stability bench).
  Transition and enable were then met at every corner on the drawing (worst 1.20 and 1.71 µs,
  slow_hot), but the amplitude bench held only 195.0 mV at slow_hot (235.5 mV on the schematic).
- **Where the amplitude went:** the same bench at slow_hot on copies of the netlist with groups
  of the extraction's capacitors removed: none 237.5 mV, all but those on OUTP/OUTN 231.1 mV,
  all but the gate nets' 195.0 mV, the source nodes' 195.2 mV, the drains' 199.7 mV. The large
  swing at ss, 85 °C and 1.08 V raises the switch's on-resistance, so OUTP/OUTN's capacitance
  costs far more than the small-signal admittance at typical showed.
- **Fix, third step:** an empty column on each side of the OUTP and OUTN trunks and two empty
  tracks on each side of their shared links: OUTP from 101 to 78 fF, its capacitance to quiet
  nets from about 55 to 32 fF, 205.9 mV at slow_hot (amplitude bench without mismatch). Still
  short of 200 mV over the mismatch samples, so the amplitude rows stay open (signoff/pending).

## 36. READY latched during blanking in three of eight samples at slow_cold
- **Failed:** in run8's amplitude bench on the extracted core, slow_cold samples 2, 4 and 5 held
  tone A at only 69.9, 135.6 and 151.8 mV, still growing in their window (drift 25–56%). In
  sample 2 READY rose 5.5 ns after ARM, with no tone yet (the envelope was under 1 mV).
- **Cause:** comp5t latches READY whenever ARM is high, so a kick on OUTP/OUTN as the branch is
  selected and its boost turns on (at the same instant as ARM in this bench) can fire it during
  the blanking; gate_drv then ends the boost as soon as RDY_EN rises, and the tone grows at hold
  current alone. The schematic's stronger hold growth hid it (its samples settled in time); the
  threshold bench, which raises ARM on a quiet detector, never showed a false READY (0 in 8
  samples at slow_cold, `signoff sim signoff/avelyn.toml threshold --corner slow_cold --samples
  8`). The pattern bench, without mismatch, met enable at every corner, so the enable row does
  not see this.
- **Fix:** comp5t is armed by RDY_EN instead of ARM (avelyn_osc.spice), so its latch is held
  reset through the blanking; RDY_EN falls with ARM, so READY still stays high until then. A
  scratch copy with this one line settled all eight slow_cold samples, drift at most 0.1%, least
  192.7 mV (`signoff sim signoff/avelyn.toml amplitude --corner slow_cold --samples 8`,
  2026-12-20). The amplitude bench now also prints each sample's enable time (tone A's cold
  start) and transition time (the switch to B), counted from the select edge less the
  controller's latency of three clocks, and two project rows judge them in every sample at every
  corner (`enable_mismatch`, `transition_mismatch`), so an early READY in one sample shows as a
  missed enable or transition, not only as a low amplitude.

## 37. The kit's snake rppd left one end open
- **Failed:** the planted coupling-resistor fault was first drawn as the kit's snake rppd
  (`nx 10 snake 1`, ten 15 µm segments); its extraction had both terminals on one end and a
  length of about 310 µm, and in the whole core the extraction ran over 12 minutes unfinished.
- **Cause:** for every nx tried (2, 3, 10, 11) the PCell stops one end 0.13 µm short of the body.
- **Fix:** the fault draws one straight bar in the free right part of each branch, wired to the
  same CP/CN and VBD tracks (DRC and LVS pass on it).

## 38. The hold amplitude spread 7% over mismatch samples
- **Failed:** run8's amplitude bench on the extracted core: the eight typical samples held
  216–273 mV, sigma 17.0 mV (7%), so mean − 3 sigma was 190 mV against 200 mV; in every sample
  the two tones were within 4% of each other.
- **Cause:** what both branches share: VBH comes from one 2u/0.5u diode (σ(V_T) 3.9 mV at
  1 µm², by estimate about 3% of the tails' current at a g_m/I_D near 8 /V, and the amplitude
  moves 1.4 times as fast as the hold current, note 15), and every hold tail, keep-alive, load
  loop and I_T copies it.
- **Fix:** the diode is four in series of four tail fingers each (the W/L of one finger, a
  quarter of its offset). Scratch copy, typical, 8 samples (`signoff sim ... amplitude
  --samples 8`, 2026-12-20): sigma 7.3 mV (2.6%); run9, with the rest of notes 39 and 40:
  sigma 3.1 mV (1.2%) at typical, 2.4 mV at slow_hot. Being longer, the stack gives each tail finger
  12% more current than one finger did at 8 µA (blockpower bench, typical: branch A at hold
  583.97 against 520.59 µA), so IREF_H is 7.4 µA: 4% more hold current than before, taken for the
  amplitude at slow_hot (note 39); total hold current 691.7 µA against 665.6 (blockpower bench,
  typical).

## 39. The select switch's on-resistance cost the hold amplitude at slow_hot
- **Failed:** the amplitude bench at slow_hot without mismatch held 205.9 mV on the drawn core
  (note 35), with the diode's spread on top of it (note 38).
- **Cause:** as note 35 found, the tank reaches OUTP/OUTN's load through the switch, and the
  PMOS half's on-resistance is highest at ss, 85 °C and 1.08 V.
- **Tried** (scratch copies, amplitude bench, slow_hot, without mismatch, 2026-12-20): the
  switch's PMOS 64u instead of 32u (extraction and schematic both changed), 220.3 mV; the
  driver's coupling MIMs 5 µm instead of 7, 206.9 mV; both, 221.2 mV; 5% more IREF_H, 218.4 mV;
  the switch rows moved from above the pair to the branch's foot, beside the shared links, so
  that the OUTP/OUTN trunks are a few µm long (OUTP 78 to 64.5 fF), 211.3 mV; that with the 64u
  PMOS, 220.5 mV (OUTP 85 fF, the wider switch's own wiring).
- **Fix:** PMOS 64u/0.13u in 8 fingers at the branch's foot, with the stacked diode at IREF_H
  7.4 µA: 231.5 mV at slow_hot and 271.5 mV at typical without mismatch (amplitude bench on the
  core as committed, before the threshold change of note 40, which does not enter the hold
  amplitude; 2026-12-20). run9's samples: 224.5–231.1 mV at slow_hot. The switch's off capacitance at OUTP is 41 fF a side, 15 fF of it
  to DP (AC, 906 MHz, typical; 23 and 9 fF at 32u), against the architecture's 25 fF; the
  amplitude runs above include the idle branch's larger load and still gain 14 mV.

## 40. The threshold sat above the hold amplitude at slow_hot
- **Failed:** the boost ended at 1.45 times the hold amplitude at slow_hot (run8; limit 1.3),
  1.03–1.10 at the other corners.
- **Cause:** the threshold I_T·R_T follows the hold current and rppd's sheet resistance, which
  is high at slow_hot; the drawn core's hold amplitude there is 13% lower for its current than at
  typical (450 against 518 Ω per ampere of the threshold bench's 64-finger bank). With R_T 77 µm,
  centred at 0.85 of the typical hold amplitude, READY fired at 258 mV at slow_hot against a hold
  amplitude of 231.5 mV (threshold bench, amplitude bench, without mismatch).
- **Fix:** R_T 70.7 µm, centred at 0.78 of the drawn core's hold amplitude at typical (211.7 mV,
  −0.1% from its reference), so READY fires at 235 mV at slow_hot (1.02 of its hold amplitude)
  and 188 mV at fast_cold (threshold bench, without mismatch). The comparator took 15.1 ns to
  decide at slow_hot with the 4% more hold current (limit 15 ns; 14.1 in run8): the threshold
  rose with it while the bench's step to 1.4 A_D did not, so the overdrive fell. Its tail is now
  2u/3u instead of 1.5u/3u: 13.8 ns, for 2.2 µA more at typical.

## 41. The boost overshot in the blanking at fast_cold
- **Failed:** run9, pattern bench, fast_cold: the amplitude at the boost's end was 1.36–1.41
  times the hold amplitude at the data edges (limit 1.3), and the transitions there took
  0.73–0.83 µs while the tone fell back to its hold amplitude (0.23 µs in run8).
- **Cause:** as in note 23: the wider select switches (note 39) raise the overlap seed at
  fast_cold from 52 to 87–105 mV, so the tone passes the threshold well before RDY_EN, 4 clocks
  after ARM, and the boost cannot end before it.
- **Fix:** a blanking of 3 clocks (blank = 2) in every bench. The common-mode transients of the
  select and the boost settle in about 40 ns (note 24), and since comp5t is armed by RDY_EN
  (note 36) a kick during the blanking cannot latch READY. Pattern bench at fast_cold and typical
  on the tree of commit f8c747e with DATA still a PWL source (2026-12-21): boost end 1.06–1.11
  of the hold amplitude at fast_cold and 0.94–0.96 at typical, transitions 0.18–0.21 and
  0.23–0.26 µs, no READY in the blanking and no boost ended by the limit. The whole sign-off run
  is named in the README.

## 42. The old branch's boost gate pulsed at every data edge
- **Failed:** at the end of the overlap clock the controller lowers the old select and raises ARM
  on the same edge. Inside gate_drv the old branch's SA lags ARM by two inverters, so
  BA = SA·ARM·QB rose to about 1 V for 0.7 ns and the old branch's boost tail and load leg
  turned on: the supply peaked at 5.9 mA at each edge at slow_hot and 9.9 mA at fast_cold,
  against 3.9 and 5.3 mA at the cold start.
- **Cause:** nothing in the boost gate knew of the other branch's select.
- **Fix:** each boost gate is a NAND4 with the other branch's inverted select (BA also needs SNB
  high), so a branch cannot boost while the other select is high, whatever the gates' delays.
  The new branch's boost now waits one inverter after the old select falls. The pattern bench
  prints each edge's old-branch boost-gate peak and supply peak, judged at every corner (rows
  old_boost_gate and edge_supply_peak): 1.9–2.5 mV and 1.10–1.13 of the cold start's peak at
  typical and fast_cold (same runs as note 41).

## 43. The comparator's tail followed the supply
- **Failed:** comp5t's tail was a PMOS with its gate on VSS: 10.4 µA at typical, 16.4 µA at
  fast_cold and less at slow_hot, where the comparator took 13.8 ns to decide (limit 15 ns).
- **Cause:** a gate on a rail sets the current by process, supply and temperature.
- **Fix:** the tail (6 × 4u/2u) mirrors a PMOS diode fed by a quarter of the hold diode (its
  stack of 2u/0.5u fingers, m = 1 against 4), 11 µA at every corner with 0.18 V of overdrive so
  it stays saturated on 1.08 V. Threshold bench (`signoff sim ... threshold`, 2026-12-21):
  comparator delay 7.3 ns at typical, 9.9 ns at slow_hot, 6.9 ns at slow_cold, 5.4 ns at
  fast_cold; 13.0–13.9 µA for the comparator in all; threshold error and offset as before
  (σ 3.29% at typical). The crossed corners are in the table below.

## 44. The outputs floated while no branch was selected
- **Failed:** before EN, OUTP/OUTN sat where leakage put them (1.085 V at fast_cold, 0.731 V at
  slow_hot), so the first select stepped the detector and the driver by up to 0.18 V. OOK
  deselects at every '0' and would repeat the step at every '1'.
- **Fix:** out_keep, two rhigh of about 220 kΩ from OUTP and OUTN to VCMR, the branches' own
  common-mode reference: about 30 ns with OUTP's capacitance while deselected, and 440 kΩ across
  a selected tank of about 1 kΩ (under 0.3% of the amplitude). No DC flows while a branch is
  selected, as its drains sit at VCMR.

## 45. make typical stopped with "timestep too small" at a data edge on a clock edge
- **Failed:** the prbs bench stopped at 28.0312 µs, the fourth data edge, which falls on a rising
  edge of the bench clock (897 periods): "Timestep too small; time = 2.80312e-05, timestep =
  6.875e-23: trouble with node vddl#branch". Reproduced on a scratch copy of commit ea335b3 with
  the run cut at 28.4 µs (`signoff sim ... prbs --corner typical`, 2026-12-21, 60 minutes).
- **Cause:** the data source's PWL time, 7·tb + 4·tph, and the clock source's edge, 897 periods,
  are one rounding step apart (3.4e-21 s). When both stand in ngspice's breakpoint table,
  the first step after a breakpoint is limited to a tenth of the gap to the next, which does not
  advance time at 28 µs, and the step is cut to below its minimum. Whether the two are merged
  depends on when each source sets its breakpoint, so the pattern bench's edge on a clock edge
  passed while this one did not.
- **Fix:** DATA is a B-source with pwl(time, ...), whose points set no breakpoints; the edge
  stays where it was, on the clock edge, and its 1 ns ramp is still taken in 55 ps steps. The
  same scratch run with this source alone passed the edge and ran to its cut at 28.4 µs. The pattern and
  prbs benches both use it; make typical's named run is in the README.

## 46. CI had no room for the rest of the specification
- **Failed:** run10's `.ci/run` took 90 of CI's 120 minutes, 404 of its 644 core-minutes in the
  amplitude bench's 32 runs of 7 µs, before the model, the OOK bench and their faults.
- **Cause:** the whole circuit costs about 100 s of CPU per simulated µs, and the windows had
  been chosen without a measured settling time.
- **Fix:** the settling of the hold amplitude after a boost is printed by the pattern bench as a
  time constant (settle_tau): 0.31–0.55 µs at typical and 0.41–0.59 µs at fast_cold (runs of note
  41), near the tank's own 2Q/ω of 0.34 µs. The amplitude bench's tone A now runs 2.7 µs from its
  select, enough for a cold start that ended at 0.66 of the hold amplitude to come within 2%
  before its 0.5 µs window, and tone B, whose boost ends within 10% of its hold amplitude,
  1.7 µs (7 to 4.5 µs a run); the pattern bench's first edge comes at 3 µs and its last
  segment lasts 2 µs (20 to 17.04 µs, the three bits between edges kept at 250 kb/s for
  power); the boost bench's hold-only run, which settles in 1.51 µs at typical (boost bench,
  2026-12-21), ends 4 µs after its edge (12 to 6 µs). CI's time is in the README.

## 47. The model missed the transistors' transition at slow_hot and fast_cold
- **Failed:** the model bench's first cut (model/envelope.py against one transistor A-to-B
  transition on the extracted core, `signoff sim signoff/avelyn.toml model` on a copy of the
  tree before notes 42–44, 2026-12-21): 5.9% at typical, 48.1% at slow_hot (0.622 against
  0.420 µs) and 100.3% at fast_cold (0.384 against 0.191 µs), limit 20%.
- **Cause:** at fast_cold the seed block run drives tank A's motional branch as a constant
  current and leaves about 25% more seed in resonator B than the transistors do (120.5 against
  about 95 mV), so the model's boost, ended by the blanking, overshoots to 1.16 of the hold
  amplitude and decays slowly; with a 95 mV seed the model gives 0.198 µs (3.4%). At slow_hot
  the transistors' OUTP − OUTN stays 2–3% below its settled share of the tank for about 300 ns
  after the boost, and the tank drops 2.7% within 10 ns of the boost's end; neither is in the
  model, and the settling there is decided within 0.5 mV of the 10% band. The slow_hot cause
  is a reading of the waveforms, not confirmed by a run.
- **Attempt 1** (run11, the tree with notes 42–44 in place): 7.2% at typical, 0.8% at
  slow_hot, 11.8% at slow_cold and 97.8% at fast_cold (0.378 against 0.191 µs).
- **Cause found:** the seed run's constant current held tank A's pads at 290 mV through the
  overlap, while in the transistor run OUTP − OUTN fell to 137–143 mV and B grew at 1.8 against
  2.7 mV/ns (fast_cold, the two runs' envelopes side by side). Once B's pads join through two
  on switches, B's 8 pF C_0 loads A's loop far below its own Q, and A's motional current falls
  within the clock: it is not constant, as the first cut assumed. The block seed was 14–31% above
  the transistors' at all four corners (70.2 against 59.8 mV at typical).
- **Attempt 2** (the model's side at the four corners, 2026-12-21, 09:39–10:00, against the
  transistor edges of the same bench on the unchanged circuit before it): resonator A itself
  in the seed run, rung up to the model's hold amplitude by a 150 ns sine current that stops
  before the overlap (sized from half the pads' susceptance slope, which the motional branch's
  stored energy makes about 170 pF; one rerun if A lands more than 3% off, and the seed scaled by
  the hold amplitude over A's, as the coupling is linear in it). Seeds 61.5, 31.8, 32.2 and
  97.4 mV against the transistors' 59.8, 30.2, 29.5 and 91.6; the model's error 2.9% at typical,
  2.9% at slow_hot, 10.5% at slow_cold and 2.6% at fast_cold (0.196 against 0.191 µs).
- **A tone at hold before the edge, tried and dropped:** the transistor edge started from tone
  A rung up by the same pump and settled at hold for 0.43 µs (a run of 2.6 µs in place of 4),
  gave 1.1, 2.9, 9.3 and 4.1% (run12). The specification lets no kick start an oscillation in a
  transient bench, so the edge runs from A's cold start again (note 50).
- **Result:** the committed model bench, attempt 2 with the edge from A's cold start, at the
  four corners (model13, 2026-12-21, 12:00–12:27): the model's error 2.9% at typical, 2.9% at
  slow_hot, 10.5% at slow_cold and 2.6% at fast_cold; `model_error` is met at every corner. The
  10.5% at slow_cold (the model 0.336 against 0.375 µs) was not analysed further.
- The boost's M at slow_hot is 4.81 (τ_b 89.7 ns) against the architecture's budget of 5
  (85 ns); the locked transition and enable rows are met there, so no change was made.

## 48. The flow's own DRC and LVS could not judge the controller's block
- **Failed:** the controller's first routed block had 15 items in the flow's `make drc`
  (sg13g2_minimal), all global density rules (Activ, GatPoly, Metal1–5, TopMetal1–2); with
  USE_FILL = 1, 13 remained. `make lvs` only wrote "LVS not supported on this platform", and
  with the platform's lvs/sg13g2.lvs named it stopped at "No layout loaded".
- **Cause:** density is a chip-level rule that a 109 µm block cannot meet without the chip's
  fill; KLAYOUT_LVS_FILE is unset on the platform and its deck expects other variables than
  the flow's Makefile passes.
- **Fix:** the block is judged on the platform's full deck (sg13g2_maximal) with
  densityRules=false (0 items), the density items printed apart; LVS runs through the
  platform's run_lvs.py on the same GDS and CDL (match; a net swapped in the CDL gave
  "Netlists don't match").

## 49. The model's planted fault gave no figure instead of a failing one
- **Failed:** run11's faults check: with the boost mirror at half width the model bench at
  slow_hot printed no `t_enable_model_us`, so the bench exited with a missing figure and signoff
  counted no row going from pass to fail. A run on a scratch copy before had printed 6.61 µs.
- **Cause:** the halved boost no longer reached the threshold before the cycle limit, and the
  model's cold start, growing at hold from the noise, was still outside its band in the final
  window of its 8 µs, where the settling reads NaN.
- **Fix:** an enable that has not settled in the model's window reads as the window's start
  (7.5 µs), a lower bound, with a printed note, as the amplitude bench reads a tone that has not
  settled. The clean design's enable settles at every corner and is unchanged.

## 50. CI still took 84 minutes against the 75 aimed at
- **Failed:** `.ci/run` on commit c994ecf took 84 minutes (5058 s), with the model, the OOK
  bench and their faults in, against the 75 aimed at.
- **Cause:** the amplitude bench's tone A settled well before its window, the pattern bench's
  first edge waited 3 µs and its last segment 2 µs, and the stability bench solved 64 hold-bias
  operating points from zero and ran its bias transients for 600 ns.
- **Fix:** the amplitude bench's switch to B at 2.5 µs (its final window, the specification's
  0.5 µs before the edge, starts 1.9 µs after A's select) and its end 1.5 µs after the switch
  (4.0 µs a run, was 4.5). Read on the old runs' waveforms (the eight typical and seven slow_hot
  samples of a whole run on commit c994ecf, two fast_cold samples of an earlier one), the new
  windows read −0.6 to +1.0% off the old ones: low at typical and fast_cold, where the tone still
  rises, and high at slow_hot, where the cold start's boost overshoots (1.19 of the hold
  amplitude) and the tone still falls; the least amplitude, at slow_hot, reads up to 1% higher.
  Pattern: first edge at 2.5 µs (tone A there within 0.1% of its value 0.5 µs later, amplitude
  bench at typical), last segment 1.6 µs (16.14 µs a run, was 17.04); the four edges keep their
  clock phases. Stability: each hold-bias operating point starts from the bias transient's first
  point, which is that operating point, and the transient lasts 400 ns, 5.5 time constants of
  the slower, idle branch's common-mode loop (2.2 MHz), as it only gives the boost bias's
  operating point a start (4.9 to 3.1 minutes a corner; every stability figure at the four
  corners equals run11's in run12). run12 took 81 minutes beside `make typical` (README).
- **Tried and dropped:** 0.3 µs amplitude windows and a model edge and tones bench whose
  oscillation a sine current started: run12 ran them, but the specification reads the final
  amplitude over the last 0.5 µs before the next edge and lets no kick start an oscillation in a
  transient bench. The windows are 0.5 µs again, the model's edge starts from A's cold start,
  and the tones bench starts from noise, at typical only (the pattern bench prints every
  corner's tones at the 55 ps step, mapped back to zero step).

## 51. The block-current bench had not run since the post scripts returned their figures
- **Failed:** `signoff sim signoff/avelyn.toml blockpower` (typical, 2026-12-21) printed every
  block's current, then stopped in tranbench with "argument of type 'bool' is not iterable".
- **Cause:** no row read the bench, so it did not run in CI, and its post script still returned
  True or False after the others had moved to returning their figures.
- **Fix:** blockpower_post returns its figures and names the ones the datasheet's block table
  needs (REQUIRED); the row `supply_hold` (typical) runs it in every sign-off.

## 52. CI would still have taken about 80 minutes
- **Failed:** with the benches of commit 18bd7dc, CI was expected at about 80 minutes here
  (run12's 81 minutes less its dropped cuts), and took 91 on the CI machine.
- **Cause:** the co-simulated benches (pattern, ook) ran at 146 s of CPU per simulated µs
  against the amplitude bench's 111: their clock, reset, enable and data went through a 500 Ω
  source, a pin and a kit buffer (`sg13g2_buf_1`) into the bridge, and the clock's buffer
  switches 64 times a µs. The amplitude windows still began 0.6 µs and more after the latest
  settling of the 32 samples, and the OOK '1's and the model's edge ran longer than their
  windows need.
- **Measured:** the first 1.2 µs of the pattern deck (typical, 2026-12-21, beside eight other
  runs): 112.2 s of CPU with the host's buffers, 94.4 s without them, 90.9 s also saving only
  OUTP, OUTN and READY; the amplitude deck's first 1.1 µs took 85.3 s beside them. So the
  buffers cost 10-16% and the saved vectors about 4%, which the pattern bench's figures read.
- **Fix:** the host's clock, reset, enable and data drive the bridge directly in the pattern
  and ook benches (the host's pins and the controller's input buffers are digital, on VDDL, and
  no figure reads them; READY keeps its pin wire and buffer, the load on the IP's output). The
  amplitude bench switches to B 2.2 µs after A's select and ends 1.3 µs after B's (3.6 µs a
  run, was 4.0): each window starts at least 0.38 µs after the latest settling of amp13's 32
  samples (amp13: the amplitude bench of commit 18bd7dc, 8 samples at the four corners,
  2026-12-21, 12:53–13:55). Read on amp13's waveforms, the new windows give amplitudes within −1.1 to +1.3% of
  the old ones (higher at slow_hot, where the cold start's overshoot still decays), the enable
  time up to 0.09 µs shorter (worst 1.363 µs against 1.399, fast_cold) and the transition time
  up to 0.03 µs shorter (worst 0.477 µs against 0.510, slow_cold), as the final amplitude is
  the mean of an earlier window. The OOK bench gives each '1' 2.0 µs (1.5 µs to settle and the
  final window; 5.63 µs a run, was 6), and the model's transistor edge ends 1.3 µs after SEL_B,
  as the amplitude bench's B (3.3 µs a run, was 4). The prbs bench of `make typical` is
  unchanged: it keeps the host's buffers.
- **Queue:** run12's timeline showed that signoff starts the benches in the order of their first
  rows, the locked file's first; the tones bench (one job of two runs, about 15 minutes) came
  last and would have ended the stage alone. Its rows now open the project's own, and a list
  schedule of run12's job times, scaled for the cuts above, gives 70 minutes for the stage
  against 78 with the old order (both on run12's loaded machine).
- **Result:** run14, `.ci/run` on a clean clone of commit 257f94e with an empty HOME, took 76
  minutes (4558 s), its first 6 beside the last two runs of `make corners`: the rows' stage 64.5
  minutes for 472 core-minutes (554 in run12), the faults 10.3. Pattern 124 core-minutes (157),
  ook 39 (58), amplitude 205 (226). The amplitude rows read as the waveforms above said: least
  sample 229.6 mV at slow_hot, enable worst 1.363 µs, switch worst 0.477 µs.
  CI's own run of commit df94f76 (the same benches; later commits change docs and one
  controller test's stimulus) passed in 74 minutes (4445 s), within the 75 aimed at here, and
  ci15 (`.ci/run` on a clean clone of commit ac15b4c, on an idle machine, 2026-12-21) in 48
  minutes with the same figures: each bench took 0.63 times its run14 core-minutes, the
  machine's speed varying by that much between runs.
- **Tried and dropped:** the pattern's fourth edge 1.5 µs after the third, with the power over
  edges 1 to 3 (13.64 µs a run, about 22 core-minutes less). At typical the third edge's final
  window then fell 1.0–1.5 µs after it, and its transition read 0.215 µs against 0.240 with a
  whole bit, its unwanted tone 15.1 dB against 22.5: the edges of the pattern bench stay a bit
  of 250 kb/s apart, as the data the IP is specified for.

## 53. The flow's block DRC crashed in CI
- **Failed:** CI on commit 18bd7dc stopped the flow bench: the block DRC of `flow/run.sh` ended
  in KLayout's "Signal number: 11", so the flow's rows had no figures and the planted
  READY-unclocked fault could catch nothing. A flow run on a clean clone reproduced it.
- **Cause:** KLayout 0.30.8 with two threads sometimes dies while freeing its deep shape store,
  after the report is written (two of five flow runs on 2026-12-21; none of 42 DRC runs alone
  on the same layouts, 20 of them with two threads).
- **Fix:** the block DRC runs on one thread, as the kit's notes advise for KLayout's DRC; six
  flow runs on clean clones passed. Its time is unchanged (70 s with one thread or two).

## 54. With mismatch at slow_hot the boost overshoots to 1.28 of the hold amplitude
- **Seen:** `make corners MISMATCH=1` (2026-12-21, README): at slow_hot the two mismatch samples
  ended every boost at 1.21–1.28 of the hold amplitude (1.16–1.19 without mismatch, run12), and
  their transitions took 0.48–0.81 µs against 0.32 µs without mismatch. Every limit held: the
  project's bar on the boost end is 1.3, the transition's 1.5 µs.
- **Measured:** READY rose 95–110 ns after the blanking's end at every edge of the slow_hot
  sample 2 (22–29 ns at typical sample 1), and each boost ended 0.75 ns after READY. The
  threshold bench with 8 mismatch samples at slow_hot (`signoff sim signoff/avelyn.toml
  threshold --corner slow_hot --samples 8`, 2026-12-21, on commit 257f94e) gives the cause: the
  detector fires at 213.8–243.5 mV there (231.8 mV without mismatch, its reference I_T·R_T at
  228.7 mV), at or above the hold amplitude of 216–234 mV, where at typical it fires at 211 mV,
  0.80 of a 260 mV hold. The threshold's own reference, I_T·R_T from the hold reference through
  an rppd, is 228.7 mV at slow_hot against 211.8 mV at typical, while the pair's hold amplitude
  falls from about 260 to 230 mV. So the boost runs until the tone passes its hold amplitude, and on for the
  comparator's 10–13 ns; the overshoot then decays with a time constant of about 0.6 µs (the
  runs' settle_tau), and a transition lasts until the tone is within 10% of its final
  amplitude. The same bench missed threshold_offset there too (σ 3.19%, the pending row).
- **Open:** no change yet; the margin to the bar of 1.3 is 0.02 in the worst sample, and every
  `make corners` run prints it. A threshold that follows the hold amplitude over the corners is
  the next attempt.

## 55. Two wide Metal3 tracks 0.22 µm apart
- **Failed:** the drawn core of commit 0e0b753 broke the kit's rule M3.e (a space of 0.24 µm
  beside a line wider than 0.39 µm, over a parallel run of more than 1 µm) in 8 places, one in
  each row of two nets on 2 µm devices: the NMOS select switches (DP and OUTP, DN and OUTN), the
  hold tails (HP, HN) and the keep-alive devices (SP, SN), in both branches. Their two Metal3
  tracks were 0.59 µm wide and 0.22 µm apart. `make core` passed it: SIGNOFF PASS, DRC clean.
- **Cause:** the rows' track width kept 0.22 µm between tracks (M3.b's 0.21 µm with a grid
  step) at every width. The kit's KLayout deck writes M1.e, M1.f, Mn.e and Mn.f as a separation
  between the metal and its own wide part; run alone on this GDS that form reported none of the
  8 (the deck's full run: no M3.e), where a single-layer space check with the same run and a
  width filter finds all 8 (`layout/wide_space.py` on the GDS of commit 0e0b753, 2026-12-24).
- **Fix:** tracks wider than 0.39 µm are 0.24 µm apart, so those 16 tracks are 0.58 µm wide;
  no other row changed. The wiring capacitance of the nets on them falls by 0.6–2.6 fF (OUTP
  83.5 against 85.0 fF, RA_P 156.2 against 156.9, the hold tails' drains 65.8 against 68.3 fF; the whole core 4703
  against 4713 fF; `make core-netlist` on both GDS). `layout/wide_space.py` judges the four
  rules on the core in `make core` and fails on any violation; tests/test_wide_space.py holds
  its known answers, and the planted fault `wide_track_space` (the tracks 0.22 µm apart again)
  must be caught by it in the core's sign-off.

## Crossed corners
Each block's shortest bench was run once, outside CI, at the crossings the specification's
ranges allow: ss at 1.32 V (−40 and 85 °C), ff at 1.08 V (−40 and 85 °C), and the passives at
the set opposite the transistors' (ss with bcs at 1.08 V and −40 °C, ff with wcs at 1.32 V and
−40 °C). Run: `signoff sim` of a scratch configuration holding those six corners and the
project's stability, startup, threshold and driver benches, without mismatch, on the tree of
commit f8c747e (the comparator's mirrored tail, the NAND4 boost gates and out_keep in place;
2026-12-21). The same benches had been run on commit 1ec1540 with the drawn core and on the
core's schematic at commit f400820; nothing had stopped working there either. Nothing stopped
working, so no row was added. The locked corners' column is the same tree's runs at the four
corners (threshold bench without mismatch; the others from run9 on commit 1ec1540, whose
circuit differs only by the three changes above, none of them in the loops these benches
open). The amplitude and pattern benches were not run at the crossed corners.

| bench and figure | worst crossed case | limit | locked corners' worst |
|---|---|---|---|
| stability: loop gain under 100 MHz | −6.84 dB, ss 1.32 V −40 °C (code 31, boost) | ≤ −6 dB | −7.08 dB, slow_cold (run9) |
| stability: the pair's V_DS − V_DSsat | 234 mV, ff 1.08 V 85 °C | ≥ 100 mV | 186 mV, slow_hot (run9) |
| stability: common-mode loop phase margin | 51.7°, ss 1.32 V −40 °C (idle branch) | ≥ 45° | 52.5°, slow_cold (run9) |
| startup: common-mode error after power-up | 0.95 mV, ss 1.32 V −40 °C | ≤ 20 mV | 0.70 mV, slow_cold (run9) |
| threshold: firing amplitude against its reference | −7.1%, ss with bcs; +2.9%, ff 1.08 V 85 °C | ±15% | −9.2%, slow_cold |
| threshold: comparator delay | 10.2 ns, ss 1.32 V 85 °C | ≤ 15 ns | 9.9 ns, slow_hot |
| driver alone: swing on 200 mV | 97.1%, ss with bcs | ≥ 90% | 96.0%, slow_hot (run9) |

The loop gain at ss with 1.32 V is the closest to its limit: the pair's g_m rises with the
supply while the slow corner's capacitances stay.
