# ============================================================================
# crossings.py  --  shortest benches at the crossing corners
# ============================================================================
"""Run as: make crossings, or python3 -m witsense.crossings [--bench B ...] [--corner C ...] [--jobs 1|2]."""

import argparse
import csv
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import rst
from .spice import ROOT, Corner

CONFIG = "crossings/witsense_crossings.toml"
OUT = "build/crossings"
RECORD = "doc/crossings.rst"
GENERATOR = "make crossings (python3 -m witsense.crossings)"

# ============================================================================
# plan
# ============================================================================

CROSSINGS = ("ff_1v08_100c", "ff_1v32_100c", "ss_1v32_m20c", "tt_1v32_100c", "tt_1v08_m20c",
             "ss_1v08_100c_bcs", "ff_1v32_m20c_wcs")
BENCHES = ("function", "ac", "loop_dm", "loop_cm", "linearity", "power", "noise", "startup", "fbnet", "opmargin",
           "throttle_power", "throttle_gain")

# The trim runs at K 0.55 alone, which saves about 5 CPU minutes. That K needs the
# highest gain code of the three (near 27), where the loop gain is lowest.
EXTRA = (("trim", "ff_1v08_100c", ("--at", "kcoup=0.55")),)

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


@dataclass(frozen=True)
class Job:
    bench:  str
    corner: str
    extra:  tuple = ()

    @property
    def out(self):
        return f"{OUT}/{self.corner}/{self.bench}"

    @property
    def command(self):
        # One core for each command, so that two jobs at once run two ngspice at most.
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, *self.extra, "-j", "1", "--out", self.out]


@dataclass
class Configuration:
    corners: dict = field(default_factory=dict)
    benches: set = field(default_factory=set)
    rows:    dict = field(default_factory=dict)     # figure -> [spec table]


def load_configuration(path, root=ROOT):
    """Corners, bench names and rows of a configuration and every file it includes."""
    configuration = Configuration()

    def read(name, seen):
        file = Path(root) / name
        if file in seen:
            raise ValueError(f"{name} includes itself")
        data = tomllib.loads(file.read_text())
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(include, seen | {file})
        for corner in data.get("corner", []):
            configuration.corners[corner["name"]] = Corner(corner["name"], corner["process"], float(corner["vdd"]),
                                                           float(corner["temp"]), corner.get("res", "typ"))
        configuration.benches.update(bench["name"] for bench in data.get("bench", []))
        for spec in data.get("spec", []):
            configuration.rows.setdefault(spec["figure"], []).append(spec)

    read(path, frozenset())
    return configuration


def plan(configuration):
    """(jobs, benches missing from the configuration) in record order."""
    missing = [bench for bench in BENCHES if bench not in configuration.benches]
    jobs = [Job(bench, corner) for corner in CROSSINGS for bench in BENCHES if bench in configuration.benches]
    jobs += [Job(bench, corner, extra) for bench, corner, extra in EXTRA]
    unknown = sorted({job.corner for job in jobs} - set(configuration.corners))
    if unknown:
        raise ValueError(f"corners missing from {CONFIG}: {', '.join(unknown)}")
    return jobs, missing


# ============================================================================
# signoff output
# ============================================================================

_ROW_LINE = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): (?P<detail>.*)$")
_BASIS_LINE = re.compile(r"^Not a sign-off\. (?P<basis>.+); runs in \S+$")
_PAIR = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")
_ERROR_LINE = re.compile(r"^SIGNOFF (ERROR|FAIL)\b")


@dataclass
class Printed:
    figures:  list = field(default_factory=list)    # (where, name, value)
    verdicts: dict = field(default_factory=dict)    # row -> (status, detail)
    failures: list = field(default_factory=list)
    basis:    str = ""


def _number(text):
    value = float(text)
    if math.isnan(value):
        raise ValueError(f"{text} is not a number")
    return value


def parse_output(text, bench, corner):
    """Figures, row verdicts, failures and netlist basis from one `signoff sim` run of bench at corner."""
    printed = Printed()
    figure_line = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?P<where>(?: [^:]*)?): (?P<body>.*)$")
    for line in text.splitlines():
        line = line.rstrip()
        row = _ROW_LINE.match(line)
        basis = _BASIS_LINE.match(line)
        figures = figure_line.match(line)
        if _ERROR_LINE.match(line):
            printed.failures.append(line)
        elif row:
            printed.verdicts[row["row"]] = (row["status"].strip(), row["detail"].strip())
        elif basis:
            printed.basis = basis["basis"]
        elif figures:
            where, body = figures["where"].strip(), figures["body"]
            pairs = [_PAIR.match(item.strip()) for item in body.split(",")]
            try:
                if not all(pairs):
                    raise ValueError(body)
                printed.figures += [(where, pair["name"], _number(pair["value"])) for pair in pairs]
            except ValueError:
                printed.failures.append(f"{bench} {corner}{figures['where']}: {body}")
    if not printed.figures:
        printed.failures.append(f"{bench} {corner}: no figures printed")
    if not printed.basis:
        printed.failures.append(f"{bench} {corner}: no netlist basis printed")
    for row, (status, detail) in printed.verdicts.items():
        if not status.startswith(("met", "missed")):
            printed.failures.append(f"row {row}, {status}: {detail}")
    return printed


