import argparse
import math
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from filter_study import (
    CORNERS,
    MAIN_CORNERS,
    HEADROOM_CORNERS,
    HEADROOM_LIMIT_UT,
    StudyError,
    below_headroom,
    corners,
    finite,
    least_magnitude,
    micrometres,
    parse_instance,
    parse_subcircuit,
    sample_sigma,
    simulate,
    table,
    thermal_voltage,
)

ROOT = Path(__file__).resolve().parent.parent
TRIP_BENCH = ROOT / "benches" / "slicer" / "trip.sp"
NETLIST = ROOT / "build" / "spice" / "comparator.spice"
PROCESS_FACTS = ROOT / "benches" / "devices" / "process_facts.toml"
PENDING = ROOT / "signoff" / "pending"
FLOOR_FILE = ROOT / "build" / "comparator" / "floor.txt"

CELL = "comparator"
PORTS = ("in", "ref", "r", "out", "ibc", "vdd", "vss")
FIGURES = ("hyst_mv", "trip_mv", "t_rise_us", "t_fall_us", "t_switch_us", "delay_us", "idd_na")
TRIP_FIGURES = ("hyst_mv", "trip_mv")
TOLERANCE = 1e-15

# CHECKS
REFERENCES = (0.3, 0.4, 0.8, 0.9)
BUDGET_REFERENCES = (0.4, 0.8)
BUDGET_VDD = 1.2
SWITCH_LIMIT_US = 5.0
CURRENT_LIMIT_NA = 25.0
SWITCH_KEY = "lassotile:comparator:switching-time"
CURRENT_KEY = "lassotile:comparator:current"
FLOOR_MV = 2.5
HAND_RATIO = (0.7, 1.3)
HAND_CELSIUS = 27

# DEVICES
LATCH_DIODE = "xcomparator_latch_a"
FEEDBACK = "xcomparator_feedback_a"
INPUT_PORTS = ("in", "ref", "r")
KINDS = ("pmos", "nmos")


# NETLIST
def read_text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise StudyError(f"cannot read {what} {path}: {error.strerror}") from None


def comparator_instances(text):
    """Return the comparator's instances by name, after checking its ports."""
    ports, instances, _ = parse_subcircuit(text, CELL)
    if ports != PORTS:
        raise StudyError(f"subcircuit {CELL} has ports {' '.join(ports).upper()}, and {' '.join(PORTS).upper()} are needed")
    return {instance.name: instance for instance in instances}


def instance(instances, name):
    if name not in instances:
        raise StudyError(f"subcircuit {CELL} has no instance {name}")
    return instances[name]


def latch_ratio(text):
    """Return alpha, the length of the latch diode over that of its feedback device."""
    instances = comparator_instances(text)
    diode, feedback = instance(instances, LATCH_DIODE), instance(instances, FEEDBACK)
    if diode.model != feedback.model:
        raise StudyError(f"{diode.name} is a {diode.model} and {feedback.name} a {feedback.model}, and one model is needed")
    widths = [micrometres(device.parameters.get("w", ""), f"w of {device.name}") for device in (diode, feedback)]
    if not math.isclose(*widths, rel_tol=1e-9):
        raise StudyError(f"{diode.name} is {widths[0]:g} um wide and {feedback.name} {widths[1]:g} um, and alpha needs equal widths")
    fingers = [device.parameters.get("ng", "1") for device in (diode, feedback)]
    if fingers[0] != fingers[1]:
        raise StudyError(f"{diode.name} has ng={fingers[0]} and {feedback.name} ng={fingers[1]}, and alpha needs equal finger counts")
    lengths = [micrometres(device.parameters.get("l", ""), f"l of {device.name}") for device in (diode, feedback)]
    if min(lengths) <= 0:
        raise StudyError(f"{diode.name} and {feedback.name} need positive lengths, not {lengths[0]:g} um and {lengths[1]:g} um")
    return lengths[0] / lengths[1]


