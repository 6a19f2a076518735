# The controller's flow

`rtl/boost_ctrl.sv` goes through the stock OpenROAD flow scripts (ORFS under `$FLOW_HOME`,
platform `ihp-sg13g2`) by one script, `flow/run.sh`, with the design's settings in
`flow/config.mk` and its constraints in `flow/constraint.sdc`. `make flow` runs it into
`build/flow` whenever the RTL or one of these files has changed, and `flow/bench.sh` (the
sign-off bench `flow`) reads the result.

## Settings

Only these differ from the platform's defaults:

| setting | value | why |
| --- | --- | --- |
| `CORNERS` | slow, fast (1.08 V 125 °C, 1.32 V −40 °C Liberty) | the stock flow repairs one corner; hold is repaired at the fast one too |
| `HOLD_SLACK_MARGIN` | 0.1 ns | room between the flow's last estimate and the sign-off timing |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 µm | Liberty's fanout limit of 8 binds the clock tree too |
| `MAKE_TRACKS`, `FASTROUTE_TCL` | 0.48 µm × 0.42 µm on Metal1 to Metal5, adjustment 0.3 | the platform's tracks miss the cells' grid |
| `FILL_CELLS` | `sg13g2_fill_1`, `sg13g2_fill_2` | filler without the platform's decap cells |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 35%, 0.60 | |
| `PLACE_PINS_ARGS` | pins on the top and bottom edges | on the sides, Metal3 pin wires met the VDD ring's via stacks and slowed the router fivefold |

## Constraints

The controller is timed as it is used in the IP:

| port or path | constraint |
| --- | --- |
| `clk` | 31.25 ns (32 MHz), uncertainty 0.2 ns setup, 0.05 ns hold |
| `ready` | its own clock on the port: it clocks the pulse catcher, whose D is tied high |
| `ready_seen` to the synchroniser, `arm` to the catcher's clear | bounded to 5 ns from the launching register, no hold check (asynchronous crossing) |
| `en`, `data` | asynchronous into two-flop synchronisers: bounded to 5 ns, no hold check |
| `mode`, `ook_tone`, `limit`, `blank` | quasi-static, taken as the synchronised `en` rises: two clocks for setup |
| `rst_n` | released while `en` is low: recovery timed, removal not |
| `sel_a`, `sel_b`, `arm`, `ready_en` | valid within 10 ns of the clock edge, into 20 fF (a gate_drv input and its wire) |
| every path | derate 0.95 early, 1.05 late, on cells and nets |

## Checks

`flow/bench.sh` prints each figure as `name = number` and exits non-zero when the flow or one
of its reports is missing or unreadable:

| figure | what it counts |
| --- | --- |
| `drc_violations` | items of the platform's full KLayout deck (`sg13g2_maximal`) on the GDS, with the global density rules off |
| `route_drc_violations`, `antenna_violations` | the detailed router's violations and the nets that break the antenna rule |
| `lvs_mismatch` | 1 when the platform's `run_lvs.py` finds that the GDS and the flow's CDL differ |
| `setup_slack_slow_ns`, `hold_slack_fast_ns`, ... | worst slack at each corner on the flow's RCX parasitics, with the 5% derate |
| `setup_violations_*`, `hold_violations_*` | endpoints with negative slack |
| `electrical_violations_*` | slew, capacitance, fanout and pulse-width violators |
| `constraint_warnings_*` | `check_setup` warnings and the timer's own (a name that matches nothing) |
| `logic_area_um2`, `logic_power_uw` | standard-cell area without filler; power at the typical corner |

The global density rules (`drc_density_items`, from the flow's own `make drc`) are met at chip
level once fill is added, so they are printed and not judged. The flow's `make lvs` does not run
on this platform as installed: without `KLAYOUT_LVS_FILE` it only writes "LVS not supported on
this platform", and with the platform's `lvs/sg13g2.lvs` named the deck stops with "No layout
loaded", because it expects other variables than the Makefile passes. LVS is therefore run with
the platform's `run_lvs.py` on the same GDS and CDL. The platform has one set of RCX rules, so
both corners are timed on its nominal parasitics.

Power is estimated at the typical corner (1.2 V, 25 °C) with the clock at 32 MHz, DATA
alternating at 250 kb/s (one edge in 128 clocks), READY rising once a bit and EN, `rst_n` and
the trims static.

`make test-flow` runs the bench's own tests (`tests/flow/test_bench.sh`) on damaged copies of
`build/flow`.
