import csv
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
    assert list(values) == ["s21_db", "s11_max_db", "s22_max_db", "mu_min", "mu_min_ghz"]
    assert len(result.stdout.splitlines()) == 5
    assert values["s21_db"] == pytest.approx(-6.0, abs=0.05)
    assert values["s11_max_db"] < -60 and values["s22_max_db"] < -60
    assert values["mu_min"] == pytest.approx(10 ** 0.6, abs=0.01)
    assert 0.1 <= values["mu_min_ghz"] <= 10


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

def test_nf_figures(attenuator_noise):
    result = run_script("rf.nf_figures", attenuator_noise)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = figures(result.stdout)
    assert list(values) == ["nf_db", "gain_db"]
    assert values["nf_db"] == pytest.approx(6.0, abs=0.05)
    assert values["gain_db"] == pytest.approx(-12.0, abs=0.05)
    table = [line.split() for line in result.stdout.splitlines() if line.startswith("share")]
    assert [row[-1] for row in table] == ["r2", "r3", "r1"]
    assert sum(float(row[1]) for row in table) == pytest.approx(100, abs=0.05)


def test_nf_figures_bare(attenuator_noise, signoff_dir):
    copy(attenuator_noise / "ac.raw", signoff_dir, "ac.raw")
    copy(attenuator_noise / "noise.raw", signoff_dir, "noise.raw")
    copy(attenuator_noise / "ac.raw", signoff_dir, "ac_bare.raw")
    copy(attenuator_noise / "noise.raw", signoff_dir, "noise_bare.raw")
    result = run_script("rf.nf_figures", signoff_dir, "--bare")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["nf_db", "gain_db", "nf_bare_db"]
    assert values["nf_bare_db"] == pytest.approx(6.0, abs=0.05)


def test_nf_figures_bare_missing(attenuator_noise, signoff_dir):
    copy(attenuator_noise / "ac.raw", signoff_dir, "ac.raw")
    copy(attenuator_noise / "noise.raw", signoff_dir, "noise.raw")
    copy(attenuator_noise / "ac.raw", signoff_dir, "ac_bare.raw")
    result = run_script("rf.nf_figures", signoff_dir, "--bare")
    assert_fails(result)
    assert "noise_bare.raw: cannot be read" in result.stderr


def test_nf_figures_garbled(attenuator_noise, signoff_dir):
    copy(attenuator_noise / "ac.raw", signoff_dir, "ac.raw")
    data = (attenuator_noise / "noise.raw").read_bytes()
    (signoff_dir / "noise.raw").write_bytes(data.replace(b"No. Points: 1", b"No. Points: 3", 1))
    result = run_script("rf.nf_figures", signoff_dir)
    assert_fails(result)
    assert "noise.raw: header promises 3 points" in result.stderr


def test_nf_figures_missing_vector(attenuator_noise, signoff_dir):
    copy(attenuator_noise / "noise.raw", signoff_dir, "ac.raw")
    copy(attenuator_noise / "noise.raw", signoff_dir, "noise.raw")
    result = run_script("rf.nf_figures", signoff_dir)
    assert_fails(result)
    assert "ac.raw: no plot holds the vector v(rfout)" in result.stderr


def test_nf_figures_missing(attenuator_noise, signoff_dir):
    copy(attenuator_noise / "ac.raw", signoff_dir, "ac.raw")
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
