# ---------------------------------------------------------------------------
# test_model.py  extraction of the conveyor model's parameters
# ---------------------------------------------------------------------------
import shutil

import numpy as np
import pytest

from conftest import CASES, raw_plot, write_raw
from meas import MeasurementError, model

# ---------------------------------------------------------------------------
# analytic conveyor
# ---------------------------------------------------------------------------
FREQ_YX = np.logspace(1, 8, 71)
FREQ_YO = np.logspace(2, 7, 26)
FREQ_Z  = np.array([1e3, 1e4, 1e5])
FREQ_TY = np.logspace(1, 6, 26)
R_LOAD  = 53.1e3

CONVEYOR = {                          # a T = 15 conveyor
    "g0": 8.9e-3, "wp1": 4.2e4, "w2": 5.5e7, "gox": 1.35e-8, "cx": 1.4e-13,
    "beta0": 1.0016, "cy": 3.3e-14,
    "gz": {1: 1.40e-8, 2: 2.10e-8}, "cz": {1: 2.7e-13, 2: 1.9e-13},
    "wz": {1: model.WZ_NONE, 2: 6.1e6},    # copy 2 through a mirror pole
    # unequal weights, so that every bit and output is told apart
    "alpha": {(1, 0): 1.012, (1, 1): 0.994, (1, 2): 1.003, (1, 3): 0.998,
              (2, 0): -0.991, (2, 1): -1.006, (2, 2): -0.997, (2, 3): -1.001},
}
SLOW = dict(CONVEYOR, g0=6.1e-4, wp1=3.1e4, w2=9.0e6, gox=2.2e-9, cx=1.1e-13)


def _pole(freq, c):
    s = 2j * np.pi * freq
    return 1 / ((1 + s / c["wp1"]) * (1 + s / c["w2"]))


def _transfer(freq, c, weights):
    """Y driven by 1 V, X loaded by R, Z held at ref: v(x), i(vxa), i(vz)."""
    s = 2j * np.pi * freq
    yx = model.admittance(freq, c["g0"], c["wp1"], c["w2"], c["gox"], c["cx"])
    drive = c["g0"] * _pole(freq, c) * c["beta0"]
    v_x = drive / (yx + 1 / R_LOAD)
    i_dut = -v_x / R_LOAD
    i_xs = c["g0"] * _pole(freq, c) * (c["beta0"] - v_x)
    i_z = {k: weights[k] * i_xs / (1 + s / c["wz"][k]) for k in weights}
    i_y = -s * c["cy"]
    return v_x, i_dut, i_z, i_y


def write_node(folder, c, zports=(1, 2)):
    """The raw files of one parameter-bench run of conveyor c."""
    folder.mkdir(parents=True, exist_ok=True)
    yx = model.admittance(FREQ_YX, c["g0"], c["wp1"], c["w2"], c["gox"],
                          c["cx"])
    v = 1e-3 / yx
    write_raw(folder / "yx.raw", [raw_plot("AC Analysis",
              ["frequency", "v(x)", "i(vxa)"], [FREQ_YX, v, v * yx])])
    yo = c["gox"] + 2j * np.pi * FREQ_YO * 0.6 * c["cx"]
    v = 1e-3 / yo
    write_raw(folder / "yo.raw", [raw_plot("AC Analysis",
              ["frequency", "v(x)", "i(vxa)"], [FREQ_YO, v, v * yo])])
    for k in zports:
        yz = c["gz"][k] + 2j * np.pi * FREQ_Z * c["cz"][k]
        write_raw(folder / f"z{k}.raw", [raw_plot("AC Analysis",
                  ["frequency", f"v(z{k})", f"i(vz{k})"],
                  [FREQ_Z, np.ones(FREQ_Z.size, complex), -yz])])
    full = {k: sum(c["alpha"][(k, b)] * 2 ** b for b in range(4)) / 15
            for k in zports}
    v_x, i_dut, i_z, i_y = _transfer(FREQ_TY, c, full)
    names = (["frequency", "v(x)", "v(y)", "i(vy)", "i(vxa)"]
             + [f"i(vz{k})" for k in zports])
    write_raw(folder / "ty.raw", [raw_plot("AC Analysis", names,
              [FREQ_TY, v_x, np.ones(FREQ_TY.size, complex), i_y, i_dut]
              + [i_z[k] for k in zports])])
    low = np.array([10.0])
    for b in range(4):
        one = {k: c["alpha"][(k, b)] * 2 ** b / 15 for k in zports}
        v_x, i_dut, i_z, _ = _transfer(low, c, one)
        names = (["frequency", "v(x)", "v(y)", "i(vxa)"]
                 + [f"i(vz{k})" for k in zports])
        write_raw(folder / f"b{b}.raw", [raw_plot("AC Analysis", names,
                  [low, v_x, np.ones(1, complex), i_dut]
                  + [i_z[k] for k in zports])])
    return folder


def close(value, wanted, tolerance=0.01):
    return abs(value / wanted - 1) <= tolerance


# ---------------------------------------------------------------------------
# admittance fit
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("c", [CONVEYOR, SLOW], ids=["t15", "t1"])
def test_admittance_parameters_recovered(c):
    yx = model.admittance(FREQ_YX, c["g0"], c["wp1"], c["w2"], c["gox"],
                          c["cx"])
    table, misfit = model.fit_admittance(FREQ_YX, yx, c["gox"])
    for key in ("g0", "wp1", "w2", "cx"):
        assert close(table[key], c[key]), (key, table[key], c[key])
    assert misfit < 1e-3


