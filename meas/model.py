# ---------------------------------------------------------------------------
# model.py  conveyor model parameters and the model tile against transistors
# ---------------------------------------------------------------------------
"""Command bench of the Verilog-A conveyor model, one corner per run.

    python3 -m meas.model            (from signoff, with SIGNOFF_* set)

It runs the parameter benches of each conveyor on this corner's header and
netlist, fits each record to the model's form, writes the four model
instances, runs the model tile and the transistor tile through the same
bode fixture at N = 1, 4 and 15, fits both with meas.biquad.pole, and
prints every figure as 'name = value'. Any failed simulation, missing
record or unparsed line stops it with a non-zero exit. A bode run whose
fit names no pair is no failed simulation: every other figure is printed,
f0_error_pct and q_error_pct are left out, so the row model_f0 reads not
measured there, the cause goes to stderr, and the exit is 0.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import MeasurementError, biquad, rawfile

# ---------------------------------------------------------------------------
# settings
# ---------------------------------------------------------------------------
ROOT         = Path(__file__).resolve().parent.parent
OSDI         = ROOT / "build" / "osdi" / "dpccii.osdi"
CODES        = (1, 4, 15)          # N of the comparison
N0_DEFAULT   = 8
JOBS         = 2                   # ngspice processes at once
TAIL_NODES   = (1, 2, 4, 8, 15)    # tail codes of the CV2 and CV3 tables
CHECK_TAIL   = 6                   # CV2 tail code off the table
LOW_FREQ     = 10.0                # Hz, DC transfers
FIT_TOP      = 3.0                 # fit band ends this far above |Yx| min
FIT_ITER     = 200
LAG_FLOOR    = 0.01                # deg, a smaller copy lag is none
WZ_NONE      = 1e12                # rad/s, a copy without lag
FIGURE_FORMAT = ".6g"

# Each conveyor: bench deck, Z outputs it holds, and its table nodes as
# (tail code T, bias N pins, bias N0 pins, CSN pins). CV4's tail is
# (N + N0)/2, so its nodes are the sums in use at N0 = 8 and the ends.
INSTANCES = {
    "cv1": ("model/summer.sp", (1, 2, 3, 4), ((15, 15, 15, 15),)),
    "cv2": ("model/cv2.sp", (1, 2), tuple((t, t, 8, t) for t in TAIL_NODES)),
    "cv3": ("model/cv3.sp", (1, 2, 3, 4), tuple((t, t, 8, t) for t in TAIL_NODES)),
    "cv4": ("model/cv4.sp", (1, 2), ((1, 1, 1, 1), (4.5, 1, 8, 8), (6, 4, 8, 8),
                                    (11.5, 15, 8, 8), (15, 15, 15, 15))),
}
TABLE = ("g0", "wp1", "w2", "gox", "cx")
BITS  = range(4)
ZPORTS = range(1, 5)
NAME = re.compile(r"[a-z][a-z0-9_]*\Z")


class SimulationError(MeasurementError):
    """An ngspice run that failed or left a record out."""


class ComparisonFailure(MeasurementError):
    """A bode run whose fit names no pair. The figures that could be made
    are still printed, with the f0 of each order that the failed fit
    tried, but the comparison has no value."""

    def __init__(self, failures, figures):
        names = ", ".join(f"{'transistor' if kind == 'tr' else 'model'} "
                          f"tile at N = {n}" for kind, n in failures)
        super().__init__(f"the pole fit names no pair for the {names}: "
                         + "; ".join(str(e) for e in failures.values()))
        self.figures = list(figures)
        for (kind, n), error in sorted(failures.items()):
            self.figures += [(f"fit_{kind}_n{n:02d}_o{order:02d}_khz",
                              f0 / 1e3)
                             for order, f0 in error.order_f0().items()]


# ---------------------------------------------------------------------------
# extraction: X-port admittance
# ---------------------------------------------------------------------------
def admittance(freq, g0, wp1, w2, gox, cx):
    """Model X-port admittance with Y at ref."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return gox + s * cx + g0 / ((1 + s / wp1) * (1 + s / w2))


