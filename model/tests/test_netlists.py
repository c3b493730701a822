from pathlib import Path

import pytest

from model.netlists import NetlistError, core_ports, logical_lines, top_cells
from model.run_model import block_of

TOP = Path(__file__).resolve().parents[2] / "spice" / "nahla_top.spice"

# An extracted core in miniature: C_ESD, the input wiring's capacitance to
# the shared nets and across the cut, and two amplifier devices
CORE = """* nahla_core
.subckt nahla_core RFIN ESD_OUT G1 S1 D1 D2 RFOUT IREF ATEST PD DET_EN SEL3 SEL2 SEL1
+ SEL0 VDD VSS
X0 ESD_OUT RFIN sky130_fd_pr__cap_mim_m3_1 l=23 w=23
X1 d0 G1 S1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=200
C1 RFIN VSS 28f
C2 ESD_OUT G1 1f
C3 G1 VSS 12f
C4 RFIN S1 0.9f
.ends
"""


def cells_of(tmp_path, edit=lambda text: text, core=CORE):
    # The includes name built netlists, so the copy goes without them
    text = "\n".join(line for line in TOP.read_text().splitlines() if not line.startswith(".include"))
    top = tmp_path / "nahla_top.spice"
    top.write_text(edit(text))
    lines = logical_lines(core)
    return top_cells(str(top), lines, core_ports(lines, "core"))


def cell(lines, name):
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start:end + 1]


def elements(lines):
    return {line.split()[0] for line in lines[1:-1] if line.strip() and not line.startswith("*")}


def test_cells_have_the_shared_nets_as_pins(tmp_path):
    _, _, cells = cells_of(tmp_path)
    assert cell(cells, "nahla_input_network")[0].split()[2:7] == ["RFIN", "G1", "VDD", "VSS", "VSS_IN"]
    amplifier = cell(cells, "nahla_amplifier")[0].split()
    assert "RFIN" not in amplifier and amplifier[amplifier.index("VSS_IN") + 1] == "G1"


def test_every_element_lands_in_one_cell(tmp_path):
    _, chain, cells = cells_of(tmp_path)
    network = elements(cell(cells, "nahla_input_network"))
    amplifier = elements(cell(cells, "nahla_amplifier"))
    assert network == {"XPAD", "XL_ESD", "XL_G", "R_WIRE_IN", "R_GPOLY", "XCORE0", "CCORE1", "CCORE2"}
    assert not network & amplifier
    assert network | amplifier == (elements(chain) - {"XCORE"}) | {"XCORE0", "CCORE1", "CCORE2", "XCORE"}
    core = cell(cells, "nahla_core_amplifier")
    assert elements(core) == {"X1", "C3"}
    assert "RFIN" not in core[0].split() and "ESD_OUT" not in core[0].split()


def test_a_shared_strap_stays_with_l_esd(tmp_path):
    def strap(text):
        text = text.replace("XL_ESD RFIN VSS_IN coil", "XL_ESD RFIN strap coil")
        return text.replace("XL_S ls_top VSS_IN coil", "XL_S ls_top strap coil\nXL_STRAP strap VSS_IN coil ind=0.3n")

    _, _, cells = cells_of(tmp_path, strap)
    assert any(line.startswith("XL_STRAP strap VSS_IN ") for line in cell(cells, "nahla_input_network"))
    assert any(line.startswith("XL_S ls_top VSS_IN ") for line in cell(cells, "nahla_amplifier"))


def test_an_element_across_the_cut_is_refused(tmp_path):
    with pytest.raises(NetlistError):
        cells_of(tmp_path, lambda text: text.replace("R_SBUS S1 ls_top", "R_SBUS S1 lg_in"))
    with pytest.raises(NetlistError):
        cells_of(tmp_path, core=CORE.replace("C4 RFIN S1 0.9f", "X2 RFIN S1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5"))


def test_top_without_l_s_is_refused(tmp_path):
    with pytest.raises(NetlistError):
        cells_of(tmp_path, lambda text: text.replace("XL_S ls_top", "XL_SRC ls_top"))


@pytest.mark.parametrize("element, block", [
    ("xnetwork_b.xl_esd.r1", "input"), ("xb.xcore.x2", "amplifier"), ("xpackage_b.r_vss_in", "amplifier"),
    ("riref_b", "amplifier"), ("xc.xcore.x2", None), ("rs_c", None),
])
def test_noise_elements_belong_to_their_block(element, block):
    assert block_of(element) == block
