# ----------------------------------------------------------------------------
# test_decks.py  generated benches match their generators
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_cmloop_deck_is_current():
    result = subprocess.run([sys.executable, "design/cmloop_deck.py", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_cmloop_deck_opens_every_unit_of_each_node():
    text = (ROOT / "benches" / "cmloop.sp").read_text()
    opened = [line.split()[0] for line in text.splitlines()
              if line.startswith("x") and line.split()[-1] == "gm_core_open"]
    assert sorted(opened) == sorted(["xgina", "xginb", "xgs", "x21", "x12", "x32", "x23", "xgl"])


def test_every_filter_deck_repeats_the_vc_search_of_the_ac_bench():
    # ngspice drops control code with $ from an included file, so each deck
    # carries its own copy of the search, and this holds the copies equal.
    sys.path.insert(0, str(ROOT / "design"))
    from cmloop_deck import vc_search

    search = vc_search((ROOT / "benches" / "ac.sp").read_text())
    decks = ["latch", "noise", "offset", "power", "startup", "tone", "twotone"]
    stale = [name for name in decks if search not in (ROOT / "benches" / f"{name}.sp").read_text()]
    assert not stale, f"Vc search differs from benches/ac.sp in {stale}"
