* ---------------------------------------------------------------------------
* cutwake_miller.spice    Split Miller network, switches and gate replica
* ---------------------------------------------------------------------------

.subckt cutwake_miller GATE VOUT Y A F NREP SPLIT_HV SPLIT_HV_N PREBIAS_HV PREBIAS_HV_N PD_HV PD_HV_N BOOST_ON VIN VSS

* ---------------------------------------------------------------------------
* Compensation
* ---------------------------------------------------------------------------

XRZ   GATE Y VSS sky130_fd_pr__res_high_po w=2 l=14.5 $ 2.5 kOhm, over 1/gm2 at 40 uA (1.53 kOhm at ff), beta gm1 RZ 0.38 at ss with gm1 200 uS

* RZ shunt, on while boosted
* The boosted tail's Miller current drops K ITAIL RZ across RZ, and the
* release would take that drop off Y within nanoseconds. Halving RZ while
* boosted leaves about a third of the step; a lower shunt would put the
* boosted split loop's zero in the right half plane at 0 mA.
XRZB  GATE RZB VSS sky130_fd_pr__res_high_po w=2 l=14.5 $ RZ's twin, so the shunted zero tracks RZ over the corners
XMZN  RZB BOOST_ON  Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=21 ps=21 $ under 0.3 kOhm with Y at 1.3 V, ss
XMZP  RZB BOOST_OFF Y VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=41 ps=41 $ under 0.5 kOhm with Y at 2.5 V, where the NMOS has no drive

* CS, 5 half units
XCS1  Y  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5 $ 1.25 pF unit; CS of 6.2 pF slews 2.7 V/us at ss and holds the overshoot to 51 mV at ff, 200 pF
XCS2  Y  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCS3  Y  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCS4  Y  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCS5  Y  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5

* CP, 23 half units
XCP1  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP2  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP3  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP4  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP5  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP6  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP7  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP8  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP9  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP10 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP11 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP12 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP13 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP14 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP15 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP16 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP17 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP18 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP19 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP20 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP21 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP22 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5
XCP23 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=17.5

* ---------------------------------------------------------------------------
* Switches
* ---------------------------------------------------------------------------

* S1, plate A to VIN in power-down
XMS1  A PD_HV_N VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ holds plate A in power-down only, no speed needed

* S2, plate A to the follower during the split
XMS2N A SPLIT_HV   F VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=41 ps=41 $ carries CP times the slew rate plus the plate's travel
XMS2P A SPLIT_HV_N F VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=60 as=60 pd=121 ps=121 $ three times the NMOS for the hole mobility

* S3, plate A to Y after restore
XMS3N A SPLIT_HV_N Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=41 ps=41 $ in series with RZ in the CP leg, kept under a tenth of it
XMS3P A SPLIT_HV   Y VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=60 as=60 pd=121 ps=121 $ three times the NMOS for the hole mobility

* S4, gate pre-bias
XMS4  GATE PREBIAS_HV_N VPRE_G VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=21 ps=21 $ PMOS alone, VPRE_G is 1.8 V or more

* ---------------------------------------------------------------------------
* Replica G, pass gate at about 2 mA
* ---------------------------------------------------------------------------

XMRG  VPRE_G VPRE_G VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=5 ad=62.5 as=62.5 pd=126 ps=126 $ 640 uA per 1000 um, 1.1 to 1.5 mA in the pass at VSD = VIN over the corners, so the 20 mA dead time is short
XMNG1  VPRE_G NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5 $ 8 x 10 uA, takes GATE from VIN within the pre-bias
XMNG2  VPRE_G NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNG3  VPRE_G NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNG4  VPRE_G NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNG5  VPRE_G NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNG6  VPRE_G NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNG7  VPRE_G NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNG8  VPRE_G NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5


* boost sinks, on only through the pre-bias in boost mode
* The shorter boost-mode pre-bias must take GATE from VIN to VPRE_G sooner.
XMNG9  GB1    BGATE       VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5 $ 4 x 10 uA more during the pre-bias
XMNG10 GB1    BGATE       VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNG11 GB1    BGATE       VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNG12 GB1    BGATE       VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMGB1  GB2    PREBIAS_HV GB1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=9 ps=9 $ series switch, small drop at 40 uA
XMGB2  VPRE_G BOOST_ON   GB2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=9 ps=9 $ series switch, small drop at 40 uA
XMGB3  BGATE  BOOST_ON   NREP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ gate switch, keeps the four gates off the replica line in count mode
XMGB4  BGATE  BOOST_OFF  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ hold-off, minimum size
XMGB5  GB1    BOOST_OFF  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ hold-off, minimum size
XMGB6  GB2    BOOST_OFF  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ hold-off, minimum size

* boost inverter
* BOOST_OFF rises only after BOOST_ON has fallen, so the hold-off never
* fights the gate switch on the replica line.
XMBP  BOOST_OFF BOOST_ON VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ 60 fF of shunt and hold-off gates in about 1 ns
XMBN  BOOST_OFF BOOST_ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2

.ends cutwake_miller
