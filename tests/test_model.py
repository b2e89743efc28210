# ============================================================================
# test_model.py  --  behavioural model on closed-form cases
# ============================================================================

import json
import math

import numpy as np
import pytest

from witsense import model, model_bench, trim
from witsense.spice import ROOT

CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "slow_cold", "fast")


# ---------------------------------------------------------------- closed-form macro
# One-pole OTA (A0 1000, pole 1 MHz), R_above 4 kOhm, Rin + R_below 990 Ohm and
# R2/2 10 Ohm give G 4, a DC loop gain of 1000/5 = 200 and a closed-loop pole at
# 201 MHz. The common-mode resistors are made large enough to drop out.
def hand_macro(kcoup=model.K_NOMINAL, noise=((1e5, 1e9), (0.0, 0.0)), offset_v=0.0, step_v=0.0):
    network = model.Network((4000.0,) * 32, (990.0,) * 32, 1e12)
    ota = model.Ota((1000.0,), (1 / (2 * math.pi * 1e6), 1.0), 0.0, offset_v, step_v, noise)
    return model.Macro(network, ota, 27.0, kcoup)


def test_inverse_sensitivity_of_the_specification():
    assert model.inverse_sensitivity(4.45, 0.67, 0.50, 14.4) == pytest.approx(0.125, abs=2e-4)
    assert model.sensitivity(4.45, 0.67) == pytest.approx(8.0, abs=2e-3)


def test_mutual_inductance():
    assert model.mutual_nh(0.67) == pytest.approx(1.7978, abs=1e-4)
    assert model.mutual_nh(0.55, 0.5, 14.4) == pytest.approx(1.4758, abs=1e-4)


@pytest.mark.parametrize("code, gain", [(0, 3.5), (15, 4.4691), (31, 5.8)])
def test_gain_law_codes(code, gain):
    assert model.nominal_gain(code) == pytest.approx(gain, abs=2e-4)


def test_gain_law_of_a_network():
    network = model.Network(tuple(range(4000, 4032)), (990.0,) * 32, 3200.0)
    assert model.gain_law(network, 0, 20.0) == pytest.approx(4.0)
    assert model.gain_law(network, 31, 20.0) == pytest.approx(4.031)
    assert model.gain_law(network, 0, 40.0) == pytest.approx(4000 / 1010)


def test_spiral_loading():
    assert model.spiral_ohm(27.0) == pytest.approx(20.0)
    assert model.spiral_ohm(100.0) == pytest.approx(20 * (1 + 3.9e-3 * 73))
    assert model.spiral_division(20.0, 3200.0) == pytest.approx(6400 / 6420)
    assert model.source_ohm(20.0, 3200.0) == pytest.approx(20 * 6400 / 6420 / 2)


def test_codes_and_drives():
    assert model.tap_select(0) == 1
    assert model.tap_select(31) == 1 << 31
    assert model.dac_drive(5) == (5, 58)
    assert model.offset_steps(0) == -31.5
    assert model.offset_steps(63) == 31.5
    for bad in (-1, 32, 1.0, True):
        with pytest.raises(ValueError):
            model.tap_select(bad)


# ---------------------------------------------------------------- loop and closed loop
def test_dc_gain_and_sensitivity():
    macro = hand_macro()
    assert macro.dc_loop_gain(0) == pytest.approx(200.0, rel=1e-6)
    assert macro.gain(0) == pytest.approx(4 * 1000 / 1005, rel=1e-6)
    assert macro.sensitivity(0) == pytest.approx(4 * 1000 / 1005 * model.mutual_nh(0.67), rel=1e-6)


def test_closed_loop_pole_bandwidth_and_lag():
    macro = hand_macro()
    (pole,) = macro.poles_hz(0)
    assert pole.real == pytest.approx(-201e6, rel=1e-6)
    assert macro.bandwidth_hz(0) == pytest.approx(201e6, rel=0.01)
    assert macro.lag_s(0)[0] == pytest.approx(1 / (2 * math.pi * 201e6), rel=1e-6)
    assert macro.lag_s(0)[1] == pytest.approx(0.0, abs=1e-30)
    assert macro.lag_s(0)[2] == pytest.approx(0.0, abs=1e-40)
    assert 89.0 < macro.phase_margin_deg(0) < 91.0
    assert macro.crossover_hz(0) == pytest.approx(200e6, rel=0.01)


