"""Model testbench: characterise the blocks at this corner, then take the load step on model and transistors."""

import math
import os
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
# supply, bias current and range pin as the fixture drives them
BLOCK_SUPPLY = """vsupply supply 0 {{vdd}}
rsupply supply vin 0.1
ibias bias_supply ibias {{ibias}}
vbias_supply bias_supply 0 {{vdd}}
vrange range_drive 0 {{vlogic*fast}}
rrange range_drive range 1k
"""

PASS_DECK = """torva model characterisation: pass device
.include {header}
.include {netlist}

vsource vin 0 {{vdd}}
vgate gate 0 {{vdd}}
vdrain drain 0 {output}
xdut vin gate drain torva_pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* gate sweep at the regulating drain voltage
dc vgate {gate_low} {vdd} 5m
let vsg = {vdd} - v(gate)
let current = i(vdrain)
wrdata pass_gate.txt vsg current

* drain sweeps, in dropout and near the full-load gate
alter @vgate[dc] = {gate_on}
dc vdrain {drain_low} {vdd} 5m
let vsd = {vdd} - v(drain)
let current = i(vdrain)
wrdata pass_drain_on.txt vsd current
alter @vgate[dc] = {gate_mid}
dc vdrain {drain_low} {vdd} 5m
let vsd = {vdd} - v(drain)
let current = i(vdrain)
wrdata pass_drain_mid.txt vsd current
.endc
.end
"""

FOLLOWER_DECK = """torva model characterisation: follower into the pass gate, {speed}
.include {header}
.include {netlist}
.param fast={fast}

""" + BLOCK_SUPPLY + """
vinput in 0 {{vdd-1}}
xbias vin 0 ibias range iota ibuf torva_bias
xbuffer vin 0 in gate ibuf torva_buffer
xpass vin gate pass_out torva_pass
cw_gate gate 0 20f
vdrain pass_out 0 {output}

* iota held near the ota's diode voltage
viota iota 0 0.6

* current injection for the gate admittance
iinject 0 gate dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

{analysis}.endc
.end
"""

FOLLOWER_SWEEP = """dc vinput 0 {sweep_top} 2m
let gate = v(gate)
let current = i(vdrain)
wrdata follower_{speed}.txt gate current
"""

FOLLOWER_ADMITTANCE = """* admittance at the gate, input held at the full-load point
alter @vinput[dc] = {input_heavy}
alter iinject acmag = 1
ac dec 1 10 100k
let admittance = 1 / v(gate)
let conductance = real(admittance[0])
let capacitance = imag(admittance[4]) / (2 * pi * 100k)
let gf_us = 1e6 * conductance
let gate_pf = 1e12 * capacitance
echo "gf_us = $&gf_us"
echo "gate_pf = $&gate_pf"
"""

# the ota between its bias and its loads, the follower and the pass gate
OTA_CIRCUIT = """
vreference reference 0 {{vref}}
rreference reference inn 10k
vpositive positive 0 {{vref}} ac 0
rpositive positive inp 10k

xbias vin 0 ibias range iota ibuf torva_bias
xota vin 0 inp inn ota_out iota torva_ota
xbuffer vin 0 ota_out gate ibuf torva_buffer
xpass pass_supply gate pass_out torva_pass
vpass_supply pass_supply 0 {{vdd}}
vdrain pass_out 0 {output}
cw_ota_out ota_out 0 5f
cw_gate gate 0 20f
"""

OTA_DECK = """torva model characterisation: ota into the follower, {speed}
.include {header}
.include {netlist}
.param fast={fast}

""" + BLOCK_SUPPLY + OTA_CIRCUIT + """
* output held by a source for dc, and through a large inductor for ac
vhold hold_level 0 {{vdd}}
lhold hold_level ota_out 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
{points}.endc
.end
"""

# single operating points, because a held fast-mode ota needs gmin stepping at every point of a dc sweep
OTA_POINT = """alter @vhold[dc] = {output_level}
alter @vpositive[dc] = {input_level}
op
let {label} = 1e6 * i(vhold)
echo "{label} = $&{label}"
"""

OTA_OPEN_LOOP = """
* quiescent current and bias pin at the light-load level, inputs balanced
alter @vhold[dc] = {output_level}
alter @vpositive[dc] = {input_level}
op
let iq_ua = -1e6 * i(vsupply)
let bias_v = v(ibias)
echo "iq_ua = $&iq_ua"
echo "bias_v = $&bias_v"

* open-loop response with the output level held at dc only
alter vpositive acmag = 1
ac dec 20 100 1g
let gain = v(ota_out) / (v(inp) - v(inn))
wrdata ota_ac_{speed}.txt real(gain) imag(gain)
"""

