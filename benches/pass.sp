* ---------------------------------------------------------------------------
* pass.sp    Pass device DC, gate capacitance and pull-down
* ---------------------------------------------------------------------------

.include ../cells/cutwake_pass.spice

* ---------------------------------------------------------------------------
* Running, VOUT forced at 1.8 V
* ---------------------------------------------------------------------------

VIN   vin   0 {vdd}
VOUT  vout  0 1.8
VGATE gate  0 dc 1.0 ac 1
VPD   pd    0 0
VPDN  pdn   0 {vdd}
VPB   pb    0 0
xdut  gate vout pd pdn pb vin 0 cutwake_pass

* ---------------------------------------------------------------------------
* Power-down from 1.8 V into 200 pF
* ---------------------------------------------------------------------------

VPDS  pds   0 pwl(0 0 10n 0 11n {vdd})
VPDSN pdsn  0 pwl(0 {vdd} 10n {vdd} 11n 0)
RPD   pds   pd2   100
RPDN  pdsn  pdn2  100
CLOAD vout2 0 200p
* keeps GATE defined in the operating point, before the pull-up turns on
RGATE gate2 vin 1Meg
xoff  gate2 vout2 pd2 pdn2 pb vin 0 cutwake_pass
.ic v(vout2)=1.8

.control
set num_threads=1
let vin_v = @VIN[dc]

* gate voltage and gm at three currents
dc VGATE 0.2 $&vin_v 1m
let ipass = i(VOUT)
let gm = -deriv(ipass)
meas dc vgate_20ma_v when ipass=20e-3 cross=last
meas dc vgate_1ma_v  when ipass=1e-3  cross=last
meas dc vgate_40ua_v when ipass=40e-6 cross=last
meas dc gm_20ma      find gm when ipass=20e-3 cross=last
meas dc gm_40ua      find gm when ipass=40e-6 cross=last
let gm2_20ma_ms = gm_20ma*1e3
let gm2_40ua_us = gm_40ua*1e6
let rz_min_kohm = 1e-3/gm_40ua
print gm2_20ma_ms gm2_40ua_us rz_min_kohm
set vgate_1ma = $&vgate_1ma_v
set vgate_20ma = $&vgate_20ma_v

* gate capacitance at 1 mA and 20 mA
alter VGATE dc = $vgate_1ma
ac lin 1 1meg 1meg
let cgate_1ma_pf = -imag(i(VGATE))/(2*pi*1e6)*1e12
print cgate_1ma_pf
alter VGATE dc = $vgate_20ma
ac lin 1 1meg 1meg
let cgate_20ma_pf = -imag(i(VGATE))/(2*pi*1e6)*1e12
print cgate_20ma_pf

* pull-down
tran 5n 8u
let pd_level = v(pd2)/vin_v
meas tran pd_edge_s when pd_level=0.5 rise=1
meas tran pd_end_s when v(vout2)=10m fall=1
let t_pulldown_us = (pd_end_s - pd_edge_s)*1e6
print t_pulldown_us
.endc

.end
