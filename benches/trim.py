#!/usr/bin/env python3
"""Trim bench for one mismatch sample: offset, trim steps, a DC search and the drift."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "budget"))
import behavioural  # noqa: E402
import noise  # noqa: E402
from simulate import gain_only  # noqa: E402,F401
import stimulus  # noqa: E402
import timing  # noqa: E402

COARSE_BITS = 7
FINE_BITS = 6
FINE_PARK = 8
COARSE_MID = 64
FINE_ZERO = 31
HOLD_OHM = 1e-3
OPEN_OHM = 1e12
TEST_VOD = 1e-3
TONE_PEAK = 0.025
PULSE_PEAK = 0.03
ENVELOPE_NS = 1.71
LINEAR_S = 8.0
# S, the typical integrated 30 mVp signal: the nominal part at tt integrating one pulse against an
# empty window (nominal_deck). The nominal bench checks it in every sign-off run (row nominal_s).
TYPICAL_S_V = 30.13e-3
PULSE_AT = 12.0025e-9
OTHER_TEMP = {-40.0: 85.0}
OTHER_SUPPLY = {1.62: 1.98}
NOISE_START = 1e3
NOISE_STOP = 100e9
SPECTRUM = "noise_spectrum.txt"
SAVE = "save out_p out_n o_p o_n vc vref vmp#branch vmn#branch"

REFERENCES = """\
* supply, bias current and reference
vsup vdd 0 {vdd}
ib vdd ibias 10u
vref vrs 0 0.9
rref vrs vref 1k
XCref vref 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
"""
SOURCE = """{sources}
rsp srcp in_p 50
rsn srcn in_n 50
"""
SQUARER = """Xbias ibias vgn vgp vbn vbnc vbpc vbi vbd vc vdd 0 jured_bias
Xsq in_p in_n out_p out_n vref vgn vgp vbn vbnc vbpc gln gpl vc vc vdd 0 jured_sq
"""
INTEGRATOR = """xinv1 int_d 0 0 vdd vdd intb sky130_fd_sc_hd__inv_2
xinv2 intb 0 0 vdd vdd int sky130_fd_sc_hd__inv_2
xinv3 rst_d 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2
xinv4 rstb 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
Xint out_p out_n int intb rst rstb vref vbi o_p o_n pcm pcm vdd 0 jured_int
Xcmp o_p o_n vref vref vdd 0 0 q vdd 0 jured_cmp
"""

CIRCUIT = REFERENCES + """
* 100 ohm differential source, quiet until the gain or pulse reading
""" + SOURCE + "\n" + SQUARER + """Xcdac c6 c5 c4 c3 c2 c1 c0 cb6 cb5 cb4 cb3 cb2 cb1 cb0 gln gpl vref vbn vdd 0 jured_cdac
Xdac t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 h hb out_p out_n vbd vdd 0 jured_dac

* codes: the voltage of ccode and fcode is the code, so that a DC sweep steps through every code
* from the last solution
vccode ccode 0 {coarse}
vfcode fcode 0 {fine}
vh h 0 {half_level}
vhb hb 0 {half_bar}
{code_sources}

