window comparators and boost latch: thresholds, release delay, current
* ---------------------------------------------------------------------------
* window.sp    Window thresholds, release delay, latch and current
* ---------------------------------------------------------------------------
.include ../cells/cutwake_bias.spice
.include ../cells/cutwake_divider.spice
.include ../cells/cutwake_window.spice

.csparam vdd  = {vdd}
.csparam vccd = {vccd}
.param   edge = 2n
.param   t_up = 1.1u

* ---------------------------------------------------------------------------
* Slow run
* ---------------------------------------------------------------------------
* 0 to 2.5 us     VIN ramps with VCCD present, powered down; BOOST rises at 1.5 us
* 2.5 to 78 us    awake in boost mode: RELEASE at 10 mV/us, LOW up and down at
*                 2 mV/us, then a dip of VOUT to 0.6 V
* 78 to 80 us     powered down and awake again, the latch set
* 80 to 87 us     count mode: VOUT down and up, powered down, awake
* The fast run replaces these sources from the control section.

* Supplies, reference and bias
vvin   vin      0 pwl(0 0 0.1u 0 {t_up} {vdd})
vwin   vin      vin_window 0
vvccd  vccd     0 {vccd}
vvref  vref_src 0 1.2
rvref  vref_src vref 10k
cvref  vref     0 0.2p
iibias 0        ibias 5u
ribias ibias    0 20meg

* Mode levels from the VIN-domain shifters
vpd     pd_s     0 pwl(0 0 0.1u 0 {t_up} {vdd} 2.5u {vdd} {2.5u+edge} 0 78u 0 {78u+edge} {vdd}
+                      79u {vdd} {79u+edge} 0 85.5u 0 {85.5u+edge} {vdd} 86.5u {vdd} {86.5u+edge} 0)
vpdn    pdn_s    0 pwl(0 0 2.5u 0 {2.5u+edge} {vdd} 78u {vdd} {78u+edge} 0
+                      79u 0 {79u+edge} {vdd} 85.5u {vdd} {85.5u+edge} 0 86.5u 0 {86.5u+edge} {vdd})
vboost  boost_s  0 pwl(0 0 1.5u 0 {1.5u+edge} {vdd} 80u {vdd} {80u+edge} 0)
vboostn boostn_s 0 pwl(0 0 0.1u 0 {t_up} {vdd} 1.5u {vdd} {1.5u+edge} 0 80u 0 {80u+edge} {vdd})
vsplitn splitn_s 0 pwl(0 0 0.1u 0 {t_up} {vdd})
rpd     pd_s     pd_hv      1k
rpdn    pdn_s    pd_hv_n    1k
rboost  boost_s  boost_hv   1k
rboostn boostn_s boost_hv_n 1k
rsplit  0        split_hv   1k
rsplitn splitn_s split_hv_n 1k
rpre    0        prebias_hv   1k
rpren   splitn_s prebias_hv_n 1k

* Output, driven through 100 Ohm into 50 pF
vvout vout_s 0 pwl(0 0 3.5u 0 4.5u 1.15 14.5u 1.25 15u 1.70 45u 1.76 45.2u 1.8
+                  46u 1.8 46.2u 1.76 76.2u 1.70 76.28u 0.6 77u 0.6 77.1u 1.8
+                  78u 1.8 78.2u 0 80.5u 0 81.5u 1.8 82u 1.8 83u 0 83.5u 0 84.5u 1.8)
rvout vout_s vout 100
cvout vout   0    50p

* ---------------------------------------------------------------------------
* Window and its neighbours
* ---------------------------------------------------------------------------

xbias ibias nbias vout nrep wbias pd_hv pd_hv_n split_hv split_hv_n prebias_hv_n vin 0 cutwake_bias
xdiv  vout fb tap 0 cutwake_divider
xdut  vout tap vref wbias pd_hv pd_hv_n prebias_hv prebias_hv_n boost_hv boost_hv_n boost_on release low
+     vccd vin_window 0 cutwake_window

* Loads of the core and the sequencer
cnbias nbias 0 0.25p $ estimate, tail and boost unit gates in the core
cfb    fb    0 0.3p  $ estimate, amplifier pair gates
ctap   tap   0 20f   $ estimate, divider tap to the window
xgate_tail     0 boost_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=21 ps=21
xgate_follower 0 boost_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=9 ps=9
xgate_prebias  0 boost_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=9 ps=9
cboost_route   boost_on 0 0.1p $ estimate, route into the core
xload_release release 0 0 vccd vccd release_in sky130_fd_sc_hd__inv_1
xload_low     low     0 0 vccd vccd low_in     sky130_fd_sc_hd__inv_1

.save v(vout) v(vref) v(release) v(low) v(boost_on) i(vwin)

.csparam mismatch_run = {MC_MM_SWITCH}

.control
let half_vccd = vccd/2
let half_vdd  = vdd/2

