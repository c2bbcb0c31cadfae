# Cutwake

Cutwake is a power-gated 1.8 V linear regulator hard macro on SKY130 for one
lane driver of an optical-link transceiver. It runs from a 3.0 to 3.6 V rail,
supplies 0 to 20 mA into 50 to 200 pF, and wakes from power-down to within 2%
of its final value in at most 1.5 us, so a lane can sleep between bursts. A
boost mode, selected by the BOOST pin, is designed to wake within 1 us.

The loop is a two-stage Miller regulator. A five-transistor error amplifier
with an NMOS input pair drives the gate of a 1000 um PMOS pass device, and a
res_high_po divider of 36 equal units returns two thirds of VOUT. The Miller
capacitor is split. During wake-up only CS (5 of 28 half units, 6.2 pF) is in
the loop, so VOUT slews at about ITAIL/CS, while a unity-gain follower of the
compensation node Y holds the other plate of CP (plate A) at Y. At restore CP
joins CS with no voltage across the switch, so VOUT does not step at any
load, and the full CC = CS + CP holds the phase margin. While the network is
split, a sink of about 1 mA on VOUT keeps the split loop stable with an idle
lane, and it is let down slowly after restore. A SystemVerilog sequencer on
the 50 MHz clock times the pre-bias, the split and power good, and powers the
macro down. During the pre-bias a follower charges the tail line from VIN
until it is just short of its level, so the bias lines do not wait for
IBIAS to charge the pin and the line, and the tail's reference is two
series pairs of bias units in parallel, which halves its mismatch.

In boost mode twelve more bias units raise the error amplifier's tail from
20 to 75 uA (tt) from the start of the wake-up, so VOUT slews about four
times faster. The follower and the gate pre-bias get switched units of their
own, and the replica line that sets the split sink is left at 10 uA. The
window cell watches VOUT with two comparators. RELEASE compares VOUT with
VREF and trips at 66.7% of final. Its VIN-domain output resets the boost
latch directly, without waiting for the clock, and the boost is off within
10 ns. While the boost is on, RZ is shunted by its twin through a
transmission gate, so the boosted Miller current drops half as much across
it and the release takes less off Y. LOW compares a divider tap at 25/36
of VOUT with VREF and clears at 96% of final. The sequencer restores the split network after RELEASE once
LOW has stayed clear, and raises PGOOD with the restore.

The two modes differ as listed below.

| | Count mode (BOOST low) | Boost mode (BOOST high) |
|---|---|---|
| Amplifier tail | 20 uA | 75 uA at tt until RELEASE, then 20 uA |
| Pre-bias | 12 cycles (240 ns) | 12 cycles (240 ns) |
| Split network restored | HOLD cycles (68 or 69) after PD falls | after RELEASE rises, once LOW has read clear in two synchronised samples |
| PGOOD raised | one cycle after the restore | with the restore, once LOW has stayed clear |
| Timeout | none, the count is the restore | HOLD cycles after PD falls, after which PGOOD still waits for LOW |

The block diagram is shown below.

```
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
```

## 1. Pins

The macro's pins are listed below. Logic pins are on VCCD levels.

| Pin       | Direction | Level         | Function                                                        |
|-----------|-----------|---------------|-----------------------------------------------------------------|
| VIN       | supply    | 3.0 to 3.6 V  | Input rail                                                      |
| VCCD      | supply    | 1.6 to 1.95 V | Sequencer and level-shifter inputs                              |
| VSS       | ground    | 0 V           | Common ground                                                   |
| VOUT      | output    | 1.8 V         | Regulated output, 0 to 20 mA, 50 to 200 pF                      |
| VREF      | input     | 1.2 V         | Reference from the system, gate load only                       |
| IBIAS     | input     | 5 uA sunk     | Bias current; may be off in power-down, must be valid no later than EN rises. At most 0.2 pF on the pin and its route |
| CLK       | input     | 50 MHz        | Sequencer clock                                                 |
| RST_N     | input     | VCCD          | Asynchronous reset, low forces power-down                       |
| EN        | input     | VCCD, async   | Wake request, synchronised on CLK. Raised only with VIN and VCCD in range, IBIAS valid and CLK running; with CLK stopped it does not wake the macro |
| HOLD[6:0] | input     | VCCD, static  | Split hold in clock cycles, clamped to 68 to 69 by the sequencer and taken when PD falls. It is the timeout in boost mode |
| BOOST     | input     | VCCD, static  | Low runs the count sequence, high the boost mode. Taken while powered down, for the last time one clock before PD falls, so a change while awake takes effect at the next wake-up |
| PGOOD     | output    | VCCD          | Power good                                                      |

