#!/usr/bin/env python3
"""Long records in the behavioural model: detection statistics, a retrim over temperature, and
the search after a supply ramp."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from statistics import NormalDist

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "budget"))
import behavioural  # noqa: E402
import budget  # noqa: E402
import noise  # noqa: E402
import offset_trim_records  # noqa: E402
import timing  # noqa: E402
import trim  # noqa: E402

OUT = ROOT / "build" / "records"
CONFIG = "signoff/jured.toml"
SIGNOFF_RUNS = ROOT / "build" / "signoff"
TRIM_RUN = SIGNOFF_RUNS / "jured.sim.trim" / "spec" / "trim"
STARTUP_RUN = SIGNOFF_RUNS / "jured.sim.startup" / "spec" / "startup" / "tt"
STARTUP_DECK = ROOT / "benches" / "startup.sp"
STARTUP_WAVE = "startup_vod.txt"
PRODUCT_CONTROLLER = ROOT / "build" / "rtl" / "jured_ctrl"

THRESHOLD_V = 0.012
PULSE_V = 0.030
TARGET_RATE = 1e-3
# Ten errors expected at the target rate pin it to about +-30% (one sigma of a Poisson count).
RESOLVED_COUNT = 10
WINDOW_S = timing.SEARCH_WINDOW_S
TT_VDD = 1.8
SAMPLE_VDD = 1.62
MODEL_FIGURES = ("k_per_v", "tau_ns", "gain_int", "v_lin_v", "tau_rst_ns", "s_transistors_mv")
# Corners of the offset ramp sit 4 ns into a frame, inside the reset cycles and clear of every
# clock edge.
RAMP_INTO_FRAME_S = 4e-9


# runs of the sign-off benches

def bench_figures(text, bench, corner="tt"):
    """The figures that `signoff sim` prints on its "BENCH CORNER: name=value, ..." line."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise ValueError(f"signoff printed {len(lines)} figure lines for {bench} at {corner}")
    figures = {}
    for pair in lines[0].split(": ", 1)[1].split(", "):
        name, equals, value = pair.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError as error:
            raise ValueError(f"unreadable figure in {pair!r}") from error
        if not equals or not math.isfinite(figures[name.strip()]):
            raise ValueError(f"unreadable figure in {pair!r}")
    return figures


def run_bench(bench, log):
    """One sign-off bench at tt, its printed figures, and its output kept in log."""
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt"], cwd=ROOT, capture_output=True,
                          text=True, timeout=3600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"signoff sim {bench} --corner tt failed (exit {done.returncode}), see {log}")
    return bench_figures(done.stdout, bench)


def tt_parameters(figures):
    """The model's squarer and integrator parameters from the model bench's figures."""
    k, tau_ns, gain, v_lin, tau_rst_ns, s_mv = trim.need(figures, list(MODEL_FIGURES))
    if min(k, tau_ns, gain, v_lin, tau_rst_ns, s_mv) <= 0:
        raise ValueError(f"the model bench printed a figure that is not positive: {figures}")
    return {"squarer": {"k": k, "tau": tau_ns * 1e-9},
            "integrator": {"gain": gain, "window": WINDOW_S, "v_lin": v_lin, "tau_rst": tau_rst_ns * 1e-9}}


# frames and errors

def alternating(frames, amplitude, start=0):
    """Pulses in every other frame of frames, the second of each pair, counted from start."""
    return {frame: amplitude for frame in frames if (frame - start) % 2 == 1}


def error_counts(decisions, pulses, frames):
    """False flags among the empty frames and misses among the pulse frames of frames, with the
    number of each kind; decisions is indexed by frame."""
    frames = list(frames)
    empty = [frame for frame in frames if frame not in pulses]
    pulsed = [frame for frame in frames if frame in pulses]
    return {"empty": len(empty), "false_flags": sum(decisions[frame] == 1 for frame in empty),
            "pulsed": len(pulsed), "misses": sum(decisions[frame] == 0 for frame in pulsed)}


