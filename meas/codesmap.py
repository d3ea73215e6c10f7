# ---------------------------------------------------------------------------
# codesmap.py  f0 and Q of every code pair from the model
# ---------------------------------------------------------------------------
"""Command bench of the codes map, one corner per run.

    signoff sim benches/codes_map.toml codes_map --corner tt

It runs the model's parameter benches on this corner's header and netlist,
then the model tile at all 225 pairs (N, N0), fits each with
meas.biquad.pole, and runs the transistor tile at the check pairs too. It
writes codes_map.csv and checks.csv to build/codes_map/CORNER, and prints
summary figures. A pair whose fit names no pair is kept in the map as nan
and marked. Any failed simulation, and any pair without a fit on either
tile, ends the run non-zero after everything is written.
"""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import MeasurementError, biquad
from meas import model as mdl

# ---------------------------------------------------------------------------
# settings
# ---------------------------------------------------------------------------
CODES       = range(1, 16)
CHECK_PAIRS = ((1, 1), (1, 15), (8, 4), (15, 1))   # span f0, Q and CV4's tail
Q_MARK      = 0.15             # relative Q error that marks a pair
F0_MARK     = 0.03             # relative f0 difference that marks a check
OUT_ROOT    = mdl.ROOT / "build" / "codes_map"
FORMAT      = ".6g"


def fit(folder):
    """(f0 Hz, Q) of one bode run, or None where the fit names no pair."""
    try:
        return mdl.bode_pole(folder)
    except biquad.FitFailure:
        return None


def run(env):
    work   = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    out    = OUT_ROOT / corner
    out.mkdir(parents=True, exist_ok=True)
    mdl.compile_model()
    pool = ThreadPoolExecutor(max_workers=mdl.JOBS)
    try:
        tr = {pair: pool.submit(
                  mdl.ngspice, work / f"bode_tr_n{pair[0]:02d}_m{pair[1]:02d}",
                  mdl.deck("benches/bode.sp", env,
                           {"n": pair[0], "n0": pair[1]}), ["bode.raw"])
              for pair in CHECK_PAIRS}
        _, _, conveyors = mdl.parameters(pool, env, work)
        md = {(n, n0): pool.submit(
                  mdl.model_bode, env,
                  work / "map" / f"n{n:02d}_m{n0:02d}", n, n0, conveyors)
              for n in CODES for n0 in CODES}
        model_fits = {pair: fit(job.result()) for pair, job in md.items()}
        tr_fits = {pair: fit(job.result()) for pair, job in tr.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    missing = []
    with (out / "codes_map.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["n", "n0", "f0_khz", "q", "marked"])
        for (n, n0), got in sorted(model_fits.items()):
            if got is None:
                missing.append(f"model ({n}, {n0})")
                writer.writerow([n, n0, "nan", "nan", 1])
                continue
            f0, q = got
            marked = abs(q / (n / n0) - 1) > Q_MARK
            writer.writerow([n, n0, f"{f0 / 1e3:{FORMAT}}", f"{q:{FORMAT}}",
                             int(marked)])

    figures = []
    with (out / "checks.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["n", "n0", "f0_model_khz", "f0_tr_khz", "f0_diff_pct",
                         "q_model", "q_tr", "q_diff_pct"])
        for pair in CHECK_PAIRS:
            m, t = model_fits[pair], tr_fits[pair]
            if t is None:
                missing.append(f"transistors {pair}")
            if m is None or t is None:
                continue
            df = 100 * (m[0] / t[0] - 1)
            dq = 100 * (m[1] / t[1] - 1)
            writer.writerow([*pair, f"{m[0] / 1e3:{FORMAT}}",
                             f"{t[0] / 1e3:{FORMAT}}", f"{df:{FORMAT}}",
                             f"{m[1]:{FORMAT}}", f"{t[1]:{FORMAT}}",
                             f"{dq:{FORMAT}}"])
            tag = f"n{pair[0]:02d}_m{pair[1]:02d}"
            figures += [(f"check_{tag}_f0_diff_pct", df),
                        (f"check_{tag}_q_diff_pct", dq)]

    fitted = [v for v in model_fits.values() if v is not None]
    marked = sum(1 for (n, n0), v in model_fits.items()
                 if v is None or abs(v[1] / (n / n0) - 1) > Q_MARK)
    figures = [("map_pairs_fitted", len(fitted)),
               ("map_pairs_marked", marked)] + figures
    from meas.datasheet import plot_map, read_map
    plot_map(read_map(out), out / "codes_map.png")
    return figures, missing


def show(folder):
    """Prints the map as an f0 table and the checks, from the files."""
    from meas.datasheet import read_map, read_map_checks
    table = read_map(folder)
    print(f"codes map {folder}: f0 / kHz, * where Q is off N/N0 by more "
          f"than {Q_MARK:.0%} or no pair was fitted")
    print("N0\\N " + "".join(f"{n:>8d}" for n in CODES))
    for n0 in CODES:
        cells = []
        for n in CODES:
            f0, q, marked = table[(n, n0)]
            cells.append(f"{f0:7.2f}" + ("*" if marked else " "))
        print(f"{n0:>5d} " + "".join(cells))
    print("checks against transistor bode runs")
    print(f"{'N':>3} {'N0':>3} {'f0 model':>9} {'f0 tr':>9} {'diff %':>7} "
          f"{'Q model':>8} {'Q tr':>8} {'diff %':>7}")
    for row in read_map_checks(folder):
        print(f"{row['n']:>3} {row['n0']:>3} {float(row['f0_model_khz']):9.3f} "
              f"{float(row['f0_tr_khz']):9.3f} {float(row['f0_diff_pct']):7.2f} "
              f"{float(row['q_model']):8.4f} {float(row['q_tr']):8.4f} "
              f"{float(row['q_diff_pct']):7.2f}")


def main(argv):
    if len(argv) == 3 and argv[1] == "--show":
        try:
            show(Path(argv[2]))
        except (MeasurementError, OSError) as error:
            print(f"codes map: {error}", file=sys.stderr)
            return 1
        return 0
    keys = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
            "SIGNOFF_CORNER")
    absent = [key for key in keys if not os.environ.get(key)]
    if absent:
        print(f"codes map: {', '.join(absent)} not set", file=sys.stderr)
        return 2
    try:
        figures, missing = run(os.environ)
    except (MeasurementError, OSError, FloatingPointError) as error:
        print(f"codes map: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:{FORMAT}}")
    if missing:
        print("codes map: no pair fitted for " + ", ".join(missing),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
