import pytest

import detect_sample

NOMINAL = """* run at ss, 1.62 V, -40 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 reltol=1e-4
.temp -40
xdut a b jured_top
.end
.param MC_MM_SWITCH=0
"""


def test_sample_deck_known_answer():
    deck = detect_sample.sample_deck(NOMINAL, 18)
    assert ".option seed=18 reltol=1e-4" in deck
    assert deck.count(".param MC_MM_SWITCH=1") == 2
    assert ".param MC_MM_SWITCH=0" not in deck
    # process variation stays off: a sample is mismatch only
    assert ".param MC_PR_SWITCH=0" in deck


def test_sample_deck_seed_is_the_whole_number():
    assert ".option seed=7 " in detect_sample.sample_deck(NOMINAL, 7)
    assert ".option seed=117 " in detect_sample.sample_deck(NOMINAL, 117)


def test_sample_deck_seed_at_line_end():
    deck = NOMINAL.replace(".option seed=1 reltol=1e-4", ".option seed=1")
    assert ".option seed=3\n" in detect_sample.sample_deck(deck, 3)


@pytest.mark.parametrize("deck", [
    NOMINAL.replace(".option seed=1 reltol=1e-4", ".option reltol=1e-4"),
    NOMINAL.replace(".option seed=1 reltol=1e-4", ".option seed=10 reltol=1e-4"),
    NOMINAL + ".option seed=1\n",
    NOMINAL.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"),
    NOMINAL.replace(".param MC_MM_SWITCH=0\n.param MC_PR", ".param MC_MM_SWITCH=1\n.param MC_PR"),
    "",
])
def test_sample_deck_refuses_a_deck_it_cannot_turn(deck):
    with pytest.raises(ValueError):
        detect_sample.sample_deck(deck, 18)


@pytest.mark.parametrize("seed", [0, -18])
def test_sample_deck_refuses_a_seed_that_is_no_sample(seed):
    with pytest.raises(ValueError):
        detect_sample.sample_deck(NOMINAL, seed)


def test_figures_known_answer():
    log = "Note: x\nok = 1\ns_mv = 28.5\nmargin_empty_mv = -3.25e+00\n"
    assert detect_sample.figures(log) == {"ok": 1.0, "s_mv": 28.5, "margin_empty_mv": -3.25}


def test_figures_refuse_a_garbled_value():
    with pytest.raises(ValueError):
        detect_sample.figures("ok = 1\ns_mv = nan-ish\n")


@pytest.mark.parametrize("log", ["ok = 1\nok = 0\n", "ok = 0\nok = 1\n"])
def test_figures_refuse_one_name_with_two_values(log):
    with pytest.raises(ValueError):
        detect_sample.figures(log)


def test_verdict():
    assert detect_sample.verdict({"ok": 1.0}) is True
    assert detect_sample.verdict({"ok": 0.0}) is False
    with pytest.raises(ValueError):
        detect_sample.verdict({"s_mv": 28.5})
