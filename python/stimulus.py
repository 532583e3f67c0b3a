import argparse
import math
import numbers
import sys
from pathlib import Path

import numpy as np

AMPLITUDE = 0.036
MODULATION = 0.505
SHAPES = {0: "sine", 1: "square", 2: "sawtooth"}
EDGE = 0.001
TOP = 1e-6
INCLUDE = Path(__file__).resolve().parent.parent / "benches" / "slicer" / "stimulus.inc"


# ARGUMENTS
def check_shape(shape):
    """Return the shape as 0 (sine), 1 (square) or 2 (sawtooth), or raise ValueError."""
    if isinstance(shape, numbers.Real) and not isinstance(shape, bool) and shape in SHAPES:
        return int(shape)
    raise ValueError(f"unknown shape {shape!r}, expected 0 (sine), 1 (square) or 2 (sawtooth)")


def check_frequency(freq):
    if not (isinstance(freq, numbers.Real) and math.isfinite(freq) and freq > 0):
        raise ValueError(f"frequency must be above zero, got {freq!r}")
    return float(freq)


def check_law(a, m):
    if not (isinstance(a, numbers.Real) and math.isfinite(a)):
        raise ValueError(f"amplitude a must be a finite number, got {a!r}")
    if not (isinstance(m, numbers.Real) and 0 <= m < 1):
        raise ValueError(f"modulation m must be at least 0 and below 1, got {m!r}")
    return float(a), float(m)


def check_time_constant(tau):
    if not (isinstance(tau, numbers.Real) and math.isfinite(tau) and tau > 0):
        raise ValueError(f"time constant tau must be above zero, got {tau!r}")
    return float(tau)


# WAVEFORM
def unit_wave(time, shape, freq, phase=0.0):
    """Return s(t) of unit peak, with phase a fraction of a cycle added to f t."""
    shape = check_shape(shape)
    freq = check_frequency(freq)
    cycle = np.asarray(time, dtype=float) * freq + phase
    fraction = cycle - np.floor(cycle)

    if shape == 0:
        return np.sin(2 * np.pi * cycle)
    if shape == 1:
        return np.where(fraction < 0.5, 1.0, -1.0)
    return 2 * fraction - 1


def waveform(time, shape, freq, level, a=AMPLITUDE, m=MODULATION, phase=0.0):
    """Return v(t) = level + a ln(1 + m s(t)) in volts."""
    a, m = check_law(a, m)
    return level + a * np.log1p(m * unit_wave(time, shape, freq, phase))


def peaks(a=AMPLITUDE, m=MODULATION):
    """Return the largest and smallest excursion from the level, a ln(1 + m) and a ln(1 - m)."""
    a, m = check_law(a, m)
    return a * math.log1p(m), a * math.log1p(-m)


def cycle_mean(shape, level=0.0, a=AMPLITUDE, m=MODULATION):
    """Return the mean of v over one cycle, from the closed form for each shape."""
    shape = check_shape(shape)
    a, m = check_law(a, m)

    if shape == 0:
        offset = math.log((1 + math.sqrt(1 - m * m)) / 2)
    elif shape == 1:
        offset = (math.log1p(m) + math.log1p(-m)) / 2
    elif m == 0:
        offset = 0.0
    else:
        offset = ((1 + m) * math.log1p(m) - (1 - m) * math.log1p(-m)) / (2 * m) - 1
    return level + a * offset


# FIRST-ORDER LOW-PASS
def cycle_points(shape, points):
    """Return times (fractions of a cycle) and s over one cycle, with each jump as two points at one time."""
    fraction = np.linspace(0.0, 1.0, points + 1)
    if shape == 0:
        return fraction, np.sin(2 * np.pi * fraction)
    if shape == 1:
        half = points // 2
        time = np.concatenate([fraction[: half + 1], fraction[half:]])
        wave = np.concatenate([np.ones(half + 1), -np.ones(points - half + 1)])
        return time, wave
    time = np.append(fraction, 1.0)
    wave = np.append(2 * fraction - 1, -1.0)
    return time, wave


def steady_state(shape, freq, tau, level=0.0, a=AMPLITUDE, m=MODULATION, points=4000):
    """Return time, IN and REF over one cycle once REF, the output of tau dREF/dt = IN - REF, repeats each cycle."""
    shape = check_shape(shape)
    freq = check_frequency(freq)
    tau = check_time_constant(tau)
    a, m = check_law(a, m)
    fraction, unit = cycle_points(shape, points)
    time = fraction / freq
    wave = level + a * np.log1p(m * unit)

    # The exact response to a linear input segment, so the grid only has to follow the wave's shape.
    step = np.diff(time)
    decay = np.exp(-step / tau)
    slope = np.divide(np.diff(wave), step, out=np.zeros_like(step), where=step > 0)

    def sweep(start):
        reference = np.empty_like(wave)
        reference[0] = start
        for index in range(len(step)):
            if step[index] == 0:
                reference[index + 1] = reference[index]
                continue
            lag = slope[index] * tau
            reference[index + 1] = wave[index + 1] - lag + (reference[index] - wave[index] + lag) * decay[index]
        return reference

    # REF after one cycle is linear in its start, so two sweeps give the periodic start.
    from_zero = sweep(0.0)[-1]
    gain = math.exp(-1 / (freq * tau))
    reference = sweep(from_zero / (1 - gain))
    return time, wave, reference


