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
UNIT_WIDTH, UNIT_BODY, UNIT_HEAD = 0.35, 5.06, 2.08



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
