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


def fit_knee(inputs, outputs, gain):
    """Knee of vsat * tanh(gain * x / vsat) fitted to the gain compression of one block.

    The compression is taken against the block's lowest step, so the fit
    sets only the knee and the small-signal gain stays that of the .sp run.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) < 3 or len(inputs) != len(outputs):
        raise FitError("a knee needs three or more steps")
    if np.any(inputs <= 0) or np.any(outputs <= 0) or np.any(np.diff(inputs) <= 0):
        raise FitError("the steps must rise and give an output")
    transient_gain = outputs[0] / inputs[0]
    measured = 20 * np.log10(outputs / inputs / transient_gain)

    def residual(vsat):
        shape = tanh_fundamental(transient_gain * inputs / vsat)
        return measured - 20 * np.log10(shape / shape[0])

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
