* ---------------------------------------------------------------------------
* cutwake_guard.spice    VCCD-absent detector in the VIN domain
* ---------------------------------------------------------------------------

.subckt cutwake_guard VCCD FORCE VIN VSS

* Reference, 4 to 22 nA
* The reference current is set by a series stack of long PMOS devices with
* their gates on VSS, so it needs no bias. Its internal nodes settle slowly,
* so it only biases the mirror and never moves with VCCD.
XMPD  PB    PB  VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ mirror diode, matches MPM
XMPR1   R1    VSS PB   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ W/L 1/1142 in all, 12 nA at tt
XMPR2   R2    VSS R1   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR3   R3    VSS R2   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR4   R4    VSS R3   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR5   R5    VSS R4   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR6   R6    VSS R5   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR7   R7    VSS R6   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR8   R8    VSS R7   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR9   R9    VSS R8   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR10  R10   VSS R9   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR11  R11   VSS R10  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR12  R12   VSS R11  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR13  R13   VSS R12  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR14  R14   VSS R13  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR15  R15   VSS R14  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR16  R16   VSS R15  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR17  R17   VSS R16  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR18  R18   VSS R17  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR19  R19   VSS R18  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR20  R20   VSS R19  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR21  R21   VSS R20  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR22  R22   VSS R21  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR23  R23   VSS R22  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR24  VSS   VSS R23  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit

* Sense
XMNS1 SENSE VCCD S1  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ W/L 1/286 in all, trip near 1.1 V against the mirror
XMNS2 S1    VCCD S2  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNS3 S2    VCCD S3  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNS4 S3    VCCD S4  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNS5 S4    VCCD S5  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNS6 S5    VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPM  SENSE PB   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ 1:1 copy of the reference

* Ramp bootstrap
* SENSE charges from nA only, so it lags a VIN ramp with VCCD absent. The
* capacitor makes SENSE follow VIN during the ramp and keeps FORCE high.
XCB VIN SENSE sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, ten times the SENSE node

* Output inverters
XMNI1 FORCE_N SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ long, limits shoot-through on slow edges
XMPI1 FORCE_N SENSE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ long, limits shoot-through on slow edges
XMNI2 FORCE FORCE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=2 ps=2 $ three force gates, about 20 fF
XMPI2 FORCE FORCE_N VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=3 ps=3 $ three force gates, about 20 fF

.ends