The wake bench starts IBIAS at EN's edge, which is the latest arrival the
pin allows, with 0.2 pF on the pin, and every wake-up figure below includes
that start. The power-down clamp empties the pin, so more capacitance there
delays the wake-up. In count mode PGOOD follows the count and does not
watch VOUT, so with EN raised before VIN is up PGOOD rises with VOUT at 0 V.

## 2. Results

The figures below come from one clean-clone run of `.ci/run` on 56055da
with an empty HOME (`signoff run signoff/cutwake.toml` and
`signoff run signoff/cutwake_core.toml`). The drawn core ended SIGNOFF PASS.
The macro ended SIGNOFF OPEN, which exits 0: every row of the specification
was met at every corner, and one row of the project's own is unmet and
stands in `signoff/pending` with its figure (the fall from the peak after
the release). The stretch row, which gates nothing, was missed at ss and
tt in count mode and met at ff. Each figure is the
worst over the corners tt (VIN 3.3 V, 27 C), ss (3.0 V, -20 C) and ff
(3.6 V, 85 C) and the row's loads, and the rows with samples are judged
over fixed-seed mismatch samples. The datasheet (`doc/datasheet.rst`) gives
the same figures with its curves.

Each figure comes from one of the netlists below, named in the View column.

| View | What is simulated |
|---|---|
| extracted core | The core (bias, amplifier, Miller network with the RZ shunt, and follower) extracted from the layout of `layout/cutwake_core.py`, with the pass device, divider, level shifters, guard and window from their schematics. The wake-up and supply benches run the sequencer's Yosys netlist in Icarus through d_cosim. |
| schematic | A block bench of the follower, the guard or the window on its hand-written subcircuit. |
| model | `cutwake/model.py`, from block runs of its bench on the extracted core at the same corner. |
| RTL, Icarus | The sequencer's SystemVerilog in Icarus, under the cocotb bench and the reset test. |
| routed | The sequencer after OpenROAD-flow-scripts on sky130_fd_sc_hd, timed by OpenSTA with its extracted SPEF at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. |

Note that signoff's own table labels the macro's rows "on the schematic",
because the pass device, divider, shifters, guard and window have no
layout. The netlist of every run (`cells.spice` in its folder) holds the
extracted cutwake_core.

The rows of the specification are listed below.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Output after wake-up, 1 mA, 200 pF, tt | 1.746 to 1.854 V | 1.8003 V | tt, 200 pF | extracted core | met |
| Output after wake-up, every corner | 1.746 to 1.854 V | 1.8004 V | ff, 200 pF | extracted core | met |
| Wake-up to 2%, 1 mA, 50 and 200 pF | at most 1.5 us | 1.056 us | ss, 200 pF | extracted core | met |
| Wake-up to 2%, stretch | at most 1.0 us | 1.056 us | ss, 200 pF (tt 1.005 us, ff 0.949 us) | extracted core | missed at ss and tt (stretch) |
| Overshoot during wake-up, 1 mA | at most 90 mV | 54.31 mV | ff, 200 pF | extracted core | met |
| Lowest output, 0 to 20 mA, mean minus 3 sigma | at least 1.746 V | 1.7933 V | ff, 3.0 V | extracted core | met |
| Highest output, 0 to 20 mA, mean plus 3 sigma | at most 1.854 V | 1.8070 V | ff, 3.6 V | extracted core | met |
| Phase margin, 0 and 20 mA, 50 and 200 pF | at least 45 deg | 56.94 deg | ff, 0 mA, 200 pF | extracted core | met |
| DC PSRR at 20 mA | at least 45 dB | 65.43 dB | ss | extracted core | met |
| Quiescent current enabled, no lane, tt (VIN plus IBIAS) | at most 80 uA | 67.41 uA | tt | extracted core | met |
| Quiescent current powered down, ff, 85 C (VIN alone, IBIAS off) | at most 2 uA | 0.103 uA | ff | extracted core | met |
| Model wake-up against transistors, tt, 200 pF | at most 15% | 4.61% | tt, 1 mA | model and extracted core | met |
| Sequencer bench, failed checks | at most 0 | 0 of 172,785 | every test | RTL, Icarus | met |
| Sequencer reset test, unknown outputs | at most 0 | 0 | every sample | RTL, Icarus | met |
| Sequencer routing and antenna violations | at most 0 | 0 | slow and fast | routed | met |
| Sequencer setup slack, 5% derate | at least 0 ns | 11.49 ns | slow | routed | met |
| Sequencer hold slack, 5% derate | at least 0 ns | 0.164 ns | fast | routed | met |

