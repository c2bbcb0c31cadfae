* ---------------------------------------------------------------------------
* analog_run.spice    Analog blocks held awake, with their sources
* ---------------------------------------------------------------------------
* Shared by the dc, loop and psrr benches. The deck gives vin, the load and
* the FB_TAP to FB connection.

vvccd vccd 0 {vccd}
vvref vref_src 0 1.2
rvref vref_src vref 10k
cvref vref 0 0.2p
iibias 0 ibias 5u
ribias ibias 0 20meg

* Awake: PD, SPLIT and PREBIAS low, through kit buffers
vlow low 0 0
xdrive_pd    low pd pd_n           vccd 0 logic_drive
xdrive_split low split split_n     vccd 0 logic_drive
xdrive_pre   low prebias prebias_n vccd 0 logic_drive

xdut vin vccd 0 vout vref ibias pd pd_n split split_n prebias prebias_n fb_tap fb cutwake_analog