* ---------------------------------------------------------------------------
* Mismatch sample
* ---------------------------------------------------------------------------
* A sample serves only the two threshold rows, so it stops after the LOW
* ramp, about half of the slow run, and skips the fast run. The kit's
* mismatch switch, MC_MM_SWITCH, tells a sample from the nominal run.
if mismatch_run > 0.5
  tran 2n 46u 0 10n
  meas tran release_v  find v(vout) when v(release)=$&half_vccd rise=1 from=3.5u
  meas tran low_rise_v find v(vout) when v(low)=$&half_vccd fall=1 from=15u
  let release_threshold_pct = release_v/1.8*100
  let low_threshold_pct     = low_rise_v/1.8*100
  print release_threshold_pct low_threshold_pct
else
* ---------------------------------------------------------------------------
* Slow run
* ---------------------------------------------------------------------------
  tran 2n 87u 0 10n

* Thresholds on the slow ramps
  meas tran release_v  find v(vout) when v(release)=$&half_vccd rise=1 from=3.5u
  meas tran low_rise_v find v(vout) when v(low)=$&half_vccd fall=1 from=15u
  meas tran low_fall_v find v(vout) when v(low)=$&half_vccd rise=1 from=46u
  let release_threshold_pct = release_v/1.8*100
  let low_threshold_pct     = low_rise_v/1.8*100
  let low_fall_pct          = low_fall_v/1.8*100
  print release_threshold_pct low_threshold_pct low_fall_pct

* VIN current, armed before the release, after it, in count mode and powered down
  meas tran i_armed    avg i(vwin) from=3.0u  to=3.45u
  meas tran i_released avg i(vwin) from=45.5u to=45.95u
  meas tran i_count    avg i(vwin) from=85u   to=85.45u
  meas tran i_down     avg i(vwin) from=86u   to=86.45u
  let window_current_ua = max(i_armed, i_released)*1e6
  let count_current_na  = i_count*1e9
  let down_current_na   = i_down*1e9
  print window_current_ua count_current_na down_current_na

* Outputs while the window is unbiased: power-up, power-down, count mode.
* Without VIN LOW is held high on purpose, so it is judged from VIN up on,
* and separately while VIN is still at 0 V.
  meas tran up_release    max v(release) from=0      to=2.5u
  meas tran up_low        max v(low)     from=1.2u   to=2.5u
  meas tran low_without_vin_v min v(low) from=0.02u  to=0.1u
  print low_without_vin_v
  meas tran down_release  max v(release) from=78.05u to=79u
  meas tran down_low      max v(low)     from=78.05u to=79u
  meas tran count_release max v(release) from=80.05u to=87u
  meas tran count_low     max v(low)     from=80.05u to=87u
  let idle_output_v = max(max(max(up_release, up_low), max(down_release, down_low)), max(count_release, count_low))
  print idle_output_v

* BOOST_ON after the release, and with BOOST low
  meas tran boost_armed_v    find v(boost_on) at=3.4u
  meas tran boost_on_rearm_v max  v(boost_on) from=15u    to=78u
  meas tran boost_count_v    max  v(boost_on) from=80.05u to=87u
  meas tran boost_start_v    max  v(boost_on) from=1.2u   to=1.5u
  let boost_on_count_v = max(boost_count_v, boost_start_v)
  print boost_on_count_v

  set release_level = "$&release_v"

* ---------------------------------------------------------------------------
* Fast run
* ---------------------------------------------------------------------------
* Awake from power-down at 0.2 us, boost mode. VOUT starts 200 ns later, the
* earliest that the boost-mode pre-bias allows, and rises at 14 V/us.
  let t_awake = 0.2e-6
  let t_start = 0.4e-6
  let t_top   = t_start + 1.8/14e6
  alter @vvin[pwl]    = [ 0 $&vdd 1u $&vdd ]
  alter @vpd[pwl]     = [ 0 $&vdd $&t_awake $&vdd 0.202u 0 ]
  alter @vpdn[pwl]    = [ 0 0 $&t_awake 0 0.202u $&vdd ]
  alter @vboost[pwl]  = [ 0 $&vdd 1u $&vdd ]
  alter @vboostn[pwl] = [ 0 0 1u 0 ]
  alter @vsplitn[pwl] = [ 0 $&vdd 1u $&vdd ]
  alter @vvout[pwl]   = [ 0 0 $&t_start 0 $&t_top 1.8 ]
  tran 0.05n 0.8u 0 0.1n

* Release delay, from the slow run's threshold to BOOST_ON at VIN/2
  meas tran t_cross   when v(vout)=$release_level rise=1
  meas tran t_release when v(boost_on)=$&half_vdd fall=1 from=0.3u
  let release_delay_ns = (t_release - t_cross)*1e9
  print release_delay_ns

* VREF against its 1.2 V source through the ramp, which still carries the
* tail of the window's own start
  meas tran vref_high max v(vref) from=0.4u to=0.8u
  meas tran vref_low  min v(vref) from=0.4u to=0.8u
  let vref_kick_mv = max(vref_high - 1.2, 1.2 - vref_low)*1e3
  print vref_kick_mv
end
.endc
.end
