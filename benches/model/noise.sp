output noise of the awake regulator
* ---------------------------------------------------------------------------
* noise.sp    Output noise density, awake, 10 Hz to 1 MHz
* ---------------------------------------------------------------------------
.include ../../cells/cutwake_analog.spice
.include ../logic_drive.spice

.param iload=1m cload=200p

vvin  vin  0 {vdd}
vvccd vccd 0 {vccd}

* Quiet system sources and load
* The reference, bias and lane are the system's, so their own noise is left
* out. An ideal sink is safe here because .noise stays at the operating point.
vvref vref 0 dc 1.2 ac 1
cvref vref 0 0.2p
iibias 0 ibias 5u
cibias ibias 0 0.2p
iload vout 0 {iload}
cload vout 0 {cload}

* Awake and restored, through kit buffers
vlow  low  0 0
xdrive_pd    low pd      pd_n      vccd 0 logic_drive
xdrive_split low split   split_n   vccd 0 logic_drive
xdrive_pre   low prebias prebias_n vccd 0 logic_drive
xdrive_boost low boost   boost_n   vccd 0 logic_drive

xdut vin vccd 0 vout vref ibias pd pd_n split split_n prebias prebias_n boost boost_n release low_flag
+ fb fb cutwake_analog

.control
op
noise v(vout) vvref dec 20 10 1meg 1
setplot noise2
print all
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
