# ============================================================================
# test_trim_logic.py  --  trim logic synthesis and decode
# ============================================================================

import json
import os
import re
import subprocess
import sys

import pytest

from witsense.spice import CORNERS, ROOT, header, run, values
from witsense.trim_netlist import TrimNetlistError, kit_cells, read_design, synthesise

DECK = ROOT / "bench/trim_decoder.sp"
PINS = ([f"gain_code_{index}" for index in range(5)]
        + [f"offset_code_{index}" for index in range(6)]
        + [f"sel_{index}" for index in range(32)]
        + [f"dac_{index}" for index in range(6)]
        + [f"dac_b_{index}" for index in range(6)]
        + ["avdd", "avss"])
OUTPUTS = [pin for pin in PINS if pin.startswith(("sel_", "dac_"))]
OFFSETS = [0, 31, 32, 63, 5, 10, 20, 40]


def statements(text):
    """SPICE lines with continuations joined, comments and blanks dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


def writer(out, **env):
    return subprocess.run([sys.executable, "-m", "witsense.trim_netlist", "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | env)


def decode(netlist, folder):
    """Log of the decode bench at tt on the given netlist."""
    deck = DECK.read_text()
    assert deck.count(".include ../build/witsense_trim.spice\n") == 1
    assert deck.count(".param vdd=1.2\n") == 1
    deck = deck.replace(".include ../build/witsense_trim.spice\n", f".include {netlist}\n")
    deck = deck.replace(".param vdd=1.2\n", header(CORNERS["tt"]))
    return run(deck, folder, "trim_decoder")


@pytest.fixture(scope="module")
def kit():
    return kit_cells()


@pytest.fixture(scope="module")
def design():
    return synthesise()


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("trim") / "witsense_trim.spice"
    done = writer(path)
    assert done.returncode == 0, done.stderr
    return path


# ---------------------------------------------------------------- netlist writer
def test_subcircuit_ports_are_in_order(netlist):
    text = netlist.read_text()
    assert "generated" in text.splitlines()[1]
    assert "witsense.trim_netlist" in text
    subcircuits = [words for words in statements(text) if words[0].lower() == ".subckt"]
    assert subcircuits == [[".subckt", "witsense_trim"] + PINS]


def test_every_instance_is_a_kit_cell(netlist, kit):
    body = statements(netlist.read_text())
    assert body[0][0] == ".subckt" and body[-1] == [".ends"]
    instances = body[1:-1]
    assert instances

    drivers = {}
    for words in instances:
        name, nodes, cell = words[0], words[1:-1], words[-1]
        assert name.startswith("X") and cell in kit, words
        assert not re.search(r"fill|decap|tie|antenna", cell), words
        assert len(nodes) == len(kit[cell].ports), words
        connected = dict(zip(kit[cell].ports, nodes))
        assert connected["VDD"] == "avdd" and connected["VSS"] == "avss", words
        for pin in ("X", "Y"):
            if pin in connected:
                drivers.setdefault(connected[pin], []).append(name)

    # every output, dac included, comes from a cell of its own
    assert all(len(drivers.get(pin, [])) == 1 for pin in OUTPUTS), drivers
    count = sum(kit[words[-1]].transistors for words in instances)
    assert f"{len(instances)} cells, {count} transistors" in netlist.read_text()


def test_kit_file_gives_port_order_and_transistors(kit):
    assert kit["sg13g2_nor2_1"].ports == ("Y", "A", "B", "VDD", "VSS")
    assert kit["sg13g2_nor2_1"].transistors == 4
    assert kit["sg13g2_and4_1"].transistors == 10


# ---------------------------------------------------------------- writer failures
def test_garbled_yosys_output_fails(design, kit):
    read_design(design, kit)
    with pytest.raises(TrimNetlistError):
        read_design(design[: len(design) // 2], kit)
    with pytest.raises(TrimNetlistError):
        read_design("ERROR: Bad command\n", kit)
    with pytest.raises(TrimNetlistError):
        read_design(json.dumps({"creator": "Yosys", "modules": {}}), kit)


def edited(design, change):
    data = json.loads(design)
    cells = data["modules"]["witsense_trim"]["cells"]
    change(next(iter(cells.values())), cells)
    return json.dumps(data)


@pytest.mark.parametrize("kind", ["sg13g2_nokit_1", "$_AND_"])
def test_unknown_cell_fails(design, kit, kind):
    def rename(cell, cells):
        cell["type"] = kind
    with pytest.raises(TrimNetlistError, match="not in the kit"):
        read_design(edited(design, rename), kit)


def test_cell_missing_from_kit_fails(design, kit):
    used = next(iter(json.loads(design)["modules"]["witsense_trim"]["cells"].values()))["type"]
    smaller = {name: cell for name, cell in kit.items() if name != used}
    with pytest.raises(TrimNetlistError, match=used):
        read_design(design, smaller)


def test_constant_pin_and_undriven_net_fail(design, kit):
    def tie(cell, cells):
        pin = next(pin for pin, direction in cell["port_directions"].items() if direction == "input")
        cell["connections"][pin] = ["0"]
    with pytest.raises(TrimNetlistError, match="constant"):
        read_design(edited(design, tie), kit)

    def drop(cell, cells):
        del cells[next(iter(cells))]
    with pytest.raises(TrimNetlistError, match="without a driver"):
        read_design(edited(design, drop), kit)


def test_yosys_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module witsense_trim (input logic a; endmodule\n")
    with pytest.raises(TrimNetlistError, match="yosys failed"):
        synthesise(rtl=broken)


def test_command_fails_without_kit(tmp_path):
    out = tmp_path / "witsense_trim.spice"
    done = writer(out, PDK_ROOT=str(tmp_path / "nokit"))
    assert done.returncode != 0
    assert not out.exists()


# ---------------------------------------------------------------- transistor-level decode
def test_decode_at_every_gain_code(netlist, tmp_path):
    log = decode(netlist, tmp_path)
    steps = [tuple(map(int, match)) for match in
             re.findall(r"(?m)^step (\d+) gain (\d+) offset (\d+) wrong (\d+)$", log)]

    assert [gain for _, gain, _, _ in steps] == list(range(32))
    assert [offset for _, _, offset, _ in steps] == [OFFSETS[step % 8] for step in range(32)]
    assert "wrong:" not in log
    assert all(wrong == 0 for *_, wrong in steps)
    assert values(log)["decode_errors"] == 0


def test_decode_counts_swapped_outputs(netlist, tmp_path):
    text = netlist.read_text()
    swapped = text.replace(" sel_2 sel_3 ", " sel_3 sel_2 ", 1)
    swapped = swapped.replace("+ dac_0 ", "+ dac_x ", 1).replace("+ dac_b_0 ", "+ dac_0 ", 1)
    swapped = swapped.replace("+ dac_x ", "+ dac_b_0 ", 1)
    assert swapped.count("dac_b_0 dac_1") == 1 and swapped.count("dac_0 dac_b_1") == 1
    miswired = tmp_path / "swapped.spice"
    miswired.write_text(swapped)

    log = decode(miswired, tmp_path)
    wrong = re.findall(r"(?m)^wrong: (\w+) at step (\d+)$", log)

    # sel_2 and sel_3 are wrong only at codes 2 and 3, dac_0 and dac_b_0 at every step
    expected = {(pin, str(step)) for pin in ("sel_2", "sel_3") for step in (2, 3)}
    expected |= {(pin, str(step)) for pin in ("dac_0", "dac_b_0") for step in range(32)}
    assert set(wrong) == expected and len(wrong) == len(expected)
    assert values(log)["decode_errors"] == 68
