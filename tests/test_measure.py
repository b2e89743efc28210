# ============================================================================
# test_measure.py  --  known answers for the waveform measurements
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from witsense import measure

CASES = Path(__file__).parent / "cases"


# ============================================================================
# wrdata files
# ============================================================================

def test_wrdata_two_vectors():
    time, first, second = measure.read_wrdata(CASES / "wrdata_two.txt", 2)
    assert np.allclose(time, [0.0, 1e-9, 2e-9, 3e-9], rtol=0, atol=1e-18)
    assert np.allclose(first, [1.0, 1.5, 2.0, 2.5])
    assert np.allclose(second, [-0.5, -0.25, 0.0, 0.25])


def test_wrdata_complex():
    freq, value = measure.read_wrdata(CASES / "wrdata_complex.txt", 1, complex_values=True)
    assert np.allclose(freq, [1e6, 1e7, 1e8])
    assert np.allclose(value, [4.0 - 0.5j, 3.0 - 2.0j, 0.5 - 1.0j])


@pytest.mark.parametrize("name, columns, error", [
    ("wrdata_missing.txt",   1, FileNotFoundError),
    ("wrdata_empty.txt",     1, ValueError),
    ("wrdata_garbled.txt",   1, ValueError),
    ("wrdata_two.txt",       1, ValueError),
    ("wrdata_two.txt",       3, ValueError),
    ("wrdata_short_row.txt", 2, ValueError),
    ("wrdata_skewed.txt",    2, ValueError),
])
def test_wrdata_refused(name, columns, error):
    with pytest.raises(error):
        measure.read_wrdata(CASES / name, columns)


# ============================================================================
# rawfiles
# ============================================================================

def test_raw_names_and_values(tmp_path, raw_writer):
    names = ["frequency", "onoise_m1", "onoise_m1_flicker", "onoise_m1_flicker", "onoise_r1_body thermal noise"]
    table = np.arange(15, dtype=float).reshape(3, 5) + 0.5
    raw_writer(tmp_path / "two.raw", names, table)
    read, values = measure.read_raw(tmp_path / "two.raw")
    assert read == names
    assert values.shape == (3, 5)
    assert values[2, 4] == 14.5
    assert values[1, 0] == 5.5


@pytest.mark.parametrize("name, error", [
    ("raw_missing.raw",    FileNotFoundError),
    ("raw_ascii.raw",      ValueError),
    ("raw_complex.raw",    ValueError),
    ("raw_truncated.raw",  ValueError),
    ("raw_short_list.raw", ValueError),
    ("wrdata_two.txt",     ValueError),
])
def test_raw_refused(name, error):
    with pytest.raises(error):
        measure.read_raw(CASES / name)


def test_raw_refuses_nan(tmp_path, raw_writer):
    raw_writer(tmp_path / "nan.raw", ["frequency", "onoise_spectrum"], [[1e6, np.nan], [1e7, 1e-8]])
    with pytest.raises(ValueError, match="NaN"):
        measure.read_raw(tmp_path / "nan.raw")


# ============================================================================
# plateaus
# ============================================================================

def square_record():
    """+3 on the high plateaus and -1 on the low ones, with a ramp inside the first high window."""
    time = np.unique(np.concatenate((np.linspace(0.0, 60.0, 601), 14.0 + 6.0 * np.linspace(0, 1, 200) ** 3)))
    signal = np.zeros_like(time)
    signal[(time > 10) & (time <= 20)] = 3.0
    signal[(time > 20) & (time <= 30)] = -1.0
    signal[(time > 30) & (time <= 40)] = 3.0
    signal[(time > 40) & (time <= 50)] = -1.0

    # The ramp averages 3 over its window by time, but its samples crowd its low end.
    ramp = (time >= 14) & (time <= 20)
    signal[ramp] = 3.0 + (time[ramp] - 17.0)
    return time, signal


HIGH = ((14.0, 20.0), (34.0, 40.0))
LOW = ((24.0, 30.0), (44.0, 50.0))


def test_plateau_difference_known():
    time, signal = square_record()
    assert measure.plateau_difference(time, signal, HIGH, LOW) == pytest.approx(4.0, abs=1e-9)
    assert measure.plateau_difference(time, signal, LOW, HIGH) == pytest.approx(-4.0, abs=1e-9)