def window_sigma(freq, psd, gain):
    """Sigma of the comparator's noise (V at the integrator output): the window mean of the
    squarer's output noise, times the integrator gain."""
    return gain * math.sqrt(noise.window_variance(freq, psd, WINDOW_S)) / WINDOW_S


def binomial_tail_below(count, trials, rate):
    """P(X <= count) for X binomial over trials at rate, summed in logs so that 3000 trials keep
    their precision."""
    if rate <= 0:
        return 1.0
    if rate >= 1:
        return 1.0 if count >= trials else 0.0
    terms = [math.lgamma(trials + 1) - math.lgamma(k + 1) - math.lgamma(trials - k + 1)
             + k * math.log(rate) + (trials - k) * math.log1p(-rate) for k in range(count + 1)]
    top = max(terms)
    return min(1.0, math.exp(top) * sum(math.exp(term - top) for term in terms))


def binomial_interval(count, trials, confidence=0.95):
    """Exact (Clopper-Pearson) interval of a rate from count events in trials, by bisection."""
    if not (isinstance(count, int) and isinstance(trials, int)) or not 0 <= count <= trials or trials < 1:
        raise ValueError(f"{count} events in {trials} trials is not a count")
    if not 0 < confidence < 1:
        raise ValueError(f"confidence {confidence} is not between 0 and 1")
    tail = (1 - confidence) / 2

    def solve(target, low, high, rising):
        for _ in range(200):
            middle = (low + high) / 2
            if (target(middle) > tail) == rising:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    # the lower bound: P(X >= count) = tail; the upper bound: P(X <= count) = tail
    lower = 0.0 if count == 0 else solve(lambda p: 1 - binomial_tail_below(count - 1, trials, p), 0.0, 1.0, True)
    upper = 1.0 if count == trials else solve(lambda p: binomial_tail_below(count, trials, p), 0.0, 1.0, False)
    return lower, upper


def resolution(rate, frames):
    """Whether a count over this many frames resolves the rate."""
    return rate * frames >= RESOLVED_COUNT


def frame_chunk(job):
    params, pulses, record, threshold, vdd, folder = job
    deck = behavioural.frames_deck(params, len(record), pulses, noise=record, threshold=threshold, vdd=vdd)
    values = behavioural.run_deck(deck, folder, "frames")
    frames = range(len(record))
    outputs = behavioural.need(values, [f"vod_{frame}" for frame in frames])
    margins = {frame: outputs[frame] + record[frame] - threshold for frame in frames}
    outputs, decisions = behavioural.frame_readings(values, frames, vdd, margins)
    return outputs, decisions, len(behavioural.undecided_frames(values, frames, vdd))


def run_frames(params, pulses, record, threshold, folder, chunk, workers, vdd=TT_VDD):
    """The model chain over the whole record in decks of chunk frames, run side by side. A
    chunk starts from the operating point, as every frame starts from reset."""
    jobs = []
    for start in range(0, len(record), chunk):
        stop = min(start + chunk, len(record))
        part = {frame - start: amplitude for frame, amplitude in pulses.items() if start <= frame < stop}
        jobs.append((params, part, list(record[start:stop]), threshold, vdd, Path(folder) / f"chunk_{start:05d}"))
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(frame_chunk, jobs))
    outputs = [value for chunk_outputs, _, _ in results for value in chunk_outputs]
    decisions = [value for _, chunk_decisions, _ in results for value in chunk_decisions]
    return outputs, decisions, sum(undecided for _, _, undecided in results)


