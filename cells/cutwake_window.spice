* ---------------------------------------------------------------------------
* cutwake_window.spice    Window comparators and boost latch
* ---------------------------------------------------------------------------

.subckt cutwake_window VOUT TAP VREF WBIAS PD_HV PD_HV_N PREBIAS_HV PREBIAS_HV_N BOOST_HV BOOST_HV_N
+ BOOST_ON RELEASE LOW VCCD VIN VSS

* ---------------------------------------------------------------------------
* Enable and set
* ---------------------------------------------------------------------------

* ENABLE = BOOST_HV and not PD_HV
XME1  ENABLE_STACK PD_HV      VIN          VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ logic, minimum drive
XME2  ENABLE       BOOST_HV_N ENABLE_STACK VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XME3  ENABLE       PD_HV      VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XME4  ENABLE       BOOST_HV_N VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XME5  ENABLE_N     ENABLE     VIN          VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XME6  ENABLE_N     ENABLE     VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42

* SET = BOOST_HV and PD_HV
XMS1  SET_STACK    PD_HV_N    VIN          VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XMS2  SET          BOOST_HV_N SET_STACK    VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XMS3  SET          PD_HV_N    VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XMS4  SET          BOOST_HV_N VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* PMOS diode on the core's WBIAS sink, ten units
XMP1  PBIAS  PBIAS    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2 $ unit, a tenth of WBIAS, 0.25 uA at ss and 0.28 uA at ff
XMP2  PBIAS  PBIAS    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2
XMP3  PBIAS  PBIAS    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2
XMP4  PBIAS  PBIAS    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2
XMP5  PBIAS  PBIAS    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2
XMP6  PBIAS  PBIAS    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2
XMP7  PBIAS  PBIAS    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2
XMP8  PBIAS  PBIAS    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2
XMP9  PBIAS  PBIAS    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2
XMP10 PBIAS  PBIAS    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2

* feed switches and clamp
XMW1  PBIAS  BOOST_HV WFEED VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ series switch, 2.8 uA at ff
XMW2  WFEED  PD_HV_N  WBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ series switch, 2.8 uA at ff
XMW3  PBIAS  ENABLE   VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ clamp, minimum size

* NMOS line
XMN1  NBIAS  PBIAS    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2 $ one unit
XMN2  NBIAS  NBIAS    VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=3 ps=3 $ NMOS unit, W/L 1 keeps the tails saturated at 0.25 V, ss
XMN3  NBIAS  ENABLE_N VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ clamp, minimum size

* NMOS line start
* From the unit feed alone the line settles 290 ns after PD falls at ss, too
* late for a release at 66.7 %. Four more feed units run until the detector
* has discharged START, which is precharged while the window is off and then
* left floating, so it holds no current. The switch sits on the source side,
* where its gate edge cannot kick NBIAS.
XMU1  NBIAS        PBIAS   START_SOURCE VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2 $ four units, NBIAS within 35 mV of final 185 ns after PD at ss
XMU2  NBIAS        PBIAS   START_SOURCE VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2
XMU3  NBIAS        PBIAS   START_SOURCE VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2
XMU4  NBIAS        PBIAS   START_SOURCE VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2
XMU5  START_SOURCE START_N VIN          VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ switch, 1 uA
XMU6  START        NBIAS   VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=9 ps=9 $ detector, four units, NBIAS peaks 30 to 42 mV over final
XMU7  START        ENABLE  VIN          VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ precharge, minimum size
XMU8  START_N      START   VIN          VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XMU9  START_N      START   VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* RELEASE: VOUT against VREF
* ---------------------------------------------------------------------------

* pair and mirror
XM1R  ROUT    VOUT    RTAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=2.5 as=2.5 pd=6 ps=6 $ 10 um2 a side, threshold 3 sigma 0.8 % of 1.8 V at ss
XM2R  RDIODE  VREF    RTAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=2.5 as=2.5 pd=6 ps=6
XM3R  RDIODE  RDIODE  VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2 $ W/L 1/4, gm a quarter of the pair's at ss
XM4R  ROUT    RDIODE  VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=2 ps=2

