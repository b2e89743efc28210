# ============================================================================
# test_throttle_enable.py  --  readers of the throttle_enable bench
# ============================================================================

import numpy as np
import pytest

from witsense import throttle_enable
from witsense.throttle_enable import EnableTimes, Record, ThrottleEnableError

TIMES = EnableTimes()
VDD = 1.2


def record(time, outp=None, outn=None, ready=None, throttle=None):
    zeros = np.zeros_like(time)
    return Record(time, zeros + 0.6 if outp is None else outp, zeros + 0.6 if outn is None else outn,
                  zeros if ready is None else ready, zeros if throttle is None else throttle)


def step(time, at, high=VDD):
    return np.where(time >= at, high, 0.0)


# ---------------------------------------------------------------- disturbance
def test_disturbance_reads_a_known_bump_on_either_output():
    time = np.linspace(0, TIMES.stop, 3601)
    sine = 0.08 * np.sin(2 * np.pi * 10e6 * time)
    bump = 2e-3 * np.exp(-((time - 300e-9) / 20e-9) ** 2)
    held = record(time, 0.6 + sine / 2, 0.6 - sine / 2)
    enabled = record(time, 0.6 + sine / 2 + bump, 0.6 - sine / 2)
    dm, cm = throttle_enable.disturbance(enabled, held, TIMES)
    assert dm == pytest.approx(2e-3, rel=1e-3)
    assert cm == pytest.approx(1e-3, rel=1e-3)


def test_disturbance_ignores_what_comes_before_the_enable():
    time = np.linspace(0, TIMES.stop, 3601)
    held = record(time)
    enabled = record(time, outp=0.6 + 5e-3 * (time < TIMES.rise * 0.9))
    dm, cm = throttle_enable.disturbance(enabled, held, TIMES)
    assert dm == pytest.approx(0, abs=1e-12)
    assert cm == pytest.approx(0, abs=1e-12)


def test_disturbance_interpolates_the_held_run_onto_the_enabled_one():
    fine = np.linspace(0, TIMES.stop, 7201)
    coarse = np.linspace(0, TIMES.stop, 1801)
    held = record(coarse, 0.6 + 0.04 * np.sin(2 * np.pi * 1e6 * coarse))
    enabled = record(fine, 0.6 + 0.04 * np.sin(2 * np.pi * 1e6 * fine))
    dm, _ = throttle_enable.disturbance(enabled, held, TIMES)
    assert dm < 1e-5


def test_disturbance_fails_when_the_held_run_is_short():
    time = np.linspace(0, TIMES.stop, 101)
    with pytest.raises(ThrottleEnableError, match="held run ends"):
        throttle_enable.disturbance(record(time), record(time[:50]), TIMES)


# ---------------------------------------------------------------- ready and throttle
def test_ready_delay_from_the_enable_edge():
    time = np.linspace(0, TIMES.stop, 18001)
    ready = step(time, TIMES.rise + 500e-9) - step(time, TIMES.fall + 20e-9)
    assert throttle_enable.ready_delay(record(time, ready=ready), VDD, TIMES) == pytest.approx(500e-9, abs=0.2e-9)


def test_ready_delay_fails_when_ready_is_early_or_never_rises():
    time = np.linspace(0, TIMES.stop, 1801)
    with pytest.raises(ThrottleEnableError, match="still low"):
        throttle_enable.ready_delay(record(time, ready=step(time, 0.0)), VDD, TIMES)
    with pytest.raises(ThrottleEnableError, match="never rises"):
        throttle_enable.ready_delay(record(time), VDD, TIMES)


def test_assert_delay_counts_from_ready():
    time = np.linspace(0, TIMES.assert_stop, 14001)
    ready = step(time, TIMES.rise + 400e-9)
    throttle = step(time, TIMES.rise + 460e-9)
    ready_s, after = throttle_enable.assert_delay(record(time, ready=ready, throttle=throttle), VDD, TIMES)
    assert ready_s == pytest.approx(400e-9, abs=0.2e-9)
    assert after == pytest.approx(60e-9, abs=0.2e-9)


def test_assert_delay_fails_when_throttle_leads_ready_or_never_rises():
    time = np.linspace(0, TIMES.assert_stop, 14001)
    ready = step(time, TIMES.rise + 400e-9)
    with pytest.raises(ThrottleEnableError, match="before ready"):
        throttle_enable.assert_delay(record(time, ready=ready, throttle=step(time, TIMES.rise + 100e-9)), VDD, TIMES)
    with pytest.raises(ThrottleEnableError, match="never asserts"):
        throttle_enable.assert_delay(record(time, ready=ready), VDD, TIMES)


def test_check_disabled_catches_a_pin_left_high():
    time = np.linspace(0, TIMES.stop, 1801)
    ready = step(time, TIMES.rise + 500e-9) - step(time, TIMES.fall + 10e-9)
    throttle_enable.check_disabled(record(time, ready=ready), record(time), VDD, TIMES)
    with pytest.raises(ThrottleEnableError, match="still high"):
        throttle_enable.check_disabled(record(time, ready=step(time, TIMES.rise + 500e-9)), record(time), VDD, TIMES)
    with pytest.raises(ThrottleEnableError, match="held low"):
        throttle_enable.check_disabled(record(time, ready=ready), record(time, throttle=step(time, 1e-6)), VDD, TIMES)


# ---------------------------------------------------------------- stimuli
def test_square_starts_quiet_and_alternates():
    line = throttle_enable.square_didt(20.0, 200e-9, TIMES)[0]
    values = [float(field) for field in line[line.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[:2] == [0.0, 0.0]
    assert levels[2] == 20.0
    assert set(levels[2:]) == {20.0, -20.0}
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))


def test_assert_swing_is_twice_the_code_level():
    assert throttle_enable.assert_swing(8) == pytest.approx(2 * 32.0 * 1.127 ** 8 / 8.0, rel=0.01)


# ---------------------------------------------------------------- quiet rail
def test_quiet_high_sums_every_pulse_after_the_enable():
    time = np.linspace(0, TIMES.quiet_stop, 16001)
    ready = step(time, TIMES.rise + 600e-9)
    throttle = (step(time, TIMES.rise + 600e-9) - step(time, TIMES.rise + 610e-9)
                + step(time, TIMES.rise + 1000e-9) - step(time, TIMES.rise + 1020e-9))
    ready_s, high = throttle_enable.quiet_high(record(time, ready=ready, throttle=throttle), VDD, TIMES)
    assert ready_s == pytest.approx(600e-9, abs=0.2e-9)
    assert high == pytest.approx(30e-9, abs=0.2e-9)


def test_quiet_high_is_zero_on_a_quiet_path_and_fails_on_an_early_throttle():
    time = np.linspace(0, TIMES.quiet_stop, 1601)
    ready = step(time, TIMES.rise + 600e-9)
    assert throttle_enable.quiet_high(record(time, ready=ready), VDD, TIMES)[1] == 0
    with pytest.raises(ThrottleEnableError, match="still low"):
        throttle_enable.quiet_high(record(time, ready=ready, throttle=step(time, 50e-9)), VDD, TIMES)
