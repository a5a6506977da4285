# ----------------------------------------------------------------------------
# test_raw.py  raw files and the bench command line
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from yamgmc import measure
from yamgmc.__main__ import main
from yamgmc.raw import RawError, read


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        read(tmp_path / "absent.raw", ["v(out)"])


GARBLED = (b"Title: garbled\nDate: now\nPlotname: AC Analysis\nFlags: complex\n"
           b"No. Variables: 2\nNo. Points: 5\nVariables:\n"
           b"\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\nBinary:\n\x00\x01\x02")


@pytest.fixture
def garbled_raw(tmp_path):
    """A raw file whose header promises five points and whose data stops after three bytes."""
    path = tmp_path / "garbled.raw"
    path.write_bytes(GARBLED)
    return path


def test_garbled_file_fails(garbled_raw):
    with pytest.raises(RawError, match="not a readable|cannot be read"):
        read(garbled_raw, ["v(out)"])


def test_missing_trace_fails(rc_raw):
    with pytest.raises(RawError, match="no trace"):
        read(rc_raw / "ac.raw", ["v(nowhere)"])


def test_rc_edge_from_ngspice(rc_raw):
    data = read(rc_raw / "ac.raw", ["v(out)", "v(in)"])
    edge = measure.edge(data["axis"], data["v(out)"] / data["v(in)"])
    assert edge == pytest.approx(1 / (2 * np.pi * 1e3 * 1e-9), rel=5e-3)


def test_rc_tone_gain_from_ngspice(rc_raw):
    data = read(rc_raw / "tran.raw", ["v(out)", "v(in)"])
    gain = measure.gain_db(data["axis"], data["v(in)"], data["v(out)"], 100e3, 30e-6, 50e-6)
    expected = -10 * np.log10(1 + (100e3 * 2 * np.pi * 1e3 * 1e-9) ** 2)
    assert gain == pytest.approx(expected, abs=0.02)


def test_command_line_prints_figures(rc_raw, capsys):
    assert main(["ac", str(rc_raw / "ac.raw"), "--out", "out", "--ref", "in",
                 "--stop-low", "1e6", "--stop-high", "10e6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["edge_mhz"]) == pytest.approx(0.159155, rel=5e-3)
    assert float(printed["stopband_db"]) == pytest.approx(10 * np.log10(1 + (1e6 / 159.155e3) ** 2), abs=0.05)


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert main(["ac", str(tmp_path / "absent.raw")]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_command_line_fails_on_a_garbled_file(garbled_raw, capsys):
    assert main(["ac", str(garbled_raw)]) == 1
    error = capsys.readouterr().err
    assert "error:" in error and "no such raw file" not in error
