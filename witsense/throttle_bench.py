# ============================================================================
# throttle_bench.py  --  throttle model from block runs, and its loop bench
# ============================================================================
"""Run as: python3 -m witsense.throttle_bench {blocks,loop} [--corner CORNER] [--folder FOLDER]

Under sign-off the header and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST
and the runs go to $SIGNOFF_DIR. Otherwise the kit's header of the corner and the
schematics under circuit/ are simulated.
"""

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice, throttle_model, throttle_trim
from .model_bench import BlockRuns, printed
from .spice import ROOT

LAW_DECK  = ROOT / "bench" / "throttle_law.sp"
STEP_DECK = ROOT / "bench" / "throttle_step.sp"
LOOP_DECK = ROOT / "bench" / "throttle_loop.sp"

PATH_CELLS  = ("witsense_bias", "witsense_thr_ref", "witsense_squarer", "witsense_comparator")
MACRO_CELLS = ("witsense_bias", "witsense_ota", "witsense_cmfb", "witsense_core", "witsense_fbnet",
               "witsense_offset_dac", "witsense_thr_ref", "witsense_squarer", "witsense_comparator")
STDCELLS    = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LOOP_CODE    = 8              # the harness's code, and the loop bench's
LAW_SPAN     = 0.3            # V of output difference the law must cover
LAW_FIT      = 0.01           # largest misfit of the even law, share of its top level
TAU_AGREE    = 0.05           # rise and fall time constants agree within this share
TOP_MARGIN   = 1.25           # ramp top over the replica's assert threshold, as output
MAX_DELAY    = 400e-9         # s, the longest comparator delay searched for
LOGIC_HIGH   = 0.9            # share of vdd for a valid high, and 1 - it for a low


class ThrottleError(RuntimeError):
    pass


# ============================================================================
# law
# ============================================================================

def fit_law(output, squarer_input, level, span=LAW_SPAN):
    """(law, pedestal in V) from a DC sweep of the output difference.

    The attenuation is the slope of the squarer's input against the output, and
    the level is fitted as pedestal + gain x^2 + gain bend x^4.
    """
    output = np.asarray(output, dtype=float)
    squarer_input = np.asarray(squarer_input, dtype=float)
    level = np.asarray(level, dtype=float)
    if not (output.ndim == 1 and output.shape == squarer_input.shape == level.shape and output.size >= 21):
        raise ThrottleError("the law needs three equal records of 21 points or more")
    if not (np.isfinite(output).all() and np.isfinite(squarer_input).all() and np.isfinite(level).all()):
        raise ThrottleError("the law's record holds a value that is not finite")
    if output.min() > -span + 1e-6 or output.max() < span - 1e-6:
        raise ThrottleError(f"the law's sweep covers {output.min():g} to {output.max():g} V, not +-{span:g} V")

    attenuation = float(np.polyfit(output, squarer_input, 1)[0])
    if not attenuation > 0:
        raise ThrottleError(f"the squarer's input falls with the output (slope {attenuation:g})")
    columns = np.array([np.ones_like(squarer_input), squarer_input ** 2, squarer_input ** 4]).T
    pedestal, gain, quartic = np.linalg.lstsq(columns, level, rcond=None)[0]
    if not gain > 0:
        raise ThrottleError(f"the squarer's level does not rise with its input (gain {gain:g})")
    misfit = float(np.max(np.abs(columns @ (pedestal, gain, quartic) - level)))
    if misfit > LAW_FIT * float(np.max(np.abs(level))):
        raise ThrottleError(f"the squarer's level is {misfit:g} V off an even law")
    return throttle_model.Law(attenuation, float(gain), float(quartic / gain)), float(pedestal)


def square_deviation_pct(output, level, law, pedestal, span=LAW_SPAN):
    """Largest departure of the measured level from gain x^2, either polarity, from span/3 out."""
    output, level = np.asarray(output, dtype=float), np.asarray(level, dtype=float)
    outer = np.abs(output) >= span / 3
    if np.count_nonzero(outer & (output > 0)) < 2 or np.count_nonzero(outer & (output < 0)) < 2:
        raise ThrottleError("the law's record lacks points beyond a third of its span on both sides")
    square = law.gain * (law.attenuation * output[outer]) ** 2
    return float(np.max(np.abs((level[outer] - pedestal) / square - 1))) * 100


