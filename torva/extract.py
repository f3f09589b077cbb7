"""Model parameters from block responses."""

import math

import numpy
from scipy.optimize import least_squares

from torva.spiceout import OutputError

# channel-length modulation acts on |vsd|, rounded off below 10 mV, so that a reversed device cannot
# turn its current round
CLM_SMOOTHING = 0.01

# a vtop that leaves tanh(u / vtop) at 1 wherever the ota output can sit
UNCOMPRESSED = 1e-3


def _columns(x, y):
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise OutputError("a response needs matching columns of at least three points")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise OutputError("a response holds a non-finite point")
    if numpy.any(numpy.diff(x) == 0) or not (numpy.all(numpy.diff(x) > 0) or numpy.all(numpy.diff(x) < 0)):
        raise OutputError("a response's sweep must be monotonic")
    if x[0] > x[-1]:
        x, y = x[::-1], y[::-1]
    return x, y


def crossing(x, y, level):
    """x where y first passes level, linear between the two points around it."""
    x, y = _columns(x, y)
    offset = y - level
    for index in range(len(x) - 1):
        if offset[index] == 0:
            return float(x[index])
        if offset[index] * offset[index + 1] < 0:
            share = offset[index] / (offset[index] - offset[index + 1])
            return float(x[index] + share * (x[index + 1] - x[index]))
    if offset[-1] == 0:
        return float(x[-1])
    raise OutputError(f"the response never reaches {level:.6g}")


def slope(x, y, at, points=5):
    """dy/dx at x = at, from a straight line through the nearest points."""
    x, y = _columns(x, y)
    if not x[0] <= at <= x[-1]:
        raise OutputError(f"{at:.6g} is outside the sweep")
    nearest = numpy.argsort(numpy.abs(x - at))[:points]
    fitted = numpy.polyfit(x[nearest], y[nearest], 1)
    return float(fitted[0])


