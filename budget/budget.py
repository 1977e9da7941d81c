#!/usr/bin/env python3
"""Jured error budget: squarer gain, offset, trim step and noise carried to the detection margins."""
import argparse
import csv
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

import chain_noise
import netlist
import noise
import offset
import simulate

ROOT = Path(__file__).resolve().parents[1]

# pulse and frame
AMPLITUDE = 0.030
SIGMA_T = 0.966e-9
WINDOW = chain_noise.WINDOW
PULSE_AREA_S = SIGMA_T * math.sqrt(math.pi)

AVT = offset.AVT

# Typed figures from the schematic benches at tt (dac bench, supply currents of each block).
DESIGN = {
    "dac_unit_a": 16.9e-9,
    "power_ma": {"bias": 0.052, "squarer": 0.470, "integrator": 0.185, "dac": 0.0013},
}

CONTROLLER = ROOT / "rtl/jured_ctrl.sv"
CLOCK_PERIOD = 8e-9

# .noise band; the spectrum is integrated from its first point, with nothing below it
NOISE_START = chain_noise.NOISE_START
NOISE_STOP = chain_noise.NOISE_STOP

ERROR_RATE = 1e-3

# Channel noise of the squaring pairs and copy loads only. We take the long-channel gamma of 2/3,
# which the pairs' moderate inversion also gives through n/2. Short-channel excess would raise it
# toward 1, and the cascodes, slices and R1, R2 add a little, so the figure is a floor.
CHANNEL_NOISE = {"out_n": ("XMn1", "XMn2", "XMlp"), "out_p": ("XMp1", "XMp2", "XMln")}
GAMMA = 2 / 3

# Gate networks joined by a link capacitor: for each gate, its device, its bias resistors and
# its capacitors to a quiet node, each list in parallel
GATE_LINKS = {
    "in_p gates": ((("XMn1", ("XRbnp",), ("XCbnp",)), ("XMp1", ("XRbpp",), ("XCbpp",))), ("XClp",)),
    "in_n gates": ((("XMn2", ("XRbnn",), ("XCbnn",)), ("XMp2", ("XRbpn",), ("XCbpn",))), ("XCln",)),
    "copy load gates": ((("XMln", ("XRbln1", "XRbln2"), ("XCbln1", "XCbln2")),
                         ("XMlp", ("XRbpl1", "XRbpl2"), ("XCbpl1", "XCbpl2"))), ("XCll1", "XCll2")),
}

CONFIG = ROOT / "signoff/jured.toml"
VALUES = ROOT / "build/signoff/jured/spec/values.csv"
MONTE_CARLO_FIGURE = "sqoff.offset_s"

# pairs and copy loads of the corner table, by the instance that stands for each
PAIRS_AND_LOADS = {"pair_n": ("XMn1", 2), "pair_p": ("XMp1", 2), "load_p": ("XMlp", 1), "load_n": ("XMln", 1)}


def read_rows(path, need):
    """Rows of a table written by budget/sweep_tables.py, numbers as floats, the corner as text."""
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


def signal_vod(k_per_v):
    """Static Vod that integrates over the window to S, the 30 mVp pulse."""
    return k_per_v * AMPLITUDE**2 * PULSE_AREA_S / WINDOW


def corners_of_lock(path):
    import tomllib
    with open(path, "rb") as lock:
        return [(corner["name"], corner["process"], corner["vdd"], corner["temp"])
                for corner in tomllib.load(lock)["corner"]]


# Operating points of the squarer's schematic devices, by name, with its real load
OP_DECK = """Jured squarer operating point with the integrator and DAC as load
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {root}/cells/jured_bias.spice
.include {root}/cells/jured_sq.spice
.include {root}/cells/jured_dac.spice
.include {root}/cells/jured_int.spice
vdd vdd 0 1.8
iref vdd ibias 10u
vref vref 0 0.9
vin in_s 0 0.9
rp in_s in_p 50
rn in_s in_n 50
xbias ibias vgn vgp vbn vbnc vbpc vbi vbd vc vdd 0 jured_bias
xsq in_p in_n out_p out_n vref vgn vgp vbn vbnc vbpc gln gpl vc vc vdd 0 jured_sq
xdac vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd out_p out_n vbd vdd 0 jured_dac
xint out_p out_n 0 vdd vdd 0 vref vbi o_p o_n pcm pcm vdd 0 jured_int
"""

