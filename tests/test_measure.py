# ---------------------------------------------------------------------------
# test_measure.py    Settling, overshoot and phase-margin tests
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from cutwake import measure, rawfile

TAU = 1e-6
STEP_AT = 100.5e-9


# First-order step

def test_first_order_two_percent_time(simulate):
    plot = rawfile.plot(simulate("rc_step.sp"), "Transient")
    time, vout = plot["time"], plot["v(out)"]
    start = measure.crossing(time, plot["v(in)"], 0.9, "rise")
    assert start == pytest.approx(STEP_AT, abs=1e-9)
    final = measure.final_value(time, vout, 1e-6, 0.003)
    assert final == pytest.approx(1.8, rel=1e-4)
    settle = measure.settling_time(time, vout, start, final, 0.02)
    assert settle == pytest.approx(-math.log(0.02) * TAU, rel=0.01)


def test_first_order_has_no_overshoot(simulate):
    plot = rawfile.plot(simulate("rc_step.sp"), "Transient")
    time, vout = plot["time"], plot["v(out)"]
    final = measure.final_value(time, vout, 1e-6, 0.003)
    assert measure.overshoot(time, vout, 0.0, final) < 1e-4


def test_ringing_step_overshoot():
    time = np.linspace(0, 20e-6, 20001)
    damping, natural = 0.3, 2 * math.pi * 1e6
    ringing = natural * math.sqrt(1 - damping**2)
    wave = 1 - np.exp(-damping * natural * time) * (np.cos(ringing * time) + damping / math.sqrt(1 - damping**2) * np.sin(ringing * time))
    peak = math.exp(-damping * math.pi / math.sqrt(1 - damping**2))
    assert measure.overshoot(time, wave, 0.0, 1.0) == pytest.approx(peak, rel=1e-3)


# Records that must be refused

def test_ramp_that_never_settles_is_refused():
    time = np.linspace(0, 3e-6, 3001)
    ramp = 0.6e6 * time
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.final_value(time, ramp, 300e-9, 0.003)


def test_wave_ending_outside_band_is_refused():
    time = np.linspace(0, 3e-6, 3001)
    ramp = 0.6e6 * time
    with pytest.raises(measure.MeasureError, match="ends outside"):
        measure.settling_time(time, ramp, 0.0, 1.0, 0.02)


def test_swapped_edge_is_caught():
    time = np.linspace(0, 1e-6, 1001)
    falling = np.where(time < 0.5e-6, 1.8, 0.0)
    with pytest.raises(measure.MeasureError, match="swapped"):
        measure.crossing(time, falling, 0.9, "rise")
    assert measure.crossing(time, falling, 0.9, "fall") == pytest.approx(0.5e-6, abs=2e-9)


def test_rise_and_fall_are_told_apart():
    time = np.linspace(0, 1e-6, 1001)
    pulse = np.where((time > 0.2e-6) & (time < 0.6e-6), 1.8, 0.0)
    assert measure.crossing(time, pulse, 0.9, "rise") == pytest.approx(0.2e-6, abs=2e-9)
    assert measure.crossing(time, pulse, 0.9, "fall") == pytest.approx(0.6e-6, abs=2e-9)


# Worst of several

@pytest.mark.parametrize("values", [[52.0, 47.0], [47.0, 52.0]])
def test_worst_margin_either_order(values):
    assert measure.worst(values, "min") == 47.0
    assert measure.worst(values, "max") == 52.0


def _two_crossings(first_margin, second_margin):
    frequency = np.logspace(3, 8, 501)
    decades = np.log10(frequency)
    # Magnitude falls through unity near 10 kHz, rises above it, and falls again near 1 MHz.
    magnitude = np.interp(decades, [3, 4.5, 5.2, 5.5, 6.5, 8], [100, 0.5, 0.5, 2, 0.1, 0.01])
    phase = np.interp(decades, [3, 4, 4.5, 5.5, 7, 8], [0, -180 + first_margin, -180 + first_margin,
                                                         -180 + second_margin, -180 + second_margin, -200])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(60.0, 35.0), (35.0, 60.0)])
