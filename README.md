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
through an rppd, centred at 0.78 of the hold amplitude at typical but near the hold amplitude
itself at slow_hot (design note 54); the comparator, biased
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

Figures come from **ci17**, `.ci/run` on a clean clone of commit 9b805e8 with an empty HOME
(2026-12-24, 04:04–05:03), its `signoff run signoff/avelyn.toml`: ngspice 45, trapezoidal, 55 ps
step, four corners and 8 mismatch samples where a row has them. Every bench of the whole circuit
simulates the drawn core's extraction (`make core-netlist`) with the schematics of the blocks
outside the core and estimated wire loads between them; signoff labels these rows "schematic"
because of those blocks, and the column below says "extraction". The full table, with every
project row, the controller's figures and the model's printout, is `doc/datasheet.md`, written by
`make datasheet RUN=ci17` from the same run's values and bench folders. ci18 (`.ci/run` on
commit 1618aa9, CI's time below) wrote the same `spec/values.csv`.

| row | limit | typical | worst corner | from | status |
|---|---|---|---|---|---|
| transition after a data edge, worst edge | ≤ 1.5 µs | 0.256 µs | 0.354 µs, slow_cold | extraction, ci17 | met |
| boosted / hold-only transition | ≤ 0.6 (typical) | 0.124 | — | extraction, ci17 | met |
| enable to settled amplitude | ≤ 2 µs | 0.971 µs | 1.283 µs, fast_cold | extraction, ci17 | met |
| hold amplitude, both tones, least of 8 samples | ≥ 200 mV | 258.4 mV | 229.7 mV, slow_hot | extraction, ci17 | met |
| loop gain under 100 MHz, every code, hold and boost | ≤ −6 dB | −7.95 dB | −7.08 dB, slow_cold | extraction, ci17 | met |
| average power, 250 kb/s alternating: VDD times the supply current of the analog circuit, the bench reference branches included; the controller's logic (67.4 µW at 32 MHz, its flow's estimate) is not included | ≤ 1.0 mW (typical) | 0.934 mW | — | extraction, ci17 | met |
| phase noise at 1 MHz, estimate from `.noise` | ≤ −125 dBc/Hz | −156.4 | −154.7, slow_hot | model, ci17 | met |
| model against one transistor transition | within 20% | 0.4% | 3.7%, slow_cold | model and extraction, ci17 | met |
| transition (stretch), FSK edges and an OOK '1' | ≤ 1 µs | 0.256 µs FSK, 0.855 µs OOK | met for FSK edges (0.354 µs, slow_cold); missed by an OOK '1' (1.133 µs, fast_cold) | extraction, ci17 | missed (stretch) |
| unwanted tone at settling (stretch) | ≥ 30 dB | 22.7 dB | 9.0 dB, fast_cold | extraction, ci17 | unmet (stretch) |
| core area (stretch) | reported | 1.422e5 µm² (359.0 × 396.0 µm) | — | layout | drawn |

Of the project's rows, all are met but two, which stand on the pending list: the common-mode
deviation over the boost (78 mV at typical, 108 mV at slow_cold against 30 mV) and the
detector's threshold offset (σ 3.3% against 1%). Among the met ones (ci17):

| row | limit | typical | worst corner |
|---|---|---|---|
| A at boost end / A_hold, every boost, the cold start's included | 0.7 to 1.3 | 0.937–0.958 | 0.786 fast_cold, 1.19 slow_hot |
| old branch's boost gate at an edge / supply peak over the cold start's | ≤ 100 mV / ≤ 1.25 | 2.6 mV / 1.10 | 2.8 mV fast_cold / 1.10 typical, slow_hot |
| enable and A-to-B switch in each of 8 samples (amplitude bench) | ≤ 2 / ≤ 1.5 µs | 1.11 / 0.32 µs | 1.36 µs fast_cold / 0.48 µs slow_cold |
| amplitude, mean − 3σ of 8 samples | ≥ 200 mV | 255.5 mV | 226.7 mV, slow_hot |
| OOK '1' from the edge, worst of two, in a '1' of 2 µs / OOK '0' below 10% | ≤ 1.5 µs / ≤ 1.5 µs | 0.86 / 0.23 µs | 1.13 µs fast_cold / 0.25 µs slow_cold |
| comparator delay (threshold bench) | ≤ 15 ns | 7.3 ns | 9.9 ns, slow_hot |
| controller: setup / hold slack at 32 MHz, slow and fast, 5% derate | ≥ 0 | — | 4.19 ns slow / 0.14 ns fast |
| controller: routed DRC, antenna, LVS, constraint warnings | 0 | 0 | 0 |
| controller's area and own power (32 MHz, typical Liberty) | reported | 3204 µm², 67.4 µW | — |

