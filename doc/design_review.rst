.. ---------------------------------------------------------------------------
.. design_review.rst    Design review findings and their coverage
.. ---------------------------------------------------------------------------

=====================================
Cutwake design review
=====================================

1. Findings on the plan
=======================

The plan was reviewed before design work by working concrete cases by hand at
the worst corner. Nothing was simulated in the review itself. Each finding is
listed below with the run that now covers it. Runs are named as commands from
the project root; ``sim wake ss`` stands for
``signoff sim signoff/cutwake.toml wake --corner ss``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss, -20 C, 3.0 V, 1 mA, 200 pF: a short precharge of CP from VIN
       leaves plate A 0.2 to 0.5 V short at restore, and the restore step
       pushes the 2% point past 1.5 us.
     - Blocks wake_time, overshoot
     - Plate A waits on VPRE_C through S2 for the whole split, from PD
       falling, with a replica sink above CP times the slew rate.
     - ``sim wake`` at every corner prints restore_step_mv and
       plate_error_mv; rows wake_time, overshoot
   * - R2
     - The restore-step formula used the wrong voltage difference.
     - Minor (text)
     - The step is (VIN - VGATE) CP/CC without precharge.
     - as R1
   * - R3
     - RZ in series with CS only: 39 degrees at ff, 85 C, 0 mA, 200 pF, and
       under 10 degrees in the split phase with RZ on the VOUT side.
     - Blocks phase_margin, overshoot
     - RZ sits in the common leg from GATE to Y. CS and S3 land on Y.
     - ``sim loop`` at every corner; row phase_margin
   * - R4
     - RZ sized to place its zero on the output pole leaves a flat loop gain
       above unity, so the gate network rings with CL at 20 mA.
     - Blocks phase_margin
     - RZ is at least 1/gm2 at zero load, with beta gm1 RZ under 0.5.
     - ``sim loop ss`` at iload 0.02 and cload 50p; row phase_margin
   * - R5
     - Dead time at ss: GATE falls 1.3 V into CS and the gate capacitance at
       20 uA, which takes 373 to 419 ns.
     - Threatens wake_time
     - Gate pre-bias through S4 to VPRE_G for the first eight cycles, and
       HOLD widened to seven bits. Two cycles ended before the replica
       line was up (design notes).
     - ``sim wake`` at every corner; rows wake_time, wake_time_stretch
   * - R6
     - The replica sinks on the tail's bias line add most of its gate
       capacitance and slow the tail's start.
     - Costs margin
     - The replica sinks hang on a second line (NREP).
     - bias block bench ``sim bias``; ``sim wake``
   * - R7
     - The model omits synchronisation, bias start and restore recovery,
       and reads 17 to 26% low against the transistors.
     - Blocks model_wake_error
     - The model adds synchronisation, bias start, dead time, slew,
       settling and restore recovery, each from block benches at the same
       corner.
     - bench ``model``, row model_wake_error: 4.0% at tt, 1 mA, 200 pF,
       model against the extracted core, in the release run on d685738
   * - R8
     - Idle lane (0 mA): the gate sits above VPRE_C and restore overshoots
       by 0.10 to 0.18 V. At 20 mA VOUT dips by about 0.5 V.
     - Costs margin
     - Wake-up also run at 0 and 20 mA as rows of the project.
     - rows wake_time_load_ends and overshoot_load_ends
   * - R9
     - EN falls with the lane idle: GATE and plate A return to VIN and lift
       the floating VOUT, whose decay draws VIN current for about 12 us.
     - iq_off at risk
     - VOUT is pulled to VSS in power-down, and iq_off is sampled once VOUT
       is under 10 mV.
     - ``sim iq ff`` prints iq_off_ua and vout_rise_pd_mv; row iq_off
   * - R10
     - An ideal 1 mA sink pulls VOUT below ground in power-down.
     - Costs margin (bench)
     - The lane load is a kit NMOS mirror.
     - ``sim wake`` prints vout_at_en
   * - R11
     - VIN up with VCCD at 0, or VCCD lost: the shifters' outputs are
       undefined and VOUT can reach 2.7 to 3.0 V.
     - Blocks safe power-up
     - cutwake_guard forces PD_HV and SPLIT_HV high and PREBIAS_HV low.
     - ``sim supply`` at order 0 and 1; row supply_order
   * - R12
     - Divider units 0.35 um wide give 13.6 mV of 3 sigma ratio error.
     - Costs margin
     - Units at least 1 um wide.
     - rows accuracy_low, accuracy_high

