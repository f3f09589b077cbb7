"""Model testbench: characterise the blocks at this corner, then run the same case on model and transistors.

With no argument the case is the load step and the line step, with noload the settled output at no load
and the power-up into no load.
"""

import math
import os
import re
import sys

import numpy

from torva import extract, trim
from torva.spiceout import SPICEINIT, OutputError, read_table, read_values, simulate

OSDI = "build/model/torva.osdi"
SOURCE = "model/torva.va"
SPEEDS = (0, 1)
LIGHT_LOAD = 9e-6
HEAVY_LOAD = 1e-3
OUTPUT = 1.5
ESR_VALUES = (0.01, 0.3)
STEP_START = 20e-6
STEP_END = 420e-6
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
# supply and ota output step together as in the specification's line step
SUPPLY_STEP = 0.25
OTA_FIT_TOP = 5e6
START_CAPACITOR = 0.47e-6
START_SHARE = 0.2
START_FLOOR = 1e-3
SINK_LOW = 0.1
SPEED_PARAMETERS = ("gm", "imax", "gout_vin", "gout_gnd", "cout", "vos", "ubal", "vtop", "swing_top", "swing_bottom",
                    "tmirror", "shift", "follow", "uref", "gf", "ipull", "vdrop", "isink", "utrip", "wtrip", "iq")
BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")


def deck(name, **values):
    """benches/NAME.sp with each of its parameters in VALUES set by a line of its own kind before .control."""
    with open(os.path.join(BENCHES, name + ".sp")) as handle:
        lines = handle.read().splitlines(keepends=True)
    kinds = {}
    for line in lines:
        match = re.match(r"(\.param|\.csparam)\s(.*)", line)
        if match:
            kinds.update((key, match.group(1)) for key in re.findall(r"(\w+)=", match.group(2)))

    # a .csparam is set by a literal, because one copied from a .param keeps only 15 digits
    settings = []
    for key, value in values.items():
        if key not in kinds:
            raise OutputError(f"{name}.sp has no parameter {key}")
        settings.append(f"{kinds[key]} {key}={float(value)!r}\n")
    if ".control\n" not in lines:
        raise OutputError(f"{name}.sp has no control block")
    start = lines.index(".control\n")
    return "".join(lines[:start] + settings + lines[start:])


def table(folder, name, columns):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise OutputError(f"{name} was not written")
    header, rows = read_table(path, columns)
    return numpy.array(rows).T


def kept_table(folder, written, name, columns):
    """A table that a deck writes under a fixed name, moved to NAME before it is read so that no later run finds it."""
    source = os.path.join(folder, written)
    if not os.path.exists(source):
        raise OutputError(f"{written} was not written")
    os.replace(source, os.path.join(folder, name))
    return table(folder, name, columns)


def speed_name(fast):
    return "fast" if fast else "eco"


def characterise_pass(folder, vdd, temp):
    simulate(folder, "pass", deck("model_pass", output=OUTPUT, gate_low=vdd - 1.0, gate_on=vdd - 0.9,
                                  gate_mid=vdd - 0.55, drain_low=vdd - 0.5))
    gate = table(folder, "pass_gate.txt", 3)
    drain_on = table(folder, "pass_drain_on.txt", 3)
    drain_mid = table(folder, "pass_drain_mid.txt", 3)
    vsg = numpy.concatenate([gate[1], numpy.full(drain_on.shape[1], 0.9), numpy.full(drain_mid.shape[1], 0.55)])
    vsd = numpy.concatenate([numpy.full(gate.shape[1], vdd - OUTPUT), drain_on[1], drain_mid[1]])
    current = numpy.concatenate([gate[2], drain_on[2], drain_mid[2]])
    ut = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    return extract.pass_device(vsg, vsd, current, ut)


def characterise_divider(folder):
    text = simulate(folder, "divider", deck("model_divider", output=OUTPUT))
    values = read_values(text, ["current_ua", "sense_ua"])
    current = values["current_ua"] * 1e-6
    sense = values["sense_ua"] * 1e-6
    if current <= 0 or sense <= 0:
        raise OutputError(f"the divider draws {current:.3g} A and the sense resistor {sense:.3g} A")
    return {"rdivider": OUTPUT / current, "rsense": OUTPUT / sense, "current": current}


