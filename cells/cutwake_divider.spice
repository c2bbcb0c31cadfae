* ---------------------------------------------------------------------------
* cutwake_divider.spice    Feedback divider and minimum load
* ---------------------------------------------------------------------------

.subckt cutwake_divider VOUT FB VSS

* three equal units, 30 kOhm each
XRTOP    VOUT   FB     VSS sky130_fd_pr__res_high_po w=2.85 l=262 $ 2.85 um, ratio 3 sigma 1.7 mV at VOUT against about 5 mV at 1 um
XRMID    FB     LOWER  VSS sky130_fd_pr__res_high_po w=2.85 l=262
XRBOTTOM LOWER  VSS    VSS sky130_fd_pr__res_high_po w=2.85 l=262

.ends cutwake_divider
