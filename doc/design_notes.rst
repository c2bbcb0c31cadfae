.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=====================================
Cutwake design notes
=====================================

1. Design failures of the first cut
===================================

Each failure met while the first cut was built is listed below with its cause
and its fix. Figures come from schematic runs of the named bench with
``signoff sim signoff/cutwake.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Failure
     - Cause
     - Fix
   * - Tail current 8% low at ss (bias)
     - At 0.22 V of drain voltage the tail units are still leaving
       saturation, while a plain diode reference sits at 0.95 V.
     - The reference drain hangs 0.6 V below its gate through three
       res_high_po units, so it sits near the tail's own drain voltage. The
       tail is now within -3% to +2.4% of 20 uA.
   * - Replica line 13 to 19% high (bias)
     - The feed unit runs near 2 V and the PMOS outputs see 1 V more VSD than
       their diode.
     - The PMOS output width is set to a 1.65:1 ratio, which gives 9.9 to
       10.5 uA a unit.
   * - Amplifier gain 45.6 dB at ss (ota)
     - The PMOS mirror's output conductance dominates at L = 2 um.
     - Mirror at L = 3 um, 49.7 to 51.5 dB. L = 4 um moved the mirror pole
       near 6 MHz.
   * - Tail line start 96 to 103 ns (bias)
     - 5 uA charges the pin and ten w=10 l=1 unit gates.
     - Unit reduced to w=7 l=1; 60 to 70 ns.
   * - VPRE_C 30 mV low at ff (miller)
     - The replica's VSD equals its VSG, about 1 V, against VIN - 1.8 V on the
       pass device, and channel-length modulation separates the two.
     - Two fingers more on the replica (350 um for 300 uA). The error is now
       +9, -3 and -17 mV at ss, tt and ff.
   * - Pre-bias lift 108 mV at ff (miller)
     - The pass device at VSD = VIN carries about 2.7 times the replica's
       density at the same gate voltage.
     - Replica G at 32 uA for each 1000 um (1250 um on 40 uA); 88 mV.
   * - Plate A 106 mV off during the slew (miller)
     - S2's on-resistance and the drop of replica current as VOUT pushes
       plate A up through CP.
     - S2 four times wider and the sink raised to 30 units; 40 to 58 mV,
       recovered 150 ns after the ramp.
   * - Divider 3 sigma near 5 mV at 1 um width (divider)
     - Area of the units, by the kit's matching figures.
     - Units 2.85 um wide, about 1.7 mV at VOUT. That figure is from a
       300-sample run of a scratch deck that was not kept; the dc bench's own
       30 samples give a sigma of 1.4 to 1.8 mV for the whole output.
   * - Wake-up 2.07 us at tt, restore with VOUT at 1.2 V (wake)
     - A 40 ns pre-bias ends before the replica line NREP is up, so GATE
       slews from VIN on the tail current alone, and the dead time was
       0.4 us at tt and 0.55 us at ss. HOLD = 37 then expired mid-slew.
     - Pre-bias widened to 8 cycles, which covers the replica line's start,
       and HOLD set to 50. The dead time fell to about 0.15 us at ss.
   * - Counter jumped from 39 to 56 at tt (wake)
     - The synthesised netlist has no clock tree. The clock pin's 1 ns edge
       reached the flip-flops at their own thresholds and a hold race
       corrupted the count, so SPLIT fell eight cycles early at tt only.
     - A kit clock buffer (clkbuf_4) drives the sequencer inside the macro.
   * - FORCE low for VIN 1.3 to 2.3 V with VCCD absent (supply)
     - The guard's SENSE node charges from a few nA and lags a 10 us VIN
       ramp, so the inverter sees it low.
     - A 0.2 pF MIM from VIN to SENSE makes SENSE follow the ramp.
   * - VOUT reached 0.44 V while VIN ramped before VCCD (supply)
     - CS holds GATE near VOUT while VIN rises. The 4/0.5 gate pull-up is too
       weak below VIN = 1.2 V, so the pass device conducts.
     - Gate pull-up 20/0.5 and VOUT pull-down 5/0.5; 0.07 V at tt.
   * - Wake runs at 0 and 20 mA gave no figure (wake)
     - The record of 3.5 us ended while VOUT still recovered from the
       restore step, and the final-value check refused it.
     - Record lengthened to 5 us, so the rows print their real figure.
   * - Synthesis stopped with undriven outputs (seq)
     - Yosys' check had no pin directions for the kit cells.
     - The Liberty file is read with ``read_liberty -lib`` first, and the
       isolation cells are kept out of ABC with ``-dont_use *lpflow*``.
   * - Sequencer bench took 2 min 42 s (seq)
     - A 0.05 ns transient step also caps the internal time step.
     - ``.tran 1n``; 15 s.
   * - Guard drew 64 to 76 nA and tripped 25 us late (guard)
     - The long PMOS stack pulled SENSE up itself, with slow inner nodes.
     - The stack only sets a reference, and a 20 um mirror device copies it;
       9 to 48 nA.
   * - Guard trip at 0.85 to 1.05 V (guard)
     - A two-unit NMOS sense stack, too near the 0.8 V floor.
     - Six 0.42/20 units; 1.04 to 1.12 V.
   * - FORCE fell 14 to 20 us after VCCD was lost, 7.88 uA of VIN current
       15 us after VCCD reached 0 V at ss (guard)
     - SENSE was charged by the 4 to 22 nA mirror copy into the 0.2 pF
       bootstrap capacitor, so it stayed between the rails for tens of us.
     - SENSE is now the output of an inverter on VCCD, supplied from a
       clamped node REF, so its PMOS lifts SENSE within 0.1 us once VCCD is
       lost. The clamp is a copy of the inverter's devices, so the trip
       tracks the corner.
   * - FORCE crossed mid-rail three times during the VIN ramp at ss (guard)
     - The sense PMOS conducts only once REF passes about 1.2 V at -20 C,
       and FORCE_N rose to 0.4 of VIN through coupling, so the output
       stage switched just as VIN passed 1.5 V.
     - A 0.29 pF MIM lifts REF with VIN, and 8 fF from REF to SENSE lets
       the level-up NMOS (now 1/1) hold FORCE_N low from VIN near 1.1 V.
   * - Guard VIN current 83 nA at ff with VCCD absent (guard)
     - Three full copies of the reference (reference, REF feed and FORCE_N
       pull-up) plus REF still settling through the 0.29 pF MIM.
     - REF is fed by a half copy (two units in series); 69 nA, and 74 nA
       at 3 sigma.
   * - Rising trip 1.46 V at ss, FORCE released 14 us after VCCD returned
       (guard)
     - An 8 fF MIM on FORCE_N, tried against the ramp coupling, charged from
       a half-copy pull-up of about 2.5 nA.
     - The MIM was removed in favour of the SENSE bootstrap, and FORCE_N is
       pulled up by a full copy again; 1.25 V.
   * - Rising trip 1.37 V at ss with 18 fF from REF to SENSE (guard)
     - The sense stack discharges the bootstrap on release from a few nA.
     - Bootstrap cut to 8 fF, about twice the SENSE node.

