# ---------------------------------------------------------------------------
# ccii.py  conveyor block bench: offset, zinv, idle, rz, load
# ---------------------------------------------------------------------------
"""Figures of the conveyor block bench from its record ccii.txt.

The deck writes one 'name = value' line per quantity, in SI units. Every
name in RECORD must appear exactly once with a finite value, and any other
line fails the step. DC quantities are written at the end of a transient
and 20 us earlier. A drift between the two beyond DRIFT fails the step with
'run longer'.
"""

import math
import re

from meas import MeasurementError

# ---------------------------------------------------------------------------
# record and settings
# ---------------------------------------------------------------------------
CODES  = (1, 8, 15)
RECORD = (
    "drift_window_s",
    *(f"offset_n{n:02d}_v" for n in CODES),
    *(f"offset_n{n:02d}_early_v" for n in CODES),
    "idle_n15_a", "idle_n15_early_a",
    "tail_n15_a", "tail_n15_early_a",
    "load_vsd_n15_v", "load_vsat_n15_v", "load_rep_vsd_n15_v",
    *(f"zinv_gain_n{n:02d}" for n in CODES),
    "rz_n01_ohm",
)
DRIFT = (                    # quantity, largest change over the window
    ("offset", 20e-6),       # V
    ("idle",   1e-3),        # relative
    ("tail",   1e-3),        # relative
)
REPLICA = 1e-3               # V, replica's VSD against the load's
LINE = re.compile(r"(\w+) = (\S+)")

SANITY = (                   # figure pattern, lowest, highest
    (r"offset_n\d\d_mv",         -1e3,   1e3),
    (r"offset_spread_mv",        0.0,    1e3),
    (r"zinv_gain_n\d\d",         0.0,    1e2),
    (r"zinv_error_worst",        0.0,    1e2),
    (r"idle_ua",                 1e-6,   1e4),
    (r"tail_ua",                 1e-6,   1e4),
    (r"idle_per_tail",           1e-4,   1e4),
    (r"rz_n01_gohm",             1e-6,   1e6),
    (r"load_vs[a-z]*_n15_mv",    0.0,    2e3),
    (r"load_sat_margin_mv",      -2e3,   2e3),
)


# ---------------------------------------------------------------------------
# input
# ---------------------------------------------------------------------------
def read_record(text, source="ccii.txt"):
    """Values of the record by name, or MeasurementError."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise MeasurementError(f"{source}:{number}: unparsed line '{line}'")
        name, text_value = match.groups()
        if name not in RECORD:
            raise MeasurementError(f"{source}:{number}: unknown name '{name}'")
        if name in values:
            raise MeasurementError(f"{source}:{number}: '{name}' given twice")
        try:
            value = float(text_value)
        except ValueError:
            raise MeasurementError(
                f"{source}:{number}: '{name}' has no number: "
                f"'{text_value}'") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{source}:{number}: '{name}' is {value}")
        values[name] = value
    missing = [name for name in RECORD if name not in values]
    if missing:
        raise MeasurementError(f"{source}: missing {', '.join(missing)}")
    return values


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def _check_drift(values):
    window = values["drift_window_s"]
    if window <= 0:
        raise MeasurementError(f"drift window is {window:g} s")
    for n in CODES:
        key = f"offset_n{n:02d}"
        change = values[f"{key}_v"] - values[f"{key}_early_v"]
        if abs(change) > DRIFT[0][1]:
            raise MeasurementError(
                f"{key} moves {1e6 * change:+.3g} uV in the last "
                f"{1e6 * window:.3g} us: run longer")
    for key, limit in DRIFT[1:]:
        final = values[f"{key}_n15_a"]
        if final <= 0:
            raise MeasurementError(f"{key}_n15_a is {final:g} A, not positive")
        change = final / values[f"{key}_n15_early_a"] - 1
        if abs(change) > limit:
            raise MeasurementError(
                f"{key}_n15 moves {100 * change:+.3g}% in the last "
                f"{1e6 * window:.3g} us: run longer")


def worst(errors):
    """Key and value of the largest magnitude."""
    key = max(errors, key=lambda k: abs(errors[k]))
    return key, abs(errors[key])


def figures(values):
    """Figures of the bench from its record values."""
    _check_drift(values)
    offsets = {n: 1e3 * values[f"offset_n{n:02d}_v"] for n in CODES}
    gains = {n: values[f"zinv_gain_n{n:02d}"] for n in CODES}
    _, error = worst({n: gains[n] - 1 for n in CODES})
    rz = values["rz_n01_ohm"]
    if rz <= 0:
        raise MeasurementError(f"rz_n01_ohm is {rz:g}, not positive")
    idle, tail = values["idle_n15_a"], values["tail_n15_a"]
    result = [(f"offset_n{n:02d}_mv", offsets[n]) for n in CODES]
    result += [("offset_spread_mv",
                max(offsets.values()) - min(offsets.values()))]
    result += [(f"zinv_gain_n{n:02d}", gains[n]) for n in CODES]
    result += [("zinv_error_worst", error)]
    result += [("idle_ua", 1e6 * idle), ("tail_ua", 1e6 * tail),
               ("idle_per_tail", idle / tail)]
    result += [("rz_n01_gohm", rz / 1e9)]
    result += _load(values)
    return result


def _load(values):
    """Saturation margin of the upper load device at N = 15."""
    vsd, vsat = values["load_vsd_n15_v"], values["load_vsat_n15_v"]
    if vsat <= 0:
        raise MeasurementError(f"load_vsat_n15_v is {vsat:g}, not positive")
    if abs(values["load_rep_vsd_n15_v"] - vsd) > REPLICA:
        raise MeasurementError(
            "the load replica's VSD is "
            f"{1e3 * values['load_rep_vsd_n15_v']:.4g} mV against the load's "
            f"{1e3 * vsd:.4g} mV: the replica is not at the load's bias")
    return [("load_vsd_n15_mv", 1e3 * vsd), ("load_vsat_n15_mv", 1e3 * vsat),
            ("load_sat_margin_mv", 1e3 * (vsd - vsat))]


def bench(directory):
    """Figures from ccii.txt in the run directory."""
    path = directory / "ccii.txt"
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    return figures(read_record(path.read_text(), str(path)))
