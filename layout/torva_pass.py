from primitives import RING, RING_MARGIN, SD, Sheet, contact_column, ring


def draw(layout):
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

