import math
import re
from pathlib import Path

import pytest

import behavioural

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
SIGMA_SQRT_PI = 0.966e-9 * math.sqrt(math.pi)
MODEL = {"squarer": {"k": 60.0, "tau": 2e-9},
         "integrator": {"gain": 12.0, "window": 32e-9, "tau_leak": 1.0, "v_lin": 1.0, "tau_rst": 0.5e-9}}

COARSE_V = [8e-3, 16e-3, 32e-3, 64e-3, 127e-3, 247e-3, 471e-3]
FINE_STEP_V = 0.72e-3
TRIM = ({f"cw{bit}": weight for bit, weight in enumerate(COARSE_V)}
        | {f"fw{bit}": FINE_STEP_V * 2 ** bit for bit in range(6)}
        | {"hw": FINE_STEP_V / 2, "base": -(COARSE_V[6] + 32 * FINE_STEP_V)})


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


def trim_volts(coarse, fine, half):
    return (TRIM["base"] + sum(COARSE_V[bit] for bit in range(7) if coarse >> bit & 1)
            + FINE_STEP_V * fine + half * TRIM["hw"])


def search(reads_high, bits, start):
    code = start
    for bit in range(bits - 1, -1, -1):
        if reads_high(code, bit):
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


# loading and parameters

def test_load_lines_read_every_model_before_the_circuit(tmp_path):
    for module in behavioural.MODULES:
        (tmp_path / f"{module}.osdi").write_text("")
    lines = behavioural.load_lines(tmp_path)
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert [line.split()[0] for line in lines[1:-1]] == ["pre_osdi"] * 4
    assert {Path(line.split()[1]).stem for line in lines[1:-1]} == set(behavioural.MODULES)


def test_load_lines_fail_on_a_missing_model(tmp_path):
    (tmp_path / "jured_sq_model.osdi").write_text("")
    with pytest.raises(FileNotFoundError):
        behavioural.load_lines(tmp_path)


@pytest.mark.parametrize("params", [
    {"squarer": {"gain": 1.0}},
    {"amplifier": {}},
    {"squarer": {"k": float("nan")}},
    {"integrator": {"gain": "12"}},
    {"comparator": {"offset": True}},
])
def test_garbled_parameters_fail(params):
    with pytest.raises(ValueError):
        behavioural.checked(params)


def test_model_cards_put_thresholds_at_half_supply():
    cards = behavioural.model_cards({"squarer": {"k": 42.0}}, 1.62)
    squarer = next(card for card in cards if "jured_sq_model" in card)
    comparator = next(card for card in cards if "jured_cmp_model" in card)
    assert squarer.split()[:3] == [".model", "squarer", "jured_sq_model"] and "k=42" in squarer
    assert "vth=0.81" in comparator and "vdd=1.62" in comparator


# frame timing and records

def test_frame_wave_edges_fall_on_the_cycles():
    reset = behavioural.frame_wave(behavioural.RESET_CYCLES, 1, VDD)
    window = behavioural.frame_wave(behavioural.WINDOW_CYCLES, 1, VDD)
    strobe = behavioural.frame_wave(behavioural.STROBE_CYCLES, 1, VDD)
    def flat(points):
        return [value for point in points for value in point]

    assert flat(reset) == pytest.approx([0, VDD, 24e-9, VDD, 24.1e-9, 0])
    assert flat(window) == pytest.approx([0, 0, 24e-9, 0, 24.1e-9, VDD, 56e-9, VDD, 56.1e-9, 0])
    assert flat(strobe) == pytest.approx([0, 0, 56e-9, 0, 56.1e-9, VDD])


def test_noise_holds_each_value_over_its_frame_strobe():
    record = [0.5e-3, -1.5e-3, 2.5e-3]
    points = behavioural.noise_points(record)
    for frame, value in enumerate(record):
        for offset in (48e-9, 52e-9, 55.9e-9):
            assert value_at(points, behavioural.frame_start(frame) + offset) == pytest.approx(value)
    steps = [start for (start, before), (_, after) in zip(points, points[1:]) if after != before]
    assert steps == pytest.approx([behavioural.frame_start(frame) + 20e-9 for frame in (1, 2)])


