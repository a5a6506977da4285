# ----------------------------------------------------------------------------
# test_mismatch.py  offset record of a long mismatch run
# ----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
spec = importlib.util.spec_from_file_location("mismatch", ROOT / "design" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)


def run_folder(tmp_path, values):
    """A spec folder whose sample logs print the given offsets, None for a log without one."""
    folder = tmp_path / "spec"
    for number, value in enumerate(values, start=1):
        sample = folder / "offset" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        text = "ngspice log\n" + (f"offset_mv = {value!r}\n" if value is not None else "meas failed\n")
        (sample / "run.log").write_text(text)
    return folder


def test_sigma_mean_and_largest(tmp_path):
    folder = run_folder(tmp_path, [1.0, -3.0, 2.0, 0.0])
    out = tmp_path / "mismatch.rst"
    result = mismatch.write(folder, out, "signoff sim case")
    assert result["sigma"] == pytest.approx((14 / 3) ** 0.5)
    assert result["mean"] == pytest.approx(0.0)
    assert result["largest"] == (2, -3.0)
    assert "signoff sim case" in out.read_text()
    assert "meets" in out.read_text()


@pytest.mark.parametrize("values, largest", [([5.0, -1.0, 0.5], (1, 5.0)), ([-1.0, 5.0, 0.5], (2, 5.0)),
                                             ([1.0, -5.0, 0.5], (2, -5.0))])
def test_largest_in_both_orders_and_signs(tmp_path, values, largest):
    assert mismatch.summary(mismatch.offset_by_sample(run_folder(tmp_path, values)))["largest"] == largest


def test_first_samples_are_the_ci_draw(tmp_path):
    values = [1.0, -1.0] * 15 + [10.0, -10.0]
    result = mismatch.summary(mismatch.offset_by_sample(run_folder(tmp_path, values)))
    assert result["first_count"] == 30
    assert result["first_sigma"] == pytest.approx(1.0170952554312157)
    assert result["sigma"] > 2.5


def test_sample_without_figure_is_recorded_and_fails(tmp_path):
    folder = run_folder(tmp_path, [1.0, None, -1.0])
    out = tmp_path / "mismatch.rst"
    result = mismatch.write(folder, out, "signoff sim case")
    assert result["empty"] == [2]
    assert "does not meet" in out.read_text()
    sys.argv = ["mismatch.py", str(folder), str(out), "--command", "case"]
    assert mismatch.main() == 1


def test_sigma_over_limit_fails(tmp_path):
    folder = run_folder(tmp_path, [4.0, -4.0, 0.0])
    sys.argv = ["mismatch.py", str(folder), str(tmp_path / "out.rst"), "--command", "case"]
    assert mismatch.main() == 1


def test_garbled_figure_fails(tmp_path):
    folder = run_folder(tmp_path, [1.0, 2.0])
    (folder / "offset" / "tt_sample_2" / "run.log").write_text("offset_mv = 2.0.1\n")
    with pytest.raises(SystemExit):
        mismatch.summary(mismatch.offset_by_sample(folder))


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        mismatch.offset_by_sample(tmp_path / "nowhere")


def test_short_run_fails(tmp_path):
    folder = run_folder(tmp_path, [1.0, 2.0, 3.0])
    with pytest.raises(SystemExit):
        mismatch.write(folder, tmp_path / "out.rst", "case", samples=200)