2. Design failures of the follower revision
===========================================

The follower revision replaced replica C by a follower of Y on plate A, added
a split-only sink on VOUT and drew the core. Each failure met on the way is
listed below with its cause and its fix. Runs are named as in Section 1
(``sim wake ss`` for ``signoff sim signoff/cutwake.toml wake --corner ss``),
and each says whether it simulated the schematic (``--schematic``) or the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Failure
     - Cause
     - Fix
   * - Split loop at 0 mA: 0.7 to 3.8 degrees at ss and ff, 50 and 200 pF
       (``sim split``, schematic)
     - With CP driven by the follower, CP feeds GATE forward onto VOUT, and
       at 40 uA gm2 RZ is under CC/CS, so the loop has a right-half-plane
       zero and an output pole far below the 3 MHz split crossover.
     - A split-only sink of about 0.5 mA on VOUT (XM14, gate from the
       replica line through XM13). The worst split margin is 47.8 degrees
       (ff, 0 mA, 200 pF, schematic).
   * - Pre-bias took GATE only to 2.63 V at ss before it ended, and the dead
       time from EN was 0.45 us (``sim wake ss``, schematic)
     - IBIAS starts with EN, so the bias lines are up 130 to 200 ns after
       EN, while the eight-cycle pre-bias ended 160 ns after PD fell. The
       40 uA replica G sink also needed 175 ns to move GATE by 1 V.
     - Pre-bias of 15 cycles, replica G sink of 80 uA, and VOUT held down by
       XMPB for the whole pre-bias. The 20 mA wake-up at ss fell from
       2.8 us to 1.3 us.
   * - VOUT at -0.24 V at tt, 0 mA, 50 pF as plate A left VIN (first cut)
     - CP couples plate A's fall from VIN onto a VOUT held only by the
       minimum load.
     - XMPB holds VOUT during the pre-bias. The lowest VOUT is now -19 mV
       (row vout_low).
   * - Overshoot 97 mV at ff, 0 mA and 88 mV at 1 mA, 200 pF with CS of two
       units (``sim wake ff``, schematic)
     - A slew-end overshoot of the split phase. The excess pass current is
       CL times ITAIL/CS, and the split loop turns it round only at ITAIL
       over CS and the gate capacitance.
     - CS of 6.2 pF as five half units (CP 23 half units), which slews at
       3.2 V/us at ss and brings the ff overshoot to 45 to 50 mV. Three units
       (41 mV) made the 1 mA wake-up at ss 1.57 us.
   * - VOUT bumped by 55 mV and took 2.46 us to settle at ff, 0 mA after
       restore (``sim wake ff``, schematic)
     - The split sink was let down by a 180 nA bleed, faster than the
       restored loop can follow at zero load.
     - A slower bleed. The 0 mA wake-up at ff is 0.9 us.
   * - VOUT stepped by 40 to 47 mV at restore at every load (``sim wake``,
       extracted core)
     - Opening XM13 together with the fast clamp of the replica line took
       70 mV off the split sink's gate, about a third of its current.
     - A half-size dummy on XM13 and a weak clamp of the replica line, so
       the switch opens before the line falls.
   * - PGOOD at 1.505 us at ff with HOLD 70 (``sim wake``, extracted core)
     - The EN synchroniser takes two to four cycles, depending on where EN
       falls in the clock period.
     - HOLD 66, which still covers the 20 mA wake-up at ss (raised to 68
       below).
   * - PGOOD with a 20 mA lane 2.1 % low at ss with HOLD 64 (``sim wake ss``,
       extracted core)
     - SPLIT fell before the 20 mA slew had settled, and the restored loop
       finished it at ITAIL over CC, so the wake-up took 1.40 us against
       1.32 us at HOLD 66.
     - The sequencer clamps HOLD to 66 to 69 cycles (raised to 68 below).
   * - One of six mismatch samples at ss, 20 mA, 50 pF had VOUT 2.5 % off
       after PGOOD with HOLD 66 (``make wake-mismatch``, extracted core)
     - The follower's offset moved plate A by 12 mV, so the restore step
       was -11 mV, and it came while the 20 mA slew was still within 1.5 %.
     - HOLD clamped to 68 to 69. The same sample at 68 is 0.74 % off.
   * - The sequencer's outputs went unknown in one mismatch sample at ff,
       and SPLIT never fell (``make wake-mismatch``, extracted core)
     - The input bridges had an unknown band from 0.7 to 0.8 V. A clock edge
       crossing it reached the kit's flop models as an unknown edge, which
       sets their outputs to X.
     - One bridge threshold at 0.8 V, and unknown outputs mapped to the
       power-down levels.
   * - Counter jumped from 31 to 48 at tt and SPLIT fell after 48 of 70
       cycles (``sim wake tt``, extracted core); at ff with a tighter
       truncation tolerance it jumped at the first cycles
     - The Yosys netlist has no clock tree and no hold fixing. As kit
       transistors in ngspice, a 0.5 ns time step carried a flop through its
       hold window when four lower bits fell together.
     - The wake and supply benches run the same Yosys netlist in Icarus
       through d_cosim, with the kit's functional cell models. A wake point
       also fell from about 4 minutes to under one.
   * - Core LVS failed on two capacitors in cutwake_miller (core sign-off)
     - The wire estimates on Y and plate A are ideal capacitors.
     - They were removed once the core was drawn; the extraction gives
       those wires.
   * - Follower gain 39.1 dB at ff and offset -14 mV (``sim follower``,
       schematic)
     - Short PMOS mirror devices, and NMOS mirror devices at a low
       overdrive whose mismatch outweighed the pair.
     - PMOS units at L = 1.2 um and NMOS mirror units at W/L = 2; 43.5 dB
       and -9.5 mV at 3 sigma.

3. Design failures of the boost revision
========================================

