#!/usr/bin/env python3
import argparse
import os
import pathlib

import klayout.db as db

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "rpm": (86, 20), "polyres": (66, 13),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}

# dimensions in um
SD = 0.29
DIFF_SPACE = 0.27
TRACK = 0.6
RING = 0.41
RING_MARGIN = 0.6
GROUP_SPACE = 1.5
TRUNK_PITCH = 1.2
RAILS = ("VIN", "GND")


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.buses = []
        self.groups = []

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def cut(self, layer, x, y):
        half = {"via": 0.075, "via2": 0.1, "via3": 0.1}.get(layer, 0.085)
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, net, x, y):
        text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
        self.cell.shapes(self.layout.layer(*LAYERS[layer + "_label"])).insert(text)


def contact_column(y, width):
    count = int((width - 0.25) / 0.36 + 1e-6) + 1
    first = snap(y + width / 2 - (count - 1) * 0.18)
    return [snap(first + 0.36 * i) for i in range(count)]


def mos(sheet, x, y, width, length, unit, sign, below, above, reach):
    """A single-finger unit with a diffusion edge at y.

    The diffusion and the gate contact lie towards sign (1 up, -1 down), the buses the other way.
    """
    source, gate, drain, strap = unit
    sheet.box("diff", x, y, x + 2 * SD + length, y + sign * width)
    sheet.box("poly", x + SD, y - sign * 0.13, x + SD + length, y + sign * (width + 0.55))

    # gate contact beyond the diffusion
    gate_x = snap(x + SD + length / 2)
    pad = y + sign * (width + 0.385)
    sheet.cut("licon", gate_x, pad)
    sheet.box("npc", gate_x - 0.185, pad - 0.185, gate_x + 0.185, pad + 0.185)
    sheet.box("li", gate_x - 0.165, pad - 0.165, gate_x + 0.165, pad + 0.165)
    sheet.cut("mcon", gate_x, pad)
    sheet.box("met1", gate_x - 0.145, pad - 0.145, gate_x + 0.145, pad + 0.145)

    # source and drain columns, each to its own bus
    contacts = contact_column(min(y, y + sign * width), width)
    far = max(contacts) if sign > 0 else min(contacts)
    for net, column_x, side in ((source, x + 0.145, "s"), (drain, x + SD + length + 0.145, "d")):
        for contact_y in contacts:
            sheet.cut("licon", column_x, contact_y)
            sheet.cut("mcon", column_x, contact_y)
        sheet.box("li", column_x - 0.085, contacts[0] - 0.165, column_x + 0.085, contacts[-1] + 0.165)
        end = pad + sign * 0.145 if strap == side else far + sign * 0.145
        sheet.box("met1", column_x - 0.13, below[net] - sign * 0.165, column_x + 0.13, end)
        sheet.cut("via", column_x, below[net])
        reach[net] = min(reach.get(net, column_x), column_x)
        if strap == side:
            sheet.box("met1", min(gate_x, column_x) - 0.13, pad - 0.145, max(gate_x, column_x) + 0.13, pad + 0.145)

    if strap is None:
        sheet.box("met1", gate_x - 0.13, pad - sign * 0.145, gate_x + 0.13, above[gate] + sign * 0.165)
        sheet.cut("via", gate_x, above[gate])
        reach[("gate", gate)] = min(reach.get(("gate", gate), gate_x), gate_x)
    return x + 2 * SD + length


def bus_nets(units, spread):
    below, above = [], []
    for source, gate, drain, strap in units:
        below += [net for net in (source, drain) if net not in below]
        if strap is None and gate not in above:
            above.append(gate)
    if spread:
        below, above = separated(below), separated(above)
    return below, above


def separated(nets):
    """Keep a rail or an empty track (None) between every two signal buses."""
    signals = [net for net in nets if net not in RAILS]
    rails = [net for net in nets if net in RAILS]
    tracks = []
    for net in signals:
        if tracks:
            tracks.append(rails.pop(0) if rails else None)
        tracks.append(net)
    return rails + tracks


def row(sheet, x, y, units, width, length, sign, below, above, reach):
    """Place single-finger units left to right on the given bus tracks.

    Each unit is (source, gate, drain, strap), where strap "d" ties the gate to the drain
    (a diode) and "s" ties it to the source (a dummy). A strapped gate reaches no bus.
    """
    above_tracks = {net: y + sign * (width + 1.0 + TRACK * k) for k, net in enumerate(above) if net}
    for unit in units:
        x = mos(sheet, x, y, width, length, unit, sign, below, above_tracks, reach) + DIFF_SPACE
    return above_tracks


def stack(sheet, right, floor, rows, kind, ring_net, spread=False, paired=False, shifts=None):
    """Rows (units, width, length, lvt) bottom to top inside one guard ring, right-aligned.

    Paired rows share their source and drain buses: the lower row of each pair is flipped,
    and the two rows need shifts that keep their columns at least 0.4 um apart.
    """
    shifts = list(shifts or [0] * len(rows))
    implant = "nsdm" if kind == "n" else "psdm"
    y = floor + RING_MARGIN + RING + (0.3 if kind == "p" else 0)
    first_bus = len(sheet.buses)
    left = right
    level = y
    stripes = []
    bands = [rows[k:k + 2] for k in range(0, len(rows), 2)] if paired else [[entry] for entry in rows]
    for band in bands:
        nets = [bus_nets(units, spread) for units, width, length, lvt in band]
        below = bus_nets([unit for units, *_ in band for unit in units], spread)[0]
        if len(band) == 2:
            lower_width = band[0][1]
            base = level + lower_width + 0.6 + TRACK * len(nets[0][1]) + 0.5
            tracks = {net: base + TRACK * k for k, net in enumerate(below) if net}
            bases = [(base - 0.5, -1), (base + TRACK * (len(below) - 1) + 0.5, 1)]
        else:
            base = level + 0.35 + TRACK * len(below)
            tracks = {net: base - 0.5 - TRACK * k for k, net in enumerate(below) if net}
            bases = [(base, 1)]

        reach = {}
        above_tracks = {}
        starts = [right - len(units) * (2 * SD + length + DIFF_SPACE) + DIFF_SPACE + shifts.pop(0)
                  for units, width, length, lvt in band]
        for (units, width, length, lvt), (row_y, sign), (_, above), x in zip(band, bases, nets, starts):
            gates = row(sheet, x, row_y, units, width, length, sign, tracks, above, reach)
            above_tracks.update({(net, sign): track_y for net, track_y in gates.items()})
            low, high = sorted((row_y, row_y + sign * width))
            sheet.box(implant, x - 0.125, low - 0.125, right + 0.125, high + 0.125)
            if lvt:
                sheet.box("lvtn", x - 0.2, low - 0.2, right + 0.2, high + 0.2)
            left = min(left, x)
        for net, track_y in tracks.items():
            sheet.buses.append([net, track_y, reach[net] - 0.16, right + 0.1, []])
        for (net, sign), track_y in above_tracks.items():
            sheet.buses.append([net, track_y, reach[("gate", net)] - 0.16, right + 0.1, []])

        top_y, top_width, top_above = bases[-1][0], band[-1][1], nets[-1][1]
        level = top_y + top_width + 0.6 + TRACK * len(top_above) + 0.4
        stripes.append(level)
        level += RING + 0.4
    top = stripes.pop() - 0.4

    # guard ring, n-well for pmos
    inner = (left - RING_MARGIN, y - RING_MARGIN, right + RING_MARGIN, top + RING_MARGIN)
    ring(sheet, *inner, "p" if kind == "n" else "n")

    # tap stripes between rows hold every diffusion within the 15 um latch-up reach
    for stripe_y in stripes:
        tap(sheet, inner[0], stripe_y, inner[2], stripe_y + RING, "p" if kind == "n" else "n")
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    if kind == "p":
        outer = (outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)
        sheet.box("nwell", *outer)
    ring_x = inner[2] + RING / 2
    for bus in sheet.buses[first_bus:]:
        if bus[0] == ring_net:
            bus[4].append(ring_x)
    sheet.groups.append((ring_net, ring_x, inner))
    return outer


