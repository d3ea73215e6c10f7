# ---------------------------------------------------------------------------
# test_post.py  post steps on synthetic SIGNOFF_DIR folders
# ---------------------------------------------------------------------------
import re
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

from conftest import ROOT, figures, raw_plot, run_ngspice, run_post, write_raw
from test_loop import probe_records, two_pole_loop

from meas import MeasurementError, post
from meas import biquad as biquad_module
from meas.biquad import FitFailure
from meas.post import BenchFailure, worst_margin

# ---------------------------------------------------------------------------
# synthetic benches
# ---------------------------------------------------------------------------
FREQ     = np.logspace(1, 8, 351)
F0       = 9.64e3
INPUT    = 1e-7 * (0.98 + 0.05j)      # ammeter current, not a unit
OUTPUTS  = ("lp", "bp", "hp", "br", "ap")


def biquad(freq, f0, q):
    """Ideal -H of the five outputs by scipy.signal.freqs."""
    w0 = 2 * np.pi * f0
    numerators = {"lp": [w0 ** 2], "bp": [w0, 0], "hp": [1, 0, 0],
                  "br": [1, 0, w0 ** 2], "ap": [1, -w0 / q, w0 ** 2]}
    return {name: -signal.freqs(b, [1, w0 / q, w0 ** 2],
                                worN=2 * np.pi * freq)[1]
            for name, b in numerators.items()}


def write_bode(directory, f0=F0, q=1.0, scale=1.0, freq=FREQ, scales=None):
    h = biquad(freq, f0, q)
    for name, factor in (scales or {}).items():
        h[name] = factor * h[name]
    names = ["frequency", "i(vin)"] + [f"v{name}#branch" if name == "hp"
                                       else f"i(v{name})" for name in OUTPUTS]
    columns = [freq + 0j, np.full(freq.size, INPUT)]
    columns += [scale * h[name] * INPUT for name in OUTPUTS]
    write_raw(directory / "bode.raw", [raw_plot("AC Analysis", names, columns)])


def write_codes(directory, ratios, f1=F0):
    for n in range(1, 16):
        f0 = n * f1 * ratios.get(n, 1.0)
        h = biquad(FREQ, f0, 1.0)
        names = ["frequency", "i(vin)", "i(vbp)", "i(vlp)", "i(vhp)"]
        columns = [FREQ + 0j, np.full(FREQ.size, INPUT)]
        columns += [h[name] * INPUT for name in ("bp", "lp", "hp")]
        write_raw(directory / f"codes_{n:02d}.raw",
                  [raw_plot("AC Analysis", names, columns)], "ascii")


def write_thd(directory, peak=100e-9):
    frequency = F0 / 5
    t = np.linspace(0, 12 / frequency, 2401)
    phase = 2 * np.pi * frequency * t
    source = peak * np.sin(phase) + 2e-9
    output = -peak * (np.sin(phase) + 0.01 * np.sin(2 * phase + 1.1)
                      + 0.005 * np.sin(3 * phase + 2.3))
    write_raw(directory / "thd.raw", [raw_plot(
        "Transient Analysis", ["time", "i(vin)", "i(vlp)"],
        [t, source, output])])


HOLD_RELEASE = 40e-6           # s, hold gate falls through VDD/2


def write_power(directory, release=HOLD_RELEASE):
    t = np.linspace(0, 300e-6, 3001)
    idd = np.where(t <= 10e-6, 60e-6 * t / 10e-6,
                   40e-6 * (1 + 0.5 * np.exp(-(t - 10e-6) / 5e-6)))
    vdd = np.minimum(t / 10e-6, 1.0) * 1.2
    gate = vdd * np.clip((release + 5e-6 - t) / 10e-6, 0.0, 1.0)
    write_raw(directory / "power.raw", [raw_plot(
        "Transient Analysis", ["time", "vdd#branch", "v(vdd)",
                               "v(hold)"], [t, -idd, vdd, gate])])


