* ---------------------------------------------------------------------------
* levelshift.sp    Level shifter delay, static current and force
* ---------------------------------------------------------------------------

.include $ROOT/cells/cutwake_levelshift.spice

.param tedge = 0.5n

* Supplies
* VCCD collapses at 800 ns so that both inputs fall to 0 V before FORCE rises.
VVIN  vin  0 {vdd}
VVCCD vccd 0 PWL(0 {vccd} 800n {vccd} 850n 0)

* Inputs from kit gates on VCCD
VDATA data_s 0 PWL(0 0 100n 0 {100n+tedge} {vccd} 300n {vccd} {300n+tedge} 0)
RDATA data_s data 1k
XDRV1 data 0 0 vccd vccd in_n sky130_fd_sc_hd__inv_1
XDRV2 in_n 0 0 vccd vccd in   sky130_fd_sc_hd__inv_1

* Force in the VIN domain
VFORCE force_s 0 PWL(0 0 500n 0 {500n+tedge} {vdd} 700n {vdd} {700n+tedge} 0 1000n 0 {1000n+tedge} {vdd})
RFORCE force_s force 10k

XDUT in in_n out out_n force vin 0 cutwake_levelshift

* Switch gate loads
COUT  out   0 1p
COUTN out_n 0 1p

.tran 0.1n 1.2u
.save v(in) v(in_n) v(out) v(out_n) v(force) v(vccd) i(VVIN)

* Delays at 50% of each swing
.meas tran t_in_rise   when v(in)='vccd/2' rise=1
.meas tran t_in_fall   when v(in)='vccd/2' fall=1
.meas tran t_out_rise  when v(out)='vdd/2' rise=1
.meas tran t_out_fall  when v(out)='vdd/2' fall=1
.meas tran t_outn_fall when v(out_n)='vdd/2' fall=1
.meas tran t_outn_rise when v(out_n)='vdd/2' rise=1
.meas tran delay_rise_ns   param='(t_out_rise - t_in_rise)*1e9'
.meas tran delay_fall_ns   param='(t_out_fall - t_in_fall)*1e9'
.meas tran delay_n_fall_ns param='(t_outn_fall - t_in_rise)*1e9'
.meas tran delay_n_rise_ns param='(t_outn_rise - t_in_fall)*1e9'
.meas tran t_out_slew trig v(out) val='0.1*vdd' rise=1 targ v(out) val='0.9*vdd' rise=1
.meas tran out_rise_time_ns param='t_out_slew*1e9'
.meas tran out_high_v find v(out)   at=290n
.meas tran outn_low_v find v(out_n) at=290n

* Static VIN current
.meas tran i_high avg i(VVIN) from=250n to=290n
.meas tran i_low  avg i(VVIN) from=450n to=490n
.meas tran i_frc  avg i(VVIN) from=650n to=690n
.meas tran i_dead avg i(VVIN) from=1150n to=1190n
.meas tran vin_static_high_na param='-i_high*1e9'
.meas tran vin_static_low_na  param='-i_low*1e9'
.meas tran vin_forced_na      param='-i_frc*1e9'
.meas tran vin_forced_vccd0_na param='-i_dead*1e9'

* Force with VCCD present, then with VCCD at 0 V
.meas tran t_force_on   when v(force)='vdd/2' rise=1
.meas tran t_force_out  when v(out)='vdd/2' rise=2
.meas tran force_delay_ns param='(t_force_out - t_force_on)*1e9'
.meas tran t_force_on2  when v(force)='vdd/2' rise=2
.meas tran t_force_out2 when v(out)='vdd/2' rise=3
.meas tran force_delay_vccd0_ns param='(t_force_out2 - t_force_on2)*1e9'
.meas tran held_vccd0_out_v   find v(out)   at=990n
.meas tran forced_vccd0_in_v  find v(in)    at=1190n
.meas tran forced_vccd0_inn_v find v(in_n)  at=1190n
.meas tran forced_vccd0_out_v  find v(out)   at=1190n
.meas tran forced_vccd0_outn_v find v(out_n) at=1190n

.end
