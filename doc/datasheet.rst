.. ---------------------------------------------------------------------------
.. datasheet.rst    Cutwake power-gated 1.8 V regulator datasheet
.. ---------------------------------------------------------------------------

==========================================================
Cutwake: power-gated 1.8 V linear regulator for lane drivers
==========================================================

1. Description
==============

Cutwake is a linear regulator hard macro on SKY130 that supplies one lane
driver of an optical-link transceiver. It takes a 3.0 to 3.6 V rail and
delivers 1.8 V at 0 to 20 mA into 50 to 200 pF. It is powered down between
bursts and wakes to within 2% of its final value in at most 1.5 us after EN.

The loop is a two-stage regulator on the 5 V devices (g5v0d10v5). A
five-transistor error amplifier with an NMOS input pair drives the gate of a
1000 um PMOS pass device, and a res_high_po divider returns two thirds of
VOUT. The Miller capacitor is split. During the wake-up only CS (5 of 28 MIM
half units) is in the loop, so VOUT slews at about ITAIL / CS, while a
unity-gain follower holds the other plate of CP on the compensation node Y.
When the sequencer restores the network, CP joins CS with no voltage across
the switch, so VOUT does not step, and the whole CC holds the phase margin.
While split, a sink of about 1 mA on VOUT keeps the split loop stable with an
idle lane. It is let down over about 5 us after restore.

A SystemVerilog sequencer on the 50 MHz clock synchronises EN, pre-biases the
pass gate for 15 cycles with VOUT held down, holds the split network for
HOLD cycles after power-down ends, then restores it and raises PGOOD. Level
shifters carry its outputs to the VIN domain, and a guard forces them to the
power-down state while VCCD is absent.

The block diagram is shown below.

.. code-block:: text

             VIN ─────────┬────────────────┬──────────────────┐
                          │                │                  │
      VREF ──────────►┌───┴────┐  GATE ┌───┴─────┐            │
                      │  OTA   ├───────►│  PASS   ├──┬────────►├── VOUT
      FB ────────────►│ 5T     │   │    │ + PD    │  │         │
       ▲              └───┬────┘   │    └─────────┘  │   ┌─────┴────┐
       │          ITAIL   │        │    ┌─────────┐  │   │ DIVIDER  │
       │   IBIAS ►┌───────┴─┐      └───►│ MILLER  ├──┘   │ + MIN    │
       │          │  BIAS   ├──────────►│ RZ,CS,CP│      │   LOAD   │
       │          │ + SPLIT │ replica   │FOLLOWER │      └────┬─────┘
       │          │   SINK  │ line      └────▲────┘           │
       │          └─────────┘                │                │
       └─────────────────────────────────────┼────────────────┘ FB
      CLK,EN,RST_N,HOLD ►┌──────┐ PD,SPLIT,  ┌──────────┐
                         │ SEQ  │ PREBIAS    │ LEVEL    ├──► PD_HV, SPLIT_HV, PREBIAS_HV
                PGOOD ◄──┤ VCCD ├───────────►│ SHIFTERS │
                         └──────┘            │ + GUARD  │
                                             └──────────┘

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
       rises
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
     - Wake request, synchronised inside
   * - HOLD[6:0]
     - input
     - VCCD, static
     - Split hold in clock cycles, clamped to 68 to 69 inside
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
   * - CLK (MHz)
     -
     - 50
     -
   * - HOLD (cycles), after the clamp
     - 68
     -
     - 69

Any HOLD value is accepted and clamped to 68 to 69 by the sequencer. Below
68 a 20 mA lane at ss is still slewing when the network is restored, and
above 69 PGOOD can rise later than 1.5 us after EN. The wake bench starts
IBIAS at EN's edge, which is the latest arrival the pin allows, so every
wake-up figure includes the bias start.

4. Electrical characteristics
=============================

