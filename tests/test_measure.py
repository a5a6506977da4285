# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the bench figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from yamgmc import measure

F1, F2 = 1.0e6, 1.2e6
WINDOW = 10e-6


def two_tone(amplitude, a1=1.0, a3=0.0, step=5e-9):
    time = np.arange(0, 2 * WINDOW + step / 2, step)
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    return time, a1 * x + a3 * x ** 3


# ----------------------------------------------------------------------------
# Intermodulation
# ----------------------------------------------------------------------------

def test_im3_of_ideal_cubic():
    amplitude, a3 = 0.1, -0.2
    time, y = two_tone(amplitude, a3=a3)
    product = 0.75 * abs(a3) * amplitude ** 3
    fundamental = amplitude + 2.25 * a3 * amplitude ** 3
    expected = 20 * np.log10(product / fundamental)
    assert measure.im3(time, y, F1, F2, WINDOW, 2 * WINDOW) == pytest.approx(expected, abs=0.05)


def test_im3_doubles_by_18_db_for_twice_the_drive():
    time, small = two_tone(0.05, a3=-0.2)
    _, large = two_tone(0.1, a3=-0.2)
    rise = measure.im3(time, large, F1, F2, WINDOW, 2 * WINDOW) - measure.im3(time, small, F1, F2, WINDOW, 2 * WINDOW)
    assert rise == pytest.approx(20 * np.log10(4), abs=0.1)


@pytest.mark.parametrize("lower, upper", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_im3_takes_the_worse_product_in_both_orders(lower, upper):
    time = np.arange(0, 2 * WINDOW, 5e-9)
    y = (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time)
         + lower * np.cos(2 * np.pi * (2 * F1 - F2) * time) + upper * np.cos(2 * np.pi * (2 * F2 - F1) * time))
    assert measure.im3(time, y, F1, F2, WINDOW, 2 * WINDOW) == pytest.approx(20 * np.log10(3e-3), abs=0.01)


def test_im3_refers_each_product_to_its_own_fundamental():
    time = np.arange(0, 2 * WINDOW, 5e-9)
    y = (np.cos(2 * np.pi * F1 * time) + 0.5 * np.cos(2 * np.pi * F2 * time)
         + 1e-3 * np.cos(2 * np.pi * (2 * F1 - F2) * time) + 1e-3 * np.cos(2 * np.pi * (2 * F2 - F1) * time))
    assert measure.im3(time, y, F1, F2, WINDOW, 2 * WINDOW) == pytest.approx(20 * np.log10(2e-3), abs=0.01)


def test_sfdr_sees_a_spur_away_from_the_products():
    time = np.arange(0, 2 * WINDOW, 5e-9)
    y = np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time) + 0.01 * np.cos(2 * np.pi * 3e6 * time)
    assert measure.sfdr(time, y, F1, F2, WINDOW, 2 * WINDOW) == pytest.approx(40.0, abs=0.05)


def test_window_of_partial_cycles_is_refused():
    time, y = two_tone(0.1)
    with pytest.raises(measure.MeasureError):
        measure.im3(time, y, F1, F2, WINDOW, WINDOW + 3.3e-6)


def test_window_outside_the_run_is_refused():
    time, y = two_tone(0.1)
    with pytest.raises(measure.MeasureError):
        measure.im3(time, y, F1, F2, 2 * WINDOW, 3 * WINDOW)


# ----------------------------------------------------------------------------
# Tone gain
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scale, expected", [(0.5, -6.0206), (2.0, 6.0206), (-1.0, 0.0)])
def test_gain_of_a_scaled_tone(scale, expected):
    time = np.linspace(0, 10e-6, 5001)
    vin = 0.1 * np.sin(2 * np.pi * 1e6 * time)
    gain = measure.gain_db(time, vin, scale * vin, 1e6, 5e-6, 10e-6)
    assert gain == pytest.approx(expected, abs=1e-3)


def test_gain_without_an_input_tone_fails():
    time = np.linspace(0, 10e-6, 5001)
    with pytest.raises(measure.MeasureError):
        measure.gain_db(time, np.zeros_like(time), np.sin(2 * np.pi * 1e6 * time), 1e6, 5e-6, 10e-6)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

FREQ = np.logspace(4, 8.3, 2000)


def first_order(corner):
    return 1 / (1 + 1j * FREQ / corner)


# A first-order pole is 3.0103 dB down at its corner, so its 3 dB point lies 0.24% below it.
THREE_DB = np.sqrt(10 ** 0.3 - 1)


