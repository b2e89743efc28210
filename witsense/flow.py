# ============================================================================
# flow.py  --  trim logic through the stock flow, routed and timed
# ============================================================================
"""Sign-off command bench: python3 -m witsense.flow."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .spice import ROOT

FLOW_HOME   = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PLATFORM    = "ihp-sg13g2"
DESIGN      = "witsense_trim"
CONFIG      = ROOT / "flow/config.mk"
SDC         = ROOT / "flow/witsense_trim.sdc"
TIMING      = ROOT / "flow/timing.tcl"
KIT_LIB     = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
SLOW_LIB    = KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB    = KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib"
RCX_RULES   = FLOW_HOME / f"platforms/{PLATFORM}/rcx_patterns.rules"
FOLDER      = ROOT / "build/flow"
THREADS     = 2
MAX_DELAY   = 5.0                              # ns, as in the SDC


FIGURE = re.compile(r"(\w+) = (\S+)")


class FlowError(RuntimeError):
    pass


@dataclass(frozen=True)
class FlowResult:
    route_violations: int
    setup_slack_ns:   float
    hold_slack_ns:    float


# ---------------------------------------------------------------- tools
def _run(command, folder, log, env):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    except OSError as error:
        raise FlowError(f"{command[0]} did not run: {error}") from error
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{command[0]} failed, see {folder / log}:\n{tail}")
    return text


def environment(folder):
    for path in (FLOW_HOME / "Makefile", CONFIG, SDC, TIMING, SLOW_LIB, FAST_LIB, RCX_RULES):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    return os.environ | {"WITSENSE_ROOT": str(ROOT), "FLOW_HOME": str(FLOW_HOME),
                         "PDK_ROOT": str(PDK_ROOT), "TMPDIR": "/tmp"}


# ---------------------------------------------------------------- reports
def route_violations(metrics_text, report_text):
    """Detailed route's last violation count, checked against its DRC report."""
    try:
        count = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no violation count in the route metrics: {error!r}") from error
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"violation count {count!r} is not a count")
    listed = len(re.findall(r"(?m)^\s*violation type:", report_text))
    if listed != count:
        raise FlowError(f"route metrics give {count} violations, the DRC report lists {listed}")
    return count


def timing_figures(text):
    """Setup and hold slack in ns from the timing log, with both corners' paths present."""
    for needed in ("Path Type: max", "Corner: slow", "Path Type: min", "Corner: fast"):
        if needed not in text:
            raise FlowError(f"timing log lacks {needed!r}")
    if re.search(r"(?i)unconstrained|no paths found", text):
        raise FlowError("timing log reports unconstrained endpoints or no paths")

    figures = {}
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise FlowError(f"{name} printed twice")
        figures[name] = value
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            slacks[name] = float(figures[name])
        except (KeyError, ValueError) as error:
            raise FlowError(f"timing log has no number for {name}") from error
        # no constrained path leaves an infinite slack
        if not math.isfinite(slacks[name]) or abs(slacks[name]) > 10 * MAX_DELAY:
            raise FlowError(f"{name} = {figures[name]} is not a path's slack")
    if slacks["setup_slack_ns"] > MAX_DELAY:
        raise FlowError(f"setup slack {slacks['setup_slack_ns']} ns exceeds the {MAX_DELAY} ns budget")
    return slacks["setup_slack_ns"], slacks["hold_slack_ns"]


# ---------------------------------------------------------------- flow
def run(folder=FOLDER):
    """Synthesis through detailed route, then route violations and both corners' slack."""
    folder = Path(folder).resolve()
    env = environment(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    _run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
          f"NUM_CORES={THREADS}", "route"], folder, "make.log", env)

    stage = f"{PLATFORM}/{DESIGN}/base"
    routed = folder / "results" / stage / "5_route.odb"
    metrics = folder / "logs" / stage / "5_2_route.json"
    report = folder / "reports" / stage / "5_route_drc.rpt"
    for path in (routed, metrics, report):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    violations = route_violations(metrics.read_text(), report.read_text())

    timing_env = env | {"ROUTED_ODB": str(routed), "TIMING_SDC": str(SDC), "RCX_RULES": str(RCX_RULES),
                        "SLOW_LIB_FILES": str(SLOW_LIB), "FAST_LIB_FILES": str(FAST_LIB),
                        "TIMING_SPEF": str(folder / "witsense_trim.spef")}
    text = _run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(TIMING)],
                folder, "timing.log", timing_env)
    return FlowResult(violations, *timing_figures(text))


# ---------------------------------------------------------------- command
def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else FOLDER
    try:
        result = run(folder)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {result.route_violations}")
    print(f"setup_slack_ns = {result.setup_slack_ns:.4f}")
    print(f"hold_slack_ns = {result.hold_slack_ns:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
