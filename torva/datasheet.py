"""Datasheet curves and figures from signoff sim runs of the datasheet testbenches."""

import csv
import glob
import math
import os
import re
import subprocess
import sys

import numpy

from torva.loopgain import margins, return_ratio
from torva.spiceout import OutputError, read_table

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CONFIG = "signoff/datasheet.toml"
RUNS = "build/datasheet"
PICTURES = "doc"
SIGNOFF_VALUES = "build/signoff/torva/spec/values.csv"

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SPEEDS = {0: "eco", 1: "fast"}
STYLES = {0: "-", 1: "--"}

NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PARAMETER = re.compile(r"^\.param\s+(\w+)=(\S+)\s*$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise OutputError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1)


class Run:
    def __init__(self, folder):
        self.folder = folder
        # the run folder is named after the corner, then the parameters of its --at sweeps
        name = os.path.basename(folder)
        self.corner = next(corner for corner in CORNERS if name == corner or name.startswith(corner + "_"))
        with open(os.path.join(folder, "run.sp")) as handle:
            lines = handle.read().splitlines()

        # signoff writes one .param a line ahead of the deck, which starts at cells.spice
        self.params = {}
        for line in lines[1:]:
            if line.startswith(".include cells.spice"):
                break
            match = PARAMETER.match(line)
            if match:
                self.params[match.group(1)] = spice_number(match.group(2))

        self.figures = {}
        with open(os.path.join(folder, "run.log")) as handle:
            for line in handle:
                match = NUMBER.match(line)
                if match:
                    self.figures[match.group(1)] = float(match.group(2))

    @property
    def fast(self):
        return int(self.params.get("fast", 0))

    def figure(self, name):
        if name not in self.figures or not math.isfinite(self.figures[name]):
            raise OutputError(f"{self.folder}: {name} was not printed")
        return self.figures[name]

    def table(self, name, columns):
        header, rows = read_table(os.path.join(self.folder, name), columns)
        return header, numpy.array(rows)


def simulate(bench, **at):
    """One signoff sim of a datasheet testbench at the three corners, on one core."""
    out = os.path.join(RUNS, bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "-j", "1", "--out", out]
    for name, values in at.items():
        command += ["--at", f"{name}=" + ",".join(str(value) for value in values)]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError(f"signoff sim {bench} failed")
    runs = [Run(os.path.dirname(path)) for path in sorted(glob.glob(os.path.join(out, "spec", bench, "*", "run.sp")))]
    expected = len(CORNERS) * math.prod(len(values) for values in at.values())
    if len(runs) != expected:
        raise RuntimeError(f"signoff sim {bench} left {len(runs)} runs, expected {expected}")
    return sorted(runs, key=lambda run: (CORNERS.index(run.corner), sorted(run.params.items())))


def label(run):
    return f"{run.corner}, {SPEEDS[run.fast]}"


def save(figure, name):
    path = os.path.join(PICTURES, name)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def new_figure(rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=(6.4, 4.0), sharex=True, squeeze=False)
    return figure, axes[:, 0]


def finish(figure, axes, title, legend=0, columns=2):
    axes[0].set_title(title, fontsize=10)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    axes[legend].legend(fontsize=7, ncol=columns)
    figure.tight_layout()


# load transient (dedicated run, load_transient testbench)
def load_transient():
    runs = simulate("load_transient", fast=[0, 1])
    for fast, speed in SPEEDS.items():
        figure, (axis,) = new_figure()
        for run in runs:
            if run.fast != fast:
                continue
            _, data = run.table("load_transient.txt", 2)
            before = run.figure("before")
            axis.plot(1e6 * data[:, 0], 1e3 * (data[:, 1] - before), color=COLOURS[run.corner], label=label(run))
            print(f"load transient {label(run)}: undershoot {run.figure('undershoot_mv'):.2f} mV, "
                  f"overshoot {run.figure('overshoot_mv'):.2f} mV")
        axis.set_xlabel("time (us)")
        axis.set_ylabel("output change from 9 uA level (mV)")
        finish(figure, [axis], f"Load transient, {speed}: 9 uA to 1 mA at 20 us, back at 420 us, 1 us edges")
        save(figure, f"load_transient_{speed}.png")


# line transient (dedicated run, line_transient testbench at 1.7 V)
def line_transient():
    runs = simulate("line_transient", fast=[0, 1], vdd=[1.7])
    figure, (top, bottom) = new_figure(2)
    for run in runs:
        _, data = run.table("line_transient.txt", 3)
        before = run.figure("before")
        if run.corner == "tt" and run.fast == 0:
            top.plot(1e6 * data[:, 0], data[:, 1], color="black")
        bottom.plot(1e6 * data[:, 0], 1e3 * (data[:, 2] - before), color=COLOURS[run.corner],
                    linestyle=STYLES[run.fast], label=label(run))
        print(f"line transient {label(run)}: deviation {run.figure('deviation_mv'):.2f} mV")
    top.set_ylabel("VIN (V)")
    bottom.set_ylabel("output change (mV)")
    bottom.set_xlabel("time (us)")
    finish(figure, [top, bottom], "Line transient: VIN 1.7 to 1.95 V and back, 1 us edges, 1.1 mA", legend=1, columns=3)
    save(figure, "line_transient.png")


# loop gain (dedicated run of the loop testbench, Tian's two injections)
def loop_gain():
    runs = simulate("loop", iload=["9u", "1.1m"], fast=[0, 1])
    for load, name, text in ((9e-6, "9ua", "9 uA"), (1.1e-3, "1ma1", "1.1 mA")):
        figure, (gain, phase) = new_figure(2)
        for run in runs:
            if not math.isclose(run.params["iload"], load):
                continue
            _, data = run.table("loop.txt", 7)
            frequency = data[:, 0]
            loop = return_ratio(data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6])
            result = margins(frequency, loop)
            style = dict(color=COLOURS[run.corner], linestyle=STYLES[run.fast])
            gain.semilogx(frequency, 20 * numpy.log10(numpy.abs(loop)), label=f"{label(run)}, {result['pm_deg']:.0f} deg", **style)
            phase.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(loop))), **style)
            print(f"loop {text} {label(run)}: phase margin {result['pm_deg']:.1f} deg at "
                  f"{result['ugf_hz'] / 1e3:.1f} kHz, dc gain {result['dc_gain_db']:.1f} dB")
        gain.set_ylabel("loop gain (dB)")
        gain.set_ylim(-60, 100)
        phase.set_ylabel("loop phase (deg)")
        phase.set_ylim(-270, 0)
        phase.set_xlabel("frequency (Hz)")
        finish(figure, [gain, phase], f"Loop gain at {text}, ESR 100 mOhm (legend: phase margin)")
        save(figure, f"loop_gain_{name}.png")


