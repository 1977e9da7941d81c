import pytest

import kit_cells

KIT = """* kit
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
"""

EXTRACTED = """* NGSPICE file created from sky130_fd_sc_hd__inv_2.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_2 VGND Y A VPWR VNB VPB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
C0 Y VPB 0.0061f
.ends
"""


def test_cells_used_finds_plain_and_twin_names_once():
    texts = ["x1 a b sky130_fd_sc_hd__inv_2\nx2 a b sky130_fd_sc_hd__inv_2",
             "xb a b xc_sky130_fd_sc_hd__buf_4\nxc a b sky130_fd_pr__nfet_01v8"]
    assert kit_cells.cells_used(texts) == ["sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_2"]


def test_kit_ports_known_answer_and_missing_cell():
    ports = kit_cells.kit_ports(KIT, ["sky130_fd_sc_hd__inv_2"])
    assert ports == {"sky130_fd_sc_hd__inv_2": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}
    with pytest.raises(ValueError):
        kit_cells.kit_ports(KIT, ["sky130_fd_sc_hd__nand2_1"])


def test_twin_takes_the_kit_port_order_and_keeps_every_device_and_capacitor():
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    text = kit_cells.twin(EXTRACTED, "sky130_fd_sc_hd__inv_2", ports)
    lines = text.splitlines()
    assert lines[0] == ".subckt xc_sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y"
    assert lines[-1] == ".ends"
    assert sum(line.startswith("X") for line in lines) == 2
    assert "C0 Y VPB 0.0061f" in lines


@pytest.mark.parametrize("extracted", [
    EXTRACTED.replace(".ends\n", ".ends\n.subckt other a\n.ends\n"),
    EXTRACTED.replace("subckt sky130_fd_sc_hd__inv_2", "subckt sky130_fd_sc_hd__inv_4"),
    EXTRACTED.replace(" VPB\n", " VPB EXTRA\n", 1),
    EXTRACTED.replace(".ends\n", ""),
    EXTRACTED.replace("ad=0.169 ", ""),
    "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X")),
    "",
])
def test_twin_refuses_a_garbled_extraction(extracted):
    with pytest.raises(ValueError):
        kit_cells.twin(extracted, "sky130_fd_sc_hd__inv_2", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])


def test_renamed_renames_cells_and_own_subcircuits_only():
    text = (".subckt jured_top a b\nx1 a b sky130_fd_sc_hd__inv_2\nx2 a b jured_bias\n.ends jured_top\n"
            "xtop a b jured_top\nxother a b jured_top2\n")
    out = kit_cells.renamed(text, ["sky130_fd_sc_hd__inv_2"])
    assert ".subckt jured_top_xc a b" in out
    assert ".ends jured_top_xc" in out
    assert "xtop a b jured_top_xc" in out
    assert "x1 a b xc_sky130_fd_sc_hd__inv_2" in out
    assert "x2 a b jured_bias\n" in out
    assert "xother a b jured_top2\n" in out
    # a cell outside the list keeps its plain name, and a twin is never prefixed twice
    assert kit_cells.renamed("x a b sky130_fd_sc_hd__buf_2\n", ["sky130_fd_sc_hd__inv_2"]) == \
        "x a b sky130_fd_sc_hd__buf_2\n"
    assert "xc_xc_" not in kit_cells.renamed(out, ["sky130_fd_sc_hd__inv_2"])
