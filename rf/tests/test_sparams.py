import numpy as np
import pytest
import skrf

from rf.readers import RfError, read_touchstone
from rf.sparams import band_indices, mu, mu_min, mu_prime, mu_prime_min, s11_max_db, s21_db, s21_max_db, s21_min_db, s22_max_db
from rf.tests.support import run_ngspice

BAND = (2.40e9, 2.48e9)
GRID_GHZ = [2.30, 2.40, 2.42, 2.44, 2.46, 2.48, 2.60]


def network(frequencies_ghz, s11=0, s21=0, s12=0, s22=0):
    count = len(frequencies_ghz)
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    return skrf.Network(f=np.array(frequencies_ghz) * 1e9, s=s, z0=50, f_unit="Hz")


def from_db(values):
    return 10 ** (np.array(values) / 20)


def with_band(inside, outside):
    """Values on GRID_GHZ: the five in-band values, and one value on each side of the band."""
    return [outside, *inside, outside]


# S21

def test_attenuator_s21(attenuator_s2p):
    attenuator = read_touchstone(attenuator_s2p)
    assert s21_db(attenuator, 2.44e9) == pytest.approx(-6.0, abs=0.05)


def test_s21_takes_the_grid_point():
    ramp = network(GRID_GHZ, s21=from_db([1, 2, 3, 4, 5, 6, 7]))
    assert s21_db(ramp, 2.44e9) == pytest.approx(4.0, abs=1e-9)
    assert s21_db(ramp, 2.44e9 + 500) == pytest.approx(4.0, abs=1e-9)


def test_s21_off_grid():
    ramp = network(GRID_GHZ, s21=from_db([1, 2, 3, 4, 5, 6, 7]))
    with pytest.raises(RfError, match="not on the frequency grid"):
        s21_db(ramp, 2.44e9 + 20e3)


# S21 over the band and beyond it

S21_IN_BAND = [14, 12.5, 13.2, 11.8, 15]


@pytest.mark.parametrize("reverse", [False, True])
def test_least_s21_in_band(reverse):
    # The points outside the band are lower still and must be left out
    ports = network(GRID_GHZ, s21=from_db(with_band(S21_IN_BAND[::-1] if reverse else S21_IN_BAND, 5)))
    assert s21_min_db(ports, *BAND) == pytest.approx((11.8, 2.42e9 if reverse else 2.46e9))


@pytest.mark.parametrize("reverse", [False, True])
def test_s21_peak(reverse):
    values = [3, 9, 12, 16.5, 14, 13, 11, 2]
    frequencies = [0.1, 1.0, 1.9, 2.0, 2.40, 2.44, 2.48, 10.0]
    if reverse:
        values = [3, 11, 13, 14, 16.5, 12, 9, 2]
        frequencies = [0.1, 2.40, 2.44, 2.48, 2.9, 3.0, 5.0, 10.0]
    ports = network(frequencies, s21=from_db(values))
    assert s21_max_db(ports, 0.1e9, 10e9) == pytest.approx((16.5, 2.9e9 if reverse else 2.0e9))
    assert s21_min_db(ports, *BAND) == pytest.approx((11, 2.40e9 if reverse else 2.48e9))


def test_s21_band_edges_count():
    ports = network(GRID_GHZ, s21=from_db(with_band([10.5, 12, 13, 14, 12.5], 20)))
    assert s21_min_db(ports, *BAND) == pytest.approx((10.5, 2.40e9))
    ports = network(GRID_GHZ, s21=from_db(with_band([12, 12, 13, 14, 10.9], 20)))
    assert s21_min_db(ports, *BAND) == pytest.approx((10.9, 2.48e9))


def test_s21_over_a_coarse_grid_fails():
    coarse = network([2.38, 2.40, 2.42, 2.44, 2.46, 2.48, 2.50], s21=3)
    assert s21_min_db(coarse, *BAND, max_step=20e6)[0] == pytest.approx(20 * np.log10(3))
    with pytest.raises(RfError, match="coarser than"):
        s21_min_db(coarse, *BAND, max_step=10e6)
    with pytest.raises(RfError, match="coarser than"):
        s21_max_db(coarse, 2.38e9, 2.50e9, max_step=10e6)


def test_s21_peak_needs_the_whole_span():
    short = network(GRID_GHZ, s21=3)
    with pytest.raises(RfError, match="does not cover"):
        s21_max_db(short, 0.1e9, 10e9)


def test_band_grid_must_rise():
    with pytest.raises(RfError, match="do not rise"):
        band_indices(np.array([2.30, 2.40, 2.44, 2.42, 2.48, 2.60]) * 1e9, *BAND)


# Worst reflection over the band

