import pytest

import timing


def test_frame_is_seven_cycles_of_eight_ns():
    assert timing.FRAME_S == pytest.approx(56e-9)
    assert timing.RESET_S == pytest.approx(16e-9)


def test_search_window_is_the_whole_span():
    assert timing.window(timing.SEARCH_WINDOW_S) == pytest.approx((0.0, 32e-9))


def test_short_window_placed_on_a_half_cycle():
    assert timing.window(8e-9, 20e-9) == pytest.approx((20e-9, 8e-9))
    assert timing.window(16e-9, 4e-9) == pytest.approx((4e-9, 16e-9))


def test_window_may_end_exactly_at_the_span():
    assert timing.window(8e-9, 24e-9) == pytest.approx((24e-9, 8e-9))


@pytest.mark.parametrize("length, start", [(8e-9, 28e-9), (16e-9, 20e-9), (32e-9, 4e-9)])
def test_window_past_the_span_fails(length, start):
    with pytest.raises(ValueError, match="past"):
        timing.window(length, start)


@pytest.mark.parametrize("start", [2e-9, 6e-9, -4e-9])
def test_start_off_the_half_cycle_grid_fails(start):
    with pytest.raises(ValueError, match="half cycle"):
        timing.window(8e-9, start)


@pytest.mark.parametrize("length", [12e-9, 4e-9, 64e-9, 0.0])
def test_unknown_length_fails(length):
    with pytest.raises(ValueError, match="no window"):
        timing.window(length)


@pytest.mark.parametrize("length", ["eight", None, float("nan")])
def test_garbled_length_fails(length):
    with pytest.raises(ValueError):
        timing.window(length)