The figures below come from the last whole sign-off run, ``signoff run
--release signoff/cutwake.toml`` and ``signoff run --release
signoff/cutwake_core.toml`` on this revision's circuits, which both ended in
SIGNOFF PASS with nothing open. The macro benches simulate the extracted
core (bias, amplifier, Miller network and follower, drawn by
``layout/cutwake_core.py`` and extracted by Magic) with the pass device,
divider, level shifters and guard from their schematics, and the
sequencer's Yosys netlist in Icarus through d_cosim. The follower and guard
rows are from their block benches on the schematic. The corners are tt
(VIN 3.3 V, VCCD 1.8 V, 27 C, typical resistors and capacitors), ss (3.0 V,
1.6 V, -20 C, high) and ff (3.6 V, 1.95 V, 85 C, low). Each figure is the
worst over the corners and loads of its row, and the accuracy rows are the
mean and 3 sigma of 30 fixed-seed mismatch samples.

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
     - 1.8002 V
     - tt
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
     - 1.096 us
     - ss, 200 pF
     - extracted core
     - met
   * - Wake-up to 2%, stretch
     - at most 1.0 us
     - 1.096 us
     - ss, 200 pF
     - extracted core
     - missed (stretch)
   * - Overshoot during wake-up, 1 mA
     - at most 90 mV
     - 51.2 mV
     - ff, 200 pF
     - extracted core
     - met
   * - Lowest output, 0 to 20 mA, mean minus 3 sigma
     - at least 1.746 V
     - 1.7919 V
     - ff, 3.0 V
     - extracted core
     - met
   * - Highest output, 0 to 20 mA, mean plus 3 sigma
     - at most 1.854 V
     - 1.8071 V
     - ff, 3.6 V
     - extracted core
     - met
   * - Phase margin, 0 and 20 mA, 50 and 200 pF
     - at least 45 deg
     - 57.2 deg
     - ff, 0 mA, 200 pF
     - extracted core
     - met
   * - DC PSRR at 20 mA
     - at least 45 dB
     - 65.4 dB
     - ss
     - extracted core
     - met
   * - Quiescent current enabled, no lane, tt
     - at most 80 uA
     - 67.2 uA
     - tt
     - extracted core
     - met
   * - Quiescent current powered down, ff, 85 C
     - at most 2 uA
     - 0.090 uA
     - ff
     - extracted core
     - met
   * - Model wake-up against transistors, tt, 200 pF
     - at most 15%
     - 4.0%
     - tt, 1 mA
     - model and extracted core
     - met
   * - Sequencer bench, failed checks
     - at most 0
     - 0 of 28,254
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
     - 12.311 ns
     - slow
     - routed
     - met
   * - Sequencer hold slack, 5% derate
     - at least 0 ns
     - 0.158 ns
     - fast
     - routed
     - met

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
     - 1.320 us
     - ss, 20 mA, 200 pF
     - extracted core
     - met
   * - Overshoot at 0 and 20 mA
     - at most 90 mV
     - 57.9 mV
     - ff, 0 mA, 200 pF
     - extracted core
     - met
   * - Output step at restore, 0, 1 and 20 mA
     - at most 25 mV
     - 13.7 mV
     - ff, 0 mA, 50 pF
     - extracted core
     - met
   * - Output step at restore, its largest point
     - at most 25 mV
     - 13.7 mV
     - ff, 0 mA, 50 pF
     - extracted core
     - met
   * - Lowest VOUT from EN to PGOOD
     - at least -0.1 V
     - -0.019 V
     - tt, 0 mA, 50 pF
     - extracted core
     - met
   * - PGOOD after EN, HOLD 69
     - at most 1.5 us
     - 1.448 us
     - ss, 50 pF
     - extracted core
     - met
   * - VOUT from PGOOD on, HOLD 68
     - within 2%
     - 1.05%
     - ff, 0 mA, 200 pF
     - extracted core
     - met
   * - VOUT peak, VIN before VCCD and the reverse
     - at most 0.3 V
     - 0.086 V
     - tt, VIN first
     - extracted core
     - met
   * - Split-loop phase margin, 0 and 1 mA
     - at least 30 deg
     - 67.0 deg
     - ff, 0 mA, 200 pF
     - extracted core
     - met
   * - Model error budget
     - at most 54 mV
     - 11.4 mV
     - ff
     - model
     - met
   * - Divider .noise against 4kT R
     - 0.9 to 1.1
     - 1.000
     - every corner
     - model
     - met
   * - Device noise squares against the .noise total
     - 0.999 to 1.001
     - 1.000
     - every corner
     - model
     - met
   * - Follower offset, 3 sigma of 30 samples
     - within 15 mV
     - -9.5 mV
     - tt
     - schematic
     - met
   * - Follower gain over Y's range
     - at least 40 dB
     - 43.6 dB
     - ff
     - schematic
     - met
   * - Follower phase margin
     - at least 45 deg
     - 56.0 deg
     - ff, 50 pF
     - schematic
     - met
   * - Follower settling to 5 mV
     - at most 100 ns
     - 47.2 ns
     - ff, 50 pF
     - schematic
     - met
   * - Follower sink
     - at least 300 uA
     - 406 uA
     - ss
     - schematic
     - met
   * - Guard trip, VCCD rising, 3 sigma
     - 0.9 to 1.5 V
     - 1.279 V
     - ss
     - schematic
     - met
   * - Guard trip, VCCD falling, 3 sigma
     - 0.8 to 1.5 V
     - 0.931 V
     - ff
     - schematic
     - met
   * - Guard VIN current, VCCD present, absent, lost
     - at most 100 nA
     - 73.0 nA
     - ff, VCCD absent
     - schematic
     - met

