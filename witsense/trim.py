# ============================================================================
# trim.py  --  production trim of gain and offset codes
# ============================================================================
"""Run as the sign-off command bench: python3 -m witsense.trim"""

import argparse
import math
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import measure, spice
from .model import GAIN_CODES, GAIN_HIGH, GAIN_LOW, OFFSET_CODES, TARGET
from .spice import ROOT

# ============================================================================
# trim codes
# ============================================================================

START_GAIN_CODE  = 15
OFFSET_PROBES    = (16, 47)
EXTRA_RUNS       = 2
TRIM_TEMP        = 27.0
TRIM_VDD         = 1.2

# A trim fails when its nearest code is more than half the largest allowed ladder
# step (1.7 %) from the target, plus the measurement's own error. The plateaus are
# read 10 ns after each edge of a loop that settles with about 1.5 ns, which leaves
# 0.15 % on a transistor run.
HALF_STEP_LIMIT      = 0.0085
MEASUREMENT_ERROR    = 0.0015

# The offset left at the chosen code may be at most one DAC step, the step being the
# slope between the two probe codes: rounding to the nearest code leaves half a step,
# and the offset DAC's dac_dnl row allows half a step of differential nonlinearity.
# The model's records at the four corners give 0.79 to 0.95 mV per code at gain code 15.
RESIDUAL_STEPS       = 1.0


def step_ratio():
    return (GAIN_HIGH / GAIN_LOW) ** (1.0 / (GAIN_CODES - 1))


def half_step():
    """Half a code step as a fraction, about 0.82 %."""
    return (step_ratio() - 1.0) / 2.0


def _round(value):
    return math.floor(value + 0.5)


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    return value


def offset_zero(measured):
    """Code, not rounded nor held in range, where the offset line through two measured codes crosses zero.

    measured maps two offset codes to the output offset (mV) at each.
    """
    if len(measured) != 2:
        raise ValueError(f"offset_code needs exactly two codes, got {sorted(measured)}")
    (code_a, offset_a), (code_b, offset_b) = sorted(measured.items())
    code_a, code_b = _finite(code_a, "offset code"), _finite(code_b, "offset code")
    offset_a, offset_b = _finite(offset_a, "offset"), _finite(offset_b, "offset")
    if offset_a == offset_b:
        raise ValueError(f"equal offsets at codes {code_a:g} and {code_b:g}, no slope to trim on")
    return code_a - offset_a * (code_b - code_a) / (offset_b - offset_a)


def offset_code(measured):
    """The nearest code to offset_zero(measured), held within 0 to 63."""
    return min(max(_round(offset_zero(measured)), 0), OFFSET_CODES - 1)


def offset_step(measured):
    """Output offset per offset code (mV, signed) between the two measured codes."""
    (code_a, offset_a), (code_b, offset_b) = sorted(measured.items())
    return (offset_b - offset_a) / (code_b - code_a)


def gain_code(sensitivity, code, target=TARGET):
    """Gain code predicted to bring the sensitivity measured at code to target."""
    sensitivity = _finite(sensitivity, "sensitivity")
    if sensitivity <= 0 or target <= 0:
        raise ValueError(f"sensitivity {sensitivity} and target {target} must be positive")
    predicted = code + math.log(target / sensitivity) / math.log(step_ratio())
    return min(max(_round(predicted), 0), GAIN_CODES - 1)


def half_code_worst(s_corner, s_trim, target=TARGET):
    """Corner sensitivity, or the same drift on a half-code rounding, whichever is farthest off.

    Sign-off samples K values that land near whole codes, so their own rounding
    error is small. The drift from the trim condition to the corner is therefore
    applied to a trim that missed the target by half a code of either sign.
    """
    s_corner = _finite(s_corner, "corner sensitivity")
    s_trim = _finite(s_trim, "trim sensitivity")
    if s_trim <= 0:
        raise ValueError(f"trim sensitivity {s_trim} must be positive")
    drift = s_corner / s_trim
    candidates = (s_corner,
                  target * (1.0 + half_step()) * drift,
                  target * (1.0 - half_step()) * drift)
    return max(candidates, key=lambda value: abs(value - target))


