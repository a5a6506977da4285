# ----------------------------------------------------------------------------
# conftest.py  shared paths for the measurement tests
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def simulated(tmp_path_factory, deck):
    """The raw files of one case of tests/cases, simulated afresh in a scratch folder."""
    if shutil.which("ngspice") is None:
        pytest.fail(f"ngspice is not on PATH, so {deck} cannot be simulated")
    folder = tmp_path_factory.mktemp(Path(deck).stem)
    shutil.copy(CASES / deck, folder)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """ac.raw and tran.raw of the RC case."""
    return simulated(tmp_path_factory, "rc.sp")


@pytest.fixture(scope="session")
def loop_raw(tmp_path_factory):
    """loopv.raw and loopi.raw of the loaded loop case."""
    return simulated(tmp_path_factory, "loop.sp")