def error_figures(outputs, decisions, pulses, threshold, sigma):
    """Counts and rates of a record of frames, its signal and residual, and the Gaussian
    estimate for the same signal, residual, threshold and noise sigma (all in V)."""
    frames = range(len(outputs))
    counts = error_counts(decisions, pulses, frames)
    if not counts["empty"] or not counts["pulsed"]:
        raise ValueError("the record needs empty and pulse frames")
    empty = float(np.mean([outputs[frame] for frame in frames if frame not in pulses]))
    signal = float(np.mean([outputs[frame] for frame in frames if frame in pulses])) - empty
    false_flag, miss = noise.error_rates(signal, threshold, empty, sigma)
    false_low, false_high = binomial_interval(counts["false_flags"], counts["empty"])
    miss_low, miss_high = binomial_interval(counts["misses"], counts["pulsed"])
    return {"signal_mv": 1000 * signal, "residual_mv": 1000 * empty, "threshold_mv": 1000 * threshold,
            "empty_frames": counts["empty"], "false_flags": counts["false_flags"],
            "false_flag_rate": counts["false_flags"] / counts["empty"], "false_flag_low": false_low,
            "false_flag_high": false_high, "false_flag_estimate": false_flag,
            "pulse_frames": counts["pulsed"], "misses": counts["misses"],
            "miss_rate": counts["misses"] / counts["pulsed"], "miss_low": miss_low, "miss_high": miss_high,
            "miss_estimate": miss}


def detection(params, s_volts, spectrum, args):
    """Error rates of alternating empty and 30 mVp frames at the detect bench's threshold, then
    at the amplitude and threshold where the estimate puts both rates at TARGET_RATE."""
    freq, psd = spectrum
    gain = params["integrator"]["gain"]
    sigma = window_sigma(freq, psd, gain)

    frames = 2 * args.frames
    slow, fast = noise.window_noise_record(freq, psd, WINDOW_S, behavioural.FRAME_S, frames,
                                           np.random.default_rng(args.seed))
    pulses = alternating(range(frames), PULSE_V)
    outputs, decisions, undecided = run_frames(params, pulses, gain * (slow + fast), THRESHOLD_V,
                                               OUT / "detection", args.chunk, args.workers)
    figures = {"noise_sigma_mv": 1000 * sigma, "noise_sigma_s": sigma / s_volts,
               "record_slow_sigma_mv": 1000 * gain * float(np.std(slow)),
               "record_fast_sigma_mv": 1000 * gain * float(np.std(fast)),
               "record_slow_mean_mv": 1000 * gain * float(np.mean(slow)), "by_margin": undecided}
    figures |= error_figures(outputs, decisions, pulses, THRESHOLD_V, sigma)

    # amplitude and threshold for TARGET_RATE, by the estimate
    amplitude = noise.amplitude_for_rate(sigma / (figures["signal_mv"] * 1e-3), TARGET_RATE, PULSE_V)
    threshold = NormalDist().inv_cdf(1 - TARGET_RATE) * sigma
    frames = 2 * args.rate_frames
    slow, fast = noise.window_noise_record(freq, psd, WINDOW_S, behavioural.FRAME_S, frames,
                                           np.random.default_rng(args.seed + 1))
    pulses = alternating(range(frames), amplitude)
    outputs, decisions, undecided = run_frames(params, pulses, gain * (slow + fast), threshold, OUT / "rate",
                                               args.chunk, args.workers)
    rate = ({"amplitude_mvp": 1000 * amplitude, "by_margin": undecided}
            | error_figures(outputs, decisions, pulses, threshold, sigma))
    counted = min(rate["empty_frames"], rate["pulse_frames"])
    rate |= {"expected_errors": TARGET_RATE * counted, "resolved": int(resolution(TARGET_RATE, counted))}
    return figures, rate


# retrim over temperature

def sample_temperature(folder):
    match = re.search(r"_temp_(-?\d+(?:\.\d+)?)_", Path(folder).name)
    if not match:
        raise ValueError(f"{folder}: no temperature in the folder's name")
    return float(match[1])


def sample_figures(folder):
    """The trim bench's figures of one sample, recomputed from its logs, with the drift to the
    other temperature; a sample read at one temperature only fails."""
    folder = Path(folder)
    temp = sample_temperature(folder)
    other = trim.OTHER_TEMP.get(temp)
    if other is None:
        raise ValueError(f"{folder}: the trim bench reads no other temperature after {temp:g} C")
    sample = trim.readings((folder / "sample.log").read_text())
    return sample, trim.figures(sample, trim.TYPICAL_S_V, temp, other) | {"temp": temp, "other_temp": other}