The iq bench counts VIN plus IBIAS while enabled, and VIN alone, with IBIAS
off, while powered down. An IBIAS left on in power-down is sunk to VSS by
the power-down clamp, so its 5 uA adds to the powered-down current. The
sequencer and the clock buffer draw from VCCD, also in power-down while the
clock runs, and neither row counts that current. The sequencer's own VCCD
current has not been simulated, because its flops run in co-simulation and
draw nothing. EN is seen only through CLK, so the clock must run when EN
rises.

The project adds rows of its own, judged in the same run.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Wake-up to 2% at 0 and 20 mA | at most 1.5 us | 1.275 us | ss, 20 mA, 200 pF | extracted core | met |
| Overshoot at 0 and 20 mA | at most 90 mV | 61.18 mV | ff, 0 mA, 200 pF | extracted core | met |
| Output step at restore, 0 and 20 mA | at most 25 mV | 13.27 mV | ff, 0 mA, 200 pF | extracted core | met |
| Output step at restore, 1 mA | at most 25 mV | 10.64 mV | ff, 50 pF | extracted core | met |
| Output step at restore, its largest point (layout fault row) | at most 25 mV | 13.19 mV | ff, 0 mA, 50 pF | extracted core | met |
| Lowest VOUT from EN to PGOOD, 0 and 20 mA | at least -0.1 V | -0.0187 V | tt, 0 mA, 50 pF | extracted core | met |
| Lowest VOUT from EN to PGOOD, 1 mA | at least -0.1 V | -0.0131 V | ff, 50 pF | extracted core | met |
| PGOOD after EN, HOLD 69, 4 us record | at most 1.5 us | 1.4617 us | ss, 0 mA, 200 pF, HOLD 69 | extracted core | met |
| VOUT from PGOOD on, HOLD 68, 0 and 20 mA | within 2% | 1.051% | ff, 0 mA, 200 pF | extracted core | met |
| VOUT from PGOOD on, HOLD 68, 1 mA | within 2% | 0.504% | ff, 50 pF | extracted core | met |
| Wake-up to 2%, 20 mA, 200 pF, every one of 4 mismatch samples, 4 us record | at most 1.5 us | 1.339 us (1.222 to 1.339) | ss, sample 3 | extracted core | met |
| VOUT from PGOOD on, 20 mA, 200 pF, every one of 4 mismatch samples, 4 us record | within 2% | 0.224% (0.190 to 0.224) | ss, sample 1 | extracted core | met |
| VOUT peak, VIN before VCCD and the reverse | at most 0.3 V | 0.0859 V | tt, VIN first | extracted core | met |
| Split-loop phase margin, 0 and 1 mA | at least 30 deg | 65.55 deg | ff, 0 mA, 200 pF | extracted core | met |
| Model error budget, on the model's own output | at most 54 mV | 11.48 mV | ff | model | met |
| Divider .noise against 4kT R | 0.9 to 1.1 | 1 | every corner | model | met |
| Device noise squares against the .noise total | 0.999 to 1.001 | 1 | every corner | model | met |
| Follower offset, 3 sigma of 30 samples | within 15 mV | -9.85 mV | tt | schematic | met |
| Follower gain over Y's range | at least 40 dB | 43.57 dB | ff | schematic | met |
| Follower phase margin | at least 45 deg | 55.99 deg | ff, 50 pF | schematic | met |
| Follower settling to 5 mV | at most 100 ns | 47.09 ns | ff, 50 pF | schematic | met |
| Follower sink | at least 300 uA | 403.1 uA | ss | schematic | met |
| Guard trip, VCCD rising, 3 sigma | 0.9 to 1.5 V | 1.2787 V | ss | schematic | met |
| Guard trip, VCCD falling, 3 sigma | 0.8 to 1.5 V | 0.9307 V | ff | schematic | met |
| Guard VIN current, VCCD present, absent, lost | at most 100 nA | 73.0 nA | ff, VCCD absent | schematic | met |

The follower bench now takes its bias from cutwake_bias, and the model
predicts VOUT from its divider, amplifier and pass device runs (1.80026 V
against 1.80016 V on the transistors at tt) and runs its error budget on a
bench of its own.

