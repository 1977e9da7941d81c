import math

import pytest

import trim

def threshold(limit):
    return lambda code: code > limit


@pytest.mark.parametrize("limit, expected", [(37, 37), (100, 100), (0, 0), (-1, 0), (127, 127), (500, 127)])
def test_search_ends_on_the_last_code_that_reads_low(limit, expected):
    assert trim.search(threshold(limit), 7) == expected


def test_search_with_the_sense_swapped_ends_elsewhere():
    # a reversed comparator walks to the other end, which the known answer above would catch
    assert trim.search(lambda code: code <= 37, 7) == 127


def test_replay_follows_the_printed_trials():
    limit = 21
    trials = {}
    code = 32
    for bit in range(5, -1, -1):
        trials[f"try_fc{bit}"] = 1.0 if code > limit else -1.0
        if code > limit:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    assert trim.replay(trials, 6, "fc") == limit
    trials["try_fc5"] = -trials["try_fc5"]
    assert trim.replay(trials, 6, "fc") != limit


def test_readings_and_need():
    log = "i_c64 = 1.5e-06\nnoise line\nrd_mid = 4.0e+04\ngint_plus           =  1.1e-02\ntwice = 1\ntwice = 2\n"
    values = trim.readings(log)
    assert trim.need(values, ["i_c64", "rd_mid", "gint_plus"]) == [1.5e-6, 4.0e4, 1.1e-2]
    with pytest.raises(ValueError):
        trim.need(values, ["missing"])
    with pytest.raises(ValueError):
        trim.need(values, ["twice"])
    with pytest.raises(ValueError):
        trim.need(trim.readings("bad = inf\n"), ["bad"])


def test_binary_weights_pass_and_a_clipped_sweep_fails():
    trim.check_weights([1.0, 2.0, 4.1, 7.9, 16.2, 31.0, 64.5])
    with pytest.raises(ValueError):
        trim.check_weights([1.0, 2.0, 4.0, 8.0, 16.0, 17.0, 17.5])
    with pytest.raises(ValueError):
        trim.check_weights([1.0, -2.0, 4.0])
    with pytest.raises(ValueError):
        trim.check_weights([1.0, 4.0, 8.0])


def test_agree_within_two_percent_either_way():
    assert trim.agree(1.01, 1.0)
    assert trim.agree(1.0, 1.01)
    assert not trim.agree(1.05, 1.0)
    assert not trim.agree(1.0, 1.05)
    assert trim.agree(0.01, -0.005)


def synthetic(offset_na=1000.0, unit_na=10.0, fine_na=0.5, end_coarse=60, end_fine=20, resid_na=2.0):
    """A sample whose readings follow from a linear trim: offset plus coarse and fine currents."""
    nano = 1e-9
    sample = {"rd_mid": 40e3, "gint_plus": 11e-3, "gint_minus": -11e-3}

    def coarse(code):
        return (offset_na + (code - 63.5) * unit_na) * nano

    sample["i_c63"], sample["i_c64"] = coarse(63), coarse(64)
    for code in [0, 1, 2, 4, 8, 16, 32, 127]:
        sample[f"i_c{code}"] = coarse(code)
    for code in [0, 1, 2, 4, 8, 16, 32]:
        sample[f"i_f{code}"] = coarse(64) + (code - 31) * fine_na * nano
    sample["i_half"] = sample["i_f0"] + fine_na / 2 * nano
    sample["i_final"] = resid_na * nano
    sample["final_vod"] = resid_na * nano * 40e3
    sample["end_coarse"], sample["end_fine"] = end_coarse, end_fine
    for stage, bits, end in (("cc", 7, end_coarse), ("fc", 6, end_fine)):
        code = 1 << (bits - 1)
        for bit in range(bits - 1, -1, -1):
            high = code > end
            sample[f"try_{stage}{bit}"] = 1.0 if high else -1.0
            if high:
                code &= ~(1 << bit)
            if bit:
                code |= 1 << (bit - 1)
    for name in ("mid", "clow", "chigh", "final"):
        sample[f"{name}_vcm"], sample[f"{name}_vc"] = 0.004, 0.85
    sample["tone_on"], sample["tone_off"] = 0.13, 0.0
    sample["i_other"], sample["gother_plus"], sample["gother_minus"] = 3 * resid_na * nano, 10e-3, -10e-3
    return sample, 0.030