At a data edge the blanking of 3 clocks lets the boost end within 0.94–1.19 of the hold amplitude
at every corner, so the transitions take at most 0.35 µs. The cold start's boost ends lowest, at
0.79 of the hold amplitude at fast_cold, where rppd is low and with it the threshold, so the enable
(1.28 µs) and an OOK '1' take longest there. The OOK bench's '1' of 2 µs settles in 1.13 µs there,
its final amplitude read 1.5–2.0 µs after the edge while the tone is still rising, so a longer '1'
settles later. The model's transition comes within 0.4–3.7% of the transistors' at the four
corners (design note 47). The tones at hold bias, extrapolated to
zero step: 912.6892 and 914.2941 MHz at typical, 1653 and 1644 ppm below the resonators' parallel
resonance, pulled by the circuit's capacitance; the pattern bench, at the 55 ps step mapped back to
zero step, reads them 1631–1680 ppm below it over the four corners. Supply current at hold 696.6 µA
at typical, 544.4 µA of it the selected branch (blockpower bench; the block table is in the
datasheet).

**make typical** ran to its end on a clean clone of commit 9b805e8, whose circuit, controller
and `prbs` deck are those of this README (`make typical`, 2026-12-24, 04:04–05:36, beside ci17
and then ci18): the seven edges of the 12-bit pattern took 0.229–0.256 µs, the fourth one included (28.03 µs, on a rising edge of the clock; design note
45); enable 0.943 µs, hold amplitude 262.4 mV, boost end 0.93–0.95 of it, no boost ended by the
limit, 0.885 mW from its first to its fourth edge. Its run on commit 0ab1b34, before the 16 wide
tracks of design note 55 were spaced to 0.24 µm, gave these figures to the same digits but a
hold amplitude of 262.3 mV.