def loop_gain(gain, poles):
    a = [1.0]
    for p in poles:
        a = np.polymul(a, [1 / (2 * np.pi * p), 1])
    return signal.freqs([gain], a, worN=2 * np.pi * FREQ)[1]


LOOPS = {                      # file, loop gain
    "_cv2_d08":  ("loop_cv2_d08.raw", (1000, [1e3, 1e6])),
    "_cv2_d01":  ("loop_cv2_d01.raw", (1000, [1e3, 3e6])),
    "_cv3_d08":  ("loop_cv3_d08.raw", (700, [1.5e3, 2e6])),
    "_cv3_d01":  ("loop_cv3_d01.raw", (700, [1.5e3, 0.8e6])),
    "_cv4_n15":  ("loop_cv4_n15.raw", (600, [1e3, 2.5e6])),
    "_cv4_n01":  ("loop_cv4_n01.raw", (600, [1e3, 5e6])),
    "_summer":   ("loop_summer.raw",  (500, [2e3, 3e6])),
    "_bias":     ("loop_bias.raw",    (100, [1e2, 4e4])),
}
# worst of each group, the smaller margin coming first and last in turn
WORST = {"": "_cv2_d08", "_cv3": "_cv3_d01", "_cv4": "_cv4_n15",
         "_summer": "_summer", "_bias": "_bias"}
RECORDS = ["v(v1)", "i(i1)", "v(v2)", "i(i2)"]


