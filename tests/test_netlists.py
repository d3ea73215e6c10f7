# ---------------------------------------------------------------------------
# test_netlists.py  every follower loop closed outside the loop bench
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from conftest import CASES, ROOT

# ---------------------------------------------------------------------------
# open cells and their split pairs
# ---------------------------------------------------------------------------
# The conveyors bring the follower's feedback gate out as xf so that the loop
# bench can break the loop there. An instance that leaves xf apart from x
# simulates without a warning, with its X node at a rail.
SPLIT = {
    "ccii_core":   (("x", "xf"),),
    "ccii":        (("x", "xf"),),
    "summer":      (("x", "xf"),),
    "dpr_open":    (("x", "xf"),),
    "biquad_open": (("in", "xf1"), ("x2", "xf2"), ("x3", "xf3"), ("x4", "xf4")),
}
LOOP_BENCH = ROOT / "benches" / "loop.sp"


# ---------------------------------------------------------------------------
# reader
# ---------------------------------------------------------------------------
def _lines(path):
    """Logical lines of a deck, continuations joined, comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def _ports(paths):
    """Port names of every subcircuit defined in the files."""
    ports = {}
    for path in paths:
        for line in _lines(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                ports[words[1].lower()] = [w.lower() for w in words[2:]
                                           if "=" not in w]
    return ports


def open_loops(path, ports):
    """Instances in a file that leave a follower's x and xf apart.

    An instance inside a subcircuit that has both nodes as its own ports
    passes them on, so the parent answers for it.
    """
    found = []
    own = set()
    for line in _lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            own = {w.lower() for w in words[2:] if "=" not in w}
            continue
        if head == ".ends":
            own = set()
            continue
        if not head.startswith("x"):
            continue
        nodes = [w.lower() for w in words[1:] if "=" not in w]
        cell = nodes[-1] if nodes else ""
        if cell not in SPLIT or cell not in ports:
            continue
        names = ports[cell]
        if len(nodes) - 1 != len(names):
            found.append((words[0], "port count"))
            continue
        pins = dict(zip(names, nodes[:-1]))
        for a, b in SPLIT[cell]:
            if pins[a] != pins[b] and not {pins[a], pins[b]} <= own:
                found.append((words[0], f"{a}={pins[a]} {b}={pins[b]}"))
    return found


# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------
CIRCUITS = sorted((ROOT / "circuits").glob("*.sp"))
DECKS    = sorted((ROOT / "benches").glob("*.sp"))
PORTS    = _ports(CIRCUITS)


def test_every_split_cell_is_defined():
    assert set(SPLIT) <= set(PORTS)


@pytest.mark.parametrize("path", CIRCUITS + [d for d in DECKS
                                             if d != LOOP_BENCH],
                         ids=lambda p: p.name)
def test_follower_loops_closed(path):
    assert open_loops(path, PORTS) == []


def test_open_gate_is_found():
    found = open_loops(CASES / "xf_open.sp", PORTS)
    assert [name for name, _ in found] == ["XBAD", "XTILE"]


def test_wrong_port_count_is_found():
    found = open_loops(CASES / "xf_short.sp", PORTS)
    assert found == [("XOLD", "port count")]