* output clamp
* Below the threshold XM5R returns half the difference of the two sides from
* ROUT to RDIODE, so ROUT comes down toward RDIODE as VOUT nears VREF and has
* less to fall after the balance, where XM5R is off.
XM5R  ROUT    ROUT    RDIODE VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ minimum size, 0.7 ns off the delay at ss, 1.1 ns at tt

* tail
* The tail capacitor holds RTAIL while VOUT passes VREF, so the VOUT side
* carries the tail plus CT times the slew. Four of the five units are switched
* off with ARMED after the release, when speed no longer matters.
XM6R  RTAIL   NBIAS   VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=3 ps=3 $ one unit, always on
XM7R  RBOOST  NBIAS   VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=3 ps=3 $ four units while armed, 1.25 uA in all at ss
XM8R  RBOOST  NBIAS   VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=3 ps=3
XM9R  RBOOST  NBIAS   VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=3 ps=3
XM10R RBOOST  NBIAS   VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=3 ps=3
XM11R RTAIL   ARMED   RBOOST VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ drain switch, 1.1 uA at ff
XM12R RTAIL   ENABLE  RCAP  VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=11 ps=11 $ 220 Ohm at ss, 0.2 ns with CT
XM13R RCAP    ENABLE_N VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ clamp, minimum size
XCTR  RCAP    VSS     sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, delay 7.2 ns at ss against 10.2 ns without it

* clamps for power-down
* CT is parted from RTAIL and emptied while the window is off. Clamping RTAIL
* itself would draw current through the pair from VREF and VOUT.
XM14R ROUT    ENABLE   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ clamp, minimum size
XM15R RDIODE  ENABLE   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ clamp, minimum size

* second stage
XM16R RELEASE_HV ROUT     VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ small gate on ROUT, trips at VIN - 1.6 V at ss
XM17R RELEASE_HV NBIAS    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.25 as=0.25 pd=1.5 ps=1.5 $ quarter-unit sink, only after the release
XM18R RELEASE_HV ENABLE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ clamp, minimum size
* RELEASE is held low through the pre-bias, which empties VOUT, so that a
* wake-up after a short power-down, with VOUT still above the threshold,
* keeps its boost and the sequencer sees RELEASE low before it rises.
XM19R RELEASE_HV PREBIAS_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ overrides XM16R within a few ns at ss

* ---------------------------------------------------------------------------
* LOW: TAP against VREF
* ---------------------------------------------------------------------------

XM1L  LOUT    TAP      LTAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=9 ps=9 $ 64 um2 a side, threshold 3 sigma 0.45 % of 1.8 V at ss
XM2L  LDIODE  VREF     LTAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=9 ps=9
XM3L  LDIODE  LDIODE   VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=2 ps=2 $ W/L 1/16, gm a quarter of the pair's at ss
XM4L  LOUT    LDIODE   VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=2 ps=2
XM5LA LTAIL   NBIAS    VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=3 ps=3 $ three units, LOUT turns within about 30 ns at ss so PGOOD is not held back
XM5LB LTAIL   NBIAS    VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=3 ps=3
XM5LC LTAIL   NBIAS    VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=3 ps=3
XM6L  LOUT    ENABLE   VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ clamp, minimum size

XM7L  CLEAR_HV LOUT     VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2 $ small gate on LOUT, which lags the ramp less
XM8L  CLEAR_HV NBIAS    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.25 as=0.25 pd=1.5 ps=1.5 $ quarter-unit sink
XM9L  CLEAR_HV ENABLE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ clamp, minimum size
XM10L LOW_HV   CLEAR_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ logic, minimum drive
XM11L LOW_HV   CLEAR_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Boost latch
* ---------------------------------------------------------------------------

