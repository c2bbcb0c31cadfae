* ---------------------------------------------------------------------------
* cutwake_miller.spice    Split Miller network with replicas
* ---------------------------------------------------------------------------

.subckt cutwake_miller GATE VOUT NREP SPLIT_HV SPLIT_HV_N PREBIAS_HV PREBIAS_HV_N PD_HV PD_HV_N VIN VSS

* ---------------------------------------------------------------------------
* Compensation
* ---------------------------------------------------------------------------

XRZ   GATE Y VSS sky130_fd_pr__res_high_po w=2 l=14.5 $ 2.5 kOhm, over 1/gm2 at 40 uA (1.53 kOhm at ff), beta gm1 RZ 0.38 at ss with gm1 200 uS

* CS, 2 units
XCS1  Y  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.48 pF unit, c0 (top plate) on the high-impedance side
XCS2  Y  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* CP, 12 units
XCP1  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP2  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP3  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP4  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP5  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP6  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP7  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP8  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP9  A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP10 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP11 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP12 A  VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* ---------------------------------------------------------------------------
* Switches
* ---------------------------------------------------------------------------

* S1, plate A to VIN in power-down
XMS1  A PD_HV_N VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ holds plate A in power-down only, no speed needed

* S2, plate A to VPRE_C during the split
XMS2N A SPLIT_HV   VPRE_C VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=41 ps=41 $ carries CP times the slew rate
XMS2P A SPLIT_HV_N VPRE_C VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=60 as=60 pd=121 ps=121 $ three times the NMOS for the hole mobility

* S3, plate A to Y after restore
XMS3N A SPLIT_HV_N Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=41 ps=41 $ in series with RZ in the CP leg, kept under a tenth of it
XMS3P A SPLIT_HV   Y VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=60 as=60 pd=121 ps=121 $ three times the NMOS for the hole mobility

* S4, gate pre-bias
XMS4  GATE PREBIAS_HV_N VPRE_G VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=21 ps=21 $ PMOS alone, VPRE_G is 2.0 V or more

* ---------------------------------------------------------------------------
* Replica C, pass gate at 1 mA
* ---------------------------------------------------------------------------

XMRC  VPRE_C VPRE_C VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=350 l=0.5 nf=14 ad=175 as=175 pd=351 ps=351 $ 1000 um x 300 uA / 1 mA plus two fingers, centring the error from its lower VSD over VIN
XMNC1  VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5 $ 30 x 10 uA, twice CP times 4 V/us
XMNC2  VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC3  VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC4  VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC5  VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC6  VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC7  VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC8  VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC9  VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC10 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC11 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC12 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC13 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC14 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC15 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC16 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC17 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC18 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC19 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC20 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC21 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC22 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC23 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC24 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC25 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC26 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC27 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC28 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC29 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNC30 VPRE_C NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5

* ---------------------------------------------------------------------------
* Replica G, pass gate near zero load
* ---------------------------------------------------------------------------

XMRG  VPRE_G VPRE_G VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1250 l=0.5 nf=50 ad=625 as=625 pd=1251 ps=1251 $ pass density at 32 uA, pre-bias lift under 0.1 V at 50 pF
XMNG1  VPRE_G NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5 $ 4 x 10 uA
XMNG2  VPRE_G NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNG3  VPRE_G NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XMNG4  VPRE_G NREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5

* Wire estimates, removed once the core is extracted
cwire_y Y VSS 30f $ estimate, RZ to the CS array
cwire_a A VSS 40f $ estimate, CP array to S1, S2 and S3

.ends cutwake_miller
