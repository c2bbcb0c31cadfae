loop gain by Tian's probe at FB, split held with the boosted tail
* ---------------------------------------------------------------------------
* split_boost.sp    Split-state loop gain, tail boost held on
* ---------------------------------------------------------------------------
* The window's latch drops the boost once VOUT passes RELEASE, so the macro
* never holds it at an operating point. This deck drives the core's
* BOOST_ON itself, and closes the loop at 1.8 V, the highest point the
* boosted loop can reach if RELEASE comes late.
.include ../cells/cutwake_core.spice
.include ../cells/cutwake_pass.spice
.include ../cells/cutwake_divider.spice
.include lane_load.spice

.param iload=0 cload=200p

vvin    vin      0  {vdd}
vvref   vref_src 0  1.2
rvref   vref_src vref 10k
cvref   vref     0  0.2p
iibias  0        ibias 5u
ribias  ibias    0  20meg

* Awake, split held, pre-bias over, boost on
vlow    low      0  0
vhigh   high     0  {vdd}
rpd     low  pd_hv        1k
rpdn    high pd_hv_n      1k
rsplit  high split_hv     1k
rsplitn low  split_hv_n   1k
rpre    low  prebias_hv   1k
rpren   high prebias_hv_n 1k
rboost  high boost_on     1k

* Core, pass device and divider, named as in cutwake_analog for the probe
.subckt boosted_regulator VIN VSS VOUT VREF IBIAS PD_HV PD_HV_N SPLIT_HV SPLIT_HV_N PREBIAS_HV PREBIAS_HV_N
+ BOOST_ON FB_TAP FB
xcore VREF FB GATE VOUT PD_HV PD_HV_N SPLIT_HV SPLIT_HV_N PREBIAS_HV PREBIAS_HV_N BOOST_ON WBIAS
+ IBIAS VIN VSS cutwake_core
xpass GATE VOUT PD_HV PD_HV_N PREBIAS_HV VIN VSS cutwake_pass
xdiv  VOUT FB_TAP TAP VSS cutwake_divider
cwire_gate GATE VSS 60f  $ estimate, 150 um route to the pass array
cwire_vout VOUT VSS 120f $ estimate, output strap
cwire_fb   FB   VSS 20f  $ estimate, divider tap to the pair
.ends

xdut vin 0 vout vref ibias pd_hv pd_hv_n split_hv split_hv_n prebias_hv prebias_hv_n boost_on fb_tap fb
+ boosted_regulator
iload_ref 0 load_ref {iload/10}
xload vout load_ref 0 lane_load cload={cload}

* Newton starting levels, on the pass device's high-current side, as in
* analog_run.spice
.nodeset v(xdut.gate)={vdd-1.8} v(xdut.xcore.a)={vdd-1.8} v(vout)=1.8
.option reltol=1e-5

.include tian_probe.spice
.end
