# ============================================================================
# test_throttle_bench.py  --  throttle block-run measurements on known records
# ============================================================================

import math

import numpy as np
import pytest

from witsense import throttle_bench as tb
from witsense import throttle_model as tm

VDD = 1.2


# ---------------------------------------------------------------- law
def law_record(attenuation=0.55, gain=2.8, bend=-1.5, pedestal=1e-5, span=0.3):
    output = np.linspace(-span, span, 121)
    squarer_input = attenuation * output
    return output, squarer_input, pedestal + gain * squarer_input ** 2 * (1 + bend * squarer_input ** 2)


def test_law_of_a_known_squarer():
    law, pedestal = tb.fit_law(*law_record())
    assert law.attenuation == pytest.approx(0.55, rel=1e-9)
    assert law.gain == pytest.approx(2.8, rel=1e-6)
    assert law.bend == pytest.approx(-1.5, rel=1e-5)
    assert pedestal == pytest.approx(1e-5, abs=1e-10)


def test_law_deviation_in_both_orders():
    output, squarer_input, level = law_record(bend=0.0, pedestal=0.0)
    # 5 % low on the positive side, 3 % low on the negative side
    skewed = level * np.where(output > 0, 0.95, 0.97)
    law = tm.Law(0.55, 2.8)
    assert tb.square_deviation_pct(output, skewed, law, 0.0) == pytest.approx(5.0)
    assert tb.square_deviation_pct(-output, skewed, law, 0.0) == pytest.approx(5.0)
    assert tb.square_deviation_pct(output[::-1], skewed[::-1], law, 0.0) == pytest.approx(5.0)
    with pytest.raises(tb.ThrottleError):
        tb.square_deviation_pct(output[output > 0], skewed[output > 0], law, 0.0)


def test_law_of_the_bent_squarer_departs_by_its_bend():
    output, squarer_input, level = law_record()
    law, pedestal = tb.fit_law(output, squarer_input, level)
    # bend x^2 at 300 mV: 1.5 x 0.165^2
    assert tb.square_deviation_pct(output, level, law, pedestal) == pytest.approx(4.084, abs=1e-3)


@pytest.mark.parametrize("garble", ["short", "nan", "narrow", "falling", "odd"])
def test_garbled_law_fails(garble):
    output, squarer_input, level = law_record()
    if garble == "short":
        output, squarer_input, level = output[::10], squarer_input[::10], level[::10]
    elif garble == "nan":
        level = level.copy()
        level[40] = np.nan
    elif garble == "narrow":
        output, squarer_input, level = output[20:-20], squarer_input[20:-20], level[20:-20]
    elif garble == "falling":
        squarer_input = -squarer_input
    elif garble == "odd":
        level = 0.05 * squarer_input
    with pytest.raises(tb.ThrottleError):
        tb.fit_law(output, squarer_input, level)


# ---------------------------------------------------------------- replica
def replica_log(codes=range(16), comp=(1e-7, 1.19)):
    lines = []
    for code in codes:
        lines += [f"code = {code}", f"rep_assert = {1e-3 * (code + 2):.10e}",
                  f"rep_release = {0.5e-3 * (code + 2):.10e}", "tap_assert = 1.0e-02",
                  f"comp_assert = {comp[0]:.10e}", f"comp_release = {comp[1]:.10e}"]
    return "\n".join(lines) + "\n"


def test_replica_levels():
    high, low = tb.replica_levels(replica_log(), VDD)
    assert high[0] == pytest.approx(2e-3) and high[15] == pytest.approx(17e-3)
    assert low[0] == pytest.approx(1e-3) and low[15] == pytest.approx(8.5e-3)


@pytest.mark.parametrize("log", [replica_log(range(15)), replica_log([1, 0] + list(range(2, 16))),
                                 replica_log(comp=(0.6, 1.19)), replica_log(comp=(1e-7, 0.6)),
                                 replica_log().replace("rep_release = 1", "rep_release = x")])
def test_garbled_replica_log_fails(log):
    with pytest.raises(tb.ThrottleError):
        tb.replica_levels(log, VDD)


# ---------------------------------------------------------------- waveforms
def test_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert tb.crossings(time, value, 0.25) == [(0.25, 1), (1.75, -1), (2.5, 1)]
    with pytest.raises(tb.ThrottleError):
        tb.crossings(time[::-1], value, 0.25)
    with pytest.raises(tb.ThrottleError):
        tb.crossings(time, value[:-1], 0.25)


def test_time_constant():
    time = np.linspace(0, 1e-6, 1001)
    value = 3e-3 - 2e-3 * np.exp(-time / 200e-9)
    assert tb.time_constant(time, value, (0.0, 1e-6)) == pytest.approx(200e-9, rel=1e-4)
    assert tb.time_constant(time, 1e-3 + 2e-3 * np.exp(-time / 50e-9), (0.0, 1e-6)) == pytest.approx(50e-9, rel=1e-4)
    with pytest.raises(tb.ThrottleError):
        tb.time_constant(time, 1e-3 * time / 1e-6, (0.0, 1e-6))
    with pytest.raises(tb.ThrottleError):
        tb.time_constant(time, value, (0.0, 1e-8))