# ============================================================================
# stimulus and measurement windows
# ============================================================================

@dataclass(frozen=True)
class Stimulus:
    """Square di/dt on the strap and the windows that read it (times in ns)."""

    slew:  float = 10.0                                      # mA/ns
    steps: tuple = ((10.0, 30.0, +1), (30.0, 50.0, -1),
                    (50.0, 70.0, +1), (70.0, 90.0, -1))      # start, stop, sign
    high:  tuple = ((20.0, 30.0), (60.0, 70.0))
    low:   tuple = ((40.0, 50.0), (80.0, 90.0))
    quiet: tuple = ((10.0, 90.0),)
    cycle: tuple = ((40.0, 80.0),)

    def __post_init__(self):
        for windows, sign in ((self.high, +1), (self.low, -1)):
            for start, stop in windows:
                if not any(step_sign == sign and begin <= start < stop <= end
                           for begin, end, step_sign in self.steps):
                    raise ValueError(f"window [{start}, {stop}] ns is not inside one step of sign {sign:+d}")
        # The output lags di/dt (1.3 to 1.7 ns at gain code 15 in the model's records at the
        # four corners), so only whole periods of it, taken after the first step has settled,
        # average the square away. On those records the quiet window would read a gain run's
        # offset 1.4 to 1.8 mV high, and the cycle window reads it within 0.01 mV.
        first_stop = min(end for _, end, _ in self.steps)
        for start, stop in self.cycle:
            signed = sum(sign * max(0.0, min(stop, end) - max(start, begin)) for begin, end, sign in self.steps)
            if start < first_stop or stop > max(end for _, end, _ in self.steps) or abs(signed) > 1e-9:
                raise ValueError(f"cycle window [{start}, {stop}] ns is not a whole period after the first step")

    @property
    def swing(self):
        """di/dt between the high and the low plateau, mA/ns."""
        return 2.0 * self.slew

    def sensitivity(self, time_ns, output_mv):
        return measure.plateau_difference(time_ns, output_mv, self.high, self.low) / self.swing

    def offset(self, time_ns, output_mv):
        """Mean output in the quiet window, for a run with the rail quiet."""
        return measure.window_mean(time_ns, output_mv, self.quiet)

    def cycle_offset(self, time_ns, output_mv):
        """Mean output over whole periods of the square, the offset of a gain run."""
        return measure.window_mean(time_ns, output_mv, self.cycle)


# ============================================================================
# procedure
# ============================================================================

class TrimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    kind:        str
    gain_code:   int
    offset_code: int
    at:          str
    value:       float          # offset (mV) of an offset run, sensitivity of a gain run
    offset_mv:   float = None   # offset read over whole periods of a gain run


@dataclass
class TrimResult:
    kcoup:              float
    offset_code:        int
    gain_code:          int
    sensitivity_trim:   float
    sensitivity_corner: float
    sensitivity_worst:  float
    offset_residual:    float = math.nan    # mV at the chosen offset code, gain code 15, 27 C
    offset_limit:       float = math.nan    # mV, RESIDUAL_STEPS DAC steps
    runs:               list = field(default_factory=list)

    @property
    def offsets(self):
        return {run.offset_code: run.value for run in self.runs if run.kind == "offset"}

    @property
    def trim_sensitivities(self):
        return {run.gain_code: run.value for run in self.runs if run.kind == "gain" and run.at == "trim"}


def _probes(measured):
    return " and ".join(f"{value:+.2f} mV at offset code {code}" for code, value in sorted(measured.items()))