def tap(sheet, x1, y1, x2, y2, tap_type):
    sheet.box("tap", x1, y1, x2, y2)
    sheet.box("li", x1, y1, x2, y2)
    sheet.box("psdm" if tap_type == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    for x in contact_column(x1 + 0.1, x2 - x1 - 0.2):
        sheet.cut("licon", x, (y1 + y2) / 2)


def ring(sheet, x1, y1, x2, y2, tap_type):
    implant = "psdm" if tap_type == "p" else "nsdm"
    sides = [(x1 - RING, y1 - RING, x2 + RING, y1), (x1 - RING, y2, x2 + RING, y2 + RING),
             (x1 - RING, y1, x1, y2), (x2, y1, x2 + RING, y2)]
    for side in sides:
        for layer in ("tap", "li", "met1"):
            sheet.box(layer, *side)
        sheet.box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    for start, end, fixed, horizontal in ((x1, x2, y1 - RING / 2, True), (x1, x2, y2 + RING / 2, True),
                                          (y1, y2, x1 - RING / 2, False), (y1, y2, x2 + RING / 2, False)):
        for along in contact_column(start, end - start):
            point = (along, fixed) if horizontal else (fixed, along)
            sheet.cut("licon", *point)
            sheet.cut("mcon", *point)


def finish(sheet, trunk_nets, ports):
    """Trunks right of the groups, the outer substrate ring, bus ends and port labels."""
    right = max(group[2][2] for group in sheet.groups) + RING + 0.3
    trunk_x = {net: snap(right + 0.8 + TRUNK_PITCH * k) for k, net in enumerate(trunk_nets)}
    for net, x in trunk_x.items():
        ys = [bus[1] for bus in sheet.buses if bus[0] == net]
        sheet.box("met1", x - 0.15, min(ys) - 0.16, x + 0.15, max(ys) + 0.16)

    # outer substrate ring on GND
    shapes = sheet.cell.bbox()
    dbu = sheet.layout.dbu
    x1, y1 = shapes.left * dbu - 1.0, shapes.bottom * dbu - 1.0
    x2 = max(shapes.right * dbu, max(trunk_x.values(), default=right) + 0.15) + 1.0
    y2 = shapes.top * dbu + 1.0
    ring(sheet, x1, y1, x2, y2, "p")
    ground_x = x2 + RING / 2

    for net, track_y, start, end, vias in sheet.buses:
        if net in trunk_x:
            vias.append(trunk_x[net])
        if net == "GND":
            vias.append(ground_x)
        for via_x in vias:
            sheet.cut("via", via_x, track_y)
        end = max([end] + [via_x + 0.16 for via_x in vias])
        sheet.box("met2", start, track_y - 0.15, end, track_y + 0.15)

    for net in ports:
        if net == "GND":
            sheet.label("met1", net, ground_x, (y1 + y2) / 2)
        elif net in trunk_x:
            sheet.label("met1", net, trunk_x[net], next(bus[1] for bus in sheet.buses if bus[0] == net))
        elif any(group[0] == net for group in sheet.groups):
            group = next(group for group in sheet.groups if group[0] == net)
            sheet.label("met1", net, group[1], (group[2][1] + group[2][3]) / 2)
        else:
            bus = next(bus for bus in sheet.buses if bus[0] == net)
            sheet.label("met2", net, (bus[2] + bus[3]) / 2, bus[1])


def buffer(layout):
    sheet = Sheet(layout, "torva_buffer")
    dummy = ("VIN", "VIN", "VIN", "s")
    source = ("VIN", "IBUF", "OUT", None)
    mirror = [dummy, source, source, ("VIN", "IBUF", "IBUF", "d"), source, source, dummy]
    top = stack(sheet, 0, 0, [(mirror, 4, 1, True)], "p", "VIN")
    stack(sheet, 0, top[3] + GROUP_SPACE, [([("OUT", "IN", "GND", None)], 10, 1.2, True)], "p", "OUT")
    finish(sheet, ["OUT", "IBUF"], ["VIN", "GND", "IN", "OUT", "IBUF"])
    return sheet.cell


# point-symmetric about the middle unit: D diode, R and F the eco and fast reference legs,
# B and G the eco and fast buffer sinks, x a dummy
BIAS_ARRAY = ["xFFFRBDBx", "FRBGFFFFG", "DDFFxDGGF", "BFDGGGDFB", "FGGDGFFDD", "GFFFFGBRF", "xBDBRFFFx"]


def bias(layout):
    sheet = Sheet(layout, "torva_bias")
    units = {"D": ("GND", "IBIAS", "IBIAS", "d"), "R": ("GND", "IBIAS", "pref", None),
             "F": ("GND", "IBIAS", "ref_fast", None), "B": ("GND", "IBIAS", "IBUF", None),
             "G": ("GND", "IBIAS", "buf_fast", None), "x": ("GND", "GND", "GND", "s")}
    switches = [units["x"], ("ref_fast", "RANGE", "pref", None), ("buf_fast", "RANGE", "IBUF", None), units["x"]]
    rows = [([units[letter] for letter in "x" + line + "x"], 0.42, 16, False) for line in BIAS_ARRAY]
    rows.append((switches, 1, 0.5, False))

    # rows in pairs share their buses, and shifts that are antisymmetric about the middle row
    # keep the array point-symmetric
    top = stack(sheet, 0, 0, rows, "n", "GND", paired=True, shifts=[0, -1, 0, -1, -2, -1, -2, -3])

    dummy = ("VIN", "VIN", "VIN", "s")
    mirror = [dummy, ("VIN", "pref", "pref", "d"), ("VIN", "pref", "IOTA", None), dummy]
    stack(sheet, 0, top[3] + GROUP_SPACE, [(mirror, 4, 8, True)], "p", "VIN")
    finish(sheet, ["IBIAS", "pref", "ref_fast", "IBUF", "buf_fast"], ["VIN", "GND", "IBIAS", "RANGE", "IOTA", "IBUF"])
    return sheet.cell


def ota(layout):
    sheet = Sheet(layout, "torva_ota")
    ground = ("GND", "GND", "GND", "s")

    # tail and iota diode
    tail = ("GND", "IOTA", "tail", None)
    tail_row = [ground, tail, tail, ("GND", "IOTA", "IOTA", "d"), tail, tail, ground]
    top = stack(sheet, 0, 0, [(tail_row, 1.5, 3, False)], "n", "GND", True)

    # input pair, common centroid inside a ring of dummies
    pair = {"A": ("tail", "INP", "drain_p", None), "B": ("tail", "INN", "drain_n", None), "x": ground}
    pair_rows = [[pair[letter] for letter in line] for line in ("xxxxxx", "xABBAx", "xBAABx", "xxxxxx")]
    top = stack(sheet, 0, top[3] + GROUP_SPACE, [(units, 4, 1.5, True) for units in pair_rows], "n", "GND", True)

    # P and N the diode loads, S the output source, F the fold
    loads = {"P": ("VIN", "drain_p", "drain_p", "d"), "N": ("VIN", "drain_n", "drain_n", "d"),
             "S": ("VIN", "drain_p", "OUT", None), "F": ("VIN", "drain_n", "fold", None), "x": ("VIN", "VIN", "VIN", "s")}
    load_row = [loads[letter] for letter in "xFSPNSFNPSFx"]
    top = stack(sheet, 0, top[3] + GROUP_SPACE, [(load_row, 3, 1.3, True)], "p", "VIN", True)

    # fold diode and sink
    fold_row = [ground, ("GND", "fold", "fold", "d"), ("GND", "fold", "OUT", None), ground]
    stack(sheet, 0, top[3] + GROUP_SPACE, [(fold_row, 6, 8.5, False)], "n", "GND", True)

    # neighbours in this order never run side by side over the same height
    finish(sheet, ["drain_p", "tail", "drain_n", "INP", "OUT", "INN", "fold", "IOTA"],
           ["VIN", "GND", "INP", "INN", "OUT", "IOTA"])
    return sheet.cell


def pass_device(layout):
    sheet = Sheet(layout, "torva_pass")
    fingers, width, length, strip = 67, 10, 0.6, 0.31
    pitch = length + strip

    # one diffusion, a dummy gate at each end
    gates = [SD + pitch * k for k in range(fingers + 2)]
    right = gates[-1] + length + SD
    sheet.box("diff", 0, 0, right, width)
    sheet.box("psdm", -0.125, -0.125, right + 0.125, width + 0.125)
    sheet.box("lvtn", -0.2, -0.2, right + 0.2, width + 0.2)

    # source and drain columns alternate, and the outer strip beside the last dummy is VOUT
    columns = [0.145] + [gate + length + strip / 2 for gate in gates[:-1]] + [right - 0.145]
    nets = ["VIN"] + ["VIN" if k % 2 else "VOUT" for k in range(1, fingers + 2)] + ["VOUT"]
    contacts = contact_column(0, width)
    # VIN stops 0.32 um above the gate strap, because met2 wider than 3 um needs 0.28 um of space
    straps = {"VIN": (0.1, 4.8), "VOUT": (5.2, width)}
    for x, net in zip(columns, nets):
        for y in contacts:
            sheet.cut("licon", x, y)
            sheet.cut("mcon", x, y)
        sheet.box("li", x - 0.085, contacts[0] - 0.165, x + 0.085, contacts[-1] + 0.165)
        sheet.box("met1", x - 0.13, contacts[0] - 0.145, x + 0.13, contacts[-1] + 0.145)
        low, high = straps[net]
        for y in contact_column(low, high - low):
            sheet.cut("via", x, y)

    # gate bar below the row, contacted on every finger
    bar = (-0.55, -0.22)
    active = gates[1:-1]
    sheet.box("poly", active[0], bar[0], active[-1] + length, bar[1])
    sheet.box("npc", active[0], bar[0] - 0.02, active[-1] + length, bar[1] + 0.02)
    sheet.box("li", active[0], bar[0], active[-1] + length, bar[1])
    sheet.box("met1", active[0], bar[0], active[-1] + length, bar[1])
    for gate in active:
        sheet.box("poly", gate, bar[1], gate + length, width + 0.13)
        sheet.cut("licon", gate + length / 2, sum(bar) / 2)
        sheet.cut("mcon", gate + length / 2, sum(bar) / 2)
    for x in columns[2:-2:2]:
        sheet.cut("via", x, sum(bar) / 2)

    # dummy gates to the ring above
    top = width + 0.9
    for gate in (gates[0], gates[-1]):
        x = gate + length / 2
        pad = width + 0.385
        sheet.box("poly", gate, -0.13, gate + length, width + 0.55)
        sheet.cut("licon", x, pad)
        sheet.box("npc", x - 0.185, pad - 0.185, x + 0.185, pad + 0.185)
        sheet.box("li", x - 0.165, pad - 0.165, x + 0.165, top)

    # n-well ring on VIN
    inner = (-RING_MARGIN, bar[0] - 0.02 - RING_MARGIN, right + RING_MARGIN, top)
    ring(sheet, *inner, "n")
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    sheet.box("nwell", outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)

    # straps on met2 across the cell, VIN also to both sides of the ring
    for net, (low, high) in list(straps.items()) + [("GATE", bar)]:
        sheet.box("met2", outer[0], low, outer[2], high)
        sheet.label("met2", net, outer[0] + 0.5, (low + high) / 2)
    low, high = straps["VIN"]
    for x in (inner[0] - RING / 2, inner[2] + RING / 2):
        for y in contact_column(low, high - low):
            sheet.cut("via", x, y)
    return sheet.cell


def sink(layout):
    sheet = Sheet(layout, "torva_sink")
    ground = ("GND", "GND", "GND", "s")

    # output sinks, drive diode, then the detect mirror
    sinks = [ground] + [("GND", "excess", "VOUT", None)] * 8 + [ground]
    drive = [ground, ("GND", "excess", "excess", "d"), ground]
    detect = [ground, ("GND", "detect", "detect", "d"), ("GND", "detect", "excess", None), ground]
    top = stack(sheet, 0, 0, [(sinks, 6.5, 0.5, False), (drive, 0.42, 16, False), (detect, 0.63, 6, False)],
                "n", "GND")

    # replica source and threshold units interleaved
    dummy = ("VIN", "VIN", "VIN", "s")
    replica_source, threshold = ("VIN", "IBUF", "replica", None), ("VIN", "IBUF", "excess", None)
    mirror = [dummy, replica_source, threshold, replica_source, threshold, replica_source, dummy]
    top = stack(sheet, 0, top[3] + GROUP_SPACE, [(mirror, 0.63, 6, True)], "p", "VIN")

    # replica follower in its own n-well, bulk on the source as in the buffer
    stack(sheet, 0, top[3] + GROUP_SPACE, [([("replica", "IN", "detect", None)], 0.42, 1.2, True)], "p", "replica")
    finish(sheet, ["VOUT", "excess", "detect", "replica"], ["VIN", "GND", "VOUT", "IN", "IBUF"])
    return sheet.cell


# divider string, by snake position: the upper section at both ends of the snake, the taps in
# the middle of the middle row, the lower section between them
TRIM_ROWS, TRIM_COLUMNS = 5, 50
TRIM_CUTS = {(20, 21), (116, 117), (132, 133), (228, 229)}
UNIT_PITCH, UNIT_WIDTH, UNIT_BODY, UNIT_HEAD = 0.56, 0.35, 5.06, 2.08
ROUTE_PITCH = 0.46
MUX_PITCH, MUX_OUTPUT, MUX_SECOND = 2.8, 1.265, 1.6
INVERTER_PITCH = 1.9
TREE_MARGIN = 0.8
DROP_PITCH = 0.5
N_LENGTH, P_LENGTH, SWITCH_WIDTH = 0.15, 0.35, 0.42


def resistor_unit(sheet, x, bottom):
    """One res_high_po divider unit at x with its body from bottom up, and its two contact slots.

    Magic reports the marker's length as l, so the marker spans the body exactly.
    """
    top = bottom + UNIT_BODY
    sheet.box("poly", x - UNIT_WIDTH / 2, bottom - UNIT_HEAD, x + UNIT_WIDTH / 2, top + UNIT_HEAD)
    sheet.box("polyres", x - UNIT_WIDTH / 2, bottom, x + UNIT_WIDTH / 2, top)
    slots = [(bottom - 2.0, bottom), (top, top + 2.0)]
    for low, high in slots:
        sheet.box("licon", x - 0.095, low, x + 0.095, high)
    for low, high in ((bottom - UNIT_HEAD, bottom), (top, top + UNIT_HEAD)):
        sheet.box("li", x - UNIT_WIDTH / 2, low, x + UNIT_WIDTH / 2, high)
    return slots


def trim(layout):
    sheet = Sheet(layout, "torva_trim")

    # the divider's tap wires leave the array on met2, in a band over the top of the middle row
    row_gaps = [0.8, 0.8, 4.0, 4.0, 0.8, 0.8]
    pitch = UNIT_BODY + 2 * UNIT_HEAD
    middle_top = 40.0
    bottoms = {2: middle_top - UNIT_BODY}
    for row in range(1, -2, -1):
        bottoms[row] = bottoms[row + 1] + pitch + row_gaps[row + 1]
    for row in range(3, 6):
        bottoms[row] = bottoms[row - 1] - pitch - row_gaps[row]
    band = [middle_top + 0.4 + ROUTE_PITCH * k for k in range(17)]

    # columns -1 and TRIM_COLUMNS are dummies, rows -1 and TRIM_ROWS too
    x0 = 0.0

    def column_x(column):
        return x0 + 1.1 + (column + 1) * UNIT_PITCH + UNIT_WIDTH / 2

    def head(row, side):
        if side == "top":
            low = bottoms[row] + UNIT_BODY
            return low, low + UNIT_HEAD
        return bottoms[row] - UNIT_HEAD, bottoms[row]

    def contact_y(row, side):
        return sum(head(row, side)) / 2

    def gap_y(row):
        """Middle of the gap below a row."""
        return (bottoms[row] - UNIT_HEAD + bottoms[row + 1] + UNIT_BODY + UNIT_HEAD) / 2

    def mcon(x, y):
        sheet.cut("mcon", x, y)

    def vertical(x, y1, y2):
        sheet.box("met1", x - 0.13, min(y1, y2) - 0.16, x + 0.13, max(y1, y2) + 0.16)

    def horizontal(y, x1, x2):
        sheet.box("met2", min(x1, x2) - 0.16, y - 0.15, max(x1, x2) + 0.16, y + 0.15)

    def via(x, y):
        sheet.cut("via", x, y)

    def jumper(row, first, second, side):
        low, high = head(row, side)
        x1, x2 = sorted((column_x(first), column_x(second)))
        sheet.box("li", x1 - UNIT_WIDTH / 2, low, x2 + UNIT_WIDTH / 2, high)

    # units
    for row in range(-1, TRIM_ROWS + 1):
        for column in range(-1, TRIM_COLUMNS + 1):
            resistor_unit(sheet, column_x(column), bottoms[row])
    left, right = column_x(-1) - UNIT_WIDTH / 2, column_x(TRIM_COLUMNS) + UNIT_WIDTH / 2
    floor, roof = bottoms[TRIM_ROWS] - UNIT_HEAD, bottoms[-1] + UNIT_BODY + UNIT_HEAD
    for layer, margin in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.1)):
        sheet.box(layer, left - margin, floor - margin, right + margin, roof + margin)

    # dummies shorted to ground by the column lines
    for row in (-1, TRIM_ROWS):
        for side in ("top", "bottom"):
            jumper(row, -1, TRIM_COLUMNS, side)
    for column in (-1, TRIM_COLUMNS):
        x = column_x(column)
        vertical(x, contact_y(-1, "top"), contact_y(TRIM_ROWS, "bottom"))
        for row in range(-1, TRIM_ROWS + 1):
            for side in ("top", "bottom"):
                mcon(x, contact_y(row, side))

    # the snake, cut between sections
    def place(position):
        row, index = divmod(position, TRIM_COLUMNS)
        return row, index if row % 2 == 0 else TRIM_COLUMNS - 1 - index

    for position in range(TRIM_ROWS * TRIM_COLUMNS - 1):
        if (position, position + 1) in TRIM_CUTS:
            continue
        row, column = place(position)
        next_row, next_column = place(position + 1)
        if row == next_row:
            jumper(row, column, next_column, "bottom" if position % 2 == 0 else "top")
        else:
            # row ends meet on the top heads, over the last unit of the row
            x = column_x(column)
            mcon(x, contact_y(row, "top"))
            mcon(x, contact_y(next_row, "top"))
            vertical(x, contact_y(row, "top"), contact_y(next_row, "top"))

    # routes between sections, through the gaps and lanes beside the array
    lane_left = column_x(-1) - 0.7
    lanes = [column_x(TRIM_COLUMNS) + 0.7 + 0.6 * k for k in range(3)]

    def route(points):
        """Head contacts joined by met1 stubs and lanes and met2 along the gaps."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 == x2:
                vertical(x1, y1, y2)
            else:
                horizontal(y1, x1, x2)

    def stub(row, column, side, track_y):
        x, y = column_x(column), contact_y(row, side)
        mcon(x, y)
        vertical(x, y, track_y)
        via(x, track_y)
        return x

    # upper section, end of row 0 to the end of row 4
    top_track, low_track = gap_y(0) + ROUTE_PITCH / 2, gap_y(3)
    start = stub(0, 20, "bottom", top_track)
    end = stub(4, 49, "top", low_track)
    route([(start, top_track), (lanes[0], top_track), (lanes[0], low_track), (end, low_track)])
    for y in (top_track, low_track):
        via(lanes[0], y)

    # upper section into the taps, also tap0
    bottom_track, middle_track = gap_y(4) - ROUTE_PITCH / 2, gap_y(2) - ROUTE_PITCH
    start = stub(4, 29, "bottom", bottom_track)
    end = stub(2, 17, "bottom", middle_track)
    route([(start, bottom_track), (lanes[2], bottom_track), (lanes[2], band[0])])
    horizontal(middle_track, end, lanes[2])
    for y in (bottom_track, middle_track, band[0]):
        via(lanes[2], y)

    # last tap unit back to the lower section in row 2
    track = gap_y(2)
    stub(2, 32, "bottom", track)
    stub(2, 16, "bottom", track)
    horizontal(track, column_x(16), column_x(32))

    # lower section, row 0 to row 2
    upper, lower = gap_y(0) - ROUTE_PITCH / 2, gap_y(2) + ROUTE_PITCH
    start = stub(0, 21, "bottom", upper)
    end = stub(2, 33, "bottom", lower)
    route([(start, upper), (lanes[1], upper), (lanes[1], lower), (end, lower)])
    for y in (upper, lower):
        via(lanes[1], y)

    # bottom of the string to the dummy line
    track = gap_y(4) + ROUTE_PITCH / 2
    stub(4, 28, "bottom", track)
    horizontal(track, column_x(-1), column_x(28))
    via(column_x(-1), track)

    # top of the string down the left lane to the band
    track = gap_y(-1)
    start = stub(0, 0, "top", track)
    route([(start, track), (lane_left, track), (lane_left, band[16])])
    via(lane_left, track)
    via(lane_left, band[16])

    # taps: odd ones from the top jumpers, even ones from the bottom jumpers over the row
    ring_left, ring_right = lane_left - 0.7, lanes[-1] + 0.7
    tap_x = {0: lanes[2]}
    for k in range(1, 16):
        x = (column_x(16 + k) + column_x(17 + k)) / 2
        y = contact_y(2, "top" if k % 2 else "bottom")
        mcon(x, y)
        vertical(x, y, band[k])
        via(x, band[k])
        tap_x[k] = x

    # ground ring around the array, tied to the dummy lines
    inner = (ring_left, floor - 1.0, ring_right, roof + 1.0)
    ring(sheet, *inner, "p")
    for y in (contact_y(-1, "top"), contact_y(TRIM_ROWS, "bottom")):
        sheet.box("met1", inner[0], y - 0.13, column_x(-1), y + 0.13)
        sheet.box("met1", column_x(TRIM_COLUMNS), y - 0.13, inner[2], y + 0.13)

    # the tree sits in two tiers beside the array. The first stage takes the taps straight off the band
    # in the upper tier, and its outputs drop to the lower tier, where the later stages run right to left.
    class Tier:
        """Nfets above a band of met2 tracks and pfets below it, joined by met1 columns through the band."""

        def __init__(self, band, selects):
            self.band = band
            self.local_n, self.local_p = band[-1] + ROUTE_PITCH, band[0] - ROUTE_PITCH
            self.n_y, self.p_y = self.local_n + 0.4, self.local_p - 0.4
            self.n_gates = {net: self.n_y + SWITCH_WIDTH + 1.0 + ROUTE_PITCH * k for k, net in enumerate(selects)}
            self.p_gates = {net: self.p_y - SWITCH_WIDTH - 1.0 - ROUTE_PITCH * k for k, net in enumerate(selects)}
            self.top, self.bottom = max(self.n_gates.values()), min(self.p_gates.values())
            self.tracks, self.vias, self.gates, self.reach = {}, {}, {}, {}
            self.left, self.right = None, None

        def switch(self, x, source, gate, drain, kind, below):
            sign, y, length, gates = (1, self.n_y, N_LENGTH, self.n_gates) if kind == "n" else \
                (-1, self.p_y, P_LENGTH, self.p_gates)
            end = mos(sheet, x, y, SWITCH_WIDTH, length, (source, gate, drain, None), sign, below, gates, self.reach)
            self.gates.setdefault((gate, kind), x + SD + length / 2)
            self.left = x if self.left is None else min(self.left, x)
            self.right = end if self.right is None else max(self.right, end)

        def on_track(self, net, track, x):
            self.tracks[net] = track
            self.vias.setdefault(net, []).append(x)

        def mux(self, x, left_input, right_input, out, out_track, stage, low):
            """Inputs as (net, track), and the output strapped beside the band on both sides."""
            band = self.band
            select, inverse = f"TRIM{stage - 1}", f"trim{stage - 1}_b"
            second = x + MUX_SECOND
            for device_x, (net, track) in ((x, left_input), (second, right_input)):
                n_gate, p_gate = (inverse, select) if net == low else (select, inverse)
                self.switch(device_x, net, n_gate, out, "n", {net: band[track], out: self.local_n})
                self.switch(device_x, net, p_gate, out, "p", {net: band[track], out: self.local_p})
                self.on_track(net, track, device_x + 0.145)
            for y, offset in ((self.local_n, SD + N_LENGTH + 0.145), (self.local_p, SD + P_LENGTH + 0.145)):
                sheet.box("met2", x + offset - 0.16, y - 0.15, second + offset + 0.16, y + 0.15)
            out_x = x + MUX_OUTPUT
            sheet.box("met1", out_x - 0.13, self.local_p - 0.16, out_x + 0.13, self.local_n + 0.16)
            for y in (self.local_n, band[out_track], self.local_p):
                sheet.cut("via", out_x, y)
            self.on_track(out, out_track, out_x)
            return x + MUX_PITCH

        def inverter(self, x, k, output_track, ground_track, supply_track):
            """The pfet is flipped and shifted so that the output shares one column through the band."""
            output, band = f"trim{k}_b", self.band
            self.switch(x, "GND", f"TRIM{k}", output, "n", {"GND": band[ground_track], output: band[output_track]})
            shifted = x + SD + N_LENGTH
            below = {output: band[output_track], "VOUT": band[supply_track]}
            self.switch(shifted, output, f"TRIM{k}", "VOUT", "p", below)
            self.on_track(output, output_track, shifted + 0.145)
            self.on_track("GND", ground_track, x + 0.145)
            self.on_track("VOUT", supply_track, shifted + SD + P_LENGTH + 0.145)
            return x + INVERTER_PITCH

        def wires(self, outward, right):
            """Band segments between their vias, and the outward nets as buses for the trunks."""
            for net, xs in self.vias.items():
                y = self.band[self.tracks[net]]
                if net in outward:
                    sheet.buses.append([net, y, min(xs) - 0.16, max(xs) + 0.16, []])
                else:
                    sheet.box("met2", min(xs) - 0.16, y - 0.15, max(xs) + 0.16, y + 0.15)
            for (net, kind), gate_x in self.gates.items():
                track = self.n_gates[net] if kind == "n" else self.p_gates[net]
                sheet.buses.append([net, track, gate_x - 0.16, right, []])

        def wells(self, lvt):
            """Implants, lvt over the given span, and the n-well with its tap under the pfets, on VOUT."""
            left, right = self.left, self.right
            sheet.box("nsdm", left - 0.125, self.n_y - 0.125, right + 0.125, self.n_y + SWITCH_WIDTH + 0.125)
            sheet.box("psdm", left - 0.125, self.p_y - SWITCH_WIDTH - 0.125, right + 0.125, self.p_y + 0.125)
            sheet.box("lvtn", lvt[0] - 0.2, self.p_y - SWITCH_WIDTH - 0.2, lvt[1] + 0.2, self.p_y + 0.2)
            stripe = (left, self.bottom - 0.75 - RING, right, self.bottom - 0.75)
            strap(stripe, "n", "VOUT")
            sheet.box("nwell", left - 0.4, stripe[1] - 0.4, right + 0.4, self.p_y + 0.3)
            return stripe[1] - 0.4


    def strap(stripe, tap_type, net):
        """A tap stripe with first metal, on a met2 bus."""
        tap(sheet, *stripe, tap_type)
        sheet.box("met1", *stripe)
        y = (stripe[1] + stripe[3]) / 2
        for contact_x in contact_column(stripe[0] + 0.1, stripe[2] - stripe[0] - 0.2):
            sheet.cut("mcon", contact_x, y)
        sheet.buses.append([net, y, stripe[0], stripe[2], [stripe[0] + 0.2, stripe[2] - 0.2]])

    left = ring_right + 2 * RING + 1.0
    outward = {"FB", "GND", "VOUT"} | {f"trim{k}_b" for k in range(4)}

    # upper tier, the first stage on the taps' own tracks
    upper = Tier(band, ["TRIM0", "trim0_b"])
    for k in range(16):
        upper.on_track(f"tap{k}", k, tap_x[k])
    x = left + TREE_MARGIN
    for j in range(8):
        low, high = f"tap{2 * j}", f"tap{2 * j + 1}"
        x = upper.mux(x, (low, 2 * j), (high, 2 * j + 1), f"sel1_{j}", 2 * j, 1, low)
    well_floor = upper.wells((upper.left, upper.right))

    # lower tier under a ground stripe, its tracks from the top down
    selects = ["TRIM0", "TRIM1", "trim1_b", "TRIM2", "trim2_b", "TRIM3", "trim3_b"]
    ceiling = well_floor - 0.6
    top_track = ceiling - RING - 0.75 - ROUTE_PITCH * (len(selects) - 1) - SWITCH_WIDTH - 1.0 - 0.4 - ROUTE_PITCH
    lower = Tier([top_track - ROUTE_PITCH * (14 - k) for k in range(15)], selects)

    # inverters at the left end, the stages from the right, each output leaving to the left
    x = left + TREE_MARGIN
    for k in range(4):
        x = lower.inverter(x, k, 3 + 2 * k, 11, 13)
    x = lower.right + 1.0
    first_mux = x
    x = lower.mux(x, ("sel3_1", 8), ("sel3_0", 0), "FB", 1, 4, "sel3_0")
    for j in range(2):
        low, high = f"sel2_{2 * j}", f"sel2_{2 * j + 1}"
        x = lower.mux(x, (high, 8 * j + 4), (low, 8 * j), f"sel3_{j}", 8 * j, 3, low)
    for j in range(4):
        low, high = f"sel1_{2 * j}", f"sel1_{2 * j + 1}"
        x = lower.mux(x, (high, 4 * j + 2), (low, 4 * j), f"sel2_{j}", 4 * j, 2, low)
    well_bottom = lower.wells((first_mux, lower.right))
    strap((lower.left, ceiling - RING, lower.right, ceiling), "p", "GND")

    # first-stage outputs drop from the upper band to the lower one, right of both tiers
    drop_x = max(upper.right, lower.right) + TREE_MARGIN
    for j in range(8):
        x = drop_x + DROP_PITCH * j
        sheet.box("met1", x - 0.13, lower.band[2 * j] - 0.16, x + 0.13, band[2 * j] + 0.16)
        for tier in (upper, lower):
            sheet.cut("via", x, tier.band[2 * j])
            tier.on_track(f"sel1_{j}", 2 * j, x)
    right = drop_x + DROP_PITCH * 7 + 0.4
    upper.wires(outward, right)
    lower.wires(outward, right)
    sheet.buses.append(["VOUT", band[16], lane_left - 0.16, right, [lane_left]])

    # substrate ring round the tree, on GND
    inner = (left, well_bottom - 0.6, right + TREE_MARGIN, upper.top + 0.75)
    ring(sheet, *inner, "p")
    ring_y = inner[3] + RING / 2
    sheet.buses.append(["GND", ring_y, inner[0] - RING / 2 - 0.16, inner[2], [inner[0] - RING / 2]])
    sheet.groups.append(("GND", inner[2] + RING / 2, inner))

    # a 0.15 um gate is narrower than its contact, so every gate contact gets a poly pad
    poly = db.Region(sheet.cell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
    cuts = db.Region(sheet.cell.begin_shapes_rec(layout.layer(*LAYERS["licon"])))
    pads = cuts.interacting(poly).with_bbox_width(170, False).with_bbox_height(170, False).sized(80)
    sheet.cell.shapes(layout.layer(*LAYERS["poly"])).insert(pads)

    trunks = ["FB", "VOUT"] + [f"TRIM{k}" for k in range(4)] + [f"trim{k}_b" for k in range(4)]
    finish(sheet, trunks, ["VOUT", "GND", "FB", "TRIM0", "TRIM1", "TRIM2", "TRIM3"])
    return sheet.cell


# the macro

STRAP = 0.6
SUPPLY_STRAP = 2.0
OUTPUT_STRAP = 8.0
EDGE = 1.0
ABUT = 0.25
CORE_PINS = {"VIN": ("INOUT", "POWER"), "GND": ("INOUT", "GROUND"), "VOUT": ("OUTPUT", "POWER"),
             "SENSE": ("INPUT", "ANALOG"), "VREF": ("INPUT", "ANALOG"), "IBIAS": ("INPUT", "ANALOG"),
             "RANGE": ("INPUT", "SIGNAL"), "TRIM0": ("INPUT", "SIGNAL"), "TRIM1": ("INPUT", "SIGNAL"),
             "TRIM2": ("INPUT", "SIGNAL"), "TRIM3": ("INPUT", "SIGNAL")}


def nearest(region, point):
    """The point of the region nearest to point, on the 5 nm grid (all in nm)."""
    step = round(GRID * 1000)
    best = None
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            low_x, high_x = -(-box.left // step) * step, box.right // step * step
            low_y, high_y = -(-box.bottom // step) * step, box.top // step * step
            if low_x > high_x or low_y > high_y:
                continue
            x = min(max(round(point.x / step) * step, low_x), high_x)
            y = min(max(round(point.y / step) * step, low_y), high_y)
            distance = (x - point.x) ** 2 + (y - point.y) ** 2
            if best is None or distance < best[0]:
                best = (distance, db.Point(x, y))
    return best and best[1]


class Leaf:
    def __init__(self, macro, cell, left, bottom, flip=False, mirror=False):
        layout = macro.sheet.layout
        box = cell.dbbox()
        mirror = db.DTrans({(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
                            (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[flip, mirror])
        turned = mirror * box
        self.trans = db.DTrans(db.DVector(snap(left - turned.left), snap(bottom - turned.bottom))) * mirror
        macro.sheet.cell.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.box = self.trans * box
        self.metal = {name: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
                      for name in ("met1", "met2")}
        self.vias = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["via"])))
        self.labels = {}
        for name in ("met1", "met2"):
            for shape in cell.shapes(layout.layer(*LAYERS[name + "_label"])).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text_string, (name, shape.text.position()))

    def reach(self, net, near):
        """A point on the port's own metal where a via stack fits, nearest to near.

        A port labelled on met1 is reached on the met2 that its vias lead to, or else through a pad.
        """
        layer, point = self.labels[net]
        wire = self.metal[layer].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        rooms = []
        if layer == "met1":
            pad = (wire.sized(-140, -170, 2) + wire.sized(-170, -140, 2)) - self.metal["met2"].sized(350)
            rooms.append(("met1", pad))
            wire = self.metal["met2"].interacting(self.vias.interacting(wire))
        rooms.append(("met2", wire.sized(-195, -145, 2) + wire.sized(-145, -195, 2)))
        target = self.trans.inverted() * db.DPoint(*near)
        target = db.Point(round(target.x * 1000), round(target.y * 1000))
        found = [(spot.sq_distance(target), name, spot) for name, room in rooms if (spot := nearest(room, target))]
        if not found:
            raise ValueError(f"no room for a via on {net}")
        _, layer, spot = min(found)
        spot = self.trans * db.DPoint(spot.x / 1000, spot.y / 1000)
        return layer, spot.x, spot.y


class Macro:
    def __init__(self, layout, name):
        self.sheet = Sheet(layout, name)
        self.wires = {}
        self.pins = {}

    def box(self, net, layer, x1, y1, x2, y2):
        self.sheet.box(layer, x1, y1, x2, y2)
        self.wires.setdefault((net, layer), []).append(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                                snap(max(x1, x2)), snap(max(y1, y2))))

    def strap(self, net, layer, x1, y1, x2, y2, width=STRAP):
        half = width / 2
        self.box(net, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def rise(self, net, leaf, port, near):
        """Vias from a leaf's port up to a met3 pad of the macro's net."""
        layer, x, y = leaf.reach(port, near)
        if layer == "met1":
            self.sheet.cut("via", x, y)
            self.box(net, "met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.sheet.cut("via2", x, y)
        self.strap(net, "met3", x, y, x, y)
        return x, y

    def join(self, net, points, spine, width=STRAP):
        """Points on met3 pads, joined by one straight spine: ("h", y) on met3 or ("v", x) on met4."""
        direction, place = spine
        for x, y in points:
            if direction == "h" and abs(y - place) < STRAP:
                # too close for a jog of its own: widen the pad to the spine
                self.strap(net, "met3", x, y, x, place)
            elif direction == "h":
                self.strap(net, "met4", x, y, x, place)
                self.strap(net, "met3", x, place, x, place)
                self.sheet.cut("via3", x, y)
                self.sheet.cut("via3", x, place)
            elif direction == "v":
                self.strap(net, "met3", x, y, place, y)
                self.sheet.cut("via3", place, y)
        if direction == "h":
            xs = [x for x, y in points]
            self.strap(net, "met3", min(xs), place, max(xs), place, width)
        else:
            ys = [y for x, y in points]
            self.strap(net, "met4", place, min(ys), place, max(ys), width)

    def pin(self, net, layer, x1, y1, x2, y2):
        self.box(net, layer, x1, y1, x2, y2)
        self.sheet.label(layer, net, (x1 + x2) / 2, (y1 + y2) / 2)
        self.pins[net] = (layer, db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def check(self):
        """Refuse two nets whose top-level straps touch or come within the metal's spacing."""
        for layer in ("met3", "met4"):
            nets = {net: db.Region([box.to_itype(0.001) for box in boxes])
                    for (net, on), boxes in self.wires.items() if on == layer}
            names = sorted(nets)
            for index, one in enumerate(names):
                for other in names[index + 1:]:
                    clash = nets[one].sized(295) & nets[other]
                    if not clash.is_empty():
                        where = clash.bbox().to_dtype(0.001)
                        raise ValueError(f"{one} and {other} clash on {layer} at {where}")