def test_open_stage_gives_gox():
    yo = 2.2e-9 + 2j * np.pi * FREQ_YO * 1e-13
    assert close(model.open_conductance(FREQ_YO, yo), 2.2e-9)


def test_z_port_recovered():
    yz = 3.1e-8 + 2j * np.pi * FREQ_Z * 2.4e-13
    gz, cz = model.z_port(FREQ_Z, yz)
    assert close(gz, 3.1e-8) and close(cz, 2.4e-13)


def test_negative_conductance_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        model.open_conductance(FREQ_YO, -1e-9 + 0j * FREQ_YO)


def test_nan_record_fails():
    yx = model.admittance(FREQ_YX, 1e-3, 1e4, 1e8, 1e-8, 1e-13)
    yx[5] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        model.fit_admittance(FREQ_YX, yx, 1e-8)


# ---------------------------------------------------------------------------
# a whole bench run from its records
# ---------------------------------------------------------------------------
def test_node_recovered_from_records(tmp_path):
    node = model.read_node(write_node(tmp_path / "run", CONVEYOR), (1, 2))
    for key in ("g0", "wp1", "w2", "cx"):
        assert close(node["table"][key], CONVEYOR[key]), key
    assert close(node["table"]["gox"], CONVEYOR["gox"])
    assert close(node["beta0"], CONVEYOR["beta0"], 1e-4)
    assert close(node["cy"], CONVEYOR["cy"])
    for k in (1, 2):
        assert close(node["gz"][k], CONVEYOR["gz"][k])
        assert close(node["cz"][k], CONVEYOR["cz"][k])
        assert close(node["wz"][k], CONVEYOR["wz"][k])
    for key, wanted in CONVEYOR["alpha"].items():
        assert close(node["alpha"][key], wanted, 1e-4), key


def test_instance_takes_low_and_high_code(tmp_path):
    low = model.read_node(write_node(tmp_path / "t1", SLOW), (1, 2))
    high = model.read_node(write_node(tmp_path / "t15", CONVEYOR), (1, 2))
    nodes = [low] * 4 + [high]
    params = model.instance_parameters("cv2", nodes)
    assert close(params["g0_1"], SLOW["g0"])
    assert close(params["g0_5"], CONVEYOR["g0"])
    assert params["tn1"] == 1 and params["tn5"] == 15
    assert close(params["gz1_lo"], SLOW["gz"][1])
    assert close(params["gz2_hi"], CONVEYOR["gz"][2])
    assert params["a3_0"] == 0.0
    lines = model.instance_lines("cv2", params)
    assert lines[0].startswith(".subckt cv2_model ")
    assert lines[-1] == ".ends cv2_model"


def test_missing_record_fails(tmp_path):
    folder = write_node(tmp_path / "run", CONVEYOR)
    (folder / "b2.raw").unlink()
    with pytest.raises(MeasurementError, match="b2.raw"):
        model.read_node(folder, (1, 2))


def test_garbled_record_fails(tmp_path):
    folder = write_node(tmp_path / "run", CONVEYOR)
    shutil.copy(CASES / "model_garbled_record.txt", folder / "yx.raw")
    with pytest.raises(MeasurementError, match="yx.raw"):
        model.read_node(folder, (1, 2))


def test_missing_vector_fails(tmp_path):
    folder = write_node(tmp_path / "run", CONVEYOR, zports=(1,))
    with pytest.raises(MeasurementError, match="z2"):
        model.read_node(folder, (1, 2))


@pytest.mark.parametrize("lag, pole", [(5.9, 2 * np.pi * 1e5 / np.tan(np.radians(5.9))),
                                       (0.005, model.WZ_NONE),
                                       (-0.3, model.WZ_NONE)],
                         ids=["inverter", "tiny", "lead"])
def test_copy_pole(lag, pole):
    assert close(model.copy_pole(1e5, -lag), pole, 1e-9)


def test_copy_lag_beyond_one_pole_fails():
    with pytest.raises(MeasurementError, match="more than one pole"):
        model.copy_pole(1e5, -95.0)


# ---------------------------------------------------------------------------
# worst weight and the tail law
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_worst_alpha_either_order(order):
    items = [("cv2_a1_0", 1.021), ("cv3_a2_1", 0.968), ("cv4_a2_3", -1.025)]
    name, value = model.worst_alpha(dict(items[::order]))
    assert (name, value) == ("cv3_a2_1", 0.968)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_worst_alpha_inverted_output(order):
    items = [("cv2_a1_0", 1.011), ("cv4_a2_3", -1.025)]
    name, value = model.worst_alpha(dict(items[::order]))
    assert (name, value) == ("cv4_a2_3", -1.025)


def test_worst_alpha_empty_fails():
    with pytest.raises(MeasurementError):
        model.worst_alpha({})


def test_tail_law_exact_on_power_law():
    nodes = (1, 2, 4, 8, 15)
    values = [2e-4 * t ** 0.9 for t in nodes]
    for t in (1, 3, 6, 11.5, 15):
        assert close(model.interpolate(nodes, values, t), 2e-4 * t ** 0.9,
                     1e-9)