# The chain's noise runs on the extracted squarer, as in the noise bench, so that both agree at tt.
EXTRACTED_SQUARER = ROOT / "build/extracted/jured_sq_merged.spice"
CHAIN_CELLS = ("jured_bias", "jured_cdac", "jured_dac", "jured_int", "jured_cmp")
CHAIN_FIGURES = ("pulse_out", "empty_out", "cmp_cbd1", "cmp_cbd2", "cmp_cbs5", "cmp_cbd11", "cmp_vgs", "cmp_vth1",
                 "cmp_vth5")


def noise_deck_head():
    """The operating-point deck's circuit."""
    return OP_DECK.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk"), root=ROOT)


def chain_noise_run(workdir, corner):
    """Every figure of the noise bench's deck at one corner, run by plain ngspice on the
    extracted squarer (make extracted)."""
    if not EXTRACTED_SQUARER.exists():
        raise FileNotFoundError(f"{EXTRACTED_SQUARER} is missing: run make extracted")
    _, process, vdd, temp = corner
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    cells = [ROOT / f"cells/{cell}.spice" for cell in CHAIN_CELLS] + [EXTRACTED_SQUARER]
    includes = [f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}", f".include {library}"]
    includes += [f".include {path}" for path in cells]
    includes += [".options reltol=1e-4", f".temp {temp:g}"]
    text = "\n".join(path.read_text() for path in [library] + cells)
    deck, devices = chain_noise.deck(includes, vdd, text)
    values = simulate.printed(simulate.run_ngspice(workdir, "chain_noise", deck), set(CHAIN_FIGURES))
    return chain_noise.analyse(workdir, devices, values, 273.15 + temp)


def squarer_noise(workdir, corner=("tt", "tt", 1.8, 27)):
    """Frequency (Hz) and one-sided density (V^2/Hz) of the whole chain's noise, referred to the
    squarer's differential output (the noise bench's deck, extracted squarer)."""
    result = chain_noise_run(Path(workdir), corner)
    return result["freq"], result["referred"]


def squarer_gain(workdir, corner):
    """K (V^-1), the differential output resistance (ohm) and the output time constant (s) from
    a run of the sqgain deck."""
    # K, rdiff and tau come from the 4 GHz tone; the band-edge tones are the sqgain bench's own rows
    deck = simulate.gain_only(simulate.bench_deck(ROOT / "benches/sqgain.sp", corner, CONFIG, ROOT))
    log = simulate.run_ngspice(workdir, "sqgain", deck)
    figures = simulate.printed(log, {"k_per_v", "rdiff_kohm", "tau_ns"})
    if min(figures.values()) <= 0:
        raise ValueError(f"sqgain printed K = {figures['k_per_v']}, rdiff = {figures['rdiff_kohm']} kohm "
                         f"and tau = {figures['tau_ns']} ns")
    return figures["k_per_v"], figures["rdiff_kohm"] * 1e3, figures["tau_ns"] * 1e-9


def gate_networks(workdir):
    """Resistance (ohm) and capacitance (F) of the squarer's gate-network elements at tt, each
    resistor as its kit body and head in series."""
    path = netlist.instance_path(offset.SQUARER.read_text(), "jured_sq", "jured_sq_core")
    inner = f"{path}." if path else ""
    probes = {}
    for gates, links in GATE_LINKS.values():
        for _, resistors, capacitors in gates:
            for name in resistors:
                for part in ("rbody", "rhead"):
                    probes[(name, part)] = f"@r.xsq.{inner}{name.lower()}.x0.{part}[r]"
            for name in capacitors:
                probes[(name, "c")] = f"@c.xsq.{inner}{name.lower()}.c1[c]"
        for name in links:
            probes[(name, "c")] = f"@c.xsq.{inner}{name.lower()}.c1[c]"
    deck = noise_deck_head() + ".control\nset num_threads=1\nop\n"
    deck += "\n".join(f"print {probe}" for probe in probes.values()) + "\n.endc\n.end\n"
    values = simulate.printed(simulate.run_ngspice(workdir, "gates", deck), set(probes.values()))
    elements = {}
    for (name, _), probe in probes.items():
        if values[probe] <= 0:
            raise ValueError(f"{probe} = {values[probe]}")
        elements[name] = elements.get(name, 0.0) + values[probe]
    return elements


