# ============================================================================
# post.py  --  figures from the testbenches' waveform files
# ============================================================================
"""Run as: python3 -m witsense.post BENCH, after a deck has written its files in $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, trim


def _folder():
    value = os.environ.get("SIGNOFF_DIR", "").strip()
    if not value:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(value)


# ---------------------------------------------------------------- function
def function(folder):
    time, output = measure.read_wrdata(folder / "wave.txt", 1)
    return {"sensitivity": trim.Stimulus().sensitivity(time * 1e9, output * 1e3)}


# ---------------------------------------------------------------- small-signal helpers
def _per_didt(freq, output):
    """Output per strap di/dt in mV per mA/ns, from an AC run with 1 A in the strap."""
    return output / (2j * np.pi * freq) * 1e9


# ---------------------------------------------------------------- ac
def ac(folder):
    freq, output = measure.read_wrdata(folder / "ac.txt", 1, complex_values=True)
    response = _per_didt(freq, output)
    return {"bandwidth_mhz": measure.bandwidth(freq, response) / 1e6,
            "sensitivity_ac": abs(response[0])}


# ---------------------------------------------------------------- rejection
def _band(freq, band):
    chosen = (freq >= band[0] * 0.999) & (freq <= band[1] * 1.001)
    if not chosen.any():
        raise ValueError(f"no frequency in {band[0]:g} to {band[1]:g} Hz")
    return chosen


def _same_axis(freq, other):
    if freq.shape != other.shape or not np.allclose(freq, other):
        raise ValueError("the two AC runs have different frequencies")


def _rejection(folder, other, band):
    """Worst ratio in dB of the differential gain to the gain from another input.

    A disturbance v gives the output of a spiral voltage v/ratio, which is the di/dt
    of v/(ratio M), so the ratio is the same when read as equivalent di/dt.
    """
    freq, differential = measure.read_wrdata(folder / "differential.txt", 1, complex_values=True)
    same, disturbed = measure.read_wrdata(folder / f"{other}.txt", 1, complex_values=True)
    _same_axis(freq, same)
    chosen = _band(freq, band)
    return float(np.min(20 * np.log10(np.abs(differential[chosen]) / np.abs(disturbed[chosen]))))


def cmrr(folder):
    """Common-mode voltage on the spiral, worst up to 100 MHz."""
    return {"rejection_db": _rejection(folder, "common", (1e5, 1e8))}


def psrr(folder):
    """Ripple on avdd, at 10 MHz."""
    return {"rejection_db": _rejection(folder, "supply", (1e7, 1e7))}


# ---------------------------------------------------------------- linearity
def linearity(folder):
    source, output = measure.read_wrdata(folder / "linearity.txt", 1)
    centre = np.interp(0.0, source, output)
    inside = np.abs(output - centre) <= 0.300
    if inside.sum() < 5:
        raise ValueError("fewer than 5 sweep points inside +-300 mV of output")
    return {"deviation_pct": measure.fit_deviation_pct(source[inside], output[inside], 0.300)}


# ---------------------------------------------------------------- noise
def noise(folder):
    freq, density = measure.read_wrdata(folder / "noise.txt", 1)
    didt = 2 * np.pi * freq * density / 1e6
    return {"input_noise_ma_per_ns": measure.integrated_noise(freq, didt, 1e6, 1e8)}


# ---------------------------------------------------------------- start-up
STARTUP_RUNS = ("ramp", "late_iref", "high", "low")
STARTUP_WINDOW = 0.100    # V from avdd/2 where the output common mode must end
STARTUP_BAND = 0.010      # V about its final value


def startup(folder):
    figures = {}
    for run in STARTUP_RUNS:
        time, common, supply = measure.read_wrdata(folder / f"startup_{run}.txt", 2)
        final = common[-1]
        if abs(final - supply[-1] / 2) > STARTUP_WINDOW:
            settle = float("inf")
        else:
            settle = measure.settling_time(time, common, final, STARTUP_BAND)
        figures[f"settle_us_{run}"] = settle * 1e6
        figures[f"final_common_mode_{run}"] = final
    figures["settle_us"] = max(figures[f"settle_us_{run}"] for run in STARTUP_RUNS)
    return figures


# ---------------------------------------------------------------- loop gain
def _loop(folder, stem, code):
    freq, vx, vy = measure.read_wrdata(folder / f"{stem}_v{code}.txt", 2, complex_values=True)
    other, ix, iy = measure.read_wrdata(folder / f"{stem}_i{code}.txt", 2, complex_values=True)
    _same_axis(freq, other)
    # iy is the current from the injection node into the returning side.
    loop = measure.loop_gain(-vy / vx, iy / ix)
    return measure.phase_margin(freq, loop)


def loop_gain_figures(folder, stem, codes):
    figures, margins = {}, []
    for code in codes:
        crossover, margin = _loop(folder, stem, code)
        figures[f"crossover_mhz_code{code}"] = crossover / 1e6
        figures[f"phase_margin_deg_code{code}"] = margin
        margins.append(margin)
    figures["phase_margin_deg"] = min(margins)
    return figures


BENCHES = {
    "function": function,
    "loop_dm": lambda folder: loop_gain_figures(folder, "loop", (0, 31)),
    "loop_cm": lambda folder: loop_gain_figures(folder, "cmloop", (0, 31)),
    "core_loop": lambda folder: loop_gain_figures(folder, "loop", (0,)),
    "ac": ac,
    "cmrr": cmrr,
    "psrr": psrr,
    "linearity": linearity,
    "noise": noise,
    "startup": startup,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    try:
        folder = Path(options.folder) if options.folder else _folder()
        figures = BENCHES[options.bench](folder)
    except (ValueError, OSError) as error:
        print(f"post {options.bench} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