def _check_record(freq, values, what):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or values.shape != freq.shape:
        raise MeasurementError(f"{what}: record of {freq.size} frequencies "
                               f"and {values.size} values")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{what}: record holds a value that is not "
                               f"finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{what}: frequencies do not rise from above 0")
    return freq, values


def open_conductance(freq, y_open):
    """gox: real part of the opened X stage's admittance at its lowest
    frequency."""
    freq, y_open = _check_record(freq, y_open, "opened X stage")
    gox = float(y_open[0].real)
    if gox <= 0:
        raise MeasurementError(f"opened X stage: conductance {gox:.4g} S "
                               f"is not positive")
    return gox


def fit_admittance(freq, y, gox):
    """G0, wp1, w2 and cx of Yx, gox given, and the rms misfit.

    Levenberg-Marquardt on the logarithms, each point weighed by 1/|Yx|,
    from the lowest frequency to FIT_TOP times the frequency of the
    smallest |Yx|, where the loop's inductive branch meets cx."""
    freq, y = _check_record(freq, y, "X-port admittance")
    top = freq[int(np.argmin(np.abs(y)))] * FIT_TOP
    band = freq <= top
    if np.count_nonzero(band) < 8:
        raise MeasurementError(f"X-port admittance: {np.count_nonzero(band)} "
                               f"points below {top:.4g} Hz")
    f, yb = freq[band], y[band]
    weight = 1 / np.abs(yb)
    g0 = yb[0].real - gox
    if g0 <= 0:
        raise MeasurementError(f"X-port admittance: G0 {g0:.4g} S at "
                               f"{f[0]:.4g} Hz is not positive")
    w = 2 * np.pi * freq
    cx = y[-1].imag / w[-1] if y[-1].imag > 0 else 1e-13
    loop = y - gox - 1j * w * cx
    fall = np.nonzero(np.abs(loop) < g0 / np.sqrt(2))[0]
    wp1 = w[fall[0]] if fall.size else w[-1]
    turn = np.nonzero(np.angle(loop) < -0.75 * np.pi)[0]
    w2 = w[turn[0]] if turn.size else 1e3 * wp1
    w2 = max(w2, 4 * wp1)
    p = np.log([g0, wp1, w2, cx])

    def residual(q):
        model = admittance(f, *np.exp(q[:3]), gox, np.exp(q[3]))
        r = (model - yb) * weight
        return np.concatenate([r.real, r.imag])

    lam = 1e-3
    r = residual(p)
    cost = r @ r
    for _ in range(FIT_ITER):
        jac = np.empty((r.size, p.size))
        for k in range(p.size):
            step = np.zeros(p.size)
            step[k] = 1e-6
            jac[:, k] = (residual(p + step) - r) / 1e-6
        a = jac.T @ jac
        g = jac.T @ r
        while True:
            delta = -np.linalg.solve(a + lam * np.diag(np.diag(a)), g)
            trial = residual(p + delta)
            if trial @ trial < cost:
                p, r, cost = p + delta, trial, trial @ trial
                lam = max(lam / 3, 1e-12)
                break
            lam *= 4
            if lam > 1e12:
                break
        if lam > 1e12 or np.max(np.abs(delta)) < 1e-10:
            break
    g0, wp1, w2, cx = (float(v) for v in np.exp(p))
    if w2 < wp1:
        wp1, w2 = w2, wp1
    misfit = float(np.sqrt(cost / band.sum()))
    return {"g0": g0, "wp1": wp1, "w2": w2, "gox": gox, "cx": cx}, misfit


