"""Squarer with its CMFB (jured_sq): device rows, resistor rows and MIM capacitors, joined by met3 spines."""
import sys
from pathlib import Path

import gdstk

DIFF, TAP, NWELL, POLY, RES = (65, 20), (65, 44), (64, 20), (66, 20), (66, 13)
LICON, LI, MCON, M1, VIA1, M2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, M3, VIA3, M4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, RPM = (93, 44), (94, 20), (95, 20), (86, 20)
LABEL = {M3: (70, 5), M4: (71, 5)}
PIN = {M3: (70, 16), M4: (71, 16)}

PORTS = "in_p in_n out_p out_n vref vgn vgp vbn vbnc vbpc gln gpl vc vcs vdd vss".split()
SD = 0.29            # source and drain length, as the schematic's ad and as
TRACK, BUS = 0.5, 0.7
SPINE = 0.8

# Track, bus and spine order. Nets of opposite phase never run side by side: a quiet net lies between.
ORDER = ("gnp gln vss gnn out_p vbnc out_n vdd gpp gpl gpn vbpc dn vgn dln vgp dp vcs dlp vc ssp vref ssn "
         "vbn vcm ed et vz r1m r2m").split()

# Each input's gate nets and each output get spines mirrored about the cell's axis, the in_p side
# on the right, set wide apart, so that both sides see the same wiring.
MIRRORED = [("gnp", "gnn"), ("gpp", "gpn"), ("out_p", "out_n")]
MIRROR_PITCH = 2.0

