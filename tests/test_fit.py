# ----------------------------------------------------------------------------
# test_fit.py  gm_unit parameters recovered from synthetic block benches
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from yamgmc import fit, modelbench

ROOT = Path(__file__).resolve().parent.parent
VCM = 0.875
FREQ = 5e6
OMEGA = 2 * np.pi * FREQ


def side_current(vd, gm, g3, vos):
    v = vd - vos
    return 0.5 * (gm * v + g3 * v ** 3)


# ----------------------------------------------------------------------------
# Known unit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gm, g3, vos", [(130e-6, -20e-6, 1.5e-3), (65e-6, 12e-6, -0.8e-3), (260e-6, -45e-6, 0.0)])
def test_transfer_recovers_gm_g3_and_offset(gm, g3, vos):
    vd = np.linspace(-0.15, 0.15, 61)
    found = fit.transfer(vd, side_current(vd, gm, g3, vos))
    assert found["gm"] == pytest.approx(gm, rel=1e-3)
    assert found["g3"] == pytest.approx(g3, rel=0.02)
    assert found["vos"] == pytest.approx(vos, abs=5e-6)


def test_transfer_ignores_even_order_terms():
    vd = np.linspace(-0.15, 0.15, 61)
    current = side_current(vd, 130e-6, -20e-6, 0.0) + 40e-6 * vd ** 2
    found = fit.transfer(vd, current)
    assert found["g3"] == pytest.approx(-20e-6, rel=0.05)
    assert found["gm"] == pytest.approx(130e-6, rel=0.01)


def test_transfer_refuses_an_inverted_unit():
    vd = np.linspace(-0.15, 0.15, 61)
    with pytest.raises(fit.FitError, match="inverted"):
        fit.transfer(vd, -side_current(vd, 130e-6, -20e-6, 0.0))


@pytest.mark.parametrize("go, cap", [(2e-6, 0.47e-12), (4e-6, 0.31e-12)])
def test_pin_recovers_conductance_and_capacitance(go, cap):
    found = fit.pin(go + 1j * OMEGA * cap, FREQ)
    assert found == pytest.approx((go, cap), rel=1e-9)


def test_pin_refuses_an_inductive_admittance():
    with pytest.raises(fit.FitError, match="not a capacitance"):
        fit.pin(2e-6 - 1j * OMEGA * 0.3e-12, FREQ)


@pytest.mark.parametrize("degrees", [-0.8, -2.5])
def test_excess_phase_lag_is_an_all_pass(degrees):
    low = 130e-6
    high = low * np.exp(1j * np.radians(degrees))
    tlag, tlead, phase = fit.excess_phase(high, low, FREQ)
    assert tlead == 0
    assert phase == pytest.approx(degrees)
    assert -2 * np.degrees(np.arctan(OMEGA * tlag / 2)) == pytest.approx(degrees, abs=1e-9)


def test_excess_phase_lead_is_a_zero():
    tlag, tlead, phase = fit.excess_phase(130e-6 * np.exp(1j * np.radians(0.6)), 130e-6, FREQ)
    assert tlag == 0 and phase == pytest.approx(0.6)
    assert np.degrees(np.arctan(OMEGA * tlead)) == pytest.approx(0.6, abs=1e-9)


def test_excess_phase_refuses_a_large_angle():
    with pytest.raises(fit.FitError, match="not a small excess phase"):
        fit.excess_phase(130e-6 * np.exp(1j * np.radians(-45)), 130e-6, FREQ)


# ----------------------------------------------------------------------------
# gm(Vc) and common mode
# ----------------------------------------------------------------------------

def test_gm_polynomial_recovers_a_composite_curve():
    vcb = 0.7 + 0.025 * np.arange(-6, 7)
    gm = 400e-6 * (VCM - vcb + 0.18) * (1 - 0.3 * (vcb - 0.7) ** 2)
    coefficients = fit.gm_polynomial(vcb, gm, 0.7)
    assert coefficients[0] == pytest.approx(400e-6 * (VCM - 0.7 + 0.18), rel=1e-6)
    assert coefficients[1] == pytest.approx(-400e-6, rel=1e-3)


def test_composite_law_gives_keq_and_vteq():
    vcb = np.linspace(0.55, 0.85, 13)
    keq, vteq = fit.composite_law(vcb, 400e-6 * (VCM - vcb + 0.18), VCM)
    assert keq == pytest.approx(400e-6, rel=1e-9)
    assert vteq == pytest.approx(-0.18, abs=1e-9)


