# ---------------------------------------------------------------------------
# measure.py    Settling, overshoot and phase-margin measurements
# ---------------------------------------------------------------------------

import numpy as np

# The specification's settling band: a fraction of the final value
SETTLE_BAND = 0.02


class MeasureError(ValueError):
    pass


def crossing(time, wave, level, edge):
    """Time of the first crossing of level in the direction edge ('rise' or 'fall'), interpolated."""
    time, wave = _pair(time, wave)
    turned = _turns(wave, level, edge)
    if turned.size == 0:
        other = "fall" if edge == "rise" else "rise"
        swapped = _turns(wave, level, other).size > 0
        raise MeasureError(f"no {edge} through {level:g}" + (f" (the wave has a {other} there: edges swapped?)" if swapped else ""))
    index = turned[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def last_crossing(time, wave, level, edge):
    """Time of the last crossing of level in the direction edge, interpolated."""
    time, wave = _pair(time, wave)
    turned = _turns(wave, level, edge)
    if turned.size == 0:
        return crossing(time, wave, level, edge)
    index = turned[-1]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def _turns(wave, level, edge):
    """Indices after which wave crosses level in the direction edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is 'rise' or 'fall', not {edge!r}")
    above = wave >= level
    return np.flatnonzero(~above[:-1] & above[1:] if edge == "rise" else above[:-1] & ~above[1:])


def final_value(time, wave, window, flatness):
    """Mean over the last window seconds. Refuses a record still moving by more than flatness there."""
    time, wave = _pair(time, wave)
    if window <= 0 or time[-1] - time[0] <= window:
        raise MeasureError("the record is shorter than the window taken as final")
    tail = wave[time >= time[-1] - window]
    spread = float(tail.max() - tail.min())
    final = float(tail.mean())
    if spread > flatness * abs(final):
        raise MeasureError(f"not settled: the last {window * 1e9:.0f} ns still move by {spread * 1e3:.3g} mV")
    return final


def settling_time(time, wave, start, final, tolerance):
    """Time from start until wave last enters the band final*(1 +- tolerance) and stays."""
    time, wave = _pair(time, wave)
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"start {start:g} s is outside the record")
    band = tolerance * abs(final)
    outside = np.abs(wave - final) > band
    outside &= time >= start
    if outside[-1]:
        raise MeasureError("the wave ends outside its settling band")
    late = np.flatnonzero(outside)
    if late.size == 0:
        return 0.0
    index = late[-1]
    # Interpolate to where the band is entered between the last sample outside and the next.
    edge = final + np.sign(wave[index] - final) * band
    share = (edge - wave[index]) / (wave[index + 1] - wave[index])
    return float(time[index] + share * (time[index + 1] - time[index]) - start)


def overshoot(time, wave, start, final):
    """Highest excursion above final after start, in the wave's unit (never below zero)."""
    time, wave = _pair(time, wave)
    after = wave[time >= start]
    if after.size == 0:
        raise MeasureError("nothing after the start")
    return max(float(after.max() - final), 0.0)


def lowest(time, wave, start, stop):
    """Lowest value of wave from start to stop, both inside the record."""
    time, wave = _pair(time, wave)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty or outside the record")
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, wave)
    return float(min(wave[inside].min(initial=np.inf), ends.min()))


def excursion(time, wave, start, stop, sense):
    """Largest move of wave below ('down') or above ('up') its value at start, from start to stop (never below zero)."""
    time, wave = _window(time, wave, start, stop)
    before = float(np.interp(start, time, wave))
    inside = wave[(time >= start) & (time <= stop)]
    if sense == "down":
        return max(before - float(inside.min(initial=before)), 0.0)
    if sense == "up":
        return max(float(inside.max(initial=before)) - before, 0.0)
    raise MeasureError(f"sense is 'up' or 'down', not {sense!r}")


def drawdown(time, wave, start, stop):
    """Largest fall of wave from its highest value so far, from start to stop (never below zero)."""
    time, wave = _window(time, wave, start, stop)
    inside = (time > start) & (time < stop)
    span = np.concatenate([np.interp([start], time, wave), wave[inside], np.interp([stop], time, wave)])
    return float((np.maximum.accumulate(span) - span).max())


def recovery(time, wave, start, stop, tolerance, window, flatness):
    """Time from start until wave stays within tolerance of the value it settles to by stop.

    The final value is the mean of the last window seconds before stop, and must be flat to
    flatness. A wave that never leaves the band recovers in zero time.
    """
    time, wave = _window(time, wave, start, stop)
    first = np.searchsorted(time, start, side="right") - 1
    last = np.searchsorted(time, stop, side="right")
    time, wave = time[first:last], wave[first:last]
    final = final_value(time, wave, window, flatness)
    return settling_time(time, wave, start, final, tolerance)


def ramp_start(time, wave, edge):
    """Start of the first linear ramp of a two-level wave, from its 10, 50 and 90% crossings."""
    time, wave = _pair(time, wave)
    low, high = float(wave.min()), float(wave.max())
    if not high > low:
        raise MeasureError("the wave has no edge")
    levels = [low + share * (high - low) for share in (0.1, 0.5, 0.9)]
    ten, half, ninety = (crossing(time, wave, level, edge) for level in levels)
    if edge == "fall":
        ten, ninety = ninety, ten
    return half - (ninety - ten) / 0.8 / 2


def value_at(time, wave, when):
    time, wave = _pair(time, wave)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s is outside the record")
    return float(np.interp(when, time, wave))


def worst(values, sense):
    """The worst of several figures: the lowest where a minimum binds, the highest where a maximum does."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to choose from")
    if any(np.isnan(values)):
        raise MeasureError("a value is not a number")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"sense is 'min' or 'max', not {sense!r}")


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from Tian's two injections at one break point.

    The probe is a voltage source whose + side is the node where the current source injects.
    Each run gives (v, i): that node's voltage and ngspice's current of the probe source (into
    its + side), first with voltage injection, then with current injection.
    """
    v_v, i_v = (np.asarray(part, dtype=complex) for part in voltage_run)
    v_i, i_i = (np.asarray(part, dtype=complex) for part in current_run)
    return -1.0 / (1.0 - 1.0 / (2.0 * (i_v * v_i - v_v * i_i) + v_v + i_i))


def phase_margin(frequency, gain):
    """Phase margin in degrees and the crossover in Hz. With several unity crossings the worst margin is kept."""
    frequency = np.real(np.asarray(frequency, dtype=complex)).astype(float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size:
        raise MeasureError("a loop-gain record needs three or more points with one gain each")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    phase = np.unwrap(np.angle(gain))
    # Negative feedback: the loop gain starts near 0 degrees (not 180).
    if abs(np.degrees(phase[0])) > 90:
        raise MeasureError(f"loop gain starts at {np.degrees(phase[0]):.0f} degrees: positive feedback or swapped injections")
    down = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if down.size == 0:
        raise MeasureError("loop gain never falls through unity")
    margins, crossovers = [], []
    for index in down:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        log_f = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180.0 + np.degrees(angle))
        crossovers.append(float(np.exp(log_f)))
    margin = worst(margins, "min")
    return margin, crossovers[margins.index(margin)]


def _window(time, wave, start, stop):
    time, wave = _pair(time, wave)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty or outside the record")
    if np.any(np.isnan(wave)):
        raise MeasureError("the wave holds values that are not numbers")
    return time, wave


def _pair(time, wave):
    time = np.real(np.asarray(time)).astype(float)
    wave = np.real(np.asarray(wave)).astype(float)
    if time.size != wave.size or time.size < 2:
        raise MeasureError("time and wave need two or more points each, equal in number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, wave