# ============================================================================
# replica
# ============================================================================

REPLICA_NAMES = ("code", "rep_assert", "rep_release", "comp_assert", "comp_release")


def replica_levels(log, vdd):
    """(assert, release) replica levels in V by code from a throttle_law log."""
    found = printed(log, REPLICA_NAMES)
    codes = throttle_model.CODES
    for name in REPLICA_NAMES:
        if len(found[name]) != codes:
            raise ThrottleError(f"throttle_law printed {name} {len(found[name])} times, not {codes}")
    if found["code"] != list(range(codes)):
        raise ThrottleError("throttle_law printed its codes out of order")
    for code, (low, high) in enumerate(zip(found["comp_assert"], found["comp_release"])):
        if not (low < (1 - LOGIC_HIGH) * vdd and high > LOGIC_HIGH * vdd):
            raise ThrottleError(f"code {code}: the comparator read {low:.3g} V quiet and {high:.3g} V at "
                                "300 mV, so the ladder was not at its assert and release currents")
    return tuple(found["rep_assert"]), tuple(found["rep_release"])


# ============================================================================
# waveforms
# ============================================================================

def crossings(time, value, level):
    """[(time, +1 rising or -1 falling)] where value crosses level, interpolated."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ThrottleError("a crossing needs equal records of 2 points or more")
    if np.any(np.diff(time) <= 0):
        raise ThrottleError("time must increase")
    above = value > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = (level - value[index]) / (value[index + 1] - value[index])
        found.append((float(time[index] + share * (time[index + 1] - time[index])), 1 if above[index + 1] else -1))
    return found


def high_time(time, value, level, start):
    """Total time from start to the record's end during which value lies above level."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    edges = [(at, sense) for at, sense in crossings(time, value, level) if at > start]
    if not time[0] <= start < time[-1]:
        raise ThrottleError(f"the record does not span {start * 1e9:.1f} ns")
    high, since = 0.0, start if np.interp(start, time, value) > level else None
    for at, sense in edges:
        if sense > 0:
            since = at
        elif since is not None:
            high, since = high + at - since, None
    if since is not None:
        high += time[-1] - since
    return high


def time_constant(time, value, window, low=10e-9, high=10e-6):
    """tau of value = A + B exp(-(t - start)/tau) over window, by least squares."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    keep = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(keep) < 20:
        raise ThrottleError(f"too few points from {window[0]:g} to {window[1]:g} s for a time constant")
    elapsed, value = time[keep] - window[0], value[keep]

    def misfit(tau):
        columns = np.array([np.ones_like(elapsed), np.exp(-elapsed / tau)]).T
        solution = np.linalg.lstsq(columns, value, rcond=None)[0]
        return float(np.sum((columns @ solution - value) ** 2)), solution

    # a coarse scan on a log axis, then golden sections about its best point
    taus = np.geomspace(low, high, 121)
    best = int(np.argmin([misfit(tau)[0] for tau in taus]))
    left, right = taus[max(best - 1, 0)], taus[min(best + 1, taus.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = right - ratio * (right - left), left + ratio * (right - left)
        if misfit(first)[0] < misfit(second)[0]:
            right = second
        else:
            left = first
    tau = (left + right) / 2
    if not low * 1.01 < tau < high * 0.99:
        raise ThrottleError(f"the time constant runs to the end of its search ({tau:g} s)")
    error, (_, swing) = misfit(tau)
    if math.sqrt(error / elapsed.size) > 0.01 * abs(swing):
        raise ThrottleError(f"the record from {window[0]:g} s is no single exponential")
    return tau


def crossing_before(time, value, at, level, direction, span):
    """Last time within span before at where value crosses level in direction, or None.

    Value must be past the level at at itself.
    """
    keep = (time > at - span) & (time <= at)
    times, past = time[keep], direction * (value[keep] - level) > 0
    if times.size < 2 or not past[-1]:
        return None
    entries = np.flatnonzero(~past[:-1] & past[1:])
    if not entries.size:
        return None
    index = entries[-1]
    first, second = value[keep][index], value[keep][index + 1]
    return float(times[index] + (level - first) / (second - first) * (times[index + 1] - times[index]))


def comparator_trip(time, value, trips, direction, span=MAX_DELAY):
    """(static level, delay) from two trips of one direction at different slopes.

    Throttle follows the filtered level's crossing of the static level after the
    delay, so the static level is the one whose crossings lie equally far before
    both trips.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(trips) != 2:
        raise ThrottleError(f"two trips are needed, got {len(trips)}")

    def gap(level):
        found = [crossing_before(time, value, trip, level, direction, span) for trip in trips]
        return None if None in found else (trips[0] - found[0]) - (trips[1] - found[1])

    # From the nearer trip level, where one delay is zero, the trip with the gentler
    # slope gains delay faster as the level moves back, so the gap changes sign.
    at = [direction * float(np.interp(trip, time, value)) for trip in trips]
    back = [direction * float(np.interp(trip - span, time, value)) for trip in trips]
    levels = direction * np.linspace(min(at), max(back), 401)[1:]
    gaps = [gap(level) for level in levels]
    pairs = [index for index in range(len(levels) - 1)
             if gaps[index] is not None and gaps[index + 1] is not None and gaps[index] * gaps[index + 1] <= 0]
    if not pairs:
        raise ThrottleError("the trips' slopes are too close to part the static level from the delay")

    near, far = levels[pairs[0]], levels[pairs[0] + 1]
    near_gap = gaps[pairs[0]]
    for _ in range(50):
        middle = (near + far) / 2
        middle_gap = gap(middle)
        if middle_gap is None:
            raise ThrottleError("a trip lost its crossing while its static level was searched")
        if near_gap * middle_gap <= 0:
            far = middle
        else:
            near, near_gap = middle, middle_gap
    level = (near + far) / 2
    return float(level), trips[0] - crossing_before(time, value, trips[0], level, direction, span)


