# ============================================================================
# trim_netlist.py  --  trim logic synthesised onto sg13g2 cells
# ============================================================================

import argparse
import json
import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from witsense.spice import ROOT

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_SPICE = STDCELL / "spice/sg13g2_stdcell.spice"
RTL = ROOT / "rtl/witsense_trim.sv"
OUTPUT = ROOT / "build/witsense_trim.spice"
TOP = "witsense_trim"

# ---------------------------------------------------------------- pins
BUSES = [
    ("gain_code",   5,  "input"),
    ("offset_code", 6,  "input"),
    ("sel",         32, "output"),
    ("dac",         6,  "output"),
    ("dac_b",       6,  "output"),
]
SUPPLIES = {"VDD": "avdd", "VSS": "avss"}

# Synthesis leaves the true DAC bits as bare wires from the pins, and insbuf
# gives each one a kit buffer, so that the steering gates never hang on the
# pin's source impedance.
YOSYS_SCRIPT = """\
read_liberty -lib {liberty}
read_slang {rtl} --top {top}
hierarchy -check -top {top}
synth -flatten -top {top}
abc -liberty {liberty}
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean
check -assert
write_json {json}
"""


class TrimNetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class KitCell:
    ports: tuple
    transistors: int


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str


@dataclass(frozen=True)
class Netlist:
    creator: str
    instances: tuple


# ---------------------------------------------------------------- kit cells
def kit_cells(path=CELL_SPICE):
    """Port order and MOS count of every subcircuit in the kit's SPICE file."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, ports, count = words[1], tuple(words[2:]), 0
        elif keyword == ".ends" and name:
            cells[name] = KitCell(ports, count)
            name = None
        elif name and keyword[0] in "xm" and any(word.startswith("sg13_lv_") for word in words):
            count += 1
    if not cells:
        raise TrimNetlistError(f"no subcircuits in {path}")
    return cells


# ---------------------------------------------------------------- synthesis
def synthesise(rtl=RTL, liberty=LIBERTY, verilog=None):
    """Yosys's JSON netlist of the RTL, mapped onto the kit's cells, and its Verilog if asked."""
    with tempfile.TemporaryDirectory(prefix="witsense_trim_") as folder:
        folder = Path(folder)
        script = folder / "synth.ys"
        design = folder / "design.json"
        text = YOSYS_SCRIPT.format(liberty=liberty, rtl=rtl, top=TOP, json=design)
        if verilog:
            Path(verilog).unlink(missing_ok=True)
            text += f"write_verilog -noattr {Path(verilog).resolve()}\n"
        script.write_text(text)

        # abc writes its scratch files under TMPDIR
        done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-s", str(script)],
                              capture_output=True, text=True,
                              env=os.environ | {"TMPDIR": "/tmp"})
        if done.returncode != 0 or not design.exists() or (verilog and not Path(verilog).exists()):
            tail = "\n".join((done.stdout + done.stderr).splitlines()[-20:])
            raise TrimNetlistError(f"yosys failed on {rtl}:\n{tail}")
        return design.read_text()


# ---------------------------------------------------------------- netlist
def read_design(text, kit):
    """The top module of a Yosys JSON netlist as kit-cell instances."""
    try:
        design = json.loads(text)
        module = design["modules"][TOP]
        return Netlist(design["creator"], _instances(module, kit))
    except (ValueError, KeyError, TypeError, AttributeError, IndexError) as error:
        raise TrimNetlistError(f"unreadable Yosys netlist: {error!r}") from error


def _instances(module, kit):
    ports = module["ports"]
    if set(ports) != {bus for bus, _, _ in BUSES}:
        raise TrimNetlistError(f"ports {sorted(ports)} are not the trim logic's")

    names, inputs = {}, set()
    for bus, width, direction in BUSES:
        bits = ports[bus]["bits"]
        if ports[bus]["direction"] != direction or len(bits) != width:
            raise TrimNetlistError(f"port {bus} is not {direction} [{width - 1}:0]")
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                raise TrimNetlistError(f"{bus}[{index}] is a constant or shorted to {names.get(bit)}")
            names[bit] = f"{bus}_{index}"
            if direction == "input":
                inputs.add(bit)

    instances, drivers = [], {}
    for number, cell in enumerate(module["cells"].values()):
        kind = cell["type"]
        if kind not in kit:
            raise TrimNetlistError(f"cell {kind} is not in the kit's SPICE file")
        order = kit[kind].ports
        connections = cell["connections"]
        if set(connections) != set(order) - set(SUPPLIES) or not set(SUPPLIES) <= set(order):
            raise TrimNetlistError(f"{kind} pins {sorted(connections)} do not match the kit's {order}")

        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            [bit] = connections[pin]
            if not isinstance(bit, int):
                raise TrimNetlistError(f"{kind} pin {pin} is tied to constant {bit}")
            nodes.append(names.setdefault(bit, f"net{bit}"))
            if cell["port_directions"][pin] == "output":
                if bit in drivers or bit in inputs:
                    raise TrimNetlistError(f"net {names[bit]} has more than one driver")
                drivers[bit] = kind
        instances.append(Instance(f"Xu{number}", tuple(nodes), kind))

    floating = [name for bit, name in names.items() if bit not in inputs and bit not in drivers]
    if floating:
        raise TrimNetlistError(f"nets without a driver: {', '.join(floating)}")
    return tuple(instances)


def transistors(netlist, kit):
    return sum(kit[instance.cell].transistors for instance in netlist.instances)


def write_spice(netlist, kit, path):
    """Subcircuit witsense_trim, one line for each kit cell."""
    column = max(len(node) for instance in netlist.instances for node in instance.nodes)
    lines = [
        "* " + "=" * 76,
        f"* {path.name}  --  trim logic netlist, generated",
        "* " + "=" * 76,
        "* Written by witsense.trim_netlist from rtl/witsense_trim.sv, do not edit.",
        f"* {netlist.creator}",
        f"* {LIBERTY.name}, {len(netlist.instances)} cells, {transistors(netlist, kit)} transistors",
        "",
        f".subckt {TOP}",
    ]
    for bus, width, _ in BUSES:
        lines.append("+ " + " ".join(f"{bus}_{index}" for index in range(width)))
    lines += ["+ " + " ".join(SUPPLIES.values()), ""]

    for instance in netlist.instances:
        nodes = "  ".join(node.ljust(column) for node in instance.nodes)
        lines.append(f"{instance.name:<6} {nodes}  {instance.cell}")
    lines += ["", ".ends", ""]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.trim_netlist",
                                     description="Synthesise the trim logic onto the kit's cells.")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="SPICE netlist to write")
    args = parser.parse_args(argv)

    kit = kit_cells()
    netlist = read_design(synthesise(), kit)
    write_spice(netlist, kit, args.out)
    print(f"{args.out}: {len(netlist.instances)} cells, {transistors(netlist, kit)} transistors")


if __name__ == "__main__":
    main()
