import os
import re
import subprocess

import numpy
import pytest

from torva import modelbench
from torva.spiceout import OutputError, read_values

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SPEED_KEYS = ("gm", "imax", "rout", "cout", "vos", "ubal", "swing_top", "swing_bottom", "shift", "follow",
              "uref", "gf", "iq", "cgate", "bias_v")


def speed(**changes):
    values = {"gm": 17e-6, "imax": 1.3e-6, "rout": 8.7e6, "cout": 31e-15, "vos": 3.6e-3, "ubal": 0.776,
              "swing_top": 2e-3, "swing_bottom": 2e-3, "shift": 0.47, "follow": 0.96, "uref": 0.776,
              "gf": 17e-6, "iq": 3.8e-6, "cgate": 1.9e-12, "bias_v": 0.66}
    values.update(changes)
    return values


def card(**changes):
    pass_fit = {"ispec": 1.4e-4, "vth": 0.43, "slope": 1.6, "lambda": 0.3}
    divider = {"rdivider": 1.5e6, "current": 1e-6}
    return modelbench.model_card(pass_fit, divider, {0: speed(**changes), 1: speed(gm=93e-6, imax=8e-6, rout=2.6e6)}, 5e-7)


def model_parameters():
    with open(os.path.join(ROOT, modelbench.SOURCE)) as handle:
        return set(re.findall(r"parameter\s+real\s+(\w+)", handle.read()))


def test_card_sets_only_parameters_that_the_model_declares():
    keys = set(re.findall(r"^\+ (\w+)=", card(), re.MULTILINE))
    assert keys <= model_parameters()
    for key in ("gm", "imax", "rout", "cout", "vos", "ubal", "shift", "follow", "gf", "iq"):
        assert {f"{key}_eco", f"{key}_fast"} <= keys
    assert {"ispec", "vth", "slope", "lambda", "rdivider", "cgate", "rbias"} <= keys


def test_card_keeps_each_speed_apart():
    text = card()
    assert re.search(r"^\+ gm_eco=1\.7e-05$", text, re.MULTILINE)
    assert re.search(r"^\+ gm_fast=9\.3e-05$", text, re.MULTILINE)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OutputError, match="was not written"):
        modelbench.table(str(tmp_path), "ota_ac_eco.txt", 3)


@pytest.mark.parametrize("name, message", [("ota_ac_garbled.txt", "not finite"), ("ota_ac_short.txt", "fields")])
def test_garbled_table_fails(name, message):
    with pytest.raises(OutputError, match=message):
        modelbench.table(CASES, name, 3)


def test_deck_sets_each_parameter_after_its_own_default():
    text = modelbench.deck("model_ota", fast=1, level=0.9930180801935421)
    control = text.index(".control\n")
    assert text.index(".param fast=1.0\n") < control
    assert text.index(".csparam level=0.9930180801935421\n") < control
    assert text.index(".csparam level={vdd-0.78}\n") < text.index(".csparam level=0.9930180801935421\n")
    assert text.startswith("torva model characterisation")


def test_deck_refuses_an_unknown_parameter():
    with pytest.raises(OutputError, match="no parameter hold"):
        modelbench.deck("model_ota", hold=0.8)


def test_fixed_table_that_was_not_written_fails(tmp_path):
    with pytest.raises(OutputError, match="step.txt was not written"):
        modelbench.kept_table(str(tmp_path), "step.txt", "step_model_esr0p01.txt", 2)


def test_waveform_difference_compares_steps_not_levels():
    time = numpy.linspace(0, 420e-6, 201)
    transistors = numpy.array([time, 1.5036 - 2.7e-3 * (time > 100e-6)])
    model = numpy.array([time, 1.5030 - 2.2e-3 * (time > 100e-6)])
    assert modelbench.waveform_difference(transistors, model) == pytest.approx(0.5, rel=0.01)


def test_stale_or_missing_model_fails(tmp_path):
    (tmp_path / "model").mkdir()
    source = tmp_path / "model" / "torva.va"
    source.write_text("module torva; endmodule\n")
    with pytest.raises(OutputError, match="missing"):
        modelbench.check_model(str(tmp_path))
    binary = tmp_path / "build" / "model" / "torva.osdi"
    binary.parent.mkdir(parents=True)
    binary.write_text("")
    os.utime(binary, (1, 1))
    with pytest.raises(OutputError, match="older"):
        modelbench.check_model(str(tmp_path))


def test_bench_needs_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main() == 2
    assert "is not set" in capsys.readouterr().err


def test_simulation_error_fails(tmp_path, ngspice):
    deck = 'missing node\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(b)\necho "x = $&x"\n.endc\n.end\n'
    with pytest.raises(OutputError, match="reported"):
        modelbench.simulate(str(tmp_path), "bad", deck)


def test_model_regulates_to_its_divider_and_offset(tmp_path, ngspice, openvaf):
    binary = tmp_path / "torva.osdi"
    subprocess.run([openvaf, os.path.join(ROOT, modelbench.SOURCE), "-o", str(binary)], check=True, capture_output=True)
    deck = f"""model operating point
.param vdd=1.8 vref=1.2 ibias=5e-7 vlogic=1.5 fast=0 code=8 esr=0.1
{card()}
.include {ROOT}/benches/fixture.spice
vsupply supply 0 {{vdd}}
nmodel vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_model
iload vout 0 100u
.control
pre_osdi {binary}
option numdgt=8
op
let vout = v(vout)
echo "vout = $&vout"
.endc
.end
"""
    vout = read_values(modelbench.simulate(str(tmp_path), "model", deck), ["vout"])["vout"]
    # fb = vref + vos less the little input that the ota's finite gain needs
    expected = (1.2 + 3.6e-3) * 250 / 200
    assert vout == pytest.approx(expected, abs=2e-3)
    assert abs(vout - 1.2 * 250 / 200) > 3e-3
