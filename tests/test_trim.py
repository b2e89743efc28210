# ============================================================================
# test_trim.py  --  trim codes, procedure and command bench
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from witsense import model, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


# ============================================================================
# code laws
# ============================================================================

def test_gain_law():
    assert model.nominal_gain(0) == pytest.approx(3.5)
    assert model.nominal_gain(31) == pytest.approx(5.8)
    assert model.nominal_gain(15) == pytest.approx(4.469, abs=1e-3)
    assert trim.step_ratio() == pytest.approx(1.01642, abs=1e-5)
    assert trim.half_step() == pytest.approx(0.00821, abs=1e-5)
    assert model.nominal_gain(16) / model.nominal_gain(15) == pytest.approx(trim.step_ratio())


@pytest.mark.parametrize("measured, expected", [
    ({16: -4.0, 47: 2.2}, 36),
    ({47: 2.2, 16: -4.0}, 36),
    ({16: 4.0, 47: -2.2}, 36),
    ({16: -1.0, 47: 5.2}, 21),
    ({16: 1.0, 47: 2.0}, 0),
    ({16: -2.0, 47: -1.0}, 63),
])
def test_offset_code(measured, expected):
    assert trim.offset_code(measured) == expected


@pytest.mark.parametrize("measured", [
    {16: 1.5, 47: 1.5},
    {16: math.nan, 47: 1.0},
    {16: 1.0, 47: math.inf},
    {16: 1.0},
])
def test_offset_code_refused(measured):
    with pytest.raises(ValueError):
        trim.offset_code(measured)


@pytest.mark.parametrize("sensitivity, code, expected", [
    (7.64, 15, 18),
    (8.40, 15, 12),
    (8.00, 15, 15),
    (4.00, 15, 31),
    (16.0, 15, 0),
    (7.90, 3, 4),
])
def test_gain_code(sensitivity, code, expected):
    assert trim.gain_code(sensitivity, code) == expected


@pytest.mark.parametrize("sensitivity", [0.0, -8.0, math.nan])
def test_gain_code_refused(sensitivity):
    with pytest.raises(ValueError):
        trim.gain_code(sensitivity, 15)


# ============================================================================
# half-code worst
# ============================================================================

def half_code_candidates(s_corner, s_trim):
    drift = s_corner / s_trim
    return (s_corner, 8.0 * (1 + trim.half_step()) * drift, 8.0 * (1 - trim.half_step()) * drift)


@pytest.mark.parametrize("s_corner, s_trim, pick", [
    (8.10, 8.02, 1),
    (7.90, 7.98, 2),
    (8.20, 8.10, 0),
    (7.80, 7.90, 0),
])
def test_half_code_worst(s_corner, s_trim, pick):
    candidates = half_code_candidates(s_corner, s_trim)
    assert len(set(round(abs(value - 8.0), 6) for value in candidates)) == 3
    assert trim.half_code_worst(s_corner, s_trim) == pytest.approx(candidates[pick], rel=1e-12)


def test_half_code_worst_values():
    assert trim.half_code_worst(8.10, 8.02) == pytest.approx(8.1461, abs=2e-4)
    assert trim.half_code_worst(7.90, 7.98) == pytest.approx(7.8548, abs=2e-4)
    with pytest.raises(ValueError):
        trim.half_code_worst(8.0, 0.0)
    with pytest.raises(ValueError):
        trim.half_code_worst(math.nan, 8.0)


# ============================================================================
# procedure with a fake simulator
# ============================================================================

class FakeSensor:
    """Offset linear in code (zero at 29.6, 0.25 mV per code), sensitivity off by a fixed factor.

    left is an offset that the gain runs read on top of the line, as a DAC whose
    code lands off its straight line would leave.
    """

    def __init__(self, factor=0.955, step=None, corner_drift=1.004, zero=29.6, slope=0.25, left=0.0):
        self.factor = factor
        self.step = step
        self.corner_drift = corner_drift
        self.zero = zero
        self.slope = slope
        self.left = left
        self.calls = []

    def offset(self, code):
        return self.slope * (code - self.zero)

    def sensitivity(self, gain):
        if self.step is None:
            ratio = model.nominal_gain(gain) / model.nominal_gain(15)
        else:
            ratio = self.step ** (gain - 15)
        return 8.0 * self.factor * ratio

    def __call__(self, kind, gain, offset, at):
        self.calls.append((kind, gain, offset, at))
        if kind == "offset":
            return self.offset(offset)
        value = self.sensitivity(gain)
        return (value * self.corner_drift if at == "corner" else value), self.offset(offset) + self.left