def test_phase_margin_keeps_worst_crossing(first, second):
    frequency, gain = _two_crossings(first, second)
    margin, crossover = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(min(first, second), abs=0.5)
    assert (crossover < 1e5) == (first < second)


def test_tian_two_pole_loop(simulate):
    plot = rawfile.plot(simulate("tian_loop.sp"), "AC")
    gain = measure.tian_loop_gain((plot["vv"], plot["iv"]), (plot["vi"], plot["ii"]))
    margin, crossover = measure.phase_margin(plot["frequency"], gain)
    frequency = np.logspace(4, 7, 300001)
    exact = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))
    at = np.argmin(abs(abs(exact) - 1))
    assert crossover == pytest.approx(frequency[at], rel=0.01)
    assert margin == pytest.approx(180 + np.degrees(np.angle(exact[at])), abs=0.5)


def test_tian_swapped_injections_are_refused(simulate):
    plot = rawfile.plot(simulate("tian_loop.sp"), "AC")
    gain = measure.tian_loop_gain((plot["vi"], plot["ii"]), (plot["vv"], plot["iv"]))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(plot["frequency"], gain)


def test_loop_without_crossover_is_refused():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.phase_margin(frequency, 10 * np.ones(100, dtype=complex))


# Lowest value in a window

def test_lowest_finds_the_dip_inside_the_window():
    time = np.linspace(0, 4e-6, 4001)
    wave = np.where((time > 1e-6) & (time < 1.2e-6), -0.15, 0.0) + np.where(time > 3e-6, -0.5, 0.0)
    assert measure.lowest(time, wave, 0.5e-6, 2e-6) == pytest.approx(-0.15)
    assert measure.lowest(time, wave, 1.5e-6, 2.5e-6) == pytest.approx(0.0)


def test_lowest_refuses_a_window_outside_the_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.lowest(time, np.zeros(11), 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.lowest(time, np.zeros(11), 0.6e-6, 0.5e-6)


# Fall from a running peak

def test_drawdown_counts_from_the_peak_after_start():
    time = np.linspace(0, 100e-9, 1001)
    # 50 mV up in 2 ns, then 70 mV down by 10 ns, then flat
    wave = 1.30 + 0.05 * np.clip(time / 2e-9, 0, 1) - 0.07 * np.clip((time - 2e-9) / 8e-9, 0, 1)
    assert measure.drawdown(time, wave, 0.0, 100e-9) == pytest.approx(0.07, abs=1e-9)
    assert measure.excursion(time, wave, 0.0, 100e-9, "down") == pytest.approx(0.02, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.03, 0.06), (0.06, 0.03)])
def test_drawdown_keeps_the_largest_fall_either_order(first, second):
    time, wave = _load_step(first, second)
    assert measure.drawdown(time, wave, 1e-6, 9e-6) == pytest.approx(max(first, second))


def test_drawdown_is_zero_on_a_rise_and_refuses_bad_input():
    time = np.linspace(0, 1e-6, 101)
    assert measure.drawdown(time, time * 1e6, 0.0, 1e-6) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.drawdown(time, time, 0.5e-6, 2e-6)
    wave = np.zeros(101)
    wave[50] = np.nan
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.drawdown(time, wave, 0.0, 1e-6)


# Load step: excursion, recovery and ramp start

def _load_step(first_dip, second_dip):
    """1.8 V with two dips of a microsecond each, then back to 1.8 V."""
    time = np.linspace(0, 10e-6, 10001)
    wave = np.full(time.size, 1.8)
    wave[(time > 2e-6) & (time < 3e-6)] -= first_dip
    wave[(time > 5e-6) & (time < 6e-6)] -= second_dip
    return time, wave


