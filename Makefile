# Avelyn: dual-resonator FSK/OOK carrier oscillator on IHP SG13G2.
#
#   make typical          the whole circuit at 27 C, 1.2 V: 12-bit pseudo-random data at 250 kb/s;
#                         prints each edge's transition time, the amplitude and the supply current
#   make stability CODE=17  loop gain of each branch at one degeneration code, hold and boost
#   make core             the drawn core (layout/avelyn_core.tcl): DRC, LVS, extraction and its
#                         own row (signoff run signoff/avelyn_core.toml), then its gathered
#                         extraction, which every bench of the whole circuit simulates
#   make test             every test, the core, then `signoff run signoff/avelyn.toml`
#   make netlist          the leaf cells' netlists from xschem/ into spice/ (committed)
#   make rtl | test-rtl   the boost controller's d_cosim image | its own bench and synthesis check
#   make bench BENCH=x    one sign-off bench at the typical corner (while working)
#
# The corners target, the model and the datasheet are not built yet (signoff/pending):
#   make corners, make model, make datasheet stop with that message.

.DEFAULT_GOAL := help
SIGNOFF ?= signoff
CONFIG  := signoff/avelyn.toml
CORNERS := typical slow_hot slow_cold fast_cold
CORNER  ?= typical

include mk/netlist.mk
include mk/rtl.mk
include mk/core.mk

.PHONY: help typical stability test check-netlist test-wave signoff bench corners core model \
        datasheet check-corner

help:
	@sed -n '3,15p' Makefile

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

# the three files run, each printing its own count; the target fails if any fails
test-wave:
	@python3 tests/test_wave.py; wave=$$?; python3 tests/test_post.py; post=$$?; \
	  python3 tests/test_fingers.py; fingers=$$?; \
	  test $$wave -eq 0 && test $$post -eq 0 && test $$fingers -eq 0

test: check-netlist test-rtl test-wave core signoff

signoff: rtl core-netlist
	$(SIGNOFF) run $(CONFIG)

corners model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 2
