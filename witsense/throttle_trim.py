# ============================================================================
# throttle_trim.py  --  production zero trim and threshold check of the throttle
# ============================================================================

from dataclasses import dataclass

from . import thr_ref_netlist as ladder

ZERO_CODES  = 2 ** ladder.ZERO_BITS
ZERO_MIDDLE = 2 ** (ladder.ZERO_BITS - 1)

# The two thr_codes whose flip codes extrapolate the zero. Their assert taps lie
# r^16 apart in mean square, so one code of error at either end moves the zero
# by less than a fifth of a code.
LOW_CODE  = 0
HIGH_CODE = 8
FALLBACK_HIGH_CODE = 4

# The threshold check with the +-10 mA/ns square: a part within +-20 % must assert
# at code 5 (7.3 mA/ns) and must not at code 11 (14.9 mA/ns).
CHECK_DIDT       = 10.0
CHECK_ASSERTS    = 5
CHECK_HOLDS      = 11


class ZeroTrimError(RuntimeError):
    """The zero trim cannot balance the comparison within its range."""


@dataclass(frozen=True)
class ZeroTrim:
    code:      int
    flips:     dict
    tap_codes: float


def mean_square_ratio(low_code, high_code):
    """Ratio of two codes' assert levels in mean square."""
    return ladder.STEP_RATIO ** (2 * (high_code - low_code))


def zero_code(flips, low_code=LOW_CODE, high_code=HIGH_CODE):
    """Zero code from the flip codes of two thr_codes with the rail quiet.

    With the rail quiet the comparison flips where the zero trim cancels the
    code's own tap level, c_k = c_zero - T_k / q. Two codes whose T lie a known
    ratio apart give T_low / q, and so c_zero.
    """
    low, high = flips[low_code], flips[high_code]
    tap_codes = (low - high) / (mean_square_ratio(low_code, high_code) - 1)
    if tap_codes <= 0:
        raise ZeroTrimError(f"the flip codes {low} at thr_code {low_code} and {high} at thr_code {high_code} "
                            f"do not fall with the tap, so the comparison does not follow the ladder")
    return low + tap_codes, tap_codes


def zero_trim(flip_code):
    """Production zero trim with the rail quiet.

    flip_code(thr_code) sweeps thr_zero_code down from the top and returns the
    first code at which throttle asserts, or None when it never does; it must
    raise when throttle is already high at the top code.
    """
    flips = {LOW_CODE: flip_code(LOW_CODE)}
    if flips[LOW_CODE] is None:
        raise ZeroTrimError(f"throttle never asserts at thr_code {LOW_CODE} as thr_zero_code falls to 0, "
                            f"so the pedestal lies beyond the low end of the zero trim")
    high_code = HIGH_CODE
    flips[high_code] = flip_code(high_code)
    if flips[high_code] is None:
        del flips[high_code]
        high_code = FALLBACK_HIGH_CODE
        flips[high_code] = flip_code(high_code)
        if flips[high_code] is None:
            raise ZeroTrimError(f"throttle never asserts at thr_code {HIGH_CODE} or {FALLBACK_HIGH_CODE}, "
                                f"so the zero cannot be placed from the flip at thr_code {LOW_CODE} "
                                f"(code {flips[LOW_CODE]})")
    value, tap_codes = zero_code(flips, LOW_CODE, high_code)
    code = round(value)
    if not 0 <= code < ZERO_CODES:
        raise ZeroTrimError(f"the zero falls at code {value:.1f}, outside 0 to {ZERO_CODES - 1}")
    return ZeroTrim(code, flips, tap_codes)


def threshold_check(asserts):
    """asserts(thr_code, didt) tells whether throttle asserts on a square di/dt."""
    failures = []
    if not asserts(CHECK_ASSERTS, CHECK_DIDT):
        failures.append(f"no assert at thr_code {CHECK_ASSERTS} ({ladder.assert_mv(CHECK_ASSERTS) / 8.0:.2f} mA/ns)")
    if asserts(CHECK_HOLDS, CHECK_DIDT):
        failures.append(f"an assert at thr_code {CHECK_HOLDS} ({ladder.assert_mv(CHECK_HOLDS) / 8.0:.2f} mA/ns)")
    if failures:
        raise ZeroTrimError(f"threshold check with the +-{CHECK_DIDT:g} mA/ns square failed: " + "; ".join(failures))