SWING_DECK = """torva model characterisation: ota output swing, {speed}
.include {header}
.include {netlist}
.param fast={fast}

""" + BLOCK_SUPPLY + OTA_CIRCUIT + """
.control
set num_threads=1
alter @vpositive[dc] = {input_high}
op
let top = v(vin) - v(ota_out)
echo "swing_top = $&top"
alter @vpositive[dc] = {input_low}
op
let bottom = v(ota_out)
echo "swing_bottom = $&bottom"
.endc
.end
"""

DIVIDER_DECK = """torva model characterisation: divider at the nominal code
.include {header}
.include {netlist}

voutput vout 0 {output}
vhigh high 0 {{vlogic}}
rtrim3 high trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xdut vout 0 fb trim0 trim1 trim2 trim3 torva_trim

.control
set num_threads=1
op
let current_ua = -1e6 * i(voutput)
echo "current_ua = $&current_ua"
.endc
.end
"""

STEP_DECK = """torva load step on the {dut_name}, {speed}
.include {header}
{includes}
.param fast={fast} code={code} esr={esr}
.include {root}/benches/fixture.spice

vsupply supply 0 {{vdd}}
{dut}
iload vout 0 pwl(0 9u 20u 9u 21u 1m 420u 1m)

.control
{preload}set num_threads=1
option numdgt=8
save v(vout)
tran 0.1u 420u
meas tran before find v(vout) at=20u
meas tran lowest min v(vout) from=20u to=420u
let undershoot_mv = 1000 * (before - lowest)
echo "undershoot_mv = $&undershoot_mv"
echo "light_v = $&before"
set wr_singlescale
set wr_vecnames
wrdata {waveform} v(vout)
.endc
.end
"""


def table(folder, name, columns):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise OutputError(f"{name} was not written")
    header, rows = read_table(path, columns)
    return numpy.array(rows).T


def speed_name(fast):
    return "fast" if fast else "eco"


def characterise_pass(folder, header, netlist, vdd, temp):
    simulate(folder, "pass", PASS_DECK.format(
        header=header, netlist=netlist, vdd=vdd, output=OUTPUT, gate_low=vdd - 1.0,
        gate_on=vdd - 0.9, gate_mid=vdd - 0.55, drain_low=vdd - 0.5))
    gate = table(folder, "pass_gate.txt", 3)
    drain_on = table(folder, "pass_drain_on.txt", 3)
    drain_mid = table(folder, "pass_drain_mid.txt", 3)
    vsg = numpy.concatenate([gate[1], numpy.full(drain_on.shape[1], 0.9), numpy.full(drain_mid.shape[1], 0.55)])
    vsd = numpy.concatenate([numpy.full(gate.shape[1], vdd - OUTPUT), drain_on[1], drain_mid[1]])
    current = numpy.concatenate([gate[2], drain_on[2], drain_mid[2]])
    ut = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    return extract.pass_device(vsg, vsd, current, ut)


def characterise_divider(folder, header, netlist):
    text = simulate(folder, "divider", DIVIDER_DECK.format(header=header, netlist=netlist, output=OUTPUT))
    current = read_values(text, ["current_ua"])["current_ua"] * 1e-6
    if current <= 0:
        raise OutputError(f"the divider draws {current:.3g} A")
    return {"rdivider": OUTPUT / current, "current": current}