@pytest.mark.parametrize("record", [[], [0.0, float("nan")], ["x"]])
def test_garbled_noise_fails(record):
    with pytest.raises(ValueError):
        behavioural.noise_points(record)


def test_code_levels_set_each_bit():
    lines = behavioural.code_levels(64, 5, 1, VDD).splitlines()
    high = {line.split()[1] for line in lines if float(line.split()[3]) == VDD}
    assert high == {"c6", "t2", "t0", "h"}
    with pytest.raises(ValueError):
        behavioural.code_levels(128, 0, 0, VDD)
    with pytest.raises(ValueError):
        behavioural.code_levels(0, 64, 0, VDD)


# controller frames

def test_search_frames_follow_the_controller_source():
    # 4 frames of wait, 13 decisions of 63 votes, coarse waits 4 + 2k for k = 0..5, 20, check
    assert behavioural.search_frames() == 4 + 13 * 63 + (6 * 4 + 2 * 15) + 20 + 1


def test_search_frames_of_another_build(tmp_path):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("parameter int VOTES = 3,\nparameter int COARSE_WAIT = 1,\n"
                   "parameter int COARSE_WAIT_STEP = 0,\nparameter int FINE_WAIT = 5\n")
    assert behavioural.search_frames(rtl) == 4 + 13 * 3 + 6 + 5 + 1
    rtl.write_text("parameter int VOTES = 3,\n")
    with pytest.raises(ValueError):
        behavioural.search_frames(rtl)


def test_settle_frames_match_the_model_controller_build():
    makefile = (ROOT / "Makefile").read_text()
    rule = re.search(r"vlnggen [^\n]*-GSETTLE_FRAMES=(\d+) ", makefile[makefile.index(
        "$(BUILD)/model/jured_ctrl_model.so:"):])
    assert rule and int(rule[1]) == behavioural.SETTLE_FRAMES


# deck builders

def test_pulse_deck_reads_each_window_in_its_hold_cycle():
    deck = behavioural.pulse_deck(MODEL)
    assert deck.index("pre_osdi") < deck.index("nsq ")
    assert "meas tran vod_empty find vout at=5.9e-08" in deck
    assert "meas tran vod_pulse find vout at=1.15e-07" in deck
    assert "vthp thr_p 0 0.912" in deck and "vcal cal 0 0" in deck


def test_pulse_deck_rejects_a_missing_pulse():
    with pytest.raises(ValueError):
        behavioural.pulse_deck(MODEL, amplitude=0.0)


def test_search_deck_needs_every_trim_weight():
    partial = {key: value for key, value in TRIM.items() if key != "fw3"}
    with pytest.raises(ValueError):
        behavioural.search_deck(MODEL | {"trim": partial}, 0.0)


def test_search_deck_needs_one_noise_value_a_frame():
    frames = behavioural.search_frames() + 1
    with pytest.raises(ValueError):
        behavioural.search_deck(MODEL | {"trim": TRIM}, 0.0, noise=[0.0] * (frames - 1))


def test_search_deck_holds_the_controller_and_the_sample():
    deck = behavioural.search_deck(MODEL | {"trim": TRIM}, 0.0123)
    assert "d_cosim" in deck and "delay=1n" in deck and str(behavioural.CONTROLLER) in deck
    assert "voff off 0 0.0123" in deck and "cw6=0.471" in deck
    assert "meas tran t_done when v(done)=0.9 rise=1" in deck


# readers

LOG = """\
Circuit: * Jured model chain
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vod_empty           =  1.200000e-02
vavg                =  1.486331e-01 from=  2.000000e-08 to=  3.000000e-08
det_pulse = 1
twice = 1
twice = 2
label = high
"""


def test_read_values_takes_meas_and_echo_lines():
    values = behavioural.read_values(LOG)
    assert behavioural.need(values, ["vod_empty", "vavg", "det_pulse"]) == [1.2e-2, 0.1486331, 1.0]
    assert "label" not in values and "Doing" not in values
    with pytest.raises(ValueError):
        behavioural.need(values, ["twice"])
    with pytest.raises(ValueError):
        behavioural.need(values, ["missing"])


