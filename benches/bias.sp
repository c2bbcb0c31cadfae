* ---------------------------------------------------------------------------
* bias.sp    Bias lines through power-down and split edges
* ---------------------------------------------------------------------------

.include ../cells/cutwake_bias.spice
.include ../cells/cutwake_ota.spice

.param t_wake = 200n
.param t_pre  = 240n
.param t_join = 1.5u
.param t_down = 2.5u
.param edge   = 3n

* supplies and bias, the block on its own VIN source
Vvin    vin     0       {vdd}
Vblock  vin_b   vin     0
Iibias  vin     ibias   5u
Cibias  ibias   0       0.1p $ pin wire, estimate

* control levels from the VIN-domain shifters
Vpd     pd_s     0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+edge} 0 {t_down} 0 {t_down+edge} {vdd})
Vpdn    pdn_s    0 pwl(0 0 {t_wake} 0 {t_wake+edge} {vdd} {t_down} {vdd} {t_down+edge} 0)
Vsplit  split_s  0 pwl(0 {vdd} {t_join} {vdd} {t_join+edge} 0 {t_down} 0 {t_down+edge} {vdd})
Vsplitn splitn_s 0 pwl(0 0 {t_join} 0 {t_join+edge} {vdd} {t_down} {vdd} {t_down+edge} 0)
Vpren   pren_s   0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+edge} 0 {t_wake+t_pre} 0 {t_wake+t_pre+edge} {vdd})
Rpd     pd_s     pd      2k
Rpdn    pdn_s    pdn     2k
Rsplit  split_s  split   2k
Rsplitn splitn_s splitn  2k
Rpren   pren_s   pren    2k
Cpd     pd       0       20f
Cpdn    pdn      0       20f
Csplit  split    0       20f
Csplitn splitn   0       20f
Cpren   pren     0       20f

* device under test, sink on a 1.8 V output
Vsink   sink    0       1.8
Xbias   ibias nbias sink nrep wbias pd pdn split splitn pren vin_b 0 cutwake_bias

* tail line load: the amplifier, inputs on the common mode
Vtail   vss_ota 0       0
Vcm     cm      0       1.2
Xota    cm cm gate nbias 0 vin vss_ota cutwake_ota
Cgate   gate    0       7p

* replica line load: 24 units on a 1.5 V plate
Vrep    plate   0       1.5
XR1  plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR2  plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR3  plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR4  plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR5  plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR6  plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR7  plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR8  plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR9  plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR10 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR11 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR12 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR13 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR14 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR15 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR16 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR17 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR18 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR19 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR20 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR21 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR22 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR23 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XR24 plate nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5

.control
save pd pdn nbias nrep vtail#branch vsink#branch vrep#branch vblock#branch
tran 0.2n 3u 0 1n
let itail = i(vtail)
let isink = -i(vsink)
let irep  = -i(vrep)/24
let ivin  = -i(vblock)

* levels in the split, after the split and powered down
meas tran itail_run  avg itail from=1.3u to=1.45u
meas tran isink_run  avg isink from=1.3u to=1.45u
meas tran irep_run   avg irep  from=1.3u to=1.45u
meas tran ivin_split avg ivin  from=1.3u to=1.45u
meas tran ivin_run   avg ivin  from=2.3u to=2.45u
meas tran irep_off   avg irep  from=2.3u to=2.45u
meas tran itail_off  avg itail from=2.9u to=3u

* start after PD_HV falls
let itail_90 = 0.9*itail_run
let irep_90  = 0.9*irep_run
meas tran t_pd    when v(pd)=v(pdn) cross=1
meas tran t_nbias when itail=itail_90 cross=1
meas tran t_nrep  when irep=irep_90 cross=1
let t_nbias_ns    = (t_nbias - t_pd)*1e9
let t_nrep_ns     = (t_nrep - t_pd)*1e9
let itail_ua      = itail_run*1e6
let isink_ua      = isink_run*1e6
let irep_ua       = irep_run*1e6
let irep_off_ua   = irep_off*1e6
let itail_off_ua  = itail_off*1e6
let ivin_split_ua = ivin_split*1e6
let ivin_run_ua   = ivin_run*1e6
echo "t_nbias_ns = $&t_nbias_ns"
echo "t_nrep_ns = $&t_nrep_ns"
echo "itail_ua = $&itail_ua"
echo "isink_ua = $&isink_ua"
echo "irep_ua = $&irep_ua"
echo "irep_off_ua = $&irep_off_ua"
echo "itail_off_ua = $&itail_off_ua"
echo "ivin_split_ua = $&ivin_split_ua"
echo "ivin_run_ua = $&ivin_run_ua"
.endc
.end