def test_trim_finds_codes():
    sensor = FakeSensor()
    result = trim.production_trim(sensor, 0.67)
    assert (result.offset_code, result.gain_code) == (30, 18)
    assert sensor.calls == [("offset", 15, 16, "trim"), ("offset", 15, 47, "trim"),
                            ("gain", 15, 30, "trim"), ("gain", 18, 30, "trim"),
                            ("gain", 18, 30, "corner")]
    assert len(result.runs) == 5
    assert result.offsets == {16: pytest.approx(-3.4), 47: pytest.approx(4.35)}

    trimmed = sensor.sensitivity(18)
    assert result.trim_sensitivities == {15: pytest.approx(7.64), 18: pytest.approx(trimmed)}
    assert result.sensitivity_trim == pytest.approx(trimmed)
    assert result.sensitivity_corner == pytest.approx(trimmed * 1.004)
    assert result.sensitivity_worst == pytest.approx(8.0 * (1 + trim.half_step()) * 1.004)
    assert result.kcoup == 0.67
    assert result.offset_residual == pytest.approx(0.1)
    assert result.offset_limit == pytest.approx(0.25)
    assert [run.offset_mv for run in result.runs] == [None, None] + [pytest.approx(0.1)] * 3


def test_trim_extra_runs_are_capped():
    # A ladder step of 3 % in place of 1.64 % keeps the check off target after every move,
    # so the capped search ends 4.5 % from 8.0 and the trim must fail.
    sensor = FakeSensor(factor=7.0 / 8.0, step=1.03)
    with pytest.raises(trim.TrimError, match=r"K 0.55 .* gain code 21 gives 8.358 .* \+4.48 %"):
        trim.production_trim(sensor, 0.55)
    gains = [call[1] for call in sensor.calls if call[0] == "gain"]
    assert gains == [15, 23, 22, 21]
    assert len(sensor.calls) == 2 + 1 + 1 + trim.EXTRA_RUNS


@pytest.mark.parametrize("factor, gains", [
    (0.94, [15, 19, 18, 18]),
    (1.06, [15, 11, 12, 12]),
])
def test_trim_one_move(factor, gains):
    # With a 2 % ladder step the predicted code overshoots by more than half a step, in either direction.
    sensor = FakeSensor(factor=factor, step=1.02)
    result = trim.production_trim(sensor, 0.67)
    assert [call[1] for call in sensor.calls if call[0] == "gain"] == gains
    assert len(result.runs) == 6
    assert result.gain_code == gains[-1]
    assert abs(result.sensitivity_trim / 8.0 - 1) <= trim.half_step()


def test_trim_on_target_skips_the_check():
    sensor = FakeSensor(factor=1.0)
    result = trim.production_trim(sensor, 0.67)
    assert [call[1] for call in sensor.calls if call[0] == "gain"] == [15, 15]
    assert result.gain_code == 15 and len(result.runs) == 4


def test_trim_failures_propagate():
    def failing(kind, gain, offset, at):
        if kind == "gain":
            raise RuntimeError("ngspice failed")
        return 0.25 * (offset - 29.6)

    with pytest.raises(RuntimeError, match="ngspice failed"):
        trim.production_trim(failing, 0.67)
    with pytest.raises(ValueError):
        trim.production_trim(lambda *arguments: math.nan, 0.67)
    with pytest.raises(ValueError):
        trim.production_trim(lambda kind, gain, offset, at: (-8.0, 0.0) if kind == "gain" else offset - 30.0, 0.67)


@pytest.mark.parametrize("reading", [7.64, (7.64,), (7.64, 0.1, 0.0), (7.64, math.nan), (math.inf, 0.1)])
def test_trim_refuses_a_gain_run_without_both_figures(reading):
    def simulate(kind, gain, offset, at):
        return 0.25 * (offset - 29.6) if kind == "offset" else reading

    with pytest.raises(ValueError):
        trim.production_trim(simulate, 0.67)


# ============================================================================
# offset beyond the DAC's range and the offset left
# ============================================================================