def test_window_mean_is_time_weighted():
    time, signal = square_record()
    inside = (time >= 14) & (time <= 20)
    assert signal[inside].mean() < 2.0
    assert measure.window_mean(time, signal, [(14.0, 20.0)]) == pytest.approx(3.0, abs=0.01)


def test_plateau_difference_refused():
    time, signal = square_record()
    with pytest.raises(ValueError, match="fewer than 3"):
        measure.plateau_difference(time, signal, HIGH, [(24.0, 24.15)])
    with pytest.raises(ValueError, match="outside"):
        measure.plateau_difference(time, signal, HIGH, [(44.0, 70.0)])
    with pytest.raises(ValueError, match="reversed"):
        measure.plateau_difference(time, signal, [(20.0, 14.0)], LOW)

    shuffled = time.copy()
    shuffled[[100, 101]] = shuffled[[101, 100]]
    with pytest.raises(ValueError, match="increasing"):
        measure.plateau_difference(shuffled, signal, HIGH, LOW)

    broken = signal.copy()
    broken[300] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.plateau_difference(time, broken, HIGH, LOW)


# ============================================================================
# settling
# ============================================================================

def test_settling_exponential():
    time = np.linspace(5.0, 105.0, 20001)
    value = 1.0 - np.exp(-(time - 5.0) / 10.0)
    assert measure.settling_time(time, value, 1.0, 0.01) == pytest.approx(10.0 * math.log(100), rel=1e-3)


def test_settling_takes_the_last_exit():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    value = np.array([0.0, 0.98, 1.0, 1.2, 1.0, 1.0, 1.0, 1.0])
    assert measure.settling_time(time, value, 1.0, 0.05) == pytest.approx(3.75)

    mirrored = 2.0 - value
    assert measure.settling_time(time, mirrored, 1.0, 0.05) == pytest.approx(3.75)


def test_settling_ends():
    time = np.linspace(0.0, 1.0, 11)
    assert measure.settling_time(time, np.full(11, 0.5), 0.5, 0.1) == 0.0
    late = np.full(11, 0.5)
    late[-1] = 0.7
    assert measure.settling_time(time, late, 0.5, 0.1) == math.inf
    with pytest.raises(ValueError):
        measure.settling_time(time, np.full(10, 0.5), 0.5, 0.1)


# ============================================================================
# step response
# ============================================================================

STEP_TIME = np.linspace(0.0, 200e-9, 40001)
EDGE = 5e-9


def second_order(damping, size=0.05, level=0.6, natural=2 * math.pi * 50e6):
    """A node at level that steps by size at EDGE with the given damping, and its 1 V source."""
    after = np.clip(STEP_TIME - EDGE, 0.0, None)
    decay = damping * natural
    ringing = natural * math.sqrt(1 - damping ** 2)
    response = 1 - np.exp(-decay * after) * (np.cos(ringing * after)
                                             + decay / ringing * np.sin(ringing * after))
    return level + size * response, (STEP_TIME >= EDGE).astype(float)


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
@pytest.mark.parametrize("size", [0.05, -0.05])
def test_step_overshoot_second_order(damping, size):
    value, source = second_order(damping, size)
    step, overshoot, _ = measure.step_response(STEP_TIME, value, source, 0.01)
    assert step == pytest.approx(size, rel=1e-4)
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert overshoot == pytest.approx(expected, abs=0.05)


def test_step_settling_first_order():
    tau = 4e-9
    value = 0.6 - 0.05 * (1 - np.exp(-np.clip(STEP_TIME - EDGE, 0.0, None) / tau))
    source = -(STEP_TIME >= EDGE).astype(float)
    step, overshoot, settle = measure.step_response(STEP_TIME, value, source, 0.01)
    assert step == pytest.approx(-0.05, rel=1e-6)
    assert overshoot == pytest.approx(0.0, abs=1e-6)
    assert settle == pytest.approx(tau * math.log(100), rel=2e-3)


def test_step_response_refused():
    value, source = second_order(0.5)
    with pytest.raises(ValueError, match="does not step"):
        measure.step_response(STEP_TIME, value, np.zeros_like(source), 0.01)
    with pytest.raises(ValueError, match="does not move"):
        measure.step_response(STEP_TIME, np.full_like(value, 0.6), source, 0.01)
    drifting = value + 0.02 * (STEP_TIME < EDGE) * STEP_TIME / EDGE
    with pytest.raises(ValueError, match="before the edge"):
        measure.step_response(STEP_TIME, drifting, source, 0.01)
    early = (STEP_TIME >= STEP_TIME[2]).astype(float)
    with pytest.raises(ValueError, match="3 samples"):
        measure.step_response(STEP_TIME, value, early, 0.01)
    with pytest.raises(ValueError, match="band"):
        measure.step_response(STEP_TIME, value, source, 0.0)


