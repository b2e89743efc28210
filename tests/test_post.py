# ============================================================================
# test_post.py  --  figures taken from the benches' waveform files
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from witsense import measure, post, spice

CASES = Path(__file__).parent / "cases"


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



# ---------------------------------------------------------------- loop gain
def loop_files(folder, stem, gains):
    freq = np.logspace(4, 10, 121)
    for code, gain in gains.items():
        loop = gain / ((1 + 1j * freq / 5e5) * (1 + 1j * freq / 1e9))
        # Equal voltage and current ratios of 2T + 1 combine to exactly T.
        ratio = 2 * loop + 1
        write_complex(folder / f"{stem}_v{code}.txt", freq, np.ones(freq.size, complex), -ratio)
        write_complex(folder / f"{stem}_i{code}.txt", freq, np.ones(freq.size, complex), ratio)


@pytest.mark.parametrize("gains", [{0: 400.0, 31: 250.0}, {0: 250.0, 31: 400.0}])
def test_loop_dm_prints_the_dc_loop_gain_of_each_code(tmp_path, gains):
    loop_files(tmp_path, "loop", gains)
    figures = post.BENCHES["loop_dm"](tmp_path)
    for code, gain in gains.items():
        assert figures[f"dc_loop_gain_code{code}"] == pytest.approx(gain, rel=1e-3)


def test_loop_dm_fails_on_a_missing_code(tmp_path):
    loop_files(tmp_path, "loop", {0: 400.0})
    with pytest.raises(OSError):
        post.BENCHES["loop_dm"](tmp_path)


# ---------------------------------------------------------------- noise contributors
NOISE_FREQ = np.logspace(6, 8, 41)
SOURCE_DENSITY = 1e-12      # A/sqrt(Hz) at the strap current source
TRANSFER = 2000.0           # V/A from the strap current source to the output

# Device, share of the noise power. The sources of each device that ngspice also
# writes carry large values, so counting one of them breaks every share.
DEVICES = {
    "n.xdut.xcore.xota.xp_in_p.nsg13_lv_pmos":        0.15,
    "n.xdut.xcore.xota.xp_in_n.nsg13_lv_pmos":        0.15,
    "n.xdut.xcore.xota.xn_fold_p.nsg13_lv_nmos":      0.10,
    "n.xdut.xcore.xota.xp_top_n.nsg13_lv_pmos":       0.05,
    "n.xdut.xfbnet.xrin_p_0.nr1":                     0.20,
    "n.xdut.xfbnet.xrs_p_30.nr1":                     0.10,
    "n.xdut.xfbnet.xrup_n_3.nr1":                     0.05,
    "n.xdut.xfbnet.xm_p_15.nsg13_lv_nmos":            0.08,
    "n.xdut.xcore.xcmfb.xn_split_p.nsg13_lv_nmos":    0.07,
    "n.xdut.xbias.xn_ncas.nsg13_lv_nmos":             0.03,
    "r.xcoupler.r2":                                  0.02,
}
# The core as a schematic, whose devices keep their names.
CORE_SCHEMATIC = """
.subckt witsense_core sum_p sum_n outp outn sense_p sense_n fold_p fold_n vbp vbpo vbpcas vbn vbncas avdd avss
xota sum_p sum_n outp outn fold_p fold_n stage_p stage_n vbp vbpo vbpcas vbn vbncas avdd avss witsense_ota
xcmfb sense_p sense_n fold_p fold_n stage_p stage_n vbp vbn avdd avss witsense_cmfb
.ends witsense_core
.subckt witsense_ota sum_p sum_n outp outn fold_p fold_n stage_p stage_n vbp vbpo vbpcas vbn vbncas avdd avss
xp_in_p  fold_p sum_p tail tail sg13_lv_pmos w=10u l=0.2u ng=1
xp_in_n  fold_n sum_n tail tail sg13_lv_pmos w=10u l=0.2u ng=1
xn_fold_p fold_p vbn avss avss sg13_lv_nmos w=2u l=1u ng=1
xp_top_n top_n vbp avdd avdd sg13_lv_pmos w=3u l=0.5u ng=1
.ends witsense_ota
.subckt witsense_cmfb outp outn fold_p fold_n stage_p stage_n vbp vbn avdd avss
xn_split_p fold_p sns_d avss avss sg13_lv_nmos w=1u l=0.5u ng=1
.ends witsense_cmfb
"""