* ARMED = NOR(RELEASE_HV and not PREBIAS_HV, ARMED_N, BOOST_HV_N), ARMED_N = NOR(SET, ARMED)
* BOOST_HV_N in the reset gate holds ARMED low in count mode from any start.
XMQ1  ARMED_STACK1 BOOST_HV_N VIN          VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ three in series, ARMED rises only in power-down
XMQ2  ARMED_STACK2 ARMED_N    ARMED_STACK1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
XMQ3  ARMED        RELEASE_HV   ARMED_STACK2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
XMQ3B ARMED        PREBIAS_HV_N ARMED_STACK2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ no reset during the pre-bias
XMQ4  ARMED        RELEASE_HV   RESET_STACK  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ reset, on the timed path; twice the width for the series pair
XMQ4B RESET_STACK  PREBIAS_HV_N VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
XMQ5  ARMED        ARMED_N    VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XMQ6  ARMED        BOOST_HV_N VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XMQ7  ARMED_STACK3 SET        VIN          VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XMQ8  ARMED_N      ARMED      ARMED_STACK3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XMQ9  ARMED_N      SET        VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XMQ10 ARMED_N      ARMED      VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42

* BOOST_ON driver
XMD1  BOOST_ON_N ARMED      VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
XMD2  BOOST_ON_N ARMED      VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XMD3  BOOST_ON   BOOST_ON_N VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=9 ps=9 $ 0.2 pF of boost switch gates
XMD4  BOOST_ON   BOOST_ON_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ ARMED to BOOST_ON at VIN/2 in 0.54 ns at ss

* ---------------------------------------------------------------------------
* Outputs to VCCD
* ---------------------------------------------------------------------------

* gated in the VIN domain, high while the output is to be low
XMX1  RELEASE_N_HV ENABLE     VIN            VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XMX2  RELEASE_N_HV RELEASE_HV VIN            VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XMX3  RELEASE_N_HV ENABLE     RELEASE_STACK1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XMX4  RELEASE_STACK1 RELEASE_HV VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XMX5  LOW_N_HV     ENABLE     VIN            VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XMX6  LOW_N_HV     LOW_HV     VIN            VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XMX7  LOW_N_HV     ENABLE     LOW_STACK1     VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XMX8  LOW_STACK1   LOW_HV     VSS            VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42

* VIN absent, on VCCD
* VIN-domain gates read low without VIN, so both outputs are held low from
* VCCD until VIN passes two NMOS thresholds. VIN_LOST floats high between
* VCCD - 1 V and that point, where the VIN gates already drive full levels.
XMV1  VIN_LOST  VIN      VCCD      VCCD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ minimum size, gate on VIN
XMV2  VIN_LOST  VIN      VIN_STACK VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XMV3  VIN_STACK VIN_STACK VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ diode, VIN_LOST falls at VIN 1.4 V (ff) to 1.9 V (ss)

* RELEASE = NOR(RELEASE_N_HV, VIN_LOST), LOW = NAND(LOW_N_HV, VIN_OK)
* Without VIN, LOW is driven high, which tells the sequencer that VOUT is
* low, so PGOOD cannot rise in boost mode on a dead regulator.
XMO1  RELEASE_STACK2 RELEASE_N_HV VCCD           VCCD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ drives one kit inverter at VCCD 1.6 V, ss
XMO2  RELEASE        VIN_LOST     RELEASE_STACK2 VCCD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
XMO3  RELEASE        RELEASE_N_HV VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XMO4  RELEASE        VIN_LOST     VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XMO5  LOW            LOW_N_HV     VCCD           VCCD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ drives one kit inverter at VCCD 1.6 V, ss
XMO6  LOW            VIN_OK       VCCD           VCCD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XMO7  LOW            LOW_N_HV     LOW_STACK2     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=1.84 ps=1.84 $ twice the width for the series pair
XMO8  LOW_STACK2     VIN_OK       VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=1.84 ps=1.84
XMO9  VIN_OK         VIN_LOST     VCCD           VCCD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ logic, minimum drive
XMO10 VIN_OK         VIN_LOST     VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42

.ends cutwake_window
