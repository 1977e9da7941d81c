#!/usr/bin/env python3
"""Jured error budget: squarer gain, offset, trim step and noise carried to the detection margins."""
import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

import noise

ROOT = Path(__file__).resolve().parents[1]

# pulse and frame
AMPLITUDE = 0.030
SIGMA_T = 0.966e-9
WINDOW = 32e-9
PULSE_AREA_S = SIGMA_T * math.sqrt(math.pi)

# kit Pelgrom coefficients for threshold mismatch (V um), from sw_mm_vth0 in the kit's
# models_global.spice
AVT = {"nfet": 3.4e-3, "pfet": 5.9e-3}

# Design point, as drawn in cells/. Currents are per device at tt, 1.8 V, 27 C.
DESIGN = {
    "pair_n": {"kind": "nfet", "w": 18.0, "l": 0.15, "id": 79.7e-6, "count": 2},
    "pair_p": {"kind": "pfet", "w": 43.75, "l": 0.15, "id": 115.6e-6, "count": 2},
    "load_p": {"kind": "pfet", "w": 87.5, "l": 0.15, "id": 231.2e-6, "count": 1},
    "load_n": {"kind": "nfet", "w": 36.0, "l": 0.15, "id": 159.4e-6, "count": 1},
    "dac_unit_a": 16.9e-9,
    "power_ma": {"bias": 0.052, "squarer": 0.470, "integrator": 0.185, "dac": 0.0013},
}


def read_rows(path, need):
    """Rows of a table written by model/sweep_tables.py, numbers as floats, the corner as text."""
    rows = []
    with open(path) as table:
        lines = [line for line in table if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not need <= set(reader.fieldnames):
        raise ValueError(f"{path}: needs the columns {sorted(need)}")
    for number, row in enumerate(reader, 2):
        try:
            rows.append({key: (value if key == "corner" else float(value)) for key, value in row.items()})
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}:{number}: unreadable row") from error
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def read_table(path):
    """A gm/ID table."""
    return read_rows(path, {"corner", "l_um", "id_w_a_per_um", "gm_id_per_v", "ft_hz"})


def operating_point(table, corner, length, current_density):
    """gm/ID and fT of a device at a current density (A/um), from the table's nearest length."""
    rows = [row for row in table if row["corner"] == corner]
    if not rows:
        raise ValueError(f"no rows for corner {corner}")
    nearest = min({row["l_um"] for row in rows}, key=lambda value: abs(math.log(value / length)))
    rows = sorted((row for row in rows if row["l_um"] == nearest and row["id_w_a_per_um"] > 0),
                  key=lambda row: row["id_w_a_per_um"])
    density = np.array([row["id_w_a_per_um"] for row in rows])
    if not density[0] <= current_density <= density[-1]:
        raise ValueError(f"current density {current_density:.3g} A/um is outside the table at {corner}")
    log_density = np.log(density)
    gm_id = float(np.interp(math.log(current_density), log_density, [row["gm_id_per_v"] for row in rows]))
    ft = float(np.interp(math.log(current_density), log_density, [row["ft_hz"] for row in rows]))
    return gm_id, ft


def square_law_coefficient(gm_id, current):
    """k of I = k Vov^2, from gm = 2 k Vov: k = gm^2 / (4 I)."""
    return gm_id**2 * current / 4


def offset_sigma_in_s(devices, k_sum):
    """Sigma of the squarer's DC offset in units of S. The output resistance cancels, because the
    offset and the squared signal develop across the same load."""
    variance = sum(dev["count"] * (dev["gm"] * AVT[dev["kind"]] / math.sqrt(dev["w"] * dev["l"])) ** 2
                   for dev in devices)
    return math.sqrt(variance) * 4 * WINDOW / (k_sum * AMPLITUDE**2 * PULSE_AREA_S)


def dac_step_in_s(unit_current, k_sum):
    """One code moves two units of differential current; in units of S, the load cancels too."""
    return 2 * unit_current * 4 * WINDOW / (k_sum * AMPLITUDE**2 * PULSE_AREA_S)


def margins(pulse, empty, threshold):
    """Worst pulse margin (pulse output less threshold) and worst empty margin (threshold less
    empty output) over runs, with the run that sets each."""
    if not pulse or not empty:
        raise ValueError("need at least one pulse and one empty output")
    worst_pulse = min(pulse, key=lambda name: pulse[name] - threshold)
    worst_empty = max(empty, key=lambda name: empty[name])
    return (pulse[worst_pulse] - threshold, worst_pulse), (threshold - empty[worst_empty], worst_empty)


def corners_of_lock(path):
    import tomllib
    with open(path, "rb") as lock:
        return [(corner["name"], corner["process"], corner["vdd"], corner["temp"])
                for corner in tomllib.load(lock)["corner"]]


NOISE_DECK = """Jured squarer output noise with the integrator and DAC as load
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {root}/cells/jured_bias.spice
.include {root}/cells/jured_sq.spice
.include {root}/cells/jured_dac.spice
.include {root}/cells/jured_int.spice
vdd vdd 0 1.8
iref vdd ibias 10u
vref vref 0 0.9
vin in_s 0 0.9 ac 1
rp in_s in_p 50
rn in_s in_n 50
xbias ibias vgn vgp vbn vbnc vbpc vbi vbd vdd 0 jured_bias
xsq in_p in_n out_p out_n vref vgn vgp vbn vbnc vbpc gln gpl vc vc vdd 0 jured_sq
xdac vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd out_p out_n vbd vdd 0 jured_dac
xint out_p out_n 0 vdd vdd 0 vref vbi o_p o_n vdd 0 jured_int
.control
set num_threads=1
set sqrnoise
noise v(out_p,out_n) vin dec 40 1k 100g
setplot noise1
wrdata {out} onoise_spectrum
.endc
.end
"""