5. Wake-up sequence
===================

The wake-up runs in the phases below, timed from EN's edge at the bench's
clock phase (EN 5 ns before a clock edge). The times are the model's at tt,
1 mA and 200 pF (``signoff sim signoff/cutwake.toml model --corner tt``),
and the transistor figures are from the wake bench on the extracted core.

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
     - 2 to 3 cycles (45 ns)
     - 45 ns
   * - Pre-bias
     - The replica G line pulls the pass gate from VIN to the 2 mA level
       (2.25 V at tt) while XMPB holds VOUT down and the follower brings
       plate A to Y. The bias lines settle 112 to 125 ns after IBIAS
       starts, inside this phase.
     - 15 cycles (300 ns)
     - 345 ns
   * - Dead time
     - The gate moves from the pre-bias level until VOUT starts to rise.
     - 7 ns
     - 352 ns
   * - Slew
     - VOUT rises at ITAIL / CS (3.0 V/us at tt, 2.6 V/us at ss).
     - 542 ns
     - 893 ns
   * - Settling
     - The split loop settles to within 2%.
     - 101 ns
     - 994 ns
   * - Restore
     - SPLIT falls HOLD cycles after PD, CP joins CS through S3, and the
       split sink is let down over about 5 us.
     - 68 cycles after PD
     - 1.405 us
   * - Power good
     - PGOOD rises one cycle after SPLIT falls.
     - 1 cycle
     - 1.425 us

The model's wake-up against the transistors at each corner (1 mA, 200 pF) is
given below. The locked row holds the typical corner to 15%.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Wake-up, model (us)
     - 0.994
     - 1.073
     - 0.916
   * - Wake-up, extracted core (us)
     - 1.035
     - 1.096
     - 0.975
   * - Error (%)
     - 4.0
     - 2.1
     - 6.0
   * - Slew rate ITAIL / CS, model (V/us)
     - 2.98
     - 2.58
     - 3.45
   * - Overshoot, model (mV)
     - 0
     - 0
     - 0
   * - Overshoot, extracted core (mV)
     - 36.7
     - 26.3
     - 51.2

The model leaves out the slew-end overshoot, as its split loop holds plate A
exactly on Y and the pass current follows the gate at once. Its wake-up time
still agrees, because the transistors enter the 2% band near the overshoot's
peak. The figures at ss and ff are from
``signoff sim signoff/cutwake.toml model --corner tt,ss,ff -D model_wake_corners=all``.

The wake-up at the three corners and at three loads is plotted below
(``make curves``, wake bench, extracted core).

.. image:: wake_corners.png

.. image:: wake_loads.png

Power-down is asked by EN falling or RST_N asserted. EN reaches the sequence
through the synchroniser, so PD rises and PGOOD falls 2 to 3 cycles after
EN falls. RST_N acts at once, without a clock. VOUT is then pulled down by
XMPD, and the gate is held at VIN.

6. Sequencer interface
======================

The sequencer's registers are listed below. Each is reset by RST_N low.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 56

   * - Register
     - Width
     - Reset
     - Function
   * - en_meta, en_sync
     - 1, 1
     - 0, 0
     - EN synchroniser
   * - count
     - 7
     - 0
     - Cycles since PD fell, stops at the clamped HOLD
   * - pd
     - 1
     - 1
     - Power-down, falls on the first cycle of a synchronised EN
   * - prebias
     - 1
     - 0
     - High for the first 15 cycles after PD falls
   * - split
     - 1
     - 1
     - Falls when count reaches the clamped HOLD
   * - pgood
     - 1
     - 0
     - Follows split, inverted, one cycle later

HOLD is read every cycle through the clamp, so a change while the count runs
moves the restore to the new value if count has not passed it. EN falling in
the last hold cycle still lets SPLIT fall and raises PGOOD for one cycle
(20 ns) before the macro powers down, because EN reaches the sequence through
the synchroniser. A system that must see no PGOOD pulse after EN falls should
ignore PGOOD for 3 cycles after dropping EN.

