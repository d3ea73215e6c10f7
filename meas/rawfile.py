# ---------------------------------------------------------------------------
# rawfile.py  ngspice raw file reader
# ---------------------------------------------------------------------------
"""Reads ngspice raw files, binary or ascii, real or complex, many plots.

    plots = read("bode.raw")
    plot  = read_plot("bode.raw", "ac")
    i_lp  = plot.vector("i(vlp)")        # or "vlp#branch"

Every fault in the file raises RawFileError: text in the header that is not
a known field, counts that disagree with the data, a data section cut short
and a vector that the plot does not hold.
"""

import re

import numpy as np

from meas import MeasurementError

# ---------------------------------------------------------------------------
# format
# ---------------------------------------------------------------------------
HEADER_FIELDS = {
    "title", "date", "command", "plotname", "flags", "no. variables",
    "no. points", "dimensions", "option", "options", "offset",
}
SCALES = {
    "ac":   "frequency",
    "tran": "time",
}
PRINTABLE = re.compile(r"[\t\x20-\x7e]*\Z")
CURRENT   = re.compile(r"i\((.+)\)\Z")
VOLTAGE   = re.compile(r"v\(([^,]+)\)\Z")


class RawFileError(MeasurementError):
    """A raw file that cannot be read as it stands."""


# ---------------------------------------------------------------------------
# names
# ---------------------------------------------------------------------------
def canonical_name(name):
    """Lower-case key that makes i(x) equal x#branch and v(x) equal x."""
    key = name.strip().lower()
    current = CURRENT.match(key)
    if current:
        return current.group(1).strip() + "#branch"
    voltage = VOLTAGE.match(key)
    if voltage:
        return voltage.group(1).strip()
    return key


# ---------------------------------------------------------------------------
# plot
# ---------------------------------------------------------------------------
class Plot:
    """One plot of a raw file: its header fields and its vectors."""

    def __init__(self, path, fields, names, kinds, data):
        self.path       = path
        self.title      = fields.get("title", "")
        self.plotname   = fields.get("plotname", "")
        self.flags      = fields.get("flags", "")
        self.names      = names
        self.kinds      = kinds
        self.data       = data
        self.is_complex = np.iscomplexobj(data)

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        """The sweep variable, as real numbers."""
        return np.real(self.data[:, 0]).copy()

    def has(self, name):
        key = canonical_name(name)
        return any(canonical_name(n) == key for n in self.names)

    def vector(self, name):
        """The vector called name, matched without case and by alias."""
        key = canonical_name(name)
        found = [j for j, n in enumerate(self.names)
                 if canonical_name(n) == key]
        if not found:
            raise RawFileError(
                f"{self.path}: plot '{self.plotname}' has no vector "
                f"'{name}' (it has {', '.join(self.names)})")
        if len(found) > 1:
            raise RawFileError(
                f"{self.path}: plot '{self.plotname}' has "
                f"{len(found)} vectors that match '{name}'")
        values = self.data[:, found[0]].copy()
        if not np.all(np.isfinite(values)):
            raise RawFileError(
                f"{self.path}: vector '{name}' holds non-finite values")
        return values


