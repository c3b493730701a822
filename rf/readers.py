"""Readers for ngspice raw files and Touchstone 1.x files."""

import logging
import re
import warnings
from dataclasses import dataclass, field

import numpy as np
import skrf
from spicelib import RawRead, SpiceReadException

# RawRead logs the plots it skips. read_raw turns each such case into an
# RfError, so its log must not reach a post script's stderr.
logging.getLogger("spicelib").addHandler(logging.NullHandler())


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
    """Read every plot of an ngspice raw file, ASCII or binary, through spicelib's RawRead."""
    data = _read_bytes(path)
    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
    except KeyError as error:
        raise RfError(f"{path}: a plot header has no '{error.args[0]}:' line") from None
    except Exception as error:
        raise RfError(f"{path}: spicelib cannot read it ({_reason(error)})") from None

    # RawRead silently drops a plot whose header is cut before its data, so
    # the plot headers are counted here as well.
    headers = data.count(b"\nPlotname:") + data.startswith(b"Plotname:")
    if not raw.plots:
        raise RfError(f"{path}: holds no plot")
    if len(raw.plots) != headers:
        raise RfError(f"{path}: holds {headers} plot headers and spicelib read {len(raw.plots)} plots")
    return [_plot(path, plot) for plot in raw.plots]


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


def _reason(error):
    message = " ".join(str(error).split())
    if isinstance(error, SpiceReadException):
        return message
    return f"{type(error).__name__}: {message}" if message else type(error).__name__


def _plot(path, plot):
    """Check what spicelib made of one plot's header, then load its vectors."""
    name = plot.get_plot_name()
    variables = plot.get_trace_names()
    count, points = plot.nVariables, plot.nPoints

    # spicelib takes the variable list as it finds it and ignores the count,
    # the flags it does not know and any Dimensions line.
    if count != len(variables):
        raise RfError(f"{path}: plot {name!r}: header promises {count} variables and lists {len(variables)}")
    if len(set(variable.lower() for variable in variables)) != count:
        raise RfError(f"{path}: plot {name!r}: variable names repeat")
    if "Dimensions" in plot.raw_params:
        raise RfError(f"{path}: plot {name!r}: multi-dimensional plots are not supported")
    flags = [flag.lower() for flag in plot.flags]
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RfError(f"{path}: plot {name!r}: unknown flags {' '.join(plot.flags)!r}")

    try:
        plot.read_trace_data(variables)
        vectors = {variable: np.array(plot.get_trace(variable).data) for variable in variables}
    except Exception as error:
        raise RfError(f"{path}: header promises {points} points of {count} variables in plot {name!r}, "
                      f"spicelib cannot read them ({_reason(error)})") from None

    for variable, values in vectors.items():
        if len(values) != points or np.iscomplexobj(values) != is_complex:
            raise RfError(f"{path}: plot {name!r}: spicelib read {variable} as {len(values)} "
                          f"{values.dtype} values, the header promises {points} "
                          f"{'complex' if is_complex else 'real'} ones")
    types = [plot.get_trace(variable).whattype for variable in variables]
    return RawPlot(plot.get_raw_property("Title"), name, is_complex, variables, types, points, vectors)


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
