#!/usr/bin/env python3
"""Nominal bench: S of the nominal part, against the unit that the trim bench takes for it."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402


def unit_error(pulse_out, empty_out, unit=trim.TYPICAL_S_V):
    """S (V) from the pulse and empty windows, and its error against the unit in percent."""
    s_volts = pulse_out - empty_out
    if not s_volts > 0:
        raise ValueError(f"the pulse window reads {pulse_out:.4g} V against {empty_out:.4g} V empty")
    return s_volts, 100 * (s_volts / unit - 1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    values = trim.readings(trim.run(folder, "nominal", trim.nominal_deck(header, netlist, vdd)))
    s_volts, error = unit_error(*trim.need(values, ["pulse_out", "empty_out"]))
    print(f"s_mv = {1000 * s_volts:.6g}")
    print(f"unit_err_pct = {error:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"nominal: {error}", file=sys.stderr)
        sys.exit(1)
