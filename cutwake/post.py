# ---------------------------------------------------------------------------
# post.py    Bench figures from ngspice raw files
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

from . import measure, rawfile

FINAL_WINDOW = 300e-9
FINAL_FLATNESS = 0.003
STEP_WINDOW = 300e-9


def _say(name, value):
    print(f"{name} = {value:.6g}")


def _fail(name, why):
    print(f"{name} = failed")
    print(f"note: {name} not measured, {why}", file=sys.stderr)


def wake(folder, vccd):
    plot = rawfile.plot(folder / "wake.raw", "Transient")
    time, vout = plot["time"], plot["v(vout)"]
    en, split, pgood = plot["v(en)"], plot["split"], plot["v(pgood)"]

    # A record with a short power-down is judged on its last wake-up
    start = measure.last_crossing(time, en, vccd / 2, "rise")
    _say("vout_at_en", measure.value_at(time, vout, start))
    after_en = time >= start
    restore = measure.crossing(time[after_en], split[after_en], vccd / 2, "fall")
    _say("t_restore_us", (restore - start) * 1e6)
    _say("plate_error_mv", 1e3 * (measure.value_at(time, plot["plate_a"], restore)
                                  - measure.value_at(time, plot["node_y"], restore)))
    before = measure.value_at(time, vout, restore)
    window = (time >= restore) & (time <= restore + STEP_WINDOW)
    swing = vout[window] - before
    if swing.size == 0:
        raise measure.MeasureError("the record ends at restore")
    step = float(swing[abs(swing).argmax()])
    _say("restore_step_mv", 1e3 * step)
    _say("restore_step_abs_mv", 1e3 * abs(step))
    try:
        final = measure.final_value(time, vout, FINAL_WINDOW, FINAL_FLATNESS)
    except measure.MeasureError as error:
        for name in ("vout_final", "t_wake_us", "overshoot_mv", "t_pgood_us", "pgood_error_pct"):
            _fail(name, error)
        return
    _say("vout_final", final)
    try:
        _say("t_wake_us", 1e6 * measure.settling_time(time, vout, start, final, measure.SETTLE_BAND))
    except measure.MeasureError as error:
        _fail("t_wake_us", error)
    _say("overshoot_mv", 1e3 * measure.overshoot(time, vout, start, final))
    try:
        good = measure.crossing(time[after_en], pgood[after_en], vccd / 2, "rise")
    except measure.MeasureError as error:
        _fail("t_pgood_us", error)
        _fail("pgood_error_pct", error)
        return
    _say("t_pgood_us", (good - start) * 1e6)
    _say("vout_low_v", measure.lowest(time, vout, start, good))
    after = vout[time >= good]
    _say("pgood_error_pct", 100 * float(abs(after - final).max()) / final)


def loop(folder):
    plot = rawfile.plot(folder / "loop.raw", "AC")
    gain = measure.tian_loop_gain((plot["vv"], plot["iv"]), (plot["vi"], plot["ii"]))
    margin, crossover = measure.phase_margin(plot["frequency"], gain)
    _say("phase_margin_deg", margin)
    _say("crossover_hz", crossover)
    _say("loop_dc_db", 20 * math.log10(abs(gain[0])))


def load_step(folder, vccd):
    plot = rawfile.plot(folder / "load_step.raw", "Transient")
    time, vout, lane = plot["time"], plot["v(vout)"], abs(plot["lane_ref"])
    up = measure.ramp_start(time, lane, "rise")
    down = measure.ramp_start(time, lane, "fall")
    names = ("dip_mv", "recovery_up_ns", "peak_mv", "recovery_down_ns")

    # Power good before the step
    try:
        good = measure.crossing(time, plot["v(pgood)"], vccd / 2, "rise")
        start = measure.crossing(time, plot["v(en)"], vccd / 2, "rise")
    except measure.MeasureError as error:
        for name in names:
            _fail(name, f"PGOOD or EN has no rising edge ({error})")
        return False
    _say("t_pgood_us", (good - start) * 1e6)
    if good >= up:
        for name in names:
            _fail(name, f"PGOOD rose at {good * 1e6:.3f} us, after the step at {up * 1e6:.3f} us")
        return False

    # Both edges
    settled = True
    for figure, edge, begin, end, sense in (("dip_mv", "up", up, down, "down"),
                                            ("peak_mv", "down", down, time[-1], "up")):
        _say(figure, 1e3 * measure.excursion(time, vout, begin, end, sense))
        # A recovery of 0 means VOUT never left the band after this edge.
        try:
            _say(f"recovery_{edge}_ns", 1e9 * measure.recovery(time, vout, begin, end, measure.SETTLE_BAND,
                                                                FINAL_WINDOW, FINAL_FLATNESS))
        except measure.MeasureError as error:
            _fail(f"recovery_{edge}_ns", error)
            settled = False
    return settled


FOLLOWER_BAND = 5e-3
FOLLOWER_STEPS = ((100e-9, 400e-9), (400e-9, 700e-9))
FOLLOWER_FINAL = 20e-9


def follower(folder):
    plot = rawfile.plot(folder / "follower_loop.raw", "AC")
    margins = []
    for level in ("low", "mid", "high"):
        gain = measure.tian_loop_gain((plot[f"vv_{level}"], plot[f"iv_{level}"]),
                                      (plot[f"vi_{level}"], plot[f"ii_{level}"]))
        margins.append(measure.phase_margin(plot["frequency"], gain))
    margin, crossover = min(margins)
    _say("phase_margin_deg", margin)
    _say("crossover_hz", crossover)

    plot = rawfile.plot(folder / "follower_step.raw", "Transient")
    time, plate = plot["time"], plot["v(sense)"]
    settle = []
    for start, end in FOLLOWER_STEPS:
        window = (time >= start - 1e-9) & (time <= end)
        final = plate[window & (time >= end - FOLLOWER_FINAL)]
        if final.size == 0:
            raise measure.MeasureError(f"the record ends before {end * 1e9:.0f} ns")
        level = float(final.mean())
        settle.append(measure.settling_time(time[window], plate[window], start, level,
                                            FOLLOWER_BAND / abs(level)))
    _say("settle_ns", 1e9 * measure.worst(settle, "max"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cutwake.post")
    parser.add_argument("bench", choices=("wake", "load_step", "loop", "follower"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vccd", type=float, default=os.environ.get("SIGNOFF_VCCD"))
    arguments = parser.parse_args(argv)
    if arguments.dir is None or arguments.bench in ("wake", "load_step") and arguments.vccd is None:
        parser.error("the run folder (SIGNOFF_DIR) and, for wake and load_step, the logic supply (SIGNOFF_VCCD) are needed")
    folder = Path(arguments.dir)
    try:
        if arguments.bench == "wake":
            wake(folder, float(arguments.vccd))
        elif arguments.bench == "load_step":
            if not load_step(folder, float(arguments.vccd)):
                return 1
        elif arguments.bench == "follower":
            follower(folder)
        else:
            loop(folder)
    except (rawfile.RawFileError, measure.MeasureError, KeyError) as error:
        print(f"post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
