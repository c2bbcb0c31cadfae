* ---------------------------------------------------------------------------
* cutwake_pass.spice    Pass PMOS with power-down clamps
* ---------------------------------------------------------------------------

.subckt cutwake_pass GATE VOUT PD_HV PD_HV_N PREBIAS_HV VIN VSS

* pass device
XMP   VOUT GATE VIN VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=40 ad=500 as=500 pd=1001 ps=1001 $ 25 um fingers (20 to 100 um bin), 20 mA at ss -20 C 3.0 V with the gate at 1.31 V

* power-down clamps
XMPU  GATE PD_HV_N VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=21 ps=21 $ holds GATE on VIN from VIN = 1 V up, against CS on a ramping VIN
XMPD  VOUT PD_HV VSS VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=6 ps=6 $ holds VOUT down against the pass device while VIN ramps; 200 pF to 10 mV in about 1 us

* pre-bias hold
* VOUT is held down while GATE and plate A fall from VIN, so that CS and CP
* cannot couple it below ground.
XMPB  VOUT PREBIAS_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=41 ps=41 $ about 80 Ohm at ss; VOUT stays under 0.1 V as GATE reaches the 1 to 1.5 mA pre-bias level

.ends cutwake_pass
