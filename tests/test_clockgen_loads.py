# ------------------------------------------------------------------------------
# test_clockgen_loads.py  clock bench loads against the modulator top
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "modulator.spice"
BENCH = ROOT / "benches" / "clockgen_timing.sp"

# The bench grounds the modulator's ground ports, and gives the clock
# generator a supply of its own so that its current can be measured.
GROUNDS = {"avss": "0", "dvss": "0"}
OWN_SUPPLY = {"xclock": {"avdd": "clkdd"}}


def cards(text):
    """SPICE cards with continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"continuation with no card: {line!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def top_elements(text):
    """Instances and capacitors of the modulator subcircuit, as name to words."""
    elements, inside = {}, False
    for card in cards(text):
        words = card.lower().split()
        if words[0] == ".subckt" and words[1] == "modulator":
            inside = True
        elif words[0] == ".ends" and inside:
            return elements
        elif inside and words[0][0] in "xc":
            elements[words[0]] = words[1:]
    raise ValueError("no complete .subckt modulator")


def bench_elements(text):
    """Instances and capacitors at the bench's top level, as name to words."""
    elements, depth = {}, 0
    for card in cards(text.split("\n", 1)[1]):
        words = card.lower().split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0][0] in "xc":
            elements[words[0]] = words[1:]
    return elements


def differences(top, bench):
    """Elements of the top that the bench leaves out or connects otherwise."""
    found = []
    for name, words in top.items():
        expected = [OWN_SUPPLY.get(name, {}).get(word, GROUNDS.get(word, word)) for word in words]
        if name not in bench:
            found.append(f"{name} missing")
        elif bench[name] != expected:
            found.append(f"{name}: {' '.join(bench[name])} against {' '.join(expected)}")
    return found


def test_bench_carries_every_load_of_the_top():
    top = top_elements(TOP.read_text())
    assert len(top) >= 18
    assert differences(top, bench_elements(BENCH.read_text())) == []


def test_moved_net_and_dropped_load_are_found():
    top = top_elements(TOP.read_text())
    bench = bench_elements(BENCH.read_text())
    moved = dict(bench, xcomp="avdd 0 x2p x2n p1 p1b p2b p2 d db comparator".split())
    dropped = {name: words for name, words in bench.items() if name != "cwp2d"}
    assert differences(top, moved) == ["xcomp: avdd 0 x2p x2n p1 p1b p2b p2 d db comparator"
                                       " against avdd 0 x2p x2n p1 p1b p2 p2b d db comparator"]
    assert differences(top, dropped) == ["cwp2d missing"]


def test_clock_generator_on_its_own_supply():
    bench = bench_elements(BENCH.read_text())
    assert bench["xclock"][0] == "clkdd"


def test_unfinished_top_fails():
    text = TOP.read_text()
    with pytest.raises(ValueError):
        top_elements(text[:text.lower().index(".ends")])
    with pytest.raises(ValueError):
        cards("+ p1 p2\n")
