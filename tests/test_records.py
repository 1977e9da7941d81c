import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
import behavioural  # noqa: E402
import records  # noqa: E402

MODEL_LINE = ("model tt: k_per_v=50.364, tau_ns=4.1056, gain_int=12.092, v_lin_v=0.92787, tau_rst_ns=0.70825, "
              "s_transistors_mv=28.772, s_model_mv=29.107, err_signed_pct=1.1624, err_pct=1.1624")


# sign-off output

def test_bench_figures_read_the_figure_line():
    text = f"{MODEL_LINE}\nrow model_agreement, met on the schematic: 1.16241 % (at most 15) at tt\n"
    figures = records.bench_figures(text, "model")
    assert figures["k_per_v"] == 50.364 and figures["tau_rst_ns"] == 0.70825 and len(figures) == 9


@pytest.mark.parametrize("text", ["", MODEL_LINE + "\n" + MODEL_LINE, MODEL_LINE.replace("50.364", "fast"),
                                  MODEL_LINE.replace("=50.364", " 50.364"), MODEL_LINE.replace("50.364", "nan")])
def test_bench_figures_fail_on_a_missing_or_garbled_line(text):
    with pytest.raises(ValueError):
        records.bench_figures(text, "model")


def test_tt_parameters_convert_units():
    params = records.tt_parameters(records.bench_figures(MODEL_LINE, "model"))
    assert params["squarer"] == {"k": 50.364, "tau": pytest.approx(4.1056e-9)}
    assert params["integrator"]["tau_rst"] == pytest.approx(0.70825e-9)
    assert params["integrator"]["gain"] == 12.092 and params["integrator"]["window"] == 32e-9
    behavioural.checked(params)


def test_tt_parameters_need_every_figure_positive():
    figures = records.bench_figures(MODEL_LINE, "model")
    with pytest.raises(ValueError):
        records.tt_parameters({name: value for name, value in figures.items() if name != "v_lin_v"})
    with pytest.raises(ValueError):
        records.tt_parameters(figures | {"gain_int": -12.0})


# frames and errors

def test_alternating_puts_pulses_in_the_second_frame_of_each_pair():
    assert records.alternating(range(5), 0.03) == {1: 0.03, 3: 0.03}
    assert records.alternating(range(11, 15), 0.02, start=11) == {12: 0.02, 14: 0.02}


def test_error_counts_keep_flags_and_misses_apart():
    pulses = {1: 0.03, 3: 0.03, 5: 0.03}
    decisions = [1, 0, 1, 1, 0, 1]
    assert records.error_counts(decisions, pulses, range(6)) == {"empty": 3, "false_flags": 2, "pulsed": 3,
                                                                 "misses": 1}
    flipped = [1 - decision for decision in decisions]
    assert records.error_counts(flipped, pulses, range(6)) == {"empty": 3, "false_flags": 1, "pulsed": 3,
                                                               "misses": 2}
    assert records.error_counts(decisions, pulses, range(2, 4)) == {"empty": 1, "false_flags": 1, "pulsed": 1,
                                                                    "misses": 0}


def test_run_frames_keeps_each_frame_in_place_across_chunks(tmp_path):
    # pulses in frames 1 and 4 and a +1 V noise value in frame 2 land in three different chunks
    params = {"squarer": {"k": 60.0, "tau": 2e-9}, "integrator": {"gain": 12.0}}
    pulses = {1: 0.03, 4: 0.03}
    outputs, decisions, undecided = records.run_frames(params, pulses, [0.0, 0.0, 1.0, 0.0, 0.0, 0.0], 0.012,
                                                       tmp_path, chunk=2, workers=1)
    signal = 12 * 60 * 0.03 ** 2 * 0.966e-9 * math.sqrt(math.pi) / 32e-9
    assert outputs == pytest.approx([0, signal, 0, 0, signal, 0], rel=0.01, abs=1e-6)
    assert decisions == [0, 1, 1, 0, 1, 0] and undecided == 0


def test_window_sigma_of_white_noise():
    # the mean of white noise of one-sided density D over a window T has variance D/(2T)
    window = records.WINDOW_S
    freq = np.linspace(0, 400 / window, 400001)
    density = 1e-16
    expected = 10 * math.sqrt(density / (2 * window))
    assert records.window_sigma(freq, np.full_like(freq, density), 10) == pytest.approx(expected, rel=0.01)