# ============================================================================
# step run
# ============================================================================

@dataclass(frozen=True)
class StepTimes:
    """Segments of bench/throttle_step.sp, in s."""

    quiet:  float = 20e-9
    edge:   float = 1e-9
    hold:   float = 800e-9
    ramp:   float = 8e-6
    settle: float = 400e-9
    start:  float = 5e-9        # left out of each time-constant fit after its step

    def params(self):
        return {name: f"{getattr(self, name):g}" for name in ("quiet", "edge", "hold", "ramp", "settle")}

    @property
    def segments(self):
        """(start, end) of the step up, step down, ramp up and ramp down with its settling."""
        up = self.quiet
        down = up + self.hold
        rising = down + self.hold
        falling = rising + self.ramp
        return (up, down), (down, rising), (rising, falling), (falling, falling + self.ramp + self.settle)


@dataclass(frozen=True)
class StepResult:
    tau_rise:      float
    tau_fall:      float
    assert_level:  float
    assert_delay:  float
    release_level: float
    release_delay: float

    @property
    def tau(self):
        return (self.tau_rise + self.tau_fall) / 2


def step_result(time, level, throttle, ready, vdd, times=StepTimes()):
    """Time constant, static trip levels and delays from a throttle_step record."""
    if np.min(ready) < LOGIC_HIGH * vdd:
        raise ThrottleError(f"ready fell to {np.min(ready):.3g} V during the step run")
    edges = crossings(time, throttle, vdd / 2)
    expected = (1, -1, 1, -1)
    inside = [start < at <= end for (at, _), (start, end) in zip(edges, times.segments)]
    if len(edges) != 4 or tuple(sign for _, sign in edges) != expected or not all(inside):
        found = ", ".join(f"{'rise' if sign > 0 else 'fall'} at {at * 1e9:.1f} ns" for at, sign in edges)
        raise ThrottleError(f"throttle should rise and fall once in the steps and once in the ramps, "
                            f"but shows: {found or 'no edge'}")

    (up, down), (_, rising), _, _ = times.segments
    tau_rise = time_constant(time, level, (up + times.edge + times.start, down))
    tau_fall = time_constant(time, level, (down + times.edge + times.start, rising))
    if abs(tau_rise / tau_fall - 1) > TAU_AGREE:
        raise ThrottleError(f"the filter rises with {tau_rise * 1e9:.1f} ns and falls with {tau_fall * 1e9:.1f} ns")

    assert_level, assert_delay = comparator_trip(time, level, (edges[0][0], edges[2][0]), +1)
    release_level, release_delay = comparator_trip(time, level, (edges[1][0], edges[3][0]), -1)
    return StepResult(tau_rise, tau_fall, assert_level, assert_delay, release_level, release_delay)


