"""Window-weighted noise and detection statistics of the integrate-and-dump."""
import math
from statistics import NormalDist

import numpy as np

BOLTZMANN = 1.380649e-23


def window_gain_squared(freq, window):
    """|H(f)|^2 of integration over a window of length T: (T sinc(fT))^2, in s^2."""
    freq = np.asarray(freq, dtype=float)
    return (window * np.sinc(freq * window)) ** 2


def window_variance(freq, psd, window):
    """Variance (V^2 s^2) of the integral over one window of a noise with one-sided PSD psd (V^2/Hz)."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise ValueError("frequency and PSD must be equal-length vectors of two or more points")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("PSD must be finite and non-negative")
    if np.any(np.diff(freq) <= 0) or freq[0] < 0:
        raise ValueError("frequencies must rise from zero or above")
    return float(np.trapezoid(psd * window_gain_squared(freq, window), freq))


def lorentzian_window_variance(sigma, tau, window):
    """The same for a first-order (RC) noise of rms sigma and time constant tau, in closed form."""
    ratio = window / tau
    return 2 * sigma**2 * tau**2 * (ratio - 1 + math.exp(-ratio))


def band_window_variance(freq, psd, window, low, high):
    """Window variance of the part of a tabulated spectrum between low and high (Hz).

    The density at a band edge that falls between points is interpolated in log-log, since the
    spectra are on a logarithmic grid.
    """
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if not low < high:
        raise ValueError(f"band {low:g} to {high:g} Hz is empty")
    if low < freq[0] or high > freq[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz reaches outside the spectrum, "
                         f"{freq[0]:g} to {freq[-1]:g} Hz")
    inside = (freq > low) & (freq < high)
    edges = [low, high]
    if low > 0 and np.all(freq > 0) and np.all(psd > 0):
        edge_psd = np.exp(np.interp(np.log(edges), np.log(freq), np.log(psd)))
    else:
        edge_psd = np.interp(edges, freq, psd)
    band_freq = np.concatenate([[low], freq[inside], [high]])
    band_psd = np.concatenate([[edge_psd[0]], psd[inside], [edge_psd[1]]])
    return window_variance(band_freq, band_psd, window)


def split_window_variance(freq, psd, window, split):
    """Window variance below and above split, over the whole tabulated band."""
    return (band_window_variance(freq, psd, window, freq[0], split),
            band_window_variance(freq, psd, window, split, freq[-1]))


def white_window_variance(density, window, tau=0.0):
    """Window variance of white noise of one-sided density (V^2/Hz) behind a first-order pole."""
    if density < 0 or tau < 0:
        raise ValueError("density and time constant must not be negative")
    if tau == 0:
        return density * window / 2
    return lorentzian_window_variance(math.sqrt(density / (4 * tau)), tau, window)


def channel_noise_density(transconductances, temperature, gamma):
    """Drain current noise 4 k T gamma gm summed over independent devices (A^2/Hz)."""
    if not transconductances or any(gm <= 0 for gm in transconductances):
        raise ValueError("need one or more positive transconductances")
    return 4 * BOLTZMANN * temperature * gamma * sum(transconductances)


def linked_gates_window_variance(resistance, capacitance, link, gm_first, gm_second, temperature, window):
    """Window variance (A^2 s^2) of the differential current that two gates' bias resistors leave.

    Each gate has its own bias resistor and capacitance to ground, and a link capacitor joins the
    two. The output current gm1 v1 - gm2 v2 splits into the mean gm times the gates' difference,
    which sees the link twice (kT over C + 2 Clink), and the gm difference times their mean
    (kT over 2C), which the link does not touch.
    """
    if min(resistance, capacitance, temperature) <= 0 or link < 0:
        raise ValueError("gate network values must be positive")
    kt = BOLTZMANN * temperature
    difference_c = capacitance + 2 * link
    difference = lorentzian_window_variance(math.sqrt(2 * kt / difference_c), resistance * difference_c, window)
    common = lorentzian_window_variance(math.sqrt(kt / (2 * capacitance)), resistance * capacitance, window)
    return ((gm_first + gm_second) / 2) ** 2 * difference + (gm_first - gm_second) ** 2 * common


def gaussian_tail(x):
    """Probability that a unit normal exceeds x."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def error_rates(signal, threshold, residual, sigma):
    """False-flag rate of an empty window and miss rate of a pulse, all in the same unit."""
    if sigma <= 0:
        raise ValueError("noise sigma must be positive")
    false_flag = gaussian_tail((threshold - residual) / sigma)
    miss = gaussian_tail((signal + residual - threshold) / sigma)
    return false_flag, miss


