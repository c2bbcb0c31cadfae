pass device at one input supply, gate and output swept
* ---------------------------------------------------------------------------
* pass_supply.sp    Pass current over gate and output at one VIN
* ---------------------------------------------------------------------------
.include ../../cells/cutwake_pass.spice

.param vin_dc={vdd}

vvin  vin  0 {vin_dc}
vgate gate 0 {vin_dc}
vvout vout 0 1.8

* Awake, pre-bias hold off
vpd    pd_hv      0 0
vpd_n  pd_hv_n    0 {vin_dc}
vpre   prebias_hv 0 0

xpass gate vout pd_hv pd_hv_n prebias_hv vin 0 cutwake_pass

.control
dc vgate 0.8 3.6 2m vvout 1.6 2.0 0.1
wrdata pass_supply.txt i(vvout)
.endc
.end