# PROCESS FACTS
def slope_factors(text):
    """Return the weak-inversion slope factor n of each device type at tt and 27 C."""
    try:
        facts = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"the process facts do not parse: {error}") from None
    slopes = {}
    for name in KINDS:
        try:
            value = facts["slope_n"][name]["tt_27"]["below"]
        except (KeyError, TypeError):
            raise StudyError(f"the process facts have no slope_n.{name}.tt_27.below") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"slope_n.{name}.tt_27.below is not a finite number: {value!r}")
        slopes[name] = float(value)
    return slopes


def hand_hysteresis(alpha, slope, celsius):
    """Hysteresis in V of a ratioed latch in weak inversion, 2 n UT ln(alpha)."""
    return 2 * slope * thermal_voltage(celsius) * math.log(alpha)


# PENDING LIST
def pending(key, text):
    """True when key is the first word of a line of the pending list."""
    return any(line.split()[:1] == [key] for line in text.splitlines())


# DECKS
def trip_deck(corner, ref, vdd=None, models=None, seed=None, netlist=NETLIST, bench=None, parameters=None, control=None):
    """Return the trip bench with models, temperature, supply and cell in front of it, and REF set to ref.

    A seed selects the corner's mismatch models unless models names others. Parameters are further
    overrides of the bench's own, and control replaces the bench's control script.
    """
    bench = read_text(TRIP_BENCH, "the trip bench") if bench is None else bench
    vdd = corner.vdd if vdd is None else vdd
    if models is None:
        models = corner.models if seed is None else f"{corner.models}_mismatch"
    overrides = {"ref": ref, **(parameters or {})}

    lines = bench.splitlines()[1:]
    index, defined = bench_parameters(lines)
    unknown = [name for name in overrides if name not in defined]
    if unknown:
        raise StudyError(f"the trip bench's .param line has no {unknown[0]} to override")

    # Later .param lines win, so each override follows the bench's own line.
    lines[index + 1 : index + 1] = [f".param {name}={value!r}" for name, value in overrides.items()]

    if control is not None:
        stripped = [line.strip().lower() for line in lines]
        if ".control" not in stripped or ".endc" not in stripped:
            raise StudyError("the trip bench has no control block to replace")
        begin, end = stripped.index(".control"), stripped.index(".endc")
        lines[begin + 1 : end] = ["set num_threads=1", *control]

    head = [
        f"* comparator trip at {corner.name}",
        f".lib cornerMOSlv.lib {models}",
        f".temp {corner.celsius!r}",
        f".param vdd={vdd!r}",
        f".option abstol={TOLERANCE!r} gmin={TOLERANCE!r}",
        *([f".option seed={seed}"] if seed is not None else []),
        f'.include "{Path(netlist).resolve()}"',
    ]
    return "\n".join(head + lines) + "\n"


def bench_parameters(lines):
    """Return the index of the bench's .param line that sets ref, and the values it sets by name."""
    found = [
        index
        for index, line in enumerate(lines)
        if line.split()[:1] == [".param"] and any(word.lower().startswith("ref=") for word in line.split()[1:])
    ]
    if len(found) != 1:
        raise StudyError(f"the trip bench sets ref in {len(found)} .param lines, and one is needed")
    words = [word.split("=", 1) for word in lines[found[0]].split()[1:]]
    if any(len(pair) != 2 for pair in words):
        raise StudyError("the trip bench's .param line holds a word without a value")
    return found[0], {name.lower(): value for name, value in words}


def bench_connections(bench):
    """Return the bench net on each of the comparator's ports, from its XDUT line."""
    lines = [line.lower().split() for line in bench.splitlines()]
    found = [words for words in lines if words[:1] == ["xdut"]]
    if len(found) != 1:
        raise StudyError(f"the trip bench has {len(found)} XDUT lines, and one is needed")
    device = parse_instance(found[0])
    if device.model != CELL or len(device.nodes) != len(PORTS):
        raise StudyError(f"the trip bench's XDUT is not a {CELL} with {len(PORTS)} ports")
    return dict(zip(PORTS, device.nodes))


def voltage(node, connections):
    """ngspice's expression for a comparator node's voltage in the trip bench."""
    net = connections.get(node, f"xdut.{node}")
    return "0" if net in ("0", "gnd") else f"v({net})"


