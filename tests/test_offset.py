# ============================================================================
# test_offset.py  --  offset trim, series run and worst offset
# ============================================================================

import math

import pytest

from witsense import offset, spice, trim

DRIFT = {(-20.0, 1.08): -1.5, (-20.0, 1.32): 0.5, (100.0, 1.08): 2.5, (100.0, 1.32): -3.0}


def linear_part(gain, code, temp, vdd, series_mv, step=0.4, centre=40):
    """A DAC of step mV per code about centre, a spiral offset through a gain of 4, a drift away from 27 C."""
    drift = DRIFT.get((temp, vdd), 0.0) if temp != 27.0 else 0.0
    return step * (code - centre) + 4.0 * series_mv + (gain == 31) * 0.2 + drift


# ---------------------------------------------------------------- plain run
def test_offset_check_trims_then_takes_the_largest_magnitude():
    result = offset.offset_check(linear_part)
    assert result.code == 40
    assert result.residual == pytest.approx(0.0)
    assert result.worst == pytest.approx(3.0)
    assert len(result.checks) == 8
    assert result.checks[(31, 100.0, 1.32)] == pytest.approx(-2.8)


# ---------------------------------------------------------------- series run
def test_series_run_moves_the_code_and_checks_code_31_alone():
    seen = []

    def simulate(gain, code, temp, vdd, series_mv):
        seen.append((gain, series_mv))
        return linear_part(gain, code, temp, vdd, series_mv)

    # 3.5 mV through a gain of 4 is 14 mV, which 0.4 mV per code cancels 35 codes down.
    result = offset.offset_check(simulate, offset.SERIES_GAIN_CODES, 3.5)
    assert result.code == 5
    assert result.residual == pytest.approx(0.0)
    assert sorted(result.checks) == [(31, -20.0, 1.08), (31, -20.0, 1.32), (31, 100.0, 1.08), (31, 100.0, 1.32)]
    assert result.worst == pytest.approx(2.8)
    assert {series for _, series in seen} == {3.5}
    assert [gain for gain, _ in seen[:3]] == [trim.START_GAIN_CODE] * 3


def test_series_run_clamps_at_the_end_code_and_reports_the_residual():
    # Beyond the DAC's range the code stops at 0 and the offset left over is reported.
    result = offset.offset_check(lambda *run: linear_part(*run, step=0.2), offset.SERIES_GAIN_CODES, 3.5)
    assert result.code == 0
    assert result.residual == pytest.approx(6.0)
    assert result.worst == pytest.approx(8.7)


def test_series_value_reaches_the_deck_in_volts():
    assert offset.OffsetBench.parameters(31, 49, 1.08, 3.5)["series"] == "0.0035"
    assert offset.OffsetBench.parameters(15, 32, 1.2, 0.0)["series"] == "0"
    assert offset.OffsetBench.parameters(15, 32, 1.32, -3.5)["series"] == "-0.0035"


# ---------------------------------------------------------------- figures of both runs
def run(code, worst, checks):
    return offset.OffsetRun(code=code, residual=0.1, checks=checks, worst=worst)


PLAIN_CHECKS = {(gain, temp, vdd): 0.5 for gain in (15, 31) for temp in (-20.0, 100.0) for vdd in (1.08, 1.32)}
SERIES_CHECKS = {(31, temp, vdd): 0.5 for temp in (-20.0, 100.0) for vdd in (1.08, 1.32)}


def test_figures_name_each_run_and_take_the_worst_in_either_order():
    for plain_worst, series_worst, expected in ((3.0, 5.5, 5.5), (6.5, 2.0, 6.5)):
        figures = offset.figures(run(32, plain_worst, PLAIN_CHECKS), run(49, series_worst, SERIES_CHECKS))
        assert figures["offset_worst_mv"] == expected
        assert figures["plain_offset_worst_mv"] == plain_worst
        assert figures["series_offset_worst_mv"] == series_worst
    assert figures["offset_code"] == 32
    assert figures["series_offset_code"] == 49
    assert "offset_g15_cold_low_mv" in figures
    assert "series_offset_g31_hot_high_mv" in figures
    assert "series_offset_g15_hot_high_mv" not in figures


def test_worst_magnitude_counts_negative_offsets():
    assert offset.worst_magnitude([-7.0, 5.0]) == 7.0
    assert offset.worst_magnitude([5.0, -7.0]) == 7.0


# ---------------------------------------------------------------- failed runs
def test_worst_magnitude_refuses_missing_and_not_finite_offsets():
    with pytest.raises(ValueError):
        offset.worst_magnitude([])
    for values in ([math.nan, 1.0], [1.0, math.nan], [math.inf, 1.0]):
        with pytest.raises(ValueError):
            offset.worst_magnitude(values)


def test_offset_check_fails_when_one_check_gives_no_number():
    def simulate(gain, code, temp, vdd, series_mv):
        if (gain, temp, vdd) == (31, 100.0, 1.32):
            return math.nan
        return linear_part(gain, code, temp, vdd, series_mv)

    with pytest.raises(ValueError):
        offset.offset_check(simulate, offset.SERIES_GAIN_CODES, 3.5)


def test_offset_check_passes_a_failed_simulation_on():
    def simulate(gain, code, temp, vdd, series_mv):
        raise spice.SpiceError("ngspice exited with 1")

    with pytest.raises(spice.SpiceError):
        offset.offset_check(simulate)


def test_command_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert offset.main([]) == 1
    assert "offset failed" in capsys.readouterr().err
