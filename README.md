# Cutwake

Cutwake is a power-gated 1.8 V linear regulator hard macro on SKY130 for one
lane driver of an optical-link transceiver. It runs from a 3.0 to 3.6 V rail,
supplies 0 to 20 mA into 50 to 200 pF, and wakes from power-down to within 2%
of its final value in at most 1.5 us, so a lane can sleep between bursts.

The loop is a two-stage Miller regulator. A five-transistor error amplifier
with an NMOS input pair drives the gate of a 1000 um PMOS pass device, and a
res_high_po divider returns two thirds of VOUT. The Miller capacitor is split.
During wake-up only CS (one seventh of CC) is in the loop, so VOUT slews at
about ITAIL/CS, while CP waits on VOUT with its other plate held on a replica
of the final gate voltage. At restore CP joins CS and the full CC holds the
phase margin. A SystemVerilog sequencer on the 50 MHz clock times the
pre-bias, the split and power good, and powers the macro down.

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
    │          └─────────┘ replica   │ replicas│      └────┬─────┘
    │                      sinks     └────▲────┘           │
    └──────────────────────────────────────┼───────────────┘ FB
   CLK,EN,RST_N,HOLD ►┌──────┐ PD,SPLIT,    ┌──────────┐
                      │ SEQ  │ PREBIAS      │ LEVEL    ├──► PD_HV, SPLIT_HV, PREBIAS_HV
             PGOOD ◄──┤ VCCD ├─────────────►│ SHIFTERS │     (VIN domain, both polarities,
                      └──────┘              │ + GUARD  │      forced safe without VCCD)
                                            └──────────┘
```

## 1. Results

Every figure below comes from one whole sign-off run, `make test` on a clean
clone (`signoff run signoff/cutwake.toml`, schematic netlists with estimated
wire loads, no layout). Each is the worst over the corners tt (3.3 V, 27 C),
ss (3.0 V, -20 C) and ff (3.6 V, 85 C) and the listed loads, and the
accuracy rows are the mean and 3 sigma of 30 fixed-seed mismatch samples.
The verdict was SIGNOFF OPEN: the rows marked missed and the parts not built
stand in `signoff/pending`.

| Row | Limit | Worst (schematic) | Where | Status |
|---|---|---|---|---|
| Output after wake-up, 1 mA, 200 pF, tt | 1.746 to 1.854 V | 1.8003 V | tt | met |
| Output after wake-up, every corner | 1.746 to 1.854 V | 1.8004 V | ff | met |
| Wake-up to 2%, 1 mA, 50 and 200 pF | at most 1.5 us | 1.030 us | ss, 200 pF | met |
| Wake-up to 2%, stretch | at most 1.0 us | 1.030 us | ss, 200 pF | missed (stretch) |
| Overshoot during wake-up, 1 mA | at most 90 mV | 93.3 mV | ff, 200 pF | missed |
| Lowest output, 0 to 20 mA, 3 sigma | at least 1.746 V | 1.7926 V | ff, 3.0 V | met |
| Highest output, 0 to 20 mA, 3 sigma | at most 1.854 V | 1.8059 V | ff, 3.6 V | met |
| Phase margin, 0 and 20 mA, 50 and 200 pF | at least 45 deg | 56.3 deg | ff, 0 mA, 200 pF | met |
| DC PSRR at 20 mA | at least 45 dB | 65.4 dB | ss | met |
| Quiescent current enabled, tt | at most 80 uA | 67.2 uA | tt | met |
| Quiescent current powered down, ff | at most 2 uA | 0.061 uA | ff | met |
| Model wake-up error | at most 15% | not built | | pending |
| Sequencer bench, reset test, flow | see the limits file | not built | | pending |

The project adds rows of its own, judged in the same run.

| Row | Limit | Worst (schematic) | Where | Status |
|---|---|---|---|---|
| Wake-up to 2% at 0 and 20 mA | at most 1.5 us | 3.27 us | ss, 20 mA, 200 pF | missed |
| Overshoot at 0 and 20 mA | at most 90 mV | 155 mV | tt, 0 mA, 200 pF | missed |
| PGOOD after EN, 1 mA | at most 1.5 us | 1.085 us | ff | met |
| VOUT from PGOOD on, 1 mA | within 2% | 1.08% | ss, 200 pF | met |
| VOUT peak, VIN before VCCD and the reverse | at most 0.3 V | 0.090 V | ff, VIN first | met |

The whole-circuit wake-up at tt from that run (schematic) is plotted below
at 0, 1 and 20 mA, with `python3 -m cutwake.plots`. The steps at restore (1.25 us) at 0 and 20 mA are
the open problem of the single 1 mA replica.

![Wake-up at tt](doc/wake_tt.png)

The spec check took 706 and 772 s on 8 cores in the last two runs, which gave these same figures. One wake-up point takes
about 2.5 minutes on one thread.

## 2. Set-up and use

The project needs the tools of this machine image (ngspice, Yosys with
read_slang, Icarus Verilog, the sky130A PDK in `$PDK_ROOT`) and the sign-off
command `signoff`, which judges every figure against the specification. Only
a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the list in `signoff/pending`. Python
packages are pinned in `requirements.txt` and installed into `build/venv` by
the Makefile.

Two commands do all the set-up on a fresh machine. The first runs the main
job, a wake-up of the whole macro at the typical corner, which prints its
figures and writes `build/plots/wake_tt.png`:

    make wake

The second runs the tests: pytest on the measurement code, then the whole
sign-off (`signoff run signoff/cutwake.toml`), which prints the pending list
first:

    make test

`.ci/run` calls `make test`.

## 3. Files

The tree is laid out as below.

| Path | Contents |
|---|---|
| cells/ | One hand-written subcircuit a block, and the parents cutwake_core, cutwake_analog and cutwake |
| rtl/ | Sequencer RTL |
| scripts/, mk/ | Sequencer synthesis and its SPICE writer (the netlist is generated into build/seq) |
| benches/ | ngspice decks and their shared stimulus |
| cutwake/ | Raw-file reader, measurements, bench post-processing, plots |
| signoff/ | cutwake.toml, the locked cutwake.limits.toml, pending |
| tests/ | pytest, and the decks it simulates in tests/cases |
| doc/ | Design review, design notes, plots |