# RUNS
@dataclass(frozen=True)
class Point:
    corner: str
    ref: float
    vdd: float
    seed: int = None
    # False runs the slow triangle alone, for the trip points.
    switching: bool = True


def trip_figures(point, netlist=NETLIST):
    """Run the trip bench at one point and return its figures."""
    parameters = None if point.switching else {"switching": 0}
    text = trip_deck(CORNERS[point.corner], point.ref, point.vdd, seed=point.seed, netlist=netlist, parameters=parameters)

    # The bench sets optran so that a transient fallback runs long enough to settle every bias
    # node, so the fallback is allowed here.
    values, _ = simulate(text, FIGURES if point.switching else TRIP_FIGURES, fallback=True)
    return values


def run_points(points, jobs, netlist=NETLIST):
    """Return each point's figures, or the StudyError that stopped its run, running jobs at a time."""
    # Each run reads the netlist and the bench afresh, so a rebuild during a long study would mix two designs.
    inputs = [Path(netlist), TRIP_BENCH]
    before = [read_text(path, "an input") for path in inputs]
    if jobs == 1:
        results = [attempt(point, netlist) for point in points]
    else:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(attempt, points, [netlist] * len(points)))
    changed = [path for path, text in zip(inputs, before) if read_text(path, "an input") != text]
    if changed:
        raise StudyError(f"{changed[0]} changed while the runs went on, so they mix two versions")
    return results


def attempt(point, netlist):
    try:
        return trip_figures(point, netlist)
    except StudyError as error:
        return error


def describe(point):
    seed = "" if point.seed is None else f", seed {point.seed}"
    return f"{point.corner} at {point.vdd:g} V, REF = {point.ref:g} V{seed}"


def report_failures(points, results):
    """Print each failed run on stderr and return how many failed."""
    failed = 0
    for point, result in zip(points, results):
        if isinstance(result, StudyError):
            failed += 1
            print(f"comparator_study: {describe(point)}: {result}", file=sys.stderr)
    return failed


def figure_row(point, result):
    row = [point.corner, f"{point.vdd:.2f}", f"{point.ref:.2f}"]
    if isinstance(result, StudyError):
        return row + ["failed"] * len(FIGURES)
    return row + [f"{result[name]:.3f}" for name in FIGURES]


# CORNERS
def corner_points():
    """Each corner at its own supply at every REF, then at the budget supply where that differs."""
    points = [Point(name, ref, CORNERS[name].vdd) for name in MAIN_CORNERS for ref in REFERENCES]
    for name in MAIN_CORNERS:
        for ref in BUDGET_REFERENCES:
            point = Point(name, ref, BUDGET_VDD)
            if point not in points:
                points.append(point)
    return points


def misses(point, values):
    """Return (figure, limit, key) of each check that the point's figures miss."""
    found = []
    if values["t_switch_us"] > SWITCH_LIMIT_US:
        found.append(("t_switch_us", SWITCH_LIMIT_US, SWITCH_KEY))
    if point.vdd == BUDGET_VDD and values["idd_na"] > CURRENT_LIMIT_NA:
        found.append(("idd_na", CURRENT_LIMIT_NA, CURRENT_KEY))
    return found


def corners_command(arguments):
    points = corner_points()
    results = run_points(points, arguments.jobs, arguments.netlist)
    failed = report_failures(points, results)
    listed = read_text(PENDING, "the pending list")

    rows, notes = [], []
    for point, result in zip(points, results):
        if isinstance(result, StudyError):
            rows.append(figure_row(point, result) + ["failed"])
            continue
        verdicts = []
        for name, limit, key in misses(point, result):
            if pending(key, listed):
                verdicts.append(f"{name} over, listed")
                notes.append(f"{describe(point)}: {name} = {result[name]:.3f} is over {limit:g}, a listed miss under {key}")
            else:
                verdicts.append(f"{name} over")
                notes.append(f"{describe(point)}: {name} = {result[name]:.3f} is over {limit:g}")
                failed += 1
        rows.append(figure_row(point, result) + ["; ".join(verdicts) or "ok"])

    print(table(("corner", "vdd_v", "ref_v", *FIGURES, "check"), rows))
    print(f"Checks are t_switch_us <= {SWITCH_LIMIT_US:g} at every point and idd_na <= {CURRENT_LIMIT_NA:g} at {BUDGET_VDD:g} V.")
    for note in notes:
        print(note)
    return 1 if failed else 0


