# ============================================================================
# demo.py  --  whole-circuit transients with rail reconstruction
# ============================================================================
"""Run as: python3 -m witsense.demo [--png doc/function_tt.png] [--corner tt] [--kcoup 0.67].

--png '' leaves the figure out.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, model, model_bench, spice, trim

ROOT = spice.ROOT
CELLS = ("witsense_bias", "witsense_ota", "witsense_cmfb", "witsense_core", "witsense_fbnet", "witsense_offset_dac",
         "witsense_thr_ref", "witsense_squarer", "witsense_comparator")
RAIL_LIMIT_PCT = 2.0
QUIET_NS = 9.0

# Bursts of bench/burst.sp: name, window (ns) and whether the 2 % limit holds it.
# The 6 ns burst's di/dt is one period of a 167 MHz sine, above the 100 MHz band,
# and it is recorded as it comes out.
BURSTS = (("burst_20ns", (9.0, 38.0), True),
          ("burst_10ns", (38.0, 58.0), True),
          ("burst_6ns", (58.0, 76.0), False))

# The rebuild leaves a short spike after each abrupt change of di/dt, and after the
# step of its slope at either end of a burst (bench/burst.sp), so each is read over
# SPIKE_NS from its edge (ns).
SPIKE_NS = 2.5
BURST_EDGES = {"burst_20ns": (10.0, 30.0), "burst_10ns": (40.0, 50.0), "burst_6ns": (60.0, 66.0)}


def netlist(folder):
    """Every cell of the macro as schematics, with the decoder on kit cells."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells = [f".include {kit}", f".include {ROOT / 'build/witsense_trim.spice'}"]
    cells += [f".include {ROOT / 'circuit' / (name + '.spice')}" for name in CELLS]
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(cells) + "\n")
    return path


def transient(template, header, cells, folder, params):
    """Output and strap current of a whole-circuit deck, with the load's integral saved."""
    deck = spice.build_deck(template, header, cells, params)
    deck = deck.replace("wrdata wave.txt vd", "wrdata wave.txt vd v(xload.charge)")
    deck = deck.replace("save v(outp) v(outn)", "save v(outp) v(outn) v(xload.charge)")
    spice.run(deck, folder, "deck", outputs=("wave.txt",))
    time, output, charge = measure.read_wrdata(Path(folder) / "wave.txt", 2)
    rail = (charge - charge[0]) * 1e6 * 1e3              # mA, as the load subcircuit integrates di/dt
    return time, output, rail


def firmware_terms(result, macro):
    """(sensitivity, lag) that the firmware rebuilds the rail current with.

    The firmware has the production trim's record of the part: the codes and the
    sensitivity measured at the chosen gain code at the trim condition (27 C, 1.20 V),
    TrimResult.sensitivity_trim, which belongs to the part's own K. It does not have
    the sensitivity that a square di/dt on the strap measures in the field, as that
    needs a known di/dt. The lag terms come from the model at the chosen code; the
    closed loop from the spiral's terminals to the output holds no K, so they follow
    K only through that code.
    """
    return result.sensitivity_trim, macro.lag_s(result.gain_code)


def rebuilt(time, output, sensitivity, lag):
    """Rail current from the output, with the quiet-rail offset taken off first.

    sensitivity (mV per mA/ns) and lag (a1, a2, a3 in s) are those of firmware_terms.
    """
    quiet = time < QUIET_NS * 1e-9
    baseline = np.interp(QUIET_NS * 1e-9, time, output)
    signal = np.where(quiet, baseline, output) - baseline
    return model.rebuild_rail(time, signal, sensitivity, lag)


def error_pct(rail, estimate):
    return float(np.max(np.abs(estimate - rail)) / np.max(np.abs(rail)) * 100)


def burst_errors(time, rail, estimate):
    """Largest error of each burst as a share of that burst's own peak, in percent."""
    errors = {}
    for name, (start, stop), _ in BURSTS:
        window = (time >= start * 1e-9) & (time < stop * 1e-9)
        if np.count_nonzero(window) < 10:
            raise ValueError(f"the burst record holds too few points in {name}")
        errors[name] = error_pct(rail[window], estimate[window])
    return errors


def square_edges():
    """Start of the square di/dt from rest, and its reversals (ns)."""
    starts = [start for start, _, _ in trim.Stimulus().steps]
    return starts[:1], starts[1:]


def largest_error(time, rail, estimate, edges, span=None):
    """Largest error in mA within SPIKE_NS after any edge, or, given a span, inside it away from the edges."""
    ns = time * 1e9
    near = np.zeros(ns.shape, dtype=bool)
    for edge in edges:
        near |= (ns >= edge) & (ns < edge + SPIKE_NS)
    chosen = near if span is None else (ns >= span[0]) & (ns < span[1]) & ~near
    if np.count_nonzero(chosen) < 10:
        raise ValueError(f"the record holds too few points near edges {edges}")
    return float(np.max(np.abs(estimate - rail)[chosen]))


