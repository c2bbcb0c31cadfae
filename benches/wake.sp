wake-up of the whole macro from an EN edge
* ---------------------------------------------------------------------------
* wake.sp    Wake-up from power-down, whole macro
* ---------------------------------------------------------------------------
.include ../cells/cutwake.spice
.include lane_load.spice

.param iload=1m cload=200p hold=68 boost=0 tstop=10u
.csparam iq_from={tstop-1u}
.csparam iq_to={tstop-0.1u}
* EN rises 1 ns after a clock edge, so the first flop misses it by almost a
* period and every timing row is judged at the worst phase.
.param ten=206n

* rewake 1 drops EN for three clocks after the first PGOOD and raises it
* again just after a clock edge, with VOUT still up; the figures are taken
* from the second EN edge.
.param rewake=0
.param toff={rewake > 0.5 ? 1506n : 1} ton={rewake > 0.5 ? 1566n : 2}

* Supplies
vvin  vin  0 {vdd}
vvccd vccd 0 {vccd}

* Reference and bias, through their source impedance
vvref vref_src 0 1.2
rvref vref_src vref 10k
cvref vref 0 0.2p
* The system's bias generator starts with EN, into the pin and its route
.param cibias=0.2p
iibias 0 ibias_src pwl(0 0 {ten} 0 {ten+20n} 5u)
vibias ibias_src ibias dc 0
ribias ibias 0 20meg
cibias ibias 0 {cibias}

* Clock and logic through 100 Ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vccd} 5n 1n 1n 9n 20n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 50n 0 51n {vccd})
rrst rst_src rst_n 100
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vccd} {toff} {vccd} {toff+1n} 0 {ton} 0 {ton+1n} {vccd})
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
iload_ref 0 load_ref {iload/10}
xload vout load_ref 0 lane_load cload={cload}

.save v(vout) v(en) v(pgood) v(xdut.split) v(xdut.xanalog.xcore.a) v(xdut.xanalog.xcore.y) v(xdut.xanalog.gate)
.save v(xdut.xanalog.boost_on) v(xdut.release) i(vvin) i(vibias)
* The print step also bounds ngspice's internal step. Between the clock's
* edges 2 ns gives the same figures as 0.5 ns (within 0.02 % at tt) for two
* thirds of the CPU time.
.tran 2n {tstop}
.control
* Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole
* circuit, and the wake-ups need it. At 3 to 7, PGOOD moved by a clock and
* the release fall by up to 11 mV against a run with a 50 ps step. After 3 us,
* past the last restore step, only the clock and the split sink's slow
* release move, so the run goes on at the default 7. That takes a quarter
* off a 10 us point and leaves every figure within 0.01% of its margin.
stop when time > 3u
run
delete all
set xtrtol=7
resume
let split = v(xdut.split)
let plate_a = v(xdut.xanalog.xcore.a)
let node_y = v(xdut.xanalog.xcore.y)
let gate = v(xdut.xanalog.gate)
let boost_on = v(xdut.xanalog.boost_on)
let release = v(xdut.release)
write wake.raw v(vout) v(en) v(pgood) split plate_a node_y gate boost_on release

* Enabled current over the last microsecond, VIN and IBIAS
meas tran ivin_end avg i(vvin) from=$&iq_from to=$&iq_to
meas tran ibias_end avg i(vibias) from=$&iq_from to=$&iq_to
let iq_end_ua = (-ivin_end + ibias_end) * 1e6
print iq_end_ua
.endc
.end
