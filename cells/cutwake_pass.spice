* ---------------------------------------------------------------------------
* cutwake_pass.spice    Pass PMOS with power-down clamps
* ---------------------------------------------------------------------------

.subckt cutwake_pass GATE VOUT PD_HV PD_HV_N VIN VSS

* pass device
XMP   VOUT GATE VIN VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=40 ad=500 as=500 pd=1001 ps=1001 $ 25 um fingers (20 to 100 um bin), 20 mA at ss -20 C 3.0 V with the gate at 1.31 V

* power-down clamps
XMPU  GATE PD_HV_N VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ about 2 kOhm, GATE and CS in tens of ns
XMPD  VOUT PD_HV VSS VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ 200 pF from 1.8 V to 10 mV in 2.9 us at ss

.ends cutwake_pass
