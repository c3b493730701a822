import pytest

from rf.tests.support import run_ngspice, run_script
from rf.tests.test_cli import assert_fails, figures

CORE = """* nahla_core
.subckt nahla_core RFOUT s3 VSS
X1 RFOUT VSS VSS sky130_fd_pr__res_high_po_1p41 l=2.85
X2 s3 VSS VSS sky130_fd_pr__res_high_po_1p41 l=2.85
X3 VSS s3 VSS sky130_fd_pr__res_high_po_1p41
+ l=2.85
X4 VDD VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
"""


def zap(folder, core=CORE):
    (folder / "cells.spice").write_text(core)
    run_ngspice("hbm_out_resistors.sp", folder, ["hbm_out_pos.raw", "hbm_out_neg.raw"])
    return folder


def test_resistor_currents(tmp_path):
    result = run_script("rf.hbm_figures", zap(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["r_o_pos_ma", "r_s3_pos_ma", "r_o_neg_ma", "r_s3_neg_ma"]
    assert values["r_o_pos_ma"] == pytest.approx(2.0, abs=1e-3)
    assert values["r_s3_pos_ma"] == pytest.approx(1.0, abs=1e-3)
    assert values["r_o_neg_ma"] == pytest.approx(3.0, abs=1e-3)
    assert values["r_s3_neg_ma"] == pytest.approx(1.5, abs=1e-3)


def test_unnamed_resistor_on_the_path(tmp_path):
    core = CORE.replace("X4 VDD VSS sky130_fd_pr__cap_mim_m3_1", "X4 RFOUT D2 VSS sky130_fd_pr__res_high_po_1p41")
    result = run_script("rf.hbm_figures", zap(tmp_path, core))
    assert_fails(result)
    assert "resistor x4 between rfout and d2 carries the zap" in result.stderr


def test_schematic_core_is_refused(tmp_path):
    zap(tmp_path)
    (tmp_path / "cells.spice").write_text(CORE.replace("nahla_core", "lna_stage2"))
    result = run_script("rf.hbm_figures", tmp_path)
    assert_fails(result)
    assert "holds no subcircuit nahla_core" in result.stderr


def test_missing_polarity(tmp_path):
    zap(tmp_path)
    (tmp_path / "hbm_out_neg.raw").unlink()
    result = run_script("rf.hbm_figures", tmp_path)
    assert_fails(result)
    assert "hbm_out_neg.raw: cannot be read" in result.stderr
