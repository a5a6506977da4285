# ----------------------------------------------------------------------------
# conftest.py  shared paths for the measurement tests
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """ac.raw and tran.raw of the RC case, simulated afresh in a scratch folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the RC case cannot be simulated")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.fixture(scope="session")
def loop_raw(tmp_path_factory):
    """loopv.raw and loopi.raw of the loaded loop case, simulated afresh in a scratch folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the loop case cannot be simulated")
    folder = tmp_path_factory.mktemp("loop")
    shutil.copy(CASES / "loop.sp", folder)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder
