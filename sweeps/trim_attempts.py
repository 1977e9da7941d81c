"""The model's noisy trim search rerun on finished trim samples with more votes or less noise.

Each sample folder of a trim run (sample.log, nominal.log, noise_spectrum.txt) gives the model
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
    nominal = trim.readings((sample_folder / "nominal.log").read_text())
    s_volts = trim.need(nominal, ["pulse_out"])[0] - trim.need(nominal, ["empty_out"])[0]
    offset, params, _ = trim.model_parameters(sample)
    frames = behavioural.search_frames(rtl) + 1
    slow, fast = trim.noise_record(sample_folder / trim.SPECTRUM, params["integrator"]["gain"], frames, seed)
    deck = behavioural.search_deck(params, offset, scale * (slow + fast), vdd=vdd, controller=built, rtl=rtl)
    values = behavioural.run_deck(deck, work / sample_folder.name, "search")
    codes = behavioural.search_codes(values, rtl)
    return 100 * codes["vod_after"] / s_volts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trim_run", type=Path, help="the trim bench's folder, e.g. build/signoff/jured/spec/trim")
    parser.add_argument("--votes", type=int, default=63)
    parser.add_argument("--noise-scale", type=float, default=1.0)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build/trim_attempts")
    args = parser.parse_args(argv)

    work = args.out / f"votes{args.votes}_noise{args.noise_scale:g}"
    rtl, built = controller(args.votes, work)
    for temp in ("-40", "85"):
        folders = sorted(args.trim_run.glob(f"ss_temp_{temp}_sample_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not folders:
            raise FileNotFoundError(f"no samples at {temp} C in {args.trim_run}")
        jobs = [(folder, work, rtl, built, args.noise_scale, 1.62, int(folder.name.rsplit("_", 1)[1]))
                for folder in folders]
        with ProcessPoolExecutor(args.workers) as pool:
            residuals = list(pool.map(one, jobs))
        mean, sigma, low, high = summary(residuals)
        print(f"votes {args.votes}, noise x{args.noise_scale:g}, {temp} C, {len(residuals)} samples: "
              f"mean {mean:.1f}%, sigma {sigma:.1f}%, mean-3sigma {low:.1f}%, mean+3sigma {high:.1f}% (model)")


if __name__ == "__main__":
    main()
