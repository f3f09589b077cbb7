import klayout.db as db

from primitives import (LAYERS, RING, SD, UNIT_BODY, UNIT_HEAD, UNIT_WIDTH, Sheet, contact_column, finish, mos,
                        resistor_unit, ring, tap)

# divider string, by snake position: the upper section at both ends of the snake, the taps in
# the middle of the middle row, the lower section between them
TRIM_ROWS, TRIM_COLUMNS = 5, 50
TRIM_CUTS = {(20, 21), (116, 117), (132, 133), (228, 229)}
UNIT_PITCH = 0.56
ROUTE_PITCH = 0.46
MUX_PITCH, MUX_OUTPUT, MUX_SECOND = 2.8, 1.265, 1.6
INVERTER_PITCH = 1.9
TREE_MARGIN = 0.8
DROP_PITCH = 0.5
N_LENGTH, P_LENGTH, SWITCH_WIDTH = 0.15, 0.35, 0.42


def draw(layout):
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
