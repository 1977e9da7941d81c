import math

import pytest

import window_frames


def test_plan_pairs_each_pulse_with_an_empty_frame_of_its_window():
    plan = window_frames.plan()
    assert len(plan) == 21
    assert [frame for frame in plan if frame[1] is not None] == [
        (8, 1), (8, 2), (8, 4), (16, 1), (16, 2), (16, 4), (32, 1), (32, 2), (32, 4)]
    for index, (window, lead) in enumerate(plan):
        if lead is not None:
            assert plan[index - 1] == (window, None)
    # the deck reads the pulse frame of window W and lead L as frame 2 + 7*index(W) + 2*index(L)
    for window_index, window in enumerate(window_frames.WINDOWS_NS):
        assert plan[7 * window_index] == (window, None)
        for lead_index, lead in enumerate(window_frames.LEADS_NS):
            assert plan[2 + 7 * window_index + 2 * lead_index] == (window, lead)


def test_pulse_peaks_known_answer():
    peaks = window_frames.pulses(window_frames.plan())
    assert len(peaks) == 9
    assert all(amplitude == 0.030 for amplitude, _ in peaks)
    # frame 2 starts at 8 + 2*56 = 120 ns; its 8 ns window opens at 160 ns, the peak 1 ns later
    assert peaks[0][1] == pytest.approx(161.0025e-9, abs=1e-15)
    # frame 20 starts at 1128 ns; its 32 ns window opens at 1144 ns, the peak 4 ns later
    assert peaks[-1][1] == pytest.approx(1148.0025e-9, abs=1e-15)
    # a lead moves the peak later, never earlier
    assert window_frames.pulse_peak(4, 8, 2) - window_frames.pulse_peak(4, 8, 1) == pytest.approx(1e-9)


def test_integrate_line_is_high_for_exactly_each_window_and_never_in_reset():
    plan = window_frames.plan()
    corners = window_frames.integrate_corners(plan)
    assert corners[0] == (0.0, False)
    times = [time for time, _ in corners]
    assert times == sorted(times)
    for index, (window, _) in enumerate(plan):
        rise, high, fall, low = corners[1 + 4 * index: 5 + 4 * index]
        assert not rise[1] and high[1] and fall[1] and not low[1]
        assert fall[0] - high[0] == pytest.approx(window * 1e-9 - 100e-12, abs=1e-15)
        assert low[0] - rise[0] == pytest.approx(window * 1e-9 + 100e-12, abs=1e-15)
        start = window_frames.frame_start(index)
        assert rise[0] >= start + 16e-9
        assert low[0] <= start + 48.2e-9
    assert corners[5][0] == pytest.approx(104.05e-9, abs=1e-15)


def test_peaks_sit_off_the_grid_of_the_control_edges():
    for _, peak in window_frames.pulses(window_frames.plan()):
        remainder = math.fmod(peak * 1e12 + 1e-6, 5.0)
        assert remainder == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("window, lead", [(40, 1), (0, 1), (8, 8), (8, 0), (16, -1)])
def test_impossible_window_or_lead_fails(window, lead):
    with pytest.raises(ValueError):
        window_frames.pulse_peak(3, window, lead)


def evaluate(text, time):
    return eval(text.replace("time", repr(time)), {"cos": math.cos, "exp": math.exp})


def test_written_sources(tmp_path):
    out = tmp_path / "stim" / "frames.spice"
    assert window_frames.main(["--out", str(out)]) == 0
    text = out.read_text()
    plus = text.split("\nbgen_p ", 1)[1].split("\nbgen_n ", 1)[0]
    assert plus.count("cos(") == 9
    body = plus.split("(\n+ ", 1)[1].rsplit(")", 1)[0].replace("\n+ ", " ")
    for _, peak in window_frames.pulses(window_frames.plan()):
        assert evaluate(body, peak) == pytest.approx(0.030, rel=1e-6)
    assert "vguard guard 0 pwl(" in text and "vint int_d 0 pwl(" in text
    assert "104.0500n 0 104.1500n {vdd}" in text
