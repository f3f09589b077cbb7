import pathlib

import klayout.db as db

from primitives import GRID, LAYERS, RING, UNIT_BODY, UNIT_HEAD, Sheet, contact_column, resistor_unit, ring, snap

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


def draw(layout, leaves):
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
    buffer_in = label(buffer_cell, "IN").y - buffer_cell.dbbox().bottom
    ota_out = ota_cell.dbbox().top - label(ota_cell, "OUT").y
    ota_leaf = Leaf(macro, ota_cell, ota_left, floor + buffer_in - ota_out, flip=True)
    buffer_leaf = Leaf(macro, buffer_cell, ota_leaf.box.right - ABUT, floor)
    sink_leaf = Leaf(macro, leaves["torva_sink"], buffer_leaf.box.right - ABUT, floor, mirror=True)

    # top row: the bias mirror, right-aligned
    tops = [leaf.box.top for leaf in (ota_leaf, sink_leaf, trim_leaf)]
    bias_leaf = Leaf(macro, bias_cell, sink_leaf.box.right - bias_cell.dbbox().width(), max(tops) + 1.5)
    right = max(bias_leaf.box.right, sink_leaf.box.right, pass_leaf.box.right)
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

    # the clamp abuts the sink's top with its OTA bus right over the sink's input. Every fF on
    # ota_out costs about 0.4 deg of phase margin, so the VIN spine runs above the clamp's OTA and
    # GATE pads and this strap crosses no other net
    clamp_cell = leaves["torva_clamp"]
    clamp_box = clamp_cell.dbbox()
    clamp_left = points[2][0] - (label(clamp_cell, "OTA").x - clamp_box.left)
    clamp_leaf = Leaf(macro, clamp_cell, clamp_left, sink_leaf.box.top - ABUT)
    gate_pad = clamp_leaf.box.bottom + label(clamp_cell, "GATE").y - clamp_box.bottom
    rail = gate_pad + STRAP / 2 + 0.4 + SUPPLY_STRAP / 2
    hold = macro.rise("ota_out", clamp_leaf, "OTA", points[2])
    macro.join("ota_out", [points[2], hold], ("v", points[2][0]))

    # pass gate
    point = macro.rise("gate", buffer_leaf, "OUT", (buffer_leaf.box.right, floor))
    points = [point, macro.rise("gate", pass_leaf, "GATE", point),
              macro.rise("gate", clamp_leaf, "GATE", (hold[0] - 2 * STRAP, hold[1]))]
    macro.join("gate", points, ("v", point[0]))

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
    points = [macro.rise("VIN", ota_leaf, "VIN", (ota_leaf.box.right - 10, rail)),
              macro.rise("VIN", buffer_leaf, "VIN", (buffer_leaf.box.left + 3, rail)),
              macro.rise("VIN", clamp_leaf, "VIN", (hold[0] - 4, rail)),
              macro.rise("VIN", sink_leaf, "VIN", (sink_leaf.box.left + 25, rail)),
              macro.rise("VIN", bias_leaf, "VIN", (supply["VIN"][0] - 2, rail)), supply["VIN"]]
    macro.join("VIN", points, ("h", rail), SUPPLY_STRAP)

    # GND down the OTA's right side to the resistor's ring and the pin
    line = resistor_ground[0]
    points = [resistor_ground, macro.rise("GND", ota_leaf, "GND", (line, 0)), macro.rise("GND", bias_leaf, "GND", (line, 0)),
              macro.rise("GND", trim_leaf, "GND", (line, floor)),
              macro.rise("GND", clamp_leaf, "GND", (line, clamp_leaf.box.center().y))]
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
        macro.box(net, "met3", 0, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2)
        macro.pin(net, "met3", 0, y - STRAP / 2, 2, y + STRAP / 2)
        level = y + 1.3

    # reference and bias pins
    point = macro.rise("VREF", ota_leaf, "INN", (ota_leaf.box.right, ota_leaf.box.center().y + 8))
    macro.box("VREF", "met3", 0, point[1] - STRAP / 2, point[0] + STRAP / 2, point[1] + STRAP / 2)
    macro.pin("VREF", "met3", 0, point[1] - STRAP / 2, 2, point[1] + STRAP / 2)
    for net in ("IBIAS", "RANGE"):
        x, y = macro.rise(net, bias_leaf, net, (bias_leaf.box.right, height))
        macro.strap(net, "met4", x, y, x, height - STRAP / 2)
        macro.sheet.cut("via3", x, y)
        macro.pin(net, "met4", x - STRAP / 2, height - 2, x + STRAP / 2, height)

    # the clamp's bias unit straight up to the lowest IBIAS bus of the mirror
    point = macro.rise("IBIAS", clamp_leaf, "IBIAS", (hold[0], clamp_leaf.box.top))
    macro.join("IBIAS", [point, macro.rise("IBIAS", bias_leaf, "IBIAS", (point[0], bias_leaf.box.bottom))],
               ("v", point[0]))

    # pins reach the left, bottom and top edges, and the outline ends at the rightmost leaf
    macro.check()
    macro.outline = db.DBox(0, 0, snap(right), snap(height))
    if macro.sheet.cell.dbbox() != macro.outline:
        raise ValueError(f"the drawing spans {macro.sheet.cell.dbbox()}, not the outline {macro.outline}")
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


def label(cell, net):
    layout = cell.layout()
    for name in ("met1", "met2"):
        for shape in cell.shapes(layout.layer(*LAYERS[name + "_label"])).each():
            if shape.is_text() and shape.text_string == net:
                return shape.dtext.position()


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
