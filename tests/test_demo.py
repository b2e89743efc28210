# ============================================================================
# test_demo.py  --  spike figures of the rail rebuild
# ============================================================================

import numpy as np
import pytest

from witsense import demo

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
