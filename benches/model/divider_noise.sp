feedback divider noise from its own units
* ---------------------------------------------------------------------------
* divider_noise.sp    Thermal noise of the res_high_po divider at FB
* ---------------------------------------------------------------------------
.include ../../cells/cutwake_divider.spice

vvout vout 0 dc 1.8 ac 1
xdiv  vout fb tap 0 cutwake_divider

.control
op
let idiv = -i(vvout)
print idiv
noise v(fb) vvout lin 1 1k 1k 1
setplot noise1
print onoise_spectrum
.endc
.end