def pick_sample(drifts):
    """The folder with the largest drift magnitude, from {folder: drift_s_per_k}."""
    if not drifts:
        raise ValueError("no trim samples given")
    return max(drifts, key=lambda folder: abs(drifts[folder]))


def retrim_plan(search, detect, ramp):
    """Frame plan of the retrim record: the first search ends in frame search; then detect
    frames, ramp frames over which off moves, detect frames, one frame with recal, the second
    search, and detect frames. Each detection phase alternates empty and pulse frames."""
    if detect < 2 or ramp < 1:
        raise ValueError(f"need two or more detection frames and a ramp: {detect}, {ramp}")
    before = range(search + 1, search + 1 + detect)
    ramp_frames = range(before.stop, before.stop + ramp)
    after = range(ramp_frames.stop, ramp_frames.stop + detect)
    recal = after.stop
    second = recal + 1 + search
    retrimmed = range(second + 1, second + 1 + detect)
    return {"before": before, "ramp": ramp_frames, "after": after, "recal": recal, "retrimmed": retrimmed,
            "frames": retrimmed.stop}


def ramp_points(offset, shift, start_frame, stop_frame):
    """off as PWL points: offset until start_frame, then a straight ramp to offset + shift at
    stop_frame, held after."""
    if stop_frame <= start_frame:
        raise ValueError(f"the ramp must end after it starts: frames {start_frame} and {stop_frame}")
    start = behavioural.frame_start(start_frame) + RAMP_INTO_FRAME_S
    stop = behavioural.frame_start(stop_frame) + RAMP_INTO_FRAME_S
    return [(0.0, offset), (start, offset), (stop, offset + shift)]


def phase_figures(tag, outputs, decisions, pulses, frames, s_volts):
    """Residual (mean of the empty frames' outputs, in S) and error counts of one phase."""
    counts = error_counts(decisions, pulses, frames)
    empty = [outputs[frame] for frame in frames if frame not in pulses]
    return {f"{tag}_resid_s": float(np.mean(empty)) / s_volts, f"{tag}_false_flags": counts["false_flags"],
            f"{tag}_empty_frames": counts["empty"], f"{tag}_misses": counts["misses"],
            f"{tag}_pulse_frames": counts["pulsed"]}


def retrim_run(job):
    tag, params, offset_wave, record, plan, pulses, s_volts, fine_step_s, folder = job
    reads = [frame for name in ("before", "after", "retrimmed") for frame in plan[name]]
    deck = behavioural.sequence_deck(params, plan["frames"], offset_wave, pulses, record, recal=[plan["recal"]],
                                     reads=reads, threshold=THRESHOLD_V, vdd=SAMPLE_VDD)
    values = behavioural.run_deck(deck, folder, tag)
    searches = behavioural.sequence_codes(values, recal=[plan["recal"]])
    outputs, decisions = behavioural.frame_readings(values, reads, SAMPLE_VDD)
    outputs = dict(zip(reads, outputs))
    decisions = dict(zip(reads, decisions))
    figures = {}
    for index, search in enumerate(searches, 1):
        figures |= {f"search{index}_coarse": search["coarse"], f"search{index}_fine": search["fine"],
                    f"search{index}_cal_rail": search["cal_rail"]}
    for name in ("before", "after", "retrimmed"):
        figures |= phase_figures(name, outputs, decisions, pulses, plan[name], s_volts)
    figures["retrimmed_resid_steps"] = figures["retrimmed_resid_s"] / fine_step_s
    figures["retrimmed_within_half_step"] = int(abs(figures["retrimmed_resid_steps"]) <= 0.5)
    return tag, figures