The boost revision added the BOOST pin, the boost devices in the amplifier,
follower and gate pre-bias, the window cell with its latch, the 36-unit
divider with its LOW tap, and the restore gated by LOW. Each failure met on
the way is listed below with its cause and its fix. Runs are named as in
Section 2, and a run at boost=1 is a boost-mode point
(``--at boost=1``).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - A 20 mA count-mode wake-up at ss, 50 pF,
       HOLD 69 took 1.85 us against 1.33 us, with
       a 36 mV restore step and PGOOD 5.3% off
       (``sim wake ss``, extracted core)
     - The gates of the twelve boost units and the
       replica boost units sat on NBIAS and NREP
       and slowed the lines' start by 50 to 60 ns.
       The slew was still running at the HOLD
       restore, and the restored loop finished it
       at ITAIL over CC.
     - Gate switches on BOOST_ON keep the boost
       units off the lines in count mode, the
       window feed is half a unit wide, and the
       layout holds NBIAS to 47.5 fF and NREP to
       70.8 fF of wiring (from 93.6 and 92.4 fF).
       The same point wakes in 1.335 us.
   * - With the first window, RELEASE rose
       1.17 us after EN at tt, long after VOUT had
       reached 1.8 V. The overshoot was 138 mV,
       and PGOOD came from the timeout at 1.40 us
       (``sim wake tt`` at boost=1, schematic)
     - The window's NMOS line took about 660 ns
       to start, and the comparator's output fell
       from VIN on about 1 uA.
     - Five-transistor comparators, a start-up
       booster for the window's line, a tail
       capacitor, five tail units while armed and
       an output clamp. The release delay is 6.3
       to 7.4 ns (``sim window``, schematic).
   * - A restore a fixed six cycles after RELEASE
       came with VOUT at 67% of final. At ss,
       20 mA, 200 pF the wake-up took 1.35 us
       with a 99 mV restore step (``sim wake ss``
       at boost=1, schematic), and at ff, 0 mA,
       50 pF the step was 31 mV.
     - Six cycles after RELEASE VOUT was still
       slewing, and the restored loop finished the
       slew.
     - The restore waits for LOW to stay clear.
   * - PGOOD at 1.06 to 1.08 us at ss, 20 mA in
       boost mode (``sim wake ss`` at boost=1,
       extracted core)
     - LOW's single-unit tail took about 100 ns to
       turn its output, and six settle cycles
       followed it.
     - LOW's tail at three units, two settle
       cycles, and PGOOD with the restore in boost
       mode. PGOOD now rises by 0.98 us.
   * - VOUT fell to -86 mV at ss, 0 mA, 50 pF in
       boost mode (``sim wake ss`` at boost=1,
       extracted core)
     - A pre-bias of nine or ten cycles ended
       before GATE, Y and plate A had fallen,
       because the follower cannot follow Y above
       VIN - 0.7 V. The boosted follower then took
       plate A down 0.9 V in 40 ns with VOUT free.
     - A pre-bias of twelve cycles. The lowest
       VOUT is -75 mV, and the wake-up is no
       longer.
   * - The sequencer did not compile with a port
       named release (``make logic``)
     - ``release`` is a SystemVerilog keyword.
     - The window's ports are named
       window_release and window_low.
   * - Window samples taken during the pre-bias
       were counted (cocotb bench, ``make logic``)
     - The first samples that leave the
       synchroniser after PREBIAS falls were taken
       while PREBIAS was still high, when the
       window may not yet be biased.
     - The window counts only from
       PREBIAS_BOOST + 3 edges, whose sample was
       taken at the first edge after PREBIAS fell.
   * - A cocotb test stopped when the sequencer's
       constants changed (cocotb bench,
       ``make logic``)
     - Delays computed from the simulator's float
       time could not be represented.
     - The bench rounds its delays to the
       picosecond.
   * - The core failed LVS with the new ports
       (``signoff extract signoff/cutwake_core.toml
       cutwake_core``)
     - The new ports had no labels in the layout
       script.
     - Every new port is labelled.
   * - WBIAS coupled 8.2 fF to Y (``signoff extract``,
       extracted core)
     - WBIAS's spine landed beside Y.
     - The spine was moved.
   * - BOOST_ON coupled 6.4 fF to WBIAS
       (``signoff extract``, extracted core)
     - Their tracks were neighbours.
     - The BTAIL track is placed between them,
       which leaves 4.5 fF.
   * - Wider gaps in the split sink's row raised
       SKGATE's coupling to VOUT from 12.4 to
       14.9 fF (``signoff extract``, extracted core)
     - SKGATE holds the split sink's gate, and
       charge coupled onto it moves the sink at
       restore (design review, V1).
     - The wider gaps were given up.
   * - The RELEASE threshold moved with the
       window's tail current (``sim window``,
       schematic)
     - The comparator had a fixed-current load.
     - Five-transistor comparators with mirror
       loads.
   * - A cascode on the VOUT side of RELEASE cost
       4 ns of delay (``sim window``, schematic)
     - The cascode added a node to the path
       from VOUT to RELEASE.
     - The cascode was removed.
   * - The window drew 47 uA in count mode
       (``sim window``, schematic)
     - The tail node was clamped to VSS while the
       window was off, and the pair conducted
       with VREF and VOUT on its gates.
     - The tail capacitor is parted from the tail
       node and emptied while the window is off,
       and the tail node is left free.
   * - RELEASE and LOW reached 1.67 V while VIN
       ramped with VCCD up (``sim window``,
       schematic)
     - The VIN-domain gates read low without VIN,
       so the output stages on VCCD saw their
       inputs low.
     - A pull-down on VCCD with two thresholds
       holds both outputs low until VIN has passed
       two NMOS thresholds.
   * - Turning the window line's booster off
       kicked NBIAS by 40 mV (``sim window``,
       schematic)
     - The booster's switch sat on the NBIAS side
       of its feed units, so its gate edge
       coupled onto the line.
     - The switch moved to the source side of the
       feed units.
   * - Switching the tail capacitor at release
       kicked VREF by 8 to 10 mV (``sim window``,
       schematic)
     - The tail capacitor was switched off at
       release, and the step on the tail node
       reached VREF through the pair.
     - Reverted. The capacitor stays on the tail
       while the window is on, and the kick is 3 to
       4 mV.
   * - A boost-mode wake-up after a three-clock
       power-down ran without the boost: 0.999 us,
       PGOOD 1.161 us at ss, 0 mA, 200 pF (the
       built revision's review, extracted core)
     - VOUT was still near 1.7 V when PD fell, so
       RELEASE tripped as soon as the window was
       biased and reset the latch. RELEASE then
       fell on a 62 nA sink and the sequencer never
       saw it rise.
     - The latch ignores RELEASE during the
       pre-bias, and RELEASE is clamped low there
       while XMPB empties VOUT. 0.640 us, PGOOD
       0.802 us (``sim wake ss`` at boost=1,
       rewake=1, extracted core).
   * - PGOOD rose at the HOLD timeout in boost mode
       with VCCD up and VIN absent (the review's
       RTL run)
     - LOW was forced low without VIN, and a low
       LOW reads as VOUT good.
     - LOW is driven high without VIN; row
       window_low_without_vin.
   * - PGOOD stayed high for 40 ns after the first
       EN stage had sampled EN low (the review's
       RTL run)
     - PGOOD's own hold term kept it up until the
       second stage cleared it.
     - PGOOD is set and held only while the first
       stage is high.
   * - BOOST changed one clock before PD fell could
       leave the latch unset in a boost-mode
       sequence (the review's RTL run)
     - BOOST was taken at the edge at which PD
       fell, so the latch's set lasted only the
       skew between two shifters.
     - BOOST is taken only while EN is not yet
       synchronised, one edge before PD falls.
   * - The clean-clone run of 77f882d gave no
       follower figures, and its sign-off ended
       SIGNOFF FAIL
     - The follower bench still instanced the
       follower without its new PREBIAS_HV_N and
       BOOST_ON ports, which ngspice refused. The
       block benches that no row runs (ota, bias,
       miller) had the same gap.
     - The benches hold both ports at their
       count-mode levels through their source
       impedance (dd94341).
   * - The boost-mode accuracy rows at 30 samples
       took about 50 s a run, 180 runs (clean-clone
       run of bc1e46d, stopped)
     - The dc sweep needs gmin stepping at most of
       its points, and with the window in the
       macro a run takes 37 s against 18 s without
       it at tt.
     - The window adds no DC path or mismatch term
       to the loop, so the boost-mode rows run
       nominal at both supply ends and the
       mismatch stays with the count-mode rows.

4. Open design problems
=======================

The wake-up had no open row on the extracted core in the release run. The
problems below are measured and not yet solved.

In count mode the stretch row (wake-up within 1 us at 1 mA) is missed at ss
(1.056 us at 200 pF) and tt (1.005 us), and met at ff (0.949 us), in the
clean-clone run of 56055da. It gates nothing. After the line-start kick and
the 12-cycle pre-bias the dead time and the slew at ITAIL / CS still take
about 0.7 us at ss. The boost mode is held to 1 us by rows of its own.

In count mode the slew at ss, 20 mA, 200 pF ends 147 ns before the restore,
and 4 mismatch samples there wake in 1.222 to 1.339 us (rows
wake_time_load_ends and wake_time_mismatch). Over 8 samples the design
review measured a mean of 1.252 us and a sigma of 48 ns, so the margin to
the restore at 1.4215 us is about 3 sigma. With 2 pF on the IBIAS pin the
review's run missed the 1.5 us row (section 10).

After the release VOUT first rises on switching charge and then falls back
by up to 68.8 mV at 20 mA, 50 pF (row boost_release_drawdown, unmet,
section 9).

The window is simulated from its schematic and is not drawn yet, so its
wiring, and the coupling of BOOST_ON and its outputs onto the core's lines,
are not in any figure.

At 0 mA VOUT sits up to about 10 mV above its final value while the split
sink releases, for about 5 us after restore. The wake record is 10 us long,
so that its final value is taken after the release.

A lane step of 20 mA in 100 ns pulls VOUT down by 0.60 to 0.70 V and a step
back to 0 lifts it by 0.55 to 0.66 V (``make load-step``, extracted core).
The restored loop crosses over near 300 kHz with 20 uA of tail into 35 pF,
so the gate cannot follow a 100 ns edge, and the output capacitor alone
carries the step. After the step down, the gate is driven to VIN and only
the 40 uA of divider and minimum load pull VOUT back from about 2.4 V. The
integrator then winds the gate past its level, and at 200 pF VOUT undershoots
to 1.44 to 1.57 V, about 6 us after the step. The specification sets no limit
on the lane step. A lane with such edges needs its own decoupling, or a later
revision needs a VOUT pull-down that acts on overshoot and more tail current
in the restored loop.

The model leaves out the slew-end overshoot of the split phase (37 to 51 mV
in the transistor runs). Its split loop holds plate A exactly on Y, and the
pass current follows the gate at once, so the loop leaves the slew with more
damping than the circuit has. Its wake-up time still lies within 2 to 6% of
the transistors at every corner (section 8), because the transistors enter
the 2% band near the overshoot's peak and the model a little before it.

5. Run times
============

The sequencer runs in co-simulation, so one wake point (10 us of record)
takes one to two minutes on one thread, against about four minutes with the
netlist as kit transistors.

With four planted faults, the sign-off ran them side by side on two cores
each, and the layout fault's 18 wake points (its row restore_step at every
corner and load) took 12.8 minutes of a 29.5-minute sign-off. The fault is
now judged by the row restore_step_idle, the one point where the restore
step is largest (ff, 0 mA, 50 pF), and reruns a single wake point.

The boost revision's clean-clone ``.ci/run`` on 77f882d took 45.5 minutes
on 8 cores and, in a later run, 292 CPU-minutes: the dc bench's 186 runs at
38 s (gmin stepping at most sweep points) and 64 wake points at 105 s made
three quarters of it. The repair revision's run on 0a6a710 took 18.9
minutes and 135.9 CPU-minutes. On the machine of the count-mode restore
repair, the clean-clone run of a52aac9 took 27.4 minutes and 198.5
CPU-minutes (section 10), and that of 56055da took 20.0 minutes and 142.0
CPU-minutes with an empty HOME, so a two-core machine needs about 75
minutes against CI's 2 hours. Its CPU time by bench is given below, as the
time from each run's deck to the last file it wrote, summed over the runs.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 18

   * - Bench
     - Runs
     - Each, s
     - CPU-minutes
   * - wake
     - 70
     - 77
     - 90.2
   * - dc
     - 186
     - 4.3
     - 13.2
   * - model
     - 3
     - 155
     - 7.7
   * - supply
     - 6
     - 74
     - 7.4
   * - guard
     - 90
     - 4.5
     - 6.8
   * - window
     - 93
     - 3.8
     - 5.8
   * - follower
     - 39
     - 3.4
     - 2.2
   * - flow
     - 1
     - 86
     - 1.4
   * - loop, split, split_boost, psrr, iq, budget, logic
     - 66
     - 1.1 to 21
     - 3.0
   * - five planted faults, whole
     -
     -
     - 117 s on 8 cores

The dc bench's points converge directly, the wake bench runs at the tight
truncation tolerance only up to 3 us, its three count-mode rows at 1 mA
share the locked rows' points, and the divider fault runs the budget bench
(section 9). The PGOOD-time points at HOLD 69 and the mismatch samples end
at 4 us, the window's mismatch samples stop after the LOW ramp, and the
model's split amplifier run skips its FB sweep (section 10). No row lost a
corner, load, sample or point. The wake bench is still six tenths of the
CPU time. Each 50 MHz clock edge costs about 40 Newton iterations of the
whole macro, most of them in the kit clock buffer, and the count-mode
records at 0 and 1 mA keep 10 us, because the split sink lets go at a light
lane only by about 9 us.

6. Crossings
============

The block benches were run at the crossings of the process, supply and
temperature ranges, outside CI, with ``make crossings``. The bias,
amplifier and follower benches, which simulate cutwake_bias, were run
again on the count-mode restore repair, and their rows below are from that
run; the others are from the repair revision's blocks. It runs
``signoff sim crossings/cutwake_crossings.toml BENCH --schematic`` for each
block bench, and every figure below is from the schematic. The crossings are
listed in the table below. The passives-against-transistors cases keep their
own corner's supplies, which are also the harder ends: 3.0 V for slow
devices (headroom) and 3.6 V for fast ones (gain and leakage).

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 12 12 12

   * - Crossing
     - Devices
     - Res and cap
     - Temp (C)
     - VIN (V)
     - VCCD (V)
   * - ss_cold_3v0
     - ss
     - high
     - -20
     - 3.0
     - 1.6
   * - ss_cold_3v6
     - ss
     - high
     - -20
     - 3.6
     - 1.6
   * - ff_hot_3v0
     - ff
     - low
     - 85
     - 3.0
     - 1.95
   * - ss_rc_low
     - ss
     - low
     - 27
     - 3.0
     - 1.6
   * - ff_rc_high
     - ff
     - high
     - 27
     - 3.6
     - 1.95

The crossing ss_cold_3v0 is the ss corner itself and reproduces its figures.
The sequencer runs on VCCD alone, so its bench was not run at ss_cold_3v6.
The figures that bear on each block's job are given in the table below, with
the bench that printed each one. The follower figures are systematic (no
mismatch) and at the bench's 200 pF load.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 12

   * - Figure (bench)
     - ss_cold_3v0
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_rc_low
     - ff_rc_high
   * - Tail current, uA (bias)
     - 19.83
     - 19.83
     - 20.14
     - 19.54
     - 20.88
   * - Replica unit current, uA (bias)
     - 10.12
     - 10.90
     - 9.92
     - 9.84
     - 10.79
   * - Split sink current, uA (bias)
     - 863
     - 923
     - 1066
     - 827
     - 1211
   * - Tail to 90% after PD falls, ns (bias)
     - 40.8
     - 7.0
     - 37.0
     - 40.7
     - 5.6
   * - Replica line to 90% after PD falls, ns (bias)
     - 71.6
     - 62.3
     - 68.1
     - 72.2
     - 60.4
   * - Amplifier gain at 10 Hz, dB (ota)
     - 51.5
     - 51.8
     - 49.5
     - 50.7
     - 50.8
   * - GATE range within 6 dB of peak gain, V (ota)
     - 0.57 to 2.72
     - 0.59 to 3.32
     - 0.71 to 2.69
     - 0.62 to 2.71
     - 0.67 to 3.29
   * - Pass gate at 20 mA and 40 uA, V (pass)
     - 1.31, 1.99
     - 1.94, 2.60
     - 1.51, 2.32
     - 1.33, 2.09
     - 2.11, 2.81
   * - RZ against 1/gm of the pass device at 40 uA, kOhm (miller, pass)
     - 2.83, 1.14
     - 2.83, 1.14
     - 2.26, 1.53
     - 2.17, 1.31
     - 2.92, 1.31
   * - CS, pF (miller)
     - 6.97
     - 6.97
     - 5.48
     - 5.48
     - 6.97
   * - Pass current at VPRE_G with VOUT at 0 V, uA (miller)
     - 1124
     - 1311
     - 1270
     - 1113
     - 1514
   * - Follower offset, mV (follower)
     - -1.75
     - -1.42
     - -2.62
     - -2.03
     - -1.80
   * - Follower lowest gain, dB (follower)
     - 46.3
     - 46.5
     - 43.4
     - 45.1
     - 45.0
   * - Follower phase margin, deg (follower)
     - 62.7
     - 61.7
     - 61.6
     - 59.8
     - 63.4
   * - Follower settling, ns (follower)
     - 35.5
     - 33.1
     - 38.3
     - 36.4
     - 34.6
   * - Follower sink, uA (follower)
     - 403
     - 451
     - 403
     - 393
     - 452
   * - Shifter rise delay, ns (levelshift)
     - 2.13
     - 1.76
     - 2.00
     - 2.33
     - 1.51
   * - Shifter force delay with VCCD at 0 V, ns (levelshift)
     - 2.06
     - 1.66
     - 2.02
     - 2.29
     - 1.53
   * - PGOOD after EN with HOLD 66, ns (seq, before the clamp rose to 68)
     - 1397.6
     - not run
     - 1397.2
     - 1397.6
     - 1397.2
   * - VCCD at which FORCE releases, rising, V (guard)
     - 1.272
     - 1.307
     - 1.115
     - 1.215
     - 1.231
   * - VCCD at which FORCE asserts, falling, V (guard)
     - 0.994
     - 1.084
     - 0.857
     - 0.943
     - 1.003
   * - FORCE delay after VCCD falls through 0.5 V, us (guard)
     - 0.101
     - 0.072
     - 0.082
     - 0.093
     - 0.071
   * - Guard VIN current 15 us after VCCD reaches 0 V, nA (guard)
     - 10.6
     - 36.8
     - 26.1
     - 13.5
     - 56.7

The bias, amplifier, pass device, Miller network, shifters and sequencer
keep working at every crossing. At 3.6 V the line-start kick lifts the tail
past 90% within 7 ns, and NBIAS settles from up to about 40 mV above its
level; at 3.0 V it approaches from below. RZ stays above 1/gm of the pass device at
40 uA, the amplifier's GATE range covers the pass gate from 40 uA to 20 mA,
and the follower meets its offset, gain, margin, settling and sink rows
everywhere. The guard figures above were taken after the sense was rebuilt
as an inverter on VCCD (section 1) and are within every guard row's limits.
The lowest margin is the falling trip at ff_hot_3v0, 57 mV above the 0.8 V
floor with no mismatch. The reference current falls with VIN, which is the
likely cause, because REF sags further near the trip on a smaller clamp
current.

7. Wake-up over mismatch
========================

The restore step rests on the follower's offset and the switches' charge,
which the nominal wake runs do not draw. ``make wake-mismatch`` runs the wake
bench on the extracted core over six fixed-seed mismatch samples at tt, ss
and ff, at 0 and 20 mA with 50 pF, outside CI, and was last run on the
revision before the boost mode. Its two rows held every sample, and that
run (HOLD 68) gave the figures below. The latest count-mode point, ss,
20 mA, 200 pF, is judged over 4 samples in CI by the rows
wake_time_mismatch and pgood_error_mismatch (section 10).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Worst
     - Where
   * - Output step at restore (at most 25 mV)
     - 16.8 mV
     - ss, 20 mA, sample 6
   * - Output error from PGOOD on (at most 2%)
     - 1.07%
     - ff, 0 mA, sample 4
   * - Plate A against Y at restore
     - -9.2 to 5.6 mV
     - ff, 0 mA and ss, 20 mA

The earlier runs of this target found the two failures listed last in
section 2, the unknown sequencer outputs and the 2.5% sample at HOLD 66.


8. Model, sequencer bench and flow
==================================

The model (``cutwake/model.py``) takes its parameters from block runs that
its bench (``cutwake/model_bench.py``, the sign-off bench ``model``) makes at
each corner through the corner's header and netlist, so every figure below
is from the extracted core with the pass device, divider and shifters as
schematics. The figures are from the model bench of the clean-clone run of
56055da, which runs the transistor wake-up at tt alone, where the locked
row compares it. The transistor wake-ups at ss and ff are the wake bench's
1 mA, 200 pF points of the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Tail current, uA (block run)
     - 19.79
     - 19.55
     - 19.97
   * - Amplifier gm at balance, uS (block run)
     - 181.9
     - 210.7
     - 155.7
   * - CS, pF (extracted units and kit MIM run)
     - 6.20
     - 6.97
     - 5.48
   * - Slew rate ITAIL / CS, V/us (model)
     - 2.97
     - 2.63
     - 3.37
   * - Wake-up, us (model)
     - 0.959
     - 1.050
     - 0.887
   * - Wake-up, us (extracted core)
     - 1.005
     - 1.056
     - 0.949
   * - Wake-up error, % (model against extracted core)
     - 4.6
     - 0.6
     - 6.5
   * - Error budget, mV (model)
     - 10.4
     - 9.7
     - 11.5
   * - Output noise 10 Hz to 1 MHz, uV rms (.noise, model)
     - 31.1
     - 28.5
     - 34.1

The model's wake-up is the sum of the wait for the first clock edge (19 ns
at the bench's phase), the two synchroniser edges (40 ns), the pre-bias
(240 ns), a wait for the bias lines if they start later than the pre-bias
ends (none at any corner, as IBIAS alone brings them up 139 to 154 ns after
it starts, and the kick sooner), and the dead time, slew and settling of a
three-node large-signal model of the split loop (gate, Y and VOUT),
integrated with scipy. Restore comes at 1.419 us, after the wake-up at
every corner, so it adds no recovery.

In boost mode the model waits out the 12-cycle pre-bias and runs the split
loop with the tail and gm of a boosted amplifier block run until VOUT
crosses the RELEASE level. It adds the comparator's delay and settles on the
normal loop. The level and the delay come from the window bench. At tt, 1 mA and 200 pF
its boost-mode wake-up is 0.617 us against 0.641 us on the transistors
(model bench of the clean-clone run of 56055da, extracted core).

Failures met while the model and its bench were built are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Amplifier block run gave a tail of 4 pA
     - The bias current's PWL source is 0 at the operating point, so the DC
       sweeps ran with no bias.
     - The PWL starts at a parameter that is 5 uA for the DC runs and 0 for
       the bias-start transient.
   * - The .noise run gave no spectrum
     - The reference source had no AC value, which ngspice takes as no input
       and skips the analysis with only a warning.
     - The source carries ``ac 1``, and the bench fails when the spectrum
       file is missing.
   * - Ten devices integrate to an undefined noise
     - Fully-on nfet_g5v0d10v5 clamps and the split dummy carry no current
       with VDS at 0, and ngspice integrates their zero density to NaN. A
       negative density, which the kit gives such a switch with current,
       would also integrate to NaN.
     - The bench checks that the squares of the defined contributions add
       up to the total (row model_noise_balance, 1.000 at every corner), so a
       hidden negative contribution would show. The run uses SPARSE, not KLU.

In the release run the divider's .noise density at FB equalled 4kT R of its
three res_high_po units to within 0.1% at every corner (row
model_divider_noise), so the poly resistors make noise. The bench load is an ideal sink in the .noise run
only, so that the lane's own noise stays out of the macro's figure.

In the release run the cocotb bench of the sequencer (``make logic``) made
28,254 checks with no failure, and the Icarus reset test found no unknown
output after reset. The bench found that EN falling in the last hold cycle
still let SPLIT fall and raised PGOOD for one clock (20 ns) before the macro
powered down, because EN reaches the sequence through the two-flop
synchroniser. The behaviour was kept and stated in the datasheet until the
boost revision removed it (design review, R21). The bench of the boost
revision covers both modes, and with the 12-cycle count-mode pre-bias it
made 172,785 checks with no failure in the clean-clone run of 56055da.

The OpenROAD flow (``make flow``) routed the release run's sequencer with no
violation, with 12.31 ns of setup slack and 0.158 ns of hold slack at the
slow and fast corners with the 5% derate. The sequencer of the count-mode
restore repair routes with no violation, 11.491 ns of setup slack (slow)
and 0.164 ns of hold slack (fast) (flow bench of the clean-clone run of
56055da). The flow's
own ``make lvs`` fails as installed and is not run, so the routed netlist
has no LVS.


9. Design failures of the repair revision
=========================================

The repair revision shunts RZ while the boost is on, holds every switched
boost gate off with a device, makes the dc bench converge directly, lets
the model predict the output from its own parameters, and cuts the
sign-off's CPU time. Each failure met on the way is listed below with its
cause and its fix. Runs are named as in Section 2.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - VOUT fell back by 113 mV when BOOST_ON fell, from 1.282 to
       1.169 V at ss, 20 mA, 50 pF, and climbed again at the normal slew
       (``sim wake ss`` at boost=1, extracted core)
     - While boosted, the Miller current through RZ is the boosted tail,
       so Y sat about 0.2 V above GATE. The release cut that current in
       nanoseconds, and Y and plate A dropped about 150 mV and pulled VOUT
       through CS and CP.
     - A twin of RZ (XRZB) is joined to Y by a transmission gate while
       BOOST_ON is high, which halves RZ while boosted. Measured from VOUT
       at BOOST_ON's fall, the fall is at most 16.5 mV (ss, 20 mA, 50 pF)
       in the clean-clone run. The boosted split loop keeps 36.1 degrees at
       ff, 0 mA, 200 pF (split_boost, extracted core), against 45.1 degrees
       without the shunt. The fall from VOUT's peak just after the release
       is still larger (W5, below).
   * - With the shunt drawn, the restore step at ss, 20 mA, 50 pF in boost
       mode rose from 11.0 to 24.5 mV (``sim wake ss`` at boost=1,
       extracted core), while the schematic gave 5 mV
     - RZB's spine stood beside SPLIT_HV's. SPLIT_HV's fall at restore
       kicked the floating node RZB by 125 mV, which reached GATE through
       RZB and the pass device stepped VOUT.
     - RZB's spine is placed between VSS and Y, and BOOST_ON and the three
       BOOST_OFF lines are grouped beside VIN. The restore step is 11.4 mV
       again.
   * - The boost units' gates (BGATE in the amplifier, the follower and
       the Miller network) floated in count mode and after the release
       (design review, R29)
     - Only a gate switch to the bias line touched them, and it is off
       whenever BOOST_ON is low.
     - Each cell has a local inverter of BOOST_ON, and a minimum NMOS
       holds BGATE at VSS when BOOST_OFF is high. BOOST_OFF rises only
       after BOOST_ON has fallen, so the hold-off never fights the gate
       switch on the bias line.
   * - Boost mode at ss, 0 mA, 50 pF: VOUT fell to -76 mV at the end of
       the pre-bias (design review, R31), and to -89 mV with the shunt
       (``sim wake ss`` at boost=1, extracted core)
     - The follower cannot pull plate A below VIN until Y has fallen under
       about VIN - 0.7 V. In the twelve-cycle boost-mode pre-bias Y gets
       there only as PREBIAS falls (2.33 V at 300 ns after EN), so plate A
       is still at VIN when XMPB lets VOUT go. The follower's boost units
       join on the same edge and take plate A down by 0.9 V in about
       60 ns, and CP pulls the free VOUT below ground until the pass device
       answers. With the shunt on through the pre-bias, CS discharges into
       GATE through half of RZ, so GATE ends the pre-bias 0.16 V higher,
       the pass device answers later, and the dip is 13 mV deeper.
     - Not softened. Each fix at hand costs more than it gains: an
       eleven-cycle pre-bias deepened the dip to -90 mV, a shunt that waits
       for PREBIAS would pull Y down by about 80 mV just as VOUT is let go,
       and a slower release of XMPB fights the pass device at the start of
       the slew. The row vout_low (at least -0.1 V) holds, with 11 mV of
       margin.
   * - Boost-mode PGOOD at ss, 20 mA, 50 pF over 8 fixed-seed mismatch
       samples: 0.902 to 1.042 us, three samples over 1.0 us, nominal
       0.942 us (row boost_pgood_time_mismatch, extracted core). First
       attempt: the RZ shunt, which won 20 ns (0.962 us nominal before)
     - The wake-up itself spreads by 0.742 to 0.860 us over the samples,
       and the release comes 526 to 593 ns after EN. The tail line is
       mirrored from one 7 um2 reference unit in weak to moderate
       inversion at -20 C, so the tail current, normal and boosted, moves
       by about 10% a sigma, and the slew before and after the release
       moves with it.
     - Unmet after the three attempts in this table, and listed in the
       pending list with its figure. In the clean-clone run the 8 samples
       gave 0.902 to 1.002 us, one over.
   * - Second attempt: LOW faster by an output clamp (an NMOS diode from
       LOUT to LDIODE, as RELEASE has). PGOOD 0.862 to 1.0017 us, one
       sample over, nominal 0.922 us
     - LOW took about 80 ns to turn after TAP passed VREF at ss, because
       LOUT swings from VIN to XM7L's threshold on well under 1 uA. The
       clamp halved that swing. At l = 0.5 um it also leaked at the balance
       at ff and moved LOW's threshold to 94.65% at 3 sigma; l = 1 um held
       95.57% (``sim window``, schematic).
     - Rejected. PGOOD came 20 ns earlier at ff too, where VOUT overshoots
       in boost mode, and PGOOD rose with VOUT still 2.007% above its final
       value at ff, 0 mA, 200 pF, missing boost_pgood_error.
   * - Third attempt: an eleven-cycle boost-mode pre-bias. PGOOD 0.902 to
       1.042 us, the same as with twelve cycles
     - GATE ends the shorter pre-bias higher, and the dead time grows by
       what the pre-bias gives back.
     - Rejected; the pre-bias stays at twelve cycles.
   * - Every point of the dc bench went through gmin stepping, source
       stepping or ngspice's transient operating point, 23 to 87 s a run
       (``sim dc``, extracted core). One transient fallback returned a false
       1.7945 V at 1.7 mA (ss, 3.6 V, boost mode) where the operating point
       is 1.7986 V.
     - ngspice's dc sweep solves each point from the .nodeset levels or
       from zero, not from the last point. A probe that printed the node
       voltages at every Newton iteration showed the second point starting
       exactly where a cold operating point starts. From a start where the
       pass device carries less than the load, Newton overshoots its
       subthreshold exponential and the loop swings by tens of volts. Holding
       floating nodes alone did not help; an ideal amplifier, the pass device
       and a divider showed the same.
     - analog_run.spice and split_boost.sp start GATE, plate A and VOUT on
       the pass device's high-current side, the window's comparators and
       latch in their awake states, with reltol 1e-5 (at 1e-3 a direct
       point stopped with GATE 0.6 mV off) and a 300-iteration limit (one
       ff sample needed more than 100). The nodes between each boost switch
       and its units get hold-offs too. Every one of the 186 dc runs now
       converges directly in about 3.5 s, with figures within 33 uV of
       before.
   * - The model's error budget read its systematic term from the
       transistors, so the divider fault reached the model only through a
       transistor figure, and the fault reran the model's transistor
       wake-ups at tt, about 580 CPU-s (design review, R23)
     - The budget lived on the model bench, beside the wake-up comparison.
     - The model predicts VOUT as (VREF plus the amplifier's offset at the
       pass device's gate level) over the divider ratio, from divider,
       amplifier and pass device block runs, and agrees with the
       transistors to 0.012 mV at tt. A budget bench runs only those block
       runs, and the divider fault costs about 30 CPU-s for three corners
       (88.5 to 90.2 mV against 54 mV).
   * - The follower bench fed the replica line from an ideal 10 uA source
       (design review, R25)
     - The bench was written before the bias cell had its replica line.
     - The bench takes its bias from cutwake_bias in the split state, with
       IBIAS through 20 MOhm and 0.2 pF. The five follower rows stay met. The
       sink's spread over mismatch grew with the real line: samples at ss
       reach 295 uA (sigma 44 uA), and follower_sink judges the nominal run
       only.
   * - A wake point cost about 10.5 CPU-s for each microsecond of record,
       the quiet tail after PGOOD as much as the wake-up (``sim wake tt``,
       extracted core)
     - The sequencer's XSPICE devices make ngspice cut trtol from 7 to 1 for
       the whole circuit, and each 50 MHz clock edge then costs about 40
       Newton iterations of the macro, most of them in the kit clock buffer.
       A looser trtol for the whole record moved PGOOD by a clock and the
       release fall by up to 11 mV against a run with a 50 ps step.
     - The wake deck keeps trtol 1 up to 3 us, past the last restore step,
       and then resumes at the default. Every figure stays within 0.01% of
       its margin, and a count-mode point takes about a quarter less. The
       count-mode records stay 10 us long, because the split sink lets go at
       an idle lane only by about 9 us.
   * - Six count-mode wake points at iload=0.001 repeated the locked rows'
       default 1 mA points
     - signoff names a point by the text of its parameters.
     - The 1 mA points of restore_step, vout_low and pgood_error are judged
       by rows of their own (restore_step_1ma, vout_low_1ma,
       pgood_error_1ma) at the bench's default load.
   * - VOUT still falls back after the release (the review of this
       revision, W5): at ss, 20 mA, 50 pF it rises about 50 mV within 2 ns
       of BOOST_ON's fall and then falls 68.6 mV from that peak (0.1 ns
       step), against 148 mV without the shunt
     - BOOST_ON's edge reaches GATE through the tail's drain switch and the
       shunt's transmission gate, and the pass device answers the short dip
       at once. The drop across RZ then still steps from K ITAIL RZ/2 to
       ITAIL RZ, about 50 mV on Y.
     - Unmet; row boost_release_drawdown (at most 40 mV) is in the pending
       list. Attempts, each on the extracted netlist at ss, 20 mA, 50 pF with
       a 0.1 ns step: the shunt's gates slowed by 300 and 150 kOhm,
       49.5 mV; dummy switches on both sides of the gate, 87.1 mV; RZ/2.9
       while boosted, 58.6 mV; the tail's drain switch slowed by 100 kOhm,
       80.7 mV. The first would need a real slow driver, and RZ/2 already
       leaves the boosted split loop 33.7 degrees at a crossing (ff, -20 C,
       3.0 V), so a lower RZ while boosted has no room.