def spikes(time, rail, square, burst_time, burst_rail, burst):
    """Spike heights of the rebuild in mA, and the square's error between its edges."""
    start, reversals = square_edges()
    steps = trim.Stimulus().steps
    span = (steps[0][0], steps[-1][1])
    figures = {"square_start_spike_ma": largest_error(time, rail, square, start),
               "square_reversal_spike_ma": largest_error(time, rail, square, reversals),
               "square_between_error_ma": largest_error(time, rail, square, start + reversals, span)}
    for name, edges in BURST_EDGES.items():
        figures[f"{name}_edge_spike_ma"] = largest_error(burst_time, burst_rail, burst, edges)
    return figures


def plot(png, corner, kcoup, code, sensitivity, square, burst):
    """Output and rebuilt rail current of the square di/dt and of the bursts, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(9, 5))
    for column, ((t, out, current, estimate), title) in enumerate((
            (square, f"square di/dt, {sensitivity:.3f} mV per mA/ns"),
            (burst, "bursts of 20, 10 and 6 ns"))):
        axes[0, column].plot(t * 1e9, out * 1e3, color="tab:blue")
        axes[0, column].set_title(title, fontsize=9)
        axes[1, column].plot(t * 1e9, current, color="tab:gray", label="strap current")
        axes[1, column].plot(t * 1e9, estimate, color="tab:red", linestyle="--", label="rebuilt from the output")
        axes[1, column].set_xlabel("time (ns)")
    axes[0, 0].set_ylabel("outp - outn (mV)")
    axes[1, 0].set_ylabel("rail current change (mA)")
    axes[1, 1].legend(loc="upper right", fontsize=8)
    figure.suptitle(f"Witsense whole circuit, schematic, {corner.name}, K {kcoup:g}, gain code {code}", fontsize=10)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.demo")
    parser.add_argument("--corner", default="tt", choices=spice.CORNERS)
    parser.add_argument("--png", default="doc/function_tt.png")
    parser.add_argument("--folder", default="build/demo")
    parser.add_argument("--kcoup", type=float, default=model.K_NOMINAL,
                        help="coupling K of the part, which is trimmed at it (default %(default)g)")
    options = parser.parse_args(argv)
    corner = spice.CORNERS[options.corner]
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    cells = netlist(folder)

    # model and its trim at the part's K
    kcoup = options.kcoup
    at_trim, at_corner = model_bench.build(header, cells, folder / "model", standalone=True)
    try:
        result = model_bench.trim_model(at_trim, at_corner, kcoup)
    except trim.TrimError as error:
        print(f"demo failed: {error}", file=sys.stderr)
        return 1
    macro = model_bench.with_coupling(at_corner, kcoup)
    code = result.gain_code
    trimmed, lag = firmware_terms(result, macro)
    params = {"gain_code": code, "offset_code": result.offset_code, "kcoup": f"{kcoup:g}",
              "vdd": f"{corner.vdd:g}", "vdig": f"{corner.vdd:g}"}

    # square di/dt and bursts
    time, output, rail = transient(ROOT / "bench/function.sp", header, cells, folder / "function", params)
    sensitivity = trim.Stimulus().sensitivity(time * 1e9, output * 1e3)
    square = rebuilt(time, output, trimmed, lag)
    burst_time, burst_output, burst_rail = transient(ROOT / "bench/burst.sp", header, cells, folder / "burst", params)
    burst = rebuilt(burst_time, burst_output, trimmed, lag)
    errors = burst_errors(burst_time, burst_rail, burst)

    # the same square divided by the model's sensitivity at the nominal K instead
    nominal = model_bench.with_coupling(at_corner, model.K_NOMINAL).sensitivity(code)
    square_nominal_k = rebuilt(time, output, nominal, lag)

    figures = {"kcoup": kcoup, "gain_code": code, "offset_code": result.offset_code,
               "sensitivity": sensitivity, "trim_sensitivity": trimmed,
               "model_sensitivity": macro.sensitivity(code), "nominal_k_sensitivity": nominal,
               "lag_ns": lag[0] * 1e9,
               "square_rail_error_pct": error_pct(rail, square),
               "square_rail_error_nominal_k_pct": error_pct(rail, square_nominal_k),
               **{f"{name}_rail_error_pct": value for name, value in errors.items()},
               **spikes(time, rail, square, burst_time, burst_rail, burst)}
    spice.print_values(figures)

    if options.png:
        plot(options.png, corner, kcoup, code, sensitivity, (time, output, rail, square),
             (burst_time, burst_output, burst_rail, burst))

    missed = [name for name, _, held in BURSTS if held and errors[name] > RAIL_LIMIT_PCT]
    for name, _, held in BURSTS:
        if not held and errors[name] > RAIL_LIMIT_PCT:
            print(f"listed miss: {name} is rebuilt {errors[name]:.2f} % of its peak off")
    if missed:
        print(f"demo failed: {', '.join(missed)} rebuilt more than {RAIL_LIMIT_PCT:g} % of the peak off", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
