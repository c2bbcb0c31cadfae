* ---------------------------------------------------------------------------
* cutwake_guard.spice    VCCD-absent detector in the VIN domain
* ---------------------------------------------------------------------------

.subckt cutwake_guard VCCD FORCE VIN VSS

* ---------------------------------------------------------------------------
* Reference, 4 to 22 nA
* ---------------------------------------------------------------------------
* A series stack of long PMOS devices with their gates on VSS sets the
* current, so it needs no bias. Its inner nodes settle slowly, so it only
* biases the mirrors.
XMPD   PB       PB       VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ mirror diode
XMPR1  R1       VSS      PB   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ W/L 1/1142 in all, 12 nA at tt
XMPR2  R2       VSS      R1   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR3  R3       VSS      R2   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR4  R4       VSS      R3   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR5  R5       VSS      R4   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR6  R6       VSS      R5   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR7  R7       VSS      R6   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR8  R8       VSS      R7   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR9  R9       VSS      R8   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR10 R10      VSS      R9   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR11 R11      VSS      R10  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR12 R12      VSS      R11  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR13 R13      VSS      R12  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR14 R14      VSS      R13  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR15 R15      VSS      R14  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR16 R16      VSS      R15  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR17 R17      VSS      R16  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR18 R18      VSS      R17  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR19 R19      VSS      R18  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR20 R20      VSS      R19  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR21 R21      VSS      R20  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR22 R22      VSS      R21  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR23 R23      VSS      R22  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPR24 VSS      VSS      R23  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit

* ---------------------------------------------------------------------------
* Sense supply
* ---------------------------------------------------------------------------
* REF is clamped by copies of the sense devices, so the sense trip tracks
* the corner. Near the trip the sense inverter takes part of the clamp
* current and REF sags, so FORCE asserts about 0.2 V below the release.
XMPM1  REF      PB       M1   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ two in series, half the reference
XMPM2  M1       PB       VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNC1  REF      REF      C1   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ copy of the first six sense units
XMNC2  C1       REF      C2   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNC3  C2       REF      C3   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNC4  C3       REF      C4   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNC5  C4       REF      C5   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNC6  C5       REF      CP   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMPC   VSS      VSS      CP   CP   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ copy of XMPS

* Ramp bootstrap
* REF charges from a few nA and would lag a VIN ramp. The capacitor is about
* twice the clamp gate load, so REF follows VIN up to the clamp.
XCB    VIN      REF      sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF

* ---------------------------------------------------------------------------
* Sense
* ---------------------------------------------------------------------------
* An inverter on VCCD supplied from REF. When VCCD is lost, XMPS turns fully
* on and lifts SENSE from the charge on REF within 0.1 us.
XMPS   SENSE    VCCD     REF  REF  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ matches XMPC
XMNS1  SENSE    VCCD     S1   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ W/L 1/333 in all, one unit past the clamp lifts the trip 20 mV
XMNS2  S1       VCCD     S2   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNS3  S2       VCCD     S3   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNS4  S3       VCCD     S4   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNS5  S4       VCCD     S5   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNS6  S5       VCCD     S6   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit
XMNS7  S6       VCCD     VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ stack unit

* XMPS does not conduct until REF reaches about 1.2 V at ss and -20 C. The
* capacitor lifts SENSE with REF during a VIN ramp, so XMNL holds FORCE_N low
* from VIN near 1.1 V. It is kept small because XMNS discharges it on release.
XCS    REF      SENSE    sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, about twice the SENSE node

* ---------------------------------------------------------------------------
* Level up and output
* ---------------------------------------------------------------------------
XMNL   FORCE_N  SENSE    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=2 ps=2 $ outruns XMPL once SENSE passes 0.8 V
XMPL   FORCE_N  PB       VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ 1:1 copy, FORCE_N rises in about 1 us at ss
XMNO   FORCE    FORCE_N  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ three force gates, about 20 fF
XMPO   FORCE    FORCE_N  VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=2 ps=2 $ three force gates, about 20 fF

.ends
