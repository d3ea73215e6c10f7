# ============================================================================
# ccii.py  drawn conveyor core: kit PCells placed in rows and wired
# ============================================================================
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r layout/ccii.py [-rd out=build/gds/ccii.gds]
#
# The device list and every net come from the schematic (circuits/ccii.sp and
# what it includes). Devices stand in rows. Source and drain stripes drop on
# Metal1 to a Metal2 track in the channel below their row, gates rise on
# Metal1 to a Metal2 track in the channel above, and one Metal3 trunk joins
# the tracks of a net. A changed netlist needs at most a new PLACE entry:
# a device that no entry names goes to a spare row of its kind.

import fnmatch
import math
import os
import re
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------
# -rd top=NAME -rd netlist=A.sp,B.sp -rd out=FILE draw another cell (tests)
TOP    = globals().get("top", None) or "ccii"
SEARCH = (globals().get("netlist", None) or
          "circuits/ccii.sp,circuits/ccii_core.sp,circuits/csn.sp").split(",")
OUT    = globals().get("out", None) or "build/gds/%s.gds" % TOP

# ----------------------------------------------------------------------------
# placement
# ----------------------------------------------------------------------------
# Rows from the bottom up. An entry is ("N" | "P" | "C", [patterns]) or
# ("array", name) or ("pair", name). Patterns match flat instance names in
# lower case, such as xcore.xnx01 or xcsn.xpc1b3.
ARRAYS = {
    "narray": dict(kind="N", cols=9, rows=5, rail="vss", groups=[
        "xcore.xnx[0-9]*",
        "xcsn.xn1b0*", "xcsn.xn2b0*",
        "xcsn.xn1b1*", "xcsn.xn2b1*",
        "xcsn.xn1b2*", "xcsn.xn2b2*",
        "xcsn.xn1b3*", "xcsn.xn2b3*"]),
    "parray": dict(kind="P", cols=9, rows=5, rail="vdd", groups=[
        "xcore.xpx[0-9]*",
        "xcsn.xp1b0*", "xcsn.xp2b0*",
        "xcsn.xp1b1*", "xcsn.xp2b1*",
        "xcsn.xp1b2*", "xcsn.xp2b2*",
        "xcsn.xp1b3*", "xcsn.xp2b3*"]),
}

# Follower pair and load, lower and upper devices in rows of their own:
# each device split in two, order A B B A, a dummy each end. finger is the
# widest finger in um, so that no P+ corner lies beyond 20 um of its taps.
PAIRS = {
    "follower":       dict(kind="N", devices=["xcore.xm1", "xcore.xm2"],
                           split=2, order="ABBA", rail="vss"),
    "follower_upper": dict(kind="N", devices=["xcore.xm1c", "xcore.xm2c"],
                           split=2, order="ABBA", rail="vss", finger=8.0),
    "load":           dict(kind="P", devices=["xcore.xm3", "xcore.xm4"],
                           split=2, order="ABBA", rail="vdd", finger=8.0),
    "load_upper":     dict(kind="P", devices=["xcore.xm3c", "xcore.xm4c"],
                           split=2, order="ABBA", rail="vdd", finger=8.0),
}

PLACE = [
    ("N", ["xcore.xmt*", "xcore.xmq*", "xcore.xnr*", "xcore.xnar",
           "xcore.xmna"]),
    ("N", ["*.xnl", "*.xdb*", "*.xnld", "*.xnlm", "*.xcn"]),
    ("array", "narray"),
    ("N", ["xcsn.xnc*"]),
    ("N", ["xcore.xnxc*", "xcsn.xsn*", "xcsn.xsp*"]),
    ("pair", "follower"),
    ("pair", "follower_upper"),
    ("P", ["xcore.xpxc*", "xcsn.xpc*", "xcsn.xk*"]),
    ("array", "parray"),
    ("pair", "load_upper"),
    ("pair", "load"),
    ("P", ["xcore.xmpa", "xcore.xpar", "xcore.xpr*", "xcore.xps*"]),
    ("P", ["*.xpl", "*.xpld", "*.xplm", "*.xdp*", "*.xcp"]),
    ("C", ["*"]),
]

