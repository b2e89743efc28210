# ============================================================================
# model.py  --  behavioural model of the Witsense macro
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from . import measure

# ============================================================================
# trim codes
# ============================================================================

GAIN_LOW, GAIN_HIGH = 3.5, 5.8
GAIN_CODES          = 32
OFFSET_CODES        = 64
OFFSET_ZERO         = (OFFSET_CODES - 1) / 2       # offset binary, 31.5 is no correction
DAC_BITS            = 6


def _code(value, codes, name):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < codes:
        raise ValueError(f"{name} {value!r} is not a whole number from 0 to {codes - 1}")
    return value


def nominal_gain(code):
    """The ladder's law, G(k) = 3.5 (5.8/3.5)^(k/31)."""
    _code(code, GAIN_CODES, "gain code")
    return GAIN_LOW * (GAIN_HIGH / GAIN_LOW) ** (code / (GAIN_CODES - 1))


def tap_select(code):
    """One-hot tap selects as an integer, bit k set for gain code k."""
    return 1 << _code(code, GAIN_CODES, "gain code")


def dac_drive(code):
    """(dac, dac_b) bit drives of the offset DAC for an offset code."""
    _code(code, OFFSET_CODES, "offset code")
    return code, code ^ ((1 << DAC_BITS) - 1)


def offset_steps(code):
    """Signed DAC steps from zero correction, -31.5 at code 0 and +31.5 at code 63."""
    return _code(code, OFFSET_CODES, "offset code") - OFFSET_ZERO


# ============================================================================
# coupling
# ============================================================================

L1_NH, L2_NH, K_NOMINAL = 0.50, 14.4, 0.67
R2_OHM, R2_TC1, R2_TNOM = 20.0, 3.9e-3, 27.0
TARGET                  = 8.0                  # mV per mA/ns


def mutual_nh(kcoup, l1=L1_NH, l2=L2_NH):
    """M = K sqrt(L1 L2), in nH."""
    return kcoup * math.sqrt(l1 * l2)


def sensitivity(gain, kcoup, l1=L1_NH, l2=L2_NH):
    """G M in mV per mA/ns: 1 nH carries 1 mV at 1 mA/ns."""
    return gain * mutual_nh(kcoup, l1, l2)


def inverse_sensitivity(gain, kcoup, l1=L1_NH, l2=L2_NH):
    """1/(G K sqrt(L1 L2)), in mA/ns per mV."""
    return 1.0 / sensitivity(gain, kcoup, l1, l2)


def spiral_ohm(temp):
    """Spiral resistance R2 at temp (C), copper tempco."""
    return R2_OHM * (1.0 + R2_TC1 * (temp - R2_TNOM))


# ============================================================================
# feedback network
# ============================================================================

@dataclass(frozen=True)
class Network:
    """One side of witsense_fbnet: resistances in Ohm by gain code, capacitances in F.

    The selected tap joins R_above and R_below, and its switch joins the tap to the
    sum node, where the OTA gate, the lead capacitor and every switch drain sit.
    """

    above:  tuple           # output to tap, R_above(k)
    below:  tuple           # tap to spiral terminal, Rin + R_below(k)
    common: float           # input common-mode resistor to avss
    lead:   float = 0.0     # lead capacitor, output to sum node
    tap:    float = 0.0     # tap to ground, the string's share
    node:   float = 0.0     # sum node to ground, network side
    switch: float = 1e-3    # on-resistance of the tap switch

    def __post_init__(self):
        if len(self.above) != GAIN_CODES or len(self.below) != GAIN_CODES:
            raise ValueError(f"a network needs {GAIN_CODES} codes, got {len(self.above)} and {len(self.below)}")
        values = [*self.above, *self.below, self.common]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError("every resistance of the network must be positive and finite")
        if not (self.lead >= 0 and self.tap >= 0 and self.node >= 0):
            raise ValueError("network capacitances must not be negative")
        if not (math.isfinite(self.switch) and self.switch > 0):
            raise ValueError(f"switch resistance {self.switch!r} must be positive")


