# ============================================================================
# test_datasheet.py  --  datasheet tables from small sign-off runs
# ============================================================================

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from witsense import datasheet

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "datasheet"
CONFIG = Path("signoff/tiny.toml")

SENSITIVITY = {"tt kcoup=0.55": 8.05, "tt kcoup=0.67": 8.01, "tt kcoup=0.8": 7.98,
               "slow kcoup=0.55": 7.81, "slow kcoup=0.67": 7.9, "slow kcoup=0.8": 8.21}
MEASURED    = {"tt kcoup=0.55": 8.02, "tt kcoup=0.67": 7.99, "tt kcoup=0.8": 8.0,
               "slow kcoup=0.55": 7.86, "slow kcoup=0.67": 7.93, "slow kcoup=0.8": 8.15}
BANDWIDTH = {"tt": 180.0, "slow": 123.0}
OFFSET = {"tt sample 1": 1.5, "tt sample 2": 6.2, "tt sample 3": 2.0}
STEP = {"tt": 1.67, "slow": 1.68}
WORST = {"sensitivity": 8.21, "bandwidth": 123.0, "offset": 6.2, "fbnet_step": 1.68}
BENCHES = {"sensitivity": "trim", "bandwidth": "ac", "offset": "offset", "fbnet_step": "fbnet"}
UNITS = {"sensitivity": "mV/(mA/ns)", "bandwidth": "MHz", "offset": "mV", "fbnet_step": "%"}


def values_text(rows):
    lines = ["row,where,value,unit,netlist"]
    for name, places in rows.items():
        lines += [f"{name},{where},{value},{UNITS[name]},schematic" for where, value in places.items()]
    return "\n".join(lines) + "\n"


def trim_log(where, bound):
    """What the trim bench prints at one place, with the measured figures of MEASURED."""
    return (f"sensitivity = {bound}\nsensitivity_corner = {MEASURED[where]}\n"
            f"sensitivity_trim = 8.004\ngain_code = 15\noffset_code = 30\nruns = 5\n")


