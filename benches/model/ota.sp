error amplifier of the drawn core, output held
* ---------------------------------------------------------------------------
* ota.sp    Amplifier transconductance, tail and bias start
* ---------------------------------------------------------------------------
.include ../../cells/cutwake_core.spice

.param vgate=2.2 split=0 boost=0 ibias_dc=5u fb_dc=1.2

vvin  vin  0 {vdd}
vvref vref 0 1.2
vfb   fb   0 {fb_dc}
vgate gate 0 {vgate}
vvout vout 0 1.8
iibias 0 ibias pwl(0 {ibias_dc} 10n {ibias_dc} 30n 5u)
cibias ibias 0 0.2p

* Static controls at VIN levels: awake, pre-bias off, split and tail boost
* as the parameters. With the pre-bias off, the line-start kick is off too,
* so the bias-start run gives IBIAS's own start, which bounds the circuit's.
vpd    pd_hv         0 0
vpd_n  pd_hv_n       0 {vdd}
vsp    split_hv      0 {split*vdd}
vsp_n  split_hv_n    0 {(1-split)*vdd}
vpre   prebias_hv    0 0
vpre_n prebias_hv_n  0 {vdd}
vboost boost_on      0 {boost*vdd}

xcore vref fb gate vout pd_hv pd_hv_n split_hv split_hv_n prebias_hv prebias_hv_n boost_on wbias ibias vin 0 cutwake_core

* Test current into the mirror's diode node, AC only
iinject 0 xcore.xota_diode dc 0 ac 1

.csparam split_run={split}

.control
dc vvout 0 1.9 0.05
wrdata ota_vout.txt i(vvout)

* The split run serves only the split sinks' current against VOUT. Its FB
* sweep needed gmin stepping at every point, about 100 s a corner.
if split_run < 0.5
  dc vfb 0 1.8 2m
  wrdata ota_dc.txt i(vgate)
  op
  ac lin 1 1k 1k
  wrdata ota_diode.txt v(xcore.xota_diode)
  alterparam ibias_dc=0
  alterparam fb_dc=0
  reset
  tran 1n 600n
  wrdata ota_start.txt i(vgate)
end
.endc
.end
