# ---------------------------------------------------------------------------
# seq.mk    Sequencer synthesis and SPICE netlist
# ---------------------------------------------------------------------------

SEQ_DIR     := build/seq
SEQ_RTL     := rtl/cutwake_seq.sv
SEQ_VERILOG := $(SEQ_DIR)/cutwake_seq.v
SEQ_SPICE   := $(SEQ_DIR)/cutwake_seq.spice
SEQ_KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: seq
seq: $(SEQ_SPICE)

$(SEQ_VERILOG): $(SEQ_RTL) scripts/synth_seq.tcl
	@mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp yosys -q -l $(SEQ_DIR)/synth.log -c scripts/synth_seq.tcl

$(SEQ_SPICE): $(SEQ_VERILOG) scripts/verilog_to_spice.py
	python3 scripts/verilog_to_spice.py $(SEQ_VERILOG) --top cutwake_seq \
	  --source $(SEQ_RTL) --cells $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice -o $@