def single_pole(frequency, gain):
    """DC gain and pole of a response that falls at 20 dB a decade, from the -3 dB point."""
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.abs(numpy.asarray(gain, dtype=complex))
    if len(frequency) < 3 or numpy.any(numpy.diff(frequency) <= 0):
        raise OutputError("frequencies must rise through at least three points")
    if not numpy.all(numpy.isfinite(magnitude)) or numpy.any(magnitude == 0):
        raise OutputError("a gain is not finite and non-zero")
    dc_gain = float(magnitude[0])
    # log-frequency interpolation of the -3 dB point
    level = numpy.log(magnitude / (dc_gain / math.sqrt(2)))
    below = numpy.nonzero(level < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise OutputError("the response has no -3 dB point inside the sweep")
    index = below[0] - 1
    share = level[index] / (level[index] - level[index + 1])
    pole = math.exp(math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
    return dc_gain, pole


def two_pole(frequency, gain, top):
    """DC gain and two real poles fitted to a complex response up to frequency top."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    used = frequency <= top
    if used.sum() < 6:
        raise OutputError("a two-pole fit needs six points below its top frequency")
    dc_gain, pole = single_pole(frequency, gain)

    def residual(values):
        first, second = numpy.exp(values)
        model = dc_gain / ((1 + 1j * frequency[used] / first) * (1 + 1j * frequency[used] / second))
        error = numpy.log(model / gain[used])
        return numpy.concatenate([error.real, error.imag])

    fitted = least_squares(residual, [math.log(pole), math.log(4 * pole)])
    if not fitted.success:
        raise OutputError(f"the two-pole fit failed: {fitted.message}")
    first, second = sorted(numpy.exp(fitted.x))
    return dc_gain, float(first), float(second)


def transconductor(drive, current, bracketed=True):
    """Input offset (zero output current) and transconductance, from a straight line through points near balance."""
    drive, current = _columns(drive, current)
    if bracketed and not (current.min() < 0 < current.max()):
        raise OutputError("the points do not straddle the balance input")
    gm, intercept = numpy.polyfit(drive, current, 1)
    if gm <= 0:
        raise OutputError(f"the transconductance is {gm:.3g} S, not positive")
    return {"gm": float(gm), "offset": float(-intercept / gm)}


def ota(gm, offset_light, offset_heavy, hold_light, hold_heavy, source, sink, dc_gain, pole):
    """The model's ota from its balance inputs at two held output levels, its current limits and its pole.

    hold_light and hold_heavy are the output's distances below VIN at light and full load. rout
    solves i = imax tanh(gm (vd - vos) / imax) = (u - ubal) / rout exactly at the full-load point, so
    the model's static gain between the two levels is the block's own, and cout sets the block's
    gain-bandwidth product with the small-signal gm.
    """
    if gm <= 0:
        raise OutputError(f"the ota's transconductance is {gm:.3g} S, not positive")
    if source <= 0 or sink <= 0:
        raise OutputError(f"the ota's current limits are {source:.3g} and {sink:.3g} A, not both positive")
    if dc_gain <= 1 or pole <= 0:
        raise OutputError(f"the ota's response ({dc_gain:.3g}, {pole:.3g} Hz) has no gain or no pole")
    # full load needs the output lower, so the balance input falls
    offset_step = offset_light - offset_heavy
    swing = hold_heavy - hold_light
    if offset_step <= 0 or swing <= 0:
        raise OutputError(f"from light to full load the output falls {1e3 * swing:.4g} mV for an input step of "
                          f"{-1e3 * offset_step:.4g} mV, not a falling output for a falling input")
    imax = 0.5 * (source + sink)
    argument = gm * offset_step / imax
    rout = swing / (imax * math.tanh(argument))
    cout = gm / (2 * math.pi * pole * dc_gain)
    return {"gm": gm, "imax": imax, "rout": rout, "cout": cout, "vos": offset_light, "ubal": hold_light,
            "chord_gain": swing / offset_step, "slew": imax / cout}


def ekv_current(vsg, vsd, ispec, vth, slope_factor, lambda_, ut):
    """EKV drain current of a PMOS with source and bulk together: saturation, triode and subthreshold."""
    vsg = numpy.asarray(vsg, dtype=float)
    vsd = numpy.asarray(vsd, dtype=float)
    forward = numpy.logaddexp(0, (vsg - vth) / (2 * slope_factor * ut))
    reverse = numpy.logaddexp(0, (vsg - vth - slope_factor * vsd) / (2 * slope_factor * ut))
    return ispec * (forward ** 2 - reverse ** 2) * (1 + lambda_ * numpy.sqrt(vsd ** 2 + CLM_SMOOTHING ** 2))


def pass_device(vsg, vsd, current, ut, floor=1e-7):
    """ispec, vth, slope factor and lambda fitted to drain currents, each point weighted by its log."""
    vsg = numpy.asarray(vsg, dtype=float)
    vsd = numpy.asarray(vsd, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if not (vsg.shape == vsd.shape == current.shape) or len(current) < 6:
        raise OutputError("the pass device sweep needs matching columns of at least six points")
    if not (numpy.all(numpy.isfinite(vsg)) and numpy.all(numpy.isfinite(vsd)) and numpy.all(numpy.isfinite(current))):
        raise OutputError("the pass device sweep holds a non-finite point")
    used = current > floor
    if used.sum() < 6:
        raise OutputError("the pass device sweep has fewer than six points above its floor")

    def residual(values):
        log_ispec, vth, slope_factor, lambda_ = values
        model = ekv_current(vsg[used], vsd[used], math.exp(log_ispec), vth, slope_factor, lambda_, ut)
        return numpy.log(numpy.maximum(model, 1e-30)) - numpy.log(current[used])

    start = [math.log(float(current.max())), 0.4, 1.3, 0.1]
    fitted = least_squares(residual, start, bounds=([-40, -0.5, 1.0, 0.0], [10, 1.5, 3.0, 2.0]))
    if not fitted.success:
        raise OutputError(f"the pass device fit failed: {fitted.message}")
    log_ispec, vth, slope_factor, lambda_ = fitted.x
    worst = float(numpy.max(numpy.abs(fitted.fun)))
    return {"ispec": math.exp(log_ispec), "vth": float(vth), "slope": float(slope_factor),
            "lambda": float(lambda_), "worst_log_error": worst}


def pull_up(headroom, current):
    """The follower's pull-up as ipull tanh(headroom / vdrop): ipull at the widest headroom, vdrop from its half-current point."""
    headroom, current = _columns(headroom, current)
    ipull = float(current[-1])
    if ipull <= 0:
        raise OutputError(f"the pull-up carries {ipull:.3g} A at {headroom[-1]:.3g} V of headroom")
    half = crossing(headroom, current, 0.5 * ipull)
    if half <= 0:
        raise OutputError(f"the pull-up carries half its current at {half:.3g} V of headroom")
    return {"ipull": ipull, "vdrop": half / math.atanh(0.5)}


def follower_target(headroom, ipull, vdrop, gf):
    """The target t at which ipull exp(gf (t - headroom) / ipull) equals the pull-up ipull tanh(headroom / vdrop)."""
    if headroom <= 0:
        raise OutputError(f"the gate sits {-1e3 * headroom:.4g} mV above VIN")
    return headroom + ipull / gf * math.log(math.tanh(headroom / vdrop))


def sink(headroom, current, full):
    """The sink as full / (1 + exp((u - utrip) / wtrip)) in the ota output's headroom u below VIN.

    utrip is the headroom at half the full current, and wtrip puts the tail through a twentieth of it,
    near the currents that hold the output at no load.
    """
    headroom, current = _columns(headroom, current)
    if full <= 0:
        raise OutputError(f"the sink's full current is {full:.3g} A")
    trip = crossing(headroom, current, 0.5 * full)
    tail = crossing(headroom, current, full / 20)
    if tail <= trip:
        raise OutputError(f"the sink reaches a twentieth of its current at {tail:.4g} V and half at {trip:.4g} V")
    return {"isink": float(full), "utrip": trip, "wtrip": (tail - trip) / math.log(19)}


def saturation(voltage, current, full):
    """v in full tanh(voltage / v), from one point below saturation."""
    share = current / full
    if not 0 < share < 1:
        raise OutputError(f"{current:.3g} A at {voltage:.3g} V against {full:.3g} A in saturation")
    return voltage / math.atanh(share)


def top_compression(ota_values, hold_heavy, offset_heavy, headroom, offset):
    """vtop and rout such that the model's ota balances at the full-load and no-load levels as the block does.

    The output source is 0.5 imax (1 + t) tanh(u / vtop) / tanh(ubal / vtop), against 0.5 imax (1 - t)
    and (ubal - u) / rout, so the light-load balance stays at vos. Where the block needs no more input at
    no load than the plain model, the source is left uncompressed.
    """
    imax, gm, vos, ubal = (ota_values[key] for key in ("imax", "gm", "vos", "ubal"))
    drive_heavy = math.tanh(gm * (offset_heavy - vos) / imax)
    drive = math.tanh(gm * (offset - vos) / imax)

    def factor(u, vtop):
        return math.tanh(u / vtop) / math.tanh(ubal / vtop)

    vtop = UNCOMPRESSED
    rout = ota_values["rout"]
    for _ in range(50):
        source = 0.5 * imax * ((1 + drive_heavy) * factor(hold_heavy, vtop) - (1 - drive_heavy))
        if source >= 0:
            raise OutputError("the ota sources current at the full-load level with a falling input")
        rout = (ubal - hold_heavy) / source
        needed = (0.5 * imax * (1 - drive) + (ubal - headroom) / rout) / (0.5 * imax * (1 + drive))
        if headroom >= ubal or needed >= 1:
            return {"vtop": UNCOMPRESSED, "rout": rout}
        if needed <= headroom / ubal:
            raise OutputError(f"no vtop holds the ota's balance at {headroom:.4g} V")
        low, high = math.log(UNCOMPRESSED), math.log(10.0)
        for _ in range(100):
            middle = 0.5 * (low + high)
            if factor(headroom, math.exp(middle)) > needed:
                low = middle
            else:
                high = middle
        if abs(math.exp(middle) - vtop) < 1e-9:
            break
        vtop = math.exp(middle)
    return {"vtop": vtop, "rout": rout}