2. Cases from the second review
===============================

A second reading of the plan raised the cases below. They were run where a
bench exists.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Failing case
     - Fix or reason for none
     - Covered by
   * - S1
     - One replica at the 1 mA gate voltage: at 20 mA, joining CP lifts GATE
       and VOUT falls about 0.5 V; at 0 mA it jumps about 0.2 V.
     - Replica C is replaced by a follower of Y (R13 to R16). The restore
       step is now under 25 mV at 0, 1 and 20 mA at every corner.
     - rows restore_step, wake_time_load_ends and overshoot_load_ends
   * - S2
     - IBIAS arriving 300 ns after PD falls makes the fixed HOLD expire
       with VOUT near 0 V.
     - IBIAS is specified as valid no later than EN rises. The wake bench
       starts IBIAS at EN's edge, which is that latest case.
     - ``sim wake`` at every corner
   * - S3
     - No bench runs the extracted core, and no schematic cell matches it.
     - cutwake_core (bias, amplifier, Miller network, follower) is drawn,
       clean in Magic DRC, matched in netgen LVS, and every macro bench
       simulates its extraction.
     - ``signoff run signoff/cutwake_core.toml`` (row core_regulation);
       every row of signoff/cutwake.toml
   * - S4
     - PGOOD is a timer: a short HOLD raises it with VOUT far from final,
       a long one delays it.
     - The sequencer clamps HOLD to 68 to 69 cycles. Rows of the project
       tie PGOOD to the wake-up time at 69 and to VOUT at 68, at 0, 1 and
       20 mA, 50 and 200 pF, every corner.
     - rows pgood_time and pgood_error
   * - S5
     - A 0 to 20 mA lane step after PGOOD drops VOUT by about 0.8 V.
     - No fix: the specification sets no limit for the step, so no row
       holds it. The bench measures it, and the datasheet gives the dip
       (0.60 to 0.70 V at 200 pF) and the peak after the step back (about
       2.4 V) as open items.
     - ``make load-step`` (bench load_step at tt, ss and ff, 50 and
       200 pF, extracted core; outside CI)

3. Findings on the follower revision
====================================

The plan was revised to drive plate A from a follower of Y, and the revision
was reviewed in the same way, by hand and without simulation. The findings
are listed below with the fix that was built and the run that covers it.
``sim split`` and the other short forms are as in Section 1, and every run
of a macro bench simulates the extracted core unless it says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Split loop at 0 mA with the follower: CP feeds GATE forward onto
       VOUT, and with gm2 RZ under CC/CS the loop has a right-half-plane
       zero near its crossover. Measured 0.7 to 3.8 degrees at ss and ff
       (schematic, before the fix).
     - Blocks the 0 mA wake-up
     - A split-only sink on VOUT (0.8 to 1.2 mA), released after restore by
       a slow bleed of its gate. Switched degeneration was not needed.
     - ``sim split`` at 0 and 1 mA, 50 and 200 pF, every corner; row
       split_margin (at least 30 degrees)
   * - R14
     - Plate A's travel from VIN to Y at ss needs more than CP times the
       slew rate, and the larger current can take VOUT below ground.
     - Threatens overshoot and wake_time
     - The follower sinks 406 to 433 uA, and XMPB holds VOUT down for the
       whole pre-bias.
     - ``sim follower``, row follower_sink; ``sim wake``, row vout_low
   * - R15
     - The 93.3 mV overshoot at ff, 1 mA, 200 pF is untouched by the
       follower.
     - Blocks overshoot
     - CS raised to 6.2 pF (five half units) in place of switched
       degeneration; the split sink also removes the slew-end excess
       faster.
     - ``sim wake``, rows overshoot and overshoot_load_ends
   * - R16
     - The restore-step budget needs the follower's gain, offset, settling
       and the switches' injection together under 25 mV.
     - Threatens the restore step
     - Follower gain at least 40 dB over Y's range, offset within 15 mV at
       3 sigma. The wake bench runs over six mismatch samples at every
       corner outside CI (``make wake-mismatch``): worst step 16.8 mV.
     - ``sim follower`` (rows follower_gain, follower_offset,
       follower_settle); ``sim wake``, row restore_step
   * - R17
     - The wake-up table was short of the measured times, and a 20 mA lane
       needs about 0.55 V more gate travel.
     - Costs margin
     - Pre-bias of 15 cycles to the 2 mA gate level, and HOLD clamped to
       68 to 69 cycles from the slowest load at ss.
     - rows wake_time, wake_time_load_ends, pgood_time, pgood_error