def test_series_of_a_ratio():
    assert list(model._series(np.array([1.0, 2.0]), np.array([1.0, 1.0]), 3)) == [1.0, 1.0, -1.0]


def test_offset_through_noise_gain_and_gain():
    macro = hand_macro(offset_v=1e-3, step_v=1e-4)
    assert macro.offset_mv(0, 41) == pytest.approx(5 * 1.95, rel=1e-9)
    assert macro.offset_mv(0, 41, series_mv=1.0) == pytest.approx(5 * 1.95 + 4 * 1000 / 1005, rel=1e-9)
    assert macro.dac_step_mv(0) == pytest.approx(0.5)


def test_resistor_noise():
    # 4kT (R2 + 2 x 990 + 2 x 4000/16) at 300.15 K, over 99 MHz, over M
    thermal = 4 * 1.380649e-23 * 300.15 * 2500
    expected = math.sqrt(thermal * 99e6) * 1e3 / model.mutual_nh(0.67)
    assert hand_macro().input_noise(0) == pytest.approx(expected, rel=1e-3)


def test_ota_noise_referred_through_noise_gain():
    flat = ((1e5, 1e9), (4e-9, 4e-9))
    with_ota = hand_macro(noise=flat).input_noise(0)
    resistors = hand_macro().input_noise(0)
    ota = math.sqrt(with_ota ** 2 - resistors ** 2)
    assert ota == pytest.approx(4e-9 * 5 / 4 * math.sqrt(99e6) * 1e3 / model.mutual_nh(0.67), rel=1e-3)


def test_rejection():
    assert model.common_mode_rejection_db(0.01) == pytest.approx(40.0)
    assert model.supply_rejection_db(0.01, 4.0) == pytest.approx(20 * math.log10(80))
    with pytest.raises(ValueError):
        model.common_mode_rejection_db(0.0)


# ---------------------------------------------------------------- rail reconstruction
def test_rebuild_of_a_first_order_lag():
    # A di/dt step of 10 mA/ns through a 1.5 ns lag at 8 mV per mA/ns.
    time = np.linspace(0, 40e-9, 4001)
    output = 8.0 * 10.0 * (1 - np.exp(-time / 1.5e-9)) / 1e3
    rail = 10.0 * time * 1e9
    rebuilt = model.rebuild_rail(time, output, 8.0, (1.5e-9, 0.0, 0.0))
    assert np.max(np.abs(rebuilt - rail)) < 0.01
    plain = model.rebuild_rail(time, output, 8.0, (0.0, 0.0, 0.0))
    assert plain[-1] == pytest.approx(rail[-1] - 15.0, abs=0.05)


def test_rebuild_of_a_second_order_lag():
    # A critically damped pair at 200 MHz, 1/(1 + s tau)^2, gives a1 = 2 tau and a2 = tau^2.
    tau = 1 / (2 * math.pi * 200e6)
    time = np.linspace(0, 40e-9, 8001)
    step = 1 - np.exp(-time / tau) * (1 + time / tau)
    output = 8.0 * 10.0 * step / 1e3
    rebuilt = model.rebuild_rail(time, output, 8.0, (2 * tau, tau ** 2, 0.0))
    assert np.max(np.abs(rebuilt[time > 2e-9] - 10.0 * time[time > 2e-9] * 1e9)) < 0.01
    shy = model.rebuild_rail(time, output, 8.0, (2 * tau, 0.0, 0.0))
    assert np.max(np.abs(shy - 10.0 * time * 1e9)) > 0.1


def test_rebuild_refuses_bad_records():
    with pytest.raises(ValueError):
        model.rebuild_rail([0, 2, 1], [0, 0, 0], 8.0, (0, 0, 0))
    with pytest.raises(ValueError):
        model.rebuild_rail([0, 1, 2], [0, 0], 8.0, (0, 0, 0))
    with pytest.raises(ValueError):
        model.rebuild_rail([0, 1, 2], [0, 0, 0], 0.0, (0, 0, 0))
    with pytest.raises(ValueError):
        model.rebuild_rail([0, 1, 2], [0, 0, 0], 8.0, (0, 0))


