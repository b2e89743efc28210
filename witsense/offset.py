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

from . import spice, trim
from .spice import ROOT

SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-20.0, 100.0)
GAIN_CODES = (15, 31)

# The series trim checks gain code 31 alone to save CPU time. The series offset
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


@dataclass(frozen=True)
class Trim:
    """One offset trim: the spiral's series source (mV) and the gain codes checked after it."""

    series_mv: float
    gains:     tuple


TRIMS = (Trim(0.0, GAIN_CODES), Trim(SERIES_MV, SERIES_GAIN_CODES))


class OffsetBench(trim.QuietBench):
    """Quiet-rail output offsets in mV, one ngspice session for each list of points."""

    def __init__(self, template, header, netlist, folder):
        super().__init__(template, header, netlist, folder, name="session")


def worst_magnitude(values):
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no offset to judge")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"an offset is not finite: {values}")
    return max(abs(value) for value in values)


def _readings(simulate, points):
    values = list(simulate(points))
    if len(values) != len(points):
        raise ValueError(f"{len(values)} offsets for {len(points)} operating points")
    for point, value in zip(points, values):
        if not math.isfinite(float(value)):
            raise ValueError(f"offset at {point} is not finite ({value})")
    return dict(zip(points, map(float, values)))


def offset_checks(simulate, trims=TRIMS):
    """Each trim's offset code at 27 C and 1.20 V, then its worst offset over supply and temperature.

    simulate(points) returns the output offset in mV at each trim.Point. The
    probes of every trim go in one call and the checks of every trim in a second.
    """
    # probes
    probes = [trim.Point(trim.START_GAIN_CODE, code, trim.TRIM_TEMP, trim.TRIM_VDD, plan.series_mv)
              for plan in trims for code in trim.OFFSET_PROBES]
    measured = _readings(simulate, probes)
    codes = [trim.offset_code({probe.code: measured[probe] for probe in probes if probe.series_mv == plan.series_mv})
             for plan in trims]

    # residual and checks
    residuals = [trim.Point(trim.START_GAIN_CODE, code, trim.TRIM_TEMP, trim.TRIM_VDD, plan.series_mv)
                 for plan, code in zip(trims, codes)]
    checks = [[trim.Point(gain, code, temp, vdd, plan.series_mv)
               for gain in plan.gains for temp in TEMPERATURES for vdd in SUPPLIES]
              for plan, code in zip(trims, codes)]
    values = _readings(simulate, residuals + [check for group in checks for check in group])

    runs = []
    for code, residual, group in zip(codes, residuals, checks):
        found = {(check.gain, check.temp, check.vdd): values[check] for check in group}
        runs.append(OffsetRun(code, values[residual], found, worst_magnitude([values[residual], *found.values()])))
    return runs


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
        plain, series = offset_checks(bench)
        results = figures(plain, series)
    except (KeyError, ValueError, OSError, spice.SpiceError) as error:
        print(f"offset failed: {error}", file=sys.stderr)
        return 1
    spice.print_values(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
