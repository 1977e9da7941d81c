import pytest

import trim_attempts

SOURCE = "module m #(\n    parameter int SETTLE_FRAMES = 1400,\n    parameter int VOTES = 63,\n) ();\n"


def test_votes_replace_the_default_only():
    changed = trim_attempts.with_votes(SOURCE, 255)
    assert "parameter int VOTES = 255," in changed and "SETTLE_FRAMES = 1400" in changed


@pytest.mark.parametrize("votes", [64, 0])
def test_even_or_no_votes_fail(votes):
    with pytest.raises(ValueError):
        trim_attempts.with_votes(SOURCE, votes)


def test_source_without_votes_fails():
    with pytest.raises(ValueError):
        trim_attempts.with_votes("module m; endmodule", 63)


def test_summary_known_answer():
    mean, sigma, low, high = trim_attempts.summary([10.0, -10.0, 30.0])
    assert mean == pytest.approx(10.0) and sigma == pytest.approx(20.0)
    assert (low, high) == pytest.approx((-50.0, 70.0))
    with pytest.raises(ValueError):
        trim_attempts.summary([1.0])
