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
RELEASE_WINDOW = 100e-9


def _say(name, value):
    print(f"{name} = {value:.6g}")


def _fail(name, why):
    print(f"{name} = failed")
    print(f"note: {name} not measured, {why}", file=sys.stderr)


def wake(folder, vccd, vin):
    for name, value in wake_figures(folder, vccd, vin).items():
        if isinstance(value, measure.MeasureError):
            _fail(name, value)
        else:
            _say(name, value)


def wake_figures(folder, vccd, vin):
    """Figures of one wake-up record in print order; a figure that can't be taken holds its MeasureError."""
    plot = rawfile.plot(folder / "wake.raw", "Transient")
    time, vout = plot["time"], plot["v(vout)"]
    en, split, pgood = plot["v(en)"], plot["split"], plot["v(pgood)"]
    figures = {}

    # A record with a short power-down is judged on its last wake-up
    start = measure.last_crossing(time, en, vccd / 2, "rise")
    figures["vout_at_en"] = measure.value_at(time, vout, start)
    after_en = time >= start
    restore = measure.crossing(time[after_en], split[after_en], vccd / 2, "fall")
    figures["t_restore_us"] = (restore - start) * 1e6
    figures["plate_error_mv"] = 1e3 * (measure.value_at(time, plot["plate_a"], restore)
                                       - measure.value_at(time, plot["node_y"], restore))

    # Restore step
    before = measure.value_at(time, vout, restore)
    window = (time >= restore) & (time <= restore + STEP_WINDOW)
    swing = vout[window] - before
    if swing.size == 0:
        raise measure.MeasureError("the record ends at restore")
    step = float(swing[abs(swing).argmax()])
    figures["restore_step_mv"] = 1e3 * step
    figures["restore_step_abs_mv"] = 1e3 * abs(step)

    # Boost release, boost mode only
    try:
        falls = release_fall(time, vout, plot["boost_on"], start, vin)
        if falls is not None:
            figures["release_fall_mv"] = 1e3 * falls[0]
            figures["release_drawdown_mv"] = 1e3 * falls[1]
    except measure.MeasureError as error:
        figures["release_fall_mv"] = error
        figures["release_drawdown_mv"] = error

    # Final value, wake-up time and overshoot
    try:
        final = measure.final_value(time, vout, FINAL_WINDOW, FINAL_FLATNESS)
    except measure.MeasureError as error:
        for name in ("vout_final", "t_wake_us", "overshoot_mv", "t_pgood_us", "pgood_error_pct"):
            figures[name] = error
        return figures
    figures["vout_final"] = final
    try:
        figures["t_wake_us"] = 1e6 * measure.settling_time(time, vout, start, final, measure.SETTLE_BAND)
    except measure.MeasureError as error:
        figures["t_wake_us"] = error
    figures["overshoot_mv"] = 1e3 * measure.overshoot(time, vout, start, final)

    # Power good
    try:
        good = measure.crossing(time[after_en], pgood[after_en], vccd / 2, "rise")
    except measure.MeasureError as error:
        figures["t_pgood_us"] = error
        figures["pgood_error_pct"] = error
        return figures
    figures["t_pgood_us"] = (good - start) * 1e6
    figures["vout_low_v"] = measure.lowest(time, vout, start, good)
    after = vout[time >= good]
    figures["pgood_error_pct"] = 100 * float(abs(after - final).max()) / final
    return figures


def release_fall(time, vout, boost_on, start, vin):
    """VOUT's fall in the RELEASE_WINDOW after BOOST_ON last falls through VIN/2 after start,
    from its level at that instant and from its highest value since.

    None where BOOST_ON stays under VIN/2 after start (count mode). Both falls are never below zero.
    """
    after = time >= start
    if not (boost_on[after] > vin / 2).any():
        return None
    try:
        release = measure.last_crossing(time[after], boost_on[after], vin / 2, "fall")
    except measure.MeasureError as error:
        raise measure.MeasureError(f"BOOST_ON rose after EN but never fell ({error})") from None
    if release + RELEASE_WINDOW > time[-1]:
        raise measure.MeasureError(f"the record ends less than {RELEASE_WINDOW * 1e9:.0f} ns after the release")
    level = measure.value_at(time, vout, release)
    stop = release + RELEASE_WINDOW
    return (max(level - measure.lowest(time, vout, release, stop), 0.0),
            measure.drawdown(time, vout, release, stop))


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
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    if arguments.dir is None or arguments.bench in ("wake", "load_step") and arguments.vccd is None:
        parser.error("the run folder (SIGNOFF_DIR) and, for wake and load_step, the logic supply (SIGNOFF_VCCD) are needed")
    if arguments.bench == "wake" and arguments.vdd is None:
        parser.error("wake also needs the input supply VIN (SIGNOFF_VDD)")
    folder = Path(arguments.dir)
    try:
        if arguments.bench == "wake":
            wake(folder, float(arguments.vccd), float(arguments.vdd))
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
