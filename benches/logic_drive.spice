* ---------------------------------------------------------------------------
* logic_drive.spice    Kit buffers for the analog logic inputs
* ---------------------------------------------------------------------------

.subckt logic_drive IN OUT OUT_N VCCD VSS
xbuf IN VSS VSS VCCD VCCD OUT   sky130_fd_sc_hd__buf_2
xinv IN VSS VSS VCCD VCCD OUT_N sky130_fd_sc_hd__inv_2
.ends
