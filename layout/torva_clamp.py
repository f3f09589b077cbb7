import klayout.db as db

from primitives import GROUP_SPACE, Sheet, finish, stack


def draw(layout):
    sheet = Sheet(layout, "torva_clamp")

    # switches and inverter pull-up, OTA on the lowest bus so that the macro reaches it first, and
    # GATE two tracks above it, so that the macro's met3 pads on the two keep their spacing. The
    # switch row sits 1 um in from the others to keep the long rows inside the macro's right edge
    switches = [("VIN", "release", "GATE", None), ("VIN", "unbiased", "release", None), ("VIN", "release", "OTA", None)]
    couple = [("VIN", "unbiased", "VIN", None)] + [("VIN", "VIN", "unbiased", "s")] * 5

    # pull-up chain, three l=16 units a row
    pull = [("VIN", "release", "pull5", None), ("pull5", "release", "pull4", None),
            ("pull4", "release", "pull3", None), ("pull3", "release", "pull2", None),
            ("pull2", "release", "pull1", None), ("pull1", "release", "unbiased", None)]
    rows = [(switches, 0.42, 0.5, False), (couple, 2, 2, True), (pull[:3], 0.42, 16, False), (pull[3:], 0.42, 16, False)]
    top = stack(sheet, 0, 0, rows, "p", "VIN", shifts=[-1, 0, 0, 0])

    # inverter pull-down and the bias copy
    invert = [("GND", "unbiased", "release", None)]
    copy = [("GND", "IBIAS", "unbiased", None)] * 2
    stack(sheet, 0, top[3] + GROUP_SPACE, [(invert, 0.42, 0.5, False), (copy, 2.1, 16, False)], "n", "GND")
    finish(sheet, ["release", "unbiased", "pull3"], ["VIN", "GND", "IBIAS", "OTA", "GATE"])

    # mirrored, so that the long rows reach away from the ota and the switches face the follower
    sheet.cell.transform(db.Trans.M90)
    return sheet.cell
