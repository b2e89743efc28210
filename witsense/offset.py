# ============================================================================
# offset.py  --  offset trim at 27 C, then supply and temperature
# ============================================================================
"""Sign-off command bench: python3 -m witsense.offset [--template bench/offset_run.sp]."""

import argparse
import os
import sys
from pathlib import Path

from . import measure, trim
from .spice import ROOT

SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-20.0, 100.0)
GAIN_CODES = (15, 31)
WINDOW_NS = ((20.0, 40.0),)


class OffsetBench:
    """Quiet-rail output offset in mV, one ngspice run folder per call."""

    def __init__(self, template, header, netlist, folder):
        self.template = Path(template)
        self.header = trim.absolute_includes(Path(header).read_text(), Path(header).parent)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.count = 0

    def __call__(self, gain, offset, temp, vdd):
        self.count += 1
        folder = self.folder / f"run{self.count:02d}_g{gain}_o{offset}_{temp:g}C_{vdd:g}V"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(trim.trim_header(self.header, temp=temp, vdd=vdd))
        params = {"gain_code": gain, "offset_code": offset, "vdd": f"{vdd:g}", "vdig": f"{vdd:g}"}
        time, output = trim.run_deck(folder, trim.build_deck(self.template, header, self.netlist, params))
        return measure.window_mean(time * 1e9, output * 1e3, WINDOW_NS)


def offset_check(simulate):
    """Trim the offset code at 27 C and 1.20 V, then the worst offset over supply and temperature."""
    probes = {code: simulate(trim.START_GAIN_CODE, code, trim.TRIM_TEMP, trim.TRIM_VDD) for code in trim.OFFSET_PROBES}
    code = trim.offset_code(probes)
    residual = simulate(trim.START_GAIN_CODE, code, trim.TRIM_TEMP, trim.TRIM_VDD)
    checks = {(gain, temp, vdd): simulate(gain, code, temp, vdd)
              for gain in GAIN_CODES for temp in TEMPERATURES for vdd in SUPPLIES}
    worst = max(abs(value) for value in [residual, *checks.values()])
    return code, residual, checks, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.offset")
    parser.add_argument("--template", default=str(ROOT / "bench" / "offset_run.sp"))
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        code, residual, checks, worst = offset_check(OffsetBench(options.template, header, netlist, folder))
    except (KeyError, ValueError, OSError, trim.SpiceError) as error:
        print(f"offset failed: {error}", file=sys.stderr)
        return 1
    print(f"offset_code = {code}")
    print(f"offset_trimmed_mv = {residual:.6g}")
    for (gain, temp, vdd), value in checks.items():
        print(f"offset_g{gain}_{'cold' if temp < 27 else 'hot'}_{'low' if vdd < 1.2 else 'high'}_mv = {value:.6g}")
    print(f"offset_worst_mv = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