# ============================================================================
# loop gain and phase margin
# ============================================================================

FREQ = np.logspace(1, 10, 901)
T_DC, POLE_1, POLE_2 = 1000.0, 1e5, 150e6


def two_pole(freq):
    return T_DC / ((1 + 1j * freq / POLE_1) * (1 + 1j * freq / POLE_2))


def two_pole_answer():
    a = 1.0 / (POLE_1 * POLE_2) ** 2
    b = 1.0 / POLE_1 ** 2 + 1.0 / POLE_2 ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b + 4 * a * (T_DC ** 2 - 1))) / (2 * a))
    margin = 180.0 - math.degrees(math.atan(crossover / POLE_1) + math.atan(crossover / POLE_2))
    return crossover, margin


def injections(freq, loop):
    """Tv and Ti of a break point with loading on both sides and a coupling capacitor across it.

    Each side is seen as a two-port in admittances (a, b; c, d). The double
    injection then gives T = (c - b)/(a + 2b + d), so c is chosen to make T
    the wanted loop.
    """
    omega = 2j * np.pi * freq
    coupling = 100e-15
    a = 1 / 10e3 + omega * (200e-15 + coupling)
    d = 1 / 50e3 + omega * (300e-15 + coupling)
    b = -omega * coupling
    c = b + loop * (a + 2 * b + d)
    return (a + c) / (b + d), (c + d) / (a + b)


def test_loop_gain_recovers_bilateral_loop():
    loop = two_pole(FREQ)
    tv, ti = injections(FREQ, loop)
    assert np.allclose(measure.loop_gain(tv, ti), loop, rtol=1e-9)

    crossover, margin = measure.phase_margin(FREQ, measure.loop_gain(tv, ti))
    expected_crossover, expected_margin = two_pole_answer()
    assert crossover == pytest.approx(expected_crossover, rel=5e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert 55.0 < expected_margin < 70.0


def test_voltage_injection_alone_is_off():
    loop = two_pole(FREQ)
    tv, _ = injections(FREQ, loop)
    _, margin = measure.phase_margin(FREQ, tv)
    assert abs(margin - two_pole_answer()[1]) > 2.0


def test_phase_margin_unwraps_past_180():
    pole = 1e6
    loop = 100.0 / (1 + 1j * FREQ / pole) ** 3
    crossover, margin = measure.phase_margin(FREQ, loop)
    expected = pole * math.sqrt(100.0 ** (2 / 3) - 1)
    assert crossover == pytest.approx(expected, rel=5e-3)
    assert margin == pytest.approx(180.0 - 3 * math.degrees(math.atan(expected / pole)), abs=0.2)
    assert margin < 0


def test_phase_margin_refused():
    loop = two_pole(FREQ)
    with pytest.raises(ValueError, match="positive at DC"):
        measure.phase_margin(FREQ, -loop)
    with pytest.raises(ValueError, match="starts below 1"):
        measure.phase_margin(FREQ, loop / 2000.0)
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin(FREQ[:300], loop[:300])
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        measure.phase_margin(FREQ, broken)
    with pytest.raises(ValueError):
        measure.loop_gain(loop[:10], loop[:11])


# ============================================================================
# bandwidth
# ============================================================================

def test_bandwidth_one_pole():
    freq = np.logspace(5, 10, 501)
    gain = 4.47 / (1 + 1j * freq / 120e6)
    assert measure.bandwidth(freq, gain) == pytest.approx(120e6, rel=2e-3)
    assert measure.bandwidth(freq, np.abs(gain)) == pytest.approx(120e6, rel=2e-3)


def test_bandwidth_peaked_two_pole():
    freq = np.logspace(5, 10, 501)
    natural, q = 100e6, 1.0
    s = 1j * freq / natural
    gain = 5.8 / (s ** 2 + s / q + 1)
    expected = natural * math.sqrt(1 - 1 / (2 * q * q) + math.sqrt((1 - 1 / (2 * q * q)) ** 2 + 1))
    assert measure.bandwidth(freq, gain) == pytest.approx(expected, rel=3e-3)


def test_bandwidth_refused():
    freq = np.logspace(5, 7, 101)
    with pytest.raises(ValueError, match="never falls"):
        measure.bandwidth(freq, 4.47 / (1 + 1j * freq / 120e6))
    with pytest.raises(ValueError):
        measure.bandwidth(freq[::-1], np.ones(101))


# ============================================================================
# line fit
# ============================================================================

X = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])

