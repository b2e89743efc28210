# ============================================================================
# thr_ref_netlist.py  --  generator of the witsense_thr_ref subcircuit
# ============================================================================
"""Writes circuit/witsense_thr_ref.spice.

Run as: python3 -m witsense.thr_ref_netlist [--out FILE]
"""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "circuit" / "witsense_thr_ref.spice"

# ---------------------------------------------------------------- thresholds
SENSITIVITY_MV      = 8.0          # mV at the output per mA/ns
RELEASE_LOW_MV      = 22.4         # rms output at the lowest release tap
ASSERT_HIGH_MV      = 192.0        # rms output at the highest assert tap
TAP_STEPS           = 18           # steps from the lowest release to the highest assert
CODES               = 16
HYSTERESIS_STEPS    = 3
STEP_RATIO          = (ASSERT_HIGH_MV / RELEASE_LOW_MV) ** (1 / TAP_STEPS)

# ---------------------------------------------------------------- attenuator
# outp -R1- sig_p -R2- avss on each side, and an averaging pair R4 from sig_p to
# sig_n whose midpoint cm carries no DC current, so it is the exact common mode of
# sig_p and sig_n. The squarers see R2/(R1 + R2) of the output common mode, which
# leaves the PMOS quad room at 1.08 V and -20 C, and (R2 || R4)/(R1 + R2 || R4) of
# the difference.
R1_OHM = 40e3
R2_OHM = 60e3
R4_OHM = 300e3
COMMON_MODE_RATIO = R2_OHM / (R1_OHM + R2_OHM)
ATTENUATION = (1 / (1 / R2_OHM + 1 / R4_OHM)) / (R1_OHM + 1 / (1 / R2_OHM + 1 / R4_OHM))

# ---------------------------------------------------------------- ladder
UNIT_NA          = 290.0           # ladder current unit at tt: 1/20 of a 5 uA finger, 16 % up with 0.9 V on the units
RELEASE_UNITS    = 7
ASSERT_UNITS     = 10              # 10/7 is three tap steps, 1.429 against 1.431
MID_TARGET_V     = 0.25            # ladder midpoint at the assert current

# ---------------------------------------------------------------- local master
MASTER_NA        = 10e3            # one iref copy
SWITCH_BIAS_OHM  = 100e3           # from en into the drain switch's gate stack

# ---------------------------------------------------------------- zero trim
ZERO_BITS        = 8
ZERO_UNIT_W_UM   = 0.3
ZERO_UNIT_L_UM   = 5.0
LOAD_OHM         = 50e3            # each squarer load in the comparator
LOAD_TAP_OHM     = 1.25e3          # the zero trim enters 1/40 of the replica load

# ---------------------------------------------------------------- rppd
# Measured at tt on w 0.5 um: 140 Ohm of heads and 507.8 Ohm per um of body.
RPPD_W_UM        = 0.5
RPPD_HEAD_OHM    = 140.0
RPPD_OHM_PER_UM  = 507.8

# ---------------------------------------------------------------- switches
SWITCH_W_UM      = 0.3
SWITCH_L_UM      = 0.13
DIFFUSION_UM     = 0.34


def rppd_length(ohm):
    return (ohm - RPPD_HEAD_OHM) / RPPD_OHM_PER_UM


def release_mv(code):
    """rms output at the release tap of a code."""
    return RELEASE_LOW_MV * STEP_RATIO ** code


def assert_mv(code):
    return release_mv(code + HYSTERESIS_STEPS)


def tap_half_volts(code):
    """Half the replica's input difference at the release current."""
    return ATTENUATION * release_mv(code) * 1e-3 / 2


def segments():
    """Ohm of each ladder section from the midpoint outwards."""
    current = RELEASE_UNITS * UNIT_NA * 1e-9
    volts = [tap_half_volts(code) for code in range(CODES)]
    return [volts[0] / current] + [(high - low) / current for low, high in zip(volts, volts[1:])]


def bottom_ohm():
    current = ASSERT_UNITS * UNIT_NA * 1e-9
    return MID_TARGET_V / current - sum(segments())


