# ============================================================================
# test_post.py  --  figures taken from the benches' waveform files
# ============================================================================

import math

import numpy as np
import pytest

from witsense import post


def write_real(path, x, *columns):
    rows = np.column_stack([value for column in columns for value in (x, column)])
    np.savetxt(path, rows)


def write_complex(path, x, *columns):
    rows = np.column_stack([value for column in columns for value in (x, column.real, column.imag)])
    np.savetxt(path, rows)


# ---------------------------------------------------------------- ac
def test_ac_reads_sensitivity_and_bandwidth(tmp_path):
    freq = np.logspace(5, 9.5, 200)
    sensitivity, pole = 8.0, 150e6
    # The output of a 1 A strap current is j*w*S/(1 + j f/fp), S in V per A/s.
    output = 2j * np.pi * freq * sensitivity * 1e-9 / (1 + 1j * freq / pole)
    write_complex(tmp_path / "ac.txt", freq, output)
    figures = post.ac(tmp_path)
    assert figures["sensitivity_ac"] == pytest.approx(8.0, rel=1e-3)
    assert figures["bandwidth_mhz"] == pytest.approx(150.0, rel=0.01)


def test_ac_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        post.ac(tmp_path)


# ---------------------------------------------------------------- rejection
def test_cmrr_is_the_worst_frequency_up_to_100_mhz(tmp_path):
    freq = np.logspace(5, 8.5, 36)
    differential = np.full(freq.size, 4.47, dtype=complex)
    inside = freq <= 1e8 * 1.001
    low = freq < 1e7
    # The worst in-band point is 40 dB, once at the low end and once at the high
    # end, and 20 dB above the band must be ignored.
    for worst_low in (True, False):
        ratio = np.where(low == worst_low, 1e-2, 1e-3)
        ratio = np.where(inside, ratio, 1e-1)
        write_complex(tmp_path / "differential.txt", freq, differential)
        write_complex(tmp_path / "common.txt", freq, differential * ratio)
        assert post.cmrr(tmp_path)["rejection_db"] == pytest.approx(40.0, abs=0.01)


def test_psrr_takes_10_mhz_alone(tmp_path):
    freq = np.array([1e6, 1e7, 1e8])
    differential = np.full(3, 4.47, dtype=complex)
    # 1 V of ripple gives 4.47 mV at 10 MHz, so 60 dB there, and far worse elsewhere.
    supply = np.array([4.47, 4.47e-3, 4.47], dtype=complex)
    write_complex(tmp_path / "differential.txt", freq, differential)
    write_complex(tmp_path / "supply.txt", freq, supply)
    assert post.psrr(tmp_path)["rejection_db"] == pytest.approx(60.0, abs=0.01)


def test_rejection_refuses_different_frequencies(tmp_path):
    freq = np.logspace(6, 8, 11)
    write_complex(tmp_path / "differential.txt", freq, np.ones(11, complex))
    write_complex(tmp_path / "supply.txt", freq * 1.1, np.ones(11, complex))
    with pytest.raises(ValueError):
        post.psrr(tmp_path)
    with pytest.raises(OSError):
        post.cmrr(tmp_path)


# ---------------------------------------------------------------- linearity
def test_linearity_fits_inside_300_mv(tmp_path):
    source = np.linspace(-0.075, 0.075, 61)
    output = 4.47 * source + 0.02 * (source / 0.075) ** 3 * 0.3 * 0.01
    write_real(tmp_path / "linearity.txt", source, output)
    deviation = post.linearity(tmp_path)["deviation_pct"]
    assert 0.0 < deviation < 0.01
    write_real(tmp_path / "linearity.txt", source, 4.47 * source + 0.003 * np.sign(source))
    assert post.linearity(tmp_path)["deviation_pct"] > 0.5


# ---------------------------------------------------------------- start-up
def startup_files(folder, finals):
    time = np.linspace(0, 12e-6, 1201)
    for run, final in zip(post.STARTUP_RUNS, finals):
        common = final + (1.2 - final) * np.exp(-time / 0.5e-6)
        write_real(folder / f"startup_{run}.txt", time, common, np.full_like(time, 1.2))


def test_startup_takes_the_slowest_run(tmp_path):
    startup_files(tmp_path, (0.6, 0.6, 0.6, 0.6))
    figures = post.startup(tmp_path)
    expected = 0.5 * math.log(0.6 / 0.01)
    assert figures["settle_us"] == pytest.approx(expected, rel=0.01)


def test_startup_latched_run_never_settles(tmp_path):
    for finals in ((0.6, 1.19, 0.6, 0.6), (0.6, 0.6, 0.6, 1.19)):
        startup_files(tmp_path, finals)
        assert math.isinf(post.startup(tmp_path)["settle_us"])
