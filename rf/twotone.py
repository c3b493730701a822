"""Third-order intercept from a two-tone transient record."""

import math
from dataclasses import dataclass

import numpy as np

from rf.readers import RfError, find_plot, read_raw

R0 = 50.0
# A tone counts as on a whole bin when the record holds its period this closely
BIN_TOLERANCE = 1e-6
# Uniform steps within this fraction of the mean step
STEP_TOLERANCE = 1e-6
# Least share of the source record's power that its two tones must carry
TONE_SHARE = 0.99


@dataclass
class TwoTone:
    pin_dbm: float
    gain_db: float
    output_dbm: tuple
    im3_dbm: tuple
    iip3_dbm: tuple

    @property
    def iip3_worst_dbm(self):
        return min(self.iip3_dbm)


def dbm(watts):
    if watts <= 0:
        raise RfError("a tone of zero power has no level in dBm")
    return 10 * math.log10(watts / 1e-3)


def phasor(time, values, frequency):
    """Complex amplitude of one tone in a uniformly sampled record of whole periods.

    The phase is taken against time zero, so phasors of one record can be
    compared with each other.
    """
    span = len(time) * (time[1] - time[0])
    cycles = frequency * span
    if abs(cycles - round(cycles)) > BIN_TOLERANCE * max(cycles, 1):
        raise RfError(f"{frequency / 1e9:.6f} GHz makes {cycles:.6f} periods in the "
                      f"{span * 1e9:.3f} ns record, not a whole number")
    return complex(2 * np.mean(values * np.exp(-2j * np.pi * frequency * time)))


def amplitude(time, values, frequency):
    """Peak amplitude of one tone in a uniformly sampled record of whole periods."""
    return abs(phasor(time, values, frequency))


def tones(f1, f2):
    """The two tones from the lower to the upper, then their products 2 f1 - f2 and 2 f2 - f1."""
    f1, f2 = sorted((f1, f2))
    if not f2 > f1 > 0:
        raise RfError("the tones must be two different positive frequencies")
    return f1, f2, 2 * f1 - f2, 2 * f2 - f1


def whole_record(time, vectors, f1, f2):
    """The record's time and vectors, checked to be uniform and cut to whole periods of the spacing."""
    time = np.asarray(time, dtype=float)
    vectors = [np.asarray(vector, dtype=float) for vector in vectors]
    if time.ndim != 1 or len(time) < 16 or any(vector.shape != time.shape for vector in vectors):
        raise RfError("the record is too short or its vectors differ in length")
    if not all(np.all(np.isfinite(vector)) for vector in [time] + vectors):
        raise RfError("the record holds a value that is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > STEP_TOLERANCE * steps.mean():
        raise RfError("the record is not uniformly sampled (linearize it first)")

    # A record written with both of its ends holds one sample too many
    closed = (time[-1] - time[0]) * abs(f2 - f1)
    if abs(closed - round(closed)) <= BIN_TOLERANCE * max(closed, 1) and round(closed) > 0:
        return time[:-1], [vector[:-1] for vector in vectors]
    return time, vectors


def measure(time, emf, output, f1, f2):
    """IIP3 of both third-order products from the source EMF and the output voltage.

    The record must be uniform and hold whole periods of both tones and of
    their spacing. Each tone's available power is taken from the EMF into
    50 ohm, and each output level is the power into the 50 ohm load. The
    tones may be given in either order, and every pair in the result runs
    from the lower frequency to the upper.
    """
    f1, f2, low, high = tones(f1, f2)
    time, (emf, output) = whole_record(time, [emf, output], f1, f2)

    # A record of other tones would give the two tones near-zero levels that
    # still agree with each other
    emf_amplitudes = [amplitude(time, emf, f) for f in (f1, f2)]
    share = sum(value ** 2 / 2 for value in emf_amplitudes) / max(np.mean(emf ** 2), np.finfo(float).tiny)
    if share < TONE_SHARE:
        raise RfError(f"the tones at {f1 / 1e9:.6f} and {f2 / 1e9:.6f} GHz carry {100 * share:.3g} % "
                      f"of the source's power, not the whole of it")

    available = [value ** 2 / (8 * R0) for value in emf_amplitudes]
    pin_dbm = dbm(sum(available) / 2)
    if abs(dbm(available[0]) - dbm(available[1])) > 0.1:
        raise RfError("the two tones differ in level by more than 0.1 dB")

    def into_load(frequency):
        return dbm(amplitude(time, output, frequency) ** 2 / (2 * R0))

    fundamental = (into_load(f1), into_load(f2))
    products = (into_load(low), into_load(high))
    iip3 = tuple(pin_dbm + (tone - product) / 2 for tone, product in zip(fundamental, products))
    gain_db = sum(fundamental) / 2 - pin_dbm
    return TwoTone(pin_dbm, gain_db, fundamental, products, iip3)


def read_record(path, names):
    """Time and the named vectors of the one transient plot of a raw file that holds them."""
    plot = find_plot(path, read_raw(path), names[0])
    stored = [plot.find(name) for name in names]
    missing = [name for name, found in zip(names, stored) if found is None]
    if missing:
        raise RfError(f"{path}: plot {plot.name!r} lacks {', '.join(missing)}")
    if plot.complex:
        raise RfError(f"{path}: plot {plot.name!r} is complex, not a transient")
    return np.real(plot.scale), [np.real(plot.vectors[name]) for name in stored]


def from_raw(path, f1, f2, output="v(rfout)", source="v(tone2)"):
    time, (output_wave, source_wave) = read_record(path, [output, source])
    return measure(time, source_wave, output_wave, f1, f2)