4. Findings on the built revision
=================================

The circuit that was built departs from the plan in the split sink, the
longer pre-bias at a lower gate level, CS of 0.18 CC and the co-simulated
sequencer. One reviewer who had no part in it read the specification and
the change and worked cases at the worst corner, with a few small
simulations of its own. Its findings were made on the working tree before
the last two fixes, and each is listed with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Restore drops the split sink's current by half within 2 ns: SKGATE
       carries about 0.16 pF and loses 75 mV when SPLIT_HV falls, through
       the switch and 4.2 fF of extracted coupling. Restore steps of 44 to
       50 mV at 0 mA, 50 pF.
     - Blocks restore_step
     - XM13 carries a half-size dummy switch, and the replica line is
       clamped through a weak device so that XM13 opens first. The
       SKGATE route is kept local, away from the SPLIT_HV spine.
     - ``sim wake``, row restore_step; planted fault skgate_spine
   * - V2
     - A tighter ngspice truncation tolerance in the wake bench broke the
       gate-level counter at ff (SPLIT fell 166 ns after EN).
     - Blocks function, wake_time and overshoot at ff
     - The sequencer's Yosys netlist runs in Icarus through d_cosim behind
       the kit buffers, as the plan allowed; the tolerance change was
       dropped.
     - ``sim wake`` at every corner (t_restore_us is 68 cycles after PD)
   * - V3
     - The usable HOLD window is about 64 to 69, and the RTL clamped HOLD
       from below only.
     - Costs margin
     - The RTL clamps HOLD to 68 to 69. At 64 PGOOD rose with a 20 mA lane
       at ss still 2.1 % low, and at 66 one of six mismatch samples there
       was 2.5 % low, so the bottom is 68. Each end is held where it binds
       (PGOOD time at 69, PGOOD error at 68) at every corner, load
       and capacitance.
     - rows pgood_time (hold 69) and pgood_error (hold 68);
       ``make wake-mismatch``
   * - V4
     - The split sink carries 0.8 to 1.2 mA (L = 0.5 against an L = 1
       reference) and takes 4.5 to 6 us to release, so a 5 us record took
       its final value during the release.
     - Minor
     - The wake record is 10 us. The sink's size is kept, since it holds
       the split margin at 67 degrees or more, and its comment now gives
       the real current.
     - ``sim wake``, vout_final at 0 mA

5. Revision with the model, sequencer bench and flow
====================================================

This revision adds the Python model and its bench, the sequencer's cocotb
bench, reset test and OpenROAD flow, the load-step bench and the datasheet.
It changes no circuit, RTL or layout of the macro, so the architecture is
the one reviewed in section 4, and no new review was held. The two
behaviours that the new benches brought out, the PGOOD pulse when EN falls
in the last hold cycle and the size of the lane-step excursions, are
recorded in the design notes and the datasheet's open items.

6. Findings on the signed-off release
=====================================

