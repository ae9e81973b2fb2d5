import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run_deck(tmp_path):
    """Run one deck from tests/cases in a fresh folder and return that folder."""

    def run(name):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        for case in CASES.iterdir():
            shutil.copy(case, tmp_path)

        # ngspice -b returns 0 after most control-section errors, so its log is searched as well.
        result = subprocess.run(
            ["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=120
        )
        log = result.stdout + result.stderr
        errors = [line for line in log.splitlines() if "error" in line.lower()]
        if result.returncode != 0 or errors:
            pytest.fail(f"ngspice {name} returned {result.returncode}:\n" + "\n".join(errors or log.splitlines()[-20:]))
        return tmp_path

    return run
