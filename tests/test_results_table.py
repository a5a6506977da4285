# ----------------------------------------------------------------------------
# test_results_table.py  margin column and netlist words of the results table
# ----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "results"

sys.path.insert(0, str(ROOT / "design"))
spec = importlib.util.spec_from_file_location("results_table", ROOT / "design" / "results_table.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[2.7, 2.0], [2.0, 2.7]])
def test_upper_limit_takes_the_largest(values):
    worst, percent, _ = results.worst_margin({"name": "offset", "max": 3.0}, values)
    assert worst == 2.7
    assert percent == pytest.approx(10.0)


@pytest.mark.parametrize("values", [[52.5, 60.0], [60.0, 52.5]])
def test_lower_limit_takes_the_smallest(values):
    worst, percent, _ = results.worst_margin({"name": "pm_cm", "min": 50}, values)
    assert worst == 52.5
    assert percent == pytest.approx(5.0)


def test_negative_limit_in_dbc():
    worst, percent, _ = results.worst_margin({"name": "im3", "max": -40}, [-48.5, -42.0])
    assert worst == -42.0
    assert percent == pytest.approx(5.0)


@pytest.mark.parametrize("values, worst, percent", [([4.9, 5.01], 4.9, 1.0), ([5.1, 4.95], 5.1, 1.0),
                                                    ([4.95, 5.1], 5.1, 1.0)])
def test_window_takes_the_nearer_end(values, worst, percent):
    row = {"name": "edge", "min": 4.85, "max": 5.15}
    found, margin, _ = results.worst_margin(row, values)
    assert found == worst
    assert margin == pytest.approx(percent, abs=0.1)


def test_figure_outside_reads_negative():
    _, percent, _ = results.worst_margin({"name": "ripple", "max": 0.5}, [0.55])
    assert percent == pytest.approx(-10.0)


def test_zero_limit_gives_the_distance():
    worst, percent, distance = results.worst_margin({"name": "slack", "min": 0, "unit": "ns"}, [26.3, 0.19])
    assert (worst, percent) == (0.19, None)
    assert distance == pytest.approx(0.19)
    assert results.margin_text({"unit": "ns"}, percent, distance) == "0.19 ns"


def test_row_without_figures_or_limits_fails():
    with pytest.raises(results.RunError):
        results.worst_margin({"name": "edge", "max": 5.15}, [])
    with pytest.raises(results.RunError):
        results.worst_margin({"name": "edge"}, [5.0])


# ----------------------------------------------------------------------------
# Netlist in words
# ----------------------------------------------------------------------------
def test_bench_sources_follow_the_decks():
    sources = results.bench_sources(CASE / "bench.toml", ROOT)
    assert sources["top"] == results.EXTRACTED
    assert sources["block"] == results.SCHEMATIC
    assert sources["model"].startswith("model")


def test_unknown_command_bench_fails():
    with pytest.raises(results.RunError):
        results.bench_sources(CASE / "unknown.toml", ROOT)


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.inc\n.end\n")
    with pytest.raises(results.RunError):
        results.deck_text(deck)


def test_project_benches_all_have_words():
    sources = results.bench_sources(ROOT / "signoff" / "yamgmc.toml", ROOT)
    assert sources["ac"] == results.EXTRACTED
    assert sources["cmloop"] == results.SCHEMATIC
    assert sources["tcell_gm"] == results.SCHEMATIC
