import math
import os

import numpy
import pytest

from torva import trim, trimyield
from torva.spiceout import OutputError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def spreads():
    return {
        "tt": {"sigma_eco": 4e-3, "sigma_fast": 2e-3, "correlation": 0.5, "ratio_mean": 1e-5, "ratio_sigma": 6e-4},
        "ss_cold": {"sigma_eco": 3e-3, "sigma_fast": 3e-3, "correlation": 0.0, "ratio_mean": 0.0, "ratio_sigma": 5e-4},
        "ff_hot": {"sigma_eco": 5e-3, "sigma_fast": 1e-3, "correlation": 1.0, "ratio_mean": -2e-5, "ratio_sigma": 7e-4},
    }


def draws(parts):
    return [(part.corner, part.index, part.offset_eco, part.offset_fast, part.ratio_error) for part in parts]


# sampling

def test_same_seed_draws_the_same_parts():
    first = trimyield.draw_parts(spreads(), 200, trimyield.SEED)
    second = trimyield.draw_parts(spreads(), 200, trimyield.SEED)
    assert draws(first) == draws(second)


def test_another_seed_draws_other_parts():
    first = trimyield.draw_parts(spreads(), 200, trimyield.SEED)
    other = trimyield.draw_parts(spreads(), 200, trimyield.SEED + 1)
    assert draws(first) != draws(other)


def test_parts_come_corner_by_corner_in_order():
    parts = trimyield.draw_parts(spreads(), 5, 1)
    assert [part.corner for part in parts] == ["tt"] * 5 + ["ss_cold"] * 5 + ["ff_hot"] * 5
    assert [part.index for part in parts[:5]] == list(range(5))


def test_draws_follow_each_corner_spread():
    parts = trimyield.draw_parts(spreads(), 4000, trimyield.SEED)
    for corner, spread in spreads().items():
        group = [part for part in parts if part.corner == corner]
        eco = numpy.array([part.offset_eco for part in group])
        fast = numpy.array([part.offset_fast for part in group])
        ratio = numpy.array([part.ratio_error for part in group])
        assert eco.std() == pytest.approx(spread["sigma_eco"], rel=0.05)
        assert fast.std() == pytest.approx(spread["sigma_fast"], rel=0.05)
        assert ratio.std() == pytest.approx(spread["ratio_sigma"], rel=0.05)
        assert abs(ratio.mean() - spread["ratio_mean"]) < 4 * spread["ratio_sigma"] / math.sqrt(len(group))
        assert numpy.corrcoef(eco, fast)[0, 1] == pytest.approx(spread["correlation"], abs=0.05)


def test_full_correlation_scales_the_eco_offset():
    parts = [part for part in trimyield.draw_parts(spreads(), 50, 3) if part.corner == "ff_hot"]
    for part in parts:
        assert part.offset_fast == pytest.approx(part.offset_eco / 5)


# spread from the mismatch run

def test_corner_spread_known_answer():
    eco = [1.0, -1.0, 3.0, -3.0]
    fast = [-0.5, 0.5, -1.5, 1.5]
    ratios = [0.8 * 1.001, 0.8 * 0.999, 0.8 * 1.001, 0.8 * 0.999]
    spread = trimyield.corner_spread(eco, fast, ratios)
    assert spread["sigma_eco"] == pytest.approx(1e-3 * math.sqrt(20 / 3))
    assert spread["sigma_fast"] == pytest.approx(spread["sigma_eco"] / 2)
    assert spread["correlation"] == pytest.approx(-1)
    assert spread["ratio_mean"] == pytest.approx(0, abs=1e-12)
    assert spread["ratio_sigma"] == pytest.approx(1e-3 * math.sqrt(4 / 3))


def test_spread_without_offset_spread_fails():
    with pytest.raises(OutputError, match="no spread"):
        trimyield.corner_spread([1.0, 1.0], [2.0, 3.0], [0.8, 0.8])