def parallel(resistances):
    return 1 / sum(1 / value for value in resistances)


def gate_link_variance(elements, points, temperature):
    """Window variance (A^2 s^2) of the differential output current from the bias resistors of
    every linked gate pair, with the gate networks' own R and C and the devices' gm at tt.

    Device gate capacitance is left out, which can only raise the figure.
    """
    total = 0.0
    for group, (gates, links) in GATE_LINKS.items():
        resistance = [parallel([elements[name] for name in resistors]) for _, resistors, _ in gates]
        capacitance = [sum(elements[name] for name in capacitors) for _, _, capacitors in gates]
        if not (math.isclose(*resistance, rel_tol=0.01) and math.isclose(*capacitance, rel_tol=0.01)):
            raise ValueError(f"{group}: the two gate networks differ ({resistance} ohm, {capacitance} F)")
        link = sum(elements[name] for name in links)
        gm_first, gm_second = (points[device]["gm"] for device, _, _ in gates)
        total += noise.linked_gates_window_variance(resistance[0], capacitance[0], link, gm_first, gm_second,
                                                    temperature, WINDOW)
    return total


def thermal_floor(points, rdiff, tau, temperature):
    """Window variance (V^2 s^2) of Vod from channel noise alone. A current into one output meets
    rdiff / 2, as rdiff is defined for equal and opposite currents."""
    gms = [points[name]["gm"] for names in CHANNEL_NOISE.values() for name in names]
    density = (rdiff / 2) ** 2 * noise.channel_noise_density(gms, temperature, GAMMA)
    return noise.white_window_variance(density, WINDOW, tau)


def rtl_parameters(text, names):
    """Integer parameters and localparams of a SystemVerilog module; a missing or non-integer
    one fails."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    values = {}
    for name in names:
        found = re.findall(rf"\b(?:parameter|localparam)\s+(?:int\s+)?{name}\s*=\s*([^,;)\n]+)", text)
        if len(found) != 1:
            raise ValueError(f"parameter {name} is declared {len(found)} times, expected once")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise ValueError(f"parameter {name} = {found[0]} is not a plain integer")
        values[name] = int(found[0])
    return values


def port_width(text, name):
    """Width of a packed [N:0] port."""
    found = re.findall(rf"\b(?:input|output)\s+logic\s+\[(\d+):0\]\s+{name}\b", text)
    if len(found) != 1:
        raise ValueError(f"port {name} is declared {len(found)} times with a [N:0] range, expected once")
    return int(found[0]) + 1


def search_frames(parameters, coarse_bits, fine_bits):
    """Frames from the first coarse vote to the last fine vote.

    The first coarse bit is voted at once; each later bit k waits COARSE_WAIT + COARSE_WAIT_STEP k
    frames, and the first fine bit FINE_WAIT frames. Every decision takes VOTES frames.
    """
    if coarse_bits < 1 or fine_bits < 1 or parameters["VOTES"] < 1:
        raise ValueError("need at least one bit in each stage and one vote")
    coarse_wait = sum(parameters["COARSE_WAIT"] + parameters["COARSE_WAIT_STEP"] * bit
                      for bit in range(coarse_bits - 1))
    return coarse_wait + parameters["FINE_WAIT"] + (coarse_bits + fine_bits) * parameters["VOTES"]


def search_length(path=CONTROLLER):
    """Search length (s), votes a decision, and frame count, from the controller's source."""
    text = Path(path).read_text()
    parameters = rtl_parameters(text, ("VOTES", "COARSE_WAIT", "COARSE_WAIT_STEP", "FINE_WAIT", "FRAME_CYCLES"))
    frames = search_frames(parameters, port_width(text, "coarse"), port_width(text, "trim"))
    return frames * parameters["FRAME_CYCLES"] * CLOCK_PERIOD, parameters["VOTES"], frames