def characterise_speed(folder, vdd, vref, fast, divider_current):
    name = speed_name(fast)

    # follower, pass device and sink together: the inputs that give the light and full loads and no load
    simulate(folder, f"follower_{name}_sweep", deck("model_follower", fast=fast, output=OUTPUT, sweep_top=vdd - 0.02))
    sweep = kept_table(folder, "follower.txt", f"follower_{name}.txt", 4)
    drive, gate, current, sink_current = sweep
    light = LIGHT_LOAD + divider_current
    heavy = HEAVY_LOAD + divider_current
    input_light = extract.crossing(drive, numpy.log(numpy.maximum(current, 1e-15)), math.log(light))
    input_heavy = extract.crossing(drive, numpy.log(numpy.maximum(current, 1e-15)), math.log(heavy))
    input_none = extract.crossing(drive, current - sink_current, divider_current)
    gate_light = float(numpy.interp(input_light, drive, gate))
    gate_heavy = float(numpy.interp(input_heavy, drive, gate))

    follower_text = simulate(folder, f"follower_{name}", deck(
        "model_follower_ac", fast=fast, output=OUTPUT, input_heavy=input_heavy))
    follower = read_values(follower_text, ["gf_us", "gate_pf", "source_pf", "drain_pf"])

    # pull-up with the follower cut off, and the sink's full current
    pullup_text = simulate(folder, f"pullup_{name}", deck("model_pullup", fast=fast, output=OUTPUT, sink_low=SINK_LOW))
    pullup = extract.pull_up(*kept_table(folder, "pullup.txt", f"pullup_{name}.txt", 3)[1:])
    full = read_values(pullup_text, ["sink_ua", "sink_low_ua"])
    sink = extract.sink(vdd - drive, sink_current, full["sink_ua"] * 1e-6)
    sink["vsink"] = extract.saturation(SINK_LOW, full["sink_low_ua"], full["sink_ua"])

    # ota with its output held at each level: a coarse line, then finer ones at its crossing
    hold_light = vdd - input_light
    hold_heavy = vdd - input_heavy
    hold_none = vdd - input_none

    def balance(label, hold, centre, spread, bracketed=True):
        drives = [centre - spread, centre, centre + spread]
        text = simulate(folder, f"ota_{name}_{label}", deck(
            "model_ota", fast=fast, output=OUTPUT, level=vdd - hold, input_low=vref + drives[0],
            input_middle=vref + drives[1], input_high=vref + drives[2]))
        currents = read_values(text, ["low_ua", "middle_ua", "high_ua"])
        return extract.transconductor(drives, [currents[key] * 1e-6 for key in ("low_ua", "middle_ua", "high_ua")],
                                      bracketed)

    coarse_light = balance("coarse_light", hold_light, 0.0, 4e-3, bracketed=False)
    coarse_heavy = balance("coarse_heavy", hold_heavy, 0.0, 4e-3, bracketed=False)
    fine_light = balance("fine_light", hold_light, coarse_light["offset"], 0.5e-3)
    heavy_offset = balance("fine_heavy", hold_heavy, coarse_heavy["offset"], 0.5e-3)["offset"]
    transconductor = fine_light

    # near vin the output source leaves saturation, so the no-load level takes a third, middle step
    coarse_none = balance("coarse_none", hold_none, fine_light["offset"], 8e-3, bracketed=False)
    middle_none = balance("middle_none", hold_none, coarse_none["offset"], 2e-3, bracketed=False)
    none_offset = balance("fine_none", hold_none, middle_none["offset"], 0.5e-3)["offset"]

    ota_text = simulate(folder, f"ota_{name}_open_loop", deck(
        "model_ota_ac", fast=fast, output=OUTPUT, level=vdd - hold_light, input_source=vref + 0.15,
        input_sink=vref - 0.15, input_balance=vref + transconductor["offset"]))
    operating = read_values(ota_text, ["source_ua", "sink_ua", "iq_ua", "bias_v"])
    operating["sink_ua"] = -operating["sink_ua"]
    response = kept_table(folder, "ota_ac.txt", f"ota_ac_{name}.txt", 3)
    frequency, gain = response[0], response[1] + 1j * response[2]
    # the diode loads of the ota's mirrors give it a second pole near its first
    dc_gain, pole, second_pole = extract.two_pole(frequency, gain, OTA_FIT_TOP)

    # the full-load output against the supply, for the line step
    supply_text = simulate(folder, f"ota_{name}_supply", deck(
        "model_ota_supply", fast=fast, output=OUTPUT, level=vdd - hold_heavy, input_balance=vref + heavy_offset,
        supply_step=vdd + SUPPLY_STEP, level_step=vdd - hold_heavy + SUPPLY_STEP))
    supply = read_values(supply_text, ["held_ua", "stepped_ua"])
    ground = (supply["held_ua"] - supply["stepped_ua"]) * 1e-6 / SUPPLY_STEP

    swing_text = simulate(folder, f"swing_{name}", deck(
        "model_swing", fast=fast, output=OUTPUT, input_high=vref + 0.15, input_low=vref - 0.15))
    swing = read_values(swing_text, ["swing_top", "swing_bottom"])

    # the chord gain between the two held levels sets the static load regulation
    ota = extract.ota(transconductor["gm"], transconductor["offset"], heavy_offset, hold_light, hold_heavy,
                      operating["source_ua"] * 1e-6, operating["sink_ua"] * 1e-6, dc_gain, pole)
    # the follower's target where its exponential pull-down meets the pull-up at the block's own gate
    target_light = extract.follower_target(vdd - gate_light, pullup["ipull"], pullup["vdrop"], follower["gf_us"] * 1e-6)
    target_heavy = extract.follower_target(vdd - gate_heavy, pullup["ipull"], pullup["vdrop"], follower["gf_us"] * 1e-6)
    follow = (target_heavy - target_light) / (hold_heavy - hold_light)
    top = extract.top_compression(ota, hold_heavy, heavy_offset, hold_none, none_offset)
    ota["rout"] = top["rout"]

    # the model draws the ota's output branch and the follower's current from vin itself, so its
    # constant supply current is the rest of what the blocks draw
    constant_supply = operating["iq_ua"] * 1e-6 - 0.5 * ota["imax"] - pullup["ipull"]
    if constant_supply < 0:
        raise OutputError(f"the blocks draw {operating['iq_ua']:.4g} uA, less than the ota's output branch "
                          f"({0.5e6 * ota['imax']:.4g} uA) and the follower ({1e6 * pullup['ipull']:.4g} uA)")

    return {
        "gm": ota["gm"], "imax": ota["imax"], "rout": ota["rout"], "cout": ota["cout"],
        "gout_vin": 1 / ota["rout"] - ground, "gout_gnd": ground, "supply_share": 1 - ground * ota["rout"],
        "vos": ota["vos"], "ubal": ota["ubal"], "slew": ota["slew"],
        "vtop": top["vtop"],
        "swing_top": swing["swing_top"], "swing_bottom": swing["swing_bottom"],
        "shift": hold_light - target_light, "follow": follow, "uref": hold_light,
        "gf": follower["gf_us"] * 1e-6, "ipull": pullup["ipull"], "vdrop": pullup["vdrop"],
        "gate_total": follower["gate_pf"] * 1e-12, "cgs": follower["source_pf"] * 1e-12,
        "cgd": follower["drain_pf"] * 1e-12,
        "isink": sink["isink"], "utrip": sink["utrip"], "wtrip": sink["wtrip"], "vsink": sink["vsink"],
        "hold_none": hold_none, "none_offset": none_offset,
        "iq": constant_supply, "supply": operating["iq_ua"] * 1e-6, "bias_v": operating["bias_v"],
        "chord_gain_db": 20 * math.log10(ota["chord_gain"]), "small_signal_gain_db": 20 * math.log10(dc_gain),
        "ota_pole_hz": pole, "tmirror": 1 / (2 * math.pi * second_pole),
    }


