# boost_ctrl: tone select and boost sequencer

`rtl/boost_ctrl.sv` picks the oscillator branch and arms the tail-current boost at every
enable, FSK data edge and OOK '1'. The analog gate driver boosts the branch whose select is
high while `arm` is high, and ends the boost on its own, asynchronously, on
`READY AND ready_en`; it keeps the boost off until `arm` falls. The controller only starts
boosts, blanks the detector, cleans up after a ready ending and ends a boost that never
became ready.

Branch A is the space tone and branch B the mark tone. In FSK the data picks the branch
(0 is A, 1 is B). In OOK the data keys the branch that `ook_tone` names.

## Ports

| port | dir | meaning |
| --- | --- | --- |
| `clk` | in | 32 MHz in use (31.25 ns) |
| `rst_n` | in | asynchronous, active low; clears every flop |
| `en` | in | asynchronous; low: all outputs low |
| `data` | in | asynchronous; FSK: 0 = A, 1 = B; OOK: 1 keys the tone on |
| `mode` | in | 0 = FSK, 1 = OOK; held from the enable |
| `ook_tone` | in | OOK branch, 0 = A, 1 = B; held from the enable |
| `ready` | in | asynchronous, amplitude detector: the new tone is up; a pulse of any width is caught while `arm` is high |
| `limit[5:0]` | in | `arm` clocks before a limit ending, 0 means 64; held from the enable |
| `blank[2:0]` | in | `ready_en` rises `blank + 1` clocks after `arm`; held from the enable |
| `sel_a`, `sel_b` | out | branch selects; the branch's tail runs only while its select is high |
| `arm` | out | boost armed on the selected branch |
| `ready_en` | out | detector allowed to end the boost |

Every output comes straight from a flop, so none glitches. Yosys's generic synthesis gives
30 flops (6 synchroniser, 1 pulse catcher, 12 state and outputs, 11 held trims) and no latch.

## Synchronisers and READY

`en` and `data` each pass a two-flop synchroniser, so a change between two clock edges acts
at the third rising edge after it (62.5 to 94 ns).

`ready` may be a pulse shorter than a clock, so it is not sampled directly. A rising edge of
`ready` while `arm` is high sets `ready_seen`, a flop clocked by `ready` itself and cleared
asynchronously while `arm` (or `rst_n`) is low. `ready_seen` then passes the synchroniser in
`ready`'s place, with the same latency. The comparator latches READY until ARM falls, so in
the product the catcher sees a level; it keeps the controller correct for a pulse all the
same.

## Held trims

`mode`, `ook_tone`, `limit` and `blank` are loaded at every clock while the synchronised
`en` is low and held while it is high. The values present at the second rising edge after
`en` rises are the ones used until `en` falls again, so the host writes them before `en` or
together with it. A write while enabled takes effect at the next enable.

The datasheet's figures are taken with `blank = 2` (`ready_en` three clocks after `arm`) and,
in the benches that run the controller, `limit = 48` (1.5 µs). A limit shorter than the cold
start's boost, such as 8, ends that boost before READY, and the enable then fails its 2 µs.

Holding `mode` removes a race in the host. A host that writes MODE and DATA together, with a
few nanoseconds of skew, lands them in different clocks now and then (about one time in ten
with 3 ns of skew). With MODE read live, going from OOK with tone A keyed to FSK with DATA
low would drop tone A for a clock and then cold-start a full tank, or switch to B and back.
With MODE held, the outputs follow DATA alone: the OOK '0' drops tone A, and FSK starts at
the next enable.

## Behaviour

Normal operation:

* **en low**: `sel_a = sel_b = arm = ready_en = 0`.
* **Cold start** (en rises in FSK, or an OOK '1'): the select and `arm` rise in the same clock.
  Nothing can seed the tank, so there is no overlap.
* **FSK data edge** (synchronised data differs from the selected branch): the new select rises
  at once and the old one stays high for exactly one clock, so the old tank seeds the new
  resonator. `arm` and `ready_en` are low in that clock. On the next clock the old select
  falls and `arm` rises. `arm` is never high with both selects.
* **OOK '0'**: the select, `arm` and `ready_en` fall in the same clock. The gate driver turns
  the branch's tail off with its select.
* **Blanking**: `ready_en` rises `blank + 1` clocks after `arm`.
* **Ready ending**: synchronised `ready_seen` high while `ready_en` is high drops `arm` and
  `ready_en` together. The gate driver ended the boost when READY rose, so this is only a
  clean-up.
* **Limit ending**: `arm` falls after `limit` clocks high (0 means 64) if no ready ending came
  first. The select stays.

Special cases:

* A `ready` edge during blanking is kept, as the comparator's latched READY is, and the boost
  ends one clock after `ready_en` rises (the gate driver ends it at `ready_en`).
* READY stuck high from before `arm` rises gives no edge while armed, so every boost then ends
  at the limit. The gate driver has already ended it at `ready_en`.
* A data edge during a boost restarts the sequence for the new branch (overlap, then `arm`
  with a fresh blanking and limit count). An OOK '0' during a boost drops it.
* `arm` is low for at least one clock between two boosts, so the driver's latch resets. It
  rises only from a cold start (it was low while nothing was selected) or at the end of an
  overlap clock, and it is low in every overlap clock.
* An FSK data pulse of one clock gives two overlap clocks (one per edge) and arms the first
  branch again. An OOK '1' of one clock raises the select and `arm` for one clock.

## Timing

Each column holds the value after that rising edge.

FSK data edge A to B, `blank = 1`, `ready` rising between e7 and e8:

