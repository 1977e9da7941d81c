"""Datasheet plots from a sign-off run's bench logs and the squarer gain sweeps (make plots)."""
import argparse
import math
import re
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
DPI = 80
SIZE = (5.6, 3.4)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text, names):
    """Values printed as "name = number" in a log; a missing, repeated or garbled one fails."""
    found = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(hits) != 1:
            raise ValueError(f"'{name}' printed {len(hits)} times")
        try:
            value = float(hits[0])
        except ValueError as error:
            raise ValueError(f"'{name}' reads {hits[0]!r}") from error
        if not math.isfinite(value):
            raise ValueError(f"'{name}' is not finite")
        found[name] = value
    return found


def sweep(text, bench, parameter, figure, expected=None):
    """(parameter, figure) pairs from the lines that signoff sim prints for a swept bench, in
    the order of the parameter; a sweep line without the figure fails, and so does a sweep
    whose points are not exactly the expected ones."""
    points = []
    for line in text.splitlines():
        match = re.match(rf"^{bench} \S+ {parameter}=({NUMBER}):(.*)$", line)
        if not match:
            continue
        value = re.search(rf"\b{figure}=({NUMBER})", match[2])
        if not value:
            raise ValueError(f"no {figure} in: {line}")
        points.append((float(match[1]), float(value[1])))
    if len(points) < 2:
        raise ValueError(f"fewer than two {bench} points over {parameter}")
    if expected is not None:
        found = sorted(value for value, _ in points)
        wanted = sorted(float(value) for value in expected)
        if len(found) != len(wanted) or any(abs(a - b) > 1e-9 * abs(b) for a, b in zip(found, wanted)):
            raise ValueError(f"{bench} over {parameter} printed {found}, expected {wanted}")
    return sorted(points)


