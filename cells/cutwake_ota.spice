* ---------------------------------------------------------------------------
* cutwake_ota.spice    Error amplifier, NMOS input pair
* ---------------------------------------------------------------------------

.subckt cutwake_ota VREF FB GATE NBIAS VIN VSS

* input pair, FB on the diode side
XM1A DIODE FB   TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 ad=12.5 as=12.5 pd=26 ps=26 $ W/L 50 a side, weak inversion at ss; 200 um2 a side for 3 sigma offset near 3 mV
XM1B DIODE FB   TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 ad=12.5 as=12.5 pd=26 ps=26
XM1C DIODE FB   TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 ad=12.5 as=12.5 pd=26 ps=26
XM1D DIODE FB   TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 ad=12.5 as=12.5 pd=26 ps=26
XM2A GATE  VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 ad=12.5 as=12.5 pd=26 ps=26
XM2B GATE  VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 ad=12.5 as=12.5 pd=26 ps=26
XM2C GATE  VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 ad=12.5 as=12.5 pd=26 ps=26
XM2D GATE  VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 ad=12.5 as=12.5 pd=26 ps=26

* mirror load
XM3A DIODE DIODE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=15 as=15 pd=31 ps=31 $ L 3 sets the gain; W/L 40 a side keeps GATE in gain to VIN - 0.3 V
XM3B DIODE DIODE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=15 as=15 pd=31 ps=31
XM3C DIODE DIODE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=15 as=15 pd=31 ps=31
XM3D DIODE DIODE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=15 as=15 pd=31 ps=31
XM4A GATE  DIODE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=15 as=15 pd=31 ps=31
XM4B GATE  DIODE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=15 as=15 pd=31 ps=31
XM4C GATE  DIODE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=15 as=15 pd=31 ps=31
XM4D GATE  DIODE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=15 as=15 pd=31 ps=31

* tail, four bias units
XM5A TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8 $ bias unit, 5 uA each, vds 0.22 V at ss
XM5B TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM5C TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM5D TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8

.ends cutwake_ota
