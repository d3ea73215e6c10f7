# ---------------------------------------------------------------------------
# simrun.py  one signoff sim for a make target
# ---------------------------------------------------------------------------
"""Runs one bench through signoff sim and judges the run, not the rows.

    python3 -m meas.simrun signoff/biquad.toml bode tt n=15 n0=1

signoff sim judges every row whose figure the bench prints, whatever code
pair the row is written for, and exits non-zero when one misses. This
script exits 0 when the run completed and its post step printed every
figure that the bench owes, so a row that does not apply at the code pair
given cannot fail it, and non-zero when signoff could not run the bench,
the simulation or its post step failed, or a figure is missing. It reads
only the post log that its own run wrote, found after the run by its time
stamp, and for the codes bench prints the code table from it.
"""

import subprocess
import sys
import time
from pathlib import Path

from meas import MeasurementError, table
from meas.biquad import CODES, GAIN_POINTS, OUTPUTS

# ---------------------------------------------------------------------------
# figures each bench owes
# ---------------------------------------------------------------------------
REQUIRED = {
    "bode": (["f0_khz", "q", "f0_cross_khz"]
             + [f"gain_{key}" for key in GAIN_POINTS]
             + [f"gain_error_{name}" for name in OUTPUTS]
             + ["response_error"]
             + [f"error_{name}" for name in OUTPUTS]),
    "codes": (["f0_n1_khz", "ratio_worst"]
              + [f"ratio_n{n:02d}" for n in CODES if n > 1]
              + [f"f0_n{n:02d}_khz" for n in CODES if n > 1]),
}
ROW_MISSES = 1            # signoff sim's exit code when only rows missed
NOT_MEASURED = ", not measured"


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------
def own_post_log(bench, started):
    """The one post log of bench written since started."""
    logs = [path for path in Path("build/signoff").glob(
                f"*.sim.{bench}/spec/{bench}/*/post.log")
            if path.stat().st_mtime >= started]
    if not logs:
        raise MeasurementError(f"the {bench} run wrote no post log")
    if len(logs) > 1:
        raise MeasurementError(
            f"{len(logs)} post logs of {bench} since the run began: "
            + ", ".join(map(str, logs)))
    return logs[0]


def judge(bench, returncode, output, started):
    """Figures of the run, or MeasurementError when the run failed."""
    if returncode not in (0, ROW_MISSES):
        raise MeasurementError(f"signoff sim exited with {returncode}")
    unmeasured = [line for line in output.splitlines()
                  if NOT_MEASURED in line]
    if unmeasured:
        raise MeasurementError(
            f"{len(unmeasured)} rows not measured, the simulation or its "
            f"post step failed: {unmeasured[0].strip()}")
    figures = table.read_figures(own_post_log(bench, started))
    missing = [name for name in REQUIRED[bench] if name not in figures]
    if missing:
        raise MeasurementError(f"figures missing: {', '.join(missing)}")
    return figures


def main(argv):
    if len(argv) < 4 or argv[2] not in REQUIRED:
        print("usage: python3 -m meas.simrun CONFIG BENCH CORNER "
              f"[NAME=VALUE ...], BENCH one of {', '.join(REQUIRED)}",
              file=sys.stderr)
        return 2
    config, bench, corner = argv[1:4]
    command = ["signoff", "sim", config, bench, "--corner", corner]
    for setting in argv[4:]:
        command += ["--at", setting]
    started = time.time() - 1
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    sys.stdout.flush()
    try:
        figures = judge(bench, result.returncode,
                        result.stdout + result.stderr, started)
        if bench == "codes":
            table.print_table(table.code_table(figures))
    except MeasurementError as error:
        print(f"make {bench}: failed: {error}", file=sys.stderr)
        return 1
    print(f"make {bench}: the run completed and printed its "
          f"{len(REQUIRED[bench])} figures; rows marked missed above are "
          f"judged at this point whatever code pair they are written for")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