The release that met every row of the specification was read as at a design
review, and eleven wake-up cases that the project had not run were simulated
on the extracted core. The findings are listed below with the fix built in
the boost revision and the run that covers each. R19, R23, R25 and R26 are
left to the next revision, with the lane-step assist, the model's own
prediction of VOUT and the follower bench's bias, and nothing of them is
built here.

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The split sink (0.84 to 1.23 mA) reaches its spines through one via1
       and one via2 on a 0.31 um met1 rail, and the follower's output
       (about 0.45 mA) through single via1s, against 0.29 mA a via1 and
       0.48 mA a via2 or via3 at 90 C.
     - Costs lifetime
     - Every path above one cut's limit has a via array and a width sized
       by its current at the worst corner and mode, the follower's 0.9 mA
       in boost mode included. The layout script states each current and
       asserts the cut count and width, so no path relies on the duty
       cycle.
     - ``make layout`` (the script's own assertions) and
       ``signoff run signoff/cutwake_core.toml`` (DRC, LVS)
   * - R19
     - A 0 to 20 mA lane step after PGOOD dips VOUT by 0.60 to 0.70 V, and
       the step back lifts it to about 2.4 V.
     - Blocks the product's use
     - Not in this revision. The lane-step assist follows.
     - ``make load-step`` (figures only, outside CI)
   * - R20
     - The wake bench's EN edge came 5 ns before a clock edge, the best
       phase.
     - Costs margin
     - EN rises 1 ns after a clock edge, so the first flop misses it and
       every timing row is judged at the worst phase.
     - every row of the wake bench
   * - R21
     - EN falling in the last hold cycle let SPLIT fall and raised PGOOD
       for one clock before power-down.
     - Misleads the lane
     - PGOOD rises only while the synchroniser's first stage still holds EN
       high. The cocotb bench drops EN in every cycle of a wake-up in both
       modes and checks that PGOOD never rises after the edge at which that
       stage sampled it low.
     - bench ``logic``, rows sequencer_bench and sequencer_checks
   * - R22
     - HOLD was a false path, yet could change while the count ran.
     - Costs margin
     - HOLD (clamped) and BOOST are captured at the edge at which PD falls,
       their paths are timed in the SDC, and the bench's HOLD-change cases
       check the captured value.
     - benches ``logic`` and ``flow``, rows sequencer_setup and
       sequencer_hold
   * - R23
     - The model's systematic error is the transistor output minus 1.8 V.
     - Weakens the model row
     - Not in this revision. The model's own prediction of VOUT follows.
     - row model_budget (as before)
   * - R24
     - Sizing comments gave nominal figures at the corner they name.
     - Misleads a resize
     - The CS slew now reads 2.7 V/us at ss and the pre-bias level 1.1 to
       1.5 mA over the corners. The boost devices carry their figure at the
       corner they name.
     - reading
   * - R25
     - The follower bench biases the follower from an ideal source.
     - Optimistic block rows
     - Not in this revision.
     - rows follower_* (as before)
   * - R26
     - A supply step of 3.0 to 3.6 V in 1 us lifts VOUT by 212 mV and the
       step back pulls it down by 255 mV.
     - Blocks the product's use
     - Not in this revision. The lane-step assist will act on it too.
     - none yet

The main job, ``make wake``, ran 14 points at tt in nearly five minutes and
drew every trace in one plot. It now runs one wake-up (tt, 1 mA, 200 pF) and
writes one plot a point, with VOUT and PGOOD above and GATE, Y and plate A
below. ``make wake WAKE_POINT=`` runs every point of the wake rows at tt.

7. Findings on the boost revision plan
======================================

The plan's next revision adds the boost mode (a tail boost released by a
comparator, PGOOD from VOUT, and HOLD as the timeout) and a lane-step
assist. One reviewer who had no part in it read the specification and the
plan, and worked cases by hand and with a two-node large-signal integration,
which leaves out the follower's lag. The findings are listed below with the
fix built in this revision and the rows that cover it. Only the boost mode
is built here.

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Release at 80% of final, boost mode, ff, 0 and 1 mA, 200 pF. The
       boosted slew (13.8 V/us) carries VOUT 0.41 V past the threshold in a
       30 ns comparator, the boosted pair is already linear 0.23 to 0.30 V
       below final, and dropping the tail adds about 0.14 V, for 90 to
       115 mV of overshoot.
     - Blocks overshoot in boost mode
     - RELEASE at 66.7% of final with a comparator of 6.3 to 7.4 ns, acting
       on the tail through the latch in the VIN domain.
     - rows window_release, window_release_delay, boost_overshoot,
       boost_split_margin
   * - B2
     - A 100 ns boost-mode pre-bias, ss, 0 mA, 50 pF. The boosted lines come
       up 35 to 70 ns after it ends, so GATE and plate A finish falling with
       VOUT free, down to -0.44 V.
     - Blocks the lowest-VOUT row
     - A twelve-cycle pre-bias, and the follower's boost waits for PREBIAS
       to fall.
     - row boost_vout_low
   * - B3
     - Boosting the replica line, ff, 0 mA. The split sink's gate hangs on
       it, so the sink grows to 2.5 to 4.9 mA and drops to 1 mA at release,
       lifting VOUT by 0.19 to 0.26 V.
     - Blocks overshoot
     - The replica line stays at 10 uA. The follower and the gate pre-bias
       have switched units of their own.
     - rows boost_overshoot, boost_restore_step
   * - B4
     - An adaptive tail for the lane step, ss, 20 mA. A tail of 220 to
       270 uA gives beta gm1 RZ of about 1.7, inside R4's ringing range,
       and still leaves a 0.25 V dip, since a larger tail adds capacity,
       not current.
     - Blocks phase margin and the lane rows
     - Struck in the plan. Nothing is built here, and the lane-step assist
       follows.
     - none yet
   * - B5
     - RELEASE used as a raw level. The window is unbiased when the
       synchroniser first samples it, so a false high restores the network
       and raises PGOOD near 0.3 us with VOUT under 0.6 V. After PGOOD any
       dip under the threshold re-arms the fourfold tail in the restored
       loop.
     - Breaks the boost-mode sequence
     - The window's outputs are low without bias. The sequencer counts the
       window's samples only after PREBIAS and acts on RELEASE's rising
       edge, and the boost gate is a latch.
     - rows window_idle_outputs, window_no_rearm and window_boost_low, and
       the cocotb bench's window cases