def make_run(folder, rows=None, worst=None, text=None):
    """A run folder with values.csv, report.json, a cells.spice for every place and the trim logs."""
    rows = rows or {"sensitivity": SENSITIVITY, "bandwidth": BANDWIDTH, "offset": OFFSET, "fbnet_step": STEP}
    worst = WORST if worst is None else worst
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(text if text is not None else values_text(rows))
    for name, places in rows.items():
        bench = BENCHES[name]
        cells = CASE / ("cells_fbnet.spice" if bench == "fbnet" else "cells_extracted.spice")
        for where in places:
            run = spec / bench / where.replace(" ", "_").replace("=", "_")
            run.mkdir(parents=True, exist_ok=True)
            shutil.copy(cells, run / "cells.spice")
            if bench == "trim":
                (run / "command.log").write_text(trim_log(where, places[where]))
    notes = ["witsense_bias: simulated from the SPICE netlist, with no layout extracted"]
    report = {"verdict": "OPEN", "figures": {f"spec.{name}": value for name, value in worst.items()},
              "checks": {"spec": {"notes": notes}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


@pytest.fixture
def project(tmp_path):
    shutil.copytree(CASE / "signoff", tmp_path / "project" / "signoff")
    return tmp_path / "project"


def summarise(project, run):
    return datasheet.summarise(project, run, CONFIG)


# ============================================================================
# worst and typical
# ============================================================================

def row(low=None, high=None):
    return datasheet.Row("test", "bench.figure", "mV", "test row", low, high)


def value(where, number):
    return datasheet.Value(where, number, "mV", "schematic")


@pytest.mark.parametrize("limits, numbers, expected", [
    ((100, None), (180.0, 123.0), 123.0),
    ((100, None), (123.0, 180.0), 123.0),
    ((None, 8.0), (1.5, 6.2), 6.2),
    ((None, 8.0), (6.2, 1.5), 6.2),
    ((7.76, 8.24), (7.81, 8.21), 8.21),
    ((7.76, 8.24), (8.21, 7.81), 8.21),
    ((7.76, 8.24), (7.78, 8.10), 7.78),
    ((7.76, 8.24), (8.10, 7.78), 7.78),
    ((None, 8.0), (9.0, 3.0), 9.0),
    ((100, None), (150.0, 90.0), 90.0),
])
def test_worst_in_both_orders(limits, numbers, expected):
    values = [value("tt", numbers[0]), value("slow", numbers[1])]
    assert datasheet.pick_worst(row(*limits), values).value == expected


def test_typical_takes_nominal_k_and_median_of_samples():
    swept = [value(where, number) for where, number in SENSITIVITY.items()]
    assert datasheet.pick_typical(row(7.76, 8.24), swept) == (8.01, "K 0.67")
    samples = [value(where, number) for where, number in OFFSET.items()]
    assert datasheet.pick_typical(row(None, 8.0), samples) == (2.0, "median of 3")


def test_places_are_described():
    assert datasheet.describe_where("slow kcoup=0.55") == "slow, K 0.55"
    assert datasheet.describe_where("tt sample 6") == "tt, sample 6"
    assert datasheet.describe_where("fast temp=-20 vdd=1.08") == "fast, -20 C, 1.08 V"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where("tt kcoup")


# ============================================================================
# whole run
# ============================================================================

def test_summary_of_a_run(project, tmp_path):
    summary = summarise(project, make_run(tmp_path / "run"))
    assert summary.verdict == "SIGNOFF OPEN"
    sensitivity = summary.entry("sensitivity")
    assert sensitivity.worst.where == "slow kcoup=0.8"
    assert sensitivity.typical == "7.99 measured, 8.01 bound (K 0.67)"
    assert sensitivity.source == "extracted core"
    assert sensitivity.status == "met"
    assert summary.entry("fbnet_step").source == "schematic, feedback network alone"
    assert summary.entry("offset").worst.where == "tt sample 2"


def test_trim_runs_give_measured_and_bound_apart(project, tmp_path):
    summary = summarise(project, make_run(tmp_path / "run"))
    assert [(item.where, item.measured, item.bound) for item in summary.trim] == \
        [(where, MEASURED[where], bound) for where, bound in SENSITIVITY.items()]
    assert all(item.gain_code == 15 and item.trimmed == 8.004 for item in summary.trim)

    tables = datasheet.tables_rst(summary, "test")
    assert "judged on its half-code bound" in tables
    line = next(text for text in tables.splitlines() if text.startswith("slow, K 0.8 "))
    assert line.split()[-4:] == ["15", "8.004", "8.15", "8.21"]
    row = next(text for text in datasheet.readme_table(summary, "test").splitlines()
               if text.startswith("| Sensitivity after trim"))
    assert "| 7.99 measured, 8.01 bound (K 0.67) | 8.21 | slow, K 0.8 |" in row


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sensitivity_corner = 7.99\n", ""), "prints no sensitivity_corner"),
    (lambda text: text.replace("sensitivity = 8.01", "sensitivity = 8.06"), "the run records 8.01"),
    (lambda text: "trim failed: no corner\n", "prints no gain_code"),
])
def test_broken_trim_log_fails(project, tmp_path, change, message):
    run = make_run(tmp_path / "run")
    log = run / "spec" / "trim" / "tt_kcoup_0.67" / "command.log"
    log.write_text(change(log.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        summarise(project, run)


def test_trim_log_of_a_bench_run_is_read(tmp_path):
    folder = tmp_path / "spec" / "trim" / "tt_kcoup_0.67"
    folder.mkdir(parents=True)
    shutil.copy(CASE / "trim_command.log", folder / "command.log")
    sensitivity = datasheet.Row("sensitivity", "trim.sensitivity", "mV/(mA/ns)", "trim", 7.76, 8.24)
    found = datasheet.trim_runs(tmp_path, sensitivity, [datasheet.Value("tt kcoup=0.67", 8.06571, "", "")])
    assert found == [datasheet.TrimRun("tt kcoup=0.67", 15, 7.99468, 7.99468, 8.06571)]


def test_missing_trim_log_fails(project, tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "trim" / "slow_kcoup_0.55" / "command.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no trim log"):
        summarise(project, run)


@pytest.mark.parametrize("name, figure, corner", [
    ("flow_setup_slack", "flow.setup_slack_ns", "slow"),
    ("flow_hold_slack", "flow.hold_slack_ns", "fast"),
])
def test_flow_slack_names_its_own_corner(name, figure, corner):
    slack = datasheet.Row(name, figure, "ns", "slack", 0.0)
    entry = datasheet.Entry(slack, [], "met", "3.8", datasheet.Value("tt", 3.8, "ns", "routed layout"),
                            "routed layout")
    assert datasheet.characteristic(entry)[4] == corner
    assert datasheet.shown_where(row(), datasheet.Value("tt", 1.0, "mV", "")) == "tt"


def test_pending_row_prints_as_not_run(project, tmp_path):
    summary = summarise(project, make_run(tmp_path / "run"))
    entry = summary.entry("model_agreement")
    assert entry.status == "not run" and entry.worst is None
    assert entry.reason == "the model bench is not run yet"

    tables = datasheet.tables_rst(summary, "test")
    assert "The run holds no value for model_agreement" in tables
    line = next(text for text in tables.splitlines() if text.startswith("Model against transistors"))
    assert line.split()[-2:] == ["not", "run"]

    missed = datasheet.open_rst(summary, "test")
    assert "Model against transistors" in missed and "datasheet-plots" in missed


def test_row_missed_prints_as_not_met(project, tmp_path):
    places = dict(BANDWIDTH, slow=95.0)
    rows = {"sensitivity": SENSITIVITY, "bandwidth": places, "offset": OFFSET, "fbnet_step": STEP}
    summary = summarise(project, make_run(tmp_path / "run", rows, dict(WORST, bandwidth=95.0)))
    assert summary.entry("bandwidth").status == "not met"
    assert "Bandwidth at gain code 31" in datasheet.open_rst(summary, "test")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("bandwidth,slow,123.0", "bandwidth,slow,12x3"), "not a number"),
    (lambda text: text.replace("bandwidth,slow,123.0", "bandwidth,slow,"), "not a number"),
    (lambda text: text.replace("bandwidth,slow,123.0", "bandwidth,slow,nan"), "not finite"),
    (lambda text: text.replace("bandwidth,slow,123.0,MHz,", "bandwidth,slow,123.0,"), "fields"),
    (lambda text: text.replace("row,where", "name,where"), "header"),
    (lambda text: text.replace("bandwidth,slow,123.0,MHz", "bandwidth,slow,123.0,kHz"), "kHz"),
    (lambda text: text + "bandwidth,tt,180.0,MHz,schematic\n", "given twice"),
])
def test_garbled_values_fail(project, tmp_path, change, message):
    run = make_run(tmp_path / "run")
    path = run / "spec" / "values.csv"
    path.write_text(change(path.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        summarise(project, run)


def test_missing_values_fail(project, tmp_path):
    rows = {"sensitivity": SENSITIVITY, "bandwidth": {"tt": 180.0}, "offset": OFFSET, "fbnet_step": STEP}
    with pytest.raises(datasheet.DatasheetError, match="no value at corner slow"):
        summarise(project, make_run(tmp_path / "corner", rows, dict(WORST, bandwidth=180.0)))

    sensitivity = {where: number for where, number in SENSITIVITY.items() if where != "slow kcoup=0.67"}
    rows = {"sensitivity": sensitivity, "bandwidth": BANDWIDTH, "offset": OFFSET, "fbnet_step": STEP}
    with pytest.raises(datasheet.DatasheetError, match="kcoup 0.67"):
        summarise(project, make_run(tmp_path / "coupling", rows))

    rows = {"sensitivity": SENSITIVITY, "bandwidth": BANDWIDTH, "offset": OFFSET}
    with pytest.raises(datasheet.DatasheetError, match="not in signoff/pending: fbnet_step"):
        summarise(project, make_run(tmp_path / "row", rows))

    with pytest.raises(datasheet.DatasheetError, match="no sign-off run"):
        summarise(project, tmp_path / "absent")

    run = make_run(tmp_path / "report")
    (run / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no report"):
        summarise(project, run)


def test_report_must_agree_with_the_worst(project, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="the report records 7.81"):
        summarise(project, make_run(tmp_path / "run", worst=dict(WORST, sensitivity=7.81)))


# ============================================================================
# README
# ============================================================================

def test_readme_table_is_replaced_between_markers():
    text = (CASE / "readme.md").read_text()
    replaced = datasheet.replace_readme(text, "| new | table |")
    assert "| old | table |" not in replaced and "| new | table |" in replaced
    assert replaced.startswith("# Tiny\n\nProse before the table.")
    assert replaced.endswith("<!-- end of datasheet table -->\n\nProse after the table.\n")
    with pytest.raises(datasheet.DatasheetError, match="marker"):
        datasheet.replace_readme(text.replace(datasheet.README_END, ""), "| new |")


# ============================================================================
# plots and model records
# ============================================================================

def write_wrdata(path, x, *vectors):
    columns = []
    for vector in vectors:
        columns.append(x)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def test_whole_datasheet_is_written(project, tmp_path):
    rows = {"sensitivity": SENSITIVITY, "bandwidth": BANDWIDTH, "offset": OFFSET, "fbnet_step": STEP}
    run = make_run(tmp_path / "run", rows)
    values = run / "spec" / "values.csv"
    model_rows = "model_agreement,tt,0.4,%,schematic\nmodel_agreement,slow,0.9,%,schematic\n"
    values.write_text(values.read_text() + model_rows)
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.model_agreement"] = 0.9
    (run / "report.json").write_text(json.dumps(report))

    time = np.linspace(0, 90e-9, 200)
    freq = np.logspace(5, 9, 50)
    for corner in ("tt", "slow"):
        for bench in ("function", "noise", "model"):
            (run / "spec" / bench / corner).mkdir(parents=True, exist_ok=True)
        for bench in ("function", "noise", "model"):
            shutil.copy(CASE / "cells_extracted.spice", run / "spec" / bench / corner / "cells.spice")
        square = 0.08 * np.sign(np.sin(time / 20e-9 * np.pi))
        write_wrdata(run / "spec" / "function" / corner / "wave.txt", time, square)
        write_wrdata(run / "spec" / "noise" / corner / "noise.txt", freq[freq <= 1e8], 1e-9 / freq[freq <= 1e8])
        write_wrdata(run / "spec" / "ac" / corner / "ac.txt", freq, 1e-5j * freq / (1 + 1j * freq / 1.2e8))
        for condition in ("trim", "corner"):
            (run / "spec" / "model" / corner / condition).mkdir(parents=True)
            shutil.copy(CASE / "model.json", run / "spec" / "model" / corner / condition / "model.json")

    (project / "doc").mkdir()
    shutil.copy(ROOT / "doc" / "witsense_core.png", project / "doc" / "witsense_core.png")
    shutil.copy(CASE / "readme.md", project / "README.md")

    summary = datasheet.write(project, run, "test command", CONFIG)
    assert summary.entry("model_agreement").source == "model against extracted core"
    for name, *_ in datasheet.PLOTS:
        assert (project / "doc" / name).stat().st_size > 5000
    assert not list((project / "doc").glob(".*"))
    rebuild = (project / "doc" / "datasheet_rebuild.rst").read_text()
    assert rebuild.startswith(".. Generated by test command; do not edit.")
    assert "1.365" in rebuild
    figures = (project / "doc" / "datasheet_figures.rst").read_text()
    assert "model at tt" in figures and "extracted core" in figures
    readme = (project / "README.md").read_text()
    assert "| Bandwidth at gain code 31, 300 fF loads | at least 100 | 180 | 123 | slow |" in readme


def test_missing_wave_fails_and_writes_nothing(project, tmp_path):
    run = make_run(tmp_path / "run")
    (project / "doc").mkdir()
    shutil.copy(ROOT / "doc" / "witsense_core.png", project / "doc" / "witsense_core.png")
    shutil.copy(CASE / "readme.md", project / "README.md")
    with pytest.raises(datasheet.DatasheetError, match="function"):
        datasheet.write(project, run, "test command", CONFIG)
    assert sorted(path.name for path in (project / "doc").iterdir()) == ["witsense_core.png"]
    assert (project / "README.md").read_text() == (CASE / "readme.md").read_text()
