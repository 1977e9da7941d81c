import math

import numpy as np
import pytest

import noise

KT = noise.BOLTZMANN * 300


def rc_psd(freq, sigma, tau):
    return 4 * sigma**2 * tau / (1 + (2 * np.pi * freq * tau) ** 2)


def test_white_noise_integrates_to_half_psd_times_window():
    freq = np.linspace(0, 200e9, 400001)
    density = 1e-16
    variance = noise.window_variance(freq, np.full_like(freq, density), 32e-9)
    # one-sided white PSD N over a window T gives N*T/2
    # approx also accepts anything within 1e-12, so these tiny figures compare with abs=0
    assert variance == pytest.approx(density * 32e-9 / 2, rel=0.01, abs=0)


def test_numeric_matches_closed_form_for_rc_noise():
    sigma, tau, window = 45e-6, 41e-9, 32e-9
    freq = np.concatenate([[0], np.logspace(0, 11, 20001)])
    numeric = noise.window_variance(freq, rc_psd(freq, sigma, tau), window)
    assert numeric == pytest.approx(noise.lorentzian_window_variance(sigma, tau, window), rel=1e-3, abs=0)


def test_gate_bias_hand_case():
    # one gate: RB's kT/C on 2 pF with a 41 ns time constant, through 1.8 mS, over 32 ns,
    # against 4.2 fC of squared signal
    sigma = math.sqrt(KT / 2e-12)
    assert sigma == pytest.approx(45.5e-6, rel=0.01)
    charge = 1.8e-3 * math.sqrt(noise.lorentzian_window_variance(sigma, 41e-9, 32e-9))
    hand = 1.8e-3 * sigma * 32e-9
    assert hand == pytest.approx(2.62e-15, rel=0.01, abs=0)
    # the noise decorrelates a little within the window, so the weighted figure is just under the hand one
    assert 0.85 * hand < charge < hand
    assert charge / 4.2e-15 == pytest.approx(0.55, abs=0.03)


def test_window_much_shorter_than_tau_tends_to_sigma_times_window():
    sigma, window = 1e-3, 1e-9
    assert math.sqrt(noise.lorentzian_window_variance(sigma, 1e-3, window)) == pytest.approx(sigma * window, rel=1e-3, abs=0)


def test_error_rates_sides():
    false_flag, miss = noise.error_rates(signal=1.0, threshold=0.4, residual=0.0, sigma=0.1)
    assert false_flag == pytest.approx(noise.gaussian_tail(4.0))
    assert miss == pytest.approx(noise.gaussian_tail(6.0))
    # a positive residual raises false flags and lowers misses, never the other way round
    up_false, up_miss = noise.error_rates(1.0, 0.4, 0.1, 0.1)
    assert up_false > false_flag and up_miss < miss


def test_error_rates_reject_zero_sigma():
    with pytest.raises(ValueError):
        noise.error_rates(1.0, 0.4, 0.0, 0.0)


@pytest.mark.parametrize("freq, psd", [
    ([0, 1e9], [1e-16]),
    ([1e9, 0], [1e-16, 1e-16]),
    ([0, 1e9], [1e-16, float("nan")]),
    ([0, 1e9], [1e-16, -1e-16]),
])
def test_garbled_spectra_fail(freq, psd):
    with pytest.raises(ValueError):
        noise.window_variance(freq, psd, 32e-9)


def test_noise_table_reads_density_and_squares_it(tmp_path):
    table = tmp_path / "onoise.txt"
    table.write_text("1e3 2e-8\n1e6 1e-8\n")
    freq, psd = noise.read_noise_table(table)
    assert list(freq) == [1e3, 1e6]
    assert psd[0] == pytest.approx(4e-16, rel=1e-6, abs=0)


def test_noise_table_garbled_or_missing_fails(tmp_path):
    table = tmp_path / "bad.txt"
    table.write_text("1e3 2e-8\n1e6 abc\n")
    with pytest.raises(ValueError):
        noise.read_noise_table(table)
    with pytest.raises(FileNotFoundError):
        noise.read_noise_table(tmp_path / "absent.txt")


WINDOW = 32e-9


def test_flat_spectrum_split_at_a_known_frequency():
    freq = np.concatenate([np.logspace(3, 8, 5001), np.linspace(1.001e8, 2e11, 400001)])
    density = 1e-16
    psd = np.full_like(freq, density)
    split = 1.234e6
    below, above = noise.split_window_variance(freq, psd, WINDOW, split)
    # below 1/T the window passes white noise at T^2, so the low band is N T^2 (split - start)
    assert below == pytest.approx(density * WINDOW**2 * (split - 1e3), rel=2e-3, abs=0)
    # the whole band from zero is N T / 2; what lies below the split is the low band plus 1 kHz
    assert above == pytest.approx(density * WINDOW / 2 - density * WINDOW**2 * split, rel=1e-2, abs=0)
    assert below + above == pytest.approx(noise.window_variance(freq, psd, WINDOW), rel=1e-4, abs=0)


