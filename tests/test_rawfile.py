# ---------------------------------------------------------------------------
# test_rawfile.py  raw file reader against ngspice and faults
# ---------------------------------------------------------------------------
import shutil

import numpy as np
import pytest

from conftest import raw_plot, write_raw
from meas.rawfile import RawFileError, read, read_plot

# ---------------------------------------------------------------------------
# RC of the decks
# ---------------------------------------------------------------------------
R    = 10e3
C    = 1e-9
TAU  = R * C
RISE = 10e-9
FORMS = {"binary": "{}.raw", "ascii": "{}_ascii.raw"}


def rc_step(t):
    """Response of the RC to the deck's 10 ns ramp to 1 V."""
    t = np.asarray(t)
    ramp = (t - TAU * (1 - np.exp(-t / TAU))) / RISE
    after = 1 - TAU / RISE * (np.exp(RISE / TAU) - 1) * np.exp(-t / TAU)
    return np.where(t <= RISE, ramp, after)


@pytest.mark.parametrize("form", FORMS)
def test_ac_matches_rc(ngspice_rc, form):
    plot = read_plot(ngspice_rc / FORMS[form].format("rc_ac"), "ac")
    s = 2j * np.pi * plot.scale
    assert plot.scale.size == 351
    np.testing.assert_allclose(plot.vector("v(out)"), 1 / (1 + s * TAU),
                               rtol=1e-6)
    np.testing.assert_allclose(plot.vector("i(vin)"),
                               -s * C / (1 + s * TAU), rtol=1e-6)


@pytest.mark.parametrize("form", FORMS)
def test_tran_matches_rc(ngspice_rc, form):
    plot = read_plot(ngspice_rc / FORMS[form].format("rc_tran"), "tran")
    t = plot.scale
    assert t[0] == 0 and t[-1] == pytest.approx(50e-6)
    np.testing.assert_allclose(plot.vector("v(out)"), rc_step(t), atol=1e-3)
    np.testing.assert_allclose(plot.vector("i(vin)")[t > RISE],
                               -(1 - rc_step(t[t > RISE])) / R, atol=1e-3 / R)


def test_binary_equals_ascii(ngspice_rc):
    binary = read_plot(ngspice_rc / "rc_ac.raw", "ac")
    ascii_ = read_plot(ngspice_rc / "rc_ac_ascii.raw", "ac")
    np.testing.assert_allclose(binary.data, ascii_.data, rtol=1e-12)


def test_names_match_without_case_and_by_alias(ngspice_rc):
    plot = read_plot(ngspice_rc / "rc_ac.raw", "ac")
    current = plot.vector("i(vin)")
    np.testing.assert_array_equal(plot.vector("VIN#branch"), current)
    np.testing.assert_array_equal(plot.vector("I(Vin)"), current)
    np.testing.assert_array_equal(plot.vector("OUT"), plot.vector("v(out)"))


# ---------------------------------------------------------------------------
# faults
# ---------------------------------------------------------------------------
def damaged_copy(source, directory, edit):
    raw = bytearray(source.read_bytes())
    target = directory / ("damaged_" + source.name)
    target.write_bytes(bytes(edit(raw)))
    return target


def overwrite_at(marker, offset=2, junk=b"\x00\xff\x13\x80"):
    def edit(raw):
        at = raw.index(marker) + offset
        raw[at:at + len(junk)] = junk
        return raw
    return edit


HEADER_MARKS = [b"Plotname:", b"Flags:", b"No. Variables:", b"No. Points:",
                b"\t1\tv(out)", b"Variables:\n", b"\n\t2\ti(vin)"]


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("marker", HEADER_MARKS,
                         ids=[m.decode().strip() for m in HEADER_MARKS])
def test_garbled_header_raises(ngspice_rc, tmp_path, form, marker):
    source = ngspice_rc / FORMS[form].format("rc_ac")
    target = damaged_copy(source, tmp_path, overwrite_at(marker))
    with pytest.raises(RawFileError):
        read(target)


def test_garbled_data_marker_raises(ngspice_rc, tmp_path):
    target = damaged_copy(ngspice_rc / "rc_ac.raw", tmp_path,
                          overwrite_at(b"Binary:", 0, b"Bin\x00"))
    with pytest.raises(RawFileError):
        read(target)


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("cut", [1, 7, 100, 5000])
def test_truncated_data_raises(ngspice_rc, tmp_path, form, cut):
    source = ngspice_rc / FORMS[form].format("rc_tran")
    target = damaged_copy(source, tmp_path, lambda raw: raw[:-cut])
    with pytest.raises(RawFileError):
        read(target)


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("count", [b"350", b"352", b"3510"])
def test_wrong_point_count_raises(ngspice_rc, tmp_path, form, count):
    source = ngspice_rc / FORMS[form].format("rc_ac")
    edit = lambda raw: raw.replace(b"No. Points: 351", b"No. Points: " + count)
    with pytest.raises(RawFileError):
        read(damaged_copy(source, tmp_path, edit))


@pytest.mark.parametrize("form", FORMS)
def test_missing_vector_raises(ngspice_rc, form):
    plot = read_plot(ngspice_rc / FORMS[form].format("rc_ac"), "ac")
    with pytest.raises(RawFileError, match="no vector 'i\\(vlp\\)'"):
        plot.vector("i(vlp)")


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw")


def test_wrong_analysis_raises(ngspice_rc):
    with pytest.raises(RawFileError, match="0 plots swept in time"):
        read_plot(ngspice_rc / "rc_ac.raw", "tran")


def test_non_finite_vector_raises(tmp_path):
    t = np.linspace(0, 1, 5)
    path = write_raw(tmp_path / "nan.raw", [raw_plot(
        "Transient Analysis", ["time", "v(a)"], [t, [0, 1, np.nan, 2, 3]])])
    with pytest.raises(RawFileError, match="non-finite"):
        read_plot(path, "tran").vector("v(a)")


# ---------------------------------------------------------------------------
# several plots
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("form", FORMS)
def test_several_plots(tmp_path, form):
    freq = np.logspace(1, 3, 11)
    time = np.linspace(0, 1e-3, 21)
    plots = [
        raw_plot("Operating Point", ["v(a)", "i(vdd)"], [[0.6], [-1e-6]]),
        raw_plot("AC Analysis", ["frequency", "v(a)"],
                 [freq + 0j, 1 / (1 + 1j * freq / 100)]),
        raw_plot("Transient Analysis", ["time", "vdd#branch"],
                 [time, -np.sin(time * 1e4)]),
    ]
    path = write_raw(tmp_path / "three.raw", plots, form)
    found = read(path)
    assert [p.plotname for p in found] == [p["plotname"] for p in plots]
    np.testing.assert_allclose(read_plot(path, "ac").vector("v(a)"),
                               plots[1]["data"][:, 1], rtol=1e-14)
    np.testing.assert_allclose(read_plot(path, "tran").vector("i(vdd)"),
                               -np.sin(time * 1e4), rtol=1e-14)
    assert found[0].vector("I(VDD)")[0] == -1e-6


def test_two_plots_of_one_analysis_raise(tmp_path):
    freq = np.logspace(1, 3, 11) + 0j
    plot = raw_plot("AC Analysis", ["frequency", "v(a)"], [freq, freq])
    path = write_raw(tmp_path / "twice.raw", [plot, plot])
    with pytest.raises(RawFileError, match="2 plots swept"):
        read_plot(path, "ac")
