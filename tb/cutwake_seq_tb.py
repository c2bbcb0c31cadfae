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

CLOCK_NS        = 20
PREBIAS_CYCLES  = 15
HOLD_MIN        = 68
HOLD_MAX        = 69
SYNC_EDGES      = 3
OUTPUTS         = ("pd", "split", "prebias", "pgood")
RESET_VALUES    = {"pd": 1, "split": 1, "prebias": 0, "pgood": 0}
SEED            = 1
LOGGED_MISSES   = 20
TIMEOUT_US      = 1000


def clamp(hold):
    return min(max(hold, HOLD_MIN), HOLD_MAX)


# ---------------------------------------------------------------------------
# Reference model
# ---------------------------------------------------------------------------

# Output values after each rising edge. EN reaches the sequence SYNC_EDGES
# edges after it is sampled: two synchroniser flops, then the output register.
# pd falls on the first edge that sees EN synchronised high, and that edge is
# the first of the split hold. split falls on the first edge at which the
# cycles counted reach the clamp of HOLD as it is then, and pgood follows one
# edge later.
class SequenceModel:
    def __init__(self):
        self.reset()

    def reset(self):
        self.synchroniser = [0, 0]
        self.counted = 0
        self.out = dict(RESET_VALUES)

    def clock(self, en, hold):
        awake = self.synchroniser[-1]
        self.synchroniser = [en, self.synchroniser[0]]
        before = self.out
        if not awake:
            self.counted = 0
            self.out = dict(RESET_VALUES)
        elif before["pd"]:
            self.counted = 1
            self.out = {"pd": 0, "split": 1, "prebias": 1, "pgood": 0}
        else:
            after = dict(before)
            after["prebias"] = int(self.counted < PREBIAS_CYCLES)
            if self.counted < clamp(hold):
                self.counted += 1
            else:
                after["split"] = 0
            after["pgood"] = int(not before["split"])
            self.out = after


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.model = SequenceModel()
        self.checks = 0
        self.failures = 0
        self.edge = 0
        self.en = 0
        self.hold = HOLD_MIN
        self.rst_n = 0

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

    def set(self, en=None, hold=None):
        if en is not None:
            self.en = en
            self.dut.en.value = en
        if hold is not None:
            self.hold = hold
            self.dut.hold.value = hold

    # Inputs change at falling edges only, so every cycle ends on one.
    async def cycle(self):
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        self.edge += 1
        if self.rst_n:
            self.model.clock(self.en, self.hold)
        else:
            self.model.reset()
        self.compare(f"edge {self.edge}")
        await FallingEdge(self.dut.clk)

    async def cycles(self, count):
        for _ in range(count):
            await self.cycle()

    async def start(self):
        self.dut.rst_n.value = 0
        self.set(en=0, hold=HOLD_MIN)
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
        self.compare(f"reset asserted after edge {self.edge}")
        await self.cycles(cycles)
        self.rst_n = 1
        self.dut.rst_n.value = 1

    # Runs a wake-up and checks its event edges against the sequence's own
    # timing, which does not go through the model.
    async def wake(self, hold, settle=4):
        self.set(en=1, hold=hold)
        hold_cycles = clamp(hold)
        wanted = {
            "pd falls":      SYNC_EDGES,
            "prebias rises": SYNC_EDGES,
            "prebias falls": SYNC_EDGES + PREBIAS_CYCLES,
            "split falls":   SYNC_EDGES + hold_cycles,
            "pgood rises":   SYNC_EDGES + hold_cycles + 1,
        }
        await self.track(wanted, SYNC_EDGES + hold_cycles + 1 + settle, f"wake with HOLD {hold}")

    # Outputs do not move between a rising edge and the next falling edge,
    # so they are read after each cycle. changes maps an edge to the HOLD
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
                self.set(hold=changes[count])
        for event, edge in wanted.items():
            self.expect(f"{label}: edge where {event}", seen.get(event), edge)

    # EN falls at the current falling edge. The outputs must be at their
    # power-down values SYNC_EDGES edges later and stay there.
    async def sleep(self, idle=6):
        self.set(en=0)
        await self.cycles(SYNC_EDGES)
        for name in OUTPUTS:
            self.expect(f"{name} {SYNC_EDGES} edges after EN fell", self.output(name), RESET_VALUES[name])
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
            bench.record(complete)
        assert bench.failures == 0, f"{bench.failures} of {bench.checks} checks failed"

    return test


# ---------------------------------------------------------------------------
# Wake-up over HOLD
# ---------------------------------------------------------------------------

@checked
async def wake_over_hold(bench):
    for hold in (68, 69, 0, 1, 67, 70, 127):
        await bench.wake(hold)
        await bench.sleep()


