import math

import pytest

from rf.noise import NoiseResult, display_name, element_totals, noise_figure, worst_noise_figure
from rf.readers import RfError, read_raw
from rf.tests.support import CASES, run_ngspice

ATTENUATOR_LOSS_DB = 6.0


def test_attenuator_at_290_k(attenuator_noise):
    result = noise_figure(attenuator_noise / "ac.raw", attenuator_noise / "noise.raw")
    assert result.nf_db == pytest.approx(ATTENUATOR_LOSS_DB, abs=0.05)

    # Matched source, so the EMF reaches the load halved and then attenuated.
    assert result.gain_db == pytest.approx(-ATTENUATOR_LOSS_DB - 20 * math.log10(2), abs=0.05)


def test_ascii_and_binary_agree(attenuator_noise):
    binary = noise_figure(attenuator_noise / "ac.raw", attenuator_noise / "noise.raw")
    ascii = noise_figure(attenuator_noise / "ac_ascii.raw", attenuator_noise / "noise_ascii.raw")
    assert ascii.nf_db == pytest.approx(binary.nf_db, abs=1e-9)
    assert ascii.gain == pytest.approx(binary.gain, abs=1e-12)
    assert [name for _, name in ascii.shares] == [name for _, name in binary.shares]
    assert [share for share, _ in ascii.shares] == pytest.approx([share for share, _ in binary.shares])


def test_attenuator_shares(attenuator_noise):
    shares = noise_figure(attenuator_noise / "ac.raw", attenuator_noise / "noise.raw").shares
    assert [name for _, name in shares] == ["r2", "r3", "r1"]
    assert sum(share for share, _ in shares) == pytest.approx(100, abs=0.01)
    assert shares[0][0] > shares[1][0] > shares[2][0] > 0


def test_attenuator_at_27_c(tmp_path):
    # The formula takes the source at 290 K while the resistors now sit at
    # 300.15 K, so the added noise grows by 300.15 / 290 and the figure no
    # longer equals the loss.
    def warm(text):
        assert ".temp 16.85" in text
        return text.replace(".temp 16.85", ".temp 27")

    run_ngspice("attenuator_noise.sp", tmp_path, ["ac.raw", "noise.raw"], edit=warm)
    result = noise_figure(tmp_path / "ac.raw", tmp_path / "noise.raw")
    factor_290 = 10 ** (ATTENUATOR_LOSS_DB / 10)
    expected = 10 * math.log10(1 + (factor_290 - 1) * 300.15 / 290)
    assert result.nf_db == pytest.approx(expected, abs=0.02)
    assert result.nf_db - ATTENUATOR_LOSS_DB > 0.08


def test_squared_noise_vectors(tmp_path):
    # With sqrnoise ngspice writes V^2/Hz, which must not be squared again.
    def squared(text):
        return text.replace("set num_threads=1", "set num_threads=1\nset sqrnoise")

    run_ngspice("attenuator_noise.sp", tmp_path, ["ac.raw", "noise.raw"], edit=squared)
    assert "voltage^2-density" in read_raw(tmp_path / "noise.raw")[0].types
    result = noise_figure(tmp_path / "ac.raw", tmp_path / "noise.raw")
    assert result.nf_db == pytest.approx(ATTENUATOR_LOSS_DB, abs=0.05)


def test_element_totals_must_add_up(attenuator_noise, tmp_path):
    text = (attenuator_noise / "noise_ascii.raw").read_text()
    spectrum = text.rstrip().splitlines()[-1].strip()
    doubled = text.rstrip()[: -len(spectrum)] + f"{2 * float(spectrum):.15e}\n"
    (tmp_path / "noise.raw").write_text(doubled)
    with pytest.raises(RfError, match="add to"):
        noise_figure(attenuator_noise / "ac.raw", tmp_path / "noise.raw")


def test_missing_node(attenuator_noise):
    with pytest.raises(RfError, match="no plot holds the vector"):
        noise_figure(attenuator_noise / "ac.raw", attenuator_noise / "noise.raw", node="lnaout")