def test_edge_of_a_first_order_low_pass():
    assert measure.edge(FREQ, first_order(5e6)) == pytest.approx(5e6 * THREE_DB, rel=2e-4)


def test_edge_ignores_a_flat_gain():
    assert measure.edge(FREQ, 0.5 * first_order(5e6)) == pytest.approx(5e6 * THREE_DB, rel=2e-4)


def test_edge_of_a_high_pass_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.edge(FREQ, 1 - first_order(5e6))


def test_stopband_of_a_first_order_low_pass():
    expected = 10 * np.log10(1 + (15e6 / 1e6) ** 2)
    assert measure.stopband(FREQ, first_order(1e6), 15e6, 100e6) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("near, far", [(0.05, 0.01), (0.01, 0.05)])
def test_stopband_takes_the_least_attenuation_in_both_orders(near, far):
    response = np.where(FREQ < 30e6, near, far) + 0j
    response[FREQ < 1e6] = 1.0
    assert measure.stopband(FREQ, response, 15e6, 100e6) == pytest.approx(-20 * np.log10(max(near, far)), abs=1e-6)


def test_stopband_beyond_the_sweep_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.stopband(FREQ, first_order(1e6), 15e6, 1e9)


def test_ripple_of_a_known_dip():
    response = np.ones_like(FREQ) + 0j
    response[(FREQ > 1e6) & (FREQ < 2e6)] = 10 ** (-0.5 / 20)
    response[FREQ > 5e6] = 0.1
    assert measure.ripple(FREQ, response, 4.329e6) == pytest.approx(0.5, abs=1e-6)
    assert measure.ripple(FREQ, response, 6e6) == pytest.approx(20.0, abs=1e-6)


def elliptic(freq, zero):
    """A third-order low-pass with a real pole at 5 MHz, a complex pair and a zero pair at zero."""
    s = 2j * np.pi * freq
    wz, wp = 2 * np.pi * zero, 2 * np.pi * 6e6
    return (1 + (s / wz) ** 2) / ((1 + s / (2 * np.pi * 5e6)) * (1 + s / (1.5 * wp) + (s / wp) ** 2))


def test_notch_of_a_transmission_zero():
    freq = np.geomspace(10e3, 200e6, 1301)
    response = elliptic(freq, 15e6) + 1e-3 * np.ones_like(freq)
    depth, where = measure.notch(freq, response, 8e6, 40e6)
    assert where == pytest.approx(15e6, rel=0.01)
    level = 20 * np.log10(np.abs(response))
    octave = (freq >= where) & (freq <= 2 * where)
    assert depth == pytest.approx(level[octave].max() - level[np.argmin(np.abs(freq - where))], abs=1e-9)
    assert depth > 20


def test_all_pole_response_has_no_notch():
    assert measure.notch(FREQ, first_order(5e6) ** 3, 8e6, 40e6) == (0.0, None)


def test_shoulder_reads_its_small_dip():
    level = np.where(FREQ < 16e6, -20.0, -35.0) + 0.0
    level[(FREQ >= 16e6) & (FREQ < 17e6)] = -35.9
    level[FREQ >= 25e6] = -35.0 - 10 * np.log10(FREQ[FREQ >= 25e6] / 25e6)
    depth, where = measure.notch(FREQ, 10 ** (level / 20) + 0j, 8e6, 40e6)
    assert depth == pytest.approx(0.9, abs=1e-6)
    assert 16e6 <= where < 17e6


@pytest.mark.parametrize("order", [0, 1])
def test_notch_takes_the_deepest_minimum_in_both_orders(order):
    freq = np.geomspace(10e3, 200e6, 1301)
    s = 2j * np.pi * freq
    zeros = [(12e6, 1.0), (30e6, 50.0)] if order == 0 else [(12e6, 50.0), (30e6, 1.0)]
    response = np.ones_like(s)
    for zero, q in zeros:
        w = 2 * np.pi * zero
        response *= 1 + s / (q * w) + (s / w) ** 2
    response /= (1 + s / (2 * np.pi * 5e6)) ** 5
    depth, where = measure.notch(freq, response, 8e6, 40e6)
    deep = max(zeros, key=lambda pair: pair[1])[0]
    assert where == pytest.approx(deep, rel=0.01)
    assert depth > 20


def test_notch_beyond_the_sweep_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.notch(FREQ[FREQ < 50e6], first_order(5e6)[FREQ < 50e6], 8e6, 40e6)


