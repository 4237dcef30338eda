# ------------------------------------------------------------------------------
# trim.py  production trim code from ATEST readings
# ------------------------------------------------------------------------------

import math
import numbers
import re
import sys

P0            = 2.88        # nominal Icp*R, V
REPLICA_RATIO = 8           # ATEST replica is R/8
ATEST_MIN     = 0.2         # V
ATEST_MAX     = 0.6         # V
CODES         = range(16)
NOMINAL_CODE  = 7

# readings this close in Icp*R count as a tie
TIE_VOLTS     = 1e-9


class TrimError(ValueError):
    pass


# -- Checks ----------------------------------------------------------------------

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{name} is not finite: {value!r}")
    return value


def check_readings(readings):
    try:
        codes = set(readings)
    except TypeError:
        raise TrimError(f"readings are not a mapping of code to volts: {readings!r}") from None
    if any(isinstance(code, bool) or not isinstance(code, numbers.Integral) for code in codes):
        raise TrimError(f"codes must be integers, got {sorted(codes, key=repr)!r}")
    missing = sorted(set(CODES) - codes)
    extra = sorted(codes - set(CODES))
    if missing or extra:
        raise TrimError(f"codes 0 to 15 are needed once each: missing {missing}, extra {extra}")

    try:
        values = [readings[code] for code in CODES]
    except (TypeError, KeyError):
        raise TrimError(f"readings are not a mapping of code to volts: {readings!r}") from None
    volts = [_finite(f"ATEST at code {code}", value) for code, value in zip(CODES, values)]

    # an open TEST path or a missing IBIAS reads near 0 V at every code
    for code, value in zip(CODES, volts):
        if not ATEST_MIN <= value <= ATEST_MAX:
            raise TrimError(
                f"ATEST {value:.4f} V at code {code} is outside {ATEST_MIN} to {ATEST_MAX} V")

    for code in CODES[1:]:
        if volts[code] <= volts[code - 1]:
            raise TrimError(
                f"ATEST does not rise with code: {volts[code - 1]:.4f} V at code {code - 1}, "
                f"{volts[code]:.4f} V at code {code}")
    return volts


# -- Trim ------------------------------------------------------------------------

def pick_code(readings, p0=P0):
    volts = check_readings(readings)
    p0 = _finite("P0", p0)
    lowest, highest = REPLICA_RATIO * volts[0], REPLICA_RATIO * volts[-1]
    if not lowest <= p0 <= highest:
        raise TrimError(
            f"P0 {p0:.4f} V is outside the trim range, {lowest:.4f} to {highest:.4f} V")

    products = [REPLICA_RATIO * value for value in volts]
    best = min(abs(product - p0) for product in products)

    # ties go to the lower code
    code = next(code for code in CODES if abs(products[code] - p0) <= best + TIE_VOLTS)
    return code, products[code]


def error_pct(value, nominal=P0):
    value = _finite("value", value)
    nominal = _finite("nominal", nominal)
    if nominal == 0.0:
        raise TrimError("nominal is zero")
    return 100.0 * (value - nominal) / nominal


def pretrim_error_pct(readings, p0=P0):
    volts = check_readings(readings)
    return error_pct(REPLICA_RATIO * volts[NOMINAL_CODE], p0)


# -- Command line ----------------------------------------------------------------

def read_readings(path):
    readings = {}
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: {error}") from None

    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            if len(fields) != 2 or not re.fullmatch(r"[0-9]+", fields[0]):
                raise ValueError
            code, volts = int(fields[0]), float(fields[1])
        except ValueError:
            raise TrimError(
                f"{path}:{number}: expected 'code atest_volts', got {line.strip()!r}") from None
        if code in readings:
            raise TrimError(f"{path}:{number}: code {code} given twice")
        readings[code] = volts
    return readings


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m guntra.trim READINGS_FILE", file=sys.stderr)
        return 2

    try:
        code, icp_r = pick_code(read_readings(argv[0]))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"icp_r = {icp_r:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
