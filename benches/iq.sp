quiescent current, awake then powered down
* ---------------------------------------------------------------------------
* iq.sp    Quiescent current awake and powered down
* ---------------------------------------------------------------------------
.include ../cells/cutwake_analog.spice
.include logic_drive.spice
.include lane_load.spice

.param tpd=20u

vvin  vin  0 {vdd}
vvccd vccd 0 {vccd}
vvref vref_src 0 1.2
rvref vref_src vref 10k
cvref vref 0 0.2p
* The system's bias generator stops with the power-down
iibias 0 ibias_src pwl(0 5u {tpd} 5u {tpd+20n} 0)
vibias ibias_src ibias dc 0
ribias ibias 0 20meg

* PD and SPLIT rise together, through 100 Ohm with 1 ns edges
vpd pd_src 0 pwl(0 0 {tpd} 0 {tpd+1n} {vccd})
rpd pd_src pd_in 100
vlow low 0 0
xdrive_pd    pd_in pd pd_n           vccd 0 logic_drive
xdrive_split pd_in split split_n     vccd 0 logic_drive
xdrive_pre   low   prebias prebias_n vccd 0 logic_drive
xdrive_boost low   boost   boost_n   vccd 0 logic_drive

xdut vin vccd 0 vout vref ibias pd pd_n split split_n prebias prebias_n boost boost_n release low_flag
+ fb fb cutwake_analog
iload_ref 0 load_ref 0
xload vout load_ref 0 lane_load cload=50p

.control
tran 10n 40u
meas tran ivin_on avg i(vvin) from=15u to=19.9u
meas tran ibias_on avg i(vibias) from=15u to=19.9u
let iq_on_ua = (-ivin_on + ibias_on) * 1e6
print iq_on_ua
meas tran vout_on avg v(vout) from=15u to=19.9u
meas tran vout_peak_pd max v(vout) from=20u to=40u
let vout_rise_pd_mv = (vout_peak_pd - vout_on) * 1000
print vout_rise_pd_mv
meas tran t_low when v(vout)=0.01 fall=1
let t_from = t_low + 2u
let t_to = t_low + 4u
meas tran ivin_off avg i(vvin) from=$&t_from to=$&t_to
let iq_off_ua = -ivin_off * 1e6
print iq_off_ua
let t_pulldown_us = (t_low - 20u) * 1e6
print t_pulldown_us
meas tran ivccd_on avg i(vvccd) from=15u to=19.9u
let iccd_on_ua = -ivccd_on * 1e6
print iccd_on_ua
.endc
.end
