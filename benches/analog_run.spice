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
