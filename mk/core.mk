# mk/core.mk: the drawn core. Included by the top Makefile.
#
#   core       draws the core, then signoff run signoff/avelyn_core.toml (DRC, LVS, extraction
#              and the bank row at the four corners) and the wide-line spacing rules
#   core-widespace  the kit's M1.e, M1.f, Mn.e and Mn.f on the core's GDS (layout/wide_space.py):
#              the kit's deck reports nothing for them, so this stands in
#   test-layout  layout/wide_space.py's own known answers
#   core-gds   build/core/avelyn_core.gds alone, from layout/avelyn_core.tcl
#   core-png   doc/layout.png from that GDS (committed)
#   core-netlist  build/extracted/avelyn_core_m.spice: signoff's flat extraction of the core with
#              its parallel fingers and MIM units gathered (layout/parallel_fingers.py), the
#              netlist that the whole circuit's benches simulate (signoff/avelyn.toml); made
#              again only when the GDS or the script is newer

CORE_BUILD := build/core
MAGIC      ?= magic
PYTHON_EXE ?= python3
PDK_ROOT   ?= /opt/pdk
SIGNOFF    ?= signoff
CORE_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LYP   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: core core-gds core-png core-netlist core-widespace test-layout

core: core-gds
	$(SIGNOFF) run signoff/avelyn_core.toml
	$(MAKE) --no-print-directory core-widespace
	$(MAKE) --no-print-directory core-netlist

core-widespace: $(CORE_BUILD)/avelyn_core.gds
	$(PYTHON_EXE) layout/wide_space.py $< avelyn_core

test-layout:
	$(PYTHON_EXE) tests/test_wide_space.py

core-netlist: build/extracted/avelyn_core_m.spice

build/extracted/avelyn_core_m.spice: $(CORE_BUILD)/avelyn_core.gds layout/parallel_fingers.py
	$(SIGNOFF) extract signoff/avelyn_core.toml avelyn_core
	$(PYTHON_EXE) layout/parallel_fingers.py build/extracted/avelyn_core.spice $@

core-gds: $(CORE_BUILD)/avelyn_core.gds

# Magic exits 0 after a Tcl error, so the script's last line is looked for.
$(CORE_BUILD)/avelyn_core.gds: layout/avelyn_core.tcl layout/core_gds.py
	@mkdir -p $(CORE_BUILD)
	rm -f $@
	cd $(CORE_BUILD) && CORE_OUT=. $(MAGIC) -dnull -noconsole -rcfile $(CORE_RC) \
	  ../../layout/avelyn_core.tcl > magic.log 2>&1 < /dev/null
	@grep -q '^CORE_BBOX' $(CORE_BUILD)/magic.log && test -s $@ || \
	  { tail -20 $(CORE_BUILD)/magic.log >&2; echo "core: Magic did not draw the core" >&2; rm -f $@; exit 1; }
	@grep '^CORE_BBOX' $(CORE_BUILD)/magic.log
	$(PYTHON_EXE) layout/core_gds.py extblock $@

core-png: $(CORE_BUILD)/avelyn_core.gds
	$(PYTHON_EXE) layout/core_gds.py png $< doc/layout.png $(CORE_LYP)