10. Design failures of the count-mode restore repair
====================================================

In count mode the split network is restored at a fixed count, and at ss,
20 mA and 200 pF the slew ended about 80 ns before it. The repair speeds the
bias line's start, halves the tail current's mismatch and starts the slew
earlier. Each failure met on the way is listed below with its cause and its
fix. Runs are named as in Section 2.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Count-mode wake-up at ss, 20 mA, 200 pF, HOLD 68, over 4 fixed-seed
       mismatch samples: sample 3 woke in 1.496 us, 6 ns before SPLIT fell,
       and PGOOD rose with VOUT 2.01% off (rows wake_time_mismatch and
       pgood_error_mismatch, ``sim wake ss``, extracted core). A scratch
       run of 16 samples with 3.2 us records, not kept, gave 1.268 to
       1.445 us (sigma 49 ns)
     - The nominal slew ended at 1.344 us against the restore at 1.421 us.
       The tail current follows one reference unit, 6.6% a sigma at ss
       (30 samples of a block run of the bias cell and the amplifier), and
       the 15-cycle pre-bias waited for the bias lines, which IBIAS alone
       charged in about 90 ns after PD fell. A sample still slewing at the
       restore finishes on the restored loop at ITAIL over CC.
     - The reference is two series pairs of units in parallel (3.2% a
       sigma in the same block run), a follower charges NBIAS during the
       pre-bias, and the count-mode pre-bias is 12 cycles. In the
       clean-clone run of 56055da the nominal point wakes in 1.275 us and
       the 4 samples in 1.222 to 1.339 us, with VOUT at most 0.22% off
       from PGOOD on.
   * - A reference of four w=7 units mirrored 22.0 uA into the tail at ss
       (block run, schematic)
     - The lower unit of each pair runs with a few tens of mV on its drain
       and less drain-induced barrier lowering than a unit at 0.3 V, so the
       pair needs more gate voltage than one unit for the same current.
     - Reference units 7.75 um wide. The tail is 19.8 to 20.1 uA at tt, ss
       and ff (``sim bias``, schematic).
   * - The first follower (w=1 l=4, pull-up 1 to 3 uA) charged NBIAS no
       faster than IBIAS alone on the extracted core. With 12 cycles the
       pre-bias then ended before GATE and Y had reached VPRE_G (1.96 and
       2.01 V against 1.84 V, 10 ns before its end), and the point woke
       in 1.392 us with a 26.8 mV restore step (``sim wake ss``,
       extracted core)
     - KICK rose only at the pull-up's current into its spine and the
       follower's gate, about 50 fF, and the follower had little overdrive
       above the line's level with its body effect.
     - Follower w=2 l=1, a stronger pull-up and four sense units. NBIAS is
       within 50 mV of its level 38 ns after PD falls at ss (a probe of the
       wake point, not kept), and GATE reaches VPRE_G before the pre-bias
       ends.
   * - With the pull-up at l=2, KICK stayed at 1.2 V through the pre-bias
       at 3.6 V, the tail ran 2% high, and NBIAS fell 32 mV when the
       pre-bias ended (``make crossings``, bias bench at ff_rc_high,
       schematic)
     - The pull-up's current grows with VIN to about that of the four
       sense units.
     - Pull-up at l=4, 6 to 10 uA against the sense units' 20 uA. KICK
       rests at 20 to 50 mV and the step on NBIAS is 2 to 4 mV at every
       crossing.
   * - The model bench stopped at every corner with the tail's start
       taken from a bias-start run with the pre-bias on (design review,
       X1)
     - S4 joined the held GATE to VPRE_G, so the current into GATE was the
       gate pre-bias's as well as the amplifier's, and in boost mode it
       settled below half the tail.
     - The bias-start run keeps the pre-bias off and gives IBIAS's own
       start, which bounds the circuit's.
   * - The clean-clone run of a52aac9 took 27.4 minutes and 198.5
       CPU-minutes, over CI's 25 minutes and 180 CPU-minutes (section 5)
     - A 10 us wake point costs about 110 s on this machine, where the
       repair revision's table gives 73 s a point, and the new rows add 4
       points. The window's mismatch samples ran the whole 87 us deck, and
       the model's split amplifier run had an FB sweep with gmin stepping
       at 900 points, though no row needs either.
     - The PGOOD-time points at HOLD 69 and the mismatch samples end at
       4 us, the window's samples stop after the LOW ramp, and the split
       run skips its FB sweep. The run of 56055da took 20.0 minutes and
       142.0 CPU-minutes with every row, corner, load, sample and point.

The two boost-mode rows that were open were compared in the clean-clone
runs of 0a6a710 (before) and 56055da (after), extracted core. Boost-mode
PGOOD over its 8 samples at ss, 20 mA, 50 pF moved from 0.902 to 1.002 us
to 0.842 to 0.882 us, and the row boost_pgood_time_mismatch is met. The
fall of VOUT from its peak after the release moved from 68.9 to 68.8 mV
at ss and from 42.7 to 40.8 mV at tt (row boost_release_drawdown, unmet).
The lowest VOUT in boost mode at ss, 0 mA, 50 pF moved from -86 to
-9.5 mV, because Y and plate A now fall within the pre-bias (section 9,
R31).
