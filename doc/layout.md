# Avelyn — the drawn core

The core (`avelyn_core`: both branches' pairs, MIM coupling with its rppd, degeneration banks,
split tails and select switches) is drawn by one Magic Tcl script, `layout/avelyn_core.tcl`,
from the kit's device generators (`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`, `rppd`). The
script places every device and draws every wire. `make core` draws it into
`build/core/avelyn_core.gds` and runs `signoff run signoff/avelyn_core.toml`: the kit's KLayout
DRC, LVS against `spice/avelyn_core.spice`, Magic's extraction (capacitance only) and the bank
row on the extracted core at the four corners. `doc/layout.png` is generated from the GDS by
`make core-png` (`layout/core_gds.py`).

![core](layout.png)

## Floorplan

Each branch is a column of its own, branch A on the left and B 20 µm to its right, each inside
its own substrate ring. Every net of a branch has a Metal4 trunk in a field on the branch's left
side, from the bottom edge up to the net's highest track only, and the trunk order puts a quiet
net (VSS, a code line, a bias rail or a gate line) between any two nets that carry the tone.
OUTP and OUTN have an empty column on each side, and two empty tracks on each side in the
shared links. Devices sit in rows to the right of the field. Each row's sources and drains are joined by
Metal3 tracks across the strips (up to 0.6 µm wide, 0.24 µm apart where they are wider than 0.39
µm, else 0.22 µm), its gates by Metal3 buses on the gate pads, and every track and bus runs left
to its trunk. Rows whose sources are on VSS take them down in Metal1 to a substrate
strip under the row, which is joined to the VSS trunk. The shared nets (VSS, VBH, VBB, VBD,
OUTP, OUTN, D0 to D4) join the two branches by Metal3 lines under the rings, where they are
labelled. The branch's own pins are labelled on their trunks, CPx beside GPx and CNx beside GNx,
not joined.

From the bottom of a branch up:

| rows | devices |
|---|---|
| 3 rows | select switches (NMOS P side, NMOS N side, PMOS in two wells on DP and DN, 8 fingers each), at the foot so that the OUTP/OUTN trunks are a few µm long |
| 4 rows, L = 1 µm | boost tails, P and N halves interleaved (P N N P P N, 10 fingers an instance) |
| 1 row, L = 0.5 µm | hold tails, 31 fingers a side in eight interleaved instances |
| 1 row, L = 0.5 µm | keep-alive devices |
| 2 rows | hold and boost switches, P N N P P N N P |
| 1 row | the pair: 16 instances of two fingers in A B B A order, a dummy at each end |
| 5 rows | bank switches, one bit a row, P and N interleaved |
| — | the two coupling rppd, side by side |
| — | the two coupling MIMs and the bank's fixed MIM |
| — | the bank: 31 unit MIMs a side, P half below the N half |

The bank's bits are interleaved by slot: slot s (1 to 31) of a 4 × 8 array holds a unit of bit
4 − (trailing zeros of s), so every bit is spread symmetrically about the middle slot. Each half's
top plates are one TopMetal1 sheet on its source node; each unit's bottom plate reaches its bit's
Metal3 track under the row below through a Metal5 tab and a via stack.

## Results