def trip_command(arguments):
    vdd = CORNERS[arguments.corner].vdd if arguments.vdd is None else arguments.vdd
    point = Point(arguments.corner, arguments.ref, vdd, arguments.seed)
    result = attempt(point, arguments.netlist)
    failed = report_failures([point], [result])
    seed = "-" if point.seed is None else str(point.seed)
    print(table(("corner", "vdd_v", "ref_v", *FIGURES, "seed"), [figure_row(point, result) + [seed]]))
    return 1 if failed else 0


# FLOOR
def read_floor(text, names):
    """Return each corner's samples as {seed: (hyst_mv, trip_mv)}, or raise StudyError for a garbled line."""
    samples = {name: {} for name in names}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise StudyError(f"line {number} has {len(words)} words, and corner, seed, hyst_mv and trip_mv are needed")
        corner, seed, hyst, trip = words
        if corner not in samples:
            raise StudyError(f"line {number} names corner {corner!r}, which is not one of {', '.join(names)}")
        if not (seed.isascii() and seed.isdigit()) or int(seed) < 1:
            raise StudyError(f"line {number} has seed {seed!r}, and a whole number from 1 is needed")
        if int(seed) in samples[corner]:
            raise StudyError(f"line {number} repeats seed {int(seed)} of {corner}")
        values = finite(hyst, f"hyst_mv on line {number}"), finite(trip, f"trip_mv on line {number}")
        samples[corner][int(seed)] = values
    if not any(samples.values()):
        raise StudyError("the floor file holds no samples")
    return samples


def extremes(values):
    """Return the (key, value) pairs of the least and the greatest value, the first one on a tie."""
    pairs = list(values.items())
    if not pairs:
        raise StudyError("extremes need one value or more")
    least = greatest = pairs[0]
    for pair in pairs[1:]:
        if pair[1] < least[1]:
            least = pair
        if pair[1] > greatest[1]:
            greatest = pair
    return least, greatest


def floor_problems(samples, count, floor):
    """Return a sentence for each corner without seeds 1 to count, and for each sample below the floor."""
    problems = []
    expected = set(range(1, count + 1))
    for corner, found in samples.items():
        if len(found) != count:
            problems.append(f"{corner} has {len(found)} samples, and {count} are needed")
        elif set(found) != expected:
            problems.append(f"{corner} lacks seed {min(expected - set(found))}")
        for seed, (hyst, _) in sorted(found.items()):
            if hyst < floor:
                problems.append(f"{corner} seed {seed} has hyst_mv = {hyst:.3f}, below the floor of {floor:g}")
    return problems


def floor_table(samples):
    rows = []
    for corner, found in samples.items():
        if len(found) < 2:
            rows.append([corner, str(len(found))] + ["-"] * 8)
            continue
        hyst = {seed: values[0] for seed, values in found.items()}
        (least_seed, least), (greatest_seed, greatest) = extremes(hyst)
        hyst_mean, hyst_sigma = sample_sigma(list(hyst.values()))
        trip_mean, trip_sigma = sample_sigma([values[1] for values in found.values()])
        rows.append([corner, str(len(found)), f"{hyst_mean:.3f}", f"{hyst_sigma:.3f}", f"{least:.3f}", str(least_seed)])
        rows[-1] += [f"{greatest:.3f}", str(greatest_seed), f"{trip_mean:.3f}", f"{trip_sigma:.3f}"]
    header = ("corner", "samples", "hyst_mean_mv", "hyst_sigma_mv", "hyst_least_mv", "least_seed")
    header += ("hyst_greatest_mv", "greatest_seed", "trip_mean_mv", "trip_sigma_mv")
    return table(header, rows)