def test_gm_polynomial_refuses_a_lost_point():
    vcb = 0.7 + 0.025 * np.arange(-6, 7)
    gm = 400e-6 * (VCM - vcb + 0.18)
    gm[4] *= 1.05
    with pytest.raises(fit.FitError, match="misses a point"):
        fit.gm_polynomial(vcb, gm, 0.7)


@pytest.mark.parametrize("kcm, acm, ocm0", [(0.93, -0.7, -0.013), (0.5, -0.2, 0.004)])
def test_common_mode_recovers_its_gains(kcm, acm, ocm0):
    shift = np.array([-0.01, 0.0, 0.01])
    slope_vcb = -420e-6
    gm = 131e-6 - slope_vcb * kcm * shift
    found = fit.common_mode(shift, ocm0 + acm * shift, gm, slope_vcb)
    assert found["kcm"] == pytest.approx(kcm, rel=1e-6)
    assert found["acm"] == pytest.approx(acm, rel=1e-6)
    assert found["ocm0"] == pytest.approx(ocm0, abs=1e-9)


@pytest.mark.parametrize("ocm2", [-0.26, 0.4])
def test_common_mode_square_ignores_the_clamped_ends(ocm2):
    vd = np.linspace(-0.3, 0.3, 61)
    output = -0.013 + ocm2 * vd ** 2
    output[np.abs(vd) > 0.2] -= 0.07
    assert fit.common_mode_square(vd, output, 0.15) == pytest.approx(ocm2, rel=1e-6)


def test_common_mode_square_needs_inner_points():
    vd = np.linspace(-0.3, 0.3, 7)
    with pytest.raises(fit.FitError, match="points within"):
        fit.common_mode_square(vd, vd ** 2, 0.05)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no such table"):
        fit.read_table(tmp_path / "gm_high.txt", 8)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "transfer.txt"
    table.write_text(" 0.0 -1.5e-01 -9.7e-06\n 0.0 -1.4e-01 garbage\n")
    with pytest.raises(fit.FitError, match="not a row of numbers"):
        fit.read_table(table, 3)


def test_short_row_fails(tmp_path):
    table = tmp_path / "transfer.txt"
    table.write_text(" 0.0 -1.5e-01 -9.7e-06\n 0.0 -1.4e-01\n")
    with pytest.raises(fit.FitError, match="2 columns, expected 3"):
        fit.read_table(table, 3)


def test_empty_table_fails(tmp_path):
    table = tmp_path / "common.txt"
    table.write_text("\n")
    with pytest.raises(fit.FitError, match="empty"):
        fit.read_table(table, 4)


def test_non_finite_transfer_fails():
    vd = np.linspace(-0.15, 0.15, 61)
    current = side_current(vd, 130e-6, -20e-6, 0.0)
    current[10] = np.nan
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.transfer(vd, current)


def test_short_transfer_fails():
    vd = np.linspace(-0.1, 0.1, 5)
    with pytest.raises(fit.FitError, match="at least"):
        fit.transfer(vd, side_current(vd, 130e-6, -20e-6, 0.0))


def test_bench_without_its_corner_fails():
    env = {"PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "yamgmc", "model"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER is not set" in done.stderr


# ----------------------------------------------------------------------------
# Model top
# ----------------------------------------------------------------------------

def test_model_top_replaces_every_unit_and_keeps_the_capacitors():
    text = (ROOT / "cells" / "yamgmc.spice").read_text()
    top = modelbench.model_top(text, "gm_unit_fit")
    lines = top.splitlines()
    units = [line for line in lines if line.split()[-1:] == ["gm_unit_fit"]]
    assert len(units) == 8
    assert all(line.split()[5] == "vc" for line in units)
    assert not [line for line in lines if line.split()[-1:] in (["gm_core"], ["bias"], ["vcbuf"])]
    capacitors = [line for line in text.splitlines() if "cap_mim_m3_1" in line or line.split()[-1:] == ["capbank"]]
    assert capacitors and all(line in lines for line in capacitors)


def test_model_top_refuses_a_top_without_units():
    with pytest.raises(modelbench.BenchError, match="0 gm_core instances"):
        modelbench.model_top(".subckt yamgmc a b\nr1 a b 1k\n.ends\n", "gm_unit_fit")


def test_model_testbench_swaps_the_top():
    text = (ROOT / "benches" / "testbench.inc").read_text()
    bench = modelbench.model_testbench(text, Path("/tmp/top.spice"))
    assert ".include /tmp/top.spice" in bench
    assert [line for line in bench.splitlines() if line.startswith("xdut")][0].split()[-1] == "yamgmc_model"
