# ============================================================================
# offset.py  --  offset trim at 27 C, then supply and temperature
# ============================================================================
"""Sign-off command bench: python3 -m witsense.offset [--template bench/offset_run.sp]."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import measure, spice, trim
from .spice import ROOT

SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-20.0, 100.0)
GAIN_CODES = (15, 31)
WINDOW_NS = ((20.0, 40.0),)

# The series run checks gain code 31 alone to save CPU time. The series offset
# reaches the output through the signal gain and the DAC through the noise gain,
# so a trim at code 15 leaves its largest residual at the top code. The positive
# sign moves the offset code up, toward 63.
SERIES_MV = 3.5
SERIES_GAIN_CODES = (31,)


@dataclass(frozen=True)
class OffsetRun:
    code:     int
    residual: float
    checks:   dict
    worst:    float


class OffsetBench:
    """Quiet-rail output offset in mV, one ngspice run folder per call."""

    def __init__(self, template, header, netlist, folder):
        self.template = Path(template)
        self.header = spice.absolute_includes(Path(header).read_text(), Path(header).parent)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.count = 0

    @staticmethod
    def parameters(gain, offset, vdd, series_mv):
        return {"gain_code": gain, "offset_code": offset, "vdd": f"{vdd:g}", "vdig": f"{vdd:g}",
                "series": f"{series_mv / 1e3:g}"}

    def __call__(self, gain, offset, temp, vdd, series_mv=0.0):
        self.count += 1
        tag = f"_series{series_mv:g}mV" if series_mv else ""
        folder = self.folder / f"run{self.count:02d}_g{gain}_o{offset}_{temp:g}C_{vdd:g}V{tag}"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.move_header(self.header, temp, vdd))
        params = self.parameters(gain, offset, vdd, series_mv)
        deck = spice.build_deck(self.template, header, self.netlist, params)
        spice.run(deck, folder, standalone=False, outputs=("wave.txt",))
        time, output = measure.read_wrdata(folder / "wave.txt", 1)
        return measure.window_mean(time * 1e9, output * 1e3, WINDOW_NS)


def worst_magnitude(values):
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no offset to judge")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"an offset is not finite: {values}")
    return max(abs(value) for value in values)


def offset_check(simulate, gains=GAIN_CODES, series_mv=0.0):
    """Trim the offset code at 27 C and 1.20 V, then the worst offset over supply and temperature."""
    def run(gain, code, temp, vdd):
        return simulate(gain, code, temp, vdd, series_mv)

    probes = {code: run(trim.START_GAIN_CODE, code, trim.TRIM_TEMP, trim.TRIM_VDD) for code in trim.OFFSET_PROBES}
    code = trim.offset_code(probes)
    residual = run(trim.START_GAIN_CODE, code, trim.TRIM_TEMP, trim.TRIM_VDD)
    checks = {(gain, temp, vdd): run(gain, code, temp, vdd)
              for gain in gains for temp in TEMPERATURES for vdd in SUPPLIES}
    return OffsetRun(code, residual, checks, worst_magnitude([residual, *checks.values()]))


# ---------------------------------------------------------------- figures
def _run_figures(prefix, run):
    figures = {f"{prefix}_code": run.code, f"{prefix}_trimmed_mv": run.residual}
    for (gain, temp, vdd), value in run.checks.items():
        figures[f"{prefix}_g{gain}_{'cold' if temp < 27 else 'hot'}_{'low' if vdd < 1.2 else 'high'}_mv"] = value
    return figures


def figures(plain, series):
    """Both runs under their own names, and the worst magnitude of the two as offset_worst_mv."""
    return {**_run_figures("offset", plain),
            **_run_figures("series_offset", series),
            "plain_offset_worst_mv": plain.worst,
            "series_offset_worst_mv": series.worst,
            "offset_worst_mv": worst_magnitude([plain.worst, series.worst])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.offset")
    parser.add_argument("--template", default=str(ROOT / "bench" / "offset_run.sp"))
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        bench = OffsetBench(options.template, header, netlist, folder)
        plain = offset_check(bench)
        series = offset_check(bench, SERIES_GAIN_CODES, SERIES_MV)
        results = figures(plain, series)
    except (KeyError, ValueError, OSError, spice.SpiceError) as error:
        print(f"offset failed: {error}", file=sys.stderr)
        return 1
    spice.print_values(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