The enabled current in boost mode (about 73 uA against 80 uA at tt), the
follower's drag at the boosted rate and the boosted tail's headroom at ss,
-20 C were also worked by hand and found sound.

8. Findings on the built boost revision
=======================================

The boost revision as built was read by one reviewer who had no part in it,
with the specification, the plan and the change. It read the cells, the
sequencer, the benches, the new rows and the model's boosted wake-up, and
ran one wake-up of its own on the extracted core, one with a short
power-down added, and three Icarus runs of the sequencer. It did not read
the layout geometry or most of the cocotb bench. Its four findings are
listed below with what was done for each.

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A wake-up after a power-down of three clocks (ss, 0 mA, 200 pF,
       boost mode): VOUT is still near 1.7 V when PD falls, so RELEASE trips
       as soon as the window is biased and resets the latch, and the whole
       wake-up runs on the normal tail. RELEASE then falls only on a 62 nA
       sink, so the sequencer never sees it rise. Wake-up 0.999 us, PGOOD
       1.161 us after the second EN edge.
     - Blocks boost_pgood_time in a sequence no bench ran
     - The latch ignores RELEASE during the pre-bias, and RELEASE is
       clamped low there while XMPB empties VOUT. A wake bench point with a
       three-clock power-down was added: 0.640 us and PGOOD 0.802 us at ss
       (extracted, ``sim wake ss`` at boost=1, rewake=1, 0 mA, 200 pF).
     - rows boost_rewake_time and boost_rewake_pgood
   * - W2
     - With VCCD up and VIN absent, boost mode: the window's outputs are
       forced low, and a low LOW reads as VOUT good, so PGOOD rises at the
       HOLD timeout with no output (RTL run, 1.47 us).
     - Misleads the lane
     - LOW is driven high while VIN is absent (a NAND on VCCD with the
       VIN-absent detector), so the sequencer sees VOUT low. RELEASE keeps
       its low default. Count mode's PGOOD remains a timer, as specified.
     - row window_low_without_vin (``sim window``, schematic)
   * - W3
     - EN falls one clock after SPLIT: PGOOD rises from the old first-stage
       sample and its own hold term keeps it high for 40 ns after the first
       stage has sampled EN low.
     - Minor
     - PGOOD is set and held only while the first EN stage is high, so it
       falls at the edge after the one that samples EN low. The cocotb
       bench's reference model follows it at every edge.
     - bench ``logic``, rows sequencer_bench and sequencer_checks
   * - W4
     - BOOST changing one clock before PD falls: boost_mode and PD change on
       the same edge, so the latch's set (BOOST_HV and PD_HV) may last only
       the skew between two shifters, and the boost-mode sequence runs
       without the boost.
     - Minor
     - BOOST is taken only while EN is not yet synchronised, so the mode is
       fixed at least one clock before PD falls.
     - bench ``logic`` (case boost_changed_while_awake)

9. Findings on the boost revision and the release fix
=====================================================