def characterise_speed(folder, header, netlist, vdd, vref, fast, divider_current):
    name = speed_name(fast)

    # follower and pass together: the inputs that give the light and full loads
    simulate(folder, f"follower_{name}_sweep", FOLLOWER_DECK.format(
        header=header, netlist=netlist, speed=name, fast=fast, output=OUTPUT,
        analysis=FOLLOWER_SWEEP.format(sweep_top=vdd - 0.02, speed=name)))
    sweep = table(folder, f"follower_{name}.txt", 3)
    drive, gate, current = sweep
    light = LIGHT_LOAD + divider_current
    heavy = HEAVY_LOAD + divider_current
    input_light = extract.crossing(drive, numpy.log(numpy.maximum(current, 1e-15)), math.log(light))
    input_heavy = extract.crossing(drive, numpy.log(numpy.maximum(current, 1e-15)), math.log(heavy))
    gate_light = float(numpy.interp(input_light, drive, gate))
    gate_heavy = float(numpy.interp(input_heavy, drive, gate))

    follower_text = simulate(folder, f"follower_{name}", FOLLOWER_DECK.format(
        header=header, netlist=netlist, speed=name, fast=fast, output=OUTPUT,
        analysis=FOLLOWER_ADMITTANCE.format(input_heavy=input_heavy)))
    follower = read_values(follower_text, ["gf_us", "gate_pf"])

    # ota with its output held at the two levels: a coarse line, then a fine one at its crossing
    hold_light = vdd - input_light
    hold_heavy = vdd - input_heavy

    def ota_run(label, points, open_loop=""):
        text = "".join(OTA_POINT.format(output_level=vdd - hold, input_level=vref + drive, label=point)
                       for point, hold, drive in points)
        deck = OTA_DECK.format(header=header, netlist=netlist, speed=name, fast=fast, output=OUTPUT,
                               points=text + open_loop)
        output = simulate(folder, f"ota_{name}_{label}", deck)
        return output, read_values(output, [point for point, *_ in points])

    def balance(label, hold, centre, spread, bracketed=True):
        drives = [centre - spread, centre, centre + spread]
        points = [(f"{label}{index}", hold, drive) for index, drive in enumerate(drives)]
        _, currents = ota_run(label, points)
        return extract.transconductor(drives, [currents[point] * 1e-6 for point, *_ in points], bracketed)

    coarse_light = balance("coarse_light", hold_light, 0.0, 4e-3, bracketed=False)
    coarse_heavy = balance("coarse_heavy", hold_heavy, 0.0, 4e-3, bracketed=False)
    fine_light = balance("fine_light", hold_light, coarse_light["offset"], 0.5e-3)
    heavy_offset = balance("fine_heavy", hold_heavy, coarse_heavy["offset"], 0.5e-3)["offset"]
    transconductor = fine_light

    limits = [("source_ua", hold_light, 0.15), ("sink_ua", hold_light, -0.15)]
    ota_text, operating = ota_run("open_loop", limits, OTA_OPEN_LOOP.format(
        output_level=vdd - hold_light, input_level=vref + transconductor["offset"], speed=name))
    operating.update(read_values(ota_text, ["iq_ua", "bias_v"]))
    operating["sink_ua"] = -operating["sink_ua"]
    response = table(folder, f"ota_ac_{name}.txt", 3)
    frequency, gain = response[0], response[1] + 1j * response[2]
    dc_gain, pole = extract.single_pole(frequency, gain)

    swing_text = simulate(folder, f"swing_{name}", SWING_DECK.format(
        header=header, netlist=netlist, speed=name, fast=fast, output=OUTPUT,
        input_high=vref + 0.15, input_low=vref - 0.15))
    swing = read_values(swing_text, ["swing_top", "swing_bottom"])

    # the chord gain between the two held levels sets the static load regulation
    ota = extract.ota(transconductor["gm"], transconductor["offset"], heavy_offset, hold_light, hold_heavy,
                      operating["source_ua"] * 1e-6, operating["sink_ua"] * 1e-6, dc_gain, pole)
    follow = (gate_light - gate_heavy) / (hold_heavy - hold_light)

    return {
        "gm": ota["gm"], "imax": ota["imax"], "rout": ota["rout"], "cout": ota["cout"],
        "vos": ota["vos"], "ubal": ota["ubal"], "slew": ota["slew"],
        "swing_top": swing["swing_top"], "swing_bottom": swing["swing_bottom"],
        "shift": hold_light - (vdd - gate_light), "follow": follow, "uref": hold_light,
        "gf": follower["gf_us"] * 1e-6, "cgate": follower["gate_pf"] * 1e-12,
        "iq": operating["iq_ua"] * 1e-6, "bias_v": operating["bias_v"],
        "chord_gain_db": 20 * math.log10(ota["chord_gain"]), "small_signal_gain_db": 20 * math.log10(dc_gain),
        "ota_pole_hz": pole,
    }


def characterise(folder, header, netlist, vdd, vref, temp):
    pass_fit = characterise_pass(folder, header, netlist, vdd, temp)
    divider = characterise_divider(folder, header, netlist)
    speeds = {fast: characterise_speed(folder, header, netlist, vdd, vref, fast, divider["current"]) for fast in SPEEDS}
    return pass_fit, divider, speeds