# ---------------------------------------------------------------------------
# extraction: transfers and Z ports
# ---------------------------------------------------------------------------
def z_port(freq, y_z):
    """gz and cz of a Z port from its admittance at two frequencies."""
    freq, y_z = _check_record(freq, y_z, "Z-port admittance")
    gz = float(y_z[0].real)
    cz = float(y_z[-1].imag / (2 * np.pi * freq[-1]))
    if gz < 0 or cz < 0:
        raise MeasurementError(f"Z-port admittance: gz {gz:.4g} S, cz "
                               f"{cz:.4g} F, one is negative")
    return gz, cz


def stage_current(i_dut, v_x, gox):
    """X-stage current pushed into X at low frequency: the current into
    the conveyor's X pin is gox V(x) - I_xs."""
    return gox * v_x - i_dut


def inner_gain(v_x, v_y, i_dut, g0, gox):
    """beta0 of the model from the loaded follower at low frequency."""
    if v_y == 0 or g0 <= 0:
        raise MeasurementError("follower transfer: V(y) or G0 is zero")
    return float((((gox + g0) * v_x - i_dut) / (g0 * v_y)).real)


def copy_pole(freq, phase):
    """rad/s of a Z copy's first-order lag from its phase in degrees at
    freq, or WZ_NONE for a copy with no lag to speak of."""
    lag = -np.radians(phase)
    if lag >= np.pi / 2:
        raise MeasurementError(f"Z copy lags {-phase:.4g} deg at {freq:.4g} "
                               f"Hz, more than one pole can")
    if lag <= np.radians(LAG_FLOOR):
        return WZ_NONE
    return float(min(2 * np.pi * freq / np.tan(lag), WZ_NONE))


def bit_weight(i_z, i_xs, bit):
    """alpha of one bit: I(Z) over its ideal share of the X-stage current."""
    if i_xs == 0:
        raise MeasurementError(f"bit {bit}: X-stage current is zero")
    return float((i_z / (i_xs * 2 ** bit / 15)).real)


def worst_alpha(alphas):
    """Name and value of the weight farthest from 1 in magnitude."""
    if not alphas:
        raise MeasurementError("no bit weight to choose from")
    name = max(alphas, key=lambda key: abs(abs(alphas[key]) - 1))
    return name, alphas[name]


def interpolate(nodes, values, t):
    """The model's table law: log value, piecewise linear in log T."""
    lt, ln = np.log(t), np.log(np.asarray(nodes, dtype=float))
    return float(np.exp(np.interp(lt, ln, np.log(values))))


# ---------------------------------------------------------------------------
# records
# ---------------------------------------------------------------------------
def _ratio(plot, top, bottom):
    den = plot.vector(bottom)
    if np.any(den == 0):
        raise MeasurementError(f"{plot.path}: '{bottom}' is zero")
    return plot.vector(top) / den


def read_node(folder, zports):
    """One bench run's parameters: table values, Z ports, transfers. A
    division by zero or an invalid value stops it."""
    with np.errstate(divide="raise", invalid="raise"):
        return _read_node(folder, zports)


