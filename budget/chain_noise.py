"""Noise of the whole chain at the comparator's input, referred to the squarer's output."""
import math
import sys
from pathlib import Path

import numpy as np

import netlist
import noise

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))
import stimulus  # noqa: E402
import timing  # noqa: E402

NOISE_START = 1e3
NOISE_STOP = 100e9
POINTS_PER_DECADE = 40
WINDOWS = timing.WINDOWS_S
WINDOW = timing.SEARCH_WINDOW_S
PULSE_PEAK = 0.030
PULSE_AT = 12.0025e-9
ERROR_RATE = 1e-3
COARSE_CODE = 64
FINE_CODE = 31
COARSE_BITS = 7
FINE_BITS = 6

# The integrator's gain G is read where 2 pi f |H| is flat: well above its leak pole (about
# 0.2 MHz) and well below the poles of its gm stage.
GAIN_BAND = (5e6, 50e6)
GAIN_FLATNESS = 0.1

# Per-device densities must add up to ngspice's total within this share at every frequency.
SUM_TOLERANCE = 0.02

# StrongARM estimate: channel noise factor, taken high on purpose
CMP_GAMMA = 1.0
BOLTZMANN = noise.BOLTZMANN

SPECTRUM = "chain_noise.txt"
DEVICE_FILES = "noise_devices"
TRANSFER = "noise_transfer.txt"
VECTORS_PER_FILE = 20

KIT_DEVICES = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet",
               "sky130_fd_pr__pfet_01v8_hvt": "pfet", "sky130_fd_pr__res_high_po_0p35": "res_high_po", "sky130_fd_pr__res_high_po_1p41": "res_high_po",
               "sky130_fd_pr__res_high_po_0p69": "res_high_po", "sky130_fd_pr__res_high_po_2p85": "res_high_po",
               "sky130_fd_pr__res_high_po_5p73": "res_high_po", "sky130_fd_pr__res_xhigh_po_0p35": "res_xhigh_po"}
SILENT = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}

CIRCUIT = """\
* supply, bias current and reference
vsup vdd 0 {vdd}
ib vdd ibias 10u
vref vrs 0 0.9
rref vrs vref 1k
XCref vref 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* 100 ohm differential source, quiet at DC, one pulse in the transient
{sources}
rsp srcp in_p 50
rsn srcn in_n 50

Xbias ibias vgn vgp vbn vbnc vbpc vbi vbd vc vdd 0 jured_bias
Xsq in_p in_n out_p out_n vref vgn vgp vbn vbnc vbpc gln gpl vc vc vdd 0 jured_sq

* trim stages at coarse {coarse} and fine {fine}, half step off
Xcdac {coarse_bits} gln gpl vref vbn vdd 0 jured_cdac
Xdac {fine_bits} 0 vdd out_p out_n vbd vdd 0 jured_dac

* integrator: integrating at DC, one reset and one window in the transient
vintd int_d 0 dc {vdd} pwl(0 0 2e-9 0 2.1e-9 {vdd} 34e-9 {vdd} 34.1e-9 0)
vrstd rst_d 0 dc 0 pwl(0 {vdd} 2e-9 {vdd} 2.1e-9 0)
xinv1 int_d 0 0 vdd vdd intb sky130_fd_sc_hd__inv_2
xinv2 intb 0 0 vdd vdd int sky130_fd_sc_hd__inv_2
xinv3 rst_d 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2
xinv4 rstb 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
Xint out_p out_n int intb rst rstb vref vbi o_p o_n pcm pcm vdd 0 jured_int

* comparator in precharge, threshold at zero
vclk clk 0 0
Xcmp o_p o_n vref vref 0 vdd clk q vdd 0 jured_cmp

* The integrating state has no DC operating point of its own, since the hold caps integrate any
* offset until the outputs rail. These inductors hold both outputs at vref at DC, as at the start
* of a window, and are open from the lowest .noise frequency up (6e12 ohm at 1 kHz).
lhp o_p vref 1e9
lhn o_n vref 1e9

* differential test current for the integrator's transfer
iinj out_n out_p dc 0 ac 1
"""


def code_nodes(code, bits):
    """Nodes for a code's bits, MSB first, then their complements: vdd for a one, 0 for a zero."""
    levels = [(code >> bit) & 1 for bit in range(bits - 1, -1, -1)]
    return " ".join(["vdd" if level else "0" for level in levels]
                    + ["0" if level else "vdd" for level in levels])


def sources():
    samples = stimulus.points([(PULSE_PEAK, PULSE_AT)])
    lines = []
    for name, node, sign in (("vsp", "srcp", 1), ("vsn", "srcn", -1)):
        text = stimulus.pwl_source(name, node, sign, samples)
        lines.append(text.replace(f"{name} {node} 0 pwl(", f"{name} {node} 0 dc 0.9 ac {sign} pwl(", 1))
    return "\n".join(lines)