# ---------------------------------------------------------------------------
# EN falling in each phase
# ---------------------------------------------------------------------------

@checked
async def en_falls_in_each_phase(bench):
    for hold in (HOLD_MIN, HOLD_MAX):
        # EN falling in the last hold cycle still lets split fall and pgood
        # rise for one cycle, before the synchroniser reaches the sequence.
        phases = (
            ("synchroniser, one edge",  1,                      {"pd": 1}),
            ("synchroniser, two edges", 2,                      {"pd": 1}),
            ("pre-bias",                SYNC_EDGES + 5,         {"pd": 0, "prebias": 1}),
            ("split hold",              SYNC_EDGES + 40,        {"prebias": 0, "split": 1}),
            ("last hold cycle",         SYNC_EDGES + hold - 1,  {"split": 1, "pgood": 0}),
            ("after restore",           SYNC_EDGES + hold + 6,  {"split": 0, "pgood": 1}),
        )
        for phase, edges, state in phases:
            bench.set(en=1, hold=hold)
            await bench.cycles(edges)
            for name, value in state.items():
                bench.expect(f"{name} when EN falls in {phase}, HOLD {hold}", bench.output(name), value)
            await bench.sleep()
            await bench.wake(hold)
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
    for hold in (HOLD_MIN, HOLD_MAX):
        for edges in (1, 2, SYNC_EDGES + 5, SYNC_EDGES + 40, SYNC_EDGES + hold, SYNC_EDGES + hold + 6):
            bench.set(en=1, hold=hold)
            await bench.cycles(edges)
            await bench.reset_pulse(4)
            await bench.wake(hold)
            await bench.sleep()

    # Reset while powered down, then a wake
    await bench.reset_pulse(3)
    await bench.cycles(3)
    await bench.wake(HOLD_MAX)

    # Released with EN low
    await bench.reset_pulse(2)
    bench.set(en=0)
    await bench.cycles(SYNC_EDGES + 3)
    await bench.wake(HOLD_MIN)
    await bench.sleep()


# ---------------------------------------------------------------------------
# HOLD changed during the hold count
# ---------------------------------------------------------------------------

# Each case gives HOLD at EN, the edge after which HOLD changes (counted from
# EN), the new HOLD, and the edge at which split must fall. The clamp acts on
# the live value, so HOLD moved from 69 to 68 once 68 cycles are counted lets
# split fall on the next edge.
HOLD_CHANGES = (
    (69,  SYNC_EDGES + 30, 68,  SYNC_EDGES + 68),
    (68,  SYNC_EDGES + 30, 69,  SYNC_EDGES + 69),
    (69,  SYNC_EDGES + 67, 68,  SYNC_EDGES + 68),
    (69,  SYNC_EDGES + 68, 68,  SYNC_EDGES + 69),
    (68,  SYNC_EDGES + 67, 69,  SYNC_EDGES + 69),
    (68,  SYNC_EDGES + 68, 69,  SYNC_EDGES + 68),
    (0,   SYNC_EDGES + 50, 127, SYNC_EDGES + 69),
    (127, SYNC_EDGES + 50, 0,   SYNC_EDGES + 68),
    (100, SYNC_EDGES + 10, 67,  SYNC_EDGES + 68),
    (1,   SYNC_EDGES + 60, 70,  SYNC_EDGES + 69),
)


@checked
async def hold_changed_while_running(bench):
    for start, change, new, split_edge in HOLD_CHANGES:
        bench.set(en=1, hold=start)
        wanted = {"pd falls": SYNC_EDGES, "split falls": split_edge, "pgood rises": split_edge + 1}
        await bench.track(wanted, split_edge + 5, f"HOLD {start} to {new} after edge {change}", {change: new})
        await bench.sleep()

    # HOLD drawn afresh every cycle
    draw = random.Random(SEED)
    for _ in range(6):
        bench.set(en=1, hold=draw.randrange(128))
        for _ in range(SYNC_EDGES + HOLD_MAX + 6):
            await bench.cycle()
            bench.set(hold=draw.randrange(128))
        await bench.sleep()


# ---------------------------------------------------------------------------
# Random stimulus
# ---------------------------------------------------------------------------

@checked
async def random_stimulus(bench):
    draw = random.Random(SEED + 1)
    for _ in range(120):
        bench.set(en=draw.randrange(2), hold=draw.choice((0, 67, 68, 69, 70, 127, draw.randrange(128))))
        await bench.cycles(draw.choice((1, 2, 3, draw.randrange(4, 90))))
        if draw.random() < 0.1:
            await bench.reset_pulse(draw.randrange(1, 4))
