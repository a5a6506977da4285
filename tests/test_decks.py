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


def test_every_filter_deck_tunes_with_the_shared_vc_search():
    decks = ["ac", "latch", "noise", "offset", "power", "startup", "tone", "twotone", "cmloop"]
    missing = [name for name in decks if ".include vcsearch.inc" not in (ROOT / "benches" / f"{name}.sp").read_text()]
    own = [name for name in decks if "alter vvc" in (ROOT / "benches" / f"{name}.sp").read_text().split(".include vcsearch.inc")[0]]
    assert not missing, f"no shared Vc search in {missing}"
    assert not own, f"a Vc search of its own in {own}"
