# ============================================================================
# fbnet_netlist.py  --  generator of the witsense_fbnet subcircuit
# ============================================================================
"""Writes circuit/witsense_fbnet.spice.

Run as: python3 -m witsense.fbnet_netlist [--out FILE]
"""

import argparse
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "circuit" / "witsense_fbnet.spice"

# ---------------------------------------------------------------- gain law
GAIN_LOW       = 3.5
GAIN_HIGH      = 5.8
CODES          = 32
# R2/2 is the spiral's copper, which rises 28 % from 27 to 100 C while the rppd
# sections barely move, so the design value sits at the middle of its share over
# temperature and passive corners rather than at 27 C.
R2_HALF_OHM    = 10.6
LAW_LIMIT_PCT  = 0.3
STEP_LIMIT_PCT = 1.7

# Segments are chosen against a tighter step so that the corners, which
# shift the weight of R2/2 in the denominator, keep below the 1.7 % limit.
STEP_GUARD_PCT = 1.69

# ---------------------------------------------------------------- rppd unit
SHEET_OHM       = 260.0
HEAD_OHM_UM     = 35.0
WIDTH_GROWTH_UM = 0.012
UNIT_W_UM       = 0.5
UNIT_L_UM       = 0.83

# ---------------------------------------------------------------- sections
RIN_SERIES         = 29
RIN_PARALLEL       = 13
UPPER_PARALLEL     = 5
TRIM_MAX_COUNT     = 64
TRIM_TOLERANCE_OHM = 1.0
CM_TARGET_OHM      = 3200.0
CM_PARALLEL        = 3
LEAD_CAP_UM        = 6.6
CMIM_FF_PER_UM2    = 1.5

# ---------------------------------------------------------------- switch
SWITCH_W_UM   = 5.5
SWITCH_L_UM   = 0.13
SWITCH_FINGER = 2
DIFFUSION_UM  = 0.34

# ---------------------------------------------------------------- wire loads
TAP_WIRE_FF = 0.3
SUM_WIRE_FF = 3.0
BOT_WIRE_FF = 1.0


@dataclass
class Network:
    """Parallel counts of the rppd unit, one entry for each series element."""
    unit_ohm: float
    rin: list
    segments: list
    upper: list
    cm: list


# ---------------------------------------------------------------- arithmetic
def unit_ohm(width=UNIT_W_UM, length=UNIT_L_UM):
    """Typical resistance of one rppd unit with its two contact heads."""
    return SHEET_OHM * length / (width + WIDTH_GROWTH_UM) + 2 * HEAD_OHM_UM / width


def law(code):
    return GAIN_LOW * (GAIN_HIGH / GAIN_LOW) ** (code / (CODES - 1))


def chain(counts):
    """Resistance of a series chain in units, each element a parallel group."""
    for count in counts:
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"parallel count {count!r} is not a positive integer")
    return sum(1.0 / count for count in counts)


def validate(network):
    if not network.unit_ohm > 0:
        raise ValueError(f"unit resistance {network.unit_ohm!r} is not positive")
    if len(network.segments) != CODES - 1:
        raise ValueError(f"{len(network.segments)} segments for {CODES} codes")
    for name in ("rin", "segments", "upper", "cm"):
        counts = getattr(network, name)
        if not counts:
            raise ValueError(f"section {name} is empty")
        chain(counts)


def tap_positions(segments):
    """Resistance below each tap in units, code 31 at the string bottom."""
    positions = [0.0] * CODES
    for code in range(CODES - 2, -1, -1):
        positions[code] = positions[code + 1] + 1.0 / segments[code]
    return positions


def gains(network, r2_half=R2_HALF_OHM):
    """G(k) = R_above / (Rin + R2/2 + R_below) for every code."""
    validate(network)
    below = tap_positions(network.segments)
    string = below[0] + chain(network.upper)
    denominator = chain(network.rin) + r2_half / network.unit_ohm
    return [(string - below[code]) / (denominator + below[code]) for code in range(CODES)]


def figures(network, r2_half=R2_HALF_OHM):
    """Largest law error and largest code step, both in percent."""
    gain = gains(network, r2_half)
    law_error = max(abs(gain[code] / law(code) - 1) for code in range(CODES)) * 100
    step_max = max(gain[code + 1] / gain[code] - 1 for code in range(CODES - 1)) * 100
    return law_error, step_max


