* ---------------------------------------------------------------------------
* cutwake_follower.spice    Unity-gain follower of Y onto plate A
* ---------------------------------------------------------------------------

.subckt cutwake_follower Y A F NREP SPLIT_HV SPLIT_HV_N PREBIAS_HV_N BOOST_ON VIN VSS

* input pair, A on the side mirrored to the sink
XM1A PA   A    TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=41 ps=41 $ W/L 80 a side; at ss -20 C, Y = 1.28 V still leaves the tail 0.27 V
XM1B PA   A    TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=41 ps=41
XM2A PY   Y    TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=41 ps=41
XM2B PY   Y    TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=41 ps=41

* tail, four replica units
XM3A TAIL NREP VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5 $ replica unit, 10 uA each
XM3B TAIL NREP VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XM3C TAIL NREP VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XM3D TAIL NREP VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5

* tail boost, four replica units behind two switches
* The boost waits for PREBIAS to fall, so that the larger sink cannot pull
* VOUT below ground through CP while XMPB alone holds it. The drain
* switches turn it off at release; the gate switch is only there to keep the
* replica line's start as fast as before in count mode.
XM13A BT1 BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5 $ replica unit, doubles the tail to 80 uA for plate A at the boosted slew
XM13B BT1 BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XM13C BT1 BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XM13D BT1 BGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
XM14  BT2  PREBIAS_HV_N BT1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=9 ps=9 $ series switch, small drop at 40 uA
XM15  TAIL BOOST_ON     BT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=9 ps=9 $ series switch, small drop at 40 uA
XM16  BGATE BOOST_ON    NREP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ gate switch, keeps the four gates off the replica line in count mode
XM17  BGATE BOOST_OFF   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ hold-off, minimum size
XM20  BT1   BOOST_OFF   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ hold-off, BT2 follows through XM14 while awake
XM18  BOOST_OFF BOOST_ON VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ local inverter, one hold-off gate
XM19  BOOST_OFF BOOST_ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42

* PMOS loads, A side copied to the NMOS mirror
XM4  PA   PA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1.2 ad=12 as=12 pd=25 ps=25 $ PMOS unit, 20 uA; L 1.2 holds the gain with 0.7 V across the source devices
XM5  NM   PA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1.2 ad=12 as=12 pd=25 ps=25
XM6  PY   PY   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1.2 ad=12 as=12 pd=25 ps=25

* source to F, ten PMOS units
XM7A F    PY   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1.2 ad=12 as=12 pd=25 ps=25 $ x10, 200 uA idle, 400 uA with the pair fully steered
XM7B F    PY   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1.2 ad=12 as=12 pd=25 ps=25
XM7C F    PY   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1.2 ad=12 as=12 pd=25 ps=25
XM7D F    PY   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1.2 ad=12 as=12 pd=25 ps=25
XM7E F    PY   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1.2 ad=12 as=12 pd=25 ps=25
XM7F F    PY   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1.2 ad=12 as=12 pd=25 ps=25
XM7G F    PY   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1.2 ad=12 as=12 pd=25 ps=25
XM7H F    PY   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1.2 ad=12 as=12 pd=25 ps=25
XM7I F    PY   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1.2 ad=12 as=12 pd=25 ps=25
XM7J F    PY   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1.2 ad=12 as=12 pd=25 ps=25

* sink from F, NMOS mirror 1:10
XM8  NM   NM   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5 $ NMOS unit, 20 uA; W/L 2 for a high overdrive, so its mismatch weighs less against the pair
XM9A F    NM   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5 $ x10, matches the source side
XM9B F    NM   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5
XM9C F    NM   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5
XM9D F    NM   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5
XM9E F    NM   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5
XM9F F    NM   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5
XM9G F    NM   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5
XM9H F    NM   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5
XM9I F    NM   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5
XM9J F    NM   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5

* mirror gates off outside the split
XM10 PA   SPLIT_HV   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ clamp, minimum size
XM11 PY   SPLIT_HV   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ clamp, minimum size
XM12 NM   SPLIT_HV_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ clamp, minimum size

.ends cutwake_follower
