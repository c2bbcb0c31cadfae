# ---------------------------------------------------------------------------
# constraint.sdc    Sequencer clock, port budgets and derates
# ---------------------------------------------------------------------------

set clk_period 20.0
set io_delay   [expr {0.25 * $clk_period}]
set inputs     [get_ports {en rst_n hold[*] boost window_release window_low}]
set outputs    [get_ports {pd split prebias pgood boost_mode}]
set window     [get_ports {window_release window_low}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en rst_n hold[*] boost window_release window_low}]
set_load 0.02 $outputs

# Port budgets
# HOLD and BOOST are static pins, taken only at edges where pd is high, and
# keep the budgets of a synchronous input.
set_input_delay  -clock clk -max $io_delay $inputs
set_input_delay  -clock clk -min 0.0       $inputs
set_output_delay -clock clk -max $io_delay $outputs
set_output_delay -clock clk -min 0.0       $outputs

# EN is asynchronous and enters the two-stage synchroniser (en_meta, en_sync),
# so its hold check is removed. The setup side keeps a bound of one period to
# the first stage, ignoring the clock tree.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# RELEASE and LOW come from the window comparators without a clock, each into
# a two-stage synchroniser, and are bounded as EN is.
set_max_delay $clk_period -ignore_clock_latency -from $window
set_false_path -hold -from $window

# RST_N is released asynchronously. Until en_sync rises, no earlier than the
# second edge after the release, the sequence and window registers reload
# their reset values and the others follow their pins, so a release seen one
# edge apart by two registers is harmless. The bound of one period keeps that
# spread, and the removal check is removed.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derates, early and late, on cells and nets at every corner
set_timing_derate -early 0.95
set_timing_derate -late  1.05
