from primitives import GROUP_SPACE, Sheet, finish, stack


def draw(layout):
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

