# ---------------------------------------------------------------------------
# test_model.py    Model equations, netlist reading and deck assembly
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from cutwake import model, model_bench, spicedeck

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# Error budget
# ---------------------------------------------------------------------------

def test_predicted_vout_known_answer():
    assert model.predicted_vout(1.2, 2 / 3, 0.0) == pytest.approx(1.8)
    # FB one unit low: 23 of 36 units below it
    assert model.predicted_vout(1.2, 23 / 36, 0.0) == pytest.approx(1.878261, abs=1e-6)
    assert model.predicted_vout(1.2, 2 / 3, 2e-3) == pytest.approx(1.803)


def test_balance_of_a_linear_amplifier():
    fb = np.linspace(1.16, 1.24, 41)
    fb_zero, gm = model.balance(fb, 180e-6 * (fb - 1.2031))
    assert fb_zero == pytest.approx(1.2031, abs=1e-9)
    assert gm == pytest.approx(180e-6)


def test_balance_refuses_no_crossing_falling_double_or_undefined():
    fb = np.linspace(1.16, 1.24, 41)
    with pytest.raises(model.ModelError):
        model.balance(fb, 180e-6 * (fb - 1.3))
    with pytest.raises(model.ModelError):
        model.balance(fb, -180e-6 * (fb - 1.2))
    with pytest.raises(model.ModelError):
        model.balance(fb, 1e-3 * (fb - 1.18) * (fb - 1.22))
    current = 180e-6 * (fb - 1.2)
    current[3] = np.nan
    with pytest.raises(model.ModelError):
        model.balance(fb, current)
    with pytest.raises(model.ModelError):
        model.balance(fb[:10], current[:12])


def test_offset_curve_takes_levels_in_either_order():
    rising = model.OffsetCurve([1.6, 2.2, 2.6], [1.0e-3, 2.0e-3, 3.0e-3])
    falling = model.OffsetCurve([2.6, 1.6, 2.2], [3.0e-3, 1.0e-3, 2.0e-3])
    for curve in (rising, falling):
        assert curve(1.9) == pytest.approx(1.5e-3)
        assert curve(2.6) == pytest.approx(3.0e-3)
        assert curve(1.59) == pytest.approx(1.0e-3 - 0.01 / 600)
    with pytest.raises(model.ModelError):
        rising(1.5)
    with pytest.raises(model.ModelError):
        model.OffsetCurve([2.2, 2.2], [0.0, 0.0])
    with pytest.raises(model.ModelError):
        model.OffsetCurve([1.6, 2.2], [0.0, np.nan])


def _exponential_pass(gates, outputs):
    # 0.1 V a decade of e, 2 % more current for 0.2 V more VOUT
    return 1e-9 * np.exp((3.0 - gates[None, :]) / 0.1) * (1 + 0.1 * (outputs[:, None] - 1.8))


def test_pass_curve_inverts_the_current():
    gates = np.round(np.arange(0.8, 3.6 + 1e-9, 0.02), 6)
    outputs = np.array([1.6, 1.7, 1.8, 1.9, 2.0])
    passes = model.PassCurve(gates, outputs, _exponential_pass(gates, outputs))
    assert passes.gate(1e-3, 1.8) == pytest.approx(3.0 - 0.1 * math.log(1e6), abs=1e-9)
    assert passes.gate(1e-3, 1.9) == pytest.approx(3.0 - 0.1 * math.log(1e6 / 1.01), abs=1e-9)
    assert passes.gate(20e-3, 1.85) == pytest.approx(3.0 - 0.1 * math.log(2e7 / 1.005), abs=1e-5)