GROUP_SHARES = {"pair": 0.30, "fold": 0.10, "loads": 0.05, "rin": 0.20, "strings": 0.15,
                "switches": 0.08, "cmfb": 0.07, "rest": 0.05}


def noise_files(folder, raw_writer, devices=DEVICES, total_share=1.0, extra=(), core=CORE_SCHEMATIC):
    (folder / "cells.spice").write_text(core)
    total = np.full(NOISE_FREQ.size, SOURCE_DENSITY)
    write_real(folder / "noise.txt", NOISE_FREQ, total)
    names = ["frequency", "inoise_spectrum"]
    columns = [NOISE_FREQ, total]
    for device, share in devices.items():
        names += [f"onoise_{device}", f"onoise_{device}_flicker", f"onoise_{device}_flicker",
                  f"onoise_{device}_body thermal noise"]
        columns += [np.sqrt(share) * total * TRANSFER] + [np.ones(NOISE_FREQ.size)] * 3
    for name in extra:
        names.append(name)
        columns.append(total * TRANSFER * 0.1)
    names.append("onoise_spectrum")
    columns.append(np.sqrt(total_share) * total * TRANSFER)
    raw_writer(folder / "contributors.raw", names, np.column_stack(columns))


def didt_rms(density):
    """White strap-current noise as di/dt in mA/ns rms from 1 to 100 MHz."""
    return 2 * math.pi * density / 1e6 * math.sqrt((1e8 ** 3 - 1e6 ** 3) / 3)


def test_noise_contributors_known_shares(tmp_path, raw_writer):
    noise_files(tmp_path, raw_writer)
    figures = post.noise(tmp_path)
    total = figures["input_noise_ma_per_ns"]
    assert total == pytest.approx(didt_rms(SOURCE_DENSITY), rel=5e-3)
    for group, share in GROUP_SHARES.items():
        assert figures[f"noise_share_{group}_pct"] == pytest.approx(100 * share, rel=1e-6)
        assert figures[f"noise_{group}_ma_per_ns"] == pytest.approx(math.sqrt(share) * total, rel=1e-6)
    assert sum(figures[f"noise_share_{group}_pct"] for group in GROUP_SHARES) == pytest.approx(100.0)


def test_noise_groups_an_extracted_core_by_its_nets(tmp_path, raw_writer):
    # An extracted core is flat, with renumbered devices, drain and source in either
    # order, and block nets named xota_NET.
    extracted = """
.subckt witsense_core sum_p sum_n outp outn sense_p sense_n fold_p fold_n vbp vbpo vbpcas vbn vbncas avdd avss
X0 fold_p sum_p xota_tail xota_tail sg13_lv_pmos w=10u l=0.2u
X1 xota_tail sum_n fold_n xota_tail sg13_lv_pmos w=10u l=0.2u
X2 avss vbn fold_p avss sg13_lv_nmos w=2u l=1u
X3 avdd vbp xota_top_n avdd sg13_lv_pmos w=3u l=0.5u
X4 fold_p xcmfb_sns_d avss avss sg13_lv_nmos w=1u l=0.5u
.ends witsense_core
"""
    renamed = {"xota.xp_in_p": "X0", "xota.xp_in_n": "X1", "xota.xn_fold_p": "X2",
               "xota.xp_top_n": "X3", "xcmfb.xn_split_p": "X4"}
    devices = {}
    for name, share in DEVICES.items():
        for old, new in renamed.items():
            name = name.replace(f".{old}.", f".{new}.")
        devices[name] = share
    noise_files(tmp_path, raw_writer, devices, core=extracted)
    figures = post.noise(tmp_path)
    for group, share in GROUP_SHARES.items():
        assert figures[f"noise_share_{group}_pct"] == pytest.approx(100 * share, rel=1e-6)


def test_noise_needs_the_netlist(tmp_path, raw_writer):
    noise_files(tmp_path, raw_writer)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(OSError):
        post.noise(tmp_path)


def test_noise_group_without_devices_fails(tmp_path, raw_writer, capsys):
    devices = {name: share for name, share in DEVICES.items() if ".xp_in_" not in name}
    noise_files(tmp_path, raw_writer, devices, total_share=0.70)
    with pytest.raises(ValueError, match="pair"):
        post.noise(tmp_path)
    assert post.main(["noise", "--folder", str(tmp_path)]) == 1
    assert "pair" in capsys.readouterr().err


