"""Production-trim yield over mismatch on the Verilog-A model."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass

import numpy

from torva import modelbench, trim, trimbench
from torva.spiceout import OutputError, read_values

CONFIG = "signoff/yield.toml"
RUNS = "build/yield"
CORES = 2
SPREAD_SAMPLES = 30
PARTS_PER_CORNER = 1000
SEED = 20171
CHUNK = 50

DRAWN = ("torva_ota", "torva_buffer", "torva_bias", "torva_pass", "torva_sink", "torva_clamp", "torva_trim")

# signoff's netlist of a run holds only the cells that its bench instantiates
SPREAD_CELLS = {"ota": ("torva_ota", "torva_buffer", "torva_bias", "torva_pass"), "divider": ("torva_trim",)}

# each mismatch corner and the process (with its passives) of its parts' model cards
CORNERS = {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff"}

READING = trimbench.TRIM_POINT
HELD_CONDITIONS = [(temp, vdd) for temp in trimbench.TEMPERATURES for vdd in trimbench.SUPPLIES]
HELD_INSTANCES = [(iload, fast) for fast in trimbench.SPEEDS for iload in trimbench.LOADS]
NOMINAL_RATIO = trim.tap_units(trim.NOMINAL_CODE) / trim.TOTAL_UNITS

CARD_HEAD = re.compile(r"^\.model\s+torva_model\s+torva\s*$")
CARD_LINE = re.compile(r"^\+\s*([a-z_]+)=(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PARAMETER = re.compile(r"^\.param\s+(\w+)=(\S+)\s*$")
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$")
SEED_LINE = re.compile(r"^\.option\s+seed=(\d+)\s*$")

PARTS = "yield_parts.spice"


@dataclass
class Part:
    corner: str
    index: int
    offset_eco: float
    offset_fast: float
    ratio_error: float
    reading: float = math.nan
    code: int = -1
    failure: str = ""
    worst_error_pct: float = math.nan
    worst_condition: tuple = ()

    @property
    def label(self):
        return f"{self.corner}/{self.index}"

    @property
    def passed(self):
        return not self.failure and self.worst_error_pct <= trim.TOLERANCE_PCT


def condition_corner(process, temp, vdd):
    return f"{process}_{temp:g}c_{vdd:.2f}".replace(".", "v")


# signoff runs

def spread_commands(folder):
    corners = ",".join(CORNERS)
    common = ["--corner", corners, "--samples", str(SPREAD_SAMPLES), "-j", str(CORES)]
    return {
        "ota": ["signoff", "sim", CONFIG, "ota", *common, "--at", "fast=0,1", "--out", os.path.join(folder, "spread_ota")],
        "divider": ["signoff", "sim", CONFIG, "divider", *common, "--out", os.path.join(folder, "spread_divider")],
    }


def card_command(folder):
    corners = [condition_corner(process, READING["temp"], READING["vdd"]) for process in CORNERS.values()]
    corners += [condition_corner(process, temp, vdd) for process in CORNERS.values() for temp, vdd in HELD_CONDITIONS]
    return ["signoff", "sim", CONFIG, "card", "--corner", ",".join(corners), "-j", str(CORES),
            "--out", os.path.join(folder, "cards")]


def run_signoff(command, log):
    print(f"running {shlex.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise OutputError(f"{shlex.join(command)} failed (exit {result.returncode}), see {log}")


def check_extracted(folder, cells=DRAWN):
    """The run's cells.spice must hold each of cells as signoff's extraction."""
    try:
        with open(os.path.join(folder, "cells.spice")) as handle:
            lines = {line.strip() for line in handle}
    except OSError as error:
        raise OutputError(f"{folder}: {error.strerror}") from None
    missing = [cell for cell in cells if f"* {cell}, extracted by Magic" not in lines]
    if missing:
        raise OutputError(f"{folder}/cells.spice does not hold the extracted {', '.join(missing)}")


# mismatch spread

def sample_folder(out, bench, corner, sample, fast=None):
    sweep = "" if fast is None else f"_fast_{float(fast):.1f}"
    return os.path.join(out, "spec", bench, f"{corner}{sweep}_sample_{sample}")


def read_sample(folder, figure, sample, cells):
    """One figure of one mismatch sample, after checking that the sample ran on its own fixed seed."""
    try:
        with open(os.path.join(folder, "run.sp")) as handle:
            deck = handle.read()
        with open(os.path.join(folder, "run.log")) as handle:
            log = handle.read()
    except OSError as error:
        raise OutputError(f"mismatch sample {folder}: {error.strerror}") from None
    seeds = [int(match.group(1)) for match in map(SEED_LINE.match, deck.splitlines()) if match]
    if seeds != [sample]:
        raise OutputError(f"{folder}/run.sp sets seeds {seeds}, expected [{sample}]")
    if ".param MC_MM_SWITCH=1" not in deck.splitlines():
        raise OutputError(f"{folder}/run.sp does not switch mismatch on")
    check_extracted(folder, cells)
    return read_values(log, [figure])[figure]


def read_spread(out, bench, figure, corner, samples, fast=None):
    return numpy.array([read_sample(sample_folder(out, bench, corner, sample, fast), figure, sample, SPREAD_CELLS[bench])
                        for sample in range(1, samples + 1)])


def corner_spread(offsets_eco_mv, offsets_fast_mv, ratios):
    """Offset deviations (V) about their mean, eco and fast together, and the divider's ratio error."""
    offsets = 1e-3 * numpy.vstack([offsets_eco_mv, offsets_fast_mv])
    if offsets.shape[1] < 2 or len(ratios) < 2:
        raise OutputError("a spread needs at least two samples")
    sigma = offsets.std(axis=1, ddof=1)
    if not numpy.all(sigma > 0):
        raise OutputError("the ota offset shows no spread")
    correlation = float(numpy.corrcoef(offsets)[0, 1])
    errors = numpy.asarray(ratios) / NOMINAL_RATIO - 1
    return {
        "sigma_eco": float(sigma[0]), "sigma_fast": float(sigma[1]), "correlation": correlation,
        "ratio_mean": float(errors.mean()), "ratio_sigma": float(errors.std(ddof=1)),
        "samples": offsets.shape[1],
    }