# Both shapes are orthogonal to a line on X, so the fit leaves them whole.
BOW = X ** 2 - 2.0
TWIST = X ** 3 - 3.4 * X


@pytest.mark.parametrize("residual, expected", [
    (0.5 * BOW + TWIST,  2.9),
    (0.5 * BOW - TWIST,  2.9),
    (-0.5 * BOW + TWIST, 2.9),
    (-(0.5 * BOW + TWIST), 2.9),
])
def test_fit_deviation_known(residual, expected):
    y = 3.0 * X + 5.0 + residual
    assert measure.fit_deviation_pct(X, y, 20.0) == pytest.approx(expected / 20.0 * 100.0, rel=1e-9)
    assert measure.fit_deviation_pct(X[::-1], y[::-1], 20.0) == pytest.approx(expected / 20.0 * 100.0, rel=1e-9)


def test_fit_deviation_refused():
    with pytest.raises(ValueError):
        measure.fit_deviation_pct(X, 3.0 * X, 0.0)
    with pytest.raises(ValueError):
        measure.fit_deviation_pct(X[:2], X[:2], 1.0)
    with pytest.raises(ValueError):
        measure.fit_deviation_pct(X, np.array([0.0, 1.0, np.nan, 3.0, 4.0]), 1.0)


# ============================================================================
# integrated noise
# ============================================================================

NOISE_FREQ = np.logspace(5, 9, 81)


def test_noise_white():
    density = np.full(NOISE_FREQ.size, 9e-9)
    assert measure.integrated_noise(NOISE_FREQ, density, 1e6, 100e6) == pytest.approx(9e-9 * math.sqrt(99e6), rel=1e-9)


def test_noise_rising_band_edges_off_grid():
    # Power linear in frequency integrates exactly under the trapezoid rule.
    density = np.sqrt(1e-25 * NOISE_FREQ)
    low, high = 1.3e6, 87e6
    expected = math.sqrt(1e-25 * (high ** 2 - low ** 2) / 2)
    assert measure.integrated_noise(NOISE_FREQ, density, low, high) == pytest.approx(expected, rel=1e-3)


def test_noise_refused():
    density = np.full(NOISE_FREQ.size, 9e-9)
    with pytest.raises(ValueError, match="outside"):
        measure.integrated_noise(NOISE_FREQ, density, 1e6, 2e9)
    with pytest.raises(ValueError, match="outside"):
        measure.integrated_noise(NOISE_FREQ, density, 1e4, 1e8)
    with pytest.raises(ValueError, match="reversed"):
        measure.integrated_noise(NOISE_FREQ, density, 1e8, 1e6)
    density[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.integrated_noise(NOISE_FREQ, density, 1e6, 1e8)


def test_phase_margin_reads_a_leading_phase_as_its_nyquist_angle():
    # A loop whose phase runs up to +190 degrees at the crossover sits 10 degrees
    # from -1, and must not be read as a margin of 370 degrees.
    freq = np.logspace(3, 9, 601)
    pole = 1e5
    loop = 100.0 * np.exp(1j * np.radians(190.0) * np.log10(freq / 1e3) / 3.0) / np.sqrt(1 + (freq / pole) ** 2)
    crossover, margin = measure.phase_margin(freq, loop)
    phase = 190.0 * math.log10(crossover / 1e3) / 3.0
    assert margin == pytest.approx((180.0 + phase + 180.0) % 360.0 - 180.0, abs=0.5)
    assert margin < 180.0


def test_window_mean_drops_a_repeated_breakpoint():
    time = np.array([0.0, 1.0, 2.0, 2.0, 3.0, 4.0])
    signal = np.array([1.0, 1.0, 1.0, 1.0, 3.0, 3.0])
    assert measure.window_mean(time, signal, [(0.0, 4.0)]) == pytest.approx(7.0 / 4.0)
    assert measure.window_mean(time, signal, [(2.0, 4.0)]) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        measure.window_mean(np.array([0.0, 2.0, 1.0, 3.0]), np.ones(4), [(0.0, 3.0)])
