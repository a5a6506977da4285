# ----------------------------------------------------------------------------
# test_twotone.py  in-band third- and even-order products
# ----------------------------------------------------------------------------
import shutil
import subprocess

import numpy as np
import pytest

from yamgmc import measure
from yamgmc.__main__ import main

from conftest import CASES

F1, F2 = 1.0e6, 1.2e6
WINDOW = 10e-6
TIME = np.arange(0, 2 * WINDOW, 5e-9)


def tones(*lines):
    """Sum of cosines, each line a pair of frequency and amplitude."""
    return sum(amplitude * np.cos(2 * np.pi * freq * TIME) for freq, amplitude in lines)


def polynomial(amplitude, a2=0.0, a3=0.0):
    x = tones((F1, amplitude), (F2, amplitude))
    return x + a2 * x ** 2 + a3 * x ** 3


def product_frequency(multiples):
    m, n = multiples
    return abs(m * F1 + n * F2)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_im3_sum_of_ideal_cubic():
    amplitude, a3 = 0.1, -0.2
    product = 0.75 * abs(a3) * amplitude ** 3
    fundamental = amplitude + 2.25 * a3 * amplitude ** 3
    found = measure.im3_sum(TIME, polynomial(amplitude, a3=a3), F1, F2, WINDOW, 2 * WINDOW)
    assert found == pytest.approx(20 * np.log10(product / fundamental), abs=0.02)


def test_even_order_of_square_law():
    amplitude, a2 = 0.1, 0.05
    found = measure.even_order(TIME, polynomial(amplitude, a2=a2), F1, F2, WINDOW, 2 * WINDOW)
    assert found == pytest.approx(20 * np.log10(a2 * amplitude), abs=0.02)


def test_square_law_products_in_their_ratio():
    levels = measure.products_dbc(TIME, polynomial(0.1, a2=-0.05), F1, F2, WINDOW, 2 * WINDOW, measure.EVEN_ORDER)
    assert levels["f2-f1"] == pytest.approx(20 * np.log10(0.005), abs=0.02)
    assert levels["f1+f2"] == pytest.approx(20 * np.log10(0.005), abs=0.02)
    assert levels["2f1"] == pytest.approx(20 * np.log10(0.0025), abs=0.02)
    assert levels["2f2"] == pytest.approx(20 * np.log10(0.0025), abs=0.02)


def test_cubic_harmonics_lie_a_third_below_the_intermodulation():
    amplitude, a3 = 0.1, -0.2
    fundamental = amplitude + 2.25 * a3 * amplitude ** 3
    levels = measure.products_dbc(TIME, polynomial(amplitude, a3=a3), F1, F2, WINDOW, 2 * WINDOW, measure.THIRD_ORDER)
    for name in ("3f1", "3f2"):
        assert levels[name] == pytest.approx(20 * np.log10(0.25 * abs(a3) * amplitude ** 3 / fundamental), abs=0.02)
    for name in ("2f1-f2", "2f2-f1", "2f1+f2", "f1+2f2"):
        assert levels[name] == pytest.approx(20 * np.log10(0.75 * abs(a3) * amplitude ** 3 / fundamental), abs=0.02)


def test_im3_sum_reads_a_harmonic_above_the_intermodulation():
    lines = [(F1, 1.0), (F2, 1.0), (3 * F1, 4e-3), (3 * F2, 1e-4), (2 * F1 + F2, 1e-3), (2 * F1 - F2, 1e-3)]
    assert measure.im3_sum(TIME, tones(*lines), F1, F2, WINDOW, 2 * WINDOW) == pytest.approx(20 * np.log10(4e-3), abs=0.01)
    assert measure.im3(TIME, tones(*lines), F1, F2, WINDOW, 2 * WINDOW) == pytest.approx(-60.0, abs=0.01)


def test_each_order_ignores_the_other():
    mixed = polynomial(0.1, a2=0.05, a3=-0.2)
    fundamental = 0.1 - 2.25 * 0.2 * 0.1 ** 3
    assert measure.im3_sum(TIME, mixed, F1, F2, WINDOW, 2 * WINDOW) == pytest.approx(
        20 * np.log10(0.75 * 0.2 * 0.1 ** 3 / fundamental), abs=0.02)
    assert measure.even_order(TIME, mixed, F1, F2, WINDOW, 2 * WINDOW) == pytest.approx(
        20 * np.log10(0.05 * 0.1 ** 2 / fundamental), abs=0.02)


def test_sum_products_rise_by_18_db_for_twice_the_drive():
    small = measure.im3_sum(TIME, polynomial(0.05, a3=-0.2), F1, F2, WINDOW, 2 * WINDOW)
    large = measure.im3_sum(TIME, polynomial(0.1, a3=-0.2), F1, F2, WINDOW, 2 * WINDOW)
    assert large - small == pytest.approx(20 * np.log10(4), abs=0.1)


# ----------------------------------------------------------------------------
# Worst product and reference
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("group, figure, largest",
                         [(measure.THIRD_ORDER, measure.im3_sum, name) for name in measure.THIRD_ORDER]
                         + [(measure.EVEN_ORDER, measure.even_order, name) for name in measure.EVEN_ORDER])