def test_records_round_trip():
    macro = hand_macro(offset_v=1e-4, step_v=-2e-4)
    again = model.from_record(json.loads(json.dumps(model.to_record(macro))))
    assert again.sensitivity(7) == pytest.approx(macro.sensitivity(7))
    assert again.offset_mv(3, 9) == pytest.approx(macro.offset_mv(3, 9))


# ---------------------------------------------------------------- production trim on the model
def records(corner):
    path = CASES / f"model_{corner}.json"
    data = json.loads(path.read_text())
    return model.from_record(data["trim"]), model.from_record(data["corner"])


@pytest.mark.parametrize("corner", CORNERS)
def test_sweep_holds_at_every_corner(corner):
    at_trim, at_corner = records(corner)
    results = model_bench.sweep(at_trim, at_corner)
    assert list(results) == [round(0.55 + 0.01 * step, 2) for step in range(26)]
    failed = {kcoup: value for kcoup, value in results.items() if isinstance(value, Exception)}
    assert not failed
    for kcoup, value in results.items():
        assert abs(value / 8.0 - 1) <= 0.03, (corner, kcoup, value)


@pytest.mark.parametrize("kcoup", [0.50, 0.90])
def test_k_out_of_range_fails(kcoup):
    at_trim, at_corner = records("tt")
    with pytest.raises(trim.TrimError, match=rf"K {kcoup:g} .* gain code (0|31) gives"):
        model_bench.trim_model(at_trim, at_corner, kcoup)


def test_trim_lands_on_the_nearest_code():
    at_trim, at_corner = records("tt")
    result = model_bench.trim_model(at_trim, at_corner, 0.67)
    macro = model_bench.with_coupling(at_trim, 0.67)
    best = min(range(32), key=lambda code: abs(macro.sensitivity(code) / 8.0 - 1))
    assert result.gain_code == best
    residual = macro.offset_mv(result.gain_code, result.offset_code)
    assert abs(residual) <= abs(macro.dac_step_mv(result.gain_code))
    assert result.offset_residual == pytest.approx(macro.offset_mv(trim.START_GAIN_CODE, result.offset_code))
    assert abs(result.offset_residual) <= 0.5 * abs(macro.dac_step_mv(trim.START_GAIN_CODE)) + 1e-9
    assert result.offset_limit == pytest.approx(abs(macro.dac_step_mv(trim.START_GAIN_CODE)))


def series_trim(corner, series_mv):
    at_trim, at_corner = records(corner)
    bench = model_bench.ModelTrim(model_bench.with_coupling(at_trim, 0.67),
                                  model_bench.with_coupling(at_corner, 0.67), series_mv)
    return trim.production_trim(bench, 0.67, tolerance=0.0)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("series_mv, polarity, end", [(7.0, "positive", "beyond code 63"),
                                                      (-7.0, "negative", "below code 0")])
def test_series_offset_beyond_the_dac_fails(corner, series_mv, polarity, end):
    # 7 mV through a gain near 4.45 is about 31 mV, beyond the DAC's 25 to 30 mV either side at the trim condition.
    with pytest.raises(trim.TrimError, match=rf"at {polarity} polarity: .* {end}; the part cannot be trimmed"):
        series_trim(corner, series_mv)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("series_mv", [3.5, -3.5])
def test_series_offset_within_the_dac_trims(corner, series_mv):
    result = series_trim(corner, series_mv)
    assert abs(result.offset_residual) <= 0.5 * result.offset_limit + 1e-9


# ---------------------------------------------------------------- readers and fits
def test_sections_need_every_code():
    lines = []
    for code in range(32):
        lines.append(f"k = {code}")
        for name, value in (("above_p", 4000 + code), ("above_n", 4002 + code), ("below_p", 990),
                            ("below_n", 992), ("common_p", 3200), ("common_n", 3202)):
            lines.append(f"op{code + 1}.{name} = {value}")
    above, below, common = model_bench.sections("\n".join(lines))
    assert above[0] == 4001 and above[31] == 4032 and below[5] == 991 and common == 3201
    with pytest.raises(model_bench.ModelError):
        model_bench.sections("\n".join(lines[:-3]))
    with pytest.raises(model_bench.ModelError):
        model_bench.sections("\n".join(lines).replace("above_p = 4000", "above_p = -4000"))


