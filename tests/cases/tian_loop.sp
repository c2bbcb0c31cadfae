two-pole loop, known phase margin
* ---------------------------------------------------------------------------
* tian_loop.sp    Two-pole loop for the Tian probe tests
* ---------------------------------------------------------------------------
* Forward path: gain 1000 with poles at 1 kHz and 1 MHz, unity feedback.
* The loop is broken at sense; the probe's + side is on the sense side.
e1 mid1 0 sense 0 -1000
r1 mid1 mid2 1k
c1 mid2 0 159.155n
e2 mid3 0 mid2 0 1
r2 mid3 back 1k
c2 back 0 159.155p
vprobe sense back dc 0 ac 1
iprobe 0 sense dc 0 ac 0
rin sense 0 1meg
.control
ac dec 200 10 100meg
let vv = v(sense)
let iv = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 200 10 100meg
let vi = v(sense)
let ii = i(vprobe)
let vv = ac1.vv
let iv = ac1.iv
write {raw} vv iv vi ii
.endc
.end
