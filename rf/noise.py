"""Noise figure from ngspice .ac and .noise raw files."""

import math
import re
from dataclasses import dataclass

import numpy as np

from rf.readers import RfError, find_plot, read_raw
from rf.sparams import band_indices

BOLTZMANN = 1.380649e-23
T0 = 290.0
TOLERANCE_HZ = 1e3

# ngspice 45 names a top-level element's total onoise_r1 and its generators
# onoise_r1_thermal, onoise_r1_1overf, while an element inside a subcircuit
# reads onoise.m.xdut.xm1.<model> with generators .id, .rd, .1overf and so on.
_GENERATOR = re.compile(r"^(?P<element>.+)[._][A-Za-z0-9]+$")


@dataclass
class NoiseResult:
    frequency: float
    gain: complex
    output_psd: float
    source_psd: float
    shares: list

    @property
    def noise_factor(self):
        return 1 + self.output_psd / self.source_psd

    @property
    def nf_db(self):
        return 10 * math.log10(self.noise_factor)

    @property
    def gain_db(self):
        return 20 * math.log10(abs(self.gain))


def _point(path, plot, frequency):
    scale = np.real(plot.scale)
    offsets = np.abs(scale - frequency)
    index = int(np.argmin(offsets))
    if offsets[index] > TOLERANCE_HZ:
        raise RfError(f"{path}: plot {plot.name!r} has no point at {frequency / 1e9:.6f} GHz "
                      f"(nearest {scale[index] / 1e9:.6f} GHz)")
    return index


def _psd(path, plot, name, index):
    """Power spectral density of a noise vector, in V^2/Hz."""
    kind = plot.types[plot.variables.index(name)].lower()
    value = float(np.real(plot.vectors[name][index]))
    if kind == "voltage-density":
        return value * value
    if kind == "voltage^2-density":
        return value
    raise RfError(f"{path}: {name} has type {kind!r}, expected an output voltage density")


def element_totals(path, plot):
    """Names of the per-element total vectors, without their generator vectors."""
    names = {}
    for variable in plot.variables:
        lower = variable.lower()
        if lower.startswith(("onoise_", "onoise.")) and lower not in ("onoise_spectrum", "onoise_total"):
            names[variable[len("onoise_"):]] = variable

    # An element total is the vector that has generator vectors under it.
    totals = set()
    for element in names:
        match = _GENERATOR.match(element)
        if match and match.group("element") in names:
            totals.add(match.group("element"))
    return {element: names[element] for element in sorted(totals)}


def display_name(element):
    """Drop the device-kind prefix ngspice puts on elements inside subcircuits (m.xdut.xm1 reads xdut.xm1)."""
    if re.match(r"^[a-zA-Z]\.", element) and "." in element[2:]:
        return element[2:]
    return element


def _ac_vector(ac_path, node):
    plots = read_raw(ac_path)
    vector = f"v({node})"
    if not any(plot.find(vector) for plot in plots) and any(plot.find(node) for plot in plots):
        vector = node
    ac = find_plot(ac_path, plots, vector)
    if not ac.complex:
        raise RfError(f"{ac_path}: {vector} is real, an .ac analysis writes complex vectors")
    return ac, ac.find(vector)


def _gain(ac_path, ac, vector, frequency):
    gain = complex(ac.vectors[vector][_point(ac_path, ac, frequency)])
    if not abs(gain) > 0 or not math.isfinite(abs(gain)):
        raise RfError(f"{ac_path}: {vector} is {gain} at {frequency / 1e9:.6f} GHz")
    return gain


def _output_psd(noise_path, noise, index):
    output_psd = _psd(noise_path, noise, noise.find("onoise_spectrum"), index)
    if not output_psd > 0 or not math.isfinite(output_psd):
        frequency = float(np.real(noise.scale[index]))
        raise RfError(f"{noise_path}: onoise_spectrum is {output_psd} at {frequency / 1e9:.6f} GHz")
    return output_psd


def noise_figure(ac_path, noise_path, node="rfout", frequency=2.44e9, source_ohms=50.0):
    """Noise figure at 290 K from the gain of the source EMF and the output noise of the circuit."""
    ac, vector = _ac_vector(ac_path, node)
    gain = _gain(ac_path, ac, vector, frequency)

    noise = find_plot(noise_path, read_raw(noise_path), "onoise_spectrum")
    index = _point(noise_path, noise, frequency)
    output_psd = _output_psd(noise_path, noise, index)

    # Shares of the circuit's own output noise, which leaves out the
    # noiseless source resistor.
    totals = element_totals(noise_path, noise)
    if not totals:
        raise RfError(f"{noise_path}: holds no per-element onoise vectors (pts_per_summary missing)")
    powers = {element: _psd(noise_path, noise, name, index) for element, name in totals.items()}
    total = sum(powers.values())
    if abs(total - output_psd) > 1e-3 * output_psd:
        raise RfError(f"{noise_path}: element totals add to {total:.6e} V^2/Hz, "
                      f"onoise_spectrum squared is {output_psd:.6e}")
    shares = sorted(((100 * power / output_psd, display_name(element))
                     for element, power in powers.items()), reverse=True)

    source_psd = abs(gain) ** 2 * 4 * BOLTZMANN * T0 * source_ohms
    return NoiseResult(frequency, gain, output_psd, source_psd, shares)


def noise_figure_curve(ac_path, noise_path, node="rfout", source_ohms=50.0):
    """Noise figure at every frequency of the .noise plot, each with the gain at that frequency."""
    ac, vector = _ac_vector(ac_path, node)
    noise = find_plot(noise_path, read_raw(noise_path), "onoise_spectrum")
    results = []
    for index, frequency in enumerate(np.real(noise.scale)):
        frequency = float(frequency)
        gain = _gain(ac_path, ac, vector, frequency)
        source_psd = abs(gain) ** 2 * 4 * BOLTZMANN * T0 * source_ohms
        results.append(NoiseResult(frequency, gain, _output_psd(noise_path, noise, index), source_psd, []))
    if len(results) < 2:
        raise RfError(f"{noise_path}: a curve needs two frequencies or more, the plot holds {len(results)}")
    return results


def worst_noise_figure(curve, low, high, max_step=None):
    """Point of the highest noise figure from low to high, the grid checked to cover the band."""
    inside = band_indices([point.frequency for point in curve], low, high, max_step)
    return max((curve[index] for index in inside), key=lambda point: point.nf_db)
