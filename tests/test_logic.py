# ---------------------------------------------------------------------------
# test_logic.py    Sequencer bench figures and the planted reset fault
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cutwake import logic

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
FAULT = ROOT / "tests" / "faults" / "pgood_no_reset.patch"


# Known answers

def test_results_known_answer():
    assert logic.read_results(CASES / "logic_results.xml") == {
        "wake_over_hold": False, "en_falls_in_each_phase": True, "hold_changed_while_running": True}


def test_tally_known_answer():
    tally = logic.read_tally(CASES / "logic_tally.tsv")
    assert tally["wake_over_hold"] == (2471, 2, True)
    assert len(tally) == 3


def test_bench_figures_known_answer():
    outcome = logic.read_results(CASES / "logic_results.xml")
    tally = logic.read_tally(CASES / "logic_tally.tsv")
    assert logic.bench_figures(outcome, tally) == (2, 2471 + 6717 + 5618)


def test_reset_log_known_answer():
    assert logic.read_reset_log((CASES / "logic_reset.log").read_text()) == 307


# Missing or garbled input

def test_missing_results(tmp_path):
    with pytest.raises(logic.LogicError, match="not written"):
        logic.read_results(tmp_path / "results.xml")


def test_truncated_results(tmp_path):
    text = (CASES / "logic_results.xml").read_text()
    (tmp_path / "results.xml").write_text(text[: len(text) // 2])
    with pytest.raises(logic.LogicError, match="cannot be read"):
        logic.read_results(tmp_path / "results.xml")


def test_results_with_no_test(tmp_path):
    (tmp_path / "results.xml").write_text('<testsuites name="cocotb tests"><testsuite name="cutwake_seq_tb" tests="0"/></testsuites>')
    with pytest.raises(logic.LogicError, match="no test"):
        logic.read_results(tmp_path / "results.xml")


def test_skipped_test(tmp_path):
    text = (CASES / "logic_results.xml").read_text()
    (tmp_path / "results.xml").write_text(text.replace('time="0.049"></testcase>', 'time="0.049"><skipped/></testcase>'))
    with pytest.raises(logic.LogicError, match="skipped"):
        logic.read_results(tmp_path / "results.xml")


@pytest.mark.parametrize("line", ["wake_over_hold\t2471\t2", "wake_over_hold\t2471\ttwo\t1", "wake_over_hold 2471 2 1",
                                  "wake_over_hold\t2\t2471\t1", "wake_over_hold\t2471\t2\t2"])
def test_garbled_tally(tmp_path, line):
    (tmp_path / "tally.tsv").write_text(line + "\n")
    with pytest.raises(logic.LogicError):
        logic.read_tally(tmp_path / "tally.tsv")


def test_empty_tally(tmp_path):
    (tmp_path / "tally.tsv").write_text("")
    with pytest.raises(logic.LogicError, match="empty"):
        logic.read_tally(tmp_path / "tally.tsv")


def test_untallied_test():
    outcome = logic.read_results(CASES / "logic_results.xml")
    tally = logic.read_tally(CASES / "logic_tally.tsv")
    del tally["hold_changed_while_running"]
    with pytest.raises(logic.LogicError, match="disagree"):
        logic.bench_figures(outcome, tally)


def test_unfinished_test():
    outcome = logic.read_results(CASES / "logic_results.xml")
    tally = logic.read_tally(CASES / "logic_tally.tsv")
    tally["en_falls_in_each_phase"] = (6000, 0, False)
    with pytest.raises(logic.LogicError, match="before its end"):
        logic.bench_figures(outcome, tally)


def test_failed_test_with_every_check_met():
    outcome = logic.read_results(CASES / "logic_results.xml")
    tally = logic.read_tally(CASES / "logic_tally.tsv")
    tally["wake_over_hold"] = (2471, 0, True)
    with pytest.raises(logic.LogicError, match="failed with 0"):
        logic.bench_figures(outcome, tally)


@pytest.mark.parametrize("cut", ["reset test done", "unknown_outputs", "reset_samples"])
def test_reset_log_missing_line(cut):
    text = "\n".join(line for line in (CASES / "logic_reset.log").read_text().splitlines() if not line.startswith(cut))
    with pytest.raises(logic.LogicError):
        logic.read_reset_log(text)


def test_reset_log_with_no_sample():
    text = (CASES / "logic_reset.log").read_text().replace("reset_samples = 178468", "reset_samples = 0")
    with pytest.raises(logic.LogicError, match="no output"):
        logic.read_reset_log(text)


# Whole runs

def figures(root, out):
    done = subprocess.run([sys.executable, "-m", "cutwake.logic", "--out", str(out)], cwd=root,
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        pytest.fail(f"the logic bench did not complete:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["failures", "checks", "unknown_outputs"]
    return {name: int(value) for name, value in (line.split(" = ") for line in lines)}


def test_sequencer_passes(tmp_path):
    result = figures(ROOT, tmp_path / "run")
    assert result["failures"] == 0
    assert result["checks"] > 10000
    assert result["unknown_outputs"] == 0


def test_planted_reset_fault_is_caught(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "project"
    for folder in ("rtl", "tb", "cutwake"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)
    result = figures(copy, tmp_path / "run")
    assert result["unknown_outputs"] > 0
    assert result["failures"] > 0