def test_high_time_counts_a_pulse_cut_by_the_start_and_one_left_high():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(((time > 200e-9) & (time < 300e-9)) | (time > 900e-9), 1.2, 0.0)
    assert tb.high_time(time, value, 0.6, 100e-9) == pytest.approx(200e-9, abs=1e-9)
    assert tb.high_time(time, value, 0.6, 250e-9) == pytest.approx(150e-9, abs=1e-9)
    assert tb.high_time(time, np.zeros_like(time), 0.6, 0.0) == 0
    with pytest.raises(tb.ThrottleError, match="does not span"):
        tb.high_time(time, value, 0.6, 2e-6)


# ---------------------------------------------------------------- comparator trips
# Static level 5 mV, delay 30 ns. A fast ramp of 10 mV/us crosses it at 0.3 us and
# a slow one of 1 mV/us at 2.0 us, so the trips come at 0.33 and 2.03 us, at
# 5.3 and 5.03 mV.
def ramp_record():
    time = np.linspace(0, 3e-6, 30001)
    value = np.where(time < 1e-6, 5e-3 + 10e3 * (time - 0.3e-6), 5e-3 + 1e3 * (time - 2.0e-6))
    return time, value


def test_comparator_trip_in_both_orders():
    time, value = ramp_record()
    for trips in ((0.33e-6, 2.03e-6), (2.03e-6, 0.33e-6)):
        level, delay = tb.comparator_trip(time, value, trips, +1)
        assert level == pytest.approx(5e-3, abs=1e-9)
        assert delay == pytest.approx(30e-9, abs=1e-11)


def test_comparator_trip_falling():
    time, value = ramp_record()
    level, delay = tb.comparator_trip(time, -value, (0.33e-6, 2.03e-6), -1)
    assert level == pytest.approx(-5e-3, abs=1e-9)
    assert delay == pytest.approx(30e-9, abs=1e-11)


def test_comparator_trip_needs_two_slopes_of_one_direction():
    time, value = ramp_record()
    with pytest.raises(tb.ThrottleError):
        tb.comparator_trip(time, value, (0.33e-6, 0.34e-6), +1)
    with pytest.raises(tb.ThrottleError):
        tb.comparator_trip(time, value, (0.33e-6, 2.03e-6), -1)
    with pytest.raises(tb.ThrottleError):
        tb.comparator_trip(time, value, (0.33e-6,), +1)


# ---------------------------------------------------------------- step run
# The filter and a comparator with static levels 6 and 3 mV and delays 25 and
# 35 ns, in 0.5 ns steps: full 8, half 2, then a ramp from 2 to 9 mV and back.
# Throttle follows each crossing after its delay, with an edge one step wide.
TIMES = tb.StepTimes(quiet=20e-9, edge=1e-9, hold=800e-9, ramp=6e-6, settle=400e-9)
LEVELS = dict(assert_level=6e-3, release_level=3e-3, delay_assert=25e-9, delay_release=35e-9)


def step_record(tau=200e-9, times=TIMES, extra_edge=False):
    step = 0.5e-9
    (up, down), (_, rising), (_, falling), (_, end) = times.segments
    time = np.arange(0, end, step)
    target = np.interp(time, [0, up, up + times.edge, down, down + times.edge, rising, falling, falling + times.ramp],
                       [0, 0, 8e-3, 8e-3, 2e-3, 2e-3, 9e-3, 2e-3])
    level = np.zeros(time.size)
    for index in range(1, time.size):
        level[index] = target[index] + (level[index - 1] - target[index]) * math.exp(-step / tau)

    throttle, high, since = np.zeros(time.size), False, 0.0
    while True:
        wanted = LEVELS["release_level"] if high else LEVELS["assert_level"]
        later = [at for at, sign in tb.crossings(time, level, wanted) if at > since and sign == (-1 if high else 1)]
        if not later:
            break
        since = later[0] + LEVELS["delay_release" if high else "delay_assert"]
        edge = np.clip((time - since) / step + 0.5, 0, 1) * VDD
        throttle += -edge if high else edge
        high = not high
    if extra_edge:
        throttle[(time > 5e-9) & (time < 10e-9)] = VDD
    return time, level, throttle, np.full(time.size, VDD)


def test_step_result_of_a_known_path():
    result = tb.step_result(*step_record(), VDD, TIMES)
    assert result.tau == pytest.approx(200e-9, rel=1e-3)
    assert result.assert_level == pytest.approx(6e-3, rel=2e-3)
    assert result.release_level == pytest.approx(3e-3, rel=2e-3)
    assert result.assert_delay == pytest.approx(25e-9, abs=0.2e-9)
    assert result.release_delay == pytest.approx(35e-9, abs=0.2e-9)