* integrator and its comparator load, held in reset unless a transient integrates
vintd int_d 0 pwl(0 0 1 0)
vrstd rst_d 0 pwl(0 {vdd} 1 {vdd})
""" + INTEGRATOR + """
* output meters: 1 mohm holds both outputs at the common node vo, 1 Tohm lets them go
vmp out_p mp 0
rmp mp vo {hold}
vmn out_n mn 0
rmn mn vo {hold}
"""

# S needs only the squarer and the integrator with its comparator load: the trim stages shift
# the outputs, which the empty window takes out again.
NOMINAL_CIRCUIT = REFERENCES + """
* 100 ohm differential source
""" + SOURCE + "\n" + SQUARER + """
* integrator and its comparator load, released for one window
vintd int_d 0 pwl(0 0 2e-9 0 2.1e-9 {vdd} 34e-9 {vdd} 34.1e-9 0)
vrstd rst_d 0 pwl(0 {vdd} 2e-9 {vdd} 2.1e-9 0)
""" + INTEGRATOR

HOLD = [f"alter rmp = {HOLD_OHM}", f"alter rmn = {HOLD_OHM}"]
FREE = [f"alter rmp = {OPEN_OHM}", f"alter rmn = {OPEN_OHM}"]


def code_sources():
    """Bit k of a code node, rounded so that a code voltage lands on whole codes, at the supply's
    level."""
    lines = []
    for name, node, bits in (("c", "ccode", COARSE_BITS), ("t", "fcode", FINE_BITS)):
        for bit in range(bits - 1, -1, -1):
            level = f"(floor((v({node})+0.5)/{2 ** bit}) - 2*floor((v({node})+0.5)/{2 ** (bit + 1)}))"
            lines.append(f"B{name}{bit} {name}{bit} 0 V = v(vdd)*{level}")
            lines.append(f"B{name}b{bit} {name}b{bit} 0 V = v(vdd)*(1 - {level})")
    return "\n".join(lines)


TONE_SOURCES = "vsp srcp 0 sin(0.9 0 4g) ac 1\nvsn srcn 0 sin(0.9 0 4g)"


def pulse_sources():
    """One 30 mVp pulse peaking 10 ns into a window that opens at 2 ns, off the 5 ps grid."""
    samples = stimulus.points([(PULSE_PEAK, PULSE_AT)])
    return stimulus.pwl_source("vsp", "srcp", 1, samples) + "\n" + stimulus.pwl_source("vsn", "srcn", -1, samples)


def circuit(vdd, sources=TONE_SOURCES):
    return CIRCUIT.format(vdd=vdd, code_sources=code_sources(), hold=HOLD_OHM, coarse=COARSE_MID,
                          fine=FINE_ZERO, half_level=0, half_bar=vdd, sources=sources)


def codes(vdd, coarse, fine, half):
    """Control lines that set the codes; each may be a number or a control variable."""
    return [f"alter vccode dc = {coarse}", f"alter vfcode dc = {fine}",
            f"let lv = {vdd}*{half}", "alter vh dc = $&lv", f"let lv = {vdd} - lv", "alter vhb dc = $&lv"]


def held(tag, vdd, coarse="$cc", fine="$fc", half="$hh"):
    """Short-circuit differential current at a code, outputs held."""
    return codes(vdd, coarse, fine, half) + ["op", "let isc = (i(vmp) - i(vmn))/2", f'echo "{tag} = $&isc"']


def state(tag, vdd, coarse="$cc", fine="$fc", half="$hh"):
    """Vod, output common mode and the CMFB control at a code, outputs free."""
    return codes(vdd, coarse, fine, half) + [
        "op", "let vod = v(out_p) - v(out_n)", "let vcm = (v(out_p) + v(out_n))/2 - v(vref)",
        f'echo "{tag}_vod = $&vod"', f'echo "{tag}_vcm = $&vcm"', f'echo "{tag}_vc = $&v(vc)"']


def held_at_supply(tag, vdd, other_vdd):
    """held() at the final codes with the supply moved to other_vdd, then put back."""
    return [f"alter vsup dc = {other_vdd}"] + held(tag, other_vdd) + [f"alter vsup dc = {vdd}"]


def rdiff(tag):
    """Differential resistance at the codes set, read as the current change for 1 mV of Vod."""
    return ["op", "let isc = (i(vmp) - i(vmn))/2", "set isc_a = $&isc", f"alter vmp dc = {TEST_VOD}",
            "op", f"let rd = {TEST_VOD}/($isc_a - (i(vmp) - i(vmn))/2)", f'echo "{tag} = $&rd"',
            "alter vmp dc = 0"]


def window(vdd, lines):
    """The integrator released from reset for 32 ns from 2 ns around the given transient."""
    return ([f"alter @vintd[pwl] = [ 0 0 2e-9 0 2.1e-9 {vdd} 34e-9 {vdd} 34.1e-9 0 ]",
             f"alter @vrstd[pwl] = [ 0 {vdd} 2e-9 {vdd} 2.1e-9 0 ]"] + lines
            + ["alter @vintd[pwl] = [ 0 0 1 0 ]", f"alter @vrstd[pwl] = [ 0 {vdd} 1 {vdd} ]"])


def integrator_gain(tag, vdd):
    """End-of-window differential output for +-1 mV of static Vod held at the outputs."""
    lines = []
    for sign, name in ((1, "plus"), (-1, "minus")):
        lines += [f"alter vmp dc = {sign * TEST_VOD / 2}", f"alter vmn dc = {-sign * TEST_VOD / 2}",
                  "tran 50p 36n 0 500p", "let vout = v(o_p) - v(o_n)",
                  f"meas tran {tag}_{name} find vout at=34n"]
    return window(vdd, lines + ["alter vmp dc = 0", "alter vmn dc = 0"])


def tone_gain(tag):
    """Squarer gain for a 50 mVp 4 GHz tone at the codes set, outputs free, integrator in
    reset: the tone's Vod averaged from 20 to 30 ns against the quiet operating point."""
    return ["op", "let vodq = v(out_p) - v(out_n)", f'echo "{tag}_off = $&vodq"',
            f"alter @vsp[sin] = [ 0.9 {TONE_PEAK} 4e9 ]", f"alter @vsn[sin] = [ 0.9 {-TONE_PEAK} 4e9 ]",
            "tran 10p 30n 0 50p", "let vodt = v(out_p) - v(out_n)",
            f"meas tran {tag}_on avg vodt from=20n to=30n",
            "alter @vsp[sin] = [ 0.9 0 4e9 ]", "alter @vsn[sin] = [ 0.9 0 4e9 ]"]


