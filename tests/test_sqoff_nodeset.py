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


LOG = "Note: something\n" + "".join(f"n{k} = {0.01 * k:.4e}\n" for k in range(20)) + (
    "xsq.xcore_gnp = 6.9e-01\nxsq.x118.x0.rb = 9.8e-01\nvmp#branch = 1e-6\nNo. of Data Rows : 1\n")


def test_nodeset_cards_keep_each_value_and_leave_out_renamed_nodes():
    cards = " ".join(sqoff_nodeset.nodeset_cards(LOG))
    assert "v(n3)=0.03" in cards and "v(n19)=0.19" in cards and "v(xsq.xcore_gnp)=0.69" in cards
    assert "x118" not in cards and "branch" not in cards
    assert all(card.startswith(".nodeset ") for card in sqoff_nodeset.nodeset_cards(LOG))


@pytest.mark.parametrize("log", ["", LOG.replace("n5 = 5.0000e-02", "n5 = nan"), "vgn = 0.5\n"])
def test_nodeset_cards_fail_on_garbled_or_short_logs(log):
    with pytest.raises(ValueError):
        sqoff_nodeset.nodeset_cards(log)


def test_nodeset_text_names_its_source_above_the_cards():
    text = sqoff_nodeset.nodeset_text([".nodeset v(a)=0.5"], "sample 1")
    lines = text.splitlines()
    assert "sample 1" in lines[1] and lines[-1] == ".nodeset v(a)=0.5"
    assert all(line.startswith("*") for line in lines[:-1])


def test_nodes_below_a_device_of_the_extracted_squarer_are_left_out():
    assert sqoff_nodeset.kept("xsq.xcore_gnp") and sqoff_nodeset.kept("xbias.xrcn.x0.rb") and sqoff_nodeset.kept("vgn")
    assert not sqoff_nodeset.kept("xsq.x118.x0.rb")