def characterise(folder, vdd, vref, temp):
    pass_fit = characterise_pass(folder, vdd, temp)
    divider = characterise_divider(folder)
    speeds = {fast: characterise_speed(folder, vdd, vref, fast, divider["current"]) for fast in SPEEDS}
    return pass_fit, divider, speeds


def model_card(pass_fit, divider, speeds, ibias, vdd):
    # the pass device's capacitances at its full-load gate, and the rest of the gate node to gnd
    gate = speeds[1]
    rest = gate["gate_total"] - gate["cgs"] - gate["cgd"]
    if min(gate["cgs"], gate["cgd"], rest) < 0:
        raise OutputError(f"the gate's {1e12 * gate['gate_total']:.4g} pF do not hold {1e12 * gate['cgs']:.4g} pF "
                          f"to the source and {1e12 * gate['cgd']:.4g} pF to the drain")
    values = {
        "vsupply": vdd,
        "ispec": pass_fit["ispec"], "vth": pass_fit["vth"], "slope": pass_fit["slope"], "lambda": pass_fit["lambda"],
        "cgs": gate["cgs"], "cgd": gate["cgd"], "cgate": rest,
        "rdivider": divider["rdivider"], "rsense": divider["rsense"],
        "total_units": trim.TOTAL_UNITS, "tap_base": trim.TAP_BASE,
        "rbias": speeds[0]["bias_v"] / ibias,
        # the sink devices' saturation is the same in both speeds
        "vsink": speeds[0]["vsink"],
    }
    for fast, name in ((0, "eco"), (1, "fast")):
        for key in SPEED_PARAMETERS:
            values[f"{key}_{name}"] = speeds[fast][key]
    lines = "".join(f"\n+ {key}={value:.8g}" for key, value in values.items())
    return f".model torva_model torva{lines}"


