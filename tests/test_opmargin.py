# ============================================================================
# test_opmargin.py  --  saturation margins and output common mode
# ============================================================================

import pytest

from witsense import opmargin

NETLIST = """
.subckt witsense_core a b avdd avss
xota a b mid avdd avss witsense_ota
xm_start start mid avss avss sg13_lv_nmos w=1u l=1u ng=1
.ends witsense_core
.subckt witsense_ota a b mid avdd avss
xn_cas mid a
+ b avss sg13_lv_nmos w=2u l=0.5u ng=1   ; continued line
xp_top mid b avdd avdd sg13_lv_pmos w=3u l=0.5u ng=1
.ends witsense_ota
.subckt witsense_bias x avss
xn_ref x x avss avss sg13_lv_nmos w=4u l=1u ng=2
.ends witsense_bias
.subckt witsense_offset_dac f avdd
xp_src0 f f avdd avdd sg13_lv_pmos w=1u l=2u ng=1
xp_stp0 f f avdd avdd sg13_lv_pmos w=1u l=2u ng=1
.ends witsense_offset_dac
.subckt witsense p q avdd avss
xbias q avss witsense_bias
xcore p q avdd avss witsense_core
xdac p avdd witsense_offset_dac
xtrim p q avdd avss other_cell
.ends witsense
"""


def chosen():
    return [device for device in opmargin.devices(opmargin.subcircuits(NETLIST)) if opmargin.judged(device)]


# ---------------------------------------------------------------- netlist
def test_devices_carry_paths_nets_and_vectors():
    found = {device.path: device for device in opmargin.devices(opmargin.subcircuits(NETLIST))}
    assert set(found) == {"xbias.xn_ref", "xcore.xota.xn_cas", "xcore.xota.xp_top", "xcore.xm_start",
                          "xdac.xp_src0", "xdac.xp_stp0"}
    assert found["xcore.xota.xn_cas"].nets == ("xcore.mid", "p", "q", "avss")
    assert found["xcore.xota.xp_top"].vector == "@n.xdut.xcore.xota.xp_top.nsg13_lv_pmos"


def test_start_up_devices_and_steering_switches_are_not_judged():
    assert {device.path for device in chosen()} == {"xbias.xn_ref", "xcore.xota.xn_cas",
                                                     "xcore.xota.xp_top", "xdac.xp_src0"}


def test_a_missing_block_fails():
    with pytest.raises(ValueError, match="xbias"):
        opmargin.devices(opmargin.subcircuits(NETLIST.replace("xbias q avss witsense_bias", "")))


def test_an_undefined_block_fails():
    with pytest.raises(ValueError, match="no netlist defines"):
        opmargin.devices(opmargin.subcircuits(NETLIST.replace(".subckt witsense_bias x avss", ".subckt other x avss")))


def test_a_port_count_mismatch_fails():
    with pytest.raises(ValueError, match="ports"):
        opmargin.devices(opmargin.subcircuits(NETLIST.replace("xota a b mid avdd avss", "xota a b mid avdd")))


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        opmargin.subcircuits(".subckt open a b\nxm a b a b sg13_lv_nmos\n")


# ---------------------------------------------------------------- log
def log_text(values, codes=(0, 31)):
    lines = []
    for code in codes:
        lines += [f"opmargin run code{code}", "v(outp) = 0.62", "v(outn) = 0.60", "v(avdd) = 1.2"]
        for device, (vds, vdss, ids) in values[code].items():
            vector = device.vector.lower()
            lines += [f"{vector}[vds] = {vds}", f"{vector}[vdss] = {vdss}", f"{vector}[ids] = {ids}"]
    return "\n".join(lines) + "\n"


def states(first, second):
    devices = chosen()
    values = {device: (0.3, 0.15, 1e-5) for device in devices}
    values[devices[0]] = first
    values[devices[1]] = second
    return devices, values


def test_margin_and_common_mode_have_known_values():
    devices, values = states((0.30, 0.22, 1e-5), (0.40, 0.10, 2e-5))
    results = opmargin.read_runs(log_text({0: values, 31: values}), devices)
    figures, (path, code) = opmargin.figures(results)
    assert figures["margin_mv"] == pytest.approx(80.0)
    assert figures["common_mode_error_mv"] == pytest.approx(10.0)
    assert path == devices[0].path and code == 0


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_code_is_picked_in_either_order(order):
    devices, low = states((0.30, 0.27, 1e-5), (0.40, 0.10, 2e-5))
    _, high = states((0.30, 0.20, 1e-5), (0.40, 0.10, 2e-5))
    runs = {0: low, 31: high} if order == 0 else {0: high, 31: low}
    figures, (path, code) = opmargin.figures(opmargin.read_runs(log_text(runs), devices))
    assert figures["margin_mv"] == pytest.approx(30.0)
    assert code == (0 if order == 0 else 31)


def test_a_negative_margin_stays_negative():
    devices, values = states((0.10, 0.20, 1e-5), (0.40, 0.10, 2e-5))
    figures, _ = opmargin.figures(opmargin.read_runs(log_text({0: values, 31: values}), devices))
    assert figures["margin_mv"] == pytest.approx(-100.0)


def test_a_device_without_current_is_left_out():
    devices, values = states((0.05, 0.20, 1e-9), (0.40, 0.10, 2e-5))
    figures, _ = opmargin.figures(opmargin.read_runs(log_text({0: values, 31: values}), devices))
    assert figures["margin_mv"] == pytest.approx(150.0)


def test_a_missing_code_fails():
    devices, values = states((0.30, 0.22, 1e-5), (0.40, 0.10, 2e-5))
    with pytest.raises(ValueError, match="code 31"):
        opmargin.read_runs(log_text({0: values}, codes=(0,)), devices)


def test_a_missing_device_value_fails():
    devices, values = states((0.30, 0.22, 1e-5), (0.40, 0.10, 2e-5))
    text = log_text({0: values, 31: values})
    garbled = "\n".join(line for line in text.splitlines() if "xp_top" not in line or "[vdss]" not in line)
    with pytest.raises(ValueError, match="vdss"):
        opmargin.read_runs(garbled, devices)


def test_an_empty_log_fails():
    with pytest.raises(ValueError):
        opmargin.read_runs("", chosen())