def test_offsets_printed_once():
    log = "offset_low = 1.2e-2\noffset_high = -1.3e-2\noffset_mid = 3e-4\n"
    assert model_bench.offsets(log) == {16: 1.2e-2, 47: -1.3e-2, 31: 3e-4}
    with pytest.raises(model_bench.ModelError):
        model_bench.offsets(log + "offset_mid = 3e-4\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.offsets("offset_low = 1\n")


def test_rational_fit_recovers_poles_and_zero():
    freq = np.logspace(4, 10, 121)
    s = 2j * math.pi * freq
    first, second, zero = 2 * math.pi * 4e5, 2 * math.pi * 7e8, 2 * math.pi * 3e8
    response = 2000 * (1 + s / zero) / ((1 + s / first) * (1 + s / second))
    numerator, denominator = model_bench.fit_rational(freq, response, zeros=1, poles=2)
    ota = model.Ota(numerator, denominator, 0.0)
    assert ota.dc_gain == pytest.approx(2000, rel=1e-4)
    assert ota.first_hz == pytest.approx(4e5, rel=1e-3)
    assert abs(ota.poles_hz()[1]) == pytest.approx(7e8, rel=1e-3)
    assert ota.zeros_hz()[0].real == pytest.approx(3e8, rel=1e-3)


def test_rational_fit_refuses_a_poor_fit():
    freq = np.logspace(4, 10, 121)
    rough = 1000 / (1 + 1j * freq / 1e6) * np.exp(-1j * freq / 3e8)
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_rational(freq, rough, zeros=0, poles=1)


def test_network_fit_recovers_its_parts():
    freq = np.logspace(6, 9, 61)
    parts = (55e-15, 300e-15, 120e-15, 280.0)
    feedback = model_bench.network_feedback(parts, 4000.0, 1000.0, freq)
    assert model_bench.fit_network(freq, feedback, 4000.0, 1000.0) == pytest.approx(parts, rel=1e-3)


def test_sum_node_by_hand():
    # Lead capacitor alone: b = (Ga + sCf)/(Ga + Gd + sCf) with the switch shorted.
    network = model.Network((4000.0,) * 32, (1000.0,) * 32, 1.0, lead=60e-15, switch=1e-6)
    from_output, from_source, det = model.sum_node(4000.0, 1000.0, network)
    s = 2j * math.pi * 3e8
    expected = (1 / 4000 + s * 60e-15) / (1 / 4000 + 1 / 1000 + s * 60e-15)
    assert np.polyval(from_output, s) / np.polyval(det, s) == pytest.approx(expected, rel=1e-6)
    assert np.polyval(from_source, 0) / np.polyval(det, 0) == pytest.approx(0.8, rel=1e-9)


def test_switch_noise_counts_at_the_gate():
    quiet = hand_macro().input_noise(0)
    network = model.Network((4000.0,) * 32, (990.0,) * 32, 1e12, switch=400.0)
    noisy = model.Macro(network, hand_macro().ota, 27.0).input_noise(0)
    switch = math.sqrt(noisy ** 2 - quiet ** 2)
    thermal = 4 * 1.380649e-23 * 300.15 * 800
    assert switch == pytest.approx(math.sqrt(thermal * 99e6) * 5 / 4 * 1e3 / model.mutual_nh(0.67), rel=1e-3)


def test_sweep_figures_count_failures():
    results = {0.55: 7.9, 0.56: trim.TrimError("out of range"), 0.57: 8.2}
    figures = model_bench.sweep_figures(results)
    assert figures["trim_failures"] == 1
    assert figures["worst_error_pct"] == pytest.approx(2.5)
    reverse = model_bench.sweep_figures({0.57: 8.2, 0.55: 7.9})
    assert reverse["lowest_sensitivity"] == 7.9 and reverse["highest_sensitivity"] == 8.2
    with pytest.raises(model_bench.ModelError):
        model_bench.sweep_figures({0.55: trim.TrimError("out of range")})
