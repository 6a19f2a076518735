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
(`docs/boost_ctrl.md`). Where the design departs from the plan it says why in
`docs/design-notes.md`.

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up and work on a fresh machine:

- `make typical` — the whole circuit in ngspice at 27 °C and 1.2 V with a 12-bit pseudo-random
  250 kb/s pattern (`benches/prbs.spice`, 52 µs simulated); prints each edge's transition
  time, the amplitudes and the supply current.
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

CI (`.ci/run`) installs what it uses and runs `make test`. CI_TIME

## Files

- `xschem/`, `spice/`: the circuit; `rtl/`: the controller; `benches/`: the benches (plain
  ngspice decks; `tranbench.py` and `stability.py` run them under signoff with the seed noise
  sized from `.noise`), the bench resonator `benches/resonator.spice` (BVD from `.param`
  equations) and the waveform library `benches/wave.py`.
- `signoff/`: the configuration, the locked limits, the pending list.
- `docs/design-notes.md` (each design failure: cause and fix), `docs/design-review.md` (the
  review table, R1–R14 and the second review's cases), `docs/boost_ctrl.md`, `docs/resonator.md`.
- `tests/`: the controller's bench, the waveform library's tests. Test inputs the project
  writes live in `tests/cases/`, files from elsewhere in `tests/fixtures/`.