def amplitude_for_rate(sigma, rate, amplitude):
    """Amplitude at which both error rates equal rate, with noise sigma in units of the signal
    at amplitude.

    The threshold sits at z sigma for the false flags and the signal must reach 2 z sigma for the
    misses. The integrated signal goes as the amplitude squared.
    """
    if sigma <= 0 or not 0 < rate < 0.5:
        raise ValueError("need a positive sigma and a rate between 0 and 0.5")
    z = NormalDist().inv_cdf(1 - rate)
    return amplitude * math.sqrt(2 * z * sigma)


def read_noise_table(path):
    """A two-column table (frequency in Hz, output noise density in V/sqrt(Hz)) as written by wrdata."""
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words or words[0].startswith(("#", "*")):
                continue
            try:
                values = [float(word) for word in words]
            except ValueError as error:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from error
            if len(values) < 2:
                raise ValueError(f"{path}:{number}: needs frequency and density")
            rows.append(values[:2])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    data = np.array(rows)
    return data[:, 0], data[:, 1] ** 2


def log_interpolated_psd(freq, psd, at):
    """The tabulated density at the frequencies `at`, interpolated in log-log (the .noise grid is
    logarithmic); zero outside the table."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    at = np.asarray(at, dtype=float)
    inside = (at >= freq[0]) & (at <= freq[-1])
    out = np.zeros_like(at)
    if np.any(inside):
        positive = np.maximum(psd, 1e-300)
        out[inside] = np.exp(np.interp(np.log(at[inside]), np.log(freq), np.log(positive)))
    return out


def window_noise_record(freq, psd, window, frame, frames, rng, length=2**16):
    """Per-frame noise of a window mean: the mean over each `window` (s) of a Gaussian noise with
    the one-sided density psd (V^2/Hz), one value a frame of `frame` seconds, for `frames` frames.

    Below half the frame rate the record is correlated from frame to frame (the 1/f noise and the
    slower part of the white noise): it is synthesised on a grid of `length` frames with each bin
    weighted by the window's sinc^2, so its lowest frequency is 1/(length*frame) and nothing below
    the table's first point is drawn. Above
    half the frame rate the windows are taken as independent, with the variance that part leaves
    in one window. Returns (slow, fast), each an array of `frames` values in V.
    """
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise ValueError("frequency and PSD must be equal-length vectors of two or more points")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0) or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("PSD must be finite and non-negative on rising positive frequencies")
    if not 0 < window <= frame:
        raise ValueError(f"window {window:g} s must be positive and no longer than the frame {frame:g} s")
    if not 0 < frames <= length:
        raise ValueError(f"{frames} frames do not fit a record of {length}")

    split = 0.5 / frame
    bins = np.arange(1, length // 2)
    bin_freq = bins / (length * frame)
    step = 1 / (length * frame)
    density = log_interpolated_psd(freq, psd, bin_freq) * np.sinc(bin_freq * window) ** 2
    density[bin_freq >= split] = 0
    coefficients = np.zeros(length // 2 + 1, dtype=complex)
    coefficients[bins] = (length / 2) * np.sqrt(density * step) * (rng.standard_normal(bins.size)
                                                                   - 1j * rng.standard_normal(bins.size))
    slow = np.fft.irfft(coefficients, n=length)[:frames]

    if freq[-1] > split:
        fast_variance = band_window_variance(freq, psd, window, max(split, freq[0]), freq[-1]) / window**2
    else:
        fast_variance = 0.0
    fast = math.sqrt(fast_variance) * rng.standard_normal(frames)
    return slow, fast