def test_one_over_f_band_integrates_to_a_logarithm():
    freq = np.logspace(3, 9, 241)
    psd = 1e-12 * 1e3 / freq
    variance = noise.band_window_variance(freq, psd, WINDOW, 1e3, 20.3e3)
    # far below 1/T the window is flat at T^2: N f0 T^2 ln(f2 / f1)
    assert variance == pytest.approx(1e-12 * 1e3 * WINDOW**2 * math.log(20.3), rel=1e-3, abs=0)


@pytest.mark.parametrize("low, high", [(2e4, 1e4), (1e4, 1e4), (1e2, 1e4), (1e3, 1e10)])
def test_band_outside_or_reversed_fails(low, high):
    freq = np.logspace(3, 9, 61)
    with pytest.raises(ValueError):
        noise.band_window_variance(freq, np.full_like(freq, 1e-16), WINDOW, low, high)


def test_white_noise_behind_a_pole():
    density = 4e-14
    assert noise.white_window_variance(density, WINDOW) == pytest.approx(density * WINDOW / 2, rel=1e-6, abs=0)
    tau = 3e-9
    freq = np.concatenate([[0], np.logspace(0, 12, 40001)])
    numeric = noise.window_variance(freq, density / (1 + (2 * np.pi * freq * tau) ** 2), WINDOW)
    assert noise.white_window_variance(density, WINDOW, tau) == pytest.approx(numeric, rel=1e-3, abs=0)
    # a pole at a tenth of the window takes about a tenth off the variance
    assert noise.white_window_variance(density, WINDOW, WINDOW / 10) == pytest.approx(0.9 * density * WINDOW / 2, rel=1e-3, abs=0)
    with pytest.raises(ValueError):
        noise.white_window_variance(-density, WINDOW)


def test_channel_noise_hand_case():
    # 4 k T gamma (1 mS + 2 mS) at 300 K and gamma 2/3
    assert noise.channel_noise_density([1e-3, 2e-3], 300, 2 / 3) == pytest.approx(3.3136e-23, rel=1e-4, abs=0)
    for bad in ([], [1e-3, 0.0], [-1e-3]):
        with pytest.raises(ValueError):
            noise.channel_noise_density(bad, 300, 2 / 3)