def production_trim(simulate, kcoup, target=TARGET, tolerance=MEASUREMENT_ERROR):
    """Offset code with the rail quiet, gain code from code 15 and a check, then the corner.

    simulate(kind, gain_code, offset_code, at), with at either "trim" (27 C,
    1.20 V) or "corner", returns for kind "offset" the output offset in mV with
    the rail quiet, and for kind "gain" a pair (sensitivity in mV/(mA/ns),
    output offset in mV over whole periods of the square). A code already
    simulated at the trim condition is not run again, so a trim takes 4 to 7
    runs. A K outside the ladder's reach, an offset whose zero lies beyond the
    DAC's codes, and an offset left at the chosen code of more than one DAC step
    raise TrimError rather than returning an end code.
    """
    kcoup = _finite(kcoup, "kcoup")
    runs = []

    def run(kind, gain, offset, at):
        name = f"{kind} at {at}, codes {gain}/{offset}"
        if kind == "offset":
            value = _finite(simulate(kind, gain, offset, at), name)
            runs.append(Run(kind, gain, offset, at, value))
            return value
        reading = simulate(kind, gain, offset, at)
        if not isinstance(reading, tuple) or len(reading) != 2:
            raise ValueError(f"{name} gave {reading!r}, not a pair (sensitivity, offset)")
        value, output_offset = _finite(reading[0], name), _finite(reading[1], f"offset of {name}")
        runs.append(Run(kind, gain, offset, at, value, output_offset))
        return value

    # offset with the rail quiet, both probes in one session where the bench can
    if hasattr(simulate, "offsets"):
        measured = simulate.offsets(START_GAIN_CODE, OFFSET_PROBES, "trim")
        if sorted(measured) != sorted(OFFSET_PROBES):
            raise ValueError(f"offset probes gave codes {sorted(measured)}, not {sorted(OFFSET_PROBES)}")
        for code in OFFSET_PROBES:
            value = _finite(measured[code], f"offset at trim, codes {START_GAIN_CODE}/{code}")
            runs.append(Run("offset", START_GAIN_CODE, code, "trim", value))
    else:
        measured = {code: run("offset", START_GAIN_CODE, code, "trim") for code in OFFSET_PROBES}
    zero = offset_zero(measured)
    if not 0 <= _round(zero) <= OFFSET_CODES - 1:
        polarity = "positive" if measured[OFFSET_PROBES[0]] > 0 else "negative"
        end = "below code 0" if zero < 0 else f"beyond code {OFFSET_CODES - 1}"
        raise TrimError(f"offset out of the DAC's range at {polarity} polarity: {_probes(measured)} "
                        f"put the zero at code {zero:.1f}, {end}; the part cannot be trimmed, reject it")
    offset = _round(zero)

    # gain prediction and check; the first gain run also reads the offset that the code leaves
    trimmed = {START_GAIN_CODE: run("gain", START_GAIN_CODE, offset, "trim")}
    residual = runs[-1].offset_mv
    limit = RESIDUAL_STEPS * abs(offset_step(measured))
    if abs(residual) > limit:
        raise TrimError(f"offset not trimmed: {residual:+.2f} mV left at offset code {offset}, more than "
                        f"{RESIDUAL_STEPS:g} DAC step ({limit:.2f} mV) from {_probes(measured)}; "
                        f"the part cannot be trimmed, reject it")
    code = gain_code(trimmed[START_GAIN_CODE], START_GAIN_CODE, target)
    if code not in trimmed:
        trimmed[code] = run("gain", code, offset, "trim")

    for _ in range(EXTRA_RUNS):
        error = trimmed[code] / target - 1.0
        if abs(error) <= half_step():
            break
        neighbour = min(max(code + (-1 if error > 0 else 1), 0), GAIN_CODES - 1)
        if neighbour == code:
            break
        code = neighbour
        if code not in trimmed:
            trimmed[code] = run("gain", code, offset, "trim")

    # A ladder step far from nominal can leave the last move worse, so the nearest code is kept.
    code = min(trimmed, key=lambda candidate: abs(trimmed[candidate] / target - 1.0))
    error = trimmed[code] / target - 1.0
    if abs(error) > HALF_STEP_LIMIT + tolerance:
        raise TrimError(f"K {kcoup:g} is out of the trim range: the nearest gain code {code} gives "
                        f"{trimmed[code]:.4g} mV per mA/ns, {100 * error:+.2f} % from {target:g}")

    # corner
    corner = run("gain", code, offset, "corner")
    return TrimResult(kcoup=kcoup, offset_code=offset, gain_code=code,
                      sensitivity_trim=trimmed[code], sensitivity_corner=corner,
                      sensitivity_worst=half_code_worst(corner, trimmed[code], target),
                      offset_residual=residual, offset_limit=limit, runs=runs)


