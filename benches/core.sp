regulation of the drawn core, awake
* ---------------------------------------------------------------------------
* core.sp    Regulator closed around the core, awake
* ---------------------------------------------------------------------------
.include ../cells/cutwake_core.spice
.include ../cells/cutwake_pass.spice
.include ../cells/cutwake_divider.spice
.include lane_load.spice

.param iload=0

* supplies and reference
vvin    vin      0  {vdd}
vvref   vref_src 0  1.2
rvref   vref_src vref 10k
cvref   vref     0  0.2p
iibias  0        ibias 5u
ribias  ibias    0  20meg

* awake: PD, SPLIT and PREBIAS low
vlow    low      0  0
vhigh   high     0  {vdd}
rpd     low  pd_hv        1k
rpdn    high pd_hv_n      1k
rsplit  low  split_hv     1k
rsplitn high split_hv_n   1k
rpre    low  prebias_hv   1k
rpren   high prebias_hv_n 1k
rboost  low  boost_on     1k

* core, pass device, divider and lane load
xcore vref fb gate vout pd_hv pd_hv_n split_hv split_hv_n prebias_hv prebias_hv_n boost_on wbias ibias vin 0 cutwake_core
xpass gate vout pd_hv pd_hv_n prebias_hv vin 0 cutwake_pass
xdiv  vout fb tap 0 cutwake_divider
iload_ref 0 load_ref {iload/10}
xload vout load_ref 0 lane_load cload=200p

.control
op
let vout = v(vout)
print vout
.endc
.end
