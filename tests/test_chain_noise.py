import importlib.util
import math

import numpy as np
import pytest

import chain_noise
import noise

GAIN = 4e8
WHITE = 1e-16
TEMPERATURE = 300.0
DEVICES = [("xa.xm1", "nfet", ["d", "g", "s", "b"], "sky130_fd_pr__nfet_01v8"),
           ("xb.xr1", "res_high_po", ["p", "n", "b"], "sky130_fd_pr__res_high_po_0p35")]
COMPARATOR = {"cmp_cbd1": 1e-15, "cmp_cbd2": 1e-15, "cmp_cbs5": 1e-15, "cmp_cbd11": 1e-15, "cmp_vgs": 0.9,
              "cmp_vth1": 0.65, "cmp_vth5": 0.75}


def grid():
    decades = math.log10(chain_noise.NOISE_STOP / chain_noise.NOISE_START)
    count = round(decades * chain_noise.POINTS_PER_DECADE) + 1
    return np.logspace(math.log10(chain_noise.NOISE_START), math.log10(chain_noise.NOISE_STOP), count)


def write_vectors(path, freq, vectors):
    lines = [" ".join(["frequency"] + list(vectors))]
    for index, value in enumerate(freq):
        lines.append(" ".join(f"{column:.9e}" for column in [value] + [vector[index] for vector in vectors.values()]))
    path.write_text("\n".join(lines) + "\n")


def make_run(folder, first=3.0, second=1.0, transfer=None):
    """An ideal integrator G/(2 pi f) after a squarer output with white noise: the first device
    makes `first` times WHITE, the resistor `second` times, each referred to the squarer output."""
    freq = grid()
    transfer = GAIN / (2 * np.pi * freq) if transfer is None else transfer
    output = {"onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8": first * WHITE * transfer**2,
              "onoise_r.xb.xr1.x0.rbody": 0.5 * second * WHITE * transfer**2,
              "onoise_r.xb.xr1.x0.rhead": 0.5 * second * WHITE * transfer**2}
    output.update({f"onoise_{name}": np.zeros_like(freq) for name in chain_noise.BENCH_RESISTORS})
    total = sum(output.values())
    write_vectors(folder / f"{chain_noise.DEVICE_FILES}_total.txt", freq, {"onoise_spectrum": total})
    write_vectors(folder / f"{chain_noise.DEVICE_FILES}_0.txt", freq, output)
    write_vectors(folder / chain_noise.TRANSFER, freq, {"hmag": transfer})
    return freq


def values(pulse=0.03, empty=0.01):
    return dict(COMPARATOR, pulse_out=pulse, empty_out=empty)


def test_white_chain_known_answer(tmp_path):
    make_run(tmp_path)
    result = chain_noise.analyse(tmp_path, DEVICES, values(), TEMPERATURE)
    assert result["gain"] == pytest.approx(GAIN, rel=1e-6)
    assert result["s_volts"] == pytest.approx(0.02, rel=1e-12)
    s_vs = 0.02 / GAIN
    cmp_var = (result["cmp_volts"] / GAIN) ** 2
    for window in chain_noise.WINDOWS:
        # white density N referred to the squarer output: N T / 2 in one window
        expected = math.sqrt(4 * WHITE * window / 2 + cmp_var) / s_vs
        assert result["sigma"][window] == pytest.approx(expected, rel=2e-3)
    total = 4 * WHITE * chain_noise.WINDOW / 2 + cmp_var
    first = next(name for name in result["shares"] if name.startswith("xa.xm1"))
    second = next(name for name in result["shares"] if name.startswith("xb.xr1"))
    assert result["shares"][first] == pytest.approx(3 * WHITE * chain_noise.WINDOW / 2 / total, rel=2e-3)
    assert result["shares"][second] == pytest.approx(WHITE * chain_noise.WINDOW / 2 / total, rel=2e-3)
    assert sum(result["shares"].values()) == pytest.approx(1, rel=2e-3)
    assert result["amplitude"] == pytest.approx(noise.amplitude_for_rate(result["sigma"][chain_noise.WINDOW], 1e-3,
                                                                         0.03))


