import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

from comparator_study import PROCESS_FACTS, read_text, slope_factors
from filter_study import StudyError, thermal_voltage
from stimulus import SHAPES, check_shape, cycle_mean, waveform

RAW = "pulses.raw"
LOG = "run.log"
NARROW_FRACTION = 0.05
LEVEL_NAMES = ("low", "middle", "high")
PLAN = re.compile(
    r"^count plan: period (\S+) cycles (\S+) after (\S+) levels (\S+) (\S+) (\S+)\s*$",
    re.MULTILINE,
)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class PulsesError(Exception):
    """A run can't be read, or its figures can't be counted."""


# RUN FILES
def read_output(path):
    """Return time and v(out) from an ngspice raw file, with spicelib's reader."""
    path = Path(path)
    if not path.is_file():
        raise PulsesError(f"{path}: no such raw file")
    try:
        raw = RawRead(str(path), traces_to_read=["v(out)"], verbose=False)
        time = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
        out = np.asarray(raw.get_trace("v(out)").get_wave(), dtype=float)
    except Exception as error:
        raise PulsesError(f"{path}: not a raw file with time and v(out): {error}") from None
    if len(time) < 2 or len(time) != len(out):
        raise PulsesError(f"{path}: needs two points or more of v(out)")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(out))):
        raise PulsesError(f"{path}: a time or v(out) value is not finite")
    if np.any(np.diff(time) < 0):
        raise PulsesError(f"{path}: the times do not rise")
    return time, out


def read_log(path):
    """Return the text of a run log, or raise where there is none."""
    try:
        return Path(path).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise PulsesError(f"{path}: no such log") from None


def read_plan(text, where):
    """Return period, cycles, window start bound and the three levels from the line that the bench echoes."""
    found = PLAN.findall(text)
    if len(found) != 1:
        raise PulsesError(f"{where}: expected one 'count plan' line, found {len(found)}")
    try:
        period, cycles, after, low, middle, high = (float(word) for word in found[0])
    except ValueError:
        raise PulsesError(f"{where}: the count plan holds a word that is not a number: {found[0]}") from None
    if not all(math.isfinite(value) for value in (period, cycles, after, low, middle, high)):
        raise PulsesError(f"{where}: the count plan holds a value that is not finite")
    if period <= 0 or cycles < 1 or cycles != int(cycles):
        raise PulsesError(f"{where}: the count plan needs a period above zero and a whole number of cycles")
    if not low < middle < high:
        raise PulsesError(f"{where}: the count plan's levels must rise, low, middle and high")
    return period, int(cycles), after, (low, middle, high)


def read_figures(text):
    """Return the figures that the bench prints as name = number, the last value of each name."""
    figures = {}
    for name, word in FIGURE.findall(text):
        try:
            figures[name.lower()] = float(word)
        except ValueError:
            continue
    return figures


