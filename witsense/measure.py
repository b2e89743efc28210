# ============================================================================
# measure.py  --  waveform measurements for the benches
# ============================================================================

import math
from pathlib import Path

import numpy as np

SQRT_HALF = 1.0 / math.sqrt(2.0)


# ============================================================================
# input checks
# ============================================================================

def _real(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if np.isnan(array).any() or np.isinf(array).any():
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _axis(values, name, minimum=2):
    array = _real(values, name)
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points, has {array.size}")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _paired(axis, values, axis_name, name, complex_values=False):
    axis = _axis(axis, axis_name)
    if complex_values:
        values = np.asarray(values, dtype=complex)
        if values.ndim != 1 or not np.isfinite(values).all():
            raise ValueError(f"{name} must be one-dimensional and finite")
    else:
        values = _real(values, name)
    if values.size != axis.size:
        raise ValueError(f"{name} has {values.size} points against {axis.size} of {axis_name}")
    return axis, values


# ============================================================================
# ngspice wrdata files
# ============================================================================

def read_wrdata(path, columns, complex_values=False):
    """Read a wrdata file of `columns` vectors; return (x, y1, ..., yn).

    Every vector is written as x, y (x, re, im when complex_values is set),
    and the x columns must agree.
    """
    if isinstance(columns, bool) or not isinstance(columns, int) or columns < 1:
        raise ValueError(f"columns must be a positive integer, not {columns!r}")
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file at {path}")

    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width * columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width * columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if not rows:
        raise ValueError(f"{path} holds no data")

    table = np.array(rows)
    if not np.isfinite(table).all():
        raise ValueError(f"{path} holds NaN or infinite values")
    x = table[:, 0]
    vectors = []
    for index in range(columns):
        start = index * width
        if not np.array_equal(table[:, start], x):
            raise ValueError(f"{path}: x column of vector {index + 1} differs from the first")
        if complex_values:
            vectors.append(table[:, start + 1] + 1j * table[:, start + 2])
        else:
            vectors.append(table[:, start + 1])
    return (x, *vectors)


# ============================================================================
# ngspice binary rawfiles
# ============================================================================

def read_raw(path):
    """Read one plot of real vectors from an ngspice binary rawfile.

    Returns (names, table), the vector names in file order and a table with one
    row a point and one column a vector. Names may hold spaces and repeats.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no rawfile at {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} has no binary section")
    lines = data[:marker].decode("ascii", errors="replace").splitlines()

    # header
    fields = {}
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split("\t") for entry in lines[number + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: flags '{fields.get('Flags')}', expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no vector or point count in the header") from None
    if count < 1 or points < 1:
        raise ValueError(f"{path}: {count} vectors of {points} points")

    # vector list, tab-separated as index, name, type
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} vector lines against a count of {count}")
    for index, line in enumerate(names):
        if len(line) < 4 or line[1] != str(index) or not line[2]:
            text = " ".join(line).strip()
            raise ValueError(f"{path}: vector line {index} is '{text}'")
    names = [line[2] for line in names]

    # values
    payload = data[marker + len(b"Binary:\n"):]
    if len(payload) != count * points * 8:
        raise ValueError(f"{path}: {len(payload)} bytes of values, expected {count * points * 8}")
    table = np.frombuffer(payload, dtype="<f8").reshape(points, count)
    if not np.isfinite(table).all():
        raise ValueError(f"{path} holds NaN or infinite values")
    return names, table


# ============================================================================
# transient
# ============================================================================

def _transient(time, signal):
    """A transient record with repeated time points dropped.

    ngspice can write one time point twice at a breakpoint. The later sample of
    each such pair is kept, and a time that goes backwards is still refused.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim == 1 and signal.shape == time.shape and time.size > 1:
        steps = np.diff(time)
        if np.all(steps >= 0):
            keep = np.append(steps > 0, True)
            time, signal = time[keep], signal[keep]
    return _paired(time, signal, "time", "signal")


def window_mean(time, signal, windows):
    """Time-weighted mean over the union of windows [(start, stop), ...]."""
    time, signal = _transient(time, signal)
    if len(windows) == 0:
        raise ValueError("no windows given")

    # Window edges may miss the record ends by rounding (50 ns written as 4.9999999999e-08).
    slack = 1e-9 * (time[-1] - time[0])
    area = 0.0
    duration = 0.0
    for start, stop in windows:
        if not stop > start:
            raise ValueError(f"window [{start}, {stop}] is empty or reversed")
        if start < time[0] - slack or stop > time[-1] + slack:
            raise ValueError(f"window [{start}, {stop}] lies outside the record "
                             f"[{time[0]}, {time[-1]}]")
        start, stop = max(start, time[0]), min(stop, time[-1])
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"window [{start}, {stop}] holds fewer than 3 samples")

        # Edges are interpolated so that the mean does not depend on where the time steps fall.
        grid = np.unique(np.concatenate(([start], time[inside], [stop])))
        values = np.interp(grid, time, signal)
        area += np.trapezoid(values, grid)
        duration += stop - start
    return area / duration