@pytest.mark.parametrize("line", [
    "Error: no such vector vout",
    "Error on line 12 or its substitute:",
    "doAnalyses: TRAN:  Timestep too small; time = 2e-08, timestep = 1.25e-22: trouble with node",
    "meas tran t_done when v(done)=0.9 rise=1 failed!",
    "Error: time reversal (2.24e-07->2.235e-07) in Icarus Shim VPI!",
    "Warning from checkvalid: vector nowhere is not available or has zero length.",
])
def test_errors_are_found(line):
    assert behavioural.errors(LOG + line + "\n") == [line.strip()]
    assert behavioural.errors(LOG) == []


def test_search_codes_check_the_done_frame_and_whole_codes():
    done = behavioural.search_frames()
    good = {"done_frame": done, "coarse": 46.0, "fine": 16.0, "half": 1.0, "cal_rail": 0.0, "vod_after": 2.9e-3}
    assert behavioural.search_codes(good) == {"coarse": 46, "fine": 16, "half": 1, "cal_rail": 0, "vod_after": 2.9e-3}
    with pytest.raises(ValueError):
        behavioural.search_codes(good | {"done_frame": done + 1})
    with pytest.raises(ValueError):
        behavioural.search_codes(good | {"fine": 15.5})
    with pytest.raises(ValueError):
        behavioural.search_codes({key: value for key, value in good.items() if key != "half"})