def test_leak_is_divided_out_and_rolloff_kept(tmp_path):
    freq = grid()
    tau = 2e-6
    leaky = GAIN * tau / np.abs(1 + 2j * np.pi * freq * tau)
    ideal = GAIN / (2 * np.pi * freq)
    weight = chain_noise.referral(freq, leaky, GAIN)
    below = freq < 1e5
    assert weight[below] == pytest.approx(1 / leaky[below] ** 2, rel=1e-12)
    slow = ideal / np.abs(1 + 1j * freq / 1e9)
    above = freq > 1e9
    weight = chain_noise.referral(freq, slow, GAIN)
    # above the gain band the weight stays that of the ideal integrator
    assert weight[above] == pytest.approx((2 * np.pi * freq[above] / GAIN) ** 2, rel=1e-12)


def test_integrator_gain_rejects_a_flat_transfer():
    freq = grid()
    assert chain_noise.integrator_gain(freq, GAIN / (2 * np.pi * freq)) == pytest.approx(GAIN)
    with pytest.raises(ValueError):
        chain_noise.integrator_gain(freq, np.full_like(freq, 100.0))


def test_swapped_pulse_and_empty_fail(tmp_path):
    make_run(tmp_path)
    with pytest.raises(ValueError):
        chain_noise.analyse(tmp_path, DEVICES, values(pulse=0.01, empty=0.03), TEMPERATURE)


def test_a_missing_device_fails(tmp_path):
    make_run(tmp_path)
    extra = DEVICES + [("xc.xm2", "pfet", ["d", "g", "s", "b"], "sky130_fd_pr__pfet_01v8")]
    with pytest.raises(ValueError):
        chain_noise.analyse(tmp_path, extra, values(), TEMPERATURE)
    # a source that the list leaves out shows up as a total the devices do not reach
    with pytest.raises(ValueError):
        chain_noise.analyse(tmp_path, DEVICES[:1], values(), TEMPERATURE)


def test_missing_or_garbled_files_fail(tmp_path):
    make_run(tmp_path)
    (tmp_path / chain_noise.TRANSFER).unlink()
    with pytest.raises(FileNotFoundError):
        chain_noise.analyse(tmp_path, DEVICES, values(), TEMPERATURE)
    make_run(tmp_path)
    total = tmp_path / f"{chain_noise.DEVICE_FILES}_total.txt"
    lines = total.read_text().splitlines()
    lines[5] = lines[5].split()[0] + " nan-ish"
    total.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        chain_noise.analyse(tmp_path, DEVICES, values(), TEMPERATURE)
    make_run(tmp_path)
    with pytest.raises(KeyError):
        chain_noise.analyse(tmp_path, DEVICES, {"pulse_out": 0.03, "empty_out": 0.01}, TEMPERATURE)


def test_comparator_estimate_known_answer():
    sigma, parts = chain_noise.comparator_sigma(COMPARATOR, TEMPERATURE)
    kt = noise.BOLTZMANN * TEMPERATURE
    capacitance, gm_id, threshold = 6e-15, 2 / 0.25, 0.75
    variance = 16 * kt / (gm_id * capacitance * threshold) + 2 * kt / capacitance / (gm_id * threshold / 2) ** 2
    assert sigma == pytest.approx(math.sqrt(variance), rel=1e-9)
    assert parts["cx_ff"] == pytest.approx(6.0)
    below = dict(COMPARATOR, cmp_vgs=0.6)
    with pytest.raises(ValueError):
        chain_noise.comparator_sigma(below, TEMPERATURE)


@pytest.mark.parametrize("order", [1, -1])
def test_top_contributors_in_either_order(order):
    shares = dict(list({"xa": 0.5, "xb": 0.2, "xc": 0.1, "xd": 0.15}.items())[::order])
    assert chain_noise.top_contributors(shares) == [("xa", 0.5), ("xb", 0.2), ("xd", 0.15)]
    tied = dict(list({"xb": 0.3, "xa": 0.3, "xc": 0.4}.items())[::order])
    assert chain_noise.top_contributors(tied) == [("xc", 0.4), ("xa", 0.3), ("xb", 0.3)]
    with pytest.raises(ValueError):
        chain_noise.top_contributors({"xa": 1.0, "xb": 0.5})


