# ---------------------------------------------------------------------------
# curves.py    Datasheet curves from the curves runs
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, rawfile  # noqa: E402

SIZE = (6, 3.5)
DPI = 100
CORNERS = ("tt", "ss", "ff")
EXTRACTED = "cutwake_core, extracted by Magic"
WAKE_SPAN_US = 3.0
STEP_SPAN_US = (7.0, 20.0)


class CurveError(Exception):
    pass


def _point(runs, run, bench, corner, **params):
    """Folder of one run point, found by its corner and parameters in any order.

    It must hold the extracted core, because every title says so.
    """
    wanted = {key: str(value) for key, value in params.items()}
    found = []
    for folder in sorted((runs / run / "spec" / bench).glob(f"{corner}*")):
        words = folder.name.split("_")
        given = dict(zip(words[1::2], words[2::2]))
        if words[0] == corner and len(words) % 2 and given.keys() == wanted.keys() \
                and all(_same(given[key], wanted[key]) for key in wanted):
            found.append(folder)
    if len(found) != 1:
        where = ", ".join(f"{key}={value}" for key, value in wanted.items())
        raise CurveError(f"{len(found)} runs of {bench} at {corner} {where} under {runs / run}, one needed")
    cells = found[0] / "cells.spice"
    if not cells.is_file() or EXTRACTED not in cells.read_text():
        raise CurveError(f"{cells} does not hold the extracted cutwake_core")
    return found[0]


def _same(given, wanted):
    """Parameter values as signoff names folders: 68 may appear as 68.0."""
    try:
        return float(given) == float(wanted)
    except ValueError:
        return given == wanted


def _plot(runs, run, bench, corner, params, raw, kind):
    path = _point(runs, run, bench, corner, **params) / raw
    if not path.is_file():
        raise CurveError(f"missing raw file {path}")
    return rawfile.plot(path, kind)


def _save(figure, out, name):
    figure.tight_layout()
    target = out / name
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    print(f"wrote {target}")


def _title(axis, text):
    axis.set_title(text, fontsize=9)


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

def _wake(traces, title, out, name):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for label, plot in traces:
        time = plot["time"] * 1e6
        shown = time <= WAKE_SPAN_US
        upper.plot(time[shown], plot["v(vout)"][shown], label=label)
        lower.plot(time[shown], plot["v(pgood)"][shown], label=label)
    upper.set_ylabel("VOUT (V)")
    lower.set_ylabel("PGOOD (V)")
    lower.set_xlabel("time (us), EN rises at 0.206 us")
    upper.legend(fontsize=7)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    _title(upper, title)
    _save(figure, out, name)


# The boost-mode points of the wake rows carry their mode and record length
MODES = {"count": ({"rewake": "0"}, "", ""),
         "boost": ({"rewake": "0", "boost": "1", "tstop": "6u"}, "Boost-mode wake-up", "_boost")}


def wake_corners(runs, out, mode="count"):
    extra, title, suffix = MODES[mode]
    traces = [(corner, _plot(runs, "wake_corners", "wake", corner,
                             {"iload": "0.001", "cload": "200p", "hold": "68", **extra},
                             "wake.raw", "Transient")) for corner in CORNERS]
    _wake(traces, f"{title or 'Wake-up'}, wake bench at tt, ss and ff, 1 mA, 200 pF (extracted core)",
          out, f"wake_corners{suffix}.png")


def wake_loads(runs, out, mode="count"):
    extra, title, suffix = MODES[mode]
    loads = (("0 mA", "0"), ("1 mA", "0.001"), ("20 mA", "0.02"))
    traces = [(label, _plot(runs, "wake_loads", "wake", "tt",
                            {"iload": value, "cload": "200p", "hold": "68", **extra},
                            "wake.raw", "Transient")) for label, value in loads]
    _wake(traces, f"{title or 'Wake-up'}, wake bench at tt, 0, 1 and 20 mA, 200 pF (extracted core)",
          out, f"wake_loads{suffix}.png")


# ---------------------------------------------------------------------------
# Loop gain and supply rejection
# ---------------------------------------------------------------------------

