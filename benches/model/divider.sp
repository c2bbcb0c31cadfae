feedback divider ratio and noise from its own units
* ---------------------------------------------------------------------------
* divider.sp    Ratio and thermal noise of the res_high_po divider at FB
* ---------------------------------------------------------------------------
.include ../../cells/cutwake_divider.spice

vvout vout 0 dc 1.8 ac 1
xdiv  vout fb tap 0 cutwake_divider

* Pair and window inputs
* FB and TAP drive gates only, so their load is the routes to them and
* takes no DC current.
cfb   fb  0 20f $ estimate, divider tap to the pair
ctap  tap 0 20f $ estimate, divider tap to the window

.control
op
let idiv  = -i(vvout)
let ratio = v(fb) / v(vout)
print idiv ratio
noise v(fb) vvout lin 1 1k 1k 1
setplot noise1
print onoise_spectrum
.endc
.end