def squarer_noise(workdir):
    """Window-weighted sigma of the integrated squarer output (V s), from a .noise run at tt."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    spectrum = Path(workdir) / "onoise.txt"
    deck = Path(workdir) / "noise.sp"
    deck.write_text(NOISE_DECK.format(pdk=pdk, root=ROOT, out=spectrum))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "rror" in log or not spectrum.exists():
        raise RuntimeError(f"the .noise run failed:\n{log[-2000:]}")
    freq, psd = noise.read_noise_table(spectrum)
    # sqrnoise makes wrdata write V^2/Hz; read_noise_table squares, so undo it
    psd = np.sqrt(psd)
    freq = np.concatenate([[0.0], freq])
    psd = np.concatenate([[psd[0]], psd])
    return math.sqrt(noise.window_variance(freq, psd, WINDOW))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=ROOT / "tables")
    parser.add_argument("--k-tt", type=float, required=True,
                        help="measured squarer conversion at tt (V^-1), sqgain bench")
    parser.add_argument("--no-noise", action="store_true", help="skip the .noise run")
    args = parser.parse_args(argv)

    tables = {kind: read_table(args.tables / f"gmid_{kind}.csv") for kind in ("nfet", "pfet")}
    corners = [corner for corner in corners_of_lock(ROOT / "signoff/jured.limits.toml") if corner[1] in ("tt", "ss", "ff")]

    print("Jured error budget (model: gm/ID tables, square law, Pelgrom; noise from .noise at tt)")
    print()
    print("| device | W um | L um | ID uA | count |")
    print("|---|---|---|---|---|")
    for name in ("pair_n", "pair_p", "load_p", "load_n"):
        dev = DESIGN[name]
        print(f"| {name} | {dev['w']:g} | {dev['l']:g} | {dev['id'] * 1e6:g} | {dev['count']} |")
    print()
    total = sum(DESIGN["power_ma"].values())
    print("| block | mW at 1.8 V (schematic benches at tt) |")
    print("|---|---|")
    for block, current in DESIGN["power_ma"].items():
        print(f"| {block} | {current * 1.8:.3f} |")
    print(f"| total | {total * 1.8:.3f} |")
    print()

    results = {}
    for name, process, vdd, temp in corners:
        devices = []
        for key in ("pair_n", "pair_p", "load_p", "load_n"):
            dev = dict(DESIGN[key])
            gm_id, ft = operating_point(tables[dev["kind"]], process, dev["l"], dev["id"] / dev["w"])
            dev.update(gm=gm_id * dev["id"], gm_id=gm_id, ft=ft)
            devices.append(dev)
        # Vod = (k_n + k_p) A^2 R / 4 for a tone: one device of each pair, not both
        k_sum = sum(square_law_coefficient(dev["gm_id"], dev["id"]) for dev in devices[:2])
        results[name] = {"k_sum": k_sum, "devices": devices,
                         "sigma_offset": offset_sigma_in_s(devices, k_sum),
                         "step": dac_step_in_s(DESIGN["dac_unit_a"], k_sum)}

    delays = {row["corner"]: float(row["tpd_ps"]) for row in read_rows(args.tables / "delay_inv.csv", {"corner", "tpd_ps"})}
    k_tt = results["tt"]["k_sum"]
    print("| corner | fT pair_n GHz | fT pair_p GHz | S/S_tt (k only) | sigma offset before trim (S) "
          "| DAC step (S) | range (S) | parts beyond range | strobe path ps |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, result in results.items():
        pair_n, pair_p = result["devices"][:2]
        span = 31 * result["step"]
        beyond = 2 * noise.gaussian_tail(span / result["sigma_offset"])
        # the comparator strobe passes an inverter, a NOR and a buffer: about four FO4 delays
        print(f"| {name} | {pair_n['ft'] / 1e9:.1f} | {pair_p['ft'] / 1e9:.1f} | {result['k_sum'] / k_tt:.2f} "
              f"| {result['sigma_offset']:.1f} | {result['step']:.3f} | +-{span:.1f} | {beyond:.0%} "
              f"| {4 * delays[name]:.0f} |")
    s_min = min(result["k_sum"] / k_tt for result in results.values())
    step_max = max(result["step"] for result in results.values())
    threshold = s_min / 2
    print()
    print(f"threshold: {threshold:.2f} S (half the smallest S over these corners)")
    print(f"worst pulse margin after the search: {s_min - threshold - step_max:.2f} S; empty margin: {threshold:.2f} S")

    if not args.no_noise:
        with tempfile.TemporaryDirectory() as work:
            sigma_vs = squarer_noise(work)
        signal_vs = args.k_tt * AMPLITUDE**2 * PULSE_AREA_S
        sigma_s = sigma_vs / signal_vs
        false_flag, miss = noise.error_rates(1.0, threshold, 0.0, sigma_s)
        print()
        print(f"window-weighted squarer noise (.noise estimate, tt): sigma_n = {sigma_s:.3f} S "
              f"(target {(threshold - step_max / 2) / 6:.3f} S)")
        print(f"false-flag rate {false_flag:.2e} a window, miss rate {miss:.2e} a pulse (estimate)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
