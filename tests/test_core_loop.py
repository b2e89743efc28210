# ============================================================================
# test_core_loop.py  --  the core loop bench and its figures
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from test_measure import FREQ, injections, two_pole, two_pole_answer
from witsense import fbnet_netlist as fbnet
from witsense import post

BENCH = Path(__file__).resolve().parent.parent / "bench" / "core_loop.sp"


def write_complex(path, x, *columns):
    rows = np.column_stack([value for column in columns for value in (x, column.real, column.imag)])
    np.savetxt(path, rows)


def rppd_ohm(name):
    line = next(line for line in BENCH.read_text().splitlines() if line.split()[:1] == [name])
    width, length = (float(re.search(fr"\b{key}=([\d.]+)u", line).group(1)) for key in ("w", "l"))
    return fbnet.unit_ohm(width, length)


# ---------------------------------------------------------------- deck against the network
def test_feedback_resistors_are_the_network_at_code_0():
    network = fbnet.design()
    unit = network.unit_ohm
    below = fbnet.tap_positions(network.segments)[0]
    input_side = (fbnet.chain(network.rin) + below) * unit + fbnet.R2_HALF_OHM
    above = fbnet.chain(network.upper) * unit
    for side in ("p", "n"):
        assert rppd_ohm(f"xr_in_{side}") == pytest.approx(input_side, rel=2e-3)
        assert rppd_ohm(f"xr_fb_{side}") == pytest.approx(above, rel=2e-3)
    assert rppd_ohm("xr_cm") == pytest.approx(fbnet.chain(network.cm) * unit / 2, rel=2e-3)


# ---------------------------------------------------------------- figures
def test_core_loop_reads_a_known_margin(tmp_path):
    tv, ti = injections(FREQ, two_pole(FREQ))
    write_complex(tmp_path / "loop_v0.txt", FREQ, np.ones_like(tv), -tv)
    write_complex(tmp_path / "loop_i0.txt", FREQ, np.ones_like(ti), ti)
    figures = post.BENCHES["core_loop"](tmp_path)
    crossover, margin = two_pole_answer()
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["crossover_mhz_code0"] == pytest.approx(crossover / 1e6, rel=5e-3)


def test_core_loop_fails_without_the_current_run(tmp_path):
    tv, _ = injections(FREQ, two_pole(FREQ))
    write_complex(tmp_path / "loop_v0.txt", FREQ, np.ones_like(tv), -tv)
    with pytest.raises(OSError):
        post.BENCHES["core_loop"](tmp_path)
