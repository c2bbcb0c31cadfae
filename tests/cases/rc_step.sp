first-order step, tau 1 us
* ---------------------------------------------------------------------------
* rc_step.sp    First-order step for the settling tests
* ---------------------------------------------------------------------------
vstep in 0 pwl(0 0 100n 0 101n 1.8)
r1 in out 1k
c1 out 0 1n
.control
tran 5n 20u
write {raw} v(in) v(out)
.endc
.end