def test_ripple_reads_the_gain_at_the_edge_between_grid_points():
    # 10 points a decade put 3.98 and 5.01 MHz around a 4.5 MHz edge, where the gain has
    # fallen 0.4 dB on a slope of 4 dB per decade from 4 MHz.
    freq = np.logspace(4, 8, 41)
    level = np.where(freq < 4e6, 0.0, -4 * np.log10(freq / 4e6))
    expected = 4 * np.log10(4.5e6 / 4e6)
    response = 10 ** (level / 20) + 0j
    assert measure.ripple(freq, response, 4.5e6) == pytest.approx(expected, abs=0.01)
    assert measure.ripple(freq, response, 4.5e6) > 0.15


# ----------------------------------------------------------------------------
# DC and settling
# ----------------------------------------------------------------------------

def test_gm_is_the_slope_at_the_middle():
    voltage = np.linspace(0.775, 0.975, 21)
    current = 130e-6 * (voltage - 0.875) + 400e-6 * (voltage - 0.875) ** 2 + 20e-6
    assert measure.gm(voltage, current) == pytest.approx(130e-6, rel=1e-9)
    assert measure.gm(voltage, -current) == pytest.approx(-130e-6, rel=1e-9)


def test_settling_of_an_exponential():
    time = np.linspace(0, 20e-6, 20001)
    tau = 1e-6
    value = 1 - np.exp(-np.clip(time - 2e-6, 0, None) / tau)
    expected = tau * np.log(1 / 1e-3)
    assert measure.settle_time(time, value, 2e-6, 1e-3) == pytest.approx(expected, abs=2e-9)


def test_unsettled_run_fails():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.sin(2 * np.pi * 1e6 * time), 0.0, 1e-3, final=0.0)


def test_slow_drift_is_not_settled():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 1e3 * time, 2e-6, 1e-3)


@pytest.mark.parametrize("first, second", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_startup_settling_takes_the_slower_output_in_both_orders(first, second):
    from yamgmc.__main__ import settle_within

    time = np.linspace(0, 40e-6, 40001)
    data = {"axis": time,
            "v(a)": 1 - np.exp(-time / first),
            "v(b)": 1 - np.exp(-time / second)}
    expected = 3e-6 * np.log(1 / 1e-3)
    assert settle_within(data, ["v(a)", "v(b)"], 0.0, 40e-6, 1e-3) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_hold_ripple_takes_the_larger_excursion_in_both_orders(order):
    from yamgmc.__main__ import peak_to_peak

    time = np.linspace(0, 10e-6, 10001)
    ringing = 0.875 + 0.2 * np.sin(2 * np.pi * 3.5e6 * time)
    settled = 0.875 + 0.004 * np.exp(-time / 1e-6)
    data = {"axis": time, "v(a)": ringing, "v(b)": settled}
    names = ["v(a)", "v(b)"] if order == 0 else ["v(b)", "v(a)"]
    assert peak_to_peak(data, names, 8e-6, 10e-6) == pytest.approx(0.4, rel=1e-2)
    assert peak_to_peak(data, ["v(b)"], 8e-6, 10e-6) < 1e-3


def test_hold_ripple_outside_the_record_fails():
    from yamgmc.__main__ import peak_to_peak

    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        peak_to_peak({"axis": time, "v(a)": time}, ["v(a)"], 12e-6, 14e-6)


def test_common_mode_is_the_mean_of_each_pair():
    from yamgmc.__main__ import common_modes

    data = {"v(ap)": np.array([1.0, 0.2]), "v(an)": np.array([0.6, 0.0])}
    names = common_modes(data, ["ap", "an"], "")
    assert names == ["cm(ap,an)"]
    assert data["cm(ap,an)"] == pytest.approx([0.8, 0.1])


def test_common_mode_needs_pairs():
    from yamgmc.__main__ import common_modes

    with pytest.raises(measure.MeasureError):
        common_modes({"v(a)": np.zeros(2)}, ["a"], "")


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def two_pole_loop(freq, gain, first, second):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_a_two_pole_loop():
    freq = np.geomspace(1e3, 1e9, 4001)
    loop = two_pole_loop(freq, 1000.0, 10e3, 20e6)
    expected_ugf = freq[np.argmin(np.abs(np.abs(loop) - 1))]
    margin, crossing = measure.phase_margin(freq, loop)
    expected = 180 + np.degrees(np.angle(two_pole_loop(np.array([crossing]), 1000.0, 10e3, 20e6)))[0]
    assert crossing == pytest.approx(expected_ugf, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 60 < margin < 70


def test_positive_feedback_without_a_right_half_plane_pole_reads_negative():
    # -9/((1 + s/p1)(1 + s/p2)) closes with a real root in the right half plane.
    freq = np.geomspace(1e3, 1e9, 4001)
    loop = -two_pole_loop(freq, 9.0, 1e6, 40e6)
    margin, _ = measure.phase_margin(freq, loop)
    assert margin < -90


def test_right_half_plane_pole_loop_reads_its_lead():
    # -9/(1 - s/p) crosses 0 dB at sqrt(80) p with a lead of atan(sqrt(80)) past 180.
    freq = np.geomspace(1e3, 1e9, 8001)
    s = 2j * np.pi * freq
    loop = -9.0 / (1 - s / (2 * np.pi * 1e6))
    margin, crossing = measure.phase_margin(freq, loop)
    assert crossing == pytest.approx(np.sqrt(80) * 1e6, rel=5e-3)
    assert margin == pytest.approx(np.degrees(np.arctan(np.sqrt(80))), abs=0.2)


def test_unstable_three_pole_loop_reads_negative():
    freq = np.geomspace(1e3, 1e9, 8001)
    s = 2j * np.pi * freq
    loop = 1000.0 / (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e6)) ** 2
    margin, crossing = measure.phase_margin(freq, loop)
    expected = 180 + np.degrees(np.unwrap(np.angle(loop)))[np.argmin(np.abs(np.abs(loop) - 1))]
    assert margin < 0
    assert margin == pytest.approx(expected, abs=1.0)


def test_loop_whose_sweep_starts_too_high_fails():
    freq = np.geomspace(1e3, 1e9, 4001)
    loop = two_pole_loop(freq, 1000.0, 10.0, 20e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, loop)


@pytest.mark.parametrize("order", [0, 1])
def test_phase_margin_takes_the_worst_crossing_in_both_orders(order):
    freq = np.geomspace(1e3, 1e9, 8001)
    good = two_pole_loop(freq, 100.0, 100e3, 1e9)
    poor = two_pole_loop(freq, 100.0, 100e3, 1e6)
    loops = [good, poor] if order == 0 else [poor, good]
    margins = [measure.phase_margin(freq, loop)[0] for loop in loops]
    assert min(margins) == pytest.approx(measure.phase_margin(freq, poor)[0])
    assert measure.phase_margin(freq, poor)[0] < 30 < measure.phase_margin(freq, good)[0]


def test_loop_without_crossover_fails():
    freq = np.geomspace(1e3, 1e9, 101)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 0.5 * np.ones_like(freq))


