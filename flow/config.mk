# ---------------------------------------------------------------------------
# config.mk    Sequencer design settings for OpenROAD-flow-scripts
# ---------------------------------------------------------------------------

CUTWAKE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = cutwake_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(CUTWAKE_ROOT)/rtl/cutwake_seq.sv
export SDC_FILE           = $(CUTWAKE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the first -period of the SDC as picoseconds, and this SDC
# is in nanoseconds, so ABC is given the period here.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Repair corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.60
