pass device, gate and output swept
* ---------------------------------------------------------------------------
* pass.sp    Pass current over gate and output, gate capacitance
* ---------------------------------------------------------------------------
.include ../../cells/cutwake_pass.spice
.include ../lane_load.spice

.param vgate=2.2 iload=1m

vvin  vin  0 {vdd}
vgate gate 0 dc {vgate} ac 1
vvout vout 0 1.8

* Awake, pre-bias hold off
vpd    pd_hv      0 0
vpd_n  pd_hv_n    0 {vdd}
vpre   prebias_hv 0 0

xpass gate vout pd_hv pd_hv_n prebias_hv vin 0 cutwake_pass

* Lane load on its own output
vlane lane 0 1.8
iload_ref 0 load_ref {iload/10}
xload lane load_ref 0 lane_load cload=1p

.control
dc vgate 1.2 3.3 10m vvout 0 1.9 0.1
wrdata pass_dc.txt i(vvout)
dc vlane 0 1.9 10m
wrdata lane_dc.txt i(vlane)
op
ac lin 1 100k 100k
wrdata pass_gate.txt i(vgate)
.endc
.end
