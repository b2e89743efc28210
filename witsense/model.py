# ============================================================================
# model.py  --  behavioural model of the Witsense macro
# ============================================================================

import math

# ============================================================================
# trim codes
# ============================================================================

GAIN_LOW, GAIN_HIGH = 3.5, 5.8
GAIN_CODES          = 32
OFFSET_CODES        = 64
OFFSET_ZERO         = (OFFSET_CODES - 1) / 2       # offset binary, 31.5 is no correction
DAC_BITS            = 6


def _code(value, codes, name):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < codes:
        raise ValueError(f"{name} {value!r} is not a whole number from 0 to {codes - 1}")
    return value


def nominal_gain(code):
    """The ladder's law, G(k) = 3.5 (5.8/3.5)^(k/31)."""
    _code(code, GAIN_CODES, "gain code")
    return GAIN_LOW * (GAIN_HIGH / GAIN_LOW) ** (code / (GAIN_CODES - 1))


def tap_select(code):
    """One-hot tap selects as an integer, bit k set for gain code k."""
    return 1 << _code(code, GAIN_CODES, "gain code")


def dac_drive(code):
    """(dac, dac_b) bit drives of the offset DAC for an offset code."""
    _code(code, OFFSET_CODES, "offset code")
    return code, code ^ ((1 << DAC_BITS) - 1)


def offset_steps(code):
    """Signed DAC steps from zero correction, -31.5 at code 0 and +31.5 at code 63."""
    return _code(code, OFFSET_CODES, "offset code") - OFFSET_ZERO
