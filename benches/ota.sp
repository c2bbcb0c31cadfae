* ---------------------------------------------------------------------------
* ota.sp    Error amplifier open loop on a DC servo
* ---------------------------------------------------------------------------

.include ../cells/cutwake_bias.spice
.include ../cells/cutwake_ota.spice

* supplies and bias
Vvin    vin     0       {vdd}
Vtail   vss_ota 0       0
Iibias  vin     ibias   5u
Cibias  ibias   0       0.1p $ pin wire, estimate
Vpd     pd      0       0
Vpdn    pdn     0       {vdd}
Vsplit  split   0       0
Vsplitn splitn  0       {vdd}
Vpren   pren    0       {vdd}
Vsink   sink    0       1.8
Xbias   ibias nbias sink nrep wbias pd pdn split splitn pren vin 0 cutwake_bias

* reference
Vref    vref_s  0       1.2
Rref    vref_s  vref    1k

* amplifier and its load
Xota    vref fb gate nbias 0 vin vss_ota cutwake_ota
Cgate   gate    0       7p
Iinj    0       gate    dc 0 ac 0
Inbias  0       nbias   dc 0 ac 0

* DC servo on FB
* It holds GATE on the diode node while sel is 1, which makes FB - VREF the
* input offset, and on tset while sel is 0. Its 1e6 s filter opens the loop
* for every AC analysis.
Vsel    sel     0       1
Vtset   tset    0       1.5
Bservo  servo   0       V = 1.2 - 100*(V(gate) - V(sel)*V(xota.diode) - (1 - V(sel))*V(tset))
Rservo  servo   fbdc    1Meg
Cservo  fbdc    0       1
Vac     fb      fbdc    dc 0 ac 1

.control
save gate fb vref vin xota.diode xota.tail nbias vtail#branch

* operating point
op
let itail_ua  = i(vtail)*1e6
let vos_mv    = (v(fb) - v(vref))*1e3
let gate_op_v = v(gate)
let tail_v    = v(xota.tail)
let nbias_v   = v(nbias)
let sweep_top = v(vin) - 0.02
echo "itail_ua = $&itail_ua"
echo "vos_mv = $&vos_mv"
echo "gate_op_v = $&gate_op_v"
echo "tail_v = $&tail_v"
echo "nbias_v = $&nbias_v"

* gain and output resistance at 10 Hz
ac lin 1 10 10
let a1    = mag(v(gate))
let a1_db = db(a1)
echo "a1_db = $&a1_db"
alter @vac[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 10 10
let rout     = mag(v(gate))
let gm1_us   = ac1.a1/rout*1e6
let rout_meg = rout*1e-6
echo "gm1_us = $&gm1_us"
echo "rout_meg = $&rout_meg"
alter @vac[acmag] = 1
alter @iinj[acmag] = 0

* phase lag beyond the dominant pole, at the split-phase crossover
ac lin 1 4meg 4meg
let lag_4mhz_deg = -180/pi*ph(v(gate)) - 90
echo "lag_4mhz_deg = $&lag_4mhz_deg"

* NBIAS line capacitance at 1 MHz, without the pin estimate
alter @vac[acmag] = 0
alter @inbias[acmag] = 1
alter cibias = 1e-18
ac lin 1 1meg 1meg
let c_nbias_pf = imag(1/v(nbias))/(2*pi*1e6)*1e12
echo "c_nbias_pf = $&c_nbias_pf"
alter @vac[acmag] = 1
alter @inbias[acmag] = 0
alter cibias = 0.1p

* gain against the GATE level
alter @vsel[dc] = 0
dc vtset 0.2 $&op1.sweep_top 0.005
let gain    = deriv(v(gate))/deriv(v(fb))
let gain_db = db(gain)
let limit   = ac1.a1_db - 6
meas dc gain_peak max gain_db
meas dc gate_min_v find v(gate) when gain_db=limit rise=1
meas dc gate_max_v find v(gate) when gain_db=limit fall=last
.endc
.end