def read_values(path):
    """Rows of a values.csv as {(row, where): (value, unit, netlist)}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no values file at {path}")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = line
        try:
            values[(row, where)] = (_number(value), unit, netlist)
        except ValueError:
            raise ValueError(f"{path}:{number}: value '{value}' is not a number") from None
    return values


def netlist_of(basis):
    """schematic or extracted core from the basis signoff prints, else the basis as printed.

    signoff names only the cells it simulated from their schematics. A whole-macro
    bench names the bias block; when it does not name witsense_core there, the core
    came from its layout. A bench of one block (fbnet) is schematic throughout.
    """
    lowered = basis.lower()
    if "extract" in lowered or "layout" in lowered:
        return "extracted core" if "witsense_core" in lowered else basis
    if not lowered.startswith("schematic of"):
        return basis
    cells = {cell.strip() for cell in lowered[len("schematic of"):].split(";")[0].split(",")}
    if "witsense_bias" in cells and "witsense_core" not in cells:
        return "extracted core"
    return "schematic"


# ============================================================================
# record
# ============================================================================

@dataclass
class Figure:
    corner:  str
    bench:   str
    where:   str
    name:    str
    value:   float
    unit:    str
    row:     str
    limit:   str
    status:  str
    netlist: str


@dataclass
class Outcome:
    job:        Job
    returncode: int
    cpu_s:      float
    basis:      str = ""
    figures:    list = field(default_factory=list)
    failures:   list = field(default_factory=list)

    @property
    def missed(self):
        return [figure for figure in self.figures if figure.status.startswith("missed")]


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "none"


def collect(job, returncode, text, values_path, configuration):
    """One run's figures, each with its rows' limits and verdicts, and every failure it shows."""
    printed = parse_output(text, job.bench, job.corner)
    outcome = Outcome(job, returncode, 0.0, printed.basis, failures=list(printed.failures))
    try:
        values = read_values(values_path)
    except (OSError, ValueError) as error:
        values = {}
        outcome.failures.append(str(error))
    basis = netlist_of(printed.basis) if printed.basis else "unknown"

    for where, name, value in printed.figures:
        specs = configuration.rows.get(f"{job.bench}.{name}", [])
        judged = [spec for spec in specs if spec["name"] in printed.verdicts]
        if not judged:
            outcome.figures.append(Figure(job.corner, job.bench, where, name, value, "-", "-", "-", "no row", basis))
        for spec in judged:
            status = printed.verdicts[spec["name"]][0]
            if "corners" in spec and job.corner not in spec["corners"]:
                status += f" (row held at {', '.join(spec['corners'])} only)"
            netlist = values.get((spec["name"], f"{job.corner} {where}".strip()), (None, None, basis))[2]
            # signoff's values name the macro's own netlist, a schematic; the basis line
            # tells whether the core inside it came from its layout.
            if netlist == "schematic" and basis == "extracted core":
                netlist = basis
            outcome.figures.append(Figure(job.corner, job.bench, where, name, value, spec.get("unit", "-"),
                                          spec["name"], limit_text(spec), status, netlist))

    if returncode != 0 and not outcome.missed and not outcome.failures:
        outcome.failures.append(f"{job.bench} {job.corner}: signoff exited with {returncode}")
    return outcome


# ============================================================================
# runs
# ============================================================================

def run_job(job, configuration, root=ROOT):
    """Run one job and collect it; the CPU time is that of the signoff process and its children."""
    out = Path(root) / job.out
    out.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{job.bench}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(job.command, cwd=root, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    outcome = collect(job, process.returncode, log.read_text(), out / "spec" / "values.csv", configuration)
    outcome.cpu_s = usage.ru_utime + usage.ru_stime
    return outcome


def _table(headers, rows):
    """A simple table with an empty cell shown as a dash."""
    return rst.simple_table(headers, [[str(cell) if str(cell) else "-" for cell in row] for row in rows])


def _literal(words):
    return f"``{shlex.join(words)}``"


def render(outcomes, configuration, missing_benches, not_run, invocation="python3 -m witsense.crossings"):
    figures = [figure for outcome in outcomes for figure in outcome.figures]
    failures = [(outcome.job, text) for outcome in outcomes for text in outcome.failures]
    missed = [figure for figure in figures if figure.status.startswith("missed")]
    cpu = sum(outcome.cpu_s for outcome in outcomes)
    corners = [configuration.corners[name] for name in CROSSINGS]

    lines = [
        f".. Generated by {GENERATOR} from signoff sim runs; do not edit.",
        "",
        "Crossing corners",
        "================",
        "",
        "The sign-off corners pair the slow and fast transistors with the worst and best",
        "passives at one supply and temperature each. The crossings below take the other",
        "ends of the specification's supply and temperature ranges, and two of them set",
        "the passives against the transistors. Each bench is run once at each crossing,",
        "outside CI, by ``signoff sim`` on a configuration that adds these corners to the",
        f"sign-off configuration ({CONFIG}).",
        "",
        "1. Corners",
        "----------",
        "",
        "The crossing corners are listed below. The digital rail vdig follows avdd.",
        "",
        *_table(["Corner", "Process", "Supply (V)", "Temp (C)", "Passives"],
                [[corner.name, corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}", corner.passives]
                 for corner in corners]),
        "",
        "2. Runs",
        "-------",
        "",
        "This record was made by the following command::",
        "",
        f"    {invocation}",
        "",
        "The table gives each of its runs with the command that made it, its exit status",
        "and its CPU time (signoff and its ngspice runs). A row missed at a crossing makes",
        "signoff exit with 1.",
        "",
        *_table(["Corner", "Bench", "Command", "Exit", "CPU (s)", "Result"],
                [[outcome.job.corner, outcome.job.bench, _literal(outcome.job.command), outcome.returncode,
                  f"{outcome.cpu_s:.0f}",
                  "failed" if outcome.failures else (f"{len(outcome.missed)} missed" if outcome.missed else "measured")]
                 for outcome in outcomes]),
        "",
        f"The runs took {cpu / 60:.1f} CPU minutes ({cpu:.0f} s) in all.",
        "",
        "3. Figures",
        "----------",
        "",
        "Every figure printed by the runs is given below. Where a row of the sign-off",
        "configuration judges the figure, its limit and the verdict of signoff are given.",
        "A row that the specification states at one corner alone is judged at the crossing",
        "too, and is marked so. The netlist column says whether the figure comes from the",
        "schematic or the extracted core, read from the line in which signoff names the",
        "cells that it simulated from their schematics.",
        "",
        *_table(["Corner", "Bench", "Where", "Figure", "Value", "Unit", "Row", "Limit", "Verdict", "Netlist"],
                [[figure.corner, figure.bench, figure.where, figure.name, f"{figure.value:.6g}", figure.unit,
                  figure.row, figure.limit, figure.status, figure.netlist] for figure in figures]),
        "",
        "4. Misses and failures",
        "----------------------",
        "",
    ]
    if missed:
        lines += ["The rows missed at a crossing are the following.", "",
                  *_table(["Corner", "Row", "Value", "Limit", "Verdict"],
                          [[figure.corner, figure.row, f"{figure.value:.6g}", figure.limit, figure.status]
                           for figure in missed]), ""]
    else:
        lines += ["No row was missed in the runs of this record.", ""]
    if failures:
        lines += ["The runs below gave no figure or an unreadable output. Each counts as failed.", "",
                  *_table(["Corner", "Bench", "Failure"], [[job.corner, job.bench, text] for job, text in failures]), ""]
    else:
        lines += ["Every run of this record was read in full.", ""]
    if not_run:
        skipped = {}
        for job in not_run:
            skipped.setdefault(job.corner, []).append(job.bench)
        lines += ["The following runs of the plan were not made for this record.", "",
                  *_table(["Corner", "Benches not run"], [[corner, ", ".join(benches)] for corner, benches in skipped.items()]),
                  ""]
    if missing_benches:
        lines += [f"The configuration holds no bench named {', '.join(missing_benches)}, so the plan leaves "
                  f"{'it' if len(missing_benches) == 1 else 'them'} out.", ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.crossings")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="only this crossing (repeatable)")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="runs at once")
    parser.add_argument("--record", default=RECORD)
    options = parser.parse_args(argv)

    try:
        configuration = load_configuration(CONFIG)
        jobs, missing_benches = plan(configuration)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        return 1
    chosen = [job for job in jobs if (not options.bench or job.bench in options.bench)
              and (not options.corner or job.corner in options.corner)]
    if not chosen:
        print("crossings failed: no planned run matches the choice", file=sys.stderr)
        return 1
    not_run = [job for job in jobs if job not in chosen]

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        outcomes = list(pool.map(lambda job: run_job(job, configuration), chosen))
    for outcome in outcomes:
        print(f"{outcome.job.corner} {outcome.job.bench}: {len(outcome.figures)} figures, "
              f"{len(outcome.missed)} missed, {len(outcome.failures)} failures, {outcome.cpu_s:.0f} s CPU")

    record = ROOT / options.record
    invocation = shlex.join(["python3", "-m", "witsense.crossings", *(sys.argv[1:] if argv is None else argv)])
    record.write_text(render(outcomes, configuration, missing_benches, not_run, invocation))
    print(f"wrote {options.record}")
    return 1 if any(outcome.failures for outcome in outcomes) else 0


if __name__ == "__main__":
    sys.exit(main())
