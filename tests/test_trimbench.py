import itertools

import pytest

from torva import trimbench
from torva.spiceout import OutputError, read_values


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


def test_deck_sets_every_condition_before_its_operating_point():
    text = trimbench.deck("/root", "header.spice", "cells.spice", [("a", 85, 1.95, 9e-6, 1, 3)])
    block = text[text.index(".control"):]
    for line in ("alterparam vdd=1.95", "alterparam iload=9e-06", "alterparam fast=1", "alterparam code=3", "option temp=85"):
        assert block.index(line) < block.index("op\n")
    assert 'echo "a = $&a"' in block


def test_simulation_error_voids_the_run(tmp_path, ngspice):
    deck = 'missing node\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(b)\necho "x = $&x"\n.endc\n.end\n'
    with pytest.raises(OutputError, match="reported"):
        trimbench.simulate(str(tmp_path), "bad", deck)


def test_clean_simulation_gives_its_values(tmp_path, ngspice):
    deck = 'divider\nr1 a b 1k\nr2 b 0 3k\nv1 a 0 2\n.control\nop\nlet x = v(b)\necho "x = $&x"\n.endc\n.end\n'
    assert read_values(trimbench.simulate(str(tmp_path), "good", deck), ["x"])["x"] == pytest.approx(1.5)
