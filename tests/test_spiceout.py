import os

import pytest

from torva.spiceout import OutputError, read_values

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sample():
    with open(os.path.join(CASES, "ngspice_values.txt")) as handle:
        return handle.read()


def test_known_values():
    values = read_values(sample(), ["untrimmed"])
    assert values["untrimmed"] == 1.503125


def test_last_value_wins():
    assert read_values(sample(), ["held0"])["held0"] == 1.4991


def test_negative_and_exponent():
    assert read_values("x = -2.5e-3\n", ["x"])["x"] == -0.0025


def test_missing_name_fails():
    with pytest.raises(OutputError, match="not printed"):
        read_values(sample(), ["held1"])


def test_garbled_value_fails():
    with pytest.raises(OutputError, match="not a number"):
        read_values(sample(), ["bad"])


def test_non_finite_value_fails():
    with pytest.raises(OutputError):
        read_values("x = nan\n", ["x"])


def test_empty_output_fails():
    with pytest.raises(OutputError):
        read_values("", ["untrimmed"])
