# ============================================================================
# throttle_model.py  --  throttle law, thresholds, delay and loop
# ============================================================================

import math
from dataclasses import dataclass

from . import thr_ref_netlist as thr_ref
from .model import TARGET

CODES         = thr_ref.CODES
HALF_ACTIVITY = 2.0             # full-to-half activity ratio of the logic


class NoToggle(ValueError):
    """The loop settles at one activity instead of toggling."""


def _code(value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES:
        raise ValueError(f"threshold code {value!r} is not a whole number from 0 to {CODES - 1}")
    return value


def _finite(value, name):
    if isinstance(value, bool):
        raise ValueError(f"{name} {value!r} is not a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} {value:g} must be positive")
    return value


# ============================================================================
# design thresholds
# ============================================================================

def design_release_ma(code):
    """2.8 r^k mA/ns rms, the ladder's release tap of code k."""
    return thr_ref.release_mv(_code(code)) / thr_ref.SENSITIVITY_MV


def design_assert_ma(code):
    """2.8 r^(k+3) mA/ns rms, three tap steps above the release."""
    return thr_ref.assert_mv(_code(code)) / thr_ref.SENSITIVITY_MV


# ============================================================================
# squarer law
# ============================================================================

@dataclass(frozen=True)
class Law:
    """Signal squarer's level at the comparator against the output difference.

    The squarer sees x = attenuation v and leaves gain x^2 (1 + bend x^2)
    across its filtered load, so bend is the law's deviation from a square
    per V^2 at the squarer's input.
    """

    attenuation: float          # V/V, squarer input per output difference
    gain:        float          # 1/V, comparator level per squarer input squared
    bend:        float = 0.0    # 1/V^2

    def __post_init__(self):
        _positive(self.attenuation, "attenuation")
        _positive(self.gain, "squarer gain")
        _finite(self.bend, "law bend")

    def level(self, output):
        """Comparator level in V for an output difference in V."""
        x = self.attenuation * _finite(output, "output")
        return self.gain * x ** 2 * (1 + self.bend * x ** 2)

    def deviation(self, output):
        """Share by which the law departs from gain x^2."""
        return self.bend * (self.attenuation * _finite(output, "output")) ** 2

    def output(self, level):
        """Output difference in V whose level is given, on the rising branch of the law."""
        ratio = _finite(level, "level") / self.gain
        if ratio < 0:
            raise ValueError(f"level {level:g} V lies below the squarer's zero")
        discriminant = 1 + 4 * self.bend * ratio
        if discriminant < 0:
            raise ValueError(f"level {level:g} V lies above the peak of the squarer's law")
        square = 2 * ratio / (1 + math.sqrt(discriminant))
        return math.sqrt(square) / self.attenuation


# ============================================================================
# comparator
# ============================================================================

@dataclass(frozen=True)
class Comparator:
    """Trip levels less the replica's, and the delays to the throttle pin.

    A filtered level that crosses replica + offset slowly trips the comparator,
    and throttle follows after the delay.
    """

    offset_assert:  float      # V
    offset_release: float      # V
    delay_assert:   float      # s
    delay_release:  float      # s

    def __post_init__(self):
        _finite(self.offset_assert, "assert offset")
        _finite(self.offset_release, "release offset")
        for name in ("delay_assert", "delay_release"):
            if _finite(getattr(self, name), name) < 0:
                raise ValueError(f"{name} {getattr(self, name):g} s must not be negative")


# ============================================================================
# loop
# ============================================================================

@dataclass(frozen=True)
class Loop:
    """One toggle of the loop; levels in V at the comparator, times in s."""

    period: float
    duty:   float               # share of the period with throttle high
    high:   float
    low:    float
    peak:   float
    valley: float


def toggle(tau, assert_level, release_level, full, half, delay_assert=0.0, delay_release=0.0, logic_delay=0.0):
    """Period and duty of the filtered level toggling between two activities.

    The level rises towards full while throttle is low and falls towards half
    while it is high. Throttle rises delay_assert after the level crosses the
    assert level and the logic halves logic_delay later, so the level peaks
    above the assert level. The release mirrors it.
    """
    tau = _positive(tau, "tau")
    assert_level = _finite(assert_level, "assert level")
    release_level = _finite(release_level, "release level")
    full, half = _finite(full, "full level"), _finite(half, "half level")
    delays = [_finite(value, name) for value, name in ((delay_assert, "assert delay"),
                                                       (delay_release, "release delay"),
                                                       (logic_delay, "logic delay"))]
    if any(value < 0 for value in delays):
        raise ValueError("delays must not be negative")
    delay_assert, delay_release, logic_delay = delays
    if not release_level < assert_level:
        raise ValueError(f"release level {release_level:g} V is not below the assert level {assert_level:g} V")
    if not half < full:
        raise ValueError(f"half level {half:g} V is not below the full level {full:g} V")
    if not full > assert_level:
        raise NoToggle("throttle stays low: full activity never reaches the assert level")
    if not half < release_level:
        raise NoToggle("throttle stays high: half activity never falls to the release level")

    peak = full - (full - assert_level) * math.exp(-(delay_assert + logic_delay) / tau)
    fall = tau * math.log((peak - half) / (release_level - half))
    valley = half + (release_level - half) * math.exp(-(delay_release + logic_delay) / tau)
    rise = tau * math.log((full - valley) / (full - assert_level))

    high = logic_delay + fall + delay_release
    low = logic_delay + rise + delay_assert
    return Loop(period=high + low, duty=high / (high + low), high=high, low=low, peak=peak, valley=valley)


# ============================================================================
# throttle
# ============================================================================

@dataclass(frozen=True)
class Throttle:
    """The throttle path at one corner, from block runs.

    The replica levels are the replica squarer's output at the comparator for
    each code, with the ladder at its assert and at its release current.
    """

    law:             Law
    tau:             float      # s, the signal filter's time constant
    replica_assert:  tuple      # V by code
    replica_release: tuple      # V by code
    comparator:      Comparator
    sensitivity:     float = TARGET     # mV per mA/ns

    def __post_init__(self):
        _positive(self.tau, "tau")
        _positive(self.sensitivity, "sensitivity")
        if len(self.replica_assert) != CODES or len(self.replica_release) != CODES:
            raise ValueError(f"the replica needs {CODES} codes a state, got "
                             f"{len(self.replica_assert)} and {len(self.replica_release)}")
        for code, (high, low) in enumerate(zip(self.replica_assert, self.replica_release)):
            if not _finite(low, f"release level of code {code}") < _finite(high, f"assert level of code {code}"):
                raise ValueError(f"code {code}: release level {low:g} V is not below the assert level {high:g} V")

    # ---------------------------------------------------------------- thresholds
    def assert_level(self, code):
        return self.replica_assert[_code(code)] + self.comparator.offset_assert

    def release_level(self, code):
        return self.replica_release[_code(code)] + self.comparator.offset_release

    def assert_mv(self, code):
        """Assert threshold as output rms in mV."""
        return self.law.output(self.assert_level(code)) * 1e3

    def release_mv(self, code):
        return self.law.output(self.release_level(code)) * 1e3

    def assert_ma(self, code):
        """Assert threshold as di/dt rms in mA/ns."""
        return self.assert_mv(code) / self.sensitivity

    def release_ma(self, code):
        return self.release_mv(code) / self.sensitivity

    # ---------------------------------------------------------------- activity
    def level(self, rms_ma):
        """Comparator level of a square di/dt of this rms in mA/ns."""
        return self.law.level(_finite(rms_ma, "rms di/dt") * self.sensitivity * 1e-3)

    def levels(self, full_ma, ratio=HALF_ACTIVITY):
        """(full, half) levels, the half activity's di/dt being full_ma / ratio."""
        ratio = _finite(ratio, "activity ratio")
        if ratio <= 1:
            raise ValueError(f"activity ratio {ratio:g} must exceed 1")
        return self.level(full_ma), self.level(full_ma / ratio)

    # ---------------------------------------------------------------- predictions
    def assert_delay(self, code, rms_ma):
        """Time from a step out of quiet to rms_ma until throttle rises.

        The filter starts from the zero-signal level, so it is
        tau ln(S/(S - T)) plus the comparator's delay.
        """
        full, threshold = self.level(rms_ma), self.assert_level(code)
        if threshold <= 0:
            raise NoToggle(f"code {code} asserts with the rail quiet")
        if full <= threshold:
            raise NoToggle(f"{rms_ma:g} mA/ns rms never reaches the assert level of code {code}")
        return self.tau * math.log(full / (full - threshold)) + self.comparator.delay_assert

    def loop(self, code, full_ma, ratio=HALF_ACTIVITY, logic_delay=0.0, full_level=None):
        """Loop with the logic at full_ma, halved by ratio while throttle is high.

        full_level, when given, replaces the full activity's level, and the half
        level keeps the law's ratio of the two.
        """
        full, half = self.levels(full_ma, ratio)
        if full_level is not None:
            half *= _finite(full_level, "full level") / full
            full = full_level
        comparator = self.comparator
        return toggle(self.tau, self.assert_level(code), self.release_level(code), full, half,
                      comparator.delay_assert, comparator.delay_release, logic_delay)

    def threshold_errors(self):
        """{(code, 'assert' or 'release'): % from the design threshold}."""
        errors = {}
        for code in range(CODES):
            errors[code, "assert"] = 100 * (self.assert_ma(code) / design_assert_ma(code) - 1)
            errors[code, "release"] = 100 * (self.release_ma(code) / design_release_ma(code) - 1)
        return errors


def worst_error(errors):
    """(key, value) of the error farthest from zero."""
    if not errors:
        raise ValueError("no errors to choose from")
    for key, value in errors.items():
        _finite(value, f"error of {key}")
    return max(errors.items(), key=lambda item: abs(item[1]))


# ============================================================================
# records
# ============================================================================

def to_record(throttle):
    law, comparator = throttle.law, throttle.comparator
    return {"law": {"attenuation": law.attenuation, "gain": law.gain, "bend": law.bend},
            "tau": throttle.tau,
            "replica_assert": list(throttle.replica_assert),
            "replica_release": list(throttle.replica_release),
            "comparator": {"offset_assert": comparator.offset_assert,
                           "offset_release": comparator.offset_release,
                           "delay_assert": comparator.delay_assert,
                           "delay_release": comparator.delay_release},
            "sensitivity": throttle.sensitivity}


def from_record(record):
    try:
        law, comparator = record["law"], record["comparator"]
        return Throttle(Law(law["attenuation"], law["gain"], law["bend"]),
                        record["tau"],
                        tuple(record["replica_assert"]), tuple(record["replica_release"]),
                        Comparator(comparator["offset_assert"], comparator["offset_release"],
                                   comparator["delay_assert"], comparator["delay_release"]),
                        record["sensitivity"])
    except (KeyError, TypeError) as error:
        raise ValueError(f"the throttle record lacks {error}") from None
