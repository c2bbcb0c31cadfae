# ---------------------------------------------------------------------------
# load_step.mk    Lane load step at every corner and load
# ---------------------------------------------------------------------------

LOAD_STEP_DIR   := build/load_step
LOAD_STEP_CORES ?= 3

.PHONY: load-step

# No row holds the bench, so the printed figures (and spec/values.csv in the
# run folder) are the record.
load-step: venv seq layout
	signoff sim $(CONFIG) load_step --corner tt,ss,ff --at cload=50p,200p \
	  -j $(LOAD_STEP_CORES) --out $(LOAD_STEP_DIR)
