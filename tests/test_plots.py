import numpy as np
import pytest

import plots


def test_figures_read_each_name_once():
    text = "s_mv = 28.7\nmargin_pulse_mv = 14.85\nother = 2\n"
    assert plots.figures(text, ("s_mv", "margin_pulse_mv")) == {"s_mv": 28.7, "margin_pulse_mv": 14.85}


@pytest.mark.parametrize("text", ["s_mv = 1\ns_mv = 2\n", "x = 1\n", "s_mv = abc\n", "s_mv = inf\n"])
def test_figures_fail_on_a_repeated_missing_or_garbled_value(text):
    with pytest.raises(ValueError):
        plots.figures(text, ("s_mv",))


def test_sweep_sorts_by_the_parameter_in_either_order():
    lines = ["sqgain tt amp=0.05: gain_db=10.5, k_per_v=50", "row sq_gain, met",
             "sqgain tt amp=0.01: gain_db=-3.5, k_per_v=49"]
    expected = [(0.01, -3.5), (0.05, 10.5)]
    assert plots.sweep("\n".join(lines), "sqgain", "amp", "gain_db") == expected
    assert plots.sweep("\n".join(reversed(lines)), "sqgain", "amp", "gain_db") == expected


@pytest.mark.parametrize("text", ["sqgain tt amp=0.05: k_per_v=50\nsqgain tt amp=0.01: k_per_v=49",
                                  "sqgain tt amp=0.05: gain_db=1", ""])
def test_sweep_fails_without_its_figure_or_points(text):
    with pytest.raises(ValueError):
        plots.sweep(text, "sqgain", "amp", "gain_db")


def test_sweep_takes_exactly_the_expected_points():
    lines = "sqgain tt amp=0.05: gain_db=10.5\nsqgain tt amp=0.01: gain_db=-3.5\nsqgain tt amp=0.02: gain_db=1.0"
    assert plots.sweep(lines, "sqgain", "amp", "gain_db", ["0.05", "0.01", "0.02"])[0] == (0.01, -3.5)


@pytest.mark.parametrize("expected", [["0.01", "0.05"], ["0.01", "0.02", "0.05", "0.1"], ["0.01", "0.02", "0.04"]])
def test_sweep_fails_on_a_missing_extra_or_other_point(expected):
    lines = "sqgain tt amp=0.05: gain_db=10.5\nsqgain tt amp=0.01: gain_db=-3.5\nsqgain tt amp=0.02: gain_db=1.0"
    with pytest.raises(ValueError):
        plots.sweep(lines, "sqgain", "amp", "gain_db", expected)


def test_loop_table_reads_gain_and_phase(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1e3 60 1e3 -2\n1e6 20 1e6 -90\n1e8 -10 1e8 -130\n")
    freq, gain, phase = plots.loop_table(path)
    assert list(freq) == [1e3, 1e6, 1e8] and list(gain) == [60, 20, -10] and list(phase) == [-2, -90, -130]


@pytest.mark.parametrize("text", ["1e3 60 1e3\n1e6 20 1e6\n", "1e3 60 2e3 -2\n1e6 20 1e6 -90\n", "1e3 60 1e3 -2\n"])
def test_loop_table_rejects_a_garbled_table(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.loop_table(path)


def test_missing_corner_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.corner_logs(tmp_path, "detect")
