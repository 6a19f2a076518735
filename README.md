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

Figures come from **run11**, `.ci/run` on a clean clone of commit 607e8dd with an empty HOME
(2026-12-21, 05:35–07:05), its `signoff run signoff/avelyn.toml`: ngspice 45, trapezoidal, 55 ps
step, four corners and 8 mismatch samples where a row has them. Every bench of the whole circuit
simulates the drawn core's extraction (`make core-netlist`) with the schematics of the blocks
outside the core and estimated wire loads between them; signoff labels these rows "schematic"
because of those blocks, and the column below says "extraction". The full table, with every
project row, the controller's figures and the model's printout, is `doc/datasheet.md`, written by
`make datasheet RUN=run11` from run11's values.

| row | limit | typical | worst corner | from | status |
|---|---|---|---|---|---|
| transition after a data edge, worst edge | ≤ 1.5 µs | 0.256 µs | 0.355 µs, slow_cold | extraction | met |
| boosted / hold-only transition | ≤ 0.6 (typical) | 0.123 | — | extraction | met |
| enable to settled amplitude | ≤ 2 µs | 0.940 µs | 1.282 µs, fast_cold | extraction | met |
| hold amplitude, both tones, least of 8 samples | ≥ 200 mV | 260.4 mV | 225.8 mV, slow_hot | extraction | met |
| loop gain under 100 MHz, every code, hold and boost | ≤ −6 dB | −7.94 dB | −7.08 dB, slow_cold | extraction | met |
| average power, 250 kb/s alternating | ≤ 1.0 mW (typical) | 0.935 mW | — | extraction | met |
| phase noise at 1 MHz, estimate from `.noise` | ≤ −125 dBc/Hz | −156.4 | −154.7, slow_hot | model | met |
| model against one transistor transition | within 20% | 7.2% | 97.8%, fast_cold | model, extraction | unmet at fast_cold, pending |
| transition (stretch) | ≤ 1 µs | 0.256 µs | 0.355 µs, slow_cold | extraction | met (stretch) |
| unwanted tone at settling (stretch) | ≥ 30 dB | 22.3 dB | 10.4 dB, fast_cold | extraction | unmet (stretch) |
| core area (stretch) | reported | 1.422e5 µm² (359.0 × 396.0 µm) | — | layout | drawn |

Of the project's rows, all are met but two, which stand on the pending list with the model's
error: the common-mode deviation over the boost (78 mV at typical, 107 mV at slow_cold against
30 mV) and the detector's threshold offset (σ 3.3% against 1%). Among the met ones (run11):

| row | limit | typical | worst corner |
|---|---|---|---|
| A at boost end / A_hold, every boost, the cold start's included | 0.7 to 1.3 | 0.932–0.957 | 0.773 fast_cold, 1.19 slow_hot |
| old branch's boost gate at an edge / supply peak over the cold start's | ≤ 100 mV / ≤ 1.25 | 2.5 mV / 1.10 | 2.5 mV typical / 1.13 fast_cold |
| enable and A-to-B switch in each of 8 samples (amplitude bench) | ≤ 2 / ≤ 1.5 µs | 1.15 / 0.36 µs | 1.43 µs fast_cold / 0.54 µs slow_cold |
| amplitude, mean − 3σ of 8 samples | ≥ 200 mV | 256.9 mV | 221.9 mV, slow_hot |
| OOK '1' from the edge, worst of two / OOK '0' below 10% | ≤ 1.5 µs / ≤ 1.5 µs | 0.85 / 0.22 µs | 1.18 µs fast_cold / 0.24 µs slow_cold |
| comparator delay (threshold bench) | ≤ 15 ns | 7.3 ns | 9.9 ns, slow_hot |
| controller: setup / hold slack at 32 MHz, slow and fast, 5% derate | ≥ 0 | — | 4.19 ns slow / 0.14 ns fast |
| controller: routed DRC, antenna, LVS, constraint warnings | 0 | 0 | 0 |
| controller's area and own power (32 MHz, typical Liberty) | reported | 3204 µm², 67.4 µW | — |

At a data edge the blanking of 3 clocks lets the boost end within 0.93–1.19 of the hold
amplitude at every corner, so the transitions take 0.21–0.36 µs. The cold start's boost ends
lowest, at 0.77 of the hold amplitude at fast_cold, where rppd is low and with it the threshold,
so the enable (1.28 µs) and an OOK '1' (1.18 µs) take longest there. Printed beside the rows:
the seed at the boost's start, least edge, 55 mV at typical, 27 mV at the slow corners and 86 mV
at fast_cold; the settling of the hold amplitude after a boost, a time constant of 0.21–0.58 µs
(the fit printed no figure at slow_hot); the simulated tones at the 55 ps step, 905.3 and
906.9 MHz at typical, low by the step's own error (`doc/resonator.md`) and by the circuit's
capacitance on the drains.

**make typical** ran to its end on commit f8c747e, whose circuit, controller and `prbs` deck are
those of run11 (`make typical`, 2026-12-21, 04:37–06:55, beside the other runs of the work): the
seven edges of the 12-bit pattern took 0.229–0.256 µs, the fourth one included (28.03 µs, on a
rising edge of the clock, where the bench used to stop; design note 45); enable 0.943 µs, hold
amplitude 262.3 mV, boost end 0.93–0.95 of it, no boost ended by the limit, 0.885 mW from its first to its
fourth edge.