# ============================================================================
# quiet-rail operating points
# ============================================================================

# An operating point is refused when the output common mode lies outside ready's
# window of 125 mV about avdd/2, or the CMFB's sense node is more than half its
# pair's 50 mV steering range from its reference. A dead bias or a CMFB caught at a
# rail would otherwise read as an offset.
CM_WINDOW_MV   = 125.0
CMFB_WINDOW_MV = 25.0

# ngspice takes a transient for the operating point when Newton, gmin and source
# stepping all fail, and its end state need not be a DC solution.
_TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)
_INCLUDE      = re.compile(r"(?im)^\s*\.include\s+['\"]?([^'\"\s]+)")


class OperatingPointError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """A quiet-rail operating point: codes, temperature (C), supply (V), spiral series source (mV)."""

    gain:      int
    code:      int
    temp:      float
    vdd:       float
    series_mv: float = 0.0

    @property
    def setting(self):
        return (self.gain, self.code, self.vdd, self.series_mv)


def fresh_folder(folder):
    """folder, emptied of an earlier run's files, so a stale output cannot pass for this one."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def _even(temps):
    steps = [later - earlier for earlier, later in zip(temps, temps[1:])]
    return all(step > 0 and math.isclose(step, steps[0], abs_tol=1e-9) for step in steps)


def sweep_plan(points):
    """DC sweeps that reach every point, as [(temperatures, settings)].

    A sweep steps through its settings (codes, supply, series source) at each of
    its temperatures in turn. Settings asked for at the same evenly spaced
    temperatures share a sweep.
    """
    points = list(points)
    if not points:
        raise ValueError("no operating point asked for")
    if len(set(points)) != len(points):
        raise ValueError("an operating point is asked for twice")
    temps = {}
    for point in points:
        _finite(point.temp, "temperature")
        _finite(point.vdd, "supply")
        _finite(point.series_mv, "series source")
        temps.setdefault(point.setting, []).append(point.temp)
    plan = {}
    for setting, values in temps.items():
        values = tuple(sorted(values))
        for grid in ([values] if _even(values) else [(value,) for value in values]):
            plan.setdefault(grid, []).append(setting)
    return list(plan.items())


def _table(name, values):
    """A .func that returns values[i] for the row index i."""
    body = f"{values[-1]:.12g}"
    for index in reversed(range(len(values) - 1)):
        body = f"i < {index + 0.5:g} ? {values[index]:.12g} : {body}"
    return f".func {name}(i) {{{body}}}"


def _spice_files(path, depth=3):
    path = Path(path)
    text = path.read_text()
    texts = [text]
    if depth > 0:
        for include in _INCLUDE.findall(text):
            child = Path(include) if Path(include).is_absolute() else path.parent / include
            if child.is_file():
                texts += _spice_files(child, depth - 1)
    return texts


def cmfb_nodes(netlist):
    """The CMFB's sense and reference nodes, in the schematic or the extracted core."""
    text = "\n".join(_spice_files(netlist))
    if re.search(r"(?im)^\s*\.subckt\s+witsense_cmfb\b", text):
        return "xdut.xcore.xcmfb.sense", "xdut.xcore.xcmfb.reference"
    if re.search(r"\bxcmfb_sense\b", text) and re.search(r"\bxcmfb_reference\b", text):
        return "xdut.xcore.xcmfb_sense", "xdut.xcore.xcmfb_reference"
    raise OperatingPointError(f"{netlist} holds neither witsense_cmfb nor the extracted core's "
                              f"xcmfb_sense and xcmfb_reference, so no operating point can be checked")


