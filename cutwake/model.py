# ---------------------------------------------------------------------------
# model.py    Error budget, output noise and wake-up time
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator

from . import measure

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Output error budget
# ---------------------------------------------------------------------------

def predicted_vout(vref, ratio, offset):
    """Output at which FB, ratio times VOUT, sits at VREF plus the
    amplifier's systematic offset."""
    return (vref + offset) / ratio


def balance(fb, current):
    """FB at which the amplifier's output current crosses zero, and the
    transconductance there, from one FB sweep with the output held. The
    current must rise through zero exactly once."""
    fb, current = np.asarray(fb, dtype=float), np.asarray(current, dtype=float)
    if fb.size < 3 or fb.shape != current.shape or not np.all(np.isfinite(current)):
        raise ModelError("the amplifier sweep is short, unequal or has undefined points")
    if np.any(np.diff(fb) <= 0):
        raise ModelError("the amplifier sweep's FB does not rise")
    rising = np.nonzero((current[:-1] <= 0) & (current[1:] > 0))[0]
    falling = np.nonzero((current[:-1] >= 0) & (current[1:] < 0))[0]
    if rising.size != 1 or falling.size:
        raise ModelError(f"the amplifier does not balance once within {fb[0]:g} to {fb[-1]:g} V of FB")
    index = rising[0]
    gm = (current[index + 1] - current[index]) / (fb[index + 1] - fb[index])
    return float(fb[index] - current[index] / gm), float(gm)


class OffsetCurve:
    """The amplifier's systematic offset against its held gate level,
    through the sampled levels and straight on from the end ones by at most
    reach volts."""

    def __init__(self, gates, offsets, reach=0.02):
        order = np.argsort(gates)
        self.gates = np.asarray(gates, dtype=float)[order]
        self.offsets = np.asarray(offsets, dtype=float)[order]
        self.reach = reach
        if self.gates.size < 2 or np.any(np.diff(self.gates) <= 0):
            raise ModelError("the amplifier offset needs two or more distinct gate levels")
        if not np.all(np.isfinite(self.offsets)):
            raise ModelError("the amplifier offset has undefined points")

    def __call__(self, gate):
        if not self.gates[0] - self.reach <= gate <= self.gates[-1] + self.reach:
            raise ModelError(f"gate level {gate:.4g} V is outside the amplifier's held levels "
                             f"{self.gates[0]:.4g} to {self.gates[-1]:.4g} V")
        index = int(np.clip(np.searchsorted(self.gates, gate) - 1, 0, self.gates.size - 2))
        low, high = self.gates[index], self.gates[index + 1]
        share = (gate - low) / (high - low)
        return float(self.offsets[index] + share * (self.offsets[index + 1] - self.offsets[index]))


class PassCurve:
    """Pass current on a grid of gate and output levels (current[output,
    gate]). gate() inverts it on the log of the current, which holds the
    weak-inversion end as well as the strong one."""

    def __init__(self, gates, outputs, current):
        self.gates = np.asarray(gates, dtype=float)
        self.outputs = np.asarray(outputs, dtype=float)
        self.current = np.asarray(current, dtype=float)
        if self.current.shape != (self.outputs.size, self.gates.size):
            raise ModelError("the pass sweep is not a full grid of gate and output")
        if not np.all(np.isfinite(self.current)):
            raise ModelError("the pass sweep has undefined points")
        if np.any(np.diff(self.gates) <= 0) or np.any(np.diff(self.outputs) <= 0):
            raise ModelError("the pass sweep's levels do not rise")

    def _gate_at_output(self, row, current):
        curve = self.current[row]
        falling = (curve[1:] > 0) & (np.diff(curve) < 0)
        stop = 1 + (int(np.argmin(falling)) if not falling.all() else falling.size)
        if curve[0] <= 0 or stop < 2 or not curve[stop - 1] <= current <= curve[0]:
            raise ModelError(f"the pass device does not carry {current * 1e3:.4g} mA within its "
                             f"swept gate range at VOUT = {self.outputs[row]:.3g} V")
        logs = np.log(curve[:stop])[::-1]
        return float(np.interp(math.log(current), logs, self.gates[:stop][::-1]))

    def gate(self, current, vout):
        if current <= 0:
            raise ModelError("the pass device must carry a positive current")
        if not self.outputs[0] <= vout <= self.outputs[-1]:
            raise ModelError(f"VOUT = {vout:.4g} V is outside the pass sweep")
        index = int(np.clip(np.searchsorted(self.outputs, vout) - 1, 0, self.outputs.size - 2))
        low, high = (self._gate_at_output(row, current) for row in (index, index + 1))
        share = (vout - self.outputs[index]) / (self.outputs[index + 1] - self.outputs[index])
        return low + share * (high - low)