# ----------------------------------------------------------------------------
# geometry, um
# ----------------------------------------------------------------------------
MAXW     = 185.0     # widest row before a row is split
GAP      = 1.0       # between devices in a row
TAPGAP   = 1.0       # between a tap and a device
TAPEVERY = 28.0      # widest run of devices between taps
MAXDEV   = 34.0      # widest device between two taps
PITCH    = 0.56      # Metal2 track and Metal3 trunk pitch
WTRK     = 0.28      # track and trunk width
CLEAR    = 0.70      # from a row's devices to its first track
GRID     = 0.005

L = dict(activ=(1, 0), gatpoly=(5, 0), cont=(6, 0), nwell=(31, 0),
         psd=(14, 0), m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0),
         m3=(30, 0), via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0),
         topvia1=(125, 0), tm1=(126, 0),
         m1pin=(8, 2), m2pin=(10, 2), m3pin=(30, 2))


def snap(v):
    return round(round(v / GRID) * GRID, 4)


# ============================================================================
# schematic
# ============================================================================
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
KIT = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")


def number(text, env):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expr = text[1:-1]
        for k in sorted(env, key=len, reverse=True):
            expr = re.sub(r"\b%s\b" % re.escape(k), repr(env[k]), expr)
        return float(eval(expr, {"__builtins__": {}}, {}))
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not m:
        raise ValueError("cannot read value %r" % text)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def read_lines(path, seen):
    if path in seen:
        return []
    seen.add(path)
    out = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lower().startswith(".include"):
            out += read_lines(line.split()[1].strip("'\""), seen)
        elif line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def read_subckts(paths):
    seen, lines = set(), []
    for p in paths:
        if os.path.exists(p):
            lines += read_lines(p, seen)
    subs, cur = {}, None
    for line in lines:
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            ports = [t.lower() for t in tok[2:] if "=" not in t]
            params = dict(kv.lower().split("=", 1) for kv in tok[2:] if "=" in kv)
            cur = dict(ports=ports, params=params, inst=[])
            subs[tok[1].lower()] = cur
        elif head == ".ends":
            cur = None
        elif cur is not None and head.startswith("x"):
            args = [t for t in tok[1:] if "=" not in t]
            params = dict(kv.lower().split("=", 1) for kv in tok[1:] if "=" in kv)
            cur["inst"].append((head, [a.lower() for a in args[:-1]],
                                args[-1].lower(), params))
        elif cur is not None and head[0] in "rclvieb":
            raise SystemExit("ccii.py: ideal element %s in the drawn cell" % tok[0])
    return subs


def flatten(subs, name, prefix, netmap, env, out):
    sub = subs[name]
    for iname, nets, model, params in sub["inst"]:
        full = prefix + iname
        mapped = [netmap.get(n, prefix + n) if n not in ("0",) else "vss"
                  for n in nets]
        if model in subs:
            child = subs[model]
            cenv = {k: number(v, env) for k, v in child["params"].items()}
            cenv.update({k: number(v, env) for k, v in params.items()})
            flatten(subs, model, full + ".", dict(zip(child["ports"], mapped)),
                    cenv, out)
        elif model in KIT:
            vals = {k: number(v, env) for k, v in params.items()}
            m = int(round(vals.pop("m", 1)))
            ng = int(round(vals.get("ng", 1)))
            if model == "cap_cmim":
                for k in range(m):
                    tag = full if m == 1 else "%s#%d" % (full, k + 1)
                    out.append(dict(name=tag, model=model, nets=mapped,
                                    w=vals.get("w"), l=vals.get("l"), ng=1))
            else:
                # m copies of a MOS are drawn as one device of m times the
                # fingers, which shares its diffusions
                out.append(dict(name=full, model=model, nets=mapped,
                                w=vals.get("w") * m, l=vals.get("l"), ng=ng * m))
        else:
            raise SystemExit("ccii.py: unknown model %s of %s" % (model, full))


def schematic():
    subs = read_subckts(SEARCH)
    devices = []
    flatten(subs, TOP, "", {p: p for p in subs[TOP]["ports"]}, {}, devices)
    return subs[TOP]["ports"], devices


# ============================================================================
# device cells
# ============================================================================
class Lay:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(TOP)
        self.idx = {k: self.ly.layer(*v) for k, v in L.items()}
        self.cache = {}

    def box(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.top).shapes(self.idx[layer]).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                    snap(max(x0, x1)), snap(max(y0, y1))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.ly.create_cell(name, "SG13_dev", params)
            if self.cache[key] is None:
                raise SystemExit("ccii.py: PCell %s failed" % name)
        return self.cache[key]

    def shapes(self, cell, layer):
        r = db.Region(cell.begin_shapes_rec(self.idx[layer]))
        return [b.to_dtype(self.ly.dbu) for b in (p.bbox() for p in r.merged().each())]


