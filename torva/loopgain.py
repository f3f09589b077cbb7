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


def unity_crossings(frequency, magnitude, phase):
    """Every crossing of |T| = 1, falling or rising, as (frequency, phase margin in degrees)."""
    level = numpy.log(magnitude)
    above = level > 0
    found = []
    for index in numpy.nonzero(above[:-1] != above[1:])[0]:
        share = level[index] / (level[index] - level[index + 1])
        log_frequency = math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((math.exp(log_frequency), 180 + crossing_phase))
    return found


def margins(frequency, loop):
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop, dtype=complex)
    if len(frequency) < 3 or numpy.any(numpy.diff(frequency) <= 0):
        raise OutputError("frequencies must rise through at least three points")

    magnitude = numpy.abs(loop)
    if not numpy.all(numpy.isfinite(loop)) or numpy.any(magnitude == 0):
        raise OutputError("loop gain is not finite and non-zero at every frequency")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    if magnitude[0] <= 1:
        raise OutputError(f"loop gain {magnitude[0]:.3g} at the first frequency is not above one")
    if abs(phase[0]) > 90:
        raise OutputError(f"loop phase {phase[0]:.0f} deg at the first frequency: positive feedback")

    found = unity_crossings(frequency, magnitude, phase)
    if not found:
        raise OutputError("loop gain never falls below one")
    # refuse a sweep that ends above one, because it misses the last crossing, which may be the worst
    if magnitude[-1] >= 1:
        raise OutputError(f"loop gain {magnitude[-1]:.3g} at the last frequency is not below one")

    worst_frequency, worst_margin = min(found, key=lambda crossing: crossing[1])
    result = {
        "pm_deg": worst_margin,
        "ugf_hz": worst_frequency,
        "crossings": len(found),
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
