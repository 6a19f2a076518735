# Avelyn

Avelyn is a dual-resonator FSK/OOK carrier oscillator for a 915 MHz ISM sensor-node radio, on
IHP SG13G2 (kit `ihp-sg13g2`, 1.2 V `sg13_lv` devices). Two MEMS resonators (space tone at
914.2 MHz, mark tone at 915.8 MHz, the customer's parts) each have their own cross-coupled NMOS
pair, and a select switch brings the chosen branch to the detector and the driver. At each data
edge, and at enable or an OOK '1', the tail current of the new branch is boosted until an
amplitude detector says the new tone is up; then it falls back to a low hold current, so the
tone switches within 1.5 µs and the radio can be duty-cycled.

Each branch's PMOS load holds the drains' common mode at 0.68 VDD with a small loop of its own,
so the pair keeps its headroom at ss and 1.08 V, and its hold amplitude is set by its current at
every corner. The hold reference's diode is a stack of the tails' own fingers, so the branches'
shared mismatch stays small. The detector's threshold is a current from the hold reference
through an rppd, so it follows the hold amplitude, centred at 0.78 of it; the comparator, biased
from the same reference and armed once the blanking ends, decides within 10 ns and its latched
READY ends the boost in gate_drv within a nanosecond. A branch cannot boost while the other
branch's select is still high. While no branch is selected (before enable, and in every OOK
'0') OUTP/OUTN are kept at the branches' common mode. The core (pairs, couplings, banks, tails
and select switches) is drawn in Magic, and every bench of the whole circuit simulates its
extraction, with estimated wire loads only on the nets outside it. A Python model of the
envelope, fed by block simulations at each corner, estimates the phase noise and the transition
time. `signoff/pending` lists what is not met or not built.

## Block diagram

```
 DATA EN MODE OOK_TONE ─▶ boost_ctrl (SystemVerilog, 32 MHz, d_cosim + Icarus) ─▶ SEL_A SEL_B ARM RDY_EN
               ▲ READY (caught, then synchronised)                                │
               │                      gate_drv: boost A = SA·ARM·not(SB)·not(READY·RDY_EN latched)
               │                                        │ SA/SNA BA/BNA (A)   SB/SNB BB/BNB (B)
   ┌───────────┼──────── branch A (branch B the same, resonator B) ───────────────────┐
   │ resonator A ═ RA_P/RA_N = drains ─ pmos_load: keep-alive, hold ◀ SNA, boost ◀ BNA legs;
   │               │                    common-mode loop to VCMR = 0.68 VDD
   │      avelyn_core (drawn): xcp_pair (128 µm) ◀─ xc_couple (2.4 pF MIM, VBD)
   │               degen_bank (D4..D0, 1.0–4.5 pF)   split_tail (hold ◀ SA, boost ◀ BA)
   └──── sel_switch A ═▶ OUTP/OUTN ─┬─▶ drv_inv (three class-AB stages) ─▶ DRV ─▶ next stage
                 out_keep (to VCMR) ┤
                                    └─▶ amp_det (I_T·R_T threshold) ─▶ comp5t (latched, armed by RDY_EN) ─▶ READY
   bias_ref: IREF_H 7.4 µA → VBH (hold tails, detector, comparator, driver), IREF_B → VBB (boost
             tails), IREF_D → VBD (pair gates: V_S + V_GS of one pair finger), VCMR (rppd divider)
```

## Results

Figures come from **run9**, `.ci/run` on a clean clone of commit 1ec1540 with an empty HOME
(2026-12-20, 21:11–22:58), its `signoff run signoff/avelyn.toml`: ngspice 45, trapezoidal,
55 ps step, four corners and 8 mismatch samples where a row has them. Every bench of the whole
circuit simulates the drawn core's extraction (`make core-netlist`; each run folder's
`cells.spice` holds it) with the schematics of the blocks outside the core and estimated wire
loads between them. signoff labels these rows "schematic" because the blocks outside the core
are schematics; the column below says "extracted" where the core is. The drawn core's own
figures come from the same run's `signoff run signoff/avelyn_core.toml`.