def regulated_vout(vref, ratio, offset, pass_gate, load, vout):
    """Closed-loop output from the block curves: the pass device sets the
    gate level that carries the load at VOUT, and the amplifier's offset at
    that level sets VOUT = (VREF + offset) / ratio. Iterated from vout; the
    gate level moves little with VOUT, so it settles in a few steps."""
    for _ in range(50):
        gate = pass_gate(load(vout), vout)
        settled = predicted_vout(vref, ratio, offset(gate))
        if abs(settled - vout) < 1e-7:
            return settled, gate
        vout = settled
    raise ModelError("the model's output does not settle between the pass device and the amplifier")


def pelgrom_sigma(coefficient, areas):
    """Threshold sigma of one side of a matched pair built from separately
    drawn units, each of area W L (um2); coefficient in V um."""
    return coefficient / math.sqrt(sum(areas))


def offset_sigma(gm_pair, gm_mirror, sigma_pair, sigma_mirror):
    """Input-referred offset sigma of a five-transistor amplifier: both
    pair sides, and both mirror sides through gm_mirror / gm_pair."""
    return math.sqrt(2 * sigma_pair ** 2 + 2 * (gm_mirror / gm_pair * sigma_mirror) ** 2)


def divider_sigma(vout, upper, lower, sigma_upper, sigma_lower):
    """Output sigma from resistor mismatch. upper and lower are the
    resistances above and below FB, with relative sigmas of their own."""
    ratio = upper / lower
    return vout * ratio / (1 + ratio) * math.hypot(sigma_upper, sigma_lower)


@dataclass
class Budget:
    systematic: float
    line: float
    load: float
    offset: float
    divider: float

    @property
    def random_3sigma(self):
        return 3 * math.hypot(self.offset, self.divider)

    @property
    def total(self):
        return abs(self.systematic) + abs(self.line) + abs(self.load) + self.random_3sigma


def budget(target, vout_typical, vout_line, vout_load, gain_to_output, offset, divider):
    """Worst-case output error from the model's own outputs. The systematic
    part is the output at the corner's supply and 1 mA against the target,
    line and load are the full swings over 3.0 to 3.6 V and 0 to 20 mA, and
    the random parts add as 3 sigma of their root sum of squares."""
    return Budget(systematic=vout_typical - target,
                  line=max(vout_line) - min(vout_line),
                  load=max(vout_load) - min(vout_load),
                  offset=offset * gain_to_output,
                  divider=divider)


# ---------------------------------------------------------------------------
# Output noise
# ---------------------------------------------------------------------------

