.. ---------------------------------------------------------------------------
.. datasheet.rst    Cutwake power-gated 1.8 V regulator datasheet
.. ---------------------------------------------------------------------------

============================================================
Cutwake: power-gated 1.8 V linear regulator for lane drivers
============================================================

1. Description
==============

Cutwake is a linear regulator hard macro on SKY130 that supplies one lane
driver of an optical-link transceiver. It takes a 3.0 to 3.6 V rail and
delivers 1.8 V at 0 to 20 mA into 50 to 200 pF. It is powered down between
bursts and wakes to within 2% of its final value in at most 1.5 us after EN,
or in at most 1 us in boost mode.

The loop is a two-stage regulator on the 5 V devices (g5v0d10v5). A
five-transistor error amplifier with an NMOS input pair drives the gate of a
1000 um PMOS pass device, and a divider of 36 equal res_high_po units
returns two thirds of VOUT. The Miller capacitor is split. During the
wake-up only CS (5 of 28 MIM half units) is in the loop, so VOUT slews at
about ITAIL / CS, while a unity-gain follower holds the other plate of CP on
the compensation node Y. When the sequencer restores the network, CP joins
CS with no voltage across the switch, so VOUT does not step, and the whole
CC holds the phase margin. While split, a sink of about 1 mA on VOUT keeps
the split loop stable with an idle lane. It is let down over about 5 us
after restore.

A SystemVerilog sequencer on the 50 MHz clock synchronises EN, pre-biases the
pass gate with VOUT held down, holds the split network, then restores it and
raises PGOOD. Level shifters carry its outputs to the VIN domain, and a
guard forces them to the power-down state while VCCD is absent. During the
pre-bias a follower charges the tail line from VIN until four sense units
on the line outweigh its pull-up, just short of the line's level, and IBIAS
sets the rest. The tail's reference is two series pairs of bias units in
parallel, which halves the tail current's mismatch against a single unit.

The BOOST pin selects one of two modes. In both the pre-bias lasts 12
cycles. In count mode the network is restored HOLD cycles after power-down
ends. In boost mode twelve more bias units raise the amplifier's tail from
20 to 75 uA at tt from the start of the wake-up.
The window cell compares VOUT with VREF (RELEASE, 66.7% of final) and a
divider tap with VREF (LOW, 96% of final). RELEASE resets a latch in the VIN
domain that drops the boost within 10 ns, and the sequencer restores the
network and raises PGOOD once LOW has stayed clear, with HOLD as the
timeout.

The block diagram is shown below.

.. code-block:: text

             VIN ─────────┬─────────────────┐
                          │                 │
      VREF ──────────►┌───┴──────┐  GATE ┌──┴──────┐
                      │ OTA 5T   ├───┬──►│ PASS    ├──┬─────────┬───────────► VOUT
      FB ────────────►│ + TAIL   │   │   │ + PD    │  │         │
                      │   BOOST  │   │   └─────────┘  │   ┌─────┴─────┐
                      └───┬──▲───┘   │   ┌─────────┐  │   │ DIVIDER   ├──► FB
                    ITAIL │  │       └──►│ MILLER  ├──┘   │ + MIN     │
      IBIAS ►┌────────────┴┐ │           │ RZ,CS,CP│      │   LOAD    ├──► TAP
             │ BIAS        ├────────────►│FOLLOWER │      └───────────┘
             │ + SPLIT SINK│ │  replica  └────▲────┘
             └──────┬──────┘ │  line          │
              WBIAS │        └────────────────┴────┐ BOOST_ON
                    │            ┌───────────────┐ │
                    └───────────►│ WINDOW        ├─┘
         VOUT, TAP, VREF ───────►│ RELEASE, LOW  │◄──── PD_HV, BOOST_HV
                                 │ + BOOST LATCH │
                                 └───────┬───────┘
                                         │ RELEASE, LOW
                         ┌──────┐        │
      CLK,EN,RST_N, ────►│ SEQ  │◄───────┘             ┌──────────┐
      HOLD,BOOST         │ VCCD │ PD,SPLIT,PREBIAS,    │ LEVEL    ├──► PD_HV, SPLIT_HV,
             PGOOD ◄─────┤      ├─────────────────────►│ SHIFTERS │    PREBIAS_HV, BOOST_HV
                         └──────┘ BOOST_MODE           │ + GUARD  │    (VIN domain, both
                                                       └──────────┘     polarities, forced
                                                                        safe without VCCD)

2. Pins
=======

The macro's pins are listed below. Logic pins are at VCCD levels.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 3.0 to 3.6 V
     - Input rail
   * - VCCD
     - supply
     - 1.6 to 1.95 V
     - Sequencer and level-shifter inputs
   * - VSS
     - ground
     - 0 V
     - Common ground
   * - VOUT
     - output
     - 1.8 V
     - Regulated output, 0 to 20 mA, 50 to 200 pF
   * - VREF
     - input
     - 1.2 V
     - Reference from the system, gate load only
   * - IBIAS
     - input
     - 5 uA sunk
     - Bias current, may be off in power-down and must be valid when EN
       rises. At most 0.2 pF on the pin and its route
   * - CLK
     - input
     - 50 MHz
     - Sequencer clock
   * - RST_N
     - input
     - VCCD
     - Asynchronous reset, low forces power-down
   * - EN
     - input
     - VCCD, asynchronous
     - Wake request, synchronised on CLK. Raised only with VIN and VCCD in
       range, IBIAS valid and CLK running
   * - HOLD[6:0]
     - input
     - VCCD, static
     - Split hold in clock cycles, clamped to 68 to 69 inside and taken
       when PD falls. It is the timeout in boost mode
   * - BOOST
     - input
     - VCCD, static
     - Low runs the count sequence, high the boost mode. Taken while
       powered down, for the last time one clock before PD falls, so a
       change while awake takes effect at the next wake-up
   * - PGOOD
     - output
     - VCCD
     - Power good

3. Operating conditions
=======================

