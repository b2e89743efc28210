# ============================================================================
# spice.py  --  kit headers, decks and ngspice runs
# ============================================================================

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


class SpiceError(RuntimeError):
    pass


# ============================================================================
# corners and kit
# ============================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typ"


# The same four corners that the sign-off configuration holds.
CORNERS = {
    "tt":        Corner("tt",        "tt", 1.20,  27.0),
    "slow":      Corner("slow",      "ss", 1.08, 100.0, "wcs"),
    "slow_cold": Corner("slow_cold", "ss", 1.08, -20.0, "wcs"),
    "fast":      Corner("fast",      "ff", 1.32, -20.0, "bcs"),
}


def header(corner, mismatch=False):
    """Model sections, temperature and vdd for a standalone run."""
    end = "_mismatch" if mismatch else ""
    folder = MODELS / "models"
    lines = [
        f".lib {folder}/cornerMOSlv.lib mos_{corner.process}{end}",
        f".lib {folder}/cornerRES.lib res_{corner.passives}{end}",
        f".lib {folder}/cornerCAP.lib cap_{corner.passives}{end}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write the start-up file that loads the kit's compiled models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# ============================================================================
# decks
# ============================================================================

_TEMP_LINE    = re.compile(r"^\s*\.temp\b\s*=?\s*(\S+)", re.IGNORECASE)
_PARAM_LINE   = re.compile(r"^\s*\.param\b", re.IGNORECASE)
_VDD_VALUE    = re.compile(r"(?<![\w.])(vdd\s*=\s*)([^\s{}]+)", re.IGNORECASE)
_INCLUDE_LINE = re.compile(r"^(\s*\.(?:inc|include|lib)\s+)(['\"]?)([^'\"\s]+)\2(.*)$", re.IGNORECASE)
_SECTION_LINE = re.compile(r"^\s*\.lib\s+\S+\s*$", re.IGNORECASE)
_END_LINE     = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


def absolute_includes(text, folder):
    """Relative .include and .lib paths made absolute against folder.

    A copied file runs from another folder, where its relative paths would
    no longer resolve.
    """
    lines = []
    for line in text.splitlines():
        match = _INCLUDE_LINE.match(line)
        if match and not _SECTION_LINE.match(line) and not Path(match[3]).is_absolute():
            line = f"{match[1]}{Path(folder).resolve() / match[3]}{match[4]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def header_conditions(text):
    """(temperature, vdd) of a corner header; both must be there exactly once."""
    temps = [match[1] for match in map(_TEMP_LINE.match, text.splitlines()) if match]
    vdds = [match[2] for line in text.splitlines() if _PARAM_LINE.match(line)
            for match in _VDD_VALUE.finditer(line)]
    if len(temps) != 1 or len(vdds) != 1:
        raise ValueError(f"header needs one .temp line and one vdd parameter, "
                         f"found {len(temps)} and {len(vdds)}")
    return float(temps[0]), float(vdds[0])


def header_parameter(text, name):
    """Every value that the .param lines of a header give name, as written, in order."""
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)", re.IGNORECASE)
    return [match[1] for line in text.splitlines() if _PARAM_LINE.match(line)
            for match in pattern.finditer(line)]


def move_header(text, temp, vdd):
    """The corner header with its .temp and vdd replaced."""
    header_conditions(text)
    lines = []
    for line in text.splitlines():
        if _TEMP_LINE.match(line):
            line = f".temp {temp:g}"
        elif _PARAM_LINE.match(line):
            line = _VDD_VALUE.sub(lambda match: f"{match[1]}{vdd:g}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def build_deck(template, header, netlist, params):
    """Title, header, cells, template body, the run's .param line, .end."""
    template = Path(template).resolve()
    lines = template.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{template} has no title line")

    body = []
    for line in lines[1:]:
        if _END_LINE.match(line):
            break
        body.append(line)
    body = absolute_includes("\n".join(body), template.parent).splitlines()

    values = " ".join(f"{name}={value}" for name, value in params.items())
    deck = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            *body, f".param {values}", ".end"]
    return "\n".join(deck) + "\n"


# ============================================================================
# runs
# ============================================================================

_FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted", re.IGNORECASE | re.MULTILINE)
_VALUE   = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run(deck, folder, name="run", standalone=True, outputs=()):
    """Run one deck in its folder as name.sp and return ngspice's output, kept in name.log.

    A standalone run writes the kit's start-up file into the folder. Otherwise
    ngspice reads the one that the environment names, as under a sign-off
    command bench. Every file in outputs must be written by this run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = None
    if standalone:
        spiceinit(folder)
        environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}

    # A stale output from an earlier run in the same folder must not pass for this one.
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    log_path.write_text(log)

    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode}, see {log_path}")
    failure = _FAILURE.search(log)
    if failure:
        raise SpiceError(f"ngspice reported '{failure[0].strip()}', see {log_path}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SpiceError(f"ngspice wrote no {output}, see {log_path}")
    return log


def print_values(figures):
    """One 'name = number' line each, the form that values() reads back."""
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def values(log):
    """Every 'name = number' line of a log, the last value of each."""
    return {match[1].lower(): float(match[2]) for match in _VALUE.finditer(log)}