def sample_part(sample, tt):
    """A trim sample in the model: its offset (V of Vod), trim weights, tone conversion and
    integrator gain, on the tt squarer pole, window, soft limit and reset."""
    offset, params, misfit = trim.model_parameters(sample)
    part = {"squarer": tt["squarer"] | params["squarer"], "trim": params["trim"],
            "integrator": tt["integrator"] | params["integrator"]}
    return offset, part, misfit


def retrim(tt, folders, args):
    """Search at the cold end, the drift to the hot end as a ramp of off, then recal and a new
    search."""
    figures = {str(folder): sample_figures(folder) for folder in folders}
    chosen = Path(pick_sample({folder: found[1]["drift_s_per_k"] for folder, found in figures.items()}))
    sample, found = figures[str(chosen)]
    s_volts = trim.TYPICAL_S_V
    offset, part, misfit = sample_part(sample, tt)
    gain = part["integrator"]["gain"]
    change_k = found["other_temp"] - found["temp"]
    # off moves by the drift of the integrated residual, referred to Vod through the cold gain
    shift = (found["resid_other_s"] - found["resid_s"]) * s_volts / gain

    plan = retrim_plan(behavioural.search_frames(), args.detect_frames, args.ramp_frames)
    pulses = {}
    for name in ("before", "after", "retrimmed"):
        pulses |= alternating(plan[name], PULSE_V, plan[name].start)
    wave = ramp_points(offset, shift, plan["ramp"].start, plan["ramp"].stop)
    slow, fast = trim.noise_record(chosen / trim.SPECTRUM, gain, plan["frames"], args.seed)
    jobs = [(tag, part, wave, record, plan, pulses, s_volts, found["fine_step_s"], OUT / "retrim" / tag)
            for tag, record in (("noisy", slow + fast), ("quiet", None))]
    with ProcessPoolExecutor(min(args.workers, len(jobs))) as pool:
        runs = dict(pool.map(retrim_run, jobs))

    ramp_us = len(plan["ramp"]) * behavioural.FRAME_S * 1e6
    head = {"sample": int(chosen.name.rsplit("_", 1)[1]), "temp_c": found["temp"], "other_temp_c": found["other_temp"],
            "drift_s_per_k": found["drift_s_per_k"], "allowed_dt_k": found["allowed_dt_k"],
            "fine_step_s": found["fine_step_s"], "resid_cold_s": found["resid_s"],
            "resid_hot_s": found["resid_other_s"], "model_coarse_misfit_steps": misfit,
            "offset_mv": 1000 * offset, "offset_shift_mv": 1000 * shift, "temperature_change_k": change_k,
            "ramp_frames": len(plan["ramp"]), "ramp_us": ramp_us, "ramp_k_per_us": change_k / ramp_us,
            "recal_frame": plan["recal"], "frames": plan["frames"],
            "noise_slow_sigma_s": float(np.std(slow)) / s_volts, "noise_fast_sigma_s": float(np.std(fast)) / s_volts}
    return chosen, head, runs


# start-up

def read_wave(path):
    """Time (s) and value columns of a wrdata table; a table that is short, garbled or not
    rising in time fails."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append((float(words[0]), float(words[1])))
        except (IndexError, ValueError) as error:
            raise ValueError(f"{path}:{number}: not a time and a value: {line.strip()}") from error
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    times = np.array([row[0] for row in rows])
    values = np.array([row[1] for row in rows])
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or np.any(np.diff(times) <= 0):
        raise ValueError(f"{path}: times must be finite and rising")
    return times, values


def startup_constants(deck_text):
    """The supply ramp's end (s) and the mV of Vod a unit of S that the startup deck uses."""
    ramp = re.findall(r"^vsup vsup 0 pwl\(0 0 ([0-9.]+)u \{vdd\}\)", deck_text, re.MULTILINE)
    scale = re.findall(r"^let vod_settled_s = vod_settled\*1000/([0-9.]+)\s*$", deck_text, re.MULTILINE)
    if len(ramp) != 1 or len(scale) != 1:
        raise ValueError("the startup deck's supply ramp or its S scale is not found exactly once")
    return float(ramp[0]) * 1e-6, float(scale[0]) * 1e-3


