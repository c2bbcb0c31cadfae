loop gain by Tian's probe at FB, split network held
* ---------------------------------------------------------------------------
* split.sp    Loop gain at FB in the split state
* ---------------------------------------------------------------------------
.include ../cells/cutwake_analog.spice
.include logic_drive.spice
.include lane_load.spice
.include analog_run.spice
.include tian_probe.spice

.param iload=0 cload=200p split_held=1 boost_held=0

vvin vin 0 {vdd}
iload_ref 0 load_ref {iload/10}
xload vout load_ref 0 lane_load cload={cload}
.end