def check(network):
    """Raise unless the network meets the law and step limits at 27 C."""
    law_error, step_max = figures(network)
    if law_error > LAW_LIMIT_PCT:
        raise ValueError(f"law error {law_error:.3f} % exceeds {LAW_LIMIT_PCT} %")
    if step_max > STEP_LIMIT_PCT:
        raise ValueError(f"code step {step_max:.3f} % exceeds {STEP_LIMIT_PCT} %")
    gain = gains(network)
    if any(high <= low for low, high in zip(gain, gain[1:])):
        raise ValueError("gain does not rise with the code")
    return law_error, step_max


# ---------------------------------------------------------------- choices
def choose_segments(denominator, string):
    """Sigma-delta choice of each segment's parallel count.

    Walking up from the string bottom, every tap takes the count that puts
    its gain nearest the law without a step above the guard, so the
    rounding of one segment is paid back by the next.
    """
    def gain(below):
        return (string - below) / (denominator + below)

    segments = [0] * (CODES - 1)
    position = 0.0
    for code in range(CODES - 2, -1, -1):
        best = None
        for count in range(1, 400):
            trial = position + 1.0 / count
            if (gain(position) / gain(trial) - 1) * 100 > STEP_GUARD_PCT:
                continue
            error = abs(gain(trial) / law(code) - 1)
            if best is None or error < best[0]:
                best = (error, count)
        if best is None:
            raise ValueError(f"no parallel count keeps the step at code {code}")
        segments[code] = best[1]
        position += 1.0 / best[1]
    return segments


def choose_series(target, parallel, tolerance):
    """Series groups of one parallel count, then the fewest trim units within tolerance."""
    series = int(target * parallel)
    rest = target - series / parallel
    options = [(abs(rest), 0, [])]
    for first in range(1, TRIM_MAX_COUNT + 1):
        options.append((abs(rest - 1.0 / first), first, [first]))
        for second in range(first, TRIM_MAX_COUNT + 1):
            options.append((abs(rest - 1.0 / first - 1.0 / second), first + second, [first, second]))
    close = [option for option in options if option[0] <= tolerance]
    trims = min(close, key=lambda option: option[1]) if close else min(options)
    return [parallel] * series + trims[2]


def design():
    unit = unit_ohm()
    rin = [RIN_PARALLEL] * RIN_SERIES
    denominator = chain(rin) + R2_HALF_OHM / unit
    string = GAIN_HIGH * denominator
    segments = choose_segments(denominator, string)
    top_tap = tap_positions(segments)[0]
    upper = choose_series(string - top_tap, UPPER_PARALLEL, TRIM_TOLERANCE_OHM / unit)
    cm_series = round(CM_TARGET_OHM / unit * CM_PARALLEL)
    cm = [CM_PARALLEL] * cm_series
    network = Network(unit, rin, segments, upper, cm)
    check(network)
    return network


# ---------------------------------------------------------------- netlist
def units(counts):
    return sum(counts)


def body_area_um2(network):
    total = sum(units(getattr(network, name)) for name in ("rin", "segments", "upper", "cm"))
    return 2 * total * UNIT_W_UM * UNIT_L_UM


def resistor(name, node_a, node_b, count, note=""):
    size = f"w={UNIT_W_UM}u  l={UNIT_L_UM}u  b=0  m={count}"
    line = f"{name:<14} {node_a:<10} {node_b:<10} avss  rppd  {size}"
    return f"{line:<76}   ; {note}" if note else line


def string_chain(prefix, node_a, node_b, counts, note):
    lines = []
    nodes = [node_a] + [f"{prefix}_{index}" for index in range(1, len(counts))] + [node_b]
    for index, count in enumerate(counts):
        lines.append(resistor(f"xr{prefix}_{index}", nodes[index], nodes[index + 1], count,
                              note if index == 0 else ""))
    return lines


def switch_geometry():
    finger = SWITCH_W_UM / SWITCH_FINGER
    drain_area = finger * DIFFUSION_UM
    drain_perimeter = 2 * (finger + DIFFUSION_UM)
    source_area = SWITCH_W_UM * DIFFUSION_UM
    source_perimeter = SWITCH_FINGER * 2 * (finger + DIFFUSION_UM)
    return (f"w={SWITCH_W_UM}u  l={SWITCH_L_UM}u  ng={SWITCH_FINGER}  "
            f"as={source_area:.4g}p  ad={drain_area:.4g}p  "
            f"ps={source_perimeter:.4g}u  pd={drain_perimeter:.4g}u")


