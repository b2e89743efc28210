# ============================================================================
# test_throttle_model.py  --  throttle model on closed-form cases
# ============================================================================

import math

import pytest

from witsense import throttle_model as tm

TAU = 200e-9


# ---------------------------------------------------------------- hand throttle
# Attenuation 0.5 and gain 2 with no bend turn an output of v into 2 (v/2)^2,
# so at 8.0 mV per mA/ns a di/dt of d mA/ns rms gives 3.2e-5 d^2 V. The replica
# levels of code k are 4 mV x 1.2^k at the assert current and half of that at
# the release current.
def hand_throttle(offsets=(0.0, 0.0), delays=(0.0, 0.0), bend=0.0):
    law = tm.Law(0.5, 2.0, bend)
    high = tuple(0.004 * 1.2 ** code for code in range(tm.CODES))
    low = tuple(level / 2 for level in high)
    return tm.Throttle(law, TAU, high, low, tm.Comparator(*offsets, *delays))


FULL_MA = math.sqrt(0.006 / 3.2e-5)        # full level 6 mV, half level 1.5 mV


# ---------------------------------------------------------------- design thresholds
def test_design_thresholds_of_the_ladder():
    assert tm.design_release_ma(0) == pytest.approx(2.8)
    assert tm.design_assert_ma(0) == pytest.approx(4.0056, abs=1e-4)
    assert tm.design_release_ma(8) == pytest.approx(7.2753, abs=1e-4)
    assert tm.design_assert_ma(8) == pytest.approx(10.4078, abs=1e-4)
    assert tm.design_assert_ma(15) == pytest.approx(24.0)
    for bad in (-1, 16, 3.0, True, None):
        with pytest.raises(ValueError):
            tm.design_assert_ma(bad)


# ---------------------------------------------------------------- law
def test_law_level_and_inverse():
    law = tm.Law(0.5, 2.0)
    assert law.level(0.2) == pytest.approx(0.02)
    assert law.level(-0.2) == pytest.approx(0.02)
    assert law.output(0.02) == pytest.approx(0.2)
    assert law.output(0.0) == 0.0

    bent = tm.Law(0.5, 2.0, -1.0)
    assert bent.level(0.2) == pytest.approx(0.0198)
    assert bent.deviation(0.2) == pytest.approx(-0.01)
    assert bent.output(0.0198) == pytest.approx(0.2)
    assert tm.Law(0.5, 2.0, 1.0).output(tm.Law(0.5, 2.0, 1.0).level(0.3)) == pytest.approx(0.3)


def test_law_refuses_levels_it_cannot_reach():
    with pytest.raises(ValueError):
        tm.Law(0.5, 2.0).output(-1e-3)
    with pytest.raises(ValueError):
        tm.Law(0.5, 2.0, -1.0).output(1.0)      # the bent law peaks at 0.125 V
    with pytest.raises(ValueError):
        tm.Law(0.5, 2.0).level(float("nan"))


@pytest.mark.parametrize("values", [(0.0, 2.0, 0.0), (0.5, -2.0, 0.0), (0.5, 2.0, float("inf")),
                                    ("half", 2.0, 0.0), (None, 2.0, 0.0)])
def test_garbled_law_fails(values):
    with pytest.raises(ValueError):
        tm.Law(*values)


# ---------------------------------------------------------------- thresholds
def test_thresholds_from_replica_and_offset():
    throttle = hand_throttle()
    # 4 mV = 2 (v/2)^2 at v = 89.44 mV, 11.18 mA/ns
    assert throttle.assert_mv(0) == pytest.approx(89.443, abs=1e-3)
    assert throttle.assert_ma(0) == pytest.approx(11.180, abs=1e-3)
    assert throttle.release_mv(0) == pytest.approx(63.246, abs=1e-3)

    # the offset adds to the replica's level, so a positive one raises the threshold
    raised = hand_throttle(offsets=(0.5e-3, -0.5e-3))
    assert raised.assert_mv(0) == pytest.approx(94.868, abs=1e-3)
    assert raised.release_mv(0) == pytest.approx(54.772, abs=1e-3)


def test_thresholds_at_the_design_replica():
    law = tm.Law(0.556, 2.8, -1.5)
    high = tuple(law.level(tm.design_assert_ma(code) * 8e-3) for code in range(tm.CODES))
    low = tuple(law.level(tm.design_release_ma(code) * 8e-3) for code in range(tm.CODES))
    throttle = tm.Throttle(law, TAU, high, low, tm.Comparator(0.0, 0.0, 0.0, 0.0))
    for code in (0, 8, 15):
        assert throttle.assert_ma(code) == pytest.approx(tm.design_assert_ma(code), rel=1e-9)
        assert throttle.release_ma(code) == pytest.approx(tm.design_release_ma(code), rel=1e-9)
    assert abs(tm.worst_error(throttle.threshold_errors())[1]) < 1e-6


def test_worst_error_in_both_orders():
    assert tm.worst_error({(3, "assert"): 5.0, (9, "release"): -7.0}) == ((9, "release"), -7.0)
    assert tm.worst_error({(3, "assert"): -7.0, (9, "release"): 5.0}) == ((3, "assert"), -7.0)
    with pytest.raises(ValueError):
        tm.worst_error({})
    with pytest.raises(ValueError):
        tm.worst_error({(3, "assert"): float("nan")})