def test_resolution_needs_ten_expected_errors():
    assert not records.resolution(1e-3, 3000)
    assert records.resolution(1e-3, 10000)
    assert records.resolution(0.3, 300)


# retrim

def test_sample_temperature_and_a_sample_without_another_temperature(tmp_path):
    assert records.sample_temperature("ss_temp_-40_sample_7") == -40
    assert records.sample_temperature("ss_temp_85_sample_7") == 85
    with pytest.raises(ValueError):
        records.sample_temperature("ss_sample_7")
    with pytest.raises(ValueError):
        records.sample_figures(tmp_path / "ss_temp_85_sample_3")
    with pytest.raises(OSError):
        records.sample_figures(tmp_path / "ss_temp_-40_sample_3")


@pytest.mark.parametrize("drifts, expected", [
    ({"a": 0.09, "b": -0.11, "c": 0.01}, "b"),
    ({"b": -0.11, "a": 0.09, "c": 0.01}, "b"),
    ({"a": 0.12, "b": -0.11}, "a"),
    ({"b": -0.11, "a": 0.12}, "a"),
])
def test_pick_sample_takes_the_largest_drift_magnitude(drifts, expected):
    assert records.pick_sample(drifts) == expected


def test_pick_sample_needs_a_sample():
    with pytest.raises(ValueError):
        records.pick_sample({})


def test_retrim_plan_orders_the_phases():
    plan = records.retrim_plan(898, 60, 100)
    assert plan["before"] == range(899, 959)
    assert plan["ramp"] == range(959, 1059)
    assert plan["after"] == range(1059, 1119)
    assert plan["recal"] == 1119
    assert plan["retrimmed"] == range(1119 + 1 + 898 + 1, 1119 + 1 + 898 + 61)
    assert plan["frames"] == plan["retrimmed"].stop
    with pytest.raises(ValueError):
        records.retrim_plan(898, 1, 100)
    with pytest.raises(ValueError):
        records.retrim_plan(898, 60, 0)


def test_retrim_plan_fits_the_controller():
    # the second search must end where sequence_deck expects it, after the recal frame
    plan = records.retrim_plan(behavioural.search_frames(), 4, 3)
    starts = behavioural.search_starts([plan["recal"]])
    assert starts[1] + behavioural.search_frames() == plan["retrimmed"].start - 1


def test_ramp_points_move_off_between_frames_away_from_clock_edges():
    points = records.ramp_points(-2e-3, 5e-3, 10, 20)
    assert [value for _, value in points] == pytest.approx([-2e-3, -2e-3, 3e-3])
    assert points[1][0] == pytest.approx(behavioural.frame_start(10) + 4e-9)
    assert points[2][0] == pytest.approx(behavioural.frame_start(20) + 4e-9)
    for time, _ in points[1:]:
        phase = (time - behavioural.FIRST_EDGE_S) / behavioural.CLOCK_S
        assert abs(phase - round(phase)) > 0.1
    with pytest.raises(ValueError):
        records.ramp_points(0.0, 1e-3, 20, 20)


def test_phase_figures_average_the_empty_frames_only():
    outputs = {10: 2e-3, 11: 30e-3, 12: 4e-3, 13: 31e-3}
    decisions = {10: 0, 11: 0, 12: 1, 13: 1}
    figures = records.phase_figures("after", outputs, decisions, {11: 0.03, 13: 0.03}, range(10, 14), 0.02)
    assert figures == {"after_resid_s": pytest.approx(0.15), "after_false_flags": 1, "after_empty_frames": 2,
                       "after_misses": 1, "after_pulse_frames": 2}


def test_sample_part_keeps_the_tt_pole_and_takes_the_sample(monkeypatch):
    sample_params = {"squarer": {"k": 40.0}, "trim": {"base": 0.1}, "integrator": {"gain": 11.0}}
    monkeypatch.setattr(records.trim, "model_parameters", lambda sample: (0.02, sample_params, 0.01))
    tt = records.tt_parameters(records.bench_figures(MODEL_LINE, "model"))
    offset, part, misfit = records.sample_part({}, tt)
    assert (offset, misfit) == (0.02, 0.01)
    assert part["squarer"] == {"k": 40.0, "tau": pytest.approx(4.1056e-9)}
    assert part["integrator"]["gain"] == 11.0 and part["integrator"]["v_lin"] == 0.92787
    assert part["trim"] == {"base": 0.1}