def test_figures_scale_current_to_s():
    sample, s_volts = synthetic()
    out = trim.figures(sample, s_volts, -40.0, 85.0)
    per_amp = 40e3 * 11.0 / 0.030
    assert out["gint"] == pytest.approx(11.0)
    assert out["offset_s"] == pytest.approx(1000e-9 * per_amp)
    assert out["coarse_w0_s"] == pytest.approx(10e-9 * per_amp)
    assert out["coarse_w6_s"] == pytest.approx(640e-9 * per_amp)
    assert out["fine_step_s"] == pytest.approx(0.5e-9 * per_amp)
    assert out["step_ratio"] == pytest.approx(20.0)
    assert out["half_step"] == pytest.approx(0.5)
    assert out["resid_steps"] == pytest.approx(4.0)
    assert out["resid_s"] == pytest.approx(2e-9 * per_amp)
    assert out["coarse_low_s"] == pytest.approx(-63.5 * 10e-9 * per_amp)
    assert out["gain_db"] == pytest.approx(20 * math.log10(0.13 / 0.05))
    # the other temperature reads 3x the current at 10/11 of the gain, 125 K away
    other = 3 * 2e-9 * 40e3 * 10.0 / 0.030
    assert out["drift_s_per_k"] == pytest.approx((other - out["resid_s"]) / 125.0)


@pytest.mark.parametrize("factor", [2.0, -1.0])
def test_figures_supply_drift_takes_its_sign_from_the_readings(factor):
    sample, s_volts = synthetic()
    sample["i_supply"] = factor * 2e-9
    sample["i_both"] = 5 * 2e-9
    out = trim.figures(sample, s_volts, -40.0, 85.0, 1.62, 1.98)
    per_amp = 40e3 * 11.0 / 0.030
    assert out["resid_supply_s"] == pytest.approx(factor * 2e-9 * per_amp)
    slope = (factor - 1) * 2e-9 * per_amp / 0.36
    assert out["drift_s_per_v"] == pytest.approx(slope)
    assert out["allowed_dv_mv"] == pytest.approx(1000 * 0.5 * 0.5e-9 * per_amp / abs(slope))
    # the hot reading at the high supply goes through the hot gain, 10 against 11
    assert out["resid_both_s"] == pytest.approx(5 * 2e-9 * 40e3 * 10.0 / 0.030)


def test_figures_fail_without_the_supply_reading():
    sample, s_volts = synthetic()
    sample["i_both"] = 2e-9
    with pytest.raises(ValueError):
        trim.figures(sample, s_volts, -40.0, 85.0, 1.62, 1.98)


def test_figures_fail_when_end_codes_do_not_follow_the_trials():
    sample, s_volts = synthetic()
    sample["end_coarse"] = 61
    with pytest.raises(ValueError):
        trim.figures(sample, s_volts, -40.0, None)


def test_figures_fail_when_voltage_and_current_disagree():
    sample, s_volts = synthetic()
    sample["final_vod"] *= 2
    with pytest.raises(ValueError):
        trim.figures(sample, s_volts, -40.0, None)


def test_figures_fail_on_a_missing_reading():
    sample, s_volts = synthetic()
    del sample["i_c8"]
    with pytest.raises(ValueError):
        trim.figures(sample, s_volts, -40.0, None)


def bent(linear, bend):
    single = [weight - bend * weight**2 for weight in linear]
    total = sum(linear)
    return single, total - bend * total**2


@pytest.mark.parametrize("bend", [2e-4, -2e-4, 0.0])
def test_coarse_fit_recovers_a_known_bend(bend):
    linear = [8.0 * 2**bit for bit in range(7)]
    linear[6] *= 0.97
    single, full = bent(linear, bend)
    fitted, weights = trim.coarse_fit(single, full)
    assert fitted == pytest.approx(bend, abs=1e-8)
    assert weights == pytest.approx(linear, rel=1e-6)
    # code 55 on the bent curve, against the plain sum of its bits
    expected = sum(linear[bit] for bit in (0, 1, 2, 4, 5))
    assert trim.coarse_output(weights, fitted, 55) == pytest.approx(expected - bend * expected**2, rel=1e-6)


def test_coarse_fit_bend_sign_follows_the_full_scale():
    linear = [8.0 * 2**bit for bit in range(7)]
    single = linear
    compressed = trim.coarse_fit(single, sum(linear) * 0.95)[0]
    expanded = trim.coarse_fit(single, sum(linear) * 1.05)[0]
    assert compressed > 0 > expanded


@pytest.mark.parametrize("weights, full", [([8.0, -16.0, 32.0], 56.0), ([8.0, 16.0, 32.0], 0.0),
                                           ([8.0, 16.0, 32.0], 1e6), ([8.0], 8.0)])
def test_coarse_fit_rejects_what_no_bend_explains(weights, full):
    with pytest.raises(ValueError):
        trim.coarse_fit(weights, full)