def plateau_difference(time, signal, high_windows, low_windows):
    """Mean inside the high windows minus the mean inside the low windows."""
    return window_mean(time, signal, high_windows) - window_mean(time, signal, low_windows)


def settling_time(time, value, target, band):
    """Time from time[0] until the value last leaves target +/- band.

    The re-entry point is interpolated between the last sample outside the
    band and the next one. Returns math.inf when the last sample is outside
    and 0 when every sample is inside.
    """
    time, value = _transient(time, value)
    if not (math.isfinite(target) and math.isfinite(band)) or band <= 0:
        raise ValueError("target must be finite and band positive")

    error = np.abs(value - target)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return math.inf

    # linear re-entry
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - time[0])


def step_response(time, value, source, band):
    """Step, overshoot and settling time of a node that follows a stepped source.

    The step starts where the source first passes half of its whole step. The node's
    level is its mean before that, and it must hold that level to a tenth of the step.
    The final value is the mean over the last tenth of the record. Returns (step,
    overshoot past the final value in percent of the step, time from the edge until
    the node stays within band times the step of its final value).
    """
    samples = time
    time, value = _transient(samples, value)
    _, source = _transient(samples, source)
    if not math.isfinite(band) or band <= 0:
        raise ValueError("band must be positive")

    # edge
    edge = source[-1] - source[0]
    if edge == 0:
        raise ValueError("the source does not step")
    passed = np.flatnonzero((source - source[0]) * math.copysign(1.0, edge) >= abs(edge) / 2)
    start = passed[0]
    if start < 3:
        raise ValueError("the source steps before the record has 3 samples")

    # levels before and after
    level = window_mean(time, value, [(time[0], time[start])])
    tail = time[-1] - 0.1 * (time[-1] - time[start])
    final = window_mean(time, value, [(tail, time[-1])])
    step = final - level
    if abs(step) <= 1e-9 * max(abs(level), abs(final)):
        raise ValueError("the node does not move")
    drift = np.max(np.abs(value[:start] - level))
    if drift > 0.1 * abs(step):
        raise ValueError(f"the node moves {drift:.3g} before the edge, against a step of {step:.3g}")

    past = (value[start:] - final) * math.copysign(1.0, step)
    overshoot = max(0.0, float(np.max(past))) / abs(step) * 100.0
    settle = settling_time(time[start:], value[start:], final, band * abs(step))
    return float(step), overshoot, settle


# ============================================================================
# small signal
# ============================================================================

