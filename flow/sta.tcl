# ---------------------------------------------------------------------------
# sta.tcl    Routed sequencer timing at one Liberty corner
# ---------------------------------------------------------------------------

set corner  $::env(STA_CORNER)
set reports $::env(STA_REPORTS)

# Design
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design  cutwake_seq
read_sdc     $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(STA_SPEF)

# Checks of the constraints and the extraction
report_parasitic_annotation -report_unannotated > $reports/annotation_$corner.rpt
check_setup -verbose > $reports/check_setup_$corner.rpt

# Paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 > $reports/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $reports/electrical_$corner.rpt

# Figures
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