def test_spread_reads_each_sample_of_the_run():
    folder = os.path.join(CASES, "yield_spread")
    values = trimyield.read_spread(folder, "ota", "offset_mv", "tt", 2, 0)
    assert list(values) == [2.929, -0.742]


def test_repeated_seed_fails():
    folder = os.path.join(CASES, "yield_spread")
    with pytest.raises(OutputError, match="seeds"):
        trimyield.read_spread(folder, "ota", "offset_mv", "tt", 3, 0)


def test_missing_sample_fails():
    folder = os.path.join(CASES, "yield_spread")
    with pytest.raises(OutputError, match="divider/tt_sample_1"):
        trimyield.read_spread(folder, "divider", "ratio", "tt", 1)


def test_sample_on_the_schematic_ota_fails():
    folder = os.path.join(CASES, "yield_spread")
    with pytest.raises(OutputError, match="extracted torva_ota"):
        trimyield.read_spread(folder, "ota", "offset_mv", "tt", 1, 1)


def test_spread_run_has_at_least_thirty_samples_at_every_corner():
    commands = trimyield.spread_commands("build/yield")
    for command in commands.values():
        assert int(command[command.index("--samples") + 1]) >= 30
        assert command[command.index("--corner") + 1] == "tt,ss_cold,ff_hot"
    assert "fast=0,1" in commands["ota"]


# model cards

def test_card_reads_every_parameter():
    values = trimyield.parse_card(case("yield_card.txt"))
    assert len(values) == 35
    assert values["vos_fast"] == pytest.approx(-7.73236e-05)
    assert values["tap_base"] == trim.TAP_BASE


def test_garbled_card_fails():
    with pytest.raises(OutputError, match="vos_fast"):
        trimyield.parse_card(case("yield_card_garbled.txt"))


def test_card_run_header_gives_its_conditions():
    conditions = trimyield.read_header(os.path.join(CASES, "yield_header.spice"))
    assert conditions == {"temp": 85.0, "vdd": 1.95, "vref": 1.2, "ibias": 5e-7, "vlogic": 1.5}


def test_garbled_card_run_header_fails():
    with pytest.raises(OutputError, match="unreadable"):
        trimyield.read_header(os.path.join(CASES, "yield_header_garbled.spice"))


def test_part_card_adds_its_mismatch():
    base = trimyield.parse_card(case("yield_card.txt"))
    part = trimyield.Part("tt", 0, 2e-3, -1e-3, 5e-4)
    text = trimyield.part_card("torva_model", base, part)
    values = trimyield.parse_card(text)
    assert values["vos_eco"] == pytest.approx(base["vos_eco"] + 2e-3)
    assert values["vos_fast"] == pytest.approx(base["vos_fast"] - 1e-3)
    assert values["ratio_error"] == pytest.approx(5e-4)
    assert values["gm_eco"] == pytest.approx(base["gm_eco"])


def test_deck_gives_each_instance_its_own_nodes_and_each_part_its_own_card(tmp_path):
    base = trimyield.parse_card(case("yield_card.txt"))
    conditions = {"temp": 85.0, "vdd": 1.95, "vref": 1.2, "ibias": 5e-7, "vlogic": 1.5}
    parts = [trimyield.Part("tt", 0, 1e-3, 1e-3, 0), trimyield.Part("tt", 1, -1e-3, -1e-3, 0)]
    parts[0].code, parts[1].code = 6, 11
    (folder, name, text), names = trimyield.prepare_deck(
        ROOT, str(tmp_path), "held_test", "test", (base, conditions), parts,
        lambda part: [(iload, fast, part.code) for iload, fast in trimyield.HELD_INSTANCES])
    assert folder == str(tmp_path / "held_test") and name == "held_test"
    assert ".csparam celsius=85.0" in text.splitlines() and ".param vdd=1.95" in text.splitlines()
    assert "print all" in text.splitlines()
    lines = (tmp_path / "held_test" / trimyield.PARTS).read_text().splitlines()
    assert names == [f"vout{node}" for node in range(8)]
    assert sum(line.startswith(".model part") for line in lines) == 2
    instances = [line for line in lines if line.startswith("n")]
    assert len(instances) == 8
    assert len({line.split()[3] for line in instances}) == 8
    assert all(line.split()[3] == line.split()[4] for line in instances)
    assert instances[0].endswith(" part0") and instances[7].endswith(" part1")
    assert "code=6" in lines[lines.index(instances[0]) - 1] and "code=11" in lines[lines.index(instances[7]) - 1]
    assert "osdi" in (tmp_path / "held_test" / ".spiceinit").read_text()


