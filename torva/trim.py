"""Production trim: one untrimmed reading in, one trim code out."""

import argparse
import math
import sys

TARGET = 1.5
TOTAL_UNITS = 250
TAP_BASE = 208
NOMINAL_CODE = 8
CODES = range(16)
PLAUSIBLE = (1.3, 1.7)
TOLERANCE_PCT = 1.5


class TrimError(ValueError):
    pass


def tap_units(code):
    return TAP_BASE - code


def nominal_ratio(code):
    """Output at this code over the output at the nominal code, from the divider's unit counts."""
    return tap_units(NOMINAL_CODE) / tap_units(code)


def parse_reading(text):
    if text is None:
        raise TrimError("no reading")
    stripped = str(text).strip()
    if not stripped:
        raise TrimError("empty reading")
    try:
        value = float(stripped)
    except ValueError:
        raise TrimError(f"garbled reading {stripped!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"non-finite reading {stripped!r}")
    return value


def predicted_output(reading, code):
    return reading * nominal_ratio(code)


def choose_code(reading):
    """Code whose nominal ratio brings a part that reads `reading` at code 8 closest to 1.5 V."""
    value = parse_reading(reading)
    low, high = PLAUSIBLE
    if not low <= value <= high:
        raise TrimError(f"implausible reading {value:.4f} V, outside {low} to {high} V")

    code = min(CODES, key=lambda k: abs(predicted_output(value, k) - TARGET))
    error_pct = 100 * (predicted_output(value, code) - TARGET) / TARGET
    if abs(error_pct) > TOLERANCE_PCT:
        raise TrimError(f"reading {value:.4f} V is out of range: code {code} still leaves {error_pct:+.2f} %")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim code from one untrimmed output reading")
    parser.add_argument("reading", nargs="?", help="output in volts at code 8, 27 C, VIN 1.8 V, 100 uA, eco")
    args = parser.parse_args(argv)
    try:
        code = choose_code(args.reading)
    except TrimError as error:
        print(f"trim: {error}; no code written", file=sys.stderr)
        return 1
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
