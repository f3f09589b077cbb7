from primitives import GROUP_SPACE, Sheet, finish, stack

# point-symmetric about the middle unit: D diode, R and F the eco and fast reference legs,
# B and G the eco and fast buffer sinks, x a dummy
BIAS_ARRAY = ["xFFFRBDBx", "FRBGFFFFG", "DDFFxDGGF", "BFDGGGDFB", "FGGDGFFDD", "GFFFFGBRF", "xBDBRFFFx"]


def draw(layout):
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

