# ============================================================================
# opmargin.py  --  saturation margins and output common mode
# ============================================================================
"""Sign-off command bench: python3 -m witsense.opmargin [--template bench/opmargin.sp]."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .spice import ROOT

MOS_MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
CHECKED_BLOCKS = ("xbias", "xcore", "xdac")
TOP_CELL = "witsense"
TOP_INSTANCE = "xdut"
MIN_CURRENT = 1e-6          # A; below this a device is off or a trickle, not a current source
CODES = (0, 31)

# The start-up comparator of the CMFB runs its PMOS in triode and its pull-ups off in
# normal use, so every device that touches its output net is left out.
EXCLUDED_NETS = ("start",)
# The DAC steering switches only route a unit current and are not judged as sources.
EXCLUDED_NAMES = (re.compile(r"^xdac\.xp_st[pn]\d+$"),)

_PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_RUN = re.compile(r"^\s*opmargin run code(\d+)\s*$")


@dataclass(frozen=True)
class Device:
    path:  str          # instance path below the macro, e.g. xcore.xota.xn_cas_p
    model: str
    nets:  tuple        # drain, gate, source, bulk as hierarchical names

    @property
    def vector(self):
        return f"@n.{TOP_INSTANCE}.{self.path}.{MOS_MODELS[self.model]}"


# ============================================================================
# netlist
# ============================================================================

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every .subckt as name -> (ports, [(instance, nets, cell)])."""
    cells, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]} inside {current}")
            if len(words) < 2:
                raise ValueError(f"unnamed .subckt: {line!r}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise ValueError(f"instance without nets or cell: {line!r}")
            cells[current][1].append((keyword, tuple(nodes[:-1]), nodes[-1]))
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return cells


def cell_leaves(cells, cell, prefix, models=tuple(MOS_MODELS), netmap=None):
    """Kit devices of the given models inside one cell, as seen from prefix.

    A net inside the cell keeps the cell's path (xcore.xota.tail); a flattened
    extracted net keeps its own name (xcore.xota_tail). Without a netmap the cell's
    ports keep their own names.
    """
    if cell not in cells:
        raise ValueError(f"no .subckt {cell} in the netlists")
    found = []

    def walk(cell, prefix, netmap, depth):
        if depth > 20:
            raise ValueError(f"hierarchy deeper than 20 levels at {prefix}")
        for name, nets, child in cells[cell][1]:
            path = f"{prefix}.{name}"
            outer = tuple(netmap.get(net, f"{prefix}.{net}") for net in nets)
            if child in models:
                if child in MOS_MODELS and len(outer) != 4:
                    raise ValueError(f"{path} has {len(outer)} nets, a MOS needs 4")
                found.append(Device(path, child, outer))
            elif child in cells:
                child_ports = cells[child][0]
                if len(child_ports) != len(outer):
                    raise ValueError(f"{path} gives {len(outer)} nets to {child} with {len(child_ports)} ports")
                walk(child, path, dict(zip(child_ports, outer)), depth + 1)

    walk(cell, prefix, netmap if netmap is not None else {port: port for port in cells[cell][0]}, 1)
    return found


def leaves(cells, top=TOP_CELL, blocks=CHECKED_BLOCKS, models=tuple(MOS_MODELS)):
    """Kit devices of the given models below the named instances of the top cell."""
    if top not in cells:
        raise ValueError(f"no .subckt {top} in the netlists")
    instances = cells[top][1]
    chosen = [entry for entry in instances if entry[0] in blocks]
    missing = set(blocks) - {entry[0] for entry in chosen}
    if missing:
        raise ValueError(f"{top} has no instance {', '.join(sorted(missing))}")
    found = []
    for name, nets, child in chosen:
        if child not in cells:
            raise ValueError(f"{name} is a {child}, which no netlist defines")
        found += cell_leaves(cells, child, name, models, dict(zip(cells[child][0], nets)))
    if not found:
        raise ValueError("no kit device found below the checked blocks")
    return found


def devices(cells, top=TOP_CELL, blocks=CHECKED_BLOCKS):
    """MOS devices below the checked blocks, with hierarchical nets."""
    return leaves(cells, top, blocks)


def judged(device):
    """Whether a device is held to the saturation margin."""
    if any(pattern.match(device.path) for pattern in EXCLUDED_NAMES):
        return False
    # An extracted netlist may give drain and source in either order.
    return not any(net.split(".")[-1] in EXCLUDED_NETS or net.endswith(f"_{excluded}")
                   for net in device.nets[:3] for excluded in EXCLUDED_NETS)


# ============================================================================
# deck and log
# ============================================================================

def print_lines(chosen):
    lines = []
    for device in chosen:
        vector = device.vector
        lines.append(f"print {vector}[vds] {vector}[vdss] {vector}[ids]")
    return "\n".join(lines)


def read_runs(log, chosen, codes=CODES):
    """Per code: output voltages and (vds, vdss, ids) of every chosen device."""
    runs, current = {}, None
    for line in log.splitlines():
        run = _RUN.match(line)
        if run:
            current = int(run[1])
            runs[current] = {}
            continue
        printed = _PRINTED.match(line)
        if printed and current is not None:
            runs[current][printed[1].lower()] = float(printed[2])
    results = {}
    for code in codes:
        if code not in runs:
            raise ValueError(f"the log has no run at code {code}")
        values = runs[code]
        try:
            outputs = tuple(values[name] for name in ("v(outp)", "v(outn)", "v(avdd)"))
        except KeyError as missing:
            raise ValueError(f"code {code}: the log has no {missing.args[0]}") from None
        states = {}
        for device in chosen:
            key = device.vector.lower()
            try:
                states[device.path] = tuple(values[f"{key}[{name}]"] for name in ("vds", "vdss", "ids"))
            except KeyError as missing:
                raise ValueError(f"code {code}: the log has no {missing.args[0]}") from None
        results[code] = (outputs, states)
    return results


def margins(states, minimum_current=MIN_CURRENT):
    """|vds| - vdss in V of every device that carries current, by path.

    PSP reports vds and vdss of a PMOS with the n-type sign, so one formula serves both.
    An extracted netlist may name a device's source as its drain, so vds is taken by
    magnitude.
    """
    found = {path: abs(vds) - vdss for path, (vds, vdss, ids) in states.items() if abs(ids) >= minimum_current}
    if not found:
        raise ValueError("no judged device carries current")
    return found


def lowest(results, count=8):
    """The count lowest margins over every code, as (margin in V, path, code)."""
    rows = [(value, path, code) for code, (_, states) in results.items()
            for path, value in margins(states).items()]
    return sorted(rows)[:count]


def figures(results):
    worst_margin, worst_where, worst_common = None, None, 0.0
    out = {}
    for code, (outputs, states) in sorted(results.items()):
        outp, outn, supply = outputs
        common_error = (outp + outn) / 2 - supply / 2
        out[f"common_mode_error_mv_code{code}"] = common_error * 1e3
        worst_common = max(worst_common, abs(common_error))
        found = margins(states)
        path = min(found, key=found.get)
        out[f"margin_mv_code{code}"] = found[path] * 1e3
        if worst_margin is None or found[path] < worst_margin:
            worst_margin, worst_where = found[path], (path, code)
    out["margin_mv"] = worst_margin * 1e3
    out["common_mode_error_mv"] = worst_common * 1e3
    return out, worst_where


# ============================================================================
# command bench
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.opmargin")
    parser.add_argument("--template", default=str(ROOT / "bench" / "opmargin.sp"))
    parser.add_argument("--top", default=str(ROOT / "circuit" / "witsense.spice"))
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = spice.header_conditions(header.read_text())[1]
        cells = subcircuits(netlist.read_text() + "\n" + Path(options.top).read_text())
        chosen = [device for device in devices(cells) if judged(device)]

        template = Path(options.template)
        text = spice.absolute_includes(template.read_text(), template.parent)
        if text.count("*PRINT_DEVICES*") != len(CODES):
            raise ValueError(f"{template} needs one *PRINT_DEVICES* line for each code")
        expanded = folder / "opmargin_template.sp"
        expanded.write_text(text.replace("*PRINT_DEVICES*", print_lines(chosen)))
        local_header = folder / "header.spice"
        local_header.write_text(spice.absolute_includes(header.read_text(), header.parent))
        deck = spice.build_deck(expanded, local_header, netlist, {"vdd": f"{vdd:g}", "vdig": f"{vdd:g}"})
        log = spice.run(deck, folder, standalone=False)
        results = read_runs(log, chosen)
        values, (path, code) = figures(results)
    except (KeyError, ValueError, OSError, spice.SpiceError) as error:
        print(f"opmargin failed: {error}", file=sys.stderr)
        return 1
    print(f"devices_judged = {len(chosen)}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"worst margin at {path}, code {code}")
    nets = {device.path: " ".join(device.nets[:3]) for device in chosen}
    for value, where, at in lowest(results):
        print(f"  {where:<28} code {at:<3} {value * 1e3:8.1f} mV   d g s: {nets[where]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