def loop_gain(runs, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for label, value in (("0 mA", "0"), ("20 mA", "0.02")):
        plot = _plot(runs, "loop", "loop", "tt", {"iload": value, "cload": "200p"}, "loop.raw", "AC")
        frequency = np.real(plot["frequency"])
        gain = measure.tian_loop_gain((plot["vv"], plot["iv"]), (plot["vi"], plot["ii"]))
        margin, _ = measure.phase_margin(frequency, gain)
        upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{label}, {margin:.0f} deg margin")
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    upper.set_ylabel("gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=7)
    for axis in (upper, lower):
        axis.grid(True, which="both", alpha=0.3)
    _title(upper, "Loop gain at FB, loop bench at tt, 0 and 20 mA, 200 pF (extracted core)")
    _save(figure, out, "loop_gain.png")


def psrr(runs, out):
    plot = _plot(runs, "psrr", "psrr", "tt", {}, "psrr.raw", "AC")
    frequency = np.real(plot["frequency"])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency, -20 * np.log10(np.abs(plot["v(vout)"])))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(True, which="both", alpha=0.3)
    _title(axis, "Supply rejection, psrr bench at tt, 20 mA, 200 pF (extracted core)")
    _save(figure, out, "psrr.png")


# ---------------------------------------------------------------------------
# Load regulation and load step
# ---------------------------------------------------------------------------

def load_regulation(runs, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        plot = _plot(runs, "dc", "dc", corner, {}, "dc.raw", "DC")
        # The sweep is the mirror reference, a tenth of the lane current.
        lane = 10e3 * np.real(plot["i-sweep"])
        axis.plot(lane, 1e3 * np.real(plot["v(vout)"]), label=corner)
    axis.set_xlabel("lane current (mA)")
    axis.set_ylabel("VOUT (mV)")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    _title(axis, "Load regulation, dc bench at tt, ss and ff (extracted core)")
    _save(figure, out, "load_regulation.png")


def load_step(runs, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        plot = _plot(runs, "load_step", "load_step", corner, {"cload": "200p"}, "load_step.raw", "Transient")
        time = plot["time"] * 1e6
        shown = (time >= STEP_SPAN_US[0]) & (time <= STEP_SPAN_US[1])
        upper.plot(time[shown], plot["v(vout)"][shown], label=corner)
        lower.plot(time[shown], 10e3 * np.abs(plot["lane_ref"][shown]), label=corner)
    upper.set_ylabel("VOUT (V)")
    lower.set_ylabel("lane (mA)")
    lower.set_xlabel("time (us)")
    upper.legend(fontsize=7)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    _title(upper, "Lane step 0 to 20 mA, load_step bench at tt, ss and ff, 200 pF (extracted core)")
    _save(figure, out, "load_step.png")


# ---------------------------------------------------------------------------
# Output noise
# ---------------------------------------------------------------------------

def noise(runs, out):
    folder = runs / "model" / "spec" / "model" / "tt"
    cells, spectrum = folder / "cells.spice", folder / "noise" / "noise_spectrum.txt"
    if not cells.is_file() or EXTRACTED not in cells.read_text():
        raise CurveError(f"{cells} does not hold the extracted cutwake_core")
    if not spectrum.is_file():
        raise CurveError(f"missing noise spectrum {spectrum}")
    data = np.loadtxt(spectrum, ndmin=2)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(data[:, 0], 1e9 * data[:, 1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", alpha=0.3)
    _title(axis, "Output noise density, .noise of the model bench at tt, 1 mA, 200 pF (extracted core)")
    _save(figure, out, "noise.png")


CURVES = {
    "wake_corners": wake_corners,
    "wake_loads": wake_loads,
    "wake_corners_boost": lambda runs, out: wake_corners(runs, out, "boost"),
    "wake_loads_boost": lambda runs, out: wake_loads(runs, out, "boost"),
    "loop_gain": loop_gain,
    "psrr": psrr,
    "load_regulation": load_regulation,
    "load_step": load_step,
    "noise": noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cutwake.curves")
    parser.add_argument("runs", help="folder of the curves runs (build/curves)")
    parser.add_argument("out", help="folder for the PNGs (doc)")
    parser.add_argument("--only", choices=sorted(CURVES), action="append")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name in arguments.only or CURVES:
            CURVES[name](Path(arguments.runs), out)
    except (CurveError, rawfile.RawFileError, measure.MeasureError, KeyError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
