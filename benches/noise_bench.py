#!/usr/bin/env python3
"""Noise bench: the whole chain's window noise at the comparator input, in units of S."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "budget"))
import chain_noise  # noqa: E402
import trim  # noqa: E402

FIGURES = ("pulse_out", "empty_out", "cmp_cbd1", "cmp_cbd2", "cmp_cbs5", "cmp_cbd11", "cmp_vgs", "cmp_vth1",
           "cmp_vth5")


def run(folder, header, cells, vdd):
    """Run the chain's deck in folder and return its figures."""
    text, devices = chain_noise.deck([f".include {header}", f".include {cells}"], vdd, Path(cells).read_text())
    values = trim.readings(trim.run(folder, "noise", text))
    return devices, dict(zip(FIGURES, trim.need(values, FIGURES)))


def report(result, corner, netlist_kind):
    """Figures as "name = number", each with a line that says what it is."""
    start = f"{chain_noise.NOISE_START / 1e3:g} kHz"
    where = f".noise estimate from {start} at {corner}, {netlist_kind}"
    lines = [f"S at the comparator input: {1e3 * result['s_volts']:.3f} mV (transient, one 30 mVp pulse less an "
             f"empty window), integrator gain G {result['gain']:.4g} /s from the .ac run, so S is "
             f"{1e12 * result['s_vs']:.4g} mV ns at the squarer output",
             f"comparator input noise, hand estimate from its devices (not a .noise figure): "
             f"{1e3 * result['cmp_volts']:.3f} mV rms, Cx {result['cmp_parts']['cx_ff']:.2f} fF, "
             f"gm/ID {result['cmp_parts']['gm_id']:.2f} /V, Vt {result['cmp_parts']['vt']:.3f} V"]
    figures = {"s_mv": 1e3 * result["s_volts"], "empty_s": result["empty_s"]}
    for window, sigma in result["sigma"].items():
        nanoseconds = round(window * 1e9)
        lines.append(f"window noise over {nanoseconds} ns, in units of S ({where})")
        figures[f"sigma_{nanoseconds}ns_s"] = sigma
    for rank, (name, share) in enumerate(chain_noise.top_contributors(result["shares"]), 1):
        lines.append(f"contributor {rank} at 32 ns: {name}, {100 * share:.1f}% of the variance ({where})")
        figures[f"top{rank}_pct"] = 100 * share
    lines.append(f"amplitude at which false flags and misses are both {chain_noise.ERROR_RATE:g} over 32 ns, "
                 f"threshold placed to suit, Gaussian ({where})")
    figures["amp_1e3_mvp"] = 1e3 * result["amplitude"]
    return lines, figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")

    devices, values = run(folder, header, cells, vdd)
    result = chain_noise.analyse(folder, devices, values, temperature)
    kind = "extracted squarer" if "extracted by" in cells.read_text() else "schematic squarer"
    chain_noise.write_spectrum(folder / chain_noise.SPECTRUM, result["freq"], result["referred"], note=[
        f"Jured chain noise at {corner}, {kind}: .noise estimate from {chain_noise.NOISE_START:g} Hz, referred "
        "to the squarer's differential output",
        "frequency (Hz), density (V^2/Hz); the comparator's hand estimate is not in the table",
        f"comparator input noise {result['cmp_volts']:.4g} V rms, integrator gain {result['gain']:.6g} /s"])

    lines, figures = report(result, corner, kind)
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
