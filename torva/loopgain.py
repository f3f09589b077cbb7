"""Loop gain from Tian's two injections, and its phase margin."""

import math
import os
import sys

import numpy

from torva.spiceout import OutputError, read_table

# frequency, then real and imaginary parts of: driver-side voltage and sense-side voltage under
# voltage injection, and the current from driver to sense side under a unit current injection
COLUMNS = 7


def return_ratio(driver_voltage, sense_voltage, driver_current):
    """Middlebrook's combination: T = (Tv Ti - 1) / (Tv + Ti + 2), positive at DC for negative feedback."""
    voltage_gain = -driver_voltage / sense_voltage
    current_gain = -driver_current / (driver_current + 1)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def margins(frequency, loop):
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop, dtype=complex)
    if len(frequency) < 3 or numpy.any(numpy.diff(frequency) <= 0):
        raise OutputError("frequencies must rise through at least three points")

    magnitude = numpy.abs(loop)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    if magnitude[0] <= 1:
        raise OutputError(f"loop gain {magnitude[0]:.3g} at the first frequency is not above one")
    if abs(phase[0]) > 90:
        raise OutputError(f"loop phase {phase[0]:.0f} deg at the first frequency: positive feedback")

    below = numpy.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise OutputError("loop gain never falls below one")
    index = below[0]
    span = math.log(magnitude[index - 1]) - math.log(magnitude[index])
    share = math.log(magnitude[index - 1]) / span
    log_crossing = math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1]))
    crossing = math.exp(log_crossing)
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])

    result = {
        "pm_deg": 180 + crossing_phase,
        "ugf_hz": crossing,
        "dc_gain_db": 20 * math.log10(magnitude[0]),
    }
    past = numpy.nonzero(phase <= -180)[0]
    if len(past):
        turn = past[0]
        if turn > 0:
            share = (phase[turn - 1] + 180) / (phase[turn - 1] - phase[turn])
            level = math.log(magnitude[turn - 1]) + share * (math.log(magnitude[turn]) - math.log(magnitude[turn - 1]))
            result["gain_margin_db"] = -20 * level / math.log(10)
    return result


def from_file(path):
    _, rows = read_table(path, COLUMNS)
    data = numpy.array(rows)
    frequency = data[:, 0]
    driver_voltage = data[:, 1] + 1j * data[:, 2]
    sense_voltage = data[:, 3] + 1j * data[:, 4]
    driver_current = data[:, 5] + 1j * data[:, 6]
    return margins(frequency, return_ratio(driver_voltage, sense_voltage, driver_current))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop.txt")
    try:
        result = from_file(path)
    except (OSError, OutputError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
