# ---------------------------------------------------------------------------
# logic.mk    Sequencer cocotb bench and Icarus reset test
# ---------------------------------------------------------------------------

LOGIC_DIR := build/logic

.PHONY: logic

logic: venv
	python3 -m cutwake.logic --out $(LOGIC_DIR)