def test_pass_curve_refuses_what_it_cannot_carry_or_read():
    gates = np.round(np.arange(0.8, 3.6 + 1e-9, 0.02), 6)
    outputs = np.array([1.6, 1.7, 1.8, 1.9, 2.0])
    current = _exponential_pass(gates, outputs)
    passes = model.PassCurve(gates, outputs, current)
    with pytest.raises(model.ModelError):
        passes.gate(100.0, 1.8)
    with pytest.raises(model.ModelError):
        passes.gate(1e-3, 2.1)
    with pytest.raises(model.ModelError):
        passes.gate(0.0, 1.8)
    with pytest.raises(model.ModelError):
        model.PassCurve(gates, outputs, current[:, :-1])
    current[2, 40] = np.nan
    with pytest.raises(model.ModelError):
        model.PassCurve(gates, outputs, current)


def test_regulated_vout_known_answer():
    # gate 2.5 V less 1 V for each 10 mA, balance 2 mV high at 2.4 V and
    # 1/400 of the gate level's change
    def pass_gate(current, _vout):
        return 2.5 - current / 10e-3

    def offset(gate):
        return 2e-3 + (gate - 2.4) / 400

    def load(vout):
        return 1e-3 + vout / 90e3

    vout, gate = model.regulated_vout(1.2, 2 / 3, offset, pass_gate, load, 1.8)
    assert vout == pytest.approx(1.803 / (1 + 1 / 240e3), abs=1e-9)
    assert gate == pytest.approx(2.4 - vout / 900, abs=1e-9)


def test_regulated_vout_refuses_a_loop_that_runs_away():
    with pytest.raises(model.ModelError):
        model.regulated_vout(1.2, 2 / 3, lambda gate: gate, lambda current, vout: vout, lambda vout: 1e-3, 1.8)


def test_budget_from_model_outputs_picks_the_swings_in_either_order():
    def output(lane, vin):
        vout, _ = model.regulated_vout(1.2, 2 / 3, lambda gate: (gate - 2.4) / 400 + (vin - 3.3) * 1e-4,
                                       lambda current, _vout: 2.5 - current / 10e-3,
                                       lambda vout: lane + vout / 90e3, 1.8)
        return vout

    line = [output(1e-3, 3.0), output(1e-3, 3.6)]
    load = [output(0.0, 3.3), output(20e-3, 3.3)]
    forward = model.budget(1.8, output(1e-3, 3.3), line, load, 1.5, 1e-3, 0.5e-3)
    backward = model.budget(1.8, output(1e-3, 3.3), line[::-1], load[::-1], 1.5, 1e-3, 0.5e-3)
    assert forward.line == pytest.approx(1.5 * 0.6e-4, rel=1e-3)
    assert forward.load == pytest.approx(1.5 * 2.0 / 400, rel=1e-3)
    assert backward.total == pytest.approx(forward.total)


def test_pelgrom_sigma_of_four_units():
    assert model.pelgrom_sigma(8.2e-3, [50, 50, 50, 50]) == pytest.approx(8.2e-3 / math.sqrt(200))


def test_offset_sigma_weights_the_mirror_by_its_gm():
    alone = model.offset_sigma(1e-4, 0.0, 1e-3, 5e-3)
    half = model.offset_sigma(1e-4, 0.5e-4, 1e-3, 1e-3)
    assert alone == pytest.approx(math.sqrt(2) * 1e-3)
    assert half == pytest.approx(math.sqrt(2 * 1e-6 + 2 * 0.25e-6))


def test_divider_sigma_known_answer():
    # VOUT 1.8 V from 1.2 V: d(VOUT) = VOUT / 3 for a relative change of 1
    assert model.divider_sigma(1.8, 1.0, 2.0, 1e-3, 0.0) == pytest.approx(0.6e-3)
    assert model.divider_sigma(1.8, 1.0, 2.0, 3e-3, 4e-3) == pytest.approx(0.6 * 5e-3)


def test_budget_adds_swings_in_either_order():
    rising = model.budget(1.8, 1.801, [1.800, 1.802], [1.803, 1.799], 1.5, 1e-3, 0.5e-3)
    falling = model.budget(1.8, 1.801, [1.802, 1.800], [1.799, 1.803], 1.5, 1e-3, 0.5e-3)
    expected = 1e-3 + 2e-3 + 4e-3 + 3 * math.hypot(1.5e-3, 0.5e-3)
    assert rising.total == pytest.approx(expected)
    assert falling.total == pytest.approx(expected)