def test_noise_record_needs_the_full_band(tmp_path):
    table = tmp_path / "spectrum.txt"
    table.write_text("".join(f"{freq:g} 1e-16\n" for freq in (1e4, 1e6, 1e8, 1e11)))
    with pytest.raises(ValueError):
        trim.noise_record(table, 10.0, 100, 1)
    with pytest.raises(OSError):
        trim.noise_record(tmp_path / "missing.txt", 10.0, 100, 1)


def test_model_parameters_reproduce_the_transistor_readings():
    rd, bend_a = 42e3, 1.5e4
    linear = [2e-7 * 2**bit for bit in range(7)]
    fine = [5e-9 * 2**bit for bit in range(6)]
    offset_a = 3.3e-6

    def current(coarse, fine_code, half):
        # transistor short-circuit current at a code; zero trim sits between coarse 63 and 64
        return (offset_a + trim.coarse_output(linear, bend_a, coarse) - trim.coarse_output(linear, bend_a, 64)
                + sum(weight for bit, weight in enumerate(fine) if fine_code >> bit & 1)
                - sum(weight for bit, weight in enumerate(fine) if 31 >> bit & 1) + half * 2.5e-9)

    sample = {"rd_mid": rd, "gint_plus": 0.006, "gint_minus": -0.006, "tone_on": 0.1, "tone_off": 0.0,
              "i_c63": current(64, 31, 0) - 1e-12, "i_c64": current(64, 31, 0) + 1e-12,
              "i_c0": current(0, 31, 0), "i_f0": current(64, 0, 0), "i_half": current(64, 0, 1),
              f"i_c{2 ** 7 - 1}": current(127, 31, 0), "end_coarse": 50.0, "c_up": 51.0, "c_down": 49.0,
              "i_cend": current(50, 31, 0), "i_cup": current(51, 31, 0), "i_cdown": current(49, 31, 0)}
    sample |= {f"i_c{1 << bit}": current(1 << bit, 31, 0) for bit in range(7)}
    sample |= {f"i_f{1 << bit}": current(64, 1 << bit, 0) for bit in range(6)}
    offset, params, misfit = trim.model_parameters(sample)
    stage = params["trim"]

    def model(coarse, fine_code, half):
        total = sum(stage[f"cw{bit}"] for bit in range(7) if coarse >> bit & 1)
        return (offset + stage["base"] + total - stage["bend"] * total**2 + half * stage["hw"]
                + sum(stage[f"fw{bit}"] for bit in range(6) if fine_code >> bit & 1))

    assert offset == pytest.approx(offset_a * rd, rel=1e-6)
    for codes in ((50, 31, 0), (52, 7, 1), (20, 63, 0), (64, 31, 0)):
        assert model(*codes) == pytest.approx(current(*codes) * rd, abs=1e-6)
    assert misfit == pytest.approx(0, abs=1e-6)
    assert params["integrator"]["gain"] == pytest.approx(6.0)
    assert params["squarer"]["k"] == pytest.approx(40.0)


START_LOG = """Circuit: * jured trim sample, starting point
vdd = 1.6200000000e+00
vmp#branch = 4.0e-06
m.xsq.x1.msky130_fd_pr__nfet_01v8#body = 1.0e-11
out_p = 9.0348965954e-01
xsq.xcore.dn = 2.5e-01
"""


def test_nodeset_takes_node_voltages_but_driven_nodes_and_branches():
    cards = trim.nodeset(START_LOG, {"vdd"}, per_line=1, least=2)
    assert cards == [".nodeset v(out_p)=0.90348966", ".nodeset v(xsq.xcore.dn)=0.25"]


@pytest.mark.parametrize("log", [START_LOG.replace("2.5e-01", "nan"), "vdd = 1.62\nout_p = 0.9\n"])
def test_nodeset_fails_on_a_garbled_or_short_operating_point(log):
    with pytest.raises(ValueError):
        trim.nodeset(log, {"vdd"}, least=2)


def test_driven_nodes_are_the_grounded_sources():
    text = "vsup vdd 0 1.8\nvmp out_p mp 0\nBc0 c0 0 V = 1\nrsp srcp in_p 50\nvref vrs 0 0.9\n"
    assert trim.driven_nodes(text) == {"vdd", "c0", "vrs"}


def test_gain_only_sets_the_flag_inside_the_control_block():
    deck = "* t\nv1 a 0 1\n.control\nop\n.endc\n.end"
    assert trim.gain_only(deck).split("\n")[3:5] == ["set sqgain_gain_only", "op"]
    with pytest.raises(ValueError):
        trim.gain_only("* no control\n.end")
    with pytest.raises(ValueError):
        trim.gain_only(deck + "\n.control\n.endc")