Locked rows (the specification's):

| row | limit | typical | worst corner | status |
|---|---|---|---|---|
| transition after a data edge, worst of 4 edges | ≤ 1.5 µs | 0.329 µs | 0.829 µs, fast_cold | met, extracted |
| boosted / hold-only transition | ≤ 0.6 (typical) | 0.097 | — | met, extracted |
| enable to settled amplitude | ≤ 2 µs | 0.944 µs | 1.346 µs, fast_cold | met, extracted |
| hold amplitude, both tones, least of 8 samples | ≥ 200 mV | 263.3 mV | 224.5 mV, slow_hot | met, extracted |
| loop gain under 100 MHz, every code, hold and boost | ≤ −6 dB | −7.94 dB | −7.08 dB, slow_cold | met, extracted |
| average power, 250 kb/s alternating | ≤ 1.0 mW (typical) | 0.944 mW | — | met, extracted |
| phase noise at 1 MHz (model) | ≤ −125 dBc/Hz | not built | — | pending |
| model against extraction | within 20% | not built | — | pending |
| transition (stretch) | ≤ 1 µs | 0.329 µs | 0.829 µs, fast_cold | met (stretch) |
| unwanted tone at the end of each transition (stretch) | ≥ 30 dB | 19.0 dB | 19.0 dB, typical (28.3 at slow_cold) | unmet (stretch) |
| core area (stretch) | reported | 1.422e5 µm² (359.0 × 396.0 µm) | — | drawn |

Project rows (pattern bench unless named), all on the extracted core but the threshold,
driver and ring-down benches, which hold no core:

| row | limit | typical | worst corner | status |
|---|---|---|---|---|
| READY to boost off, worst edge | ≤ 30 ns | 0.49 ns | 0.75 ns, slow_hot | met |
| A at boost end / A_hold | 0.7 to 1.3 | 1.08–1.14 | 1.41, fast_cold (0.955 slow_cold) | high end unmet, pending |
| boosts ended by the cycle limit | 0 | 0 | 0 | met |
| common-mode deviation over the boost | ≤ 30 mV | 83 mV | 113 mV, slow_cold | unmet, pending |
| boost charge an edge | ≤ 0.6 nC | 0.355 nC | 0.527 nC, slow_hot | met |
| driver's swing in every settled tone, loaded | ≥ 90% of VDD | 99.8% | 97.4%, slow_hot | met |
| segments on the wrong tone | 0 | 0 | 0 | met |
| least tail V_DS, hold and boost | ≥ 150 mV | 203 mV | 175 mV, fast_cold | met |
| least load V_SD, hold and boost | ≥ 150 mV | 249 mV | 216 mV, slow_hot | met |
| loss from the tank to OUTP/OUTN | ≤ 1 dB | 0.11 dB | 0.59 dB, slow_cold | met |
| the pair's V_DS − V_DSsat (stability bench) | ≥ 100 mV | 310 mV | 186 mV, slow_hot | met |
| common-mode loop phase margin (stability bench) | ≥ 45° | 55.7° | 52.5°, slow_cold | met |
| power-up common-mode error (startup bench) | ≤ 20 mV | 0.34 mV | 0.70 mV, slow_cold | met |
| amplitude, mean − 3σ of 8 samples (amplitude bench) | ≥ 200 mV | 258.6 mV | 220.9 mV, slow_hot | met |
| enable in each of 8 samples (amplitude bench) | ≤ 2 µs | 1.074 µs | 1.478 µs, fast_cold | met |
| tone A to tone B in each of 8 samples (amplitude bench) | ≤ 1.5 µs | 0.259 µs | 0.794 µs, fast_cold | met |
| driver alone on 200 mV, loaded (driver bench) | ≥ 90% | 99.3% | 96.0%, slow_hot | met |
| driver drift after power-up (driver bench) | ≤ 1 mV | 0.018 mV | 0.076 mV, slow_cold | met |
| threshold against 0.78 × hold, mean ± 3σ (threshold bench, typical) | ±15% | −9.4% to +10.3% | — | met |
| threshold offset σ (threshold bench, typical) | ≤ 1% | 3.3% | — | unmet, pending |
| comparator delay (threshold bench) | ≤ 15 ns | 8.0 ns | 13.8 ns, slow_hot | met |
| READY false or dropped (threshold bench) | 0 | 0 | 0 | met |
| ring-down Q error / zero-step frequency error | ≤ 5% / ≤ 10 ppm | 1.655% / 2.06 ppm | (ideal part, typical only) | met |
| controller's bench (tests/rtl) | 0 failed | 0 | — | met |
| drawn core: bank at code 0 / code 31 (avelyn_core.toml) | ≤ 1.6 pF / ≥ 4.0 pF | 1.350 / 4.480 pF | 1.453 pF slow_hot / 4.156 pF fast_cold | met, extracted |

The enable and transition of the amplitude bench count from the select edge less the
controller's latency of three clocks, in each mismatch sample, so that a sample in which READY
ends a boost too early shows as a missed row. Printed beside them (run9, pattern bench): the
seed at the boost's start, least edge, 55.6 mV at typical, 27.6 mV at slow_hot and slow_cold and
86.6 mV at fast_cold; the simulated tones at the 55 ps step, 905.2 and 906.8 MHz at typical, low
by the step's own error (`doc/resonator.md`) and by the drawn core's capacitance on the drains.

The hold amplitude rests on three changes since the drawn core's first sign-off run
(`doc/design-notes.md`, notes 38 and 39): the hold reference's diode is a stack of sixteen tail
fingers, which cut the samples' spread from 7% to about 1.2% (σ 3.1 mV at typical); the select
switch's PMOS is twice as wide and sits at the branch's foot, which holds 14 mV more at
slow_hot; and 4% more hold current. The threshold is centred at 0.78 of the hold amplitude
(note 40), so the boost ends at 1.24 of it at slow_hot.

Open: at fast_cold the wider switches' larger overlap seed (87–105 mV) lets the tone overshoot
to 1.41 of the hold amplitude in the blanking of 4 clocks, before READY may end the boost, so
the transitions there take 0.73–0.83 µs (met) and the boost-end row's high end is missed
(`signoff/pending`, design note 41); the common-mode deviation over the boost (cm_step) and
the threshold's offset stay open as before.

The unwanted tone is fitted in 0.4 µs from the moment the new tone settles. With the fast
transition at typical (0.33 µs) the old tank still rings in that window, 19 dB down at two of
its four edges; at the other corners it is 28–47 dB down. It is a stretch row and gates nothing.

## Use

The project runs on this machine's image, which carries ngspice 45 (with d_cosim), xschem,
Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts (`$FLOW_HOME`),
the IHP kit under `$PDK_ROOT` (`/opt/pdk` by default) and the sign-off command `signoff`. The
Python parts need numpy, and the datasheet's plots matplotlib, both from Debian's packages:

    apt-get install python3-numpy python3-matplotlib
    make typical      # the main job: about two hours on one core
    make test         # every test and the whole sign-off, as CI runs it

`make typical` builds the controller's co-simulation image and the drawn core's extraction,
then runs the whole circuit at 27 °C and 1.2 V with 12 bits of pseudo-random data at 250 kb/s.
It prints each edge's transition time, the amplitude at hold, the boost's end and the supply
current. `make test` ends with the sign-off's verdict and prints the pending list.

| target | what it prints | time here |
|---|---|---|
| `make typical` | every edge's transition, amplitude, boost end, seed, power | about 2 h, one core |
| `make test` | the tests' counts, the core's and the IP's sign-off tables and verdicts | see CI below |
| `make stability CODE=17 [CORNER=x]` | loop gain of both branches at hold and boost, curves | 6 min, one core |
| `make core` | the core's DRC, LVS, extraction and bank rows; its gathered netlist | 4 min |
| `make model CORNER=slow_hot` | the model's figures, phase noise, the boost sweep and its error against one transistor transition | 11–15 min, one core |
| `make flow` / `make flow-bench` | the controller routed at 32 MHz / its DRC, LVS, slack, area and power | 3 min |
| `make datasheet RUN=name` | writes `doc/datasheet.md` and its plots from the last sign-off run | seconds |
| `make bench BENCH=x [CORNER=x]` | one sign-off bench at one corner | 1–30 min |
| `make netlist`, `make check-netlist` | the leaf cells' netlists from xschem, or their check | 1 min |
| `make rtl`, `make test-rtl` | the d_cosim image; the controller's bench and reset test | seconds |
| `make test-wave` | the measurement code's, the OOK bench's and the model's tests | seconds |
| `make corners MISMATCH=1` | not built yet (`signoff/pending`) | — |

## Pins

| pin | meaning |
|---|---|
| `VDD`, `VSS` | supply, 1.08 to 1.32 V |
| `RA_P`, `RA_N`, `RB_P`, `RB_N` | resonator pads (A: space tone, data 0; B: mark tone, data 1) |
| `OUTP`, `OUTN` | the selected tone, into the detector and the driver's first inverter |
| `DRV` | the driver's first inverter's output, to the driver's next stage |
| `IREF_H`, `IREF_B`, `IREF_D` | reference currents in: hold tails 7.4 µA, boost tails 10 µA, pair-gate bias 16 µA |
| `D4`..`D0` | degeneration code, fixed at 20 (3.26 pF) |
| `SEL_A`, `SEL_B`, `ARM`, `RDY_EN` | from the controller; RDY_EN is high once the blanking has ended |
| `READY` | to the controller: the amplitude detector says the new tone is up |

## Blocks

| block | file | what it does |
|---|---|---|
| `xcp_pair` | `xschem/xcp_pair.sch` | the cross-coupled NMOS pair, 128u/0.13u a side |
| `xc_couple` | `xschem/xc_couple.sch` | MIM cross-coupling and the gates' rppd bias from VBD |
| `degen_bank` | `xschem/degen_bank.sch` | 5-bit MIM source degeneration, 1.0–4.5 pF |
| `split_tail` | `xschem/split_tail.sch` | keep-alive, hold and boost sources a side |
| `sel_switch` | `xschem/sel_switch.sch` | joins the selected drains to OUTP/OUTN (PMOS 64u, n-well on the tank) |
| `pmos_load` | `xschem/pmos_load.sch` | the legs and the common-mode loop of one branch |
| `bias_ref` | `xschem/bias_ref.sch` | the bias rails and VCMR |
| `gate_drv` | `xschem/gate_drv.sch` | select and boost gates, the boost latch ended by READY |
| `amp_det`, `comp5t` | `xschem/amp_det.sch`, `xschem/comp5t.sch` | detector, threshold and latched comparator |
| `drv_inv` | `xschem/drv_inv.sch` | the driver's first stage |
| `out_keep` | `xschem/out_keep.sch` | holds OUTP/OUTN at VCMR while no branch is selected |
| `avelyn_core` | `spice/avelyn_core.spice`, `layout/avelyn_core.tcl` | what is drawn, both branches; the benches simulate its extraction |
| `avelyn_osc` | `spice/avelyn_osc.spice` | the whole analog circuit (and `avelyn_wires.spice`, the estimated wire loads outside the core) |
| `boost_ctrl` | `rtl/boost_ctrl.sv`, `flow/` | the controller (`doc/boost_ctrl.md`) and its OpenROAD flow (`flow/README.md`) |
| model | `model/`, `benches/model.py` | the envelope model, its block runs and the phase-noise estimate |

The leaf cells are netlisted by `make netlist` into `spice/` (committed, each saying it is
generated). Where the design departs from the first plan, `doc/design-notes.md` says why, and
`doc/layout.md` describes the drawn core.

## Sign-off

The project's sign-off is the `signoff` command on this machine's image (not part of this
repository; the project needs it). `signoff run signoff/avelyn.toml` judges every row of the
locked limits file `signoff/avelyn.limits.toml` (an unchanged copy of the specification's) and
the project's own rows; `signoff run signoff/avelyn_core.toml` judges the drawn core. The last
line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed
is on the pending list `signoff/pending`, which CI prints.

CI (`.ci/run`) installs what it uses and runs `make test`, then prints `signoff/pending` and its
own time.

**run9**, `.ci/run` on a clean clone of commit 1ec1540 with an empty HOME (21:11–22:58 on this
8-core machine, which also ran scratch simulations for part of that time): `make core` ended
SIGNOFF PASS and `signoff run signoff/avelyn.toml` SIGNOFF FAIL, because three rows on the
pending list were met (amplitude, amplitude_3sigma, boost_charge) and signoff asks for a met
row to be taken off the list; every row that failed was on it. The commit after it takes those
three rows off, so the list names exactly run9's failed rows, and otherwise changes only
documents. The sign-off's spec benches took 96 minutes of wall time (5780 s) in run9, against
69 in run8 with the machine to itself.

**run10**, `.ci/run` on a clean clone of that commit (f1a26f9) with an empty HOME (22:59–00:31):
`make core` SIGNOFF PASS, `signoff run signoff/avelyn.toml` SIGNOFF OPEN with the same figures as
run9; `make test` took 90 minutes. Its spec benches took 83 minutes of wall time (4970 s) and, by
the run folders' file times, about 644 core-minutes (the amplitude samples 404, the pattern 171
for four corners, the boost bench 31, the stability bench 28, the threshold samples 7), over the
600 budgeted; two scratch pattern runs shared the machine for its first quarter hour, which
lengthens every run's file times, and the amplitude samples took 18% longer than in run8. The
commit after it changes only documents and one pending reason's text.

## Files

- `xschem/`, `spice/`: the circuit; `layout/`: the core's Magic script and its GDS and PNG
  helper; `rtl/`: the controller; `flow/`: its OpenROAD flow and bench.
- `benches/`: plain ngspice decks and their post scripts. `tranbench.py` runs the transient
  benches with a noise seed sized from `.noise`, `stability.py` the loop-gain sweeps,
  `startup.py` the power-up, `model.py` the model's block runs; `resonator.spice` is the bench
  resonator (BVD from `.param` equations) and `wave.py` the waveform library.
- `model/`: the envelope model, the phase-noise estimate and the boost sweep.
- `signoff/`: the configurations, the locked limits, the pending list.
- `doc/`: the design notes, the review table (`design_review.rst`), the layout, the controller,
  the bench resonator and the datasheet's generator (`datasheet.py`).
- `tests/`: the controller's benches, the tests of the measurement code, the model, the flow's
  bench and the datasheet, the planted faults (`tests/faults/`) and the small decks the tests
  write into (`tests/cases/`).
