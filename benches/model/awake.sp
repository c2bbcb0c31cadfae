awake output of the transistors at one load
* ---------------------------------------------------------------------------
* awake.sp    Output and gate level, awake, at the corner's supply
* ---------------------------------------------------------------------------
.include ../../cells/cutwake_analog.spice
.include ../logic_drive.spice
.include ../lane_load.spice
.include ../analog_run.spice

.param iload=1m cload=200p split_held=0 boost_held=0

vvin vin 0 {vdd}
vfb fb fb_tap dc 0
iload_ref 0 load_ref {iload/10}
xload vout load_ref 0 lane_load cload={cload}

.control
op
print v(vout) v(xdut.gate)
.endc
.end
