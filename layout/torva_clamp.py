from primitives import GROUP_SPACE, Sheet, finish, stack


def draw(layout):
    sheet = Sheet(layout, "torva_clamp")

    # switches and inverter pull-up, OTA on the lowest bus so that the macro reaches it first
    switches = [("VIN", "unbiased", "release", None), ("VIN", "release", "GATE", None), ("VIN", "release", "OTA", None)]
    leak = [("VIN", "VIN", "unbiased", "s")]
    couple = [("VIN", "unbiased", "VIN", None)]
    top = stack(sheet, 0, 0, [(switches, 0.42, 0.5, False), (leak, 0.42, 1, True), (couple, 2, 2, False)], "p", "VIN")

    # inverter pull-down and the bias unit
    invert = [("GND", "unbiased", "release", None)]
    copy = [("GND", "IBIAS", "unbiased", None)]
    stack(sheet, 0, top[3] + GROUP_SPACE, [(invert, 0.42, 0.5, False), (copy, 0.42, 16, False)], "n", "GND")
    finish(sheet, ["release", "unbiased"], ["VIN", "GND", "IBIAS", "OTA", "GATE"])
    return sheet.cell
