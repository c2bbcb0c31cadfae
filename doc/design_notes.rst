.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=====================================
Cutwake design notes
=====================================

1. Design failures
==================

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

2. Open design problems
=======================

The problems below are measured and not yet solved. Each stands in
signoff/pending with its figure.

Overshoot at ff, 200 pF, 1 mA is 93.3 mV against 90 mV. It is a slew-end
overshoot in the split phase, before restore. Two attempts are recorded.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Attempt
     - Result (wake bench, schematic)
   * - CS of 3 units (CP 11), HOLD 62
     - ff, 200 pF: 38 mV and 1.03 us. ss, 200 pF: 2.29 us, because the slew
       at ss had not ended at restore.
   * - CS of 2.5 units (CP 11.5), HOLD 58
     - ss, 200 pF: 1.61 us, still slew-limited at restore.

The 1 mA replica leaves a restore step of -0.42 to -0.52 V at 20 mA and
+0.04 to +0.13 V at 0 mA at every corner, so the wake-up at the ends of the
load range takes 1.59 to 3.27 us and overshoots by up to 155 mV (whole
sign-off run). Plate A has to follow the real gate voltage during the split
to remove it.

At 0 mA VOUT falls below ground early in the wake-up, to -244 mV at tt and
50 pF and -124 mV at 200 pF. Plate A drops from VIN to VPRE_C through S2
while only the minimum load holds VOUT, and CP couples that step onto VOUT.

3. Run times
============

The wake bench is the longest run. One point takes about 2.5 minutes on one
thread, against the 3-minute target (six points at tt took 17.7 CPU minutes
in ``make wake``). The spec check of the whole sign-off run took 706 to 772 s on
8 cores, against the 20-minute target.

4. Crossings
============

The block benches were run once at the crossings of the process, supply and
temperature ranges, outside CI, with ``make crossings``. It runs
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
     - 19.32
     - 19.32
     - 20.48
     - 19.25
     - 21.21
   * - Replica unit current, uA (bias)
     - 9.84
     - 10.60
     - 10.06
     - 9.66
     - 10.92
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
   * - VPRE_G above the 1 mA gate voltage, mV (miller)
     - 115
     - 101
     - 133
     - 126
     - 104
   * - Follower offset, mV (follower)
     - -1.75
     - -1.45
     - -2.58
     - -2.00
     - -1.83
   * - Follower lowest gain, dB (follower)
     - 46.3
     - 44.4
     - 43.5
     - 44.9
     - 45.1
   * - Follower phase margin, deg (follower)
     - 62.6
     - 62.3
     - 61.3
     - 59.5
     - 63.8
   * - Follower settling, ns (follower)
     - 35.3
     - 34.4
     - 37.5
     - 35.5
     - 35.3
   * - Follower sink, uA (follower)
     - 406
     - 423
     - 417
     - 408
     - 431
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
   * - PGOOD after EN, ns (seq)
     - 477.6
     - not run
     - 477.3
     - 477.6
     - 477.2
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
keep working at every crossing. RZ stays above 1/gm of the pass device at
40 uA, the amplifier's GATE range covers the pass gate from 40 uA to 20 mA,
and the follower meets its offset, gain, margin, settling and sink rows
everywhere. The guard figures above were taken after the sense was rebuilt
as an inverter on VCCD (section 1) and are within every guard row's limits.
The lowest margin is the falling trip at ff_hot_3v0, 57 mV above the 0.8 V
floor with no mismatch. The reference current falls with VIN, which is the
likely cause, because REF sags further near the trip on a smaller clamp
current.