def noise_lines(vdd, spectrum):
    """Differential output noise density at the final codes, outputs free, integrator in reset,
    written as V^2/Hz from NOISE_START to NOISE_STOP."""
    # A save list leaves the noise analysis with nothing to write, so it is lifted for this run.
    # ngspice's noise analysis runs on SPARSE only
    return codes(vdd, "$cc", "$fc", "$hh") + [
        "delete all", "option sparse", "set sqrnoise",
        f"noise v(out_p,out_n) vsp dec 40 {NOISE_START:g} {NOISE_STOP:g}", "setplot previous",
        f"wrdata {spectrum} onoise_spectrum", "unset sqrnoise", "option klu", SAVE]


def search_lines(vdd):
    """The controller's search on the transistors at DC, outputs held: coarse with the fine code
    parked, then fine; a bit is cleared when the output current reads above zero, which is when
    Vod would (the differential resistance is positive)."""
    lines = [f"set cc = {COARSE_MID}", f"set fc = {FINE_PARK}", "set hh = 0"]
    for stage, bits in (("cc", COARSE_BITS), ("fc", FINE_BITS)):
        if stage == "fc":
            lines.append(f"set fc = {2 ** (FINE_BITS - 1)}")
        for bit in range(bits - 1, -1, -1):
            lines += codes(vdd, "$cc", "$fc", "$hh")
            lines += ["op", "let isc = (i(vmp) - i(vmn))/2", f'echo "try_{stage}{bit} = $&isc"',
                      "if isc > 0", f"let nc = ${stage} - {2 ** bit}", f"set {stage} = $&nc", "end"]
            if bit:
                lines += [f"let nc = ${stage} + {2 ** (bit - 1)}", f"set {stage} = $&nc"]
    return lines + ["set hh = 1", 'echo "end_coarse = $cc"', 'echo "end_fine = $fc"']


def deck(title, header, netlist, vdd, control, sources=TONE_SOURCES, nodeset=()):
    # KLU solves these operating points in half the time; the noise analysis switches to SPARSE
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", circuit(vdd, sources),
                      *nodeset, ".option klu", ".control", "set num_threads=1", SAVE] + control
                     + [".endc", ".end", ""])


def start_deck(header, netlist, vdd):
    """One operating point at mid code, outputs held, with every node voltage printed. Every
    held reading, and the free outputs at the final codes, lie near it."""
    # the save list would leave only the named nodes to print
    control = HOLD + codes(vdd, COARSE_MID, FINE_ZERO, 0) + ["delete all", "op", "print all"]
    return deck("Jured trim sample, starting point", header, netlist, vdd, control)


def driven_nodes(text):
    """Nodes that a voltage source of the circuit drives against ground."""
    nodes = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0][0] in "vVbB" and words[2] == "0":
            nodes.add(words[1].lower())
    return nodes