The OOK '1' was also run once with 8 mismatch samples at fast_cold, outside CI (`signoff sim
signoff/avelyn.toml ook --corner fast_cold --samples 8`, 2026-12-21, 07:41–08:05, on commit
3202016): each '1' settled within 1.044–1.276 µs (worst sample 7, limit 1.5 µs), its boost ended
at 0.726–0.826 of the hold amplitude, and no boost ended by the limit. The crossed corners are
in `doc/design-notes.md`: nothing stopped working.

## Use

The project runs on this machine's image, which carries ngspice 45 (with d_cosim), xschem,
Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts (`$FLOW_HOME`),
the IHP kit under `$PDK_ROOT` (`/opt/pdk` by default) and the sign-off command `signoff`. The
Python parts need numpy, and the datasheet's plots matplotlib, both from Debian's packages:

    apt-get install python3-numpy python3-matplotlib
    make typical      # the main job
    make test         # every test and the whole sign-off, as CI runs it

`make typical` builds the controller's co-simulation image and the drawn core's extraction,
then runs the whole circuit at 27 °C and 1.2 V with 12 bits of pseudo-random data at 250 kb/s,
about two hours on one idle core. It prints each edge's transition time, the amplitude at hold,
the boost's end and the supply current. `make test` ends with the sign-off's verdict and prints the pending list.

| target | what it prints | time here |
|---|---|---|
| `make typical` | every edge's transition, amplitude, boost end, seed, power | 2 h 18 min beside other runs (Results) |
| `make test` | the tests' counts, the core's and the IP's sign-off tables and verdicts | 90 min on 8 cores (run11) |
| `make stability CODE=17 [CORNER=x]` | loop gain of both branches at hold and boost, curves | a few minutes, one core |
| `make core` | the core's DRC, LVS, extraction and bank rows; its gathered netlist | about 2 min |
| `make model CORNER=slow_hot` | the model's figures, phase noise, the boost sweep and its error against one transistor transition | about 12 min, one core (run11) |
| `make flow` / `make flow-bench` | the controller routed at 32 MHz / its DRC, LVS, slack, area and power | 3 min (run11) |
| `make datasheet RUN=name` | writes `doc/datasheet.md` and its plots from the last sign-off run's values and bench folders (`VALUES=` for another run's) | seconds |
| `make bench BENCH=x [CORNER=x]` | one sign-off bench at one corner | 1–30 min |
| `make netlist`, `make check-netlist` | the leaf cells' netlists from xschem, or their check | 1 min |
| `make rtl`, `make test-rtl` | the d_cosim image; the controller's bench and reset test | seconds |
| `make test-wave` | the measurement code's, the OOK bench's and the model's tests | seconds |
| `make corners MISMATCH=1` | `make typical`'s 12-bit pattern at the four corners, 2 mismatch samples each (`SAMPLES=`), eight runs side by side (`JOBS=8`), each run's edges, amplitude, boost end and power; log in `build/signoff/corners.log` | about 2.5 h on 8 cores (estimated from `make typical`; not yet run) |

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
is on the pending list `signoff/pending`, which CI prints. CI (`.ci/run`) installs what it uses,
runs `make test` and prints the pending list and its own time.

**run11** (above): `make core` SIGNOFF PASS. In `signoff run signoff/avelyn.toml` the rows ended
OPEN, their three failures exactly the pending list's rows, and the faults check failed: the
boost mirror at half width stopped the model's cold start, whose unsettled enable printed no
figure, so signoff saw no row go from pass to fail (design note 49), and the verdict was SIGNOFF
FAIL. Commit 97226ef makes an unsettled model enable read as its window's start, a lower bound,
as the amplitude bench reads an unsettled tone. A `signoff run signoff/avelyn.toml --only faults`
on a clean clone of that commit (2026-12-21, 07:07–07:42) stands in for a whole run, which did
not fit in the time left: every planted fault's run gave a failing figure (the model's
`model_enable` 7.5 µs against 2 µs at slow_hot, the loop gain −0.58 to −3.05 dB, 14386 failed
checks of the controller's bench, 2 constraint warnings of the flow), but its clean baseline, a
whole rows run on two cores, was stopped unfinished, so no faults verdict was printed. CI runs
the whole sign-off on the submitted commit.
`signoff run --release` was not run: it needs a whole run and the pending list is not empty.

### CI's time

run11's `.ci/run` took 90 minutes of CI's 120: the tests, the core and its extraction about 5,
the sign-off's rows 77 (4606 s), its faults 13 (754 s). The machine also ran `make typical` on
one more process for the whole of it and a model run for 15 minutes, so the figures below are
somewhat long. Core-minutes of each bench, from its run folders' file times:

| bench | runs | simulated a run | core-minutes |
|---|---|---|---|
| amplitude (8 samples, 4 corners) | 32 | 4.5 µs | 265 |
| pattern | 4 | 17.04 µs | 171 |
| model (block runs and one 4 µs transition) | 4 | — | 48 |
| ook | 4 | 6 µs | 46 |
| stability | 4 | AC | 33 |
| boost (typical) | 1 | 4 + 6 µs | 21 |
| threshold (8 samples at typical, 3 corners) | 12 | 2.8 µs, bench circuit | 8 |
| flow, driver, startup, ringdown, rtl | 11 | — | 6 |
| faults: stability ×4, model at slow_hot, flow, rtl | 7 | — | 36 |

The 75-minute target of this work was missed by about 15 minutes, and the specification's aim
of 30 minutes by three times. The whole circuit costs about 100 s of CPU per simulated µs, so
the locked rows alone (amplitude with 8 samples at four corners and four pattern corners, 436 of
the 632 core-minutes) fill eight cores for about 55 minutes before any other bench runs; the
windows are already sized from the measured settling (design note 46). A run within 30 minutes
needs about 240 core-minutes.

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
