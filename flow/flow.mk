# ---------------------------------------------------------------------------
# flow.mk  --  OpenROAD flow of the sequencer, outside CI
# ---------------------------------------------------------------------------

FLOW_BUILD := build/flow

.PHONY: flow flow-clean

# CI runs the same script as the signoff bench "flow", in its run folder.
flow:
	$(PYTHON) flow/run.py $(FLOW_BUILD)

flow-clean:
	rm -rf $(FLOW_BUILD)
