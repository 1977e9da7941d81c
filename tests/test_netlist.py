import pytest

import netlist

SQUARER = """* squarer
.subckt top a b vdd vss
Xcore a b vdd vss core
Xamp a vss amp
.ends top

.subckt core a b vdd vss
* NMOS pair
XMn1 dn a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=18 mult=18 ad=0.29 as=0.29 $ 4.4 uA/um
XMp1 dp b vdd vdd sky130_fd_pr__pfet_01v8 w=1.75
+ l=0.15 m=25 mult=25
XMc out vb dn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XR1 out a vss sky130_fd_pr__res_high_po_0p35 l=20.5
.ends core

.subckt amp a vss
XMe1 a a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends amp
"""


def test_sizes_known_answer():
    devices = netlist.read_devices(SQUARER, ["XMn1", "XMp1"])
    assert devices["XMn1"] == {"cell": "core", "kind": "nfet", "line": 9, "w": 1.0, "l": 0.15, "m": 18.0, "mult": 18.0}
    # the continuation line carries L and both unit counts
    pmos = devices["XMp1"]
    assert (pmos["kind"], pmos["w"], pmos["l"], pmos["m"], pmos["mult"]) == ("pfet", 1.75, 0.15, 25.0, 25.0)


def test_unit_counts_default_to_one_and_names_ignore_case():
    devices = netlist.read_devices(SQUARER, ["xmc", "XMe1"])
    assert (devices["xmc"]["w"], devices["xmc"]["m"], devices["xmc"]["mult"]) == (2.5, 1.0, 1.0)
    assert devices["XMe1"]["cell"] == "amp"


def test_missing_device_fails():
    with pytest.raises(ValueError, match="XMn2"):
        netlist.read_devices(SQUARER, ["XMn1", "XMn2"])


@pytest.mark.parametrize("line", [
    "XMn1 dn a vss vss sky130_fd_pr__nfet_01v8 w=abc l=0.15",
    "XMn1 dn a vss vss sky130_fd_pr__nfet_01v8 w= l=0.15",
    "XMn1 dn a vss vss sky130_fd_pr__nfet_01v8 w=1u l=0.15",
    "XMn1 dn a vss vss sky130_fd_pr__nfet_01v8 w = 1 l=0.15",
    "XMn1 dn a vss vss sky130_fd_pr__nfet_01v8 l=0.15 m=18",
    "XMn1 dn a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=0",
    "XMn1 dn a vss vss sky130_fd_pr__res_high_po_0p35 w=1 l=0.15",
    "XMn1 w=1 l=0.15",
])
def test_garbled_line_fails(line):
    original = next(text for text in SQUARER.splitlines() if text.startswith("XMn1"))
    text = SQUARER.replace(original, line)
    with pytest.raises(ValueError, match="line 9"):
        netlist.read_devices(text, ["XMn1"])


def test_device_defined_twice_fails():
    text = SQUARER.replace(".ends amp", "XMn1 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends amp")
    with pytest.raises(ValueError, match="twice"):
        netlist.read_devices(text, ["XMn1"])


def test_instance_path():
    assert netlist.instance_path(SQUARER, "top", "core") == "xcore"
    assert netlist.instance_path(SQUARER, "top", "top") == ""
    with pytest.raises(ValueError):
        netlist.instance_path(SQUARER, "top", "missing")
    with pytest.raises(ValueError):
        netlist.instance_path(SQUARER, "nothing", "core")
    doubled = SQUARER.replace("Xamp a vss amp", "Xamp a vss amp\nXcore2 a b vdd vss core")
    with pytest.raises(ValueError):
        netlist.instance_path(doubled, "top", "core")