def gain_law(network, code, r2):
    """G(k) = R_above / (Rin + R2/2 + R_below)."""
    _code(code, GAIN_CODES, "gain code")
    return network.above[code] / (network.below[code] + r2 / 2)


def sum_node(above, below, network, gate=0.0):
    """(P_o, P_s, det) as polynomials in s for one half circuit.

    With the tap t and the sum node x as unknowns, and below holding the source's
    share too, the sum node is v_x = (P_o v_out + P_s v_source) / det.
    """
    above, below, switch = 1.0 / above, 1.0 / below, 1.0 / network.switch
    tap = np.array([network.tap, above + below + switch])
    node = np.array([network.lead + network.node + gate, switch])
    det = np.polysub(np.polymul(tap, node), [switch ** 2])
    from_output = np.polyadd(np.polymul(tap, [network.lead, 0.0]), [switch * above])
    return from_output, np.array([switch * below]), det


def spiral_division(r2, common):
    """Share of the spiral's voltage left across its terminals by the two common-mode resistors."""
    return 2 * common / (2 * common + r2)


def source_ohm(r2, common):
    """Source resistance that each side sees, half of R2 in parallel with 2 Rcm."""
    return r2 * 2 * common / (r2 + 2 * common) / 2


# ============================================================================
# OTA
# ============================================================================

@dataclass(frozen=True)
class Ota:
    """Open-loop OTA with its input, offset and noise, from block runs.

    The gain A(s) = N(s)/D(s) is a rational fit with D(0) = 1. Its dominant pole
    times A0 is the gain-bandwidth product gm1/(2 pi Cc), the nulling resistor gives
    the left-half-plane zero, and the second stage and folding nodes the rest.
    """

    numerator:   tuple             # N(s), highest power first
    denominator: tuple             # D(s), highest power first, D(0) = 1
    input_cap:   float             # gate capacitance of one input, F
    offset_v:    float = 0.0       # input-referred offset at offset code 31.5
    dac_step_v:  float = 0.0       # input-referred offset per DAC code, signed
    noise:       tuple = ()        # (frequencies, V/sqrt(Hz) at the differential input)

    def __post_init__(self):
        if not math.isclose(self.denominator[-1], 1.0):
            raise ValueError("D(0) of the OTA must be 1")
        if not (self.dc_gain > 1 and self.input_cap >= 0):
            raise ValueError(f"OTA parameters out of range: A0 {self.dc_gain}, input {self.input_cap} F")
        if any(root.real >= 0 for root in np.roots(self.denominator)):
            raise ValueError("the OTA has a pole in the right half plane")

    @property
    def dc_gain(self):
        return float(self.numerator[-1])

    def poles_hz(self):
        return sorted(-np.roots(self.denominator) / (2 * math.pi), key=abs)

    def zeros_hz(self):
        return sorted(-np.roots(self.numerator) / (2 * math.pi), key=abs)

    @property
    def first_hz(self):
        return float(abs(self.poles_hz()[0]))

    @property
    def gbw_hz(self):
        return self.dc_gain * self.first_hz

    def gain(self, freq):
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        return np.polyval(self.numerator, s) / np.polyval(self.denominator, s)

    def noise_density(self, freq):
        if not self.noise:
            raise ValueError("the OTA has no noise density")
        frequencies, density = self.noise
        return np.interp(freq, frequencies, density)


# ============================================================================
# closed loop
# ============================================================================

BOLTZMANN = 1.380649e-23
NOISE_BAND = (1e6, 1e8)
GRID = np.logspace(4, 10, 601)


