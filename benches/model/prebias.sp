pass gate at the end of the pre-bias
* ---------------------------------------------------------------------------
* prebias.sp    Gate level at the end of the pre-bias
* ---------------------------------------------------------------------------
.include ../../cells/cutwake_core.spice
.include ../../cells/cutwake_pass.spice
.include ../../cells/cutwake_divider.spice

* EN at 0: IBIAS starts with it, PD falls and PREBIAS rises at tpd, and the
* gate is read tprebias later, at the pre-bias's end.
.param boost=0 tpd=60n tprebias=300n edge=0.5n
.csparam tend={tpd+tprebias}

vvin  vin  0 {vdd}
vvref vref 0 1.2
iibias 0 ibias pwl(0 0 20n 5u)

* Pre-bias from power-down: split, S4 on, VOUT held down by XMPB, boost as
* the parameter
vpd    pd_hv         0 pwl(0 {vdd} {tpd} {vdd} {tpd+edge} 0)
vpd_n  pd_hv_n       0 pwl(0 0 {tpd} 0 {tpd+edge} {vdd})
vsp    split_hv      0 {vdd}
vsp_n  split_hv_n    0 0
vpre   prebias_hv    0 pwl(0 0 {tpd} 0 {tpd+edge} {vdd})
vpre_n prebias_hv_n  0 pwl(0 {vdd} {tpd} {vdd} {tpd+edge} 0)
vboost boost_on      0 {boost*vdd}

xcore vref fb gate vout pd_hv pd_hv_n split_hv split_hv_n prebias_hv prebias_hv_n boost_on wbias ibias vin 0 cutwake_core
xpass gate vout pd_hv pd_hv_n prebias_hv vin 0 cutwake_pass
xdiv  vout fb tap 0 cutwake_divider

.tran 0.5n {tpd+tprebias+20n}
.control
run
meas tran vgate_pre find v(gate) at=$&tend
meas tran vout_pre find v(vout) at=$&tend
.endc
.end
