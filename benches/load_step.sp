lane load step of the whole macro after power good
* ---------------------------------------------------------------------------
* load_step.sp    Lane load step 0 to 20 mA, whole macro
* ---------------------------------------------------------------------------
.include ../cells/cutwake.spice
.include lane_load.spice

.param istep=20m cload=200p hold=68 boost=0
.param ten=200n tedge=100n

* Supplies
vvin  vin  0 {vdd}
vvccd vccd 0 {vccd}

* Reference and bias, through their source impedance
vvref vref_src 0 1.2
rvref vref_src vref 10k
cvref vref 0 0.2p
iibias 0 ibias pwl(0 0 {ten} 0 {ten+20n} 5u)
ribias ibias 0 20meg
cibias ibias 0 0.2p

* Clock and logic through 100 Ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vccd} 5n 1n 1n 9n 20n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 50n 0 51n {vccd})
rrst rst_src rst_n 100
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vccd})
ren en_src en 100

* HOLD pins, static
vh6 hold6 0 {vccd*(floor(hold/64)-2*floor(hold/128))}
vh5 hold5 0 {vccd*(floor(hold/32)-2*floor(hold/64))}
vh4 hold4 0 {vccd*(floor(hold/16)-2*floor(hold/32))}
vh3 hold3 0 {vccd*(floor(hold/8)-2*floor(hold/16))}
vh2 hold2 0 {vccd*(floor(hold/4)-2*floor(hold/8))}
vh1 hold1 0 {vccd*(floor(hold/2)-2*floor(hold/4))}
vh0 hold0 0 {vccd*(hold-2*floor(hold/2))}

* BOOST pin, static: 0 runs the count sequence, 1 the boost mode
vboost boost_src 0 {boost*vccd}
rboost boost_src boost 100

xdut vin vccd 0 vout vref ibias clk rst_n en hold6 hold5 hold4 hold3 hold2 hold1 hold0 boost pgood cutwake

* Lane load, idle until the step. The step waits until the split sink has
* been let down (about 5 us after restore), because VOUT sits above its final
* value until then at an idle lane.
.param tup=8u tdown=12u
iload_ref 0 load_ref pwl(0 0 {tup} 0 {tup+tedge} {istep/10} {tdown} {istep/10} {tdown+tedge} 0)
xload vout load_ref 0 lane_load cload={cload}

.save v(vout) v(en) v(pgood) @iload_ref[current]
.control
tran 0.5n 20u
let lane_ref = @iload_ref[current]
write load_step.raw v(vout) v(en) v(pgood) lane_ref
.endc
.end