def sweep_lines(plan, sense, reference):
    """Point tables and the .control section for a plan of sweep_plan."""
    settings = [setting for _, group in plan for setting in group]
    lines = [_table("point_gain", [setting[0] for setting in settings]),
             _table("point_offset", [setting[1] for setting in settings]),
             _table("point_vdd", [setting[2] for setting in settings]),
             _table("point_series", [setting[3] * 1e-3 for setting in settings]),
             ".control",
             "set num_threads=1",
             f"save v(outp) v(outn) v(avdd) v(point) v(temperature) v({sense}) v({reference})"]
    first = 0
    for number, (temps, group) in enumerate(plan, start=1):
        last = first + len(group) - 1
        step = temps[1] - temps[0] if len(temps) > 1 else 1
        lines += [f"dc vpoint {first} {last} 1 temp {temps[0]:g} {temps[-1]:g} {step:g}",
                  "let vd = v(outp) - v(outn)",
                  "let cm = (v(outp) + v(outn))/2 - v(avdd)/2",
                  f"let cmfb = v({sense}) - v({reference})",
                  f"wrdata sweep{number}.txt vd cm cmfb v(point) v(temperature) v(avdd)"]
        first = last + 1
    return lines + [".endc"]


def read_sweep(path, temps, settings, first):
    """{Point: (offset, common mode error, CMFB error) in mV} of one sweep, each row checked against its point."""
    _, offset, common, cmfb, index, temperature, supply = measure.read_wrdata(path, 6)
    rows = [(temp, number, setting) for temp in temps for number, setting in enumerate(settings, start=first)]
    if offset.size != len(rows):
        raise OperatingPointError(f"{path} holds {offset.size} points, the sweep asked for {len(rows)}")
    readings = {}
    for row, (temp, number, setting) in enumerate(rows):
        if not (abs(index[row] - number) < 1e-6 and abs(temperature[row] - temp) < 1e-3
                and abs(supply[row] - setting[2]) < 1e-6):
            raise OperatingPointError(f"{path} row {row} is point {index[row]:g} at {temperature[row]:g} C and "
                                      f"{supply[row]:g} V, not point {number} at {temp:g} C and {setting[2]:g} V")
        readings[Point(setting[0], setting[1], temp, setting[2], setting[3])] = (
            offset[row] * 1e3, common[row] * 1e3, cmfb[row] * 1e3)
    return readings


def checked(point, offset_mv, common_mv, cmfb_mv):
    """The offset of a point whose common mode and CMFB lie in their windows."""
    where = (f"gain code {point.gain}, offset code {point.code}, {point.temp:g} C, {point.vdd:g} V, "
             f"series {point.series_mv:g} mV")
    if not abs(common_mv) <= CM_WINDOW_MV:
        raise OperatingPointError(f"output common mode {common_mv:+.1f} mV from avdd/2 at {where}, "
                                  f"outside +-{CM_WINDOW_MV:.0f} mV: the operating point is not the working one")
    if not abs(cmfb_mv) <= CMFB_WINDOW_MV:
        raise OperatingPointError(f"CMFB sense node {cmfb_mv:+.1f} mV from its reference at {where}, "
                                  f"outside +-{CMFB_WINDOW_MV:g} mV: the operating point is not the working one")
    return _finite(offset_mv, f"offset at {where}")