@pytest.mark.parametrize("zero, slope, polarity, probes, end", [
    (80.0,  0.25,  "negative", r"-16.00 mV at offset code 16 and -8.25 mV at offset code 47", "beyond code 63"),
    (-20.0, 0.25,  "positive", r"\+9.00 mV at offset code 16 and \+16.75 mV at offset code 47", "below code 0"),
    (-20.0, -0.25, "negative", r"-9.00 mV at offset code 16 and -16.75 mV at offset code 47", "below code 0"),
    (80.0,  -0.25, "positive", r"\+16.00 mV at offset code 16 and \+8.25 mV at offset code 47", "beyond code 63"),
])
def test_offset_beyond_the_dac_range_fails(zero, slope, polarity, probes, end):
    sensor = FakeSensor(zero=zero, slope=slope)
    message = (rf"offset out of the DAC's range at {polarity} polarity: {probes} put the zero at code "
               rf"{zero:.1f}, {end}; the part cannot be trimmed, reject it")
    with pytest.raises(trim.TrimError, match=message):
        trim.production_trim(sensor, 0.67)
    assert [call[0] for call in sensor.calls] == ["offset", "offset"]


def test_offset_beyond_the_dac_range_with_probes_of_a_run():
    # tt sample 1 of the offset bench with 3.5 mV in series (signoff sim of offset, schematics):
    # 39.23 mV at code 16 and 14.62 mV at code 47, whose line crosses zero at code 65.4.
    probes = {16: 39.23, 47: 14.62}
    with pytest.raises(trim.TrimError, match=r"at positive polarity: \+39.23 mV .* \+14.62 mV .* "
                                             r"zero at code 65.4, beyond code 63; the part cannot be trimmed"):
        trim.production_trim(lambda kind, gain, offset, at: probes[offset], 0.67)


@pytest.mark.parametrize("zero, code", [(63.4, 63), (-0.4, 0)])
def test_offset_zero_half_a_code_outside_still_trims(zero, code):
    result = trim.production_trim(FakeSensor(zero=zero), 0.67)
    assert result.offset_code == code
    assert abs(result.offset_residual) <= 0.5 * 0.25 + 1e-12


@pytest.mark.parametrize("zero", [63.6, -0.6])
def test_offset_zero_more_than_half_a_code_outside_fails(zero):
    with pytest.raises(trim.TrimError, match="out of the DAC's range"):
        trim.production_trim(FakeSensor(zero=zero), 0.67)


def test_offset_left_beyond_one_step_fails():
    # The line says 0.10 mV at code 30; the gain run reads 0.30 mV more, against one step of 0.25 mV.
    sensor = FakeSensor(left=0.3)
    with pytest.raises(trim.TrimError, match=r"offset not trimmed: \+0.40 mV left at offset code 30, more than "
                                             r"1 DAC step \(0.25 mV\) from -3.40 mV at offset code 16 and "
                                             r"\+4.35 mV at offset code 47; the part cannot be trimmed, reject it"):
        trim.production_trim(sensor, 0.67)
    assert sensor.calls[-1] == ("gain", 15, 30, "trim")


def test_offset_left_within_one_step_trims():
    for left in (0.1, -0.3):
        result = trim.production_trim(FakeSensor(left=left), 0.67)
        assert result.offset_residual == pytest.approx(0.1 + left)
        assert (result.offset_code, result.gain_code) == (30, 18)


def test_offset_zero_and_step():
    assert trim.offset_zero({16: 39.23, 47: 14.62}) == pytest.approx(65.42, abs=0.01)
    assert trim.offset_code({16: 39.23, 47: 14.62}) == 63
    assert trim.offset_step({47: 14.62, 16: 39.23}) == pytest.approx(-0.7939, abs=1e-4)


def test_stimulus_windows():
    stimulus = trim.Stimulus()
    assert stimulus.swing == 20.0
    with pytest.raises(ValueError):
        trim.Stimulus(high=((40.0, 50.0),))
    for cycle in (((30.0, 60.0),), ((20.0, 60.0),), ((60.0, 100.0),)):
        with pytest.raises(ValueError, match="not a whole period"):
            trim.Stimulus(cycle=cycle)
    assert trim.Stimulus(cycle=((30.0, 70.0), (50.0, 90.0))).cycle[1] == (50.0, 90.0)


