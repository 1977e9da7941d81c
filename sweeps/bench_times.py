#!/usr/bin/env python3
"""Time of every run of a sign-off, summed per bench: from the first file a run folder holds to
the last one written, which is the run's CPU time while each run has a core and one thread."""
import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """Seconds from the first file of a run folder to the last one written. Links are left out:
    their targets (the controller's build, say) were written before the run."""
    times = [path.lstat().st_mtime for path in Path(folder).iterdir()
             if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise ValueError(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def runs(top):
    """(bench, run folder) for every folder under top that holds a command line (*.cmd); the
    bench is the folder under spec/, or the first folder under top elsewhere (faults, cells)."""
    found = []
    for command in sorted(Path(top).rglob("*.cmd")):
        folder = command.parent
        parts = folder.relative_to(top).parts
        if "spec" in parts and parts.index("spec") + 1 < len(parts):
            bench = parts[parts.index("spec") + 1]
        else:
            bench = parts[0] if parts else "."
        found.append((bench, folder))
    return list(dict.fromkeys(found))


def table(tops):
    """Per bench: runs, summed minutes and the longest run in minutes, largest first."""
    totals = defaultdict(lambda: [0, 0.0, 0.0])
    for top in tops:
        if not Path(top).is_dir():
            raise FileNotFoundError(f"{top} is not a sign-off folder")
        name = Path(top).name
        for bench, folder in runs(top):
            seconds = run_seconds(folder)
            entry = totals[f"{name}:{bench}"]
            entry[0] += 1
            entry[1] += seconds / 60
            entry[2] = max(entry[2], seconds / 60)
    if not totals:
        raise ValueError(f"no runs found under {', '.join(map(str, tops))}")
    return sorted(((bench, *entry) for bench, entry in totals.items()), key=lambda row: -row[2])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tops", nargs="+", type=Path, help="sign-off folders, e.g. build/signoff/jured")
    args = parser.parse_args(argv)
    rows = table(args.tops)
    print(f"{'bench':<28} {'runs':>5} {'minutes':>8} {'longest':>8}")
    for bench, count, minutes, longest in rows:
        print(f"{bench:<28} {count:>5} {minutes:>8.1f} {longest:>8.2f}")
    print(f"{'all runs':<28} {sum(row[1] for row in rows):>5} {sum(row[2] for row in rows):>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