def test_budget_takes_a_low_output_as_an_error():
    low = model.budget(1.8, 1.7, [1.7], [1.7], 1.5, 0.0, 0.0)
    assert low.total == pytest.approx(0.1)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_integrated_noise_of_a_flat_density():
    frequency = np.logspace(1, 6, 101)
    density = np.full_like(frequency, 100e-9)
    expected = 100e-9 * math.sqrt(1e6 - 10)
    assert model.integrated_noise(frequency, density, 10, 1e6) == pytest.approx(expected, rel=1e-6)


def test_integrated_noise_refuses_a_short_or_bad_spectrum():
    frequency = np.logspace(1, 5, 41)
    with pytest.raises(model.ModelError):
        model.integrated_noise(frequency, np.ones_like(frequency), 10, 1e6)
    frequency = np.logspace(1, 6, 51)
    density = np.ones_like(frequency)
    density[7] = np.nan
    with pytest.raises(model.ModelError):
        model.integrated_noise(frequency, density, 10, 1e6)
    density[7] = -1
    with pytest.raises(model.ModelError):
        model.integrated_noise(frequency, density, 10, 1e6)


def test_resistor_density_known_answer():
    assert model.resistor_density(1e3, 26.85) == pytest.approx(4.0707e-9, rel=1e-4)


def _noise_log(entries, solver="SPARSE 1.3"):
    lines = [f"Using {solver} as Direct Linear Solver"]
    lines += [f"onoise_total{name} = {value}" for name, value in entries]
    return "\n".join(lines) + "\n"


def test_noise_check_balances_and_skips_zero_devices(capsys):
    entries = [("", 5e-6), ("_r.xdut.xdiv.xrtop.rbody", 3e-6),
               (".m.xdut.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5", 4e-6),
               (".m.xdut.xcore.x2.msky130_fd_pr__nfet_g5v0d10v5", "-nan"),
               (".m.xdut.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5.id", 4e-6)]
    model_bench.noise_check(_noise_log(entries))
    assert "model_noise_balance = 1" in capsys.readouterr().out


def test_noise_check_shows_a_hidden_negative_device(capsys):
    # a device whose negative density integrates to nan leaves the total low
    entries = [("", 4e-6), ("_r.xdut.xdiv.xrtop.rbody", 3e-6),
               (".m.xdut.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5", 4e-6),
               (".m.xdut.xcore.x2.msky130_fd_pr__nfet_g5v0d10v5", "-nan")]
    model_bench.noise_check(_noise_log(entries))
    assert "model_noise_balance = 1.25" in capsys.readouterr().out


def test_noise_check_refuses_klu_negative_and_silent_divider():
    good = [("", 5e-6), ("_r.xdut.xdiv.xrtop.rbody", 3e-6),
            (".m.xdut.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5", 4e-6)]
    with pytest.raises(model.ModelError):
        model_bench.noise_check(_noise_log(good, solver="KLU"))
    with pytest.raises(model.ModelError):
        model_bench.noise_check(_noise_log(good + [(".m.xdut.x3.msky130_fd_pr__pfet_g5v0d10v5", -1e-7)]))
    with pytest.raises(model.ModelError):
        model_bench.noise_check(_noise_log([("", 4e-6), (".m.xdut.x1.msky130_fd_pr__nfet_g5v0d10v5", 4e-6)]))
    with pytest.raises(model.ModelError):
        model_bench.noise_check(_noise_log([("_r.xdut.xdiv.xrtop.rbody", 3e-6)]))
    with pytest.raises(model.ModelError):
        model_bench.noise_check(_noise_log([("", 4e-6), ("_r.xdut.xdiv.xrtop.rbody", "-nan"),
                                            (".m.xdut.x1.msky130_fd_pr__nfet_g5v0d10v5", 4e-6)]))


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

