# ============================================================================
# demo.py  --  whole-circuit di/dt transient with rail reconstruction
# ============================================================================
"""Run as: python3 -m witsense.demo [--png doc/function_tt.png] [--corner tt]."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, spice, trim

ROOT = spice.ROOT
CELLS = ("witsense_bias", "witsense_ota", "witsense_cmfb", "witsense_core", "witsense_fbnet", "witsense_offset_dac")
SENSITIVITY = 8.0    # mV per mA/ns, the trimmed target


def deck(corner):
    """The function bench with the corner's models and every cell read in."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells = [f".include {kit}", f".include {ROOT / 'build/witsense_trim.spice'}"]
    cells += [f".include {ROOT / 'circuit' / (name + '.spice')}" for name in CELLS]
    lines = (ROOT / "bench/function.sp").read_text().splitlines()
    body = spice.absolute_includes("\n".join(lines[1:]), ROOT / "bench")
    body = body.replace("wrdata wave.txt vd", "wrdata wave.txt vd v(xload.charge)")
    body = body.replace("save v(outp) v(outn)", "save v(outp) v(outn) v(xload.charge)")
    values = f".param vdd={corner.vdd:g} vdig={corner.vdd:g}"
    return "\n".join([lines[0], spice.header(corner), *cells, body.replace("\n.end", f"\n{values}\n.end")]) + "\n"


def reconstruct(time, output, sensitivity=SENSITIVITY):
    """Rail current change in mA from the output in V: the integral of di/dt = vout/S."""
    didt = output * 1e3 / sensitivity                    # mA/ns
    steps = np.diff(time) * 1e9 * (didt[1:] + didt[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.demo")
    parser.add_argument("--corner", default="tt", choices=spice.CORNERS)
    parser.add_argument("--png", default="doc/function_tt.png")
    parser.add_argument("--folder", default="build/demo")
    options = parser.parse_args(argv)
    corner = spice.CORNERS[options.corner]

    spice.run(deck(corner), options.folder, "function", outputs=("wave.txt",))
    time, output, charge = measure.read_wrdata(Path(options.folder) / "wave.txt", 2)
    sensitivity = trim.Stimulus().sensitivity(time * 1e9, output * 1e3)
    rail = (charge - charge[0]) * 1e6 * 1e3              # mA, as the load subcircuit integrates di/dt
    # The rail is quiet until 10 ns, so the output there is the untrimmed offset.
    quiet = time < 9e-9
    baseline = np.interp(9e-9, time, output)
    rebuilt = reconstruct(time, np.where(quiet, baseline, output) - baseline)
    print(f"sensitivity = {sensitivity:.6g}")
    print(f"rail_error_ma = {np.max(np.abs(rebuilt - rail)):.6g}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(time * 1e9, output * 1e3, color="tab:blue")
    upper.set_ylabel("outp - outn (mV)")
    upper.set_title(f"Witsense function bench, schematic, {corner.name}: {sensitivity:.3f} mV per mA/ns")
    lower.plot(time * 1e9, rail, color="tab:gray", label="strap current")
    lower.plot(time * 1e9, rebuilt, color="tab:red", linestyle="--", label="rebuilt from output at 8.0 mV per mA/ns")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("rail current change (mA)")
    lower.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    Path(options.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
