# ---------------------------------------------------------------------------
# plots.py    Datasheet plots from bench raw files
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import rawfile  # noqa: E402


def wake(runs, out, match="*"):
    """VOUT, GATE and plate A against time for every wake run whose folder matches."""
    files = sorted(Path(runs).glob(f"{match}/wake.raw"))
    if not files:
        raise SystemExit(f"no wake.raw under {runs}")
    out.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for path in files:
        plot = rawfile.plot(path, "Transient")
        time = plot["time"] * 1e6
        label = path.parent.name
        axes[0].plot(time, plot["v(vout)"], label=label)
        axes[1].plot(time, plot["gate"], label=f"GATE {label}")
        axes[1].plot(time, plot["plate_a"], linestyle="--", label=f"plate A {label}")
    axes[0].set_ylabel("VOUT (V)")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    target = out / f"wake{'' if match == '*' else '_' + match.strip('*_')}.png"
    figure.savefig(target, dpi=110)
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cutwake.plots")
    parser.add_argument("kind", choices=("wake",))
    parser.add_argument("runs")
    parser.add_argument("out")
    parser.add_argument("--match", default="*", help="run folders to plot, as a glob (tt_*)")
    arguments = parser.parse_args(argv)
    wake(Path(arguments.runs), Path(arguments.out), arguments.match)
    return 0


if __name__ == "__main__":
    sys.exit(main())