def test_release_time_counts_edges_after_en():
    # EN at 200.5 ns, edges at 5.5 + 20 k ns: first edge 205.5, third 245.5
    assert model.release_time(200.5e-9, 5.5e-9, 20e-9, 3, 0) == pytest.approx(45e-9)
    assert model.release_time(200.5e-9, 5.5e-9, 20e-9, 3, 15) == pytest.approx(345e-9)
    assert model.release_time(206e-9, 5.5e-9, 20e-9, 3, 15) == pytest.approx(359.5e-9)


def test_wake_refuses_a_loop_that_never_settles():
    loop = _linear_loop(20e-6, 6e-12)
    with pytest.raises(model.ModelError):
        model.wake(loop, 2.3, 0.0, 0.3e-6)


def _linear_loop(tail, cs):
    gates = np.linspace(0.0, 3.3, 34)
    outputs = np.linspace(0.0, 1.9, 20)
    # pass current rises 10 mA per volt as the gate falls below 2.5 V
    current = np.clip((2.5 - gates) * 10e-3, 0.0, None)[:, None] * np.ones(outputs.size)[None, :]
    table = RegularGridInterpolator((gates, outputs), current, bounds_error=False, fill_value=None)
    return model.SplitLoop(tail=tail, gm=200e-6, vref=1.2, beta=2 / 3, rz=2.5e3, cs=cs, cp=0.0,
                           c_gate=1e-12, c_out=200e-12, pass_current=table,
                           load_current=lambda vout: 1e-3 + vout / 90e3)


def test_wake_slews_at_tail_over_cs():
    loop = _linear_loop(20e-6, 6e-12)
    phases = model.wake(loop, 2.3, 0.0, 3e-6)
    assert phases.final == pytest.approx(1.8, abs=2e-3)
    slewed = 1.8 - loop.tail / (loop.gm * loop.beta) - 0.036
    assert phases.slew == pytest.approx(slewed / (20e-6 / 6e-12), rel=0.1)


def test_wake_is_slower_with_twice_cs():
    fast = model.wake(_linear_loop(20e-6, 6e-12), 2.3, 0.0, 3e-6)
    slow = model.wake(_linear_loop(20e-6, 12e-12), 2.3, 0.0, 4e-6)
    assert slow.slew == pytest.approx(2 * fast.slew, rel=0.1)


def test_boosted_wake_slews_at_the_boosted_rate_up_to_release():
    loop = _linear_loop(20e-6, 6e-12)
    boosted = _linear_loop(80e-6, 6e-12)
    phases = model.boosted_wake(boosted, loop, 1.2, 0.0, 2.3, 0.0, 3e-6)
    assert phases.final == pytest.approx(1.8, abs=2e-3)
    # 2 % of final is reached in the dead time, then 1.2 V at four times the rate
    assert phases.slew == pytest.approx((1.2 - 0.036) / (80e-6 / 6e-12), rel=0.1)
    normal = model.wake(loop, 2.3, 0.0, 3e-6)
    assert phases.total < 0.7 * normal.total


def test_boosted_wake_counts_the_release_delay():
    loop, boosted = _linear_loop(20e-6, 6e-12), _linear_loop(80e-6, 6e-12)
    prompt = model.boosted_wake(boosted, loop, 1.2, 0.0, 2.3, 0.0, 3e-6)
    late = model.boosted_wake(boosted, loop, 1.2, 20e-9, 2.3, 0.0, 3e-6)
    assert late.slew == pytest.approx(prompt.slew + 20e-9, abs=1e-9)


def test_boosted_wake_refuses_a_release_level_never_reached():
    loop, boosted = _linear_loop(20e-6, 6e-12), _linear_loop(80e-6, 6e-12)
    with pytest.raises(model.ModelError):
        model.boosted_wake(boosted, loop, 1.9, 0.0, 2.3, 0.0, 3e-6)


# ---------------------------------------------------------------------------
# Netlist reading and deck assembly
# ---------------------------------------------------------------------------

