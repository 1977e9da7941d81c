import pytest

import merge_units

NETLIST = """* cell, extracted by Magic
.subckt cell a b c vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.4 ps=2.0 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.0 as=0.2 ps=1.0 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.4 ps=2.0 w=1 l=0.3
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1 l=0.15
X4 a c vss sky130_fd_pr__res_high_po_0p35 l=20.5
C0 a vss 1.5f
.ends
"""


def fets(lines):
    return [line for line in lines if "fet" in line]


def test_parallel_units_merge_with_their_mean_junction():
    merged = merge_units.merge(NETLIST.splitlines())
    devices = fets(merged)
    assert len(devices) == 2
    first = devices[0].split()
    assert first[1:5] == ["a", "g", "b", "vss"]
    assert "m=2" in first and "mult=2" in first
    # X1 is X0 flipped: its source area (0.2) is the drain area seen from a
    assert "ad=0.2" in first and "as=0.5" in first and "ps=2.5" in first


def test_other_lengths_dummies_resistors_and_capacitors():
    merged = merge_units.merge(NETLIST.splitlines())
    devices = fets(merged)
    assert "l=0.3" in devices[1] and "m=" not in devices[1]
    assert not any(line.startswith("X3 ") for line in merged)
    assert "X4 a c vss sky130_fd_pr__res_high_po_0p35 l=20.5" in merged
    assert "C0 a vss 1.5f" in merged


def test_a_device_with_a_multiplier_or_no_size_fails():
    with pytest.raises(ValueError):
        merge_units.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2"])
    with pytest.raises(ValueError):
        merge_units.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 l=0.15"])
    with pytest.raises(ValueError):
        merge_units.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 garbled"])


def test_a_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n.subckt cell a\n.ends\n")
    with pytest.raises(SystemExit):
        merge_units.main([str(source), "--out", str(tmp_path / "out.spice")])