def step(folder, name, bench, fast, esr):
    text = simulate(folder, name, deck(bench, fast=fast, code=trim.NOMINAL_CODE, esr=esr))
    return read_values(text, ["undershoot_mv", "light_v"]), kept_table(folder, "step.txt", name + ".txt", 2)


def waveform_difference(transistors, model):
    """Largest distance between the two outputs over the step, each taken from its own level before it."""
    time = numpy.linspace(STEP_START, STEP_END, 4001)
    first = numpy.interp(time, transistors[0], transistors[1])
    second = numpy.interp(time, model[0], model[1])
    return 1e3 * float(numpy.max(numpy.abs((first - first[0]) - (second - second[0]))))


def check_model(root):
    binary = os.path.join(root, OSDI)
    source = os.path.join(root, SOURCE)
    if not os.path.exists(binary):
        raise OutputError(f"{OSDI} is missing: run make model")
    if os.path.getmtime(binary) < os.path.getmtime(source):
        raise OutputError(f"{OSDI} is older than {SOURCE}: run make model")


def prepare(root, folder, model):
    """The run folder's .spiceinit: the decks include cells/ and benches/ from the project, and the model from build/."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
        handle.write(f"set sourcepath = ( {root} )\n")
        if model:
            handle.write(f"osdi {os.path.join(root, OSDI)}\n")


def load_steps(folder, fast):
    result = {}
    errors = []
    differences = []
    levels = []
    for esr in ESR_VALUES:
        label = f"esr{esr:g}".replace(".", "p")
        transistor_values, transistor_wave = step(folder, f"step_transistors_{label}", "model_step", fast, esr)
        model_values, model_wave = step(folder, f"step_model_{label}", "model_step_model", fast, esr)
        transistors = transistor_values["undershoot_mv"]
        model = model_values["undershoot_mv"]
        levels.append(1e3 * (model_values["light_v"] - transistor_values["light_v"]))
        if transistors <= 0:
            raise OutputError(f"the transistors show no undershoot ({transistors:.4g} mV) at esr {esr:g}")
        errors.append(100 * abs(model - transistors) / transistors)
        differences.append(waveform_difference(transistor_wave, model_wave))
        result[f"transistors_mv_{label}"] = transistors
        result[f"model_mv_{label}"] = model
    result["undershoot_error_pct"] = max(errors)
    result["waveform_difference_mv"] = max(differences)
    result["light_load_difference_mv"] = max(levels, key=abs)
    return result


def line_step(folder, fast):
    """The specification's line step at 1.1 mA on both: the larger output move of each, and their error."""
    moves = {}
    for label, bench in (("transistors", "model_line"), ("model", "model_line_model")):
        text = simulate(folder, f"line_{label}", deck(bench, fast=fast, code=trim.NOMINAL_CODE))
        moves[label] = read_values(text, ["deviation_mv"])["deviation_mv"]
    if moves["transistors"] <= 0:
        raise OutputError(f"the transistors' output does not move on the line step ({moves['transistors']:.4g} mV)")
    return {"line_transistors_mv": moves["transistors"], "line_model_mv": moves["model"],
            "line_error_pct": 100 * abs(moves["model"] - moves["transistors"]) / moves["transistors"]}


def agreement(transistors, model):
    """Distance of two distances from the output's 1.5 V, as a share of 20 % of the transistors' or 1 mV, whichever is larger."""
    allowance = max(START_SHARE * abs(transistors - OUTPUT), START_FLOOR)
    return abs(model - transistors) / allowance