def test_frequency_must_be_simulated(attenuator_noise):
    with pytest.raises(RfError, match="no point at"):
        noise_figure(attenuator_noise / "ac.raw", attenuator_noise / "noise.raw", frequency=2.45e9)


def test_kit_device_names():
    plot = read_raw(CASES / "kit_noise_names.raw")[0]
    totals = element_totals("kit_noise_names.raw", plot)
    assert sorted(totals) == [
        "m.xdut.xm1.msky130_fd_pr__nfet_01v8",
        "r.xdut.xr1.x0.rbody",
        "r.xdut.xr1.x0.rhead",
        "r.xdut.xr2.x0.rbody",
        "r.xdut.xr2.x0.rhead",
    ]
    power = sum(float(plot.vectors[name][0]) ** 2 for name in totals.values())
    assert power == pytest.approx(float(plot.vectors["onoise_spectrum"][0]) ** 2, rel=1e-6)
    assert display_name("m.xdut.xm1.msky130_fd_pr__nfet_01v8") == "xdut.xm1.msky130_fd_pr__nfet_01v8"
    assert display_name("r1") == "r1"


def test_element_names_with_underscores():
    class Plot:
        variables = ["frequency", "onoise_rb", "onoise_rb_thermal", "onoise_rb_1overf",
                     "onoise_rb_1", "onoise_rb_1_thermal", "onoise_rb_1_1overf", "onoise_spectrum"]

    assert sorted(element_totals("hand-built", Plot)) == ["rb", "rb_1"]


# Worst noise figure over the band

def curve(frequencies_ghz, nf_db):
    """Points whose noise figure is set through the output noise, with a gain of 1."""
    source = 4 * 1.380649e-23 * 290 * 50
    return [NoiseResult(ghz * 1e9, 1 + 0j, source * (10 ** (nf / 10) - 1), source, [])
            for ghz, nf in zip(frequencies_ghz, nf_db)]


BAND_GHZ = [2.39, 2.40, 2.41, 2.42, 2.43, 2.44, 2.45, 2.46, 2.47, 2.48, 2.49]
BAND_NF = [9.0, 3.1, 3.3, 4.2, 3.0, 3.4, 3.9, 3.2, 3.6, 3.5, 8.0]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_noise_figure_in_band(reverse):
    # The points outside the band are worse still and must be left out
    values = BAND_NF[::-1] if reverse else BAND_NF
    worst = worst_noise_figure(curve(BAND_GHZ, values), 2.40e9, 2.48e9, max_step=10e6)
    assert worst.nf_db == pytest.approx(4.2, abs=1e-9)
    assert worst.frequency == pytest.approx(2.46e9 if reverse else 2.42e9)


def test_worst_noise_figure_band_edges_count():
    values = [3.0, 4.5, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6, 3.7, 3.8, 3.0]
    assert worst_noise_figure(curve(BAND_GHZ, values), 2.40e9, 2.48e9).frequency == pytest.approx(2.40e9)
    worst = worst_noise_figure(curve(BAND_GHZ, values[::-1]), 2.40e9, 2.48e9)
    assert worst.frequency == pytest.approx(2.48e9)


def test_worst_noise_figure_coarse_grid():
    coarse = curve([2.40, 2.42, 2.44, 2.46, 2.48], [3.0] * 5)
    assert worst_noise_figure(coarse, 2.40e9, 2.48e9, max_step=20e6).nf_db == pytest.approx(3.0)
    with pytest.raises(RfError, match="coarser than"):
        worst_noise_figure(coarse, 2.40e9, 2.48e9, max_step=10e6)


def test_worst_noise_figure_band_not_covered():
    with pytest.raises(RfError, match="does not cover"):
        worst_noise_figure(curve(BAND_GHZ[2:], BAND_NF[2:]), 2.40e9, 2.48e9)
