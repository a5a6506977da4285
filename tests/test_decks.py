# ----------------------------------------------------------------------------
# test_decks.py  generated benches match their generators
# ----------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cmloop_deck", ROOT / "design" / "cmloop_deck.py")
deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck)


def test_cmloop_deck_is_current():
    result = subprocess.run([sys.executable, "design/cmloop_deck.py", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_cmloop_deck_opens_every_unit_of_each_node():
    text = (ROOT / "benches" / "cmloop.sp").read_text()
    opened = [line.split()[0] for line in text.splitlines()
              if line.startswith("x") and line.split()[-1] == "gm_core_open"]
    assert sorted(opened) == sorted(["xgina", "xginb", "xgs", "x21", "x12", "x32", "x23", "xgl"])


def test_cmloop_deck_injects_voltage_and_current_at_every_unit():
    text = (ROOT / "benches" / "cmloop.sp").read_text()
    units = ["xgina", "xginb", "xgs", "x21", "x12", "x32", "x23", "xgl"]
    for source in ("v", "i"):
        driven = [unit for unit in units if f"alter @{source}.xdut.{unit}.{source}inject[acmag] = 1" in text]
        assert sorted(driven) == sorted(units), source


def test_every_filter_deck_tunes_with_the_shared_vc_search():
    decks = ["ac", "latch", "noise", "offset", "power", "startup", "tone", "twotone", "cmloop"]
    missing = [name for name in decks if ".include vcsearch.inc" not in (ROOT / "benches" / f"{name}.sp").read_text()]
    own = [name for name in decks if "alter vvc" in (ROOT / "benches" / f"{name}.sp").read_text().split(".include vcsearch.inc")[0]]
    assert not missing, f"no shared Vc search in {missing}"
    assert not own, f"a Vc search of its own in {own}"


# ----------------------------------------------------------------------------
# Operating-point guesses
# ----------------------------------------------------------------------------
def subcircuits(paths):
    """Instances and nets of every subcircuit in the given netlists, later files first."""
    found = {}
    for path in paths:
        name = None
        for raw_line in path.read_text().splitlines():
            line = raw_line.split("$")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0] == ".subckt":
                name = words[1]
                found[name] = {"nets": set(words[2:]), "instances": {}}
            elif words[0] == ".ends":
                name = None
            elif name and words[0][0] in "xmrcdvi":
                nodes = [word for word in words[1:] if "=" not in word]
                found[name]["instances"][words[0]] = nodes[-1]
                found[name]["nets"].update(nodes[:-1] if words[0][0] == "x" else nodes[:2])
    return found


def test_every_nodeset_names_a_node_of_the_filter():
    extracted = ROOT / "build" / "extracted" / "gm_core_merged.spice"
    assert extracted.is_file(), "build/extracted/gm_core_merged.spice is missing: run make extract"
    cells = sorted((ROOT / "cells").glob("*.spice"))
    netlists = subcircuits([path for path in cells if path.name != "gm_core.spice"] + [extracted])

    lines = [line for line in (ROOT / "benches" / "nodeset.inc").read_text().splitlines()
             if line.startswith(".nodeset")]
    assert len(lines) > 100
    unknown = []
    for line in lines:
        path = line.split("v(", 1)[1].split(")", 1)[0].lower().split(".")
        if path[0] != "xdut":
            if path[0] not in ("outp", "outn"):
                unknown.append(".".join(path))
            continue
        cell = "yamgmc"
        for instance in path[1:-1]:
            cell = netlists.get(cell, {"instances": {}})["instances"].get(instance)
            if cell is None:
                break
        if cell is None or path[-1] not in netlists.get(cell, {"nets": set()})["nets"]:
            unknown.append(".".join(path))
    assert not unknown, f"nodesets on nodes that the filter does not have: {unknown[:10]}"


def test_every_bank_switch_node_follows_its_code_bit():
    top = (ROOT / "cells" / "yamgmc.spice").read_text().lower().splitlines()
    banks = [line.split()[0] for line in top if line.startswith("x") and "capbank" in line.split()]
    assert len(banks) == 3

    guesses = {}
    for line in (ROOT / "benches" / "nodeset.inc").read_text().splitlines():
        if line.startswith(".nodeset"):
            node, value = line[len(".nodeset v("):].split(")=", 1)
            guesses[node.lower()] = value

    missing, fixed, coded = [], [], []
    for bank in banks:
        for bit in range(4):
            for kind in ("a", "b", "g", "h", "codeb"):
                node = f"xdut.{bank}.{kind}{bit}"
                if node not in guesses:
                    missing.append(node)
                elif kind in ("a", "b") and "code" in guesses[node]:
                    coded.append(node)
                elif kind not in ("a", "b") and f"(1 - code{bit})" not in guesses[node]:
                    fixed.append(node)
    assert not missing, f"bank switch nodes without a guess: {missing[:10]}"
    assert not fixed, f"switch nodes whose guess ignores their code bit: {fixed[:10]}"
    assert not coded, f"p-n plates whose guess depends on the code: {coded[:10]}"


def test_cmloop_couplings_stay_between_nets_of_one_subcircuit():
    scopes = {"gm_core_open": {"cm": "cm", "outp": "outp", "outn": "outn", "kd1": "kd1"},
              "cmfb": {"xcmfb_sd": "sd", "xcmfb_tail": "tail", "cm": "cm", "trim": "trim"}}
    caps = [("cm", "outp", 30.0),          # both in the top: kept there
            ("xcmfb_sd", "xcmfb_tail", 8.0),  # both in the cmfb: kept there
            ("trim", "xcmfb_sd", 3.0),     # trim is a port of the cmfb: kept there
            ("cm", "vcm", 20.0),           # a bias line holds vcm: load on cm
            ("kd1", "xcmfb_sd", 2.0),      # no subcircuit holds both: load on each
            ("cm", "kd1", 0.5)]            # below the least coupling kept: load on each
    ground, coupled = deck.wire_loads(scopes, caps)
    assert coupled["gm_core_open"] == {("cm", "outp"): 30.0}
    assert coupled["cmfb"] == {("sd", "tail"): 8.0, ("sd", "trim"): 3.0}
    assert ground == {"cm": 20.5, "kd1": 2.5, "xcmfb_sd": 2.0}


def test_cmloop_deck_drops_the_coupling_of_partner_nets(tmp_path):
    extracted = tmp_path / "core.spice"
    extracted.write_text("* test core\nC1 outp outn 12e-15\nC2 outp vss 5e-15\n")
    caps = deck.extracted_caps(extracted)
    assert [(first, second) for first, second, _ in caps] == [("outp", "vss")]
    assert caps[0][2] == pytest.approx(5.0)