def no_load(folder, fast):
    """Settled output at no load, and the power-up into no load, on both."""
    values = {}
    for label, bench in (("transistors", "model_noload"), ("model", "model_noload_model")):
        for ramp in (0, 1):
            text = simulate(folder, f"noload_{label}_ramp{ramp}", deck(
                bench, fast=fast, code=trim.NOMINAL_CODE, cval=START_CAPACITOR, ramp=ramp))
            values[label, ramp] = read_values(text, ["peak_v", "early_v", "settled_v"])
    transistors, model = values["transistors", 0]["settled_v"], values["model", 0]["settled_v"]
    start_t, start_m = values["transistors", 1], values["model", 1]
    return {
        "noload_transistors_v": transistors, "noload_model_v": model,
        "noload_difference_mv": 1e3 * abs(model - transistors),
        "start_peak_transistors_mv": 1e3 * (start_t["peak_v"] - OUTPUT),
        "start_peak_model_mv": 1e3 * (start_m["peak_v"] - OUTPUT),
        "start_early_transistors_mv": 1e3 * (start_t["early_v"] - OUTPUT),
        "start_early_model_mv": 1e3 * (start_m["early_v"] - OUTPUT),
        "start_agreement": max(agreement(start_t["peak_v"], start_m["peak_v"]),
                               agreement(start_t["early_v"], start_m["early_v"])),
    }


def parameters(pass_fit, divider, speed, ibias):
    return {
        "gm_us": 1e6 * speed["gm"], "imax_ua": 1e6 * speed["imax"], "rout_mohm": 1e-6 * speed["rout"],
        "supply_share": speed["supply_share"], "cout_ff": 1e15 * speed["cout"],
        "ota_pole_khz": 1e-3 * speed["ota_pole_hz"], "mirror_pole_mhz": 1e-6 / (2 * math.pi * speed["tmirror"]),
        "slew_v_per_us": 1e-6 * speed["slew"],
        "chord_gain_db": speed["chord_gain_db"], "small_signal_gain_db": speed["small_signal_gain_db"],
        "vtop_mv": 1e3 * speed["vtop"], "noload_headroom_v": speed["hold_none"],
        "noload_offset_mv": 1e3 * speed["none_offset"],
        "gf_us": 1e6 * speed["gf"], "ipull_ua": 1e6 * speed["ipull"], "vdrop_mv": 1e3 * speed["vdrop"],
        "cgate_pf": 1e12 * speed["gate_total"], "cgs_pf": 1e12 * speed["cgs"], "cgd_pf": 1e12 * speed["cgd"],
        "isink_ua": 1e6 * speed["isink"], "utrip_mv": 1e3 * speed["utrip"], "wtrip_mv": 1e3 * speed["wtrip"],
        "iq_ua": 1e6 * (speed["supply"] + ibias + divider["current"]),
        "rsense_kohm": 1e-3 * divider["rsense"],
        "pass_vth": pass_fit["vth"], "pass_fit_log_error": pass_fit["worst_log_error"],
    }


def run(root, folder, vdd, vref, temp, ibias, fast, case):
    check_model(root)
    prepare(root, folder, model=True)

    pass_fit, divider, speeds = characterise(folder, vdd, vref, temp)
    card = model_card(pass_fit, divider, speeds, ibias, vdd)
    with open(os.path.join(folder, "torva_model.card"), "w") as handle:
        handle.write(card + "\n")

    if case == "noload":
        result = no_load(folder, fast)
    else:
        result = load_steps(folder, fast)
        result.update(line_step(folder, fast))
    result.update(parameters(pass_fit, divider, speeds[fast], ibias))
    return result


def command(prefix, compute, extra=()):
    """Run a command bench: read signoff's environment, call compute(setting) and print its figures."""
    try:
        # the decks include the header and the netlist from the environment
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if name not in os.environ:
                raise KeyError(name)
        setting = {"folder": os.environ["SIGNOFF_DIR"]}
        for name in ("vdd", "temp", "ibias", "vref") + tuple(extra):
            setting[name] = float(os.environ["SIGNOFF_" + name.upper()])
    except KeyError as missing:
        print(f"{prefix}: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 2
    try:
        result = compute(setting)
    except (OSError, OutputError) as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments not in ([], ["noload"]):
        print(f"modelbench: unknown arguments {' '.join(arguments)}; the only one is noload", file=sys.stderr)
        return 2
    case = arguments[0] if arguments else "steps"
    return command("modelbench", lambda setting: run(
        os.getcwd(), setting["folder"], setting["vdd"], setting["vref"], setting["temp"], setting["ibias"],
        int(setting["fast"]), case), extra=("fast",))


if __name__ == "__main__":
    sys.exit(main())