def um(v):
    return "%gu" % round(v * 1e6, 4)


class Element:
    """A placed thing in a row: its width, height and terminals."""

    def __init__(self, kind, name, width, height):
        self.kind, self.name = kind, name
        self.width, self.height = width, height
        self.down = []     # (net, x, y_from): Metal1 stub to the channel below
        self.up = []       # (net, x, y_from): Metal1 stub to the channel above
        self.stack = []    # (net, x, y_from, layer): Metal5 or TopMetal1 stubs
        self.x = self.y = 0.0
        self.draw = None


def mos_element(lay, dev, nets):
    """nets: d g s b. Returns an element drawn at its origin."""
    pmos = dev["model"] == "sg13_lv_pmos"
    cell = lay.pcell("pmos" if pmos else "nmos",
                     {"w": um(dev["w"]), "l": um(dev["l"]), "ng": str(dev["ng"])})
    act = lay.shapes(cell, "activ")
    x0 = min(b.left for b in act)
    x1 = max(b.right for b in act)
    wf = max(b.top for b in act)
    stripes = sorted((b for b in lay.shapes(cell, "m1") if b.height() > 0.9 * wf or
                      abs(b.top - wf) < 0.01 and b.bottom <= 0.01), key=lambda b: b.left)
    polys = sorted(lay.shapes(cell, "gatpoly"), key=lambda b: b.left)
    d, g, s, b = nets
    el = Element("P" if pmos else "N", dev["name"], x1 - x0, wf + 0.56)
    for k, st in enumerate(stripes):
        el.down.append((s if k % 2 == 0 else d, (st.left + st.right) / 2 - x0, 0.0))
    gx0, gx1 = polys[0].left - x0, polys[-1].right - x0
    el.up.append((g, snap((gx0 + gx1) / 2), wf + 0.49))

    def draw(lay, ox, oy):
        lay.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(ox - x0, oy)))
        lay.box("gatpoly", ox + gx0, oy + wf + 0.10, ox + gx1, oy + wf + 0.56)
        lay.box("m1", ox + gx0, oy + wf + 0.23, ox + gx1, oy + wf + 0.49)
        for p in polys:
            cx0, cx1 = p.left - x0 + 0.07, p.right - x0 - 0.07
            n = max(1, int((cx1 - cx0 + 0.18) // 0.36))
            n = min(n, 8)
            step = (cx1 - cx0 - 0.16) / max(1, n - 1) if n > 1 else 0
            for k in range(n):
                cx = cx0 + k * step if n > 1 else (cx0 + cx1) / 2 - 0.08
                lay.box("cont", ox + cx, oy + wf + 0.28, ox + cx + 0.16, oy + wf + 0.44)
    el.draw = draw
    el.body = b
    return el


def tap_element(lay, kind, rail, name):
    if kind == "N":
        cell = lay.pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
        w, h, mx = 0.78, 0.78, 0.39
    else:
        cell = lay.pcell("ntap1", {"w": "1u", "l": "1u"})
        w, h, mx = 1.0, 1.0, 0.5
    el = Element("tap", name, w, h)
    el.down.append((rail, mx, 0.1))

    def draw(lay, ox, oy):
        lay.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(ox, oy)))
    el.draw = draw
    return el


def cap_element(lay, dev, nets):
    """cap_cmim: top plate first. Both plates leave downwards on Metal5."""
    w, l = dev["w"] * 1e6, dev["l"] * 1e6
    cell = lay.pcell("cmim", {"w": um(dev["w"]), "l": um(dev["l"])})
    top, bot = nets[0], nets[1]
    el = Element("C", dev["name"], w + 4.3, l + 0.6)
    # local frame: Metal5 plate from 0 to w+1.2, TopMetal1 exit at the right,
    # 1.64 um (TM1.b) clear of the top plate
    xb = 1.0
    xt = w + 3.2
    el.stack.append((bot, xb, 0.0))
    el.stack.append((top, xt, -1.4))

    def draw(lay, ox, oy):
        lay.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(ox + 0.6, oy + 0.6)))
        # TopMetal1 from the top plate to a TopVia1 beside the Metal5 plate
        lay.box("tm1", ox + w - 1.0, oy + 0.6 + 1.0, ox + xt + 0.82, oy + 0.6 + 2.64)
        lay.box("tm1", ox + xt - 0.82, oy - 1.4 - 0.82, ox + xt + 0.82, oy + 0.6 + 2.64)
        lay.box("topvia1", ox + xt - 0.21, oy - 1.4 - 0.21, ox + xt + 0.21, oy - 1.4 + 0.21)
        lay.box("m5", ox + xt - 0.31, oy - 1.4 - 0.31, ox + xt + 0.31, oy - 1.4 + 0.31)
    el.draw = draw
    return el