**make corners MISMATCH=1** ran once, on a clean clone of commit 0ab1b34 (2026-12-21,
15:52–18:15, eight runs side by side beside `make typical` and the work's bench runs), whose
core drew the 16 wide tracks of design note 55 0.01 µm wider and 0.22 µm apart, and was not
run again since: the 12-bit
pattern of `make typical` at each corner with two mismatch samples; all eight runs ran to their
end. Each run's seven edges and its enable:

| corner, sample | enable | transitions | least final amplitude | boost end / A_hold | power | cm step | unwanted tone |
|---|---|---|---|---|---|---|---|
| typical 1 / 2 | 1.019 / 0.915 µs | 0.228–0.256 / 0.196–0.230 µs | 260.2 / 255.4 mV | 0.95–0.97 / 0.99–1.01 | 0.881 / 0.876 mW | 96 / 75 mV | 20.8 / 21.4 dB |
| slow_hot 1 / 2 | 1.310 / 1.598 µs | 0.477–0.683 / 0.695–0.808 µs | 220.4 / 216.3 mV | 1.21–1.22 / 1.25–1.28 | 0.795 / 0.791 mW | 84 / 70 mV | 41.6 / 44.0 dB |
| slow_cold 1 / 2 | 0.955 / 1.010 µs | 0.314–0.353 / 0.296–0.341 µs | 250.4 / 248.1 mV | 0.95–0.97 / 0.98–1.00 | 0.791 / 0.788 mW | 123 / 102 mV | 30.6 / 35.6 dB |
| fast_cold 1 / 2 | 1.240 / 1.086 µs | 0.183–0.208 / 0.181–0.281 µs | 280.7 / 275.4 mV | 0.79–1.09 / 0.83–1.14 | 0.983 / 0.976 mW | 117 / 95 mV | 12.3 / 8.2 dB |

Every binding limit held in every sample: transitions within 1.5 µs, enable within 2 µs, final
amplitude at least 200 mV, no boost ended by the limit, every segment on its own tone. What
failed: the common-mode step over the boost (70–123 mV against 30 mV, the pending row
`cm_step`) and the unwanted tone at typical and fast_cold (8.2–21.4 dB against the stretch row's
30 dB). At slow_hot the mismatch samples ended their boosts at 1.21–1.28 of the hold amplitude
(1.16–1.19 without mismatch in run12, against the project's bar of 1.3): READY came 95–110 ns
after the blanking's end there (22–29 ns at typical), and the overshoot's decay, with its time
constant of about 0.6 µs, made those transitions 0.48–0.81 µs against 0.32 µs without mismatch
(design note 54: at slow_hot the detector fires at 214–243 mV, at or above the hold
amplitude, against 0.80 of it at typical). The power row is set at typical; fast_cold draws
0.98 mW.

The OOK '1' was also run once with 8 mismatch samples at fast_cold, outside CI (`signoff sim
signoff/avelyn.toml ook --corner fast_cold --samples 8`, 2026-12-21, 07:41–08:05, on commit
3202016, whose circuit differs from this README's only by those 16 tracks and whose ook bench
gave each '1' 2.2 µs): each '1' settled within 1.044–1.276 µs (worst sample 7, limit 1.5 µs), its
final amplitude read 1.7–2.2 µs after the edge while the tone is still rising, so a longer '1'
settles later. Its boost ended at 0.726–0.826 of the hold amplitude, and no boost ended by the
limit. The crossed corners are in `doc/design-notes.md`: nothing stopped working.

## Use

The project runs on this machine's image, which carries ngspice 45 (with d_cosim), xschem,
Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts (`$FLOW_HOME`),
the IHP kit under `$PDK_ROOT` (`/opt/pdk` by default) and the sign-off command `signoff`. The
Python parts need numpy, and the datasheet's plots matplotlib, both from Debian's packages:

    apt-get install python3-numpy python3-matplotlib
    make typical      # the main job
    make test         # every test and the whole sign-off, as CI runs it

`make typical` builds the controller's co-simulation image and the drawn core's extraction, then
runs the whole circuit at 27 °C and 1.2 V with 12 bits of pseudo-random data at 250 kb/s, about two
hours on one idle core. It prints each edge's transition time, the amplitude at hold, the boost's
end and the supply current. `make test` ends with the sign-off's verdict and prints the pending
list.

| target | what it prints | time here |
|---|---|---|
| `make typical` | every edge's transition, amplitude, boost end, seed, power | 1 h 32 min beside `.ci/run`, 2 h 16 min beside `make corners` (Results) |
| `make test` | the tests' counts, the core's and the IP's sign-off tables and verdicts | 48–76 min on 8 cores (ci15, ci16, ci17, ci18, ci19, CI's run of df94f76, run14) |
| `make stability CODE=17 [CORNER=x]` | loop gain of both branches at hold and boost, curves | a few minutes, one core |
| `make core` | the core's DRC, LVS, extraction and bank rows, the wide-line spacing rules (`layout/wide_space.py`); its gathered netlist | about 2 min |
| `make model CORNER=slow_hot` | the model's figures, phase noise, the boost sweep and its error against one transistor transition | about 10 min, one core (run14's fault run at slow_hot) |
| `make flow` / `make flow-bench` | the controller routed at 32 MHz / its DRC, LVS, slack, area and power | 3.4 min (run14) |
| `make datasheet RUN=name` | writes `doc/datasheet.md` and its plots from the last sign-off run's values and bench folders (`VALUES=` for another run's) | seconds |
| `make bench BENCH=x [CORNER=x]` | one sign-off bench at one corner | 1–30 min |
| `make netlist`, `make check-netlist` | the leaf cells' netlists from xschem, or their check | 1 min |
| `make rtl`, `make test-rtl` | the d_cosim image; the controller's bench and reset test | seconds |
| `make test-wave` | the measurement code's, the OOK bench's and the model's tests | seconds |
| `make corners MISMATCH=1` | `make typical`'s 12-bit pattern at the four corners, 2 mismatch samples each (`SAMPLES=`), eight runs side by side (`JOBS=8`), each run's edges, amplitude, boost end and power; log in `build/signoff/corners.log` | 2 h 23 min on 8 cores, beside `make typical` (Results) |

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

