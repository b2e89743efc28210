# ============================================================================
# test_throttle_trim.py  --  zero trim procedure and throttle_trip readers
# ============================================================================

import numpy as np
import pytest

from witsense import throttle_trim, throttle_trip
from witsense import thr_ref_netlist as ladder


# ---------------------------------------------------------------- zero trim
def flips_for(zero, tap_codes, codes=(0, 8, 4)):
    """Flip codes of a part whose zero sits at zero and whose code 0 tap is tap_codes."""
    return {code: zero - tap_codes * throttle_trim.mean_square_ratio(0, code) for code in codes}


def test_zero_code_extrapolates_to_the_zero_tap():
    flips = flips_for(130.0, 8.0)
    value, tap_codes = throttle_trim.zero_code(flips)
    assert value == pytest.approx(130.0)
    assert tap_codes == pytest.approx(8.0)


def test_zero_code_rejects_flips_that_do_not_fall_with_the_tap():
    flips = flips_for(130.0, 8.0)
    swapped = {0: flips[8], 8: flips[0]}
    with pytest.raises(throttle_trim.ZeroTrimError, match="do not fall"):
        throttle_trim.zero_code(swapped)


def test_zero_trim_rounds_to_the_nearest_code():
    flips = {code: round(value) for code, value in flips_for(100.4, 9.0).items()}
    result = throttle_trim.zero_trim(lambda code: flips[code])
    assert result.code in (100, 101)
    assert set(result.flips) == {0, 8}


def test_zero_trim_falls_back_when_code_8_never_flips():
    flips = {code: round(value) for code, value in flips_for(40.0, 8.0).items()}
    result = throttle_trim.zero_trim(lambda code: None if code == 8 else flips[code])
    assert set(result.flips) == {0, 4}
    assert abs(result.code - 40) <= 1


def test_zero_trim_fails_when_code_0_never_flips():
    with pytest.raises(throttle_trim.ZeroTrimError, match="low end"):
        throttle_trim.zero_trim(lambda code: None)


def test_zero_trim_fails_beyond_the_top_code():
    flips = flips_for(300.0, 8.0)
    flips = {code: min(255, round(value)) for code, value in flips.items()}
    flips[0] = 250
    flips[8] = 210
    with pytest.raises(throttle_trim.ZeroTrimError, match="outside"):
        throttle_trim.zero_trim(lambda code: flips[code])


@pytest.mark.parametrize("low, high, message", [(False, False, "no assert at thr_code 5"),
                                                (True, True, "an assert at thr_code 11"),
                                                (False, True, "no assert at thr_code 5")])
def test_threshold_check_names_the_failing_code(low, high, message):
    with pytest.raises(throttle_trim.ZeroTrimError, match=message):
        throttle_trim.threshold_check(lambda code, didt: low if code == 5 else high)


def test_threshold_check_passes_a_good_part():
    throttle_trim.threshold_check(lambda code, didt: code == 5)


# ---------------------------------------------------------------- waveform readers
def test_sweep_code_reads_the_code_at_the_first_rise():
    schedule = throttle_trip.search_schedule(list(range(255, -1, -1)))
    start, step = schedule[1][0], throttle_trip.CODE_S
    time = np.linspace(0, start + 256 * step, 40001)
    throttle = np.where(time > start + 10.5 * step, 1.2, 0.0)
    assert throttle_trip.sweep_code(time, throttle, 1.2, schedule) == 245


def test_sweep_code_follows_a_coarse_schedule():
    codes = list(range(255, -1, -16))
    schedule = throttle_trip.search_schedule(codes)
    time = np.linspace(0, schedule[-1][0] + throttle_trip.CODE_S, 8001)
    throttle = np.where(time > schedule[5][0] + 5e-9, 1.2, 0.0)
    assert throttle_trip.sweep_code(time, throttle, 1.2, schedule) == codes[4]