def integrated_noise(frequency, density, low, high):
    """RMS noise from a density in V/sqrt(Hz) over low to high, by the
    trapezoid rule on the squared density."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    if frequency.size < 2 or frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise ModelError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("the noise density has negative or undefined points")
    band = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    return math.sqrt(np.trapezoid(density[band] ** 2, frequency[band]))


def resistor_density(resistance, temperature_c):
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * resistance)


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

def parallel(*resistances):
    return 1 / sum(1 / resistance for resistance in resistances)


def release_time(en_time, first_edge, period, sync_edges, prebias_cycles):
    """Time from EN to the end of the pre-bias. The first clock edge after EN
    samples it, PD falls on edge sync_edges, and PREBIAS falls
    prebias_cycles later."""
    edges_to_first = math.ceil((en_time - first_edge) / period)
    first = first_edge + edges_to_first * period
    return first + (sync_edges - 1 + prebias_cycles) * period - en_time


@dataclass
class SplitLoop:
    """Large-signal split loop after the pre-bias: amplifier, RZ and CS on
    the gate, the pass device and loads on VOUT, CP on a plate that follows
    Y."""
    tail: float
    gm: float
    vref: float
    beta: float
    rz: float
    cs: float
    cp: float
    c_gate: float
    c_out: float
    pass_current: RegularGridInterpolator
    load_current: callable

    def slope(self, _time, state):
        gate, charge, vout = state
        error = self.vref - self.beta * vout
        amplifier = -self.tail * math.tanh(self.gm * error / self.tail)
        y = vout + charge
        through_rz = (gate - y) / self.rz
        d_gate = (amplifier - through_rz) / self.c_gate
        d_charge = through_rz / self.cs
        pass_current = float(self.pass_current((gate, max(vout, 0.0))))
        d_vout = (pass_current - self.load_current(vout)
                  + (self.cs + self.cp) * d_charge) / self.c_out
        return [d_gate, d_charge, d_vout]

    def slew_rate(self):
        return self.tail / self.cs


@dataclass
class Wake:
    dead: float
    slew: float
    settle: float
    final: float
    peak: float

    @property
    def total(self):
        return self.dead + self.slew + self.settle


def _integrate(loop, state, start, stop, events=None):
    solution = solve_ivp(loop.slope, (start, stop), state, method="LSODA", max_step=1e-9,
                         rtol=1e-6, atol=[1e-6, 1e-6, 1e-7], events=events)
    if not solution.success:
        raise ModelError(f"the split loop did not integrate: {solution.message}")
    return solution


def _settled(time, vout, span):
    final = float(vout[-1])
    if abs(vout[-1] - vout[time >= 0.9 * span][0]) > 1e-3:
        raise ModelError("VOUT is still moving at the end of the modelled time")
    try:
        settled = measure.settling_time(time, vout, 0.0, final, measure.SETTLE_BAND)
    except measure.MeasureError as error:
        raise ModelError(f"VOUT does not settle within the modelled time: {error}") from None
    return final, settled


def wake(loop, gate_start, vout_start, span):
    """Integrates the split loop from the pre-bias state. Dead time lasts
    until VOUT has risen by 2 % of its final value, the slew until it is
    within the amplifier's linear range of final (ITAIL / gm at FB), and
    settling until it stays within 2 %."""
    y_start = gate_start
    solution = _integrate(loop, [gate_start, y_start - vout_start, vout_start], 0.0, span)
    time, vout = solution.t, solution.y[2]
    final, settled = _settled(time, vout, span)
    risen = time[np.argmax(vout > vout_start + measure.SETTLE_BAND * final)]
    linear = final - loop.tail / (loop.gm * loop.beta)
    slewed = time[np.argmax(vout > linear)]
    if not 0 < risen <= slewed <= settled:
        raise ModelError("the wake-up phases are out of order")
    return Wake(dead=float(risen), slew=float(slewed - risen), settle=float(settled - slewed),
                final=final, peak=float(vout.max()))


def boosted_wake(boosted, loop, release_level, release_delay, gate_start, vout_start, span):
    """Boost mode: the boosted split loop runs from the pre-bias state until
    VOUT crosses the RELEASE level and the comparator's delay has passed,
    then the normal loop settles. The slew phase ends at release."""
    def crossing(_time, state):
        return state[2] - release_level
    crossing.terminal, crossing.direction = True, 1

    first = _integrate(boosted, [gate_start, gate_start - vout_start, vout_start], 0.0, span,
                       events=[crossing])
    if first.t_events[0].size == 0:
        raise ModelError("VOUT never reaches the RELEASE level on the boosted loop")
    crossed = float(first.t_events[0][0])
    released = crossed + release_delay
    second = _integrate(boosted, first.y[:, -1], crossed, released)
    third = _integrate(loop, second.y[:, -1], released, span)
    time = np.concatenate([first.t, second.t[1:], third.t[1:]])
    vout = np.concatenate([first.y[2], second.y[2][1:], third.y[2][1:]])
    final, settled = _settled(time, vout, span)
    risen = time[np.argmax(vout > vout_start + measure.SETTLE_BAND * final)]
    if not 0 < risen <= released <= settled:
        raise ModelError("the boosted wake-up phases are out of order")
    return Wake(dead=float(risen), slew=float(released - risen), settle=float(settled - released),
                final=final, peak=float(vout.max()))