def check_floor(path, names, count, floor):
    """Print the statistics of a floor file and return its problems, or raise StudyError for an unreadable file."""
    samples = read_floor(read_text(path, "the floor file"), names)
    print(floor_table(samples))
    problems = floor_problems(samples, count, floor)
    print(f"Every sample needs hyst_mv >= {floor:g}.")
    for problem in problems:
        print(problem)
    if not problems:
        print(f"All {sum(len(found) for found in samples.values())} samples pass.")
    return problems


def check_command(arguments):
    names = [corner.name for corner in arguments.corners]
    return 1 if check_floor(arguments.path, names, arguments.samples, arguments.floor) else 0


def floor_command(arguments):
    names = [corner.name for corner in arguments.corners]
    points = [Point(name, arguments.ref, CORNERS[name].vdd, seed, switching=False) for name in names for seed in range(1, arguments.samples + 1)]
    results = run_points(points, arguments.jobs, arguments.netlist)
    failed = report_failures(points, results)

    lines = [
        f"{point.corner} {point.seed} {result['hyst_mv']!r} {result['trip_mv']!r}"
        for point, result in zip(points, results)
        if not isinstance(result, StudyError)
    ]
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("".join(line + "\n" for line in lines), encoding="utf-8")
    print(f"{len(lines)} samples in {output}")

    # Samples that all agree mean the seed did not reach the mismatch models.
    for name in names:
        found = {
            (result["hyst_mv"], result["trip_mv"])
            for point, result in zip(points, results)
            if point.corner == name and not isinstance(result, StudyError)
        }
        if len(found) == 1 and arguments.samples > 1:
            failed += 1
            print(f"comparator_study: every sample at {name} gave the same figures, so mismatch was not applied", file=sys.stderr)

    problems = check_floor(output, names, arguments.samples, FLOOR_MV)
    return 1 if failed or problems else 0


# HAND CALCULATION
def hand_command(arguments):
    alpha = latch_ratio(read_text(arguments.netlist, "the netlist"))
    slopes = slope_factors(read_text(PROCESS_FACTS, "the process facts"))
    slope = (slopes["pmos"] + slopes["nmos"]) / 2
    hand = hand_hysteresis(alpha, slope, HAND_CELSIUS) * 1e3

    point = Point("tt", arguments.ref, CORNERS["tt"].vdd)
    values = trip_figures(point, arguments.netlist)
    bench = values["hyst_mv"]
    ratio = bench / hand
    # The trip points sit at REF + trip_mv +- hyst_mv / 2.
    up = values["trip_mv"] + bench / 2
    down = values["trip_mv"] - bench / 2

    rows = [
        ("alpha", f"{alpha:.4f}", "latch diode l over feedback l"),
        ("n_pmos", f"{slopes['pmos']:.5f}", "slope_n.pmos.tt_27.below"),
        ("n_nmos", f"{slopes['nmos']:.5f}", "slope_n.nmos.tt_27.below"),
        ("n", f"{slope:.5f}", "mean of the two pairs"),
        ("ut_mv", f"{thermal_voltage(HAND_CELSIUS) * 1e3:.4f}", f"at {HAND_CELSIUS} C"),
        ("hand_hyst_mv", f"{hand:.3f}", "2 n UT ln(alpha)"),
        ("bench_hyst_mv", f"{bench:.3f}", f"trip bench at tt, REF = {arguments.ref:g} V"),
        ("up_minus_ref_mv", f"{up:.3f}", "rising trip point"),
        ("down_minus_ref_mv", f"{down:.3f}", "falling trip point"),
        ("ratio", f"{ratio:.3f}", "bench over hand"),
    ]
    print(table(("figure", "value", "source"), rows))

    failed = 0
    if not HAND_RATIO[0] <= ratio <= HAND_RATIO[1]:
        failed += 1
        print(f"The ratio {ratio:.3f} lies outside {HAND_RATIO[0]:g} to {HAND_RATIO[1]:g}.")
    if not down < 0 < up:
        failed += 1
        print("The trip points do not lie on either side of REF, so the sense or the feedback is wrong.")
    return 1 if failed else 0


# HEADROOM
def kind(device):
    for name in KINDS:
        if name in device.model:
            return name
    return None