@pytest.mark.parametrize("order", [1, -1])
def test_unlinked_gate_alone_gives_its_own_kt_over_c(order):
    # with no link and one device off, the current is gm times one gate's kT/C noise
    resistance, capacitance = 20e3, 2e-12
    gm = [1.5e-3, 0.0][::order]
    single = noise.lorentzian_window_variance(math.sqrt(noise.BOLTZMANN * 300 / capacitance),
                                              resistance * capacitance, WINDOW)
    variance = noise.linked_gates_window_variance(resistance, capacitance, 0.0, *gm, 300, WINDOW)
    assert variance == pytest.approx(1.5e-3**2 * single, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_link_shares_only_part_of_the_gate_noise(order):
    resistance, capacitance, kt = 20e3, 2e-12, noise.BOLTZMANN * 300
    gm = [1.2e-3, 1.4e-3][::order]
    variance = noise.linked_gates_window_variance(resistance, capacitance, capacitance, *gm, 300, WINDOW)
    # difference: 2kT/3C at 3RC through the mean gm; common: kT/2C at RC through the gm difference
    difference = noise.lorentzian_window_variance(math.sqrt(2 * kt / (3 * capacitance)), 3 * resistance * capacitance, WINDOW)
    common = noise.lorentzian_window_variance(math.sqrt(kt / (2 * capacitance)), resistance * capacitance, WINDOW)
    assert variance == pytest.approx(1.3e-3**2 * difference + 0.2e-3**2 * common, rel=1e-9, abs=0)
    unlinked = noise.linked_gates_window_variance(resistance, capacitance, 0.0, *gm, 300, WINDOW)
    assert 0.3 * unlinked < variance < 0.5 * unlinked
    with pytest.raises(ValueError):
        noise.linked_gates_window_variance(resistance, 0.0, capacitance, *gm, 300, WINDOW)


def test_amplitude_for_both_rates():
    amplitude = noise.amplitude_for_rate(0.5, 1e-3, 30e-3)
    # threshold at 3.09 sigma, signal at 6.18 sigma = 3.09 S, so 30 mVp sqrt(3.09)
    assert amplitude == pytest.approx(30e-3 * math.sqrt(3.0902), rel=1e-4, abs=0)
    threshold = 3.0902 * 0.5
    false_flag, miss = noise.error_rates((amplitude / 30e-3) ** 2, threshold, 0.0, 0.5)
    assert false_flag == pytest.approx(1e-3, rel=1e-3, abs=0)
    assert miss == pytest.approx(1e-3, rel=1e-3, abs=0)
    for sigma, rate in ((0.0, 1e-3), (0.5, 0.0), (0.5, 0.6)):
        with pytest.raises(ValueError):
            noise.amplitude_for_rate(sigma, rate, 30e-3)


def test_band_edge_between_points_follows_a_power_law():
    # 1/f tabulated only at 1 kHz and 100 kHz: at 10 kHz the density is a tenth, not 0.91 as a
    # straight line would give
    variance = noise.band_window_variance([1e3, 1e5], [1e-12, 1e-14], WINDOW, 1e4, 1.001e4)
    assert variance == pytest.approx(1e-13 * WINDOW**2 * 10, rel=1e-3, abs=0)


def flat_table(level, low=1e3, high=1e10):
    freq = np.logspace(np.log10(low), np.log10(high), 281)
    return freq, np.full_like(freq, level)


def test_record_of_white_noise_has_the_window_variance():
    level = 1e-16
    window, frame = 32e-9, 56e-9
    freq, psd = flat_table(level)
    slow, fast = noise.window_noise_record(freq, psd, window, frame, 2**16, np.random.default_rng(1))
    expected_fast = noise.band_window_variance(freq, psd, window, 0.5 / frame, freq[-1]) / window**2
    expected_slow = noise.band_window_variance(freq, psd, window, freq[0], 0.5 / frame) / window**2
    assert np.var(fast) == pytest.approx(expected_fast, rel=0.03)
    assert np.var(slow) == pytest.approx(expected_slow, rel=0.03)
    # white noise in a 32 ns window: variance of the mean is S/(2T)
    assert np.var(slow) + np.var(fast) == pytest.approx(level / (2 * window), rel=0.05)


def test_slow_part_is_correlated_and_fast_part_is_not():
    freq = np.logspace(3, 10, 281)
    psd = np.where(freq < 1e5, 1e-10 / freq, 1e-19)
    slow, fast = noise.window_noise_record(freq, psd, 32e-9, 56e-9, 4096, np.random.default_rng(2))
    slow_lag = np.corrcoef(slow[:-1], slow[1:])[0, 1]
    fast_lag = np.corrcoef(fast[:-1], fast[1:])[0, 1]
    assert slow_lag > 0.9
    assert abs(fast_lag) < 0.1


def test_record_repeats_with_its_seed_only():
    freq, psd = flat_table(1e-16)
    first = noise.window_noise_record(freq, psd, 32e-9, 56e-9, 100, np.random.default_rng(7))
    again = noise.window_noise_record(freq, psd, 32e-9, 56e-9, 100, np.random.default_rng(7))
    other = noise.window_noise_record(freq, psd, 32e-9, 56e-9, 100, np.random.default_rng(8))
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[0], other[0])


def test_nothing_is_drawn_below_the_table():
    freq = np.logspace(6, 10, 161)
    psd = np.where(freq < 2e6, 1e-12, 0.0)
    slow, fast = noise.window_noise_record(freq, psd, 32e-9, 56e-9, 2**14, np.random.default_rng(3), length=2**14)
    expected = noise.band_window_variance(freq, psd, 32e-9, freq[0], 0.5 / 56e-9) / (32e-9) ** 2
    assert np.var(slow) == pytest.approx(expected, rel=0.25)
    assert np.all(fast == 0)


@pytest.mark.parametrize("window, frame, frames", [(0, 56e-9, 10), (60e-9, 56e-9, 10), (32e-9, 56e-9, 0),
                                                   (32e-9, 56e-9, 2**17)])
def test_record_rejects_bad_timing(window, frame, frames):
    freq, psd = flat_table(1e-16)
    with pytest.raises(ValueError):
        noise.window_noise_record(freq, psd, window, frame, frames, np.random.default_rng(1))


def test_record_rejects_a_garbled_table():
    freq, psd = flat_table(1e-16)
    with pytest.raises(ValueError):
        noise.window_noise_record(freq[::-1], psd, 32e-9, 56e-9, 10, np.random.default_rng(1))
    with pytest.raises(ValueError):
        noise.window_noise_record(freq, -psd, 32e-9, 56e-9, 10, np.random.default_rng(1))
