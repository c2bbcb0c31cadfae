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
     - The model adds each term from block benches.
     - row model_wake_error (model not built yet, listed in pending)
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
     - Open. Measured at every corner: a restore step of -0.42 to -0.52 V
       at 20 mA and +0.04 to +0.13 V at 0 mA. Plate A must follow the real
       gate during the split; listed in signoff/pending.
     - rows wake_time_load_ends and overshoot_load_ends
   * - S2
     - IBIAS arriving 300 ns after PD falls makes the fixed HOLD expire
       with VOUT near 0 V.
     - Open. The wake bench starts IBIAS with EN. A bench with late IBIAS
       is listed in signoff/pending.
     - not built yet
   * - S3
     - No bench runs the extracted core, and no schematic cell matches it.
     - The core's three blocks are grouped in cutwake_core, the cell to be
       drawn. Its extracted runs come with the layout.
     - not built yet
   * - S4
     - PGOOD is a timer: a short HOLD raises it with VOUT far from final,
       a long one delays it.
     - Rows of the project tie PGOOD to VOUT and to the wake-up time, with
       HOLD = 50 at every corner. A clamp of HOLD to a validated range is
       listed in signoff/pending.
     - rows pgood_time and pgood_error
   * - S5
     - A 0 to 20 mA lane step after PGOOD drops VOUT by about 0.8 V.
     - Open. The step and its allowed dip are not specified, and no bench
       exists yet.
     - not built yet