def test_core_structure_of_a_small_netlist():
    core = model_bench.core_structure((CASES / "model_core.spice").read_text())
    assert core["cs_units"] == 2 and core["cp_units"] == 3
    assert core["rz"] == (2.0, 14.5)
    assert core["pair"]["fb"] == [50.0, 50.0] and core["mirror"]["xota_diode"] == [90.0, 90.0]
    assert core["c_y"] == pytest.approx(3e-15) and core["c_gate"] == pytest.approx(5e-15)


SHUNT = """X20 GATE xmiller_rzb VSS sky130_fd_pr__res_high_po w=2 l=14.5
X21 xmiller_rzb BOOST_ON y VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X22 y xmiller_boost_n xmiller_rzb VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5
X23 xmiller_boost_n BOOST_ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends cutwake_core"""


def test_core_structure_finds_rz_with_and_without_its_shunt():
    text = (CASES / "model_core.spice").read_text()
    plain = model_bench.core_structure(text)
    shunted = model_bench.core_structure(text.replace(".ends cutwake_core", SHUNT))
    assert plain["rz"] == shunted["rz"] == (2.0, 14.5)
    assert plain["rz_shunt"] is None and shunted["rz_shunt"] == (2.0, 14.5)
    # the shunt written ahead of RZ, with its nets the other way round
    shunt_first = SHUNT.replace("X20 GATE xmiller_rzb", "X20 xmiller_rzb GATE").replace(".ends cutwake_core", "")
    first = model_bench.core_structure(text.replace("X8 GATE y VSS", shunt_first + "X8 GATE y VSS"))
    assert first["rz"] == first["rz_shunt"] == (2.0, 14.5)


def test_core_structure_refuses_a_stray_resistor_on_gate():
    text = (CASES / "model_core.spice").read_text()
    unswitched = SHUNT.replace("BOOST_ON y VSS", "BOOST_ON q VSS").replace("y xmiller_boost_n", "q xmiller_boost_n")
    with pytest.raises(model.ModelError):
        model_bench.core_structure(text.replace(".ends cutwake_core", unswitched))
    twice = SHUNT.replace("X20 GATE", "X24 GATE xmiller_rzb VSS sky130_fd_pr__res_high_po w=2 l=14.5\nX20 GATE")
    with pytest.raises(model.ModelError):
        model_bench.core_structure(text.replace(".ends cutwake_core", twice))


def test_parallel_halves_two_equal_resistors():
    assert model.parallel(2.5e3, 2.5e3) == pytest.approx(1.25e3)
    assert model.parallel(2.5e3) == pytest.approx(2.5e3)


def test_core_structure_refuses_mim_units_of_two_sizes():
    text = (CASES / "model_core.spice").read_text().replace(
        "X13 a VOUT sky130_fd_pr__cap_mim_m3_1 l=17.5 w=35", "X13 a VOUT sky130_fd_pr__cap_mim_m3_1 l=35 w=35")
    with pytest.raises(model.ModelError):
        model_bench.core_structure(text)


def test_core_structure_refuses_a_core_without_cs():
    text = (CASES / "model_core.spice").read_text().replace("y VOUT sky130_fd_pr__cap_mim", "q VOUT sky130_fd_pr__cap_mim")
    with pytest.raises(model.ModelError):
        model_bench.core_structure(text)
    with pytest.raises(model.ModelError):
        model_bench.core_structure("* empty\n")


def test_divider_structure_and_series_sigma():
    upper, lower = model_bench.divider_structure((CASES / "model_core.spice").read_text())
    assert len(upper) == 12 and len(lower) == 24
    squares = 20.68 / 2.85
    assert sum(s for s, _ in upper) == pytest.approx(12 * squares)
    assert sum(s for s, _ in lower) == pytest.approx(24 * squares)
    sigma = model_bench.series_sigma(lower, 0.02)
    unit = 0.02 / math.sqrt(2.85 * 20.68)
    assert sigma == pytest.approx(unit / math.sqrt(24))