def resistor(name, plus, minus, ohm, note=""):
    line = f"{name:<10} {plus:<10} {minus:<10} avss   rppd w={RPPD_W_UM}u l={rppd_length(ohm):.2f}u b=0"
    return f"{line:<82}; {note}" if note else line


def mos(kind, bulk, name, drain, gate, source, width, length, fingers, note):
    finger = width / fingers
    source_area = (fingers // 2 + 1) * finger * DIFFUSION_UM
    drain_area = ((fingers + 1) // 2) * finger * DIFFUSION_UM
    source_perimeter = (fingers // 2 + 1) * 2 * (finger + DIFFUSION_UM)
    drain_perimeter = ((fingers + 1) // 2) * 2 * (finger + DIFFUSION_UM)
    line = (f"{name:<10} {drain:<10} {gate:<10} {source:<10} {bulk}   sg13_lv_{kind}  w={width:g}u l={length:g}u "
            f"ng={fingers} as={source_area:.3f}p ad={drain_area:.3f}p ps={source_perimeter:.2f}u pd={drain_perimeter:.2f}u")
    return f"{line}   ; {note}" if note else line


def nmos(name, drain, gate, source, width=SWITCH_W_UM, length=SWITCH_L_UM, note="", fingers=1):
    return mos("nmos", "avss", name, drain, gate, source, width, length, fingers, note)


def pmos(name, drain, gate, source, width, length, fingers=1, note=""):
    return mos("pmos", "avdd", name, drain, gate, source, width, length, fingers, note)


def rule(title):
    return f"* {'-' * 64} {title}"


def master_lines():
    return [rule("local master"),
            "* The path's only tie to the sensor's bias is one iref copy, the unit of the bias's",
            "* own copies. throttle_en opens its drain and pulls every master gate to its rail,",
            "* so no line that the sensor shares moves, and the path draws nothing while off.",
            nmos("xn_tcopy", "tcopy", "iref", "avss", 4.0, 1.0, f"{MASTER_NA / 1e3:g} uA, xn_pgen's unit", fingers=2),
            nmos("xn_tsw", "vbt", "tsw_g", "tcopy", 4.0, 0.5, "drain switch, also the copy's cascode", fingers=2),
            pmos("xp_tmas", "vbt", "vbt", "avdd", 6.0, 0.5, 2, "vbp's own unit, so every source keeps its current"),
            pmos("xp_toff", "vbt", "en", "avdd", 0.5, 0.13),
            "* The switch's gate sits two diodes above avss while en is high, which holds the",
            "* copy's drain near the bias master's own Vgs whatever avdd.",
            resistor("xr_tsw", "en", "tsw_g", SWITCH_BIAS_OHM),
            nmos("xn_tsw_a", "tsw_g", "tsw_g", "tsw_m", 1.6, 0.5, "the switch's density at the stack's current"),
            nmos("xn_tsw_b", "tsw_m", "tsw_m", "avss", 1.6, 1.0, "the copy's density")]


def ladder_lines():
    lines = [rule("threshold ladder"),
             "* One series string from a PMOS source to avss, so every section carries the same",
             "* current and the taps sit symmetric about mid, which is the replica's own common",
             "* mode. 10 units flow while throttle is low, 7 while it is high, so the tap of a",
             f"* code sits at its release level or {ASSERT_UNITS}/{RELEASE_UNITS} above it, three tap steps. The",
             "* other 3 units then pass straight into the bottom resistor, which holds mid",
             "* within about 20 mV of its place, so the replica's own pedestal barely moves.",
             "* The ladder's units are narrow fingers, whose threshold moves with the corner",
             "* unlike the 3 um fingers of vbt's master. A master of the same fingers, fed by",
             "* one copy of vbt's finger, keeps the unit at 1/20 of it at every corner.",
             pmos("xp_lfeed", "lad_feed", "vbt", "avdd", 3.0, 0.5, 1, "one finger of vbt's master, 5 uA"),
             nmos("xn_ldio", "lad_feed", "lad_feed", "avss", 2.0, 1.0, "2.5 uA/um as the bias's NMOS master"),
             nmos("xn_lcopy", "vbl", "lad_feed", "avss", 2.0, 1.0),
             pmos("xp_lmas", "vbl", "vbl", "avdd", 0.15 * 20, 0.5, 20, f"20 fingers of 0.15/0.5 um, {UNIT_NA:g} nA each"),
             nmos("xn_loff_f", "lad_feed", "en_b", "avss", 0.5, 0.13, "both mirror lines to their rails while off"),
             pmos("xp_loff_l", "vbl", "en", "avdd", 0.5, 0.13),
             pmos("xp_lad", "lad_top", "vbl", "avdd", 0.15 * RELEASE_UNITS, 0.5, RELEASE_UNITS,
                  f"{RELEASE_UNITS} units of {UNIT_NA:g} nA"),
             pmos("xp_hys", "hys_on", "vbl", "avdd", 0.15 * (ASSERT_UNITS - RELEASE_UNITS), 0.5,
                  ASSERT_UNITS - RELEASE_UNITS, f"{ASSERT_UNITS - RELEASE_UNITS} more units while the comparator is low"),
             "* The hysteresis units flow only while ready is high. An operating point with ready",
             "* low then holds no latch, which gmin and source stepping could not cross.",
             nmos("xn_rdy_b", "ready_b", "ready", "avss", 0.5, 0.13),
             pmos("xp_rdy_b", "ready_b", "ready", "avdd", 1.0, 0.13),
             nmos("xn_hon", "hys_on", "ready", "hys", 0.15, 0.13, "a transmission gate of the narrowest devices,"),
             pmos("xp_hon", "hys", "ready_b", "hys_on", 0.15, 0.13, 1, "so it adds little charge to the steered node"),
             pmos("xp_hsw", "lad_top", "comp", "hys", 0.5, 0.13, 1, "into the ladder while the comparator is low"),
             nmos("xn_hsw", "lad_bot", "comp", "hys", 0.5, 0.13, "past it while high, so mid moves less")]
    sections = segments()
    top = [f"up_{code}" for code in range(CODES)]
    bottom = [f"dn_{code}" for code in range(CODES)]
    lines.append(resistor("xr_top", "lad_top", top[-1], 1e3, "above the highest tap"))
    for code in range(CODES - 1, 0, -1):
        lines.append(resistor(f"xr_up{code}", top[code], top[code - 1], sections[code],
                              f"{sections[code]:.0f} Ohm"))
    lines.append(resistor("xr_up0", top[0], "mid", sections[0], f"{sections[0]:.0f} Ohm, tap 0 at {release_mv(0):.1f} mV rms"))
    lines.append(resistor("xr_dn0", "mid", bottom[0], sections[0]))
    for code in range(1, CODES):
        lines.append(resistor(f"xr_dn{code}", bottom[code - 1], bottom[code], sections[code]))
    lines.append(resistor("xr_dn_end", bottom[-1], "lad_bot", 1e3))
    lines.append(resistor("xr_bot", "lad_bot", "avss", bottom_ohm(),
                          f"sets mid near {MID_TARGET_V} V at the assert current"))
    return lines


def tree_lines(side, taps):
    lines = [f"* {side} side"]
    level = list(taps)
    for bit in range(4):
        nodes = [f"{side}_{bit + 1}_{index}" for index in range(len(level) // 2)] if bit < 3 else [f"tap_{side}"]
        for index, node in enumerate(nodes):
            lines.append(nmos(f"xn_{side}{bit}_{2 * index}", node, f"thr_b_{bit}", level[2 * index]))
            lines.append(nmos(f"xn_{side}{bit}_{2 * index + 1}", node, f"thr_{bit}", level[2 * index + 1]))
        level = nodes
    return lines


def decoder_lines():
    lines = [rule("tap selection"),
             "* A four-level tree of single NMOS switches on each side. The taps sit near 0.3 V",
             "* and the replica's gates draw no current, so an NMOS driven from avdd passes",
             "* them and its resistance does not enter the threshold."]
    for bit in range(4):
        lines.append(nmos(f"xn_inv{bit}", f"thr_b_{bit}", f"thr_{bit}", "avss", 0.5, 0.13))
        lines.append(pmos(f"xp_inv{bit}", f"thr_b_{bit}", f"thr_{bit}", "avdd", 1.0, 0.13))
    lines += tree_lines("p", [f"up_{code}" for code in range(CODES)])
    lines += tree_lines("n", [f"dn_{code}" for code in range(CODES)])
    return lines


def zero_lines():
    unit_na = 10e3 * (ZERO_UNIT_W_UM / ZERO_UNIT_L_UM) / 12   # against vbt's 10 uA at W/L 12
    step_uv = unit_na * 1e-9 * LOAD_TAP_OHM * 1e6
    lines = [rule("zero trim"),
             f"* Binary-weighted sources of about {unit_na:.0f} nA a unit into the tap of one replica",
             f"* load, against {2 ** (ZERO_BITS - 1)} units into the other, so code {2 ** (ZERO_BITS - 1)} adds nothing.",
             f"* The tap is 1/40 of the load, so a step is about {step_uv:.0f} uV at the comparator, near a ninth",
             "* of the lowest assert level, while the range covers the squarers' pedestals and the",
             "* comparator's offset."]
    for bit in range(ZERO_BITS):
        units = 2 ** bit
        lines.append(pmos(f"xp_z{bit}", f"zsrc_{bit}", "vbt", "avdd", ZERO_UNIT_W_UM * units, ZERO_UNIT_L_UM,
                          units, f"{units} unit{'s' if units > 1 else ''}"))
        lines.append(nmos(f"xn_z{bit}", "tap_a", f"zero_{bit}", f"zsrc_{bit}", 0.5, 0.13))
    half = 2 ** (ZERO_BITS - 1)
    lines.append(pmos("xp_zmid", "tap_b", "vbt", "avdd", ZERO_UNIT_W_UM * half, ZERO_UNIT_L_UM, half,
                      f"{half} units, the middle of the range"))
    return lines


def netlist():
    zero_ports = " ".join(f"zero_{bit}" for bit in range(ZERO_BITS))
    banner = "* " + "=" * 76
    lines = [banner,
             "* witsense_thr_ref.spice  --  throttle attenuator, threshold ladder, zero trim",
             banner,
             "* Generated by python3 -m witsense.thr_ref_netlist; do not edit.",
             "",
             ".subckt witsense_thr_ref outp outn sig_p sig_n cm tap_p tap_n mid tap_a tap_b",
             f"+ thr_0 thr_1 thr_2 thr_3 {zero_ports} comp ready iref vbt en en_b avdd avss",
             "",
             *master_lines(),
             "",
             rule("attenuator"),
             f"* Differential {ATTENUATION:.3f}, common mode {COMMON_MODE_RATIO:.2f}. The switch opens the only DC",
             "* path from the outputs while the throttle is off.",
             resistor("xr_in_p", "outp", "sig_p", R1_OHM),
             resistor("xr_in_n", "outn", "sig_n", R1_OHM),
             resistor("xr_dc_p", "sig_p", "att_sw", R2_OHM),
             resistor("xr_dc_n", "sig_n", "att_sw", R2_OHM),
             nmos("xn_att_sw", "att_sw", "en", "avss", 1.0, 0.13, "about 1 kOhm against 30 kOhm"),
             resistor("xr_avg_p", "sig_p", "cm", R4_OHM, "averaging pair, no DC current"),
             resistor("xr_avg_n", "sig_n", "cm", R4_OHM),
             "",
             *ladder_lines(),
             "",
             *decoder_lines(),
             "",
             *zero_lines(),
             "",
             rule("wire load estimate"),
             "cw_sig_p   sig_p      avss   3f",
             "cw_sig_n   sig_n      avss   3f",
             "cw_tap_p   tap_p      avss   5f",
             "cw_tap_n   tap_n      avss   5f",
             "cw_mid     mid        avss   5f",
             "",
             ".ends witsense_thr_ref",
             ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args()
    args.out.write_text(netlist())
    print(f"{args.out}: {len(segments())} ladder sections a side, zero trim {ZERO_BITS} bits")


if __name__ == "__main__":
    main()
