"""Pelgrom estimate of the squarer's output offset, and the Monte Carlo figure it is judged against."""
import csv
import math
import tomllib
from pathlib import Path

import netlist

ROOT = Path(__file__).resolve().parents[1]
SQUARER = ROOT / "cells/jured_sq.spice"

# kit Pelgrom coefficients for threshold mismatch (V um), from sw_mm_vth0 in the kit's
# models_global.spice
AVT = {"nfet": 3.4e-3, "pfet": 5.9e-3}

# Every device whose threshold mismatch reaches out_p or out_n, by group. A cascode moves its
# output current only through the drain conductance of the devices under it, so its entry names them.
GROUPS = {
    "NMOS pair": [("XMn1", ()), ("XMn2", ())],
    "PMOS pair": [("XMp1", ()), ("XMp2", ())],
    "NMOS copy load": [("XMln", ())],
    "PMOS copy load": [("XMlp", ())],
    "cascodes": [("XMnc", ("XMn1", "XMn2")), ("XMpc", ("XMp1", "XMp2")), ("XMlnc", ("XMln",)),
                 ("XMlpc", ("XMlp",)), ("XMspc", ("XMsp",)), ("XMsnc", ("XMsn",))],
    "slices": [("XMsp", ()), ("XMsn", ())],
}
DEVICES = [name for group in GROUPS.values() for name, _ in group]
MATCHED = (("XMn1", "XMn2"), ("XMp1", "XMp2"), ("XMsp", "XMsn"))


def read_squarer(path=SQUARER):
    """The squarer's devices, with matched halves checked."""
    devices = netlist.read_devices(Path(path).read_text(), DEVICES)
    for first, second in MATCHED:
        size = [tuple(devices[name][key] for key in ("kind", "w", "l", "m", "mult")) for name in (first, second)]
        if size[0] != size[1]:
            raise ValueError(f"{first} and {second} differ; the estimate assumes matched halves")
    return devices


def kit_vt_scale(kind, width, length):
    """Factor on the threshold mismatch of one unit (w, l in um) in the kit's delvto expression.

    The kit multiplies the nfet's whole threshold shift, mismatch draw included, by a geometry
    factor (2.36 at w = 1, l = 0.15), so Avt alone would read short for small nfet units. The
    pfet's mismatch term sits outside its factor.
    """
    if kind == "pfet":
        return 1.0
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def sigma_vt(device):
    """Sigma of the threshold of one kit FET (V): the draw falls as 1/sqrt(w l mult)."""
    area = device["w"] * device["l"] * device["mult"]
    return AVT[device["kind"]] * kit_vt_scale(device["kind"], device["w"], device["l"]) / math.sqrt(area)


def pelgrom(devices, points, rdiff, signal):
    """Sigma of the output offset in S, per device, per group and in all.

    A device's error current enters one output and the CMFB slices take half of it back from both,
    so half of it is differential and meets rdiff (defined for equal and opposite currents). signal
    is the static Vod that integrates to S.
    """
    per_s = rdiff / 2 / signal
    contributions = {}
    groups = {}
    for group, members in GROUPS.items():
        for name, under in members:
            if under:
                conductance = sum(points[lower]["gds"] for lower in under)
            else:
                conductance = points[name]["gm"]
            contributions[name] = conductance * sigma_vt(devices[name]) * per_s
        groups[group] = math.sqrt(sum(contributions[name] ** 2 for name, _ in members))
    total = math.sqrt(sum(value**2 for value in groups.values()))
    return contributions, groups, total


def monte_carlo_rows(config, figure, statistic="sigma"):
    """Names of the rows that judge figure with statistic, in config and the file it includes."""
    with open(config, "rb") as handle:
        tables = [tomllib.load(handle)]
    include = tables[0].get("include")
    if include:
        with open(Path(config).parent.parent / include, "rb") as handle:
            tables.append(tomllib.load(handle))
    return {row["name"] for table in tables for row in table.get("spec", [])
            if row.get("figure") == figure and row.get("statistic") == statistic}


def monte_carlo_sigma(values, rows, corner="tt"):
    """The value of one of rows at corner from a sign-off values.csv, or None if it is not there.

    The file's where column reads "CORNER, sigma of N samples"; a value that is not a number fails.
    """
    if not Path(values).exists():
        return None
    with open(values, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            where = row.get("where") or ""
            if row.get("row") not in rows or where.split(",")[0].strip() != corner or "sample" not in where:
                continue
            try:
                value = float(row["value"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{values}:{number}: unreadable value for {row['row']}") from error
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{values}:{number}: {row['row']} is {value}, not a sigma")
            return value, where
    return None