def _read_node(folder, zports):
    plot = rawfile.read_plot(folder / "yo.raw", "ac")
    gox = open_conductance(plot.scale, _ratio(plot, "i(vxa)", "v(x)"))
    plot = rawfile.read_plot(folder / "yx.raw", "ac")
    table, misfit = fit_admittance(plot.scale,
                                   _ratio(plot, "i(vxa)", "v(x)"), gox)
    node = {"table": table, "misfit": misfit, "gz": {}, "cz": {},
            "alpha": {}, "phase": {}}
    for k in zports:
        plot = rawfile.read_plot(folder / f"z{k}.raw", "ac")
        node["gz"][k], node["cz"][k] = z_port(
            plot.scale, -_ratio(plot, f"i(vz{k})", f"v(z{k})"))
    plot = rawfile.read_plot(folder / "ty.raw", "ac")
    freq = plot.scale
    if abs(freq[0] / LOW_FREQ - 1) > 1e-6:
        raise MeasurementError(f"{plot.path}: sweep starts at {freq[0]:.4g} Hz")
    v_x, v_y = plot.vector("v(x)"), plot.vector("v(y)")
    i_dut = plot.vector("i(vxa)")
    node["beta0"] = inner_gain(v_x[0], v_y[0], i_dut[0], table["g0"], gox)
    node["beta"] = node["beta0"] * table["g0"] / (table["g0"] + gox)
    top = int(np.argmin(np.abs(freq - 1e5)))
    node["cy"] = float((-plot.vector("i(vy)")[top] / v_y[top]).imag
                       / (2 * np.pi * freq[top]))
    i_xs = (gox + 2j * np.pi * freq * table["cx"]) * v_x - i_dut
    node["wz"] = {}
    for k in zports:
        copy = plot.vector(f"i(vz{k})") / i_xs
        node["phase"][k] = float(np.degrees(np.angle(copy[top] / copy[0])))
        node["wz"][k] = copy_pole(freq[top], node["phase"][k])
    for bit in BITS:
        plot = rawfile.read_plot(folder / f"b{bit}.raw", "ac")
        i_xs = stage_current(plot.vector("i(vxa)")[0], plot.vector("v(x)")[0],
                             gox)
        for k in zports:
            node["alpha"][(k, bit)] = bit_weight(plot.vector(f"i(vz{k})")[0],
                                                 i_xs, bit)
    return node


def instance_parameters(name, nodes):
    """Parameters of one instance from its table nodes, by name."""
    zports = INSTANCES[name][1]
    tails = [t for t, *_ in INSTANCES[name][2]]
    fixed = name == "cv1"
    if fixed:                              # fixed tail: a flat table
        tails = list(TAIL_NODES)
        nodes = nodes * len(TAIL_NODES)
    params = {"beta0": nodes[-1]["beta0"]}
    for index, (t, node) in enumerate(zip(tails, nodes), 1):
        params[f"tn{index}"] = t
        for key in TABLE:
            params[f"{key}_{index}"] = node["table"][key]
        for k in ZPORTS:
            params[f"wz{k}_{index}"] = node["wz"].get(k, WZ_NONE)
    top, low = nodes[-1], nodes[0]
    for k in ZPORTS:
        for bit in BITS:
            alpha = top["alpha"].get((k, bit), 0.0)
            # The summer's copies have no bits: its code pins sit high in
            # the tile, so each weight is the copy's whole gain.
            params[f"a{k}_{bit}"] = alpha * 2 ** bit / 15 if fixed else alpha
        for key in ("gz", "cz"):
            params[f"{key}{k}_lo"] = low[key].get(k, 0.0)
            params[f"{key}{k}_hi"] = top[key].get(k, 0.0)
    params["cy"] = top["cy"]
    return params


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
def inline(path, replace=None):
    """Lines of a deck with its project includes read in, an include
    named in replace read from its substitute."""
    replace = replace or {}
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found and not found.group(1).startswith("/"):
            lines += inline(replace.get(found.group(1), found.group(1)),
                            replace)
        else:
            lines.append(line)
    return lines


def deck(path, env, params, replace=None, osdi=None, extra=()):
    """A bench deck on this corner: its title, the corner's header and
    netlist, the run's parameters, then the deck."""
    lines = inline(path, replace)
    head = [lines[0], f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}"]
    head += [f".param {key} = {value:g}" for key, value in params.items()]
    head += list(extra)
    body = []
    for line in lines[1:]:
        body.append(line)
        if osdi is not None and line.strip().lower() == ".control":
            body.append(f"pre_osdi {osdi}")
    return "\n".join(head + body) + "\n"