def model_card(pass_fit, divider, speeds, ibias):
    values = {
        "ispec": pass_fit["ispec"], "vth": pass_fit["vth"], "slope": pass_fit["slope"], "lambda": pass_fit["lambda"],
        "rdivider": divider["rdivider"], "total_units": trim.TOTAL_UNITS, "tap_base": trim.TAP_BASE,
        "rbias": speeds[0]["bias_v"] / ibias,
        # the gate capacitance that the follower sees, pass device and wiring together
        "cgate": speeds[1]["cgate"],
    }
    for fast, name in ((0, "eco"), (1, "fast")):
        for key in ("gm", "imax", "rout", "cout", "vos", "ubal", "swing_top", "swing_bottom",
                    "shift", "follow", "uref", "gf", "iq"):
            values[f"{key}_{name}"] = speeds[fast][key]
    lines = "".join(f"\n+ {key}={value:.8g}" for key, value in values.items())
    return f".model torva_model torva{lines}"


def step_deck(root, header, netlist, fast, esr, waveform, card=None):
    if card is None:
        return STEP_DECK.format(
            dut_name="transistors", waveform=waveform, speed=speed_name(fast), header=header, root=root, fast=fast,
            code=trim.NOMINAL_CODE, esr=esr, preload="",
            includes=f".include {netlist}\n.include {root}/cells/torva.spice",
            dut="xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva")
    return STEP_DECK.format(
        dut_name="model", waveform=waveform, speed=speed_name(fast), header=header, root=root, fast=fast,
        code=trim.NOMINAL_CODE, esr=esr, preload=f"pre_osdi {os.path.join(root, OSDI)}\n",
        includes=card, dut="nmodel vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_model")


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


def run(root, folder, header, netlist, vdd, vref, temp, ibias, fast):
    check_model(root)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    pass_fit, divider, speeds = characterise(folder, header, netlist, vdd, vref, temp)
    card = model_card(pass_fit, divider, speeds, ibias)
    with open(os.path.join(folder, "torva_model.card"), "w") as handle:
        handle.write(card + "\n")

    result = {}
    errors = []
    differences = []
    levels = []
    for esr in ESR_VALUES:
        label = f"esr{esr:g}".replace(".", "p")
        transistor_text = simulate(folder, f"step_transistors_{label}", step_deck(
            root, header, netlist, fast, esr, f"step_transistors_{label}.txt"))
        model_text = simulate(folder, f"step_model_{label}", step_deck(
            root, header, netlist, fast, esr, f"step_model_{label}.txt", card))
        transistor_values = read_values(transistor_text, ["undershoot_mv", "light_v"])
        model_values = read_values(model_text, ["undershoot_mv", "light_v"])
        transistors = transistor_values["undershoot_mv"]
        model = model_values["undershoot_mv"]
        levels.append(1e3 * (model_values["light_v"] - transistor_values["light_v"]))
        if transistors <= 0:
            raise OutputError(f"the transistors show no undershoot ({transistors:.4g} mV) at esr {esr:g}")
        errors.append(100 * abs(model - transistors) / transistors)
        differences.append(waveform_difference(table(folder, f"step_transistors_{label}.txt", 2),
                                               table(folder, f"step_model_{label}.txt", 2)))
        result[f"transistors_mv_{label}"] = transistors
        result[f"model_mv_{label}"] = model

    speed = speeds[fast]
    result["undershoot_error_pct"] = max(errors)
    result["waveform_difference_mv"] = max(differences)
    result["light_load_difference_mv"] = max(levels, key=abs)
    result["gm_us"] = 1e6 * speed["gm"]
    result["imax_ua"] = 1e6 * speed["imax"]
    result["rout_mohm"] = 1e-6 * speed["rout"]
    result["cout_ff"] = 1e15 * speed["cout"]
    result["ota_pole_khz"] = 1e-3 * speed["ota_pole_hz"]
    result["slew_v_per_us"] = 1e-6 * speed["slew"]
    result["chord_gain_db"] = speed["chord_gain_db"]
    result["small_signal_gain_db"] = speed["small_signal_gain_db"]
    result["gf_us"] = 1e6 * speed["gf"]
    result["cgate_pf"] = 1e12 * speed["cgate"]
    result["iq_ua"] = 1e6 * (speed["iq"] + ibias + divider["current"])
    result["pass_vth"] = pass_fit["vth"]
    result["pass_fit_log_error"] = pass_fit["worst_log_error"]
    return result


def command(prefix, compute, extra=()):
    """Run a command bench: read signoff's environment, call compute(setting) and print its figures."""
    try:
        setting = {"folder": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
                   "netlist": os.environ["SIGNOFF_NETLIST"]}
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


def main():
    return command("modelbench", lambda setting: run(
        os.getcwd(), setting["folder"], setting["header"], setting["netlist"], setting["vdd"],
        setting["vref"], setting["temp"], setting["ibias"], int(setting["fast"])), extra=("fast",))


if __name__ == "__main__":
    sys.exit(main())
