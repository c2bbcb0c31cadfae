# ---------------------------------------------------------------------------
# plots.py    Wake-up plot and summary of the main job
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure, post, rawfile  # noqa: E402

SPAN_BEFORE = 0.2e-6
SPAN_AFTER = 2.3e-6

SUMMARY = (("t_wake_us",       "Time to 2% of final", "2%",        "us", ".3f"),
           ("t_pgood_us",      "PGOOD after EN",      "PGOOD",     "us", ".3f"),
           ("overshoot_mv",    "Overshoot",           "overshoot", "mV", ".1f"),
           ("vout_final",      "Final value",         "final",     "V",  ".4f"),
           ("release_fall_mv", "Release fall",        "release",   "mV", ".1f"),
           ("release_drawdown_mv", "Release fall from peak", "from peak", "mV", ".1f"))
NEEDED = ("t_wake_us", "t_pgood_us")


class SummaryError(Exception):
    pass


# ---------------------------------------------------------------------------
# Figures of one run
# ---------------------------------------------------------------------------

def supplies(folder):
    """VCCD and VIN of a run, from the .param lines that signoff writes into its deck."""
    text = (folder / "run.sp").read_text()

    def value(name):
        found = re.search(rf"^\.param {name}=(\S+)\s*$", text, re.M)
        if found is None:
            raise SummaryError(f"{folder.name}: its deck sets no {name}")
        return float(found.group(1))

    return value("vccd"), value("vdd")


def figures(folder, vccd, vdd):
    if not (folder / "wake.raw").is_file():
        raise SummaryError(f"{folder} holds no wake.raw")
    try:
        found = post.wake_figures(folder, vccd, vdd)
    except (rawfile.RawFileError, measure.MeasureError, KeyError) as error:
        raise SummaryError(f"{folder.name}: {error}") from None
    missing = [name for name in NEEDED if not isinstance(found.get(name), float)]
    if missing:
        reasons = ", ".join(f"{name} ({found.get(name, 'not printed')})" for name in missing)
        raise SummaryError(f"{folder.name} gives no {reasons}")
    return found


def summary(folder, found):
    lines = [f"Wake-up, {folder.name}"]
    for name, label, _, unit, shape in SUMMARY:
        if name not in found:
            continue
        value = found[name]
        shown = f"failed ({value})" if isinstance(value, Exception) else f"{value:{shape}} {unit}"
        lines.append(f"  {label:<22}{shown}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def wake(path, target, vccd, found):
    """VOUT and PGOOD above, GATE, Y, plate A and BOOST_ON below, EN's edge and the figures marked."""
    plot = rawfile.plot(path, "Transient")
    time = plot["time"]
    start = measure.last_crossing(time, plot["v(en)"], vccd / 2, "rise")
    shown = (time >= start - SPAN_BEFORE) & (time <= start + SPAN_AFTER)
    micro = (time[shown] - start) * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(micro, plot["v(vout)"][shown], color="C0", label="VOUT")
    upper.plot(micro, plot["v(pgood)"][shown], color="C2", label="PGOOD")
    final = found.get("vout_final", 1.8)
    upper.axhspan(final * (1 - measure.SETTLE_BAND), final * (1 + measure.SETTLE_BAND),
                  color="C0", alpha=0.12, label="final within 2%")
    lower.plot(micro, plot["gate"][shown], color="C3", label="GATE")
    lower.plot(micro, plot["node_y"][shown], color="C1", label="Y")
    lower.plot(micro, plot["plate_a"][shown], color="C4", linestyle="--", label="plate A")
    if "release_fall_mv" in found:
        lower.plot(micro, plot["boost_on"][shown], color="C7", linestyle=":", label="BOOST_ON")

    # Marks
    for axis in (upper, lower):
        axis.axvline(0.0, color="k", linewidth=0.8)
        for name, colour in (("t_wake_us", "C0"), ("t_pgood_us", "C2")):
            if isinstance(found.get(name), float):
                axis.axvline(found[name], color=colour, linewidth=0.8, linestyle="--")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8, loc="lower right")
    upper.annotate("EN", (0.0, 1.0), xycoords=("data", "axes fraction"),
                   xytext=(3, -12), textcoords="offset points")
    upper.set_ylabel("V")
    lower.set_ylabel("V")
    lower.set_xlabel("time from EN (us)")
    marked = [f"{short} {found[name]:{shape}} {unit}" for name, _, short, unit, shape in SUMMARY
              if isinstance(found.get(name), float)]
    upper.set_title(f"{path.parent.name}\n{', '.join(marked)}", fontsize=8)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cutwake.plots")
    parser.add_argument("kind", choices=("wake",))
    parser.add_argument("runs", help="folder of the bench's runs")
    parser.add_argument("out", help="folder for the plots")
    arguments = parser.parse_args(argv)
    folders = sorted(path.parent for path in Path(arguments.runs).glob("*/run.sp"))
    if not folders:
        print(f"plots: no runs under {arguments.runs}", file=sys.stderr)
        return 1
    failed = False
    for folder in folders:
        try:
            vccd, vdd = supplies(folder)
            found = figures(folder, vccd, vdd)
        except SummaryError as error:
            print(f"plots: {error}", file=sys.stderr)
            failed = True
            continue
        target = Path(arguments.out) / f"wake_{folder.name}.png"
        wake(folder / "wake.raw", target, vccd, found)
        print(summary(folder, found))
        print(f"  Plot                  {target}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