@dataclass(frozen=True)
class Macro:
    """The macro at one process, supply and temperature, with the coupling K."""

    network: Network
    ota:     Ota
    temp:    float
    kcoup:   float = K_NOMINAL

    @property
    def r2(self):
        return spiral_ohm(self.temp)

    def network_terms(self, code):
        """(P_o, P_s, det) of one half circuit, the OTA gate included; see sum_node."""
        network = self.network
        below = network.below[_code(code, GAIN_CODES, "gain code")] + source_ohm(self.r2, network.common)
        return sum_node(network.above[code], below, network, self.ota.input_cap)

    def closed_loop(self, code):
        """H(s) = -N P_s / (D det + N P_o), spiral terminal to output, with A = N/D."""
        from_output, from_source, det = self.network_terms(code)
        ota = self.ota
        denominator = np.polyadd(np.polymul(ota.denominator, det), np.polymul(ota.numerator, from_output))
        return -np.polymul(ota.numerator, from_source), denominator

    def response(self, code, freq):
        numerator, denominator = self.closed_loop(code)
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        return np.polyval(numerator, s) / np.polyval(denominator, s)

    def loop_gain(self, code, freq):
        """T(s) = A(s) P_o / det."""
        from_output, _, det = self.network_terms(code)
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        return self.ota.gain(freq) * np.polyval(from_output, s) / np.polyval(det, s)

    def dc_loop_gain(self, code):
        return float(abs(self.loop_gain(code, [0.0])[0]))

    def phase_margin_deg(self, code):
        return measure.phase_margin(GRID, self.loop_gain(code, GRID))[1]

    def crossover_hz(self, code):
        return measure.phase_margin(GRID, self.loop_gain(code, GRID))[0]

    def poles_hz(self, code):
        """Closed-loop poles as complex frequencies in Hz, slowest first."""
        roots = np.roots(self.closed_loop(code)[1]) / (2 * math.pi)
        return sorted(roots, key=abs)

    def bandwidth_hz(self, code):
        return measure.bandwidth(GRID, self.response(code, GRID))

    def lag_s(self, code):
        """(a1, a2, a3) of H(0)/H(s) = 1 + a1 s + a2 s^2 + a3 s^3 + ..., in s, s^2 and s^3."""
        numerator, denominator = self.closed_loop(code)
        series = _series(denominator[::-1] / denominator[-1], numerator[::-1] / numerator[-1], 4)
        return tuple(float(value) for value in series[1:])

    # ---------------------------------------------------------------- gain and sensitivity
    def gain(self, code):
        """DC gain from the spiral's induced voltage to the differential output."""
        return spiral_division(self.r2, self.network.common) * abs(self.response(code, [0.0])[0])

    def sensitivity(self, code):
        """mV per mA/ns at the output."""
        return sensitivity(self.gain(code), self.kcoup)

    # ---------------------------------------------------------------- offset
    def noise_gain(self, code):
        return 1.0 + gain_law(self.network, code, self.r2)

    def offset_mv(self, gain_code, offset_code, series_mv=0.0):
        """Output offset: OTA offset and DAC through the noise gain, a spiral source through the gain."""
        ota = self.ota
        inside = ota.offset_v + ota.dac_step_v * offset_steps(offset_code)
        return self.noise_gain(gain_code) * inside * 1e3 + self.gain(gain_code) * series_mv

    def dac_step_mv(self, gain_code):
        """Output offset per offset code, signed."""
        return self.noise_gain(gain_code) * self.ota.dac_step_v * 1e3

    # ---------------------------------------------------------------- noise
    def noise_density(self, code, freq):
        """Input-referred noise in mA/ns per sqrt(Hz).

        Referred to the spiral's voltage, the spiral and both input sections add
        4kTR, both feedback sections 4kTR/G^2, and the OTA and both tap switches,
        which carry no signal current, their noise at the gate times (1 + G)/G.
        The common-mode resistors are left out.
        """
        network, r2 = self.network, self.r2
        gain = gain_law(network, code, r2)
        thermal = 4 * BOLTZMANN * (self.temp + 273.15)
        resistors = thermal * (r2 + 2 * network.below[code] + 2 * network.above[code] / gain ** 2)
        at_gate = self.ota.noise_density(freq) ** 2 + thermal * 2 * network.switch
        volts = np.sqrt(resistors + at_gate * ((1 + gain) / gain) ** 2) / spiral_division(r2, network.common)
        return volts * 1e3 / mutual_nh(self.kcoup)

    def input_noise(self, code, band=NOISE_BAND):
        """Integrated input noise in mA/ns rms."""
        freq = np.logspace(math.log10(band[0]), math.log10(band[1]), 201)
        return measure.integrated_noise(freq, self.noise_density(code, freq), *band)


