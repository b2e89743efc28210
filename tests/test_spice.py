# ============================================================================
# test_spice.py  --  deck building and the ngspice runner
# ============================================================================

from pathlib import Path

import pytest

from witsense import spice

CASES = Path(__file__).parent / "cases"
HEADER = (CASES / "standin_header.spice").read_text()


# ============================================================================
# decks
# ============================================================================

def test_move_header():
    assert spice.header_conditions(HEADER) == (100.0, 1.08)
    moved = spice.move_header(HEADER, 27.0, 1.2)
    assert spice.header_conditions(moved) == (27.0, 1.2)
    assert "vdig=1.08" in moved
    with pytest.raises(ValueError):
        spice.move_header(".param vdd=1.08\n", 27.0, 1.2)
    with pytest.raises(ValueError):
        spice.move_header(".temp 100\n.param avdd=1.08\n", 27.0, 1.2)


def test_absolute_includes():
    text = spice.absolute_includes(HEADER + ".lib typical\n.include /abs/cells.sp\n", CASES)
    assert f".lib {CASES / 'standin_models.lib'} typical" in text.splitlines()
    assert ".lib typical" in text.splitlines()
    assert ".include /abs/cells.sp" in text.splitlines()


def test_build_deck(tmp_path):
    deck = spice.build_deck(CASES / "standin_run.sp", tmp_path / "header.spice", CASES / "standin_cells.sp",
                            {"gain_code": 18, "offset_code": 30, "kcoup": 0.8, "didt_on": 0})
    lines = deck.splitlines()
    assert lines[0] == "Stand-in trim deck: square drive into a resistor divider"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {CASES / 'standin_cells.sp'}"
    assert f".include {CASES / 'standin_drive.sp'}" in lines
    assert lines[-2:] == [".param gain_code=18 offset_code=30 kcoup=0.8 didt_on=0", ".end"]
    assert sum(line.strip().lower() == ".end" for line in lines) == 1

