loop gain by Tian's probe at FB, split network held
* ---------------------------------------------------------------------------
* split.sp    Loop gain at FB in the split state
* ---------------------------------------------------------------------------
.include ../cells/cutwake_analog.spice
.include logic_drive.spice
.include lane_load.spice

.param iload=0 cload=200p

vvin  vin  0 {vdd}
vvccd vccd 0 {vccd}
vvref vref_src 0 1.2
rvref vref_src vref 10k
cvref vref 0 0.2p
iibias 0 ibias 5u
ribias ibias 0 20meg

* Split held: PD and PREBIAS low, SPLIT high
vlow  low  0 0
vhigh high 0 {vccd}
xdrive_pd    low  pd pd_n           vccd 0 logic_drive
xdrive_split high split split_n     vccd 0 logic_drive
xdrive_pre   low  prebias prebias_n vccd 0 logic_drive

xdut vin vccd 0 vout vref ibias pd pd_n split split_n prebias prebias_n fb_tap fb cutwake_analog
iload_ref 0 load_ref {iload/10}
xload vout load_ref 0 lane_load cload={cload}

* Probe: + side on the amplifier input, where the current is injected
vprobe fb fb_tap dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
op
print v(vout) v(xdut.xcore.y) v(xdut.xcore.a) v(xdut.gate)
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
