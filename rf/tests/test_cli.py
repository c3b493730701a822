import csv
import math
import os
import re
import subprocess
import sys

import pytest

from rf.tests.support import ROOT, copy, run_ngspice, run_script

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(stdout):
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, stdout.splitlines()) if match}


def assert_fails(result):
    assert result.returncode != 0
    assert not figures(result.stdout)
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), result.stderr


# sp bench

def test_sp_figures(attenuator_s2p, signoff_dir):
    copy(attenuator_s2p, signoff_dir, "nahla.s2p")
    result = run_script("rf.sp_figures", signoff_dir)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = figures(result.stdout)
    assert list(values) == ["s21_db", "s11_max_db", "s22_max_db", "mu_min", "mu_min_ghz", "s21_band_db",
                            "s21_band_ghz", "s21_peak_db", "s21_peak_ghz", "s21_reject_db"]
    assert len(result.stdout.splitlines()) == 10
    assert values["s21_db"] == pytest.approx(-6.0, abs=0.05)
    assert values["s11_max_db"] < -60 and values["s22_max_db"] < -60
    assert values["mu_min"] == pytest.approx(10 ** 0.6, abs=0.01)
    assert 0.1 <= values["mu_min_ghz"] <= 10
    assert values["s21_band_db"] == pytest.approx(-6.0, abs=0.05)
    assert values["s21_peak_db"] == pytest.approx(0, abs=1e-3)
    assert values["s21_reject_db"] == pytest.approx(0, abs=1e-3)


def series_rlc_s21_db(frequency, f0, inductance=10e-9, resistance=10.0):
    """S21 of a series RLC between two 50 ohm ports: 2 Z0 / (2 Z0 + Z)."""
    omega = 2 * math.pi * frequency
    capacitance = 1 / ((2 * math.pi * f0) ** 2 * inductance)
    impedance = resistance + 1j * (omega * inductance - 1 / (omega * capacitance))
    return 20 * math.log10(abs(100 / (100 + impedance)))


def series_rlc(folder, f0, grid=None):
    def edit(text):
        assert text.count(".param f0=2.0e9") == 1 and text.count("sp lin 991 0.1G 10G") == 1
        text = text.replace(".param f0=2.0e9", f".param f0={f0:.4e}")
        return text.replace("sp lin 991 0.1G 10G", grid) if grid else text

    path, = run_ngspice("series_rlc_sp.sp", folder, ["series_rlc.s2p"], edit=edit)
    copy(path, folder, "nahla.s2p")
    return run_script("rf.sp_figures", folder)


@pytest.mark.parametrize("f0, band_ghz", [(2.0e9, 2.48), (2.9e9, 2.40)])
def test_sp_figures_of_a_resonance(signoff_dir, f0, band_ghz):
    # Resonant below the band, S21 is least at the band's top edge, and
    # resonant above it, at the bottom edge
    result = series_rlc(signoff_dir, f0)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    band = series_rlc_s21_db(band_ghz * 1e9, f0)
    assert values["s21_band_db"] == pytest.approx(band, abs=1e-3)
    assert values["s21_band_ghz"] == pytest.approx(band_ghz, abs=1e-6)
    assert values["s21_peak_db"] == pytest.approx(series_rlc_s21_db(f0, f0) - band, abs=1e-3)
    assert values["s21_peak_ghz"] == pytest.approx(f0 / 1e9, abs=1e-6)
    assert values["s21_reject_db"] == pytest.approx(
        series_rlc_s21_db(2.44e9, f0) - series_rlc_s21_db(1.90e9, f0), abs=1e-3)
    assert values["s21_db"] == pytest.approx(series_rlc_s21_db(2.44e9, f0), abs=1e-3)


def test_sp_figures_reject_point_off_the_grid(signoff_dir):
    # 7.8 MHz steps from 0.1 GHz reach 2.44 GHz and cover the band, but step over 1.90 GHz
    result = series_rlc(signoff_dir, 2.0e9, grid="sp lin 1271 0.1G 10.006G")
    assert_fails(result)
    assert "1.900000 GHz is not on the frequency grid" in result.stderr


def test_sp_figures_coarse_grid(signoff_dir):
    result = series_rlc(signoff_dir, 2.0e9, grid="sp lin 496 0.1G 10G")
    assert_fails(result)
    assert "coarser than 10.000 MHz" in result.stderr


