# ============================================================================
# test_crossings.py  --  crossing runs read back into the record
# ============================================================================

from pathlib import Path

import pytest

from witsense import crossings

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def configuration():
    return crossings.load_configuration(crossings.CONFIG)


def collect(configuration, bench, corner, case, returncode=0, values=None):
    job = crossings.Job(bench, corner)
    text = (CASES / f"{case}.log").read_text()
    return crossings.collect(job, returncode, text, CASES / (values or f"{case}.csv"), configuration)


# ---------------------------------------------------------------- configuration and plan
def test_plan_covers_every_crossing_and_the_trim_run(configuration):
    jobs, missing = crossings.plan(configuration)
    present = [bench for bench in crossings.BENCHES if bench not in missing]
    assert len(jobs) == len(crossings.CROSSINGS) * len(present) + 1
    assert [job.extra for job in jobs if job.bench == "trim"] == [("--at", "kcoup=0.55")]
    assert {job.corner for job in jobs if job.bench == "trim"} == {"ff_1v08_100c"}
    assert set(missing) <= {"opmargin"}
    corner = configuration.corners["ss_1v08_100c_bcs"]
    assert (corner.process, corner.vdd, corner.temp, corner.passives) == ("ss", 1.08, 100.0, "bcs")


def test_plan_refuses_a_crossing_missing_from_the_configuration(configuration):
    partial = crossings.Configuration(corners={"tt": configuration.corners["ff_1v08_100c"]},
                                      benches=configuration.benches, rows=configuration.rows)
    with pytest.raises(ValueError):
        crossings.plan(partial)


def test_command_names_the_crossings_configuration_and_one_corner():
    command = crossings.Job("ac", "tt_1v08_m20c").command
    assert command[:6] == ["signoff", "sim", crossings.CONFIG, "ac", "--corner", "tt_1v08_m20c"]
    assert command[command.index("-j") + 1] == "1"


# ---------------------------------------------------------------- known output
def test_known_run_gives_every_figure_with_limit_and_verdict(configuration):
    outcome = collect(configuration, "fbnet", "ff_1v08_100c", "crossings_fbnet", returncode=1)
    assert outcome.failures == []
    assert len(outcome.figures) == 6
    law = next(figure for figure in outcome.figures if figure.name == "law_error_pct")
    assert (law.value, law.row, law.limit, law.netlist) == (0.38258, "fbnet_law", "at most 0.3", "schematic")
    assert law.status == "missed on the schematic"
    step = next(figure for figure in outcome.figures if figure.name == "step_max_pct")
    assert step.status == "met on the schematic"
    code = next(figure for figure in outcome.figures if figure.name == "gain_code15")
    assert (code.value, code.row, code.status) == (4.455, "-", "no row")
    assert [figure.row for figure in outcome.missed] == ["fbnet_law"]


def test_where_of_a_swept_row_matches_its_values_line(configuration):
    outcome = collect(configuration, "linearity", "tt_1v32_100c", "crossings_linearity")
    [figure] = outcome.figures
    assert figure.where == "temp=-20 vdd=1.08"
    assert figure.value == pytest.approx(0.00092499)
    # The values file says extracted here, and it decides over the run's basis line.
    assert figure.netlist == "extracted"


def test_row_of_the_typical_corner_alone_is_marked(configuration):
    outcome = collect(configuration, "power", "ff_1v08_100c", "crossings_power")
    power = next(figure for figure in outcome.figures if figure.name == "power_mw")
    assert power.status == "met on the schematic (row held at tt only)"
    assert power.limit == "at most 4"


def test_netlist_basis():
    assert crossings.netlist_of("Schematic of witsense_bias, witsense_core") == "schematic"
    assert crossings.netlist_of("Extracted witsense_core; schematic of witsense_bias") == "extracted core"
    assert crossings.netlist_of("Schematic of witsense_bias, witsense_fbnet, witsense_offset_dac, "
                                "witsense_trim; runs in build/x") == "extracted core"
    assert crossings.netlist_of("Schematic of witsense_fbnet; runs in build/x") == "schematic"
    assert crossings.netlist_of("Something else") == "Something else"


