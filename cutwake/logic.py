# ---------------------------------------------------------------------------
# logic.py    Sequencer cocotb bench and reset test figures
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT         = Path(__file__).resolve().parent.parent
RTL          = ROOT / "rtl" / "cutwake_seq.sv"
TB_DIR       = ROOT / "tb"
BENCH_MODULE = "cutwake_seq_tb"
RESET_TB     = TB_DIR / "cutwake_seq_reset_tb.sv"
RESET_TOP    = "cutwake_seq_reset_tb"
TOP          = "cutwake_seq"
TIMEOUT_S    = 600


class LogicError(Exception):
    pass


# ---------------------------------------------------------------------------
# Result parsers
# ---------------------------------------------------------------------------

def read_results(path):
    """Return {test name: passed} from cocotb's JUnit results file."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path} was not written")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LogicError(f"{path} cannot be read: {error}") from None
    outcome = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicError(f"{path} has a test case with no name")
        if case.find("skipped") is not None:
            raise LogicError(f"test {name} was skipped")
        if name in outcome:
            raise LogicError(f"test {name} is listed twice in {path}")
        outcome[name] = case.find("failure") is None and case.find("error") is None
    if not outcome:
        raise LogicError(f"{path} lists no test")
    return outcome


def read_tally(path):
    """Return {test name: (checks, failures, complete)} from the bench's tally."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path} was not written")
    tally = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 4 or not all(field.isdigit() for field in fields[1:]) or fields[3] not in ("0", "1"):
            raise LogicError(f"{path}:{number} cannot be read: {line!r}")
        name, checks, failures, complete = fields[0], int(fields[1]), int(fields[2]), fields[3] == "1"
        if name in tally:
            raise LogicError(f"test {name} is tallied twice in {path}")
        if failures > checks:
            raise LogicError(f"test {name} has more failures than checks")
        tally[name] = (checks, failures, complete)
    if not tally:
        raise LogicError(f"{path} is empty")
    return tally


def bench_figures(outcome, tally):
    """Return (failures, checks) over every test, or raise if a test did not finish."""
    if set(outcome) != set(tally):
        missing = sorted(set(outcome) ^ set(tally))
        raise LogicError(f"results and tally disagree on the tests: {', '.join(missing)}")
    failures = checks = 0
    for name, passed in outcome.items():
        test_checks, test_failures, complete = tally[name]
        if not complete:
            raise LogicError(f"test {name} stopped before its end")
        if passed != (test_failures == 0):
            raise LogicError(f"test {name} {'passed' if passed else 'failed'} with {test_failures} failed checks")
        if test_checks == 0:
            raise LogicError(f"test {name} made no check")
        failures += test_failures
        checks += test_checks
    return failures, checks


def read_reset_log(text):
    """Return the count of unknown outputs from the reset test's log."""
    values = {}
    for name in ("reset_samples", "unknown_outputs"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise LogicError(f"the reset test printed {name} {len(found)} times")
        values[name] = int(found[0])
    if not re.search(r"^reset test done$", text, re.MULTILINE):
        raise LogicError("the reset test did not reach its end")
    if values["reset_samples"] == 0:
        raise LogicError("the reset test sampled no output")
    return values["unknown_outputs"]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_bench(out):
    from cocotb_tools.runner import get_runner

    # Settings of the caller's shell (a test filter, X resolution) must not
    # reach the bench. Under pytest the runner would also exit on the first
    # failed test, before its figures are read.
    for name in [name for name in os.environ if name.startswith("COCOTB_") or name == "PYTEST_CURRENT_TEST"]:
        del os.environ[name]
    tally = out / "tally.tsv"
    tally.unlink(missing_ok=True)
    os.environ["LOGIC_TALLY"] = str(tally)
    os.environ["PYTHONDONTWRITEBYTECODE"] = "1"
    sys.path.insert(0, str(TB_DIR))

    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=out / "sim_build", always=True,
                 timescale=("1ns", "1ps"), log_file=out / "build.log")
    results = runner.test(test_module=BENCH_MODULE, hdl_toplevel=TOP, build_dir=out / "sim_build",
                          test_dir=out, results_xml=str(out / "results.xml"), seed=1,
                          log_file=out / "bench.log")
    return bench_figures(read_results(results), read_tally(tally))


def run_reset(out):
    image = out / "reset_tb.vvp"
    log = out / "reset.log"
    with log.open("w") as stream:
        for command in (["iverilog", "-g2012", "-s", RESET_TOP, "-o", str(image), str(RESET_TB), str(RTL)],
                        ["vvp", "-n", str(image)]):
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=out, timeout=TIMEOUT_S)
            if done.returncode != 0:
                raise LogicError(f"{command[0]} exited with {done.returncode}, see {log}")
    return read_reset_log(log.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer's cocotb bench and reset test.")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.out is None:
        parser.error("no run folder: give --out or set SIGNOFF_DIR")
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    # The runner exits on its own when a simulator fails.
    try:
        failures, checks = run_bench(out)
        unknown = run_reset(out)
    except (LogicError, OSError, subprocess.TimeoutExpired, ImportError, RuntimeError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    except SystemExit as stop:
        print(f"logic bench failed: the simulation exited with {stop.code}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
