# ---------------------------------------------------------------------------
# constraint.sdc    Sequencer clock, port budgets and derates
# ---------------------------------------------------------------------------

set clk_period 20.0
set io_delay   [expr {0.25 * $clk_period}]
set inputs     [get_ports {en rst_n hold[*]}]
set outputs    [get_ports {pd split prebias pgood}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en rst_n hold[*]}]
set_load 0.02 $outputs

# Port budgets
set_input_delay  -clock clk -max $io_delay $inputs
set_input_delay  -clock clk -min 0.0       $inputs
set_output_delay -clock clk -max $io_delay $outputs
set_output_delay -clock clk -min 0.0       $outputs

# EN is asynchronous and enters the two-stage synchroniser (en_meta, en_sync),
# so its hold check is removed. The setup side keeps a bound of one period to
# the first stage, ignoring the clock tree.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# RST_N is released asynchronously. While en_sync is low every register
# reloads its reset value, and en_sync can rise no earlier than the second
# edge after the release, so a release seen one edge apart by two registers
# is harmless. The bound of one period keeps that spread, and the removal
# check is removed.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# HOLD is static in operation (pin table of the macro) and must not change
# while EN is high, so every path from it is false.
set_false_path -from [get_ports {hold[*]}]

# Derates, early and late, on cells and nets at every corner
set_timing_derate -early 0.95
set_timing_derate -late  1.05