def test_cycle_offset_of_a_lagging_output():
    # 8 mV per mA/ns behind a 1.5 ns lag, on 0.7 mV of offset: the quiet window reads the
    # lag as offset, whole periods do not.
    time = np.linspace(0.0, 90.0, 90001)
    didt = np.interp(time, [0, 10, 10.3, 30, 30.3, 50, 50.3, 70, 70.3, 90],
                     [0, 0, 10, 10, -10, -10, 10, 10, -10, -10])
    output = np.zeros_like(time)
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        output[index] = output[index - 1] + step / 1.5 * (8.0 * didt[index] - output[index - 1])
    stimulus = trim.Stimulus()
    assert stimulus.cycle_offset(time, output + 0.7) == pytest.approx(0.7, abs=0.01)
    assert stimulus.offset(time, output + 0.7) == pytest.approx(0.7 + 1.5 + 0.15, abs=0.03)


# ============================================================================
# command bench on a stand-in deck
# ============================================================================

def stand_in(gain, kcoup, temp, vdd):
    """Sensitivity of the stand-in deck: the divider's lower resistor has tc1 1e-4."""
    divider = 2 * (1 + 1e-4 * (temp - 27)) / (2 + 1e-4 * (temp - 27))
    return 7.64 * model.nominal_gain(gain) / model.nominal_gain(15) * kcoup / 0.67 * (1 + 0.02 * (vdd - 1.2)) * divider