def test_excursion_known_dip_and_peak():
    time = np.linspace(0, 4e-6, 4001)
    wave = 1.8 - 0.05 * np.sin(np.pi * np.clip(time - 1e-6, 0, 1e-6) / 1e-6)
    assert measure.excursion(time, wave, 1e-6, 4e-6, "down") == pytest.approx(0.05, rel=1e-4)
    assert measure.excursion(time, wave, 1e-6, 4e-6, "up") == 0.0
    assert measure.excursion(time, 3.6 - wave, 1e-6, 4e-6, "up") == pytest.approx(0.05, rel=1e-4)


@pytest.mark.parametrize("first, second", [(0.04, 0.07), (0.07, 0.04)])
def test_excursion_keeps_largest_dip_either_order(first, second):
    time, wave = _load_step(first, second)
    assert measure.excursion(time, wave, 1e-6, 9e-6, "down") == pytest.approx(max(first, second))


def test_excursion_refuses_bad_input():
    time, wave = _load_step(0.04, 0.07)
    with pytest.raises(measure.MeasureError):
        measure.excursion(time, wave, 1e-6, 12e-6, "down")
    with pytest.raises(measure.MeasureError):
        measure.excursion(time, wave, 1e-6, 9e-6, "sideways")
    wave[5000] = np.nan
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.excursion(time, wave, 1e-6, 9e-6, "down")


def test_recovery_of_first_order_step():
    time = np.linspace(0, 10e-6, 20001)
    start, tau = 2e-6, 0.5e-6
    wave = 1.8 - 0.2 * np.where(time >= start, np.exp(-(time - start) / tau), 0.0)
    settle = measure.recovery(time, wave, start, 10e-6, 0.02, 300e-9, 0.003)
    assert settle == pytest.approx(tau * math.log(0.2 / (0.02 * 1.8)), rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.04, 0.07), (0.07, 0.04)])
def test_recovery_counts_the_last_exit_either_order(first, second):
    time, wave = _load_step(first, second)
    settle = measure.recovery(time, wave, 1e-6, 9e-6, 0.02, 300e-9, 0.003)
    assert settle == pytest.approx(5e-6, abs=2e-9)


def test_recovery_inside_band_is_zero():
    time, wave = _load_step(0.01, 0.02)
    assert measure.recovery(time, wave, 1e-6, 9e-6, 0.02, 300e-9, 0.003) == 0.0


def test_recovery_refuses_a_wave_that_never_settles():
    time = np.linspace(0, 10e-6, 10001)
    ramp = 1.8 - 0.02e6 * time
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.recovery(time, ramp, 1e-6, 9e-6, 0.02, 300e-9, 0.003)
    ringing = 1.8 + 0.05 * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.recovery(time, ringing, 1e-6, 9e-6, 0.02, 300e-9, 0.003)


def test_ramp_start_of_both_edges():
    time = np.linspace(0, 10e-6, 10001)
    wave = np.interp(time, [0, 3e-6, 3.1e-6, 6e-6, 6.1e-6, 10e-6], [0, 0, 2e-3, 2e-3, 0, 0])
    assert measure.ramp_start(time, wave, "rise") == pytest.approx(3e-6, abs=1e-12)
    assert measure.ramp_start(time, wave, "fall") == pytest.approx(6e-6, abs=1e-12)


def test_ramp_start_refuses_a_flat_wave():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError, match="no edge"):
        measure.ramp_start(time, np.zeros(101), "rise")


def test_last_crossing_takes_the_later_of_two_rises():
    time = np.linspace(0.0, 4.0, 401)
    wave = np.where((time > 1.0) & (time < 2.0) | (time > 3.0), 1.0, 0.0)
    assert measure.last_crossing(time, wave, 0.5, "rise") == pytest.approx(3.005, abs=0.01)
    assert measure.crossing(time, wave, 0.5, "rise") == pytest.approx(1.005, abs=0.01)
    assert measure.last_crossing(time, wave, 0.5, "fall") == pytest.approx(2.005, abs=0.01)


def test_last_crossing_refuses_a_wave_without_the_edge():
    time = np.linspace(0.0, 1.0, 101)
    with pytest.raises(measure.MeasureError, match="swapped"):
        measure.last_crossing(time, 1.0 - time, 0.5, "rise")

