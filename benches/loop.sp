loop gain by Tian's probe at FB
* ---------------------------------------------------------------------------
* loop.sp    Loop gain at FB, split network restored
* ---------------------------------------------------------------------------
.include ../cells/cutwake_analog.spice
.include logic_drive.spice
.include lane_load.spice
.include analog_run.spice

.param iload=0 cload=200p

vvin vin 0 {vdd}
iload_ref 0 load_ref {iload/10}
xload vout load_ref 0 lane_load cload={cload}

* Probe: + side on the amplifier input, where the current is injected
vprobe fb fb_tap dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
ac dec 40 10 1g
let vv = v(fb)
let iv = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let vi = v(fb)
let ii = i(vprobe)
let vv = ac1.vv
let iv = ac1.iv
write loop.raw vv iv vi ii
.endc
.end