def test_spectrum_table_round_trip_and_garbled_input(tmp_path):
    path = tmp_path / "chain_noise.txt"
    chain_noise.write_spectrum(path, [1e3, 1e6, 1e9], [4e-10, 1e-12, 2e-15], note=["chain at tt"])
    freq, psd = chain_noise.read_spectrum(path)
    assert list(freq) == pytest.approx([1e3, 1e6, 1e9], rel=1e-6)
    assert list(psd) == pytest.approx([4e-10, 1e-12, 2e-15], rel=1e-6, abs=0)
    for text in ("1e3 4e-10\n1e6\n", "1e3 4e-10\n1e6 x\n", "1e6 4e-10\n1e3 1e-12\n", "1e3 -4e-10\n1e6 1e-12\n",
                 "1e3 4e-10 1\n1e6 1e-12 1\n", "# only a note\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            chain_noise.read_spectrum(path)
    with pytest.raises(FileNotFoundError):
        chain_noise.read_spectrum(tmp_path / "none.txt")


def test_code_nodes_put_the_msb_first():
    assert chain_noise.code_nodes(64, 7).split() == ["vdd"] + ["0"] * 6 + ["0"] + ["vdd"] * 6
    assert chain_noise.code_nodes(1, 3).split() == ["0", "0", "vdd", "vdd", "vdd", "0"]


CELLS = """\
.subckt inner a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XR1 a n1 vss sky130_fd_pr__res_high_po_0p35 l=2
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
.subckt outer x y vss
X1 x mid vss inner
X2 mid y vss inner
.ends
"""


def test_devices_are_flattened_with_their_nodes():
    devices = chain_noise.flat_devices(CELLS, [("Xtop", "outer", ["p", "q", "0"])])
    assert [(path, kind, nodes) for path, kind, nodes, _ in devices] == [
        ("xtop.x1.xm1", "nfet", ["p", "xtop.mid", "0", "0"]),
        ("xtop.x1.xr1", "res_high_po", ["p", "xtop.x1.n1", "0"]),
        ("xtop.x2.xm1", "nfet", ["xtop.mid", "q", "0", "0"]),
        ("xtop.x2.xr1", "res_high_po", ["xtop.mid", "xtop.x2.n1", "0"])]
    assert chain_noise.vector_name(devices[0]) == "onoise.m.xtop.x1.xm1.msky130_fd_pr__nfet_01v8"
    with pytest.raises(ValueError):
        chain_noise.flat_devices(CELLS.replace("sky130_fd_pr__cap_mim_m3_1", "unknown_device"),
                                 [("Xtop", "outer", ["p", "q", "0"])])


def test_deck_covers_the_stated_band_and_every_device():
    text, devices = chain_noise.deck([".include header"], 1.8, CELLS + ".subckt jured_sq " + "a " * 16 + "\n.ends\n"
                                     + "".join(f".subckt {cell} {'a ' * count}\n.ends\n" for cell, count in (
                                         ("jured_bias", 11), ("jured_cdac", 20), ("jured_dac", 19),
                                         ("jured_int", 14), ("jured_cmp", 10), ("sky130_fd_sc_hd__inv_2", 6))))
    line = next(line for line in text.splitlines() if line.startswith("noise "))
    assert [float(word) for word in line.split()[-3:-1]] == [chain_noise.NOISE_START, chain_noise.NOISE_STOP]
    assert "v(o_p,o_n)" in line
    assert devices == []
    assert "lhp o_p vref 1e9" in text


def test_bench_prints_every_figure():
    spec = importlib.util.spec_from_file_location("noise_bench", chain_noise.Path(__file__).resolve().parents[1]
                                                  / "benches/noise_bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    result = {"s_volts": 0.0287, "s_vs": 7.5e-11, "gain": 3.8e8, "empty_s": 4.1, "cmp_volts": 1.4e-3,
              "cmp_parts": {"cx_ff": 6.3, "gm_id": 7.7, "vt": 0.75}, "amplitude": 0.091,
              "sigma": {8e-9: 0.4, 16e-9: 0.8, 32e-9: 1.5}, "shares": {"xa": 0.4, "xb": 0.2, "xc": 0.3, "xd": 0.1}}
    lines, figures = bench.report(result, "tt", "extracted squarer")
    assert figures["sigma_32ns_s"] == 1.5 and figures["sigma_8ns_s"] == 0.4
    assert [figures[f"top{rank}_pct"] for rank in (1, 2, 3)] == pytest.approx([40, 30, 20])
    assert figures["amp_1e3_mvp"] == pytest.approx(91)
    assert all(".noise estimate from 1 kHz" in line for line in lines if line.startswith(("window", "contributor")))