# EDGES
def crossings(time, wave, threshold):
    """Return the rising and the falling crossings of the threshold, each interpolated between two points."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(wave, dtype=float) - threshold
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = above[index - 1], above[index]
        if before < 0 <= after and after != before:
            found = rising
        elif before > 0 >= after and after != before:
            found = falling
        else:
            continue
        fraction = before / (before - after)
        found.append(float(time[index - 1] + fraction * (time[index] - time[index - 1])))
    return rising, falling


def window(rising, falling, after, period, cycles, end):
    """Return the window of whole cycles: from the middle of the first low phase after 'after', or from 'after'."""
    span = cycles * period
    start = after
    fall = min((edge for edge in falling if edge >= after), default=None)
    if fall is not None:
        rise = min((edge for edge in rising if edge >= fall), default=None)
        if rise is not None and (fall + rise) / 2 + span <= end:
            start = (fall + rise) / 2
    return start, start + span


def count(rising, falling, start, stop, period):
    """Return the rising and falling edges inside the window and the pulses there narrower than 5% of the period."""
    inside_rising = [edge for edge in rising if start <= edge <= stop]
    inside_falling = [edge for edge in falling if start <= edge <= stop]
    limit = NARROW_FRACTION * period
    narrow = 0
    for edges, others in ((inside_rising, falling), (inside_falling, rising)):
        for edge in edges:
            following = min((other for other in others if edge < other <= stop), default=None)
            if following is not None and following - edge < limit:
                narrow += 1
    return len(inside_rising), len(inside_falling), narrow


def miscount(time, out, period, cycles, after, levels):
    """Return (miscount, counts, start, stop) over the run's window of whole cycles.

    The window is found at the middle level. counts holds (rising, falling, narrow) at each of the
    low, middle and high levels, and miscount adds every count's difference from the cycles and
    every narrow pulse.
    """
    low, middle, high = levels
    rising, falling = crossings(time, out, middle)
    start, stop = window(rising, falling, after, period, cycles, float(time[-1]))
    if stop > time[-1] * (1 + 1e-9):
        raise PulsesError(f"the window ends at {stop:.6g} s, after the run's end at {time[-1]:.6g} s")
    counts = [count(*crossings(time, out, level), start, stop, period) for level in (low, middle, high)]
    missed = sum(abs(up - cycles) + abs(down - cycles) + narrow for up, down, narrow in counts)
    return missed, counts, start, stop


def count_run(folder):
    """Return the lines that the edge counter prints for one run folder."""
    folder = Path(folder)
    log = folder / LOG
    text = read_log(log)
    period, cycles, after, levels = read_plan(text, log)
    time, out = read_output(folder / RAW)
    missed, counts, start, stop = miscount(time, out, period, cycles, after, levels)
    lines = [f"window_start_py = {start:.10e}"]
    for name, (up, down, narrow) in zip(LEVEL_NAMES, counts):
        lines += [
            f"edges_rising_{name}_py = {up}",
            f"edges_falling_{name}_py = {down}",
            f"pulses_narrow_{name}_py = {narrow}",
        ]
    return lines + [f"miscount_py = {missed}"]


# HAND CALCULATION
# REF's cycle average by hand holds REF constant over the cycle and solves the filter's large-signal
# law, the sum of both input pairs' tanh laws weighted by their tails, for a zero mean current. The
# law's odd terms compress the log-law wave's larger negative excursion and lift REF above IN's
# cycle mean by the rectification shift, 0.063 mV for the sine at 0.4 V and tt. The bench's
# periodic level, from REF forced over a cycle, answers the hand figure's own question and is held
# to half of that shift, so a filter that does not rectify fails. The window average at 200 Hz
# still carries part of its start error, so it is held to the hand figure and to the free run
# within half the shift or 0.1 mV, the resolution that R47 asks of REF's figures, whichever is
# greater. A cycle mean of the wrong sign or of twice its size misses by 2.5 mV or more. The free
# run has settled when its last cycle average moved by a tenth of the tight tolerance or less from
# the one before.
HAND_POINTS = 20000
HAND_FRACTION = 0.5
HAND_FLOOR_MV = 0.1
SETTLED_FRACTION = 0.1
HAND_CELSIUS = 27.0
BENCH_FIGURES = ("ref_average_mv", "ref_level_mv")
FREE_FIGURES = ("ref_level_dc_mv", "tail_pmos_na", "tail_nmos_na", "free_average_mv", "free_change_mv")


def tanh_level(wave, weights, scales):
    """Return the constant REF at which the weighted sum of mean(tanh((wave - REF) / scale)) is zero."""
    wave = np.asarray(wave, dtype=float)

    def current(reference):
        return sum(weight * float(np.mean(np.tanh((wave - reference) / scale))) for weight, scale in zip(weights, scales))

    # The current falls as REF rises, and changes sign between the wave's extremes.
    low, high = float(wave.min()), float(wave.max())
    for _ in range(200):
        middle = (low + high) / 2
        if current(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def hand_average_mv(level, shape, offset_mv, tails, slopes, celsius=HAND_CELSIUS):
    """Return REF's cycle average by hand and the rectification shift, both in mV.

    tails and slopes hold the pmos and nmos pairs' tail currents and slope factors. The DC offset
    offset_mv, REF - IN at an operating point with IN at the level, is added to the law's level.
    """
    shape = check_shape(shape)
    if len(tails) != len(slopes) or not tails:
        raise PulsesError("give a tail current and a slope factor for each input pair")
    if not all(math.isfinite(tail) and tail > 0 for tail in tails):
        raise PulsesError(f"every tail current must be above zero, got {list(tails)}")
    if not all(math.isfinite(slope) and slope > 0 for slope in slopes):
        raise PulsesError(f"every slope factor must be above zero, got {list(slopes)}")
    time = (np.arange(HAND_POINTS) + 0.5) / HAND_POINTS
    wave = waveform(time, shape, 1.0, level)
    scales = [2 * slope * thermal_voltage(celsius) for slope in slopes]
    law = 1000 * tanh_level(wave, tails, scales)
    shift = law - 1000 * cycle_mean(shape, level)
    return law + offset_mv, shift


def hand_tolerance(shift_mv):
    """Return the window average's tolerance in mV, half the rectification shift or the floor, whichever is greater."""
    return max(HAND_FRACTION * abs(shift_mv), HAND_FLOOR_MV)


