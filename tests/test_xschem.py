import os
import subprocess

import pytest

from torva.spiceout import SPICEINIT, read_values, simulate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "xschem", "torva_tb.sch")
RCFILE = os.path.join(ROOT, "xschem", "xschemrc")
FOLDER = os.path.join(ROOT, "build", "xschem")
NETLIST = os.path.join(FOLDER, "torva_tb.spice")
CARD = os.path.join(ROOT, "model", "torva_tt.card")
BINARY = os.path.join(ROOT, "build", "model", "torva.osdi")

VIEW_LINE = "torva_core.lib transistors"
LIMIT = 0.0225


@pytest.fixture(scope="module")
def netlist(xschem):
    os.makedirs(FOLDER, exist_ok=True)
    if os.path.exists(NETLIST):
        os.remove(NETLIST)

    command = [xschem, "-n", "-s", "-q", "-x", "--no_x", "--rcfile", RCFILE, "-o", FOLDER, SCHEMATIC]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"xschem failed (exit {result.returncode}): {output}"
    assert os.path.exists(NETLIST), f"xschem wrote no netlist: {output}"
    with open(NETLIST) as handle:
        text = handle.read()
    assert "IS MISSING" not in text and "IS MISSING" not in output, "a symbol was not found on the library path"

    with open(os.path.join(FOLDER, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    return text


def regulated_output(text, name):
    vout = read_values(simulate(FOLDER, name, text), ["vout"])["vout"]
    assert abs(vout - 1.5) <= LIMIT, f"{name}: vout = {vout:.5f} V"
    return vout


def test_macro_pins_in_subcircuit_order(netlist):
    # sense joined to vout at the load, eco bias, trim code 8
    instances = [line.split() for line in netlist.splitlines() if line.lower().startswith("x1 ")]
    assert instances == [["x1", "VIN", "GND", "VOUT", "VOUT", "VREF", "IBIAS", "GND", "GND", "GND", "GND", "HIGH", "torva_core"]]


def test_example_on_transistors_regulates(netlist, ngspice):
    assert netlist.count(VIEW_LINE) == 1
    regulated_output(netlist, "torva_tb_transistors")


def test_example_on_model_regulates(netlist, ngspice):
    for path in (CARD, BINARY):
        if not os.path.exists(path):
            pytest.fail(f"{os.path.relpath(path, ROOT)} is missing, so the model view cannot run", pytrace=False)
    assert netlist.count(VIEW_LINE) == 1
    regulated_output(netlist.replace(VIEW_LINE, "torva_core.lib model"), "torva_tb_model")