def sense_resistor(macro, left, bottom, units=5, pitch=1.0):
    """Divider units side by side in a substrate ring, joined head to head from VOUT to SENSE."""
    sheet = macro.sheet
    head = UNIT_HEAD
    x0, y0 = left + RING + 0.9 + 0.635, bottom + RING + 0.9 + 0.2
    top = y0 + UNIT_BODY + 2 * head
    ends = {}
    for index in range(units):
        x = x0 + pitch * index
        for low, high in resistor_unit(sheet, x, y0 + head):
            for y in contact_column(low, high - low):
                sheet.cut("mcon", x, y)
            sheet.box("met1", x - 0.125, low - 0.055, x + 0.125, high + 0.055)
        ends[index] = {"bottom": y0 + head / 2, "top": top - head / 2}
    right = x0 + pitch * (units - 1)
    sheet.box("rpm", x0 - 0.635, y0 - 0.2, right + 0.635, top + 0.2)
    sheet.box("psdm", x0 - 0.285, y0 - 0.11, right + 0.285, top + 0.11)
    sheet.box("npc", x0 - 0.27, y0 - 0.095, right + 0.27, top + 0.095)

    # head to head on met1, SENSE on the first top head, VOUT on the last bottom head
    for index in range(units - 1):
        end = "bottom" if index % 2 == 0 else "top"
        x = x0 + pitch * index
        sheet.box("met1", x - 0.125, ends[index][end] - 0.3, x + pitch + 0.125, ends[index][end] + 0.3)
    ring(sheet, x0 - 0.635 - 0.9, y0 - 0.2 - 0.9, right + 0.635 + 0.9, top + 0.2 + 0.9, "p")
    last = "top" if units % 2 == 0 else "bottom"
    taps = {"SENSE": (x0, ends[0]["top"]), "VOUT": (right, ends[units - 1][last])}
    for net, (x, y) in taps.items():
        sheet.box("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        sheet.cut("via", x, y)
        macro.box(net, "met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        sheet.cut("via2", x, y)
        macro.strap(net, "met3", x, y, x, y)
    ground = (x0 - 0.635 - 0.9 - RING / 2, y0 - 0.2 - 0.9 - RING / 2)
    sheet.cut("via", *ground)
    macro.box("GND", "met2", ground[0] - 0.2, ground[1] - 0.2, ground[0] + 0.2, ground[1] + 0.2)
    sheet.cut("via2", *ground)
    macro.strap("GND", "met3", *ground, *ground)
    outer = (x0 - 0.635 - 0.9 - RING - 0.125, y0 - 0.2 - 0.9 - RING - 0.125,
             right + 0.635 + 0.9 + RING + 0.125, top + 0.2 + 0.9 + RING + 0.125)
    return taps, ground, outer


def core(layout, leaves):
    macro = Macro(layout, "torva_core")
    trim_cell = leaves["torva_trim"]
    trim_box = trim_cell.dbbox()
    ota_cell, buffer_cell, bias_cell = leaves["torva_ota"], leaves["torva_buffer"], leaves["torva_bias"]

    # bottom row: the pass device along the bottom edge with its gate bar up, the SENSE resistor at its left
    ota_left = EDGE + trim_box.width() + 3
    pass_left = ota_left + ota_cell.dbbox().width() + 14
    pass_leaf = Leaf(macro, leaves["torva_pass"], pass_left, EDGE, flip=True)
    taps, resistor_ground, resistor = sense_resistor(macro, pass_left - 14, EDGE + 1.5)

    # the divider upside down in the bottom left corner, so that FB comes out at its top near the OTA
    trim_leaf = Leaf(macro, trim_cell, EDGE, EDGE, flip=True)

    # middle row: the OTA upside down (IOTA up) with the buffer and the sink abutting, so their
    # substrate rings merge and the OTA output reaches the buffer's input on one straight strap
    floor = pass_leaf.box.top + 1.5
    buffer_in = label_y(buffer_cell, "IN") - buffer_cell.dbbox().bottom
    ota_out = ota_cell.dbbox().top - label_y(ota_cell, "OUT")
    ota_leaf = Leaf(macro, ota_cell, ota_left, floor + buffer_in - ota_out, flip=True)
    buffer_leaf = Leaf(macro, buffer_cell, ota_leaf.box.right - ABUT, floor)
    sink_leaf = Leaf(macro, leaves["torva_sink"], buffer_leaf.box.right - ABUT, floor, mirror=True)

    # top row: the bias mirror, right-aligned
    tops = [leaf.box.top for leaf in (ota_leaf, sink_leaf, trim_leaf)]
    bias_leaf = Leaf(macro, bias_cell, sink_leaf.box.right - bias_cell.dbbox().width(), max(tops) + 1.5)
    right = max(bias_leaf.box.right, sink_leaf.box.right, pass_leaf.box.right) + EDGE
    height = bias_leaf.box.top + EDGE

    # VIN and VOUT from the bottom edge onto the pass device's own met2 straps
    supply = {}
    for net, middle in (("VOUT", pass_left + 8), ("VIN", pass_leaf.box.right - 14)):
        low, high = net_span(pass_leaf, net)
        macro.box(net, "met3", middle - OUTPUT_STRAP / 2, 0, middle + OUTPUT_STRAP / 2, high)
        macro.pin(net, "met3", middle - OUTPUT_STRAP / 2, 0, middle + OUTPUT_STRAP / 2, 2)
        for x in frange(middle - OUTPUT_STRAP / 2 + 0.3, middle + OUTPUT_STRAP / 2 - 0.3, 0.6):
            for y in frange(low + 0.3, high - 0.3, 0.6):
                macro.sheet.cut("via2", x, y)
        supply[net] = (middle, high - 0.4)

    # OTA output to the buffer and the sink
    buffer_point = macro.rise("ota_out", buffer_leaf, "IN", (buffer_leaf.box.left, 0))
    spine = buffer_point[1]
    points = [macro.rise("ota_out", ota_leaf, "OUT", (ota_leaf.box.right, spine)), buffer_point,
              macro.rise("ota_out", sink_leaf, "IN", (sink_leaf.box.left, spine))]
    macro.join("ota_out", points, ("h", spine), 0.3)

    # pass gate
    point = macro.rise("gate", buffer_leaf, "OUT", (buffer_leaf.box.right, floor))
    macro.join("gate", [point, macro.rise("gate", pass_leaf, "GATE", point)], ("v", point[0]))

    # VOUT: the resistor and the sink to the pass device's strap
    macro.join("VOUT", [taps["VOUT"], supply["VOUT"]], ("h", taps["VOUT"][1]))
    point = macro.rise("VOUT", sink_leaf, "VOUT", (sink_leaf.box.left, floor))
    below = (point[0], supply["VOUT"][1])
    if abs(point[0] - supply["VOUT"][0]) > OUTPUT_STRAP / 2:
        below = macro.rise("VOUT", pass_leaf, "VOUT", (point[0], 5))
    macro.join("VOUT", [point, below], ("v", point[0]))

    # bias currents
    points = [macro.rise("iota", bias_leaf, "IOTA", (bias_leaf.box.right, height)),
              macro.rise("iota", ota_leaf, "IOTA", (ota_leaf.box.right, height))]
    macro.join("iota", points, ("h", points[0][1]))
    points = [macro.rise("ibuf", sink_leaf, "IBUF", (sink_leaf.box.right, floor)),
              macro.rise("ibuf", bias_leaf, "IBUF", (bias_leaf.box.right, 0)),
              macro.rise("ibuf", buffer_leaf, "IBUF", (buffer_leaf.box.right, floor))]
    macro.join("ibuf", points, ("h", points[0][1]))

    # VIN to every block above the pass device
    level = sink_leaf.box.top + 3
    points = [macro.rise("VIN", ota_leaf, "VIN", (ota_leaf.box.right - 10, level)),
              macro.rise("VIN", buffer_leaf, "VIN", (buffer_leaf.box.left + 3, level)),
              macro.rise("VIN", sink_leaf, "VIN", (sink_leaf.box.left + 25, level)),
              macro.rise("VIN", bias_leaf, "VIN", (supply["VIN"][0] - 2, level)), supply["VIN"]]
    macro.join("VIN", points, ("h", level), SUPPLY_STRAP)

    # GND down the OTA's right side to the resistor's ring and the pin
    line = resistor_ground[0]
    points = [resistor_ground, macro.rise("GND", ota_leaf, "GND", (line, 0)), macro.rise("GND", bias_leaf, "GND", (line, 0)),
              macro.rise("GND", trim_leaf, "GND", (line, floor))]
    macro.join("GND", points, ("v", line), SUPPLY_STRAP)
    macro.pin("GND", "met3", line - 1, 0, line + 1, 2)
    macro.box("GND", "met3", line - 1, 0, line + 1, resistor_ground[1])

    # SENSE to the bottom edge and the top of the divider
    x, y = taps["SENSE"]
    macro.box("SENSE", "met3", x - STRAP / 2, 0, x + STRAP / 2, y)
    macro.pin("SENSE", "met3", x - STRAP / 2, 0, x + STRAP / 2, 2)
    macro.join("SENSE", [taps["SENSE"], macro.rise("SENSE", trim_leaf, "VOUT", (trim_leaf.box.right, y))], ("h", y))

    # feedback
    point = macro.rise("fb", ota_leaf, "INP", (ota_leaf.box.right, ota_leaf.box.center().y + 15))
    feedback = macro.rise("fb", trim_leaf, "FB", (trim_leaf.box.right, point[1]))
    macro.join("fb", [feedback, point], ("h", point[1]))

    # trim code pins along the left edge, each code trunk of the divider reached at its own height,
    # clear of the last one's strap and of the feedback pad that the straps pass
    level = max(net_span(trim_leaf, f"TRIM{index}")[0] for index in range(4))
    for index in range(4):
        net = f"TRIM{index}"
        target = level
        while target < level + 20:
            spot = trim_leaf.reach(net, (trim_leaf.box.right, target))[2]
            if spot >= level and abs(spot - feedback[1]) > 1.0:
                break
            target += 0.5
        x, y = macro.rise(net, trim_leaf, net, (trim_leaf.box.right, target))
        macro.strap(net, "met3", 0, y, x, y)
        macro.pin(net, "met3", 0, y - STRAP / 2, 2, y + STRAP / 2)
        level = y + 1.3

    # reference and bias pins
    point = macro.rise("VREF", ota_leaf, "INN", (ota_leaf.box.right, ota_leaf.box.center().y + 8))
    macro.join("VREF", [(0, point[1]), point], ("h", point[1]))
    macro.pin("VREF", "met3", 0, point[1] - STRAP / 2, 2, point[1] + STRAP / 2)
    for net in ("IBIAS", "RANGE"):
        x, y = macro.rise(net, bias_leaf, net, (bias_leaf.box.right, height))
        macro.strap(net, "met4", x, y, x, height - STRAP / 2)
        macro.sheet.cut("via3", x, y)
        macro.pin(net, "met4", x - STRAP / 2, height - 2, x + STRAP / 2, height)

    macro.check()
    macro.outline = db.DBox(0, 0, snap(right), snap(height))
    return macro.sheet.cell, macro


def frange(low, high, step):
    count = int((high - low) / step + 1e-6)
    return [snap(low + step * index) for index in range(count + 1)]


def net_span(leaf, net):
    """The y span of a leaf's met2 strap that carries net."""
    layer, point = leaf.labels[net]
    wire = leaf.metal[layer].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    box = (leaf.trans * wire.bbox().to_dtype(0.001))
    return box.bottom, box.top


def label_y(cell, net):
    layout = cell.layout()
    for name in ("met1", "met2"):
        for shape in cell.shapes(layout.layer(*LAYERS[name + "_label"])).each():
            if shape.is_text() and shape.text_string == net:
                return shape.dtext.position().y


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    # doc/layout_*.png come from here, with --png doc
    parser.add_argument("--png", help="also write a picture of each cell into this folder")
    parser.add_argument("cells", nargs="*", default=["torva_buffer", "torva_bias", "torva_ota", "torva_pass", "torva_sink",
                                                     "torva_trim", "torva_core"])
    arguments = parser.parse_args()

    pathlib.Path(arguments.out).mkdir(parents=True, exist_ok=True)
    cells = {"torva_buffer": buffer, "torva_bias": bias, "torva_ota": ota, "torva_pass": pass_device,
             "torva_sink": sink, "torva_trim": trim}
    for name in arguments.cells:
        layout = db.Layout()
        layout.dbu = 0.001
        if name == "torva_core":
            top, macro = core(layout, {leaf: draw(layout) for leaf, draw in cells.items()})
            write_lef(macro, os.path.join(arguments.out, name + ".lef"))
        else:
            cells[name](layout)
        gds = os.path.join(arguments.out, name + ".gds")
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(gds, options)
        if arguments.png:
            picture(gds, os.path.join(arguments.png, "layout_" + name + ".png"))


def write_lef(macro, path):
    """The macro's abstract from the shapes just drawn: pins at the edge, the rest as obstruction."""
    def rect(box):
        return f"RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"

    outline = macro.outline
    name = macro.sheet.cell.name
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}", "  CLASS BLOCK ;",
             f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;"]
    for net, (direction, use) in CORE_PINS.items():
        layer, box = macro.pins[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {layer} ;", f"        {rect(box)}", "    END", f"  END {net}"]

    # leaves use li and the two lower metals all over, so those are blocked whole
    lines += ["  OBS"]
    for layer in ("li1", "met1", "met2"):
        lines += [f"    LAYER {layer} ;", f"      {rect(outline)}"]
    for layer in ("met3", "met4"):
        boxes = [box for (net, on), found in macro.wires.items() if on == layer for box in found]
        lines += [f"    LAYER {layer} ;"] + [f"      {rect(box)}" for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    pathlib.Path(path).write_text("\n".join(lines))


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    main()