def startup_offset(times, vod, settled, offset, release, reset_release, stop):
    """off in the model: offset plus the transistors' Vod less its settled value. The model's
    reset release (reset_release) stands at the end of the supply ramp (release), and the last
    reading holds to stop."""
    shifted = np.asarray(times) - release + reset_release
    error = np.asarray(vod) - settled
    if shifted[0] > 0:
        raise ValueError("the Vod waveform starts after the model's time zero")
    inside = shifted > 0
    points = [(0.0, offset + float(np.interp(0.0, shifted, error)))]
    points += [(float(time), offset + float(value)) for time, value in zip(shifted[inside], error[inside])]
    if points[-1][0] < stop:
        points.append((stop, points[-1][1]))
    return points


def startup_run(job):
    tag, part, wave, frames, reads, wait, controller, folder = job
    pulses = {reads[1]: PULSE_V}
    deck = behavioural.sequence_deck(part, frames, wave, pulses, reads=reads, threshold=THRESHOLD_V, vdd=TT_VDD,
                                     wait=wait, controller=controller)
    values = behavioural.run_deck(deck, folder, tag)
    search, = behavioural.sequence_codes(values, wait=wait)
    outputs, decisions = behavioural.frame_readings(values, reads, TT_VDD)
    return tag, search, outputs, decisions


def startup(tt, s_volts, chosen, args):
    """The product controller's wait and search with off following the start-up
    transient, then one empty and one pulse frame; the same part at a constant offset under the
    model's short wait is the reference."""
    if not PRODUCT_CONTROLLER.is_file():
        raise FileNotFoundError(f"{PRODUCT_CONTROLLER} is missing: run make rtl")
    release, mv_per_s = startup_constants(STARTUP_DECK.read_text())
    log = trim.readings((STARTUP_RUN / "run.log").read_text())
    settled = trim.need(log, ["vod_settled_s"])[0] * mv_per_s
    times, vod = read_wave(STARTUP_RUN / STARTUP_WAVE)
    shutil.copy(STARTUP_RUN / STARTUP_WAVE, OUT / "startup" / STARTUP_WAVE)

    sample, found = sample_figures(chosen)
    offset, part, _ = sample_part(sample, tt)
    wait = behavioural.settle_frames(behavioural.RTL)
    done = behavioural.search_frames() - behavioural.SETTLE_FRAMES + wait
    frames = done + 3
    stop = behavioural.frame_start(frames)
    wave = startup_offset(times, vod, settled, offset, release, behavioural.RESET_RELEASE_S, stop)
    reference_done = behavioural.search_frames()
    jobs = [("startup", part, wave, frames, [done + 1, done + 2], wait, PRODUCT_CONTROLLER, OUT / "startup"),
            ("reference", part, offset, reference_done + 3, [reference_done + 1, reference_done + 2],
             behavioural.SETTLE_FRAMES, behavioural.CONTROLLER, OUT / "startup")]
    with ProcessPoolExecutor(min(args.workers, len(jobs))) as pool:
        runs = {tag: rest for tag, *rest in pool.map(startup_run, jobs)}

    def error_at(frame):
        return float(np.interp(behavioural.frame_start(frame), [time for time, _ in wave],
                               [value for _, value in wave])) - offset

    search, outputs, decisions = runs["startup"]
    reference, reference_outputs, _ = runs["reference"]
    wave_end = (times[-1] - release + behavioural.RESET_RELEASE_S - behavioural.FIRST_EDGE_S) / behavioural.FRAME_S
    return {"wait_frames": wait, "done_frame": search["done_frame"], "wave_end_frame": wave_end,
            "vod_error_at_release_s": error_at(0) / mv_per_s,
            "vod_error_search_start_s": error_at(wait) / mv_per_s,
            "vod_error_search_end_s": error_at(done) / mv_per_s,
            "coarse": search["coarse"], "fine": search["fine"], "half": search["half"],
            "cal_rail": search["cal_rail"], "resid_s": outputs[0] / s_volts,
            "resid_steps": outputs[0] / s_volts / found["fine_step_s"],
            "det_empty": decisions[0], "det_pulse": decisions[1], "signal_s": (outputs[1] - outputs[0]) / s_volts,
            "reference_coarse": reference["coarse"], "reference_fine": reference["fine"],
            "reference_resid_s": reference_outputs[0] / s_volts}


