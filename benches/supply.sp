supply order, VIN before VCCD and the reverse
* ---------------------------------------------------------------------------
* supply.sp    Supply order, output peak while powered down
* ---------------------------------------------------------------------------
.include ../cells/cutwake.spice
.include lane_load.spice

* order 0: VIN first; order 1: VCCD first
.param order=0
.param tvin={order > 0.5 ? 20u : 0} tvccd={order > 0.5 ? 0 : 20u}

vvin  vin  0 pwl(0 0 {tvin} 0 {tvin+10u} {vdd})
vvccd vccd 0 pwl(0 0 {tvccd} 0 {tvccd+10u} {vccd})

vvref vref_src 0 1.2
rvref vref_src vref 10k
cvref vref 0 0.2p
iibias 0 ibias 0
ribias ibias 0 20meg

* Reset held low until both supplies are up, clock started after it
vclk clk_src 0 pulse(0 {vccd} 36u 1n 1n 9n 20n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 35u 0 35.001u {vccd})
rrst rst_src rst_n 100
ven en_src 0 0
ren en_src en 100
vhold hold 0 0
vboost boost 0 0

xdut vin vccd 0 vout vref ibias clk rst_n en hold hold hold hold hold hold hold boost pgood cutwake
iload_ref 0 load_ref 0
xload vout load_ref 0 lane_load cload=50p

.control
tran 20n 40u
meas tran vout_peak_v max v(vout)
.endc
.end