# ============================================================================
# characterisation
# ============================================================================

def toggle_window(law, replica_assert, replica_release, sensitivity, ratio):
    """Full activity in mA/ns rms between the assert threshold and ratio x the release one.

    The geometric middle, from the replica's levels alone, leaves room for the
    comparator's offsets either way.
    """
    low = law.output(replica_assert) * 1e3 / sensitivity
    high = ratio * law.output(replica_release) * 1e3 / sensitivity
    if not low < high:
        raise ThrottleError(f"no full activity toggles the loop: the assert threshold {low:.3g} mA/ns "
                            f"is not below {ratio:g} x the release threshold, {high:.3g} mA/ns")
    return math.sqrt(low * high)


@dataclass(frozen=True)
class Blocks:
    """The throttle model from its block runs, with the figures that made it."""

    throttle:  throttle_model.Throttle
    full_ma:   float            # full activity that toggles the loop at the code
    pedestal:  float            # V
    deviation: float            # % from a square
    step:      StepResult


def characterise(runs, vdd, code=LOOP_CODE, ratio=throttle_model.HALF_ACTIVITY,
                 sensitivity=throttle_model.TARGET, times=StepTimes(), zero=throttle_trim.ZERO_MIDDLE):
    """The throttle model at one corner, from the law and step decks, at zero code zero."""
    folder, log = runs(LAW_DECK, "law", {"vdd": f"{vdd:g}", "thr_code": code, "zero_code": zero},
                       outputs=("law.txt",))
    output, squarer_input, level, _ = measure.read_wrdata(folder / "law.txt", 3)
    law, pedestal = fit_law(output, squarer_input, level)
    deviation = square_deviation_pct(output, level, law, pedestal)
    replica_assert, replica_release = replica_levels(log, vdd)

    full_ma = toggle_window(law, replica_assert[code], replica_release[code], sensitivity, ratio)
    full = full_ma * sensitivity * 1e-3
    top = TOP_MARGIN * law.output(replica_assert[code])
    params = {"vdd": f"{vdd:g}", "thr_code": code, "zero_code": zero,
              "full": f"{full:.6g}", "half": f"{full / ratio:.6g}",
              "top": f"{top:.6g}", **times.params()}
    folder, _ = runs(STEP_DECK, "step", params, outputs=("step.txt",))
    time, level, throttle, ready = measure.read_wrdata(folder / "step.txt", 3)
    step = step_result(time, level, throttle, ready, vdd, times)

    comparator = throttle_model.Comparator(step.assert_level - replica_assert[code],
                                           step.release_level - replica_release[code],
                                           step.assert_delay, step.release_delay)
    model = throttle_model.Throttle(law, step.tau, replica_assert, replica_release, comparator, sensitivity)
    return Blocks(model, full_ma, pedestal, deviation, step)


def block_figures(blocks, code=LOOP_CODE):
    throttle = blocks.throttle
    law, comparator = throttle.law, throttle.comparator
    worst_key, worst = throttle_model.worst_error(throttle.threshold_errors())
    figures = {"tau_ns": throttle.tau * 1e9,
               "tau_rise_ns": blocks.step.tau_rise * 1e9,
               "tau_fall_ns": blocks.step.tau_fall * 1e9,
               "attenuation": law.attenuation,
               "squarer_gain": law.gain,
               "law_bend": law.bend,
               "law_deviation_pct": blocks.deviation,
               "pedestal_uv": blocks.pedestal * 1e6,
               "offset_assert_uv": comparator.offset_assert * 1e6,
               "offset_release_uv": comparator.offset_release * 1e6,
               "delay_assert_ns": comparator.delay_assert * 1e9,
               "delay_release_ns": comparator.delay_release * 1e9}
    for shown in sorted({0, code, throttle_model.CODES - 1}):
        figures[f"assert_ma_code{shown}"] = throttle.assert_ma(shown)
        figures[f"release_ma_code{shown}"] = throttle.release_ma(shown)
        figures[f"assert_error_pct_code{shown}"] = throttle.threshold_errors()[shown, "assert"]
        figures[f"release_error_pct_code{shown}"] = throttle.threshold_errors()[shown, "release"]
    figures["worst_threshold_error_pct"] = abs(worst)
    figures["worst_threshold_code"] = worst_key[0]
    return figures


