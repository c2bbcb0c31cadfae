pass gate held at its pre-bias level
* ---------------------------------------------------------------------------
* prebias.sp    Gate level at the end of the pre-bias
* ---------------------------------------------------------------------------
.include ../../cells/cutwake_core.spice
.include ../../cells/cutwake_pass.spice
.include ../../cells/cutwake_divider.spice

vvin  vin  0 {vdd}
vvref vref 0 1.2
iibias 0 ibias 5u

* Awake in pre-bias: split, S4 on, VOUT held down by XMPB
vpd    pd_hv         0 0
vpd_n  pd_hv_n       0 {vdd}
vsp    split_hv      0 {vdd}
vsp_n  split_hv_n    0 0
vpre   prebias_hv    0 {vdd}
vpre_n prebias_hv_n  0 0

xcore vref fb gate vout pd_hv pd_hv_n split_hv split_hv_n prebias_hv prebias_hv_n ibias vin 0 cutwake_core
xpass gate vout pd_hv pd_hv_n prebias_hv vin 0 cutwake_pass
xdiv  vout fb 0 cutwake_divider

.control
tran 1n 2u
meas tran vgate_pre find v(gate) at=2u
meas tran vout_pre find v(vout) at=2u
.endc
.end