The signed-off boost revision was read as at a design review, and fifteen
boost-mode cases that the project had not run were simulated. The plan's
fixes were then reviewed before the work began (L5). The findings are
listed below with the fix built in this revision and the run that covers
each. R32, R35 and L1 to L4 belong to the lane-step work, and nothing of
them is built here.

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The whole ``.ci/run`` took 292 CPU-minutes and 45.8 minutes on
       8 cores, about 2.5 hours on two cores.
     - Blocks CI on a smaller machine
     - The dc sweep converges directly (starting levels on the pass
       device's high-current side, a tighter reltol and hold-offs on every
       boost node), the three count-mode rows at 1 mA share the locked
       rows' runs, the wake bench's time step no longer follows XSPICE's
       tight truncation default, and the divider fault runs a short
       budget bench. No row lost a corner, load, sample or point.
     - design notes, section 5, table of each bench's CPU time from the
       clean-clone run
   * - R28
     - The release kick: VOUT fell from 1.282 to 1.169 V at ss, 20 mA,
       50 pF when BOOST_ON fell.
     - Costs wake-up time and margin
     - RZ is shunted by its twin through a transmission gate while
       BOOST_ON is high (about RZ/2), as L5 chose.
     - row boost_release_fall at every corner, 0, 1 and 20 mA, 50 and
       200 pF; row boost_split_margin (split_boost with the shunt)
   * - R29
     - The boost units' gates floated in count mode, and the dc bench's
       points needed gmin stepping.
     - Costs robustness and run time
     - Every switched boost gate and every node between a boost switch and
       its units is held at VSS by a minimum NMOS on a local BOOST_OFF.
       The gmin stepping came from the sweep starting each point from
       zero, not from a floating gate, and the bench now gives starting
       levels (design notes, section 9).
     - every dc run's log holds no gmin, source-stepping or transient-op
       note; rows accuracy_low, accuracy_high
   * - R30
     - The README's results came from a run that ended SIGNOFF FAIL, with
       two sources given for the follower figures.
     - Misleads a user
     - The results come from one clean-clone run, each figure with its
       view.
     - reading
   * - R31
     - VOUT at -76 mV at the end of the boost-mode pre-bias (ss, 0 mA,
       50 pF).
     - Costs margin
     - Cause found (design notes, section 9). Not softened, and the shunt
       deepens it to -89 mV.
     - row boost_vout_low
   * - R33
     - ``make wake`` judged every row at one point and gave a figure
       that differed from the sign-off's.
     - Misleads a user
     - It prints one summary from a record as long as the rows', equal to
       the sign-off's point, and no row verdicts.
     - main job, ``make wake``
   * - R34
     - Boost-mode PGOOD over 8 mismatch samples at ss, 20 mA, 50 pF
       reached 1.022 us against 1.0 us.
     - Costs margin
     - A row over the 8 samples. The shunt wins 20 ns. Unmet after three
       recorded attempts and listed in the pending list.
     - row boost_pgood_time_mismatch
   * - R23
     - The model's systematic error was a transistor figure.
     - Weakens the model row
     - The model predicts VOUT from its divider, amplifier and pass device
       block runs; a budget bench runs it without wake-ups.
     - row model_budget; fault divider_top_length
   * - R25
     - The follower bench biased the follower from an ideal source.
     - Optimistic block rows
     - The bench takes its bias from cutwake_bias with IBIAS through its
       source impedance.
     - rows follower_*
   * - L5
     - The three release fixes differ: deferral keeps the kick, a long
       hand-down brings back the ff overshoot, RZ/K flips the boosted
       split loop's zero.
     - Blocks the boost overshoot row or the boosted split margin
     - RZ/2 while boosted, with no hand-down.
     - rows boost_overshoot, boost_split_margin, boost_release_fall

