import csv
import subprocess
import sys
import tomllib

import pytest

from rf.tests.support import ROOT

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def test_curves_run_at_the_locked_corners():
    def corners(name):
        with open(ROOT / "signoff" / name, "rb") as handle:
            return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}

    assert corners("curves.toml") == corners("nahla.limits.toml")
    assert list(corners("curves.toml")) == CORNERS


def gather(*arguments):
    return subprocess.run([sys.executable, "benches/curves.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def read(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


# nf-sweep

def nf_run(folder, corners):
    for corner in corners:
        run = folder / "spec" / "nf_sweep" / corner
        run.mkdir(parents=True)
        (run / "nf_curve.csv").write_text("frequency_ghz,nf_db,gain_db\n2.4300,3.40,12.9\n2.4400,3.39,12.8\n")


def test_nf_table(tmp_path):
    nf_run(tmp_path, ["tt", "ss_hot"])
    result = gather("nf", tmp_path, tmp_path / "nf.csv", "--corners", "tt", "ss_hot")
    assert result.returncode == 0, result.stderr
    rows = read(tmp_path / "nf.csv")
    assert [(row["corner"], row["frequency_ghz"]) for row in rows] == [
        ("tt", "2.4300"), ("tt", "2.4400"), ("ss_hot", "2.4300"), ("ss_hot", "2.4400")]


def test_nf_table_missing_corner(tmp_path):
    nf_run(tmp_path, ["tt"])
    result = gather("nf", tmp_path, tmp_path / "nf.csv", "--corners", "tt", "ss_hot")
    assert result.returncode == 1
    assert "ss_hot/nf_curve.csv: cannot be read" in result.stderr
    assert not (tmp_path / "nf.csv").exists()


# det-sweep

def det_run(folder, level, lines):
    run = folder / "spec" / "det_sweep" / f"tt_pin_dbm_{level:.1f}"
    run.mkdir(parents=True)
    (run / "run.log").write_text("\n".join(lines) + "\n")


def det_log(atest_mv, mode_errors=0):
    return [f"atest_mv = {atest_mv:.10e}", "settle_mv = 1.0e+00", "rfout_dbm = -1.2e+01",
            f"mode_errors = {mode_errors:.10e}", "Total analysis time (seconds) = 89.2"]


def test_det_table(tmp_path):
    det_run(tmp_path, -20, det_log(568.0))
    det_run(tmp_path, -30, det_log(420.1))
    det_run(tmp_path, -8, det_log(700.0))
    result = gather("det", tmp_path, tmp_path / "det.csv")
    assert result.returncode == 0, result.stderr
    rows = read(tmp_path / "det.csv")
    assert [row["pin_dbm"] for row in rows] == ["-30.0", "-20.0", "-8.0"]
    assert [float(row["atest_mv"]) for row in rows] == pytest.approx([420.1, 568.0, 700.0])


@pytest.mark.parametrize("lines, message", [
    (det_log(500.0)[1:], "printed no atest_mv"),
    (det_log(500.0, mode_errors=2), "2 mode lines wrong"),
    (det_log(float("nan")), "not finite"),
])
def test_det_table_refuses_a_bad_run(tmp_path, lines, message):
    det_run(tmp_path, -30, det_log(420.1))
    det_run(tmp_path, -20, lines)
    result = gather("det", tmp_path, tmp_path / "det.csv")
    assert result.returncode == 1
    assert "tt_pin_dbm_-20.0/run.log" in result.stderr and message in result.stderr
    assert not (tmp_path / "det.csv").exists()
