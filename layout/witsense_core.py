# ============================================================================
# witsense_core.py  --  placed and routed layout of the Witsense core
# ============================================================================
"""Run as: python3 layout/witsense_core.py [--out GDS] [--png PNG]

Every device, size and net comes from the circuit files. The placement table
below names the devices by pattern, row by row from the bottom.
"""

import argparse
import fnmatch
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = [ROOT / "circuit" / name for name in
            ("witsense_ota.spice", "witsense_cmfb.spice", "witsense_core.spice")]
TOP = "witsense_core"
OUTPUT = ROOT / "build" / "layout" / "witsense_core.gds"


# ============================================================================
# circuit files
# ============================================================================

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
PINS   = {"nmos": 4, "pmos": 4, "rppd": 3, "cmim": 2}
SIZES  = {"nmos": ("w", "l", "ng"), "pmos": ("w", "l", "ng"), "rppd": ("w", "l", "b"), "cmim": ("w", "l")}
SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CircuitError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nets: tuple
    size: dict


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise CircuitError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def statements(path):
    """Logical lines with their line numbers, comments removed and '+' lines joined."""
    joined = []
    for number_, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CircuitError(f"{path}:{number_}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
            continue
        joined.append((number_, line))
    return joined


def parse(paths):
    """Subcircuits of the given files by name."""
    subckts, current = {}, None
    for path in paths:
        for line_number, line in statements(path):
            where = f"{Path(path).name}:{line_number}"
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current or len(tokens) < 2:
                    raise CircuitError(f"{where}: misplaced or empty .subckt")
                current = Subckt(tokens[1], tokens[2:])
            elif keyword == ".ends":
                if not current:
                    raise CircuitError(f"{where}: .ends outside a subcircuit")
                subckts[current.name] = current
                current = None
            elif keyword.startswith("x") and current:
                current.devices.append((where, tokens))
            else:
                raise CircuitError(f"{where}: unknown line '{line}'")
        if current:
            raise CircuitError(f"{path}: subcircuit {current.name} has no .ends")
    for subckt in subckts.values():
        entries, subckt.devices = subckt.devices, []
        for where, tokens in entries:
            element(subckt, subckts, where, tokens)
    return subckts


def element(subckt, subckts, where, tokens):
    positional = [token for token in tokens[1:] if "=" not in token]
    settings = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    if not positional or positional != tokens[1:len(positional) + 1]:
        raise CircuitError(f"{where}: garbled instance '{' '.join(tokens)}'")
    model, nets = positional[-1], tuple(positional[:-1])
    if model in MODELS:
        kind = MODELS[model]
        if len(nets) != PINS[kind]:
            raise CircuitError(f"{where}: {tokens[0]} has {len(nets)} nets, {model} needs {PINS[kind]}")
        if number(settings.get("m", "1")) != 1:
            raise CircuitError(f"{where}: {tokens[0]} has m, which the layout does not draw")
        size = {}
        for key in SIZES[kind]:
            if key not in settings:
                raise CircuitError(f"{where}: {tokens[0]} has no {key}")
            value = number(settings[key])
            size[key] = int(value) if key in ("ng", "b") else round(value * 1e9)
        subckt.devices.append(Device(tokens[0], kind, nets, size))
    elif model in subckts:
        if len(nets) != len(subckts[model].ports):
            raise CircuitError(f"{where}: {tokens[0]} has {len(nets)} nets, {model} has "
                               f"{len(subckts[model].ports)} ports")
        subckt.instances.append((tokens[0], model, nets))
    else:
        raise CircuitError(f"{where}: {tokens[0]} is an unknown device '{model}'")


def flatten(subckts, name=TOP):
    """Devices of one subcircuit with every level below, on the top level's nets."""
    if name not in subckts:
        raise CircuitError(f"no subcircuit {name}")
    top = subckts[name]
    devices = list(top.devices)
    inner = {}
    for instance, model, nets in top.instances:
        child = subckts[model]
        if child.instances:
            raise CircuitError(f"{model} is more than one level deep")
        mapping = dict(zip(child.ports, nets))
        for device in child.devices:
            for net in device.nets:
                if net not in mapping:
                    inner.setdefault(net, set()).add(instance)
        devices.append((instance, mapping, child.devices))
    flat = [device for device in devices if isinstance(device, Device)]
    for instance, mapping, children in (entry for entry in devices if isinstance(entry, tuple)):
        for device in children:
            nets = []
            for net in device.nets:
                if net in mapping:
                    nets.append(mapping[net])
                elif len(inner[net]) > 1 or net in top.ports:
                    nets.append(f"{instance}_{net}")
                else:
                    nets.append(net)
            flat.append(Device(device.name, device.kind, tuple(nets), dict(device.size)))
    names = [device.name for device in flat]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CircuitError(f"device names used twice: {', '.join(repeated)}")
    return top.ports, flat


# ============================================================================
# placement
# ============================================================================
# A row is a list of pieces from left to right, above a tap rail or inside a
# guard ring. In a matched piece each letter of the order is one unit of that
# many fingers: A and B are the first and second device, D a dummy.

@dataclass
class Matched:
    devices: str
    fingers: int
    order: str


@dataclass
class Interleaved:
    first: str
    second: str
    dummies: int = 1


@dataclass
class Line:
    devices: str


@dataclass
class Row:
    name: str
    well: str
    pieces: list
    ring: bool = False


ROWS = [
    Row("loads_a",      "avdd",  [Matched("xp_out_p xp_out_n", 35, "ABBA")]),
    Row("loads_b",      "avdd",  [Matched("xp_out_p xp_out_n", 35, "BAAB")]),
    Row("compensation", None,    [Line("xr_nul_p xc_mil_p xc_mil_n xr_nul_n")]),
    Row("cascodes_p",   "avdd",  [Matched("xp_pu_p xp_pu_n", 2, "AB"),
                                  Matched("xp_top_p xp_top_n", 4, "ABBAABBA"),
                                  Matched("xp_cas_p xp_cas_n", 1, "ABBAABBAABBAAB")]),
    Row("cascodes_n",   None,    [Matched("xn_out_p xn_out_n", 3, "ABBA"),
                                  Matched("xn_cas_p xn_cas_n", 1, "ABBAABBAABBAAB"),
                                  Matched("xn_split_p xn_split_n", 3, "ABBAAB")]),
    Row("sinks_a",      None,    [Matched("xn_fold_p xn_fold_n", 11, "ABA")]),
    Row("sinks_b",      None,    [Matched("xn_fold_p xn_fold_n", 11, "BAB")]),
    Row("input_pair",   "tail",  [Matched("xp_in_p xp_in_n", 5, "DABBAD")], ring=True),
    Row("tail",         "avdd",  [Matched("xp_sref", 6, "A"),
                                  Matched("xp_tail", 10, "AAAAA"),
                                  Matched("xp_etail", 8, "A")]),
    Row("diodes",       None,    [Matched("xn_scmp", 3, "A"),
                                  Matched("xn_dsns xn_dref", 2, "ABBA")]),
    Row("error_pair",   "etail", [Matched("xp_esns xp_eref", 5, "DABBAD")], ring=True),
    Row("sense_caps",   None,    [Line("xc_avg_p xc_sns xc_avg_n")]),
    Row("dividers",     None,    [Interleaved("xr_avg* xr_sns*", "xr_half* xr_rep*")]),
]


# ============================================================================
# geometry, nm
# ============================================================================

GRID         = 5
SLOT_REACH   = 240     # straps and gate pads beyond the activ
GAPS         = {"nmos": 220, "pmos": 220, "rppd": 440, "cmim": 2000}
VIA          = 190
VIA_END      = 145     # via centre to the end of the metal it lands on
DROP_W       = 200
DROP_PITCH   = 450
TRACK_W      = 300
TRACK_PITCH  = 600
TRACK_MIN    = 800
ROW_SPACE    = 700     # row top to first track, last track to next row
TAP_W        = 500
CONT         = 160
CONT_PITCH   = 360

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
          "topvia1": (125, 0), "topmetal1": (126, 0), "metal2_text": (10, 25)}


