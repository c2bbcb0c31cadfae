# ---------------------------------------------------------------------------
# seq.mk    Sequencer synthesis and SPICE netlist
# ---------------------------------------------------------------------------

SEQ_DIR   := build/seq
SEQ_RTL   := rtl/cutwake_seq.sv
SEQ_JSON  := $(SEQ_DIR)/cutwake_seq.json
SEQ_SPICE := $(SEQ_DIR)/cutwake_seq.spice
SEQ_VVP   := $(SEQ_DIR)/cutwake_seq.vvp
SEQ_SHELL := rtl/cutwake_seq_cosim.sv
SEQ_KIT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: seq
seq: $(SEQ_SPICE) $(SEQ_VVP)

$(SEQ_JSON): $(SEQ_RTL) scripts/synth_seq.tcl
	@mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp yosys -q -l $(SEQ_DIR)/synth.log -c scripts/synth_seq.tcl

$(SEQ_SPICE): $(SEQ_JSON) scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py $(SEQ_JSON) --top cutwake_seq \
	  --source $(SEQ_RTL) --cells $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice -o $@

# Gate-level netlist with the kit's functional cell models, for d_cosim
$(SEQ_VVP): $(SEQ_JSON) $(SEQ_SHELL)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s cutwake_seq_cosim -o $@ \
	  $(SEQ_SHELL) $(SEQ_DIR)/cutwake_seq.v $(SEQ_KIT)/verilog/primitives.v \
	  $(SEQ_KIT)/verilog/sky130_fd_sc_hd.v
