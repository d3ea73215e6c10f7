# ---------------------------------------------------------------------------
# test_ccii.py  post step of the conveyor block bench
# ---------------------------------------------------------------------------
import shutil

import pytest

from conftest import CASES, figures, run_post
from meas import MeasurementError
from meas.ccii import figures as bench_figures
from meas.ccii import read_record, worst

RECORD = (CASES / "ccii_record.txt").read_text()


def edited(name, value):
    """The case record with one line's value replaced."""
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line
             for line in RECORD.splitlines()]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# known record
# ---------------------------------------------------------------------------
def test_known_record():
    result = dict(bench_figures(read_record(RECORD)))
    assert result["offset_n01_mv"] == pytest.approx(0.8)
    assert result["offset_n08_mv"] == pytest.approx(1.2)
    assert result["offset_n15_mv"] == pytest.approx(0.5)
    assert result["offset_spread_mv"] == pytest.approx(0.7)
    assert result["zinv_error_worst"] == pytest.approx(0.008)
    assert result["idle_ua"] == pytest.approx(1.5)
    assert result["tail_ua"] == pytest.approx(1.0)
    assert result["idle_per_tail"] == pytest.approx(1.5)
    assert result["rz_n01_gohm"] == pytest.approx(2.5)
    assert result["load_sat_margin_mv"] == pytest.approx(53.0)


def test_load_in_triode_reads_negative():
    text = edited("load_vsd_n15_v", 0.1).replace(
        "load_rep_vsd_n15_v = 0.1801", "load_rep_vsd_n15_v = 0.1")
    result = dict(bench_figures(read_record(text)))
    assert result["load_sat_margin_mv"] == pytest.approx(-27.0)


def test_load_replica_off_bias_fails():
    with pytest.raises(MeasurementError, match="not at the load's bias"):
        bench_figures(read_record(edited("load_rep_vsd_n15_v", 0.17)))


def test_post_step_prints_the_figures(tmp_path):
    shutil.copy(CASES / "ccii_record.txt", tmp_path / "ccii.txt")
    result = run_post("ccii", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["offset_spread_mv"] == pytest.approx(0.7)
    assert printed["zinv_error_worst"] == pytest.approx(0.008)


# ---------------------------------------------------------------------------
# worst picks, both orders
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(0.995, 1.02), (1.02, 0.995)])
def test_zinv_worst_in_both_orders(first, second):
    text = RECORD
    for name, value in (("zinv_gain_n01", first), ("zinv_gain_n15", second),
                        ("zinv_gain_n08", 1.0)):
        text = "\n".join(f"{name} = {value}" if line.startswith(f"{name} = ")
                         else line for line in text.splitlines())
    result = dict(bench_figures(read_record(text)))
    assert result["zinv_error_worst"] == pytest.approx(0.02)


@pytest.mark.parametrize("low, high", [(-0.0004, 0.0009), (0.0009, -0.0004)])
def test_offset_spread_in_both_orders(low, high):
    text = edited("offset_n01_v", low)
    text = "\n".join(f"offset_n01_early_v = {low}"
                     if line.startswith("offset_n01_early_v") else line
                     for line in text.splitlines())
    text = "\n".join(f"offset_n15_v = {high}\noffset_n15_early_v = {high}"
                     if line.startswith("offset_n15_v") else line
                     for line in text.splitlines()
                     if not line.startswith("offset_n15_early_v"))
    result = dict(bench_figures(read_record(text)))
    assert result["offset_spread_mv"] == pytest.approx(1.6)


def test_worst_keeps_the_sign_out():
    assert worst({1: -0.03, 2: 0.02}) == (1, pytest.approx(0.03))
    assert worst({1: 0.02, 2: -0.03}) == (2, pytest.approx(0.03))


# ---------------------------------------------------------------------------
# missing and garbled input
# ---------------------------------------------------------------------------
def test_missing_line_fails():
    text = "\n".join(line for line in RECORD.splitlines()
                     if not line.startswith("rz_n01_ohm"))
    with pytest.raises(MeasurementError, match="missing rz_n01_ohm"):
        read_record(text)


def test_empty_value_fails():
    # a failed ngspice 'let' leaves the echo with nothing after '='
    with pytest.raises(MeasurementError, match="unparsed line"):
        read_record(edited("zinv_gain_n08", ""))


@pytest.mark.parametrize("value", ["nan", "inf", "1.0.2", "0x10"])
def test_garbled_value_fails(value):
    with pytest.raises(MeasurementError):
        read_record(edited("tail_n15_a", value))


def test_unknown_and_repeated_lines_fail():
    with pytest.raises(MeasurementError, match="unknown name"):
        read_record(RECORD + "\nstray_v = 1\n")
    with pytest.raises(MeasurementError, match="given twice"):
        read_record(RECORD + "\nrz_n01_ohm = 1e9\n")


def test_missing_file_fails(tmp_path):
    result = run_post("ccii", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_drift_fails_run_longer():
    with pytest.raises(MeasurementError, match="run longer"):
        bench_figures(read_record(edited("idle_n15_early_a", 1.45e-06)))
    with pytest.raises(MeasurementError, match="run longer"):
        bench_figures(read_record(edited("offset_n08_early_v", 0.00125)))


def test_non_positive_rz_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        bench_figures(read_record(edited("rz_n01_ohm", -1e9)))
