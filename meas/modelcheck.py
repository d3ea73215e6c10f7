# ---------------------------------------------------------------------------
# modelcheck.py  model against transistors at one corner, as a table
# ---------------------------------------------------------------------------
"""Runs the model bench at one corner through signoff sim and tabulates it.

    python3 -m meas.modelcheck signoff/biquad.toml tt

It prints f0 and Q of the model tile and of the transistor tile at each N
of the comparison, their differences, and every model parameter. It exits
non-zero when signoff could not run the bench, the command failed, or a
figure is missing or unparsed.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from meas import MeasurementError
from meas.model import CODES, INSTANCES
from meas.table import read_figures

OUT = Path("build/model_check")
ROW_MISSES = 1            # signoff sim's exit code when only rows missed


def command_log(folder):
    logs = sorted(folder.glob("spec/model/*/command.log"))
    if len(logs) != 1:
        raise MeasurementError(f"{folder}: {len(logs)} command logs of the "
                               f"model bench, one expected")
    return logs[0]


def print_tables(figures):
    need = ["f0_error_pct", "q_error_pct"]
    for n in CODES:
        need += [f"f0_tr_n{n:02d}_khz", f"f0_md_n{n:02d}_khz",
                 f"q_tr_n{n:02d}", f"q_md_n{n:02d}"]
    missing = [name for name in need if name not in figures]
    if missing:
        raise MeasurementError(f"figures missing: {', '.join(missing)}")
    print(f"{'N':>3}  {'f0 tr / kHz':>12}  {'f0 model / kHz':>15}  "
          f"{'diff / %':>9}  {'Q tr':>8}  {'Q model':>8}  {'diff / %':>9}")
    for n in CODES:
        f_tr, f_md = figures[f"f0_tr_n{n:02d}_khz"], figures[f"f0_md_n{n:02d}_khz"]
        q_tr, q_md = figures[f"q_tr_n{n:02d}"], figures[f"q_md_n{n:02d}"]
        print(f"{n:>3}  {f_tr:>12.4f}  {f_md:>15.4f}  "
              f"{100 * (f_md / f_tr - 1):>9.3f}  {q_tr:>8.4f}  {q_md:>8.4f}  "
              f"{100 * (q_md / q_tr - 1):>9.3f}")
    print(f"f0_error_pct = {figures['f0_error_pct']:.4g}   "
          f"q_error_pct = {figures['q_error_pct']:.4g}")
    print()
    print(f"{'parameter':<14}" + "".join(f"{name:>14}" for name in INSTANCES))
    keys = [key[len("cv1_"):] for key in figures
            if re.match(r"cv1_(?!t\d)", key)]
    for key in keys:
        row = [figures.get(f"{name}_{key}") for name in INSTANCES]
        if None in row:
            raise MeasurementError(f"parameter {key} missing for an instance")
        print(f"{key:<14}" + "".join(f"{value:>14.5g}" for value in row))


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m meas.modelcheck CONFIG CORNER",
              file=sys.stderr)
        return 2
    config, corner = argv[1:]
    out = OUT / corner
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", config, "model", "--corner", corner,
               "-j", "1", "--out", str(out.resolve())]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    try:
        if result.returncode not in (0, ROW_MISSES):
            raise MeasurementError(f"signoff sim exited with "
                                   f"{result.returncode}")
        if "not measured" in result.stdout + result.stderr:
            raise MeasurementError("the model bench gave no value")
        print_tables(read_figures(command_log(out)))
    except MeasurementError as error:
        print(f"make model-check: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
