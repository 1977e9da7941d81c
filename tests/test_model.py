import math

import pytest

import model

INTEG = "let frame = 56n\nlet sigma = 0.966n\nlet peak = 49.6m\n"


def test_integ_pulse_reads_peak_and_sigma_with_their_units():
    assert model.integ_pulse(INTEG) == pytest.approx((0.0496, 0.966e-9))


@pytest.mark.parametrize("text", ["let sigma = 0.966n\n", "let peak = 49.6m\nlet sigma = 0.966u\n", ""])
def test_integ_pulse_fails_when_the_deck_changed(text):
    with pytest.raises((ValueError, KeyError)):
        model.integ_pulse(text)


def test_soft_limit_recovers_a_known_limit():
    linear = 0.24
    bent = 0.9 * math.tanh(linear / 0.9)
    assert model.soft_limit(linear, bent) == pytest.approx(0.9, rel=1e-4)
    assert model.soft_limit(-linear, -bent) == pytest.approx(0.9, rel=1e-4)


def test_soft_limit_reads_a_straight_or_expanding_output_as_no_limit():
    assert model.soft_limit(0.24, 0.24) == model.LINEAR_LIMIT_V
    assert model.soft_limit(0.24, 0.25) == model.LINEAR_LIMIT_V


@pytest.mark.parametrize("linear, bent", [(0.24, -0.2), (0.0, 0.1)])
def test_soft_limit_rejects_a_sign_flip_or_no_signal(linear, bent):
    with pytest.raises(ValueError):
        model.soft_limit(linear, bent)


def test_parameters_from_known_bench_figures():
    sqgain = {"k_per_v": 50.0, "tau_ns": 4.0}
    # 28.7 mV for a squared pulse of 49.6 mV peak and 0.966 ns sigma in a 32 ns window
    integ = {"s_mv": 28.7, "out_8x_mv": 8 * 28.7, "rst_tau_ns": 0.7}
    params = model.parameters(sqgain, integ, 0.0496, 0.966e-9)
    area = 0.0496 * 0.966e-9 * math.sqrt(math.pi)
    assert params["integrator"]["gain"] == pytest.approx(0.0287 * 32e-9 / area)
    assert params["integrator"]["gain"] == pytest.approx(10.81, rel=1e-3)
    assert params["squarer"] == {"k": 50.0, "tau": pytest.approx(4e-9)}
    assert params["integrator"]["tau_rst"] == pytest.approx(0.7e-9)
    assert params["integrator"]["v_lin"] == model.LINEAR_LIMIT_V


def test_parameters_fail_on_a_missing_or_negative_figure():
    with pytest.raises(ValueError):
        model.parameters({"k_per_v": 50.0}, {"s_mv": 28.7, "out_8x_mv": 230, "rst_tau_ns": 0.7}, 0.05, 1e-9)
    with pytest.raises(ValueError):
        model.parameters({"k_per_v": -50.0, "tau_ns": 4.0}, {"s_mv": 28.7, "out_8x_mv": 230, "rst_tau_ns": 0.7},
                         0.05, 1e-9)


def test_agreement_is_a_magnitude_either_side():
    assert model.agreement(0.030, 0.025) == pytest.approx((20.0, 20.0))
    assert model.agreement(0.020, 0.025) == pytest.approx((20.0, -20.0))
    with pytest.raises(ValueError):
        model.agreement(0.02, 0.0)