# start-up

def test_read_wave(tmp_path):
    table = tmp_path / "wave.txt"
    table.write_text(" 5e-11 -6.5e-03 \n 1e-10 -6.6e-03 \n\n 2e-10 -7e-03 \n")
    times, values = records.read_wave(table)
    assert list(times) == [5e-11, 1e-10, 2e-10] and list(values) == [-6.5e-3, -6.6e-3, -7e-3]
    for text in (" 5e-11 -6.5e-03\n", " 5e-11 x\n 1e-10 1\n", " 5e-11 1\n 5e-11 2\n", " 5e-11\n 1e-10 1\n"):
        table.write_text(text)
        with pytest.raises(ValueError):
            records.read_wave(table)
    with pytest.raises(OSError):
        records.read_wave(tmp_path / "missing.txt")


def test_startup_constants_of_the_deck():
    release, scale = records.startup_constants(records.STARTUP_DECK.read_text())
    assert release == pytest.approx(1e-6) and scale == pytest.approx(2.511e-3)
    with pytest.raises(ValueError):
        records.startup_constants("* no supply\n")


def test_startup_offset_shifts_the_transient_to_the_reset_release():
    times = [0.0, 0.5e-6, 1.0e-6, 2.0e-6]
    vod = [0.0, 4e-3, 3e-3, 1e-3]
    points = records.startup_offset(times, vod, 1e-3, 0.01, 1e-6, 12e-9, 5e-6)
    # model time 0 is 0.988 us of the supply ramp, between 4 mV and 3 mV
    assert points[0] == (0.0, pytest.approx(0.01 + 2e-3 + 0.024 * 1e-3))
    assert points[1] == (pytest.approx(12e-9), pytest.approx(0.01 + 2e-3))
    assert points[2] == (pytest.approx(1.012e-6), pytest.approx(0.01))
    assert points[-1] == (5e-6, pytest.approx(0.01))
    with pytest.raises(ValueError):
        records.startup_offset([0.5e-6, 1e-6], [0.0, 0.0], 0.0, 0.0, 0.1e-6, 12e-9, 5e-6)


# report

def summary_lines(resolved, expected=3.0):
    figures = {"false_flags": 98, "empty_frames": 300, "misses": 107, "pulse_frames": 300,
               "false_flag_low": 0.2737, "false_flag_high": 0.3824, "miss_low": 0.3024, "miss_high": 0.4130,
               "false_flag_estimate": 0.3845, "miss_estimate": 0.3377, "record_slow_mean_mv": -6.24,
               "record_slow_sigma_mv": 34.3, "by_margin": 3}
    rate = {"amplitude_mvp": 88.36, "threshold_mv": 126.2, "false_flags": 0, "empty_frames": 3000, "misses": 5,
            "false_flag_low": 0.0, "false_flag_high": 1.229e-3, "miss_low": 5.4e-4, "miss_high": 3.9e-3,
            "false_flag_estimate": 1e-3, "miss_estimate": 1e-3,
            "pulse_frames": 3000, "expected_errors": expected, "resolved": resolved, "by_margin": 0}
    head = {"sample": 2, "drift_s_per_k": -0.11217, "allowed_dt_k": 1.2767, "temperature_change_k": 125,
            "offset_shift_mv": -35.19, "ramp_us": 5.6}
    runs = {"quiet": {"before_resid_s": 0.036, "after_resid_s": -13.19, "retrimmed_resid_steps": 0.195},
            "noisy": {"retrimmed_resid_steps": 1.2, "before_false_flags": 17, "after_false_flags": 0,
                      "retrimmed_false_flags": 5, "before_empty_frames": 30, "before_misses": 4, "after_misses": 30,
                      "retrimmed_misses": 14, "before_pulse_frames": 30}}
    start = {"coarse": 79, "fine": 9, "reference_coarse": 79, "reference_fine": 10, "resid_s": 0.0433,
             "det_empty": 0, "det_pulse": 1}
    return records.summary(figures, rate, head, runs, start, 1)