def bench_environment(folder, temp="100", vdd="1.08", header="standin_header.spice", kcoup="0.67"):
    return {"SIGNOFF_HEADER": str(CASES / header), "SIGNOFF_NETLIST": str(CASES / "standin_cells.sp"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_KCOUP": kcoup, "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd}


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def spice_bench(folder, header="standin_header.spice", quiet="standin_quiet.sp", kcoup=0.80):
    return trim.SpiceBench(CASES / "standin_run.sp", CASES / header, CASES / "standin_cells.sp", folder, kcoup,
                           quiet_template=CASES / quiet)


def test_spice_bench_values(tmp_path):
    bench = spice_bench(tmp_path)
    assert bench("offset", 15, 16, "trim") == pytest.approx(-3.4, abs=1e-4)
    # the quiet stand-in drifts 0.01 mV per C, and the corner is 100 C
    assert bench("offset", 15, 47, "corner") == pytest.approx(4.35 + 0.73, abs=1e-4)
    assert bench("gain", 15, 30, "trim") == (pytest.approx(stand_in(15, 0.80, 27, 1.2), rel=1e-4),
                                             pytest.approx(0.1, abs=1e-4))
    assert bench("gain", 9, 30, "corner") == (pytest.approx(stand_in(9, 0.80, 100, 1.08), rel=1e-4),
                                              pytest.approx(0.1, abs=1e-4))
    assert bench.count == 4
    with pytest.raises(ValueError):
        bench("noise", 15, 30, "trim")


def test_spice_bench_takes_both_probes_in_one_session(tmp_path):
    bench = spice_bench(tmp_path)
    assert bench.offsets(15, (16, 47), "trim") == {16: pytest.approx(-3.4, abs=1e-4), 47: pytest.approx(4.35, abs=1e-4)}
    assert bench("offset", 15, 47, "trim") == pytest.approx(4.35, abs=1e-4)
    assert bench.count == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == ["quiet01"]


def test_spice_bench_runs_the_corner_again_only_where_it_differs(tmp_path):
    # At the trim condition the corner's deck is the trim's own, so its reading is kept.
    same = spice_bench(tmp_path / "tt", header="standin_header_tt.spice")
    trimmed = same("gain", 18, 30, "trim")
    assert same("gain", 18, 30, "corner") == trimmed
    assert same("gain", 17, 30, "corner") != trimmed
    assert same.count == 2

    hot = spice_bench(tmp_path / "hot")
    trimmed = hot("gain", 18, 30, "trim")
    corner = hot("gain", 18, 30, "corner")
    assert corner[0] == pytest.approx(stand_in(18, 0.80, 100, 1.08), rel=1e-4)
    assert corner[0] != pytest.approx(trimmed[0], rel=1e-4)
    assert hot.count == 2


def test_command_bench(tmp_path):
    done = subprocess.run([sys.executable, "-m", "witsense.trim", "--template", str(CASES / "standin_run.sp"),
                           "--quiet-template", str(CASES / "standin_quiet.sp")],
                          cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | bench_environment(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    s_trim = stand_in(18, 0.67, 27, 1.2)
    s_corner = stand_in(18, 0.67, 100, 1.08)
    assert found["offset_code"] == 30
    assert found["gain_code"] == 18
    assert found["runs"] == 5
    assert found["simulations"] == 4
    assert found["offset_residual_mv"] == pytest.approx(0.1, abs=1e-4)
    assert found["sensitivity_trim"] == pytest.approx(s_trim, rel=1e-4)
    assert found["sensitivity_corner"] == pytest.approx(s_corner, rel=1e-4)
    assert found["sensitivity"] == pytest.approx(trim.half_code_worst(s_corner, s_trim), rel=1e-4)
    assert len(list(tmp_path.glob("run*/wave.txt"))) == 3
    assert len(list(tmp_path.glob("quiet01/sweep*.txt"))) == 1


@pytest.mark.parametrize("template, message", [
    ("standin_broken.sp",     "exited with 1"),
    ("standin_error_line.sp", "reported 'Error"),
    ("standin_stalled.sp",    "reported 'Timestep too small'"),
    ("standin_silent.sp",     "no wave.txt"),
    ("standin_absent.sp",     "no deck template"),
])
def test_command_bench_failures(tmp_path, monkeypatch, capsys, template, message):
    for name, value in bench_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    assert trim.main(["--template", str(CASES / template), "--quiet-template", str(CASES / "standin_quiet.sp")]) != 0
    assert message in capsys.readouterr().err


def test_command_bench_header_mismatch(tmp_path, monkeypatch):
    for name, value in bench_environment(tmp_path, temp="-20").items():
        monkeypatch.setenv(name, value)
    assert trim.main(["--template", str(CASES / "standin_run.sp")]) != 0
    assert not list(tmp_path.iterdir())


def test_command_bench_needs_environment(tmp_path, monkeypatch):
    for name, value in bench_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert trim.main(["--template", str(CASES / "standin_run.sp")]) != 0


def test_command_bench_offset_out_of_range(tmp_path, monkeypatch, capsys):
    # The stand-in's offset crosses zero at code 80, beyond the DAC's last code.
    for name, value in bench_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    assert trim.main(["--template", str(CASES / "standin_run.sp"),
                      "--quiet-template", str(CASES / "standin_quiet_range.sp")]) == 1
    error = capsys.readouterr().err
    assert ("trim failed: offset out of the DAC's range at negative polarity: -16.00 mV at offset code 16 and "
            "-8.25 mV at offset code 47 put the zero at code 80.0, beyond code 63; "
            "the part cannot be trimmed, reject it") in error
    assert sorted(path.name for path in tmp_path.iterdir()) == ["quiet01"]


# ============================================================================
# coupling in the header
# ============================================================================

@pytest.mark.parametrize("text", [
    ".temp 27\n.param vdd=1.2\n",
    ".temp 27\n.param vdd=1.2\n.param kcoup=0.67\n",
    ".temp 27\n.param vdd=1.2 kcoup={0.67}\n",
    ".temp 27\n.param vdd=1.2\n.param kcoup=0.6700000005\n",
    ".temp 27\n.param vdd=1.2\n* .param kcoup=0.55\n",
])
def test_header_coupling_agrees(text):
    trim.check_coupling(text, 0.67)


@pytest.mark.parametrize("text, message", [
    (".param vdd=1.2\n.param kcoup=0.55\n", "header gives kcoup 0.55, SIGNOFF_KCOUP 0.67"),
    (".param vdd=1.2\n.param kcoup=0.67\n.param kcoup=0.8\n", "header gives kcoup 0.8"),
    (".param vdd=1.2\n.param kcoup=0.670000002\n", "header gives kcoup 0.670000002"),
    (".param vdd=1.2 KCOUP=0.55\n", "header gives kcoup 0.55"),
    (".param kcoup=0.67k\n", "not a number"),
    (".param kcoup=nan\n", "header gives kcoup nan"),
])
def test_header_coupling_differs(text, message):
    with pytest.raises(ValueError, match=message):
        trim.check_coupling(text, 0.67)


def test_command_bench_header_coupling(tmp_path, monkeypatch, capsys):
    # standin_header_kcoup.spice carries .param kcoup=0.67, as a sign-off header does.
    for name, value in bench_environment(tmp_path / "agree", header="standin_header_kcoup.spice").items():
        monkeypatch.setenv(name, value)
    assert trim.main(["--template", str(CASES / "standin_run.sp"),
                      "--quiet-template", str(CASES / "standin_quiet.sp")]) == 0
    assert len(list((tmp_path / "agree").glob("run*"))) == 3

    for name, value in bench_environment(tmp_path / "differ", header="standin_header_kcoup.spice",
                                         kcoup="0.55").items():
        monkeypatch.setenv(name, value)
    assert trim.main(["--template", str(CASES / "standin_run.sp")]) == 1
    assert "header gives kcoup 0.67, SIGNOFF_KCOUP 0.55" in capsys.readouterr().err
    assert not (tmp_path / "differ").exists() or not list((tmp_path / "differ").iterdir())


# ============================================================================
# quiet-rail operating points
# ============================================================================

def test_trim_takes_both_probes_from_offsets():
    class Batched(FakeSensor):
        def offsets(self, gain, codes, at):
            self.calls.append(("offsets", gain, tuple(codes), at))
            return {code: self.offset(code) for code in codes}

    sensor = Batched()
    result = trim.production_trim(sensor, 0.67)
    assert sensor.calls[0] == ("offsets", 15, (16, 47), "trim")
    assert [call[0] for call in sensor.calls[1:]] == ["gain", "gain", "gain"]
    assert result.offsets == {16: pytest.approx(-3.4), 47: pytest.approx(4.35)}
    assert (result.offset_code, result.gain_code) == (30, 18)


@pytest.mark.parametrize("reading", [{16: -3.4}, {16: -3.4, 47: math.nan}, {16: -3.4, 48: 4.35}])
def test_trim_refuses_probes_missing_or_not_finite(reading):
    class Batched(FakeSensor):
        def offsets(self, gain, codes, at):
            return reading

    with pytest.raises(ValueError):
        trim.production_trim(Batched(), 0.67)


def test_sweep_plan_shares_evenly_spaced_temperatures():
    points = [trim.Point(15, 16, 27.0, 1.2), trim.Point(15, 47, 27.0, 1.2, 3.5),
              trim.Point(31, 30, -20.0, 1.08), trim.Point(31, 30, 100.0, 1.08),
              trim.Point(15, 30, 100.0, 1.32), trim.Point(15, 30, -20.0, 1.32)]
    assert trim.sweep_plan(points) == [
        ((27.0,), [(15, 16, 1.2, 0.0), (15, 47, 1.2, 3.5)]),
        ((-20.0, 100.0), [(31, 30, 1.08, 0.0), (15, 30, 1.32, 0.0)])]


def test_sweep_plan_splits_uneven_temperatures():
    points = [trim.Point(15, 30, temp, 1.2) for temp in (-20.0, 27.0, 100.0)]
    assert trim.sweep_plan(points) == [((-20.0,), [(15, 30, 1.2, 0.0)]), ((27.0,), [(15, 30, 1.2, 0.0)]),
                                       ((100.0,), [(15, 30, 1.2, 0.0)])]


@pytest.mark.parametrize("points", [
    [],
    [trim.Point(15, 30, 27.0, 1.2), trim.Point(15, 30, 27.0, 1.2)],
    [trim.Point(15, 30, math.nan, 1.2)],
    [trim.Point(15, 30, 27.0, 1.2, math.inf)],
])
def test_sweep_plan_refuses(points):
    with pytest.raises(ValueError):
        trim.sweep_plan(points)


def test_sweep_lines():
    plan = [((27.0,), [(15, 16, 1.2, 0.0), (15, 47, 1.2, 3.5)]), ((-20.0, 100.0), [(31, 30, 1.08, 0.0)])]
    lines = trim.sweep_lines(plan, "s", "r")
    assert lines[0] == ".func point_gain(i) {i < 0.5 ? 15 : i < 1.5 ? 15 : 31}"
    assert lines[3] == ".func point_series(i) {i < 0.5 ? 0 : i < 1.5 ? 0.0035 : 0}"
    dc = [line for line in lines if line.startswith("dc ")]
    assert dc == ["dc vpoint 0 1 1 temp 27 27 1", "dc vpoint 2 2 1 temp -20 100 120"]
    assert "let cmfb = v(s) - v(r)" in lines
    assert lines[-1] == ".endc"


SWEEP_ROWS = [  # offset, common mode, CMFB (V), point, temperature, supply
    (0.0010, -0.005, 0.002, 2, -20.0, 1.08),
    (0.0020, -0.006, 0.001, 3, -20.0, 1.32),
    (-0.0030, -0.007, 0.003, 2, 100.0, 1.08),
    (0.0040, -0.008, 0.004, 3, 100.0, 1.32),
]
SWEEP_SETTINGS = [(31, 30, 1.08, 0.0), (15, 30, 1.32, 0.0)]


def write_sweep(path, rows):
    path.write_text("".join(" ".join(f"{row[3]:g} {value:.10e}" for value in row) + "\n" for row in rows))
    return path


def test_read_sweep(tmp_path):
    found = trim.read_sweep(write_sweep(tmp_path / "sweep.txt", SWEEP_ROWS), (-20.0, 100.0), SWEEP_SETTINGS, 2)
    assert found[trim.Point(15, 30, 100.0, 1.32)] == pytest.approx((4.0, -8.0, 4.0))
    assert found[trim.Point(31, 30, 100.0, 1.08)] == pytest.approx((-3.0, -7.0, 3.0))
    assert len(found) == 4


@pytest.mark.parametrize("rows", [
    [SWEEP_ROWS[1], SWEEP_ROWS[0], *SWEEP_ROWS[2:]],
    [SWEEP_ROWS[2], SWEEP_ROWS[3], SWEEP_ROWS[0], SWEEP_ROWS[1]],
    SWEEP_ROWS[:3],
    [*SWEEP_ROWS[:3], (0.004, -0.008, 0.004, 3, 100.0, 1.2)],
])
def test_read_sweep_refuses_rows_of_other_points(tmp_path, rows):
    with pytest.raises(trim.OperatingPointError):
        trim.read_sweep(write_sweep(tmp_path / "sweep.txt", rows), (-20.0, 100.0), SWEEP_SETTINGS, 2)


def test_read_sweep_refuses_a_garbled_or_missing_file(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", SWEEP_ROWS)
    path.write_text(path.read_text().replace("4.0000000000e-03", "4.0e-O3", 1))
    with pytest.raises(ValueError):
        trim.read_sweep(path, (-20.0, 100.0), SWEEP_SETTINGS, 2)
    with pytest.raises(FileNotFoundError):
        trim.read_sweep(tmp_path / "absent.txt", (-20.0, 100.0), SWEEP_SETTINGS, 2)


@pytest.mark.parametrize("common, cmfb, message", [
    (-250.0, 1.0, "output common mode -250.0 mV"),
    (250.0, 1.0, r"output common mode \+250.0 mV"),
    (5.0, -30.0, "CMFB sense node -30.0 mV"),
    (5.0, 30.0, r"CMFB sense node \+30.0 mV"),
    (math.nan, 1.0, "output common mode"),
])
def test_checked_refuses_a_point_off_its_working_state(common, cmfb, message):
    with pytest.raises(trim.OperatingPointError, match=message):
        trim.checked(trim.Point(15, 30, 27.0, 1.2), 0.3, common, cmfb)


def test_checked_passes_the_offset_on():
    assert trim.checked(trim.Point(15, 30, 27.0, 1.2), -0.3, -120.0, 24.0) == -0.3
    with pytest.raises(ValueError):
        trim.checked(trim.Point(15, 30, 27.0, 1.2), math.nan, 0.0, 0.0)


def test_cmfb_nodes(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt witsense_core a b\nX7 xcmfb_sense n1 avss rppd\nX9 xcmfb_reference n2 avss rppd\n.ends\n")
    top = tmp_path / "cells.spice"
    top.write_text(f".include {extracted}\n")
    assert trim.cmfb_nodes(top) == ("xdut.xcore.xcmfb_sense", "xdut.xcore.xcmfb_reference")
    assert trim.cmfb_nodes(CASES / "standin_cells.sp") == ("xdut.xcore.xcmfb.sense", "xdut.xcore.xcmfb.reference")
    other = tmp_path / "other.spice"
    other.write_text(".subckt nokit_core a b\n.ends\n")
    with pytest.raises(trim.OperatingPointError, match="neither witsense_cmfb"):
        trim.cmfb_nodes(other)


def test_quiet_bench_refuses_a_transient_operating_point(tmp_path, monkeypatch):
    bench = trim.QuietBench(CASES / "standin_quiet.sp", CASES / "standin_header.spice", CASES / "standin_cells.sp",
                            tmp_path)
    run = trim.spice.run

    def noted(deck, folder, **options):
        return run(deck, folder, **options) + "Note: Transient op started\n"

    monkeypatch.setattr(trim.spice, "run", noted)
    with pytest.raises(trim.OperatingPointError, match="transient"):
        bench([trim.Point(15, 16, 27.0, 1.2)])
