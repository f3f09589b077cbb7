"""Trim testbench: read the untrimmed output, choose a code, hold it over line, load, temperature and speed."""

import itertools
import os
import sys

from torva import modelbench, trim
from torva.spiceout import OutputError, read_values, simulate

TRIM_POINT = {"temp": 27, "vdd": 1.8, "iload": 100e-6, "fast": 0}
TEMPERATURES = (0, 27, 85)
SUPPLIES = (1.7, 1.95)
LOADS = (9e-6, 1.1e-3)
SPEEDS = (0, 1)
SAME_SAMPLE_V = 1e-6


def bench_name(argv):
    """benches/trim.sp for the capped macro, or benches/VARIANT_trim.sp for a variant named as the one argument."""
    if not argv:
        return "trim"
    name = f"{argv[0]}_trim"
    if len(argv) > 1 or not os.path.exists(os.path.join(modelbench.BENCHES, name + ".sp")):
        raise OutputError(f"no trim testbench for {' '.join(argv)!r}")
    return name


def deck(code=None, bench="trim"):
    """The trim testbench, for the untrimmed reading alone or, given a code, with the points held at it."""
    if code is None:
        return modelbench.deck(bench)
    return modelbench.deck(bench, hold=1, held_code=code)


def untrimmed_point(name):
    return (name, TRIM_POINT["temp"], TRIM_POINT["vdd"], TRIM_POINT["iload"], TRIM_POINT["fast"], trim.NOMINAL_CODE)


def held_points(code):
    points = []
    for index, (temp, vdd, iload, fast) in enumerate(itertools.product(TEMPERATURES, SUPPLIES, LOADS, SPEEDS)):
        points.append((f"held{index}", temp, vdd, iload, fast, code))
    return points


def run(root, folder, bench="trim"):
    modelbench.prepare(root, folder, model=False)

    reading_text = simulate(folder, "reading", deck(bench=bench))
    reading = read_values(reading_text, ["untrimmed"])["untrimmed"]
    code = trim.choose_code(reading)

    points = [untrimmed_point("untrimmed")] + held_points(code) + [untrimmed_point("untrimmed_again")]
    held_text = simulate(folder, "held", deck(code, bench))
    names = [point[0] for point in points]
    values = read_values(held_text, names)

    for name in ("untrimmed", "untrimmed_again"):
        if abs(values[name] - reading) > SAME_SAMPLE_V:
            raise OutputError(f"{name} = {values[name]:.6f} V in the second run, {reading:.6f} V in the first: not the same sample")

    worst = max(held_points(code), key=lambda point: abs(values[point[0]] - trim.TARGET))
    error_pct = 100 * abs(values[worst[0]] - trim.TARGET) / trim.TARGET
    return {
        "untrimmed_v": reading,
        "code": code,
        "untrimmed_pct": 100 * (reading - trim.TARGET) / trim.TARGET,
        "same_sample_uv": 1e6 * max(abs(values["untrimmed"] - reading), abs(values["untrimmed_again"] - reading)),
        "error_pct": error_pct,
        "worst_temp": worst[1],
        "worst_vdd": worst[2],
        "worst_iload": worst[3],
        "worst_fast": worst[4],
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        bench = bench_name(argv)
    except OutputError as error:
        print(f"trimbench: {error}", file=sys.stderr)
        return 2

    # the trim testbenches include the header and the netlist by these names
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        print(f"trimbench: {missing[0]} is not set", file=sys.stderr)
        return 2
    try:
        result = run(os.getcwd(), os.environ["SIGNOFF_DIR"], bench)
    except (OSError, OutputError, trim.TrimError) as error:
        print(f"trimbench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
