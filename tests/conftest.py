# ---------------------------------------------------------------------------
# conftest.py  shared fixtures of the measurement tests
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# meas is imported from the checkout, wherever pytest starts
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


# ---------------------------------------------------------------------------
# raw writer
# ---------------------------------------------------------------------------
def raw_plot(plotname, names, columns):
    """One plot for write_raw: names[0] is the scale."""
    data = np.column_stack([np.asarray(c) for c in columns])
    return {"plotname": plotname, "names": names, "data": data}


def write_raw(path, plots, form="binary"):
    """Write plots in ngspice's raw format, binary or ascii."""
    chunks = []
    for plot in plots:
        data = plot["data"]
        is_complex = np.iscomplexobj(data)
        points, variables = data.shape
        kinds = {"frequency": "frequency", "time": "time"}
        lines = [
            "Title: measurement test",
            "Date: Thu Jan  1 00:00:00  1970",
            f"Plotname: {plot['plotname']}",
            f"Flags: {'complex' if is_complex else 'real'}",
            f"No. Variables: {variables}",
            f"No. Points: {points}",
            "Variables:",
        ]
        for index, name in enumerate(plot["names"]):
            kind = kinds.get(name, "current" if "#" in name or name.startswith("i(")
                             else "voltage")
            lines.append(f"\t{index}\t{name}\t{kind}")
        if form == "binary":
            lines.append("Binary:")
            chunks.append(("\n".join(lines) + "\n").encode("ascii"))
            if is_complex:
                pairs = np.empty((points, variables, 2))
                pairs[..., 0], pairs[..., 1] = data.real, data.imag
                chunks.append(pairs.astype("<f8").tobytes())
            else:
                chunks.append(data.astype("<f8").tobytes())
        else:
            lines.append("Values:")
            for point in range(points):
                for j in range(variables):
                    value = data[point, j]
                    text = (f"{value.real:.15e},{value.imag:.15e}"
                            if is_complex else f"{value:.15e}")
                    lines.append(f"{point if j == 0 else ''}\t{text}")
                lines.append("")
            chunks.append(("\n".join(lines) + "\n").encode("ascii"))
    Path(path).write_bytes(b"".join(chunks))
    return Path(path)


# ---------------------------------------------------------------------------
# ngspice and post
# ---------------------------------------------------------------------------
def run_ngspice(deck, directory):
    """Run a deck from tests/cases in directory, one thread."""
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)],
                            cwd=directory, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return Path(directory)


def run_post(bench, directory, **codes):
    """Run 'python -m meas.post BENCH' as signoff does, from the root, with
    the run's parameters (n=8 sets SIGNOFF_N) where given."""
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    for key in ("N", "N0"):
        environment.pop(f"SIGNOFF_{key}", None)
    environment.update({f"SIGNOFF_{key.upper()}": str(value)
                        for key, value in codes.items()})
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "meas.post", bench],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=300)


def figures(stdout):
    """Parse 'name = value' lines into a dict, every line required."""
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line '{line}'"
        assert name not in result, f"figure {name} printed twice"
        result[name] = float(value)
    return result


@pytest.fixture(scope="session")
def ngspice_rc(tmp_path_factory):
    """Raw files of the RC decks, made once per session."""
    directory = tmp_path_factory.mktemp("rc")
    run_ngspice("rc_ac.sp", directory)
    run_ngspice("rc_tran.sp", directory)
    return directory
