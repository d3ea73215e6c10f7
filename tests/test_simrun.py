# ---------------------------------------------------------------------------
# test_simrun.py  judging a make target's signoff sim run
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from meas import MeasurementError
from meas.simrun import REQUIRED, judge

from conftest import CASES, ROOT

# ---------------------------------------------------------------------------
# synthetic runs
# ---------------------------------------------------------------------------
MISSED = ("row q_n8, missed on the schematic: 27.8 (at least 0.85, at most "
          "1.15) at tt n=15.0 n0=1.0\n")
UNMEASURED = ("row function, not measured: 1 of 1 runs gave no value: at tt "
              "n=15.0 n0=1.0, the post of bench bode exited with 1\n")


def write_log(root, bench, names, age=0.0, folder="tt_n_15_n0_1"):
    log = root / f"build/signoff/biquad.sim.{bench}/spec/{bench}/{folder}"
    log.mkdir(parents=True, exist_ok=True)
    path = log / "post.log"
    path.write_text("".join(f"{name} = {index + 1.5}\n"
                            for index, name in enumerate(names)))
    stamp = time.time() - age
    os.utime(path, (stamp, stamp))
    return path


@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


# ---------------------------------------------------------------------------
# a completed run passes whatever rows it missed
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("bench", ["bode", "codes"])
@pytest.mark.parametrize("returncode, output", [(0, ""), (1, MISSED)])
def test_completed_run_passes(root, bench, returncode, output):
    started = time.time() - 1
    write_log(root, bench, REQUIRED[bench])
    figures = judge(bench, returncode, output, started)
    assert sorted(figures) == sorted(REQUIRED[bench])


# ---------------------------------------------------------------------------
# a failed run fails
# ---------------------------------------------------------------------------
def test_unmeasured_row_fails(root):
    started = time.time() - 1
    write_log(root, "bode", REQUIRED["bode"])
    with pytest.raises(MeasurementError, match="not measured"):
        judge("bode", 1, MISSED + UNMEASURED, started)


@pytest.mark.parametrize("returncode", [2, -9, 127])
def test_signoff_error_fails(root, returncode):
    started = time.time() - 1
    write_log(root, "bode", REQUIRED["bode"])
    with pytest.raises(MeasurementError, match="exited with"):
        judge("bode", returncode, "", started)


@pytest.mark.parametrize("bench", ["bode", "codes"])
def test_missing_figure_fails(root, bench):
    started = time.time() - 1
    names = list(REQUIRED[bench])
    lost = names.pop(len(names) // 2)
    write_log(root, bench, names)
    with pytest.raises(MeasurementError, match=f"missing: {lost}"):
        judge(bench, 0, "", started)


def test_no_post_log_fails(root):
    with pytest.raises(MeasurementError, match="no post log"):
        judge("bode", 0, "", time.time() - 1)


def test_stale_post_log_is_not_read(root):
    """A log left by an earlier run is older than this run's start."""
    started = time.time() - 1
    write_log(root, "codes", REQUIRED["codes"], age=3600)
    with pytest.raises(MeasurementError, match="no post log"):
        judge("codes", 0, "", started)


def test_two_fresh_post_logs_fail(root):
    started = time.time() - 1
    write_log(root, "bode", REQUIRED["bode"], folder="tt_a")
    write_log(root, "bode", REQUIRED["bode"], folder="tt_b")
    with pytest.raises(MeasurementError, match="2 post logs"):
        judge("bode", 0, "", started)


def test_garbled_post_log_fails(root):
    started = time.time() - 1
    path = write_log(root, "bode", REQUIRED["bode"])
    path.write_text(path.read_text() + "Traceback (most recent call last)\n")
    with pytest.raises(MeasurementError, match="unparsed line"):
        judge("bode", 0, "", started)


# ---------------------------------------------------------------------------
# make bode on a copy with a broken deck
# ---------------------------------------------------------------------------
LEFT_OUT = shutil.ignore_patterns(".git", ".venv", "build", "spec",
                                  "__pycache__", "*.pyc")


def test_make_bode_fails_on_broken_deck(tmp_path):
    """The whole target: layout, signoff sim, ngspice and simrun.

    The copy borrows this interpreter's environment as its .venv, and its
    requirements.txt is made old so that make does not build a new one.
    """
    venv = Path(sys.prefix)
    assert (venv / "bin" / "python").exists(), f"no python in {venv}"
    copy = tmp_path / "tile"
    shutil.copytree(ROOT, copy, ignore=LEFT_OUT)
    (copy / ".venv").symlink_to(venv)
    os.utime(copy / "requirements.txt", (0, 0))
    patched = subprocess.run(
        ["patch", "-p1", "-i", str(CASES / "bode_broken_deck.patch")],
        cwd=copy, capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = subprocess.run(["make", "bode", "N=8", "N0=8", "CORNER=tt"],
                            cwd=copy, capture_output=True, text=True,
                            timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert "make bode: failed" in output, output
    assert "not measured" in output, output
