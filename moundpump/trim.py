"""Production trim: choose the divider code from VHV read at two codes."""

import argparse
import math
import sys

TARGET_V = 3.000
CODE_MIN, CODE_MAX = 0, 15
READING_MIN_V, READING_MAX_V = 2.6, 3.4
SLOPE_MIN_V, SLOPE_MAX_V = 0.010, 0.030
WINDOW_MIN_V, WINDOW_MAX_V = 2.925, 3.075


class TrimError(ValueError):
    pass


def parse_numbers(text: str | None, name: str) -> list[float]:
    if text is None or not text.split():
        raise TrimError(f"{name}: no values given")
    values = []
    for word in text.replace(",", " ").split():
        try:
            values.append(float(word))
        except ValueError:
            raise TrimError(f"{name}: '{word}' is not a number") from None
    return values


def parse_codes(text: str | None) -> list[int]:
    codes = []
    for value in parse_numbers(text, "codes"):
        if not math.isfinite(value) or value != int(value):
            raise TrimError(f"codes: {value:g} is not a whole code")
        codes.append(int(value))
    return codes


def check_inputs(readings: list[float], codes: list[int]) -> None:
    if len(readings) != 2:
        raise TrimError(f"vout: two readings are needed, {len(readings)} given")
    if len(codes) != 2:
        raise TrimError(f"codes: two codes are needed, {len(codes)} given")
    for reading in readings:
        if reading is None or not math.isfinite(reading):
            raise TrimError(f"vout: reading {reading} is not a finite number")
        if not READING_MIN_V <= reading <= READING_MAX_V:
            raise TrimError(f"vout: reading {reading:.4f} V is outside {READING_MIN_V} to {READING_MAX_V} V")
    for code in codes:
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"codes: code {code} is outside {CODE_MIN} to {CODE_MAX}")
    if codes[0] == codes[1]:
        raise TrimError(f"codes: both readings are at code {codes[0]}")


def choose_code(readings, codes) -> tuple[int, float]:
    """Return the code whose fitted VHV is nearest the target, and that predicted VHV.

    A fitted code half-way between two codes rounds up, towards the higher VHV. The
    fitted code is first rounded to 1e-6 of a code, so a tie in decimal readings stays
    a tie after binary floating point.
    """
    readings = [float(r) if r is not None else None for r in readings]
    codes = [int(c) for c in codes]
    check_inputs(readings, codes)

    # straight line through the two reads
    (code_a, vout_a), (code_b, vout_b) = sorted(zip(codes, readings))
    slope = (vout_b - vout_a) / (code_b - code_a)
    if not SLOPE_MIN_V <= slope <= SLOPE_MAX_V:
        raise TrimError(
            f"vout: slope {slope * 1e3:.2f} mV a code is outside {SLOPE_MIN_V * 1e3:.0f} to "
            f"{SLOPE_MAX_V * 1e3:.0f} mV a code (swapped or stuck reading)"
        )

    # nearest code, clamped to the tap range
    ideal = code_a + (TARGET_V - vout_a) / slope
    code = min(max(math.floor(round(ideal, 6) + 0.5), CODE_MIN), CODE_MAX)
    predicted = vout_a + slope * (code - code_a)
    if not WINDOW_MIN_V <= predicted <= WINDOW_MAX_V:
        raise TrimError(
            f"vout: predicted VHV {predicted:.4f} V at code {code} is outside "
            f"{WINDOW_MIN_V} to {WINDOW_MAX_V} V (part rejected)"
        )
    return code, predicted


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m moundpump.trim", description=__doc__)
    parser.add_argument("--vout", help='two VHV readings in volts, e.g. "2.912 3.208"')
    parser.add_argument("--codes", help='the codes they were read at, e.g. "0 15"')
    parser.add_argument("--verbose", action="store_true", help="also print the predicted VHV")
    args = parser.parse_args(argv)

    try:
        readings = parse_numbers(args.vout, "vout")
        codes = parse_codes(args.codes)
        code, predicted = choose_code(readings, codes)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(code)
    if args.verbose:
        print(f"predicted_vhv_v = {predicted:.4f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