def instance_lines(name, params):
    """The subcircuit name_model holding one dpccii instance."""
    ports = "y x z1 z2 z3 z4 b3 b2 b1 b0 t3 t2 t1 t0 ref vdd vss"
    lines = [f".subckt {name}_model {ports}",
             f"N{name.upper()} {ports} dpccii_{name}"]
    items = [f"{key}={value:.10g}" for key, value in params.items()]
    for start in range(0, len(items), 6):
        lines.append("+ " + " ".join(items[start:start + 6]))
    lines += [f".model dpccii_{name} dpccii", f".ends {name}_model"]
    return lines


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def ngspice(folder, text, records):
    """Run one deck in its folder; every record must be written."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT,
                              env=env).returncode
    output = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or "simulation(s) aborted" in line.lower()
              or "no such vector" in line.lower()
              or "could not find" in line.lower()]
    if code != 0 or errors:
        raise SimulationError(f"{folder}/run.log: ngspice exit {code}"
                              + (f", {errors[0].strip()}" if errors else ""))
    missing = [name for name in records if not (folder / name).is_file()]
    if missing:
        raise SimulationError(f"{folder}: no {', '.join(missing)}")
    return folder


def bench_records(zports):
    return (["yx.raw", "yo.raw", "ty.raw"] + [f"z{k}.raw" for k in zports]
            + [f"b{b}.raw" for b in BITS])


def bode_pole(folder):
    plot = rawfile.read_plot(folder / "bode.raw", "ac")
    responses = {}
    for name in biquad.FIT_OUTPUTS:
        bottom = plot.vector("i(vin)")
        if np.any(bottom == 0):
            raise MeasurementError(f"{plot.path}: i(vin) is zero")
        responses[name] = plot.vector(f"i(v{name})") / bottom
    return biquad.pole(plot.scale, responses)


def compile_model():
    """build/osdi/dpccii.osdi through the Makefile's rule."""
    code = subprocess.run(["make", "-s", "-C", str(ROOT),
                           "build/osdi/dpccii.osdi"]).returncode
    if code != 0 or not OSDI.is_file():
        raise SimulationError(f"make build/osdi/dpccii.osdi exited {code}")


def measure(env):
    """Every figure of the comparison at the corner of env."""
    work = Path(env["SIGNOFF_DIR"])
    n0 = int(float(env.get("SIGNOFF_N0", N0_DEFAULT)))
    compile_model()
    pool = ThreadPoolExecutor(max_workers=JOBS)
    try:
        return _measure(pool, env, work, n0)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def parameters(pool, env, work):
    """Every parameter bench of this corner, their fits and the instance
    file conveyors.sp, as (params, nodes, path)."""
    runs = []
    for name, (path, zports, nodes) in INSTANCES.items():
        for t, tn, td, cn in nodes:
            runs.append((name, t, path, zports, tn, td, cn))
    runs.append(("cv2", CHECK_TAIL, INSTANCES["cv2"][0], (1, 2),
                 CHECK_TAIL, 8, CHECK_TAIL))
    jobs = {}
    for name, t, path, zports, tn, td, cn in runs:
        jobs[(name, t)] = pool.submit(
            ngspice, work / f"{name}_t{t:g}",
            deck(path, env, {"tn": tn, "td": td, "cn": cn}),
            bench_records(zports))
    nodes = {}
    for name, t, path, zports, *_ in runs:
        nodes[(name, t)] = read_node(jobs[(name, t)].result(), zports)
    params = {}
    for name, (_, _, table) in INSTANCES.items():
        params[name] = instance_parameters(
            name, [nodes[(name, t)] for t, *_ in table])
    lines = []
    for name in INSTANCES:
        lines += instance_lines(name, params[name])
    conveyors = work / "conveyors.sp"
    conveyors.write_text("\n".join(lines) + "\n")
    return params, nodes, conveyors


def model_bode(env, folder, n, n0, conveyors):
    """One bode run of the model tile at (n, n0)."""
    return ngspice(folder,
                   deck("benches/bode.sp", env, {"n": n, "n0": n0},
                        replace={"benches/tile_fixture.sp":
                                 "model/tile_fixture.sp"}, osdi=OSDI,
                        extra=[f".include {conveyors}"]),
                   ["bode.raw"])