def test_limit_text():
    assert crossings.limit_text({"min": 7.2, "max": 8.8}) == "7.2 to 8.8"
    assert crossings.limit_text({"max": 10}) == "at most 10"
    assert crossings.limit_text({"min": 55}) == "at least 55"


# ---------------------------------------------------------------- failures are kept
def test_run_without_a_value_is_a_failure(configuration):
    outcome = collect(configuration, "startup", "tt", "crossings_not_measured", returncode=1,
                      values="crossings_header_only.csv")
    assert outcome.figures == []
    assert any("there is no file" in text for text in outcome.failures)
    assert any(text.startswith("row startup, not measured") for text in outcome.failures)


def test_empty_output_is_a_failure():
    printed = crossings.parse_output("", "ac", "ff_1v08_100c")
    assert printed.figures == []
    assert "ac ff_1v08_100c: no figures printed" in printed.failures
    assert "ac ff_1v08_100c: no netlist basis printed" in printed.failures


def test_garbled_figure_line_is_a_failure():
    text = (CASES / "crossings_fbnet.log").read_text().replace("law_error_pct=0.38258", "law_error_pct=0.38x")
    printed = crossings.parse_output(text, "fbnet", "ff_1v08_100c")
    assert printed.figures == []
    assert printed.failures == ["fbnet ff_1v08_100c: law_error_pct=0.38x, step_max_pct=1.6674, gain_code0=3.4907, "
                                "gain_code15=4.455, gain_code31=5.7778, measure_failures=0",
                                "fbnet ff_1v08_100c: no figures printed"]
    text = text.replace("law_error_pct=0.38x", "law_error_pct=nan")
    assert crossings.parse_output(text, "fbnet", "ff_1v08_100c").failures


def test_other_corner_with_the_same_prefix_is_not_read():
    text = (CASES / "crossings_fbnet.log").read_text().replace("fbnet ff_1v08_100c:", "fbnet ff_1v08_100c_bcs:")
    assert "fbnet ff_1v08_100c: no figures printed" in crossings.parse_output(text, "fbnet", "ff_1v08_100c").failures


def test_nonzero_exit_with_nothing_missed_is_a_failure(configuration):
    outcome = collect(configuration, "power", "ff_1v08_100c", "crossings_power", returncode=2)
    assert outcome.failures == ["power ff_1v08_100c: signoff exited with 2"]


def test_missing_values_file_is_recorded(configuration):
    outcome = collect(configuration, "fbnet", "ff_1v08_100c", "crossings_fbnet", returncode=1, values="absent.csv")
    assert any("no values file" in text for text in outcome.failures)
    assert len(outcome.figures) == 6


@pytest.mark.parametrize("case", ["crossings_garbled_header.csv", "crossings_short_row.csv",
                                  "crossings_bad_value.csv"])
def test_garbled_values_file_fails(case):
    with pytest.raises(ValueError):
        crossings.read_values(CASES / case)


def test_values_file_known_answer():
    values = crossings.read_values(CASES / "crossings_fbnet.csv")
    assert values[("fbnet_law", "ff_1v08_100c")] == (pytest.approx(0.38258374719), "%", "schematic")
    with pytest.raises(FileNotFoundError):
        crossings.read_values(CASES / "absent.csv")


# ---------------------------------------------------------------- record
def test_record_keeps_misses_failures_and_runs_not_made(configuration):
    missed = collect(configuration, "fbnet", "ff_1v08_100c", "crossings_fbnet", returncode=1)
    failed = collect(configuration, "startup", "tt", "crossings_not_measured", returncode=1,
                     values="crossings_header_only.csv")
    text = crossings.render([missed, failed], configuration, ["opmargin"], [crossings.Job("ac", "ff_1v32_100c")])
    assert text.startswith(".. Generated by make crossings")
    assert "fbnet_law" in text and "missed on the schematic" in text
    assert "there is no file build/witsense_trim.spice" in text
    assert "ff_1v32_100c  ac" in text
    assert "no bench named opmargin" in text


def test_signoff_error_is_kept_in_the_failures():
    printed = crossings.parse_output((CASES / "crossings_error.log").read_text(), "fbnet", "ff_1v08_100c")
    assert printed.failures[0].startswith("SIGNOFF ERROR: the deck of bench fbnet never uses")
    assert "fbnet ff_1v08_100c: no figures printed" in printed.failures
