# Avelyn

Avelyn is a dual-resonator FSK/OOK carrier oscillator for a 915 MHz ISM sensor-node radio, on
IHP SG13G2 (kit `ihp-sg13g2`, 1.2 V `sg13_lv` devices). Two MEMS resonators (space tone at
914.2 MHz, mark tone at 915.8 MHz, the customer's parts) each have their own cross-coupled NMOS
pair; a select switch brings the chosen branch to the driver. At each data edge the tail
current of the new branch is boosted until an amplitude detector says the new tone is up, then
it falls back to a low hold current, so the tone switches within the specification's 1.5 µs
and the radio can be duty-cycled. The specification is `../shared/specification.md`; the plan
of record is `../shared/architecture.md`.

This revision is the first cut of the whole circuit at the typical corner (issue 2): every
block as transistors, the controller, every row's bench. Corners, the drawn core, the model,
OOK and the datasheet are not built yet; `signoff/pending` lists all that is open.

## Block diagram

```
 DATA EN ─▶ boost_ctrl (SystemVerilog, 32 MHz, ngspice d_cosim + Icarus) ─▶ SEL_A SEL_B ARM RDY_EN
               ▲ READY (two-flop synchroniser, for its state)                      │
               │                                                                   ▼
               │                            gate_drv: boost = SEL·ARM·not(latched READY·RDY_EN)
               │                                 │ SA/SNA BA/BNA (A)   SB/SNB BB/BNB (B)
   ┌───────────┼─────────── branch A (branch B the same, resonator B) ─────────────┐
   │ resonator A ═ RA_P/RA_N = drains ─ pmos_load (rppd CM sense, boosted leg) ◀ BNA│
   │               xcp_pair (128 µm) ◀─ xc_couple (1.6 pF MIM cross-coupling, VBD) │
   │               degen_bank (D4..D0, 1.0–4.5 pF)   split_tail (hold ◀ SA, boost ◀ BA)
   └──── sel_switch A ═▶ OUTP/OUTN ─┬─▶ drv_inv (MIM-coupled, self-biased) ─▶ DRV   │
                                    └─▶ amp_det (DET, DREF) ─▶ comp5t ─▶ READY ────┘
   bias_ref: IREF_H → VBH (hold tails), IREF_B → VBB (boost tails), IREF_D → VBD (pair gates)
```

Blocks, one a file: the leaf cells are xschem schematics in `xschem/` (netlisted by
`make netlist` into `spice/`, committed, each saying it is generated): `xcp_pair`, `xc_couple`,
`degen_bank`, `split_tail`, `pmos_load`, `bias_ref`, `sel_switch`, `amp_det`, `comp5t`,
`gate_drv`, `drv_inv`. The levels above are hand-written SPICE: `spice/avelyn_branch.spice`,
`spice/avelyn_core.spice`, `spice/avelyn_osc.spice`. The controller is `rtl/boost_ctrl.sv`
(`doc/boost_ctrl.md`). Where the design departs from the plan it says why in
`doc/design-notes.md`.

## Results

Runs named below (all on this machine, ngspice 45, trapezoidal, 55 ps step, circuit of commit
5b8e27d):
- **run2**: `.ci/run` on a clean clone of 5b8e27d (2026-12-20, 02:58–03:41), its
  `signoff run signoff/avelyn.toml`: the pattern at the four corners, the boost bench at
  typical, the amplitude bench with the 8 mismatch samples at the four corners, the stability
  bench at typical, slow_hot and fast_cold. It was stopped there: its stability run at
  slow_cold had stalled in the hold-bias sweeps (mended in the bench since, design note 16).
- **stab2**: `signoff sim signoff/avelyn.toml stability --corner slow_cold` with the mended
  bench, same circuit (03:38–03:40).
- **rd**: the ringdown bench and its two rows under `signoff run` (a configuration holding only
  them, not kept; 02:57). The bench resonator and the ringdown bench did not change.
- CI's `signoff run` on the submitted commit repeats all of them; `signoff/pending` lists what it
  leaves open.

Locked rows (the specification's):

| row | limit | typical | worst corner run so far | run |
|---|---|---|---|---|
| transition after a data edge, worst of 4 edges | ≤ 1.5 µs | 0.4245 µs | 1.668 µs, slow_hot (unmet) | run2 |
| boosted / hold-only transition | ≤ 0.6 (typical) | 0.204 (0.391 / 1.92 µs) | — | run2 |
| enable to settled amplitude | ≤ 2 µs | 1.013 µs | 2.173 µs, slow_hot (unmet) | run2 |
| hold amplitude, both tones, least of 8 samples | ≥ 200 mV | 274.8 mV | 51.4 mV, slow_cold (unmet) | run2 |
| loop gain under 100 MHz, every code, hold and boost | ≤ −6 dB | −8.14 dB (code 31, boost; hold −9.20) | −7.60 dB, slow_cold (code 31, boost) | run2, stab2 |
| average power, 250 kb/s alternating | ≤ 1.0 mW (typical) | 0.9745 mW | — | run2 |
| phase noise at 1 MHz (model) | ≤ −125 dBc/Hz | not built | — | — |
| model against extraction | within 20% | not built | — | — |
| transition (stretch) | ≤ 1 µs | 0.4245 µs | 1.668 µs, slow_hot | run2 |
| unwanted tone at the end of each transition (stretch) | ≥ 30 dB | 98.7 dB | 62.2 dB, slow_hot | run2 |
| core area (stretch) | reported | not drawn | — | — |

Project rows and figures the review asked for (pattern bench unless named):

| figure | limit | typical | worst corner run so far | run |
|---|---|---|---|---|
| READY to boost off, worst edge (R1) | ≤ 30 ns | 2.85 ns | 4.63 ns, slow_cold | run2 |
| A at boost end / A_hold (R1) | 0.7 to 1.3 | 0.895–0.898 | 2.02, slow_cold; 1.36, fast_cold (unmet) | run2 |
| seed amplitude at the boost's start, least edge (R2) | printed | 15.8 mV | 3.06 mV, slow_cold | run2 |
| settled tail V_DS / load V_SD (R3) | ≥ 150 mV | 212 / 391 mV | 176 mV tail, slow_cold; 308 mV load, fast_cold | run2 |
| tail V_DS / load V_SD with switching transients | printed | 0 / 177 mV | 0 / 133 mV, fast_cold | run2 |
| common-mode step at boost (R4) | ≤ 30 mV | 7.05 mV | 10.3 mV, fast_cold | run2 |
| driver inverter swing, least tone (R6) | ≥ 90% of VDD | 92.4% | 13.8%, slow_cold (unmet) | run2 |
| boost charge an edge (R10) | ≤ 0.6 nC | 0.575 nC | 1.18 nC, slow_hot (unmet) | run2 |
| boosts ended by the cycle limit (R11) | 0 | 0 | 0 | run2 |
| numerical Q / zero-step frequency error of the bench resonator (R12) | ≤ 5% / ≤ 10 ppm | 1.655% / 2.06 ppm | (an ideal part: run at typical only) | rd |
| fixed code; boost M at the cold start (R14) | code ≥ 17 | code 20 (3.26 pF); M = 5.07 | M = 3.84, slow_cold | run2 |
| simulated tones A / B at the 55 ps step | identified against the pair | 905.97 / 907.53 MHz | — | run2 |

The simulated tones read low by the step's own error: the ring-down bench finds −8195 ppm at 55 ps
for the bare resonator, which puts the tones near 913.5 and 915.0 MHz; the datasheet's tones
(extrapolated to zero step, second review case 2) are not made yet.

## Use

Two commands do all the set-up and work on a fresh machine:

- `make typical` — the whole circuit in ngspice at 27 °C and 1.2 V with a 12-bit pseudo-random
  250 kb/s pattern (`benches/prbs.spice`, 52 µs simulated, about an hour); prints each edge's
  transition time, the amplitudes and the supply current. Its deck and post script are the
  pattern bench's with other data. Run on a clean clone of 5b8e27d (2026-12-20, 02:58–04:01,
  beside other runs): 7 edges, transitions 0.407–0.425 µs, settled amplitude 284 mV at every
  edge, mean supply current 0.739 mA (0.887 mW, from its first edge over whole bits; it has
  fewer edges than the alternating pattern of the power row).
- `make test` — the tests: the leaf netlists regenerated and compared with the committed ones,
  the controller's self-checking bench and synthesis check, the waveform library's tests, then
  `signoff run signoff/avelyn.toml`.

Also: `make stability CODE=17` (loop gain of each branch at one code, hold and boost, with the
curves), `make bench BENCH=pattern` (one sign-off bench at the typical corner), `make netlist`,
`make rtl`. A `CODE` outside 0–31 or an unknown `CORNER` stops a target before any simulation.

## Sign-off

The project's sign-off is the `signoff` command on this machine's image (not part of this
repository; the project needs it): `signoff run signoff/avelyn.toml` judges every row of the
locked limits file `signoff/avelyn.limits.toml` (an unchanged copy of the specification's) and
the project's own rows. Its last line is the verdict: only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that all that failed is on the pending list `signoff/pending`, which CI
prints. This revision ends SIGNOFF OPEN.

CI (`.ci/run`) installs what it uses and runs `make test`, then prints `signoff/pending` and its
own time (`ci: make test took N minutes`). **run3**, `.ci/run` on a clean clone of commit
7308d1b with an empty HOME (2026-12-20, 03:42–04:19), ended SIGNOFF OPEN with every figure of
run2, stab2 and rd above repeated, and `make test` took 35 minutes of wall time on this 8-core
machine (its first 19 minutes beside `make typical`). Its run folders' file times add up to
about 270 core-minutes: the pattern 74 (four corners), the amplitude samples 177 (32), the
boost bench 13, the stability bench 7 (four corners), under the plan's 600. **run4**, `.ci/run`
on a clean clone of commit 19d3b7a (schematic comments, docs and a simpler bench helper after
run3; no circuit change) with an empty HOME (04:20–04:49, alone on the machine): SIGNOFF OPEN,
every value identical to run3's, `make test` 28 minutes.

## Files

- `xschem/`, `spice/`: the circuit; `rtl/`: the controller; `benches/`: the benches (plain
  ngspice decks; `tranbench.py` and `stability.py` run them under signoff with the seed noise
  sized from `.noise`), the bench resonator `benches/resonator.spice` (BVD from `.param`
  equations) and the waveform library `benches/wave.py`.
- `signoff/`: the configuration, the locked limits, the pending list.
- `doc/design-notes.md` (each design failure: cause and fix), `doc/design-review.md` (the
  review table, R1–R14 and the second review's cases), `doc/boost_ctrl.md`, `doc/resonator.md`.
- `tests/`: the controller's bench, the waveform library's tests. Test inputs the project
  writes live in `tests/cases/`, files from elsewhere in `tests/fixtures/`.
