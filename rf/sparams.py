"""S-parameter figures and stability factors of a 2-port scikit-rf Network."""

import numpy as np

from rf.readers import RfError

TOLERANCE_HZ = 1e3


def _check_two_port(network):
    if network.nports != 2:
        raise RfError(f"{network.name or 'network'}: has {network.nports} ports, expected 2")


def point_at(network, frequency):
    """Index of the grid point at a frequency, within 1 kHz."""
    offsets = np.abs(network.f - frequency)
    index = int(np.argmin(offsets))
    if offsets[index] > TOLERANCE_HZ:
        raise RfError(f"{frequency / 1e9:.6f} GHz is not on the frequency grid "
                      f"(nearest point {network.f[index] / 1e9:.6f} GHz)")
    return index


def band_indices(frequencies, low, high, max_step=None):
    """Indices of the frequencies from low to high, with a check that the grid covers the band."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0:
        raise RfError("the frequency grid is empty")
    if np.any(np.diff(frequencies) <= 0):
        raise RfError("the frequencies of the grid do not rise from point to point")
    if frequencies[0] > low + TOLERANCE_HZ or frequencies[-1] < high - TOLERANCE_HZ:
        raise RfError(f"the grid ({frequencies[0] / 1e9:.6f} to {frequencies[-1] / 1e9:.6f} GHz) "
                      f"does not cover {low / 1e9:.6f} to {high / 1e9:.6f} GHz")
    inside = np.flatnonzero((frequencies >= low - TOLERANCE_HZ) & (frequencies <= high + TOLERANCE_HZ))
    if inside.size == 0:
        raise RfError(f"no grid point from {low / 1e9:.6f} to {high / 1e9:.6f} GHz")

    # The steps into and out of the band count too, since the band edges
    # may fall between grid points.
    if max_step is not None:
        first = max(inside[0] - 1, 0)
        last = min(inside[-1] + 1, len(frequencies) - 1)
        steps = np.diff(frequencies[first:last + 1])
        if steps.size and steps.max() > max_step + TOLERANCE_HZ:
            raise RfError(f"the grid steps by up to {steps.max() / 1e6:.3f} MHz from "
                          f"{low / 1e9:.6f} to {high / 1e9:.6f} GHz, "
                          f"coarser than {max_step / 1e6:.3f} MHz")
    return inside


def band_points(network, low, high, max_step=None):
    """Indices of the grid points from low to high, with a check that the grid covers the band."""
    return band_indices(network.f, low, high, max_step)


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def s21_db(network, frequency):
    _check_two_port(network)
    return float(db(network.s[point_at(network, frequency), 1, 0]))


def _extreme(network, row, column, low, high, max_step, pick):
    _check_two_port(network)
    inside = band_points(network, low, high, max_step)
    values = db(network.s[inside, row, column])
    index = int(pick(values))
    return float(values[index]), float(network.f[inside[index]])


def s11_max_db(network, low, high, max_step=None):
    """Largest S11 in dB over a band, and its frequency in Hz."""
    return _extreme(network, 0, 0, low, high, max_step, np.argmax)


def s22_max_db(network, low, high, max_step=None):
    """Largest S22 in dB over a band, and its frequency in Hz."""
    return _extreme(network, 1, 1, low, high, max_step, np.argmax)


def s21_min_db(network, low, high, max_step=None):
    """Least S21 in dB over a band, and its frequency in Hz."""
    return _extreme(network, 1, 0, low, high, max_step, np.argmin)


def s21_max_db(network, low, high, max_step=None):
    """Largest S21 in dB over a band, and its frequency in Hz."""
    return _extreme(network, 1, 0, low, high, max_step, np.argmax)


def _parts(network):
    _check_two_port(network)
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    return s11, s12, s21, s22, s11 * s22 - s12 * s21


def mu(network):
    """Edwards-Sinsky mu at every grid point (port 1 form)."""
    s11, s12, s21, s22, delta = _parts(network)
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def mu_prime(network):
    """Edwards-Sinsky mu' at every grid point (port 2 form)."""
    s11, s12, s21, s22, delta = _parts(network)
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s22) ** 2) / (np.abs(s11 - np.conj(s22) * delta) + np.abs(s12 * s21))


def mu_min(network, low, high):
    """Least mu over a band, and its frequency in Hz."""
    inside = band_points(network, low, high)
    values = mu(network)[inside]
    least = int(np.argmin(values))
    return float(values[least]), float(network.f[inside[least]])


def mu_prime_min(network, low, high):
    """Least mu' over a band, and its frequency in Hz."""
    inside = band_points(network, low, high)
    values = mu_prime(network)[inside]
    least = int(np.argmin(values))
    return float(values[least]), float(network.f[inside[least]])
