# ============================================================================
# spice.py  --  kit headers and plain ngspice runs
# ============================================================================

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typ"


# ---------------------------------------------------------------- corners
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


def run(deck, folder, name="run", minutes=20):
    """Run one deck in its own folder and return the log text."""
    folder = Path(folder)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=minutes * 60, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:|Fatal)|Timestep too small|aborted", log):
        raise RuntimeError(f"ngspice failed in {folder}/{name}.log")
    return log


def values(log):
    """Every 'name = number' line of a log, the last value of each."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        found[match[1].lower()] = float(match[2])
    return found