The built change (the shunt, the hold-offs and their layout) was read by
one reviewer who had no part in it, with the specification, the plan and
the change. It ran its own wake-ups on the extracted core with a 0.1 ns
step, split_boost at the corners and at crossings, the transmission gate
swept over Y, the dc bench at ss, and mismatch samples at four wake
points. It did not run DRC, the supply-order, iq or psrr benches, the
model, the logic bench or the flow. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W5
     - VOUT still falls back after the release. At ss, 20 mA, 50 pF it
       rises 51 mV within 2 ns of BOOST_ON's fall, on charge that the
       transmission gate and the tail switch put onto GATE, and then falls
       68.6 mV to a trough 9.6 ns later. The row's figure starts from
       VOUT at BOOST_ON's fall and reads 17.8 mV. Without the shunt the
       fall from the peak is 148 mV.
     - Leaves the wake-up not monotonic
     - A second figure, the largest fall from VOUT's running peak in the
       100 ns after BOOST_ON falls, is held by a row of its own at the
       same 40 mV. It is unmet after the attempts of the design notes'
       section 9 and listed in the pending list.
     - row boost_release_drawdown
   * - W6
     - The row figure moves with the time step, 29.2 mV at the bench's
       step and 17.8 mV at 0.1 ns, because it is taken where VOUT moves
       about 25 mV/ns.
     - Misleads
     - The wake deck keeps ngspice's tight truncation tolerance up to
       3 us, past every release, and loosens it only for the quiet tail.
       The clean-clone run reads 16.5 and 68.9 mV at that point, where the
       reviewer's 0.1 ns run gave 17.8 and 68.6 mV, and every figure is
       quoted from that one run.
     - rows boost_release_fall and boost_release_drawdown

The reviewer also worked these cases and found them sound: the boosted
split loop at the corners and at crossings (33.7 degrees at its worst, ff,
-20 C, 3.0 V, 0 mA, 200 pF, against 30); the shunt's path, within 5% of
RZ/2 over Y from 1.0 to 3.4 V at every corner; the lowest VOUT in boost mode
at ss, 0 mA, 50 pF over 8 mismatch samples (-81 to -93 mV at 3.0 V, and -77
to -98 mV at the 3.6 V crossing, which no row runs); ff, 0 mA, 200 pF over
8 samples (overshoot at most 68.2 mV, PGOOD error at most 1.44%); the rewake
after a three-clock power-down; count mode, where BOOST_ON stays within
33 mV of VSS and the shunt stays off; the hold-offs at the release (the
gate switch is off before BOOST_OFF rises); the dc bench at ss; and, by
reading, the shunt and hold-offs without VCCD and the new paths' current
density.

10. Findings on the count-mode restore repair
=============================================

The repair of the count-mode restore (design notes, section 10) is listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - Count-mode wake-up at ss, 20 mA, 200 pF over 4 mismatch samples:
       1.496 us, and PGOOD with VOUT 2.01% off.
     - Misses a row
     - Matched tail reference, line-start kick, 12-cycle pre-bias.
     - rows wake_time_mismatch, pgood_error_mismatch

The built repair was read by one reviewer who had no part in it, with the
specification, the plan and the change. It ran the bias bench at the
corners and at four crossings, with and without the boost, the kick on the
extracted core, wake-ups at ss (20 mA, 200 pF over 8 samples; 0 mA, 50 pF
in both modes; rewakes), the lowest VOUT at 0 mA, 50 pF at five corners
and crossings, the iq and supply benches, the model bench, and the layout
fault on a patched copy. It did not
run pytest, the logic and flow benches, or the dc, loop, split, psrr,
follower and window benches. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The model's bias-start run had the pre-bias on, so the current into
       the held GATE included the gate pre-bias through S4. The model bench
       stopped at every corner in boost mode.
     - Blocks CI
     - The run keeps the pre-bias off and gives IBIAS's own start, which
       bounds the circuit's.
     - rows model_wake_error, model_boost_wake_error
   * - X2
     - With IBIAS missing, the kick starts the lines during the pre-bias. At
       ff, count mode, 0 mA, 50 pF VOUT creeps to 0.235 V with 9.3 uA from
       VIN, and PGOOD still rises at the count.
     - Misleads a user
     - The datasheet requires IBIAS valid before EN rises. PGOOD that waits
       for LOW in count mode belongs to the lane-step revision (R35).
     - reading
   * - X3
     - With 2 pF on the IBIAS pin, the count-mode wake-up at ss, 20 mA,
       200 pF takes 1.86 us and PGOOD rises with VOUT 5.82% off.
     - Misses a row outside the verified pin load
     - The datasheet bounds the pin at 0.2 pF, the wake bench's load, and
       gives the wake-up with 1 pF.
     - wake bench, ``--at cibias=1p``

Over 8 mismatch samples at ss, 20 mA, 200 pF the reviewer measured 1.195 to
1.338 us (mean 1.252 us, sigma 48 ns) against the restore at 1.4215 us, a
margin of about 3 sigma.
