# ---------------------------------------------------------------------------
# seq.mk    Sequencer synthesis and SPICE netlist
# ---------------------------------------------------------------------------

SEQ_DIR   := build/seq
SEQ_RTL   := rtl/cutwake_seq.sv
SEQ_JSON  := $(SEQ_DIR)/cutwake_seq.json
SEQ_SPICE := $(SEQ_DIR)/cutwake_seq.spice
SEQ_KIT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: seq
seq: $(SEQ_SPICE)

$(SEQ_JSON): $(SEQ_RTL) scripts/synth_seq.tcl
	@mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp yosys -q -l $(SEQ_DIR)/synth.log -c scripts/synth_seq.tcl

$(SEQ_SPICE): $(SEQ_JSON) scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py $(SEQ_JSON) --top cutwake_seq \
	  --source $(SEQ_RTL) --cells $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice -o $@