The sign-off's DRC runs the kit's KLayout deck, which reports nothing for the wide-line spacing
rules M1.e, M1.f, Mn.e and Mn.f (Metal2 to Metal5): it writes each as a separation between the
metal and its own wide part, which overlap. `make core` therefore also runs
`layout/wide_space.py`, which judges those four rules on the core's GDS with the kit's values
and fails on any violation (design note 55); its known answers are `tests/test_wide_space.py`,
and the planted fault `wide_track_space` must be caught by it in the core's sign-off.

**ci17** (above): `make core` SIGNOFF PASS (its faults check 2 of 2: the coupling rppd drawn
short caught by LVS, the wide tracks 0.22 µm apart by `layout/wide_space.py`) and no violation
of the wide-line spacing rules; `signoff run signoff/avelyn.toml` SIGNOFF OPEN:
the lock's 2 items passed, 52 of 54 spec items, the two failures exactly the pending list's rows
(`cm_step`, `threshold_offset`), and the faults check 4 of 4 (the boost mirror at half width
moved `model_enable` to 7.5 µs at slow_hot, the long coupling resistor the loop gain, the trims
read live failed the controller's bench, READY unconstrained gave the flow's constraint
warnings). `.ci/run` exited 0.

`signoff run signoff/avelyn.toml --release` was run once, on a clean clone of commit 94e83d4
(2026-12-21, 11:57–13:29, beside `make typical` and the other runs of the work): its last line was
**SIGNOFF FAIL** (exit 1). The release bars turn an open item into a failure: the lock passed (2 of
2), the spec check failed with 52 of 54 items, its two failures the pending list's rows (`cm_step`
108 mV at slow_cold against 30 mV, `threshold_offset` σ 3.29% against 1%), and the faults check
passed (4 of 4). The stretch rows (`unwanted_tone` missed, 8.5 dB at fast_cold) stay notes at
release. A release needs those two rows met; `make corners` is no sign-off item. The release run
came before the benches' cuts of run14 (design note 52), and was not repeated on commit 257f94e.

### CI's time

ci19, `.ci/run` on a clean clone of commit aac3be7 with an empty HOME on an idle machine
(2026-12-24, 06:18–07:13), took 55 minutes: the sign-off's rows 47.3 (2837 s), its faults 7.1
(426 s), the same verdicts as ci18 and the same `spec/values.csv` as ci17. ci18, `.ci/run` on a clean clone of commit 1618aa9 with an empty HOME (2026-12-24, 05:08–06:10),
its first 28 minutes beside `make typical` on a ninth process, took 62 minutes: the sign-off's
rows 53.7 (3224 s), its faults 7.4 (446 s), SIGNOFF OPEN with exactly the two pending rows
failing, and `make core` SIGNOFF PASS with no violation of the wide-line spacing rules. ci17,
`.ci/run` on a clean clone of commit 9b805e8 (the same circuit and benches; the wide-line
spacing check's exit code where it cannot judge and two of its tests changed after it;
2026-12-24, 04:04–05:03), beside `make typical`, took 59 minutes: the rows 50.9 (3055 s), the faults 7.1 (423 s), with the same verdicts
and figures. ci16, `.ci/run` on a clean clone of commit ac97001 with an empty HOME on an idle machine
(2026-12-22, 15:55–16:49), took 54 minutes: the sign-off's rows 46.2 (2769 s), its faults 7.0
(420 s), SIGNOFF OPEN with exactly the two pending rows failing. ci15, `.ci/run` on a clean clone of
commit ac15b4c with an empty HOME on an idle machine (2026-12-21, 20:44–21:32), took 48 minutes:
the sign-off's rows 40.6 (2434 s), its faults 6.5 (389 s), and every figure of `spec/values.csv`
equal to run14's. CI's own run of commit df94f76 (the same decks; the ook bench's post script was
since folded into the pattern bench's, with the same figures) passed in 74 minutes (4445 s) of its
120. run14, `.ci/run` on a clean clone of commit 257f94e (the same benches, tests and circuit),
took 76 minutes (4558 s): the rows 64.5 (3872 s), the faults 10.3 (619 s); its first 6 minutes ran
beside the last two runs of `make corners`. The same work took 0.63 times run14's core-minutes in
ci15, bench by bench, so this machine's speed varies by that much from run to run: CI's time here
lies between 48 and 76 minutes, within the 60 aimed at in ci15, ci16, ci17 and ci19 and over it in ci18,
run14 and CI's own run of df94f76, and 1.6 to 2.5 times the specification's aim of 30 minutes. Core-minutes
of each bench, from its run folders' file times (ci18, ci16, ci15 and run14, with run12's for the
benches before the cuts of design note 52):

