"""Measurements and fits that turn block runs into model parameters."""

import math

import numpy as np

POINTS_PER_CYCLE = 64
VSAT_RANGE = (1e-3, 1e3)
PSAT_MAX_W = 1.0


class FitError(ValueError):
    """Data that gives no parameter."""


def tone(time, wave, frequency, start, stop):
    """Amplitude of the tone at FREQUENCY over a whole number of cycles in [start, stop]."""
    cycles = math.floor((stop - start) * frequency + 1e-6)
    if cycles < 1:
        raise FitError(f"the window from {start:.4g} to {stop:.4g} s holds no whole cycle")
    if start < time[0] or stop > time[-1] + 1e-15:
        raise FitError(f"the window from {start:.4g} to {stop:.4g} s lies outside the run")
    begin = stop - cycles / frequency
    grid = begin + np.arange(cycles * POINTS_PER_CYCLE) / (POINTS_PER_CYCLE * frequency)
    samples = np.interp(grid, time, wave)
    return float(2 * abs(np.mean(samples * np.exp(-2j * math.pi * frequency * grid))))


def tanh_fundamental(x):
    """Fundamental of tanh(x sin(theta)), over x, for an array of drives x."""
    theta = (np.arange(256) + 0.5) * 2 * math.pi / 256
    x = np.asarray(x, dtype=float)
    return np.array([2 * np.mean(np.tanh(value * np.sin(theta)) * np.sin(theta)) / value for value in x])


def compression_db(inputs, outputs):
    """Gain of each step against the lowest one, in dB."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) < 3 or len(inputs) != len(outputs):
        raise FitError("a knee needs three or more steps")
    if np.any(inputs <= 0) or np.any(outputs <= 0) or np.any(np.diff(inputs) <= 0):
        raise FitError("the steps must rise and give an output")
    gain = outputs / inputs
    return 20 * np.log10(gain / gain[0])


def tanh_compression_db(inputs, knee):
    """Compression of A knee tanh(x / knee) at each step, against the lowest one."""
    shape = tanh_fundamental(np.asarray(inputs, dtype=float) / knee)
    return 20 * np.log10(shape / shape[0])


def fit_knee(inputs, outputs, gain):
    """Knee of vsat * tanh(gain * x / vsat) fitted to the gain compression of one block.

    The compression is taken against the block's lowest step, so the fit
    sets only the knee and the small-signal gain stays that of the .sp run.
    """
    measured = compression_db(inputs, outputs)
    transient_gain = outputs[0] / inputs[0]

    def residual(vsat):
        return measured - tanh_compression_db(inputs, vsat / transient_gain)

    # Grid in decades, then golden section around the best point
    grid = np.logspace(math.log10(VSAT_RANGE[0]), math.log10(VSAT_RANGE[1]), 121)
    costs = [float(np.sum(residual(vsat) ** 2)) for vsat in grid]
    best = int(np.argmin(costs))
    low = math.log10(grid[max(best - 1, 0)])
    high = math.log10(grid[min(best + 1, len(grid) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if np.sum(residual(10 ** first) ** 2) < np.sum(residual(10 ** second) ** 2):
            high = second
        else:
            low = first
    vsat = 10 ** ((low + high) / 2)
    return {"vsat": vsat, "rms_db": float(np.sqrt(np.mean(residual(vsat) ** 2))),
            "gain_ratio": transient_gain / gain, "compression_db": measured.tolist()}


def knee_rms_db(inputs, outputs, knee):
    """How far a tanh stage of this input knee misses the measured compression, rms in dB."""
    error = compression_db(inputs, outputs) - tanh_compression_db(inputs, knee)
    return float(np.sqrt(np.mean(error ** 2)))


def cubic_terms(inputs, outputs, carried=False):
    """Third-order term c3 of a stage y = A (x - c3 x^3), from the phasors of a two-tone run.

    INPUTS and OUTPUTS hold the stage's phasors at f1, f2, 2 f1 - f2 and
    2 f2 - f1, f1 < f2, and a tone's phasor is the stage's input there.
    Each product gives its own c3, as a complex number whose phase is that
    of the product against the stage's gain. With CARRIED, the products
    that reach the input are taken off the output through the stage's gain
    first, so c3 is the stage's own. Without it they count as the stage's,
    as they do for a stage driven by a linear model node.
    """
    x1, x2, x_low, x_high = (complex(value) for value in inputs)
    y1, y2, y_low, y_high = (complex(value) for value in outputs)
    if min(abs(x1), abs(x2), abs(y1), abs(y2)) == 0:
        raise FitError("a tone is missing at the stage's input or output")
    gain1, gain2 = y1 / x1, y2 / x2
    if carried:
        # Gain at each product, from a straight line through the two tones
        y_low -= (2 * gain1 - gain2) * x_low
        y_high -= (2 * gain2 - gain1) * x_high

    # y = A (x - c3 x^3) puts -3/4 A c3 X1^2 conj(X2) at 2 f1 - f2
    low = -4 / 3 * y_low / (gain1 * x1 ** 2 * x2.conjugate())
    high = -4 / 3 * y_high / (gain2 * x2 ** 2 * x1.conjugate())
    return low, high


def knee(c3):
    """Input knee of the tanh stage whose third-order term is c3: A knee tanh(x / knee)."""
    if not c3 > 0:
        raise FitError(f"a tanh stage needs a third-order term above zero, not {c3:.4g}")
    return 1 / math.sqrt(3 * c3)


def fit_detector(powers, levels):
    """v0 + slope * P / (1 + P / psat) through the step without RF and the RF steps."""
    powers = np.asarray(powers, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if len(powers) < 3 or len(powers) != len(levels):
        raise FitError("the detector fit needs the level without RF and two or more RF steps")
    if powers[0] > 1e-3 * powers[1]:
        raise FitError(f"the first detector step carries {powers[0]:.3g} W, expected none")
    v0 = levels[0]
    power = powers[1:]
    rise = levels[1:] - v0
    if np.any(power <= 0) or np.any(rise <= 0):
        raise FitError("ATEST must rise at every RF step")

    # 1 / rise = 1 / (slope P) + 1 / (slope psat), a straight line in 1 / P
    design = np.column_stack([1 / power, np.ones_like(power)])
    (a, b), *_ = np.linalg.lstsq(design, 1 / rise, rcond=None)
    if a <= 0:
        raise FitError("the detector's rise does not grow with power")
    slope = 1 / a
    psat = min(1 / (slope * b), PSAT_MAX_W) if b > 0 else PSAT_MAX_W
    fitted = v0 + slope * powers / (1 + powers / psat)
    return {"v0": float(v0), "slope": float(slope), "psat": float(psat),
            "rms": float(np.sqrt(np.mean((fitted - levels) ** 2)))}