def write_loops(directory):
    """Both probe runs of Tian's method on each analytic loop."""
    for key, (name, (gain, poles)) in LOOPS.items():
        records = probe_records(FREQ, *two_pole_loop(gain, poles))
        write_raw(directory / name, [raw_plot(
            "AC Analysis", ["frequency"] + RECORDS, [FREQ + 0j] + records)])


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# ---------------------------------------------------------------------------
# bode
# ---------------------------------------------------------------------------
def test_bode(tmp_path):
    write_bode(tmp_path)
    result = run_post("bode", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    gains = ["lp", "bp", "hp", "br_lo", "br_hi", "ap_lo", "ap_hi"]
    assert list(found) == (["f0_khz", "q", "f0_cross_khz"]
                           + [f"gain_{key}" for key in gains]
                           + [f"gain_error_{name}" for name in OUTPUTS]
                           + ["response_error"]
                           + [f"error_{name}" for name in OUTPUTS])
    assert found["f0_khz"] == pytest.approx(9.64, rel=1e-4)
    assert found["f0_cross_khz"] == pytest.approx(9.64, rel=1e-4)
    assert found["q"] == pytest.approx(1.0, rel=1e-4)
    for key in gains:
        assert found[f"gain_{key}"] == pytest.approx(1.0, abs=1e-4)
    assert found["response_error"] < 1e-3


@pytest.mark.parametrize("q, n, n0, damping", [
    (1.0,  8, 8, 0.0),
    (1.25, 8, 8, 0.2),
    (20.0, 15, 1, 1 / 15 - 1 / 20),
])
def test_bode_damping_error_with_codes(tmp_path, q, n, n0, damping):
    write_bode(tmp_path, q=q)
    result = run_post("bode", tmp_path, n=n, n0=n0)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["damping_error"] == pytest.approx(damping, abs=2e-4)


def test_bode_unreadable_codes_fail(tmp_path):
    write_bode(tmp_path)
    result = run_post("bode", tmp_path, n="eight", n0=8)
    assert result.returncode != 0
    assert "unreadable" in result.stderr


def test_bode_br_copy_low_fails_its_gain_row(tmp_path):
    """BR 20% low: response_error passes, BR's gain error reads 0.2."""
    write_bode(tmp_path, scales={"br": 0.8})
    result = run_post("bode", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["response_error"] < 0.25
    assert found["gain_error_br"] == pytest.approx(0.2, abs=1e-4)
    assert found["gain_br_lo"] == pytest.approx(0.8, abs=1e-4)
    assert found["gain_br_hi"] == pytest.approx(0.8, abs=1e-4)
    assert max(found[f"gain_error_{name}"] for name in OUTPUTS
               if name != "br") < 1e-4


def test_bode_from_ngspice(tmp_path):
    run_ngspice("biquad_ideal.sp", tmp_path)
    result = run_post("bode", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["f0_khz"] == pytest.approx(9.64, rel=1e-3)
    assert found["q"] == pytest.approx(1.0, rel=1e-3)
    assert found["response_error"] < 1e-3


def test_bode_missing_file_fails(tmp_path):
    assert_fails(run_post("bode", tmp_path), "bode.raw: file is missing")


def test_bode_band_edge_outside_fails(tmp_path):
    write_bode(tmp_path, freq=np.logspace(3.8, 8, 211))
    assert_fails(run_post("bode", tmp_path), "lower -3 dB edge")


def test_bode_out_of_sanity_fails(tmp_path):
    write_bode(tmp_path, scale=1e4)
    assert_fails(run_post("bode", tmp_path), "sanity range")


def test_bode_truncated_fails(tmp_path):
    write_bode(tmp_path)
    path = tmp_path / "bode.raw"
    path.write_bytes(path.read_bytes()[:-50])
    assert_fails(run_post("bode", tmp_path), "cut short")


# ---------------------------------------------------------------------------
# codes
# ---------------------------------------------------------------------------
def test_codes(tmp_path):
    write_codes(tmp_path, {4: 0.975, 13: 1.02})
    result = run_post("codes", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    expected = (["f0_n1_khz", "ratio_worst"]
                + [f"ratio_n{n:02d}" for n in range(2, 16)]
                + [f"f0_n{n:02d}_khz" for n in range(2, 16)])
    assert list(found)[:len(expected)] == expected
    poles = ["khz", "q", "res_lp", "res_bp", "res_hp", "pair"]
    by_order = re.compile(r"fit_n\d\d_(o\d\d_khz|spread_pct)")
    shown = [name for name in list(found)[len(expected):]
             if not by_order.fullmatch(name)]
    assert shown == [
        name for n in (1, 2, 3, 15)
        for name in [f"fit_n{n:02d}_order"]
        + [f"fit_n{n:02d}_p1_{item}" for item in poles]]
    for n in (1, 2, 3, 15):
        orders = [name for name in found
                  if re.fullmatch(rf"fit_n{n:02d}_o\d\d_khz", name)]
        assert f"fit_n{n:02d}_o{int(found[f'fit_n{n:02d}_order']):02d}_khz" \
            in orders
        for name in orders:
            assert found[name] == pytest.approx(
                found[f"fit_n{n:02d}_p1_khz"], rel=1e-4)
        assert 0 <= found[f"fit_n{n:02d}_spread_pct"] < 1e-2
        assert list(found).index(f"fit_n{n:02d}_spread_pct") > max(
            list(found).index(name) for name in orders)
    for n in (1, 2, 3, 15):
        assert found[f"fit_n{n:02d}_p1_khz"] == pytest.approx(
            n * 9.64 * {4: 0.975, 13: 1.02}.get(n, 1.0), rel=1e-4)
        assert found[f"fit_n{n:02d}_p1_q"] == pytest.approx(1.0, rel=1e-4)
        assert found[f"fit_n{n:02d}_p1_pair"] == 1
    assert found["f0_n1_khz"] == pytest.approx(9.64, rel=1e-4)
    assert found["ratio_worst"] == pytest.approx(0.975, rel=1e-4)
    assert found["ratio_n13"] == pytest.approx(1.02, rel=1e-4)
    assert found["f0_n15_khz"] == pytest.approx(15 * 9.64, rel=1e-4)


def test_codes_fit_failure_prints_poles_then_fails(tmp_path):
    """A code with two equal resonances fails; the shown poles print."""
    write_codes(tmp_path, {})
    freq = FREQ
    h = biquad(freq, 7 * F0, 3.0)
    other = biquad(freq, 1.33 * 7 * F0, 3.0)
    names = ["frequency", "i(vin)", "i(vbp)", "i(vlp)", "i(vhp)"]
    columns = [freq + 0j, np.full(freq.size, INPUT)]
    columns += [(h[name] + other[name]) * INPUT for name in ("bp", "lp", "hp")]
    write_raw(tmp_path / "codes_07.raw",
              [raw_plot("AC Analysis", names, columns)])
    result = run_post("codes", tmp_path)
    assert result.returncode != 0
    assert "codes_07.raw" in result.stderr
    assert "no pair stands apart" in result.stderr
    found = figures(result.stdout)
    assert "ratio_worst" not in found and "f0_n1_khz" not in found
    assert found["fit_n15_p1_khz"] == pytest.approx(15 * 9.64, rel=1e-4)


def test_codes_shown_code_whose_fit_fails_prints_no_poles(tmp_path):
    """A shown code with two equal resonances names no pair at any order,
    so it prints no pole and no order figure, and the step fails."""
    write_codes(tmp_path, {})
    h = biquad(FREQ, 2 * F0, 3.0)
    other = biquad(FREQ, 1.33 * 2 * F0, 3.0)
    names = ["frequency", "i(vin)", "i(vbp)", "i(vlp)", "i(vhp)"]
    columns = [FREQ + 0j, np.full(FREQ.size, INPUT)]
    columns += [(h[name] + other[name]) * INPUT for name in ("bp", "lp", "hp")]
    write_raw(tmp_path / "codes_02.raw",
              [raw_plot("AC Analysis", names, columns)])
    result = run_post("codes", tmp_path)
    assert result.returncode != 0
    assert "codes_02.raw" in result.stderr
    found = figures(result.stdout)
    assert not [name for name in found if name.startswith("fit_n02")]
    assert found["fit_n03_p1_khz"] == pytest.approx(3 * 9.64, rel=1e-4)


def test_codes_failed_shown_code_prints_its_order_f0(tmp_path, monkeypatch):
    """N = 2's fit made to fail after orders 4 and 5 named differing pairs."""
    write_codes(tmp_path, {})
    real = biquad_module.fit_poles

    def failing_at_two(freq, responses):
        fit = real(freq, responses)
        if abs(fit.f0 / (2 * F0) - 1) < 1e-3:
            raise FitFailure("pair not repeated", {
                3: None, 4: (fit.f0, fit.q), 5: (1.01 * fit.f0, fit.q)}, 3)
        return fit

    monkeypatch.setattr(biquad_module, "fit_poles", failing_at_two)
    with pytest.raises(BenchFailure, match="pair not repeated") as caught:
        post.codes(tmp_path)
    found = dict(caught.value.figures)
    assert [name for name in found if name.startswith("fit_n02")] == [
        "fit_n02_o04_khz", "fit_n02_o05_khz"]
    assert found["fit_n02_o04_khz"] == pytest.approx(2 * 9.64, rel=1e-4)
    assert found["fit_n02_o05_khz"] == pytest.approx(2.02 * 9.64, rel=1e-4)
    assert found["fit_n01_p1_khz"] == pytest.approx(9.64, rel=1e-4)


def test_fit_failure_keeps_the_orders_that_named_a_pair():
    failure = FitFailure("no pair", {2: (9e3, 1.0), 3: None, 4: (9.8e3, 1.0),
                                     5: (9.6e3, 1.1)}, 3)
    assert failure.order_f0() == {4: 9.8e3, 5: 9.6e3}


def test_codes_missing_file_fails(tmp_path):
    write_codes(tmp_path, {})
    (tmp_path / "codes_09.raw").unlink()
    assert_fails(run_post("codes", tmp_path), "codes_09.raw: file is missing")


# ---------------------------------------------------------------------------
# thd
# ---------------------------------------------------------------------------
def test_thd(tmp_path):
    write_thd(tmp_path)
    result = run_post("thd", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["thd_db", "in_peak_na"]
    assert found["thd_db"] == pytest.approx(-39.03, abs=0.05)
    assert found["in_peak_na"] == pytest.approx(100, rel=1e-3)


def test_thd_input_off_nominal_prints_then_fails(tmp_path):
    write_thd(tmp_path, peak=90e-9)
    result = run_post("thd", tmp_path)
    assert result.returncode != 0
    found = figures(result.stdout)
    assert found["in_peak_na"] == pytest.approx(90, rel=1e-3)
    assert "outside 100 nA" in result.stderr


def test_thd_missing_vector_fails(tmp_path):
    write_thd(tmp_path)
    path = tmp_path / "thd.raw"
    path.write_bytes(path.read_bytes().replace(b"i(vlp)", b"i(vbp)"))
    assert_fails(run_post("thd", tmp_path), "no vector 'i(vlp)'")


# ---------------------------------------------------------------------------
# power
# ---------------------------------------------------------------------------
def test_power(tmp_path):
    write_power(tmp_path)
    result = run_post("power", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["idd_ua", "settle_us", "hold_release_us",
                           "hold_end_mv"]
    assert found["idd_ua"] == pytest.approx(40, rel=1e-6)
    assert found["settle_us"] == pytest.approx(5 * np.log(50), rel=2e-3)
    assert found["hold_release_us"] == pytest.approx(30, rel=1e-3)
    assert found["hold_end_mv"] == pytest.approx(0, abs=1e-9)


def test_power_hold_never_released_fails(tmp_path):
    write_power(tmp_path, release=1.0)
    assert_fails(run_post("power", tmp_path), "hold still engaged")


def test_power_hold_never_engaged_fails(tmp_path):
    write_power(tmp_path, release=-1.0)
    assert_fails(run_post("power", tmp_path), "hold never engaged")


def test_power_missing_file_fails(tmp_path):
    assert_fails(run_post("power", tmp_path), "power.raw: file is missing")


# ---------------------------------------------------------------------------
# loop
# ---------------------------------------------------------------------------
def exact_margin(gain, poles):
    poles = np.asarray(poles)
    a = 1 / np.prod(poles) ** 2
    b = np.sum(1 / poles ** 2)
    u = (-b + np.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    fu = np.sqrt(u)
    return 180 - np.degrees(np.sum(np.arctan(fu / poles))), fu


def test_loop(tmp_path):
    write_loops(tmp_path)
    result = run_post("loop", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    groups = ["", "_cv3", "_cv4", "_summer", "_bias"]
    cases = ["_cv2_d08", "_cv2_d01", "_cv3_d08", "_cv3_d01", "_cv4_n15",
             "_cv4_n01"]
    assert list(found) == ([f"pm{key}_deg" for key in groups]
                           + [f"fu{key}_mhz" for key in groups]
                           + [f"pm{key}_deg" for key in cases]
                           + [f"fu{key}_mhz" for key in cases])
    margins = {key: exact_margin(gain, poles)
               for key, (_, (gain, poles)) in LOOPS.items()}
    for key in cases:
        pm, fu = margins[key]
        assert found[f"pm{key}_deg"] == pytest.approx(pm, abs=0.05)
        assert found[f"fu{key}_mhz"] == pytest.approx(fu / 1e6, rel=1e-3)
    for key, case in WORST.items():
        pm, fu = margins[case]
        assert found[f"pm{key}_deg"] == pytest.approx(pm, abs=0.05)
        assert found[f"fu{key}_mhz"] == pytest.approx(fu / 1e6, rel=1e-3)
    for group, first, second in (("", "_cv2_d08", "_cv2_d01"),
                                 ("_cv3", "_cv3_d08", "_cv3_d01"),
                                 ("_cv4", "_cv4_n15", "_cv4_n01")):
        assert margins[first][0] != pytest.approx(margins[second][0], abs=0.5)
        assert found[f"pm{group}_deg"] == pytest.approx(
            min(margins[first][0], margins[second][0]), abs=0.05)


@pytest.mark.parametrize("order", ["smaller-first", "smaller-last"])
def test_worst_margin_in_both_orders(order):
    margins = {"a": (52.0, 3e6), "b": (61.0, 2e6)}
    if order == "smaller-last":
        margins = {"a": (61.0, 2e6), "b": (52.0, 3e6)}
    name, pm, fu = worst_margin(margins)
    assert (pm, fu) == (52.0, 3e6)
    assert name == ("a" if order == "smaller-first" else "b")


def test_worst_margin_of_nothing_fails():
    with pytest.raises(MeasurementError, match="no loop margin"):
        worst_margin({})


@pytest.mark.parametrize("name", [name for name, _ in LOOPS.values()])
def test_loop_missing_file_fails(tmp_path, name):
    write_loops(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(run_post("loop", tmp_path), f"{name}: file is missing")


@pytest.mark.parametrize("record", RECORDS)
def test_loop_missing_probe_record_fails(tmp_path, record):
    write_loops(tmp_path)
    path = tmp_path / "loop_cv4_n01.raw"
    name = record[2:-1].encode()
    path.write_bytes(path.read_bytes().replace(b"\t" + record.encode(),
                                               b"\t" + record[0].encode()
                                               + b"(x" + name + b")"))
    assert_fails(run_post("loop", tmp_path), f"no vector '{record}'")


def test_loop_records_of_the_wrong_loop_sign_fail(tmp_path):
    """Runs swapped between the two probes turn T into positive feedback
    or a loop that never crosses 1; either way the step fails."""
    write_loops(tmp_path)
    gain, poles = LOOPS["_cv3_d08"][1]
    v1, i1, v2, i2 = probe_records(FREQ, *two_pole_loop(gain, poles))
    write_raw(tmp_path / "loop_cv3_d08.raw", [raw_plot(
        "AC Analysis", ["frequency"] + RECORDS, [FREQ + 0j, v2, i2, v1, i1])])
    result = run_post("loop", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def test_unknown_bench_fails(tmp_path):
    assert_fails(run_post("weights", tmp_path), "unknown bench")


def test_unset_directory_fails():
    result = subprocess.run([sys.executable, "-m", "meas.post", "bode"],
                            cwd=ROOT, env={"PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, timeout=60)
    assert_fails(result, "SIGNOFF_DIR is not set")


def test_post_runs_without_scipy(tmp_path):
    """The machine's python3 has numpy but no scipy."""
    write_bode(tmp_path)
    code = ("import sys, runpy; sys.modules['scipy'] = None; "
            "sys.argv = ['post', 'bode']; "
            "runpy.run_module('meas.post', run_name='__main__')")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path),
                                 "PYTHONPATH": str(ROOT),
                                 "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["q"] == pytest.approx(1.0, rel=1e-3)


# ---------------------------------------------------------------------------
# code table
# ---------------------------------------------------------------------------
def test_code_table_reads_codes_figures(tmp_path):
    from meas.table import code_table, read_figures
    lines = ["f0_n1_khz = 9.6", "ratio_worst = 1.02"]
    lines += [f"ratio_n{n:02d} = {1 + n / 1000}" for n in range(2, 16)]
    lines += [f"f0_n{n:02d}_khz = {9.6 * n}" for n in range(2, 16)]
    log = tmp_path / "post.log"
    log.write_text("\n".join(lines) + "\n")
    rows = code_table(read_figures(log))
    assert rows[0] == (1, 9.6, 1.0)
    assert rows[14] == (15, pytest.approx(144.0), pytest.approx(1.015))


@pytest.mark.parametrize("text", ["f0_n1_khz = 9.6\n", "f0_n1_khz = 9.6\ngarbage\n"])
def test_code_table_fails_on_short_or_garbled_log(tmp_path, text):
    from meas import MeasurementError
    from meas.table import code_table, read_figures
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        code_table(read_figures(log))