# supply rejection (dedicated run, supply_rejection testbench)
def supply_rejection():
    runs = simulate("supply_rejection", fast=[0, 1])
    figure, (axis,) = new_figure()
    for run in runs:
        _, data = run.table("supply_rejection.txt", 2)
        axis.semilogx(data[:, 0], data[:, 1], color=COLOURS[run.corner], linestyle=STYLES[run.fast], label=label(run))
        print(f"supply rejection {label(run)}: {run.figure('rejection_1k_db'):.1f} dB at 1 kHz, "
              f"{run.figure('rejection_100k_db'):.1f} dB at 100 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    finish(figure, [axis], "Supply rejection, VOUT against VIN, 1.1 mA, ESR 100 mOhm")
    save(figure, "supply_rejection.png")


# output noise (dedicated run, noise testbench, small-signal .noise)
def output_noise():
    runs = simulate("noise", fast=[0, 1])
    figure, (axis,) = new_figure()
    for run in runs:
        _, data = run.table("noise.txt", 2)
        axis.loglog(data[:, 0], 1e9 * data[:, 1], color=COLOURS[run.corner], linestyle=STYLES[run.fast], label=label(run))
        print(f"noise {label(run)}: {run.figure('noise_uv'):.1f} uV rms from 10 Hz to 100 kHz, "
              f"of which the 10 kOhm VREF source gives {run.figure('reference_uv'):.1f} uV rms")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    finish(figure, [axis], "Output noise density, 1.1 mA, from .noise (devices are silent in transient)")
    save(figure, "output_noise.png")


# trim codes (dedicated run, trim_sweep testbench)
def trim_codes():
    runs = simulate("trim_sweep")
    figure, (axis,) = new_figure()
    codes = numpy.arange(16)
    for run in runs:
        output = numpy.array([run.figure(f"vout_code{code}") for code in codes])
        axis.plot(codes, output, marker="o", markersize=3, color=COLOURS[run.corner], label=run.corner)
        print(f"trim {run.corner}: code 0 {output[0]:.4f} V, code 8 {output[8]:.4f} V, code 15 {output[15]:.4f} V")
    axis.plot(codes, 1.2 * 250 / (208 - codes), color="grey", linestyle=":", label="VREF x 250 / (208 - k)")
    axis.set_xlabel("trim code k")
    axis.set_ylabel("output (V)")
    axis.set_xticks(codes)
    finish(figure, [axis], "Output against trim code, 100 uA, eco, untrimmed part")
    save(figure, "trim_codes.png")


# dropout (dedicated run, dropout_load testbench at 1.7 V)
def dropout():
    runs = simulate("dropout_load", fast=[0, 1], vdd=[1.7])
    figure, (axis,) = new_figure()
    for run in runs:
        _, data = run.table("dropout_load.txt", 2)
        axis.plot(1e3 * data[:, 0], data[:, 1], color=COLOURS[run.corner], linestyle=STYLES[run.fast], label=label(run))
        print(f"dropout {label(run)}: {run.figure('vout_1m1'):.4f} V at 1.1 mA")
    axis.axhline(1.47, color="grey", linestyle=":")
    axis.axvline(1.1, color="grey", linestyle=":")
    axis.set_xlabel("load current (mA)")
    axis.set_ylabel("output (V)")
    finish(figure, [axis], "Output against load at VIN = 1.7 V, code 8 (dotted: 1.47 V, 1.1 mA)")
    save(figure, "dropout.png")


# quiescent current and output at no load (dedicated run of the iq testbench)
def quiescent():
    for run in simulate("iq", fast=[0, 1]):
        print(f"iq {label(run)}: {run.figure('iq_ua'):.2f} uA, output at no load {run.figure('vout_end'):.4f} V, "
              f"drift {run.figure('drift_ua'):.3f} uA")


# min, typ (tt) and max of every row over its corners, from signoff's own run
def characteristics(path=SIGNOFF_VALUES):
    if not os.path.exists(path):
        print(f"{path} is missing: run make signoff for the rows' figures")
        return
    rows = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append(record)
    for row, records in rows.items():
        values = [float(record["value"]) for record in records]
        typical = [float(record["value"]) for record in records if record["where"].split()[0] == "tt"]
        typical_text = ", ".join(f"{value:.4g}" for value in typical) or "none"
        print(f"{row}: min {min(values):.4g}, tt {typical_text}, max {max(values):.4g} {records[0]['unit']} "
              f"({len(values)} runs, {records[0]['netlist']})")


def main():
    os.makedirs(RUNS, exist_ok=True)
    for step in (load_transient, line_transient, loop_gain, supply_rejection, output_noise, trim_codes, dropout, quiescent):
        step()
    characteristics()
    return 0


if __name__ == "__main__":
    sys.exit(main())
