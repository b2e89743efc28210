# ============================================================================
# model_bench.py  --  model parameters from block runs, trim and agreement
# ============================================================================
"""Sign-off command benches: python3 -m witsense.model_bench {agreement,sweep}"""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model, post, spice, trim
from .spice import ROOT

FBNET_DECK = ROOT / "bench" / "model_fbnet.sp"
OTA_DECK = ROOT / "bench" / "model_ota.sp"
FUNCTION_DECK = ROOT / "bench" / "function.sp"

FIT_CODE      = 15           # gain code of the OTA run
FIT_BAND      = (5e6, 400e6)   # band where the network's capacitances are fitted
INPUT_HZ      = 100e6        # frequency where the OTA gate capacitance is read
OFFSET_CODES  = (16, 47, 31)
NETWORK_PARTS = (".xfbnet.", ".xcoupler.")

SWEEP = tuple(round(0.55 + 0.01 * step, 2) for step in range(26))
AGREEMENT_K = 0.67


class ModelError(RuntimeError):
    pass


# ============================================================================
# readers
# ============================================================================

_PRINTED = re.compile(r"(?m)^\s*(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def printed(log, names):
    """Every printed value of each name, in the order of the log."""
    found = {name: [] for name in names}
    for match in _PRINTED.finditer(log):
        if match[1] in found:
            found[match[1]].append(float(match[2]))
    return found


def sections(log):
    """(above, below, common) in Ohm from a model_fbnet log, both sides averaged."""
    names = ("k", "above_p", "above_n", "below_p", "below_n", "common_p", "common_n")
    found = printed(log, names)
    for name in names:
        if len(found[name]) != model.GAIN_CODES:
            raise ModelError(f"model_fbnet printed {name} {len(found[name])} times, not {model.GAIN_CODES}")
    if found["k"] != list(range(model.GAIN_CODES)):
        raise ModelError("model_fbnet printed its codes out of order")
    values = {name: np.array(found[name]) for name in names[1:]}
    if any(np.any(~np.isfinite(value) | (value <= 0)) for value in values.values()):
        raise ModelError("model_fbnet printed a resistance that is not positive")
    above = tuple((values["above_p"] + values["above_n"]) / 2)
    below = tuple((values["below_p"] + values["below_n"]) / 2)
    common = float(np.mean([*values["common_p"], *values["common_n"]]))
    return above, below, common


def offsets(log):
    """Output offsets in V at offset codes 16, 47 and 31 from a model_ota log."""
    found = printed(log, ("offset_low", "offset_high", "offset_mid"))
    values = []
    for name in ("offset_low", "offset_high", "offset_mid"):
        if len(found[name]) != 1:
            raise ModelError(f"model_ota printed {name} {len(found[name])} times, not once")
        values.append(found[name][0])
    return dict(zip(OFFSET_CODES, values))


# ============================================================================
# fits
# ============================================================================

def _at(freq, values, target):
    """Complex value at target by interpolation on a log axis."""
    if not freq[0] <= target <= freq[-1]:
        raise ModelError(f"{target:g} Hz lies outside the record")
    axis = np.log10(freq)
    point = math.log10(target)
    return complex(np.interp(point, axis, values.real), np.interp(point, axis, values.imag))


FIT_ZEROS, FIT_POLES = 2, 4
FIT_TOP_HZ           = 2e9
FIT_PASSES           = 12
FIT_ERROR            = 0.02


def fit_rational(freq, response, zeros=FIT_ZEROS, poles=FIT_POLES, top=FIT_TOP_HZ):
    """N(s)/D(s) with D(0) = 1 through a complex response, highest powers first.

    Levy's linear fit, reweighted by the last denominator (Sanathanan and Koerner),
    on s scaled to 100 MHz. The fit must hold within 2 % up to half of top.
    """
    keep = freq <= top
    if np.count_nonzero(keep) < 2 * (zeros + poles + 1):
        raise ModelError("too few points below the fit's top frequency")
    scale = 2 * math.pi * 1e8
    s = 2j * math.pi * freq[keep] / scale
    values = response[keep]
    weight = np.ones(values.size)
    for _ in range(FIT_PASSES):
        columns = [s ** power for power in range(zeros + 1)] + [-values * s ** power for power in range(1, poles + 1)]
        matrix = np.array(columns).T / weight[:, None]
        target = values / weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = np.abs(np.polyval(denominator[::-1], s))

    check = freq <= top / 2
    fitted = np.polyval(numerator[::-1], 2j * math.pi * freq[check] / scale) / \
        np.polyval(denominator[::-1], 2j * math.pi * freq[check] / scale)
    error = float(np.max(np.abs(fitted / response[check] - 1)))
    if error > FIT_ERROR:
        raise ModelError(f"the rational fit of the OTA is {100 * error:.1f} % off its response")
    powers = scale ** -np.arange(max(zeros, poles) + 1)
    return tuple(numerator * powers[:zeros + 1])[::-1], tuple(denominator * powers[:poles + 1])[::-1]


NETWORK_START = (60e-15, 100e-15, 500e-15, 300.0)     # lead, tap, node (F), switch (Ohm)
NETWORK_PASSES = 200
NETWORK_ERROR = 0.01


def network_feedback(parts, above, below, freq):
    """Sum node over output with the OTA gate absent, for (lead, tap, node, switch)."""
    network = model.Network((above,) * model.GAIN_CODES, (below,) * model.GAIN_CODES, 1.0, *parts)
    from_output, _, det = model.sum_node(above, below, network)
    s = 2j * math.pi * np.asarray(freq)
    return np.polyval(from_output, s) / np.polyval(det, s)


def fit_network(freq, feedback, above, below, band=FIT_BAND):
    """(lead, tap, node, switch) through the measured feedback factor over band.

    Levenberg-Marquardt on the logarithms of the four values, which keeps them
    positive. The fit must hold within 1 % rms over the band.
    """
    keep = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(keep) < 8:
        raise ModelError("too few points in the network's fit band")
    freq, feedback = freq[keep], feedback[keep]

    def residual(logs):
        error = network_feedback(np.exp(logs), above, below, freq) / feedback - 1
        return np.concatenate([error.real, error.imag])

    logs, damping = np.log(NETWORK_START), 1e-2
    for _ in range(NETWORK_PASSES):
        error = residual(logs)
        jacobian = np.empty((error.size, logs.size))
        for index in range(logs.size):
            shift = np.zeros(logs.size)
            shift[index] = 1e-6
            jacobian[:, index] = (residual(logs + shift) - error) / 1e-6
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        if np.sum(residual(logs + step) ** 2) < np.sum(error ** 2):
            logs, damping = logs + step, damping * 0.3
        else:
            damping *= 10
    rms = float(np.sqrt(np.mean(residual(logs) ** 2)))
    if rms > NETWORK_ERROR:
        raise ModelError(f"the network fits its feedback factor only to {100 * rms:.2f} % rms")
    return tuple(float(value) for value in np.exp(logs))


def ota_noise(raw):
    """Input-referred OTA noise in V/sqrt(Hz): every device outside the network and spiral."""
    names, table = measure.read_raw(raw)
    freq, devices = post.device_noise(names, table)
    own = [power for name, power in devices.items() if not any(part in name for part in NETWORK_PARTS)]
    if not own:
        raise ModelError("the OTA noise run holds no OTA device")
    return tuple(freq), tuple(np.sqrt(sum(own)))


# ============================================================================
# characterisation
# ============================================================================

@dataclass
class BlockRuns:
    """Runs the block decks with a header and a netlist, one folder each.

    standalone runs load the kit's models themselves; under signoff the start-up
    file comes from the environment.
    """

    header:     Path
    netlist:    Path
    folder:     Path
    standalone: bool = False

    def __call__(self, deck, name, params, outputs=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        text = spice.build_deck(deck, self.header, self.netlist, params)
        return folder, spice.run(text, folder, standalone=self.standalone, outputs=outputs)


def characterise(runs, temp, vdd):
    """The macro's model at one condition, from the feedback network and OTA runs."""
    supply = {"vdd": f"{vdd:g}", "vdig": f"{vdd:g}"}
    _, log = runs(FBNET_DECK, "fbnet", {"vdd": f"{vdd:g}"})
    above, below, common = sections(log)

    folder, log = runs(OTA_DECK, "ota", supply, outputs=("ota_ac.txt", "ota_noise.raw"))
    freq, inputs, outputs, feedback, current = measure.read_wrdata(folder / "ota_ac.txt", 4, complex_values=True)
    r2 = model.spiral_ohm(temp)
    numerator, denominator = fit_rational(freq, outputs / inputs)
    input_cap = (_at(freq, current / (inputs / 2), INPUT_HZ) / (2j * math.pi * INPUT_HZ)).real
    source = model.source_ohm(r2, common)
    parts = fit_network(freq, -feedback / outputs, above[FIT_CODE], below[FIT_CODE] + source)
    network = model.Network(above, below, common, *parts)

    measured = offsets(log)
    noise_gain = 1.0 + model.gain_law(network, FIT_CODE, r2)
    step = (measured[47] - measured[16]) / (47 - 16) / noise_gain
    offset = measured[31] / noise_gain - step * model.offset_steps(31)
    ota = model.Ota(numerator, denominator, input_cap, offset, step, ota_noise(folder / "ota_noise.raw"))
    return model.Macro(network, ota, temp)


# ============================================================================
# trim on the model
# ============================================================================

class ModelTrim:
    """simulate() for trim.production_trim on the model."""

    def __init__(self, at_trim, at_corner, series_mv=0.0):
        self.macros = {"trim": at_trim, "corner": at_corner}
        self.series_mv = series_mv

    def __call__(self, kind, gain, offset, at):
        macro = self.macros[at]
        if kind == "offset":
            return macro.offset_mv(gain, offset, self.series_mv)
        if kind == "gain":
            return macro.sensitivity(gain), macro.offset_mv(gain, offset, self.series_mv)
        raise ValueError(f"unknown run {kind!r}")


def with_coupling(macro, kcoup):
    return model.Macro(macro.network, macro.ota, macro.temp, kcoup)


def trim_model(at_trim, at_corner, kcoup):
    bench = ModelTrim(with_coupling(at_trim, kcoup), with_coupling(at_corner, kcoup))
    return trim.production_trim(bench, kcoup, tolerance=0.0)


def sweep(at_trim, at_corner, couplings=SWEEP):
    """Trim at every K; returns {K: held sensitivity or the trim error}."""
    results = {}
    for kcoup in couplings:
        try:
            results[kcoup] = trim_model(at_trim, at_corner, kcoup).sensitivity_corner
        except trim.TrimError as error:
            results[kcoup] = error
    return results


def sweep_figures(results, target=model.TARGET):
    failed = [kcoup for kcoup, value in results.items() if isinstance(value, Exception)]
    held = [value for value in results.values() if not isinstance(value, Exception)]
    if not held:
        raise ModelError("the trim failed at every K")
    errors = [abs(value / target - 1) * 100 for value in held]
    return {"trim_failures": len(failed),
            "worst_error_pct": max(errors),
            "lowest_sensitivity": min(held),
            "highest_sensitivity": max(held)}


# ============================================================================
# figures
# ============================================================================

def model_figures(macro, prefix=""):
    figures = {}
    for code in (0, 31):
        figures[f"{prefix}dc_loop_gain_code{code}"] = macro.dc_loop_gain(code)
        figures[f"{prefix}phase_margin_deg_code{code}"] = macro.phase_margin_deg(code)
    figures[f"{prefix}bandwidth_mhz_code31"] = macro.bandwidth_hz(31) / 1e6
    figures[f"{prefix}lag_ns_code15"] = macro.lag_s(15)[0] * 1e9
    figures[f"{prefix}dac_step_mv_code15"] = abs(macro.dac_step_mv(15))
    figures[f"{prefix}input_noise_ma_per_ns"] = with_coupling(macro, 0.55).input_noise(15)
    figures[f"{prefix}ota_dc_gain"] = macro.ota.dc_gain
    figures[f"{prefix}ota_gbw_mhz"] = macro.ota.gbw_hz / 1e6
    figures[f"{prefix}lead_cap_ff"] = macro.network.lead * 1e15
    figures[f"{prefix}tap_cap_ff"] = macro.network.tap * 1e15
    figures[f"{prefix}node_cap_ff"] = (macro.network.node + macro.ota.input_cap) * 1e15
    figures[f"{prefix}switch_ohm"] = macro.network.switch
    return figures


def _environment():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        return tuple(Path(os.environ[name]) for name in names)
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set") from None


def conditions(header, folder):
    """Headers of the trim condition and of the corner, written into folder."""
    text = spice.absolute_includes(header.read_text(), header.parent)
    temp, vdd = spice.header_conditions(text)
    folder.mkdir(parents=True, exist_ok=True)
    trim_path, corner_path = folder / "header_trim.spice", folder / "header_corner.spice"
    trim_path.write_text(spice.move_header(text, trim.TRIM_TEMP, trim.TRIM_VDD))
    corner_path.write_text(text)
    return (trim_path, trim.TRIM_TEMP, trim.TRIM_VDD), (corner_path, temp, vdd)


def build(header, netlist, folder, standalone=False):
    """(model at the trim condition, model at the corner); each also kept as model.json."""
    macros = []
    for name, (path, temp, vdd) in zip(("trim", "corner"), conditions(header, folder)):
        macro = characterise(BlockRuns(path, netlist, folder / name, standalone), temp, vdd)
        (folder / name / "model.json").write_text(json.dumps(model.to_record(macro), indent=1) + "\n")
        macros.append(macro)
    return macros


def agreement(header, netlist, folder):
    at_trim, at_corner = build(header, netlist, folder)
    result = trim_model(at_trim, at_corner, AGREEMENT_K)

    # transistors at the model's codes, both conditions
    bench = trim.SpiceBench(FUNCTION_DECK, header, netlist, folder / "transistors", AGREEMENT_K)
    measured = {at: bench("gain", result.gain_code, result.offset_code, at)[0] for at in ("trim", "corner")}
    predicted = {"trim": result.sensitivity_trim, "corner": result.sensitivity_corner}
    errors = {at: abs(predicted[at] / measured[at] - 1) * 100 for at in measured}

    figures = {"agreement_pct": max(errors.values()),
               "agreement_trim_pct": errors["trim"],
               "agreement_corner_pct": errors["corner"],
               "sensitivity": result.sensitivity_corner,
               "transistor_sensitivity": measured["corner"],
               "sensitivity_trim": result.sensitivity_trim,
               "transistor_sensitivity_trim": measured["trim"],
               "gain_code": result.gain_code,
               "offset_code": result.offset_code}
    figures.update(model_figures(at_corner))
    return figures


def sweep_bench(header, netlist, folder):
    at_trim, at_corner = build(header, netlist, folder)
    return sweep_figures(sweep(at_trim, at_corner))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.model_bench")
    parser.add_argument("bench", choices=("agreement", "sweep"))
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = _environment()
        run = agreement if options.bench == "agreement" else sweep_bench
        figures = run(header, netlist, folder)
    except (ModelError, ValueError, OSError, spice.SpiceError, trim.TrimError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    spice.print_values(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
