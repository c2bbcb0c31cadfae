output against load, awake
* ---------------------------------------------------------------------------
* dc.sp    Output over 0 to 20 mA, awake
* ---------------------------------------------------------------------------
.include ../cells/cutwake_analog.spice
.include logic_drive.spice
.include lane_load.spice
.include analog_run.spice

.param iload=0 cload=200p split_held=0 boost_held=0

vvin vin 0 {vdd}
vfb fb fb_tap dc 0
iload_ref 0 load_ref {iload/10}
xload vout load_ref 0 lane_load cload={cload}

.control
dc iload_ref 0 2m 0.1m
write dc.raw v(vout)
meas dc vout_min min v(vout)
meas dc vout_max max v(vout)
meas dc vout_0ma find v(vout) at=0
meas dc vout_20ma find v(vout) at=2m
let load_mv = (vout_0ma - vout_20ma) * 1000
print load_mv
.endc
.end