def test_sp_figures_garbled(attenuator_s2p, signoff_dir):
    text = attenuator_s2p.read_text().replace("5.012000e-01", "nan?", 1)
    (signoff_dir / "nahla.s2p").write_text(text)
    result = run_script("rf.sp_figures", signoff_dir)
    assert_fails(result)
    assert "nahla.s2p" in result.stderr and "is not a number" in result.stderr


def test_sp_figures_missing(signoff_dir):
    result = run_script("rf.sp_figures", signoff_dir)
    assert_fails(result)
    assert "nahla.s2p: cannot be read" in result.stderr


# noise bench

def test_nf_figures(attenuator_noise_band):
    result = run_script("rf.nf_figures", attenuator_noise_band)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = figures(result.stdout)
    assert list(values) == ["nf_db", "gain_db", "nf_band_db", "nf_band_ghz"]
    assert values["nf_db"] == pytest.approx(6.0, abs=0.05)
    assert values["gain_db"] == pytest.approx(-12.0, abs=0.05)
    assert values["nf_band_db"] == pytest.approx(6.0, abs=0.05)
    table = [line.split() for line in result.stdout.splitlines() if line.startswith("share")]
    assert [row[-1] for row in table] == ["r2", "r3", "r1"]
    assert sum(float(row[1]) for row in table) == pytest.approx(100, abs=0.05)


def test_nf_figures_bare(attenuator_noise_band, attenuator_noise, signoff_dir):
    # The bare run stays at 2.44 GHz alone
    copy(attenuator_noise_band / "ac.raw", signoff_dir, "ac.raw")
    copy(attenuator_noise_band / "noise.raw", signoff_dir, "noise.raw")
    copy(attenuator_noise / "ac.raw", signoff_dir, "ac_bare.raw")
    copy(attenuator_noise / "noise.raw", signoff_dir, "noise_bare.raw")
    result = run_script("rf.nf_figures", signoff_dir, "--bare")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["nf_db", "gain_db", "nf_band_db", "nf_band_ghz", "nf_bare_db"]
    assert values["nf_bare_db"] == pytest.approx(6.0, abs=0.05)


def test_nf_figures_bare_missing(attenuator_noise_band, signoff_dir):
    copy(attenuator_noise_band / "ac.raw", signoff_dir, "ac.raw")
    copy(attenuator_noise_band / "noise.raw", signoff_dir, "noise.raw")
    copy(attenuator_noise_band / "ac.raw", signoff_dir, "ac_bare.raw")
    result = run_script("rf.nf_figures", signoff_dir, "--bare")
    assert_fails(result)
    assert "noise_bare.raw: cannot be read" in result.stderr


def shunt_rlc_nf_db(frequency, f0, inductance=5e-9, resistance=5.0):
    """Noise figure at 290 K of a series RLC shunted across a 50 ohm line, the RLC at 290 K.

    The resistor's noise reaches the output through 25 ohm (source and load
    in parallel), the source EMF through the branch in parallel with the load.
    """
    omega = 2 * math.pi * frequency
    capacitance = 1 / ((2 * math.pi * f0) ** 2 * inductance)
    branch = resistance + 1j * (omega * inductance - 1 / (omega * capacitance))
    loaded = 50 * branch / (50 + branch)
    gain = loaded / (50 + loaded)
    noise = resistance * abs(25 / (25 + branch)) ** 2
    return 10 * math.log10(1 + noise / (50 * abs(gain) ** 2))


def shunt_rlc(folder, f0, grid=None):
    def edit(text):
        assert text.count(".param f0=2.45e9") == 1 and text.count("lin 9 2.40G 2.48G") == 2
        text = text.replace(".param f0=2.45e9", f".param f0={f0:.4e}")
        return text.replace("lin 9 2.40G 2.48G", grid) if grid else text

    run_ngspice("shunt_rlc_noise.sp", folder, ["ac.raw", "noise.raw"], edit=edit)
    return run_script("rf.nf_figures", folder)


