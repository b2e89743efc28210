# ============================================================================
# throttle_enable.py  --  throttle_en steps while the sensor runs
# ============================================================================
"""Sign-off command bench: python3 -m witsense.throttle_enable [--corner tt].

The whole circuit runs four times at the corner. A 10 MHz di/dt runs while
throttle_en rises and later falls, and again with throttle_en held low, so the
sensor's outputs of the two runs give the disturbance. A third run raises
throttle_en while di/dt sits at twice the code 8 assert level and gives the
delays of ready and throttle. A fourth raises it at code 0 with the rail quiet,
where throttle must stay low.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice, throttle_bench, trim
from . import thr_ref_netlist as ladder
from .spice import ROOT

TEMPLATE = ROOT / "bench" / "throttle_enable.sp"


@dataclass(frozen=True)
class EnableTimes:
    """Segments of the runs, in s."""

    rise:      float = 200e-9     # the sensor has settled on the sine long before
    fall:      float = 1400e-9
    stop:      float = 1800e-9
    edge:      float = 0.1e-9
    max_step:  float = 0.5e-9
    sine_hz:   float = 10e6
    sine_peak: float = 10.0       # mA/ns
    square_start: float = 10e-9
    square_half:  float = 25e-9
    square_edge:  float = 0.3e-9
    assert_code:  int = 8
    assert_stop:  float = 1400e-9
    quiet_code:   int = 0
    quiet_stop:   float = 1600e-9   # ready and some 2.5 filter time constants after it
    quiet_step:   float = 1e-9


class ThrottleEnableError(RuntimeError):
    pass


# ============================================================================
# stimuli
# ============================================================================

def enable_source(vdd, times, held=False, falls=True):
    """throttle_en's source: low, high from rise (to fall), or low throughout."""
    if held:
        return ["vten sten 0 0"]
    points = [(0.0, 0.0), (times.rise, 0.0), (times.rise + times.edge, vdd)]
    if falls:
        points += [(times.fall, vdd), (times.fall + times.edge, 0.0)]
    return ["vten sten 0 pwl(" + " ".join(f"{at:.6g} {level:g}" for at, level in points) + ")"]


def square_didt(swing, stop, times):
    """+-swing mA/ns in half periods from square_start, quiet before it."""
    points = [(0.0, 0.0), (times.square_start, 0.0), (times.square_start + times.square_edge, swing)]
    sign, at = 1, times.square_start + times.square_half
    while at < stop:
        points += [(at, sign * swing), (at + times.square_edge, -sign * swing)]
        sign, at = -sign, at + times.square_half
    return ["vdidt didt 0 pwl(" + " ".join(f"{at:.6g} {level:.6g}" for at, level in points) + ")"]


def assert_swing(code):
    """Square di/dt of twice a code's assert level in rms, in mA/ns."""
    return 2 * ladder.assert_mv(code) / trim.TARGET


# ============================================================================
# waveforms
# ============================================================================

def first_edge(time, value, level, after, direction):
    """First crossing of level in direction (+1 up, -1 down) after a time, or None."""
    for at, sense in throttle_bench.crossings(time, value, level):
        if at > after and sense == direction:
            return at
    return None


def largest_difference(time, value, other_time, other, start):
    """Largest |value - other| from start on, other interpolated onto value's time."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    other_time, other = np.asarray(other_time, dtype=float), np.asarray(other, dtype=float)
    if time.size < 2 or other_time.size < 2:
        raise ThrottleEnableError("a record holds fewer than two points")
    keep = (time >= start) & (time <= other_time[-1])
    if not keep.any() or time[-1] < start:
        raise ThrottleEnableError(f"the records do not reach {start * 1e9:.0f} ns")
    if other_time[-1] < time[-1] * (1 - 1e-6):
        raise ThrottleEnableError(f"the held run ends at {other_time[-1] * 1e9:.1f} ns, "
                                  f"before the enabled run's {time[-1] * 1e9:.1f} ns")
    return float(np.max(np.abs(value[keep] - np.interp(time[keep], other_time, other))))


@dataclass(frozen=True)
class Record:
    time:     np.ndarray
    outp:     np.ndarray
    outn:     np.ndarray
    ready:    np.ndarray
    throttle: np.ndarray

    @property
    def differential(self):
        return self.outp - self.outn

    @property
    def common(self):
        return (self.outp + self.outn) / 2


def disturbance(enabled, held, times):
    """(differential, common-mode) disturbance in V from throttle_en's rise on."""
    dm = largest_difference(enabled.time, enabled.differential, held.time, held.differential, times.rise)
    cm = largest_difference(enabled.time, enabled.common, held.time, held.common, times.rise)
    return dm, cm


def ready_delay(record, vdd, times):
    """Delay from throttle_en's rise to ready's, in s; ready must be low before it."""
    level = vdd / 2
    before = record.time < times.rise
    if np.any(record.ready[before] > level):
        raise ThrottleEnableError("ready is high while throttle_en is still low")
    rise = first_edge(record.time, record.ready, level, times.rise, +1)
    if rise is None:
        raise ThrottleEnableError(f"ready never rises within {(record.time[-1] - times.rise) * 1e9:.0f} ns "
                                  f"of throttle_en")
    return rise - times.rise


