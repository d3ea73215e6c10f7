# ---------------------------------------------------------------------------
# table.py  code table from a codes bench's printed figures
# ---------------------------------------------------------------------------
"""Prints f0(N) and f0(N)/(N f0(1)) for N = 1..15 as a table.

    python3 -m meas.table build/signoff/.../post.log
"""

import re
import sys
from pathlib import Path

from meas import MeasurementError
from meas.biquad import CODES

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise MeasurementError(f"{path}: unparsed line '{line}'")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(
                f"{path}: '{match.group(2)}' is not a number") from None
    return figures


def code_table(figures):
    rows = []
    for n in CODES:
        f0 = figures.get("f0_n1_khz" if n == 1 else f"f0_n{n:02d}_khz")
        ratio = 1.0 if n == 1 else figures.get(f"ratio_n{n:02d}")
        if f0 is None or ratio is None:
            raise MeasurementError(f"no f0 or ratio for N = {n}")
        rows.append((n, f0, ratio))
    return rows


def print_table(rows):
    print(f"{'N':>3}  {'f0 / kHz':>10}  {'f0(N)/(N f0(1))':>16}")
    for n, f0, ratio in rows:
        print(f"{n:>3}  {f0:>10.3f}  {ratio:>16.4f}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.table POST_LOG", file=sys.stderr)
        return 2
    try:
        rows = code_table(read_figures(argv[1]))
    except MeasurementError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    print_table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