def circuit(vdd):
    return CIRCUIT.format(vdd=vdd, sources=sources(), coarse=COARSE_CODE, fine=FINE_CODE,
                          coarse_bits=code_nodes(COARSE_CODE, COARSE_BITS),
                          fine_bits=code_nodes(FINE_CODE, FINE_BITS))


def read_cells(text):
    """Ports and instances (name, nodes, model) of every subcircuit, in one pass."""
    ports, cells, inside = {}, {}, None
    for number, line in netlist.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"line {number}: .subckt without a name")
            inside = words[1].lower()
            ports[inside] = [word.lower() for word in words[2:] if "=" not in word]
            cells[inside] = []
        elif keyword == ".ends":
            inside = None
        elif keyword.startswith("x") and inside is not None:
            nodes, model, _ = netlist.parse_instance(words, number)
            cells[inside].append((keyword, [node.lower() for node in nodes], model.lower()))
    return ports, cells


def flat_devices(text, top_instances):
    """Every kit device under the given instances as (ngspice path, kind, nodes, model),
    flattened through the subcircuits of text. A model that is neither a known kit device nor
    a known silent one fails, so that no noisy element is left out."""
    ports, cells = read_cells(text)
    found = []

    def place(instance, nodes, model, path):
        name = f"{path}.{instance}" if path else instance
        if model in cells:
            if len(nodes) != len(ports[model]):
                raise ValueError(f"{name}: {len(nodes)} nodes for the {len(ports[model])} ports of {model}")
            mapping = dict(zip(ports[model], nodes))
            for inner, inner_nodes, inner_model in cells[model]:
                place(inner, [mapping.get(node, f"{name}.{node}") for node in inner_nodes], inner_model, name)
        elif model in KIT_DEVICES:
            found.append((name, KIT_DEVICES[model], nodes, model))
        elif model not in SILENT:
            raise ValueError(f"{name}: no subcircuit or known device {model}, its noise would be missed")

    for instance, model, nodes in top_instances:
        place(instance.lower(), nodes, model.lower(), "")
    return found


def top_instances(text):
    """The X lines of the chain's circuit with their nodes and subcircuit."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            found.append((words[0], nodes[-1], [node.lower() for node in nodes[:-1]]))
    return found


def vector_name(device):
    """The .noise vector that holds one kit device's total density."""
    path, kind, _, model = device
    if kind in ("nfet", "pfet"):
        return f"onoise.m.{path}.m{model}"
    return [f"onoise_r.{path}.x0.rbody", f"onoise_r.{path}.x0.rhead"]


def device_vectors(devices):
    names = []
    for device in devices:
        name = vector_name(device)
        names += name if isinstance(name, list) else [name]
    return names


BENCH_RESISTORS = ("rref", "rsp", "rsn")


def control(devices, vdd):
    """The control block: .noise with every device's density, the integrator's transfer, the
    comparator's operating points and S from one pulse against an empty window."""
    vectors = device_vectors(devices) + [f"onoise_{name}" for name in BENCH_RESISTORS]
    lines = ["set num_threads=1", "option sparse", "set wr_singlescale", "set wr_vecnames", "set sqrnoise",
             f"noise v(o_p,o_n) vsp dec {POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
             "setplot noise1", f"wrdata {DEVICE_FILES}_total.txt onoise_spectrum"]
    for index, start in enumerate(range(0, len(vectors), VECTORS_PER_FILE)):
        lines.append(f"wrdata {DEVICE_FILES}_{index}.txt " + " ".join(vectors[start:start + VECTORS_PER_FILE]))
    lines += ["unset sqrnoise", "alter vsp acmag = 0", "alter vsn acmag = 0",
              f"ac dec {POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
              "let hmag = mag((v(o_p)-v(o_n))/(v(out_p)-v(out_n)))", f"wrdata {TRANSFER} hmag"]

    # comparator: capacitance of its sense node in precharge, input pair with the tail on
    probe = "@m.xcmp.{}.msky130_fd_pr__{}_01v8[{}]"
    lines += ["op"]
    for name, device, kind, what in (("cmp_cbd1", "xm1", "nfet", "capbd"), ("cmp_cbd2", "xm2", "nfet", "capbd"),
                                     ("cmp_cbs5", "xm5", "nfet", "capbs"), ("cmp_cbd11", "xm11", "pfet", "capbd")):
        lines += [f"let value = {probe.format(device, kind, what)}", f'echo "{name} = $&value"']
    lines += [f"alter vclk dc = {vdd}", "op",
              "let value = v(o_p) - v(xcmp.tail)", 'echo "cmp_vgs = $&value"']
    for name, device, what in (("cmp_vth1", "xm1", "vth"), ("cmp_vth5", "xm5", "vth")):
        lines += [f"let value = {probe.format(device, 'nfet', what)}", f'echo "{name} = $&value"']
    lines += ["alter vclk dc = 0"]

    flat = "[ 0 0.9 1 0.9 ]"
    lines += ["save o_p o_n", "tran 50p 36n 0 200p", "let vout = v(o_p) - v(o_n)",
              "meas tran pulse_out find vout at=34n",
              f"alter @vsp[pwl] = {flat}", f"alter @vsn[pwl] = {flat}",
              "tran 100p 36n 0 500p", "let vout = v(o_p) - v(o_n)", "meas tran empty_out find vout at=34n"]
    return lines


