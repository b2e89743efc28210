# ============================================================================
# test_trim.py  --  trim codes, procedure and command bench
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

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
    """Offset linear in code (zero at 29.6), sensitivity off by a fixed factor."""

    def __init__(self, factor=0.955, step=None, corner_drift=1.004):
        self.factor = factor
        self.step = step
        self.corner_drift = corner_drift
        self.calls = []

    def sensitivity(self, gain):
        if self.step is None:
            ratio = model.nominal_gain(gain) / model.nominal_gain(15)
        else:
            ratio = self.step ** (gain - 15)
        return 8.0 * self.factor * ratio

    def __call__(self, kind, gain, offset, at):
        self.calls.append((kind, gain, offset, at))
        if kind == "offset":
            return 0.25 * (offset - 29.6)
        value = self.sensitivity(gain)
        return value * self.corner_drift if at == "corner" else value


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
        trim.production_trim(lambda kind, gain, offset, at: -8.0 if kind == "gain" else offset - 30.0, 0.67)


def test_stimulus_windows():
    stimulus = trim.Stimulus()
    assert stimulus.swing == 20.0
    with pytest.raises(ValueError):
        trim.Stimulus(high=((40.0, 50.0),))


# ============================================================================
# command bench on a stand-in deck
# ============================================================================

def stand_in(gain, kcoup, temp, vdd):
    """Sensitivity of the stand-in deck: the divider's lower resistor has tc1 1e-4."""
    divider = 2 * (1 + 1e-4 * (temp - 27)) / (2 + 1e-4 * (temp - 27))
    return 7.64 * model.nominal_gain(gain) / model.nominal_gain(15) * kcoup / 0.67 * (1 + 0.02 * (vdd - 1.2)) * divider


def bench_environment(folder, temp="100", vdd="1.08"):
    return {"SIGNOFF_HEADER": str(CASES / "standin_header.spice"), "SIGNOFF_NETLIST": str(CASES / "standin_cells.sp"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_KCOUP": "0.67", "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd}


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_spice_bench_values(tmp_path):
    bench = trim.SpiceBench(CASES / "standin_run.sp", CASES / "standin_header.spice", CASES / "standin_cells.sp",
                            tmp_path, 0.80)
    assert bench("offset", 15, 16, "trim") == pytest.approx(-3.4, abs=1e-4)
    assert bench("offset", 15, 47, "corner") == pytest.approx(4.35, abs=1e-4)
    assert bench("gain", 15, 30, "trim") == pytest.approx(stand_in(15, 0.80, 27, 1.2), rel=1e-4)
    assert bench("gain", 9, 30, "corner") == pytest.approx(stand_in(9, 0.80, 100, 1.08), rel=1e-4)
    assert bench.count == 4
    with pytest.raises(ValueError):
        bench("noise", 15, 30, "trim")


def test_command_bench(tmp_path):
    done = subprocess.run([sys.executable, "-m", "witsense.trim", "--template", str(CASES / "standin_run.sp")],
                          cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | bench_environment(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    s_trim = stand_in(18, 0.67, 27, 1.2)
    s_corner = stand_in(18, 0.67, 100, 1.08)
    assert found["offset_code"] == 30
    assert found["gain_code"] == 18
    assert found["runs"] == 5
    assert found["sensitivity_trim"] == pytest.approx(s_trim, rel=1e-4)
    assert found["sensitivity_corner"] == pytest.approx(s_corner, rel=1e-4)
    assert found["sensitivity"] == pytest.approx(trim.half_code_worst(s_corner, s_trim), rel=1e-4)
    assert len(list(tmp_path.glob("run*/wave.txt"))) == 5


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
    assert trim.main(["--template", str(CASES / template)]) != 0
    assert message in capsys.readouterr().err


def test_command_bench_header_mismatch(tmp_path, monkeypatch):
    for name, value in bench_environment(tmp_path, temp="-20").items():
        monkeypatch.setenv(name, value)
    assert trim.main(["--template", str(CASES / "standin_run.sp")]) != 0
    assert not list(tmp_path.glob("run*"))


def test_command_bench_needs_environment(tmp_path, monkeypatch):
    for name, value in bench_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert trim.main(["--template", str(CASES / "standin_run.sp")]) != 0