def loop_table(path):
    """Frequency (Hz), loop gain (dB) and phase (deg) from wrdata's four columns."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 2 or not np.allclose(data[:, 0], data[:, 2]):
        raise ValueError(f"{path}: expected frequency, gain, frequency, phase")
    return data[:, 0], data[:, 1], data[:, 3]


def corner_logs(run, bench):
    logs = {corner: Path(run) / "spec" / bench / corner / "run.log" for corner in CORNERS}
    missing = [str(path) for path in logs.values() if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing: {', '.join(missing)}")
    return {corner: path.read_text() for corner, path in logs.items()}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_gain(amplitude_text, frequency_text, out, amplitudes=None, frequencies=None):
    amplitude = sweep(amplitude_text, "sqgain", "amp", "gain_db", amplitudes)
    frequency = sweep(frequency_text, "sqgain", "freq", "gain_db", frequencies)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    left.plot([2000 * amp for amp, _ in amplitude], [gain for _, gain in amplitude], "o-")
    left.axhline(0, color="red", lw=0.8)
    left.set_xlabel("tone amplitude (mVp, differential)")
    left.set_ylabel("squarer gain (dB)")
    left.set_title("4 GHz", fontsize=9)
    right.plot([freq / 1e9 for freq, _ in frequency], [gain for _, gain in frequency], "o-")
    right.axhline(0, color="red", lw=0.8)
    right.set_xlabel("tone frequency (GHz)")
    right.set_title("50 mVp", fontsize=9)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    save(figure, out)


def plot_detect(run, out):
    logs = corner_logs(run, "detect")
    names = ("s_mv", "margin_pulse_mv", "margin_empty_mv")
    values = {corner: figures(text, names) for corner, text in logs.items()}
    figure, axis = plt.subplots(figsize=SIZE)
    positions = np.arange(len(CORNERS))
    for offset, name, label in ((-0.27, "s_mv", "S"), (0, "margin_pulse_mv", "pulse margin"),
                                (0.27, "margin_empty_mv", "empty-window margin")):
        axis.bar(positions + offset, [values[corner][name] for corner in CORNERS], 0.27, label=label)
    axis.set_xticks(positions, CORNERS)
    axis.set_ylabel("mV at the integrator output")
    axis.legend(fontsize=8)
    axis.grid(axis="y", alpha=0.3)
    save(figure, out)


def plot_integrator(run, out):
    logs = corner_logs(run, "integ")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, text in logs.items():
        found = figures(text, ("s_mv", "out_2x_mv", "out_4x_mv", "out_8x_mv"))
        scale = np.array([1, 2, 4, 8])
        outputs = np.array([found["s_mv"], found["out_2x_mv"], found["out_4x_mv"], found["out_8x_mv"]])
        axis.plot(scale, 100 * (outputs / (scale * found["s_mv"]) - 1), "o-", label=corner)
    axis.axhline(-10, color="red", lw=0.8)
    axis.set_xlabel("input, multiples of the integrated 30 mVp pulse")
    axis.set_ylabel("end-of-window output against linear (%)")
    axis.legend(fontsize=8, ncol=5)
    axis.grid(alpha=0.3)
    save(figure, out)


def plot_loops(run, out):
    figure, axes = plt.subplots(2, 2, figsize=(SIZE[0], SIZE[1] * 1.4), sharex="col")
    for column, (bench, title) in enumerate((("cmfb", "squarer CMFB"), ("intcm", "integrator CM loop"))):
        for corner in CORNERS:
            freq, gain, phase = loop_table(Path(run) / "spec" / bench / corner / "loop_gain.txt")
            axes[0, column].semilogx(freq, gain, label=corner)
            axes[1, column].semilogx(freq, phase, label=corner)
        axes[0, column].set_title(title, fontsize=9)
        axes[0, column].axhline(0, color="grey", lw=0.8)
        axes[1, column].axhline(-135, color="red", lw=0.8)
        axes[1, column].set_xlabel("frequency (Hz)")
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    axes[0, 1].legend(fontsize=7)
    save(figure, out)


def plot_trim(run, out):
    folders = sorted((Path(run) / "spec" / "trim").glob("ss_temp_*_sample_*"))
    if not folders:
        raise FileNotFoundError(f"no trim samples under {run}")
    figure, axis = plt.subplots(figsize=SIZE)
    for temp, marker in (("-40", "o"), ("85", "s")):
        picked = [folder for folder in folders if folder.name.startswith(f"ss_temp_{temp}_sample_")]
        dc, model = [], []
        for folder in picked:
            found = figures((folder / "command.log").read_text(), ("resid_s", "resid_pct"))
            dc.append(100 * found["resid_s"])
            model.append(found["resid_pct"])
        number = [int(folder.name.rsplit("_", 1)[1]) for folder in picked]
        axis.plot(number, dc, marker, mfc="none", label=f"{temp} C, DC search (transistors)")
        axis.plot(number, model, marker, label=f"{temp} C, search with noise (model)")
    for limit in (-25, 25):
        axis.axhline(limit, color="red", lw=0.8)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("offset after trim (% of S)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="a signoff run folder, build/signoff/jured")
    parser.add_argument("--amplitude", type=Path, required=True, help="signoff sim output of sqgain over amp")
    parser.add_argument("--frequency", type=Path, required=True, help="signoff sim output of sqgain over freq")
    parser.add_argument("--amplitudes", required=True, help="the amp values swept, comma-separated")
    parser.add_argument("--frequencies", required=True, help="the freq values swept, comma-separated")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    args = parser.parse_args(argv)
    plot_gain(args.amplitude.read_text(), args.frequency.read_text(), args.out / "squarer_gain.png",
              args.amplitudes.split(","), args.frequencies.split(","))
    plot_detect(args.run, args.out / "detect_corners.png")
    plot_integrator(args.run, args.out / "integrator_linearity.png")
    plot_loops(args.run, args.out / "loop_gains.png")
    plot_trim(args.run, args.out / "trim_residual.png")


if __name__ == "__main__":
    main()
