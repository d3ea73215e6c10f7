# ============================================================================
# test_rules.py  own layout rules on small drawn cases
# ============================================================================
# Each case writes a GDS with one violation or its legal twin and expects
# exactly that violation, or none, from layout/rules.py.

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT  = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", RULES)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
TOPMETAL2 = (134, 0)


def write(path, boxes):
    """boxes: (layer, x1, y1, x2, y2) in um, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in boxes:
        li = layout.layer(*layer)
        top.shapes(li).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def nplus(x, y):
    return [(ACTIV, x, y, x + 2, y + 2)]


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def two_lines(layer, wide, narrow, gap, run):
    """A wide line and a narrow one beside it, run um of common length."""
    return [(layer, 0, 0, run, wide),
            (layer, 0, wide + gap, run, wide + gap + narrow)]


def found(path):
    return rules.check(str(path))


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def test_lu_b_tie_within_reach(tmp_path):
    gds = write(tmp_path / "near.gds", nplus(0, 0) + tie(19.5, 0))
    assert found(gds) == []


def test_lu_b_tie_too_far(tmp_path):
    gds = write(tmp_path / "far.gds", nplus(0, 0) + tie(23, 0))
    out = found(gds)
    assert len(out) == 1 and out[0].startswith("LU.b")


def test_lu_b_long_strip_far_end(tmp_path):
    strip = [(ACTIV, 0, 0, 50, 1)]
    gds = write(tmp_path / "strip.gds", strip + tie(-2, 0))
    out = found(gds)
    assert len(out) == 1 and out[0].startswith("LU.b")


def test_lu_b_n_well_area_is_not_n_plus(tmp_path):
    well = [(NWELL, -1, -1, 3, 3)]
    gds = write(tmp_path / "well.gds", nplus(0, 0) + well + tie(40, 0))
    assert found(gds) == []


# ----------------------------------------------------------------------------
# wide-metal spacing
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("layer, wide, narrow, short, legal", [
    (METAL1,    0.50, 0.16, 0.20,  0.22),
    (METAL2,    0.50, 0.20, 0.22,  0.24),
    (METAL1,   10.50, 0.16, 0.50,  0.60),
    (METAL2,   10.50, 0.20, 0.50,  0.60),
    (TOPMETAL2, 6.00, 1.64, 4.00,  5.00),
])
def test_wide_spacing(tmp_path, layer, wide, narrow, short, legal):
    run = 60.0 if layer == TOPMETAL2 else 12.0
    bad = write(tmp_path / "bad.gds", two_lines(layer, wide, narrow, short, run))
    good = write(tmp_path / "good.gds", two_lines(layer, wide, narrow, legal, run))
    out = found(bad)
    assert len(out) == 1 and "wide spacing" in out[0]
    assert found(good) == []


def test_wide_spacing_needs_a_wide_line(tmp_path):
    gds = write(tmp_path / "narrow.gds", two_lines(METAL1, 0.20, 0.16, 0.20, 12.0))
    assert found(gds) == []


def test_wide_spacing_needs_a_long_run(tmp_path):
    gds = write(tmp_path / "run.gds", two_lines(METAL1, 0.50, 0.16, 0.20, 0.8))
    assert found(gds) == []


# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------
def run_rules(*args):
    return subprocess.run([sys.executable, str(RULES), *args],
                          capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    res = run_rules(str(tmp_path / "none.gds"))
    assert res.returncode == 2


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"not a layout at all")
    res = run_rules(str(bad))
    assert res.returncode == 2


def test_violation_exits_one(tmp_path):
    gds = write(tmp_path / "far.gds", nplus(0, 0) + tie(23, 0))
    res = run_rules(str(gds))
    assert res.returncode == 1
    assert res.stdout.strip().splitlines()[-1].startswith("rules: 1 violations")