def input_stage(instances):
    """Return the input devices of each kind, gates on IN, REF or R, and the tail that feeds each one's source.

    The result maps a kind to a list of (tail, input devices on that tail), so that a device on R
    with a tail of its own is found as well as the pairs.
    """
    devices = [device for device in instances.values() if kind(device) and len(device.nodes) == 4]
    inputs = [device for device in devices if device.nodes[1] in INPUT_PORTS]
    stage = {name: [] for name in KINDS}
    for source in dict.fromkeys(device.nodes[2] for device in inputs):
        tails = [
            device
            for device in devices
            if device.nodes[0] == source and device.nodes[2] != source and device.nodes[1] not in INPUT_PORTS
        ]
        if len(tails) != 1:
            raise StudyError(f"{len(tails)} devices drain onto the input devices' source {source}, and one tail is needed")
        fed = [device for device in inputs if device.nodes[2] == source]
        if {kind(device) for device in fed} != {kind(tails[0])}:
            raise StudyError(f"the input devices on {source} and their tail {tails[0].name} are not all of one kind")
        stage[kind(tails[0])].append((tails[0], fed))
    for name in KINDS:
        if not stage[name]:
            raise StudyError(f"subcircuit {CELL} has no {name} input device")
    return stage


def headroom_sweep(corner, start, stop, step, devices, netlist=NETLIST):
    """Sweep IN = REF = R and return the level, and each device's |Vds| at each level."""
    connections = bench_connections(read_text(TRIP_BENCH, "the trip bench"))
    if connections["in"] != connections["r"]:
        raise StudyError("the trip bench does not tie R to IN")

    control = [f"dc vref {start!r} {stop!r} {step!r}", f"let sweep_level = {voltage('ref', connections)}"]
    for device in devices:
        drain, source = (voltage(device.nodes[index], connections) for index in (0, 2))
        control.append(f"let vds_{device.name} = {drain} - {source}")
    vectors = ["sweep_level", *(f"vds_{device.name}" for device in devices)]
    control += ["set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt " + " ".join(vectors)]

    # Zero span and amplitude put IN on REF at DC, so that sweeping VREF moves all three inputs.
    parameters = {"span": 0.0, "amplitude": 0.0}
    text = trip_deck(corner, start, netlist=netlist, parameters=parameters, control=control)
    rows = round((stop - start) / step) + 1

    # With IN on REF the latch sits at its balance point, where some sweep points converge only
    # through ngspice's transient operating point. We allow it, since the tails and inputs drain
    # into diodes and not into the latch.
    _, columns = simulate(text, sweep_names=vectors, sweep_rows=rows, fallback=True)
    return columns["sweep_level"], {device.name: [abs(value) for value in columns[f"vds_{device.name}"]] for device in devices}


def spans(levels, flags):
    """Return the (first, last) level of each run of consecutive true flags."""
    found, first = [], None
    for index, flag in enumerate(flags):
        if flag and first is None:
            first = levels[index]
        if not flag and first is not None:
            found.append((first, levels[index - 1]))
            first = None
    if first is not None:
        found.append((first, levels[-1]))
    return found


def headroom_command(arguments):
    stage = input_stage(comparator_instances(read_text(arguments.netlist, "the netlist")))
    roles = {name: [] for name in KINDS}
    for name in KINDS:
        for tail, fed in stage[name]:
            roles[name] += [(tail, "tail"), *((device, "input") for device in fed)]
    devices = [device for name in KINDS for device, _ in roles[name]]
    ibc = bench_parameters(read_text(TRIP_BENCH, "the trip bench").splitlines())[1].get("ibc", "unset")

    for corner in arguments.corners:
        levels, magnitudes = headroom_sweep(corner, arguments.start, arguments.stop, arguments.step, devices, arguments.netlist)
        ut = thermal_voltage(corner.celsius)
        rows = []
        for device, role in (entry for name in KINDS for entry in roles[name]):
            volts, level = least_magnitude(magnitudes[device.name], levels)
            flag = f"below {HEADROOM_LIMIT_UT:g} UT" if below_headroom(volts, corner.celsius) else "ok"
            rows.append((device.name, role, device.nodes[0], device.nodes[2], f"{volts * 1e3:.1f}", f"{volts / ut:.2f}", f"{level:.3f}", flag))
        print(f"{corner.name}, VDD = {corner.vdd:g} V, {corner.celsius:g} C, UT = {ut * 1e3:.2f} mV, IBC = {ibc} from the trip bench")
        print(table(("device", "role", "drain", "source", "least_vds_mv", "least_vds_ut", "level_v", "flag"), rows))

        for name in KINDS:
            names = [device.name for device, _ in roles[name]]
            flags = [all(not below_headroom(magnitudes[item][index], corner.celsius) for item in names) for index in range(len(levels))]
            where = " and ".join(f"from {first:.2f} V to {last:.2f} V" for first, last in spans(levels, flags)) or "nowhere in the sweep"
            print(f"The {name} side's tails and inputs keep {HEADROOM_LIMIT_UT:g} UT {where}.")
        print()
    return 0


