# ---------------------------------------------------------------------------
# test_datasheet.py  readers of the datasheet generator
# ---------------------------------------------------------------------------
import pytest

from meas import MeasurementError, datasheet

# ---------------------------------------------------------------------------
# values.csv
# ---------------------------------------------------------------------------
HEAD = "row,where,value,unit,netlist\n"


def test_values_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "q_n8,slow n=8 n0=8,0.99,,schematic\n"
                    'csn_weight_b0,"tt, 3sigma of 30 samples",2.6,%,configured\n')
    rows = datasheet.read_values(path)
    assert rows[0][:2] == ("q_n8", "slow")
    assert rows[1][1] == "tt" and rows[1][3] == pytest.approx(2.6)


def test_values_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "q_n8,tt n=8 n0=8,abc,,schematic\n")
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.read_values(path)


def test_values_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nq_n8,1\n")
    with pytest.raises(MeasurementError, match="unknown columns"):
        datasheet.read_values(path)


def test_values_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


# ---------------------------------------------------------------------------
# signoff's table and the codes map
# ---------------------------------------------------------------------------
def test_status_in_order(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                    "|---|---|---|---|---|---|---|---|\n"
                    "| \\|LP\\| gain | at most 0.1 | 0.01 |  | tt | 0 | 0.01 | met |\n"
                    "| start | at most 200 |  | us |  |  |  | not measured |\n")
    assert datasheet.read_status(path) == [("|LP| gain", "met"),
                                           ("start", "not measured")]


def test_status_unparsed_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("head\n---\n| a | b |\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        datasheet.read_status(path)


def test_map_needs_every_pair(tmp_path):
    lines = ["n,n0,f0_khz,q,marked"] + [f"{n},1,{n},1,0" for n in range(1, 16)]
    (tmp_path / "codes_map.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="15 pairs"):
        datasheet.read_map(tmp_path)


def test_map_checks_garbled_fail(tmp_path):
    (tmp_path / "checks.csv").write_text(
        "n,n0,f0_model_khz,f0_tr_khz,f0_diff_pct,q_model,q_tr,q_diff_pct\n"
        "1,15,9.5,,1,0.07,0.07,0\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        datasheet.read_map_checks(tmp_path)


# ---------------------------------------------------------------------------
# power table
# ---------------------------------------------------------------------------
def test_power_table_names_a_drifting_run(tmp_path):
    for corner in datasheet.CORNERS:
        for n, n0 in datasheet.POWER_PAIRS:
            folder = tmp_path / "power" / f"{corner}_n_{n}_n0_{n0}"
            folder.mkdir(parents=True)
            text = ("idd_ua = 59.1\nsettle_us = 38.2\n" if n == 15 else
                    "post power: supply current drifts 0.5%: run longer\n")
            (folder / "post.log").write_text(text)
    rows = datasheet.power_table(tmp_path, "idd_ua")
    assert rows[0] == ["tt", "59.10", "no value, still drifting at the end of the run"]


# ---------------------------------------------------------------------------
# figures read from a bench's log
# ---------------------------------------------------------------------------
def test_bench_figure_by_corner(tmp_path):
    row = {"name": "f0_n1", "figure": "codes.f0_n1_khz", "at": {"n0": 8}}
    for corner, text in (("tt", "f0_n1_khz = 9.63\n"),
                         ("slow", "post codes: pole fit names no pair\n")):
        folder = tmp_path / "codes" / f"{corner}_n0_8"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    assert datasheet.bench_figure(tmp_path, row, "tt") == 9.63
    assert datasheet.bench_figure(tmp_path, row, "slow") == "no value"
    assert datasheet.bench_figure(tmp_path, row, "fast") is None


def test_bench_figure_of_a_command_bench(tmp_path):
    row = {"name": "model_f0", "figure": "model.f0_error_pct", "at": {"n0": 8}}
    folder = tmp_path / "model" / "fast_n0_8"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("q_md_n04 = 0.5\nf0_error_pct = 1.01\n")
    assert datasheet.bench_figure(tmp_path, row, "fast") == 1.01


def test_bench_figure_needs_both_codes(tmp_path):
    row = {"name": "startup_low_codes", "figure": "power.settle_us",
           "at": {"n": 1, "n0": 15}}
    folder = tmp_path / "power" / "fast_n_15_n0_8"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("settle_us = 27.0\n")
    assert datasheet.bench_figure(tmp_path, row, "fast") is None


# ---------------------------------------------------------------------------
# fit order spread against the margins of code linearity and f0(1)
# ---------------------------------------------------------------------------
LIMIT_ROWS = [{"name": "code_linearity", "min": 0.97, "max": 1.03},
              {"name": "f0_n1",          "min": 6.5,  "max": 16}]


def _codes(ratio, f0, spread):
    return {"ratio_worst": ratio, "f0_n1_khz": f0, "fit_n01_order": 5,
            "fit_n01_spread_pct": spread}


def test_spread_within_both_margins_says_nothing():
    assert datasheet.not_shown_met({"tt": _codes(0.980, 9.63, 0.32)},
                                   LIMIT_ROWS) == []


def test_spread_beyond_both_margins_names_both():
    lines = datasheet.not_shown_met({"fast": _codes(0.974, 15.81, 2.14)},
                                    LIMIT_ROWS)
    assert len(lines) == 1
    assert "2.14%" in lines[0]
    assert "fast is not shown met for code linearity and f0(1)" in lines[0]


def test_spread_beyond_one_margin_names_that_row():
    lines = datasheet.not_shown_met({"fast": _codes(1.00, 15.9, 1.0)},
                                    LIMIT_ROWS)
    assert lines and lines[0].endswith("not shown met for f0(1).")


def test_corner_without_a_pair_at_n1_says_nothing():
    assert datasheet.not_shown_met({"slow": {"f0_n15_khz": 96.9}},
                                   LIMIT_ROWS) == []
