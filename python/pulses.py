import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

from stimulus import SHAPES, check_shape, cycle_mean

RAW = "pulses.raw"
LOG = "run.log"
NARROW_FRACTION = 0.05
PLAN = re.compile(
    r"^count plan: period (\S+) cycles (\S+) after (\S+) threshold (\S+)\s*$",
    re.MULTILINE,
)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
# The hand figure is a linear filter's. The OTA's odd law compresses the log-law wave's larger
# negative excursion and lifts REF by a few tenths of a millivolt, which the tolerance allows. A
# cycle mean of the wrong sign or of twice its size misses by 6.5 mV or more.
HAND_TOLERANCE_MV = 1.0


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


def read_plan(text, where):
    """Return period, cycles, window start bound and threshold from the line that the bench echoes."""
    found = PLAN.findall(text)
    if len(found) != 1:
        raise PulsesError(f"{where}: expected one 'count plan' line, found {len(found)}")
    try:
        period, cycles, after, threshold = (float(word) for word in found[0])
    except ValueError:
        raise PulsesError(f"{where}: the count plan holds a word that is not a number: {found[0]}") from None
    if not all(math.isfinite(value) for value in (period, cycles, after, threshold)):
        raise PulsesError(f"{where}: the count plan holds a value that is not finite")
    if period <= 0 or cycles < 1 or cycles != int(cycles):
        raise PulsesError(f"{where}: the count plan needs a period above zero and a whole number of cycles")
    return period, int(cycles), after, threshold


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


def miscount(time, out, period, cycles, after, threshold):
    """Return (miscount, rising, falling, narrow, start, stop) over the run's window of whole cycles."""
    rising, falling = crossings(time, out, threshold)
    start, stop = window(rising, falling, after, period, cycles, float(time[-1]))
    if stop > time[-1] * (1 + 1e-9):
        raise PulsesError(f"the window ends at {stop:.6g} s, after the run's end at {time[-1]:.6g} s")
    up, down, narrow = count(rising, falling, start, stop, period)
    return abs(up - cycles) + abs(down - cycles) + narrow, up, down, narrow, start, stop


def count_run(folder):
    """Return the lines that the edge counter prints for one run folder."""
    folder = Path(folder)
    log = folder / LOG
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise PulsesError(f"{log}: no such log") from None
    period, cycles, after, threshold = read_plan(text, log)
    time, out = read_output(folder / RAW)
    missed, up, down, narrow, start, stop = miscount(time, out, period, cycles, after, threshold)
    return [
        f"window_start_py = {start:.10e}",
        f"edges_rising_py = {up}",
        f"edges_falling_py = {down}",
        f"pulses_narrow_py = {narrow}",
        f"miscount_py = {missed}",
    ]


# HAND CALCULATION
def hand_average_mv(level, shape, dc_offset_mv):
    """Return REF's cycle average by hand in mV: IN's cycle mean plus the filter's DC REF - IN."""
    return 1000 * cycle_mean(check_shape(shape), level) + dc_offset_mv


def hand_check(log, level, shape):
    """Return the report lines comparing the bench's REF cycle average with the hand figure, or raise."""
    log = Path(log)
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise PulsesError(f"{log}: no such log") from None
    figures = read_figures(text)
    missing = [name for name in ("ref_average_mv", "ref_dc_mv", "ref_drift_mv") if name not in figures]
    if missing:
        raise PulsesError(f"{log}: the bench printed no {', '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in ("ref_average_mv", "ref_dc_mv", "ref_drift_mv")):
        raise PulsesError(f"{log}: a REF figure is not finite")
    hand = hand_average_mv(level, shape, figures["ref_dc_mv"])
    difference = figures["ref_average_mv"] - hand
    lines = [
        f"{SHAPES[check_shape(shape)]} at {level} V: REF cycle average {figures['ref_average_mv']:.3f} mV,"
        f" by hand {hand:.3f} mV (cycle mean plus the DC offset of {figures['ref_dc_mv']:.3f} mV),"
        f" difference {difference:+.3f} mV, drift {figures['ref_drift_mv']:+.3f} mV a cycle",
    ]
    if abs(difference) > HAND_TOLERANCE_MV:
        raise PulsesError(lines[0] + f"; more than {HAND_TOLERANCE_MV} mV apart")
    return lines


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Edge counter and hand check of the slicer's pulses bench.")
    commands = parser.add_subparsers(dest="command", required=True)
    counter = commands.add_parser("count", help="count the edges of one run folder (default $SIGNOFF_DIR)")
    counter.add_argument("folder", nargs="?", help="the run folder with run.log and pulses.raw")
    hand = commands.add_parser("hand", help="compare REF's cycle average in a run log with the hand figure")
    hand.add_argument("log", help="the bench's run.log")
    hand.add_argument("--level", type=float, required=True, help="the run's DC level in V")
    hand.add_argument("--shape", type=int, required=True, help="the run's shape, 0 (sine), 1 (square) or 2 (sawtooth)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "count":
            folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise PulsesError("give a run folder, or run under signoff with SIGNOFF_DIR set")
            lines = count_run(folder)
        else:
            lines = hand_check(arguments.log, arguments.level, arguments.shape)
    except (PulsesError, ValueError) as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