def _series(top, bottom, terms):
    """First terms of the power series of top/bottom, both given lowest power first."""
    top = np.concatenate([top, np.zeros(terms)])
    bottom = np.concatenate([bottom, np.zeros(terms)])
    series = np.zeros(terms)
    for index in range(terms):
        series[index] = (top[index] - sum(series[j] * bottom[index - j] for j in range(index))) / bottom[0]
    return series


# ============================================================================
# rejection
# ============================================================================

def common_mode_rejection_db(imbalance):
    """Spiral common mode against di/dt for a gain imbalance between the sides.

    Common mode v reaches the output as G d v and the spiral voltage as G v, so the
    rejection as equivalent di/dt is 1/d.
    """
    if not imbalance > 0:
        raise ValueError(f"imbalance {imbalance!r} must be positive")
    return 20 * math.log10(1.0 / imbalance)


def supply_rejection_db(coupling, gain):
    """Supply against di/dt for an input-referred supply coupling (V/V).

    A mismatched OTA turns a supply change v into an input offset c v, which reaches
    the output through the noise gain 1 + G against the signal's G.
    """
    if not coupling > 0 or not gain > 0:
        raise ValueError(f"coupling {coupling!r} and gain {gain!r} must be positive")
    return 20 * math.log10(gain / (coupling * (1 + gain)))


# ============================================================================
# rail reconstruction
# ============================================================================

def rebuild_rail(time, output, sensitivity, lag):
    """Rail current change in mA from the output in V.

    di/dt = H(0)/H(s) applied to vout / S, cut after s^3, so the current is
    (integral of vout + a1 vout + a2 dvout/dt + a3 d2vout/dt2) / S with time in ns.
    Further terms of the series pick up the loop's unmodelled high-frequency
    behaviour and make the estimate worse.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float) * 1e3         # mV
    if time.ndim != 1 or time.shape != output.shape or time.size < 3:
        raise ValueError("time and output must be equal one-dimensional records of 3 points or more")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not sensitivity > 0:
        raise ValueError(f"sensitivity {sensitivity!r} must be positive")
    if len(lag) != 3:
        raise ValueError(f"the lag needs a1, a2 and a3, got {len(lag)} terms")
    ns = time * 1e9
    integral = np.concatenate([[0.0], np.cumsum(np.diff(ns) * (output[1:] + output[:-1]) / 2)])
    slope = np.gradient(output, ns)
    curvature = np.gradient(slope, ns)
    first, second, third = lag[0] * 1e9, lag[1] * 1e18, lag[2] * 1e27
    return (integral + first * output + second * slope + third * curvature) / sensitivity


# ============================================================================
# records
# ============================================================================

def to_record(macro):
    """Plain dictionary of a macro's parameters, for JSON."""
    ota, network = macro.ota, macro.network
    return {"temp": macro.temp, "kcoup": macro.kcoup,
            "network": {"above": list(network.above), "below": list(network.below),
                        "common": network.common, "lead": network.lead, "tap": network.tap,
                        "node": network.node, "switch": network.switch},
            "ota": {"numerator": [float(value) for value in ota.numerator],
                    "denominator": [float(value) for value in ota.denominator],
                    "input_cap": ota.input_cap, "offset_v": float(ota.offset_v),
                    "dac_step_v": float(ota.dac_step_v),
                    "noise": [[float(value) for value in column] for column in ota.noise]}}


def from_record(record):
    network = record["network"]
    ota = record["ota"]
    return Macro(Network(tuple(network["above"]), tuple(network["below"]), network["common"],
                         network["lead"], network["tap"], network["node"], network["switch"]),
                 Ota(tuple(ota["numerator"]), tuple(ota["denominator"]), ota["input_cap"],
                     ota["offset_v"], ota["dac_step_v"], tuple(tuple(column) for column in ota["noise"])),
                 record["temp"], record["kcoup"])