# report

REPORT = []


def rate_text(rate):
    return f"{rate:.0e}".replace("e-0", "e-")


def interval_text(figures, kind):
    """A counted rate with its 95% interval, as "5 in 3000 (0.00054 to 0.0039, 95%, estimate 0.001)"."""
    counts = {"false_flag": ("false_flags", "empty_frames"), "miss": ("misses", "pulse_frames")}
    count, frames = (figures[key] for key in counts[kind])
    return (f"{count:g} in {frames:g} ({figures[f'{kind}_low']:.2g} to {figures[f'{kind}_high']:.2g}, 95%, "
            f"estimate {figures[f'{kind}_estimate']:.2g})")


def detection_summary(figures, rate, seed):
    """The account of the two detection records."""
    lines = [f"Detection (model, tt, threshold {1000 * THRESHOLD_V:g} mV, noise record from the whole chain's "
             f"spectrum at tt, seed {seed}): false flags {interval_text(figures, 'false_flag')} and misses of 30 mVp "
             f"{interval_text(figures, 'miss')}, each rate with its exact interval beside the Gaussian estimate; "
             f"{figures['by_margin']:g} frames within the comparator model's 1 mV soft band were decided by the sign "
             f"of their margin. "
             f"The 1/f part of the record is one draw, with a mean of {figures['record_slow_mean_mv']:.3g} mV over "
             f"the record against its sigma of {figures['record_slow_sigma_mv']:.3g} mV, so the counts carry it."]
    if rate["resolved"]:
        verdict = f"enough to resolve {rate_text(TARGET_RATE)}"
    else:
        verdict = (f"not enough to resolve {rate_text(TARGET_RATE)}, since only about "
                   f"{rate['expected_errors']:.1f} errors of each kind are expected")
    lines.append(f"At {rate['amplitude_mvp']:.1f} mVp and a {rate['threshold_mv']:.1f} mV threshold, where the "
                 f"estimate puts both rates at {rate_text(TARGET_RATE)}, the model gave false flags "
                 f"{interval_text(rate, 'false_flag')} and misses {interval_text(rate, 'miss')} ({rate['by_margin']:g} "
                 f"decided by the sign of their margin). That is {verdict}.")
    return lines


def summary(figures, rate, head, runs, start, seed):
    """The short account that closes the report, one paragraph a record."""
    lines = detection_summary(figures, rate, seed)
    noisy, quiet = runs["noisy"], runs["quiet"]
    lines.append(f"Retrim (model, trim sample {head['sample']:g}): the drift of {head['drift_s_per_k']:.4g} S/K allows "
                 f"{head['allowed_dt_k']:.3g} K before the residual moves by half a fine step. The "
                 f"{head['temperature_change_k']:g} K ramp moves off by {head['offset_shift_mv']:.3g} mV and the "
                 f"residual from {quiet['before_resid_s']:.3g} S to {quiet['after_resid_s']:.3g} S without noise. "
                 f"After recal the search leaves {quiet['retrimmed_resid_steps']:.2f} fine steps without noise and "
                 f"{noisy['retrimmed_resid_steps']:.2f} with it. With noise, the empty frames before the drift, "
                 f"after it and after the new search gave {noisy['before_false_flags']:g}, "
                 f"{noisy['after_false_flags']:g} and {noisy['retrimmed_false_flags']:g} false flags in "
                 f"{noisy['before_empty_frames']:g} each, and the pulse frames {noisy['before_misses']:g}, "
                 f"{noisy['after_misses']:g} and {noisy['retrimmed_misses']:g} misses in "
                 f"{noisy['before_pulse_frames']:g}. The ramp runs in {head['ramp_us']:.3g} us of model time. "
                 f"Nothing in the model depends on that rate, so it stands for any slower warming.")
    lines.append(f"Start-up (model, product controller): the search after the supply ramp ends on codes "
                 f"{start['coarse']:g} and {start['fine']:g}, against {start['reference_coarse']:g} and "
                 f"{start['reference_fine']:g} at a constant offset, with a residual of {start['resid_s']:.3g} S. The "
                 f"empty frame is {'flagged' if start['det_empty'] else 'quiet'} and the pulse "
                 f"{'flagged' if start['det_pulse'] else 'missed'}.")
    return lines


