"""Readers for ngspice raw files and Touchstone 1.x files."""

import re
import warnings
from dataclasses import dataclass, field

import numpy as np
import skrf


class RfError(Exception):
    """A file that cannot be read, or a figure that cannot be taken from it."""


@dataclass
class RawPlot:
    title: str
    name: str
    complex: bool
    variables: list
    types: list
    points: int
    vectors: dict = field(default_factory=dict)

    @property
    def scale(self):
        return self.vectors[self.variables[0]]

    def find(self, name):
        """Return the stored name of a vector, matched without regard to case."""
        wanted = name.lower()
        for variable in self.variables:
            if variable.lower() == wanted:
                return variable
        return None


# Raw files

def read_raw(path):
    """Read every plot of an ngspice raw file, ASCII or binary."""
    data = _read_bytes(path)
    plots = []
    position = 0
    while True:
        while position < len(data) and data[position:position + 1] in b" \t\r\n":
            position += 1
        if position >= len(data):
            break
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
    if not plots:
        raise RfError(f"{path}: holds no plot")
    return plots


def find_plot(path, plots, vector):
    """Return the one plot of a raw file that holds the named vector."""
    matches = [plot for plot in plots if plot.find(vector) is not None]
    if not matches:
        raise RfError(f"{path}: no plot holds the vector {vector}")
    if len(matches) > 1:
        names = ", ".join(repr(plot.name) for plot in matches)
        raise RfError(f"{path}: the vector {vector} is in more than one plot ({names})")
    if matches[0].points == 0:
        raise RfError(f"{path}: plot {matches[0].name!r} holds no points")
    return matches[0]


def _read_bytes(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RfError(f"{path}: cannot be read ({error.strerror})") from None
    if not data.strip():
        raise RfError(f"{path}: file is empty")
    return data


def _next_line(path, data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    try:
        line = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RfError(f"{path}: header holds bytes that are not text") from None
    return line.rstrip("\r"), end + 1


def _header_int(path, header, key):
    if key not in header:
        raise RfError(f"{path}: header has no '{key}:' line")
    try:
        value = int(header[key])
    except ValueError:
        raise RfError(f"{path}: '{key}: {header[key]}' is not a whole number") from None
    if value < 0:
        raise RfError(f"{path}: '{key}: {header[key]}' is negative")
    return value


def _read_plot(path, data, position):
    header = {}
    while True:
        if position >= len(data):
            raise RfError(f"{path}: header ends before its 'Variables:' line")
        line, position = _next_line(path, data, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RfError(f"{path}: header line {line[:60]!r} is not 'Key: value'")
        key = key.strip()
        if key == "Variables":
            break
        header[key] = value.strip()

    if "Dimensions" in header:
        raise RfError(f"{path}: multi-dimensional plots are not supported")
    if "Title" not in header or "Plotname" not in header or "Flags" not in header:
        raise RfError(f"{path}: header lacks a Title, Plotname or Flags line")
    count = _header_int(path, header, "No. Variables")
    points = _header_int(path, header, "No. Points")
    if count < 1:
        raise RfError(f"{path}: header promises no variables")
    flags = header["Flags"].lower().split()
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RfError(f"{path}: unknown flags {header['Flags']!r}")

    # Variable table
    variables, types = [], []
    for index in range(count):
        if position >= len(data):
            raise RfError(f"{path}: header promises {count} variables and lists {index}")
        line, position = _next_line(path, data, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RfError(f"{path}: variable line {line[:60]!r} is not '{index} NAME TYPE'")
        variables.append(fields[1])
        types.append(fields[2])
    if len(set(name.lower() for name in variables)) != count:
        raise RfError(f"{path}: variable names repeat")

    line, position = _next_line(path, data, position)
    section = line.strip()
    plot = RawPlot(header["Title"], header["Plotname"], is_complex, variables, types, points)
    if section == "Binary:":
        values, position = _binary_values(path, data, position, count, points, is_complex)
    elif section == "Values:":
        values, position = _ascii_values(path, data, position, count, points, is_complex)
    else:
        raise RfError(f"{path}: expected 'Values:' or 'Binary:' after the variables, found {section[:40]!r}")
    for index, name in enumerate(variables):
        plot.vectors[name] = values[:, index]
    return plot, position


def _binary_values(path, data, position, count, points, is_complex):
    width = 16 if is_complex else 8
    size = count * points * width
    available = len(data) - position
    if available < size:
        held = available // (count * width)
        raise RfError(f"{path}: header promises {points} points of {count} variables, "
                      f"binary data holds {held} ({available} of {size} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count).copy(), position + size


def _ascii_values(path, data, position, count, points, is_complex):
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            line = ""
            while not line.strip():
                if position >= len(data):
                    raise RfError(f"{path}: header promises {points} points of {count} variables, "
                                  f"file ends in point {point}")
                line, position = _next_line(path, data, position)
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RfError(f"{path}: expected point {point} to start here, found {line[:60]!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RfError(f"{path}: point {point} has a garbled value line {line[:60]!r}")
                text = fields[0]
            values[point, index] = _ascii_number(path, text, is_complex, point)
    return values, position


def _ascii_number(path, text, is_complex, point):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RfError(f"{path}: point {point} has a value {text[:40]!r} that is not a number") from None


# Touchstone files

_PORTS = re.compile(r"\.s(\d+)p$", re.IGNORECASE)


def read_touchstone(path):
    """Read a Touchstone 1.x file into a scikit-rf Network after checking its rows."""
    path = str(path)
    match = _PORTS.search(path)
    if not match:
        raise RfError(f"{path}: name does not end in .sNp")
    ports = int(match.group(1))
    per_point = 1 + 2 * ports * ports
    text = _read_bytes(path)
    try:
        text = text.decode("ascii")
    except UnicodeDecodeError:
        raise RfError(f"{path}: holds bytes that are not text") from None

    # skrf accepts a file without an option line and falls back to GHz and
    # magnitude-angle, so a file that lost its option line would read as
    # numbers in the wrong units. ngspice always writes one.
    options = 0
    numbers = 0
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("["):
            raise RfError(f"{path}: line {number}: Touchstone 2 keyword {line[:30]!r} is not supported")
        if line.startswith("#"):
            if numbers:
                raise RfError(f"{path}: line {number}: option line after the data")
            options += 1
            continue
        fields = line.split()
        for value in fields:
            try:
                float(value)
            except ValueError:
                raise RfError(f"{path}: line {number}: {value[:30]!r} is not a number") from None
        if ports <= 2 and len(fields) != per_point:
            raise RfError(f"{path}: line {number}: holds {len(fields)} values, "
                          f"a {ports}-port row holds {per_point}")
        numbers += len(fields)
    if options != 1:
        raise RfError(f"{path}: holds {options} option lines ('# ...'), expected 1")
    if numbers == 0:
        raise RfError(f"{path}: holds no data rows")
    if numbers % per_point:
        raise RfError(f"{path}: truncated, {numbers} values is not a whole number of "
                      f"{per_point}-value frequency points")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(path)
    except Exception as error:
        raise RfError(f"{path}: scikit-rf cannot read it ({type(error).__name__}: {error})") from None
    if network.nports != ports or len(network.f) != numbers // per_point:
        raise RfError(f"{path}: scikit-rf read {len(network.f)} points of {network.nports} ports, "
                      f"the file holds {numbers // per_point} points of {ports}")
    if np.any(np.diff(network.f) <= 0):
        raise RfError(f"{path}: frequencies do not rise from row to row")
    if not np.all(np.isfinite(network.s)):
        raise RfError(f"{path}: holds a value that is not finite")
    return network