# ============================================================================
# placement
# ============================================================================
def dummy_of(dev, rail, name):
    return dict(name=name, model=dev["model"], w=dev["w"], l=dev["l"],
                ng=dev["ng"], nets=[rail] * 4)


def nets_of(dev):
    if dev["model"] == "cap_cmim":
        return dev["nets"][:2]
    return dev["nets"][:4]


def element(lay, dev):
    if dev["model"] == "cap_cmim":
        return cap_element(lay, dev, nets_of(dev))
    return mos_element(lay, dev, nets_of(dev))


def tap_columns(n):
    """Gaps for taps after these columns: runs of at most two units, the
    same from either side, one lone unit in the middle of an odd count."""
    side = n // 2
    runs = ([1] if side % 2 else []) + [2] * (side // 2)
    runs = runs + ([1] if n % 2 else []) + runs[::-1]
    gaps, col = set(), 0
    for r in runs[:-1]:
        col += r
        gaps.add(col - 1)
    return gaps


def elements(lay, dev):
    """A device no wider than MAXDEV, or its fingers cut into such parts, so
    that every N+ point lies within 20 um of a tap beside it."""
    if dev["model"] == "cap_cmim" or dev["ng"] == 1:
        return [element(lay, dev)]
    # Taps sit at the foot of a row, so a tall device must be narrower for
    # its top corners to stay within 20 um of the taps at its two ends.
    tall = dev["w"] / dev["ng"] * 1e6 + 1.0
    wide = min(MAXDEV, 2 * math.sqrt(max(0.0, 19.0 ** 2 - tall ** 2)))
    most = max(1, int((wide - 0.3) // (dev["l"] * 1e6 + 0.38)))
    parts = []
    left, k = dev["ng"], 0
    while left > 0:
        n = min(most, left)
        k += 1
        parts.append(dict(dev, name="%s~%d" % (dev["name"], k),
                          w=dev["w"] * n / dev["ng"], ng=n))
        left -= n
    if len(parts) == 1:
        parts = [dev]
    return [element(lay, d) for d in parts]


def centroid_grid(spec, devs):
    """Place the groups about one centre. Returns rows of device dicts."""
    rows, cols = spec["rows"], spec["cols"]
    groups = []
    for pat in spec["groups"]:
        g = sorted(d for d in devs if fnmatch.fnmatch(d, pat))
        groups.append(g)
    total = sum(len(g) for g in groups)
    if total != rows * cols:
        raise SystemExit("ccii.py: array has %d units for %d x %d places"
                         % (total, rows, cols))
    cr, cc = rows // 2, cols // 2
    grid = [[None] * cols for _ in range(rows)]
    odd = [g for g in groups if len(g) % 2 == 1 and len(g) > 1]
    singles = [g for g in groups if len(g) == 1]
    if len(odd) != 1 or len(singles) != 2:
        raise SystemExit("ccii.py: array needs one odd group and two single units")
    grid[cr][cc] = odd[0].pop(0)
    grid[cr][cc - 1] = singles[0].pop()
    grid[cr][cc + 1] = singles[1].pop()
    # point-symmetric pairs, nearest the centre first
    pairs = []
    for r in range(rows):
        for c in range(cols):
            if grid[r][c] is None:
                m = (rows - 1 - r, cols - 1 - c)
                if (r, c) < m:
                    pairs.append(((r - cr) ** 2 + (c - cc) ** 2, (r, c), m))
    pairs.sort()
    # deal pairs in proportion to each group's size
    want = [(len(g) // 2, g) for g in groups if g]
    dealt = [0] * len(want)
    for _, a, b in pairs:
        k = min(range(len(want)),
                key=lambda i: (dealt[i] + 0.5) / want[i][0] if dealt[i] < want[i][0] else 9e9)
        dealt[k] += 1
        g = want[k][1]
        grid[a[0]][a[1]] = g.pop(0)
        grid[b[0]][b[1]] = g.pop(0)
    return grid


def build_rows(lay, devices):
    byname = {d["name"]: d for d in devices}
    left = set(byname)
    rows = []   # list of (kind, [elements], taps_fixed)

    def take(pattern):
        hits = sorted(n for n in left if fnmatch.fnmatch(n, pattern))
        for h in hits:
            left.discard(h)
        return hits

    for entry in PLACE:
        what, arg = entry
        if what == "array":
            spec = ARRAYS[arg]
            names = []
            for pat in spec["groups"]:
                names += take(pat)
            if not names:
                continue
            grid = centroid_grid(spec, names)
            proto = byname[names[0]]
            cols = spec["cols"] + 2
            gaps = tap_columns(cols)
            for r in range(-1, spec["rows"] + 1):
                line = []
                for c in range(-1, spec["cols"] + 1):
                    inner = 0 <= r < spec["rows"] and 0 <= c < spec["cols"]
                    if inner:
                        dev = byname[grid[r][c]]
                    else:
                        dev = dummy_of(proto, spec["rail"], "%s.dummy.%d.%d" % (arg, r + 1, c + 1))
                    line.append(element(lay, dev))
                    if (c + 1) in gaps:
                        line.append("tap")
                rows.append((spec["kind"], line, True))
        elif what == "pair":
            spec = PAIRS[arg]
            names = []
            for pat in spec["devices"]:
                names += take(pat)
            if not names:
                continue
            if len(names) != 2:
                raise SystemExit("ccii.py: pair %s matches %s" % (arg, names))
            halves = {}
            for tag, n in zip("AB", names):
                d = byname[n]
                part = d["w"] / spec["split"]
                ng = d["ng"] // spec["split"] if d["ng"] % spec["split"] == 0 else d["ng"]
                if "finger" in spec:
                    ng = max(ng, int(math.ceil(part * 1e6 / spec["finger"] - 1e-9)))
                halves[tag] = [dict(d, name="%s~%d" % (n, k + 1), w=part, ng=ng)
                               for k in range(spec["split"])]
            seq = []
            for tag in spec["order"] * (spec["split"] // 2):
                seq.append(halves[tag].pop(0))
            dum = dummy_of(seq[0], spec["rail"], arg + ".dummy")
            line = [element(lay, dict(dum, name=arg + ".dummyl"))]
            line += [element(lay, d) for d in seq]
            line += [element(lay, dict(dum, name=arg + ".dummyr"))]
            rows.append((spec["kind"], line, False))
        else:
            names = []
            for pat in arg:
                for n in take(pat):
                    if what == "C" and byname[n]["model"] != "cap_cmim":
                        left.add(n)
                        continue
                    if what in "NP" and byname[n]["model"] != {"N": "sg13_lv_nmos", "P": "sg13_lv_pmos"}[what]:
                        left.add(n)
                        continue
                    names.append(n)
            if names:
                rows.append((what, [e for n in names for e in elements(lay, byname[n])],
                             False))
    # spare rows for anything no entry names
    for kind, model in (("N", "sg13_lv_nmos"), ("P", "sg13_lv_pmos"), ("C", "cap_cmim")):
        spare = sorted(n for n in left if byname[n]["model"] == model)
        if spare:
            sys.stderr.write("ccii.py: no placement entry for %s, put in a spare %s row\n"
                             % (" ".join(spare), kind))
            rows.append((kind, [e for n in spare for e in elements(lay, byname[n])],
                         False))
    # split wide rows and add taps
    out = []
    for kind, line, fixed in rows:
        rail = "vss" if kind == "N" else "vdd"
        if fixed:
            chunks = [line]
        else:
            chunks, cur, wid = [], [], 0.0
            for el in line:
                if cur and wid + el.width + GAP > MAXW:
                    chunks.append(cur)
                    cur, wid = [], 0.0
                cur.append(el)
                wid += el.width + GAP
            chunks.append(cur)
        for chunk in chunks:
            if kind == "C":
                out.append((kind, chunk))
                continue
            seq, run = [tap_element(lay, kind, rail, "tap")], 0.0
            for el in chunk:
                if el == "tap":
                    seq.append(tap_element(lay, kind, rail, "tap"))
                    run = 0.0
                    continue
                if not fixed and run > 0 and run + el.width > TAPEVERY:
                    seq.append(tap_element(lay, kind, rail, "tap"))
                    run = 0.0
                seq.append(el)
                run += el.width + GAP
            seq.append(tap_element(lay, kind, rail, "tap"))
            out.append((kind, seq))
    return out


# ============================================================================
# routing
# ============================================================================
class Channel:
    def __init__(self):
        self.lower = {}   # net -> [x]: gates of the row below
        self.upper = {}   # net -> [x]: sources and drains of the row above
        self.ylow = {}    # net -> y of its track
        self.yup = {}


def place_and_route(lay, rows, ports):
    # x placement
    width = 0.0
    for kind, seq in rows:
        x = 0.0
        for k, el in enumerate(seq):
            if k:
                prev = seq[k - 1]
                x += TAPGAP if (el.kind == "tap" or prev.kind == "tap") else GAP
            el.x = x
            x += el.width
        width = max(width, x)
    # centre each row
    for kind, seq in rows:
        w = seq[-1].x + seq[-1].width
        shift = snap((width - w) / 2)
        for el in seq:
            el.x = snap(el.x + shift)

    # channels: channel k lies below row k; the last one above the top row
    chans = [Channel() for _ in range(len(rows) + 1)]
    for r, (kind, seq) in enumerate(rows):
        for el in seq:
            for net, x, _ in el.down + el.stack:
                chans[r].upper.setdefault(net, []).append(el.x + x)
            for net, x, _ in el.up:
                chans[r + 1].lower.setdefault(net, []).append(el.x + x)

    # y placement
    y = 0.0
    rowy = []
    for r in range(len(rows) + 1):
        ch = chans[r]
        base = y
        y += CLEAR
        for net in sorted(ch.lower):
            ch.ylow[net] = snap(y)
            y += PITCH
        if ch.lower and ch.upper:
            y += 0.3
        for net in sorted(ch.upper):
            ch.yup[net] = snap(y)
            y += PITCH
        y = max(y - PITCH + CLEAR + 0.2, base + 2.0)
        if r < len(rows):
            kind, seq = rows[r]
            if any(el.kind == "C" for el in seq):
                y += 1.4 + 0.82 + 0.6
            y = snap(y)
            rowy.append(y)
            y += max(el.height for el in seq)
    height = y
    # draw devices, wells and stubs
    for r, (kind, seq) in enumerate(rows):
        y0 = rowy[r]
        for el in seq:
            el.y = y0
            el.draw(lay, el.x, y0)
        if kind == "P":
            x0 = min(el.x for el in seq) - 0.5
            x1 = max(el.x + el.width for el in seq) + 0.5
            top = max(el.y + (el.height - 0.56 if el.kind != "tap" else el.height) for el in seq)
            lay.box("nwell", x0, y0 - 0.5, x1, top + 0.4)
        ch_below, ch_above = chans[r], chans[r + 1]
        for el in seq:
            for net, x, yf in el.down:
                ty = ch_below.yup[net]
                lay.box("m1", el.x + x - 0.08, ty, el.x + x + 0.08, y0 + yf + 0.05)
                via1(lay, el.x + x, ty)
            for net, x, yf in el.up:
                ty = ch_above.ylow[net]
                lay.box("m1", el.x + x - 0.08, y0 + yf - 0.05, el.x + x + 0.08, ty)
                via1(lay, el.x + x, ty)
            for net, x, yf in el.stack:
                ty = ch_below.yup[net]
                lay.box("m5", el.x + x - 0.155, ty - 0.145, el.x + x + 0.155, y0 + yf + 0.2)
                stack_down(lay, el.x + x, ty)

    # tracks and trunks
    points = {}   # net -> [(channel, half, x)]
    for r, ch in enumerate(chans):
        for net, xs in ch.lower.items():
            points.setdefault(net, []).append((ch.ylow[net], xs))
        for net, xs in ch.upper.items():
            points.setdefault(net, []).append((ch.yup[net], xs))
    # trunk slots: a Metal3 column may hold several nets whose spans are apart
    slots = {}
    blocked = []
    for r, (kind, seq) in enumerate(rows):
        for el in seq:
            for net, x, _ in el.stack:
                blocked.append((el.x + x, chans[r].yup[net] - 0.6, chans[r].yup[net] + 0.6))
    trunk = {}
    order = sorted(points, key=lambda n: -(max(p[0] for p in points[n]) -
                                           min(p[0] for p in points[n])))
    nslot = int(width / PITCH) - 2
    for net in order:
        tracks = points[net]
        if len(tracks) < 2 and net not in ports:
            continue
        ylo = min(t[0] for t in tracks) - 0.3
        yhi = max(t[0] for t in tracks) + 0.3
        allx = sorted(x for t in tracks for x in t[1])
        ideal = allx[len(allx) // 2]
        best = None
        for k in sorted(range(1, nslot), key=lambda k: abs(k * PITCH + 0.3 - ideal)):
            sx = snap(k * PITCH + 0.3)
            busy = any(not (yhi + 0.4 < a or ylo - 0.4 > b) for a, b in slots.get(k, []))
            busy = busy or any(abs(bx - sx) < 1.0 and not (yhi < a or ylo > b)
                               for bx, a, b in blocked)
            if not busy:
                best = k
                break
        if best is None:
            raise SystemExit("ccii.py: no Metal3 column left for %s" % net)
        slots.setdefault(best, []).append((ylo, yhi))
        trunk[net] = (snap(best * PITCH + 0.3), ylo, yhi)
    for net, tracks in points.items():
        tx = trunk.get(net)
        for ty, xs in tracks:
            xa = min(xs + ([tx[0]] if tx else []))
            xb = max(xs + ([tx[0]] if tx else []))
            if xb - xa < 0.2:     # Metal2 area of a lone via
                xa, xb = (xa + xb) / 2 - 0.1, (xa + xb) / 2 + 0.1
            lay.box("m2", xa - 0.25, ty - WTRK / 2, xb + 0.25, ty + WTRK / 2)
            if tx:
                lay.box("via2", tx[0] - 0.095, ty - 0.095, tx[0] + 0.095, ty + 0.095)
        if tx:
            x, ylo, yhi = tx
            lay.box("m3", x - WTRK / 2, ylo, x + WTRK / 2, yhi)

    # The PCells' own texts and pin shapes would name nets once flattened
    # (every "sub!" and every device label alike), so they go.
    lay.top.flatten(True)
    for li in lay.ly.layer_indexes():
        info = lay.ly.get_info(li)
        if info.datatype == 2 or (info.layer, info.datatype) == (63, 0):
            lay.top.shapes(li).clear()
        else:
            texts = [s for s in lay.top.shapes(li).each() if s.is_text()]
            for t in texts:
                lay.top.shapes(li).erase(t)

    # port labels on the top metal of each port net
    for p in ports:
        if p in trunk:
            x, ylo, yhi = trunk[p]
            ym = snap((ylo + yhi) / 2)
            lay.box("m3pin", x - WTRK / 2, ym - 0.3, x + WTRK / 2, ym + 0.3)
            lay.top.shapes(lay.idx["m3pin"]).insert(db.DText(p, db.DTrans(x, ym)))
        elif p in points:
            ty, xs = points[p][0]
            lay.box("m2pin", xs[0] - 0.2, ty - WTRK / 2, xs[0] + 0.2, ty + WTRK / 2)
            lay.top.shapes(lay.idx["m2pin"]).insert(db.DText(p, db.DTrans(xs[0], ty)))
        else:
            raise SystemExit("ccii.py: port %s has no device" % p)
    return width, height


def via1(lay, x, y):
    lay.box("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    lay.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack_down(lay, x, y):
    """Metal5 down to the Metal2 track at (x, y)."""
    for v, m in (("via4", "m4"), ("via3", "m3"), ("via2", None)):
        lay.box(v, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if m:     # 0.38 um square for the Metal3 and Metal4 minimum area
            lay.box(m, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


# ============================================================================
# main
# ============================================================================
def main():
    ports, devices = schematic()
    lay = Lay()
    rows = build_rows(lay, devices)
    width, height = place_and_route(lay, rows, ports)
    lay.top.flatten(True)
    lay.ly.cleanup()
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    lay.ly.write(OUT)
    n = sum(1 for _, seq in rows for el in seq if el.kind in "NPC")
    print("ccii.py: %d devices in %d rows, %.1f x %.1f um, wrote %s"
          % (n, len(rows), width, height, OUT))


# KLayout swallows SystemExit, so errors leave through os._exit.
try:
    main()
except SystemExit as e:
    if e.code not in (None, 0):
        sys.stderr.write("%s\n" % e.code)
        sys.stderr.flush()
        os._exit(1)
except Exception:
    import traceback
    traceback.print_exc()
    sys.stderr.flush()
    os._exit(1)
