import pytest

from rf.tests.support import CASES, run_ngspice, run_script
from rf.tests.test_cli import assert_fails, figures

OUTPUTS = ["op.raw", "op_devices.txt"]


def operating_point(folder, deck_edit=None, core_edit=None):
    core = (CASES / "op_core.spice").read_text()
    (folder / "cells.spice").write_text(core_edit(core) if core_edit else core)
    run_ngspice("op_margins.sp", folder, OUTPUTS, deck_edit)
    return folder


def test_margins(tmp_path):
    result = run_script("rf.op_figures", operating_point(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["devices", "margin_min_mv", "m1_margin_mv", "m2_margin_mv", "m3_margin_mv",
                            "m4_margin_mv", "mp_c2_margin_mv"]
    assert values["devices"] == 6
    assert values["margin_min_mv"] == pytest.approx(-50.0, abs=0.2)
    assert values["m1_margin_mv"] == pytest.approx(200.0, abs=0.2)
    assert values["m2_margin_mv"] == pytest.approx(900.0, abs=0.2)
    assert values["m3_margin_mv"] == pytest.approx(150.0, abs=0.2)
    assert values["m4_margin_mv"] == pytest.approx(650.0, abs=0.2)
    assert values["mp_c2_margin_mv"] == pytest.approx(-50.0, abs=0.2)
    assert "least margin: x66 (mp_c2)" in result.stdout


def test_least_margin_in_the_other_order(tmp_path):
    folder = operating_point(tmp_path, deck_edit=lambda text: text.replace("d0=0.6", "d0=0.3"))
    result = run_script("rf.op_figures", folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["margin_min_mv"] == pytest.approx(-100.0, abs=0.2)
    assert values["m1_margin_mv"] == pytest.approx(-100.0, abs=0.2)
    assert values["mp_c2_margin_mv"] == pytest.approx(-50.0, abs=0.2)
    assert "least margin: x2 (m1)" in result.stdout


def test_switch_on_a_plain_net_counts(tmp_path):
    # Without its PMOS, pd_b is no inverter output, so the switch X94 on it
    # counts, with 0.75 V across it against 1.25 V of Vdsat
    core_edit = lambda text: text.replace("X23 pd_b PD VDD VDD sky130_fd_pr__pfet_01v8_hvt\n", "")
    result = run_script("rf.op_figures", operating_point(tmp_path, core_edit=core_edit))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["devices"] == 7
    assert values["margin_min_mv"] == pytest.approx(-500.0, abs=0.2)
    assert "least margin: x94" in result.stdout


@pytest.mark.parametrize("name", ["op.raw", "op_devices.txt", "cells.spice"])
def test_missing_input(tmp_path, name):
    folder = operating_point(tmp_path)
    (folder / name).unlink()
    result = run_script("rf.op_figures", folder)
    assert_fails(result)
    assert f"{name}: cannot be read" in result.stderr


def test_garbled_dump(tmp_path):
    folder = operating_point(tmp_path)
    dump = folder / "op_devices.txt"
    dump.write_text(dump.read_text().replace("0.25\n", "?????????\n", 1))
    result = run_script("rf.op_figures", folder)
    assert_fails(result)
    assert "'?????????' is not a number" in result.stderr


def test_device_missing_from_dump(tmp_path):
    folder = operating_point(tmp_path)
    dump = folder / "op_devices.txt"
    blocks = dump.read_text().split("m.xdut.")
    dump.write_text("m.xdut.".join(block for block in blocks if not block.startswith("xcore.x66.")))
    result = run_script("rf.op_figures", folder)
    assert_fails(result)
    assert "no parameters of x66 of nahla_core" in result.stderr


def test_unlabelled_net(tmp_path):
    folder = operating_point(tmp_path)
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("X0 D1 VC d0", "X0 D1 a_6371_35000# d0"))
    result = run_script("rf.op_figures", folder)
    assert_fails(result)
    assert "0 MOSFETs of nahla_core between d0 and d1 stand for m2, expected 1" in result.stderr


def test_netlist_that_was_not_simulated(tmp_path):
    # M1 and M3 trade names after the run, so the dump's vds of the device
    # that the nets call M1 is M3's
    folder = operating_point(tmp_path)
    cells = folder / "cells.spice"
    text = cells.read_text().replace("X2 d0", "X_M1 d0").replace("X3 s3", "X2 s3").replace("X_M1 d0", "X3 d0")
    cells.write_text(text)
    result = run_script("rf.op_figures", folder)
    assert_fails(result)
    assert "m1 (x3): vds -500.00 mV in the dump, 600.00 mV from its nets" in result.stderr


def test_unsettled(tmp_path):
    folder = operating_point(tmp_path, deck_edit=lambda text: text.replace("vc2_ramp=1u", "vc2_ramp=12u"))
    result = run_script("rf.op_figures", folder)
    assert_fails(result)
    assert "v(xdut.xcore.vc2) moves by" in result.stderr and "has not settled" in result.stderr