# ============================================================================
# loop
# ============================================================================

@dataclass(frozen=True)
class LoopStimulus:
    """The whole-circuit loop of bench/throttle_loop.sp; times in s."""

    start:       float = 5e-9
    half_period: float = 50e-9
    edge:        float = 0.3e-9
    logic_res:   float = 1e3
    logic_cap:   float = 1e-12
    max_step:    float = 0.25e-9
    margin:      float = 1.25       # run length over the model's first assert and period
    fit_gap:     float = 20e-9      # left out of the full level's fit after the start and before a trip

    @property
    def logic_delay(self):
        return self.logic_res * self.logic_cap

    def params(self, slew, stop, ratio=throttle_model.HALF_ACTIVITY):
        values = {"slew": slew, "ratio": ratio, "stop": stop, "start": self.start, "half_period": self.half_period,
                  "edge": self.edge, "logic_res": self.logic_res, "logic_cap": self.logic_cap,
                  "max_step": self.max_step}
        return {name: f"{value:.6g}" for name, value in values.items()}


@dataclass(frozen=True)
class LoopResult:
    period:     float           # s
    duty:       float           # share of the period with throttle high
    full_level: float           # V at the comparator, full activity, fitted before the first trip


def full_level(time, level, tau, window):
    """Level the filter heads for over window, from its rise out of quiet.

    The record is fitted as start e + full (1 - e), with e = exp(-(t - t0)/tau).
    """
    time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
    keep = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(keep) < 20:
        raise ThrottleError(f"too few points from {window[0]:g} to {window[1]:g} s for the full level")
    decay = np.exp(-(time[keep] - window[0]) / tau)
    columns = np.array([decay, 1 - decay]).T
    (_, full), *_ = np.linalg.lstsq(columns, level[keep], rcond=None)
    return float(full)


def loop_result(time, level, throttle, ready, vdd, tau, stimulus=LoopStimulus()):
    """Period, duty and full level of a throttle_loop record."""
    time = np.asarray(time, dtype=float)
    if np.min(np.asarray(ready)[time >= stimulus.start]) < LOGIC_HIGH * vdd:
        raise ThrottleError("ready fell during the loop run")
    edges = crossings(time, throttle, vdd / 2)
    if len(edges) < 3 or [sign for _, sign in edges[:3]] != [1, -1, 1]:
        found = ", ".join(f"{'rise' if sign > 0 else 'fall'} at {at * 1e9:.1f} ns" for at, sign in edges)
        raise ThrottleError(f"throttle should rise, fall and rise again, but shows: {found or 'no edge'}")
    (first, _), (release, _), (second, _) = edges[:3]
    window = (stimulus.start + stimulus.fit_gap, first - stimulus.fit_gap)
    return LoopResult(period=second - first, duty=(release - first) / (second - first),
                      full_level=full_level(time, level, tau, window))


def loop_figures(result, model, ideal):
    """Measured and modelled loop, the model's errors as magnitudes in %."""
    return {"period_ns": result.period * 1e9,
            "duty_pct": result.duty * 100,
            "model_period_ns": model.period * 1e9,
            "model_duty_pct": model.duty * 100,
            "period_error_pct": abs(model.period / result.period - 1) * 100,
            "duty_error_pct": abs(model.duty / result.duty - 1) * 100,
            "stimulus_period_ns": ideal.period * 1e9,
            "stimulus_duty_pct": ideal.duty * 100}


