from primitives import GROUP_SPACE, Sheet, finish, stack


def draw(layout):
    sheet = Sheet(layout, "torva_buffer")
    dummy = ("VIN", "VIN", "VIN", "s")
    source = ("VIN", "IBUF", "OUT", None)
    mirror = [dummy, source, source, ("VIN", "IBUF", "IBUF", "d"), source, source, dummy]
    top = stack(sheet, 0, 0, [(mirror, 4, 1, True)], "p", "VIN")
    stack(sheet, 0, top[3] + GROUP_SPACE, [([("OUT", "IN", "GND", None)], 10, 1.2, True)], "p", "OUT")
    finish(sheet, ["OUT", "IBUF"], ["VIN", "GND", "IN", "OUT", "IBUF"])
    return sheet.cell

