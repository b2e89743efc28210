# ============================================================================
# test_layout.py  --  circuit files as the core layout script reads them
# ============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("witsense_core_layout", ROOT / "layout" / "witsense_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

KIT_LINE = re.compile(r"^(x\S+)\s.*\s(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\s")


@pytest.fixture(scope="module")
def core():
    return layout.flatten(layout.parse(layout.CIRCUITS))


def by_name(devices):
    return {device.name: device for device in devices}


# ---------------------------------------------------------------- the committed core
def test_every_kit_device_of_the_files_is_read(core):
    expected = [match.group(1) for path in layout.CIRCUITS
                for match in map(KIT_LINE.match, path.read_text().splitlines()) if match]
    _, devices = core
    assert len(devices) == len(expected) > 50
    assert sorted(device.name for device in devices) == sorted(expected)


def test_sizes_and_nets_of_known_devices(core):
    ports, devices = core
    devices = by_name(devices)
    pair = devices["xp_in_p"]
    assert (pair.kind, pair.size) == ("pmos", {"w": 100000, "l": 200, "ng": 10})
    assert pair.nets == ("fold_p", "sum_p", "tail", "tail")
    divider = devices["xr_avgp1"]
    assert (divider.kind, divider.size) == ("rppd", {"w": 1000, "l": 30500, "b": 0})
    assert divider.nets[0] == "sense_p"
    miller = devices["xc_mil_n"]
    assert (miller.kind, miller.size, miller.nets) == ("cmim", {"w": 13400, "l": 13400}, ("outn", "miller_n"))
    assert ports[:4] == ["sum_p", "sum_n", "outp", "outn"]


# ---------------------------------------------------------------- broken files
@pytest.mark.parametrize("case, message", [
    ("layout_unknown_device.spice", "unknown device"),
    ("layout_garbled.spice", "garbled"),
    ("layout_wire_load.spice", "unknown line"),
])
def test_a_file_the_script_cannot_draw_fails(case, message):
    with pytest.raises(layout.CircuitError, match=message):
        layout.flatten(layout.parse([CASES / case]))


def test_a_missing_size_fails(tmp_path):
    text = (CASES / "layout_garbled.spice").read_text().splitlines()
    text = [line for line in text if not line.startswith("xm2")]
    text = [line.replace(" ng=2 ", " ") for line in text]
    path = tmp_path / "no_fingers.spice"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(layout.CircuitError, match="has no ng"):
        layout.flatten(layout.parse([path]))


# ---------------------------------------------------------------- placement against the files
def test_a_device_left_out_of_the_rows_fails(core):
    ports, devices = core
    rows = [row for row in layout.ROWS if row.name != "diodes"]
    with pytest.raises(layout.CircuitError, match="xn_dsns"):
        layout.Builder(ports, devices).build(rows)


def test_a_placed_device_missing_from_the_files_fails(core):
    ports, devices = core
    devices = [device for device in devices if device.name != "xn_scmp"]
    with pytest.raises(layout.CircuitError, match="xn_scmp"):
        layout.Builder(ports, devices).build()
