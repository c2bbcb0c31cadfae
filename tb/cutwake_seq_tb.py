# ---------------------------------------------------------------------------
# cutwake_seq_tb.py    Self-checking cocotb bench of the sequencer
# ---------------------------------------------------------------------------

import functools
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic
from cocotb.utils import get_sim_time

CLOCK_NS        = 20
PREBIAS_CYCLES  = 12
PREBIAS_BOOST   = 12
SETTLE_CYCLES   = 2
HOLD_MIN        = 68
HOLD_MAX        = 69
SYNC_EDGES      = 3
OUTPUTS         = ("pd", "split", "prebias", "pgood", "boost_mode")
RESET_VALUES    = {"pd": 1, "split": 1, "prebias": 0, "pgood": 0, "boost_mode": 0}
POWER_DOWN      = {"pd": 1, "split": 1, "prebias": 0, "pgood": 0}
UNKNOWN         = "X"
SEED            = 1
LOGGED_MISSES   = 20
TIMEOUT_US      = 1000

# Edges of a boost-mode wake, counted from the edge that first samples EN
PREBIAS_END     = SYNC_EDGES + PREBIAS_BOOST
FIRST_SAMPLE    = PREBIAS_END + 1
FIRST_SEEN      = FIRST_SAMPLE + 2


def clamp(hold):
    return min(max(hold, HOLD_MIN), HOLD_MAX)


# A wake starts at a falling edge, so its first rising edge is half a period in.
def edge_time(edge):
    return CLOCK_NS // 2 + (edge - 1) * CLOCK_NS


# The falling edge just before a rising edge, the first to sample a change there
def before_edge(edge):
    return edge_time(edge) - CLOCK_NS // 2


# ---------------------------------------------------------------------------
# Reference model
# ---------------------------------------------------------------------------

# Output values after each rising edge. EN reaches the sequence SYNC_EDGES
# edges after it is sampled: two synchroniser flops, then the output register.
# pd falls on the first edge that sees EN synchronised high, and that edge is
# the first of the split hold. HOLD is taken at every edge that finds pd
# high, so the value in force at the edge where pd falls holds for the whole
# wake. BOOST is taken at every edge that finds pd high and EN not yet
# synchronised, so the last time is one edge before pd falls.
#
# In count mode split falls on the first edge at which the cycles counted
# reach the clamp of HOLD, and pgood follows one edge later.
#
# In boost mode a window sample counts only if it was taken at an edge after
# the one at which prebias fell, and it reaches the sequence two edges later.
# The first rise of RELEASE among the counted samples is taken at the edge
# that sees it. From the next edge on, split falls at the first edge at which
# the last SETTLE_CYCLES counted samples of LOW are all low, or at the HOLD
# count if that comes first. pgood rises at the first edge, from the one at
# which split falls, at which those samples are all low.
#
# In both modes pgood is set and held only at edges before which the first EN
# stage held EN high, so it falls one edge after that stage samples EN low.
class SequenceModel:
    def __init__(self):
        self.reset()

    def reset(self):
        self.en_stages = [0, 0]
        self.window_stages = [None, None]
        self.counted = 0
        self.age = 0
        self.hold_cycles = HOLD_MIN
        self.release_was_low = False
        self.released_at = None
        self.low_clear = 0
        self.out = dict(RESET_VALUES)

    def clock(self, en, hold, boost, release, low):
        first, awake = self.en_stages
        self.en_stages = [en, first]
        before = self.out
        after = dict(before)

        sampled = before["boost_mode"] and not before["pd"] and not before["prebias"]
        seen = self.window_stages[1]
        self.window_stages = [(release, low) if sampled else None, self.window_stages[0]]

        if before["pd"]:
            if not awake:
                after["boost_mode"] = boost
            self.hold_cycles = clamp(hold)

        if not awake:
            self.counted = 0
            self.age = 0
            self.window_stages = [None, None]
            self.release_was_low = False
            self.released_at = None
            self.low_clear = 0
            after.update(POWER_DOWN)
        elif before["pd"]:
            self.counted = 1
            after.update({"pd": 0, "prebias": 1})
        else:
            self.age += 1
            length = PREBIAS_BOOST if before["boost_mode"] else PREBIAS_CYCLES
            after["prebias"] = int(self.counted < length)
            if self.counted < self.hold_cycles:
                self.counted += 1
            else:
                after["split"] = 0
            vout_good = True
            if before["boost_mode"]:
                self.window(seen)
                vout_good = self.low_clear >= SETTLE_CYCLES
                if self.released_at is not None and self.age > self.released_at and vout_good:
                    after["split"] = 0
            restored = not before["split"] or (before["boost_mode"] and not after["split"])
            after["pgood"] = int(bool(first) and (before["pgood"] == 1 or (restored and vout_good)))
        self.out = after

    def window(self, seen):
        if seen is None:
            self.low_clear = 0
            return
        if UNKNOWN in seen:
            raise ValueError(f"the sequence counts an unknown window sample at wake edge {self.age}")
        release, low = seen
        if not release:
            self.release_was_low = True
        elif self.release_was_low and self.released_at is None:
            self.released_at = self.age
        self.low_clear = 0 if low else self.low_clear + 1


