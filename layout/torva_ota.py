from primitives import GROUP_SPACE, Sheet, finish, stack


def draw(layout):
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

