"""The model's noisy trim search rerun on finished trim samples with more votes or less noise.

Each sample folder of a trim run (sample.log, noise_spectrum.txt) gives the model
its offset, steps and noise spectrum, as in the trim bench. The figure is the offset after trim,
mean and three sigma over the samples, in percent of the typical integrated 30 mVp signal.
"""
import argparse
import re
import statistics
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import behavioural  # noqa: E402
import trim  # noqa: E402


def with_votes(source, votes):
    """The controller's source with another default vote count."""
    if votes < 1 or votes % 2 == 0:
        raise ValueError(f"a majority needs an odd number of votes, not {votes}")
    changed, count = re.subn(r"(parameter int VOTES = )\d+", rf"\g<1>{votes}", source)
    if count != 1:
        raise ValueError("VOTES not found in the controller")
    return changed


def summary(residuals):
    """Mean, sigma and the two three-sigma bounds of the residuals (%)."""
    if len(residuals) < 2:
        raise ValueError("need two or more samples")
    mean, sigma = statistics.mean(residuals), statistics.stdev(residuals)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def controller(votes, folder):
    """The controller with another vote count, and its Icarus build with the model's 4-frame wait."""
    changed = with_votes((ROOT / "rtl/jured_ctrl.sv").read_text(), votes)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = folder / f"jured_ctrl_votes{votes}.sv"
    rtl.write_text(changed)
    built = folder / f"jured_ctrl_votes{votes}"
    subprocess.run(["iverilog", "-g2012", "-P", "jured_ctrl.SETTLE_FRAMES=4", "-o", str(built), str(rtl)],
                   check=True)
    return rtl, built


def one(job):
    sample_folder, work, rtl, built, scale, vdd, seed = job
    sample = trim.readings((sample_folder / "sample.log").read_text())
    s_volts = trim.TYPICAL_S_V
    offset, params, _ = trim.model_parameters(sample)
    frames = behavioural.search_frames(rtl) + 1
    slow, fast = trim.noise_record(sample_folder / trim.SPECTRUM, params["integrator"]["gain"], frames, seed)
    deck = behavioural.search_deck(params, offset, scale * (slow + fast), vdd=vdd, controller=built, rtl=rtl)
    values = behavioural.run_deck(deck, work / sample_folder.name, "search")
    codes = behavioural.search_codes(values, rtl)
    return 100 * codes["vod_after"] / s_volts


def sample_folders(trim_run, temp):
    """The trim run's sample folders at one temperature, in sample order."""
    folders = sorted(Path(trim_run).glob(f"ss_temp_{temp}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise FileNotFoundError(f"no samples at {temp} C in {trim_run}")
    return folders


def summary_line(votes, scale, temp, residuals):
    mean, sigma, low, high = summary(residuals)
    return (f"votes {votes}, noise x{scale:g}, {temp} C, {len(residuals)} samples: mean {mean:.1f}%, "
            f"sigma {sigma:.1f}%, mean-3sigma {low:.1f}%, mean+3sigma {high:.1f}% (model)")


def attempt(trim_run, votes, scale, workers, out):
    """The model's search on every sample of a finished trim run: {temp: [residual %, ...]}."""
    work = out / f"votes{votes}_noise{scale:g}"
    rtl, built = controller(votes, work)
    results = {}
    for temp in ("-40", "85"):
        jobs = [(folder, work, rtl, built, scale, 1.62, int(folder.name.rsplit("_", 1)[1]))
                for folder in sample_folders(trim_run, temp)]
        with ProcessPoolExecutor(workers) as pool:
            results[temp] = list(pool.map(one, jobs))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trim_run", type=Path, help="the trim bench's folder, e.g. build/signoff/jured/spec/trim")
    parser.add_argument("--votes", type=int, default=63)
    parser.add_argument("--noise-scale", type=float, default=1.0, help="0 gives the search without noise")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build/trim_attempts")
    args = parser.parse_args(argv)
    results = attempt(args.trim_run, args.votes, args.noise_scale, args.workers, args.out)
    for temp, residuals in results.items():
        print(summary_line(args.votes, args.noise_scale, temp, residuals))


if __name__ == "__main__":
    main()
