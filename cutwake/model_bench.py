# ---------------------------------------------------------------------------
# model_bench.py    Model parameters from block runs, against transistors
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import measure, model, post, rawfile, spicedeck

ROOT = spicedeck.ROOT
DECKS = ROOT / "benches" / "model"
WAKE_DECK = ROOT / "benches" / "wake.sp"
WINDOW_DECK = ROOT / "benches" / "window.sp"
SEQUENCER = ROOT / "rtl" / "cutwake_seq.sv"

VREF = 1.2
TARGET = 1.8
WAKE_LOAD = 1e-3
LANE_LOADS = {"idle": 0.0, "typical": WAKE_LOAD, "full": 20e-3}
LINE_ENDS = (3.0, 3.6)
PASS_OUTPUTS = np.round(np.arange(1.6, 2.0 + 1e-9, 0.1), 6)
WAKE_CLOAD = 200e-12
NOISE_BAND = (10.0, 1e6)
WAKE_SPAN = 3e-6

# The boost-mode wake rows' record, as in signoff/cutwake.toml
BOOST_RECORD = 6e-6

# EN is sampled on the first edge, synchronised on the second, and PD falls
# on the third.
SYNC_EDGES = 3

# Output strap and gate route, as the analog top estimates them
C_WIRE_VOUT = 120e-15
C_WIRE_GATE = 60e-15


def say(name, value):
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# Netlist and kit reading
# ---------------------------------------------------------------------------

def _devices(text, subckt):
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise model.ModelError(f"the netlist has no subcircuit {subckt}")
    devices = []
    for line in body.group(0).splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0].lower() not in "xc":
            continue
        values = dict(re.findall(r"(\w+)=([^\s]+)", line.split("$")[0]))
        nets = [field.lower() for field in fields[1:] if "=" not in field]
        devices.append((fields[0].lower(), nets, values))
    return devices


def _size(values, key):
    text = values[key]
    if text.endswith("u"):
        return float(text[:-1])
    return float(text)


def core_structure(netlist_text):
    """Counts and sizes that the model reads from the extracted core. RZ is
    the res_high_po from GATE to Y. A res_high_po from GATE to another node
    that a MOS channel joins to Y is the boost-mode shunt (rz_shunt), and
    any other resistor on GATE is an error."""
    devices = _devices(netlist_text, "cutwake_core")
    structure = {"cs_units": 0, "cp_units": 0, "pair": {"fb": [], "vref": []},
                 "mirror": {"xota_diode": [], "gate": []}, "rz": None, "rz_shunt": None,
                 "c_y": 0.0, "c_gate": 0.0, "mim": None}
    shunts, joined_to_y = [], set()
    for name, nets, values in devices:
        model_name = nets[-1] if nets else ""
        if model_name.startswith("sky130_fd_pr__cap_mim"):
            pair = set(nets[:2])
            size = (_size(values, "w"), _size(values, "l"))
            if structure["mim"] not in (None, size):
                raise model.ModelError("the MIM units of CS and CP are not all of one size")
            structure["mim"] = size
            if pair == {"y", "vout"}:
                structure["cs_units"] += 1
            elif pair == {"a", "vout"}:
                structure["cp_units"] += 1
        elif model_name == "sky130_fd_pr__res_high_po" and "gate" in nets[:2]:
            size = (_size(values, "w"), _size(values, "l"))
            if set(nets[:2]) == {"gate", "y"}:
                if structure["rz"] is not None:
                    raise model.ModelError("the extracted core has more than one RZ")
                structure["rz"] = size
            else:
                shunts.append((name, (set(nets[:2]) - {"gate"}).pop(), size))
        elif model_name == "sky130_fd_pr__nfet_g5v0d10v5" and nets[2] == "xota_tail" \
                and nets[1] in ("fb", "vref"):
            structure["pair"][nets[1]].append(_size(values, "w") * _size(values, "l"))
        elif model_name == "sky130_fd_pr__pfet_g5v0d10v5" and nets[1] == "xota_diode" \
                and nets[0] in ("xota_diode", "gate"):
            structure["mirror"][nets[0]].append(_size(values, "w") * _size(values, "l"))
        elif model_name.startswith("sky130_fd_pr__") and "fet" in model_name and "y" in nets[::2]:
            joined_to_y.add(nets[0] if nets[2] == "y" else nets[2])
        elif name.startswith("c") and len(nets) >= 2:
            capacitance = fields_value(nets[2]) if len(nets) > 2 else 0.0
            if "y" in nets[:2]:
                structure["c_y"] += capacitance
            if "gate" in nets[:2]:
                structure["c_gate"] += capacitance
    for name, node, size in shunts:
        if node not in joined_to_y or structure["rz_shunt"] is not None:
            raise model.ModelError(f"{name} on GATE is neither RZ nor one shunt switched to Y")
        structure["rz_shunt"] = size
    for key in ("cs_units", "cp_units"):
        if structure[key] == 0:
            raise model.ModelError(f"no {key} found in the extracted core")
    if structure["rz"] is None or structure["mim"] is None:
        raise model.ModelError("RZ or the MIM units are missing from the extracted core")
    for group in ("pair", "mirror"):
        sides = list(structure[group].values())
        if not all(sides) or len(sides[0]) != len(sides[1]):
            raise model.ModelError(f"the amplifier's {group} sides are missing or unequal")
    return structure