The macro is specified under the conditions below. Every figure in this
datasheet is within them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - VIN (V)
     - 3.0
     - 3.3
     - 3.6
   * - VCCD (V)
     - 1.6
     - 1.8
     - 1.95
   * - Temperature (C)
     - -20
     - 27
     - 85
   * - Lane current (mA)
     - 0
     -
     - 20
   * - Output capacitance (pF)
     - 50
     -
     - 200
   * - VREF (V)
     -
     - 1.2
     -
   * - IBIAS (uA), valid no later than EN rises
     -
     - 5
     -
   * - Capacitance on IBIAS, pin and route (pF)
     -
     -
     - 0.2
   * - CLK (MHz)
     -
     - 50
     -
   * - HOLD (cycles), after the clamp
     - 68
     -
     - 69

Any HOLD value is accepted and clamped to 68 to 69 by the sequencer. Below
68 a slow mismatch sample of a 20 mA lane at ss can still be slewing when
the network is restored, and above 69 PGOOD can rise later than 1.5 us
after EN. The wake bench starts IBIAS at EN's edge, which is the latest
arrival the pin allows, so every wake-up figure includes the bias start.

EN must rise only once VIN and VCCD are within their ranges, IBIAS is
valid and CLK is running. EN is seen only through the sequencer's clock,
so with CLK stopped a rising EN does not wake the macro. In count mode
PGOOD follows the count and does not watch VOUT. With EN already high while
VIN ramps up, PGOOD rises with VOUT at 0 V, and VOUT comes up only
afterwards, on the restored loop without the split network. Without IBIAS
the line-start kick still lifts the bias lines during the pre-bias, and
VOUT creeps up to a fraction of its value (0.235 V at ff, 0 mA, 50 pF, in
the design review's run), while PGOOD rises at the count.

The power-down clamp empties the IBIAS pin, so after EN the kick and IBIAS
must charge the pin's capacitance again before the wake-up starts, and
more capacitance delays the wake-up. Every wake-up figure is made with
0.2 pF on the pin (the wake bench). With 1 pF the count-mode wake-up at ss
and 200 pF takes 1.327 us at 20 mA and 1.109 us at 1 mA, against
1.275 and 1.056 us with 0.2 pF (``signoff sim signoff/cutwake.toml wake
--corner ss --at cibias=1p``, extracted core).

4. Electrical characteristics
=============================

The figures below come from the whole sign-off of ``.ci/run`` on a clean
clone of 56055da (``signoff run signoff/cutwake.toml``), the count-mode
restore repair with both modes. Every row of the specification was met at
every corner. One row of the project's own is unmet and stands in the
pending list, and the count-mode stretch row, which gates nothing, was
missed at ss and tt and met at ff. The
macro benches simulate the extracted core (bias with its line-start kick,
amplifier, Miller network with the RZ shunt, and follower, drawn by
``layout/cutwake_core.py`` and
extracted by Magic) with the pass device, divider, level shifters, guard and
window from their schematics, and the sequencer's Yosys netlist in Icarus
through d_cosim. The follower, guard and window rows are from their block
benches on the schematic. The corners are tt (VIN 3.3 V, VCCD 1.8 V, 27 C,
typical resistors and capacitors), ss (3.0 V, 1.6 V, -20 C, high) and ff
(3.6 V, 1.95 V, 85 C, low). Each figure is the worst over the corners and
loads of its row, and the accuracy rows are the mean and 3 sigma of 30
fixed-seed mismatch samples. The rows over 4 or 8 mismatch samples at ss
and the PGOOD-time rows at HOLD 69 end their records at 4 us.

The curves in this datasheet were made by ``make curves`` and ``make
load-step`` on the revision before the boost mode, and their titles name
their runs. They were not made again for this revision. The wake bench now
raises EN 1 ns after a clock edge, and the count-mode pre-bias is three
cycles shorter, so the count-mode wake-up figures below differ from those
curves by several tens of ns.

The specification's rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 16 14 10

   * - Row
     - Limit
     - Worst
     - Where
     - View
     - Status
   * - Output after wake-up, 1 mA, 200 pF, tt
     - 1.746 to 1.854 V
     - 1.8003 V
     - tt, 200 pF
     - extracted core
     - met
   * - Output after wake-up, every corner
     - 1.746 to 1.854 V
     - 1.8004 V
     - ff, 200 pF
     - extracted core
     - met
   * - Wake-up to 2%, 1 mA, 50 and 200 pF
     - at most 1.5 us
     - 1.056 us
     - ss, 200 pF
     - extracted core
     - met
   * - Wake-up to 2%, stretch
     - at most 1.0 us
     - 1.056 us
     - ss, 200 pF (tt 1.005 us, ff 0.949 us)
     - extracted core
     - missed at ss and tt (stretch)
   * - Overshoot during wake-up, 1 mA
     - at most 90 mV
     - 54.31 mV
     - ff, 200 pF
     - extracted core
     - met
   * - Lowest output, 0 to 20 mA, mean minus 3 sigma
     - at least 1.746 V
     - 1.7933 V
     - ff, 3.0 V
     - extracted core
     - met
   * - Highest output, 0 to 20 mA, mean plus 3 sigma
     - at most 1.854 V
     - 1.8070 V
     - ff, 3.6 V
     - extracted core
     - met
   * - Phase margin, 0 and 20 mA, 50 and 200 pF
     - at least 45 deg
     - 56.94 deg
     - ff, 0 mA, 200 pF
     - extracted core
     - met
   * - DC PSRR at 20 mA
     - at least 45 dB
     - 65.43 dB
     - ss
     - extracted core
     - met
   * - Quiescent current enabled, no lane, tt (VIN plus IBIAS)
     - at most 80 uA
     - 67.41 uA
     - tt
     - extracted core
     - met
   * - Quiescent current powered down, ff, 85 C (VIN alone, IBIAS off)
     - at most 2 uA
     - 0.103 uA
     - ff
     - extracted core
     - met
   * - Model wake-up against transistors, tt, 200 pF
     - at most 15%
     - 4.61%
     - tt, 1 mA
     - model and extracted core
     - met
   * - Sequencer bench, failed checks
     - at most 0
     - 0 of 172,785
     - every test
     - RTL, Icarus
     - met
   * - Sequencer reset test, unknown outputs
     - at most 0
     - 0
     - every sample
     - RTL, Icarus
     - met
   * - Sequencer routing and antenna violations
     - at most 0
     - 0
     - slow and fast
     - routed
     - met
   * - Sequencer setup slack, 5% derate
     - at least 0 ns
     - 11.49 ns
     - slow
     - routed
     - met
   * - Sequencer hold slack, 5% derate
     - at least 0 ns
     - 0.164 ns
     - fast
     - routed
     - met

The quiescent rows come from the iq bench, which counts the VIN current
plus IBIAS while enabled, and the VIN current alone, with IBIAS off, while
powered down. An IBIAS left on in power-down, which the pin allows, is sunk
to VSS by the power-down clamp, so its 5 uA adds to the powered-down
current. The sequencer and the clock buffer draw from VCCD, also in
power-down while the clock runs, and neither row counts that current. The
sequencer's own VCCD current has not been simulated, because its flops
run in co-simulation and draw nothing.

The project holds its own rows in the same run, listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 16 14 10

   * - Row
     - Limit
     - Worst
     - Where
     - View
     - Status
   * - Wake-up to 2% at 0 and 20 mA
     - at most 1.5 us
     - 1.275 us
     - ss, 20 mA, 200 pF
     - extracted core
     - met
   * - Overshoot at 0 and 20 mA
     - at most 90 mV
     - 61.18 mV
     - ff, 0 mA, 200 pF
     - extracted core
     - met
   * - Output step at restore, 0 and 20 mA
     - at most 25 mV
     - 13.27 mV
     - ff, 0 mA, 200 pF
     - extracted core
     - met
   * - Output step at restore, 1 mA
     - at most 25 mV
     - 10.64 mV
     - ff, 50 pF
     - extracted core
     - met
   * - Output step at restore, its largest point (layout fault row)
     - at most 25 mV
     - 13.19 mV
     - ff, 0 mA, 50 pF
     - extracted core
     - met
   * - Lowest VOUT from EN to PGOOD, 0 and 20 mA
     - at least -0.1 V
     - -0.0187 V
     - tt, 0 mA, 50 pF
     - extracted core
     - met
   * - Lowest VOUT from EN to PGOOD, 1 mA
     - at least -0.1 V
     - -0.0131 V
     - ff, 50 pF
     - extracted core
     - met
   * - PGOOD after EN, HOLD 69, 4 us record
     - at most 1.5 us
     - 1.4617 us
     - ss, 0 mA, 200 pF, HOLD 69
     - extracted core
     - met
   * - VOUT from PGOOD on, HOLD 68, 0 and 20 mA
     - within 2%
     - 1.051%
     - ff, 0 mA, 200 pF
     - extracted core
     - met
   * - VOUT from PGOOD on, HOLD 68, 1 mA
     - within 2%
     - 0.504%
     - ff, 50 pF
     - extracted core
     - met
   * - Wake-up to 2%, 20 mA, 200 pF, every one of 4 mismatch samples,
       4 us record
     - at most 1.5 us
     - 1.339 us (1.222 to 1.339)
     - ss, sample 3
     - extracted core
     - met
   * - VOUT from PGOOD on, 20 mA, 200 pF, every one of 4 mismatch
       samples, 4 us record
     - within 2%
     - 0.224% (0.190 to 0.224)
     - ss, sample 1
     - extracted core
     - met
   * - VOUT peak, VIN before VCCD and the reverse
     - at most 0.3 V
     - 0.0859 V
     - tt, VIN first
     - extracted core
     - met
   * - Split-loop phase margin, 0 and 1 mA
     - at least 30 deg
     - 65.55 deg
     - ff, 0 mA, 200 pF
     - extracted core
     - met
   * - Model error budget, on the model's own output
     - at most 54 mV
     - 11.48 mV
     - ff
     - model
     - met
   * - Divider .noise against 4kT R
     - 0.9 to 1.1
     - 1
     - every corner
     - model
     - met
   * - Device noise squares against the .noise total
     - 0.999 to 1.001
     - 1
     - every corner
     - model
     - met
   * - Follower offset, 3 sigma of 30 samples
     - within 15 mV
     - -9.85 mV
     - tt
     - schematic
     - met
   * - Follower gain over Y's range
     - at least 40 dB
     - 43.57 dB
     - ff
     - schematic
     - met
   * - Follower phase margin
     - at least 45 deg
     - 55.99 deg
     - ff, 50 pF
     - schematic
     - met
   * - Follower settling to 5 mV
     - at most 100 ns
     - 47.09 ns
     - ff, 50 pF
     - schematic
     - met
   * - Follower sink
     - at least 300 uA
     - 403.1 uA
     - ss
     - schematic
     - met
   * - Guard trip, VCCD rising, 3 sigma
     - 0.9 to 1.5 V
     - 1.2787 V
     - ss
     - schematic
     - met
   * - Guard trip, VCCD falling, 3 sigma
     - 0.8 to 1.5 V
     - 0.9307 V
     - ff
     - schematic
     - met
   * - Guard VIN current, VCCD present, absent, lost
     - at most 100 nA
     - 73.0 nA
     - ff, VCCD absent
     - schematic
     - met

The boost mode and the window add the rows below. The boost-mode wake rows
are judged at every corner at 0, 1 and 20 mA with 50 and 200 pF, with EN
just after a clock edge, on a 6 us record. The enabled current is taken at
tt with an idle lane and 200 pF at the end of a 10 us record, and the split
loop with the boost held on at 0, 1 and 20 mA with 50 and 200 pF. The
threshold rows are the mean and 3 sigma of 30 fixed-seed mismatch samples
at every corner, and the boost-mode PGOOD at its latest point is judged over
8 fixed-seed samples too.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 16 14 10

   * - Row
     - Limit
     - Worst
     - Where
     - View
     - Status
   * - Boost mode, output after wake-up
     - 1.746 to 1.854 V
     - 1.8055 V
     - ff, 0 mA, 50 pF
     - extracted core
     - met
   * - Boost mode, wake-up to 2%
     - at most 1.0 us
     - 0.697 us
     - ss, 20 mA, 50 pF
     - extracted core
     - met
   * - Boost mode, overshoot
     - at most 90 mV
     - 61.50 mV
     - ff, 0 mA, 200 pF
     - extracted core
     - met
   * - Boost mode, output step at restore
     - at most 25 mV
     - 12.43 mV
     - ff, 0 mA, 50 pF
     - extracted core
     - met
   * - Boost mode, lowest VOUT from EN to PGOOD
     - at least -0.1 V
     - -0.0095 V
     - ss, 0 mA, 50 pF
     - extracted core
     - met
   * - Boost mode, PGOOD after EN
     - at most 1.0 us
     - 0.862 us
     - ss, 20 mA, 50 pF
     - extracted core
     - met
   * - Boost mode, PGOOD after EN, every one of 8 mismatch samples, 4 us record
     - at most 1.0 us
     - 0.882 us (0.842 to 0.882)
     - ss, 20 mA, 50 pF, sample 3
     - extracted core
     - met
   * - Boost mode, VOUT from PGOOD on
     - within 2%
     - 1.265%
     - ff, 0 mA, 200 pF
     - extracted core
     - met
   * - Boost mode, VOUT's fall in 100 ns from where BOOST_ON falls
     - at most 40 mV
     - 14.07 mV
     - ss, 20 mA, 50 pF
     - extracted core
     - met
   * - Boost mode, VOUT's fall in 100 ns after BOOST_ON falls, from its peak
     - at most 40 mV
     - 68.78 mV
     - ss, 20 mA, 50 pF
     - extracted core
     - unmet, pending
   * - Boost mode, wake-up to 2% after a three-clock power-down, 0 mA, 200 pF
     - at most 1.0 us
     - 0.584 us
     - ss, 0 mA, 200 pF
     - extracted core
     - met
   * - Boost mode, PGOOD after a three-clock power-down, 0 mA, 200 pF
     - at most 1.0 us
     - 0.742 us
     - ss, 0 mA, 200 pF
     - extracted core
     - met
   * - Boost mode, lowest output, 0 to 20 mA, nominal
     - at least 1.746 V
     - 1.7975 V
     - ff, 3.0 V
     - extracted core
     - met
   * - Boost mode, highest output, 0 to 20 mA, nominal
     - at most 1.854 V
     - 1.8016 V
     - ff, 3.6 V
     - extracted core
     - met
   * - Boost mode, phase margin, 0 and 20 mA, 50 and 200 pF
     - at least 45 deg
     - 56.56 deg
     - ff, 0 mA, 200 pF
     - extracted core
     - met
   * - Boost mode, DC PSRR at 20 mA
     - at least 45 dB
     - 65.43 dB
     - ss
     - extracted core
     - met
   * - Boost mode, split-loop phase margin with the boost held on
     - at least 30 deg
     - 36.11 deg
     - tt, 0 mA, 200 pF
     - extracted core
     - met
   * - Boost mode, enabled current, no lane, tt
     - at most 80 uA
     - 71.64 uA
     - tt, 0 mA, 200 pF
     - extracted core
     - met
   * - Boost mode, model wake-up against transistors, tt, 200 pF
     - at most 15%
     - 3.77%
     - tt, 1 mA
     - model and extracted core
     - met
   * - RELEASE threshold, 3 sigma of 30 samples
     - 65 to 70% of 1.8 V
     - 65.85%
     - tt
     - schematic
     - met
   * - LOW threshold, 3 sigma of 30 samples
     - 95 to 97% of 1.8 V
     - 95.60%
     - ff
     - schematic
     - met
   * - RELEASE to BOOST_ON delay
     - at most 10 ns
     - 7.610 ns
     - ss
     - schematic
     - met
   * - Window VIN current when on
     - at most 6 uA
     - 5.584 uA
     - ff
     - schematic
     - met
   * - RELEASE while the window is unbiased, and LOW with VIN up
     - at most 0.16 V
     - 0.00093 V
     - ff
     - schematic
     - met
   * - LOW with VCCD up and VIN at 0 V
     - at least 1.44 V
     - 1.6000 V
     - ss
     - schematic
     - met
   * - BOOST_ON after the release, through a later dip
     - at most 0.1 V
     - 4.8e-08 V
     - ff
     - schematic
     - met
   * - BOOST_ON with BOOST low
     - at most 0.1 V
     - 1.5e-05 V
     - ss
     - schematic
     - met

The drawn core's own row is listed below (``signoff run
signoff/cutwake_core.toml`` in the same CI run).

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 16 14 10

   * - Row
     - Limit
     - Worst
     - Where
     - View
     - Status
   * - Output regulated by the core
     - 1.746 to 1.854 V
     - 1.7975 V
     - ff, 20 mA, 3.0 V
     - extracted core
     - met