def side(network, letter, inp, out, summing):
    positions = tap_positions(network.segments)
    lines = []
    ohm = network.unit_ohm

    def tap(code):
        return f"bot_{letter}" if code == CODES - 1 else f"tap_{letter}_{code}"

    lines += [rule(f"{letter} side input resistor"),
              *string_chain(f"in_{letter}", inp, f"bot_{letter}", network.rin,
                            f"{chain(network.rin) * ohm:.1f} ohm, {units(network.rin)} units"),
              ""]

    lines.append(rule(f"{letter} side tapped string, segment k joins tap k+1 to tap k"))
    for code in range(CODES - 2, -1, -1):
        count = network.segments[code]
        note = f"{ohm / count:5.2f} ohm, tap {code} at {positions[code] * ohm:6.1f} ohm"
        lines.append(resistor(f"xrs_{letter}_{code}", tap(code + 1), tap(code), count, note))
    lines.append("")

    lines += [rule(f"{letter} side upper string"),
              *string_chain(f"up_{letter}", tap(0), out, network.upper,
                            f"{chain(network.upper) * ohm:.1f} ohm, {units(network.upper)} units"),
              ""]

    lines.append(rule(f"{letter} side tap switches"))
    geometry = switch_geometry()
    for code in range(CODES):
        line = f"xm_{letter}_{code:<6} {summing:<6} sel_{code:<3} {tap(code):<9} avss  sg13_lv_nmos  {geometry}"
        note = "Ron 410 ohm at ss 1.08 V -20 C, sum node on the shared drain"
        lines.append(f"{line}   ; {note}" if code == 0 else line)
    lines.append("")

    lines += [rule(f"{letter} side input common-mode resistor"),
              *string_chain(f"cm_{letter}", inp, "avss", network.cm,
                            f"{chain(network.cm) * ohm:.1f} ohm, {units(network.cm)} units"),
              ""]
    return lines


def rule(title):
    return f"* {'-' * 64} {title}"


def netlist(network=None):
    network = network or design()
    validate(network)
    law_error, step_max = figures(network)
    selects = " ".join(f"sel_{code}" for code in range(CODES))
    lead = LEAD_CAP_UM
    lines = [
        "* " + "=" * 76,
        "* witsense_fbnet.spice  --  generated by python3 -m witsense.fbnet_netlist",
        "* " + "=" * 76,
        "",
        f"* rppd unit        w {UNIT_W_UM} um, l {UNIT_L_UM} um, b 0, {network.unit_ohm:.1f} ohm typical",
        f"* gain law error   {law_error:.3f} % at 27 C with R2/2 = {R2_HALF_OHM:g} ohm",
        f"* largest step     {step_max:.3f} %",
        f"* units            {body_area_um2(network) / (UNIT_W_UM * UNIT_L_UM):.0f} in both sides",
        f"* body area        {body_area_um2(network):.0f} um2 in both sides",
        "",
        "* Every resistor is built from the one unit above, so the contact heads take",
        "* the same share of every section. m on rppd stands for that many units in",
        "* parallel, and the model scales their mismatch by 1/sqrt(m).",
        "",
        f".subckt witsense_fbnet inp inn outp outn sum_p sum_n {selects} avss",
        "",
    ]
    lines += side(network, "p", "inp", "outn", "sum_p")
    lines += side(network, "n", "inn", "outp", "sum_n")

    lines += [rule("lead capacitors"),
              f"xc_lead_p  outn  sum_p  cap_cmim  w={lead}u  l={lead}u"
              f"   ; {CMIM_FF_PER_UM2 * lead ** 2:.0f} fF, zero near the loop crossover",
              f"xc_lead_n  outp  sum_n  cap_cmim  w={lead}u  l={lead}u",
              ""]

    lines.append(rule("wire load estimates"))
    for letter in ("p", "n"):
        lines.append(f"cw_sum_{letter}      sum_{letter}      avss  {SUM_WIRE_FF:g}f"
                     "     ; estimate, 32 switch drains and the OTA gate")
        lines.append(f"cw_bot_{letter}      bot_{letter}      avss  {BOT_WIRE_FF:g}f"
                     "     ; estimate, input resistor to string")
        for code in range(CODES - 1):
            note = "     ; estimate, tap to switch source" if code == 0 else ""
            lines.append(f"cw_tap_{letter}_{code:<4} tap_{letter}_{code:<4} avss  {TAP_WIRE_FF:g}f{note}")
    lines += ["", ".ends witsense_fbnet", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args()
    network = design()
    args.out.write_text(netlist(network))
    law_error, step_max = figures(network)
    print(f"{args.out}: law error {law_error:.3f} %, largest step {step_max:.3f} %")


if __name__ == "__main__":
    main()
