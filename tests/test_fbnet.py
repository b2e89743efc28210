# ============================================================================
# test_fbnet.py  --  feedback network generator and its testbench
# ============================================================================

import dataclasses

import pytest

from witsense import fbnet_netlist as fbnet
from witsense import spice

BENCH = spice.ROOT / "bench" / "fbnet.sp"


@pytest.fixture(scope="module")
def network():
    return fbnet.design()


def garbled(network, **changes):
    copy = dataclasses.replace(network, **{name: list(getattr(network, name))
                                           for name in ("rin", "segments", "upper", "cm")})
    for name, (index, count) in changes.items():
        getattr(copy, name)[index] = count
    return copy


# ---------------------------------------------------------------- committed file
def test_committed_netlist_is_the_generator_output(network):
    assert fbnet.OUTPUT.read_text() == fbnet.netlist(network)


def test_subcircuit_line():
    selects = " ".join(f"sel_{code}" for code in range(32))
    expected = f".subckt witsense_fbnet inp inn outp outn sum_p sum_n {selects} avss"
    lines = [line for line in fbnet.OUTPUT.read_text().splitlines() if line.startswith(".subckt")]
    assert lines == [expected]


# ---------------------------------------------------------------- arithmetic
def test_law_and_step_limits(network):
    law_error, step_max = fbnet.check(network)
    assert law_error <= 0.3
    assert step_max <= 1.7
    gain = fbnet.gains(network)
    assert gain[31] == pytest.approx(5.8, rel=0.003)
    assert gain[15] == pytest.approx(4.47, rel=0.003)
    assert gain[0] == pytest.approx(3.5, rel=0.003)


def test_code_31_taps_the_string_bottom(network):
    assert fbnet.tap_positions(network.segments)[31] == 0.0
    switches = {line.split()[0]: line.split()[1:4] for line in fbnet.OUTPUT.read_text().splitlines()
                if line.startswith("xm_")}
    assert switches["xm_p_31"] == ["sum_p", "sel_31", "bot_p"]
    assert switches["xm_n_31"] == ["sum_n", "sel_31", "bot_n"]


def test_input_resistor_near_1260_ohm(network):
    # Rin keeps the spiral's copper below 1.1 % of the code-31 denominator when hot.
    rin = fbnet.chain(network.rin) * network.unit_ohm
    assert 1200 < rin + fbnet.R2_HALF_OHM < 1320
    assert 3000 < fbnet.chain(network.cm) * network.unit_ohm < 3400


# ---------------------------------------------------------------- garbled choices
@pytest.mark.parametrize("change", [
    {"segments": (10, -3)},
    {"segments": (4, 0)},
    {"rin": (0, -13)},
    {"upper": (0, 2.5)},
    {"cm": (1, 0)},
])
def test_invalid_count_fails(network, change):
    with pytest.raises(ValueError):
        fbnet.check(garbled(network, **change))


def test_one_short_count_breaks_the_step(network):
    count = network.segments[12]
    with pytest.raises(ValueError, match="step"):
        fbnet.check(garbled(network, segments=(12, count - 2)))


def test_halved_segment_breaks_the_law(network):
    count = network.segments[12]
    with pytest.raises(ValueError, match="law"):
        fbnet.check(garbled(network, segments=(12, count // 2)))


def test_missing_segment_fails(network):
    short = dataclasses.replace(network, segments=network.segments[:-1])
    with pytest.raises(ValueError):
        fbnet.check(short)


# ---------------------------------------------------------------- testbench
def test_bench_at_typical_corner(tmp_path):
    title, *body = BENCH.read_text().splitlines()
    cell = spice.ROOT / "circuit" / "witsense_fbnet.spice"
    body = [line.replace(".include ../circuit/witsense_fbnet.spice", f".include {cell}")
            for line in body if not line.startswith(".param vdd=")]
    deck = "\n".join([title, spice.header(spice.CORNERS["tt"]), *body]) + "\n"
    found = spice.values(spice.run(deck, tmp_path, "fbnet"))
    assert found["measure_failures"] == 0
    assert 0 <= found["law_error_pct"] <= 0.3
    assert 0 < found["step_max_pct"] <= 1.7
    assert found["gain_code15"] == pytest.approx(4.47, rel=0.003)