def log_figures(path, names):
    """Return the named figures of a run log, each finite, or raise."""
    figures = read_figures(read_log(path))
    missing = [name for name in names if name not in figures]
    if missing:
        raise PulsesError(f"{path}: the run printed no {', '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in names):
        raise PulsesError(f"{path}: a figure is not finite")
    return {name: figures[name] for name in names}


def hand_check(bench_log, free_log, level, shape, slopes):
    """Return the report lines comparing the bench's REF figures with the hand figure and the free run, or raise.

    slopes maps "pmos" and "nmos" to the process facts' slope factors.
    """
    bench = log_figures(bench_log, BENCH_FIGURES)
    free = log_figures(free_log, FREE_FIGURES)
    hand, shift = hand_average_mv(
        level,
        shape,
        free["ref_level_dc_mv"],
        (free["tail_pmos_na"], free["tail_nmos_na"]),
        (slopes["pmos"], slopes["nmos"]),
    )
    tight = HAND_FRACTION * abs(shift)
    tolerance = hand_tolerance(shift)
    average = bench["ref_average_mv"]
    periodic = bench["ref_level_mv"]
    lines = [
        f"{SHAPES[check_shape(shape)]} at {level} V: REF cycle average {average:.3f} mV, periodic level {periodic:.3f} mV",
        f"by hand {hand:.3f} mV: cycle mean {1000 * cycle_mean(shape, level):.3f} mV, rectification shift {shift:+.3f} mV,"
        f" DC offset {free['ref_level_dc_mv']:+.3f} mV, tails {free['tail_pmos_na']:.3f} nA pmos and {free['tail_nmos_na']:.3f} nA nmos",
        f"free run {free['free_average_mv']:.3f} mV, {free['free_change_mv']:+.4f} mV from the cycle before",
        f"bench minus hand {average - hand:+.3f} mV, bench minus free run {average - free['free_average_mv']:+.3f} mV,"
        f" periodic level minus hand {periodic - hand:+.3f} mV, tolerances {tolerance:.3f} mV and {tight:.3f} mV for the level",
    ]
    problems = []
    if abs(free["free_change_mv"]) > SETTLED_FRACTION * tight:
        problems.append(f"the free run had not settled, moving {free['free_change_mv']:+.4f} mV in its last cycle")
    if abs(average - hand) > tolerance:
        problems.append("the bench and the hand figure are more than the tolerance apart")
    if abs(average - free["free_average_mv"]) > tolerance:
        problems.append("the bench and the free run are more than the tolerance apart")
    if abs(periodic - hand) > tight:
        problems.append("the periodic level and the hand figure are more than the tolerance apart")
    if problems:
        raise PulsesError("; ".join(lines + problems))
    return lines


# MISSES OVER SAMPLES
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """Return the rows of a signoff values.csv as (row, where, value) with value a float or None."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PulsesError(f"{path}: no such values file") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise PulsesError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise PulsesError(f"{path}, line {number}: expected {len(VALUES_HEADER)} fields, found {len(line)}")
        try:
            value = float(line[2])
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        values.append((line[0], line[1], value))
    return values


def misses(values, rows):
    """Return the report lines of each row's runs whose count is not zero or that gave no figure."""
    lines = []
    for row in rows:
        runs = [(where, value) for name, where, value in values if name == row]
        if not runs:
            raise PulsesError(f"no run of row {row} in the values file")
        missed = [(where, value) for where, value in runs if value != 0]
        lines.append(f"{row}: {len(missed)} of {len(runs)} runs miss")
        for where, value in missed:
            lines.append(f"  {where}: " + ("no figure" if value is None else f"{value:g}"))
    return lines


# SWITCHING TIME OVER SAMPLES
def switching(folder, limit):
    """Return the report lines of t_switch_us over the sample runs in a pulses run folder."""
    folder = Path(folder)
    runs = sorted(folder.glob("*_sample_*"), key=lambda run: int(run.name.rsplit("_", 1)[1]))
    if not runs:
        raise PulsesError(f"{folder}: no sample runs")
    times, failed = [], []
    for run in runs:
        log = run / LOG
        words = re.findall(r"^t_switch_us = (\S+)\s*$", read_log(log), re.MULTILINE)
        if len(words) != 1:
            raise PulsesError(f"{log}: expected one t_switch_us line, found {len(words)}")
        try:
            value = float(words[0])
        except ValueError:
            failed.append(run.name)
            continue
        if not math.isfinite(value):
            raise PulsesError(f"{log}: t_switch_us is not finite")
        times.append((value, run.name))
    lines = [f"{len(runs)} samples, {len(failed)} with no switching time"]
    if times:
        least, greatest = min(times), max(times)
        lines.append(f"t_switch_us from {least[0]:g} ({least[1]}) to {greatest[0]:g} ({greatest[1]})")
    over = [f"{name} {value:g}" for value, name in sorted(times, reverse=True) if value > limit]
    lines.append(f"{len(over)} over {limit:g} us" + (": " + ", ".join(over) if over else ""))
    lines += [f"  {name}: no switching time" for name in failed]
    return lines


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Edge counter and hand check of the slicer's pulses bench.")
    commands = parser.add_subparsers(dest="command", required=True)
    counter = commands.add_parser("count", help="count the edges of one run folder (default $SIGNOFF_DIR)")
    counter.add_argument("folder", nargs="?", help="the run folder with run.log and pulses.raw")
    hand = commands.add_parser("hand", help="compare REF's cycle average in a run log with the hand figure and a free run")
    hand.add_argument("log", help="the pulses bench's run.log")
    hand.add_argument("free", help="the free_run bench's run.log at the same point")
    hand.add_argument("--level", type=float, required=True, help="the run's DC level in V")
    hand.add_argument("--shape", type=int, required=True, help="the run's shape, 0 (sine), 1 (square) or 2 (sawtooth)")
    missed = commands.add_parser("misses", help="count the runs of rows in a signoff values.csv that miss a count of zero")
    missed.add_argument("values", help="spec/values.csv of a signoff sim or run")
    missed.add_argument("rows", nargs="+", help="the rows to count")
    switch = commands.add_parser("switching", help="the least and greatest t_switch_us over the sample runs of a pulses folder")
    switch.add_argument("folder", help="the pulses folder of a signoff sim, spec/pulses")
    switch.add_argument("--limit", type=float, default=5.0, help="the switching time's bound in us")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "count":
            folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise PulsesError("give a run folder, or run under signoff with SIGNOFF_DIR set")
            lines = count_run(folder)
        elif arguments.command == "switching":
            lines = switching(arguments.folder, arguments.limit)
        elif arguments.command == "misses":
            lines = misses(read_values(arguments.values), arguments.rows)
        else:
            slopes = slope_factors(read_text(PROCESS_FACTS, "the process facts"))
            lines = hand_check(arguments.log, arguments.free, arguments.level, arguments.shape, slopes)
    except (PulsesError, StudyError, ValueError) as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