def device_points(workdir, devices):
    """ID, gm and gds of each named squarer device at the tt operating point."""
    text = offset.SQUARER.read_text()
    probes = {}
    for name, device in devices.items():
        path = netlist.instance_path(text, "jured_sq", device["cell"])
        inner = f"{path}." if path else ""
        probes[name] = f"@m.xsq.{inner}{name.lower()}.msky130_fd_pr__{device['kind']}_01v8"
    control = ["op"] + [f"print {probe}[id] {probe}[gm] {probe}[gds]" for probe in probes.values()]
    deck = noise_deck_head() + ".control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n"
    log = simulate.run_ngspice(workdir, "op", deck)
    wanted = {f"{probe}[{what}]" for probe in probes.values() for what in ("id", "gm", "gds")}
    values = simulate.printed(log, wanted)
    return {name: {what: abs(values[f"{probe}[{what}]"]) for what in ("id", "gm", "gds")}
            for name, probe in probes.items()}


def print_offset(devices, points, k_per_v, rdiff, monte_carlo, fine_span):
    contributions, groups, total = offset.pelgrom(devices, points, rdiff, signal_vod(k_per_v))
    print("| group | device | W um x m | L um | mult | kit factor | sigma Vt mV | acts through | sigma (S) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for group, members in offset.GROUPS.items():
        for name, under in members:
            device = devices[name]
            through = f"gds of {', '.join(under)}" if under else f"gm {points[name]['gm'] * 1e3:.3f} mS"
            print(f"| {group} | {name} | {device['w']:g} x {device['m']:g} | {device['l']:g} | {device['mult']:g} "
                  f"| {offset.kit_vt_scale(device['kind'], device['w'], device['l']):.2f} | {offset.sigma_vt(device) * 1e3:.2f} "
                  f"| {through} | {contributions[name]:.1f} |")
    print()
    print("| group | sigma (S) | share of variance |")
    print("|---|---|---|")
    for group, value in groups.items():
        print(f"| {group} | {value:.1f} | {value**2 / total**2:.0%} |")
    print(f"| all | {total:.1f} | |")
    print()
    print(f"Pelgrom estimate (threshold mismatch, Avt 3.4 mV um nfet and 5.9 mV um pfet with the kit's "
          f"geometry factor, gm from the tt operating point): sigma = {total:.1f} S")
    if monte_carlo is None:
        print(f"Monte Carlo figure not run: {VALUES.relative_to(ROOT)} holds no sigma of {MONTE_CARLO_FIGURE} at tt")
        print(f"Trim sizing: the coarse stage is sized from the larger of the two figures. Only the estimate is "
              f"known until the Monte Carlo runs, so +-4 sigma is +-{4 * total:.0f} S for now, against the fine "
              f"DAC's +-{fine_span:.1f} S.")
        return
    value, where = monte_carlo
    print(f"transistor Monte Carlo ({MONTE_CARLO_FIGURE}, {where}): sigma = {value:.1f} S")
    larger, source = (value, "Monte Carlo") if value >= total else (total, "Pelgrom estimate")
    print(f"Trim sizing: the coarse stage is sized from the larger figure, the {source} at {larger:.1f} S "
          f"(+-4 sigma = +-{4 * larger:.0f} S, against the fine DAC's +-{fine_span:.1f} S). The estimate holds "
          f"threshold mismatch at first order only, and 30 samples leave the Monte Carlo sigma uncertain by "
          f"about 13%, so a range cut to the smaller figure would leave parts at a rail.")


def print_noise(chain, elements, points, rdiff, tau, typical, threshold, step_max, search):
    freq, psd = chain["freq"], chain["referred"]
    signal_vs = chain["s_vs"]
    sigma_s = chain["sigma"][WINDOW]
    start = f"{NOISE_START / 1e3:g} kHz"
    print()
    print(f"S at the comparator input: {chain['s_volts'] * 1e3:.3f} mV (transient of one 30 mVp pulse less an empty "
          f"window, extracted squarer), {signal_vs * 1e12:.2f} mV ns at the squarer output through the integrator's "
          f"gain of {chain['gain']:.4g} /s")
    print(f"window-weighted noise of the whole chain at the comparator input (.noise estimate, tt, extracted squarer, "
          f"{start} to {NOISE_STOP / 1e9:g} GHz, nothing below {start}; comparator by hand estimate): "
          f"sigma_n = {sigma_s:.3f} S (target {(threshold - step_max / 2) / 6:.3f} S)")
    print("the same spectrum over shorter windows, in units of the whole pulse's S: "
          + ", ".join(f"{window * 1e9:g} ns {value:.3f} S" for window, value in chain["sigma"].items()))
    for name, share in chain_noise.top_contributors(chain["shares"]):
        print(f"  {share:.1%} of the 32 ns variance: {name}")

    temperature = 273.15 + typical[3]
    channel = math.sqrt(thermal_floor(points, rdiff, tau, temperature)) / signal_vs
    gates = (rdiff / 2) * math.sqrt(gate_link_variance(elements, points, temperature)) / signal_vs
    print(f"channel thermal floor, hand analysis (pairs and copy loads, gamma {GAMMA:.2f}, gm at tt, rdiff "
          f"{rdiff / 1e3:.1f} kohm, output tau {tau * 1e9:.2f} ns): {channel:.3f} S against .noise {sigma_s:.3f} S")
    print(f"bias-resistor noise that the gate links do not share (bound, gate capacitance left out): {gates:.3f} S, "
          f"with the channel floor {math.hypot(channel, gates):.3f} S")

    search_time, votes, frames = search
    corner = 1 / search_time
    frozen, fast = noise.split_window_variance(freq, psd, WINDOW, corner)
    comparator = (chain["cmp_volts"] / chain["gain"]) ** 2
    print(f"trim search: {frames} frames, {search_time * 1e6:.1f} us, so noise below 1/T_search = "
          f"{corner / 1e3:.1f} kHz is common to every vote")
    print(f"frozen into the trim code ({start} to {corner / 1e3:.1f} kHz): sigma = "
          f"{math.sqrt(frozen) / signal_vs:.3f} S")
    # The part above 1/T_search is taken as independent from window to window and averaged over
    # the votes. This reads low: noise between 1/T_search and one decision's rate is common to
    # that decision's votes, and a majority of signs is about sqrt(pi/2) worse than a mean.
    print(f"decision noise of the part above {corner / 1e3:.1f} kHz and the comparator, sigma / sqrt({votes}) "
          f"(votes as a mean of independent windows): {math.sqrt(fast + comparator) / signal_vs / math.sqrt(votes):.3f} S")

    false_flag, miss = noise.error_rates(1.0, threshold, 0.0, sigma_s)
    print(f"single window at {AMPLITUDE * 1e3:g} mVp, threshold {threshold:.2f} S: false-flag rate "
          f"{false_flag:.2e} a window, miss rate {miss:.2e} a pulse (estimate)")
    amplitude = noise.amplitude_for_rate(sigma_s, ERROR_RATE, AMPLITUDE)
    print(f"amplitude for {ERROR_RATE:.0e} false flags and {ERROR_RATE:.0e} misses (threshold moved to suit): "
          f"{amplitude * 1e3:.0f} mVp")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=ROOT / "tables")
    parser.add_argument("--values", type=Path, default=VALUES, help="sign-off values.csv with the Monte Carlo row")
    parser.add_argument("--work", type=Path, help="keep the ngspice runs in this folder")
    parser.add_argument("--no-noise", action="store_true", help="skip the .noise run")
    args = parser.parse_args(argv)

    tables = {kind: read_table(args.tables / f"gmid_{kind}.csv") for kind in ("nfet", "pfet")}
    lock = corners_of_lock(ROOT / "signoff/jured.limits.toml")
    corners = [corner for corner in lock if corner[1] in ("tt", "ss", "ff")]
    typical = next(corner for corner in lock if corner[0] == "tt")
    devices = offset.read_squarer()
    rows = offset.monte_carlo_rows(CONFIG, MONTE_CARLO_FIGURE)
    if not rows:
        raise ValueError(f"{CONFIG.relative_to(ROOT)} has no sigma row on {MONTE_CARLO_FIGURE}")
    monte_carlo = offset.monte_carlo_sigma(args.values, rows)
    search_time, votes, search_count = search_length()

    with tempfile.TemporaryDirectory() as scratch:
        work = args.work or Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        k_tt, rdiff, tau = squarer_gain(work, typical)
        points = device_points(work, devices)
        chain = None if args.no_noise else chain_noise_run(work, typical)
        elements = None if args.no_noise else gate_networks(work)

    design = {}
    for key, (name, count) in PAIRS_AND_LOADS.items():
        device = devices[name]
        design[key] = {"kind": device["kind"], "w": device["w"] * device["m"], "l": device["l"],
                       "id": points[name]["id"], "count": count}

    print("Jured error budget (model: gm/ID tables, square law, Pelgrom; K and operating points from ngspice "
          "at tt on the schematic, noise from the noise bench's deck at tt on the extracted squarer)")
    print()
    print("| device | W um | L um | ID uA | count |")
    print("|---|---|---|---|---|")
    for name, dev in design.items():
        print(f"| {name} | {dev['w']:g} | {dev['l']:g} | {dev['id'] * 1e6:.1f} | {dev['count']} |")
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
        pairs_and_loads = []
        for key in PAIRS_AND_LOADS:
            dev = dict(design[key])
            gm_id, ft = operating_point(tables[dev["kind"]], process, dev["l"], dev["id"] / dev["w"])
            dev.update(gm=gm_id * dev["id"], gm_id=gm_id, ft=ft)
            pairs_and_loads.append(dev)
        # Vod = (k_n + k_p) A^2 R / 4 for a tone: one device of each pair, not both
        k_sum = sum(square_law_coefficient(dev["gm_id"], dev["id"]) for dev in pairs_and_loads[:2])
        results[name] = {"k_sum": k_sum, "devices": pairs_and_loads,
                         "sigma_offset": offset_sigma_in_s(pairs_and_loads, k_sum),
                         "step": dac_step_in_s(DESIGN["dac_unit_a"], k_sum)}

    delays = {row["corner"]: float(row["tpd_ps"]) for row in read_rows(args.tables / "delay_inv.csv", {"corner", "tpd_ps"})}
    k_sum_tt = results["tt"]["k_sum"]
    print("| corner | fT pair_n GHz | fT pair_p GHz | S/S_tt (k only) | sigma offset before trim, square law (S) "
          "| DAC step (S) | range (S) | parts beyond range | strobe path ps |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, result in results.items():
        pair_n, pair_p = result["devices"][:2]
        span = 31 * result["step"]
        beyond = 2 * noise.gaussian_tail(span / result["sigma_offset"])
        # the comparator strobe passes an inverter, a NOR and a buffer: about four FO4 delays
        print(f"| {name} | {pair_n['ft'] / 1e9:.1f} | {pair_p['ft'] / 1e9:.1f} | {result['k_sum'] / k_sum_tt:.2f} "
              f"| {result['sigma_offset']:.1f} | {result['step']:.3f} | +-{span:.1f} | {beyond:.0%} "
              f"| {4 * delays[name]:.0f} |")
    s_min = min(result["k_sum"] / k_sum_tt for result in results.values())
    step_max = max(result["step"] for result in results.values())
    threshold = s_min / 2
    print()
    print(f"threshold: {threshold:.2f} S (half the smallest S over these corners)")
    print(f"worst pulse margin after the search: {s_min - threshold - step_max:.2f} S; empty margin: {threshold:.2f} S")

    print()
    print(f"K at tt (sqgain deck, ngspice): {k_tt:.1f} V^-1, differential output resistance {rdiff / 1e3:.1f} kohm; "
          f"S is {signal_vod(k_tt) * 1e3:.3f} mV of static Vod")
    print()
    print_offset(devices, points, k_tt, rdiff, monte_carlo, 31 * results["tt"]["step"])

    if chain is not None:
        print_noise(chain, elements, points, rdiff, tau, typical, threshold, step_max,
                    (search_time, votes, search_count))
    return 0


if __name__ == "__main__":
    sys.exit(main())
