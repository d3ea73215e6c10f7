# ---------------------------------------------------------------------------
# test_netlists.py  follower loops closed, model tile passives as the tile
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


# ---------------------------------------------------------------------------
# loop bench: open followers probed as Tian's method needs
# ---------------------------------------------------------------------------
TILE_PAIRS = (("x1", "xf1"), ("x2", "xf2"), ("x3", "xf3"), ("x4", "xf4"))


def loop_probes(path):
    """Each loop_tile instance's open pairs, and the deck's probe lines."""
    ports = _ports([path])["loop_tile"]
    opened, voltage, current = {}, {}, {}
    depth = 0
    for line in _lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and head.startswith("x") and "loop_tile" in line:
            nodes = [w.lower() for w in words[1:] if "=" not in w][:-1]
            pins = dict(zip(ports, nodes))
            opened[words[0]] = [(pins[a], pins[b]) for a, b in TILE_PAIRS
                                if pins[a] != pins[b]]
        elif depth == 0 and head.startswith("vp"):
            voltage[(words[1].lower(), words[2].lower())] = words[0]
        elif depth == 0 and head.startswith("ip"):
            current[words[2].lower()] = words[1].lower()
    return opened, voltage, current


def test_loop_bench_opens_followers_only_at_probes():
    """Every tile opens some follower, and each open pair has a 0 V source
    from x to xf and a current source from ground into xf, which join the
    pair again while they are off."""
    opened, voltage, current = loop_probes(LOOP_BENCH)
    assert opened and all(opened.values()), opened
    for name, pairs in opened.items():
        for x, xf in pairs:
            assert (x, xf) in voltage, name
            assert current.get(xf) == "0", name


# ---------------------------------------------------------------------------
# model tile against the transistor tile
# ---------------------------------------------------------------------------
PASSIVE = re.compile(r"^(X\w+)\s.*\b(rhigh|rppd|cap_cmim)\s+(w=\S+\s+l=\S+)",
                     re.IGNORECASE)
MODEL_PASSIVES = ("XRt", "XC1", "XRz1", "XR2", "XC2", "XRz2", "XR3", "XRd")


def passives(*paths):
    found = {}
    for path in paths:
        for line in (ROOT / path).read_text().splitlines():
            match = PASSIVE.match(line)
            if match:
                found[match.group(1)] = (match.group(2), match.group(3))
    return found


def test_model_tile_passives_match():
    circuit = passives("circuits/biquad.sp", "circuits/dpr.sp")
    model = passives("model/biquad.sp")
    for name in MODEL_PASSIVES:
        assert model[name] == circuit[name], name


def test_model_benches_hold_tile_loads():
    circuit = passives("circuits/biquad.sp", "circuits/dpr.sp")
    cv3 = passives("model/cv3.sp")
    cv4 = passives("model/cv4.sp")
    for name in ("XRQ3", "XRR3", "XCL1"):
        assert cv3[name] == circuit[name], name
    assert cv4["XCA"] == circuit["XCA"]
    assert cv4["XR"] == circuit["XRd"]