5. Wake-up sequence
===================

5.1 Count mode
--------------

The count-mode wake-up runs in the phases below, timed from EN's edge, with
EN 1 ns after a clock edge as on the wake bench. The times are the model's
at tt, 1 mA and 200 pF (model bench of the clean-clone run named in
section 4).

.. list-table::
   :header-rows: 1
   :widths: 22 48 15 15

   * - Phase
     - What happens
     - Duration
     - Ends at
   * - Synchronisation
     - EN is sampled by two flops. PD falls on the third clock edge after
       EN, which starts the bias lines' switches and the pre-bias.
     - 2 to 3 cycles (59 ns)
     - 59 ns
   * - Pre-bias
     - The follower charges the tail line, the replica line follows, and
       the replica G line pulls the pass gate from VIN to the 2 mA level
       (2.26 V at tt) while XMPB holds VOUT down and the follower brings
       plate A to Y.
     - 12 cycles (240 ns)
     - 299 ns
   * - Dead time
     - The gate moves from the pre-bias level until VOUT starts to rise.
     - 7 ns
     - 306 ns
   * - Slew
     - VOUT rises at ITAIL / CS (3.0 V/us at tt, 2.6 V/us at ss).
     - 551 ns
     - 857 ns
   * - Settling
     - The split loop settles to within 2%.
     - 101 ns
     - 959 ns
   * - Restore
     - SPLIT falls HOLD cycles after PD, CP joins CS through S3, and the
       split sink is let down over about 5 us.
     - 68 cycles after PD
     - 1.419 us
   * - Power good
     - PGOOD rises one cycle after SPLIT falls.
     - 1 cycle
     - 1.439 us

