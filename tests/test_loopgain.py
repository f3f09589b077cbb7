import math
import os
import shutil
import subprocess

import numpy
import pytest

from torva import loopgain
from torva.spiceout import OutputError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH, so this test cannot run", pytrace=False)
    return path


def two_pole(frequency, gain=900.0, first=1e3, second=1e5):
    s = 1j * numpy.asarray(frequency)
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain=900.0, first=1e3, second=1e5):
    from scipy.optimize import brentq

    crossing = brentq(lambda f: abs(two_pole(f, gain, first, second)) - 1, first, 1e9)
    return crossing, 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def test_margin_of_a_known_loop():
    frequency = numpy.logspace(0, 8, 321)
    result = loopgain.margins(frequency, two_pole(frequency))
    crossing, margin = exact_margin()
    assert result["ugf_hz"] == pytest.approx(crossing, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(900), abs=0.01)


@pytest.mark.parametrize("second", [1e5, 2e5])
def test_margin_follows_the_second_pole(second):
    frequency = numpy.logspace(0, 8, 321)
    result = loopgain.margins(frequency, two_pole(frequency, second=second))
    assert result["pm_deg"] == pytest.approx(exact_margin(second=second)[1], abs=0.5)


def test_positive_feedback_is_refused():
    frequency = numpy.logspace(0, 8, 321)
    with pytest.raises(OutputError, match="positive feedback"):
        loopgain.margins(frequency, -two_pole(frequency))


def test_gain_below_one_is_refused():
    frequency = numpy.logspace(0, 8, 321)
    with pytest.raises(OutputError, match="not above one"):
        loopgain.margins(frequency, 0.5 * numpy.ones(len(frequency)))


def test_gain_that_never_crosses_is_refused():
    frequency = numpy.logspace(0, 2, 21)
    with pytest.raises(OutputError, match="never falls"):
        loopgain.margins(frequency, two_pole(frequency))


def test_return_ratio_of_a_loaded_amplifier():
    # gain a behind Ro into Rin: Tv = a + Ro/Rin and Ti = (a + 1) Rin/Ro, while T = a Rin/(Rin + Ro)
    amplifier, output, load = 1000.0, 1e3, 9e3
    voltage_gain = amplifier + output / load
    current_gain = (amplifier + 1) * load / output
    driver_voltage = -voltage_gain
    driver_current = -current_gain / (1 + current_gain)
    assert loopgain.return_ratio(driver_voltage, 1.0, driver_current) == pytest.approx(
        amplifier * load / (load + output), rel=1e-9
    )


@pytest.mark.parametrize("name", ["loop_garbled.txt", "loop_short_row.txt", "absent.txt"])
def test_bad_files_fail(name, capsys):
    assert loopgain.main([os.path.join(CASES, name)]) == 1
    assert "loopgain:" in capsys.readouterr().err


def test_ngspice_two_injections_on_a_known_loop(tmp_path):
    deck = os.path.join(CASES, "two_pole_loop.sp")
    output = tmp_path / "loop.txt"
    completed = subprocess.run(
        [ngspice(), "-b", "-D", f"outfile={output}", deck], cwd=tmp_path, capture_output=True, text=True
    )
    assert completed.returncode == 0, completed.stdout + completed.stderr
    result = loopgain.from_file(str(output))
    crossing, margin = exact_margin()
    assert result["ugf_hz"] == pytest.approx(crossing, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
