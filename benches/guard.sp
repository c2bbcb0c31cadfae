* ---------------------------------------------------------------------------
* guard.sp    Guard against VCCD ramps, loss and VIN first
* ---------------------------------------------------------------------------

.include $ROOT/cells/cutwake_guard.spice

* Supply sequence
* VIN ramps first with VCCD at 0 V. VCCD then steps to 0.8 V, ramps slowly to
* its corner value, is lost within 200 ns, returns and ramps slowly to 0 V.
VVIN  vin    0 PWL(0 0 5u {vdd})
VVCCD vccd_s 0 PWL(0 0 20u 0 22u 0.8 40u 0.8 80u {vccd} 100u {vccd} 100.2u 0
+                  120u 0 122u {vccd} 140u {vccd} 240u 0)
RVCCD vccd_s vccd 10

XDUT vccd force vin 0 cutwake_guard

* Three shifter force inputs, estimate
CFORCE force 0 20f

.tran 10n 260u
.save v(vin) v(vccd) v(force) i(VVIN)

* Levels
.meas tran force_vin_first_v find v(force) at=19.5u
.meas tran force_vccd08_v    find v(force) at=39.5u
.meas tran force_vccd_on_v   find v(force) at=99.5u
.meas tran force_lost_v      find v(force) at=119.5u
.meas tran force_end_v       find v(force) at=259.5u

* Trip points and loss
.meas tran vccd_trip_rise_v find v(vccd) when v(force)='vdd/2' fall=1
.meas tran vccd_trip_fall_v find v(vccd) when v(force)='vdd/2' rise=3
.meas tran t_lost   when v(vccd)=0.5 fall=1
.meas tran t_forced when v(force)='vdd/2' rise=2
.meas tran lost_delay_us param='(t_forced - t_lost)*1e6'

* Static VIN current
.meas tran i_absent  avg i(VVIN) from=15u to=19.5u
.meas tran i_low     avg i(VVIN) from=35u to=39.5u
.meas tran i_present avg i(VVIN) from=95u to=99.5u
.meas tran i_end     avg i(VVIN) from=255u to=259.5u
.meas tran vin_absent_na     param='-i_absent*1e9'
.meas tran vin_vccd08_na     param='-i_low*1e9'
.meas tran vin_present_na    param='-i_present*1e9'
.meas tran vin_absent_end_na param='-i_end*1e9'

.end
