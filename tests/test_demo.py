# ============================================================================
# test_demo.py  --  spike figures and sensitivity of the rail rebuild
# ============================================================================

import json

import numpy as np
import pytest

from witsense import demo, model, model_bench

TIME = np.arange(0, 100e-9, 20e-12)


def with_spikes(heights):
    """A flat rail and an estimate that carries a 0.2 mA offset and a 1 ns spike after each edge."""
    ns = TIME * 1e9
    rail = np.full(TIME.shape, 5.0)
    estimate = rail + 0.2
    for edge, height in heights.items():
        estimate += height * ((ns >= edge + 0.2) & (ns < edge + 1.2))
    return rail, estimate


def test_square_edges_come_from_the_stimulus():
    assert demo.square_edges() == ([10.0], [30.0, 50.0, 70.0])


def test_spikes_are_read_after_their_edges():
    rail, estimate = with_spikes({10.0: 1.5, 30.0: -3.0, 50.0: 2.0, 70.0: 2.5})
    assert demo.largest_error(TIME, rail, estimate, [10.0]) == pytest.approx(1.7)
    assert demo.largest_error(TIME, rail, estimate, [30.0, 50.0, 70.0]) == pytest.approx(2.8)
    between = demo.largest_error(TIME, rail, estimate, [10.0, 30.0, 50.0, 70.0], (10.0, 90.0))
    assert between == pytest.approx(0.2)


def test_spike_figures_of_both_records():
    rail, square = with_spikes({10.0: 1.0, 30.0: 2.0, 50.0: 2.0, 70.0: 2.0})
    burst_rail, burst = with_spikes({10.0: 0.3, 30.0: 0.3, 40.0: 0.9, 50.0: 0.9, 60.0: 1.8, 66.0: 1.8})
    figures = demo.spikes(TIME, rail, square, TIME, burst_rail, burst)
    assert figures["square_start_spike_ma"] == pytest.approx(1.2)
    assert figures["square_reversal_spike_ma"] == pytest.approx(2.2)
    assert figures["square_between_error_ma"] == pytest.approx(0.2)
    assert [figures[f"{name}_edge_spike_ma"] for name in demo.BURST_EDGES] == pytest.approx([0.5, 1.1, 2.0])


def test_a_record_without_the_edge_fails():
    rail, estimate = with_spikes({})
    with pytest.raises(ValueError, match="too few points"):
        demo.largest_error(TIME, rail, estimate, [120.0])


# ---------------------------------------------------------------- sensitivity of the rebuild
CASES = demo.ROOT / "tests" / "cases"


def tt_models():
    data = json.loads((CASES / "model_tt.json").read_text())
    return model.from_record(data["trim"]), model.from_record(data["corner"])


def burst_record(sensitivity):
    """A raised-cosine di/dt burst from 10 to 30 ns peaking at 10 mA/ns, and the output in V
    of a part with the given sensitivity and no lag."""
    ns = TIME * 1e9
    didt = np.where((ns >= 10) & (ns < 30), 5.0 * (1 - np.cos(2 * np.pi * (ns - 10) / 20)), 0.0)
    rail = np.concatenate([[0.0], np.cumsum(np.diff(ns) * (didt[1:] + didt[:-1]) / 2)])
    return rail, sensitivity * didt * 1e-3


def test_rebuilt_divides_by_the_sensitivity_it_is_given():
    rail, output = burst_record(9.0)
    lag = (1.5e-9, 1.0e-18, 2.0e-28)
    once = demo.rebuilt(TIME, output, 9.0, lag)
    assert demo.rebuilt(TIME, output, 4.5, lag) == pytest.approx(2 * once)
    assert demo.rebuilt(TIME, output, 9.0, (0.0, 0.0, 0.0)) == pytest.approx(rail, abs=1e-9)


@pytest.mark.parametrize("kcoup", [0.55, 0.67, 0.80])
def test_a_part_is_rebuilt_with_its_own_trimmed_sensitivity(kcoup):
    at_trim, at_corner = tt_models()
    result = model_bench.trim_model(at_trim, at_corner, kcoup)
    macro = model_bench.with_coupling(at_corner, kcoup)
    sensitivity, lag = demo.firmware_terms(result, macro)
    assert sensitivity == result.sensitivity_trim
    assert lag == macro.lag_s(result.gain_code)

    # a part whose sensitivity is the trimmed one is rebuilt to its own rail current,
    # and the model's sensitivity at the nominal K at the same code is K/0.67 off
    rail, output = burst_record(macro.sensitivity(result.gain_code))
    estimate = demo.rebuilt(TIME, output, sensitivity, (0.0, 0.0, 0.0))
    assert demo.error_pct(rail, estimate) < 0.01
    nominal = model_bench.with_coupling(at_corner, model.K_NOMINAL).sensitivity(result.gain_code)
    assert nominal / sensitivity == pytest.approx(model.K_NOMINAL / kcoup)


def test_the_lag_holds_no_k_at_a_code():
    _, at_corner = tt_models()
    for code in (4, 15, 27):
        assert model_bench.with_coupling(at_corner, 0.55).lag_s(code) == \
            model_bench.with_coupling(at_corner, 0.80).lag_s(code)
