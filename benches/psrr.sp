supply rejection at 20 mA
* ---------------------------------------------------------------------------
* psrr.sp    DC supply rejection, awake, 20 mA
* ---------------------------------------------------------------------------
.include ../cells/cutwake_analog.spice
.include logic_drive.spice
.include lane_load.spice
.include analog_run.spice

.param iload=20m cload=200p split_held=0 boost_held=0

vvin vin 0 dc {vdd} ac 1
vfb fb fb_tap dc 0
iload_ref 0 load_ref {iload/10}
xload vout load_ref 0 lane_load cload={cload}

.control
ac dec 10 10 10meg
write psrr.raw v(vout)
meas ac gain_10hz find vdb(vout) at=10
let psrr_db = -gain_10hz
print psrr_db
meas ac gain_100khz_db find vdb(vout) at=100k
.endc
.end
