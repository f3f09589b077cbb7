"""Running ngspice and reading what it prints."""

import math
import os
import re
import subprocess

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

ERROR = re.compile(r"\berror\b|aborted|singular|timestep too small", re.IGNORECASE)


class OutputError(ValueError):
    pass


def simulate(folder, name, text):
    """Write NAME.sp into folder, run it in batch mode, keep NAME.log, and return what ngspice printed."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise OutputError(f"ngspice failed on {name}.sp (exit {result.returncode})")
    # a failed op leaves the previous point's values in place, so any error voids the run
    for line in output.splitlines():
        if ERROR.search(line):
            raise OutputError(f"ngspice reported on {name}.sp: {line.strip()}")
    return output


def read_values(text, names):
    """The last value printed as 'name = number' for each name; every name must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)

    values = {}
    for name in names:
        if name not in found:
            raise OutputError(f"{name} was not printed")
        if not re.fullmatch(NUMBER, found[name]):
            raise OutputError(f"{name} = {found[name]!r} is not a number")
        value = float(found[name])
        if not math.isfinite(value):
            raise OutputError(f"{name} is not finite")
        values[name] = value
    return values


def read_table(path, columns):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames, as lists of floats."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise OutputError(f"{path} is empty")
    header, body = lines[0], lines[1:]
    if len(header) != columns:
        raise OutputError(f"{path} has {len(header)} columns, expected {columns}")
    rows = []
    for number, fields in enumerate(body, start=2):
        if len(fields) != columns:
            raise OutputError(f"{path} line {number} has {len(fields)} fields, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise OutputError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise OutputError(f"{path} line {number} is not finite")
        rows.append(row)
    if not rows:
        raise OutputError(f"{path} holds no data")
    return header, rows