The RTL is verified by a self-checking cocotb bench and an Icarus reset test,
and routed by OpenROAD-flow-scripts on sky130_fd_sc_hd at 50 MHz, with the
results below from the same sign-off run. The wake-up benches simulate the
Yosys netlist of the same RTL, not the routed one.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - View
   * - Checks made by the cocotb bench
     - 28,254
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
     - 12.311 ns
     - routed, 5% derate
   * - Setup slack, fast (ff, -40 C, 1.95 V)
     - 13.960 ns
     - routed, 5% derate
   * - Hold slack, slow
     - 0.630 ns
     - routed, 5% derate
   * - Hold slack, fast
     - 0.158 ns
     - routed, 5% derate
   * - Die, core
     - 60 x 60 um, 50 x 50 um
     - routed
   * - Cells
     - 72 (13 registers) and 30 taps
     - routed

The bench compares every output at every clock edge with a reference model
of the sequence, over HOLD of 0, 1, 67, 68, 69, 70 and 127, EN falling in
every phase, RST_N in the middle of a sequence and HOLD changed while the
count runs. The reset test drives every input and the clock to X and random
values under reset. The flow's own ``make lvs`` fails as installed and is
not run, so the routed netlist has no LVS.

7. Stability
============

The restored loop is measured by Tian's method at FB (loop bench), and the
split loop with the network held split (split bench). The worst phase
margins of the sign-off run are given in section 4. The loop gain at tt is
plotted below (``make curves``, extracted core).

.. image:: loop_gain.png

The supply rejection over frequency at 20 mA is plotted below.

.. image:: psrr.png

8. Output error and noise
=========================

The model's output error budget adds the systematic error at 1 mA, the full
line and load swings, and 3 sigma of the amplifier offset and the divider
mismatch. The amplifier offset follows from the kit's threshold matching
coefficients and the gm of the pair and mirror from block runs. Its figures,
from the model bench of the sign-off run, are given below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (mV unless stated)
     - tt
     - ss
     - ff
   * - Amplifier offset, sigma at VOUT
     - 1.51
     - 1.47
     - 1.54
   * - Divider mismatch, sigma at VOUT
     - 0.55
     - 0.55
     - 0.55
   * - Systematic, 1 mA
     - 0.25
     - 0.13
     - 0.44
   * - Line, 3.0 to 3.6 V
     - 0.06
     - 0.05
     - 0.07
   * - Load, 0 to 20 mA
     - 3.12
     - 2.72
     - 3.78
   * - Random, 3 sigma
     - 6.98
     - 6.83
     - 7.14
   * - Budget
     - 10.4
     - 9.7
     - 11.4
   * - Output noise 10 Hz to 1 MHz (uV rms)
     - 31.0
     - 28.4
     - 34.1
   * - Noise density at 1 kHz (nV/sqrt(Hz))
     - 142.5
     - 130.7
     - 156.0

The mismatch rows of the same run bound the output at 1.7919 to 1.8071 V
(mean and 3 sigma of 30 samples), 8.1 mV below and 7.1 mV above 1.8 V, so
the budget, which adds its terms linearly, is conservative by about 3 mV.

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

9. Lane load step
=================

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

10. Layout
==========

The core (bias, error amplifier, Miller network with its switches, and the
follower) is drawn by ``layout/cutwake_core.py`` with klayout.db. It is clean
in Magic DRC and the kit's KLayout deck, matches its schematic in netgen LVS,
and its area is 49,872 um2. The pass device, divider, level shifters and
guard are not drawn. The layout is shown below (``doc/core_layout.py``).

.. image:: core_layout.png

11. Open items
==============

The items below are measured and open.

- The stretch row (wake-up within 1 us) is missed at ss, with 1.096 us at
  200 pF, and met at tt and ff. It gates nothing. The bias lines start only
  with IBIAS at EN, and the pre-bias waits for them. The tail-current boost
  released by a comparator, planned for a later revision, is aimed at it.
- A lane step of 20 mA in 100 ns moves VOUT by 0.60 to 0.70 V, and the step
  back leaves VOUT near 2.4 V for a few microseconds (section 9). No row
  limits it.
- The model leaves out the slew-end overshoot of the wake-up (section 5).
- EN falling in the last hold cycle gives a 20 ns PGOOD pulse (section 6).
- The routed sequencer has no LVS, because the flow's ``make lvs`` fails as
  installed. The wake-up benches simulate the Yosys netlist, not the routed
  one.
- Only the core is drawn. The pass device, divider, level shifters and
  guard are simulated from their schematics, with estimated wire loads.