def snap(value):
    return int(round(value / GRID)) * GRID


@dataclass
class Terminal:
    net: str
    y: int           # via2 centre on the row's Metal2, or the top of a fixed Metal3 landing
    low: int         # allowed via2 centres
    high: int
    fixed: bool = False
    pad: bool = False        # a via1 onto Metal1 is still to be drawn at the column
    metal: tuple = None      # Metal2 already under the landing, as (left, right)
    x: int = None


@dataclass
class Placed:
    row: Row
    cell: object
    terminals: list
    left: int
    bottom: int
    right: int
    top: int
    dx: int = 0


@dataclass
class Unit:
    device: str      # "" for a dummy
    kind: str
    fingers: int
    parts: tuple
    left: int        # extent about the origin, with the margin that each kind keeps
    right: int
    bottom: int
    top: int
    terminals: list
    x: int = 0


# ============================================================================
# layout
# ============================================================================

class Builder:
    def __init__(self, ports, devices):
        import klayout.db as db
        base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
        sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        self.db = db
        self.ports = ports
        self.devices = {device.name: device for device in devices}
        self.used = {name: 0 for name in self.devices}
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.pcells = {}
        self.wires = 0

    # ---------------------------------------------------------------- shapes
    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layers[layer]).insert(self.db.Box(left, bottom, right, top))

    def via(self, cell, layer, x, y, size=VIA):
        half = size // 2
        self.box(cell, layer, x - half, y - half, x + half, y + half)

    def wiring(self, name):
        self.wires += 1
        return self.layout.create_cell(f"{name or 'dummy'}_wires_{self.wires}")

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def boxes(self, cell, layer):
        found = set()
        iterator = cell.begin_shapes_rec(self.layers[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon():
                box = shape.bbox().transformed(iterator.trans())
                found.add((box.left, box.bottom, box.right, box.top))
            iterator.next()
        return sorted(found)

    # ---------------------------------------------------------------- units
    def take(self, name, fingers):
        device = self.devices.get(name)
        if device is None:
            raise CircuitError(f"the placement names {name}, which the circuit files do not hold")
        self.used[name] += fingers
        return device

    def mos(self, device, fingers, nets):
        kind, size = device.kind, device.size
        if size["w"] % size["ng"]:
            raise CircuitError(f"{device.name}: w {size['w']} nm is not a whole number of fingers")
        finger_w = size["w"] // size["ng"]
        cell = self.pcell(kind, w=f"{finger_w * fingers / 1000:g}u", l=f"{size['l'] / 1000:g}u",
                          ng=str(fingers))
        stripes = [box for box in self.boxes(cell, "metal1") if box[3] - box[1] == finger_w]
        stripes = sorted({(box[0], box[2]) for box in stripes})
        gates = sorted({(box[0], box[2]) for box in self.boxes(cell, "gatpoly")})
        if len(stripes) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError(f"{device.name}: PCell drew {len(stripes)} stripes and {len(gates)} gates")
        activ = max(self.boxes(cell, "activ"), key=lambda box: box[2] - box[0])
        width = activ[2] - activ[0]
        drain, gate, source, _ = nets
        shapes = self.wiring(device.name)

        # source and drain straps
        source_y, drain_y = snap(finger_w / 4), snap(3 * finger_w / 4)
        for index, (left, right) in enumerate(stripes):
            centre = (left + right) // 2
            y = source_y if index % 2 == 0 else drain_y
            self.box(shapes, "metal1", centre - 105, y - 145, centre + 105, y + 145)
            self.via(shapes, "via1", centre, y)
        slot_left, slot_right = -SLOT_REACH, width + SLOT_REACH
        straps = []
        for parity, y in ((0, source_y), (1, drain_y)):
            centres = [(left + right) // 2 for left, right in stripes[parity::2]]
            straps.append((centres[0] - VIA_END, centres[-1] + VIA_END))
            self.box(shapes, "metal2", straps[-1][0], y - 100, straps[-1][1], y + 100)

        # gate fingers joined above the activ
        gate_y = finger_w + 370
        centres = [snap((left + right) / 2) for left, right in gates]
        self.box(shapes, "gatpoly", gates[0][0] - 100, finger_w + 180, gates[-1][1] + 100, finger_w + 560)
        for centre in centres:
            self.via(shapes, "cont", centre, gate_y, CONT)
        middle = snap(width / 2)
        self.box(shapes, "metal1", min(centres[0] - 130, middle - 250), finger_w + 260,
                 max(centres[-1] + 130, middle + 250), finger_w + 480)
        self.via(shapes, "via1", middle, gate_y)

        low, high = slot_left + VIA_END, slot_right - VIA_END
        terminals = [Terminal(source, source_y, low, high, metal=straps[0]),
                     Terminal(drain, drain_y, low, high, metal=straps[1]),
                     Terminal(gate, gate_y, low, high, metal=(middle - VIA_END, middle + VIA_END))]
        return Unit(device.name, kind, fingers, (cell, shapes), slot_left, slot_right, -300, finger_w + 560,
                    terminals)

    def resistors(self, column_nets, devices):
        """One rppd, or two side by side joined at their bottom heads; nets are (bottom, top) each."""
        size = devices[0].size
        cell = self.pcell("rppd", w=f"{size['w'] / 1000:g}u", l=f"{size['l'] / 1000:g}u", b=str(size["b"]))
        heads = sorted(self.boxes(cell, "metal1"), key=lambda box: box[1])
        if len(heads) != 2:
            raise RuntimeError(f"{devices[0].name}: rppd drew {len(heads)} heads")
        extent = cell.bbox()
        pitch = extent.width() + GAPS["rppd"]
        shapes = self.wiring(devices[0].name)
        terminals = []
        for column, (bottom, top) in enumerate(column_nets):
            offset = column * pitch
            if column:
                shapes.insert(self.db.CellInstArray(cell.cell_index(), self.db.Trans(self.db.Vector(offset, 0))))
            for head, net in zip(heads, (bottom, top)):
                if net is None:
                    continue
                x, y = offset + (head[0] + head[2]) // 2, (head[1] + head[3]) // 2
                self.via(shapes, "via1", x, y)
                self.box(shapes, "metal2", offset + head[0], y - 150, offset + head[2], y + 150)
                terminals.append(Terminal(net, y, offset + head[0] + VIA_END, offset + head[2] - VIA_END,
                                          metal=(offset + head[0], offset + head[2])))
        if len(column_nets) == 2:
            head = heads[0]
            self.box(shapes, "metal1", head[0], head[1], pitch + head[2], head[3])
        right = extent.right + (len(column_nets) - 1) * pitch
        return Unit(devices[0].name, "rppd", 1, (cell, shapes), extent.left, right, extent.bottom, extent.top,
                    terminals)

    def capacitor(self, device):
        size = device.size
        cell = self.pcell("cmim", w=f"{size['w'] / 1000:g}u", l=f"{size['l'] / 1000:g}u")
        plate = max(self.boxes(cell, "topmetal1"), key=lambda box: box[2] - box[0])
        bottom_plate = max(self.boxes(cell, "metal5"), key=lambda box: box[2] - box[0])
        shapes = self.wiring(device.name)
        top_net, bottom_net = device.nets
        landing = bottom_plate[3] + 610

        # top plate: TopMetal1 tab to a Metal5 island outside the bottom plate
        top_x = snap(plate[0] + 820)
        self.box(shapes, "topmetal1", top_x - 820, plate[3] - 1640, top_x + 820, landing + 820)
        self.box(shapes, "metal5", top_x - 310, landing - 310, top_x + 310, landing + 310)
        self.via(shapes, "topvia1", top_x, landing, 420)

        # bottom plate: Metal5 tab
        bottom_x = snap(plate[2] - 200)
        self.box(shapes, "metal5", bottom_x - 200, bottom_plate[3] - 100, bottom_x + 200, landing + 200)

        for x in (top_x, bottom_x):
            self.via(shapes, "via4", x, landing)
            self.box(shapes, "metal4", x - 200, landing - 200, x + 200, landing + 200)
            self.via(shapes, "via3", x, landing)
        terminals = [Terminal(top_net, landing, top_x, top_x, fixed=True),
                     Terminal(bottom_net, landing, bottom_x, bottom_x, fixed=True)]
        extent = cell.bbox()
        return Unit(device.name, "cmim", 1, (cell, shapes), extent.left, extent.right, extent.bottom,
                    landing + 820, terminals)

    # ---------------------------------------------------------------- pieces
    def matched(self, piece, row):
        names = piece.devices.split()
        units, model = [], None
        for letter in piece.order:
            if letter == "D":
                continue
            index = "AB".index(letter)
            device = self.take(names[index], piece.fingers)
            model = model or device
            units.append((device, piece.fingers))
        placed = []
        for letter in piece.order:
            if letter == "D":
                dummy = Device("", model.kind, (row.well,) * 4,
                               dict(model.size, w=model.size["w"] // model.size["ng"], ng=1))
                placed.append(self.mos(dummy, 1, dummy.nets))
            else:
                device, fingers = units.pop(0)
                self.check_bulk(device, row)
                placed.append(self.mos(device, fingers, device.nets))
        return placed

    def check_bulk(self, device, row):
        bulk = device.nets[3]
        wanted = row.well if device.kind == "pmos" else "avss"
        if device.kind == "pmos" and row.well is None or device.kind == "nmos" and row.well:
            raise CircuitError(f"{device.name} is a {device.kind} in row {row.name}")
        if bulk != wanted:
            raise CircuitError(f"{device.name} has bulk {bulk}, row {row.name} ties it to {wanted}")

    def select(self, patterns):
        chosen = [name for name in self.devices
                  if any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns.split())]
        return sorted(chosen, key=lambda name: [int(part) if part.isdigit() else part
                                                for part in re.split(r"(\d+)", name)])

    def degree(self, net):
        return sum(device.nets[:2 if device.kind in ("rppd", "cmim") else 3].count(net)
                   for device in self.devices.values())

    def chained(self, names):
        """Order resistors so that each shares a net with one placed just before, where it can."""
        rest, order = list(names), []
        while rest:
            following = []
            for placed in reversed(order):
                nets = set(self.devices[placed].nets[:2]) - {"avss", "avdd"}
                following = [name for name in rest if nets & set(self.devices[name].nets[:2])]
                if following:
                    break
            current = following[0] if following else rest[0]
            rest.remove(current)
            order.append(current)
        return order

    def blocks(self, names):
        """Columns of a string: pairs joined below by a net of theirs alone, and single columns."""
        def link(first, second):
            shared = set(self.devices[first].nets[:2]) & set(self.devices[second].nets[:2])
            shared = [net for net in shared if self.degree(net) == 2]
            return shared[0] if shared else None

        segments, current = [], [names[0]]
        for first, second in zip(names, names[1:]):
            if link(first, second):
                current.append(second)
            else:
                segments.append(current)
                current = [second]
        segments.append(current)

        cheap = set(self.ports) | {"avdd", "avss"}
        blocks = []
        for segment in segments:
            options = []
            for parity in (0, 1):
                groups = [segment[:parity]] if parity else []
                index = parity
                while index < len(segment):
                    groups.append(segment[index:index + 2])
                    index += 2
                dear = sum(1 for group in groups if len(group) == 1
                           and not cheap & set(self.devices[group[0]].nets[:2]))
                options.append((dear, len(groups), groups))
            for group in min(options, key=lambda option: option[:2])[2]:
                if len(group) == 2:
                    joined = link(*group)
                    nets = [(joined, next(net for net in self.devices[name].nets[:2] if net != joined))
                            for name in group]
                else:
                    pair = self.devices[group[0]].nets[:2]
                    bottom = next((net for net in pair if net in cheap), pair[0])
                    nets = [(bottom, pair[1] if bottom == pair[0] else pair[0])]
                blocks.append((group, nets))
        return blocks

    def interleaved(self, piece, row):
        first = self.blocks(self.chained(self.select(piece.first)))
        second = self.blocks(self.chained(self.select(piece.second)))
        if not first or not second:
            raise CircuitError(f"row {row.name}: a divider pattern matches no resistor")
        columns = [sum(len(group) for group, _ in blocks) for blocks in (first, second)]
        order, taken, done = [], [0, 0], [0, 0]
        while taken[0] < len(first) or taken[1] < len(second):
            # the first string is spread evenly through the second, by columns
            lead = 0 if taken[1] == len(second) or (taken[0] < len(first) and
                                                   done[0] * columns[1] <= done[1] * columns[0]) else 1
            group, nets = (first, second)[lead][taken[lead]]
            order.append((group, nets))
            taken[lead] += 1
            done[lead] += len(group)
        model = self.devices[order[0][0][0]]
        dummy = [Device("", "rppd", ("avss", "avss", "avss"), dict(model.size))]
        placed = [self.resistors([("avss", "avss")], dummy) for _ in range(piece.dummies)]
        for group, nets in order:
            devices = [self.take(name, 1) for name in group]
            placed.append(self.resistors(nets, devices))
        placed += [self.resistors([("avss", "avss")], dummy) for _ in range(piece.dummies)]
        return placed

    def line(self, piece, row):
        placed = []
        for name in piece.devices.split():
            device = self.take(name, 1)
            if device.kind == "rppd":
                placed.append(self.resistors([device.nets[:2]], [device]))
            elif device.kind == "cmim":
                placed.append(self.capacitor(device))
            else:
                placed += self.matched(Matched(name, device.size["ng"], "A"), row)
        return placed

    # ---------------------------------------------------------------- rows
    def row(self, row):
        units = []
        for piece in row.pieces:
            handler = {Matched: self.matched, Interleaved: self.interleaved, Line: self.line}[type(piece)]
            units += handler(piece, row)
        cell = self.layout.create_cell(f"row_{row.name}")
        for index, unit in enumerate(units):
            if index:
                previous = units[index - 1]
                gap = max(GAPS[unit.kind], GAPS[previous.kind])
                unit.x = previous.x + previous.right + gap - unit.left
            for part in unit.parts:
                cell.insert(self.db.CellInstArray(part.cell_index(), self.db.Trans(self.db.Vector(unit.x, 0))))
            for terminal in unit.terminals:
                terminal.low += unit.x
                terminal.high += unit.x
                if terminal.metal:
                    terminal.metal = (terminal.metal[0] + unit.x, terminal.metal[1] + unit.x)
        left = min(unit.x + unit.left for unit in units) - 400
        right = max(unit.x + unit.right for unit in units) + 400
        bottom = min(unit.bottom for unit in units)
        top = max(unit.top for unit in units)
        terminals = [terminal for unit in units for terminal in unit.terminals]
        if row.ring:
            left, bottom, right, top = self.ring(cell, row, terminals, left, bottom, right, top)
        elif any(unit.kind in ("nmos", "pmos") for unit in units):
            bottom = self.rail(cell, row, terminals, left, bottom, right, top)
        return Placed(row, cell, terminals, left, bottom, right, top)

    def tap(self, cell, kind, left, bottom, right, top):
        """Activ strip with one line of contacts and Metal1 over them."""
        self.box(cell, "activ", left, bottom, right, top)
        if kind == "p":
            self.box(cell, "psd", left - 30, bottom - 30, right + 30, top + 30)
        horizontal = right - left > top - bottom
        if horizontal:
            y = (bottom + top) // 2
            count = (right - left - 2 * 170) // CONT_PITCH + 1
            start = (left + right) // 2 - (count - 1) * CONT_PITCH // 2
            for index in range(count):
                self.via(cell, "cont", start + index * CONT_PITCH, y, CONT)
            self.box(cell, "metal1", start - 80 - 50, y - 180, start + (count - 1) * CONT_PITCH + 130, y + 180)
        else:
            x = (left + right) // 2
            count = (top - bottom - 2 * 170) // CONT_PITCH + 1
            start = (bottom + top) // 2 - (count - 1) * CONT_PITCH // 2
            for index in range(count):
                self.via(cell, "cont", x, start + index * CONT_PITCH, CONT)
            self.box(cell, "metal1", x - 180, start - 130, x + 180, start + (count - 1) * CONT_PITCH + 130)

    def rail(self, cell, row, terminals, left, bottom, right, top):
        rail_top = bottom - 700
        rail_bottom = rail_top - TAP_W
        net = row.well or "avss"
        self.tap(cell, "n" if row.well else "p", left, rail_bottom, right, rail_top)
        y = (rail_bottom + rail_top) // 2
        terminals.append(Terminal(net, y, left + 800, right - 800, pad=True))
        if row.well:
            self.box(cell, "nwell", left - 400, rail_bottom - 400, right + 400, top - 250)
        return rail_bottom - 400

    def ring(self, cell, row, terminals, left, bottom, right, top):
        def frame(kind, margin, width):
            outer = (left - margin - width, bottom - margin - width, right + margin + width, top + margin + width)
            l, b, r, t = outer
            for side in ((l, b, r, b + width), (l, t - width, r, t),
                         (l, b + width, l + width, t - width), (r - width, b + width, r, t - width)):
                self.tap(cell, kind, *side)
            for side in ((l, b, r, b + width), (l, t - width, r, t), (l, b, l + width, t), (r - width, b, r, t)):
                self.box(cell, "metal1", side[0] + 70, side[1] + 70, side[2] - 70, side[3] - 70)
            return outer

        inner = frame("n", 700, TAP_W)
        well = (inner[0] - 400, inner[1] - 400, inner[2] + 400, inner[3] + 400)
        self.box(cell, "nwell", *well)
        outer = frame("p", 700 + TAP_W + 400 + 700, TAP_W)
        for net, box in ((row.well, inner), ("avss", outer)):
            y = box[3] - TAP_W // 2
            terminals.append(Terminal(net, y, box[0] + 800, box[2] - 800, pad=True))
        return outer[0] - 30, outer[1] - 30, outer[2] + 30, outer[3] + 30

    @staticmethod
    def allocate(terminals, blockers):
        """Columns for the terminals of one row, clear of the blockers; None if they do not fit."""
        blockers = sorted(set(blockers) | {terminal.low for terminal in terminals if terminal.fixed})
        if any(second - first < DROP_PITCH for first, second in zip(blockers, blockers[1:])):
            return None
        columns, last = {}, None
        for terminal in sorted(terminals, key=lambda item: (item.high, item.low)):
            if terminal.fixed:
                columns[id(terminal)] = terminal.low
                continue
            x = terminal.low if last is None else max(terminal.low, last + DROP_PITCH)
            x = -(-x // GRID) * GRID
            for blocker in blockers:
                if abs(x - blocker) < DROP_PITCH:
                    x = blocker + DROP_PITCH
            if x > terminal.high:
                return None
            columns[id(terminal)] = x
            last = x
        return columns

    def trunks(self, placed):
        """One Metal3 trunk for each net met in more than one row, near the net's columns."""
        rows_of, centres = {}, {}
        for index, row in enumerate(placed):
            for terminal in row.terminals:
                rows_of.setdefault(terminal.net, set()).add(index)
                centres.setdefault(terminal.net, []).append((terminal.low + terminal.high) // 2)
        shared = [net for net in rows_of if len(rows_of[net]) > 1]
        shared.sort(key=lambda net: (-(max(rows_of[net]) - min(rows_of[net])), net))
        trunks = {}
        for net in shared:
            first, last = min(rows_of[net]), max(rows_of[net])
            centre = sorted(centres[net])[len(centres[net]) // 2]
            for step in range(400):
                x = snap(centre + (step + 1) // 2 * DROP_PITCH * (1 if step % 2 else -1))
                crossing = [other for other, (x_other, low, high) in trunks.items()
                            if low <= last and high >= first and abs(x - x_other) < DROP_PITCH]
                if crossing:
                    continue
                if all(self.allocate(placed[index].terminals, self.blockers(trunks, index) + [x]) is not None
                       for index in range(first, last + 1)):
                    trunks[net] = (x, first, last)
                    break
            else:
                raise RuntimeError(f"no room for a trunk of net {net}")
        return trunks

    def landing(self, terminal, x, y, dx):
        """Metal2 from the terminal's own strap or pad to the column, at least the minimum area."""
        left, right = x - VIA_END, x + VIA_END
        if terminal.metal:
            left, right = min(left, terminal.metal[0] + dx), max(right, terminal.metal[1] + dx)
        if right - left < TRACK_MIN:
            left = max(min(left, x - TRACK_MIN // 2), terminal.low - VIA_END)
            right = max(right, left + TRACK_MIN)
        self.box(self.top, "metal2", left, y - 100, right, y + 100)

    @staticmethod
    def blockers(trunks, index):
        return [x for x, first, last in trunks.values() if first <= index <= last]

    # ---------------------------------------------------------------- whole cell
    def build(self, rows=ROWS):
        placed = [self.row(row) for row in rows]
        missing = [f"{name} ({self.used[name]} of {self.fingers(name)})"
                   for name in self.devices if self.used[name] != self.fingers(name)]
        if missing:
            raise CircuitError("devices not placed as drawn in the circuit files: " + ", ".join(missing))

        # rows centred on x = 0
        for row in placed:
            row.dx = snap(-(row.left + row.right) / 2)
            for terminal in row.terminals:
                terminal.low += row.dx
                terminal.high += row.dx

        trunks = self.trunks(placed)
        for index, row in enumerate(placed):
            columns = self.allocate(row.terminals, self.blockers(trunks, index))
            if columns is None:
                raise RuntimeError(f"row {row.row.name}: no room for its columns")
            for terminal in row.terminals:
                terminal.x = columns[id(terminal)]

        y, labelled, trunk_y = 0, set(), {}
        for index, row in enumerate(placed):
            dy = y - row.bottom
            self.top.insert(self.db.CellInstArray(row.cell.cell_index(),
                                                  self.db.Trans(self.db.Vector(row.dx, dy))))

            # tracks of this row's channel by the left-edge rule
            spans = {}
            for terminal in row.terminals:
                low, high = spans.get(terminal.net, (terminal.x, terminal.x))
                spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
            for net in spans:
                low, high = spans[net]
                if net in trunks:
                    low, high = min(low, trunks[net][0]), max(high, trunks[net][0])
                if high - low < TRACK_MIN - 2 * VIA_END:
                    high = low + TRACK_MIN - 2 * VIA_END
                spans[net] = (low - VIA_END - 5, high + VIA_END + 5)
            levels, track = [], {}
            for net in sorted(spans, key=lambda net: spans[net]):
                low, high = spans[net]
                for level, end in enumerate(levels):
                    if end + TRACK_PITCH - TRACK_W <= low:
                        levels[level] = high
                        track[net] = level
                        break
                else:
                    track[net] = len(levels)
                    levels.append(high)
            channel = dy + row.top + ROW_SPACE
            track_y = {net: channel + TRACK_W // 2 + level * TRACK_PITCH for net, level in track.items()}
            for net, (low, high) in spans.items():
                self.box(self.top, "metal2", low, track_y[net] - TRACK_W // 2, high, track_y[net] + TRACK_W // 2)
                if net in trunks:
                    self.via(self.top, "via2", trunks[net][0], track_y[net])
                    trunk_y.setdefault(net, []).append(track_y[net])
                if net in self.ports and net not in labelled:
                    text = self.db.Text(net, self.db.Trans(self.db.Vector((low + high) // 2, track_y[net])))
                    self.top.shapes(self.layers["metal2_text"]).insert(text)
                    labelled.add(net)

            # Metal3 columns from each terminal to its track
            for terminal in row.terminals:
                x, start, end = terminal.x, terminal.y + dy, track_y[terminal.net]
                if terminal.pad:
                    self.via(self.top, "via1", x, start)
                if not terminal.fixed:
                    self.landing(terminal, x, start, row.dx)
                    self.via(self.top, "via2", x, start)
                self.box(self.top, "metal3", x - DROP_W // 2, start - VIA_END, x + DROP_W // 2, end + VIA_END)
                self.via(self.top, "via2", x, end)

            y = channel + len(levels) * TRACK_PITCH + ROW_SPACE

        for net, levels in trunk_y.items():
            x = trunks[net][0]
            self.box(self.top, "metal3", x - DROP_W // 2, min(levels) - VIA_END, x + DROP_W // 2,
                     max(levels) + VIA_END)
        unlabelled = [port for port in self.ports if port not in labelled]
        if unlabelled:
            raise CircuitError(f"ports with no device in the layout: {', '.join(unlabelled)}")
        return self.layout

    def fingers(self, name):
        device = self.devices[name]
        return device.size["ng"] if device.kind in ("nmos", "pmos") else 1


# ============================================================================
# picture
# ============================================================================

def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(str(properties))
    view.zoom_fit()
    view.save_image(str(png), 900, 900)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the Witsense core.")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--png", type=Path)
    options = parser.parse_args(argv)
    try:
        ports, devices = flatten(parse(CIRCUITS))
        layout = Builder(ports, devices).build()
    except CircuitError as error:
        print(f"witsense_core: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(options.out))
    print(f"{options.out}: {len(devices)} devices")
    if options.png:
        picture(options.out, options.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
