import math

import numpy
import pytest

from torva import extract
from torva.spiceout import OutputError

UT = 0.025865


def single_pole_response(dc_gain, pole):
    frequency = numpy.logspace(2, 9, 141)
    return frequency, dc_gain / (1 + 1j * frequency / pole)


def test_single_pole_gives_its_gain_and_pole():
    frequency, gain = single_pole_response(144.0, 20e3)
    dc_gain, pole = extract.single_pole(frequency, gain)
    assert dc_gain == pytest.approx(144.0, rel=1e-3)
    assert pole == pytest.approx(20e3, rel=0.01)


def test_single_pole_tells_a_pole_twice_as_high():
    frequency, gain = single_pole_response(144.0, 40e3)
    assert extract.single_pole(frequency, gain)[1] == pytest.approx(40e3, rel=0.01)


def test_single_pole_needs_its_corner_inside_the_sweep():
    frequency, gain = single_pole_response(144.0, 1e10)
    with pytest.raises(OutputError, match="-3 dB"):
        extract.single_pole(frequency, gain)


def test_single_pole_refuses_a_non_finite_gain():
    frequency, gain = single_pole_response(144.0, 20e3)
    gain[5] = numpy.nan
    with pytest.raises(OutputError, match="finite"):
        extract.single_pole(frequency, gain)


def test_crossing_interpolates_between_points():
    assert extract.crossing([0, 1, 2, 3], [-3, -1, 1, 3], 0.0) == pytest.approx(1.5)
    assert extract.crossing([3, 2, 1, 0], [3, 1, -1, -3], 0.0) == pytest.approx(1.5)


def test_crossing_fails_when_never_reached():
    with pytest.raises(OutputError, match="never reaches"):
        extract.crossing([0, 1, 2], [1, 2, 3], 0.0)


def test_crossing_refuses_an_unsorted_sweep():
    with pytest.raises(OutputError, match="monotonic"):
        extract.crossing([0, 2, 1], [-1, 1, 0], 0.0)


def test_transconductor_gives_offset_with_its_sign():
    drive = [2.6e-3, 3.1e-3, 3.6e-3, 4.1e-3, 4.6e-3]
    current = [17e-6 * (value - 3.6e-3) for value in drive]
    found = extract.transconductor(drive, current)
    assert found["gm"] == pytest.approx(17e-6, rel=1e-6)
    assert found["offset"] == pytest.approx(3.6e-3, abs=1e-9)


def test_transconductor_refuses_an_inverting_stage():
    drive = [-1e-3, 0.0, 1e-3]
    with pytest.raises(OutputError, match="not positive"):
        extract.transconductor(drive, [17e-6 * -value for value in drive])


def test_transconductor_needs_points_on_both_sides_when_asked():
    drive = [1e-3, 2e-3, 3e-3]
    current = [17e-6 * (value + 1e-3) for value in drive]
    with pytest.raises(OutputError, match="straddle"):
        extract.transconductor(drive, current)
    assert extract.transconductor(drive, current, bracketed=False)["offset"] == pytest.approx(-1e-3)


def synthetic_ota(gm=17e-6, imax=1.3e-6, rout=8.7e6, vos=3.6e-3, ubal=0.776, u_heavy=1.097):
    # the balance input at a held output level u, from i = imax tanh(gm (vd - vos) / imax) = (ubal - u) / rout
    heavy_offset = vos + imax / gm * math.atanh((ubal - u_heavy) / (rout * imax))
    return heavy_offset


def test_ota_recovers_gain_limit_and_slew():
    heavy_offset = synthetic_ota()
    cout = 31e-15
    dc_gain = 17e-6 * 8.7e6
    pole = 1 / (2 * math.pi * 8.7e6 * cout)
    found = extract.ota(17e-6, 3.6e-3, heavy_offset, 0.776, 1.097, 1.2e-6, 1.4e-6, dc_gain, pole)
    assert found["rout"] == pytest.approx(8.7e6, rel=1e-6)
    assert found["imax"] == pytest.approx(1.3e-6)
    assert found["cout"] == pytest.approx(cout, rel=1e-6)
    assert found["slew"] == pytest.approx(1.3e-6 / cout, rel=1e-6)
    assert found["chord_gain"] == pytest.approx((1.097 - 0.776) / (3.6e-3 - heavy_offset))
    assert found["vos"] == 3.6e-3
    assert found["ubal"] == 0.776


def test_ota_refuses_a_swapped_sign():
    heavy_offset = synthetic_ota()
    with pytest.raises(OutputError, match="falling output"):
        extract.ota(17e-6, heavy_offset, 3.6e-3, 0.776, 1.097, 1.3e-6, 1.3e-6, 148.0, 590.0)


def test_ota_refuses_a_missing_current_limit():
    with pytest.raises(OutputError, match="current limits"):
        extract.ota(17e-6, 3.6e-3, 1.6e-3, 0.776, 1.097, 1.3e-6, 0.0, 148.0, 590.0)


def ekv_points(ispec, vth, slope_factor, lambda_):
    vsg = numpy.concatenate([numpy.linspace(0, 1.0, 101), numpy.full(50, 0.55)])
    vsd = numpy.concatenate([numpy.full(101, 0.3), numpy.linspace(0.01, 0.5, 50)])
    return vsg, vsd, extract.ekv_current(vsg, vsd, ispec, vth, slope_factor, lambda_, UT)