def test_worst_product_is_taken_wherever_it_lies(group, figure, largest):
    lines = [(F1, 1.0), (F2, 1.0)]
    for name, multiples in group.items():
        lines.append((product_frequency(multiples), 3e-3 if name == largest else 1e-3))
    assert figure(TIME, tones(*lines), F1, F2, WINDOW, 2 * WINDOW) == pytest.approx(20 * np.log10(3e-3), abs=0.01)


@pytest.mark.parametrize("group, figure", [(measure.THIRD_ORDER, measure.im3_sum), (measure.EVEN_ORDER, measure.even_order)])
@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_products_refer_to_the_smaller_fundamental(group, figure, first, second):
    lines = [(F1, first), (F2, second)] + [(product_frequency(multiples), 1e-3) for multiples in group.values()]
    assert figure(TIME, tones(*lines), F1, F2, WINDOW, 2 * WINDOW) == pytest.approx(20 * np.log10(2e-3), abs=0.01)


def test_third_order_products_do_not_count_as_even():
    lines = [(F1, 1.0), (F2, 1.0), (2 * F1 + F2, 1e-2), (F2 - F1, 1e-4)]
    assert measure.even_order(TIME, tones(*lines), F1, F2, WINDOW, 2 * WINDOW) == pytest.approx(-80.0, abs=0.05)


def test_even_order_products_do_not_count_as_third():
    lines = [(F1, 1.0), (F2, 1.0), (2 * F2, 1e-2), (F1 + F2, 1e-2), (3 * F1, 1e-4)]
    assert measure.im3_sum(TIME, tones(*lines), F1, F2, WINDOW, 2 * WINDOW) == pytest.approx(-80.0, abs=0.05)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figure", [measure.im3, measure.im3_sum, measure.even_order])
def test_window_without_whole_cycles_fails(figure):
    with pytest.raises(measure.MeasureError, match="whole number"):
        figure(TIME, polynomial(0.1, a3=-0.2), F1, F2, WINDOW, WINDOW + 7.5e-6)


@pytest.mark.parametrize("figure", [measure.im3, measure.im3_sum, measure.even_order])
@pytest.mark.parametrize("present", [F1, F2])
def test_missing_fundamental_fails(figure, present):
    lines = [(present, 0.1)] + [(product_frequency(multiples), 1e-3) for multiples in measure.THIRD_ORDER.values()]
    with pytest.raises(measure.MeasureError, match="missing"):
        figure(TIME, tones(*lines), F1, F2, WINDOW, 2 * WINDOW)


def test_silent_record_fails():
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.even_order(TIME, np.zeros_like(TIME), F1, F2, WINDOW, 2 * WINDOW)


@pytest.mark.parametrize("f1, f2", [(1.2e6, 1.0e6), (1.0e6, 2.0e6), (1.0e6, 3.0e6)])
def test_tones_that_collide_or_come_reversed_fail(f1, f2):
    with pytest.raises(measure.MeasureError):
        measure.even_order(TIME, polynomial(0.1), f1, f2, WINDOW, 2 * WINDOW)


# ----------------------------------------------------------------------------
# ngspice record and command line
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def twotone_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the two-tone case cannot be simulated")
    folder = tmp_path_factory.mktemp("twotone")
    shutil.copy(CASES / "twotone.sp", folder)
    done = subprocess.run(["ngspice", "-b", "twotone.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "twotone.raw"


def test_command_line_reads_the_known_polynomial(twotone_raw, capsys):
    assert main(["twotone", str(twotone_raw), "--stop", "15e-6", "--window", "10e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["im3_sum_dbc"]) == pytest.approx(-56.44, abs=0.05)
    assert float(printed["even_dbc"]) == pytest.approx(-45.98, abs=0.05)
    assert float(printed["even_2f1_dbc"]) == pytest.approx(-52.00, abs=0.05)
    assert float(printed["im3_f1_plus_2f2_dbc"]) == pytest.approx(-56.44, abs=0.05)
    assert float(printed["im3_3f1_dbc"]) == pytest.approx(-65.98, abs=0.05)
    assert float(printed["im3_3f2_dbc"]) == pytest.approx(-65.98, abs=0.05)


def test_command_line_fails_on_a_missing_raw(tmp_path, capsys):
    assert main(["twotone", str(tmp_path / "absent.raw"), "--stop", "15e-6"]) == 1
    assert "error:" in capsys.readouterr().err


@pytest.mark.parametrize("keep", [0.5, 0.0])
def test_command_line_fails_on_a_garbled_raw(twotone_raw, tmp_path, capsys, keep):
    whole = twotone_raw.read_bytes()
    header = whole.index(b"Binary:\n") + len(b"Binary:\n")
    garbled = tmp_path / "garbled.raw"
    if keep:
        garbled.write_bytes(whole[:header + int(keep * (len(whole) - header))])
    else:
        garbled.write_bytes(whole[:header].replace(b"Variables:", b"Varia bles:") + whole[header:])
    assert main(["twotone", str(garbled), "--stop", "15e-6"]) == 1
    assert "error:" in capsys.readouterr().err


def test_command_line_fails_on_a_record_too_short(twotone_raw, capsys):
    assert main(["twotone", str(twotone_raw), "--stop", "25e-6"]) == 1
    assert "error:" in capsys.readouterr().err