def fields_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if match is None:
        raise model.ModelError(f"unreadable value {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    unit = match.group(2).lower()
    if unit not in scale:
        raise model.ModelError(f"unknown unit in {text!r}")
    return float(match.group(1)) * scale[unit]


def divider_structure(netlist_text):
    """Units of the divider's string from VOUT to FB and from FB to VSS, each
    as (squares, area). Taps inside either part are passed through."""
    units = []
    for name, nets, values in _devices(netlist_text, "cutwake_divider"):
        if nets[-1] != "sky130_fd_pr__res_high_po":
            continue
        squares, area = _size(values, "l") / _size(values, "w"), _size(values, "w") * _size(values, "l")
        units.append((name, set(nets[:2]), (squares, area)))
    remaining = list(units)

    def walk(start, end):
        path, node = [], start
        while node != end:
            found = [unit for unit in remaining if node in unit[1]]
            if len(found) != 1 or len(found[0][1]) != 2:
                raise model.ModelError(f"the divider is not one string of units at {node}")
            remaining.remove(found[0])
            path.append(found[0][2])
            (node,) = found[0][1] - {node}
        return path

    upper, lower = walk("vout", "fb"), walk("fb", "vss")
    if remaining:
        raise model.ModelError(f"divider units off the string: {', '.join(unit[0] for unit in remaining)}")
    return upper, lower


def kit_parameter(header_text, name):
    for include in re.findall(r"^\.include\s+(\S+)", header_text, re.M):
        if include.endswith("models_global.spice"):
            match = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", Path(include).read_text(), re.M)
            if match:
                return float(match.group(1))
    raise model.ModelError(f"kit parameter {name} not found through the header")


def series_sigma(units, coefficient):
    """Relative sigma of units in series, each of (squares, area)."""
    total = sum(squares for squares, _ in units)
    return math.sqrt(sum((squares * coefficient / math.sqrt(area)) ** 2
                         for squares, area in units)) / total


# ---------------------------------------------------------------------------
# Sequencer and bench timing
# ---------------------------------------------------------------------------

def sequencer_constants():
    text = SEQUENCER.read_text()
    found = {}
    for name in ("PREBIAS_CYCLES", "PREBIAS_BOOST", "SETTLE_CYCLES", "HOLD_MIN", "HOLD_MAX"):
        match = re.search(rf"{name}\s*=\s*\d*'d(\d+)", text)
        if match is None:
            raise model.ModelError(f"{name} not found in the sequencer")
        found[name] = int(match.group(1))
    return found


def wake_bench_timing():
    text = WAKE_DECK.read_text()
    clock = re.search(r"^vclk\s+\S+\s+\S+\s+pulse\(\s*0\s+\S+\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+(\S+)\)",
                      text, re.M)
    enable = re.search(r"\bten=(\S+)", text)
    hold = re.search(r"\bhold=(\d+)", text)
    if not (clock and enable and hold):
        raise model.ModelError("the wake bench's clock, EN time or HOLD is not found")
    delay, rise, period = (fields_value(value) for value in clock.groups())
    return {"first_edge": delay + rise / 2, "period": period,
            "en_time": fields_value(enable.group(1)) + 0.5e-9, "hold": int(hold.group(1))}


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

class Runs:
    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)

    def deck(self, name, folder=None, **params):
        return spicedeck.run(DECKS / f"{name}.sp", self.header, self.netlist,
                             self.folder / (folder or name), name, params)

    def table(self, name, file):
        path = self.folder / name / file
        if not path.is_file():
            raise model.ModelError(f"{path} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.size == 0 or not np.all(np.isfinite(data)):
            raise model.ModelError(f"{path} is empty or has undefined points")
        return data


def amplifier(runs, folder, **params):
    """gm at VREF, tail current, the tail's start time and the FB sweep of
    one run of the amplifier deck."""
    runs.deck("ota", folder, **params)
    sweep = runs.table(folder, "ota_dc.txt")
    fb, current = sweep[:, 0], sweep[:, 1]
    gm = float(np.interp(VREF, fb, np.gradient(current, fb)))
    tail = float(abs(current[0]))
    start = runs.table(folder, "ota_start.txt")
    settled = abs(start[-1, 1])
    if settled < 0.5 * tail:
        raise model.ModelError(f"the tail did not start within the bias-start run ({folder})")
    bias_start = float(start[np.argmax(np.abs(start[:, 1]) >= 0.9 * settled), 0]) - 10e-9
    return gm, tail, bias_start, fb, current


def printed(log, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if match is None:
        raise model.ModelError(f"{name} is not in the run's output")
    return float(match.group(1))


def divider_run(runs):
    """FB over VOUT, total resistance and noise density at FB of the divider
    alone."""
    log = runs.deck("divider")
    return printed(log, "ratio"), TARGET / printed(log, "idiv"), printed(log, "onoise_spectrum")


@dataclasses.dataclass
class SupplyPoint:
    outputs: dict
    offset: model.OffsetCurve
    gm: float
    gm_mirror: float


def supply_point(runs, vin, ratio, r_divider):
    """Model output and gate level at each lane load at one VIN. The pass
    device gives the gate level for each load at VREF / ratio, the amplifier
    is held at those levels, and the loop is then closed on both curves with
    the core's own sinks on VOUT added to the load."""
    tag = f"{vin:.6g}".replace(".", "v")

    # Pass device
    folder = f"pass_supply_{tag}"
    runs.deck("pass_supply", folder, vin_dc=vin)
    grid = runs.table(folder, "pass_supply.txt")
    if grid.shape[0] % PASS_OUTPUTS.size:
        raise model.ModelError(f"the pass sweep at {vin:g} V is not a full grid")
    gates = grid[:grid.shape[0] // PASS_OUTPUTS.size, 0]
    if not np.allclose(grid[:, 0].reshape(PASS_OUTPUTS.size, -1), gates):
        raise model.ModelError(f"the pass sweep at {vin:g} V is not the expected grid")
    passes = model.PassCurve(gates, PASS_OUTPUTS, grid[:, 1].reshape(PASS_OUTPUTS.size, -1))

    # Amplifier held at each load's gate level
    start = VREF / ratio
    levels = {name: passes.gate(lane + start / r_divider, start) for name, lane in LANE_LOADS.items()}
    folder = f"balance_{tag}"
    runs.deck("balance", folder, vin_dc=vin,
              **{f"gate_{name}": f"{level:.6f}" for name, level in levels.items()})
    balances = {}
    for name in LANE_LOADS:
        sweep = runs.table(folder, f"balance_{name}.txt")
        balances[name] = model.balance(sweep[:, 0], sweep[:, 1])
    offset = model.OffsetCurve([levels[name] for name in LANE_LOADS],
                               [balances[name][0] - VREF for name in LANE_LOADS])
    sinks = runs.table(folder, "balance_vout.txt")
    gm_mirror = 1 / float(runs.table(folder, "balance_diode.txt")[0, 1])

    # Loop closed on both curves
    outputs = {}
    for name, lane in LANE_LOADS.items():
        def load(vout, lane=lane):
            return lane + float(np.interp(vout, sinks[:, 0], -sinks[:, 1])) + vout / r_divider
        outputs[name] = model.regulated_vout(VREF, ratio, offset, passes.gate, load, start)
    return SupplyPoint(outputs, offset, balances["typical"][1], gm_mirror)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cutwake.model_bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vccd", type=float, default=os.environ.get("SIGNOFF_VCCD"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--wake-corners", default="tt",
                        help="corners at which the transistor wake-up is run, with commas, or all")
    parser.add_argument("--budget", action="store_true",
                        help="run only the block runs of the output error budget")
    arguments = parser.parse_args(argv)
    if None in (arguments.dir, arguments.header, arguments.netlist, arguments.temp, arguments.vdd,
                arguments.vccd, arguments.corner):
        parser.error("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP, SIGNOFF_VDD, "
                     "SIGNOFF_VCCD and SIGNOFF_CORNER are needed")
    try:
        if arguments.budget:
            error_budget(arguments)
        else:
            run(arguments)
    except (model.ModelError, spicedeck.DeckError, measure.MeasureError,
            rawfile.RawFileError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


def _setup(arguments):
    header = Path(arguments.header).resolve()
    netlist = Path(arguments.netlist).resolve()
    return Runs(str(header), str(netlist), arguments.dir), netlist.read_text(), header.read_text()


def error_budget(arguments):
    runs, netlist_text, header_text = _setup(arguments)
    core = core_structure(netlist_text)
    upper, lower = divider_structure(netlist_text)
    avt_n = kit_parameter(header_text, "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5")
    avt_p = kit_parameter(header_text, "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5")
    match_r = kit_parameter(header_text, "sw_mm_sky130_fd_pr__res_high_po")

    # Model outputs at the corner's supply and at the line ends
    ratio, r_divider, _ = divider_run(runs)
    supplies = sorted({round(arguments.vdd, 6), *LINE_ENDS})
    points = {vin: supply_point(runs, vin, ratio, r_divider) for vin in supplies}
    typical = points[round(arguments.vdd, 6)]
    vout, gate = typical.outputs["typical"]
    line = [points[vin].outputs["typical"][0] for vin in LINE_ENDS]
    load = [typical.outputs[name][0] for name in ("idle", "full")]

    # Random terms
    offset = model.offset_sigma(typical.gm, typical.gm_mirror,
                                model.pelgrom_sigma(avt_n, core["pair"]["fb"]),
                                model.pelgrom_sigma(avt_p, core["mirror"]["xota_diode"]))
    divider = model.divider_sigma(TARGET, (1 - ratio) * r_divider, ratio * r_divider,
                                  series_sigma(upper, match_r), series_sigma(lower, match_r))
    result = model.budget(TARGET, vout, line, load, 1 / ratio, offset, divider)

    say("schematic_divider_ratio", ratio)
    say("model_gate_v", gate)
    say("extracted_gm1_us", typical.gm * 1e6)
    say("extracted_gm_mirror_us", typical.gm_mirror * 1e6)
    say("extracted_offset_systematic_mv", typical.offset(gate) * 1e3)
    say("model_vout_v", vout)
    say("model_offset_sigma_mv", offset * 1e3)
    say("model_divider_sigma_mv", divider * 1e3)
    say("model_systematic_mv", result.systematic * 1e3)
    say("model_line_mv", result.line * 1e3)
    say("model_load_mv", result.load * 1e3)
    say("model_random_3sigma_mv", result.random_3sigma * 1e3)
    say("model_budget_mv", result.total * 1e3)


def run(arguments):
    runs, netlist_text, _ = _setup(arguments)
    core = core_structure(netlist_text)

    # Kit devices
    shunt = core["rz_shunt"] or core["rz"]
    log = runs.deck("devices", rz_w=core["rz"][0], rz_l=core["rz"][1], shunt_w=shunt[0],
                    shunt_l=shunt[1], cap_w=core["mim"][0], cap_l=core["mim"][1])
    rz, c_unit = printed(log, "rz"), printed(log, "cunit")
    rz_boost = model.parallel(rz, printed(log, "rshunt")) if core["rz_shunt"] else rz
    cs, cp = core["cs_units"] * c_unit, core["cp_units"] * c_unit

    # Divider
    ratio, r_divider, density = divider_run(runs)
    expected = model.resistor_density(ratio * (1 - ratio) * r_divider, arguments.temp)

    # Awake output, the model's own against transistors
    typical = supply_point(runs, arguments.vdd, ratio, r_divider)
    vout_model, vgate = typical.outputs["typical"]
    log = runs.deck("awake", iload=WAKE_LOAD)
    vout_transistor = printed(log, "v(vout)")
    say("model_vout_v", vout_model)
    say("extracted_vout_v", vout_transistor)
    say("model_vout_error_mv", (vout_model - vout_transistor) * 1e3)
    say("model_gate_v", vgate)
    say("extracted_gate_v", printed(log, "v(xdut.gate)"))

    # Amplifier with its output held at the awake gate level
    gm, tail, bias_start, fb, current = amplifier(runs, "ota", vgate=vgate)
    linear = np.abs(current) < 0.5 * tail
    if linear.sum() < 5 or np.any(np.diff(current[linear]) <= 0):
        raise model.ModelError("the amplifier current is not monotonic in FB near balance")
    zero = float(np.interp(0.0, current[linear], fb[linear]))
    diode = runs.table("ota", "ota_diode.txt")
    gm_mirror = 1 / float(diode[0, 1])

    # Sinks on VOUT while split
    runs.deck("ota", "ota_split", vgate=vgate, split=1)
    split_sinks = runs.table("ota_split", "ota_vout.txt")

    # Pass device and lane
    runs.deck("pass", vgate=vgate, iload=WAKE_LOAD)
    grid = runs.table("pass", "pass_dc.txt")
    gates = np.unique(np.round(grid[:, 0], 6))
    if grid.shape[0] % gates.size:
        raise model.ModelError("the pass sweep is not a full grid")
    outputs = np.round(np.arange(0, 1.9 + 1e-9, 0.1), 6)
    if gates.size * outputs.size != grid.shape[0]:
        raise model.ModelError("the pass sweep is not the expected grid")
    pass_table = RegularGridInterpolator((gates, outputs), grid[:, 1].reshape(outputs.size, gates.size).T,
                                         bounds_error=False, fill_value=None)
    lane = runs.table("pass", "lane_dc.txt")
    gate_ac = runs.table("pass", "pass_gate.txt")
    c_gate = abs(float(gate_ac[0, 2])) / (2 * math.pi * float(gate_ac[0, 0]))

    say("extracted_gm1_us", gm * 1e6)
    say("extracted_gm_mirror_us", gm_mirror * 1e6)
    say("extracted_tail_ua", tail * 1e6)
    say("extracted_offset_systematic_mv", (zero - VREF) * 1e3)
    say("extracted_bias_start_ns", bias_start * 1e9)
    say("extracted_cs_pf", cs * 1e12)
    say("extracted_cp_pf", cp * 1e12)
    say("extracted_rz_kohm", rz * 1e-3)
    say("extracted_rz_boost_kohm", rz_boost * 1e-3)
    say("schematic_pass_c_gate_pf", c_gate * 1e12)
    say("model_divider_noise_ratio", density / expected)

    # Output noise
    log = runs.deck("noise", iload=WAKE_LOAD)
    noise_check(log)
    spectrum = runs.table("noise", "noise_spectrum.txt")
    total = model.integrated_noise(spectrum[:, 0], spectrum[:, 1], *NOISE_BAND)
    say("model_noise_uv", total * 1e6)
    say("model_noise_1khz_nv", float(np.interp(1e3, spectrum[:, 0], spectrum[:, 1])) * 1e9)

    # Wake-up timing from EN
    constants = sequencer_constants()
    timing = wake_bench_timing()

    def from_en(edges, cycles):
        return model.release_time(timing["en_time"], timing["first_edge"], timing["period"], edges, cycles)

    hold = min(max(timing["hold"], constants["HOLD_MIN"]), constants["HOLD_MAX"])
    edge_wait = from_en(1, 0)
    synchronised = from_en(SYNC_EDGES, 0)
    release = from_en(SYNC_EDGES, constants["PREBIAS_CYCLES"])
    restore = from_en(SYNC_EDGES, hold)
    bias_wait = max(bias_start - release, 0.0)

    # Pre-bias state at its end, from EN
    log = runs.deck("prebias", tpd=synchronised, tprebias=release - synchronised)
    gate_start, vout_start = printed(log, "vgate_pre"), printed(log, "vout_pre")
    say("extracted_gate_prebias_v", gate_start)

    def load_current(vout):
        return (float(np.interp(vout, lane[:, 0], -lane[:, 1]))
                + float(np.interp(vout, split_sinks[:, 0], -split_sinks[:, 1]))
                + vout / r_divider)

    loop = model.SplitLoop(tail=tail, gm=gm, vref=zero, beta=ratio, rz=rz, cs=cs + core["c_y"],
                           cp=cp, c_gate=c_gate + core["c_gate"] + C_WIRE_GATE,
                           c_out=WAKE_CLOAD + C_WIRE_VOUT, pass_current=pass_table,
                           load_current=load_current)
    phases = model.wake(loop, gate_start, vout_start, WAKE_SPAN)
    wake_time = release + bias_wait + phases.total
    if restore < wake_time:
        raise model.ModelError("restore comes before the wake-up settles, which the model does not cover")
    say("model_sync_ns", synchronised * 1e9)
    say("model_first_edge_ns", edge_wait * 1e9)
    say("model_prebias_ns", (release - synchronised) * 1e9)
    say("model_bias_wait_ns", bias_wait * 1e9)
    say("model_dead_ns", phases.dead * 1e9)
    say("model_slew_ns", phases.slew * 1e9)
    say("model_settle_ns", phases.settle * 1e9)
    say("model_restore_us", restore * 1e6)
    say("model_slew_v_per_us", loop.slew_rate() * 1e-6)
    say("model_vout_final", phases.final)
    say("model_overshoot_mv", (phases.peak - phases.final) * 1e3)
    say("model_wake_us", wake_time * 1e6)

    # Boost mode: boosted amplifier, shorter pre-bias, release by the window
    gm_boost, tail_boost, bias_start_boost, *_ = amplifier(runs, "ota_boost", vgate=vgate, boost=1)
    release_boost = from_en(SYNC_EDGES, constants["PREBIAS_BOOST"])
    bias_wait_boost = max(bias_start_boost - release_boost, 0.0)
    log = runs.deck("prebias", "prebias_boost", boost=1, tpd=synchronised,
                    tprebias=release_boost - synchronised)
    gate_boost, vout_boost = printed(log, "vgate_pre"), printed(log, "vout_pre")

    folder = runs.folder / "window"
    log = spicedeck.run(WINDOW_DECK, runs.header, runs.netlist, folder, "window", {})
    release_level = printed(log, "release_threshold_pct") / 100 * TARGET
    release_delay = printed(log, "release_delay_ns") * 1e-9

    boosted = dataclasses.replace(loop, tail=tail_boost, gm=gm_boost, rz=rz_boost)
    boost_phases = model.boosted_wake(boosted, loop, release_level, release_delay,
                                      gate_boost, vout_boost, WAKE_SPAN)
    boost_wake = release_boost + bias_wait_boost + boost_phases.total
    say("extracted_boost_tail_ua", tail_boost * 1e6)
    say("extracted_boost_gm1_us", gm_boost * 1e6)
    say("extracted_gate_prebias_boost_v", gate_boost)
    say("schematic_release_v", release_level)
    say("schematic_release_delay_ns", release_delay * 1e9)
    say("model_boost_prebias_ns", (release_boost - synchronised) * 1e9)
    say("model_boost_bias_wait_ns", bias_wait_boost * 1e9)
    say("model_boost_dead_ns", boost_phases.dead * 1e9)
    say("model_boost_slew_ns", boost_phases.slew * 1e9)
    say("model_boost_settle_ns", boost_phases.settle * 1e9)
    say("model_boost_slew_v_per_us", boosted.slew_rate() * 1e-6)
    say("model_boost_overshoot_mv", (boost_phases.peak - boost_phases.final) * 1e3)
    say("model_boost_wake_us", boost_wake * 1e6)
    if arguments.wake_corners != "all" and arguments.corner not in arguments.wake_corners.split(","):
        return

    transistor = transistor_wake(runs, arguments.vccd, boost=0)
    say("extracted_wake_us", transistor * 1e6)
    say("wake_error_pct", 100 * abs(wake_time - transistor) / transistor)
    transistor = transistor_wake(runs, arguments.vccd, boost=1)
    say("extracted_boost_wake_us", transistor * 1e6)
    say("boost_wake_error_pct", 100 * abs(boost_wake - transistor) / transistor)


def noise_check(log):
    """The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which
    integrates to an undefined contribution and lowers the total. A device
    with no current integrates to an undefined zero, which is harmless. The
    two are told apart by the squares of the defined contributions, which
    must add up to the total (printed as model_noise_balance). The divider's
    res_high_po units must make noise, and KLU breaks .noise."""
    if "SPARSE" not in log or re.search(r"\bKLU\b", log):
        raise model.ModelError("the noise run did not use the SPARSE solver")
    total, squares, divider = None, 0.0, 0.0
    for name, value in re.findall(r"^onoise_total(\S*) = (\S+)", log, re.M):
        if name == "":
            total = float(value)
            continue
        last = name.split(".")[-1]
        if last.startswith("msky130") or last in ("rbody", "rhead"):
            number = float(value)
            if math.isfinite(number):
                if number < 0:
                    raise model.ModelError(f"negative noise from {name}")
                squares += number ** 2
                if last == "rbody" and ".xdiv." in name:
                    divider += number
    if total is None or not math.isfinite(total) or total <= 0:
        raise model.ModelError("the noise run gave no total")
    if divider <= 0:
        raise model.ModelError("the divider's res_high_po units give no noise")
    say("model_noise_balance", math.sqrt(squares) / total)


def transistor_wake(runs, vccd, boost):
    folder = runs.folder / f"wake_boost_{boost}"
    params = {"iload": WAKE_LOAD, "cload": WAKE_CLOAD, "boost": boost}
    if boost:
        params["tstop"] = BOOST_RECORD
    spicedeck.run(WAKE_DECK, runs.header, runs.netlist, folder, "wake", params)
    plot = rawfile.plot(folder / "wake.raw", "Transient")
    time, vout = plot["time"], plot["v(vout)"]
    start = measure.crossing(time, plot["v(en)"], vccd / 2, "rise")
    final = measure.final_value(time, vout, post.FINAL_WINDOW, post.FINAL_FLATNESS)
    return measure.settling_time(time, vout, start, final, measure.SETTLE_BAND)


if __name__ == "__main__":
    sys.exit(main())