def test_noise_devices_must_add_up_to_the_total(tmp_path, raw_writer):
    devices = {name: share for name, share in DEVICES.items() if "xrin_" not in name}
    noise_files(tmp_path, raw_writer, devices)
    with pytest.raises(ValueError, match="adds up"):
        post.noise(tmp_path)


def test_noise_device_written_twice_fails(tmp_path, raw_writer):
    noise_files(tmp_path, raw_writer, extra=["onoise_r.xcoupler.r2"])
    with pytest.raises(ValueError, match="twice"):
        post.noise(tmp_path)


def test_noise_needs_the_rawfile(tmp_path, raw_writer):
    noise_files(tmp_path, raw_writer)
    (tmp_path / "contributors.raw").unlink()
    with pytest.raises(OSError):
        post.noise(tmp_path)
    (tmp_path / "contributors.raw").write_bytes((CASES / "raw_truncated.raw").read_bytes())
    with pytest.raises(ValueError):
        post.noise(tmp_path)


def test_rppd_noise_from_ngspice(tmp_path):
    # One rppd against two equal ones in parallel: a third and two thirds of the
    # thermal noise, and 4kTR of the parallel resistance in all.
    body = [
        "xr_a       node   0  0  rppd w=1u l=10u b=0",
        "xr_b1      node   0  0  rppd w=1u l=10u b=0",
        "xr_b2      node   0  0  rppd w=1u l=10u b=0",
        "iin        0   node  dc 0 ac 1",
        ".control",
        "set filetype=binary",
        "op",
        "ac lin 1 1e6 1e6",
        "let resistance = mag(v(node))",
        "print resistance",
        "noise v(node) iin dec 10 1e6 1e8 1",
        "setplot noise1",
        "write contributors.raw",
        ".endc",
        ".end",
    ]
    deck = "\n".join(["rppd noise", spice.header(spice.CORNERS["tt"]), *body]) + "\n"
    resistance = spice.values(spice.run(deck, tmp_path, "rppd"))["resistance"]
    freq, devices = post.device_noise(*measure.read_raw(tmp_path / "contributors.raw"))
    groups = post.group_noise(devices, (("single", r"\.xr_a\."), ("pair", r"\.xr_b\d\.")), {}, ())
    total = groups["single"] + groups["pair"]
    assert np.allclose(groups["single"] / total, 1 / 3, rtol=0.01)
    assert np.allclose(groups["rest"], 0.0)

    # Input-referred to 1 A of source current, the density is 4kT/R of the parallel R.
    kelvin = 300.15
    assert np.allclose(total, 4 * 1.380649e-23 * kelvin / resistance, rtol=0.02)


# ---------------------------------------------------------------- common-mode step
def cm_step_files(folder, dampings):
    time = np.linspace(0.0, 70e-9, 7001)
    edge, natural = 3e-9, 2 * math.pi * 80e6
    for code, damping in dampings.items():
        after = np.clip(time - edge, 0.0, None)
        decay = damping * natural
        ringing = natural * math.sqrt(1 - damping ** 2)
        response = 1 - np.exp(-decay * after) * (np.cos(ringing * after) + decay / ringing * np.sin(ringing * after))
        write_real(folder / f"cm_step_code{code}.txt", time, 0.6 - 0.05 * response, (time >= edge) * 1.0)


def overshoot(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


@pytest.mark.parametrize("dampings", [{0: 0.3, 31: 0.6}, {0: 0.6, 31: 0.3}])
def test_cm_step_takes_the_worse_code(tmp_path, dampings):
    cm_step_files(tmp_path, dampings)
    figures = post.cm_step(tmp_path)
    for code, damping in dampings.items():
        assert figures[f"overshoot_pct_code{code}"] == pytest.approx(overshoot(damping), abs=0.1)
        assert figures[f"step_mv_code{code}"] == pytest.approx(50.0, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(overshoot(0.3), abs=0.1)
    assert 36.0 < figures["overshoot_pct"] < 38.0


def test_cm_step_fails_on_a_missing_code(tmp_path):
    cm_step_files(tmp_path, {0: 0.5})
    with pytest.raises(OSError):
        post.cm_step(tmp_path)