def loop_gain(tv, ti):
    """Loop gain from a voltage-injection and a current-injection run.

    tv = -vy/vx and ti = -iy/ix, where x is the side driven by the injection
    and y the side that returns it. A negative-feedback loop then has T
    positive at DC. Middlebrook's combination T = (Tv Ti - 1)/(Tv + Ti + 2)
    holds for a loop with reverse transmission through the break point.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1:
        raise ValueError("tv and ti must be one-dimensional and of equal length")
    if not (np.isfinite(tv).all() and np.isfinite(ti).all()):
        raise ValueError("tv or ti holds NaN or infinite values")
    denominator = tv + ti + 2.0
    if np.any(denominator == 0):
        raise ValueError("Tv + Ti + 2 is zero at some frequency")
    return (tv * ti - 1.0) / denominator


def _log_crossing(freq, level, index, target):
    """Frequency where level (in dB or log units) reaches target between index and index + 1."""
    fraction = (level[index] - target) / (level[index] - level[index + 1])
    logs = np.log10(freq[index:index + 2])
    return 10.0 ** (logs[0] + fraction * (logs[1] - logs[0])), fraction


def phase_margin(freq, loop):
    """Return (crossover_hz, margin_deg) of a loop gain T positive at DC.

    The crossover is the first frequency where |T| falls through 1. The
    phase is unwrapped from the lowest frequency, taken in (-180, 180] there,
    and the margin is 180 + arg(T) at the crossover.
    """
    freq, loop = _paired(freq, loop, "freq", "loop", complex_values=True)
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")
    if magnitude[0] < 1.0:
        raise ValueError(f"|T| starts below 1 ({magnitude[0]:.4g}) at {freq[0]:.4g} Hz")

    # A sign error shows as a phase near 180 degrees at DC, so it is refused here.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 120.0:
        raise ValueError(f"arg(T) is {phase[0]:.1f} deg at {freq[0]:.4g} Hz, "
                         "not a negative-feedback loop with T positive at DC")

    level = np.log10(magnitude)
    falls = np.flatnonzero((level[:-1] >= 0.0) & (level[1:] < 0.0))
    if falls.size == 0:
        raise ValueError("|T| never falls through 1 in the record")
    index = falls[0]
    crossover, fraction = _log_crossing(freq, level, index, 0.0)
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    # The phase is unwrapped to follow the curve, but the margin is the angle to -1 on the
    # Nyquist plot, so a phase that has run up past +180 degrees is read as the same point
    # below -180 degrees.
    margin = (180.0 + crossing_phase + 180.0) % 360.0 - 180.0
    return float(crossover), float(margin)


def bandwidth(freq, gain):
    """-3 dB frequency (1/sqrt(2) of the gain at the first point)."""
    complex_values = np.iscomplexobj(gain)
    freq, gain = _paired(freq, gain, "freq", "gain", complex_values=complex_values)
    magnitude = np.abs(gain)
    if magnitude[0] == 0:
        raise ValueError("gain is zero at the first frequency")

    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(magnitude / magnitude[0])
    edge = 20.0 * math.log10(SQRT_HALF)
    falls = np.flatnonzero((level[:-1] > edge) & (level[1:] <= edge))
    if falls.size == 0:
        raise ValueError("gain never falls 3 dB below its low-frequency value")
    crossing, _ = _log_crossing(freq, level, falls[0], edge)
    return float(crossing)


def integrated_noise(freq, density, low, high):
    """RMS of a noise density (per sqrt(Hz)) integrated from low to high."""
    freq, density = _paired(freq, density, "freq", "density")
    if np.any(density < 0):
        raise ValueError("noise density is negative")
    if not (math.isfinite(low) and math.isfinite(high)) or not high > low:
        raise ValueError(f"band [{low}, {high}] is empty or reversed")
    if low < freq[0] or high > freq[-1]:
        raise ValueError(f"band [{low}, {high}] lies outside the data [{freq[0]}, {freq[-1]}]")

    power = density ** 2
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    return float(math.sqrt(np.trapezoid(np.interp(grid, freq, power), grid)))


# ============================================================================
# DC
# ============================================================================

def fit_deviation_pct(x, y, span):
    """Largest distance from the least-squares line, in percent of span."""
    x = _real(x, "x")
    y = _real(y, "y")
    if x.size != y.size:
        raise ValueError(f"x has {x.size} points against {y.size} of y")
    if x.size < 3 or np.ptp(x) == 0:
        raise ValueError("a line fit needs at least 3 points at 2 or more x values")
    if not math.isfinite(span) or span <= 0:
        raise ValueError("span must be positive")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    return float(np.max(np.abs(residual)) / span * 100.0)