def _measure(pool, env, work, n0):
    """Transistor bode runs first, the parameter benches beside them, then
    the model tile on the parameters found."""
    bode_records = ["bode.raw"]
    jobs = {}
    for n in CODES:
        jobs[("tr", n)] = pool.submit(
            ngspice, work / f"bode_tr_n{n:02d}",
            deck("benches/bode.sp", env, {"n": n, "n0": n0}),
            bode_records)
    params, nodes, conveyors = parameters(pool, env, work)
    for n in CODES:
        jobs[("md", n)] = pool.submit(
            model_bode, env, work / f"bode_md_n{n:02d}", n, n0, conveyors)
    poles, failures = {}, {}
    for key in [key for key in jobs if key[0] in ("tr", "md")]:
        try:
            poles[key] = bode_pole(jobs[key].result())
        except biquad.FitFailure as error:
            failures[key] = error
    out = figures(params, nodes, poles)
    if failures:
        raise ComparisonFailure(failures, out)
    return out


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def figures(params, nodes, poles):
    """Figures of the comparison; the worst differences only when every
    code's pair was fitted on both tiles."""
    out = []
    both = [n for n in CODES if ("md", n) in poles and ("tr", n) in poles]
    f0_err = {n: poles[("md", n)][0] / poles[("tr", n)][0] - 1 for n in both}
    q_err = {n: poles[("md", n)][1] / poles[("tr", n)][1] - 1 for n in both}
    if len(both) == len(CODES):
        out.append(("f0_error_pct", 100 * max(abs(e) for e in f0_err.values())))
        out.append(("q_error_pct", 100 * max(abs(e) for e in q_err.values())))
    for n in CODES:
        for kind in ("tr", "md"):
            if (kind, n) in poles:
                out += [(f"f0_{kind}_n{n:02d}_khz", poles[(kind, n)][0] / 1e3),
                        (f"q_{kind}_n{n:02d}", poles[(kind, n)][1])]
        if n in both:
            out += [(f"f0_err_n{n:02d}_pct", 100 * f0_err[n]),
                    (f"q_err_n{n:02d}_pct", 100 * q_err[n])]
    alphas = {}
    for name, (_, zports, _) in INSTANCES.items():
        for k in zports:
            for bit in BITS:
                alphas[f"{name}_a{k}_{bit}"] = params[name][f"a{k}_{bit}"]
    key, value = worst_alpha(alphas)
    out.append(("alpha_worst_err", abs(abs(value) - 1)))
    for name, table in params.items():
        out += [(f"{name}_{key}", value) for key, value in table.items()]
    for (name, t), node in sorted(nodes.items()):
        tag = f"{name}_t{t:g}".replace(".", "p")
        out.append((f"{tag}_fit_misfit", node["misfit"]))
        out += [(f"{tag}_phase_z{k}_deg", v) for k, v in node["phase"].items()]
    # interpolation residual of the CV2 table at a tail off the table
    check = nodes[("cv2", CHECK_TAIL)]["table"]
    table = [nodes[("cv2", t)]["table"] for t in TAIL_NODES]
    for key in TABLE:
        model = interpolate(TAIL_NODES, [row[key] for row in table],
                            CHECK_TAIL)
        out.append((f"cv2_t{CHECK_TAIL}_interp_{key}_pct",
                    100 * (model / check[key] - 1)))
    for name, value in out:
        if not NAME.match(name) or not np.isfinite(value):
            raise MeasurementError(f"figure {name} = {value} is not a number")
    return out


def main(argv):
    keys = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        print(f"model: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    try:
        out = measure(os.environ)
    except ComparisonFailure as failure:
        for name, value in failure.figures:
            print(f"{name} = {value:{FIGURE_FORMAT}}")
        sys.stdout.flush()
        print(f"model: no comparison, {failure}", file=sys.stderr)
        return 0
    except (MeasurementError, OSError, FloatingPointError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:{FIGURE_FORMAT}}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
