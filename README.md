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

RESULTS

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
