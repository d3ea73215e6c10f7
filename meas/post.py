# ---------------------------------------------------------------------------
# post.py  post steps of the sign-off benches
# ---------------------------------------------------------------------------
"""Reads a bench's raw files in $SIGNOFF_DIR and prints its figures.

    SIGNOFF_DIR=run python3 -m meas.post bode

Figures go to stdout as 'name = value'. Any fault in the input, any
measurement that cannot be made and any figure outside its sanity range
stops the step with a message on stderr and a non-zero exit, before a
single figure is printed. Two benches print some figures first and then
fail: thd when the input amplitude is off its nominal, and codes, which
prints the fitted poles of the codes that it could fit when another code's
fit fails.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from meas import MeasurementError, biquad, ccii, loop, power, rawfile, thd

# ---------------------------------------------------------------------------
# bench settings
# ---------------------------------------------------------------------------
RAMP_END        = 10e-6    # s, supply ramp of the power bench
HOLD_GATE       = "v(hold)"  # start-up hold gate probe
FIT_SHOWN       = (1, 2, 3, 15)   # codes whose fitted poles are printed
INPUT_PEAK      = 100.0    # nA, thd stimulus
INPUT_TOLERANCE = 0.02     # relative to INPUT_PEAK
FIGURE_FORMAT   = ".6g"

# Bounds so wide that only garbage falls outside: a wrong unit, a dead vector.
SANITY = (                   # figure pattern, lowest, highest
    (r"f0_(n\d+_)?khz",          1e-2,   1e5),
    (r"f0_cross_khz",            1e-2,   1e5),
    (r"q",                       1e-2,   1e2),
    (r"gain_(lp|bp|hp|br_lo|br_hi|ap_lo|ap_hi)", 0.0, 1e3),
    (r"gain_error_(lp|bp|hp|br|ap)", 0.0, 1e3),
    (r"fit_n\d\d_order",          2,      20),
    (r"fit_n\d\d_p\d+_khz",        1e-5,   1e6),
    (r"fit_n\d\d_p\d+_q",          0.0,    1e4),
    (r"fit_n\d\d_p\d+_res_(lp|bp|hp)", 0.0, 1e6),
    (r"fit_n\d\d_p\d+_pair",       0,      1),
    (r"fit_n\d\d_o\d\d_khz",        1e-5,   1e6),
    (r"fit_n\d\d_spread_pct",       0.0,    1e3),
    (r"response_error",          0.0,    1e3),
    (r"error_(lp|bp|hp|br|ap)",  0.0,    1e3),
    (r"damping_error",           0.0,    1e2),
    (r"ratio_(worst|n\d\d)",     1e-2,   1e2),
    (r"thd_db",                  -300,   40),
    (r"in_peak_na",              1e-3,   1e6),
    (r"idd_ua",                  1e-3,   1e5),
    (r"settle_us",               0.0,    1e6),
    (r"hold_release_us",         -1e4,   1e6),
    (r"hold_end_mv",             -1e4,   1e4),
    (r"pm(_\w+)?_deg",           0,      180),
    (r"fu(_\w+)?_mhz",           1e-9,   1e4),
) + ccii.SANITY


class BenchFailure(MeasurementError):
    """A bench that fails after measuring figures, which are still printed."""

    def __init__(self, message, figures=()):
        super().__init__(message)
        self.figures = list(figures)


# ---------------------------------------------------------------------------
# input
# ---------------------------------------------------------------------------
def _plot(directory, name, analysis):
    path = directory / name
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    return rawfile.read_plot(path, analysis)


def _ratio(plot, numerator, denominator):
    bottom = plot.vector(denominator)
    if np.any(bottom == 0):
        raise MeasurementError(
            f"{plot.path}: '{denominator}' is zero at some points")
    return plot.vector(numerator) / bottom


# ---------------------------------------------------------------------------
# benches
# ---------------------------------------------------------------------------
def bode(directory):
    plot = _plot(directory, "bode.raw", "ac")
    freq = plot.scale
    responses = {name: _ratio(plot, f"i(v{name})", "i(vin)")
                 for name in biquad.OUTPUTS}
    f0, q = biquad.pole(freq, responses)
    cross = biquad.crossing(freq, responses["hp"], responses["lp"])
    gains = biquad.gains(freq, responses, f0, q)
    gain_errors = biquad.gain_errors(gains)
    errors = biquad.response_errors(freq, responses, f0, q)
    figures = [("f0_khz", f0 / 1e3), ("q", q), ("f0_cross_khz", cross / 1e3)]
    figures += [(f"gain_{key}", gains[key]) for key in biquad.GAIN_POINTS]
    figures += [(f"gain_error_{name}", gain_errors[name])
                for name in biquad.OUTPUTS]
    figures += [("response_error", max(errors.values()))]
    figures += [(f"error_{name}", errors[name]) for name in biquad.OUTPUTS]
    figures += _damping(q)
    return figures


def _damping(q):
    """|1/Q - N0/N|, the loop's leftover damping, when the run names its
    codes. A run without them prints no figure, so a row on it fails."""
    codes = [os.environ.get(f"SIGNOFF_{key}") for key in ("N", "N0")]
    if None in codes:
        return []
    try:
        n, n0 = (float(code) for code in codes)
    except ValueError as error:
        raise MeasurementError(f"codes N, N0 unreadable: {codes}") from error
    return [("damping_error", abs(1.0 / q - n0 / n))]


def fit_figures(n, fit):
    """Order, each in-band pole's |p|, Q, weights and pair flag, then f0
    from every order judged and their spread about the chosen f0."""
    key = f"fit_n{n:02d}"
    figures = [(f"{key}_order", fit.order)]
    modes = sorted(fit.modes, key=lambda m: m.freq)
    for index, mode in enumerate(modes, 1):
        name = f"{key}_p{index}"
        figures += [(f"{name}_khz", mode.freq / 1e3), (f"{name}_q", mode.q)]
        figures += [(f"{name}_res_{out}", mode.weights[out])
                    for out in biquad.FIT_OUTPUTS]
        figures += [(f"{name}_pair", int(mode.role == "pair"))]
    figures += [(f"{key}_o{order:02d}_khz", f0 / 1e3)
                for order, f0 in fit.order_f0().items()]
    figures += [(f"{key}_spread_pct", fit.order_spread())]
    return figures


def codes(directory):
    """f0 at every code; a code whose fit fails is reported by the check.

    The poles of the codes in FIT_SHOWN are printed even when another code
    fails, so that a failed run still shows them. A shown code whose own fit
    fails prints the f0 of each order that named a pair.
    """
    f0, shown, failures = {}, [], []
    for n in biquad.CODES:
        plot = _plot(directory, f"codes_{n:02d}.raw", "ac")
        responses = {name: _ratio(plot, f"i(v{name})", "i(vin)")
                     for name in biquad.FIT_OUTPUTS}
        try:
            fit = biquad.fit_poles(plot.scale, responses)
        except MeasurementError as error:
            failures.append(f"{plot.path}: {error}")
            if n in FIT_SHOWN and isinstance(error, biquad.FitFailure):
                shown += [(f"fit_n{n:02d}_o{order:02d}_khz", f / 1e3)
                          for order, f in error.order_f0().items()]
            continue
        f0[n] = fit.f0
        if n in FIT_SHOWN:
            shown += fit_figures(n, fit)
    if failures:
        raise BenchFailure("; ".join(failures), shown)
    worst, ratios = biquad.ratio_worst(f0)
    figures = [("f0_n1_khz", f0[1] / 1e3), ("ratio_worst", worst)]
    figures += [(f"ratio_n{n:02d}", ratios[n]) for n in sorted(ratios)]
    figures += [(f"f0_n{n:02d}_khz", f0[n] / 1e3) for n in sorted(ratios)]
    return figures + shown


def thd_bench(directory):
    plot = _plot(directory, "thd.raw", "tran")
    thd_db, peak = thd.thd(plot.scale, plot.vector("i(vin)"),
                           plot.vector("i(vlp)"))
    return [("thd_db", thd_db), ("in_peak_na", peak * 1e9)]


def thd_check(figures):
    peak = dict(figures)["in_peak_na"]
    if abs(peak / INPUT_PEAK - 1) > INPUT_TOLERANCE:
        raise BenchFailure(
            f"input peak {peak:.4g} nA is outside {INPUT_PEAK:g} nA "
            f"+- {100 * INPUT_TOLERANCE:g}%: THD judged at the wrong level")


def power_bench(directory):
    plot = _plot(directory, "power.raw", "tran")
    idd, settle = power.supply(plot.scale, -plot.vector("i(vdd)"), RAMP_END)
    release, end = power.hold_release(plot.scale, plot.vector(HOLD_GATE),
                                      plot.vector("v(vdd)"), RAMP_END)
    return [("idd_ua", idd * 1e6), ("settle_us", settle * 1e6),
            ("hold_release_us", release * 1e6), ("hold_end_mv", end * 1e3)]


# ngspice writes the let vectors of the loop bench as v(v1), i(i1), ...
PROBE_RECORDS = ("v(v1)", "i(i1)", "v(v2)", "i(i2)")
LOOPS = (                    # figure key, raw files of Tian's probe runs
    ("",        ("loop_cv2_d08.raw", "loop_cv2_d01.raw")),
    ("_cv3",    ("loop_cv3_d08.raw", "loop_cv3_d01.raw")),
    ("_cv4",    ("loop_cv4_n15.raw", "loop_cv4_n01.raw")),
    ("_summer", ("loop_summer.raw",)),
    ("_bias",   ("loop_bias.raw",)),
)


def worst_margin(margins):
    """Name, margin and crossing of the smallest margin of a dict."""
    if not margins:
        raise MeasurementError("no loop margin to choose from")
    name = min(margins, key=lambda key: margins[key][0])
    return name, margins[name][0], margins[name][1]


def loop_bench(directory):
    """Each loop's margin and crossing, then the worst of each group.

    A group with several records (codes of the same conveyor) prints its
    worst under the group's key and every record under its own name.
    """
    worst, cases = [], []
    for key, names in LOOPS:
        margins = {}
        for name in names:
            plot = _plot(directory, name, "ac")
            loop_gain = loop.tian_loop_gain(*(plot.vector(record)
                                              for record in PROBE_RECORDS))
            try:
                margins[name] = loop.phase_margin(plot.scale, loop_gain)
            except MeasurementError as error:
                raise MeasurementError(f"{plot.path}: {error}") from None
        _, pm, fu = worst_margin(margins)
        worst.append((key, pm, fu))
        if len(names) > 1:
            cases += [(name[len("loop"):-len(".raw")], *margins[name])
                      for name in names]
    figures = [(f"pm{key}_deg", pm) for key, pm, _ in worst]
    figures += [(f"fu{key}_mhz", fu / 1e6) for key, _, fu in worst]
    figures += [(f"pm{key}_deg", pm) for key, pm, _ in cases]
    figures += [(f"fu{key}_mhz", fu / 1e6) for key, _, fu in cases]
    return figures


BENCHES = {
    "bode":  (bode,        None),
    "codes": (codes,       None),
    "thd":   (thd_bench,   thd_check),
    "power": (power_bench, None),
    "loop":  (loop_bench,  None),
    "ccii":  (ccii.bench,  None),
}


# ---------------------------------------------------------------------------
# output
# ---------------------------------------------------------------------------
def check_sanity(figures):
    for name, value in figures:
        ranges = [(low, high) for pattern, low, high in SANITY
                  if re.fullmatch(pattern, name)]
        if len(ranges) != 1:
            raise MeasurementError(f"figure '{name}' has no sanity range")
        low, high = ranges[0]
        if not np.isfinite(value) or not low <= value <= high:
            raise MeasurementError(
                f"{name} = {value:{FIGURE_FORMAT}} is outside its sanity "
                f"range {low:g} to {high:g}")


def run(bench, directory):
    """Measure a bench and return its figures, or raise."""
    if bench not in BENCHES:
        raise MeasurementError(
            f"unknown bench '{bench}' (known: {', '.join(BENCHES)})")
    measure, _ = BENCHES[bench]
    try:
        figures = measure(Path(directory))
    except BenchFailure as failure:
        check_sanity(failure.figures)
        raise
    check_sanity(figures)
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.post BENCH", file=sys.stderr)
        return 2
    bench = argv[1]
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print(f"post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = run(bench, directory)
    except BenchFailure as failure:
        for name, value in failure.figures:
            print(f"{name} = {value:{FIGURE_FORMAT}}")
        sys.stdout.flush()
        print(f"post {bench}: {failure}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:{FIGURE_FORMAT}}")
    sys.stdout.flush()
    _, check = BENCHES[bench]
    if check is not None:
        try:
            check(figures)
        except BenchFailure as error:
            print(f"post {bench}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