class QuietBench:
    """Output offsets (mV) of quiet-rail points, all from one ngspice session per call."""

    def __init__(self, template, header, netlist, folder, kcoup=0.67, name="quiet"):
        self.template = Path(template)
        self.header = spice.absolute_includes(Path(header).read_text(), Path(header).parent)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.kcoup = kcoup
        self.name = name
        self.count = 0
        if not self.template.is_file():
            raise FileNotFoundError(f"no deck template at {self.template}")
        if not self.netlist.is_file():
            raise FileNotFoundError(f"no netlist at {self.netlist}")
        self.probes = cmfb_nodes(self.netlist)

    def __call__(self, points):
        points = list(points)
        plan = sweep_plan(points)
        self.count += 1
        folder = fresh_folder(self.folder / f"{self.name}{self.count:02d}")

        # The sweeps set every temperature and supply; the header's own only start the deck.
        header = folder / "header.spice"
        header.write_text(spice.move_header(self.header, points[0].temp, points[0].vdd))
        params = {"kcoup": f"{self.kcoup:g}", "vdd": f"{points[0].vdd:g}"}
        deck = spice.build_deck(self.template, header, self.netlist, params)
        body, end = deck.rstrip().rsplit("\n", 1)
        deck = "\n".join([body, *sweep_lines(plan, *self.probes), end]) + "\n"
        outputs = tuple(f"sweep{number}.txt" for number in range(1, len(plan) + 1))
        log = spice.run(deck, folder, standalone=False, outputs=outputs)
        if _TRANSIENT_OP.search(log):
            raise OperatingPointError(f"ngspice took a transient for an operating point, see {folder / 'run.log'}")

        readings = {}
        first = 0
        for number, (temps, settings) in enumerate(plan, start=1):
            readings.update(read_sweep(folder / f"sweep{number}.txt", temps, settings, first))
            first += len(settings)
        return [checked(point, *readings[point]) for point in points]


# ============================================================================
# ngspice bench
# ============================================================================

class SpiceBench:
    """simulate() for production_trim.

    Gain runs are transients of the square di/dt, one ngspice run folder each.
    Offset runs are operating points of the quiet deck, and offsets() takes
    several codes in one session. A run at the corner whose deck would equal
    one already made at the trim condition (the corner tt) is not run again.
    """

    def __init__(self, template, header, netlist, folder, kcoup, stimulus=Stimulus(),
                 quiet_template=ROOT / "bench" / "quiet_dc.sp"):
        self.template = Path(template)
        self.header_path = Path(header)
        self.header = spice.absolute_includes(self.header_path.read_text(), self.header_path.parent)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.kcoup = kcoup
        self.stimulus = stimulus
        self.quiet_template = Path(quiet_template)
        self.count = 0
        self.readings = {}
        if not self.template.is_file():
            raise FileNotFoundError(f"no deck template at {self.template}")
        if not self.netlist.is_file():
            raise FileNotFoundError(f"no netlist at {self.netlist}")
        self.corner_temp, self.corner_vdd = spice.header_conditions(self.header)
        self.trim_header = spice.move_header(self.header, TRIM_TEMP, TRIM_VDD)
        self.corner_header = spice.move_header(self.header, self.corner_temp, self.corner_vdd)
        self.quiet = None

    def conditions(self, at):
        return (TRIM_TEMP, TRIM_VDD) if at == "trim" else (self.corner_temp, self.corner_vdd)

    def _key(self, kind, gain, offset, at):
        # The header and the supply make the deck, and at tt both conditions give the same.
        header = self.trim_header if at == "trim" else self.corner_header
        return kind, gain, offset, header, self.conditions(at)[1]

    def offsets(self, gain, codes, at):
        """{code: output offset in mV} with the rail quiet, from one session."""
        if at not in ("trim", "corner"):
            raise ValueError(f"unknown condition {at!r}")
        wanted = [code for code in codes if self._key("offset", gain, code, at) not in self.readings]
        if wanted:
            if self.quiet is None:
                self.quiet = QuietBench(self.quiet_template, self.header_path, self.netlist, self.folder,
                                        self.kcoup, name="quiet")
            temp, vdd = self.conditions(at)
            values = self.quiet([Point(gain, code, temp, vdd) for code in wanted])
            self.count += 1
            for code, value in zip(wanted, values):
                self.readings[self._key("offset", gain, code, at)] = value
        return {code: self.readings[self._key("offset", gain, code, at)] for code in codes}

    def __call__(self, kind, gain, offset, at):
        if kind not in ("offset", "gain") or at not in ("trim", "corner"):
            raise ValueError(f"unknown run {kind!r} at {at!r}")
        if kind == "offset":
            return self.offsets(gain, (offset,), at)[offset]
        key = self._key(kind, gain, offset, at)
        if key not in self.readings:
            self.readings[key] = self._square(gain, offset, at)
        return self.readings[key]

    def _square(self, gain, offset, at):
        self.count += 1
        folder = fresh_folder(self.folder / f"run{self.count:02d}_gain_{at}_g{gain}_o{offset}")

        header = folder / "header.spice"
        header.write_text(self.trim_header if at == "trim" else self.corner_header)
        # The template holds its own defaults for vdd and vdig, so the run's supplies
        # are written after it, where the last .param wins.
        supply = self.conditions(at)[1]
        params = {"gain_code": gain, "offset_code": offset, "kcoup": f"{self.kcoup:g}",
                  "didt_on": 1, "vdd": f"{supply:g}", "vdig": f"{supply:g}"}
        deck = spice.build_deck(self.template, header, self.netlist, params)
        log = spice.run(deck, folder, standalone=False, outputs=("wave.txt",))
        if _TRANSIENT_OP.search(log):
            raise OperatingPointError(f"ngspice took a transient for the operating point, see {folder / 'run.log'}")
        time, output = measure.read_wrdata(folder / "wave.txt", 1)
        time_ns, output_mv = time * 1e9, output * 1e3
        return self.stimulus.sensitivity(time_ns, output_mv), self.stimulus.cycle_offset(time_ns, output_mv)