def read_spreads(folder, samples=SPREAD_SAMPLES):
    spreads = {}
    for corner in CORNERS:
        eco = read_spread(os.path.join(folder, "spread_ota"), "ota", "offset_mv", corner, samples, 0)
        fast = read_spread(os.path.join(folder, "spread_ota"), "ota", "offset_mv", corner, samples, 1)
        ratios = read_spread(os.path.join(folder, "spread_divider"), "divider", "ratio", corner, samples)
        spreads[corner] = corner_spread(eco, fast, ratios)
    return spreads


def draw_parts(spreads, parts_per_corner, seed):
    """Parts drawn corner by corner in a fixed order from one generator."""
    generator = numpy.random.default_rng(seed)
    parts = []
    for corner in CORNERS:
        spread = spreads[corner]
        normal = generator.standard_normal((parts_per_corner, 3))
        rho = spread["correlation"]
        eco = spread["sigma_eco"] * normal[:, 0]
        fast = spread["sigma_fast"] * (rho * normal[:, 0] + math.sqrt(max(0.0, 1 - rho * rho)) * normal[:, 1])
        ratio = spread["ratio_mean"] + spread["ratio_sigma"] * normal[:, 2]
        parts += [Part(corner, index, float(eco[index]), float(fast[index]), float(ratio[index]))
                  for index in range(parts_per_corner)]
    return parts


# model cards

