wake-up of the whole macro from an EN edge
* ---------------------------------------------------------------------------
* wake.sp    Wake-up from power-down, whole macro
* ---------------------------------------------------------------------------
.include ../cells/cutwake.spice
.include lane_load.spice

.param iload=1m cload=200p hold=68
.param ten=200n

* Supplies
vvin  vin  0 {vdd}
vvccd vccd 0 {vccd}

* Reference and bias, through their source impedance
vvref vref_src 0 1.2
rvref vref_src vref 10k
cvref vref 0 0.2p
* The system's bias generator starts with EN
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

xdut vin vccd 0 vout vref ibias clk rst_n en hold6 hold5 hold4 hold3 hold2 hold1 hold0 pgood cutwake
iload_ref 0 load_ref {iload/10}
xload vout load_ref 0 lane_load cload={cload}

.save v(vout) v(en) v(pgood) v(xdut.split) v(xdut.xanalog.xcore.a) v(xdut.xanalog.xcore.y) v(xdut.xanalog.gate)
.control
tran 0.5n 10u
let split = v(xdut.split)
let plate_a = v(xdut.xanalog.xcore.a)
let node_y = v(xdut.xanalog.xcore.y)
let gate = v(xdut.xanalog.gate)
write wake.raw v(vout) v(en) v(pgood) split plate_a node_y gate
.endc
.end
