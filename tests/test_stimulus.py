import math

import pytest

import stimulus


def test_carrier_peaks_with_the_envelope():
    pulses = [(0.030, 100e-9)]
    assert stimulus.differential(100e-9, pulses) == pytest.approx(0.030)
    # a quarter period later the carrier is at zero, half a period later at the negative peak
    assert stimulus.differential(100e-9 + 62.5e-12, pulses) == pytest.approx(0.0, abs=1e-9)
    assert stimulus.differential(100e-9 + 125e-12, pulses) < -0.029


def test_envelope_is_down_by_root_e_at_one_sigma():
    pulses = [(0.030, 100e-9)]
    # 0.966 ns is 3.864 carrier periods, so take the envelope at the nearest carrier peak
    time = 100e-9 + 4 * 250e-12
    expected = 0.030 * math.exp(-(4 * 250e-12) ** 2 / (2 * stimulus.SIGMA_S**2))
    assert stimulus.differential(time, pulses) == pytest.approx(expected, rel=1e-6)


def test_points_are_flat_away_from_pulses_and_cover_both():
    samples = stimulus.points([(0.020, 300e-9), (0.030, 100e-9)])
    times = [time for time, _ in samples]
    assert times == sorted(times)
    assert min(abs(time - 100e-9) for time in times) < 1e-15
    assert min(abs(time - 300e-9) for time in times) < 1e-15
    peak = max(samples, key=lambda sample: sample[1])
    assert peak[1] == pytest.approx(0.030, rel=1e-3) and peak[0] == pytest.approx(100e-9)


def test_source_halves_are_opposite_about_the_common_mode():
    text = stimulus.pwl_source("vgen_n", "src_n", -1, [(0.0, 0.0), (1e-9, 0.030)])
    assert "1.0000n 0.8850000" in text


@pytest.mark.parametrize("text", ["0.03", "abc@1e-7", "-0.03@1e-7", "0.03@1e-9"])
def test_garbled_pulse_fails(text):
    with pytest.raises(ValueError):
        stimulus.parse_pulse(text)


def test_overlapping_pulses_fail():
    with pytest.raises(ValueError):
        stimulus.points([(0.03, 100e-9), (0.03, 102e-9)])


def evaluate(text, time):
    """An ngspice expression of time, evaluated with Python's math."""
    return eval(text.replace("time", repr(time)), {"cos": math.cos, "exp": math.exp})


@pytest.mark.parametrize("offset", [0.0, 62.5e-12, 125e-12, 4 * 250e-12, -0.7e-9, 3e-9])
def test_expression_is_the_same_sum_as_the_samples(offset):
    pulses = [(0.020, 300e-9), (0.030, 100e-9)]
    for centre in (100e-9, 300e-9):
        time = centre + offset
        total = sum(evaluate(term, time) for term in stimulus.terms(pulses))
        assert total == pytest.approx(stimulus.differential(time, pulses), rel=1e-6, abs=1e-12)


def test_expression_source_halves_are_opposite_about_the_common_mode():
    pulses = [(0.030, 100e-9)]
    plus = stimulus.expression_source("bgen_p", "src_p", 1, pulses)
    minus = stimulus.expression_source("bgen_n", "src_n", -1, pulses)
    assert plus.startswith("bgen_p src_p 0 v = 0.9 + 0.5*(")
    assert minus.startswith("bgen_n src_n 0 v = 0.9 - 0.5*(")
    body = plus.split("(\n+ ", 1)[1][:-1]
    assert evaluate(body, 100e-9) == pytest.approx(0.030, rel=1e-6)


def test_step_guard_spans_each_pulse_at_its_step():
    pulses = [(0.030, 100e-9), (0.020, 300e-9)]
    times = stimulus.grid(pulses, 25e-12)
    assert times[0] == 0.0
    first = [time for time in times[1:] if time < 200e-9]
    # 5 sigma is 4.83 ns, 193 steps of 25 ps either side of the peak
    assert len(first) == 2 * 193 + 1
    assert first[0] == pytest.approx(100e-9 - 193 * 25e-12)
    assert all(later - earlier == pytest.approx(25e-12) for earlier, later in zip(first, first[1:]))
    text = stimulus.step_guard(pulses)
    assert text.startswith("vguard guard 0 pwl(") and text.endswith("rguard guard 0 1meg")
    assert text.count(" 0") >= len(times)


def test_step_guard_of_overlapping_pulses_fails():
    with pytest.raises(ValueError):
        stimulus.step_guard([(0.03, 100e-9), (0.03, 102e-9)])