def parse_card(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not CARD_HEAD.match(lines[0]):
        raise OutputError("the card does not start with .model torva_model torva")
    values = {}
    for line in lines[1:]:
        match = CARD_LINE.match(line)
        if not match or not NUMBER.fullmatch(match.group(2)):
            raise OutputError(f"unreadable card line {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise OutputError(f"card line {line!r} is not finite")
        values[match.group(1)] = value
    for name in ("vos_eco", "vos_fast", "rdivider", "total_units", "tap_base"):
        if name not in values:
            raise OutputError(f"the card has no {name}")
    if values["total_units"] != trim.TOTAL_UNITS or values["tap_base"] != trim.TAP_BASE:
        raise OutputError("the card's divider units differ from the trim procedure's")
    return values


def read_header(path):
    """Temperature and parameters of a signoff run header."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    params, temps = {}, []
    for line in lines:
        match = PARAMETER.match(line)
        if match and match.group(1) in ("vdd", "vref", "ibias", "vlogic"):
            if not NUMBER.fullmatch(match.group(2)):
                raise OutputError(f"{path}: unreadable line {line!r}")
            params[match.group(1)] = float(match.group(2))
        match = TEMPERATURE.match(line)
        if match:
            if not NUMBER.fullmatch(match.group(1)):
                raise OutputError(f"{path}: unreadable line {line!r}")
            temps.append(float(match.group(1)))
    if len(temps) != 1:
        raise OutputError(f"{path} sets {len(temps)} temperatures")
    params["temp"] = temps[0]
    return params


def read_cards(folder):
    """The card and its run's conditions for every process, temperature and supply that the sweep uses."""
    cards = {}
    wanted = [(process, READING["temp"], READING["vdd"]) for process in CORNERS.values()]
    wanted += [(process, temp, vdd) for process in CORNERS.values() for temp, vdd in HELD_CONDITIONS]
    for process, temp, vdd in wanted:
        run = os.path.join(folder, "cards", "spec", "card", condition_corner(process, temp, vdd))
        try:
            with open(os.path.join(run, "torva_model.card")) as handle:
                values = parse_card(handle.read())
            conditions = read_header(os.path.join(run, "header.spice"))
            check_extracted(run)
        except OSError as error:
            raise OutputError(f"model card run {run}: {error.strerror}") from None
        for name in ("vdd", "vref", "ibias", "vlogic"):
            if name not in conditions:
                raise OutputError(f"{run}/header.spice sets no {name}")
        if abs(conditions["temp"] - temp) > 1e-9 or abs(conditions["vdd"] - vdd) > 1e-9:
            raise OutputError(f"{run} ran at {conditions['temp']:g} C and {conditions['vdd']:g} V")
        cards[process, temp, vdd] = (values, conditions)
    return cards


def part_card(name, base, part):
    values = dict(base)
    values["vos_eco"] = base["vos_eco"] + part.offset_eco
    values["vos_fast"] = base["vos_fast"] + part.offset_fast
    values["ratio_error"] = part.ratio_error
    lines = "".join(f"\n+ {key}={value:.10g}" for key, value in values.items())
    return f".model {name} torva{lines}\n"


# model decks

def parts_netlist(card, parts, instances):
    """A card for every part, and for every instance (iload, fast, code) a fixture and a model on nodes of its own."""
    lines, names = [], []
    for number, part in enumerate(parts):
        model = f"part{number}"
        lines.append(part_card(model, card, part))
        for iload, fast, code in instances(part):
            node = len(names)
            pins = " ".join(f"{pin}{node}" for pin in ("vin", "vout", "vref", "ibias", "range", "trima", "trimb", "trimc", "trimd"))
            lines.append(f"x{node} {pins} yield_part fast={fast} code={code} iload={iload:g}")
            # sense joined to vout, as torva joins them
            lines.append(f"n{node} vin{node} 0 vout{node} vout{node} vref{node} ibias{node} range{node} "
                         f"trima{node} trimb{node} trimc{node} trimd{node} {model}")
            names.append(f"vout{node}")
    return "\n".join(lines) + "\n", names


def prepare_deck(root, folder, name, title, card, parts, instances):
    """A folder for one run of benches/yield.sp: its parts file, its .spiceinit and the deck set to the card's conditions."""
    values, conditions = card
    run = os.path.join(folder, name)
    os.makedirs(run, exist_ok=True)
    modelbench.prepare(root, run, model=True)
    netlist, names = parts_netlist(values, parts, instances)
    with open(os.path.join(run, PARTS), "w") as handle:
        handle.write(f"* {title}, written by the trim yield sweep\n" + netlist)
    text = modelbench.deck("yield", celsius=conditions["temp"], vdd=conditions["vdd"], vref=conditions["vref"],
                           ibias=conditions["ibias"], vlogic=conditions["vlogic"])
    return (run, name, text), names


def read_outputs(text, names):
    values = read_values(text, set(names))
    return [values[name] for name in names]


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def simulate_all(jobs):
    """Run (folder, name, text) decks two at a time; any failure stops the sweep."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=CORES) as pool:
        futures = [pool.submit(modelbench.simulate, folder, name, text) for folder, name, text in jobs]
        return [future.result() for future in futures]


def read_parts(root, folder, cards, parts):
    jobs, plans = [], []
    for corner, process in CORNERS.items():
        group = [part for part in parts if part.corner == corner]
        card = cards[process, READING["temp"], READING["vdd"]]
        for number, chunk in enumerate(chunks(group, CHUNK)):
            job, names = prepare_deck(root, folder, f"reading_{corner}_{number}",
                                      f"reading, {corner}, parts {chunk[0].index} to {chunk[-1].index}", card, chunk,
                                      lambda part: [(READING["iload"], READING["fast"], trim.NOMINAL_CODE)])
            jobs.append(job)
            plans.append((chunk, names))
    for (chunk, names), output in zip(plans, simulate_all(jobs)):
        for part, value in zip(chunk, read_outputs(output, names)):
            part.reading = value


def trim_parts(parts):
    for part in parts:
        try:
            part.code = trim.choose_code(part.reading)
        except trim.TrimError as error:
            part.failure = f"trim: {error}"


def hold_parts(root, folder, cards, parts):
    jobs, plans = [], []
    trimmed = [part for part in parts if not part.failure]
    for corner, process in CORNERS.items():
        group = [part for part in trimmed if part.corner == corner]
        for temp, vdd in HELD_CONDITIONS:
            card = cards[process, temp, vdd]
            for number, chunk in enumerate(chunks(group, CHUNK)):
                label = condition_corner(process, temp, vdd)
                job, names = prepare_deck(root, folder, f"held_{corner}_{label}_{number}",
                                          f"held, {corner}, {temp:g} C, {vdd:g} V, parts {chunk[0].index} to {chunk[-1].index}",
                                          card, chunk, lambda part: [(iload, fast, part.code) for iload, fast in HELD_INSTANCES])
                jobs.append(job)
                plans.append((chunk, temp, vdd, names))

    held = {part.label: [] for part in trimmed}
    for (chunk, temp, vdd, names), output in zip(plans, simulate_all(jobs)):
        values = iter(read_outputs(output, names))
        for part in chunk:
            for iload, fast in HELD_INSTANCES:
                held[part.label].append(((temp, vdd, iload, fast), next(values)))
    judge(trimmed, held)


def judge(parts, held):
    expected = len(HELD_CONDITIONS) * len(HELD_INSTANCES)
    for part in parts:
        points = held[part.label]
        if len(points) != expected:
            raise OutputError(f"part {part.label} has {len(points)} held outputs, expected {expected}")
        condition, output = max(points, key=lambda point: abs(point[1] - trim.TARGET))
        part.worst_error_pct = 100 * (output - trim.TARGET) / trim.TARGET
        part.worst_condition = condition
        if abs(part.worst_error_pct) > trim.TOLERANCE_PCT:
            part.failure = f"held: {part.worst_error_pct:+.3f} % at {describe(condition)}"


# report

def describe(condition):
    temp, vdd, iload, fast = condition
    load = f"{1e6 * iload:g} uA" if iload < 1e-3 else f"{1e3 * iload:g} mA"
    return f"{temp:g} C, {vdd:g} V, {load}, {modelbench.speed_name(fast)}"


def summary(parts):
    lines = []
    groups = [(corner, [part for part in parts if part.corner == corner]) for corner in CORNERS] + [("all", parts)]
    groups = [(name, group) for name, group in groups if group]

    lines.append(f"{'corner':8} {'parts':>6} {'passed':>7} {'trim fail':>10} {'held fail':>10} {'yield':>8}")
    for name, group in groups:
        passed = sum(part.passed for part in group)
        trim_failed = sum(part.failure.startswith("trim") for part in group)
        held_failed = sum(part.failure.startswith("held") for part in group)
        lines.append(f"{name:8} {len(group):6d} {passed:7d} {trim_failed:10d} {held_failed:10d} "
                     f"{100 * passed / len(group):7.2f}%")

    lines.append("")
    lines.append("untrimmed reading, distance from 1.5 V")
    for name, group in groups:
        errors = numpy.array([100 * (part.reading - trim.TARGET) / trim.TARGET for part in group])
        lines.append(f"{name:8} mean {errors.mean():+.3f} %, sigma {errors.std(ddof=1) if len(errors) > 1 else 0:.3f} %, "
                     f"from {errors.min():+.3f} to {errors.max():+.3f} %")

    lines.append("")
    lines.append("worst held part (trimmed parts only)")
    for name, group in groups:
        trimmed = [part for part in group if part.code >= 0]
        if not trimmed:
            lines.append(f"{name:8} no part was trimmed")
            continue
        worst = max(trimmed, key=lambda part: abs(part.worst_error_pct))
        lines.append(f"{name:8} part {worst.label}: offset {1e3 * worst.offset_eco:+.3f} mV eco, "
                     f"{1e3 * worst.offset_fast:+.3f} mV fast, ratio error {100 * worst.ratio_error:+.4f} %, "
                     f"reading {worst.reading:.6f} V, code {worst.code}, "
                     f"{worst.worst_error_pct:+.3f} % at {describe(worst.worst_condition)}")

    lines.append("")
    lines.append("trim codes")
    lines.append(f"{'code':8} " + " ".join(f"{code:>5d}" for code in trim.CODES) + f" {'none':>5}")
    for name, group in groups:
        counts = [sum(part.code == code for part in group) for code in trim.CODES]
        lines.append(f"{name:8} " + " ".join(f"{count:5d}" for count in counts)
                     + f" {sum(part.code < 0 for part in group):5d}")

    failed = [part for part in parts if part.failure]
    if failed:
        lines.append("")
        lines.append("failed parts")
        lines += [f"{part.label}: reading {part.reading:.6f} V, {part.failure}" for part in failed]
    return lines


def spread_lines(spreads, commands):
    lines = ["mismatch spread (fixed seeds 1 to %d, extracted ota, buffer, bias, pass device and divider)"
             % SPREAD_SAMPLES]
    lines += [f"  {shlex.join(command)}" for command in commands.values()]
    lines.append(f"{'corner':8} {'ota sigma eco':>14} {'ota sigma fast':>15} {'correlation':>12} "
                 f"{'ratio mean':>11} {'ratio sigma':>12}")
    for corner, spread in spreads.items():
        lines.append(f"{corner:8} {1e3 * spread['sigma_eco']:11.3f} mV {1e3 * spread['sigma_fast']:12.3f} mV "
                     f"{spread['correlation']:12.4f} {100 * spread['ratio_mean']:+10.4f}% {100 * spread['ratio_sigma']:11.4f}%")
    return lines


def write_parts(path, parts):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "index", "offset_eco_mv", "offset_fast_mv", "ratio_error_pct", "reading_v",
                         "code", "worst_error_pct", "worst_condition", "status"])
        for part in parts:
            writer.writerow([part.corner, part.index, f"{1e3 * part.offset_eco:.5f}", f"{1e3 * part.offset_fast:.5f}",
                             f"{100 * part.ratio_error:.6f}", f"{part.reading:.7g}", part.code if part.code >= 0 else "",
                             "" if math.isnan(part.worst_error_pct) else f"{part.worst_error_pct:.5f}",
                             describe(part.worst_condition) if part.worst_condition else "",
                             "pass" if part.passed else part.failure])


def main(argv=None):
    parser = argparse.ArgumentParser(description="production-trim yield over mismatch on the Verilog-A model")
    parser.add_argument("--reuse", action="store_true",
                        help="read the mismatch and card runs already in build/yield instead of running them again")
    args = parser.parse_args(argv)
    root = os.getcwd()
    start = time.monotonic()
    commands = spread_commands(RUNS)
    cards_command = card_command(RUNS)
    decks = os.path.join(root, RUNS, "decks")

    try:
        modelbench.check_model(root)
        os.makedirs(decks, exist_ok=True)
        if not args.reuse:
            for name, command in commands.items():
                run_signoff(command, os.path.join(RUNS, f"spread_{name}.log"))
            run_signoff(cards_command, os.path.join(RUNS, "cards.log"))
        spreads = read_spreads(RUNS)
        cards = read_cards(RUNS)

        parts = draw_parts(spreads, PARTS_PER_CORNER, SEED)
        read_parts(root, decks, cards, parts)
        trim_parts(parts)
        hold_parts(root, decks, cards, parts)
    except (OSError, OutputError) as error:
        print(f"trimyield: {error}", file=sys.stderr)
        return 1

    lines = ["trim yield on the Verilog-A model",
             f"{PARTS_PER_CORNER} parts at each of {', '.join(CORNERS)}, numpy default_rng seed {SEED}; "
             f"read at {READING['temp']} C, {READING['vdd']} V, {1e6 * READING['iload']:g} uA, eco, code {trim.NOMINAL_CODE}; "
             f"held within {trim.TOLERANCE_PCT} % of {trim.TARGET} V",
             ""]
    lines += spread_lines(spreads, commands)
    lines += ["", "model cards", f"  {shlex.join(cards_command)}", ""]
    lines += summary(parts)
    lines += ["", f"run time {time.monotonic() - start:.0f} s"]
    text = "\n".join(lines) + "\n"
    with open(os.path.join(RUNS, "yield.txt"), "w") as handle:
        handle.write(text)
    write_parts(os.path.join(RUNS, "parts.csv"), parts)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
