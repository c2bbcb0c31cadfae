# Cutwake

Cutwake is a power-gated 1.8 V linear regulator hard macro on SKY130 for one
lane driver of an optical-link transceiver. It runs from a 3.0 to 3.6 V rail,
supplies 0 to 20 mA into 50 to 200 pF, and wakes from power-down to within 2%
of its final value in at most 1.5 us, so a lane can sleep between bursts.

The loop is a two-stage Miller regulator. A five-transistor error amplifier
with an NMOS input pair drives the gate of a 1000 um PMOS pass device, and a
res_high_po divider returns two thirds of VOUT. The Miller capacitor is split.
During wake-up only CS (5 of 28 half units, 6.2 pF) is in the loop, so VOUT
slews at about ITAIL/CS, while a unity-gain follower of the compensation node
Y holds the other plate of CP (plate A) at Y. At restore CP joins CS with no
voltage across the switch, so VOUT does not step at any load, and the full
CC = CS + CP holds the phase margin. While the network is split, a sink of
about 1 mA on VOUT keeps the split loop stable with an idle lane, and it is
let down slowly after restore. A SystemVerilog sequencer on the 50 MHz clock
times the pre-bias, the split and power good, and powers the macro down.

```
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
    └──────────────────────────────────────┼───────────────┘ FB
   CLK,EN,RST_N,HOLD ►┌──────┐ PD,SPLIT,    ┌──────────┐
                      │ SEQ  │ PREBIAS      │ LEVEL    ├──► PD_HV, SPLIT_HV, PREBIAS_HV
             PGOOD ◄──┤ VCCD ├─────────────►│ SHIFTERS │     (VIN domain, both polarities,
                      └──────┘              │ + GUARD  │      forced safe without VCCD)
                                            └──────────┘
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
| IBIAS     | input     | 5 uA sunk     | Bias current; may be off in power-down, must be valid no later than EN rises |
| CLK       | input     | 50 MHz        | Sequencer clock                                                 |
| RST_N     | input     | VCCD          | Asynchronous reset, low forces power-down                       |
| EN        | input     | VCCD, async   | Wake request, synchronised inside                               |
| HOLD[6:0] | input     | VCCD, static  | Split hold in clock cycles, clamped to 68 to 69 by the sequencer |
| PGOOD     | output    | VCCD          | Power good                                                      |

The wake bench starts IBIAS at EN's edge, which is the latest arrival the
pin allows, and every wake-up figure below includes that start.

## 2. Results

Every figure below comes from one whole sign-off run of this revision's
circuits, `.ci/run` (`make test`) on a clean clone with an empty HOME, which
runs `signoff run signoff/cutwake.toml` and then
`signoff run signoff/cutwake_core.toml`. The macro benches simulate the
extracted core (bias, amplifier, Miller network and follower, drawn by
`layout/cutwake_core.py`) with the pass device, divider, level shifters and
guard from their schematics, and the sequencer's Yosys netlist in Icarus
through d_cosim. Each figure is the worst over the corners tt (3.3 V, 27 C),
ss (3.0 V, -20 C) and ff (3.6 V, 85 C) and the listed loads, and the accuracy
rows are the mean and 3 sigma of 30 fixed-seed mismatch samples. The verdict
was SIGNOFF OPEN, with only the parts not built yet (model, sequencer bench
and flow) open in `signoff/pending`.

The rows of the specification are listed below.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Output after wake-up, 1 mA, 200 pF, tt | 1.746 to 1.854 V | 1.8002 V | tt | extracted core | met |
| Output after wake-up, every corner | 1.746 to 1.854 V | 1.8004 V | ff | extracted core | met |
| Wake-up to 2%, 1 mA, 50 and 200 pF | at most 1.5 us | 1.096 us | ss, 200 pF | extracted core | met |
| Wake-up to 2%, stretch | at most 1.0 us | 1.096 us | ss, 200 pF | extracted core | missed (stretch) |
| Overshoot during wake-up, 1 mA | at most 90 mV | 51.2 mV | ff, 200 pF | extracted core | met |
| Lowest output, 0 to 20 mA, 3 sigma | at least 1.746 V | 1.7919 V | ff, 3.0 V | extracted core | met |
| Highest output, 0 to 20 mA, 3 sigma | at most 1.854 V | 1.8071 V | ff, 3.6 V | extracted core | met |
| Phase margin, 0 and 20 mA, 50 and 200 pF | at least 45 deg | 57.2 deg | ff, 0 mA, 200 pF | extracted core | met |
| DC PSRR at 20 mA | at least 45 dB | 65.4 dB | ss | extracted core | met |
| Quiescent current enabled, tt | at most 80 uA | 67.2 uA | tt | extracted core | met |
| Quiescent current powered down, ff | at most 2 uA | 0.090 uA | ff | extracted core | met |
| Model wake-up error | at most 15% | not built | | | pending |
| Sequencer bench, reset test, flow | see the limits file | not built | | | pending |

The project adds rows of its own, judged in the same run.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Wake-up to 2% at 0 and 20 mA | at most 1.5 us | 1.320 us | ss, 20 mA, 200 pF | extracted core | met |
| Overshoot at 0 and 20 mA | at most 90 mV | 57.9 mV | ff, 0 mA, 200 pF | extracted core | met |
| Output step at restore, 0, 1 and 20 mA | at most 25 mV | 13.7 mV | ff, 0 mA, 50 pF | extracted core | met |
| Lowest VOUT from EN to PGOOD | at least -0.1 V | -0.019 V | tt, 0 mA, 50 pF | extracted core | met |
| PGOOD after EN, HOLD 69 | at most 1.5 us | 1.448 us | ss, 50 pF | extracted core | met |
| VOUT from PGOOD on, HOLD 68 | within 2% | 1.05% | ff, 0 mA, 200 pF | extracted core | met |
| VOUT peak, VIN before VCCD and the reverse | at most 0.3 V | 0.086 V | tt, VIN first | extracted core | met |
| Split-loop phase margin, 0 and 1 mA | at least 30 deg | 67.0 deg | ff, 0 mA, 200 pF | extracted core | met |
| Follower offset, 3 sigma of 30 samples | within 15 mV | -9.5 mV | tt | schematic | met |
| Follower gain over Y's range | at least 40 dB | 43.6 dB | ff | schematic | met |
| Follower phase margin | at least 45 deg | 56.0 deg | ff, 50 pF | schematic | met |
| Follower settling to 5 mV | at most 100 ns | 47.2 ns | ff, 50 pF | schematic | met |
| Follower sink | at least 300 uA | 406 uA | ss | schematic | met |
| Guard trip, VCCD rising, 3 sigma | 0.9 to 1.5 V | 1.279 V | ss | schematic | met |
| Guard trip, VCCD falling, 3 sigma | 0.8 to 1.5 V | 0.931 V | ff | schematic | met |
| Guard VIN current, VCCD present, absent, lost | at most 100 nA | 73.0 nA | ff, VCCD absent | schematic | met |

The drawn core is clean in Magic DRC and the kit's KLayout deck, matches its
schematic in netgen LVS, and its area from the LVS run is 49,872 um2. Its own
row holds the regulator closed around the extracted core, awake, at both
supply ends and at 0 and 20 mA.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Output regulated by the core | 1.746 to 1.854 V | 1.7975 V | ff, 20 mA, 3.0 V | extracted core | met |

The whole-circuit wake-up at tt from that run is plotted below at 0, 1 and
20 mA with 200 pF (extracted core, `python3 -m cutwake.plots`).

![Wake-up at tt](doc/wake_tt.png)

The core's layout is shown below (`doc/core_layout.py`). The device rows are
on the left, the routing spines and res_high_po units in the middle, and the
28 MIM half units of CS and CP on the right.

![Core layout](doc/core_layout.png)

In the last two such runs, which gave the same figures, the spec check took
757 and 1140 s on 8 cores, the two planted faults 364 and 447 s, and the
core's own run (DRC, LVS, extraction and its row) about 10 s; `.ci/run` took
19 and 27 minutes in all, against the 30-minute target. One wake-up point (10 us of record)
takes about one minute on one thread.

Note that signoff's own table labels the macro's rows "on the schematic",
because the pass device, divider, shifters and guard have no layout. The
netlist of every run (`cells.spice` in its folder) holds the extracted
cutwake_core.

Three faults are planted, each a patch that the sign-off applies to a copy
(tests/faults): the follower's sink mirror repeated five times in place of
ten, caught by the follower's sink row (203 uA at ss), and the split sink's gate routed on
a spine beside SPLIT_HV in the layout script, which DRC and LVS pass and the
extracted wake-up's restore-step row catches (47 mV). Both were caught in
that run. The third, added after that run, leaves pgood out of the
sequencer's reset branch and is aimed at the reset test's row. Applied by
hand to a copy, it gave 307 unknown output samples in the reset test and 21
failed checks in the cocotb bench. It has not yet been through a whole
sign-off run.

The sequencer is placed and routed by OpenROAD-flow-scripts on
sky130_fd_sc_hd at 50 MHz (`flow/run_flow.sh`, the bench `flow`). Its figures
below come from `signoff sim signoff/cutwake.toml flow --corner tt`, not from
the whole run above. The flow repairs timing at the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) Liberty corners, and OpenSTA then times the
routed netlist with its extracted SPEF at each corner alone, with the 5%
early and late derate of the SDC. The violations are those left by detailed
routing plus the nets that break the antenna rule.

| Figure | Limit | Slow | Fast | Worst | Status |
|---|---|---|---|---|---|
| Routing and antenna violations | at most 0 | | | 0 | met |
| Setup slack | at least 0 | 12.311 ns | 13.960 ns | 12.311 ns | met |
| Hold slack | at least 0 | 0.630 ns | 0.158 ns | 0.158 ns | met |

The die is 60 um by 60 um around a 50 um by 50 um core, at 33% utilization.
It holds 72 cells (13 registers, 4 clock buffers, 14 port and repair buffers
and 41 gates) besides 30 tap cells and the fillers. The flow and both timing
runs take about one minute on two cores. The flow's own `make lvs` fails as
installed and is not run.

## 3. Lane load step and curves

The load_step bench wakes the whole macro as the wake bench does, with an
idle lane, then steps the lane from 0 to 20 mA at 8 us and back to 0 at
12 us, each with a 100 ns edge. The step waits until the split sink has been
let down, about 5 us after restore. The lane mirror of the other benches
carries the step, fed by a PWL reference of a tenth of the lane current. The
bench's post-processing (`python3 -m cutwake.post load_step`) checks that
PGOOD rose before the step, and fails every figure if it did not. The dip and
the peak are taken from VOUT's value at the start of their edge. Each
recovery runs from the start of its edge until VOUT stays within 2% of the
value it settles to before the next edge or the end of the record. It is 0
if VOUT never leaves that band, and the figure fails if VOUT has not settled.
The specification sets no limit on these figures, so no row holds the bench
and `signoff run` does not run it.

The figures below are from `make load-step` on the extracted core.

| Corner | CLOAD | Dip (mV) | Peak (mV) | Recovery, step up (ns) | Recovery, step down (ns) |
|---|---|---|---|---|---|
| tt | 50 pF  | 648.6 | 616.7 | 1739 | 1581 |
| tt | 200 pF | 647.8 | 580.8 | 1745 | 6018 |
| ss | 50 pF  | 604.6 | 577.8 | 1797 | 1631 |
| ss | 200 pF | 603.6 | 546.1 | 1802 | 6813 |
| ff | 50 pF  | 696.2 | 658.3 | 1689 | 1530 |
| ff | 200 pF | 695.8 | 617.3 | 1694 | 5256 |

VOUT reaches its lowest point at the end of the 100 ns edge, near 1.15 V,
and the dip is nearly the same at 50 and 200 pF. After the step down at
200 pF, VOUT is pulled back from about 2.4 V by the idle load alone and then
undershoots to 1.44 to 1.57 V before it settles, which sets the long
recovery. At 50 pF it does not undershoot out of the band.

`make curves` runs the benches below, one folder a run under
`build/curves`, and then `python3 -m cutwake.curves build/curves doc` draws
the PNGs in `doc`. The script refuses a run whose netlist does not hold the
extracted core and fails when a raw file is missing. Every curve is from the
extracted core.

| Plot | Bench | Corners | Load | Run folder |
|---|---|---|---|---|
| doc/wake_corners.png | wake | tt, ss, ff | 1 mA, 200 pF | wake_corners |
| doc/wake_loads.png | wake | tt | 0, 1 and 20 mA, 200 pF | wake_loads |
| doc/loop_gain.png | loop | tt | 0 and 20 mA, 200 pF | loop |
| doc/psrr.png | psrr | tt | 20 mA, 200 pF | psrr |
| doc/load_regulation.png | dc, without mismatch | tt, ss, ff | 0 to 20 mA | dc |
| doc/load_step.png | load_step | tt, ss, ff | 0 to 20 mA, 200 pF | load_step |

![Wake-up at every corner](doc/wake_corners.png)

![Wake-up at three loads](doc/wake_loads.png)

![Loop gain](doc/loop_gain.png)

![Supply rejection](doc/psrr.png)

![Load regulation](doc/load_regulation.png)

![Lane load step](doc/load_step.png)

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
job, a wake-up of the whole macro at the typical corner on the extracted
core, which prints its figures and writes `build/plots/wake_tt.png`:

    make wake

The second runs the tests: pytest on the measurement code, then the whole
sign-off of the macro (`signoff run signoff/cutwake.toml`) and of the drawn
core (`signoff run signoff/cutwake_core.toml`), after printing the pending
list:

    make test

The sequencer's RTL is verified by a self-checking cocotb bench, which
compares every output at every clock edge with a reference model of the
sequence, and by an Icarus reset test, which drives the inputs and the clock
to X and random values under reset and counts unknown outputs. Both run in
about a second under `make logic`, which prints `failures`, `checks` and
`unknown_outputs`. The sign-off runs the same script as its `logic` bench.

`.ci/run` calls `make test`. Two longer runs are kept outside CI, with their
results in the design notes: `make crossings` runs the block benches at the
crossings of the ranges, and `make wake-mismatch` runs the wake-up over six
mismatch samples at every corner (worst restore step 16.8 mV, worst output
error after PGOOD 1.07%, extracted core).

The sequencer's flow alone runs into `build/flow`, and prints its three
figures:

    make flow

Two more runs outside CI give the results of section 3. `make load-step`
runs the load_step bench at tt, ss and ff with 50 and 200 pF into
`build/load_step` (about 6 minutes on three threads), and `make curves`
makes the datasheet curves (about 8 minutes on three threads).

## 5. Files

The tree is laid out as below.

| Path | Contents |
|---|---|
| cells/ | One hand-written subcircuit a block, the sequencer's co-simulation cell, and the parents cutwake_core, cutwake_analog and cutwake |
| rtl/ | Sequencer RTL and its scalar-port shell for co-simulation |
| scripts/, mk/ | Sequencer synthesis, its kit-cell SPICE writer, the Icarus build, layout, crossings, logic bench and flow targets |
| layout/ | klayout.db script of the drawn core |
| benches/ | ngspice decks and their shared stimulus |
| cutwake/ | Raw-file reader, measurements, bench post-processing, plots and datasheet curves, the model and its bench, the sequencer bench's runner, flow figures |
| tb/ | Sequencer cocotb bench and Icarus reset test |
| flow/ | Design settings, SDC and timing script of the sequencer's OpenROAD flow, and its run script |
| signoff/ | cutwake.toml, cutwake_core.toml, the locked limits files, pending |
| crossings/ | Configuration of the crossing runs |
| tests/ | pytest, the decks it simulates in tests/cases, planted faults in tests/faults |
| doc/ | Design review, design notes, plots and the layout picture |
