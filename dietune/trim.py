"""The f0 trim procedure: one reading, a square-root-law estimate, then single code steps."""

import math

CODES = 512
NOMINAL_F0_CODE = 87
NOMINAL_Q_CODE = 12
TARGET_HZ = 1.0e6


class TrimError(RuntimeError):
    pass


def estimate_code(measured_hz, nominal=NOMINAL_F0_CODE, target=TARGET_HZ, codes=CODES):
    """Code whose f0 the square-root law puts at the target, from f0 read at the nominal code."""
    if not measured_hz > 0 or not math.isfinite(measured_hz):
        raise TrimError(f"f0 reading {measured_hz!r} is not a frequency")
    code = round((nominal + 1) * (target / measured_hz) ** 2) - 1
    if not 0 <= code < codes:
        raise TrimError(f"target {target:g} Hz needs code {code}, outside 0 to {codes - 1}")
    return code


def trim(measure, nominal=NOMINAL_F0_CODE, target=TARGET_HZ, codes=CODES):
    """Run the procedure against measure(code), which returns f0 in Hz or raises.

    Returns the chosen code, its f0 and the list of (code, f0) readings in the order taken.
    """
    readings = []

    def read(code):
        value = measure(code)
        if not value > 0 or not math.isfinite(value):
            raise TrimError(f"f0 reading {value!r} at code {code} is not a frequency")
        readings.append((code, value))
        return value

    code = estimate_code(read(nominal), nominal, target, codes)
    f0 = dict(readings).get(code) or read(code)
    step = 1 if f0 < target else -1
    while 0 <= code + step < codes:
        following = read(code + step)
        if (following - f0) * step <= 0:
            raise TrimError(f"f0 does not rise with the code between {code} and {code + step}")
        if abs(following - target) >= abs(f0 - target):
            break
        code, f0 = code + step, following
        if (f0 - target) * step > 0:
            # the target is passed; one more step can only move away
            break
    if (code == 0 and f0 > target) or (code == codes - 1 and f0 < target):
        raise TrimError(f"target {target:g} Hz lies outside the code range, {f0:g} Hz at code {code}")
    return code, f0, readings