On the extracted core at ss the tail line is within 50 mV of its level
38 ns after PD falls and the replica line reaches 90% of its current
127 ns after it, so the pass gate reaches its pre-bias level before the
pre-bias ends (a probe of the wake bench's ss, 20 mA, 200 pF point, not
kept). IBIAS alone took about 90 ns to charge the tail line. The model
takes the lines' start from IBIAS alone (147 ns at tt, amplifier block run
with the pre-bias off), which still ends inside the pre-bias.

The model's wake-up against the transistors at each corner (1 mA, 200 pF) is
given below. The locked row holds the typical corner to 15%, and a row of the
project's own holds the boost mode there to 15%. The figures are from the
clean-clone run named in section 4: the model bench at each corner, the
transistors from the model bench at tt and from the wake bench's 1 mA,
200 pF points at ss and ff (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Wake-up, model (us)
     - 0.959
     - 1.050
     - 0.887
   * - Wake-up, extracted core (us)
     - 1.005
     - 1.056
     - 0.949
   * - Error (%)
     - 4.6
     - 0.6
     - 6.5
   * - Slew rate ITAIL / CS, model (V/us)
     - 2.97
     - 2.63
     - 3.37
   * - Overshoot, model (mV)
     - 0
     - 0
     - 0
   * - Overshoot, extracted core (mV)
     - 40.4
     - 30.5
     - 54.3
   * - Boost mode, wake-up, model (us)
     - 0.617
     - 0.652
     - 0.585
   * - Boost mode, wake-up, extracted core (us)
     - 0.641
     - 0.610
     - 0.630
   * - Boost mode, error (%)
     - 3.8
     - 6.8
     - 7.3

The model leaves out the slew-end overshoot, as its split loop holds plate A
exactly on Y and the pass current follows the gate at once. Its wake-up time
still agrees, because the transistors enter the 2% band near the overshoot's
peak.

The latest count-mode point, a 20 mA lane at ss with 200 pF, wakes in
1.275 us, 147 ns before the restore at 1.421 us, and its 4 mismatch samples
wake in 1.222 to 1.339 us with VOUT at most 0.22% off from PGOOD on (rows
wake_time_load_ends and wake_time_mismatch, extracted core). A sample still
slewing at the restore would finish on the restored loop at ITAIL over CC,
several times slower.

The count-mode wake-up at the three corners and at three loads is plotted
below (``make curves``, wake bench, extracted core).

.. image:: wake_corners.png

.. image:: wake_loads.png

5.2 Boost mode
--------------

The boost-mode wake-up runs in the phases below, timed from EN's edge with
EN 1 ns after a clock edge. The times are from the wake bench on the
extracted core at ss, -20 C, 3.0 V over 0, 1 and 20 mA with 50 and 200 pF
(the six boost-mode points at ss of the clean-clone sign-off run named in
section 4).

.. list-table::
   :header-rows: 1
   :widths: 18 56 26

   * - Phase
     - What happens
     - After EN
   * - Synchronisation
     - EN is sampled by two flops, and PD falls on the third edge. BOOST_ON
       is already high from power-down, so the boost units start with the
       bias lines, which the line-start kick charges.
     - PD falls at 60 to 80 ns
   * - Pre-bias
     - The bias lines come up and GATE starts to fall toward VPRE_G, pulled
       by the replica sinks and four boost sinks, while XMPB holds VOUT down.
       The pre-bias lasts 12 cycles (240 ns).
     - GATE is 0.3 V below VIN at 167 ns
   * - Boosted slew
     - VOUT rises on the boosted tail, with RZ halved by its twin. The
       follower's boost units join when PREBIAS falls.
     - VOUT passes RELEASE (67%) at 393 to 465 ns
   * - Release
     - RELEASE resets the latch, BOOST_ON falls, the tail returns to 20 uA
       and the shunt across RZ opens.
     - 7 to 9 ns after the crossing
   * - Settling
     - The split loop settles on the normal tail. VOUT passes 96%, where
       LOW clears, at 579 to 677 ns.
     - Within 2% at 0.61 to 0.70 us
   * - Restore and power good
     - Once LOW has read clear in two synchronised samples, SPLIT falls and
       PGOOD rises at the same edge.
     - 0.76 to 0.86 us

The pre-bias is 12 cycles because GATE, Y and plate A must have fallen
before it ends. The follower cannot follow Y above VIN - 0.7 V, and once
boosted it would take plate A down, and a free VOUT with it. The follower's
boost therefore waits for PREBIAS to fall.

Over the same six points the overshoot is at most 39 mV, the restore step
at most 12 mV, and the lowest VOUT -9.5 mV (0 mA, 50 pF). At ff the wake-up
takes 0.60 to 0.66 us, PGOOD rises by 0.76 us, the overshoot is at most
62 mV (0 mA, 200 pF) and the restore step at most 12 mV (same run). The
model's boost-mode wake-up at tt, 1 mA and 200 pF is 0.617 us against
0.641 us on the transistors (section 5.1).

While boosted, the Miller current through RZ is the boosted tail. Without
the shunt the release took about 0.15 V off Y within nanoseconds, and VOUT
fell back by up to 113 mV at 50 pF before it climbed again at the normal
slew. With RZ halved while boosted, VOUT measured from BOOST_ON's fall
drops at most 14.1 mV in the next 100 ns (ss, 20 mA, 50 pF). The edge
itself first lifts VOUT by about 50 mV within 2 ns, on charge that the
tail's drain switch and the shunt's gate put onto GATE, and VOUT then falls
68.8 mV from that peak at ss and 40.8 mV at tt, both at 20 mA, 50 pF. Every
other point falls 32.2 mV or less. The row on the fall from the peak (at
most 40 mV) is open. The wake bench's 2 ns print step reads that fall
within a few mV of a run with a 0.1 ns step, because the bench keeps
ngspice's tight truncation tolerance up to 3 us. The model runs the boosted split loop up to the RELEASE
level and the comparator's delay, both from the window bench, and the
normal loop after it.

If RELEASE never rises, or reads high at the first sample that the sequencer
counts, the network is restored at the HOLD timeout as in count mode, and
PGOOD still waits for LOW to stay clear.

5.3 Power-down
--------------

Power-down is asked by EN falling or RST_N asserted. EN reaches the sequence
through the synchroniser, so PD rises and PGOOD falls 2 to 3 cycles after
EN falls. RST_N acts at once, without a clock. VOUT is then pulled down by
XMPD, and the gate is held at VIN. In boost mode the window's latch is set
again in power-down, ready for the next wake-up.

6. Sequencer interface
======================

The sequencer's ports are listed below with the macro's nets that they
connect. RELEASE and LOW arrive from the window at VCCD levels.

.. list-table::
   :header-rows: 1
   :widths: 16 20 12 52

   * - Net
     - Port
     - Direction
     - Function
   * - CLK
     - clk
     - input
     - 50 MHz clock, through the macro's clock buffer
   * - RST_N
     - rst_n
     - input
     - Asynchronous reset, low forces power-down
   * - EN
     - en
     - input
     - Wake request
   * - HOLD[6:0]
     - hold
     - input
     - Split hold in cycles, clamped to 68 to 69
   * - BOOST
     - boost
     - input
     - Mode, high for boost mode
   * - RELEASE
     - window_release
     - input
     - Window comparator, high with VOUT above
       66.7% of final
   * - LOW
     - window_low
     - input
     - Window comparator, high with VOUT below
       96% of final
   * - PD
     - pd
     - output
     - Power-down
   * - SPLIT
     - split
     - output
     - Split network held
   * - PREBIAS
     - prebias
     - output
     - Gate pre-bias
   * - PGOOD
     - pgood
     - output
     - Power good
   * - BOOST_MODE
     - boost_mode
     - output
     - Mode in force. Shifted to BOOST_HV, it
       enables the window and sets its latch in
       power-down

The sequencer's registers are listed below. Each is reset by RST_N low.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Register
     - Width
     - Reset
     - Function
   * - en_meta, en_sync
     - 1, 1
     - 0, 0
     - EN synchroniser
   * - release_meta,
       release_sync
     - 1, 1
     - 0, 0
     - RELEASE synchroniser
   * - low_meta, low_sync
     - 1, 1
     - 0, 0
     - LOW synchroniser
   * - boost_mode
     - 1
     - 0
     - BOOST, taken while pd is high and EN is not yet
       synchronised
   * - hold_long
     - 1
     - 0
     - HOLD above 68 through the clamp, taken while pd
       is high
   * - count
     - 7
     - 0
     - Cycles since PD fell, stops at the clamped HOLD
   * - pd
     - 1
     - 1
     - Power-down, falls on the first cycle of a
       synchronised EN
   * - prebias
     - 1
     - 0
     - High for the first 12 cycles after PD falls,
       in both modes
   * - release_last
     - 1
     - 1
     - Last counted RELEASE sample, high until the
       first sample is counted
   * - released
     - 1
     - 0
     - A counted rise of RELEASE has been seen
   * - low_clear
     - 3
     - 0
     - Counted LOW samples in a row that read clear,
       up to 2
   * - split
     - 1
     - 1
     - Falls at the restore
   * - pgood
     - 1
     - 0
     - Power good, set and held only while en_meta is high

HOLD, through the clamp, follows its pin while PD is high and is held from
the edge at which PD falls until the next power-down. BOOST is held one edge
earlier, from the edge at which EN is synchronised, so that the boost latch
is set in the new mode for at least one clock before PD falls. A change of
either while awake takes effect at the next wake-up. Their paths are timed
in the flow's constraints.

In count mode the window's outputs are not used. Counting from the first
edge that samples EN high, PREBIAS falls at edge 15, SPLIT at edge 71 or 72
(HOLD 68 or 69 cycles after PD) and PGOOD one edge later.

In boost mode RELEASE and LOW each pass through a two-flop synchroniser. A
window sample counts only if it was taken at an edge after the one at which
PREBIAS fell, because the window may not be biased before then. The restore
is armed by a rise of RELEASE among the counted samples, so a RELEASE that
already reads high at the first counted sample leaves the restore to the
timeout. The events of a boost-mode wake-up are listed below, on the same
count of edges.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Edge
     - Boost-mode event
   * - 1
     - en_meta samples EN high.
   * - 2
     - en_sync rises.
   * - 3
     - pd falls and prebias rises. HOLD is taken, and BOOST was taken at
       edge 2.
   * - 15
     - prebias falls after 12 cycles.
   * - 16
     - The first window sample that counts is taken into release_meta and
       low_meta.
   * - 18
     - That sample reaches the sequence. RELEASE must read low in a counted
       sample before a rise can count.
   * - R
     - The first counted RELEASE sample that reads high after a low one.
       released is set.
   * - after R
     - split falls and pgood rises at the first edge at which the last two
       counted LOW samples both read clear.
   * - 71 or 72
     - Timeout, HOLD (68 or 69) cycles after pd fell. split falls if it has
       not, and pgood rises at the first edge at which LOW has stayed clear.

PGOOD rises only at an edge before which the first EN flop (en_meta) still
held EN high, and it then stays high until power-down. A wake-up cut short
in its last cycle therefore raises no PGOOD pulse. In boost mode PGOOD needs
LOW to have stayed clear even after the timeout.

The RTL is verified by a self-checking cocotb bench and an Icarus reset test,
and routed by OpenROAD-flow-scripts on sky130_fd_sc_hd at 50 MHz. The
figures below are from the logic and flow benches and the sequencer build
of the clean-clone run named in section 4. The wake-up benches simulate
the Yosys netlist of the same RTL, not the routed one.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - View
   * - Checks made by the cocotb bench
     - 172,785
     - RTL, Icarus
   * - Failed checks
     - 0
     - RTL, Icarus
   * - Unknown outputs after reset
     - 0
     - RTL, Icarus
   * - Routing and antenna violations
     - 0
     - routed
   * - Setup slack, slow (ss, 100 C, 1.60 V)
     - 11.491 ns
     - routed, 5% derate
   * - Setup slack, fast (ff, -40 C, 1.95 V)
     - 13.817 ns
     - routed, 5% derate
   * - Hold slack, slow
     - 0.643 ns
     - routed, 5% derate
   * - Hold slack, fast
     - 0.164 ns
     - routed, 5% derate
   * - Die, core
     - 60 x 60 um, 50 x 50 um
     - routed
   * - Cells after the project's Yosys script
     - 84
     - Yosys netlist
   * - Cells after the flow's own synthesis
     - 99
     - flow

The bench compares every output at every clock edge with a reference model
of the sequence, in both modes. It covers HOLD of 0, 1, 67, 68, 69, 70 and
127, EN falling in every cycle of a wake-up, RST_N in the middle of a
sequence, HOLD and BOOST changed while awake, and window outputs that change
at random times, glitch, never rise, or already read high when the window
opens. The reset test drives every input and the clock to X and random
values under reset. The flow's own ``make lvs`` fails as installed and is
not run, so the routed netlist has no LVS.

7. Window comparators and boost latch
=====================================

The window cell contains two comparators and the boost latch. It runs only
while the macro is awake in boost mode, takes its bias through WBIAS (half a
bias unit of the core's tail line) and draws at most 6 uA.

A release at 55 to 60% of final would suit a comparator of about 30 ns, but
no divider tap reaches that point against a 1.2 V reference. RELEASE
therefore compares VOUT itself with VREF and trips at 66.7% of final, which
needs a delay of 10 ns or less. Its VIN-domain output resets the boost latch
directly, without the sequencer's clock. LOW compares the divider tap at
25/36 of VOUT (11 units above TAP, one from TAP to FB and 24 below FB) with
VREF, so it clears at 96% of 1.8 V. Both outputs are shifted down to VCCD
for the sequencer.

While the window is unbiased (powered down or in count mode) both outputs
are held low, because the VIN-domain stages are gated by the window's
enable. Without VIN, with VCCD present, RELEASE is still held low but LOW is
driven high, so that the sequencer reads VOUT as low and a dead regulator
never raises PGOOD in boost mode. A detector on VCCD does both until VIN has
passed two NMOS thresholds.

The latch is set in power-down while BOOST_HV is high and reset by RELEASE.
During the pre-bias the reset is ignored and RELEASE is clamped low, while
XMPB empties VOUT, so that a wake-up after a short power-down, with VOUT
still above the threshold, keeps its boost and the sequencer sees RELEASE
rise. BOOST_HV low also holds it reset, so BOOST_ON never rises in count mode, and
a later dip of VOUT below the RELEASE threshold cannot set it again before
the next power-down. BOOST_ON drives the three groups of boost devices in
the core listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Group
     - Devices
     - On while
   * - Amplifier tail
     - Twelve bias units (w=7 l=1) behind a drain
       switch, tail 20 to 75 uA at tt
     - BOOST_ON high
   * - Follower tail
     - Four replica units, which double its tail
     - BOOST_ON high and
       PREBIAS low
   * - Gate pre-bias
     - Four sinks on VPRE_G
     - BOOST_ON high and
       PREBIAS high

Each group also has a switch between its gates and the bias line, on
BOOST_ON, so that in count mode the boost units' gates stay off the lines.
They would otherwise slow the lines' start by 50 to 60 ns. The replica line
that sets the split sink is never boosted.

The window's figures are listed below with the limits of its rows. They are
from its bench on the schematic in the clean-clone run named in section 4,
at tt, ss and ff, with 30 mismatch samples for the thresholds.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Limit
     - tt, ss and ff
   * - RELEASE threshold, 3 sigma (% of 1.8 V)
     - 65 to 70
     - 65.9 to 68.0
   * - LOW threshold, 3 sigma (% of 1.8 V)
     - 95 to 97
     - 95.6 to 96.4
   * - Release delay, VOUT at 14 V/us to BOOST_ON at
       VIN/2 (ns)
     - at most 10
     - 6.5 to 7.6
   * - VIN current when on (uA)
     - at most 6
     - 4.8 to 5.6
   * - RELEASE while unbiased, LOW with VIN up
     - at most 0.16 V
     - under 2 mV
   * - LOW with VIN at 0 V
     - at least 1.44 V
     - VCCD (1.6 to 1.95 V)
   * - BOOST_ON after a later dip of VOUT to 0.6 V
     - at most 0.1 V
     - under 0.1 uV
   * - BOOST_ON with BOOST low
     - at most 0.1 V
     - under 15 uV
   * - Kick on VREF during the release ramp
     - no row
     - 6.2 to 11.8 mV

The window bench holds the pre-bias off, so its bias line starts from IBIAS
alone, without the line-start kick. The fast run's ramp then still carries
the tail of the window's own start, which sets the kick on VREF and part of
the release delay.

8. Stability
============

The restored loop is measured by Tian's method at FB (loop bench), and the
split loop with the network held split (split bench). The worst phase
margins of the sign-off run are given in section 4. The loop gain at tt is
plotted below (``make curves``, extracted core).

.. image:: loop_gain.png

The supply rejection over frequency at 20 mA is plotted below.

.. image:: psrr.png

The macro never rests with the boost on, because the latch drops it at
RELEASE. The split_boost bench therefore drives BOOST_ON itself, holds the
network split, and closes the loop at 1.8 V, the highest point that the
boosted loop can reach if RELEASE comes late. With RZ halved by its shunt
while boosted, its lowest margin is 36.1 degrees at tt, 0 mA, 200 pF in the
clean-clone run (extracted core), against 45.1 degrees without the shunt in
the repair revision's run.
The shunt cannot go lower, because below about RZ/2 the boosted split
loop's zero moves toward the right half plane at 0 mA. Its loop crosses
over at about 6.0 to 7.3 MHz (``signoff sim signoff/cutwake.toml
split_boost --corner tt,ss,ff --schematic`` with the shunt, a designers'
run).

9. Output error and noise
=========================

The model's output error budget adds the model's own output error at 1 mA,
the full line and load swings, and 3 sigma of the amplifier offset and the
divider mismatch. The model predicts VOUT as VREF plus the amplifier's
systematic offset at the pass device's gate level, over the divider ratio,
all from block runs of the divider, the amplifier and the pass device; the
transistors stand beside it (1.80026 V against the model's 1.80027 V at
tt). The amplifier offset follows from the kit's threshold matching
coefficients and the gm of the pair and mirror from block runs. Its
figures, from the budget and model benches of the clean-clone run named in
section 4 (model, from block runs on the extracted core and the divider and
pass schematics), are given below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (mV unless stated)
     - tt
     - ss
     - ff
   * - Model output, V
     - 1.80027
     - 1.80014
     - 1.80045
   * - Amplifier offset, sigma at VOUT
     - 1.51
     - 1.47
     - 1.55
   * - Divider mismatch, sigma at VOUT
     - 0.57
     - 0.57
     - 0.57
   * - Model output error, 1 mA
     - 0.27
     - 0.14
     - 0.45
   * - Line, 3.0 to 3.6 V
     - 0.06
     - 0.05
     - 0.07
   * - Load, 0 to 20 mA
     - 3.12
     - 2.71
     - 3.80
   * - Random, 3 sigma
     - 7.00
     - 6.84
     - 7.16
   * - Budget
     - 10.4
     - 9.7
     - 11.5
   * - Output noise 10 Hz to 1 MHz (uV rms)
     - 31.1
     - 28.5
     - 34.1
   * - Noise density at 1 kHz (nV/sqrt(Hz))
     - 142.5
     - 130.5
     - 156.1

The mismatch rows of the clean-clone run bound the output at 1.7933 to
1.8070 V (mean and 3 sigma of 30 samples), 6.7 mV below and 7.0 mV above
1.8 V, so
the budget, which adds its terms linearly, is conservative by about 4 mV.

The output noise is estimated from ngspice's .noise of the awake regulator
at 1 mA and 200 pF, with quiet reference, bias and load, and integrated from
10 Hz to 1 MHz. It is an estimate from .noise at the operating point.
No analog node is switched once the macro is awake, and coupling from the
sequencer's clock is not included. Every device's integrated contribution was checked
against the total, and the divider's res_high_po units make their thermal
noise. The density at tt is plotted below (``make curves``, model bench,
extracted core).

.. image:: noise.png

The output against the lane current is plotted below (dc bench without
mismatch, extracted core).

.. image:: load_regulation.png

10. Lane load step
==================

The load_step bench wakes the macro with an idle lane, then steps the lane
from 0 to 20 mA at 8 us and back to 0 at 12 us, each with a 100 ns edge,
after PGOOD has risen and the split sink has been let down. The
specification sets no limit on the step, so no row holds these figures. They
are from ``make load-step`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 16 22 22

   * - Corner
     - CLOAD
     - Dip (mV)
     - Peak (mV)
     - Recovery up (ns)
     - Recovery down (ns)
   * - tt
     - 50 pF
     - 648.6
     - 616.7
     - 1739
     - 1581
   * - tt
     - 200 pF
     - 647.8
     - 580.8
     - 1745
     - 6018
   * - ss
     - 50 pF
     - 604.6
     - 577.8
     - 1797
     - 1631
   * - ss
     - 200 pF
     - 603.6
     - 546.1
     - 1802
     - 6813
   * - ff
     - 50 pF
     - 696.2
     - 658.3
     - 1689
     - 1530
   * - ff
     - 200 pF
     - 695.8
     - 617.3
     - 1694
     - 5256

The restored loop crosses over near 300 kHz, so it cannot follow a 100 ns
edge, and the output capacitor carries the step. After the step down the
gate goes to VIN and only the 40 uA of divider and minimum load pull VOUT
back from about 2.4 V, which exceeds the rating of 1.8 V logic on the lane.
A lane that steps this fast needs its own decoupling or slower edges. The
step at 200 pF is plotted below.

.. image:: load_step.png

11. Layout
==========

The core (bias, error amplifier, Miller network with its switches, the
follower, and their boost devices) is drawn by ``layout/cutwake_core.py``
with klayout.db. It is clean in Magic DRC and the kit's KLayout deck and
matches its schematic in netgen LVS. Its area from the LVS run of
``signoff run signoff/cutwake_core.toml`` is 61,791 um2, with the
line-start kick and the four-unit reference drawn. Every path that
carries more than one cut's current limit has a via array and a width sized
by its current at the worst corner and mode, and the layout script checks
both. The pass device, divider, level shifters, guard and window are not
drawn. The layout is shown below (``doc/core_layout.py``).

.. image:: core_layout.png

12. Open items
==============

The items below are measured and open. One of them is a row in the
sign-off's pending list, and no row holds the rest.

- In count mode the stretch row (wake-up within 1 us) is missed at ss and
  tt and met at ff: 1.056 us at ss and 1.005 us at tt, both at 200 pF, and
  0.949 us at ff (wake bench of the clean-clone run named in section 4,
  extracted core). It gates nothing. The boost mode is held to 1 us by its
  own rows.
- After the release VOUT falls up to 68.8 mV from a short peak at 20 mA,
  50 pF (section 5.2). The row at 40 mV is open.
- A lane step of 20 mA in 100 ns moves VOUT by 0.60 to 0.70 V, and the step
  back leaves VOUT near 2.4 V for a few microseconds (section 10). A supply
  step of 3.0 to 3.6 V in 1 us moves VOUT by about 0.2 V each way (design
  review, R26). Both are unchanged in this revision and left to the next.
- The model leaves out the slew-end overshoot of the wake-up (section 5.1).
- The routed sequencer has no LVS, because the flow's ``make lvs`` fails as
  installed. The wake-up benches simulate the Yosys netlist, not the routed
  one.
- Only the core is drawn. The pass device, divider, level shifters, guard
  and window are simulated from their schematics, with estimated wire loads.
  The window has not been drawn yet.