The boost mode and the window add the rows below. The boost-mode wake rows
are judged at every corner at 0, 1 and 20 mA with 50 and 200 pF, with EN
just after a clock edge, on a 6 us record, and the PGOOD samples on a 4 us
one. The enabled current is taken at tt with an idle lane and 200 pF at the
end of a 10 us record, and the split loop with the boost held on at 0, 1
and 20 mA with 50 and 200 pF. The threshold rows are the mean and 3 sigma
of 30 fixed-seed mismatch samples at every corner.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Boost mode, output after wake-up | 1.746 to 1.854 V | 1.8055 V | ff, 0 mA, 50 pF | extracted core | met |
| Boost mode, wake-up to 2% | at most 1.0 us | 0.697 us | ss, 20 mA, 50 pF | extracted core | met |
| Boost mode, overshoot | at most 90 mV | 61.50 mV | ff, 0 mA, 200 pF | extracted core | met |
| Boost mode, output step at restore | at most 25 mV | 12.43 mV | ff, 0 mA, 50 pF | extracted core | met |
| Boost mode, lowest VOUT from EN to PGOOD | at least -0.1 V | -0.0095 V | ss, 0 mA, 50 pF | extracted core | met |
| Boost mode, PGOOD after EN | at most 1.0 us | 0.862 us | ss, 20 mA, 50 pF | extracted core | met |
| Boost mode, PGOOD after EN, every one of 8 mismatch samples, 4 us record | at most 1.0 us | 0.882 us (0.842 to 0.882) | ss, 20 mA, 50 pF, sample 3 | extracted core | met |
| Boost mode, VOUT from PGOOD on | within 2% | 1.265% | ff, 0 mA, 200 pF | extracted core | met |
| Boost mode, VOUT's fall in 100 ns from where BOOST_ON falls | at most 40 mV | 14.07 mV | ss, 20 mA, 50 pF | extracted core | met |
| Boost mode, VOUT's fall in 100 ns after BOOST_ON falls, from its peak | at most 40 mV | 68.78 mV | ss, 20 mA, 50 pF | extracted core | unmet, pending |
| Boost mode, wake-up to 2% after a three-clock power-down, 0 mA, 200 pF | at most 1.0 us | 0.584 us | ss, 0 mA, 200 pF | extracted core | met |
| Boost mode, PGOOD after a three-clock power-down, 0 mA, 200 pF | at most 1.0 us | 0.742 us | ss, 0 mA, 200 pF | extracted core | met |
| Boost mode, lowest output, 0 to 20 mA, nominal | at least 1.746 V | 1.7975 V | ff, 3.0 V | extracted core | met |
| Boost mode, highest output, 0 to 20 mA, nominal | at most 1.854 V | 1.8016 V | ff, 3.6 V | extracted core | met |
| Boost mode, phase margin, 0 and 20 mA, 50 and 200 pF | at least 45 deg | 56.56 deg | ff, 0 mA, 200 pF | extracted core | met |
| Boost mode, DC PSRR at 20 mA | at least 45 dB | 65.43 dB | ss | extracted core | met |
| Boost mode, split-loop phase margin with the boost held on | at least 30 deg | 36.11 deg | tt, 0 mA, 200 pF | extracted core | met |
| Boost mode, enabled current, no lane, tt | at most 80 uA | 71.64 uA | tt, 0 mA, 200 pF | extracted core | met |
| Boost mode, model wake-up against transistors, tt, 200 pF | at most 15% | 3.77% | tt, 1 mA | model and extracted core | met |
| RELEASE threshold, 3 sigma of 30 samples | 65 to 70% of 1.8 V | 65.85% | tt | schematic | met |
| LOW threshold, 3 sigma of 30 samples | 95 to 97% of 1.8 V | 95.60% | ff | schematic | met |
| RELEASE to BOOST_ON delay | at most 10 ns | 7.610 ns | ss | schematic | met |
| Window VIN current when on | at most 6 uA | 5.584 uA | ff | schematic | met |
| RELEASE while the window is unbiased, and LOW with VIN up | at most 0.16 V | 0.00093 V | ff | schematic | met |
| LOW with VCCD up and VIN at 0 V | at least 1.44 V | 1.6000 V | ss | schematic | met |
| BOOST_ON after the release, through a later dip | at most 0.1 V | 4.8e-08 V | ff | schematic | met |
| BOOST_ON with BOOST low | at most 0.1 V | 1.5e-05 V | ss | schematic | met |

