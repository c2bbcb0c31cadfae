# ---------------------------------------------------------------------------
# flow.mk    Sequencer place and route with OpenROAD-flow-scripts
# ---------------------------------------------------------------------------

FLOW_DIR := build/flow

.PHONY: flow

flow:
	flow/run_flow.sh $(FLOW_DIR)
