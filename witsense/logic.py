# ============================================================================
# logic.py  --  trim logic benches in Icarus, RTL and gates
# ============================================================================
"""Sign-off command bench: python3 -m witsense.logic [--rtl rtl/witsense_trim.sv]."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import model
from .spice import ROOT
from .trim_netlist import RTL, STDCELL, TrimNetlistError, kit_cells, read_design, synthesise

VECTOR_BENCH = ROOT / "bench/witsense_trim_tb.sv"
RESET_BENCH  = ROOT / "bench/witsense_trim_reset_tb.sv"
# Icarus prints "sorry: ifnone with an edge-sensitive path" 68 times in each
# compile of the gates, once for every ifnone path in the kit's cell models. Those
# paths belong to cells that the decoder does not use, every path delay in the
# models is zero, and Icarus skips specify blocks without -gspecify, so the lines
# change nothing.
CELL_MODELS  = (STDCELL / "verilog/sg13g2_stdcell.v", STDCELL / "verilog/sg13g2_udp.v")
FOLDER       = ROOT / "build/logic"

VECTORS      = model.GAIN_CODES * model.OFFSET_CODES
COMPARISONS  = 3 * VECTORS                     # sel, dac and dac_b of each vector
OUTPUT_BITS  = model.GAIN_CODES + 2 * model.DAC_BITS

MISMATCH = re.compile(r"mismatch gain (\d+) offset (\d+) (sel|dac|dac_b) got (\w+) expected (\w+)")
VECTOR_SUMMARY = re.compile(r"checked (\d+) vectors, (\d+) comparisons, (\d+) failures")
UNKNOWN = re.compile(r"unknown output bit (\d+) is ([xz01]+)")
RESET_SUMMARY = re.compile(r"checked (\d+) outputs, (\d+) unknown")
FINISH = re.compile(r"\S+\.sv:\d+: \$finish called at \d+ \(\w+\)")


class LogicBenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class LogicResult:
    failures:        int
    unknown_outputs: int


# ---------------------------------------------------------------- expectations
def vector(gain, offset):
    """One line of the vector file: gain, offset, sel, dac and dac_b, MSB first."""
    dac, dac_b = model.dac_drive(offset)
    word = gain
    for value, width in ((offset, model.DAC_BITS), (model.tap_select(gain), model.GAIN_CODES),
                         (dac, model.DAC_BITS), (dac_b, model.DAC_BITS)):
        if not 0 <= value < 1 << width:
            raise LogicBenchError(f"model value {value:#x} does not fit {width} bits")
        word = word << width | value
    return word


def write_vectors(path):
    digits = (5 + model.DAC_BITS + model.GAIN_CODES + 2 * model.DAC_BITS + 3) // 4
    lines = [f"{vector(gain, offset):0{digits}x}"
             for gain in range(model.GAIN_CODES) for offset in range(model.OFFSET_CODES)]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines)


# ---------------------------------------------------------------- simulation
def simulate(bench, sources, folder, name, plusargs=()):
    """Compile one testbench with iverilog and return what vvp printed."""
    folder = Path(folder)
    top = Path(bench).stem
    program = folder / f"{name}.vvp"
    for path in (bench, *sources):
        if not Path(path).is_file():
            raise LogicBenchError(f"missing source {path}")

    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(program), str(bench), *map(str, sources)]
    run_command = ["vvp", "-n", str(program), *plusargs]
    for command, log in ((compile_command, "iverilog"), (run_command, "vvp")):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise LogicBenchError(f"{command[0]} did not run: {error}") from error
        (folder / f"{name}.{log}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            tail = "\n".join((done.stdout + done.stderr).splitlines()[-10:])
            raise LogicBenchError(f"{command[0]} failed on {name}:\n{tail}")
    return done.stdout


def _lines(text, patterns, summary):
    """Matches of each line of a log; any other line stops the bench."""
    found, totals = [], []
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if match := summary.fullmatch(line):
            totals.append(tuple(map(int, match.groups())))
        elif match := patterns.fullmatch(line):
            found.append(match.groups())
        else:
            raise LogicBenchError(f"unexpected simulator line: {line!r}")
    if len(totals) != 1:
        raise LogicBenchError(f"{len(totals)} summary lines in the simulator log")
    return found, totals[0]


def read_vector_log(text):
    """Failures counted by the vector bench, once all vectors are checked."""
    mismatches, (vectors, comparisons, failures) = _lines(text, MISMATCH, VECTOR_SUMMARY)
    if vectors != VECTORS or comparisons != COMPARISONS:
        raise LogicBenchError(f"{vectors} vectors and {comparisons} comparisons, not {VECTORS} and {COMPARISONS}")
    if failures != len(mismatches):
        raise LogicBenchError(f"{failures} failures counted against {len(mismatches)} mismatch lines")
    return failures


def read_reset_log(text):
    """Unknown output bits counted by the reset test, once all outputs are checked."""
    unknown, (checked, count) = _lines(text, UNKNOWN, RESET_SUMMARY)
    if checked != OUTPUT_BITS:
        raise LogicBenchError(f"{checked} outputs checked, not {OUTPUT_BITS}")
    if count != len(unknown):
        raise LogicBenchError(f"{count} unknown outputs counted against {len(unknown)} lines")
    return count


# ---------------------------------------------------------------- bench
def gate_netlist(rtl, folder):
    """Verilog of the synthesised netlist, checked to be kit cells."""
    path = Path(folder) / "witsense_trim_gates.v"
    try:
        read_design(synthesise(rtl=rtl, verilog=path), kit_cells())
    except TrimNetlistError as error:
        raise LogicBenchError(str(error)) from error
    return path


def run(folder=FOLDER, rtl=RTL):
    """Vector bench and reset test on the RTL and on its gates, by netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vectors = folder / "witsense_trim_vectors.hex"
    if write_vectors(vectors) != VECTORS:
        raise LogicBenchError("short vector file")

    netlists = {"rtl": [Path(rtl)], "gates": [gate_netlist(rtl, folder), *CELL_MODELS]}
    results = {}
    for name, sources in netlists.items():
        failures = read_vector_log(simulate(VECTOR_BENCH, sources, folder, f"{name}_vectors",
                                            [f"+vectors={vectors}"]))
        unknown = read_reset_log(simulate(RESET_BENCH, sources, folder, f"{name}_reset"))
        results[name] = LogicResult(failures, unknown)
    return results


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.logic",
                                     description="Check the trim logic against the model in Icarus.")
    parser.add_argument("--rtl", type=Path, default=RTL, help="trim logic RTL to check")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else FOLDER
    try:
        results = run(folder, args.rtl.resolve())
    except LogicBenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, result in results.items():
        print(f"{name:<6} {result.failures} failures in {COMPARISONS} comparisons, "
              f"{result.unknown_outputs} of {OUTPUT_BITS} outputs unknown after power-up")
    print(f"failures = {sum(result.failures for result in results.values())}")
    print(f"unknown_outputs = {sum(result.unknown_outputs for result in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