S11_IN_BAND = [-20, -12, -15, -18, -25]
S22_IN_BAND = [-16, -22, -27, -9.5, -19]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_reflections(reverse):
    s11 = S11_IN_BAND[::-1] if reverse else S11_IN_BAND
    s22 = S22_IN_BAND[::-1] if reverse else S22_IN_BAND
    ports = network(GRID_GHZ, s11=from_db(with_band(s11, -3)), s22=from_db(with_band(s22, -3)),
                    s21=3)

    worst, frequency = s11_max_db(ports, *BAND)
    assert worst == pytest.approx(-12, abs=1e-9)
    assert frequency == pytest.approx(2.46e9 if reverse else 2.42e9)

    worst, frequency = s22_max_db(ports, *BAND)
    assert worst == pytest.approx(-9.5, abs=1e-9)
    assert frequency == pytest.approx(2.42e9 if reverse else 2.46e9)


def test_band_edges_count():
    ports = network(GRID_GHZ, s11=from_db(with_band([-20, -12, -15, -18, -11], -3)))
    assert s11_max_db(ports, *BAND) == pytest.approx((-11, 2.48e9))
    ports = network(GRID_GHZ, s22=from_db(with_band([-10.5, -12, -15, -18, -11], -3)))
    assert s22_max_db(ports, *BAND) == pytest.approx((-10.5, 2.40e9))


def test_band_must_be_covered():
    short = network(GRID_GHZ[:-2], s11=0.1)
    with pytest.raises(RfError, match="does not cover"):
        s11_max_db(short, *BAND)


def test_band_step_limit():
    coarse = network([2.38, 2.40, 2.42, 2.44, 2.46, 2.48, 2.50], s11=0.1)
    assert s11_max_db(coarse, *BAND, max_step=20e6)[0] == pytest.approx(-20)
    with pytest.raises(RfError, match="coarser than"):
        s11_max_db(coarse, *BAND, max_step=10e6)


# Stability

def test_through_line_mu_is_one():
    phase = np.exp(-1j * np.linspace(0.3, 3.0, 5))
    line = network([1, 2, 3, 4, 5], s21=phase, s12=phase)
    assert mu(line) == pytest.approx(np.ones(5), abs=1e-12)
    assert mu_prime(line) == pytest.approx(np.ones(5), abs=1e-12)


def test_attenuator_mu(attenuator_s2p):
    # Matched, so mu = 1 / |S12 S21| = 10^(6.0/10).
    attenuator = read_touchstone(attenuator_s2p)
    least, _ = mu_min(attenuator, 0.1e9, 10e9)
    assert least == pytest.approx(10 ** 0.6, abs=0.01)


def test_unilateral_mu():
    # Delta = 0.15j. mu = 0.75 / |0.3 - (-0.5j)(0.15j)| = 0.75 / 0.225, and
    # mu' = 0.91 / |0.5j - 0.3 * 0.15j| = 0.91 / 0.455.
    unilateral = network([1, 2], s11=0.5j, s22=0.3, s21=3)
    assert mu(unilateral) == pytest.approx([10 / 3, 10 / 3], abs=1e-12)
    assert mu_prime(unilateral) == pytest.approx([2.0, 2.0], abs=1e-12)


def test_feedback_mu_below_one():
    loop = network([1, 2], s21=2, s12=0.6)
    assert mu(loop) == pytest.approx([1 / 1.2, 1 / 1.2], abs=1e-12)


MU_IN_BAND = [2.0, 1.3, 1.6, 1.8, 2.5]


@pytest.mark.parametrize("reverse", [False, True])
def test_least_mu(reverse):
    values = np.array(with_band(MU_IN_BAND[::-1] if reverse else MU_IN_BAND, 0.5))
    ports = network(GRID_GHZ, s21=1, s12=1 / values)
    expected = (1.3, 2.46e9 if reverse else 2.42e9)
    assert mu_min(ports, *BAND) == pytest.approx(expected)
    assert mu_prime_min(ports, *BAND) == pytest.approx(expected)


# Port exchange

def test_port_swap_exchanges_s11_and_s22(tmp_path):
    forward = read_touchstone(run_ngspice("attenuator_cap_sp.sp", tmp_path, ["attenuator_cap.s2p"])[0])
    swapped = read_touchstone(run_ngspice("attenuator_cap_swapped_sp.sp", tmp_path,
                                          ["attenuator_cap_swapped.s2p"])[0])

    assert np.abs(forward.s[:, 0, 0] - forward.s[:, 1, 1]).max() > 0.1
    assert forward.s[:, 0, 0] == pytest.approx(swapped.s[:, 1, 1], abs=1e-6)
    assert forward.s[:, 1, 1] == pytest.approx(swapped.s[:, 0, 0], abs=1e-6)
    assert forward.s[:, 1, 0] == pytest.approx(swapped.s[:, 0, 1], abs=1e-6)
    assert s11_max_db(forward, *BAND) == pytest.approx(s22_max_db(swapped, *BAND))
    assert s22_max_db(forward, *BAND) == pytest.approx(s11_max_db(swapped, *BAND))
    assert mu(forward) == pytest.approx(mu_prime(swapped), rel=1e-5)
