# mk/datasheet.mk: doc/datasheet.md and its plots from a sign-off run's figures.
# Included by the top Makefile, or run alone:  make -f mk/datasheet.mk datasheet RUN=run11
#
#   datasheet RUN=NAME   from build/signoff/avelyn/spec/values.csv (VALUES=... for another
#                        run's file, DATASHEET_MODEL=... for a model printout other than the
#                        run's own at typical); the run's bench folders beside values.csv give
#                        the tones, M, block currents, loop gain and edge plots
#   test-datasheet       the generator's tests

DATASHEET_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# Debian's interpreter, the one that python3-matplotlib is installed for.
DATASHEET_PYTHON ?= /usr/bin/python3
VALUES ?= build/signoff/avelyn/spec/values.csv

.PHONY: datasheet test-datasheet

datasheet:
	@test -n "$(RUN)" || { echo "make datasheet: name the run, e.g. make datasheet RUN=run11" >&2; exit 2; }
	cd $(DATASHEET_ROOT) && $(DATASHEET_PYTHON) doc/datasheet.py --run $(RUN) --values $(VALUES) \
	  $(if $(DATASHEET_MODEL),--model $(DATASHEET_MODEL))

test-datasheet:
	cd $(DATASHEET_ROOT) && $(DATASHEET_PYTHON) tests/test_datasheet.py
