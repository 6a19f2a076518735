# mk/netlist.mk: the leaf cells' netlists. Included by the top Makefile, or run
# alone from anywhere:  make -f mk/netlist.mk netlist
#
#   netlist   every xschem/<cell>.sch into spice/<cell>.spice, as a .subckt
#             whose ports are in the order of the pins of xschem/<cell>.sym
#
# The netlists are generated files but committed (the upper SPICE levels and
# the benches include them); mk/check_netlist.sh regenerates them into a
# temporary folder and fails when the committed ones differ.
#
# Each netlist is made with a HOME of its own (a fresh temporary folder, with
# the .xschem folder that xschem expects), so the output does not depend on
# the user's ~/.xschem, works with an empty HOME and is safe under make -j.
# xschem writes one line with an absolute path, "** sch_path: ..."; it is
# rewritten to the repository-relative xschem/<cell>.sch, so a netlist is
# the same wherever the tree lives. Nothing else carries a path or a date.
#
# A netlist fails (and is not written) when xschem exits non-zero, when the
# output has no ".subckt <cell>" line or no ".ends", when a symbol was not
# found ("IS MISSING"), or when a net got one of xschem's automatic names
# (net1, net2, ...): in these cells every net is named by a label, so an
# automatic name means a device pin that no label or wire reaches.

NETLIST_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

XSCHEM   ?= xschem
PDK_ROOT ?= /opt/pdk

# Where the netlists go; mk/check_netlist.sh points it at a temporary folder.
NETLIST_DIR ?= $(NETLIST_ROOT)/spice

NETLIST_RC    := $(NETLIST_ROOT)/xschem/xschemrc
NETLIST_SCH   := $(sort $(wildcard $(NETLIST_ROOT)/xschem/*.sch))
NETLIST_CELLS := $(notdir $(basename $(NETLIST_SCH)))
NETLIST_OUT   := $(patsubst %,$(NETLIST_DIR)/%.spice,$(NETLIST_CELLS))

# undo_type memory: no undo files on disk, so several xschem can run at once;
# top_is_subckt: the schematic is written as a .subckt, not as a top deck.
NETLIST_TCL := set undo_type memory; set top_is_subckt 1

.PHONY: netlist

netlist: $(NETLIST_OUT)

# The symbol gives the port order: a cell without one is an error, not a
# netlist with its ports in whatever order the schematic's pins come.
$(NETLIST_ROOT)/xschem/%.sym:
	@echo "netlist: xschem/$*.sym is missing (it sets the port order of $*)" >&2; exit 1

$(NETLIST_DIR)/%.spice: $(NETLIST_ROOT)/xschem/%.sch $(NETLIST_ROOT)/xschem/%.sym \
                        $(NETLIST_RC) $(NETLIST_ROOT)/mk/netlist.mk
	@mkdir -p $(@D)
	@set -e; tmp=$$(mktemp -d); trap 'rm -rf "$$tmp"' EXIT; \
	mkdir -p "$$tmp/home/.xschem" "$$tmp/out"; \
	if ! ( cd $(NETLIST_ROOT)/xschem && HOME="$$tmp/home" PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 \
	       $(XSCHEM) -n -s -q -x --rcfile $(NETLIST_RC) --tcl '$(NETLIST_TCL)' \
	       -o "$$tmp/out" $*.sch ) > "$$tmp/log" 2>&1; then \
	  cat "$$tmp/log" >&2; echo "netlist: xschem failed on xschem/$*.sch" >&2; exit 1; \
	fi; \
	n="$$tmp/out/$*.spice"; \
	fail() { cat "$$tmp/log" >&2; echo "netlist: xschem/$*.sch: $$1" >&2; exit 1; }; \
	test -s "$$n" || fail "no netlist written"; \
	grep -q '^\.subckt $* ' "$$n" || fail "no '.subckt $*' line"; \
	grep -q '^\.ends' "$$n" || fail "no '.ends' line"; \
	! grep -n 'IS MISSING' "$$n" >&2 || fail "symbol not found"; \
	! grep -nE '(^|[ =])net[0-9]+( |$$)' "$$n" >&2 || fail "unlabelled net (pin left open?)"; \
	{ echo "* Generated from xschem/$*.sch by 'make netlist' (mk/netlist.mk): do not edit by hand."; \
	  sed -e 's|^\*\* sch_path: .*|** sch_path: xschem/$*.sch|' "$$n"; } > $@.tmp; \
	mv $@.tmp $@
	@echo "netlist: xschem/$*.sch -> $@"
