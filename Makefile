# Avelyn: dual-resonator FSK/OOK carrier oscillator on IHP SG13G2.
#
#   make typical          the whole circuit at 27 C, 1.2 V: 12-bit pseudo-random data at 250 kb/s;
#                         prints each edge's transition time, the amplitude and the supply current
#   make stability CODE=17  loop gain of each branch at one degeneration code, hold and boost
#   make core             the drawn core (layout/avelyn_core.tcl): DRC, LVS, extraction and its
#                         own rows, the wide-line spacing rules (layout/wide_space.py), then the
#                         gathered extraction that the whole-circuit benches use
#   make model CORNER=slow_hot  the envelope model with its block simulations at one corner
#   make flow             the controller through the stock OpenROAD flow into build/flow
#   make datasheet RUN=x  doc/datasheet.md and its plots from the last signoff run's values
#   make test             every test, the core, then `signoff run signoff/avelyn.toml`
#   make netlist          the leaf cells' netlists from xschem/ into spice/ (committed)
#   make rtl | test-rtl   the boost controller's d_cosim image | its own benches and synthesis check
#   make bench BENCH=x    one sign-off bench at one corner (CORNER=typical by default)
#

.DEFAULT_GOAL := help
SIGNOFF ?= signoff
CONFIG  := signoff/avelyn.toml
CORNERS := typical slow_hot slow_cold fast_cold
CORNER  ?= typical

include mk/netlist.mk
include mk/rtl.mk
include mk/core.mk
include mk/model.mk
include mk/flow.mk
include mk/datasheet.mk

.PHONY: help typical stability test check-netlist test-wave signoff bench corners check-corner

help:
	@sed -n '3,16p' Makefile

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

typical: rtl core-netlist
	$(SIGNOFF) sim $(CONFIG) prbs --corner typical

# CODE: one degeneration code, 0 to 31; the bench reads it from the environment.
stability: check-corner core-netlist
	@case "$(CODE)" in ''|*[!0-9]*) echo "make: CODE must be a number from 0 to 31 (got '$(CODE)')" >&2; exit 2;; esac
	@if [ "$(CODE)" -gt 31 ]; then echo "make: CODE must be a number from 0 to 31 (got '$(CODE)')" >&2; exit 2; fi
	CODE=$(CODE) $(SIGNOFF) sim $(CONFIG) stability --corner $(CORNER)
	@cat build/signoff/avelyn.sim.stability/spec/stability/$(CORNER)/curves.txt

bench: check-corner rtl core-netlist
	@test -n "$(BENCH)" || { echo "make: name a bench, e.g. make bench BENCH=boost" >&2; exit 2; }
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

check-netlist:
	sh mk/check_netlist.sh

# the five files run, each printing its own count; the target fails if any fails
test-wave:
	@python3 tests/test_wave.py; wave=$$?; python3 tests/test_post.py; post=$$?; \
	  python3 tests/test_fingers.py; fingers=$$?; python3 tests/test_ook.py; ook=$$?; \
	  python3 tests/test_model.py; model=$$?; \
	  test $$wave -eq 0 && test $$post -eq 0 && test $$fingers -eq 0 && test $$ook -eq 0 && \
	  test $$model -eq 0

# the flow's bench tests read the flow that the sign-off run's flow bench has built
test: check-netlist test-rtl test-wave test-datasheet test-layout core signoff test-flow

signoff: rtl core-netlist
	$(SIGNOFF) run $(CONFIG)

# the 12-bit pattern of make typical at the four corners, each run on a core of its own (JOBS);
# MISMATCH=1 gives each corner SAMPLES mismatch samples (2: eight runs for eight cores)
SAMPLES ?= 2
JOBS    ?= 8
comma   := ,
corners: rtl core-netlist
	@case "$(MISMATCH)" in ''|0|1) ;; *) echo "make: MISMATCH is 1 or 0 (got '$(MISMATCH)')" >&2; exit 2;; esac
	@mkdir -p build/signoff
	{ $(SIGNOFF) sim $(CONFIG) prbs --corner $(subst $(eval) ,$(comma),$(strip $(CORNERS))) \
	  $(if $(filter 1,$(MISMATCH)),--samples $(SAMPLES)) -j $(JOBS) --out build/signoff/corners; \
	  echo $$? > build/signoff/corners.status; } 2>&1 | tee build/signoff/corners.log; \
	  exit $$(cat build/signoff/corners.status)
