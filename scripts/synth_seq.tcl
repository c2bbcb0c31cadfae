# ---------------------------------------------------------------------------
# synth_seq.tcl    Sequencer synthesis to sky130_fd_sc_hd
# ---------------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/seq
file mkdir $out_dir

read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty
read_slang rtl/cutwake_seq.sv
hierarchy -check -top cutwake_seq

synth -top cutwake_seq -flatten

# Mapping
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Checks
check -assert
stat -liberty $liberty

write_verilog -noattr $out_dir/cutwake_seq.v
write_json $out_dir/cutwake_seq.json
