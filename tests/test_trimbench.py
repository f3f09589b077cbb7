import itertools
import os
import re

import pytest

from torva import trim, trimbench
from torva.spiceout import OutputError, read_values

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_held_points_cover_line_load_temperature_and_both_speeds():
    points = trimbench.held_points(11)
    conditions = {point[1:5] for point in points}
    expected = set(itertools.product((0, 27, 85), (1.7, 1.95), (9e-6, 1.1e-3), (0, 1)))
    assert conditions == expected
    assert len(points) == len(expected)
    assert {point[5] for point in points} == {11}
    assert len({point[0] for point in points}) == len(points)


def test_untrimmed_point_is_the_trim_condition():
    _, temp, vdd, iload, fast, code = trimbench.untrimmed_point("untrimmed")
    assert (temp, vdd, iload, fast, code) == (27, 1.8, 100e-6, 0, 8)


def test_reading_deck_holds_no_code():
    text = trimbench.deck()
    assert ".csparam hold=0\n" in text
    assert ".csparam hold=1" not in text


def test_held_deck_sets_its_code_before_the_control_block():
    text = trimbench.deck(11)
    settings = text[:text.index(".control")]
    assert ".csparam hold=1.0\n" in settings
    assert ".csparam held_code=11.0\n" in settings


def conditions(block):
    """The trim condition that a run of alterparam lines and an option temp line set."""
    found = dict(re.findall(r"alterparam (\w+)=(\S+)", block))
    found["temp"] = re.search(r"option temp=(\S+)", block).group(1)
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("bench", ["trim", "cl_trim"])
def test_deck_holds_the_points_that_held_points_names(bench):
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        text = handle.read()
    loops = re.findall(r"^\s*foreach (\w+) (.*)$", text, re.M)
    assert [name for name, _ in loops] == ["temperature", "supply", "load", "speed"]
    values = [tuple(float(value) for value in line.split()) for _, line in loops]
    assert values == [trimbench.TEMPERATURES, trimbench.SUPPLIES, trimbench.LOADS, trimbench.SPEEDS]
    assert len(trimbench.held_points(8)) == len(list(itertools.product(*values)))

    trim_point = dict(trimbench.TRIM_POINT, code=trim.NOMINAL_CODE)
    for name in ("untrimmed", "untrimmed_again"):
        block = text[:text.index(f"let {name} = ")]
        block = block[block.rindex("alterparam vdd="):]
        assert conditions(block) == trim_point, name


def test_capless_variant_takes_its_own_deck():
    assert trimbench.bench_name([]) == "trim"
    assert trimbench.bench_name(["cl"]) == "cl_trim"
    text = trimbench.deck(11, bench="cl_trim")
    assert re.search(r"^xdut .* torva_cl$", text, re.M)
    assert ".include benches/fixture_cl.spice\n" in text
    assert ".csparam held_code=11.0\n" in text
    with pytest.raises(OutputError, match="no trim testbench"):
        trimbench.bench_name(["xx"])


def test_simulation_error_voids_the_run(tmp_path, ngspice):
    deck = 'missing node\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(b)\necho "x = $&x"\n.endc\n.end\n'
    with pytest.raises(OutputError, match="reported"):
        trimbench.simulate(str(tmp_path), "bad", deck)


def test_clean_simulation_gives_its_values(tmp_path, ngspice):
    deck = 'divider\nr1 a b 1k\nr2 b 0 3k\nv1 a 0 2\n.control\nop\nlet x = v(b)\necho "x = $&x"\n.endc\n.end\n'
    assert read_values(trimbench.simulate(str(tmp_path), "good", deck), ["x"])["x"] == pytest.approx(1.5)
