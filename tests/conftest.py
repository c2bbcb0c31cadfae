# ---------------------------------------------------------------------------
# conftest.py    Shared fixtures for the measurement tests
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def simulate(tmp_path):
    """Run one deck of tests/cases in ngspice and give the raw file it wrote."""

    def run(name):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        raw = tmp_path / f"{Path(name).stem}.raw"
        deck = tmp_path / name
        deck.write_text((CASES / name).read_text().replace("{raw}", str(raw)))
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
        if done.returncode != 0 or not raw.exists():
            pytest.fail(f"ngspice failed on {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        return raw

    return run