# ---------------------------------------------------------------------------
# header
# ---------------------------------------------------------------------------
def _header_line(path, raw, position):
    """Next header line from position: its text and the following offset."""
    end = raw.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a newline")
    try:
        text = raw[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(
            f"{path}: header holds non-text bytes at offset {position}")
    text = text.rstrip("\r")
    if not PRINTABLE.match(text):
        raise RawFileError(
            f"{path}: header holds control characters at offset {position}")
    return text, end + 1


def _count(path, fields, name):
    text = fields.get(name)
    if text is None:
        raise RawFileError(f"{path}: header lacks '{name}'")
    try:
        value = int(text.strip())
    except ValueError:
        raise RawFileError(f"{path}: '{name}' is not a number: '{text}'")
    if value < 1:
        raise RawFileError(f"{path}: '{name}' is {value}")
    return value


def _read_header(path, raw, position):
    """Parse one plot header. Returns fields, names, kinds, form, offset."""
    fields = {}
    while True:
        text, position = _header_line(path, raw, position)
        if text.strip() == "Variables:":
            break
        if text.strip() in ("Binary:", "Values:"):
            raise RawFileError(f"{path}: data starts before 'Variables:'")
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_FIELDS:
            raise RawFileError(f"{path}: unknown header line '{text}'")
        if key in fields and key != "option":
            raise RawFileError(f"{path}: header repeats '{key}'")
        fields[key] = value.strip()
    if "plotname" not in fields or "flags" not in fields:
        raise RawFileError(f"{path}: header lacks 'Plotname' or 'Flags'")
    variables = _count(path, fields, "no. variables")
    _count(path, fields, "no. points")
    names, kinds = [], []
    for index in range(variables):
        text, position = _header_line(path, raw, position)
        parts = text.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(
                f"{path}: variable line {index} reads '{text}'")
        names.append(parts[1])
        kinds.append(parts[2])
    text, position = _header_line(path, raw, position)
    form = text.strip()
    if form not in ("Binary:", "Values:"):
        raise RawFileError(
            f"{path}: expected 'Binary:' or 'Values:', found '{text}'")
    return fields, names, kinds, form, position


def _is_complex(path, flags):
    words = set(flags.lower().split())
    if "complex" in words and "real" not in words:
        return True
    if "real" in words and "complex" not in words:
        return False
    raise RawFileError(f"{path}: flags '{flags}' name neither real nor complex")


# ---------------------------------------------------------------------------
# data
# ---------------------------------------------------------------------------
def _read_binary(path, raw, position, points, variables, is_complex):
    width = 16 if is_complex else 8
    size  = points * variables * width
    if position + size > len(raw):
        raise RawFileError(
            f"{path}: data section cut short: {len(raw) - position} bytes "
            f"of {size} for {points} points")
    values = np.frombuffer(raw, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, variables), position + size


def _read_ascii(path, raw, position, points, variables, is_complex):
    end = raw.find(b"\nTitle:", position - 1)
    stop = len(raw) if end < 0 else end + 1
    block = raw[position:stop]
    # ngspice closes every point with an empty line
    if not block.endswith(b"\n\n"):
        raise RawFileError(f"{path}: data section is cut short")
    try:
        tokens = block.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: data section holds non-text bytes")
    expected = points * (variables + 1)
    if len(tokens) != expected:
        raise RawFileError(
            f"{path}: data section holds {len(tokens)} entries, "
            f"{expected} expected for {points} points")
    data = np.empty((points, variables),
                    dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise RawFileError(
                f"{path}: point {point} is numbered '{row[0]}'")
        for j, token in enumerate(row[1:]):
            data[point, j] = _ascii_value(path, token, is_complex)
    return data, stop


def _ascii_value(path, token, is_complex):
    try:
        if is_complex:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(f"{path}: unreadable value '{token}'")


# ---------------------------------------------------------------------------
# entry points
# ---------------------------------------------------------------------------
def read(path):
    """All plots of the raw file at path, in file order."""
    path = str(path)
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read: {error.strerror}")
    if not raw:
        raise RawFileError(f"{path}: file is empty")
    plots, position = [], 0
    while position < len(raw):
        fields, names, kinds, form, position = _read_header(path, raw, position)
        is_complex = _is_complex(path, fields["flags"])
        points     = int(fields["no. points"])
        variables  = len(names)
        reader = _read_binary if form == "Binary:" else _read_ascii
        data, position = reader(path, raw, position, points, variables,
                                is_complex)
        plots.append(Plot(path, fields, names, kinds, data))
        if position < len(raw) and not raw.startswith(b"Title:", position):
            raise RawFileError(
                f"{path}: {len(raw) - position} bytes after the data of "
                f"plot '{fields['plotname']}' do not start a plot: "
                f"wrong point count or garbled file")
    return plots


def read_plot(path, analysis):
    """The one plot of an analysis ('ac' or 'tran') in the file at path."""
    if analysis not in SCALES:
        raise ValueError(f"unknown analysis '{analysis}'")
    scale = SCALES[analysis]
    found = [plot for plot in read(path)
             if plot.scale_name.lower() == scale]
    if len(found) != 1:
        raise RawFileError(
            f"{path}: {len(found)} plots swept in {scale}, one expected")
    plot = found[0]
    if analysis == "ac" and not plot.is_complex:
        raise RawFileError(f"{path}: ac plot is not complex")
    return plot
