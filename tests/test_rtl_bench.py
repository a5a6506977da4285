# ----------------------------------------------------------------------------
# test_rtl_bench.py  inputs and verdicts of the code register bench
# ----------------------------------------------------------------------------
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("rtl_bench", ROOT / "rtl" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# ============================================================================
# Readers
# ============================================================================
def test_reset_code_in_either_bit_order():
    assert bench.reset_code(CASES / "code_nine.sp") == 9
    assert bench.reset_code(CASES / "code_six.sp") == 6


def test_chosen_code_is_read():
    assert bench.reset_code(ROOT / "benches" / "code.sp") == 9


@pytest.mark.parametrize("case", ["code_garbled.sp", "code_short.sp", "missing.sp"])
def test_bad_code_file_fails(case):
    with pytest.raises((SystemExit, FileNotFoundError)):
        bench.reset_code(CASES / case)


def test_node_totals_in_ff():
    totals = bench.node_totals(ROOT / "cells" / "yamgmc.spice")
    assert totals["c1"] == pytest.approx(6398.7)
    assert totals["cl"] == pytest.approx(5518.7)
    assert totals["c3"] == pytest.approx(6398.7)


def test_missing_node_total_fails():
    with pytest.raises(SystemExit):
        bench.node_totals(CASES / "code_nine.sp")


# ============================================================================
# Verdicts on damaged copies
# ============================================================================
def copy_project(folder):
    for name in ("rtl", "benches", "cells"):
        shutil.copytree(ROOT / name, folder / name)


def run_bench(folder):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    return subprocess.run([sys.executable, "rtl/bench.py", "--work", "build/rtl"], cwd=folder,
                          capture_output=True, text=True, timeout=120)


def failures(output):
    lines = [line for line in output.splitlines() if line.startswith("failures = ")]
    assert len(lines) == 1, output
    return int(lines[0].split("=")[1])


def test_clean_copy_has_no_failures(tmp_path):
    copy_project(tmp_path)
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert failures(done.stdout) == 0


def test_compile_error_exits_non_zero(tmp_path):
    copy_project(tmp_path)
    source = tmp_path / "rtl" / "code_reg.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    done = run_bench(tmp_path)
    assert done.returncode != 0
    assert "failures = " not in done.stdout


def test_unknown_code_after_reset_fails(tmp_path):
    copy_project(tmp_path)
    source = tmp_path / "rtl" / "code_reg.sv"
    source.write_text(source.read_text().replace("code <= RESET_CODE;", ";"))
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert failures(done.stdout) > 0
    assert "unknown" in done.stderr


def test_swapped_shift_bits_fail(tmp_path):
    copy_project(tmp_path)
    source = tmp_path / "rtl" / "code_reg.sv"
    source.write_text(source.read_text().replace("{shift[2:0], sdi}", "{shift[2:1], sdi, shift[0]}"))
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert failures(done.stdout) > 0
