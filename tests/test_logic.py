# ============================================================================
# test_logic.py  --  trim logic bench, reset test and flow reports
# ============================================================================

import json
import os
import shutil
import subprocess
import sys

import pytest

from witsense import flow, logic
from witsense.spice import ROOT

FAULT = ROOT / "tests/faults/dac_bits_swapped.patch"

GOOD_VECTOR_LOG = f"""\
checked {logic.VECTORS} vectors, {logic.COMPARISONS} comparisons, 0 failures
bench/witsense_trim_tb.sv:78: $finish called at 20480000 (1ps)
"""
GOOD_RESET_LOG = f"""\
checked {logic.OUTPUT_BITS} outputs, 0 unknown
bench/witsense_trim_reset_tb.sv:44: $finish called at 20000 (1ps)
"""
TIMING_LOG = """\
Path Type: max
Corner: slow
Path Type: min
Corner: fast
setup_slack_ns = 3.7946
hold_slack_ns = 0.1163
"""
METRICS = json.dumps({"detailedroute__route__drc_errors__iter:0": 25, "detailedroute__route__drc_errors": 0})


def patched_rtl(folder):
    """A copy of the trim RTL with the planted fault applied."""
    (folder / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/witsense_trim.sv", folder / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(FAULT)], check=True)
    return folder / "rtl/witsense_trim.sv"


# ---------------------------------------------------------------- expectations
@pytest.mark.parametrize("gain, offset, word", [
    (0,  0,  0x0000000000103f),      # sel bit 0, dac 0, dac_b 63
    (5,  2,  0x142000000200bd),      # sel bit 5, dac 2, dac_b 61
    (16, 41, 0x42900010000a56),      # sel bit 16, dac 41, dac_b 22
    (31, 63, 0x7ff80000000fc0),      # sel bit 31, dac 63, dac_b 0
])
def test_vector_packs_the_model(gain, offset, word):
    assert logic.vector(gain, offset) == word


def test_vector_file_holds_every_code_in_order(tmp_path):
    path = tmp_path / "vectors.hex"
    assert logic.write_vectors(path) == 2048
    lines = path.read_text().splitlines()
    assert len(lines) == 2048 and all(len(line) == 14 for line in lines)
    assert int(lines[5 * 64 + 2], 16) == 0x142000000200bd
    assert int(lines[-1], 16) == 0x7ff80000000fc0


# ---------------------------------------------------------------- log readers
def test_logs_are_read():
    assert logic.read_vector_log(GOOD_VECTOR_LOG) == 0
    assert logic.read_reset_log(GOOD_RESET_LOG) == 0
    wrong = ("mismatch gain 0 offset 1 dac got 00000002 expected 00000001\n"
             + GOOD_VECTOR_LOG.replace(" 0 failures", " 1 failures"))
    assert logic.read_vector_log(wrong) == 1


@pytest.mark.parametrize("text", [
    "",
    GOOD_VECTOR_LOG.replace("2048 vectors", "1000 vectors"),
    GOOD_VECTOR_LOG.replace(" 0 failures", " 3 failures"),
    GOOD_VECTOR_LOG + GOOD_VECTOR_LOG,
    "WARNING: $readmemh: Not enough words\n" + GOOD_VECTOR_LOG,
    GOOD_VECTOR_LOG[: len(GOOD_VECTOR_LOG) // 3],
])
def test_garbled_or_short_vector_log_fails(text):
    with pytest.raises(logic.LogicBenchError):
        logic.read_vector_log(text)


@pytest.mark.parametrize("text", [
    "",
    GOOD_RESET_LOG.replace("44 outputs", "32 outputs"),
    GOOD_RESET_LOG.replace("0 unknown", "2 unknown"),
    "unknown output bit 3 is x\n" + GOOD_RESET_LOG,
])
def test_garbled_or_short_reset_log_fails(text):
    with pytest.raises(logic.LogicBenchError):
        logic.read_reset_log(text)


# ---------------------------------------------------------------- tools and files
def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicBenchError, match="iverilog"):
        logic.simulate(logic.RESET_BENCH, [logic.RTL], tmp_path, "rtl_reset")


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicBenchError, match="missing"):
        logic.simulate(logic.RESET_BENCH, [tmp_path / "absent.sv"], tmp_path, "rtl_reset")


def test_command_fails_without_kit(tmp_path):
    done = subprocess.run([sys.executable, "-m", "witsense.logic"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"PDK_ROOT": str(tmp_path / "nokit"),
                                                         "SIGNOFF_DIR": str(tmp_path / "run")})
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_reset_test_counts_floating_outputs(tmp_path):
    floating = tmp_path / "witsense_trim.sv"
    floating.write_text((ROOT / "rtl/witsense_trim.sv").read_text()
                        .replace("assign dac_b = ~offset_code;", "assign dac_b = 6'bzzzx00;"))
    text = logic.simulate(logic.RESET_BENCH, [floating], tmp_path, "floating_reset")
    assert logic.read_reset_log(text) == 4


# ---------------------------------------------------------------- bench runs
def test_bench_passes_on_rtl_and_gates(tmp_path):
    results = logic.run(tmp_path)
    assert set(results) == {"rtl", "gates"}
    assert all(result == logic.LogicResult(0, 0) for result in results.values())
    assert (tmp_path / "witsense_trim_gates.v").read_text().count("sg13g2_") > 20


def test_planted_fault_fails_the_bench(tmp_path):
    results = logic.run(tmp_path / "run", patched_rtl(tmp_path))
    # dac[0] and dac[1] differ on half of the 64 offset codes, at each of the 32 gain codes
    assert all(result.failures == 1024 for result in results.values())
    assert FAULT.read_text().startswith("Deliberate test bug")


# ---------------------------------------------------------------- flow reports
def test_route_violations_are_read():
    assert flow.route_violations(METRICS, "") == 0
    report = "violation type: Short\n    srcs: net1 net2\nviolation type: Metal1.Spacing\n"
    metrics = json.dumps({"detailedroute__route__drc_errors": 2})
    assert flow.route_violations(metrics, report) == 2


@pytest.mark.parametrize("metrics, report", [
    ("", ""),
    (json.dumps({"globalroute__overflow": 0}), ""),
    (json.dumps({"detailedroute__route__drc_errors": "0"}), ""),
    (METRICS, "violation type: Short\n"),
])
def test_garbled_route_report_fails(metrics, report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, report)


def test_timing_figures_are_read():
    assert flow.timing_figures(TIMING_LOG) == (3.7946, 0.1163)


@pytest.mark.parametrize("text", [
    "",
    TIMING_LOG.replace("Corner: fast\n", ""),
    TIMING_LOG.replace("3.7946", "INF"),
    TIMING_LOG.replace("0.1163", "1e+30"),
    TIMING_LOG.replace("3.7946", "7.2"),
    TIMING_LOG + "hold_slack_ns = 0.2\n",
    TIMING_LOG.replace("hold_slack_ns = 0.1163\n", ""),
    TIMING_LOG + "Warning: There are 3 unconstrained endpoints.\n",
])
def test_garbled_timing_log_fails(text):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(text)


def test_flow_fails_without_flow_home(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "FLOW_HOME", tmp_path / "noflow")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.run(tmp_path / "run")