def deck(includes, vdd, cells_text):
    """The whole deck. includes are the model header and the cells, as .include lines or text;
    cells_text is the cells' netlist, from which every noisy device is listed."""
    body = circuit(vdd)
    devices = flat_devices(cells_text, top_instances(body))
    lines = ["* Jured whole-chain noise at the comparator input"] + list(includes) + [body, ".control"]
    lines += control(devices, vdd) + [".endc", ".end", ""]
    return "\n".join(lines), devices


def read_vectors(path):
    """A wrdata table with one scale column and named vectors: (frequency, {name: values})."""
    path = Path(path)
    with open(path) as table:
        header = table.readline().split()
        if len(header) < 2:
            raise ValueError(f"{path}: no vector names on the first line")
        rows = []
        for number, line in enumerate(table, 2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise ValueError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from error
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return data[:, 0], {name: data[:, column] for column, name in enumerate(header[1:], 1)}


def integrator_gain(freq, transfer, band=GAIN_BAND, flatness=GAIN_FLATNESS):
    """G (1/s), the integrator's gain from the squarer output to the comparator input, as the
    median of 2 pi f |H| over band. A band where that product is not flat within flatness fails."""
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than three points between {band[0]:g} and {band[1]:g} Hz")
    product = 2 * np.pi * freq[inside] * transfer[inside]
    gain = float(np.median(product))
    if not gain > 0 or np.max(np.abs(product / gain - 1)) > flatness:
        raise ValueError(f"2 pi f |H| ranges from {product.min():.4g} to {product.max():.4g} /s between "
                         f"{band[0]:g} and {band[1]:g} Hz: the integrator is not integrating")
    return gain


def referral(freq, transfer, gain, band=GAIN_BAND):
    """Weight that takes a density at the comparator input to the squarer output.

    Up to the top of the gain band it is 1/|H|^2, so the integrator's leak, which a reset
    integrator never sees for long, is divided out. Above it the weight is that of an ideal
    integrator, (2 pi f / G)^2, so the integrator's own roll-off and peaking stay in the figure.
    """
    if np.any(transfer <= 0):
        raise ValueError("the integrator's transfer is zero at some frequency")
    return np.where(freq > band[1], (2 * np.pi * freq / gain) ** 2, 1 / transfer**2)


def comparator_sigma(values, temperature, gamma=CMP_GAMMA):
    """Input-referred rms noise (V) of the StrongARM, a hand estimate from its devices.

    The four input devices, two on each sense node, integrate their channel noise on the node
    capacitance Cx while the nodes fall by the latch NMOS threshold Vt. With gm/ID of the input
    pair, the integration gain is A = (gm/ID) Vt / 2 and the input-referred variance is
    16 k T gamma / ((gm/ID) Cx Vt), plus the kT/Cx left on both nodes by the precharge over A^2.
    """
    capacitance = values["cmp_cbd1"] + values["cmp_cbd2"] + values["cmp_cbs5"] + values["cmp_cbd11"] + 2e-15
    overdrive = values["cmp_vgs"] - values["cmp_vth1"]
    threshold = values["cmp_vth5"]
    if min(capacitance, overdrive, threshold) <= 0:
        raise ValueError(f"comparator estimate: Cx {capacitance:.3g} F, overdrive {overdrive:.3g} V, "
                         f"Vt {threshold:.3g} V")
    gm_id = 2 / overdrive
    kt = BOLTZMANN * temperature
    gain = gm_id * threshold / 2
    variance = 16 * kt * gamma / (gm_id * capacitance * threshold) + 2 * kt / capacitance / gain**2
    return math.sqrt(variance), {"cx_ff": capacitance * 1e15, "gm_id": gm_id, "vt": threshold}


def window_variances(freq, psd, windows=WINDOWS):
    return {window: noise.window_variance(freq, psd, window) for window in windows}


def top_contributors(shares, count=3):
    """The largest shares, largest first; equal shares in name order."""
    if len(shares) < count:
        raise ValueError(f"{len(shares)} contributors, need {count}")
    return sorted(shares.items(), key=lambda item: (-item[1], item[0]))[:count]


def write_spectrum(path, freq, psd, note=()):
    lines = [f"# {line}" for line in note] + [f"{f:.6e} {p:.6e}" for f, p in zip(freq, psd)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_spectrum(path):
    """Frequency (Hz) and density (V^2/Hz) of a two-column table; # starts a comment line.
    Rising positive frequencies and finite, non-negative densities, or it fails."""
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: expected frequency and density, got {line.strip()}")
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from error
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    freq, psd = np.array(rows).T
    if not np.all(np.isfinite(rows)) or np.any(psd < 0):
        raise ValueError(f"{path}: a density is negative or not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and rising")
    return freq, psd


def describe(device):
    path, kind, nodes, _ = device
    if kind in ("nfet", "pfet"):
        return f"{path} ({kind}, gate {nodes[1]}, channel {nodes[0]} to {nodes[2]})"
    return f"{path} ({kind}, {nodes[0]} to {nodes[1]})"


def analyse(folder, devices, values, temperature):
    """Every figure of the chain from a finished run in folder."""
    folder = Path(folder)
    freq, total = read_vectors(folder / f"{DEVICE_FILES}_total.txt")
    total = total["onoise_spectrum"]
    parts = {}
    index = 0
    while (folder / f"{DEVICE_FILES}_{index}.txt").exists():
        part_freq, vectors = read_vectors(folder / f"{DEVICE_FILES}_{index}.txt")
        if not np.allclose(part_freq, freq, rtol=1e-9):
            raise ValueError(f"{DEVICE_FILES}_{index}.txt is on another frequency grid")
        parts.update(vectors)
        index += 1
    transfer_freq, transfer = read_vectors(folder / TRANSFER)
    transfer = transfer["hmag"]
    if transfer_freq.shape != freq.shape or not np.allclose(transfer_freq, freq, rtol=1e-6):
        raise ValueError("the .ac and .noise runs are on different frequency grids")
    if not (math.isclose(freq[0], NOISE_START, rel_tol=1e-3) and math.isclose(freq[-1], NOISE_STOP, rel_tol=1e-3)):
        raise ValueError(f"the .noise run spans {freq[0]:g} to {freq[-1]:g} Hz")

    per_device = {}
    for device in devices:
        names = vector_name(device)
        names = names if isinstance(names, list) else [names]
        missing = [name for name in names if name not in parts]
        if missing:
            raise ValueError(f"no density for {', '.join(missing)}")
        per_device[describe(device)] = sum(parts[name] for name in names)
    for name in BENCH_RESISTORS:
        if f"onoise_{name}" not in parts:
            raise ValueError(f"no density for bench resistor {name}")
        per_device[f"{name} (bench resistor)"] = parts[f"onoise_{name}"]
    summed = sum(per_device.values())
    worst = float(np.max(np.abs(summed / total - 1)))
    if worst > SUM_TOLERANCE:
        raise ValueError(f"the devices add up to the total only within {worst:.1%}: a noise source is missing")

    gain = integrator_gain(freq, transfer)
    weight = referral(freq, transfer, gain)
    referred = total * weight

    pulse_out, empty_out = values["pulse_out"], values["empty_out"]
    s_volts = pulse_out - empty_out
    if not s_volts > 0:
        raise ValueError(f"the pulse window reads {pulse_out:.4g} V against {empty_out:.4g} V empty")
    s_vs = s_volts / gain
    cmp_volts, cmp_parts = comparator_sigma(values, temperature)
    cmp_var = (cmp_volts / gain) ** 2

    sigma = {window: math.sqrt(variance + cmp_var) / s_vs
             for window, variance in window_variances(freq, referred).items()}
    chain_var = noise.window_variance(freq, referred, WINDOW) + cmp_var
    shares = {name: noise.window_variance(freq, psd * weight, WINDOW) / chain_var
              for name, psd in per_device.items()}
    shares["xcmp (StrongARM, hand estimate)"] = cmp_var / chain_var
    return {"freq": freq, "referred": referred, "gain": gain, "s_volts": s_volts, "s_vs": s_vs,
            "empty_s": empty_out / s_volts, "sigma": sigma, "shares": shares, "cmp_volts": cmp_volts,
            "cmp_parts": cmp_parts, "amplitude": noise.amplitude_for_rate(sigma[WINDOW], ERROR_RATE, PULSE_PEAK)}
