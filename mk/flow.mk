# mk/flow.mk: the boost controller through the stock OpenROAD flow (ihp-sg13g2).
# Included by the top Makefile, or run alone:  make -f mk/flow.mk flow
#
#   flow         build/flow: synthesis to GDS, the flow's DRC and the block DRC;
#                rerun from scratch when the RTL or a file of flow/ changes
#   flow-bench   the sign-off figures of that run (flow/bench.sh)
#   test-flow    the bench's own tests (tests/flow/test_bench.sh)

FLOW_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_BUILD := $(FLOW_ROOT)/build/flow
FLOW_SOURCES := $(addprefix $(FLOW_ROOT)/,rtl/boost_ctrl.sv flow/config.mk flow/constraint.sdc \
                  flow/make_tracks.tcl flow/fastroute.tcl flow/run.sh)

.PHONY: flow flow-bench test-flow

flow: $(FLOW_BUILD)/flow_time.txt

$(FLOW_BUILD)/flow_time.txt: $(FLOW_SOURCES)
	sh $(FLOW_ROOT)/flow/run.sh

flow-bench: flow
	cd $(FLOW_ROOT) && sh flow/bench.sh

# Tests of the bench on damaged copies of build/flow.
test-flow: flow
	cd $(FLOW_ROOT) && sh tests/flow/test_bench.sh
