# ============================================================================
# post.py  --  figures from the testbenches' waveform files
# ============================================================================
"""Run as: python3 -m witsense.post BENCH, after a deck has written its files in $SIGNOFF_DIR."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, opmargin, trim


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
NOISE_BAND = (1e6, 1e8)

# The core's devices are grouped by their nets, because an extracted core renumbers
# them. The feedback network stays a schematic, so its devices are grouped by name.
# Everything else, harness included, is counted as rest.
CORE_GROUPS = ("pair", "fold", "loads", "cmfb")
NOISE_GROUPS = (
    ("rin",      r"\.xfbnet\.xrin_"),
    ("strings",  r"\.xfbnet\.xr(s|up)_"),
    ("switches", r"\.xfbnet\.xm_"),
)
NOISE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
NOISE_SUM_TOLERANCE = 0.01


def _didt(freq, density):
    """Strap-current noise density in A/sqrt(Hz) as di/dt in mA/ns per sqrt(Hz)."""
    return 2 * np.pi * freq * density / 1e6


def device_noise(names, table):
    """Input-referred noise power density of each device, from a noise1 rawfile.

    ngspice writes onoise_DEVICE for each device and onoise_DEVICE_SOURCE for its
    sources, so a vector whose name extends another one by _SOURCE is left out.
    Returns (freq, {device: A^2/Hz at the strap current source}).
    """
    index = {name: column for column, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in index:
            raise ValueError(f"the noise rawfile has no {needed}")
    freq = table[:, index["frequency"]]
    output = table[:, index["onoise_spectrum"]]
    source = table[:, index["inoise_spectrum"]]
    if np.any(output <= 0) or np.any(source <= 0):
        raise ValueError("the noise rawfile has a total density of zero or less")
    gain = output / source

    known = set(names)
    devices = {}
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        parts = name.split("_")
        if any("_".join(parts[:cut]) in known for cut in range(2, len(parts))):
            continue
        if name[len("onoise_"):] in devices:
            raise ValueError(f"device {name} appears twice in the noise rawfile")
        devices[name[len("onoise_"):]] = (table[:, column] / gain) ** 2
    if not devices:
        raise ValueError("the noise rawfile holds no device vectors")

    # The devices must add up to the total, or a vector was missed or counted twice.
    ratio = sum(devices.values()) / (output / gain) ** 2
    if np.max(np.abs(ratio - 1.0)) > NOISE_SUM_TOLERANCE:
        raise ValueError(f"device noise adds up to {np.min(ratio):.4g} to {np.max(ratio):.4g} "
                         "of the total")
    return freq, devices


def _own_name(net):
    """A net's name inside its block: xcore.xota.fold_p, xcore.xota_fold_p and fold_p give fold_p."""
    name = net.rsplit(".", 1)[-1]
    for block in ("xota_", "xcmfb_"):
        if name.startswith(block):
            name = name[len(block):]
    return name


def core_group(device):
    """Noise group of one core device, from its model and nets."""
    nets = [_own_name(net) for net in device.nets]
    if any("xcmfb" in net for net in device.nets) or ".xcmfb." in device.path:
        return "cmfb"
    if device.model.startswith("sg13_lv_"):
        drain, gate, source = nets[:3]
        if gate in ("sum_p", "sum_n"):
            return "pair"
        if gate == "vbn" and {"fold_p", "fold_n"} & {drain, source}:
            return "fold"
        if gate == "vbp" and {"top_p", "top_n"} & {drain, source}:
            return "loads"
    return None


def core_groups(netlist_text):
    """Instance path (xcore.x11) to noise group for every grouped device of the core."""
    cells = opmargin.subcircuits(netlist_text)
    found = opmargin.cell_leaves(cells, "witsense_core", "xcore", NOISE_MODELS)
    return {device.path: group for device in found if (group := core_group(device))}


def _device_path(name):
    """n.xdut.xcore.x11.nsg13_lv_pmos gives xcore.x11."""
    parts = name.lower().split(".")
    if len(parts) < 3 or parts[0] != "n":
        return None
    parts = parts[2:] if parts[1] == "xdut" else parts[1:]
    return ".".join(parts[:-1])


def group_noise(devices, groups, core, core_names=CORE_GROUPS):
    """Add the device powers into the core groups, the named groups and rest.

    core maps instance paths to the groups in core_names. An empty group is an error.
    """
    patterns = [(group, re.compile(pattern)) for group, pattern in groups]
    names = [*core_names, *(group for group, _ in groups)]
    members = {group: [] for group in [*names, "rest"]}
    for device, power in devices.items():
        group = core.get(_device_path(device))
        if group is None:
            group = next((group for group, pattern in patterns if pattern.search(device)), "rest")
        members[group].append(power)
    empty = [group for group in names if not members[group]]
    if empty:
        raise ValueError(f"no device falls in the noise group {', '.join(empty)}")
    zero = np.zeros_like(next(iter(devices.values())))
    return {group: sum(powers, zero) for group, powers in members.items()}


def noise(folder):
    freq, density = measure.read_wrdata(folder / "noise.txt", 1)
    total = measure.integrated_noise(freq, _didt(freq, density), *NOISE_BAND)
    figures = {"input_noise_ma_per_ns": total}

    # contributors
    names, table = measure.read_raw(folder / "contributors.raw")
    other, devices = device_noise(names, table)
    _same_axis(freq, other)
    shares = {}
    netlist = (folder / "cells.spice").read_text()
    for group, power in group_noise(devices, NOISE_GROUPS, core_groups(netlist)).items():
        rms = measure.integrated_noise(freq, _didt(freq, np.sqrt(power)), *NOISE_BAND)
        figures[f"noise_{group}_ma_per_ns"] = rms
        shares[f"noise_share_{group}_pct"] = 100 * (rms / total) ** 2
    figures.update(shares)
    return figures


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
    return freq, measure.loop_gain(-vy / vx, iy / ix)


def loop_gain_figures(folder, stem, codes):
    figures, margins = {}, []
    for code in codes:
        freq, loop = _loop(folder, stem, code)
        crossover, margin = measure.phase_margin(freq, loop)
        figures[f"crossover_mhz_code{code}"] = crossover / 1e6
        figures[f"phase_margin_deg_code{code}"] = margin
        figures[f"dc_loop_gain_code{code}"] = float(abs(loop[0]))
        margins.append(margin)
    figures["phase_margin_deg"] = min(margins)
    return figures


# ---------------------------------------------------------------- common-mode step
CM_STEP_CODES = (0, 31)
CM_STEP_BAND = 0.01       # share of the step for the settling time


def cm_step(folder):
    figures = {}
    for code in CM_STEP_CODES:
        time, common, source = measure.read_wrdata(folder / f"cm_step_code{code}.txt", 2)
        step, overshoot, settle = measure.step_response(time, common, source, CM_STEP_BAND)
        figures[f"step_mv_code{code}"] = abs(step) * 1e3
        figures[f"overshoot_pct_code{code}"] = overshoot
        figures[f"settle_ns_code{code}"] = settle * 1e9
    figures["overshoot_pct"] = max(figures[f"overshoot_pct_code{code}"] for code in CM_STEP_CODES)
    figures["settle_ns"] = max(figures[f"settle_ns_code{code}"] for code in CM_STEP_CODES)
    return figures


BENCHES = {
    "function": function,
    "loop_dm": lambda folder: loop_gain_figures(folder, "loop", (0, 31)),
    "loop_cm": lambda folder: loop_gain_figures(folder, "cmloop", (0, 31)),
    "cm_step": cm_step,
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