def say(line=""):
    print(line, flush=True)
    REPORT.append(line)


def show(section, figures):
    for name, value in figures.items():
        say(f"{section}_{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frames", type=int, default=3000, help="empty and pulse frames each, 30 mVp record")
    parser.add_argument("--detection-only", action="store_true",
                        help="only the two detection records, which need no trim run")
    parser.add_argument("--rate-frames", type=int, default=3000,
                        help="empty and pulse frames each, at the amplitude for the target rate")
    parser.add_argument("--trim-folder", type=Path, nargs="+",
                        help="trim sample folders; the one with the largest drift is taken")
    parser.add_argument("--detect-frames", type=int, default=60, help="frames in each detection phase")
    parser.add_argument("--ramp-frames", type=int, default=100, help="frames over which off moves")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--chunk", type=int, default=40, help="frames a deck")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    if args.frames < 1 or args.rate_frames < 1 or args.chunk < 2 or args.chunk % 2 or not 1 <= args.workers <= 2:
        parser.error("frame counts must be positive, the chunk even, and one or two workers")
    folders = args.trim_folder or sorted(TRIM_RUN.glob("ss_temp_-40_sample_*"))
    if not folders and not args.detection_only:
        raise FileNotFoundError(f"no trim samples in {TRIM_RUN}: run make trim_drift first")

    shutil.rmtree(OUT, ignore_errors=True)
    for folder in ("detection", "rate", "retrim", "startup", "benches"):
        (OUT / folder).mkdir(parents=True)

    # tt parameters, start-up waveform and .noise spectrum
    model = run_bench("model", OUT / "benches" / "model.log")
    tt = tt_parameters(model)
    s_volts = model["s_transistors_mv"] * 1e-3
    if not args.detection_only:
        run_bench("startup", OUT / "benches" / "startup.log")
    spectrum = budget.squarer_noise(OUT / "benches")

    say("Jured long records (model: the Verilog-A chain with its parameters from the tt block benches)")
    say(f"S is the typical integrated 30 mVp signal of the transistors, {1000 * s_volts:.4g} mV")
    show("model_tt", {name: model[name] for name in MODEL_FIGURES})

    figures, rate = detection(tt, s_volts, spectrum, args)
    show("detect", figures)
    show("rate", rate)
    if args.detection_only:
        say()
        for line in detection_summary(figures, rate, args.seed):
            say(line)
        head = ["Generated by sweeps/records.py --detection-only (make rates).",
                f"Commit: {offset_trim_records.commit()}", ""]
        (OUT / "records.txt").write_text("\n".join(head + REPORT) + "\n")
        return 0
    chosen, head, runs = retrim(tt, folders, args)
    show("retrim", head)
    for tag in ("noisy", "quiet"):
        show(f"retrim_{tag}", runs[tag])
    start = startup(tt, s_volts, chosen, args)
    show("startup", start)

    say()
    for line in summary(figures, rate, head, runs, start, args.seed):
        say(line)
    (OUT / "records.txt").write_text("\n".join(REPORT) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