While boosted, RZ is shunted by its twin, so the release no longer pulls
VOUT back by up to 113 mV. The edge of the release still lifts VOUT for a
few nanoseconds, on charge that reaches GATE, and VOUT then falls from that
peak by up to 68.8 mV at 20 mA, 50 pF (40.8 mV at tt, 32.2 mV or less at
every other point). That row stays open after the attempts recorded in the
design notes, section 9. With the line-start kick and the matched tail
reference, the boost-mode PGOOD over its 8 mismatch samples at ss, 20 mA,
50 pF comes at 0.842 to 0.882 us, and the lowest VOUT in boost mode is
-9.5 mV, because Y and plate A now fall within the pre-bias.

In count mode the slew at ss, 20 mA, 200 pF ends 147 ns before the split
network is restored at the HOLD count (1.275 us against 1.421 us), and 4
fixed-seed mismatch samples there wake in 1.222 to 1.339 us. With 1 pF on
the IBIAS pin in place of 0.2 pF the same point wakes in 1.327 us, and the
1 mA point in 1.109 us against 1.056 us (`signoff sim signoff/cutwake.toml
wake --corner ss --at cibias=1p`, extracted core).

The drawn core is clean in Magic DRC and the kit's KLayout deck and matches
its schematic in netgen LVS. With the line-start kick and the four-unit
reference drawn, its area from the LVS run is 61,791 um2. Its own row holds the
regulator closed around the extracted core, awake, at both supply ends and
at 0 and 20 mA.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Output regulated by the core | 1.746 to 1.854 V | 1.7975 V | ff, 20 mA, 3.0 V | extracted core | met |

The core's layout is shown below (`doc/core_layout.py`). The device rows are
on the left, the routing spines and res_high_po units in the middle, and the
28 MIM half units of CS and CP on the right.

![Core layout](doc/core_layout.png)

Five faults are planted, each a patch that the sign-off applies to a copy
(tests/faults). The same run caught all five with the figures below.

| Fault | Slip | Caught by |
|---|---|---|
| follower_half_sink | the follower's sink mirror repeated five times in place of ten | follower_sink, 201.6 uA at ss (schematic) |
| divider_top_length | FB taken one unit low, 13 of the 36 units above it in place of 12 | model_budget, 90.2 mV at ff (model, on the budget bench) |
| skgate_spine | the split sink's gate routed on a spine beside SPLIT_HV in the layout script, which DRC and LVS pass | restore_step_idle, 61.3 mV on the extracted core (ff, 0 mA, 50 pF) |
| pgood_no_reset | pgood left out of the sequencer's reset branch | sequencer_reset, 307 unknown output samples |
| boost_latch_from_low | the boost latch reset from LOW's comparator in place of RELEASE | window_release_delay, 103 to 132 ns against 10 ns at every corner (schematic) |

The lane load step (0 to 20 mA in 100 ns, after PGOOD) is measured by the
load_step bench and given in section 10 of the datasheet. No row holds it
yet and the sign-off does not run it. At 200 pF the dip is 0.60 to 0.70 V
and VOUT rises to about 2.4 V after the step back (release run). The
lane-step assist is the next revision, and it stands in the pending list.

## 3. Run times

`.ci/run` on that clean clone, with an empty HOME and 8 cores, took
20.0 minutes and 142.0 CPU-minutes (user 8368 s, system 154 s): pytest 126
passed, the macro's spec check 1046 s, its five faults 117 s, and the core's
own run about 12 s. A machine of two cores would need about 75 minutes.

The CPU time of each bench in that run is given below, as the time from
each run's deck to the last file it wrote, summed over its runs.

| Bench | Runs | Each | CPU-minutes |
|---|---|---|---|
| wake | 70 | 77 s | 90.2 |
| dc | 186 | 4.3 s | 13.2 |
| model | 3 | 155 s | 7.7 |
| supply | 6 | 74 s | 7.4 |
| guard | 90 | 4.5 s | 6.8 |
| window | 93 | 3.8 s | 5.8 |
| follower | 39 | 3.4 s | 2.2 |
| flow | 1 | 86 s | 1.4 |
| loop, split, split_boost, psrr, iq, budget, logic | 66 | | 3.0 |

A 10 us wake point takes about 110 s on this machine and a 4 us one about
60 s, so the PGOOD-time points at HOLD 69 and the mismatch samples end at
4 us. The window bench's mismatch samples stop after the LOW ramp, and the
model's split amplifier run skips its FB sweep. The design notes, section 5,
give the causes.

## 4. Set-up and use