# model outputs

def test_outputs_in_instance_order():
    values = trimyield.read_outputs(case("yield_held.log"), ["vout3", "vout0"])
    assert values == [1.497336, 1.501641]


def test_garbled_output_fails():
    with pytest.raises(OutputError, match="vout2"):
        trimyield.read_outputs(case("yield_held_garbled.log"), ["vout0", "vout1", "vout2", "vout3"])


def test_missing_output_fails():
    with pytest.raises(OutputError, match="vout3"):
        trimyield.read_outputs(case("yield_held_missing.log"), ["vout0", "vout1", "vout2", "vout3"])


# trim and hold

def test_reading_out_of_range_is_a_failed_part():
    parts = [trimyield.Part("tt", index, 0, 0, 0) for index in range(4)]
    for part, reading in zip(parts, (1.5, 1.62, 1.2, math.nan)):
        part.reading = reading
    trimyield.trim_parts(parts)
    assert parts[0].code == 8 and not parts[0].failure
    assert all(part.code < 0 and part.failure.startswith("trim") for part in parts[1:])
    assert "out of range" in parts[1].failure
    assert "implausible" in parts[2].failure


def test_trim_failures_count_against_the_yield():
    parts = [trimyield.Part("tt", index, 0, 0, 0) for index in range(2)]
    parts[0].reading, parts[1].reading = 1.5, 1.62
    trimyield.trim_parts(parts)
    held = {parts[0].label: [(point, 1.5) for point in held_points()]}
    trimyield.judge([parts[0]], held)
    table = trimyield.summary(parts)
    assert table[1].split() == ["tt", "2", "1", "1", "0", "50.00%"]
    assert table[-1].startswith("tt/1: reading 1.620000 V, trim:")


def held_points():
    return [(temp, vdd, iload, fast) for temp, vdd in trimyield.HELD_CONDITIONS for iload, fast in trimyield.HELD_INSTANCES]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_held_point_in_either_order(order):
    points = held_points()[::order]
    outputs = [1.5] * len(points)
    outputs[3] = 1.5 * 1.004
    outputs[10] = 1.5 * 0.993
    part = trimyield.Part("tt", 0, 0, 0, 0, reading=1.5, code=8)
    trimyield.judge([part], {part.label: list(zip(points, outputs))})
    assert part.worst_error_pct == pytest.approx(-0.7)
    assert part.worst_condition == points[10]
    assert part.passed


def test_held_point_beyond_the_window_fails():
    points = held_points()
    outputs = [1.5] * len(points)
    outputs[-1] = 1.5 * 1.0151
    part = trimyield.Part("ff_hot", 0, 0, 0, 0, reading=1.5, code=8)
    trimyield.judge([part], {part.label: list(zip(points, outputs))})
    assert not part.passed
    assert part.failure.startswith("held: +1.510 %")


def test_missing_held_point_fails():
    part = trimyield.Part("tt", 0, 0, 0, 0, reading=1.5, code=8)
    with pytest.raises(OutputError, match="held outputs"):
        trimyield.judge([part], {part.label: [(point, 1.5) for point in held_points()[:-1]]})