| bench | runs | simulated a run | core-minutes (ci18) | (ci16) | (ci15) | (run14) | (run12) |
|---|---|---|---|---|---|---|---|
| amplitude (8 samples, 4 corners) | 32 | 3.6 µs | 166 | 149 | 127 | 205 | 226 |
| pattern (the host's pins straight into the bridge) | 4 | 16.14 µs | 112 | 89 | 79 | 124 | 157 |
| model (block runs and one transition) | 4 | 3.3 µs edge | 34 | 30 | 28 | 43 | 46 |
| ook | 4 | 5.63 µs | 31 | 27 | 25 | 39 | 58 |
| boost (typical) | 1 | 4 + 6 µs | 16 | 13 | 12 | 18 | 20 |
| stability | 4 | AC | 11 | 9 | 8 | 13 | 15 |
| tones (typical, 55 and 27.5 ps) | 1 | 2.4 µs twice | 9 | 8 | 7 | 11 | 10 (4 kicked runs) |
| threshold (8 samples at typical, 3 corners) | 12 | 2.8 µs, bench circuit | 8 | 6 | 6 | 10 | 11 |
| blockpower (typical), flow, driver, startup, ringdown, rtl | 12 | — | 9 | 7 | 6 | 10 | 12 |
| faults: stability ×4, model at slow_hot, flow, rtl | 7 | — | 20 | 19 | 17 | 25 | 23 |

In run14 the rows' stage ran 64.5 minutes for 472 core-minutes, 59 on eight cores (ci15: 40.6
minutes for 298): signoff starts the benches in the order of their first rows, the locked file's first, so the model, ook and tones
jobs (11–15 minutes each) start late and the stage ends with cores idle. The faults' stage lasts
as long as the model bench at slow_hot (10 of its 10.3 minutes), with seven cores idle. At
run14's speed the whole circuit costs about 100 s of CPU per simulated µs, so the locked rows alone (amplitude with 8
samples at four corners and four pattern corners, about 330 core-minutes) fill eight cores for
about 41 minutes before any other bench runs. A run within 30 minutes needs about 240
core-minutes.

## Files

- `xschem/`, `spice/`: the circuit; `layout/`: the core's Magic script, its GDS and PNG
  helper and its wide-line spacing check; `rtl/`: the controller; `flow/`: its OpenROAD flow and bench.
- `benches/`: plain ngspice decks and their post scripts. `tranbench.py` runs the transient
  benches with a noise seed sized from `.noise`, `stability.py` the loop-gain sweeps,
  `startup.py` the power-up, `model.py` the model's block runs, `tones.py` the tones at two time
  steps; `resonator.spice` is the bench resonator (BVD from `.param` equations) and `wave.py` the
  waveform library.
- `model/`: the envelope model, the phase-noise estimate and the boost sweep.
- `signoff/`: the configurations, the locked limits, the pending list.
- `doc/`: the design notes, the review table (`design_review.rst`), the layout, the controller,
  the bench resonator and the datasheet's generator (`datasheet.py`).
- `tests/`: the controller's benches, the tests of the measurement code, the model, the flow's
  bench, the datasheet and the wide-line spacing check, the planted faults (`tests/faults/`) and the small decks the tests
  write into (`tests/cases/`).
