import pytest

import sqoff_nodeset

DECK = """* sample
v1 a 0 1
.control
save a
op
echo "x = 1"
.endc
.end
"""


def test_dump_deck_replaces_the_control_block():
    text = sqoff_nodeset.dump_deck(DECK)
    assert "echo" not in text and "print all" in text and text.count(".control") == 1
    assert text.startswith("* sample\nv1 a 0 1\n") and text.rstrip().endswith(".end")


def test_dump_deck_needs_exactly_one_control_block():
    with pytest.raises(ValueError):
        sqoff_nodeset.dump_deck("* none\n.end\n")
    with pytest.raises(ValueError):
        sqoff_nodeset.dump_deck(DECK + DECK)


def test_node_voltages_reads_nodes_and_skips_other_lines():
    log = "Note: something\nvgn = 6.912e-01\nxsq.xcore_gnp = 0.69\nvmp#branch = 1e-6\nNo. of Data Rows : 1\n"
    assert sqoff_nodeset.node_voltages(log) == {"vgn": pytest.approx(0.6912), "xsq.xcore_gnp": pytest.approx(0.69)}


@pytest.mark.parametrize("log", ["", "vgn = abc\n", "vgn = nan\n", "vgn = 0.5\nvgn = 0.6\n"])
def test_node_voltages_fails_on_garbled_logs(log):
    with pytest.raises(ValueError):
        sqoff_nodeset.node_voltages(log)


def test_nodeset_text_rounds_each_node_and_keeps_signs():
    text = sqoff_nodeset.nodeset_text({"b": 0.6949, "a": -0.0151, "c": 1.62}, "sample 1")
    lines = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert lines == [".nodeset v(a)=-0.02", ".nodeset v(b)=0.69", ".nodeset v(c)=1.62"]
    assert "sample 1" in text
    assert sqoff_nodeset.nodeset_text({"a": 0.6949}, "s", step=0.05).splitlines()[-1] == ".nodeset v(a)=0.70"
    with pytest.raises(ValueError):
        sqoff_nodeset.nodeset_text({"a": 1.0}, "s", step=0)


def test_nodes_below_a_device_of_the_extracted_squarer_are_left_out():
    assert sqoff_nodeset.kept("xsq.xcore_gnp") and sqoff_nodeset.kept("xbias.xrcn.x0.rb") and sqoff_nodeset.kept("vgn")
    assert not sqoff_nodeset.kept("xsq.x118.x0.rb")
