.subckt cutwake_divider VOUT FB VSS
XR1 VOUT FB  VSS sky130_fd_pr__res_high_po w=1 l=30
XR2 FB   MID VSS sky130_fd_pr__res_high_po w=1 l=30
XR3 MID  VSS VSS sky130_fd_pr__res_high_po w=1 l=30
.ends