The project needs the tools of this machine image (ngspice with d_cosim,
Yosys with read_slang, Icarus Verilog, Magic, netgen, OpenROAD and OpenSTA,
OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A PDK in `$PDK_ROOT`, and a
Python with the klayout module in `$PYTHON_EXE`) and the sign-off command
`signoff`, which judges every figure against the specification. Only a run
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the list in `signoff/pending`. Python packages
are pinned in `requirements.txt` and installed into `build/venv` by the
Makefile.

Two commands do all the set-up on a fresh machine. The first runs the main
job, one wake-up of the whole macro on the extracted core at tt, 1 mA and
200 pF in count mode (HOLD 68), on the rows' 10 us record. It prints one
summary of the wake-up (time to 2%, PGOOD time, overshoot and final value),
equal to the sign-off's figures for that point, keeps signoff's table of
the run in `build/wake.log`, and writes `build/plots/wake_<run folder>.png`
with VOUT and PGOOD above, GATE, Y and plate A below, and EN's edge, the 2%
time and PGOOD marked. It takes about 2 minutes on one thread, and fails
if the point prints no wake-up or PGOOD figure or writes no record:

    make wake

`make wake BOOST=1` runs the boost rows' point (6 us record, about
1 minute) and adds the release fall to the summary, and
`make wake WAKE_POINT=` runs every point of the wake rows at tt, on eight
threads and with one plot a point.

The second runs the tests: pytest on the project's Python code, then the whole
sign-off of the macro (`signoff run signoff/cutwake.toml`) and of the drawn
core (`signoff run signoff/cutwake_core.toml`), after printing the pending
list:

    make test

The sequencer's RTL is verified by a self-checking cocotb bench, which
compares every output at every clock edge with a reference model of the
sequence, and by an Icarus reset test, which drives the inputs and the clock
to X and random values under reset and counts unknown outputs. The bench
runs both modes, drives the window's outputs at random times and with
glitches, and drops EN in every cycle of a wake-up. It made 172,780 checks
in the clean-clone CI run of 77f882d. Both run in a few seconds
under `make logic`, which prints `failures`, `checks` and `unknown_outputs`.
The sign-off runs the same script as its `logic` bench.

`.ci/run` calls `make test`. Two longer runs are kept outside CI, with their
results in the design notes: `make crossings` runs the block benches at the
crossings of the ranges, and `make wake-mismatch` runs the wake-up over six
mismatch samples at every corner (worst restore step 16.8 mV, worst output
error after PGOOD 1.07%, extracted core, last run on the revision before the
boost mode).

The sequencer's flow alone runs into `build/flow`, and prints its three
figures:

    make flow

Three more runs outside CI give the datasheet's figures that no row holds.
`make load-step` runs the load_step bench at tt, ss and ff with 50 and
200 pF into `build/load_step` (about 6 minutes on three threads), and
`make curves` makes the datasheet curves in `doc` (about 12 minutes on three
threads). The model's wake-up is compared with the transistors at every
corner, not only at tt, by

    signoff sim signoff/cutwake.toml model --corner tt,ss,ff -D model_wake_corners=all

## 5. Files

The tree is laid out as below.

| Path | Contents |
|---|---|
| cells/ | One hand-written subcircuit a block, the sequencer's co-simulation cell, and the parents cutwake_core, cutwake_analog and cutwake |
| cells/cutwake_window.spice | RELEASE and LOW comparators, the boost latch and the outputs to VCCD |
| rtl/ | Sequencer RTL and its scalar-port shell for co-simulation |
| scripts/, mk/ | Sequencer synthesis, its kit-cell SPICE writer, the Icarus build, layout, crossings, logic bench and flow targets |
| layout/ | klayout.db script of the drawn core |
| benches/ | ngspice decks and their shared stimulus, and the model's block decks in benches/model |
| benches/window.sp | Window thresholds, release delay, latch, outputs while unbiased and current |
| benches/split_boost.sp | Split-state loop gain with the tail boost held on |
| cutwake/ | Raw-file reader, measurements, bench post-processing, plots and datasheet curves, the model and its bench, the sequencer bench's runner, flow figures |
| tb/ | Sequencer cocotb bench and Icarus reset test |
| flow/ | Design settings, SDC and timing script of the sequencer's OpenROAD flow, and its run script |
| signoff/ | cutwake.toml, cutwake_core.toml, the locked limits files, pending |
| crossings/ | Configuration of the crossing runs |
| tests/ | pytest, the decks it simulates in tests/cases, planted faults in tests/faults |
| doc/ | Datasheet, design review, design notes, the datasheet's curves and the layout picture |
