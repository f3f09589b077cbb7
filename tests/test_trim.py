import pytest

from torva import trim


def test_nominal_reading_keeps_code_8():
    assert trim.choose_code(1.5) == 8


def test_known_answer():
    # 1.52 V needs 1.5/1.52 = 0.98684, and code 5 gives 200/203 = 0.98522
    assert trim.choose_code(1.52) == 5
    assert trim.predicted_output(1.52, 5) == pytest.approx(1.52 * 200 / 203)


def test_low_reading_moves_up():
    assert trim.choose_code(1.478) == 11


def test_codes_at_both_ends():
    assert trim.choose_code(1.444) == 15
    assert trim.choose_code(1.558) == 0


def test_every_code_is_reachable_and_monotonic():
    codes = [trim.choose_code(1.5 / trim.nominal_ratio(k)) for k in range(16)]
    assert codes == list(range(16))


def test_steps_lie_within_the_step_limit():
    steps = [100 * (trim.nominal_ratio(k + 1) / trim.nominal_ratio(k) - 1) for k in range(15)]
    assert min(steps) > 0.47
    assert max(steps) < 0.53


@pytest.mark.parametrize("reading", [1.40, 1.62])
def test_reading_beyond_the_range_is_an_error(reading):
    with pytest.raises(trim.TrimError, match="out of range"):
        trim.choose_code(reading)


@pytest.mark.parametrize("reading", [1.25, 1.75, 0.0, -1.5])
def test_implausible_reading_is_an_error(reading):
    with pytest.raises(trim.TrimError, match="implausible"):
        trim.choose_code(reading)


@pytest.mark.parametrize("text", [None, "", "   ", "1.5.0", "abc", "1,5"])
def test_missing_or_garbled_reading_is_an_error(text):
    with pytest.raises(trim.TrimError):
        trim.parse_reading(text)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_non_finite_reading_is_an_error(text):
    with pytest.raises(trim.TrimError, match="non-finite"):
        trim.parse_reading(text)


def test_command_line(capsys):
    assert trim.main(["1.52"]) == 0
    assert capsys.readouterr().out.strip() == "5"


@pytest.mark.parametrize("argv", [[], ["garbage"], ["1.40"], ["nan"]])
def test_command_line_errors_write_no_code(argv, capsys):
    assert trim.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no code written" in captured.err
