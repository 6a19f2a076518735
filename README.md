# Avelyn

Avelyn is a dual-resonator FSK/OOK carrier oscillator for a 915 MHz ISM sensor-node radio, on
IHP SG13G2 (kit `ihp-sg13g2`, 1.2 V `sg13_lv` devices). Two MEMS resonators (space tone at
914.2 MHz, mark tone at 915.8 MHz, the customer's parts) each have their own cross-coupled NMOS
pair, and a select switch brings the chosen branch to the detector and the driver. At each data
edge the tail current of the new branch is boosted until an amplitude detector says the new tone
is up, then it falls back to a low hold current, so the tone switches within 1.5 µs and the radio
can be duty-cycled.

Each branch's PMOS load holds the drains' common mode at 0.68 VDD with a small loop of its own,
so the pair keeps its headroom at ss and 1.08 V, and its hold amplitude is set by its current at
every corner. The detector's threshold is a current from the hold reference through an rppd, so
it follows the hold amplitude; the comparator decides within 15 ns and its latched READY ends
the boost in gate_drv within a nanosecond. The core (pairs, couplings, banks, tails and select switches) is drawn in Magic.

Every bench of the whole circuit simulates the drawn core's extraction, with estimated wire
loads only on the nets outside it. The model, OOK, the controller's OpenROAD flow, the corners
target and the datasheet are not built yet: `signoff/pending` lists all that is open.

## Block diagram

```
 DATA EN ─▶ boost_ctrl (SystemVerilog, 32 MHz, d_cosim + Icarus) ─▶ SEL_A SEL_B ARM RDY_EN
               ▲ READY (caught, then synchronised)                                │
               │                                    gate_drv: boost = SEL·ARM·not(READY·RDY_EN latched)
               │                                        │ SA/SNA BA/BNA (A)   SB/SNB BB/BNB (B)
   ┌───────────┼──────── branch A (branch B the same, resonator B) ───────────────────┐
   │ resonator A ═ RA_P/RA_N = drains ─ pmos_load: keep-alive, hold ◀ SNA, boost ◀ BNA legs;
   │               │                    common-mode loop to VCMR = 0.68 VDD
   │      avelyn_core (drawn): xcp_pair (128 µm) ◀─ xc_couple (2.4 pF MIM, VBD)
   │               degen_bank (D4..D0, 1.0–4.5 pF)   split_tail (hold ◀ SA, boost ◀ BA)
   └──── sel_switch A ═▶ OUTP/OUTN ─┬─▶ drv_inv (three class-AB stages) ─▶ DRV ─▶ next stage
                                    └─▶ amp_det (I_T·R_T threshold) ─▶ comp5t (latched) ─▶ READY
   bias_ref: IREF_H → VBH (hold tails, detector, driver), IREF_B → VBB (boost tails),
             IREF_D → VBD (pair gates: V_S + V_GS of one pair finger), VCMR (rppd divider)
```

| block | file | what it does |
|---|---|---|
| `xcp_pair` | `xschem/xcp_pair.sch` | the cross-coupled NMOS pair, 128u/0.13u a side |
| `xc_couple` | `xschem/xc_couple.sch` | MIM cross-coupling and the gates' rppd bias from VBD |
| `degen_bank` | `xschem/degen_bank.sch` | 5-bit MIM source degeneration, 1.0–4.5 pF |
| `split_tail` | `xschem/split_tail.sch` | keep-alive, hold and boost sources a side |
| `sel_switch` | `xschem/sel_switch.sch` | joins the selected drains to OUTP/OUTN |
| `pmos_load` | `xschem/pmos_load.sch` | the legs and the common-mode loop of one branch |
| `bias_ref` | `xschem/bias_ref.sch` | the bias rails and VCMR |
| `gate_drv` | `xschem/gate_drv.sch` | select and boost gates, the boost latch ended by READY |
| `amp_det`, `comp5t` | `xschem/amp_det.sch`, `xschem/comp5t.sch` | detector, threshold and latched comparator |
| `drv_inv` | `xschem/drv_inv.sch` | the driver's first stage |
| `avelyn_core` | `spice/avelyn_core.spice`, `layout/avelyn_core.tcl` | what is drawn, both branches; the benches simulate its extraction |
| `avelyn_osc` | `spice/avelyn_osc.spice` | the whole analog circuit (and `avelyn_wires.spice`, the estimated wire loads outside the core) |
| `boost_ctrl` | `rtl/boost_ctrl.sv` | the controller (`doc/boost_ctrl.md`) |

The leaf cells are netlisted by `make netlist` into `spice/` (committed, each saying it is
generated). Where the design departs from the first plan, `doc/design-notes.md` says why, and
`doc/layout.md` describes the drawn core.

## Results

Figures come from **run8**, `.ci/run` on a clean clone of commit 49a96ba with an empty HOME
(2026-12-20, 16:45–18:04), its `signoff run signoff/avelyn.toml`: ngspice 45, trapezoidal,
55 ps step, four corners and 8 mismatch samples where a row has them. Every bench of the whole
circuit simulates the drawn core's extraction (`make core-netlist`; each run folder's
`cells.spice` holds it) with the schematics of the blocks outside the core and estimated wire
loads between them. signoff labels these rows "schematic" because the blocks outside the core
are schematics; the column below says "extracted" where the core is. The drawn core's own
figures come from the same run's `signoff run signoff/avelyn_core.toml`.

