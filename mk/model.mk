# mk/model.mk: the Python model of the envelope (model/), run by its bench at one corner.
# Included by the top Makefile, which gives it SIGNOFF, CONFIG, CORNER, check-corner and
# core-netlist.
#
#   model        make model CORNER=slow_hot: the block runs, the model's figures and its
#                comparison with one transistor transition (about 15 minutes of one core)
#   test-model   the model's own tests, no simulator

.PHONY: model test-model

model: check-corner core-netlist
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)
	@grep -E '^[a-z0-9_.]+ = ' build/signoff/avelyn.sim.model/spec/model/$(CORNER)/command.log

test-model:
	python3 tests/test_model.py