DIVIDER_OF_THREE = """
.subckt cutwake_divider VOUT FB VSS
XRTOP    VOUT   FB     VSS sky130_fd_pr__res_high_po w=2.85 l=262
XRMID    FB     LOWER  VSS sky130_fd_pr__res_high_po w=2.85 l=262
XRBOTTOM LOWER  VSS    VSS sky130_fd_pr__res_high_po w=2.85 l=200
.ends cutwake_divider
"""


def test_divider_structure_follows_the_string_however_units_are_written():
    upper, lower = model_bench.divider_structure(DIVIDER_OF_THREE)
    assert [s for s, _ in upper] == [pytest.approx(262 / 2.85)]
    assert [s for s, _ in lower] == [pytest.approx(262 / 2.85), pytest.approx(200 / 2.85)]
    reversed_text = DIVIDER_OF_THREE.replace("VOUT   FB", "FB   VOUT").replace("LOWER  VSS    VSS", "VSS  LOWER  VSS")
    assert model_bench.divider_structure(reversed_text) == (upper, lower)


def test_divider_structure_moves_with_the_fb_tap():
    text = (CASES / "model_core.spice").read_text()
    moved = text.replace("XR12 TAP  FB ", "XR12 TAP  N12 ").replace("XR13 FB   N13", "XR13 N12  FB  ") \
                .replace("XR14 N13 ", "XR14 FB  ")
    upper, lower = model_bench.divider_structure(moved)
    assert len(upper) == 13 and len(lower) == 23


def test_divider_structure_refuses_a_broken_or_branched_string():
    text = (CASES / "model_core.spice").read_text()
    with pytest.raises(model.ModelError):
        model_bench.divider_structure(text.replace("XR20 N19  N20", "XR20 N19  N99"))
    with pytest.raises(model.ModelError):
        model_bench.divider_structure(text.replace(".ends cutwake_divider",
                                                   "XR37 N05 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20.68\n"
                                                   ".ends cutwake_divider"))
    with pytest.raises(model.ModelError):
        model_bench.divider_structure(DIVIDER_OF_THREE.replace("VOUT   FB", "VOUT   TOP"))


def test_set_params_changes_only_defined_parameters():
    text = "title\n.param iload=1m cload=200p hold=68\n.end\n"
    changed = spicedeck.set_params(text, {"cload": 5e-11, "hold": 69})
    assert ".param iload=1m cload=5e-11 hold=69" in changed
    with pytest.raises(spicedeck.DeckError):
        spicedeck.set_params(text, {"vgate": 2.2})


def test_assemble_drops_the_cells_that_the_netlist_provides(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "top.spice").write_text(".subckt inner a b\nr1 a b 1k\n.ends\n.subckt top a\nx1 a 0 inner\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("a title\n.include cells/top.spice\nx0 n top\n.end\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt inner a b\nr9 a b 2k\n.ends\n")
    text = spicedeck.assemble(deck, "/header.spice", netlist, root=tmp_path)
    assert text.splitlines()[0] == "a title"
    assert "r1 a b 1k" not in text and ".subckt top a" in text
    with pytest.raises(spicedeck.DeckError):
        deck.write_text("a title\n.include cells/missing.spice\n.end\n")
        spicedeck.assemble(deck, "/header.spice", netlist, root=tmp_path)


def test_cosim_image_is_copied_beside_the_deck(tmp_path):
    source = tmp_path / "Clone.AbC" / "cutwake_seq.vvp"
    source.parent.mkdir()
    source.write_bytes(b"image")
    run = tmp_path / "run"
    run.mkdir()
    text = f'.model seq d_cosim simulation="ivlng" sim_args=["{source}"]\n'
    local = spicedeck.local_cosim(text, run)
    assert 'sim_args=["./cosim_cutwake_seq.vvp"]' in local
    assert local == local.lower()
    assert (run / "cosim_cutwake_seq.vvp").read_bytes() == b"image"
    with pytest.raises(spicedeck.DeckError):
        spicedeck.local_cosim(text.replace("Clone.AbC", "missing"), run)
