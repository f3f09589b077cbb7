import math
import os
import subprocess

import numpy
import pytest

from torva import loopgain
from torva.spiceout import OutputError

CASES = os.path.join(os.path.dirname(__file__), "cases")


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


def test_ngspice_two_injections_on_a_known_loop(tmp_path, ngspice):
    deck = os.path.join(CASES, "two_pole_loop.sp")
    output = tmp_path / "loop.txt"
    completed = subprocess.run(
        [ngspice, "-b", "-D", f"outfile={output}", deck], cwd=tmp_path, capture_output=True, text=True
    )
    assert completed.returncode == 0, completed.stdout + completed.stderr
    result = loopgain.from_file(str(output))
    crossing, margin = exact_margin()
    assert result["ugf_hz"] == pytest.approx(crossing, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)


# gain peaking: one pole, then a resonance at 50 kHz with Q = 10 that lifts the gain back above one
PEAKED = {"gain": 1000.0, "pole": 10.0, "natural": 50e3, "damping": 0.05}


def peaked(frequency, gain, pole, natural, damping):
    frequency = numpy.asarray(frequency)
    ratio = frequency / natural
    return gain / ((1 + 1j * frequency / pole) * (1 - ratio**2 + 2j * damping * ratio))


def peaked_crossings(gain, pole, natural, damping):
    from scipy.optimize import brentq

    def magnitude(f):
        ratio = f / natural
        return gain / math.hypot(1, f / pole) / math.hypot(1 - ratio**2, 2 * damping * ratio)

    def margin(f):
        ratio = f / natural
        return 180 - math.degrees(math.atan(f / pole) + math.atan2(2 * damping * ratio, 1 - ratio**2))

    grid = numpy.logspace(1, 7, 60001)
    level = numpy.array([math.log(magnitude(f)) for f in grid])
    found = []
    for index in numpy.nonzero(numpy.diff(numpy.sign(level)))[0]:
        crossing = brentq(lambda f: math.log(magnitude(f)), grid[index], grid[index + 1], xtol=1e-9)
        found.append((crossing, margin(crossing)))
    return found


def test_peaked_loop_is_judged_at_every_crossing():
    frequency = numpy.logspace(0, 8, 801)
    loop = peaked(frequency, **PEAKED)
    expected = peaked_crossings(**PEAKED)
    assert len(expected) == 3

    # down near 10 kHz, up and down again either side of the peak, the last one past -180 deg
    assert expected[0][1] == pytest.approx(88.80, abs=0.01)
    assert expected[1][1] == pytest.approx(66.62, abs=0.01)
    assert expected[2][1] == pytest.approx(-54.81, abs=0.01)

    magnitude = numpy.abs(loop)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    found = loopgain.unity_crossings(frequency, magnitude, phase)
    assert len(found) == 3
    for (crossing, margin), (exact_crossing, exact_margin) in zip(found, expected):
        assert crossing == pytest.approx(exact_crossing, rel=0.005)
        assert margin == pytest.approx(exact_margin, abs=0.5)

    result = loopgain.margins(frequency, loop)
    assert result["crossings"] == 3
    assert result["pm_deg"] == pytest.approx(expected[2][1], abs=0.5)
    assert result["ugf_hz"] == pytest.approx(expected[2][0], rel=0.005)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(1000 / math.hypot(1, 0.1)), abs=0.01)
    assert "gain_margin_db" in result


def shaped(frequency, dip_at):
    """Gain through one at exactly 1, 10 and 100 kHz, with a phase dip of 100 deg centred on one of them."""
    decade = numpy.log10(frequency)
    level = -(decade - 3) * (decade - 4) * (decade - 5)
    phase = -60 - 100 * numpy.exp(-(((decade - math.log10(dip_at)) / 0.5) ** 2))
    return numpy.exp(level) * numpy.exp(1j * numpy.radians(phase))


@pytest.mark.parametrize(
    "dip_at, margins_expected",
    [
        (1e3, [20.0, 120 - 100 * math.exp(-4), 120 - 100 * math.exp(-16)]),
        (1e5, [120 - 100 * math.exp(-16), 120 - 100 * math.exp(-4), 20.0]),
    ],
    ids=["worst_first", "worst_last"],
)
def test_worst_crossing_sets_the_margin(dip_at, margins_expected):
    # the grid steps past every crossing instead of landing on one
    frequency = numpy.logspace(2.013, 5.987, 400)
    result = loopgain.margins(frequency, shaped(frequency, dip_at))
    assert result["crossings"] == 3
    assert result["pm_deg"] == pytest.approx(20.0, abs=0.5)
    assert result["ugf_hz"] == pytest.approx(dip_at, rel=0.01)

    loop = shaped(frequency, dip_at)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    found = loopgain.unity_crossings(frequency, numpy.abs(loop), phase)
    assert [crossing for crossing, _ in found] == pytest.approx([1e3, 1e4, 1e5], rel=0.01)
    assert [margin for _, margin in found] == pytest.approx(margins_expected, abs=0.5)


def test_gain_above_one_at_the_end_is_refused():
    frequency = numpy.logspace(2.013, 4.5, 200)
    with pytest.raises(OutputError, match="last frequency"):
        loopgain.margins(frequency, shaped(frequency, 1e3))


def test_missing_gain_is_refused():
    frequency = numpy.logspace(0, 8, 321)
    loop = two_pole(frequency)
    loop[100] = numpy.nan
    with pytest.raises(OutputError, match="not finite"):
        loopgain.margins(frequency, loop)
