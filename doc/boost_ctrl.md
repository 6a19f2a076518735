# boost_ctrl: tone select and boost sequencer

`rtl/boost_ctrl.sv` picks the oscillator branch from the data and arms the
tail-current boost at every tone change. The analog gate driver boosts the
branch whose select is high while `arm` is high, and ends the boost on its
own, asynchronously, on `READY AND ready_en`; it keeps the boost off until
`arm` falls. The controller only starts boosts, blanks the detector, cleans
up after a ready ending and ends a boost that never became ready.

FSK only for now: branch A is the space tone (data 0), branch B the mark tone
(data 1). OOK will add a mode port.

## Ports

| port | dir | meaning |
| --- | --- | --- |
| `clk` | in | 32 MHz in use (31.25 ns) |
| `rst_n` | in | asynchronous, active low; clears all |
| `en` | in | asynchronous; low: all outputs low |
| `data` | in | asynchronous; 0 = space (A), 1 = mark (B) |
| `ready` | in | asynchronous, amplitude detector: new tone is up; a pulse of any width is caught while `arm` is high |
| `limit[5:0]` | in | arm clocks before a limit ending; **0 means 64** |
| `blank[2:0]` | in | `ready_en` rises `blank + 1` clocks after `arm` |
| `sel_a`, `sel_b` | out | branch selects |
| `arm` | out | boost armed on the selected branch |
| `ready_en` | out | detector enabled to end the boost |

All outputs come straight from flops: no glitches. `en` and `data` each
pass a two-flop synchroniser, so an input change between two clock edges
acts at the third rising edge after it (2 to 3 clocks, 62.5 to 94 ns).

`ready` may be a pulse shorter than a clock, so it is not sampled directly.
A rising edge of `ready` while `arm` is high sets `ready_seen`, a flop
clocked by `ready` itself and cleared asynchronously while `arm` (or
`rst_n`) is low. `ready_seen` then passes the synchroniser in `ready`'s
place, with the same latency. The analog READY is latched in the comparator
until ARM falls, so in the product the pulse catcher sees a level; it keeps
the controller correct when READY is a pulse all the same.

`limit` and `blank` are read live: change them only while `en` is low.
Size after `synth`: 19 flops (6 synchroniser, 1 pulse catcher, 12 state and
outputs), no latches.

## Behaviour

* **en low**: `sel_a = sel_b = arm = ready_en = 0`.
* **Cold start** (en rises): the select named by `data` and `arm` rise in the
  same clock.
* **Data edge** (synchronised data differs from the selected branch): the new
  select rises at once and the old one stays high for exactly one clock
  (make-before-break: the old tank seeds the new resonator); `arm` and
  `ready_en` are low in that clock. On the next clock the old select falls
  and `arm` rises. `arm` is never high with both selects.
* **Blanking**: `ready_en` rises `blank + 1` clocks after `arm`.
* **Ready ending**: synchronised `ready_seen` high while `ready_en` is high
  drops `arm` and `ready_en` together. A `ready` edge during blanking is kept,
  as the comparator's latched READY is, and the boost ends one clock after
  `ready_en` rises (the gate driver ends it at `ready_en`).
* **Limit ending**: `arm` falls after `limit` clocks high (0 = 64) if no ready
  ending came first; the select stays.
* **Data edge during a boost**: the sequence restarts for the new branch
  (overlap, then arm with a fresh blanking and limit count).
* **Arm is low for at least one clock between two boosts**, so the driver's
  latch resets: `arm` rises only from the cold start (it was low while `en`
  was low) or at the end of an overlap clock, and `arm` is low in every
  overlap clock. A restart during a boost therefore drops `arm` for exactly
  the overlap clock.
* A data pulse of one clock gives two overlap clocks (one per edge) and arms
  the first branch again.

## Timing

Each column holds the value after that rising edge. Data edge A to B,
`blank = 1`, `ready` rising between e7 and e8:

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

Without `ready`, with `limit = 8`, `arm` and `ready_en` would fall at e12
(8 clocks after e4). Cold start, `en` rising between e0 and e1: select and
`arm` rise at e3, `ready_en` at e3 + blank + 1.

## Co-simulation wrapper

`rtl/boost_ctrl_cosim.sv` puts the controller behind one input and one
output vector for ngspice's XSPICE `d_cosim` with Icarus (`ivlng`). d_cosim
maps the first pin of a bracket list to the highest bit, so the orders below
are the SPICE pin orders, left to right:

| vector | pins |
| --- | --- |
| `d_in[13:0]` | `clk rst_n en data ready limit[5] limit[4] limit[3] limit[2] limit[1] limit[0] blank[2] blank[1] blank[0]` |
| `d_out[3:0]` | `sel_a sel_b arm ready_en` |

```
acosim [clk rst_n en data ready l5 l4 l3 l2 l1 l0 b2 b1 b0]
+      [sel_a sel_b arm ready_en] ctrl
.model ctrl d_cosim(simulation = "ivlng"
+      sim_args = ["$ROOT/build/rtl/boost_ctrl_cosim.vvp"] delay = 100p)
```

The wrapper's time scale is 1 ps (ivlng's time step). Feed the clock
through an `adc_bridge` with `in_low = in_high`: an unknown band would give
the Verilog clock an `x`, and `0 -> x -> 1` counts as two rising edges.

## Build and test

```
make -f mk/rtl.mk rtl        # build/rtl/boost_ctrl_cosim.vvp
make -f mk/rtl.mk test-rtl   # yosys check (no latches), then the bench
```

The bench `tests/rtl/tb_boost_ctrl.sv` runs directed sequences and 40,000
seeded random clocks against a cycle model and output rules; its last line
is `N passed, M failed`, and it exits 1 when a check failed. Among the
directed sequences, 48 `ready` pulses of 0.3, 9 and 29.75 ns, each at one
of 16 phases of the clock after blanking, must each end their boost within
three clocks (a limit ending counts as a miss); the random run adds short
pulses between clock edges. The controller of the first cut, which sampled
`ready` directly, missed 29 of the 48.

`benches/cosim_smoke.spice` runs the controller in ngspice for 2 us (reset,
enable, two data edges, two ready endings, one limit ending at limit 10,
blank 2). Figures: overlap 31.25 ns at both edges, arm 31.25 ns after the
new select, ready_en 93.75 ns after arm, arm high 312.5 ns (10 clocks) at
the limit ending, data edge to arm 102.8 ns.
