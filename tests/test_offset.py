# ============================================================================
# test_offset.py  --  offset trims, series trim and worst offset
# ============================================================================

import math

import pytest

from witsense import offset, spice, trim

DRIFT = {(-20.0, 1.08): -1.5, (-20.0, 1.32): 0.5, (100.0, 1.08): 2.5, (100.0, 1.32): -3.0}


def linear_part(point, step=0.4, centre=40):
    """A DAC of step mV per code about centre, a spiral offset through a gain of 4, a drift away from 27 C."""
    drift = DRIFT.get((point.temp, point.vdd), 0.0) if point.temp != 27.0 else 0.0
    return step * (point.code - centre) + 4.0 * point.series_mv + (point.gain == 31) * 0.2 + drift


class Part:
    """simulate() over lists of points, keeping each call's points."""

    def __init__(self, **law):
        self.law = law
        self.calls = []

    def __call__(self, points):
        self.calls.append(list(points))
        return [linear_part(point, **self.law) for point in points]


# ---------------------------------------------------------------- both trims
def test_trims_take_two_sessions_and_the_largest_magnitude():
    part = Part()
    plain, series = offset.offset_checks(part)
    assert len(part.calls) == 2
    assert [(point.code, point.series_mv) for point in part.calls[0]] == [(16, 0.0), (47, 0.0), (16, 3.5), (47, 3.5)]
    assert {(point.temp, point.vdd) for point in part.calls[0]} == {(trim.TRIM_TEMP, trim.TRIM_VDD)}

    assert plain.code == 40
    assert plain.residual == pytest.approx(0.0)
    assert plain.worst == pytest.approx(3.0)
    assert len(plain.checks) == 8
    assert plain.checks[(31, 100.0, 1.32)] == pytest.approx(-2.8)
    assert plain.checks[(15, -20.0, 1.08)] == pytest.approx(-1.5)


def test_series_trim_moves_the_code_and_checks_code_31_alone():
    part = Part()
    _, series = offset.offset_checks(part)

    # 3.5 mV through a gain of 4 is 14 mV, which 0.4 mV per code cancels 35 codes down.
    assert series.code == 5
    assert series.residual == pytest.approx(0.0)
    assert sorted(series.checks) == [(31, -20.0, 1.08), (31, -20.0, 1.32), (31, 100.0, 1.08), (31, 100.0, 1.32)]
    assert series.worst == pytest.approx(2.8)
    checks = [point for point in part.calls[1] if point.series_mv == 3.5]
    assert {point.code for point in checks} == {5}
    assert [point.gain for point in checks] == [trim.START_GAIN_CODE, 31, 31, 31, 31]
    assert len(part.calls[1]) == 2 + 8 + 4


def test_series_trim_clamps_at_the_end_code_and_reports_the_residual():
    # Beyond the DAC's range the code stops at 0 and the offset left over is reported.
    _, series = offset.offset_checks(Part(step=0.2))
    assert series.code == 0
    assert series.residual == pytest.approx(6.0)
    assert series.worst == pytest.approx(8.7)


# ---------------------------------------------------------------- figures of both trims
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


def test_a_check_without_a_number_fails():
    def simulate(points):
        return [math.nan if (point.gain, point.temp, point.vdd) == (31, 100.0, 1.32) else linear_part(point)
                for point in points]

    with pytest.raises(ValueError, match="not finite"):
        offset.offset_checks(simulate)


def test_a_session_short_of_points_fails():
    with pytest.raises(ValueError, match="3 offsets for 4 operating points"):
        offset.offset_checks(lambda points: [linear_part(point) for point in points][:3])


def test_a_failed_simulation_is_passed_on():
    def simulate(points):
        raise spice.SpiceError("ngspice exited with 1")

    with pytest.raises(spice.SpiceError):
        offset.offset_checks(simulate)


def test_command_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert offset.main([]) == 1
    assert "offset failed" in capsys.readouterr().err


# ---------------------------------------------------------------- command bench on the stand-in
def test_command_bench_on_the_stand_in(tmp_path, monkeypatch, capsys):
    cases = trim.ROOT / "tests" / "cases"
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "standin_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "standin_cells.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["--template", str(cases / "standin_quiet.sp")]) == 0
    found = spice.values(capsys.readouterr().out)

    # 0.25 mV per code about 29.6, 0.01 mV per C from 27 C, 0.2 mV more at gain code 31;
    # the series trim adds 14 mV, which clamps its code at 0.
    assert found["offset_code"] == 30
    assert found["offset_trimmed_mv"] == pytest.approx(0.1, abs=1e-4)
    assert found["offset_g15_cold_low_mv"] == pytest.approx(-0.37, abs=1e-4)
    assert found["offset_g31_hot_high_mv"] == pytest.approx(1.03, abs=1e-4)
    assert found["series_offset_code"] == 0
    assert found["series_offset_trimmed_mv"] == pytest.approx(6.6, abs=1e-4)
    assert found["series_offset_g31_hot_low_mv"] == pytest.approx(7.53, abs=1e-4)
    assert found["offset_worst_mv"] == pytest.approx(7.53, abs=1e-4)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["session01", "session02"]


@pytest.mark.parametrize("template, message", [
    ("standin_quiet_railed.sp", "output common mode -500.0 mV from avdd/2"),
    ("standin_quiet_cmfb.sp",   "CMFB sense node +40.0 mV from its reference"),
    ("standin_broken.sp",       "offset failed"),
])
def test_command_bench_refuses_an_unchecked_operating_point(tmp_path, monkeypatch, capsys, template, message):
    cases = trim.ROOT / "tests" / "cases"
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "standin_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "standin_cells.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["--template", str(cases / template)]) == 1
    assert message in capsys.readouterr().err