# ============================================================================
# command bench
# ============================================================================

COUPLING_TOLERANCE = 1e-9


def _environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def check_coupling(text, kcoup):
    """Refuse a header whose .param kcoup differs from kcoup; a header without one passes."""
    for written in spice.header_parameter(text, "kcoup"):
        try:
            value = float(written.strip("{} "))
        except ValueError:
            raise ValueError(f"header gives kcoup {written!r}, which is not a number") from None
        if not abs(value - kcoup) <= COUPLING_TOLERANCE:
            raise ValueError(f"header gives kcoup {written}, SIGNOFF_KCOUP {kcoup:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.trim",
                                     description="Production trim at one corner, for sign-off.")
    parser.add_argument("--template", default=str(ROOT / "bench" / "trim_square.sp"))
    parser.add_argument("--quiet-template", default=str(ROOT / "bench" / "quiet_dc.sp"))
    options = parser.parse_args(argv)

    try:
        header = Path(_environment("SIGNOFF_HEADER"))
        netlist = Path(_environment("SIGNOFF_NETLIST"))
        folder = Path(_environment("SIGNOFF_DIR"))
        kcoup = float(_environment("SIGNOFF_KCOUP"))
        temp = float(_environment("SIGNOFF_TEMP"))
        vdd = float(_environment("SIGNOFF_VDD"))

        # The corner runs take the header as it is, so it must agree with the corner.
        text = header.read_text()
        header_temp, header_vdd = spice.header_conditions(text)
        if not (math.isclose(header_temp, temp, abs_tol=1e-6) and math.isclose(header_vdd, vdd, abs_tol=1e-6)):
            raise ValueError(f"header gives {header_temp:g} C and {header_vdd:g} V, "
                             f"the corner {temp:g} C and {vdd:g} V")
        check_coupling(text, kcoup)

        bench = SpiceBench(options.template, header, netlist, folder, kcoup, quiet_template=options.quiet_template)
        result = production_trim(bench, kcoup)
    except (ValueError, OSError, spice.SpiceError, TrimError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    print(f"sensitivity = {result.sensitivity_worst:.6g}")
    print(f"sensitivity_corner = {result.sensitivity_corner:.6g}")
    print(f"sensitivity_trim = {result.sensitivity_trim:.6g}")
    print(f"gain_code = {result.gain_code}")
    print(f"offset_code = {result.offset_code}")
    print(f"offset_residual_mv = {result.offset_residual:.6g}")
    print(f"runs = {len(result.runs)}")
    print(f"simulations = {bench.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
