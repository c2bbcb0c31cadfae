* ---------------------------------------------------------------------------
* cutwake_ota.spice    Error amplifier, NMOS input pair
* ---------------------------------------------------------------------------

.subckt cutwake_ota VREF FB GATE NBIAS BOOST_ON VIN VSS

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

* tail boost, twelve bias units behind a drain switch
* The drain switch, not the gate, turns the boost off at release, so that
* the tail line NBIAS is not kicked. The gate switch only keeps the twelve
* gates off the line in count mode, where BOOST_ON never rises, because
* they would slow the line's start by about 60 ns.
XM5E BTAIL BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8 $ boost unit, twelve raise the tail to 80 uA
XM5F BTAIL BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM5G BTAIL BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM5H BTAIL BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM5I BTAIL BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM5J BTAIL BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM5K BTAIL BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM5L BTAIL BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM5M BTAIL BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM5N BTAIL BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM5O BTAIL BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM5P BTAIL BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM7  BGATE BOOST_ON NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ gate switch, carries no DC current
XM6  TAIL BOOST_ON BTAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=21 ps=21 $ about 15 mV at 60 uA, so the boost units keep their drain voltage
XM8  BGATE BOOST_OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ hold-off, minimum size
XM11 BTAIL BOOST_OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ hold-off, minimum size

* boost inverter, local to the amplifier
XM9  BOOST_OFF BOOST_ON VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ one hold-off gate
XM10 BOOST_OFF BOOST_ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42

.ends cutwake_ota