```
after edge   e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10
data pin      0  1  1  1  1  1  1  1  1  1  1    rises between e0 and e1
data sync     0  0  1  1  1  1  1  1  1  1  1
sel_a         1  1  1  1  0  0  0  0  0  0  0
sel_b         0  0  0  1  1  1  1  1  1  1  1    overlap: e3 only
arm           0  0  0  0  1  1  1  1  1  1  0    one clock after sel_b
ready_en      0  0  0  0  0  0  1  1  1  1  0    blank + 1 = 2 after arm
ready pin     0  0  0  0  0  0  0  0  1  1  1    analog boost ends here
ready sync    0  0  0  0  0  0  0  0  0  1  1
                                                 clean-up at e10
```

Without `ready`, with `limit = 8`, `arm` and `ready_en` would fall at e12 (8 clocks after e4).

OOK on tone B, `blank = 2`, a '1' rising between e0 and e1 and a '0' between e6 and e7:

```
after edge   e0 e1 e2 e3 e4 e5 e6 e7 e8 e9
data pin      0  1  1  1  1  1  1  0  0  0    '1' between e0 and e1, '0' between e6 and e7
data sync     0  0  1  1  1  1  1  1  0  0
sel_b         0  0  0  1  1  1  1  1  1  0
arm           0  0  0  1  1  1  1  1  1  0    with the select, as an enable
ready_en      0  0  0  0  0  0  1  1  1  0    blank + 1 = 3 after arm
```

The '1' reaches the outputs at the third edge, as an enable does: the OOK path adds no clock
to the synchroniser. The '0' drops everything at the third edge after it. An FSK enable
(`en` rising between e0 and e1) raises the select and `arm` at e3 in the same way.

## Co-simulation wrapper

`rtl/boost_ctrl_cosim.sv` puts the controller behind one input and one output vector for
ngspice's XSPICE `d_cosim` with Icarus (`ivlng`). d_cosim maps the first pin of a bracket list
to the highest bit, so the orders below are the SPICE pin orders, left to right:

| vector | pins |
| --- | --- |
| `d_in[15:0]` | `clk rst_n en data ready limit[5] limit[4] limit[3] limit[2] limit[1] limit[0] blank[2] blank[1] blank[0] mode ook_tone` |
| `d_out[3:0]` | `sel_a sel_b arm ready_en` |

```
acosim [clk rst_n en data ready l5 l4 l3 l2 l1 l0 b2 b1 b0 mode tone]
+      [sel_a sel_b arm ready_en] ctrl
.model ctrl d_cosim(simulation = "ivlng"
+      sim_args = ["$ROOT/build/rtl/boost_ctrl_cosim.vvp"] delay = 100p)
```

The wrapper's time scale is 1 ps (ivlng's time step). Feed the clock through an `adc_bridge`
with `in_low = in_high`: an unknown band would give the Verilog clock an `x`, and
`0 -> x -> 1` counts as two rising edges.

## Verification

`make -f mk/rtl.mk test-rtl` runs the Yosys check (no latch of any kind), the self-checking
testbench and the reset test. Its last line sums both benches as `N passed, M failed`, and
the target fails when a check fails or a bench prints no summary.

The testbench `tests/rtl/tb_boost_ctrl.sv` runs a cycle model of the behaviour above beside
the controller and compares the four outputs 2 ps after every clock edge. Rules on the
outputs alone are checked at the same moments: `arm` never with both selects, `ready_en` only
with `arm` and `blank + 1` clocks after it, `arm` at most `limit` clocks, an early end only
with `ready_en`, `arm` rising only from cold or after an overlap, and in OOK never both
selects and never the other tone. Inputs change at many phases of the clock, never on the
rising edge itself, where a simulator race rather than the circuit would decide.

The directed sequences cover:

* enables, data edges, ready endings and limit endings at several phases, with the expected
  clock of every output change;
* 48 `ready` pulses of 0.3, 9 and 29.75 ns at 16 phases of the clock after blanking, each of
  which must end its boost within three clocks (the first controller, which sampled `ready`
  directly, missed 29 of them);
* trims written while enabled, which must act only at the next enable;
* OOK '1' and '0' at 32 phases of the clock on both tones, a '0' in blanking and after
  `ready_en`, and '1' and '0' pulses of one clock;
* READY stuck low and stuck high in FSK and OOK, where every boost must run to the limit;
* `en` falling in blanking and after it, at eight phases;
* MODE written with DATA while enabled, 3 ns before or after it, at 32 phases, from OOK to
  FSK and from FSK to OOK, where the outputs must follow DATA alone until the next enable.

Four stretches of 3000 clocks of random data with READY stuck low or high, in FSK and OOK,
must end every boost at the limit. A seeded random run of 60,000 clocks then toggles data
(with bursts), `en`, `ready` (with pulses shorter than a clock), the trims and MODE with
OOK_TONE (written with DATA, with up to 3 ns of skew either way) at random phases, with rare
resets. Coverage counts at the end make sure that every kind of event was reached.

The reset test `tests/rtl/tb_boost_ctrl_reset.sv` starts with every input unknown, the clock
included, and fails on any unknown output from the moment `rst_n` falls, checked at every
output change and after every clock edge. Unknown inputs are allowed where the design
ignores them: everything during reset; `data`, the trims, `mode`, `ook_tone` and `ready`
while `en` is low; the trims, `mode` and `ook_tone` while enabled. It runs FSK and OOK
sequences with those inputs unknown, and a reset in the middle of a boost.

`benches/cosim_smoke.spice` runs the controller in ngspice for 2 us (reset, enable, two data
edges, two ready endings, one limit ending at limit 10, blank 2). Figures: overlap 31.25 ns at
both edges, arm 31.25 ns after the new select, ready_en 93.75 ns after arm, arm high 312.5 ns
(10 clocks) at the limit ending, data edge to arm 102.8 ns.
