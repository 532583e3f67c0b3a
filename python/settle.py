import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

MEASURE = Path(__file__).resolve().parent.parent / "benches" / "slicer" / "settle_measure.inc"
FIGURE = re.compile(r"^t_settle_ms = (\S+)$", re.MULTILINE)
REASON = re.compile(r"^settle: (.*)$", re.MULTILINE)
# ngspice exits 0 after most errors in a control script, so its output is searched for them.
ERROR = re.compile(
    r"^\s*(error|fatal)\b.*$|^.*(aborted|interrupted|not available|no such|could not|can't|cannot|invalid).*$",
    re.IGNORECASE | re.MULTILINE,
)
POINTS_PER_RUN = 2000


class SettleError(Exception):
    """The trace can't be measured, or REF does not settle in it."""


# TRACE
def check_trace(time, ref, onset, where):
    """Raise SettleError unless the trace has finite points in rising time, with the step inside it."""
    if len(time) != len(ref) or len(time) < 2:
        raise SettleError(f"{where}: a trace needs two points or more, with a REF value for each time")
    if not all(math.isfinite(value) for value in [*time, *ref, onset]):
        raise SettleError(f"{where}: a time or REF value is not a finite number")
    if time[0] < 0 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise SettleError(f"{where}: times must start at 0 or later and rise from point to point")
    if not time[0] <= onset < time[-1]:
        raise SettleError(f"{where}: the step at {onset} s lies outside the trace, {time[0]} s to {time[-1]} s")


def read_trace(path):
    """Return the times and REF values of a trace file, a time and a value a line as ngspice's wrdata writes them."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SettleError(f"{path}: no such trace file") from None

    time, ref = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise SettleError(f"{path}:{number}: expected a time and a REF value, got {line.strip()!r}")
        try:
            point = [float(word) for word in words]
        except ValueError:
            raise SettleError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        time.append(point[0])
        ref.append(point[1])
    return time, ref


# NGSPICE
def trace_deck(time, ref, onset, final, include=MEASURE):
    """Return a deck that holds the trace in a pwl source on REF and runs the settle bench's measure on it."""
    time = [float(value) for value in time]
    ref = [float(value) for value in ref]
    end = time[-1]
    lines = [
        "* REF settling on a recorded trace",
        f".csparam settle_onset = {float(onset)!r}",
        "VREF ref 0 pwl(",
        *(f"+ {moment!r} {value!r}" for moment, value in zip(time, ref)),
        "+ )",
        "",
        ".control",
        "set num_threads=1",
        f"set settle_final = {float(final)!r}",
        # The pwl's corners are breakpoints, so every point of the trace is a time point.
        f"tran {end / POINTS_PER_RUN!r} {end!r} 0 {end / POINTS_PER_RUN!r}",
        f'.include "{include}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_figure(output):
    """Return t_settle in ms from ngspice's output, or raise SettleError for an error or a failed figure."""
    if errors := [match[0].strip() for match in ERROR.finditer(output)]:
        raise SettleError(f"ngspice: {errors[0]}")
    figures = FIGURE.findall(output)
    if len(figures) != 1:
        raise SettleError(f"ngspice printed {len(figures)} lines 't_settle_ms = number', and one is needed")
    if figures[0] == "failed":
        reason = REASON.search(output)
        raise SettleError(reason[1] if reason else "t_settle_ms failed with no reason printed")
    try:
        value = float(figures[0])
    except ValueError:
        raise SettleError(f"t_settle_ms is not a number: {figures[0]!r}") from None
    if not math.isfinite(value):
        raise SettleError(f"t_settle_ms is not finite: {figures[0]!r}")
    return value


def measure(time, ref, onset, final, folder, include=MEASURE):
    """Return t_settle in ms of a trace, from the settle bench's measure run by ngspice in folder."""
    check_trace([float(value) for value in time], [float(value) for value in ref], float(onset), "trace")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SettleError("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise SettleError("PDK_ROOT is not set, so the kit's .spiceinit can't be found")

    # The kit's start-up file goes beside the deck, since ngspice reads it from the working folder.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    deck = folder / "settle_trace.sp"
    deck.write_text(trace_deck(time, ref, onset, final, include), encoding="utf-8")

    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        raise SettleError(f"ngspice exited with {run.returncode}: {run.stderr.strip()[-300:]}")
    return read_figure(run.stdout + run.stderr)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure t_settle_ms on a recorded trace of REF with the settle bench's measure.")
    parser.add_argument("trace", help="a time in s and REF in V a line, as ngspice's wrdata writes them")
    parser.add_argument("--onset", type=float, required=True, help="time of the step in s")
    parser.add_argument("--final", type=float, required=True, help="REF's final value in V")
    args = parser.parse_args(argv)

    try:
        time, ref = read_trace(args.trace)
        check_trace(time, ref, args.onset, args.trace)
        with tempfile.TemporaryDirectory() as folder:
            value = measure(time, ref, args.onset, args.final, folder)
    except SettleError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    print(f"t_settle_ms = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
