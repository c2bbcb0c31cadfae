* ---------------------------------------------------------------------------
* model_core.spice    Small core and divider for the model's reader
* ---------------------------------------------------------------------------
.subckt cutwake_core VREF FB GATE VOUT VIN VSS
X0 xota_diode FB xota_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2
X1 xota_diode FB xota_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2
X2 GATE VREF xota_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2
X3 GATE VREF xota_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2
X4 xota_diode xota_diode VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3
X5 xota_diode xota_diode VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3
X6 GATE xota_diode VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3
X7 GATE xota_diode VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3
X8 GATE y VSS sky130_fd_pr__res_high_po w=2 l=14.5
X9 y VOUT sky130_fd_pr__cap_mim_m3_1 l=17.5 w=35
X10 y VOUT sky130_fd_pr__cap_mim_m3_1 l=17.5 w=35
X11 a VOUT sky130_fd_pr__cap_mim_m3_1 l=17.5 w=35
X12 a VOUT sky130_fd_pr__cap_mim_m3_1 l=17.5 w=35
X13 a VOUT sky130_fd_pr__cap_mim_m3_1 l=17.5 w=35
Cw0 y VSS 2e-15
Cw1 y GATE 1f
Cw2 GATE VIN 4e-15
.ends cutwake_core

.subckt cutwake_divider VOUT FB VSS
XRTOP    VOUT   FB     VSS sky130_fd_pr__res_high_po w=2.85 l=262
XRMID    FB     LOWER  VSS sky130_fd_pr__res_high_po w=2.85 l=262
XRBOTTOM LOWER  VSS    VSS sky130_fd_pr__res_high_po w=2.85 l=262
.ends cutwake_divider