def loop_bench(runs, code=LOOP_CODE, stimulus=LoopStimulus(), zero=throttle_trim.ZERO_MIDDLE):
    """Blocks, then the whole circuit toggling at the full activity they choose."""
    _, vdd = spice.header_conditions(Path(runs.header).read_text())
    blocks = characterise(runs, vdd, code, zero=zero)
    throttle = blocks.throttle
    ideal = throttle.loop(code, blocks.full_ma, logic_delay=stimulus.logic_delay)
    first = throttle.assert_delay(code, blocks.full_ma)
    stop = stimulus.start + stimulus.margin * (first + ideal.period)

    params = {"vdd": f"{vdd:g}", "vdig": f"{vdd:g}", "thr_code": code, "zero_code": zero,
              **stimulus.params(blocks.full_ma, stop)}
    folder, _ = runs(LOOP_DECK, "loop", params, outputs=("loop.txt",))
    time, level, throttle_pin, ready = measure.read_wrdata(folder / "loop.txt", 3)
    result = loop_result(time, level, throttle_pin, ready, vdd, throttle.tau, stimulus)

    # The squared output loses part of an ideal square's level at each reversal of
    # di/dt, through the sensor's and the attenuator's lag, so the model takes the
    # full level that the filter was seen heading for before the first trip.
    model = throttle.loop(code, blocks.full_ma, logic_delay=stimulus.logic_delay, full_level=result.full_level)
    stimulus_level = throttle.level(blocks.full_ma)
    figures = loop_figures(result, model, ideal)
    figures.update({"full_ma": blocks.full_ma,
                    "full_level_mv": result.full_level * 1e3,
                    "stimulus_level_mv": stimulus_level * 1e3,
                    "reversal_loss_pct": (1 - result.full_level / stimulus_level) * 100,
                    "run_ns": stop * 1e9})
    figures.update(block_figures(blocks, code))
    return figures


# ============================================================================
# command
# ============================================================================

def cells_netlist(folder, cells):
    """A cells file of the schematics under circuit/."""
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f".include {ROOT / 'circuit' / (cell + '.spice')}\n" for cell in cells))
    return path


def setting(corner, folder, cells):
    """(header, netlist, folder, standalone): sign-off's when it runs us, else the corner's own."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    given = [os.environ.get(name, "").strip() for name in names]
    if all(given):
        return Path(given[0]), Path(given[1]), Path(given[2]), False
    if any(given):
        missing = ", ".join(name for name, value in zip(names, given) if not value)
        raise ThrottleError(f"{missing} is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(spice.CORNERS[corner]))
    return header, cells(folder), folder, True


def macro_netlist(folder):
    """Every cell of the macro as schematics, with the decoder on the kit's cells."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    path = cells_netlist(folder, MACRO_CELLS)
    path.write_text(f".include {kit}\n.include {ROOT / 'build' / 'witsense_trim.spice'}\n" + path.read_text())
    return path


def zero_trim(header, netlist, folder, standalone):
    """The production zero trim of the part, on the throttle path alone."""
    from . import throttle_trip   # throttle_trip reads this module's cells and settings
    path = throttle_trip.PathRuns(header, netlist, Path(folder) / "zero_trim", standalone)
    try:
        return throttle_trim.zero_trim(path.flip_code).code
    except (throttle_trip.ThrottleTripError, throttle_trim.ZeroTrimError) as error:
        raise ThrottleError(f"zero trim: {error}") from None


def blocks_command(corner, folder):
    header, netlist, folder, standalone = setting(corner, folder, lambda path: cells_netlist(path, PATH_CELLS))
    _, vdd = spice.header_conditions(header.read_text())
    zero = zero_trim(header, netlist, folder, standalone)
    blocks = characterise(BlockRuns(header, netlist, folder, standalone), vdd, zero=zero)
    (folder / "throttle.json").write_text(json.dumps(throttle_model.to_record(blocks.throttle), indent=1) + "\n")
    return block_figures(blocks)


def loop_command(corner, folder):
    header, netlist, folder, standalone = setting(corner, folder, macro_netlist)
    zero = zero_trim(header, netlist, folder, standalone)
    return {**loop_bench(BlockRuns(header, netlist, folder, standalone), zero=zero), "zero_code": zero}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.throttle_bench")
    parser.add_argument("bench", choices=("blocks", "loop"))
    parser.add_argument("--corner", default="tt", choices=spice.CORNERS)
    parser.add_argument("--folder", default="build/throttle")
    options = parser.parse_args(argv)
    command = blocks_command if options.bench == "blocks" else loop_command
    try:
        figures = command(options.corner, Path(options.folder) / options.bench / options.corner)
    except (ThrottleError, ValueError, OSError, spice.SpiceError) as error:
        print(f"throttle bench failed: {error}", file=sys.stderr)
        return 1
    spice.print_values(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
