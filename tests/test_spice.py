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


def test_header_parameter():
    text = ".temp 27\n.param vdd=1.2\n.param vdig=1.2 kcoup=0.55\n* .param kcoup=0.9\n.param KCOUP = {0.67} xkcoup=3\n"
    assert spice.header_parameter(text, "kcoup") == ["0.55", "{0.67}"]
    assert spice.header_parameter(text, "vdig") == ["1.2"]
    assert spice.header_parameter(".temp 27\n.param vdd=1.2\n", "kcoup") == []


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


# ============================================================================
# runner
# ============================================================================

def stand_in_deck(template, folder):
    header = folder / "header.spice"
    header.write_text(spice.absolute_includes(HEADER, CASES))
    return spice.build_deck(CASES / template, header, CASES / "standin_cells.sp", {"gain_code": 15})


def test_run_keeps_deck_log_and_output(tmp_path):
    log = spice.run(stand_in_deck("standin_run.sp", tmp_path), tmp_path, standalone=False, outputs=("wave.txt",))
    assert (tmp_path / "run.sp").is_file()
    assert (tmp_path / "run.log").read_text() == log
    assert (tmp_path / "wave.txt").is_file()
    assert not (tmp_path / ".spiceinit").exists()


def test_standalone_run_loads_the_kit(tmp_path):
    deck = "Divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet middle = v(b)\nprint middle\n.endc\n.end\n"
    log = spice.run(deck, tmp_path, "divider")
    assert spice.values(log)["middle"] == pytest.approx(0.75)
    init = (tmp_path / ".spiceinit").read_text().splitlines()
    assert init[0] == "set num_threads=1"
    assert any(line.startswith("osdi ") for line in init)


@pytest.mark.parametrize("template, message", [
    ("standin_broken.sp",     "exited with 1"),
    ("standin_error_line.sp", "reported 'Error"),
    ("standin_stalled.sp",    "reported 'Timestep too small'"),
    ("standin_silent.sp",     "no wave.txt"),
])
def test_run_failures(tmp_path, template, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(stand_in_deck(template, tmp_path), tmp_path, standalone=False, outputs=("wave.txt",))


def test_stale_output_is_not_taken(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0\n")
    with pytest.raises(spice.SpiceError, match="no wave.txt"):
        spice.run(stand_in_deck("standin_silent.sp", tmp_path), tmp_path, standalone=False, outputs=("wave.txt",))
    assert not (tmp_path / "wave.txt").exists()


def test_print_values_reads_back(capsys):
    spice.print_values({"gain_code": 27, "sensitivity": 7.9018123456, "offset_mv": -0.2296671})
    printed = capsys.readouterr().out
    assert printed.splitlines() == ["gain_code = 27", "sensitivity = 7.90181", "offset_mv = -0.229667"]
    assert spice.values(printed) == {"gain_code": 27.0, "sensitivity": 7.90181, "offset_mv": -0.229667}