# ---------------------------------------------------------------------------
# Window stimulus
# ---------------------------------------------------------------------------

# One window output over a boost-mode wake: unknown until opened, then initial,
# then the other level from change on, with each glitch interval inverting it.
class WindowTrace:
    def __init__(self, opened, initial, change=None, glitches=()):
        self.opened = opened
        self.initial = initial
        self.change = change
        self.glitches = tuple(glitches)

    def value(self, time):
        if time < self.opened:
            return UNKNOWN
        level = self.initial if self.change is None or time < self.change else 1 - self.initial
        flips = sum(start <= time < end for start, end in self.glitches)
        return level ^ (flips & 1)

    def steps(self):
        times = {self.opened}
        if self.change is not None:
            times.add(self.change)
        for start, end in self.glitches:
            times.update((start, end))
        steps, last = [(0, UNKNOWN)], UNKNOWN
        for time in sorted(times):
            level = self.value(time)
            if level != last:
                steps.append((time, level))
                last = level
        return steps


# Every change of a window output is more than 1 ns from a rising edge.
def clear_time(draw, start, stop):
    while True:
        time = draw.randrange(start, stop)
        if abs(time % CLOCK_NS - CLOCK_NS // 2) > 1:
            return time


def glitches(draw, count, start, stop):
    pulses = []
    for _ in range(count):
        begin = clear_time(draw, start, stop)
        while True:
            end = begin + draw.randrange(1, CLOCK_NS)
            if abs(end % CLOCK_NS - CLOCK_NS // 2) > 1:
                break
        pulses.append((begin, end))
    return pulses


# RELEASE and LOW traces for one wake. The outputs are unknown until a random
# time between the edge at which prebias falls and the next one.
def window_plan(draw, kind):
    opened = clear_time(draw, edge_time(PREBIAS_END) + 2, edge_time(FIRST_SAMPLE) - 1)
    late = edge_time(SYNC_EDGES + HOLD_MAX + 8)

    # A time after opened, from the cycle before first_edge to last_edge
    def moment(first_edge=FIRST_SAMPLE, last_edge=SYNC_EDGES + HOLD_MAX - 10):
        return clear_time(draw, max(opened + 1, edge_time(first_edge) - CLOCK_NS + 1), edge_time(last_edge))

    low = WindowTrace(opened, 1, moment())
    if kind == "clean":
        release = WindowTrace(opened, 0, moment())
    elif kind == "first cycle":
        release = WindowTrace(opened, 0, moment(FIRST_SAMPLE + 1, FIRST_SAMPLE + 1))
    elif kind == "second cycle":
        release = WindowTrace(opened, 0, moment(FIRST_SAMPLE + 2, FIRST_SAMPLE + 2))
    elif kind == "glitches":
        release = WindowTrace(opened, 0, moment(), glitches(draw, draw.randrange(1, 5), opened + 1, late))
        low = WindowTrace(opened, 1, moment(), glitches(draw, draw.randrange(1, 6), opened + 1, late))
    elif kind == "never":
        release = WindowTrace(opened, 0)
        low = WindowTrace(opened, 1, moment(), glitches(draw, draw.randrange(0, 3), opened + 1, late))
    elif kind == "high at start":
        release = WindowTrace(opened, 1, None, glitches(draw, draw.randrange(0, 2), opened + 1, late))
    elif kind == "after timeout":
        release = WindowTrace(opened, 0, moment(SYNC_EDGES + HOLD_MAX - 4, SYNC_EDGES + HOLD_MAX + 4))
    elif kind == "low held":
        release = WindowTrace(opened, 0, moment())
        low = WindowTrace(opened, 1, None, glitches(draw, draw.randrange(0, 4), opened + 1, late))
    elif kind == "low until timeout":
        release = WindowTrace(opened, 0, moment(FIRST_SAMPLE, FIRST_SAMPLE + 20))
        low = WindowTrace(opened, 1, moment(SYNC_EDGES + HOLD_MAX - 1, SYNC_EDGES + HOLD_MAX + 6))
    elif kind == "low clears late":
        release = WindowTrace(opened, 0, moment(FIRST_SAMPLE, FIRST_SAMPLE + 10))
        low = WindowTrace(opened, 1, moment(FIRST_SAMPLE + 30, SYNC_EDGES + HOLD_MAX - 12))
    elif kind == "low clears first":
        low = WindowTrace(opened, 1, moment(FIRST_SAMPLE, FIRST_SAMPLE + 30))
        rise = clear_time(draw, low.change + 1, low.change + (2 * SETTLE_CYCLES + 4) * CLOCK_NS)
        release = WindowTrace(opened, 0, rise)
    else:
        raise ValueError(f"no window plan {kind!r}")
    return release, low


# The edges at which split falls and pgood rises, from the pin levels at the
# edges rather than through the model. pgood is None if it never rises within
# limit edges.
def boost_edges(release, low, hold_cycles, limit):
    def seen(trace, edge):
        return trace.value(edge_time(edge - 2))

    def low_settled(edge):
        span = range(edge - SETTLE_CYCLES + 1, edge + 1)
        return all(step >= FIRST_SEEN and seen(low, step) == 0 for step in span)

    timeout = SYNC_EDGES + hold_cycles
    split = timeout
    for edge in range(FIRST_SEEN + 1, timeout):
        if seen(release, edge) == 1 and seen(release, edge - 1) == 0:
            split = next((step for step in range(edge + 1, timeout) if low_settled(step)), timeout)
            break
    pgood = next((edge for edge in range(split, limit + 1) if low_settled(edge)), None)
    return split, pgood


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.model = SequenceModel()
        self.draw = random.Random(f"{SEED}:{name}")
        self.checks = 0
        self.failures = 0
        self.edge = 0
        self.en = 0
        self.hold = HOLD_MIN
        self.boost = 0
        self.release = UNKNOWN
        self.low = UNKNOWN
        self.rst_n = 0
        self.first_stage = 0
        self.pgood = "0"
        self.window_task = None

    def expect(self, what, actual, expected):
        self.checks += 1
        if str(actual) != str(expected):
            self.failures += 1
            if self.failures <= LOGGED_MISSES:
                self.dut._log.error("%s: %s is %s, expected %s", self.name, what, actual, expected)

    def compare(self, where):
        for name in OUTPUTS:
            self.expect(f"{name} at {where}", getattr(self.dut, name).value, self.model.out[name])

    def output(self, name):
        return str(getattr(self.dut, name).value)

    def set(self, en=None, hold=None, boost=None):
        if en is not None:
            self.en = en
            self.dut.en.value = en
        if hold is not None:
            self.hold = hold
            self.dut.hold.value = hold
        if boost is not None:
            self.boost = boost
            self.dut.boost.value = boost

    def set_window(self, release=None, low=None):
        if release is not None:
            self.release = release
            self.dut.window_release.value = Logic(str(release))
        if low is not None:
            self.low = low
            self.dut.window_low.value = Logic(str(low))

    # Window traces run in their own task, timed from the falling edge at
    # which the wake starts.
    def start_window(self, release, low):
        self.stop_window()
        start = get_sim_time("ns")
        steps = sorted([(time, "release", level) for time, level in release.steps()] +
                       [(time, "low", level) for time, level in low.steps()], key=lambda step: step[0])
        self.window_task = cocotb.start_soon(self.drive_window(start, steps))

    async def drive_window(self, start, steps):
        # The simulator's time in ns is a float, so the delay is rounded to
        # the picosecond that the simulator can represent.
        for time, name, level in steps:
            delay = round(start + time - get_sim_time("ns"), 3)
            if delay > 0:
                await Timer(delay, unit="ns")
            self.set_window(**{name: level})

    def stop_window(self):
        if self.window_task is not None and not self.window_task.done():
            self.window_task.cancel()
        self.window_task = None
        self.set_window(UNKNOWN, UNKNOWN)

    # Inputs change at falling edges only, apart from the window outputs, so
    # every cycle ends on one. At every edge before which the first EN stage
    # held EN low, pgood must not rise.
    async def cycle(self):
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        self.edge += 1
        held = self.first_stage
        if self.rst_n:
            self.model.clock(self.en, self.hold, self.boost, self.release, self.low)
            self.first_stage = self.en
        else:
            self.model.reset()
            self.first_stage = 0
        self.compare(f"edge {self.edge}")
        pgood = self.output("pgood")
        if self.rst_n and not held:
            self.expect(f"pgood rising at edge {self.edge} after EN was sampled low",
                        self.pgood == "0" and pgood == "1", False)
        self.pgood = pgood
        await FallingEdge(self.dut.clk)

    async def cycles(self, count):
        for _ in range(count):
            await self.cycle()

    async def start(self):
        self.dut.rst_n.value = 0
        self.set(en=0, hold=HOLD_MIN, boost=0)
        self.set_window(UNKNOWN, UNKNOWN)
        await Timer(1, unit="ns")
        Clock(self.dut.clk, CLOCK_NS, unit="ns").start(start_high=False)
        await FallingEdge(self.dut.clk)
        await self.cycles(2)
        self.rst_n = 1
        self.dut.rst_n.value = 1
        await self.cycles(2)

    # Reset is asserted a quarter period after a falling edge, so no clock
    # edge lies between it and the first comparison.
    async def reset_pulse(self, cycles):
        await Timer(CLOCK_NS // 4, unit="ns")
        self.rst_n = 0
        self.dut.rst_n.value = 0
        await Timer(1, unit="ns")
        await ReadOnly()
        self.expect("clk while reset is asserted", self.dut.clk.value, 0)
        self.model.reset()
        self.first_stage = 0
        self.compare(f"reset asserted after edge {self.edge}")
        self.pgood = self.output("pgood")
        await self.cycles(cycles)
        self.rst_n = 1
        self.dut.rst_n.value = 1

    # Runs a wake-up and checks its event edges against the sequence's own
    # timing, which does not go through the model. In boost mode the window
    # outputs follow the plan given, or one drawn of the given kind.
    async def wake(self, hold, boost=0, kind="clean", settle=4, plan=None):
        self.stop_window()
        mode = self.output("boost_mode")
        self.set(en=1, hold=hold, boost=boost)
        hold_cycles = clamp(hold)
        wanted = {
            "pd falls":         SYNC_EDGES,
            "prebias rises":    SYNC_EDGES,
            "prebias falls":    SYNC_EDGES + (PREBIAS_BOOST if boost else PREBIAS_CYCLES),
            "boost_mode rises": 1 if boost and mode == "0" else None,
            "boost_mode falls": 1 if not boost and mode == "1" else None,
        }
        limit = SYNC_EDGES + HOLD_MAX + 3 * SETTLE_CYCLES
        if boost:
            release, low = plan or window_plan(self.draw, kind)
            split, pgood = boost_edges(release, low, hold_cycles, limit)
            self.start_window(release, low)
            label = f"boost wake ({kind}) with HOLD {hold}"
        else:
            split, pgood = SYNC_EDGES + hold_cycles, SYNC_EDGES + hold_cycles + 1
            label = f"wake with HOLD {hold}"
        wanted.update({"split falls": split, "pgood rises": pgood})
        await self.track(wanted, (pgood or limit) + settle, label)

    # Outputs do not move between a rising edge and the next falling edge,
    # so they are read after each cycle. changes maps an edge to the inputs
    # applied after it.
    async def track(self, wanted, edges, label, changes=None):
        seen = {}
        previous = {name: self.output(name) for name in OUTPUTS}
        for count in range(1, edges + 1):
            await self.cycle()
            now = {name: self.output(name) for name in OUTPUTS}
            for name in OUTPUTS:
                if now[name] != previous[name]:
                    seen.setdefault(f"{name} {'rises' if now[name] == '1' else 'falls'}", count)
            previous = now
            if changes and count in changes:
                self.set(**changes[count])
        for event, edge in wanted.items():
            self.expect(f"{label}: edge where {event}", seen.get(event), edge)

    # EN falls at the current falling edge. The outputs must be at their
    # power-down values SYNC_EDGES edges later and stay there.
    async def sleep(self, idle=6):
        self.set(en=0)
        await self.cycles(SYNC_EDGES)
        for name, value in POWER_DOWN.items():
            self.expect(f"{name} {SYNC_EDGES} edges after EN fell", self.output(name), value)
        self.stop_window()
        await self.cycles(idle)

    def record(self, complete):
        tally = Path(os.environ.get("LOGIC_TALLY", "tally.tsv"))
        with tally.open("a") as stream:
            stream.write(f"{self.name}\t{self.checks}\t{self.failures}\t{int(complete)}\n")


# Every test writes its tally, complete or not, and fails on any missed check.
def checked(body):
    @cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
    @functools.wraps(body)
    async def test(dut):
        bench = Bench(dut, body.__name__)
        complete = False
        try:
            await bench.start()
            await body(bench)
            complete = True
        finally:
            bench.stop_window()
            bench.record(complete)
        assert bench.failures == 0, f"{bench.failures} of {bench.checks} checks failed"

    return test


# ---------------------------------------------------------------------------
# Wake-up over HOLD, both modes
# ---------------------------------------------------------------------------

@checked
async def wake_over_hold(bench):
    for boost in (0, 1):
        for hold in (68, 69, 0, 1, 67, 70, 127):
            await bench.wake(hold, boost)
            await bench.sleep()


# ---------------------------------------------------------------------------
# EN falling in every cycle of a wake-up
# ---------------------------------------------------------------------------

# The model checks every output at every edge, and cycle() checks that pgood
# never rises once the first EN stage has sampled EN low. The cases include
# EN falling in the last hold cycle, where pgood would otherwise rise for one
# clock before power-down.
@checked
async def en_falls_in_every_cycle(bench):
    # One window plan a sweep, so that every cycle before and after each
    # event of that plan is covered.
    cases = ((0, HOLD_MIN, None), (0, HOLD_MAX, None), (1, HOLD_MIN, "first cycle"), (1, HOLD_MAX, "never"),
             (1, HOLD_MIN, "glitches"))
    for boost, hold, kind in cases:
        plan = window_plan(bench.draw, kind) if boost else None
        for edges in range(1, SYNC_EDGES + clamp(hold) + 2 * SETTLE_CYCLES):
            bench.stop_window()
            bench.set(en=1, hold=hold, boost=boost)
            if plan:
                bench.start_window(*plan)
            await bench.cycles(edges)
            await bench.sleep(idle=2)

    # States when EN falls, HOLD 68
    phases = (
        ("synchroniser, one edge",  1,                   {"pd": 1}),
        ("synchroniser, two edges", 2,                   {"pd": 1}),
        ("pre-bias",                SYNC_EDGES + 5,      {"pd": 0, "prebias": 1}),
        ("split hold",              SYNC_EDGES + 40,     {"prebias": 0, "split": 1}),
        ("last hold cycle",         SYNC_EDGES + 67,     {"split": 1, "pgood": 0}),
        ("after restore",           SYNC_EDGES + 68 + 6, {"split": 0, "pgood": 1}),
    )
    for phase, edges, state in phases:
        bench.set(en=1, hold=HOLD_MIN, boost=0)
        await bench.cycles(edges)
        for name, value in state.items():
            bench.expect(f"{name} when EN falls in {phase}", bench.output(name), value)
        await bench.sleep()
        await bench.wake(HOLD_MIN)
        await bench.sleep()

    # A pulse between two rising edges is never sampled
    bench.set(en=1)
    await Timer(CLOCK_NS // 4, unit="ns")
    bench.set(en=0)
    await bench.cycles(SYNC_EDGES + 3)
    await bench.wake(HOLD_MIN)
    await bench.sleep()


# ---------------------------------------------------------------------------
# Asynchronous reset in the middle of a sequence
# ---------------------------------------------------------------------------

@checked
async def reset_mid_sequence(bench):
    for boost in (0, 1):
        for hold in (HOLD_MIN, HOLD_MAX):
            for edges in (1, 2, SYNC_EDGES + 5, SYNC_EDGES + 14, SYNC_EDGES + 40, SYNC_EDGES + hold,
                          SYNC_EDGES + hold + 6):
                bench.stop_window()
                bench.set(en=1, hold=hold, boost=boost)
                if boost:
                    bench.start_window(*window_plan(bench.draw, "clean"))
                await bench.cycles(edges)
                await bench.reset_pulse(4)
                await bench.wake(hold, boost)
                await bench.sleep()

    # Reset while powered down, then a wake
    await bench.reset_pulse(3)
    await bench.cycles(3)
    await bench.wake(HOLD_MAX, 1)

    # Released with EN low
    await bench.reset_pulse(2)
    bench.set(en=0)
    await bench.cycles(SYNC_EDGES + 3)
    await bench.wake(HOLD_MIN)
    await bench.sleep()


# ---------------------------------------------------------------------------
# HOLD changed during a wake-up
# ---------------------------------------------------------------------------

# Each case gives HOLD at EN, the edge after which HOLD changes (counted from
# EN), the new HOLD, and the edge at which split must fall. HOLD is taken at
# the edge where pd falls (edge 3), so a change after edge 2 still counts and
# one after edge 3 waits for the next wake-up.
HOLD_CHANGES = (
    (69,  1,               68,  SYNC_EDGES + 68),
    (68,  2,               69,  SYNC_EDGES + 69),
    (69,  SYNC_EDGES,      68,  SYNC_EDGES + 69),
    (68,  SYNC_EDGES,      69,  SYNC_EDGES + 68),
    (69,  SYNC_EDGES + 30, 68,  SYNC_EDGES + 69),
    (68,  SYNC_EDGES + 30, 69,  SYNC_EDGES + 68),
    (69,  SYNC_EDGES + 67, 68,  SYNC_EDGES + 69),
    (68,  SYNC_EDGES + 67, 69,  SYNC_EDGES + 68),
    (0,   SYNC_EDGES + 50, 127, SYNC_EDGES + 68),
    (127, SYNC_EDGES + 50, 0,   SYNC_EDGES + 69),
    (100, SYNC_EDGES + 10, 67,  SYNC_EDGES + 69),
    (1,   SYNC_EDGES + 60, 70,  SYNC_EDGES + 68),
)


@checked
async def hold_changed_while_running(bench):
    for start, change, new, split_edge in HOLD_CHANGES:
        bench.set(en=1, hold=start)
        wanted = {"pd falls": SYNC_EDGES, "split falls": split_edge, "pgood rises": split_edge + 1}
        await bench.track(wanted, split_edge + 5, f"HOLD {start} to {new} after edge {change}",
                          {change: {"hold": new}})
        await bench.sleep()

    # The timeout of boost mode, with RELEASE never high
    for start, change, new, split_edge in HOLD_CHANGES[4:8]:
        bench.stop_window()
        bench.set(en=1, hold=start, boost=1)
        bench.start_window(WindowTrace(edge_time(FIRST_SAMPLE) - 5, 0), WindowTrace(edge_time(FIRST_SAMPLE) - 5, 0))
        wanted = {"split falls": split_edge, "pgood rises": split_edge}
        await bench.track(wanted, split_edge + 5, f"boost timeout, HOLD {start} to {new} after edge {change}",
                          {change: {"hold": new}})
        await bench.sleep()

    # HOLD drawn afresh every cycle
    draw = random.Random(SEED)
    for _ in range(6):
        bench.set(en=1, hold=draw.randrange(128), boost=0)
        for _ in range(SYNC_EDGES + HOLD_MAX + 6):
            await bench.cycle()
            bench.set(hold=draw.randrange(128))
        await bench.sleep()


# ---------------------------------------------------------------------------
# Window outputs in boost mode
# ---------------------------------------------------------------------------

WINDOW_KINDS = ("clean", "first cycle", "second cycle", "glitches", "never", "high at start", "after timeout",
                "low held", "low until timeout", "low clears late", "low clears first")


@checked
async def window_outputs_at_random(bench):
    for kind in WINDOW_KINDS:
        for hold in (HOLD_MIN, HOLD_MAX):
            await bench.wake(hold, 1, kind)
            await bench.sleep()
    for _ in range(30):
        await bench.wake(bench.draw.choice((HOLD_MIN, HOLD_MAX, 0, 127)), 1, bench.draw.choice(WINDOW_KINDS))
        await bench.sleep(idle=bench.draw.randrange(1, 4))


# ---------------------------------------------------------------------------
# Restore against RELEASE and LOW, edge by edge
# ---------------------------------------------------------------------------

# RELEASE rises at a fixed edge, early or close to the timeout, and LOW clears
# one edge later each wake, from well before the rise to past the timeout. The
# sweep meets LOW settled before the rise, settling after it, and losing the
# race with the HOLD count.
@checked
async def restore_over_release_and_low(bench):
    opened = before_edge(FIRST_SAMPLE)
    for hold in (HOLD_MIN, HOLD_MAX):
        timeout = SYNC_EDGES + hold
        for rise, last in ((FIRST_SAMPLE + 2 * SETTLE_CYCLES, FIRST_SAMPLE + 4 * SETTLE_CYCLES),
                           (timeout - SETTLE_CYCLES, timeout + 2)):
            for clear in range(rise - 2 * SETTLE_CYCLES, last + 1):
                release = WindowTrace(opened, 0, before_edge(rise))
                low = WindowTrace(opened, 1, before_edge(clear))
                await bench.wake(hold, 1, f"release at {rise}, low clear at {clear}", plan=(release, low))
                await bench.sleep(idle=1)


# ---------------------------------------------------------------------------
# BOOST changed while awake
# ---------------------------------------------------------------------------

# BOOST is taken for the last time at edge 2, one edge before pd falls. A
# change after edge 1 sets this wake-up's mode, and a later one waits for the
# next wake-up.
@checked
async def boost_changed_while_awake(bench):
    for first in (0, 1):
        for change in (1, 2, SYNC_EDGES, SYNC_EDGES + 5, SYNC_EDGES + 20, SYNC_EDGES + HOLD_MIN + 2):
            await bench.wake(HOLD_MIN, first)
            await bench.sleep()
            bench.stop_window()
            bench.set(en=1, hold=HOLD_MIN, boost=first)
            bench.start_window(*window_plan(bench.draw, "clean"))
            mode = 1 - first if change < SYNC_EDGES - 1 else first
            length = PREBIAS_BOOST if mode else PREBIAS_CYCLES
            wanted = {
                "pd falls":         SYNC_EDGES,
                "prebias falls":    SYNC_EDGES + length,
                "boost_mode rises": change + 1 if change < SYNC_EDGES - 1 and mode else None,
                "boost_mode falls": change + 1 if change < SYNC_EDGES - 1 and not mode else None,
            }
            await bench.track(wanted, SYNC_EDGES + HOLD_MIN + 6, f"BOOST {first} to {1 - first} after edge {change}",
                              {change: {"boost": 1 - first}})
            await bench.sleep()
            await bench.wake(HOLD_MIN, 1 - first)
            await bench.sleep()


# ---------------------------------------------------------------------------
# Random stimulus
# ---------------------------------------------------------------------------

# The window outputs change at falling edges and in pulses shorter than a
# cycle, and are unknown only where the sequence ignores them: while the
# model is powered down, in pre-bias or in count mode.
async def random_window_cycle(bench, draw):
    state = bench.model.out
    ignored = state["pd"] or state["prebias"] or not state["boost_mode"]
    levels = (0, 1, UNKNOWN) if ignored else (0, 1)
    for name in ("release", "low"):
        level = getattr(bench, name)
        if level not in levels or draw.random() < 0.2:
            bench.set_window(**{name: draw.choice(levels)})
    if not ignored and draw.random() < 0.3:
        name = draw.choice(("release", "low"))
        start = draw.randrange(1, CLOCK_NS // 2 - 2)
        end = draw.choice((draw.randrange(start + 1, CLOCK_NS // 2 - 1), draw.randrange(CLOCK_NS // 2 + 2, CLOCK_NS)))
        cocotb.start_soon(pulse(bench, name, start, end))
    await bench.cycle()


# A pulse from start to end ns after the current falling edge, inside one cycle
async def pulse(bench, name, start, end):
    level = getattr(bench, name)
    await Timer(start, unit="ns")
    bench.set_window(**{name: 1 - level})
    await Timer(end - start, unit="ns")
    bench.set_window(**{name: level})


@checked
async def random_stimulus(bench):
    draw = random.Random(SEED + 1)
    for _ in range(160):
        bench.set(en=draw.randrange(2), hold=draw.choice((0, 67, 68, 69, 70, 127, draw.randrange(128))),
                  boost=draw.randrange(2))
        for _ in range(draw.choice((1, 2, 3, draw.randrange(4, 90)))):
            await random_window_cycle(bench, draw)
        if draw.random() < 0.1:
            await bench.reset_pulse(draw.randrange(1, 4))