def test_step_result_refuses_a_broken_record():
    time, level, throttle, ready = step_record()
    with pytest.raises(tb.ThrottleError, match="ready"):
        tb.step_result(time, level, throttle, np.where(time > 3e-6, 0.0, ready), VDD, TIMES)
    with pytest.raises(tb.ThrottleError, match="rise and fall"):
        tb.step_result(*step_record(extra_edge=True), VDD, TIMES)
    with pytest.raises(tb.ThrottleError, match="rise and fall"):
        tb.step_result(time, level, np.zeros(time.size), ready, VDD, TIMES)


# ---------------------------------------------------------------- stimulus and setting
def test_toggle_window():
    law = tm.Law(0.5, 2.0)
    # assert 4 mV and release 2 mV read 89.44 and 63.25 mV, 11.18 and 7.906 mA/ns
    assert tb.toggle_window(law, 4e-3, 2e-3, 8.0, 2.0) == pytest.approx(math.sqrt(11.1803 * 15.8114), rel=1e-4)
    with pytest.raises(tb.ThrottleError):
        tb.toggle_window(law, 4e-3, 0.9e-3, 8.0, 2.0)


def test_setting_needs_every_signoff_variable(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(tb.ThrottleError, match="SIGNOFF_NETLIST"):
        tb.setting("tt", tmp_path, lambda folder: folder / "cells.spice")


def test_setting_alone_writes_the_corner_header(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    header, netlist, folder, standalone = tb.setting("slow", tmp_path, lambda path: tb.cells_netlist(path, tb.PATH_CELLS))
    assert standalone and folder == tmp_path.resolve()
    assert "mos_ss" in header.read_text() and ".temp 100" in header.read_text()
    assert "witsense_comparator.spice" in netlist.read_text()


# ---------------------------------------------------------------- loop
# The filter rises out of quiet towards 8.66 mV with tau 203 ns from 5 ns, and
# throttle rises at 300 ns, falls at 650 ns and rises again at 900 ns.
def loop_record(edges=((300e-9, 1), (650e-9, -1), (900e-9, 1))):
    time = np.linspace(0, 1.1e-6, 4401)
    level = 8.66e-3 * (1 - np.exp(-np.clip(time - 5e-9, 0, None) / 203e-9))
    throttle = np.zeros(time.size)
    for at, sign in edges:
        throttle += sign * VDD * np.clip((time - at) / 0.25e-9 + 0.5, 0, 1)
    return time, level, throttle, np.full(time.size, VDD)


def test_loop_result_of_a_known_record():
    result = tb.loop_result(*loop_record(), VDD, 203e-9)
    assert result.period == pytest.approx(600e-9, abs=1e-12)
    assert result.duty == pytest.approx(350 / 600, rel=1e-6)
    assert result.full_level == pytest.approx(8.66e-3, rel=1e-6)


def test_full_level_with_a_start_above_zero():
    time = np.linspace(0, 400e-9, 401)
    level = 1e-3 * np.exp(-time / 200e-9) + 6e-3 * (1 - np.exp(-time / 200e-9))
    assert tb.full_level(time, level, 200e-9, (0.0, 400e-9)) == pytest.approx(6e-3, rel=1e-9)
    with pytest.raises(tb.ThrottleError):
        tb.full_level(time, level, 200e-9, (0.0, 10e-9))


@pytest.mark.parametrize("edges", [((300e-9, 1), (650e-9, -1)), ((300e-9, -1), (650e-9, 1), (900e-9, -1)), ()])
def test_loop_result_needs_rise_fall_rise(edges):
    time, level, throttle, ready = loop_record(edges)
    if edges and edges[0][1] < 0:
        throttle += VDD
    with pytest.raises(tb.ThrottleError):
        tb.loop_result(time, level, throttle, ready, VDD, 203e-9)


def test_loop_result_needs_ready():
    time, level, throttle, ready = loop_record()
    with pytest.raises(tb.ThrottleError, match="ready"):
        tb.loop_result(time, level, throttle, np.where(time > 500e-9, 0.3, ready), VDD, 203e-9)


def test_loop_errors_are_magnitudes_in_both_orders():
    measured = tb.LoopResult(period=600e-9, duty=0.6, full_level=8e-3)
    low = tm.Loop(period=570e-9, duty=0.66, high=0, low=0, peak=0, valley=0)
    high = tm.Loop(period=630e-9, duty=0.54, high=0, low=0, peak=0, valley=0)
    for model in (low, high):
        figures = tb.loop_figures(measured, model, model)
        assert figures["period_error_pct"] == pytest.approx(5.0)
        assert figures["duty_error_pct"] == pytest.approx(10.0)
        assert figures["duty_pct"] == pytest.approx(60.0)


def test_loop_stimulus_parameters():
    params = tb.LoopStimulus().params(12.96, 1.084e-6)
    assert params["slew"] == "12.96" and params["stop"] == "1.084e-06"
    assert params["half_period"] == "5e-08" and params["logic_cap"] == "1e-12"
    assert tb.LoopStimulus().logic_delay == pytest.approx(1e-9)