def largest_difference(shape, freq, tau, a=AMPLITUDE, m=MODULATION):
    """Return the largest IN - REF over a cycle in the periodic steady state."""
    _, wave, reference = steady_state(shape, freq, tau, a=a, m=m)
    return float(np.max(wave - reference))


# NGSPICE INCLUDE
def include_text(a=AMPLITUDE, m=MODULATION):
    """Return the ngspice include with the log-law subcircuit and the cycle-mean parameter."""
    a, m = check_law(a, m)
    sine, square, sawtooth = (cycle_mean(shape, a=a, m=m) for shape in SHAPES)
    lines = [
        "* Generated by python/stimulus.py. Regenerate it with",
        "*     python3 python/stimulus.py --write benches/slicer/stimulus.inc",
        f"* Log-law source v = level + {a:g}*ln(1 + {m:g}*s), s a unit sine (shape 0), square (1) or sawtooth (2).",
        "* Subcircuit loglaw has one pin, out. phase is a fraction of a cycle.",
        f"* The square's edges and the sawtooth's fall take {EDGE:g} of the period, so the simulator gets breakpoints.",
        "* Each square edge ends where the ideal wave switches, so s(0) is +1 at phase 0 and -1 at phase 0.5.",
        f"* The sawtooth's top lasts {TOP:g} of the period, because ngspice reads a pulse width of 0 as unset",
        "* and would hold the top until the period ends.",
        "* loglaw_mean is the cycle mean for the deck's level and shape, for REF's .ic, so the deck",
        "* defines level and shape with .param before it includes this file.",
        "* An unknown shape divides by zero, which stops the run instead of giving a flat input.",
        "",
        "* CYCLE MEAN",
        f".param loglaw_mean = {{level + (shape == 0 ? {sine:.9e} : shape == 1 ? {square:.9e}"
        f" : shape == 2 ? {sawtooth:.9e} : 1/0)}}",
        "",
        ".subckt loglaw out params: freq=1k level=0.4 shape=0 phase=0",
        "",
        "* UNIT WAVES",
        "Vsine sine 0 sin(0 1 {freq} 0 0 {360*phase})",
        f"Vsquare square 0 pulse(1 -1 {{({0.5 - EDGE:g} - phase)/freq}} {{{EDGE:g}/freq}} {{{EDGE:g}/freq}}"
        f" {{{0.5 - EDGE:g}/freq}} {{1/freq}})",
        f"Vsawtooth sawtooth 0 pulse(-1 1 {{-phase/freq}} {{{1 - EDGE - TOP:.9g}/freq}} {{{EDGE:g}/freq}} {{{TOP:g}/freq}} {{1/freq}})",
        "",
        "* SELECTION",
        "Bunit unit 0 V = {shape} == 0 ? v(sine) : ({shape} == 1 ? v(square) : ({shape} == 2 ? v(sawtooth) : 1/0))",
        "",
        "* LOG LAW",
        f"Bout out 0 V = {{level}} + {a:g}*ln(1 + {m:g}*v(unit))",
        ".ends loglaw",
    ]
    return "\n".join(lines) + "\n"


# FIGURES
def figures(shapes, freq, tau, a=AMPLITUDE, m=MODULATION):
    """Return the lines that the command line prints, in mV."""
    high, low = peaks(a, m)
    lines = [f"peak_high_mv = {1e3 * high:.3f}", f"peak_low_mv = {1e3 * low:.3f}"]
    for shape in shapes:
        lines.append(f"{SHAPES[shape]}_mean_mv = {1e3 * cycle_mean(shape, a=a, m=m):.3f}")
    for shape in shapes:
        lines.append(f"{SHAPES[shape]}_difference_mv = {1e3 * largest_difference(shape, freq, tau, a, m):.2f}")
    return lines


def shape_argument(text):
    """Read a shape from the command line as a number where it is one, so that check_shape names it."""
    try:
        return float(text)
    except ValueError:
        return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the log-law stimulus, and the ngspice include that carries it.")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--write", metavar="FILE", help="write the ngspice include to FILE")
    action.add_argument("--check", metavar="FILE", nargs="?", const=str(INCLUDE), help="fail when FILE differs from what --write gives (default %(const)s)")
    parser.add_argument("--shape", type=shape_argument, help="print the figures of one shape, 0 (sine), 1 (square) or 2 (sawtooth) (default all)")
    parser.add_argument("--freq", type=float, default=200.0, help="frequency of the low-pass figures in Hz (default %(default)s)")
    parser.add_argument("--tau", type=float, default=2.2e-3, help="time constant of the low-pass figures in s (default %(default)s)")
    parser.add_argument("--a", type=float, default=AMPLITUDE, help="log-law amplitude in V (default %(default)s)")
    parser.add_argument("--m", type=float, default=MODULATION, help="modulation depth (default %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.write:
            Path(arguments.write).write_text(include_text(arguments.a, arguments.m), encoding="utf-8")
            return 0
        if arguments.check:
            if Path(arguments.check).read_text(encoding="utf-8") != include_text(arguments.a, arguments.m):
                print(f"stimulus: {arguments.check} differs from what python/stimulus.py writes", file=sys.stderr)
                return 1
            return 0
        shapes = list(SHAPES) if arguments.shape is None else [check_shape(arguments.shape)]
        for line in figures(shapes, arguments.freq, arguments.tau, arguments.a, arguments.m):
            print(line)
    except OSError as error:
        print(f"stimulus: cannot use {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"stimulus: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
