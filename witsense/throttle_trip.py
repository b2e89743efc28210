# ============================================================================
# throttle_trip.py  --  zero trim, then assert and release thresholds
# ============================================================================
"""Sign-off command bench: python3 -m witsense.throttle_trip [--corner tt].

The throttle path runs alone (bench/throttle_path.sp). The zero trim is set at
27 C and 1.20 V with the rail quiet and checked with the +-10 mA/ns square, then
slow ramps up and down at codes 0, 8 and 15 find the thresholds at the corner.
throttle_en is then raised with the rail quiet at codes 0 and 8, where throttle
must stay low.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice, throttle_bench, throttle_trim, trim
from . import thr_ref_netlist as ladder
from .spice import ROOT

TEMPLATE   = ROOT / "bench" / "throttle_path.sp"
CELLS      = throttle_bench.PATH_CELLS
CODES      = (0, 8, 15)
ENABLE_CODES = (0, 8)
RATIO      = ladder.STEP_RATIO ** ladder.HYSTERESIS_STEPS

# ---------------------------------------------------------------- stimulus
SETTLE_S   = 0.2e-6         # at the top zero code before a sweep; ready is high in the operating point
CODE_S     = 40e-9          # each zero code of the sweep, many comparator delays
QUIET_S    = 1e-6           # quiet rail before the ramp, five filter time constants
RAMP_S     = 24e-6          # a 200 ns filter lags the ramp by about 1 %
RAMP_TOP   = 1.6            # ramp top over the code's nominal assert level
SQUARE_S   = 50e-9          # half period of the +-10 mA/ns check
SQUARE_RUN = 1.2e-6        # six filter time constants
ENABLE_AT  = 100e-9         # throttle_en's rise, from an operating point with it low
ENABLE_RUN = 1.5e-6         # ready and some three filter time constants after it
EDGE_S     = 1e-9
MAX_STEP   = {"sweep": "10n", "ramp": "10n", "square": "1n", "enable": "1n"}
DECK_GMIN  = "gmin=1e-11"
RETRY_GMIN = "gmin=1e-10"
HOT        = (100.0, 1.32)  # the hot end at the high supply, which no sign-off corner pairs


class ThrottleTripError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ramp:
    code:          int
    assert_mv:     float
    release_mv:    float
    quiet_asserts: int


# ============================================================================
# waveforms
# ============================================================================

def rises(time, value, level):
    """Times at which value crosses level upwards."""
    return [at for at, sense in throttle_bench.crossings(time, value, level) if sense > 0]


def falls(time, value, level):
    return [at for at, sense in throttle_bench.crossings(time, value, level) if sense < 0]


def ready_time(time, ready, vdd):
    """First time ready is high; the operating point may already have it high."""
    high = np.nonzero(ready > vdd / 2)[0]
    if not len(high):
        raise ThrottleTripError("ready never rises")
    return float(time[high[0]])


def zero_pins(code_at):
    """PWL sources of the eight zero-trim pins through 1 kOhm, code_at as [(t, code)]."""
    lines = []
    for bit in range(ladder.ZERO_BITS):
        points, level = [], None
        for start, code in code_at:
            new = (code >> bit) & 1
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(start, level), (start + EDGE_S, new)]
            level = new
        text = " ".join(f"{time:.6g} {{vdd*{value}}}" for time, value in points)
        lines += [f"vzz{bit} szz{bit} 0 pwl({text})", f"rzz{bit} szz{bit} zz{bit} 1k"]
    return lines


def sweep_code(time, throttle, vdd, schedule):
    """The zero code at which throttle first rises in a falling sweep, None if never.

    schedule is [(start, code)], the settling at the top code first, so throttle
    must be low until the second entry starts.
    """
    level = vdd / 2
    start = schedule[1][0]
    up = rises(time, throttle, level)
    if any(at < start for at in up) or throttle[np.searchsorted(time, start) - 1] > level:
        raise ThrottleTripError(f"throttle is high at zero code {schedule[0][1]}, the top of the sweep, "
                                f"so the pedestal lies beyond the high end of the zero trim")
    later = [at for at in up if at >= start]
    if not later:
        return None
    return [code for at, code in schedule if at <= later[0]][-1]


def search_schedule(codes, top=throttle_trim.ZERO_CODES - 1):
    """[(start, code)]: the top code while the path settles, then each code in turn."""
    return [(0.0, top)] + [(SETTLE_S + index * CODE_S, code) for index, code in enumerate(codes)]


def ramp_levels(time, diff, throttle, vdd, quiet_end):
    """(assert mV, release mV, asserts during the quiet rail) of one ramp up and down."""
    level = vdd / 2
    up = rises(time, throttle, level)
    quiet = sum(1 for at in up if at < quiet_end)
    up = [at for at in up if at >= quiet_end]
    if not up:
        return None, None, quiet
    down = [at for at in falls(time, throttle, level) if at > up[0]]
    assert_mv = 1e3 * float(np.interp(up[0], time, diff))
    release_mv = 1e3 * float(np.interp(down[0], time, diff)) if down else None
    return assert_mv, release_mv, quiet


# ============================================================================
# runs
# ============================================================================

class PathRuns:
    """The throttle path alone, one ngspice run folder per call."""

    def __init__(self, header, netlist, folder, standalone):
        text = spice.absolute_includes(Path(header).read_text(), Path(header).parent)
        self.corner_header = text
        self.trim_header = spice.move_header(text, trim.TRIM_TEMP, trim.TRIM_VDD)
        self.hot_header = spice.move_header(text, *HOT)
        self.temp, self.vdd = spice.header_conditions(text)
        self.netlist, self.folder, self.standalone = Path(netlist), Path(folder), standalone
        self.count = 0

    def run(self, name, at, params, stimulus, stop, pauses=()):
        """One run to stop seconds; each pause is an ngspice stop condition that
        ends the run early once met, in turn after the one before it."""
        self.count += 1
        folder = self.folder / f"run{self.count:02d}_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        texts = {"trim": self.trim_header, "corner": self.corner_header, "hot": self.hot_header}
        header.write_text(texts[at])
        vdd = {"trim": trim.TRIM_VDD, "corner": self.vdd, "hot": HOT[1]}[at]
        deck = spice.build_deck(TEMPLATE, header, self.netlist, {"vdd": f"{vdd:g}", **params})
        control = [".control", "set num_threads=1", "save v(vd) v(throttle) v(ready)"]
        if pauses:
            control += [f"stop when {pauses[0]}"]
        control += [f"tran {MAX_STEP[name.split('_')[0]]} {stop:.6g}"]
        for pause in pauses[1:]:
            control += ["delete all", f"stop when {pause}",
                        f"if time[length(time)-1] < {stop * (1 - 1e-6):.9g}", "  resume", "end"]
        control += ["wrdata wave.txt v(vd) v(throttle) v(ready)", ".endc"]
        lines = deck.splitlines()
        deck = "\n".join(lines[:-1] + stimulus + control + lines[-1:]) + "\n"
        try:
            spice.run(deck, folder, standalone=self.standalone, outputs=("wave.txt",))
        except spice.SpiceError as error:
            # A path that chatters at its trip (a hysteresis of the wrong sense) can stop
            # ngspice with a time step too small; the run is made once more with a gmin
            # ten times larger, 0.1 nA at 1 V, and the log says so.
            if "Timestep too small" not in str(error) or DECK_GMIN not in deck:
                raise
            print(f"{folder.name}: time step too small, run again with {RETRY_GMIN}", file=sys.stderr)
            folder = folder.with_name(folder.name + "_retry")
            folder.mkdir(parents=True, exist_ok=True)
            spice.run(deck.replace(DECK_GMIN, RETRY_GMIN), folder, standalone=self.standalone, outputs=("wave.txt",))
        time, diff, throttle, ready = measure.read_wrdata(folder / "wave.txt", 3)
        return time, diff, throttle, ready, vdd

    def sweep(self, name, thr_code, codes):
        """The first code of a falling sequence at which throttle asserts, None if none."""
        schedule = search_schedule(codes)
        stop = schedule[-1][0] + CODE_S
        stimulus = ["vdiff vd 0 0", *zero_pins(schedule)]
        time, _, throttle, ready, vdd = self.run(f"sweep_{name}{thr_code}", "trim", {"thr_code": thr_code},
                                                 stimulus, stop)
        if ready_time(time, ready, vdd) > SETTLE_S:
            raise ThrottleTripError(f"ready rises after the sweep starts at {SETTLE_S * 1e6:g} us")
        return sweep_code(time, throttle, vdd, schedule)

    def flip_code(self, thr_code):
        """The highest zero code that asserts with the rail quiet, from a sweep down one
        code at a time. A coarser sweep jumped several codes at once, and the charge of
        the switched trim sources asserted the comparator early, which its hysteresis
        then held up to some 25 codes above the flip at thr_code 8."""
        top = throttle_trim.ZERO_CODES - 1
        return self.sweep("code", thr_code, list(range(top, -1, -1)))

    def asserts(self, thr_code, didt, zero):
        swing = didt * trim.TARGET * 1e-3
        points = ["0 0", f"{SETTLE_S - EDGE_S:.6g} 0", f"{SETTLE_S:.6g} {-swing:g}"]
        for index in range(1, int(SQUARE_RUN / SQUARE_S) + 1):
            start = SETTLE_S + index * SQUARE_S
            sign = 1 if index % 2 else -1
            points += [f"{start:.6g} {-sign * swing:g}", f"{start + EDGE_S:.6g} {sign * swing:g}"]
        stimulus = [f"vdiff vd 0 pwl({' '.join(points)})", *zero_pins([(0.0, zero)])]
        time, _, throttle, ready, vdd = self.run(f"square_code{thr_code}", "trim", {"thr_code": thr_code},
                                                 stimulus, SETTLE_S + SQUARE_RUN)
        if ready_time(time, ready, vdd) > SETTLE_S:
            raise ThrottleTripError(f"ready rises after {SETTLE_S * 1e6:g} us")
        if any(at < SETTLE_S for at in rises(time, throttle, vdd / 2)) or throttle[0] > vdd / 2:
            raise ThrottleTripError(f"throttle is high on the quiet rail before the square at thr_code {thr_code}")
        return bool(rises(time, throttle, vdd / 2))

    def ramp(self, thr_code, zero, at="corner"):
        """The run ends at the first release after the first assert past the quiet
        rail: the figures need no more, and a path that toggles there (a hysteresis
        of the wrong sense) is not simulated through every edge of the ramp."""
        top = RAMP_TOP * ladder.assert_mv(thr_code) * 1e-3
        quiet_end = SETTLE_S + QUIET_S
        stimulus = [f"vdiff vd 0 pwl(0 0 {quiet_end:.6g} 0 {quiet_end + RAMP_S:.6g} {top:.6g} "
                    f"{quiet_end + 2 * RAMP_S:.6g} 0)", *zero_pins([(0.0, zero)])]
        level = f"{(HOT[1] if at == 'hot' else self.vdd) / 2:.6g}"
        pauses = (f"time > {quiet_end:.6g}", f"v(throttle) > {level}", f"v(throttle) < {level}")
        name = f"ramp_code{thr_code}" + ("_hot" if at == "hot" else "")
        time, diff, throttle, ready, vdd = self.run(name, at, {"thr_code": thr_code},
                                                    stimulus, quiet_end + 2 * RAMP_S, pauses)
        if ready_time(time, ready, vdd) > SETTLE_S:
            raise ThrottleTripError(f"ready rises after {SETTLE_S * 1e6:g} us")
        assert_mv, release_mv, quiet = ramp_levels(time, diff, throttle, vdd, quiet_end)
        return Ramp(thr_code, assert_mv, release_mv, quiet), top * 1e3


    def enable(self, thr_code, zero):
        """(ready's delay, time throttle is high) in s after throttle_en rises with the
        rail quiet. The source on ten overrides the code block's own, held low."""
        stimulus = ["vdiff vd 0 0", f"vten ten 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + EDGE_S:.6g} {{vdd}})",
                    *zero_pins([(0.0, zero)])]
        time, _, throttle, ready, vdd = self.run(f"enable_code{thr_code}", "corner",
                                                 {"thr_code": thr_code, "enable": 0},
                                                 stimulus, ENABLE_AT + ENABLE_RUN)
        before = time < ENABLE_AT
        if np.any(ready[before] > vdd / 2) or np.any(throttle[before] > vdd / 2):
            raise ThrottleTripError("ready or throttle is high before throttle_en rises")
        ready_at = ready_time(time, ready, vdd)
        return ready_at - ENABLE_AT, throttle_bench.high_time(time, throttle, vdd / 2, ENABLE_AT)


# ============================================================================
# figures
# ============================================================================

def error_pct(measured, nominal):
    return 100 * abs(measured / nominal - 1)


def ramp_errors(ramps, values, tag=""):
    """(worst assert %, worst release %, quiet asserts) of a set of ramps, each code's
    thresholds added to values.

    A ramp that never asserts counts its top as the assert level, and one that
    never releases counts 0, so both read as misses, never as passes.
    """
    assert_errors, release_errors, quiet = [], [], 0
    for ramp, top in ramps:
        nominal = ladder.assert_mv(ramp.code)
        asserted = ramp.assert_mv if ramp.assert_mv is not None else top
        released = ramp.release_mv if ramp.release_mv is not None else 0.0
        values[f"assert_code{ramp.code}{tag}_ma_per_ns"] = asserted / trim.TARGET
        values[f"release_code{ramp.code}{tag}_ma_per_ns"] = released / trim.TARGET
        assert_errors.append(error_pct(asserted, nominal))
        release_errors.append(error_pct(released, asserted / RATIO))
        quiet += ramp.quiet_asserts
    return max(assert_errors), max(release_errors), quiet


def figures(zero, ramps, hot_ramps=()):
    """Thresholds in mA/ns rms at 8.0 mV per mA/ns, and the worst errors; the ramps
    at the hot end and high supply give figures of their own."""
    values = {"zero_code": zero.code, "zero_tap_codes": zero.tap_codes}
    values.update({f"zero_flip_code{code}": flip for code, flip in zero.flips.items()})
    worst = ramp_errors(ramps, values)
    values.update(zip(("assert_error_pct", "release_error_pct", "quiet_asserts"), worst))
    if hot_ramps:
        worst = ramp_errors(hot_ramps, values, "_hot")
        values.update(zip(("assert_hot_error_pct", "release_hot_error_pct", "quiet_hot_asserts"), worst))
    return values


def trip_bench(runs):
    """At the typical corner the ramps are also run at the hot end and high supply."""
    zero = throttle_trim.zero_trim(runs.flip_code)
    throttle_trim.threshold_check(lambda code, didt: runs.asserts(code, didt, zero.code))
    ramps = [runs.ramp(code, zero.code) for code in CODES]
    typical = (runs.temp, runs.vdd) == (trim.TRIM_TEMP, trim.TRIM_VDD)
    hot_ramps = [runs.ramp(code, zero.code, "hot") for code in CODES] if typical else []
    values = figures(zero, ramps, hot_ramps)
    enables = {code: runs.enable(code, zero.code) for code in ENABLE_CODES}
    for code, (ready, high) in enables.items():
        values[f"enable_ready_code{code}_ns"] = ready * 1e9
        values[f"enable_high_code{code}_ns"] = high * 1e9
    values["enable_high_ns"] = sum(high for _, high in enables.values()) * 1e9
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.throttle_trip")
    parser.add_argument("--corner", default="tt", choices=spice.CORNERS)
    parser.add_argument("--folder", default="build/throttle/trip")
    options = parser.parse_args(argv)
    try:
        header, netlist, folder, standalone = throttle_bench.setting(
            options.corner, Path(options.folder) / options.corner,
            lambda path: throttle_bench.cells_netlist(path, CELLS))
        values = trip_bench(PathRuns(header, netlist, folder, standalone))
    except (ThrottleTripError, throttle_trim.ZeroTrimError, throttle_bench.ThrottleError,
            ValueError, OSError, spice.SpiceError) as error:
        print(f"throttle_trip failed: {error}", file=sys.stderr)
        return 1
    spice.print_values(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