@pytest.mark.parametrize("f0", [2.45e9, 2.42e9])
def test_nf_figures_of_a_resonance(signoff_dir, f0):
    # The noise figure peaks at the resonance, a point inside the band on
    # either side of 2.44 GHz
    result = shunt_rlc(signoff_dir, f0)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["nf_band_db"] == pytest.approx(shunt_rlc_nf_db(f0, f0), abs=2e-3)
    assert values["nf_band_ghz"] == pytest.approx(f0 / 1e9, abs=1e-6)
    assert values["nf_db"] == pytest.approx(shunt_rlc_nf_db(2.44e9, f0), abs=2e-3)
    assert values["nf_band_db"] > values["nf_db"] + 0.05


def test_nf_figures_coarse_grid(signoff_dir):
    result = shunt_rlc(signoff_dir, 2.45e9, grid="lin 5 2.40G 2.48G")
    assert_fails(result)
    assert "coarser than 10.000 MHz" in result.stderr


def test_nf_figures_band_not_covered(signoff_dir):
    result = shunt_rlc(signoff_dir, 2.45e9, grid="lin 8 2.40G 2.47G")
    assert_fails(result)
    assert "does not cover 2.400000 to 2.480000 GHz" in result.stderr


def test_nf_figures_one_point(attenuator_noise):
    result = run_script("rf.nf_figures", attenuator_noise)
    assert_fails(result)
    assert "a curve needs two frequencies or more" in result.stderr


def test_nf_figures_garbled(attenuator_noise_band, signoff_dir):
    copy(attenuator_noise_band / "ac.raw", signoff_dir, "ac.raw")
    data = (attenuator_noise_band / "noise.raw").read_bytes()
    (signoff_dir / "noise.raw").write_bytes(data.replace(b"No. Points: 9", b"No. Points: 11", 1))
    result = run_script("rf.nf_figures", signoff_dir)
    assert_fails(result)
    assert "noise.raw: header promises 11 points" in result.stderr


def test_nf_figures_missing_vector(attenuator_noise_band, signoff_dir):
    copy(attenuator_noise_band / "noise.raw", signoff_dir, "ac.raw")
    copy(attenuator_noise_band / "noise.raw", signoff_dir, "noise.raw")
    result = run_script("rf.nf_figures", signoff_dir)
    assert_fails(result)
    assert "ac.raw: no plot holds the vector v(rfout)" in result.stderr


def test_nf_figures_missing(attenuator_noise_band, signoff_dir):
    copy(attenuator_noise_band / "ac.raw", signoff_dir, "ac.raw")
    result = run_script("rf.nf_figures", signoff_dir)
    assert_fails(result)
    assert "noise.raw: cannot be read" in result.stderr


@pytest.mark.parametrize("module", ["rf.sp_figures", "rf.nf_figures"])
def test_without_signoff_dir(module):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert_fails(result)
    assert "SIGNOFF_DIR is not set" in result.stderr


# nf_sweep bench

def attenuator_sweep(text):
    assert text.count("lin 1 2.44G 2.44G") == 2
    return text.replace("lin 1 2.44G 2.44G", "lin 9 2.40G 2.48G")


def test_nf_curve(signoff_dir):
    run_ngspice("attenuator_noise.sp", signoff_dir, ["ac.raw", "noise.raw"], edit=attenuator_sweep)
    result = run_script("rf.nf_curve", signoff_dir)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = figures(result.stdout)
    assert list(values) == ["nf_centre_db", "gain_centre_db", "nf_min_db", "nf_min_ghz", "nf_max_db",
                            "nf_max_ghz", "points"]
    assert values["nf_centre_db"] == pytest.approx(6.0, abs=0.05)
    assert values["points"] == 9
    with open(signoff_dir / "nf_curve.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [float(row["frequency_ghz"]) for row in rows] == pytest.approx([2.40 + 0.01 * n for n in range(9)])
    assert [float(row["nf_db"]) for row in rows] == pytest.approx([6.0] * 9, abs=0.05)


def test_nf_curve_off_grid(signoff_dir):
    def off_grid(text):
        return attenuator_sweep(text).replace("lin 9 2.40G 2.48G", "lin 8 2.405G 2.475G")

    run_ngspice("attenuator_noise.sp", signoff_dir, ["ac.raw", "noise.raw"], edit=off_grid)
    result = run_script("rf.nf_curve", signoff_dir)
    assert_fails(result)
    assert "no point at 2.440 GHz" in result.stderr


def test_nf_curve_one_point(attenuator_noise):
    result = run_script("rf.nf_curve", attenuator_noise)
    assert_fails(result)
    assert "a curve needs two frequencies or more" in result.stderr
