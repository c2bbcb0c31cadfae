# ---------------------------------------------------------------------------
# plots.py    Wake-up plot of the main job
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure, rawfile  # noqa: E402

SPAN_BEFORE = 0.2e-6
SPAN_AFTER = 2.3e-6


def wake(path, target, vccd):
    """One wake-up: VOUT and PGOOD above, GATE, Y and plate A below, EN's edge marked."""
    plot = rawfile.plot(path, "Transient")
    time = plot["time"]
    start = measure.crossing(time, plot["v(en)"], vccd / 2, "rise")
    shown = (time >= start - SPAN_BEFORE) & (time <= start + SPAN_AFTER)
    micro = (time[shown] - start) * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(micro, plot["v(vout)"][shown], color="C0", label="VOUT")
    upper.plot(micro, plot["v(pgood)"][shown], color="C2", label="PGOOD")
    upper.axhspan(1.8 * (1 - measure.SETTLE_BAND), 1.8 * (1 + measure.SETTLE_BAND),
                  color="C0", alpha=0.12, label="1.8 V within 2%")
    lower.plot(micro, plot["gate"][shown], color="C3", label="GATE")
    lower.plot(micro, plot["node_y"][shown], color="C1", label="Y")
    lower.plot(micro, plot["plate_a"][shown], color="C4", linestyle="--", label="plate A")
    for axis in (upper, lower):
        axis.axvline(0.0, color="k", linewidth=0.8)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8, loc="lower right")
    upper.annotate("EN", (0.0, 1.0), xycoords=("data", "axes fraction"),
                   xytext=(3, -12), textcoords="offset points")
    upper.set_ylabel("V")
    lower.set_ylabel("V")
    lower.set_xlabel("time from EN (us)")
    upper.set_title(path.parent.name, fontsize=9)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)
    plt.close(figure)
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cutwake.plots")
    parser.add_argument("kind", choices=("wake",))
    parser.add_argument("runs", help="folder of the bench's runs")
    parser.add_argument("out", help="folder for the plots")
    parser.add_argument("--vccd", type=float, default=1.8)
    arguments = parser.parse_args(argv)
    files = sorted(Path(arguments.runs).glob("*/wake.raw"))
    if not files:
        raise SystemExit(f"no wake.raw under {arguments.runs}")
    for path in files:
        wake(path, Path(arguments.out) / f"wake_{path.parent.name}.png", arguments.vccd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