Locked rows (the specification's):

| row | limit | typical | worst corner | status |
|---|---|---|---|---|
| transition after a data edge, worst of 4 edges | ≤ 1.5 µs | 0.298 µs | 1.102 µs, slow_hot | met, extracted |
| boosted / hold-only transition | ≤ 0.6 (typical) | 0.098 | — | met, extracted |
| enable to settled amplitude | ≤ 2 µs | 0.868 µs | 1.660 µs, slow_hot | met, extracted (without mismatch) |
| hold amplitude, both tones, least of 8 samples | ≥ 200 mV | 216.0 mV | 69.9 mV, slow_cold (182.6 slow_hot) | unmet, pending |
| loop gain under 100 MHz, every code, hold and boost | ≤ −6 dB | −7.92 dB | −7.06 dB, slow_cold | met, extracted |
| average power, 250 kb/s alternating | ≤ 1.0 mW (typical) | 0.941 mW | — | met, extracted |
| phase noise at 1 MHz (model) | ≤ −125 dBc/Hz | not built | — | pending |
| model against extraction | within 20% | not built | — | pending |
| transition (stretch) | ≤ 1 µs | 0.298 µs | 1.102 µs, slow_hot | unmet (stretch) |
| unwanted tone at the end of each transition (stretch) | ≥ 30 dB | 15.6 dB | 8.4 dB, slow_cold (51.3 at slow_hot) | unmet (stretch) |
| core area (stretch) | reported | 1.422e5 µm² (359.0 × 396.0 µm) | — | drawn |

Project rows (pattern bench unless named), all on the extracted core but the threshold,
driver and ring-down benches, which hold no core:

| row | limit | typical | worst corner | status |
|---|---|---|---|---|
| READY to boost off, worst edge | ≤ 30 ns | 0.49 ns | 0.74 ns, slow_hot | met |
| A at boost end / A_hold | 0.7 to 1.3 | 1.08 | 1.45, slow_hot | high end unmet, pending |
| boosts ended by the cycle limit | 0 | 0 | 0 | met |
| common-mode deviation over the boost | ≤ 30 mV | 78 mV | 106 mV, slow_cold | unmet, pending |
| boost charge an edge | ≤ 0.6 nC | 0.466 nC | 0.709 nC, slow_hot | unmet, pending |
| driver's swing in every settled tone, loaded | ≥ 90% of VDD | 99.7% | 96.4%, slow_hot | met |
| segments on the wrong tone | 0 | 0 | 0 | met |
| least tail V_DS, hold and boost | ≥ 150 mV | 203 mV | 177 mV, fast_cold | met |
| least load V_SD, hold and boost | ≥ 150 mV | 256 mV | 205 mV, slow_hot | met |
| loss from the tank to OUTP/OUTN | ≤ 1 dB | 0.22 dB | 0.90 dB, slow_cold | met |
| the pair's V_DS − V_DSsat (stability bench) | ≥ 100 mV | 308 mV | 184 mV, slow_hot | met |
| common-mode loop phase margin (stability bench) | ≥ 45° | 55.7° | 52.7°, fast_cold | met |
| power-up common-mode error (startup bench) | ≤ 20 mV | 0.35 mV | 0.73 mV, slow_cold | met |
| amplitude, mean − 3σ of 8 samples (amplitude bench) | ≥ 200 mV | 189.9 mV | 10.3 mV, slow_cold | unmet, pending |
| driver alone on 200 mV, loaded (driver bench) | ≥ 90% | 99.3% | 95.7%, slow_hot | met |
| driver drift after power-up (driver bench) | ≤ 1 mV | 0.013 mV | 0.068 mV, slow_cold | met |
| threshold against 0.85 × hold, mean ± 3σ (threshold bench, typical) | ±15% | 6.8% (3σ) | — | met |
| threshold offset σ (threshold bench, typical) | ≤ 1% | 2.7% | — | unmet, pending |
| comparator delay (threshold bench) | ≤ 15 ns | 8.2 ns | 14.1 ns, slow_hot | met |
| READY false or dropped (threshold bench) | 0 | 0 | 0 | met |
| ring-down Q error / zero-step frequency error | ≤ 5% / ≤ 10 ppm | 1.655% / 2.06 ppm | (ideal part, typical only) | met |
| controller's bench (tests/rtl) | 0 failed | 0 | — | met |
| drawn core: bank at code 0 / code 31 (avelyn_core.toml) | ≤ 1.6 pF / ≥ 4.0 pF | 1.349 / 4.480 pF | 1.453 pF slow_hot / 4.155 pF fast_cold | met, extracted |

Printed beside them (run8, pattern bench): the seed at the boost's start, least edge, 29.8 mV
at typical and 12.8 mV at slow_cold; the boost's growth M at the cold start, 4.04 at typical and
3.67 at slow_hot; the simulated tones at the 55 ps step, 905.36 and 906.92 MHz at typical, low by
the step's own error (`doc/resonator.md`) and by the drawn core's capacitance on the drains.

The drawn core costs amplitude. Branch A's admittance at its drains at hold and 910 MHz
(`make bench BENCH=admittance`, typical) is −1.84 mS on the schematic and −1.76 mS on the
drawing, and the amplitude bench at slow_hot without mismatch holds 235.5 mV on the schematic and
205.9 mV on the drawing. Most of the difference is the capacitance on OUTP/OUTN, which the tank
reaches through the select switch (`doc/design-notes.md`, note 35). At slow_cold three of eight
mismatch samples latched READY during the blanking, so their boost ended at once and tone A
was still growing when it was measured (note 36). Both stand open in `signoff/pending`.

The unwanted tone is fitted in 0.4 µs from the moment the new tone settles. With the fast
transitions at typical, slow_cold and fast_cold (0.23–0.39 µs) the old tank still rings in that
window, 8–16 dB down; at slow_hot, whose transition is 1.1 µs, it is 51 dB down. It is a
stretch row and gates nothing.

## Use

Two commands do all the set-up and work on a fresh machine:

- `make typical`: the whole circuit in ngspice at 27 °C and 1.2 V with a 12-bit pseudo-random
  250 kb/s pattern (`benches/prbs.spice`, 52 µs simulated, about an hour and a half); prints
  each edge's transition time, the amplitudes and the supply current. It was not run on this
  revision.
- `make test`: the tests, then the sign-off: the leaf netlists regenerated and compared with
  the committed ones, the controller's self-checking bench and synthesis check, the
  measurement code's tests, `make core`, then `signoff run signoff/avelyn.toml`.

Also:

| target | what it prints | time here |
|---|---|---|
| `make core` | draws the core, then DRC, LVS, extraction, the bank row and the layout fault (`signoff run signoff/avelyn_core.toml`), then `make core-netlist`: the extraction with its parallel fingers gathered, which the benches simulate | about 2 minutes |
| `make bench BENCH=admittance` | branch A's admittance at its drains at hold and 910 MHz (negative conductance and capacitance), extracted core | about 1 minute |
| `make stability CODE=17` | loop gain of each branch at one code, hold and boost, with the curves | about 1 minute |
| `make bench BENCH=pattern` | one sign-off bench at the typical corner | about 42 minutes for the pattern |
| `make netlist`, `make rtl` | the leaf netlists, the controller's d_cosim image | seconds |

A `CODE` outside 0–31 or an unknown `CORNER` stops a target before any simulation.

## Sign-off

The project's sign-off is the `signoff` command on this machine's image (not part of this
repository; the project needs it). `signoff run signoff/avelyn.toml` judges every row of the
locked limits file `signoff/avelyn.limits.toml` (an unchanged copy of the specification's) and
the project's own rows; `signoff run signoff/avelyn_core.toml` judges the drawn core. The last
line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed
is on the pending list `signoff/pending`, which CI prints. This revision ends SIGNOFF OPEN.

CI (`.ci/run`) installs what it uses and runs `make test`, then prints `signoff/pending` and its
own time.

**run8**, `.ci/run` on a clean clone of commit 49a96ba with an empty HOME (16:45–18:04 on this
8-core machine): `make core` ended SIGNOFF PASS and `signoff run signoff/avelyn.toml` SIGNOFF
OPEN, every failed row standing on the pending list; `make test` took 77 minutes. The sign-off's
spec benches took 69 minutes of wall time (4149 s), the planted stability fault, with its layout
rebuilt, 7 minutes. By the run folders' file times the spec benches took 536 core-minutes (the
amplitude samples 343, the pattern 138 for four corners, the boost bench 25, the stability bench
23, the threshold samples 6), and the planted fault about 7 more: about 545, under the 600
budgeted. The commit after it changes only the pending list and documents.

## Files

- `xschem/`, `spice/`: the circuit; `layout/`: the core's Magic script and its GDS and PNG
  helper; `rtl/`: the controller.
- `benches/`: plain ngspice decks and their post scripts. `tranbench.py` runs the transient
  benches with a noise seed sized from `.noise`, `stability.py` the loop-gain sweeps,
  `startup.py` the power-up; `resonator.spice` is the bench resonator (BVD from `.param`
  equations) and `wave.py` the waveform library.
- `signoff/`: the configurations, the locked limits, the pending list.
- `doc/`: the design notes, the review table (`design_review.rst`), the layout, the controller
  and the bench resonator.
- `tests/`: the controller's bench, the measurement code's tests, the planted faults
  (`tests/faults/`) and the small decks the tests write into (`tests/cases/`).
