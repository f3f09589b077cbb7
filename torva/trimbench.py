"""Trim testbench: read the untrimmed output, choose a code, hold it over line, load, temperature and speed."""

import itertools
import os
import sys

from torva import trim
from torva.spiceout import SPICEINIT, OutputError, read_values, simulate

TRIM_POINT = {"temp": 27, "vdd": 1.8, "iload": 100e-6, "fast": 0}
TEMPERATURES = (0, 27, 85)
SUPPLIES = (1.7, 1.95)
LOADS = (9e-6, 1.1e-3)
SPEEDS = (0, 1)
SAME_SAMPLE_V = 1e-6

def circuit(root, header, netlist):
    return f"""torva trim testbench
.include {header}
.include {netlist}
.include {root}/cells/torva.spice
.param fast={TRIM_POINT['fast']} code={trim.NOMINAL_CODE} esr=0.1 iload={TRIM_POINT['iload']}
.include {root}/benches/fixture.spice

vsupply supply 0 {{vdd}}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva
iload vout 0 {{iload}}
"""


def operating_point(name, temp, vdd, iload, fast, code):
    return f"""alterparam vdd={vdd}
alterparam iload={iload}
alterparam fast={fast}
alterparam code={code}
reset
option temp={temp}
op
let {name} = v(vout)
echo "{name} = $&{name}"
"""


def deck(root, header, netlist, points):
    control = "".join(operating_point(*point) for point in points)
    return circuit(root, header, netlist) + "\n.control\nset num_threads=1\n" + control + ".endc\n.end\n"


def untrimmed_point(name):
    return (name, TRIM_POINT["temp"], TRIM_POINT["vdd"], TRIM_POINT["iload"], TRIM_POINT["fast"], trim.NOMINAL_CODE)


def held_points(code):
    points = []
    for index, (temp, vdd, iload, fast) in enumerate(itertools.product(TEMPERATURES, SUPPLIES, LOADS, SPEEDS)):
        points.append((f"held{index}", temp, vdd, iload, fast, code))
    return points


def run(root, folder, header, netlist):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    reading_text = simulate(folder, "reading", deck(root, header, netlist, [untrimmed_point("untrimmed")]))
    reading = read_values(reading_text, ["untrimmed"])["untrimmed"]
    code = trim.choose_code(reading)

    points = [untrimmed_point("untrimmed")] + held_points(code) + [untrimmed_point("untrimmed_again")]
    held_text = simulate(folder, "held", deck(root, header, netlist, points))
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


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"trimbench: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        result = run(os.getcwd(), folder, header, netlist)
    except (OSError, OutputError, trim.TrimError) as error:
        print(f"trimbench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