# ---------------------------------------------------------------- assert delay
def test_assert_delay_at_twice_the_threshold():
    throttle = hand_throttle(delays=(10e-9, 40e-9))
    twice = 2 * throttle.assert_ma(4)
    # mean square four times the threshold: tau ln(4/3) = 57.54 ns, plus 10 ns
    assert throttle.assert_delay(4, twice) == pytest.approx(67.536e-9, abs=1e-12)


def test_assert_delay_needs_a_level_above_the_threshold():
    throttle = hand_throttle()
    with pytest.raises(tm.NoToggle):
        throttle.assert_delay(4, throttle.assert_ma(4))
    with pytest.raises(tm.NoToggle):
        hand_throttle(offsets=(-0.005, 0.0)).assert_delay(0, 20.0)


# ---------------------------------------------------------------- loop
def test_loop_without_delays():
    # full 6, half 1.5, assert 4, release 2 mV: falls for tau ln 5, rises for tau ln 2
    loop = hand_throttle().loop(0, FULL_MA)
    assert loop.period == pytest.approx(TAU * math.log(10), rel=1e-9)
    assert loop.duty == pytest.approx(math.log(5) / math.log(10), rel=1e-9)
    assert loop.peak == pytest.approx(0.004)
    assert loop.valley == pytest.approx(0.002)


def simulated(tau, assert_level, release_level, full, half, delay_assert, delay_release, logic_delay):
    """Period and duty from stepping the filter and comparator in 20 ps steps."""
    step, level, high, activity = 20e-12, 0.0, False, []
    pending, edges = [], []
    for index in range(int(4e-6 / step)):
        time = index * step
        wanted = level > assert_level if not high else not level < release_level
        if wanted != high and not any(entry[1] == wanted for entry in pending):
            pending.append((time + (delay_assert if wanted else delay_release), wanted))
        while pending and pending[0][0] <= time:
            high = pending.pop(0)[1]
            edges.append((time, high))
            activity.append((time + logic_delay, high))
        halved = [state for start, state in activity if start <= time]
        target = half if halved and halved[-1] else full
        level += (target - level) * step / tau
    rises = [time for time, state in edges if state]
    falls = [time for time, state in edges if not state]
    period = rises[2] - rises[1]
    high_time = min(fall for fall in falls if fall > rises[1]) - rises[1]
    return period, high_time / period


@pytest.mark.parametrize("delays", [(10e-9, 40e-9), (40e-9, 10e-9)])
def test_loop_with_delays_against_a_stepped_loop(delays):
    logic = 2e-9
    loop = hand_throttle(delays=delays).loop(0, FULL_MA, logic_delay=logic)
    period, duty = simulated(TAU, 0.004, 0.002, 0.006, 0.0015, *delays, logic)
    assert loop.period == pytest.approx(period, rel=2e-3)
    assert loop.duty == pytest.approx(duty, rel=2e-3)


def test_loop_delays_are_not_interchangeable():
    first = hand_throttle(delays=(10e-9, 40e-9)).loop(0, FULL_MA)
    second = hand_throttle(delays=(40e-9, 10e-9)).loop(0, FULL_MA)
    assert first.period == pytest.approx(second.period, rel=0.05)
    assert first.duty > second.duty + 0.02


def test_loop_full_level_keeps_the_activity_ratio():
    throttle = hand_throttle()
    assert throttle.levels(FULL_MA) == pytest.approx((0.006, 0.0015))
    loop = throttle.loop(0, FULL_MA, full_level=0.0055)
    # half 1.375: falls for tau ln(2.625/0.625), rises for tau ln(3.5/1.5)
    assert loop.period == pytest.approx(TAU * (math.log(2.625 / 0.625) + math.log(3.5 / 1.5)), rel=1e-9)


def test_loop_that_does_not_toggle():
    throttle = hand_throttle()
    with pytest.raises(tm.NoToggle, match="stays low"):
        throttle.loop(0, 0.9 * math.sqrt(0.004 / 3.2e-5))
    with pytest.raises(tm.NoToggle, match="stays high"):
        throttle.loop(0, FULL_MA, ratio=1.5)
    with pytest.raises(ValueError):
        throttle.loop(0, FULL_MA, ratio=1.0)
    with pytest.raises(ValueError):
        tm.toggle(TAU, 0.002, 0.004, 0.006, 0.0015)
    with pytest.raises(ValueError):
        tm.toggle(TAU, 0.004, 0.002, 0.006, 0.0015, delay_assert=-1e-9)


# ---------------------------------------------------------------- parameters and records
def test_garbled_throttle_fails():
    law = tm.Law(0.5, 2.0)
    high = tuple(0.004 * 1.2 ** code for code in range(tm.CODES))
    low = tuple(level / 2 for level in high)
    comparator = tm.Comparator(0.0, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        tm.Throttle(law, TAU, high[:-1], low, comparator)
    with pytest.raises(ValueError):
        tm.Throttle(law, TAU, low, high, comparator)
    with pytest.raises(ValueError):
        tm.Throttle(law, float("nan"), high, low, comparator)
    with pytest.raises(ValueError):
        tm.Throttle(law, TAU, high, (float("nan"),) + low[1:], comparator)
    with pytest.raises(ValueError):
        tm.Comparator(0.0, 0.0, -1e-9, 0.0)
    with pytest.raises(ValueError):
        hand_throttle().assert_ma(16)


def test_record_round_trip():
    throttle = hand_throttle(offsets=(-0.5e-3, -0.4e-3), delays=(20e-9, 30e-9), bend=-1.5)
    assert tm.from_record(tm.to_record(throttle)) == throttle
    record = tm.to_record(throttle)
    del record["comparator"]["delay_release"]
    with pytest.raises(ValueError):
        tm.from_record(record)
