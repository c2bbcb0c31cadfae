* ---------------------------------------------------------------------------
* cutwake_bias.spice    Tail, minimum-load, replica and split-sink bias
* ---------------------------------------------------------------------------

.subckt cutwake_bias IBIAS NBIAS SINK NREP WBIAS PD_HV PD_HV_N SPLIT_HV SPLIT_HV_N PREBIAS_HV_N VIN VSS

* ---------------------------------------------------------------------------
* Tail line
* ---------------------------------------------------------------------------

* reference
* Two units in series and two in parallel keep a unit's W/L in four times
* its area, which halves the tail current's mismatch. Its drain sits 0.6 V
* below its gate, at about 0.3 V, because the tail units run at 0.22 to
* 0.35 V and are still leaving saturation there. With the drain on the gate
* the tail would mirror 8 % low at ss.
XM0A DRAIN  IBIAS  RMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.75 l=1 ad=3.875 as=3.875 pd=8.75 ps=8.75 $ 0.75 um over a unit, for the series pair's lower DIBL; the tail mirrors 20 uA
XM0B DRAIN  IBIAS  RMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.75 l=1 ad=3.875 as=3.875 pd=8.75 ps=8.75
XM0C RMID   IBIAS  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.75 l=1 ad=3.875 as=3.875 pd=8.75 ps=8.75
XM0D RMID   IBIAS  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.75 l=1 ad=3.875 as=3.875 pd=8.75 ps=8.75
XR0A IBIAS  SHIFT1 VSS     sky130_fd_pr__res_high_po w=1 l=120 $ 3 x 39 kOhm, 0.6 V at 5 uA
XR0B SHIFT1 SHIFT2 VSS     sky130_fd_pr__res_high_po w=1 l=120
XR0C SHIFT2 DRAIN  VSS     sky130_fd_pr__res_high_po w=1 l=120

* pin isolation
XR1  IBIAS  NBIAS  VSS     sky130_fd_pr__res_high_po w=1 l=15 $ 5 kOhm, no DC current

* power-down clamp
XM1  NBIAS  PD_HV  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ clamp, minimum size

* line start kick, during the pre-bias
* IBIAS alone takes about 90 ns at ss to charge the line and the pin from the
* clamp's level. The follower XK1 charges NBIAS until the four sense units
* carry more than the pull-up XK3, about 50 mV short of the line's level, and
* IBIAS sets the rest. Its gate is held at VSS outside the pre-bias.
XK1  VIN    KICK   NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=3 ps=3 $ about 90 uA into the line at ss, 9 ns to within 50 mV
XK2A KICK   NBIAS  VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8 $ four bias units, 20 uA at the line's level against 6 to 10 uA of pull-up
XK2B KICK   NBIAS  VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XK2C KICK   NBIAS  VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XK2D KICK   NBIAS  VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XK3  KICK   PREBIAS_HV_N VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ pull-up, 6 to 10 uA and only in the pre-bias
XK4  KICK   PREBIAS_HV_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ hold-off, minimum size

* minimum-load sink, 20 uA
XM2A SINK   NBIAS  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8 $ four bias units, 20 uA minimum load
XM2B SINK   NBIAS  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM2C SINK   NBIAS  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8
XM2D SINK   NBIAS  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8

* window feed
* The window's own diode sets whether this leg conducts, so it needs no
* switch here; outside boost mode its drain floats down to VSS.
XM17 WBIAS  NBIAS  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=1 ad=1.75 as=1.75 pd=4.5 ps=4.5 $ half a bias unit, 2.5 uA; half the width keeps its gate off the line's start

* ---------------------------------------------------------------------------
* Replica line
* ---------------------------------------------------------------------------

* feed leg, on while SPLIT_HV is high and PD_HV low
XM3  FEED   NBIAS      VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=8 ps=8 $ bias unit, 5 uA feed to the replica line
XM4  ENABLE SPLIT_HV   FEED   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ series switch, small drop at 5 uA
XM5  PGATE  PD_HV_N    ENABLE VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ series switch, small drop at 5 uA

* PMOS mirror, 5 to 10 uA
* The outputs are made narrower than the diode (1.65 in place of 2) because
* the feed unit runs near 2 V against 0.3 V on the reference unit, and the
* outputs at 1 V more than the diode; at full ratio the line carries 20 % more.
XM6  PGATE  PGATE  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5 $ small gate area for the 100 ns start
XM7A NREP   PGATE  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3.3 l=2 ad=1.65 as=1.65 pd=4.3 ps=4.3 $ 1.65:1 in all, offsets the higher VSD of the outputs
XM7B NREP   PGATE  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3.3 l=2 ad=1.65 as=1.65 pd=4.3 ps=4.3

* mirror off outside the split
XM8  PGATE  SPLIT_HV   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ clamp, minimum size
XM9  PGATE  PD_HV_N    VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ clamp, minimum size

* replica reference, 10 uA
XM10 NREP   NREP       VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5 $ replica line reference unit, 10 uA

* replica clamps
XM11 NREP   SPLIT_HV_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ weak clamp, lets XM13 open before the line falls
XM12 NREP   PD_HV      VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ clamp, minimum size

* ---------------------------------------------------------------------------
* Split sink
* ---------------------------------------------------------------------------

* The split loop has too little output gm at zero load, so VOUT carries an
* extra 0.8 to 1.2 mA while SPLIT is high. After restore the sink's gate is
* let down by a 15 nA bleed over about 5 us, slowly enough for the restored
* loop to follow at zero load. The replica line is clamped slowly (XM11) and
* XM13 carries a half-size dummy, so that opening XM13 leaves SKGATE where it
* was. A plain switch took 70 mV off the gate and stepped VOUT by 40 mV.
XM13 SKGATE SPLIT_HV   NREP     VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=1.84 ps=1.84 $ switch, carries only the bleed
XM18 SKGATE SPLIT_HV_N SKGATE   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ half-size dummy, takes back XM13's channel charge
XM14 SINK   SKGATE     VSS      VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=50 as=50 pd=101 ps=101 $ 0.8 to 1.2 mA over the corners; L = 0.5 keeps its gate small on the replica line
XM15 SKGATE NBIAS      VSS      VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ bleed, 1/333 of a bias unit, 15 nA against the sink's small gate
XM16 SKGATE PD_HV      VSS      VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ clamp, minimum size

.ends cutwake_bias
