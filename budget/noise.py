"""Window-weighted noise and detection statistics of the integrate-and-dump."""
import math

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
