#!/usr/bin/env python3
"""Model bench: the block benches at this corner give the behavioural model its parameters."""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import behavioural  # noqa: E402
import timing  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WINDOW_S = timing.SEARCH_WINDOW_S
PULSE_PEAK = 0.030
# Beyond this the integrator reads as linear: a tanh limit this far out bends 8 S by under 0.1%.
LINEAR_LIMIT_V = 50.0


def block_deck(name, header, netlist):
    """A project bench deck with this run's models and cells in place of signoff's."""
    title, _, body = (ROOT / "benches" / f"{name}.sp").read_text().partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def integ_pulse(deck_text):
    """Peak (V) and sigma (s) of the squared pulse that the integ bench drives, read from its
    deck so that a changed stimulus changes the fit."""
    found = {}
    for name in ("peak", "sigma"):
        match = re.search(rf"^let {name} = ([0-9.]+)([mn]?)\s*$", deck_text, re.MULTILINE)
        if not match:
            raise ValueError(f"the integ deck sets no '{name}'")
        found[name] = float(match[1]) * {"": 1, "m": 1e-3, "n": 1e-9}[match[2]]
    return found["peak"], found["sigma"]


def soft_limit(linear, bent):
    """v_lin of out = v_lin*tanh(x/v_lin) that bends the linear end-of-window output `linear`
    to `bent` (both V, same sign). An output at or above linear reads as no limit."""
    if linear == 0 or bent / linear <= 0:
        raise ValueError(f"8 S window reads {bent:.4g} V against {linear:.4g} V linear")
    linear, bent = abs(linear), abs(bent)
    if bent >= linear * (1 - 1e-6):
        return LINEAR_LIMIT_V
    low, high = bent / 10, LINEAR_LIMIT_V
    if high * math.tanh(linear / high) <= bent:
        return LINEAR_LIMIT_V
    for _ in range(200):
        middle = math.sqrt(low * high)
        if middle * math.tanh(linear / middle) < bent:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def parameters(sqgain, integ, peak, sigma):
    """Model parameters from the sqgain and integ figures."""
    k_per_v, tau_ns = trim.need(sqgain, ["k_per_v", "tau_ns"])
    s_mv, out_8x_mv, tau_rst_ns = trim.need(integ, ["s_mv", "out_8x_mv", "rst_tau_ns"])
    if k_per_v <= 0 or tau_ns <= 0 or s_mv <= 0 or tau_rst_ns <= 0:
        raise ValueError(f"sqgain or integ printed a figure that is not positive: K {k_per_v}, "
                         f"tau {tau_ns} ns, S {s_mv} mV, reset tau {tau_rst_ns} ns")
    area = peak * sigma * math.sqrt(math.pi)
    gain = s_mv * 1e-3 * WINDOW_S / area
    v_lin = soft_limit(8 * s_mv * 1e-3, out_8x_mv * 1e-3)
    return {"squarer": {"k": k_per_v, "tau": tau_ns * 1e-9},
            "integrator": {"gain": gain, "window": WINDOW_S, "v_lin": v_lin, "tau_rst": tau_rst_ns * 1e-9}}


def agreement(model_signal, transistor_signal):
    """Model against transistors in percent: (magnitude, signed)."""
    if transistor_signal <= 0:
        raise ValueError(f"the transistors integrate {transistor_signal:.4g} V for a pulse")
    signed = 100 * (model_signal - transistor_signal) / transistor_signal
    return abs(signed), signed


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block benches at this corner
    # K and tau come from the 4 GHz tone; the band-edge tones are the sqgain bench's own rows
    sqgain = trim.readings(trim.run(folder, "sqgain", trim.gain_only(block_deck("sqgain", header, netlist))))
    integ_text = block_deck("integ", header, netlist)
    integ = trim.readings(trim.run(folder, "integ", integ_text))
    params = parameters(sqgain, integ, *integ_pulse(integ_text))

    # one 30 mVp pulse in the transistors, drawn squarer extracted
    chain = trim.readings(trim.run(folder, "transistors", trim.nominal_deck(header, netlist, vdd)))
    pulse_out, empty_out = trim.need(chain, ["pulse_out", "empty_out"])
    transistor_signal = pulse_out - empty_out

    # the same pulse in the model
    model = behavioural.run_deck(behavioural.pulse_deck(params, PULSE_PEAK, vdd=vdd), folder, "model",
                                 expect=("signal",))
    error, signed = agreement(model["signal"], transistor_signal)

    figures = {"k_per_v": params["squarer"]["k"], "tau_ns": params["squarer"]["tau"] * 1e9,
               "gain_int": params["integrator"]["gain"], "v_lin_v": params["integrator"]["v_lin"],
               "tau_rst_ns": params["integrator"]["tau_rst"] * 1e9,
               "s_transistors_mv": 1000 * transistor_signal, "s_model_mv": 1000 * model["signal"],
               "err_signed_pct": signed, "err_pct": error}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
