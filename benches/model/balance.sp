error amplifier balance at three held gate levels
* ---------------------------------------------------------------------------
* balance.sp    FB at zero amplifier output, gate held, at one VIN
* ---------------------------------------------------------------------------
.include ../../cells/cutwake_core.spice

.param vin_dc={vdd} gate_idle=2.6 gate_typical=2.4 gate_full=1.6
.csparam gate_idle={gate_idle}
.csparam gate_typical={gate_typical}
.csparam gate_full={gate_full}

vvin   vin  0 {vin_dc}
vvref  vref 0 1.2
vfb    fb   0 1.2
vgate  gate 0 {gate_typical}
vvout  vout 0 1.8
iibias 0 ibias 5u
ribias ibias 0 20meg
cibias ibias 0 0.2p

* Awake, restored, count mode, at VIN levels
vpd    pd_hv        0 0
vpd_n  pd_hv_n      0 {vin_dc}
vsp    split_hv     0 0
vsp_n  split_hv_n   0 {vin_dc}
vpre   prebias_hv   0 0
vpre_n prebias_hv_n 0 {vin_dc}
vboost boost_on     0 0

xcore vref fb gate vout pd_hv pd_hv_n split_hv split_hv_n prebias_hv prebias_hv_n boost_on wbias ibias vin 0 cutwake_core

* Test current into the mirror's diode node, AC only
iinject 0 xcore.xota_diode dc 0 ac 1

.control
dc vvout 1.6 2.0 0.05
wrdata balance_vout.txt i(vvout)

op
ac lin 1 1k 1k
wrdata balance_diode.txt v(xcore.xota_diode)

dc vfb 1.16 1.24 2m
wrdata balance_typical.txt i(vgate)
alter vgate dc = $&gate_idle
dc vfb 1.16 1.24 2m
wrdata balance_idle.txt i(vgate)
alter vgate dc = $&gate_full
dc vfb 1.16 1.24 2m
wrdata balance_full.txt i(vgate)
.endc
.end
