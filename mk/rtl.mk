# mk/rtl.mk: the boost controller's RTL. Included by the top Makefile, or run
# alone from anywhere:  make -f mk/rtl.mk test-rtl
#
#   rtl        build/rtl/boost_ctrl_cosim.vvp, the d_cosim (ivlng) image
#   test-rtl   yosys synthesis check (no latches), then the self-checking
#              bench and the reset test; the last line sums their counts as
#              "N passed, M failed", and the target fails when a check fails
#
# Every output goes under build/rtl/.

RTL_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL_BUILD := $(RTL_ROOT)/build/rtl

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

RTL_CTRL  := $(RTL_ROOT)/rtl/boost_ctrl.sv
RTL_COSIM := $(RTL_ROOT)/rtl/boost_ctrl_cosim.sv
RTL_TB    := $(RTL_ROOT)/tests/rtl/tb_boost_ctrl.sv
RTL_RESET := $(RTL_ROOT)/tests/rtl/tb_boost_ctrl_reset.sv
RTL_TBINC := $(RTL_ROOT)/tests/rtl/tb_common.svh
RTL_BENCHES := tb_boost_ctrl tb_boost_ctrl_reset

# boost_ctrl.sv has no `timescale of its own: it takes the one of the file
# before it (the wrapper's or the bench's 1 ps), hence -Wno-timescale.
RTL_IVFLAGS := -g2012 -Wall -Wno-timescale

.PHONY: rtl test-rtl

rtl: $(RTL_BUILD)/boost_ctrl_cosim.vvp

# d_cosim loads the image through libvvp: one root module (-s), the wrapper
# first so that its time scale (1 ps, ivlng's time step) applies to all.
$(RTL_BUILD)/boost_ctrl_cosim.vvp: $(RTL_COSIM) $(RTL_CTRL)
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_IVFLAGS) -s boost_ctrl_cosim -o $@ $(RTL_COSIM) $(RTL_CTRL)

# the two benches share their check counts and clock steps (tb_common.svh)
$(RTL_BUILD)/tb_boost_ctrl.vvp: $(RTL_TB) $(RTL_TBINC) $(RTL_CTRL)
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_IVFLAGS) -I $(dir $(RTL_TBINC)) -s tb_boost_ctrl -o $@ $(RTL_TB) $(RTL_CTRL)

$(RTL_BUILD)/tb_boost_ctrl_reset.vvp: $(RTL_RESET) $(RTL_TBINC) $(RTL_CTRL)
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_IVFLAGS) -I $(dir $(RTL_TBINC)) -s tb_boost_ctrl_reset -o $@ $(RTL_RESET) $(RTL_CTRL)

# Synthesis check: generic cells, no latch of any kind may be inferred.
$(RTL_BUILD)/boost_ctrl.synth.log: $(RTL_CTRL)
	@mkdir -p $(@D)
	$(YOSYS) -q -l $@ -p "read_slang $(RTL_CTRL); synth -top boost_ctrl; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_* t:\$$sr t:\$$_SR_*; \
	  tee -o $(RTL_BUILD)/boost_ctrl.stat stat"

# A bench that prints no summary line counts as one failed check.
test-rtl: rtl $(RTL_BUILD)/boost_ctrl.synth.log $(addprefix $(RTL_BUILD)/,$(addsuffix .vvp,$(RTL_BENCHES)))
	@cd $(RTL_BUILD) && passed=0; failed=0; status=0; \
	  for bench in $(RTL_BENCHES); do \
	    $(VVP) -n $$bench.vvp > $$bench.log || status=1; \
	    cat $$bench.log; \
	    line=$$(tail -n 1 $$bench.log | grep -E '^[0-9]+ passed, [0-9]+ failed$$'); \
	    if [ -z "$$line" ]; then echo "$$bench: no summary line"; failed=$$((failed + 1)); continue; fi; \
	    set -- $$line; passed=$$((passed + $$1)); failed=$$((failed + $$3)); \
	  done; \
	  echo "$$passed passed, $$failed failed"; \
	  test $$status -eq 0 && test $$failed -eq 0