def check_disabled(enabled, held, vdd, times, settle=100e-9):
    """ready and throttle low with throttle_en held low, and again after it falls."""
    level = vdd / 2
    if np.any(held.ready > level) or np.any(held.throttle > level):
        raise ThrottleEnableError("ready or throttle rose with throttle_en held low")
    late = enabled.time > times.fall + settle
    if not late.any():
        raise ThrottleEnableError("the enabled run ends before throttle_en has fallen")
    if np.any(enabled.ready[late] > level) or np.any(enabled.throttle[late] > level):
        raise ThrottleEnableError(f"ready or throttle is still high {settle * 1e9:.0f} ns after throttle_en fell")


def assert_delay(record, vdd, times):
    """(ready delay, throttle's delay after ready) in s, with di/dt twice the level."""
    ready = ready_delay(record, vdd, times)
    ready_at = times.rise + ready
    early = (record.time < ready_at) & (record.throttle > vdd / 2)
    if early.any():
        raise ThrottleEnableError("throttle rose before ready")
    rise = first_edge(record.time, record.throttle, vdd / 2, ready_at, +1)
    if rise is None:
        raise ThrottleEnableError(f"throttle never asserts within {(record.time[-1] - ready_at) * 1e9:.0f} ns "
                                  f"of ready at twice the code {times.assert_code} level")
    return ready, rise - ready_at


def quiet_high(record, vdd, times):
    """(ready delay, time throttle is high after throttle_en) in s, rail quiet."""
    ready = ready_delay(record, vdd, times)
    if np.any(record.throttle[record.time < times.rise] > vdd / 2):
        raise ThrottleEnableError("throttle is high while throttle_en is still low")
    return ready, throttle_bench.high_time(record.time, record.throttle, vdd / 2, times.rise)


# ============================================================================
# runs
# ============================================================================

class EnableRuns:
    """The whole circuit, one ngspice run folder per call."""

    def __init__(self, header, netlist, folder, standalone):
        self.header = Path(header)
        _, self.vdd = spice.header_conditions(self.header.read_text())
        self.netlist, self.folder, self.standalone = Path(netlist), Path(folder), standalone

    def run(self, name, params, stimulus, stop, max_step):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = spice.build_deck(TEMPLATE, self.header, self.netlist,
                                {"vdd": f"{self.vdd:g}", "vdig": f"{self.vdd:g}", **params})
        probes = "v(outp) v(outn) v(ready) v(throttle)"
        control = [".control", "set num_threads=1", f"save {probes}",
                   f"tran {max_step:.6g} {stop:.6g}", f"wrdata wave.txt {probes}", ".endc"]
        lines = deck.splitlines()
        deck = "\n".join(lines[:-1] + stimulus + control + lines[-1:]) + "\n"
        spice.run(deck, folder, standalone=self.standalone, outputs=("wave.txt",))
        return Record(*measure.read_wrdata(folder / "wave.txt", 4))


def enable_bench(runs, zero, times=EnableTimes()):
    vdd = runs.vdd
    common = {"zero_code": zero}
    sine = [f"vdidt didt 0 sin(0 {times.sine_peak:g} {times.sine_hz:g})"]

    enabled = runs.run("enabled", {**common, "thr_code": 0}, sine + enable_source(vdd, times),
                       times.stop, times.max_step)
    held = runs.run("held", {**common, "thr_code": 0}, sine + enable_source(vdd, times, held=True),
                    times.stop, times.max_step)
    dm, cm = disturbance(enabled, held, times)
    check_disabled(enabled, held, vdd, times)
    ready_sine = ready_delay(enabled, vdd, times)

    swing = assert_swing(times.assert_code)
    loud = runs.run("assert", {**common, "thr_code": times.assert_code},
                    square_didt(swing, times.assert_stop, times) + enable_source(vdd, times, falls=False),
                    times.assert_stop, times.max_step)
    ready_square, after = assert_delay(loud, vdd, times)

    quiet = runs.run("quiet", {**common, "thr_code": times.quiet_code},
                     ["vdidt didt 0 0"] + enable_source(vdd, times, falls=False),
                     times.quiet_stop, times.quiet_step)
    ready_quiet, high = quiet_high(quiet, vdd, times)

    return {"zero_code": zero,
            "dm_mv": dm * 1e3,
            "dm_ma_per_ns": dm * 1e3 / trim.TARGET,
            "cm_mv": cm * 1e3,
            "ready_ns": max(ready_sine, ready_square, ready_quiet) * 1e9,
            "ready_sine_ns": ready_sine * 1e9,
            "ready_square_ns": ready_square * 1e9,
            "ready_quiet_ns": ready_quiet * 1e9,
            "quiet_high_ns": high * 1e9,
            "assert_ns": after * 1e9,
            "assert_swing_ma_per_ns": swing}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.throttle_enable")
    parser.add_argument("--corner", default="tt", choices=spice.CORNERS)
    parser.add_argument("--folder", default="build/throttle/enable")
    options = parser.parse_args(argv)
    try:
        header, netlist, folder, standalone = throttle_bench.setting(
            options.corner, Path(options.folder) / options.corner, throttle_bench.macro_netlist)
        zero = throttle_bench.zero_trim(header, netlist, folder, standalone)
        figures = enable_bench(EnableRuns(header, netlist, folder, standalone), zero)
    except (ThrottleEnableError, throttle_bench.ThrottleError, ValueError, OSError, spice.SpiceError) as error:
        print(f"throttle_enable failed: {error}", file=sys.stderr)
        return 1
    spice.print_values(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