# COMMAND LINE
def parser():
    parser = argparse.ArgumentParser(description="Study the slicer's comparator on its trip bench at the kit's corners.")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="SPICE file that defines subcircuit comparator")
    commands = parser.add_subparsers(dest="command", required=True)
    main_corners = ",".join(MAIN_CORNERS)

    trip = commands.add_parser("trip", help="one run of the trip bench")
    trip.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    trip.add_argument("--ref", type=float, default=0.4)
    trip.add_argument("--vdd", type=float, default=None, help="supply in V, the corner's own by default")
    trip.add_argument("--seed", type=int, default=None, help="mismatch seed, nominal models without one")

    corner_check = commands.add_parser("corners", help="figures at every corner and REF, with the switching-time and current checks")
    corner_check.add_argument("--jobs", type=int, default=1)

    floor = commands.add_parser("floor", help="hysteresis of mismatch samples against its floor")
    floor.add_argument("--samples", type=int, default=40)
    floor.add_argument("--corners", type=corners, default=corners(main_corners))
    floor.add_argument("--ref", type=float, default=0.4)
    floor.add_argument("--jobs", type=int, default=1)
    floor.add_argument("--output", type=Path, default=FLOOR_FILE)

    check = commands.add_parser("check", help="check a floor file")
    check.add_argument("path", type=Path)
    check.add_argument("--floor", type=float, default=FLOOR_MV)
    check.add_argument("--samples", type=int, default=40)
    check.add_argument("--corners", type=corners, default=corners(main_corners))

    hand = commands.add_parser("hand", help="hysteresis at tt against the hand calculation")
    hand.add_argument("--ref", type=float, default=0.4)

    headroom = commands.add_parser("headroom", help="least |Vds| of the tails and input devices over a sweep of IN = REF = R")
    headroom.add_argument("--start", type=float, default=0.25)
    headroom.add_argument("--stop", type=float, default=0.92)
    headroom.add_argument("--step", type=float, default=0.01)
    headroom.add_argument("--corners", type=corners, default=corners(",".join(HEADROOM_CORNERS)))
    return parser


COMMANDS = {
    "trip": trip_command,
    "corners": corners_command,
    "floor": floor_command,
    "check": check_command,
    "hand": hand_command,
    "headroom": headroom_command,
}


def main(argv=None):
    arguments = parser().parse_args(argv)
    if getattr(arguments, "jobs", 1) < 1:
        print("comparator_study: --jobs needs one or more", file=sys.stderr)
        return 2
    if getattr(arguments, "samples", 2) < 2:
        print("comparator_study: a sigma needs two samples or more", file=sys.stderr)
        return 2
    if arguments.command == "headroom" and not (arguments.step > 0 and arguments.stop > arguments.start):
        print("comparator_study: headroom needs --stop above --start and a positive --step", file=sys.stderr)
        return 2

    began = time.monotonic()
    try:
        code = COMMANDS[arguments.command](arguments)
    except StudyError as error:
        print(f"comparator_study: {error}", file=sys.stderr)
        return 1
    print(f"comparator_study: {arguments.command} took {time.monotonic() - began:.1f} s", file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
