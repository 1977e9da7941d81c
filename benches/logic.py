#!/usr/bin/env python3
"""Logic bench: the controller's self-checking bench and its reset test in Icarus."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd")
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
TOOLS = ("iverilog", "vvp", "yosys")
TIMEOUT_S = 480

# The model has no bias start-up, so the bench waits 16 frames before each search instead of
# 1400. The reset test keeps the product's wait, because the netlist is built with it.
SETTLE_FRAMES = 16

BENCH_FIGURES = ("searches", "checks", "flips", "fine_code_min", "fine_code_max", "centred_residual_max", "failures")
RESET_FIGURES = ("samples", "checks", "failures", "unknown_outputs")
BENCH_END = "logic bench complete"
RESET_END = "reset test complete"
NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")


def summary(log, names, closing):
    """The named figures of a testbench log. Each must be printed once as "name = number", and
    the log must hold the testbench's closing line, so that a run cut short fails here."""
    lines = log.splitlines()
    if closing not in (line.strip() for line in lines):
        raise ValueError(f"no closing line {closing!r}: the run stopped early")
    figures = {}
    for name in names:
        found = [line.split("=", 1)[1].strip() for line in lines
                 if line.split("=", 1)[0].strip() == name and "=" in line]
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        if not NUMBER.fullmatch(found[0]):
            raise ValueError(f"{name} reads {found[0]!r}, not a number")
        value = float(found[0])
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        figures[name] = value
    if figures.get("checks", 1) <= 0:
        raise ValueError("the testbench ran no checks")
    return figures


def totals(bench, reset_rtl, reset_gl):
    """Figures of the three runs: failed checks add up over all three, unknown outputs over the
    two reset tests."""
    figures = {
        "failures": bench["failures"] + reset_rtl["failures"] + reset_gl["failures"],
        "unknown_outputs": reset_rtl["unknown_outputs"] + reset_gl["unknown_outputs"],
        "bench_failures": bench["failures"],
        "reset_failures_rtl": reset_rtl["failures"],
        "reset_failures_gl": reset_gl["failures"],
        "unknown_outputs_rtl": reset_rtl["unknown_outputs"],
        "unknown_outputs_gl": reset_gl["unknown_outputs"],
        "bench_checks": bench["checks"],
        "reset_checks": reset_rtl["checks"] + reset_gl["checks"],
    }
    for name in ("searches", "flips", "fine_code_min", "fine_code_max", "centred_residual_max"):
        figures[name] = bench[name]
    return figures


def run(command, folder, name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S,
                              env=dict(os.environ, TMPDIR="/tmp"))
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{name} did not finish in {TIMEOUT_S} s")
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"{name} failed (exit {done.returncode}): {log.strip()[-400:]}")
    return log


def synthesise(folder, pdk):
    """The netlist of flow/synth.ys, made in the run folder from this tree's RTL so that it
    can never be stale, and so that build/rtl is left alone while other benches read it."""
    work = folder / "synth"
    (work / "build" / "rtl").mkdir(parents=True, exist_ok=True)
    links = {work / "rtl": ROOT / "rtl", work / "build" / "rtl" / LIBERTY: pdk / CELLS / "lib" / LIBERTY}
    for link, target in links.items():
        if not target.exists():
            raise RuntimeError(f"missing {target}")
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
    run(["yosys", "-q", "-l", "synth.log", "-s", str(ROOT / "flow" / "synth.ys")], work, "yosys")
    netlist = work / "build" / "rtl" / "jured_ctrl_gl.v"
    if not netlist.exists():
        raise RuntimeError("yosys wrote no netlist")
    return netlist


def simulate(folder, name, sources, options, names, closing):
    run(["iverilog", "-g2012", *options, "-o", f"{name}.vvp", *map(str, sources)], folder, f"{name}.compile")
    log = run(["vvp", "-n", f"{name}.vvp"], folder, name)
    for line in log.splitlines():
        if line.startswith(("miss:", "unknown:")):
            print(f"{name}: {line}", file=sys.stderr)
    return summary(log, names, closing)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args()

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise RuntimeError(f"missing tool: {', '.join(missing)}")
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    pdk = Path(os.environ["PDK_ROOT"])
    models = pdk / CELLS / "verilog"

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    scratch = None
    if not folder:
        scratch = tempfile.TemporaryDirectory(prefix="logic.")
        folder = scratch.name
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    rtl = ROOT / "rtl" / "jured_ctrl.sv"
    model = ROOT / "rtl" / "tb" / "analog_model.sv"
    bench_tb = ROOT / "rtl" / "tb" / "jured_ctrl_tb.sv"
    reset_tb = ROOT / "rtl" / "tb" / "jured_ctrl_reset_tb.sv"
    for source in (rtl, model, bench_tb, reset_tb, models / "primitives.v", models / "sky130_fd_sc_hd.v"):
        if not source.exists():
            raise RuntimeError(f"missing {source}")

    netlist = synthesise(folder, pdk)
    bench = simulate(folder, "bench", [bench_tb, model, rtl], ["-P", f"jured_ctrl_tb.SETTLE_FRAMES={SETTLE_FRAMES}"],
                     BENCH_FIGURES, BENCH_END)
    reset_rtl = simulate(folder, "reset_rtl", [reset_tb, model, rtl], [], RESET_FIGURES, RESET_END)
    reset_gl = simulate(folder, "reset_gl", [reset_tb, model, netlist, models / "primitives.v", models / "sky130_fd_sc_hd.v"],
                        ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], RESET_FIGURES, RESET_END)

    for name, value in totals(bench, reset_rtl, reset_gl).items():
        print(f"{name} = {int(value) if value.is_integer() else round(value, 4)}")
    if scratch:
        scratch.cleanup()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
