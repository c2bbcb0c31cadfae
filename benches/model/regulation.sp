line and load regulation, awake
* ---------------------------------------------------------------------------
* regulation.sp    Output over VIN and lane current
* ---------------------------------------------------------------------------
.include ../../cells/cutwake_analog.spice
.include ../logic_drive.spice
.include ../lane_load.spice
.include ../analog_run.spice

.param iload=1m cload=200p split_held=0 boost_held=0 vin_dc={vdd}

vvin vin 0 {vin_dc}
vfb fb fb_tap dc 0
iload_ref 0 load_ref {iload/10}
xload vout load_ref 0 lane_load cload={cload}

.control
op
print v(vout) v(xdut.gate)
dc vvin 3.0 3.6 0.6
wrdata regulation_line.txt v(vout)
dc iload_ref 0 2m 2m
wrdata regulation_load.txt v(vout)
.endc
.end