# ----------------------------------------------------------------------------
# Double injection
# ----------------------------------------------------------------------------

def loaded_loop(freq):
    """Driver gain, driver and load impedances of tests/cases/loop.sp, and its true loop."""
    s = 2j * np.pi * freq
    gain = 1000.0 / (1 + s / (2 * np.pi * 1e5))
    source = 20e3 * np.ones_like(s)
    load = 1 / (1 / 20e3 + s * 1e-12)
    return gain, source, load, gain * load / (load + source)


def test_double_injection_removes_the_loading():
    freq = np.geomspace(1e3, 1e9, 601)
    gain, source, load, true = loaded_loop(freq)
    voltage = gain + source / load
    current = (gain + 1) * load / source
    assert measure.double_injection(voltage, current) == pytest.approx(true, rel=1e-9)
    assert measure.double_injection(voltage, 2 * current) != pytest.approx(true, rel=0.05)
    assert np.abs(voltage[0]) == pytest.approx(2 * np.abs(true[0]), rel=5e-3)


def test_double_injection_needs_the_same_frequencies():
    with pytest.raises(measure.MeasureError):
        measure.double_injection(np.ones(5), np.ones(4))


def test_loop_command_with_current_injection_from_ngspice(loop_raw, capsys):
    from yamgmc.__main__ import main

    freq = np.geomspace(1e3, 1e9, 601)
    expected, crossing = measure.phase_margin(freq, loaded_loop(freq)[3])
    assert main(["loop", "--pair", str(loop_raw / "loopv.raw"), "t", "g",
                 "--current", str(loop_raw / "loopi.raw"), "ireturn", "iload"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(expected, abs=0.3)
    assert float(printed["ugf1_mhz"]) == pytest.approx(crossing / 1e6, rel=0.01)
    assert 25 < expected < 40


def test_loop_command_needs_a_current_run_for_each_pair(loop_raw, capsys):
    from yamgmc.__main__ import main

    pair = ["--pair", str(loop_raw / "loopv.raw"), "t", "g"]
    assert main(["loop", *pair, *pair, "--current", str(loop_raw / "loopi.raw"), "ireturn", "iload"]) == 1
    assert "error:" in capsys.readouterr().err