top = gdstk.Cell("jured_sq")


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((grid(x0), grid(x1)))
    y0, y1 = sorted((grid(y0), grid(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(layer, x, y0, y1, size, pitch, edge=0.0):
    count = max(1, int((y1 - y0 - 2 * edge - size) / pitch + 1e-9) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        square(layer, x, start + k * pitch, size)
    return start - size / 2, start + (count - 1) * pitch + size / 2


# Connections left open by the rows, closed once the spines are placed
buses = []    # (net, y, x_first, x_last)
tracks = []   # (net, y, x_first)
spans = {}    # net -> y values that its spine must reach


def strip(x, y0, y1, net, bus_y):
    """Contacted region from y0 to y1 at x, with its met1 strip running to its bus."""
    contact_low, contact_high = column(LICON, x, y0, y1, 0.17, 0.34, 0.06)
    low, high = column(MCON, x, y0 + 0.06, y1 - 0.06, 0.17, 0.36)
    box(LI, x - 0.085, min(low, contact_low) - 0.08, x + 0.085, max(high, contact_high) + 0.08)
    if bus_y < y0:
        box(M1, x - 0.13, bus_y - 0.16, x + 0.13, high + 0.06)
    else:
        box(M1, x - 0.13, low - 0.06, x + 0.13, bus_y + 0.16)
    square(VIA1, x, bus_y, 0.15)


def zones(y_edge, direction, gate_nets, sd_nets):
    """Track and bus heights on one side of a row."""
    track_y = {net: y_edge + direction * (0.6 + TRACK * k) for k, net in enumerate(gate_nets)}
    start = y_edge + direction * (0.6 + TRACK * (len(gate_nets) - 1) + 0.8 if gate_nets else 0.8)
    bus_y = {net: start + direction * BUS * k for k, net in enumerate(sd_nets)}
    far = start + direction * (BUS * (len(sd_nets) - 1) + 0.5) if sd_nets else y_edge + direction * (
        0.6 + TRACK * len(gate_nets) + 0.3)
    return track_y, bus_y, far


def mos_row(y_floor, width, units, kind, top_nets=(), rail=None):
    """One row of fingers on shared diffusion, broken where neighbouring units differ.

    A unit is [net, (gate, L), net, ...]; units whose facing nets agree share that region.
    Nets in top_nets are routed above the diffusion, all others below.
    """
    rail = rail or ("vss" if kind == "n" else "vdd")
    islands = []
    for unit in units:
        if islands and islands[-1][-1] == unit[0]:
            islands[-1].extend(unit[1:])
        else:
            islands.append(list(unit))
    regions, gates = [], []
    for island in islands:
        for item in island:
            (gates if isinstance(item, tuple) else regions).append(item)
    gate_nets = list(dict.fromkeys(g for g, _ in gates))
    sd_nets = list(dict.fromkeys(r for r in regions)) + ([rail] if rail not in regions else [])
    sides = {}
    for side, keep in (("top", True), ("bottom", False)):
        sides[side] = (sorted((n for n in gate_nets if (n in top_nets) == keep), key=ORDER.index),
                       sorted((n for n in sd_nets if (n in top_nets) == keep), key=lambda n: (n == rail, ORDER.index(n))))
    bottom_tracks, bottom_buses = sides["bottom"]
    depth = (0.6 + TRACK * (len(bottom_tracks) - 1) + 0.8 if bottom_tracks else 0.8) + BUS * max(
        len(bottom_buses) - 1, 0) + 0.5
    y0 = y_floor + depth
    y1 = y0 + width
    track_y, bus_y = {}, {}
    for side, direction, edge in (("bottom", -1, y0), ("top", 1, y1)):
        t, b, far = zones(edge, direction, *sides[side])
        track_y.update(t)
        bus_y.update(b)
        if side == "top":
            ceiling = far

    # x positions, taps at both ends
    length = sum(SD * sum(not isinstance(i, tuple) for i in isl) + sum(i[1] for i in isl if isinstance(i, tuple))
                 for isl in islands) + 0.3 * (len(islands) - 1) + 2 * (0.4 + 0.5)
    x = -length / 2
    implant, tap_implant = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
    pads = {}
    strips = []
    for tap_at in ("left", "islands", "right"):
        if tap_at != "islands":
            box(TAP, x, y0, x + 0.5, y1)
            box(tap_implant, x - 0.125, y0 - 0.125, x + 0.5 + 0.125, y1 + 0.125)
            strips.append((x + 0.25, rail))
            x += 0.5 + 0.4
            continue
        first = x
        for k, island in enumerate(islands):
            start = x
            for item in island:
                if isinstance(item, tuple):
                    net, gate_length = item
                    centre = x + gate_length / 2
                    ty = track_y[net]
                    pad = max(0.135, gate_length / 2)
                    if ty < y0:
                        box(POLY, x, ty - 0.165, x + gate_length, y1 + 0.13)
                    else:
                        box(POLY, x, y0 - 0.13, x + gate_length, ty + 0.165)
                    box(POLY, centre - pad, ty - 0.165, centre + pad, ty + 0.165)
                    square(LICON, centre, ty, 0.17)
                    pads.setdefault(net, []).append((centre - pad, centre + pad))
                    x += gate_length
                else:
                    strips.append((x + SD / 2, item))
                    x += SD
            box(DIFF, start, y0, x, y1)
            if k < len(islands) - 1:
                x += 0.3
        box(implant, first - 0.125, y0 - 0.125, x + 0.125, y1 + 0.125)
        x += 0.4

    for xc, net in strips:
        strip(xc, y0, y1, net, bus_y[net])
    # The rail bus is the outermost one and sits on a tap stripe, so no diffusion is far from a tap.
    ty = bus_y[rail]
    box(TAP, -length / 2, ty - 0.25, length / 2, ty + 0.25)
    box(tap_implant, -length / 2 - 0.125, ty - 0.375, length / 2 + 0.125, ty + 0.375)
    box(LI, -length / 2 + 0.05, ty - 0.15, length / 2 - 0.05, ty + 0.15)
    box(M1, -length / 2 + 0.05, ty - 0.15, length / 2 - 0.05, ty + 0.15)
    count = int((length - 0.6) / 0.5) + 1
    for k in range(count):
        square(LICON, (k - (count - 1) / 2) * 0.5, ty, 0.17)
        square(MCON, (k - (count - 1) / 2) * 0.5, ty, 0.17)

    for net, spans_x in pads.items():
        spans_x.sort()
        ty = track_y[net]
        for (a0, a1), (b0, b1) in zip(spans_x, spans_x[1:]):
            if b0 - a1 < 0.21:
                box(POLY, a1, ty - 0.165, b0, ty + 0.165)
        tracks.append((net, ty, spans_x[0][0] + 0.05, spans_x[-1][1] - 0.05))
    for net, y in bus_y.items():
        xs = [xc for xc, n in strips if n == net]
        buses.append((net, y, min(xs), max(xs)))
    for side, direction, edge in (("bottom", -1, y0), ("top", 1, y1)):
        ys = [track_y[n] for n in sides[side][0]]
        if ys:
            xs = [x for n in sides[side][0] for pair in pads[n] for x in pair]
            box(NPC, min(xs) - 0.2, min(ys) - 0.3, max(xs) + 0.2, max(ys) + 0.3)
    return ceiling, (-length / 2, y_floor, length / 2, ceiling)


def res_row(y_floor, resistors):
    """Vertical high-resistance poly resistors, top-aligned: (top net, bottom net, length)."""
    pitch = 1.5
    top_nets = list(dict.fromkeys(t for t, _, _ in resistors))
    bottom_nets = list(dict.fromkeys(b for _, b, _ in resistors))
    longest = max(l for _, _, l in resistors)
    y_top_body = y_floor + 0.8 + BUS * (len(bottom_nets) - 1) + 0.8 + 2.08 + longest
    x0 = -(len(resistors) - 1) * pitch / 2
    bottom_bus = {n: y_floor + 0.5 + BUS * k for k, n in enumerate(reversed(bottom_nets))}
    top_bus = {n: y_top_body + 2.08 + 0.8 + BUS * k for k, n in enumerate(top_nets)}
    for k, (net_top, net_bottom, length) in enumerate(resistors):
        x = x0 + k * pitch
        y_low = y_top_body - length
        box(POLY, x - 0.175, y_low - 2.08, x + 0.175, y_top_body + 2.08)
        box(RES, x - 0.175, y_low, x + 0.175, y_top_body)
        box(PSDM, x - 0.285, y_low - 2.19, x + 0.285, y_top_body + 2.19)
        box(NPC, x - 0.27, y_low - 2.175, x + 0.27, y_top_body + 2.175)
        ends = ((y_top_body, y_top_body + 2.0, y_top_body - 0.08, y_top_body + 2.08, net_top, top_bus),
                (y_low - 2.0, y_low, y_low - 2.08, y_low + 0.08, net_bottom, bottom_bus))
        for c0, c1, l0, l1, net, bus in ends:
            box(LICON, x - 0.095, c0, x + 0.095, c1)
            box(LI, x - 0.175, l0, x + 0.175, l1)
            low, high = column(MCON, x, c0 + 0.05, c1 - 0.05, 0.17, 0.36)
            if bus[net] > c1:
                box(M1, x - 0.13, low - 0.06, x + 0.13, bus[net] + 0.16)
            else:
                box(M1, x - 0.13, bus[net] - 0.16, x + 0.13, high + 0.06)
            square(VIA1, x, bus[net], 0.15)
    box(RPM, x0 - 0.635, y_top_body - longest - 2.28, x0 + (len(resistors) - 1) * pitch + 0.635,
        y_top_body + 2.28)
    for bus in (top_bus, bottom_bus):
        for net, y in bus.items():
            xs = [x0 + k * pitch for k, r in enumerate(resistors) if net in r[:2]]
            buses.append((net, y, min(xs), max(xs)))
    return top_bus[top_nets[-1]] + 0.5


# Device groups
def point_symmetric(rows, per_row, kinds):
    """Units on a grid, each paired with its image through the centre, kinds alternating along the rows.

    kinds = [(name, count), ...]. Where two counts are odd, the pair nearest the centre holds one of each.
    """
    grid_units = [[None] * per_row for _ in range(rows)]
    left = dict(kinds)
    pairs = [((r, i), (rows - 1 - r, per_row - 1 - i)) for r in range(rows) for i in range(per_row)]
    pairs = sorted(p for p in pairs if p[0] <= p[1])
    centre = min(pairs, key=lambda p: abs(p[0][1] - (per_row - 1) / 2) + abs(p[0][0] - (rows - 1) / 2))
    odd = [name for name, count in kinds if count % 2]
    if odd:
        here, there = centre
        grid_units[here[0]][here[1]] = (odd[0], False)
        grid_units[there[0]][there[1]] = (odd[-1], False)
        for name in {here: odd[0], there: odd[-1]}.values():
            left[name] -= 1
        pairs.remove(centre)
    last = None
    for here, there in pairs:
        name = max((n for n in left if left[n] >= 2), key=lambda n: (left[n], n != last))
        grid_units[here[0]][here[1]] = (name, False)
        grid_units[there[0]][there[1]] = (name, True)
        left[name] -= 2
        last = name
    assert not any(left.values()), left
    return grid_units


def flip(unit):
    return list(reversed(unit))


def build_rows(grid_units, shapes_of, dummy_ends):
    rows = []
    for row in grid_units:
        units = [flip(shapes_of[name]) if turned else shapes_of[name] for name, turned in row]
        rows.append(dummy_ends[0] + units + dummy_ends[1])
    return rows


n_pair = {
    "ab": ["vss", ("gnp", 0.15), "dn", ("gnn", 0.15), "vss"],
    "cc": ["vss", ("gln", 0.15), "dln", ("gln", 0.15), "vss"],
}
n_cascode = {
    "x": ["dn", ("vbnc", 0.5), "out_n", ("vbnc", 0.5), "dn"],
    "y": ["dln", ("vbnc", 0.5), "out_p", ("vbnc", 0.5), "dln"],
}
slices = {
    "p": ["vss", ("vcs", 2.0), "ssp", ("vbnc", 0.5), "out_p", ("vbnc", 0.5), "ssp", ("vcs", 2.0), "vss"],
    "n": ["vss", ("vcs", 2.0), "ssn", ("vbnc", 0.5), "out_n", ("vbnc", 0.5), "ssn", ("vcs", 2.0), "vss"],
}
p_pair = {
    "ab": ["vdd", ("gpp", 0.15), "dp", ("gpn", 0.15), "vdd"],
    "cc": ["vdd", ("gpl", 0.15), "dlp", ("gpl", 0.15), "vdd"],
}
p_cascode = {
    "x": ["dp", ("vbpc", 0.3), "out_p", ("vbpc", 0.3), "dp"],
    "y": ["dlp", ("vbpc", 0.3), "out_n", ("vbpc", 0.3), "dlp"],
}


def dummy(rail, length):
    return [rail, (rail, length), rail]


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/jured_sq.gds")
    # NMOS pairs with their copy, and their cascodes
    grid_n = point_symmetric(4, 37, [("ab", 74), ("cc", 74)])
    n_pairs = [("n", 1.0, units, {"vss"})
               for units in build_rows(grid_n, n_pair, ([dummy("vss", 0.15)], [dummy("vss", 0.15)]))]
    grid_nc = point_symmetric(2, 22, [("x", 22), ("y", 22)])
    n_cascodes = [("n", 1.0, units, {"vbnc", "out_p"})
                  for units in build_rows(grid_nc, n_cascode, ([dummy("vss", 0.5)], [dummy("vss", 0.5)]))]

    # correction slices with their cascodes
    grid_s = point_symmetric(2, 5, [("p", 5), ("n", 5)])
    n_slices = [("n", 1.0, units, {"vbnc", "out_p"})
                for units in build_rows(grid_s, slices, ([dummy("vss", 2.0)], [dummy("vss", 2.0)]))]

    # CMFB input pair ABBA, its tail beside it, and its PMOS load ABBA
    tail = ["vss", ("vbn", 1.0), "et", ("vbn", 1.0), "vss", ("vbn", 1.0), "et", ("vbn", 1.0), "vss"]
    pair = ["ed", ("vcm", 1.0), "et", ("vref", 1.0), "vc", ("vref", 1.0), "et", ("vcm", 1.0), "ed"]
    cmfb_n = ("n", 4.0, [dummy("vss", 1.0), tail, dummy("vss", 1.0), pair, dummy("vss", 1.0)], {"ed", "vc"})
    load = ["ed", ("ed", 0.6), "vdd", ("ed", 0.6), "vc", ("ed", 0.6), "vdd", ("ed", 0.6), "ed"]
    cmfb_p = ("p", 2.5, [dummy("vdd", 0.6), load, dummy("vdd", 0.6)], {"vdd"})

    # PMOS pairs with their copy, and their cascodes
    grid_p = point_symmetric(2, 25, [("ab", 25), ("cc", 25)])
    p_pairs = [("p", 1.75, units, {"vdd"})
               for units in build_rows(grid_p, p_pair, ([dummy("vdd", 0.15)], [dummy("vdd", 0.15)]))]
    grid_c = point_symmetric(2, 25, [("x", 25), ("y", 25)])
    p_cascodes = [("p", 2.5, units, {"vdd", "out_p"})
                  for units in build_rows(grid_c, p_cascode, ([dummy("vdd", 0.3)], [dummy("vdd", 0.3)]))]

    # resistors: bias and copy gate networks, R1 against R2 in halves, Rz
    bias_res = [("vss", "vss", 20.5), ("vgp", "gpp", 10.25), ("vgn", "gnp", 10.25), ("vgn", "gln", 20.5),
                ("vgp", "gpl", 20.5), ("vgp", "gpl", 20.5), ("vgn", "gln", 20.5), ("vgn", "gnn", 10.25),
                ("vgp", "gpn", 10.25), ("vss", "vss", 20.5)]
    sense_res = [("vss", "vss", 7.25), ("out_p", "r1m", 7.25), ("vcm", "r2m", 7.25), ("out_n", "r2m", 7.25),
                 ("vcm", "r1m", 7.25), ("vss", "vss", 7.25), ("vss", "vss", 1.0), ("vc", "vz", 1.0),
                 ("vss", "vss", 1.0)]

    # Stack from the lower capacitors up. The input pairs and their bias resistors sit right under
    # the input capacitors: the gate nets carry the 4 GHz tone, and each femtofarad they carry to
    # ground costs gain.
    stack = [sense_res, cmfb_n, *n_slices, cmfb_p, *p_cascodes, *n_cascodes, *n_pairs, *p_pairs, bias_res]
    y = 0.0
    lower_connector = y
    y += 10.0
    wells, kind_below = [], None
    for entry in stack:
        if isinstance(entry, list):
            y = res_row(y, entry) + 0.5
            kind_below = None
            continue
        kind, width, units, top_nets = entry
        if kind_below and kind != kind_below:
            y += 3.0
        y, outline = mos_row(y, width, units, kind, top_nets)
        if kind == "p":
            if kind_below == "p":
                wells[-1].append(outline)
            else:
                wells.append([outline])
        kind_below = kind
        y += 0.4
    for rows in wells:
        box(NWELL, min(r[0] for r in rows) - 0.5, min(r[1] for r in rows), max(r[2] for r in rows) + 0.5,
            max(r[3] for r in rows))
    upper_connector = y + 1.0
    centre_cap = ("Cc", "vz", "vss", 45)

    # capacitors: (name, top plate net, bottom plate net, size), mirrored about x = 0
    upper_caps = [("Clp", "gnp", "gpp", 45), ("Cbnp", "in_p", "gnp", 45), ("Cbpp", "in_p", "gpp", 45)]
    upper_mirror = [("Cln", "gnn", "gpn", 45), ("Cbnn", "in_n", "gnn", 45), ("Cbpn", "in_n", "gpn", 45)]
    lower_caps = [("Cll1", "gln", "gpl", 32), ("Cbpl1", "vss", "gpl", 32), ("Cbln1", "vss", "gln", 32)]
    lower_mirror = [("Cll2", "gln", "gpl", 32), ("Cbpl2", "vss", "gpl", 32), ("Cbln2", "vss", "gln", 32)]

    # spines: one met3 line a net, in channels beside the rows
    channel = max(max(b[3] for b in buses), -min(b[2] for b in buses)) + 2.0
    seen = {}
    for net, *_ in buses + tracks:
        seen[net] = seen.get(net, 0) + 1
    wanted = set(PORTS) - {"in_p", "in_n"} | {n for n in seen if seen[n] > 1} | {"gnp", "gnn", "gpp", "gpn", "vz"}
    spine_x = {}
    for k, (right, left) in enumerate(MIRRORED):
        spine_x[right], spine_x[left] = channel + MIRROR_PITCH * k, -channel - MIRROR_PITCH * k
    others = [n for n in ORDER if n in wanted and n not in spine_x]
    start = channel + MIRROR_PITCH * len(MIRRORED)
    for k, net in enumerate(others):
        spine_x[net] = (start + SPINE * (k // 2)) * (1 if k % 2 == 0 else -1)
    end = start + SPINE * ((len(others) + 1) // 2)
    keep_out = [(channel - 2.0, end + 2.0)]

    for net, ty, x_first, x_last in tracks:
        xs = spine_x[net]
        box(LI, min(x_first - 0.1, xs - 0.085), ty - 0.085, max(x_last + 0.1, xs + 0.085), ty + 0.085)
        square(MCON, xs, ty, 0.17)
        square(M1, xs, ty, 0.32)
        square(VIA1, xs, ty, 0.15)
        square(M2, xs, ty, 0.37)
        square(VIA2, xs, ty, 0.2)
        spans.setdefault(net, []).append(ty)
    for net, by, x_first, x_last in buses:
        if net in spine_x:
            x_first, x_last = min(x_first, spine_x[net]), max(x_last, spine_x[net])
            square(VIA2, spine_x[net], by, 0.2)
            spans.setdefault(net, []).append(by)
        box(M2, x_first - 0.2, by - 0.15, x_last + 0.2, by + 0.15)

    # Capacitor rows and their met4 connectors. The two sides of a mirrored pair share a connector
    # level, each on its own half of the cell.
    line_order = [("gnp", "gnn"), ("gpp", "gpn"), ("in_p", "in_n"), ("gln",), ("gpl",), ("vss",), ("vz",)]

    def cap_row(caps, mirror, connector_y, upward):
        used = {n for c in caps + mirror + [centre_cap] * (not upward) for n in c[1:3]}
        levels = [level for level in line_order if used & set(level)]
        lines = {n: connector_y + (1.2 * k if upward else -1.2 * k) for k, level in enumerate(levels) for n in level}
        line_x = {n: [] for n in lines}
        edge = connector_y + (1.2 * (len(levels) - 1) + 3.0 if upward else -1.2 * (len(levels) - 1) - 3.0)
        placed = [] if upward else [(*centre_cap, -22.5)]
        for side in (1, -1):
            x = 1.0 if upward else 22.5 + 2.0
            for name, t, b, size in (caps if side == 1 else mirror):
                left = x if side == 1 else -x - size
                placed.append((name, t, b, size, left))
                x += size + 2.0
        for name, net_top, net_bottom, size, left in placed:
            y0 = edge if upward else edge - size
            near = y0 if upward else y0 + size
            box(CAPM, left, y0, left + size, y0 + size)
            box(M3, left - 0.14, y0 - 0.14, left + size + 0.14, y0 + size + 0.14)
            for vx in range(int((size - 0.6) / 1.0) + 1):
                for vy in range(int((size - 0.6) / 1.0) + 1):
                    square(VIA3, left + 0.4 + vx * 1.0, y0 + 0.4 + vy * 1.0, 0.2)
            box(M4, left + 0.2, y0 + 0.2, left + size - 0.2, y0 + size - 0.2)
            # drops clear of the spine channels, mirrored on the left half
            steps = [left + 2.0 + k for k in range(int(size) - 3)]
            choices = [v for v in (steps if left >= 0 else steps[::-1])
                       if not any(low < v < high or low < -v < high for low, high in keep_out)]
            bottom_x = choices[0]
            top_x = next(v for v in choices if abs(v - bottom_x) >= 4.0)
            direction = -1 if upward else 1
            box(M3, bottom_x - 0.3, near, bottom_x + 0.3, lines[net_bottom] + direction * 0.3)
            square(VIA3, bottom_x, lines[net_bottom], 0.2)
            tab_end = near + direction * 1.8
            box(M4, top_x - 0.3, near - direction * 0.2, top_x + 0.3, tab_end + direction * 0.3)
            square(VIA3, top_x, tab_end, 0.2)
            box(M3, top_x - 0.3, tab_end - direction * 0.3, top_x + 0.3, lines[net_top] + direction * 0.3)
            square(VIA3, top_x, lines[net_top], 0.2)
            line_x[net_top].append(top_x)
            line_x[net_bottom].append(bottom_x)
        for net, y_line in lines.items():
            xs = line_x[net]
            if net in spine_x:
                xs = xs + [spine_x[net]]
                square(VIA3, spine_x[net], y_line, 0.2)
                spans.setdefault(net, []).append(y_line)
            box(M4, min(xs) - 0.3, y_line - 0.3, max(xs) + 0.3, y_line + 0.3)
            if net in ("in_p", "in_n"):
                label(M4, net, (min(xs) + max(xs)) / 2, y_line)

    def label(layer, net, x, y):
        top.add(gdstk.Label(net, (grid(x), grid(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
        box(PIN[layer], x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    cap_row(upper_caps, upper_mirror, upper_connector, True)
    cap_row(lower_caps, lower_mirror, lower_connector + 8.0, False)

    for net, xs in spine_x.items():
        ys = spans.get(net, [])
        if len(ys) < 1:
            raise SystemExit(f"net {net} has no connection")
        low, high = min(ys) - 0.2, max(ys) + 0.2
        if high - low < 1.0:
            high = low + 1.0
        box(M3, xs - 0.2, low, xs + 0.2, high)
        if net in PORTS:
            label(M3, net, xs, (low + high) / 2)

    library = gdstk.Library("jured_sq", unit=1e-6, precision=5e-9)
    library.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
