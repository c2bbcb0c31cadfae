* ---------------------------------------------------------------------------
* tian_probe.spice    Tian's probe at FB and its two AC runs
* ---------------------------------------------------------------------------
* Shared by the loop and split benches, which include analog_run.spice, and
* by split_boost. The operating point is printed first, to check the
* regulated levels.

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
