# ---------------------------------------------------------------------------
# test_post.py    Wake figures from synthetic records
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cutwake import post

VCCD = 1.8
VIN = 3.3
STEP = 1e-9


# Synthetic wake record

def _ramp(time, at, span):
    """0 before at, 1 after at + span, linear between."""
    return np.clip((time - at) / span, 0.0, 1.0)


def _record(end=3e-6, wakes=((0.2e-6, 0.6e-6, 0.030),), boost=True, rise_only=False):
    """Wake-ups given as (EN rise, BOOST_ON fall, VOUT's dip at that fall).

    VOUT ramps to 1.8 V in 0.3 us, SPLIT falls 0.2 us and PGOOD rises 0.25 us after EN. EN
    falls 0.2 us before the next wake-up, and VOUT is then pulled to ground.
    """
    time = np.arange(0.0, end + STEP / 2, STEP)
    waves = {name: np.zeros_like(time) for name in ("v(vout)", "v(en)", "v(pgood)", "v(split)", "v(boost_on)")}
    waves["v(split)"][:] = VCCD
    for index, (start, release, dip) in enumerate(wakes):
        stop = wakes[index + 1][0] - 0.2e-6 if index + 1 < len(wakes) else np.inf
        awake = (time >= start) & (time < stop)
        up = _ramp(time, start, 0.3e-6)
        down = _ramp(time, release, 20e-9) - _ramp(time, release + 20e-9, 200e-9)
        boost_on = _ramp(time, start + 50e-9, 1e-9)
        if not rise_only:
            boost_on -= _ramp(time, release - 0.5e-9, 1e-9)
        waves["v(en)"][awake] = VCCD
        waves["v(vout)"][awake] = (1.8 * up - dip * down)[awake] if boost else 1.8 * up[awake]
        waves["v(split)"][awake & (time >= start + 0.2e-6)] = 0.0
        waves["v(pgood)"][awake & (time >= start + 0.25e-6)] = VCCD
        waves["v(boost_on)"][awake] = VIN * boost_on[awake] if boost else 0.0
    waves["v(plate_a)"] = np.full_like(time, 1.2)
    waves["v(node_y)"] = np.full_like(time, 1.2)
    return time, waves


def _write_raw(folder, time, waves):
    names = ["time", *waves]
    lines = ["Title: synthetic wake", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    columns = [time, *waves.values()]
    for point in range(time.size):
        lines.append(f" {point}\t{columns[0][point]:.12e}")
        lines += [f"\t{column[point]:.12e}" for column in columns[1:]]
    (folder / "wake.raw").write_text("\n".join(lines) + "\n")


def _figures(tmp_path, capsys, **shape):
    _write_raw(tmp_path, *_record(**shape))
    assert post.main(["wake", "--dir", str(tmp_path), "--vccd", str(VCCD), "--vdd", str(VIN)]) == 0
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return figures, err


# Release fall

def test_release_fall_known_answer(tmp_path, capsys):
    figures, _ = _figures(tmp_path, capsys)
    assert float(figures["release_fall_mv"]) == pytest.approx(30.0, abs=0.1)
    assert float(figures["release_drawdown_mv"]) == pytest.approx(30.0, abs=0.1)
    assert float(figures["vout_final"]) == pytest.approx(1.8, abs=1e-6)


def test_release_fall_is_zero_when_vout_holds(tmp_path, capsys):
    figures, _ = _figures(tmp_path, capsys, wakes=((0.2e-6, 0.6e-6, -0.030),))
    assert float(figures["release_fall_mv"]) == 0.0
    # VOUT rises 30 mV in 20 ns and falls back 12 mV of it by the window's end
    assert float(figures["release_drawdown_mv"]) == pytest.approx(12.0, abs=0.1)


def test_release_fall_reads_the_last_wake_up(tmp_path, capsys):
    figures, _ = _figures(tmp_path, capsys, wakes=((0.2e-6, 0.6e-6, 0.080), (1.6e-6, 2.0e-6, 0.020)))
    assert float(figures["release_fall_mv"]) == pytest.approx(20.0, abs=0.1)


def test_count_mode_prints_no_release_fall(tmp_path, capsys):
    figures, _ = _figures(tmp_path, capsys, boost=False)
    assert "release_fall_mv" not in figures
    assert "release_drawdown_mv" not in figures
    assert "t_wake_us" in figures


def test_release_fall_swapped_edge_fails(tmp_path, capsys):
    figures, err = _figures(tmp_path, capsys, rise_only=True)
    assert figures["release_fall_mv"] == "failed"
    assert "never fell" in err and "swapped" in err


def test_record_ending_before_the_fall_fails(tmp_path, capsys):
    figures, err = _figures(tmp_path, capsys, end=0.55e-6)
    assert figures["release_fall_mv"] == "failed"
    assert "never fell" in err


def test_record_ending_inside_the_window_fails(tmp_path, capsys):
    figures, err = _figures(tmp_path, capsys, end=0.65e-6)
    assert figures["release_fall_mv"] == "failed"
    assert "less than 100 ns after the release" in err


def test_wake_needs_the_input_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit):
        post.main(["wake", "--dir", str(tmp_path), "--vccd", str(VCCD)])
