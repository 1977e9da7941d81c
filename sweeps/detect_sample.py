#!/usr/bin/env python3
"""Whole-circuit detect run on one chosen mismatch sample.

Sign-off runs the mismatch samples 1 to N of a row, so a detect row on the one sample that the
cmfb bench finds worst would cost N whole-circuit transients. This takes the detect bench's own
run folder from a sign-off run at one corner (its deck, cells and the corner's models, nominal),
runs the same deck once more with the kit's mismatch on and that sample's seed, and judges
detect.ok as the detect rows do. The cmfb bench draws its devices in the detect deck's order, so
the seed names the same draws in both decks.

Exit status 0 when the run prints ok = 1, 1 when it prints anything else, 2 when the run could
not be made or read."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

MC_OFF = ".param MC_MM_SWITCH=0"
MC_ON = ".param MC_MM_SWITCH=1"
SEED = re.compile(r"^(\.option seed=)1(\s|$)", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def sample_deck(deck, seed):
    """The nominal deck of a sign-off run turned into the deck of one mismatch sample: every
    mismatch switch on and the seed set. A deck without the nominal run's switch or seed line is
    not one this can turn, and raises."""
    if seed < 1:
        raise ValueError(f"seed {seed} is not a sample number")
    if deck.count(MC_OFF) < 1 or MC_ON in deck:
        raise ValueError("the deck is not a nominal sign-off run: no mismatch switch set to 0")
    if len(SEED.findall(deck)) != 1:
        raise ValueError("the deck does not hold exactly one '.option seed=1' line")
    deck = deck.replace(MC_OFF, MC_ON)
    return SEED.sub(lambda m: f"{m.group(1)}{seed}{m.group(2)}", deck)


def figures(log):
    """Every 'name = number' line of a run's log, as floats; a name printed twice with different
    values, or a value that is not a number, raises."""
    found = {}
    for name, text in FIGURE.findall(log):
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} = {text} is not a number") from None
        if name in found and found[name] != value:
            raise ValueError(f"{name} printed twice, {found[name]} and {value}")
        found[name] = value
    return found


def verdict(found):
    """True when the run detected: ok = 1. A run without ok raises."""
    if "ok" not in found:
        raise ValueError("the run printed no ok")
    return found["ok"] == 1


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the detect bench's nominal run folder at one corner")
    parser.add_argument("--seed", type=int, required=True, help="the mismatch sample's number")
    parser.add_argument("--out", type=Path, required=True, help="folder for the sample's run")
    args = parser.parse_args()

    try:
        deck = sample_deck((args.run / "run.sp").read_text(), args.seed)
        spice = args.run.resolve().parent.parent.parent / "spice"
        if not (spice / ".spiceinit").is_file():
            raise FileNotFoundError(f"{spice / '.spiceinit'} is missing")
        if args.out.exists():
            shutil.rmtree(args.out)
        args.out.mkdir(parents=True)
        for path in args.run.iterdir():
            if path.name in ("run.sp", "run.log", "run.log.cmd"):
                continue
            if path.is_symlink():
                (args.out / path.name).symlink_to(os.readlink(path))
            elif path.is_file():
                shutil.copy2(path, args.out / path.name)
        (args.out / "run.sp").write_text(deck)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
        with open(args.out / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, env=env,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=1800)
        text = (args.out / "run.log").read_text()
        if done.returncode != 0:
            raise RuntimeError(f"ngspice exited with {done.returncode}; see {args.out / 'run.log'}")
        found = figures(text)
        ok = verdict(found)
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"detect_sample: {error}", file=sys.stderr)
        return 2
    shown = ", ".join(f"{name}={value:g}" for name, value in found.items())
    print(f"detect sample {args.seed} of {args.run}: {shown}")
    print(f"detect sample {args.seed}: {'detected' if ok else 'MISSED'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