Run: `make core` in ci17 (`.ci/run` on a clean clone of commit 9b805e8, 2026-12-24; README):
`signoff run signoff/avelyn_core.toml` SIGNOFF PASS, with DRC 12 s, LVS 5 s, extraction 5 s, the
bank bench at four corners 11 s and the two planted faults 6 s, then `layout/wide_space.py` with
no violation. The wiring capacitances below are from the same layout's extraction (`make
core-netlist` on commit 9b805e8).

| figure | value |
|---|---|
| bounding box | 359.0 × 396.0 µm (avelyn_core.area_um2 = 1.422e+05 µm²) |
| DRC (kit's KLayout deck, main and extra rules; no density, no antenna) | no violation |
| wide-line spacing, M1.e, M1.f, Mn.e, Mn.f (`layout/wide_space.py`) | no violation |
| LVS | 82 devices (after merging) and 29 ports match |
| wiring capacitance, whole core | 4703 fF (6129 fF with full-height trunks, before note 35) |
| planted faults (coupling rppd ten times too short; wide tracks 0.22 µm apart) | caught by LVS; caught by `layout/wide_space.py` |

Bank capacitance on the extracted core (`benches/core_bank.spice`, differential at 906 MHz, tails,
pair and switches off; schematic for comparison at typical, `--schematic`):

| code | limit | typical | slow_hot | slow_cold | fast_cold | schematic, typical |
|---|---|---|---|---|---|---|
| 0 | ≤ 1.6 pF | 1.349 | 1.452 | 1.450 | 1.245 | 1.097 |
| 31 | ≥ 4.0 pF | 4.479 | 4.612 | 4.764 | 4.155 | 4.327 |

Wiring capacitance a net (sum of Magic's capacitors on it, to every other net), branch A; branch
B is within 1 fF of it:

| net | fF | net | fF |
|---|---|---|---|
| RA_P / RA_N | 156.2 / 146.3 | A_SP / A_SN | 282.3 / 301.6 |
| OUTP / OUTN | 83.5 / 88.9 | GPA / GNA | 36.0 / 34.0 |
| CPA / CNA | 62.7 / 56.7 | VBD | 75.8 |

The source nodes add about 0.25 pF to the bank's differential capacitance at code 0 (1.35 against
1.10 pF), mostly their full-height trunks, which reach the bank's top plates, and the TopMetal1
sheet over the bottom-plate tracks. OUTP and OUTN carry both branches' select switches, their short
trunks and the link between them: the tank reaches them through the switch's on-resistance, so
their capacitance costs amplitude as well as tuning (doc/design-notes.md, notes 35 and 39). Most
of what is left is the 64u PMOS switches' own strips and tracks, and the n-well (on DP) under
them.

The whole circuit's benches simulate this extraction (`make core-netlist`): `signoff extract`'s
flat netlist with each transistor's parallel fingers and each set of parallel MIM units gathered
into one device with m by `layout/parallel_fingers.py` (844 fingers and 130 units in 79
devices), which the sign-off matches against the schematic before it simulates.

## What is and is not matched yet

Done: the pair in common centroid with end dummies; the P and N halves of every tail device and
of the bank switches interleaved; the bank's bits interleaved by slot; the coupling MIMs and rppd
side by side in the same orientation; a substrate ring around each branch; the two branches apart.

Not done in this cut:
- the drains and sources are not routed as mirror images: P and N tracks take different heights
  in each row, and the trunks of P and N nets sit side by side (RA_P 180.6 against RA_N 175.7 fF);
- the bank's N half repeats the P half's slot pattern above it rather than mirroring it about the
  axis between them, and slot 0 of each half is empty;
- the source nodes' trunks still run from the tails at the foot to the bank at the top, which
  makes their wiring large; rows nearer their MIMs would cut it;
- the area is not compacted: the rows use a third of the branch's width;
- gates are contacted at one end only.

## Traps met while drawing

- **ext2spice hung.** A second gate bus reached through Metal2 stubs across the first bus gave
  Magic infinite coupling capacitances, and `ext2spice` loops printing them
  (`nDecimals` with an infinite value). The second gate net of a row is now contacted at the
  bottom of the row instead.
- **Taps with no enclosure.** Magic's `psc` and `nsc` are the cut area only: painted alone they
  gave cuts on the diffusion's edge (Cnt.c, Cnt.g2). The diffusion is painted first, 0.1 µm
  larger.
- **Generator pads.** The kit's generator leaves 80 nm of Metal1 between the gate pads of short
  fingers (M1.b) and each pad's Metal2 under its minimum area (M2.d). The pads are bridged in
  Metal1 and joined in Metal2 by a bar beyond them, clear of the strips.
- **rppd without EXTBlock.** Magic writes no EXTBlock over rppd; `layout/core_gds.py` adds it
  over each resistor's pSD, as the kit's PCell does.
- **Substrate-only VSS.** The rows' substrate strips and branch B's ring must be joined to VSS
  in metal, or LVS calls the tails' sources open.
- **Wide tracks 0.22 µm apart.** The rows of two nets on a 2 µm device (the NMOS select
  switches, the hold tails, the keep-alive devices) had two tracks 0.59 µm wide 0.22 µm apart:
  8 violations of M3.e (0.24 µm beside a line wider than 0.39 µm over more than 1 µm), which
  the kit's KLayout deck did not report. Such tracks are now 0.24 µm apart (0.58 µm wide), and
  `layout/wide_space.py` judges M1.e, M1.f and Mn.e, Mn.f in `make core` (design note 55).
