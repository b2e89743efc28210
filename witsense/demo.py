# ============================================================================
# demo.py  --  whole-circuit transients with rail reconstruction
# ============================================================================
"""Run as: python3 -m witsense.demo [--png doc/function_tt.png] [--corner tt]."""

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


def rebuilt(time, output, macro, code):
    """Rail current from the output, with the quiet-rail offset taken off first."""
    quiet = time < QUIET_NS * 1e-9
    baseline = np.interp(QUIET_NS * 1e-9, time, output)
    signal = np.where(quiet, baseline, output) - baseline
    return model.rebuild_rail(time, signal, macro.sensitivity(code), macro.lag_s(code))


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.demo")
    parser.add_argument("--corner", default="tt", choices=spice.CORNERS)
    parser.add_argument("--png", default="doc/function_tt.png")
    parser.add_argument("--folder", default="build/demo")
    options = parser.parse_args(argv)
    corner = spice.CORNERS[options.corner]
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    cells = netlist(folder)

    # model and its trim
    at_trim, at_corner = model_bench.build(header, cells, folder / "model", standalone=True)
    result = model_bench.trim_model(at_trim, at_corner, model.K_NOMINAL)
    macro = model_bench.with_coupling(at_corner, model.K_NOMINAL)
    code = result.gain_code
    params = {"gain_code": code, "offset_code": result.offset_code, "kcoup": model.K_NOMINAL,
              "vdd": f"{corner.vdd:g}", "vdig": f"{corner.vdd:g}"}

    # square di/dt and bursts
    time, output, rail = transient(ROOT / "bench/function.sp", header, cells, folder / "function", params)
    sensitivity = trim.Stimulus().sensitivity(time * 1e9, output * 1e3)
    square = rebuilt(time, output, macro, code)
    burst_time, burst_output, burst_rail = transient(ROOT / "bench/burst.sp", header, cells, folder / "burst", params)
    burst = rebuilt(burst_time, burst_output, macro, code)
    errors = burst_errors(burst_time, burst_rail, burst)

    figures = {"gain_code": code, "offset_code": result.offset_code,
               "sensitivity": sensitivity, "model_sensitivity": macro.sensitivity(code),
               "lag_ns": macro.lag_s(code)[0] * 1e9,
               "square_rail_error_pct": error_pct(rail, square),
               **{f"{name}_rail_error_pct": value for name, value in errors.items()},
               **spikes(time, rail, square, burst_time, burst_rail, burst)}
    spice.print_values(figures)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(9, 5))
    for column, (t, out, current, estimate, title) in enumerate((
            (time, output, rail, square, f"square di/dt, {sensitivity:.3f} mV per mA/ns"),
            (burst_time, burst_output, burst_rail, burst, "bursts of 20, 10 and 6 ns"))):
        axes[0, column].plot(t * 1e9, out * 1e3, color="tab:blue")
        axes[0, column].set_title(title, fontsize=9)
        axes[1, column].plot(t * 1e9, current, color="tab:gray", label="strap current")
        axes[1, column].plot(t * 1e9, estimate, color="tab:red", linestyle="--", label="rebuilt from the output")
        axes[1, column].set_xlabel("time (ns)")
    axes[0, 0].set_ylabel("outp - outn (mV)")
    axes[1, 0].set_ylabel("rail current change (mA)")
    axes[1, 1].legend(loc="upper right", fontsize=8)
    figure.suptitle(f"Witsense whole circuit, schematic, {corner.name}, gain code {code}", fontsize=10)
    figure.tight_layout()
    Path(options.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.png, dpi=80)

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