def test_sweep_code_is_none_without_a_rise_and_fails_when_high_at_the_top():
    schedule = throttle_trip.search_schedule(list(range(255, -1, -1)))
    time = np.linspace(0, 12e-6, 1001)
    assert throttle_trip.sweep_code(time, np.zeros_like(time), 1.2, schedule) is None
    with pytest.raises(throttle_trip.ThrottleTripError, match="top of the sweep"):
        throttle_trip.sweep_code(time, np.full_like(time, 1.2), 1.2, schedule)


def test_ramp_levels_read_assert_and_release_in_order():
    time = np.linspace(0, 10, 10001)
    diff = np.interp(time, [0, 2, 6, 10], [0, 0, 0.1, 0])
    throttle = np.where((diff > 0.05) & (time < 6) | (diff > 0.03) & (time >= 6), 1.2, 0.0)
    assert_mv, release_mv, quiet = throttle_trip.ramp_levels(time, diff, throttle, 1.2, 2.0)
    assert assert_mv == pytest.approx(50, abs=0.1)
    assert release_mv == pytest.approx(30, abs=0.1)
    assert quiet == 0


def test_ramp_levels_count_a_quiet_assert():
    time = np.linspace(0, 10, 10001)
    throttle = np.where((time > 0.5) & (time < 0.7), 1.2, 0.0)
    _, _, quiet = throttle_trip.ramp_levels(time, np.zeros_like(time), throttle, 1.2, 2.0)
    assert quiet == 1


def test_figures_count_a_missing_assert_as_a_miss():
    zero = throttle_trim.ZeroTrim(128, {0: 120, 8: 74}, 8.0)
    nominal = ladder.assert_mv(0)
    ramps = [(throttle_trip.Ramp(0, None, None, 0), 1.6 * nominal)]
    values = throttle_trip.figures(zero, ramps)
    assert values["assert_error_pct"] == pytest.approx(60)
    assert values["release_error_pct"] == pytest.approx(100)


def test_figures_take_the_worst_code_in_either_order():
    zero = throttle_trim.ZeroTrim(128, {0: 120, 8: 74}, 8.0)
    good = (throttle_trip.Ramp(0, ladder.assert_mv(0), ladder.assert_mv(0) / throttle_trip.RATIO, 0), 0)
    bad = (throttle_trip.Ramp(8, 1.1 * ladder.assert_mv(8), 1.1 * ladder.assert_mv(8) / throttle_trip.RATIO, 0), 0)
    for ramps in ([good, bad], [bad, good]):
        values = throttle_trip.figures(zero, ramps)
        assert values["assert_error_pct"] == pytest.approx(10)
        assert values["release_error_pct"] == pytest.approx(0, abs=1e-9)


def test_figures_give_the_hot_ramps_apart():
    zero = throttle_trim.ZeroTrim(128, {0: 120, 8: 74}, 8.0)
    good = (throttle_trip.Ramp(0, ladder.assert_mv(0), ladder.assert_mv(0) / throttle_trip.RATIO, 0), 0)
    hot = (throttle_trip.Ramp(0, 0.8 * ladder.assert_mv(0), 0.8 * ladder.assert_mv(0) / throttle_trip.RATIO, 1), 0)
    values = throttle_trip.figures(zero, [good], [hot])
    assert values["assert_error_pct"] == pytest.approx(0, abs=1e-9)
    assert values["assert_hot_error_pct"] == pytest.approx(20)
    assert values["quiet_asserts"] == 0 and values["quiet_hot_asserts"] == 1
    assert values["assert_code0_hot_ma_per_ns"] == pytest.approx(0.8 * ladder.assert_mv(0) / 8.0)
    swapped = throttle_trip.figures(zero, [hot], [good])
    assert swapped["assert_error_pct"] == pytest.approx(20) and swapped["assert_hot_error_pct"] == pytest.approx(0, abs=1e-9)
    assert "assert_hot_error_pct" not in throttle_trip.figures(zero, [good])