def test_pass_device_fit_recovers_its_parameters():
    vsg, vsd, current = ekv_points(1.4e-4, 0.43, 1.6, 0.3)
    found = extract.pass_device(vsg, vsd, current, UT)
    assert found["ispec"] == pytest.approx(1.4e-4, rel=0.01)
    assert found["vth"] == pytest.approx(0.43, abs=1e-3)
    assert found["slope"] == pytest.approx(1.6, rel=0.01)
    assert found["lambda"] == pytest.approx(0.3, rel=0.02)
    assert found["worst_log_error"] < 1e-3


def test_pass_device_current_turns_round_with_the_drain():
    forward = extract.ekv_current(0.6, 0.3, 1.4e-4, 0.43, 1.6, 0.3, UT)
    reverse = extract.ekv_current(0.6, -0.3, 1.4e-4, 0.43, 1.6, 0.3, UT)
    assert forward > 0 > reverse


def test_pass_device_refuses_a_sweep_of_the_wrong_sign():
    vsg, vsd, current = ekv_points(1.4e-4, 0.43, 1.6, 0.3)
    with pytest.raises(OutputError, match="above its floor"):
        extract.pass_device(vsg, vsd, -current, UT)


def test_pass_device_refuses_a_non_finite_point():
    vsg, vsd, current = ekv_points(1.4e-4, 0.43, 1.6, 0.3)
    current[10] = numpy.nan
    with pytest.raises(OutputError, match="non-finite"):
        extract.pass_device(vsg, vsd, current, UT)


def test_pull_up_known_answer():
    headroom = numpy.linspace(0, 0.5, 251)
    fitted = extract.pull_up(headroom, 1.6e-6 * numpy.tanh(headroom / 0.09))
    assert fitted["ipull"] == pytest.approx(1.6e-6 * math.tanh(0.5 / 0.09))
    assert fitted["vdrop"] == pytest.approx(0.09, rel=0.02)


def test_pull_up_without_current_fails():
    with pytest.raises(OutputError, match="pull-up carries"):
        extract.pull_up(numpy.linspace(0, 0.5, 11), numpy.zeros(11))


def test_sink_known_answer():
    headroom = numpy.linspace(0.02, 1.0, 491)
    current = 30e-6 / (1 + numpy.exp((headroom - 0.2) / 0.025))
    fitted = extract.sink(headroom, current, 30e-6)
    assert fitted["utrip"] == pytest.approx(0.2, abs=1e-3)
    assert fitted["wtrip"] == pytest.approx(0.025, rel=0.02)


def test_sink_that_never_trips_fails():
    headroom = numpy.linspace(0.02, 1.0, 50)
    with pytest.raises(OutputError, match="never reaches"):
        extract.sink(headroom, numpy.full(50, 1e-9), 30e-6)


def test_saturation_known_answer():
    assert extract.saturation(0.1, 30e-6 * math.tanh(0.1 / 0.06), 30e-6) == pytest.approx(0.06)
    with pytest.raises(OutputError):
        extract.saturation(0.1, 31e-6, 30e-6)


def ota_values():
    return {"gm": 17e-6, "imax": 1.3e-6, "vos": 3e-3, "ubal": 0.8, "rout": 7e6}


def model_balance(values, u, vtop, rout, offset):
    drive = math.tanh(values["gm"] * (offset - values["vos"]) / values["imax"])
    factor = math.tanh(u / vtop) / math.tanh(values["ubal"] / vtop)
    return 0.5 * values["imax"] * ((1 + drive) * factor - (1 - drive)) - (values["ubal"] - u) / rout


def test_top_compression_balances_both_levels():
    values = ota_values()
    fitted = extract.top_compression(values, 1.0, 1.2e-3, 0.2, 9e-3)
    assert fitted["vtop"] > extract.UNCOMPRESSED
    assert model_balance(values, 1.0, fitted["vtop"], fitted["rout"], 1.2e-3) == pytest.approx(0, abs=1e-15)
    assert model_balance(values, 0.2, fitted["vtop"], fitted["rout"], 9e-3) == pytest.approx(0, abs=1e-14)


def test_top_compression_leaves_a_linear_ota_alone():
    values = ota_values()
    fitted = extract.top_compression(values, 1.0, 1.2e-3, 0.7, 3.5e-3)
    assert fitted["vtop"] == extract.UNCOMPRESSED


def test_two_pole_known_answer():
    frequency = numpy.logspace(2, 9, 141)
    gain = 120 / ((1 + 1j * frequency / 8e5) * (1 + 1j * frequency / 1.5e6))
    dc_gain, first, second = extract.two_pole(frequency, gain, 5e6)
    assert dc_gain == pytest.approx(120, rel=1e-3)
    assert first == pytest.approx(8e5, rel=1e-3)
    assert second == pytest.approx(1.5e6, rel=1e-3)


def test_follower_target_meets_the_pull_up():
    target = extract.follower_target(0.066, 1.77e-6, 0.0975, 22.6e-6)
    down = 1.77e-6 * math.exp(22.6e-6 * (target - 0.066) / 1.77e-6)
    assert down == pytest.approx(1.77e-6 * math.tanh(0.066 / 0.0975))
    assert extract.follower_target(0.6, 1.77e-6, 0.0975, 22.6e-6) == pytest.approx(0.6, abs=1e-6)
    with pytest.raises(OutputError, match="above VIN"):
        extract.follower_target(-0.01, 1.77e-6, 0.0975, 22.6e-6)