def test_run_deck_reads_values_and_fails_on_errors(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n"
    assert behavioural.run_deck(deck, tmp_path, "divider", expect=["vb"])["vb"] == pytest.approx(0.75)
    with pytest.raises(ValueError):
        behavioural.run_deck(deck, tmp_path, "divider", expect=["va"])
    for slip in ("print v(nowhere)", "frobnicate", ".include nowhere.spice"):
        with pytest.raises(behavioural.SimulationError):
            behavioural.run_deck(deck.replace("op\n", f"op\n{slip}\n"), tmp_path, "broken")


# the model in ngspice

def run_pulse(tmp_path, name, params=MODEL, **options):
    names = ["vod_empty", "vod_pulse", "signal", "det_empty", "det_pulse"]
    return behavioural.run_deck(behavioural.pulse_deck(params, **options), tmp_path, name, expect=names)


def test_pulse_integrates_to_the_tone_conversion_value(tmp_path):
    # k is the tone conversion, so a pulse of peak A integrates to gain*k*A^2*sigma*sqrt(pi)/T
    values = run_pulse(tmp_path, "pulse")
    assert values["signal"] == pytest.approx(12 * 60 * 0.03 ** 2 * SIGMA_SQRT_PI / 32e-9, rel=0.01)
    assert values["vod_empty"] == pytest.approx(0.0, abs=1e-6)
    assert (values["det_empty"], values["det_pulse"]) == (0, 1)


def test_static_input_integrates_to_gain_times_input(tmp_path):
    # offset and trim add; the trim codes are base + cw6 + fw5 at (64, 32)
    plus = run_pulse(tmp_path, "plus", MODEL | {"trim": TRIM}, offset=1e-3)
    minus = run_pulse(tmp_path, "minus", MODEL | {"trim": TRIM}, offset=-1.5e-3, codes=(64, 33, 0))
    assert plus["vod_empty"] == pytest.approx(12 * 1e-3, rel=0.01)
    assert minus["vod_empty"] == pytest.approx(12 * (-1.5e-3 + FINE_STEP_V), rel=0.01)


def test_leak_and_soft_limit(tmp_path):
    # the leak also runs over the 2.95 ns from the end of the window to the reading
    leaky = MODEL | {"integrator": MODEL["integrator"] | {"tau_leak": 32e-9}}
    limited = MODEL | {"integrator": MODEL["integrator"] | {"v_lin": 0.01}}
    assert run_pulse(tmp_path, "leak", leaky, offset=1e-3)["vod_empty"] == pytest.approx(
        12e-3 * (1 - math.exp(-1)) * math.exp(-2.95 / 32), rel=0.01)
    assert run_pulse(tmp_path, "limit", limited, offset=1e-3)["vod_empty"] == pytest.approx(
        0.01 * math.tanh(1.2), rel=0.01)


def test_comparator_offset_and_threshold_move_the_decision(tmp_path):
    shifted = MODEL | {"comparator": {"offset": -0.02}}
    assert run_pulse(tmp_path, "offset", shifted)["det_empty"] == 1
    assert run_pulse(tmp_path, "threshold", threshold=0.040)["det_pulse"] == 0


def test_search_with_votes_forced_by_noise(tmp_path):
    # The offset puts the true coarse code at 60, just under the MSB. Noise of -2 V on exactly
    # frames 4 to 35 wins 32 of the MSB's 63 votes, so the MSB is kept and the fine code makes
    # up the rest; a record one frame off leaves 31 and the MSB is cleared. The 12 mV threshold
    # must be ignored in cal, or the end codes move by more than a fine step.
    offset = -trim_volts(60, 8, 0) + 0.3e-3
    noise = [0.0] * (behavioural.search_frames() + 1)
    noise[4:36] = [-2.0] * 32

    def residual(coarse, fine):
        return offset + trim_volts(coarse, fine, 0)

    coarse = search(lambda code, bit: bit != 6 and residual(code, 8) > 0, 7, 64)
    fine = search(lambda code, bit: residual(coarse, code) > 0, 6, 32)
    assert coarse == 64

    deck = behavioural.search_deck(MODEL | {"trim": TRIM}, offset, noise)
    codes = behavioural.search_codes(behavioural.run_deck(deck, tmp_path, "search"))
    assert (codes["coarse"], codes["fine"], codes["half"], codes["cal_rail"]) == (coarse, fine, 1, 0)
    assert codes["vod_after"] == pytest.approx(12 * (residual(coarse, fine) + TRIM["hw"]), abs=0.05e-3)
    assert abs(codes["vod_after"]) <= 12 * FINE_STEP_V / 2


# long records

def pwl_value(deck, name, time):
    """The value of a PWL source of a deck at a time."""
    match = re.search(rf"^{name} \S+ \S+ pwl\(\n((?:\+ .*\n)+?)\+ \)", deck, re.MULTILINE)
    words = " ".join(line[2:] for line in match[1].splitlines()).split()
    points = [(float(words[index].rstrip("n")) * (1e-9 if words[index].endswith("n") else 1), float(words[index + 1]))
              for index in range(0, len(words), 2)]
    return value_at(points, time)


def test_pulse_train_draws_each_pulse_as_alone():
    pulses = [(0.03, 100e-9), (0.02, 50e-9)]
    samples = behavioural.pulse_train(pulses)
    together = behavioural.stimulus.points(pulses)
    assert [time for time, _ in samples] == pytest.approx([time for time, _ in together])
    assert [value for _, value in samples] == pytest.approx([value for _, value in together], abs=1e-12)
    assert max(value for _, value in samples) == pytest.approx(0.03, rel=1e-3)


@pytest.mark.parametrize("pulses", [[(0.03, 100e-9), (0.03, 105e-9)], [(0.0, 100e-9)], [(0.03, 2e-9)],
                                    [(float("nan"), 100e-9)]])
def test_pulse_train_rejects_overlaps_and_empty_pulses(pulses):
    with pytest.raises(ValueError):
        behavioural.pulse_train(pulses)


def test_frame_source_sums_to_each_pulse_with_the_right_sign():
    pulses = {1: 0.03, 2: 0.02, 4: 0.01, 5: 0.025, 7: 0.015}
    text = behavioural.frame_source(pulses, 8)
    names = re.findall(r"^(vgen_p\d+) (\S+) (\S+) pwl", text, re.MULTILINE)
    groups = -(-len(pulses) // behavioural.PULSES_A_SOURCE)
    assert len(names) == groups and names[0][1] == "src_p" and names[-1][2] == "0"
    assert all(low == high for (_, _, low), (_, high, _) in zip(names, names[1:]))
    for frame, amplitude in pulses.items():
        peak = behavioural.frame_peak(frame)
        for side, sign in (("p", 1), ("n", -1)):
            total = sum(pwl_value(text, f"vgen_{side}{index}", peak) for index in range(groups))
            assert total == pytest.approx(behavioural.COMMON_MODE_V + sign * amplitude / 2, abs=1e-6)
    quiet = sum(pwl_value(text, f"vgen_p{index}", behavioural.frame_peak(3)) for index in range(groups))
    assert quiet == pytest.approx(behavioural.COMMON_MODE_V, abs=1e-6)
    with pytest.raises(ValueError):
        behavioural.frame_source({8: 0.03}, 8)


def test_offset_line_takes_a_number_or_a_waveform():
    assert behavioural.offset_line(0.0123) == "voff off 0 0.0123"
    wave = behavioural.offset_line([(0, 1e-3), (1e-6, 2e-3)])
    assert wave.startswith("voff off 0 pwl(") and "1e-06 0.002" in wave
    for bad in ([(1e-9, 0.0)], [(0, 0.0), (0, 1.0)], [(0, float("nan"))], [], float("inf")):
        with pytest.raises(ValueError):
            behavioural.offset_line(bad)


def test_frame_readings_turn_levels_into_decisions():
    values = {"vod_0": 1e-3, "q_0": 0.01, "vod_1": 30e-3, "q_1": 1.79, "vod_2": 0.0, "q_2": 0.9}
    assert behavioural.frame_readings(values, [1, 0]) == ([30e-3, 1e-3], [1, 0])
    with pytest.raises(ValueError):
        behavioural.frame_readings(values, [2])
    with pytest.raises(ValueError):
        behavioural.frame_readings(values, [3])


def test_frame_readings_decide_a_soft_level_by_its_margin_only_near_zero():
    values = {"vod_0": 1e-3, "q_0": 0.01, "vod_1": 12.02e-3, "q_1": 1.1, "vod_2": 11.97e-3, "q_2": 0.7}
    margins = {0: -11e-3, 1: 0.02e-3, 2: -0.03e-3}
    assert behavioural.frame_readings(values, [0, 1, 2], margins=margins)[1] == [0, 1, 0]
    assert behavioural.undecided_frames(values, [0, 1, 2]) == [1, 2]
    # the sign decides, not the level: a level below mid-rail with a positive margin is a flag
    assert behavioural.frame_readings(values, [2], margins={2: 0.03e-3})[1] == [1]
    with pytest.raises(ValueError):
        behavioural.frame_readings(values, [1], margins={1: 5e-3})
    with pytest.raises(ValueError):
        behavioural.frame_readings(values, [1])


def test_settle_frames_and_search_starts(tmp_path):
    assert behavioural.settle_frames(behavioural.RTL) == 1400
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("parameter int VOTES = 3,\n")
    with pytest.raises(ValueError):
        behavioural.settle_frames(rtl)
    assert behavioural.search_starts([900, 400]) == [0, 401, 901]
    for bad in ([-1], [5, 5]):
        with pytest.raises(ValueError):
            behavioural.search_starts(bad)


def test_reset_release_matches_the_controller_loop():
    release = f"{behavioural.RESET_RELEASE_S * 1e9:g}n"
    assert f"pwl(0 0 {release} 0 " in behavioural.CONTROLLER_LOOP


def test_frames_deck_counts_pulses_noise_and_threshold(tmp_path):
    # noise of +1 V flags the empty frame 0 and -1 V hides the pulse of frame 3
    frames = 4
    pulses = {1: 0.03, 3: 0.03}
    deck = behavioural.frames_deck(MODEL, frames, pulses, noise=[1.0, 0.0, 0.0, -1.0])
    values = behavioural.run_deck(deck, tmp_path, "frames")
    outputs, decisions = behavioural.frame_readings(values, range(frames))
    signal = 12 * 60 * 0.03 ** 2 * SIGMA_SQRT_PI / 32e-9
    assert outputs == pytest.approx([0.0, signal, 0.0, signal], rel=0.01, abs=1e-6)
    assert decisions == [1, 1, 0, 0]


def test_frames_deck_applies_its_offset(tmp_path):
    values = behavioural.run_deck(behavioural.frames_deck(MODEL, 2, offset=-1.5e-3), tmp_path, "offset")
    outputs, decisions = behavioural.frame_readings(values, range(2))
    assert outputs == pytest.approx([-12 * 1.5e-3] * 2, rel=0.01)
    assert decisions == [0, 0]


def test_frames_deck_needs_one_noise_value_a_frame():
    with pytest.raises(ValueError):
        behavioural.frames_deck(MODEL, 3, noise=[0.0, 0.0])
    with pytest.raises(ValueError):
        behavioural.frames_deck(MODEL, 0)


def one_vote_build(tmp_path):
    """The controller source with one vote a decision, beside its Icarus build."""
    controller = ROOT / "build" / "rtl" / "jured_ctrl_settled"
    rtl = tmp_path / "jured_ctrl.sv"
    rtl.write_text(re.sub(r"(parameter int VOTES = )\d+", r"\g<1>1", behavioural.RTL.read_text()))
    return rtl, controller


def test_sequence_codes_check_every_search():
    done = behavioural.search_frames()
    good = {"done_frame_1": done, "coarse_1": 60.0, "fine_1": 20.0, "half_1": 1.0, "cal_rail_1": 0.0,
            "done_frame_2": 1001 + done, "coarse_2": 61.0, "fine_2": 3.0, "half_2": 1.0, "cal_rail_2": 0.0}
    searches = behavioural.sequence_codes(good, recal=[1000])
    assert [(search["coarse"], search["fine"], search["done_frame"]) for search in searches] == [
        (60, 20, done), (61, 3, 1001 + done)]
    with pytest.raises(ValueError):
        behavioural.sequence_codes(good | {"done_frame_2": 1000 + done}, recal=[1000])
    with pytest.raises(ValueError):
        behavioural.sequence_codes(good | {"fine_2": 2.5}, recal=[1000])
    with pytest.raises(ValueError):
        behavioural.sequence_codes({key: value for key, value in good.items() if key != "half_2"}, recal=[1000])
    assert behavioural.sequence_codes(good | {"done_frame_1": done + 1396}, wait=1400)[0]["done_frame"] == done + 1396


def test_sequence_deck_rejects_a_recal_inside_a_search(tmp_path):
    rtl, controller = one_vote_build(tmp_path)
    with pytest.raises(ValueError):
        behavioural.sequence_deck(MODEL | {"trim": TRIM}, 400, 0.0, recal=[50], controller=controller, rtl=rtl)
    with pytest.raises(ValueError):
        behavioural.sequence_deck(MODEL | {"trim": TRIM}, 100, 0.0, reads=[150], controller=controller, rtl=rtl)


def test_sequence_deck_retrims_after_recal(tmp_path):
    # off steps from one offset to another after the first search; the second search, started
    # by recal, must find the codes of the new offset
    rtl, controller = one_vote_build(tmp_path)
    done = behavioural.search_frames(rtl)
    recal = done + 4
    frames = recal + 1 + done + 2
    offsets = (-trim_volts(60, 20, 0) + 0.3e-3, -trim_volts(67, 40, 0) + 0.2e-3)
    step = behavioural.frame_start(done + 2) + 4e-9
    wave = [(0.0, offsets[0]), (step, offsets[0]), (step + 1e-9, offsets[1])]
    deck = behavioural.sequence_deck(MODEL | {"trim": TRIM}, frames, wave, recal=[recal],
                                     reads=[done + 1, frames - 1], controller=controller, rtl=rtl)
    values = behavioural.run_deck(deck, tmp_path, "sequence")
    searches = behavioural.sequence_codes(values, recal=[recal], rtl=rtl)
    expected = []
    for offset in offsets:
        def residual(coarse, fine):
            return offset + trim_volts(coarse, fine, 0)
        coarse = search(lambda code, bit: residual(code, 8) > 0, 7, 64)
        fine = search(lambda code, bit: residual(coarse, code) > 0, 6, 32)
        expected.append((coarse, fine, residual(coarse, fine) + TRIM["hw"]))
    assert [(search["coarse"], search["fine"]) for search in searches] == [codes[:2] for codes in expected]
    assert expected[0][:2] != expected[1][:2]
    outputs, decisions = behavioural.frame_readings(values, [done + 1, frames - 1])
    assert outputs[0] == pytest.approx(12 * expected[0][2], abs=0.05e-3)
    assert outputs[1] == pytest.approx(12 * expected[1][2], abs=0.05e-3)
    assert decisions == [0, 0]
