plate A follower: offset, gain, loop and step
* ---------------------------------------------------------------------------
* follower.sp    Plate A follower loaded by S2 and CP
* ---------------------------------------------------------------------------

.include ../cells/cutwake_follower.spice
.include ../cells/cutwake_bias.spice

.param cload = 200p
.param ystep = 0.2
.param edge  = 5n

* ---------------------------------------------------------------------------
* Supplies and split control
* ---------------------------------------------------------------------------

Vvin    vin      0        {vdd}
Vdut    vin_dut  vin      0
Vsupply vin_sink vin      0

Vsplit  split_s  0        {vdd}
Vsplitn splitn_s 0        0
Rsplit  split_s  split    2k
Rsplitn splitn_s splitn   2k
Csplit  split    0        20f
Csplitn splitn   0        20f

* after the pre-bias, boost off
Rpren   split_s  prebias_n 2k
Rboost  0        boost_on  2k

* ---------------------------------------------------------------------------
* Bias block, awake and split
* ---------------------------------------------------------------------------

Iibias  0        ibias    5u
Ribias  ibias    0        20meg
Cibias  ibias    0        0.2p

Vpd     pd_s     0        0
Vpdn    pdn_s    0        {vdd}
Rpd     pd_s     pd       2k
Rpdn    pdn_s    pd_n     2k

* The minimum-load and split sinks work into VOUT, which the regulator holds.
Vsink   sink     0        1.8

Xbias   ibias nbias sink nrep wbias pd pd_n split splitn prebias_n vin 0 cutwake_bias
Crep    nrep     0        0.1p  $ line wire, estimate

* ---------------------------------------------------------------------------
* Follower on plate A
* ---------------------------------------------------------------------------

* Y from the compensation node, a level plus a step
Vylevel ylevel   ystep_n  dc 1.8
Vystep  ystep_n  0        dc 0 pwl(0 0 100n 0 {100n+edge} {ystep} 400n {ystep} {400n+edge} 0)
Ry      ylevel   y        1k
Cy      y        0        0.1p $ pin wire, estimate

Xdut    y sense f nrep split splitn prebias_n boost_on vin_dut 0 cutwake_follower
Cwire_f f        0        50f  $ estimate, follower to S2

* S2
XS2N    f split  plate 0   sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=41 ps=41
XS2P    f splitn plate vin sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=60 as=60 pd=121 ps=121

* Tian probe, + side on the sense input
Vprobe  sense    plate    dc 0 ac 1
Iprobe  0        sense    dc 0 ac 0

* CP, 12 units
XCP1    plate vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP2    plate vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP3    plate vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP4    plate vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP5    plate vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP6    plate vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP7    plate vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP8    plate vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP9    plate vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP10   plate vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP11   plate vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP12   plate vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Cwire_a plate    0        40f  $ estimate, CP array to the switches

* VOUT held by the regulator output resistance at light load
Vvout   vout_s   0        1.8
Rvout   vout_s   vout     1k
Cload   vout     0        {cload}

* ---------------------------------------------------------------------------
* Sink test: Y at the bottom of its range, A held at VIN
* ---------------------------------------------------------------------------

Vylow   ylow     0        1.3
Vfsink  fsink    0        1.3
Xsink   ylow vin_sink fsink nrep split splitn prebias_n boost_on vin_sink 0 cutwake_follower


* Tolerance
* The gain comes from the slope of the tracking error, about 0.7% of Y's
* step, so the dc points must land well inside the default reltol of 1e-3.
* At the default one mismatch sample gave a slope past 1 and no gain.
.option reltol=1e-5 itl1=300 itl2=300

.control
save vin y sense f plate vout vdut#branch vfsink#branch vprobe#branch

* operating point at mid-range
op
let offset_mv   = (v(sense) - v(y))*1e3
let iq_split_ua = -i(vdut)*1e6
let sink_ua     = -i(vfsink)*1e6
let ytop        = v(vin) - 0.7
echo "offset_mv = $&offset_mv"
echo "iq_split_ua = $&iq_split_ua"
echo "sink_ua = $&sink_ua"

* lowest input at ss, -20 C
alter vylevel dc = 1.28
op
let follow_low_mv = (v(sense) - v(y))*1e3
echo "follow_low_mv = $&follow_low_mv"

* open-loop gain from the tracking slope, 1 - dA/dY = 1/(1 + A0)
dc vylevel 1.3 $&op1.ytop 0.02
let slip    = 1 - deriv(v(sense))/deriv(v(y))
let gain_db = db(1/slip - 1)
meas dc gain_min_db min gain_db

* loop gain at the bottom, middle and top of the range
alter vylevel dc = 1.3
ac dec 40 100 1g
let vv = v(sense)
let iv = i(vprobe)
set voltage_low = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 1g
let vi = v(sense)
let ii = i(vprobe)
set current_low = $curplot
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0

alter vylevel dc = 1.8
ac dec 40 100 1g
let vv = v(sense)
let iv = i(vprobe)
set voltage_mid = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 1g
let vi = v(sense)
let ii = i(vprobe)
set current_mid = $curplot
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0

alter vylevel dc = $&op1.ytop
ac dec 40 100 1g
let vv = v(sense)
let iv = i(vprobe)
set voltage_high = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 1g
let vi = v(sense)
let ii = i(vprobe)
set current_high = $curplot
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0

let vv_low  = {$voltage_low}.vv
let iv_low  = {$voltage_low}.iv
let vi_low  = {$current_low}.vi
let ii_low  = {$current_low}.ii
let vv_mid  = {$voltage_mid}.vv
let iv_mid  = {$voltage_mid}.iv
let vi_mid  = {$current_mid}.vi
let ii_mid  = {$current_mid}.ii
let vv_high = {$voltage_high}.vv
let iv_high = {$voltage_high}.iv
let vi_high = {$current_high}.vi
let ii_high = {$current_high}.ii
write follower_loop.raw vv_low iv_low vi_low ii_low vv_mid iv_mid vi_mid ii_mid vv_high iv_high vi_high ii_high

* step of Y up and down from mid-range
alter vylevel dc = 1.8
tran 0.2n 700n 0 0.5n
write follower_step.raw v(y) v(sense)

* split released, bias still on
alter vsplit dc = 0
alter vsplitn dc = $&op1.v(vin)
op
let iq_off_ua = -i(vdut)*1e6
echo "iq_off_ua = $&iq_off_ua"
.endc
.end
