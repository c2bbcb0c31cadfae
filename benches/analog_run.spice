* ---------------------------------------------------------------------------
* analog_run.spice    Analog blocks held awake, with their sources
* ---------------------------------------------------------------------------
* Shared by the dc, loop, split and psrr benches. The deck gives vin, the
* load, the FB_TAP to FB connection, split_held (1 holds the split) and
* boost_held (1 selects boost mode).

vvccd vccd 0 {vccd}
vvref vref_src 0 1.2
rvref vref_src vref 10k
cvref vref 0 0.2p
iibias 0 ibias 5u
ribias ibias 0 20meg

* Awake: PD and PREBIAS low, SPLIT as split_held, through kit buffers
vlow   low         0 0
vsplit split_level 0 {split_held*vccd}
xdrive_pd    low         pd pd_n           vccd 0 logic_drive
xdrive_split split_level split split_n     vccd 0 logic_drive
xdrive_pre   low prebias prebias_n vccd 0 logic_drive
vboost boost_level 0 {boost_held*vccd}
xdrive_boost boost_level boost boost_n vccd 0 logic_drive

xdut vin vccd 0 vout vref ibias pd pd_n split split_n prebias prebias_n boost boost_n release low_flag
+ fb_tap fb cutwake_analog

* Window outputs into sequencer-sized inputs
xload_release release 0 0 vccd vccd release_in sky130_fd_sc_hd__inv_1
xload_low     low_flag 0 0 vccd vccd low_in   sky130_fd_sc_hd__inv_1

* Newton starting levels
* ngspice solves every dc point and operating point from these levels, not
* from the last point. GATE starts where the pass device carries over 20 mA
* at every corner, because from below Newton overshoots its subthreshold
* exponential and the loop swings by tens of volts. Plate A starts with
* GATE, as the follower loop drives it in the split state. In boost mode the
* window comparators start in triode on their low side, and the boost latch
* starts reset, as it is in both modes once awake.
.nodeset v(xdut.gate)={vdd-1.8} v(xdut.xcore.a)={vdd-1.8} v(vout)=1.8
.nodeset v(xdut.xwindow.rout)={boost_held > 0.5 ? 0.3 : vdd}
.nodeset v(xdut.xwindow.lout)={boost_held > 0.5 ? 0.3 : vdd}
.nodeset v(xdut.xwindow.ldiode)={boost_held > 0.5 ? vdd-1.6 : vdd-0.6}
.nodeset v(xdut.xwindow.armed)=0 v(xdut.xwindow.armed_n)={vdd}

* Tolerance
* A directly converged point stops within reltol of the solution. At the
* default of 1e-3 GATE ends up to 0.6 mV off at zero load, which moves the
* loop's phase margin by 0.3 degrees. One mismatch sample at ff needed more
* than the default 100 Newton iterations from the starting levels, so the
* limit is 300.
.option reltol=1e-5 itl1=300 itl2=300
