import pytest

import nominal


def test_unit_error_known_answer():
    s_volts, error = nominal.unit_error(0.0300, 0.0010, unit=0.0290)
    assert s_volts == pytest.approx(0.0290) and error == pytest.approx(0.0)
    s_volts, error = nominal.unit_error(0.0300, -0.0010, unit=0.0290)
    assert error == pytest.approx(100 * (0.031 / 0.029 - 1))


@pytest.mark.parametrize("pulse, empty", [(0.001, 0.002), (0.001, 0.001), (float("nan"), 0.0)])
def test_unit_error_fails_without_a_positive_signal(pulse, empty):
    with pytest.raises(ValueError):
        nominal.unit_error(pulse, empty)