def nodeset(log, skip, per_line=6, least=20):
    """.nodeset cards from a printed operating point: every node voltage but those in skip.
    Newton fails from the kit's junction guesses here and needs gmin stepping (about a thousand
    iterations); from a nearby solution it converges in ten to forty, and the nodes are let go
    before it does."""
    cards = []
    for line in log.splitlines():
        match = re.match(r"^([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1).lower() in skip:
            continue
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ValueError(f"node {match.group(1)} reads {value}")
        cards.append(f"v({match.group(1)})={value:.9g}")
    if len(cards) < least:
        raise ValueError(f"the starting point printed only {len(cards)} node voltages")
    return [".nodeset " + " ".join(cards[start:start + per_line]) for start in range(0, len(cards), per_line)]


def sample_deck(header, netlist, vdd, other_temp, other_vdd=None, start=()):
    control = list(HOLD)

    # offset, resistance and every bit's step, outputs held
    control += held("i_c63", vdd, COARSE_MID - 1, FINE_ZERO, 0)
    control += held("i_c64", vdd, COARSE_MID, FINE_ZERO, 0)
    control += rdiff("rd_mid")
    for code in [0] + [1 << bit for bit in range(COARSE_BITS - 1)] + [2 ** COARSE_BITS - 1]:
        control += held(f"i_c{code}", vdd, code, FINE_ZERO, 0)
    for code in [0] + [1 << bit for bit in range(FINE_BITS)]:
        control += held(f"i_f{code}", vdd, COARSE_MID, code, 0)
    control += held("i_half", vdd, COARSE_MID, 0, 1)

    # the search, then the residual at the end codes and the coarse output at the end code and
    # either side of it
    control += search_lines(vdd)
    control += held("i_final", vdd)
    control += ["let cu = $cc + 1", "if cu > 127", "let cu = 127", "end", "set cu = $&cu",
                "let cd = $cc - 1", "if cd < 0", "let cd = 0", "end", "set cd = $&cd"]
    control += held("i_cend", vdd, "$cc", FINE_ZERO, 0) + ['echo "c_up = $cu"', 'echo "c_down = $cd"']
    control += held("i_cup", vdd, "$cu", FINE_ZERO, 0)
    control += held("i_cdown", vdd, "$cd", FINE_ZERO, 0)
    control += integrator_gain("gint", vdd)

    # the states around the search, the tone and the noise, outputs free
    control += FREE
    control += state("mid", vdd, COARSE_MID, FINE_PARK, 0)
    control += state("clow", vdd, 0, FINE_PARK, 0)
    control += state("chigh", vdd, 2 ** COARSE_BITS - 1, FINE_PARK, 0)
    control += state("final", vdd)
    control += tone_gain("tone")
    control += noise_lines(vdd, SPECTRUM)
    control += HOLD

    # the same codes at the other supply, and at the other temperature with each supply
    if other_vdd is not None:
        control += held_at_supply("i_supply", vdd, other_vdd)
    if other_temp is not None:
        control += [f"option temp = {other_temp}"]
        control += held("i_other", vdd)
        control += integrator_gain("gother", vdd)
        if other_vdd is not None:
            control += held_at_supply("i_both", vdd, other_vdd)
    return deck("Jured trim sample", header, netlist, vdd, control, nodeset=start)


def nominal_deck(header, netlist, vdd=1.8):
    """Squarer and integrator integrating one 30 mVp pulse and then an empty window: S is the
    difference. At tt without mismatch it is the nominal part's, TYPICAL_S_V."""
    flat = "[ 0 0.9 1 0.9 ]"
    # The empty window carries no 4 GHz carrier, so its step may be ten times the pulse's.
    control = [
        "tran 50p 36n 0 200p", "let vout = v(o_p) - v(o_n)", "meas tran pulse_out find vout at=34n",
        f"alter @vsp[pwl] = {flat}", f"alter @vsn[pwl] = {flat}",
        "tran 100p 36n 0 500p", "let vout = v(o_p) - v(o_n)", "meas tran empty_out find vout at=34n"]
    circuit = NOMINAL_CIRCUIT.format(vdd=vdd, sources=pulse_sources())
    return "\n".join(["* Jured nominal S", f".include {header}", f".include {netlist}", circuit,
                      ".control", "set num_threads=1", "save o_p o_n"] + control + [".endc", ".end", ""])


def search(reads_high, bits):
    """The controller's successive approximation, MSB first from mid-scale: a bit is cleared
    when the output at the trial code reads high."""
    code = 1 << (bits - 1)
    for bit in range(bits - 1, -1, -1):
        if reads_high(code):
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


def run(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=1500, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small|failed", line, re.IGNORECASE)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"the {name} run failed (exit {done.returncode}): {'; '.join(bad[:3]) or 'no message'}")
    return log


def readings(log):
    """Every "name = number" line of a log. A name printed twice reads as None, so that using it
    fails, and so does a number that is not finite."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        values[name] = None if name in values else value
    return values


def need(values, names):
    """The named readings; a missing, repeated or infinite one fails."""
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    repeated = [name for name in names if values[name] is None]
    if repeated:
        raise ValueError(f"printed more than once: {', '.join(repeated)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise ValueError(f"not finite: {', '.join(bad)}")
    return [values[name] for name in names]


def check_weights(weights, tolerance=0.25):
    """Binary bit weights read from one base code: each must be positive and within 25% of twice
    the one below. A clipped or stuck reading breaks the doubling."""
    if any(weight <= 0 for weight in weights):
        raise ValueError(f"a bit weight is not positive: {weights}")
    for lower, upper in zip(weights, weights[1:]):
        if abs(upper / lower - 2) > 2 * tolerance:
            raise ValueError(f"bit weights {lower:.4g} and {upper:.4g} are not in the ratio 2")


def agree(by_voltage, by_current, relative=0.02, absolute=0.02):
    """A reading by voltage and by current, in S, agree within 2% or 0.02 S."""
    return abs(by_voltage - by_current) <= max(relative * abs(by_current), absolute)


def replay(trials, bits, stage):
    """The end code that the printed trial outputs give under the controller's rule. Each trial
    code has the bit under test as its lowest set bit."""
    def reads_high(code):
        return trials[f"try_{stage}{(code & -code).bit_length() - 1}"] > 0
    return search(reads_high, bits)


def figures(sample, s_volts, temp, other_temp, vdd=None, other_vdd=None):
    """Every printed figure of one sample, in S of the typical integrated 30 mVp signal (s_volts).
    A residual at another supply is referred through the trim supply's resistance and gain."""
    if not s_volts > 0:
        raise ValueError(f"typical S is not positive: {s_volts:.4g} V")

    rd_mid, plus, minus = need(sample, ["rd_mid", "gint_plus", "gint_minus"])
    gain = (plus - minus) / (2 * TEST_VOD)
    mid_scale = rd_mid * gain / s_volts
    out = {"gint": gain, "rdiff_kohm": rd_mid / 1000}

    i_c63, i_c64 = need(sample, ["i_c63", "i_c64"])
    zero_trim = (i_c63 + i_c64) / 2
    out["offset_s"] = zero_trim * mid_scale
    coarse_zero, coarse_full = need(sample, ["i_c0", f"i_c{2 ** COARSE_BITS - 1}"])
    coarse = [value - coarse_zero for value in need(sample, [f"i_c{1 << bit}" for bit in range(COARSE_BITS)])]
    check_weights(coarse)
    fine_zero, = need(sample, ["i_f0"])
    fine = [value - fine_zero for value in need(sample, [f"i_f{1 << bit}" for bit in range(FINE_BITS)])]
    check_weights(fine)
    fine_step = sum(fine) / (2 ** FINE_BITS - 1)
    for bit, weight in enumerate(coarse):
        out[f"coarse_w{bit}_s"] = weight * mid_scale
    for bit, weight in enumerate(fine):
        out[f"fine_w{bit}_s"] = weight * mid_scale
    out["fine_step_s"] = fine_step * mid_scale
    out["step_ratio"] = coarse[0] / fine_step
    out["half_step"] = (need(sample, ["i_half"])[0] - fine_zero) / fine_step
    out["coarse_low_s"] = (coarse_zero - zero_trim) * mid_scale
    out["coarse_high_s"] = (coarse_full - zero_trim) * mid_scale

    end_coarse, end_fine = need(sample, ["end_coarse", "end_fine"])
    if replay(sample, COARSE_BITS, "cc") != end_coarse or replay(sample, FINE_BITS, "fc") != end_fine:
        raise ValueError("the end codes do not follow from the trial outputs")
    out["end_coarse"] = end_coarse
    out["end_fine"] = end_fine
    i_final, i_half = need(sample, ["i_final", "i_half"])
    out["resid_pre_s"] = (i_final - (i_half - fine_zero)) * mid_scale
    out["resid_s"] = i_final * mid_scale
    out["resid_steps"] = i_final / fine_step
    by_voltage = need(sample, ["final_vod"])[0] * gain / s_volts
    if not agree(by_voltage, out["resid_s"]):
        raise ValueError(f"final residual reads {by_voltage:.4g} S by voltage and {out['resid_s']:.4g} S by current")
    if abs(out["resid_s"]) > LINEAR_S:
        raise ValueError(f"final residual {out['resid_s']:.4g} S is beyond the integrator's linear range")

    for name in ("mid", "clow", "chigh", "final"):
        vcm, vc = need(sample, [f"{name}_vcm", f"{name}_vc"])
        out[f"vcm_{name}_mv"] = 1000 * vcm
        out[f"vc_{name}_v"] = vc
    on, off = need(sample, ["tone_on", "tone_off"])
    out["gain_db"] = 20 * math.log10(max(on - off, 1e-9) / (2 * TONE_PEAK))

    if other_temp is not None:
        i_other, other_plus, other_minus = need(sample, ["i_other", "gother_plus", "gother_minus"])
        other_scale = rd_mid * (other_plus - other_minus) / (2 * TEST_VOD) / s_volts
        resid_other = i_other * other_scale
        slope = (resid_other - out["resid_s"]) / (other_temp - temp)
        out["resid_other_s"] = resid_other
        out["drift_s_per_k"] = slope
        out["allowed_dt_k"] = 0.5 * out["fine_step_s"] / max(abs(slope), 1e-9)

    if other_vdd is not None:
        i_supply, = need(sample, ["i_supply"])
        out["resid_supply_s"] = i_supply * mid_scale
        slope = (out["resid_supply_s"] - out["resid_s"]) / (other_vdd - vdd)
        out["drift_s_per_v"] = slope
        out["allowed_dv_mv"] = 1000 * 0.5 * out["fine_step_s"] / max(abs(slope), 1e-9)
        if other_temp is not None:
            i_both, = need(sample, ["i_both"])
            out["resid_both_s"] = i_both * other_scale
    return out


def bent_weights(weights, full, bend):
    """Linear bit weights v_k whose bent outputs v - bend*v^2 are the measured single-bit
    weights, and the bent output of all bits together."""
    linear = []
    for weight in weights:
        if bend == 0:
            linear.append(weight)
            continue
        root = 1 - 4 * bend * weight
        if root < 0:
            return None, None
        linear.append((1 - math.sqrt(root)) / (2 * bend))
    total = sum(linear)
    return linear, total - bend * total**2 - full


def coarse_fit(weights, full):
    """The coarse stage's square-law bend (1/unit) and its linear bit weights, from the bit
    weights read one bit at a time and the output of all bits together (same unit, each from
    code 0). The bend is the root that makes the bent sum of the linear weights equal full."""
    if len(weights) < 2 or any(weight <= 0 for weight in weights) or full <= 0:
        raise ValueError(f"coarse weights must be positive: {weights}, all bits {full}")
    limit = 1 / (4 * max(weights))
    low, high = -limit, limit * (1 - 1e-9)
    low_error, high_error = bent_weights(weights, full, low)[1], bent_weights(weights, full, high)[1]
    if low_error is None or high_error is None or low_error * high_error > 0:
        raise ValueError(f"no square-law bend fits coarse weights {weights} and all bits {full}")
    for _ in range(200):
        middle = (low + high) / 2
        error = bent_weights(weights, full, middle)[1]
        if (error > 0) == (low_error > 0):
            low, low_error = middle, error
        else:
            high = middle
    bend = (low + high) / 2
    return bend, bent_weights(weights, full, bend)[0]


def coarse_output(linear, bend, code):
    total = sum(weight for bit, weight in enumerate(linear) if code >> bit & 1)
    return total - bend * total**2


def model_parameters(sample):
    """The model's squarer offset (V of Vod) and parameters for one sample: every trim weight
    as measured, in V of Vod through the sample's own differential resistance, and its own
    integrator gain. The trim output is zero at the zero-trim point, so off carries the offset."""
    rd_mid, plus, minus, on, off = need(sample, ["rd_mid", "gint_plus", "gint_minus", "tone_on", "tone_off"])
    i_c63, i_c64, coarse_zero, fine_zero, i_half = need(sample, ["i_c63", "i_c64", "i_c0", "i_f0", "i_half"])
    coarse = [value - coarse_zero for value in need(sample, [f"i_c{1 << bit}" for bit in range(COARSE_BITS)])]
    fine = [value - fine_zero for value in need(sample, [f"i_f{1 << bit}" for bit in range(FINE_BITS)])]
    coarse_full, i_cend, i_cup, i_cdown, c_end, c_up, c_down = need(
        sample, [f"i_c{2 ** COARSE_BITS - 1}", "i_cend", "i_cup", "i_cdown", "end_coarse", "c_up", "c_down"])
    zero_trim = (i_c63 + i_c64) / 2
    bend, linear = coarse_fit(coarse, coarse_full - coarse_zero)

    # The base puts the model exactly on the transistors at the coarse end code (read at fine
    # code FINE_ZERO, whose bits come off it), where the search ends; the codes either side
    # show how well the bend holds nearby.
    fine_at_zero = sum(weight for bit, weight in enumerate(fine) if FINE_ZERO >> bit & 1)
    base = i_cend - zero_trim - coarse_output(linear, bend, int(c_end)) - fine_at_zero
    misfit = max(abs(base + zero_trim + coarse_output(linear, bend, int(code)) + fine_at_zero - measured)
                 for code, measured in ((c_up, i_cup), (c_down, i_cdown)))

    trim_stage = {"base": base * rd_mid, "hw": (i_half - fine_zero) * rd_mid, "bend": bend / rd_mid}
    trim_stage |= {f"cw{bit}": weight * rd_mid for bit, weight in enumerate(linear)}
    trim_stage |= {f"fw{bit}": weight * rd_mid for bit, weight in enumerate(fine)}
    params = {"squarer": {"k": (on - off) / (2 * TONE_PEAK) ** 2},
              "trim": trim_stage,
              "integrator": {"gain": (plus - minus) / (2 * TEST_VOD)}}
    return zero_trim * rd_mid, params, misfit / coarse[0]


def noise_record(spectrum_path, gain, frames, seed):
    """The comparator's noise, one value a frame (V at the integrator output): the window mean
    of the squarer's output noise from its own .noise run, times the integrator gain, as a
    correlated part below half the frame rate (1/f noise and the slower white noise) and an
    independent part above."""
    freq, psd = noise.read_noise_table(spectrum_path)
    # wrdata wrote V^2/Hz under sqrnoise, and the reader squares its second column
    psd = np.sqrt(psd)
    if not (math.isclose(freq[0], NOISE_START, rel_tol=1e-3) and math.isclose(freq[-1], NOISE_STOP, rel_tol=1e-3)):
        raise ValueError(f"the .noise run spans {freq[0]:g} to {freq[-1]:g} Hz")
    slow, fast = noise.window_noise_record(freq, psd, timing.SEARCH_WINDOW_S, timing.FRAME_S, frames,
                                           np.random.default_rng(seed))
    return gain * slow, gain * fast


def model_search(folder, sample, s_volts, vdd, seed):
    """The controller's search in the model over this sample's offset and steps with the window
    noise. Returns the figures in S of the typical 30 mVp signal (s_volts). The search without
    noise is an attempt of its own (sweeps/trim_attempts.py)."""
    offset, params, misfit = model_parameters(sample)
    frames = behavioural.search_frames() + 1
    slow, fast = noise_record(folder / SPECTRUM, params["integrator"]["gain"], frames, seed)
    out = {"model_coarse_misfit_steps": misfit, "model_bend_per_v": params["trim"]["bend"],
           "noise_slow_s": float(np.std(slow)) / s_volts, "noise_fast_s": float(np.std(fast)) / s_volts}
    values = behavioural.run_deck(behavioural.search_deck(params, offset, slow + fast, vdd=vdd), folder,
                                  "model_noisy")
    codes = behavioural.search_codes(values)
    out["model_noisy_coarse"] = codes["coarse"]
    out["model_noisy_fine"] = codes["fine"]
    out["resid_pct"] = out["model_noisy_resid_pct"] = 100 * codes["vod_after"] / s_volts
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drift", action="store_true",
                        help="also read the final codes at the other temperature and supply")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    other_temp = OTHER_TEMP.get(temp) if args.drift else None
    other_vdd = OTHER_SUPPLY.get(round(vdd, 2)) if args.drift else None

    start = nodeset(run(folder, "start", start_deck(header, netlist, vdd)), driven_nodes(circuit(vdd)))
    sample = readings(run(folder, "sample", sample_deck(header, netlist, vdd, other_temp, other_vdd, start)))
    results = figures(sample, TYPICAL_S_V, temp, other_temp, vdd, other_vdd)
    results |= model_search(folder, sample, TYPICAL_S_V, vdd, int(os.environ.get("SIGNOFF_SEED", "1")))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