def test_summary_states_what_the_frames_resolve():
    lines = summary_lines(0)
    assert len(lines) == 4
    assert "false flags 98 in 300 (0.27 to 0.38, 95%, estimate 0.38)" in lines[0]
    assert "misses of 30 mVp 107 in 300 (0.3 to 0.41, 95%, estimate 0.34)" in lines[0]
    assert "misses 5 in 3000 (0.00054 to 0.0039, 95%, estimate 0.001)" in lines[1]
    assert "not enough to resolve 1e-3" in lines[1] and "about 3.0 errors" in lines[1]
    assert "enough to resolve 1e-3" in summary_lines(1, 30.0)[1]
    assert "not enough" not in summary_lines(1, 30.0)[1]


def test_summary_keeps_the_start_up_decisions_apart():
    lines = summary_lines(0)
    assert "codes 79 and 9, against 79 and 10" in lines[3]
    assert "empty frame is quiet and the pulse flagged" in lines[3]
    assert "0.20 fine steps without noise and 1.20 with it" in lines[2]
    assert "gave 17, 0 and 5 false flags in 30 each, and the pulse frames 4, 30 and 14 misses" in lines[2]


def test_error_figures_against_a_known_estimate():
    # empty frames at 1 mV and pulses at 30 mV, 12 mV threshold, 10 mV sigma
    outputs = [1e-3, 30e-3, 1e-3, 30e-3, 1e-3, 30e-3]
    decisions = [1, 1, 0, 0, 0, 1]
    figures = records.error_figures(outputs, decisions, {1: 0.03, 3: 0.03, 5: 0.03}, 12e-3, 10e-3)
    assert figures["signal_mv"] == pytest.approx(29.0) and figures["residual_mv"] == pytest.approx(1.0)
    assert figures["false_flag_estimate"] == pytest.approx(0.1357, abs=1e-4)
    assert figures["miss_estimate"] == pytest.approx(0.0359, abs=1e-4)
    assert (figures["false_flags"], figures["misses"]) == (1, 1)
    assert figures["false_flag_low"] < 1 / 3 < figures["false_flag_high"]
    assert (figures["miss_low"], figures["miss_high"]) == pytest.approx(records.binomial_interval(1, 3))
    assert figures["false_flag_rate"] == pytest.approx(1 / 3) and figures["miss_rate"] == pytest.approx(1 / 3)
    with pytest.raises(ValueError):
        records.error_figures(outputs[:1], decisions[:1], {}, 12e-3, 10e-3)
    with pytest.raises(ValueError):
        records.error_figures(outputs, decisions, {1: 0.03}, 12e-3, 0.0)


# intervals of counted rates

def test_binomial_interval_known_answers():
    # no event in 3000: the upper bound is the rule of three's 1e-3 (-ln 0.025 / 3000 = 1.23e-3)
    lower, upper = records.binomial_interval(0, 3000)
    assert lower == 0 and upper == pytest.approx(1.2289e-3, rel=2e-3)
    # 5 in 1000: tables give 0.00162 to 0.01164
    lower, upper = records.binomial_interval(5, 1000)
    assert lower == pytest.approx(0.001624, rel=5e-3) and upper == pytest.approx(0.011638, rel=5e-3)
    # all events: the mirror image of none
    lower, upper = records.binomial_interval(3000, 3000)
    assert upper == 1 and lower == pytest.approx(1 - 1.2289e-3, rel=1e-5)


def test_binomial_interval_is_ordered_and_mirrors():
    low_a, high_a = records.binomial_interval(98, 300)
    low_b, high_b = records.binomial_interval(202, 300)
    assert low_a < 98 / 300 < high_a
    assert low_a == pytest.approx(1 - high_b) and high_a == pytest.approx(1 - low_b)
    assert records.binomial_interval(98, 300, 0.99)[1] > high_a


@pytest.mark.parametrize("count, trials", [(-1, 10), (11, 10), (0, 0), (2.5, 10), (1, 10.0)])
def test_binomial_interval_fails_on_a_garbled_count(count, trials):
    with pytest.raises(ValueError):
        records.binomial_interval(count, trials)


def test_binomial_tail_below_known_answer():
    # two fair coins: P(X <= 0) = 1/4, P(X <= 1) = 3/4
    assert records.binomial_tail_below(0, 2, 0.5) == pytest.approx(0.25)
    assert records.binomial_tail_below(1, 2, 0.5) == pytest.approx(0.75)


