import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

PORTS = ("in", "ref", "ibf", "vdd", "vss")
# The slicer adds the comparator's output and bias to the filter's ports.
SLICER_PORTS = ("in", "ref", "out", "ibf", "ibc", "vdd", "vss")
IBC = 1e-9
OUT_LOAD = "50f"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
HEADROOM_LIMIT_UT = 4.0
# Drain and source diffusions of a one-finger kit device reach z1 = 0.34 um from the gate.
DIFFUSION_LENGTH_UM = 0.34
ONSET = 1e-3
EDGE = 1e-6
RUN = 60e-3
TRANSIENT_STEP = 20e-6
SETTLED_FRACTION = 1 - math.exp(-1)
TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
}
SETTLE_BENCH = Path(__file__).resolve().parent.parent / "benches" / "slicer" / "settle.sp"
SETTLE_MEASURE = SETTLE_BENCH.parent / "settle_measure.inc"
FIGURE = re.compile(r"^(\S+) = (\S+)\s*$", re.MULTILINE)
# ngspice exits 0 after most errors, so its output is searched for them.
ERROR = re.compile(r"^.*\berror\b.*$|^.*simulation\(s\) aborted.*$", re.IGNORECASE | re.MULTILINE)
TRANSIENT_OP = re.compile(r"gmin stepping failed.*?Transient op started", re.IGNORECASE | re.DOTALL)


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    capacitors: str
    vdd: float
    celsius: float


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "mos_tt", "cap_typ", 1.2, 27),
        Corner("ss_cold", "mos_ss", "cap_wcs", 1.08, -40),
        Corner("ff_hot", "mos_ff", "cap_bcs", 1.32, 85),
        Corner("ff85_1v08", "mos_ff", "cap_bcs", 1.08, 85),
    )
}
MAIN_CORNERS = ("tt", "ss_cold", "ff_hot")
HEADROOM_CORNERS = ("ss_cold", "ff85_1v08")


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    parameters: dict


class StudyError(Exception):
    """A run failed, or its output or the netlist can't be read."""


# NETLIST
def logical_lines(text):
    """Return the netlist's lines with continuations joined, comments dropped and letters in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = re.split(r"\s[;$]", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StudyError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_subcircuit(text, cell):
    """Return the ports and the instances of subcircuit cell, and its body lines as written."""
    lines = logical_lines(text)
    cell = cell.lower()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise StudyError(f"the netlist defines subcircuit {cell} {len(starts)} times, and once is needed")
    header = lines[starts[0]].split()
    ports = tuple(word for word in header[2:] if "=" not in word)

    instances, body = [], []
    for line in lines[starts[0] + 1 :]:
        words = line.split()
        if words[0] == ".ends":
            return ports, instances, body
        if words[0].startswith(".subckt"):
            raise StudyError(f"subcircuit {cell} holds a nested .subckt, which this tool does not read")
        body.append(line)
        if words[0].startswith("."):
            continue
        instances.append(parse_instance(words))
    raise StudyError(f"subcircuit {cell} has no .ends")


def parse_instance(words):
    """Split an instance line into nodes, model and parameters."""
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if name[0] in "xm":
        if len(positional) < 2:
            raise StudyError(f"instance {name} has no nodes and model")
        return Instance(name, tuple(positional[:-1]), positional[-1], parameters)
    if name[0] in "crlvi":
        return Instance(name, tuple(positional[:2]), name[0], parameters)
    raise StudyError(f"instance {name} is of a kind this tool does not read")


def terminal_names(instance):
    if instance.model in TERMINALS:
        return TERMINALS[instance.model]
    if instance.model in "crl":
        return ("plus", "minus")
    raise StudyError(f"instance {instance.name} uses {instance.model}, whose terminals this tool does not know")


def micrometres(value, where):
    """Read a length such as 20u or 1.5e-7 and return it in um."""
    match = re.fullmatch(r"([-+0-9.e]+)(u|n|m)?", value)
    if match is None:
        raise StudyError(f"{where} is not a length this tool reads: {value!r}")
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, None: 1.0}[match[2]]
    return float(match[1]) * scale * 1e6


def node_voltage(node, ports):
    """Name of the vector that holds a subcircuit node's voltage in the bench."""
    if node in ("0", "gnd"):
        return None
    if node in ports:
        return f"v({node})"
    return f"v(xdut.{node})"


def model_instance(instance):
    """ngspice's name of the kit's model instance inside a device subcircuit."""
    return f"n.xdut.{instance.name}.n{instance.model}"


# PHYSICS
def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


def least_magnitude(values, sweep):
    """Return the least |value| and the sweep point where it occurs, the first one on a tie."""
    if len(values) != len(sweep) or not values:
        raise StudyError("a sweep needs one value or more, with a sweep point for each")
    index = min(range(len(values)), key=lambda position: abs(values[position]))
    return abs(values[index]), sweep[index]


def below_headroom(volts, celsius):
    return volts / thermal_voltage(celsius) < HEADROOM_LIMIT_UT


def crossing_tau(times, values, onset, final):
    """Return the time from onset until values first reach 63.2 % of the way from their value at onset to final."""
    if len(times) != len(values) or len(times) < 2:
        raise StudyError("a trace needs two points or more, with a value for each time")
    if not times[0] <= onset < times[-1]:
        raise StudyError(f"the step at {onset} s lies outside the trace")
    start = next(value for moment, value in zip(times, values) if moment >= onset)
    if final == start:
        raise StudyError("the final value equals the value at the step, so there is no swing to time")
    target = start + SETTLED_FRACTION * (final - start)

    for index in range(1, len(times)):
        if times[index] <= onset:
            continue
        before = (values[index - 1] - target) * (final - start)
        after = (values[index] - target) * (final - start)
        if before < 0 <= after:
            fraction = (target - values[index - 1]) / (values[index] - values[index - 1])
            crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
            return crossing - onset
    raise StudyError("the trace never reaches 63.2 % of its final value")


def sample_sigma(values):
    """Return the mean and the sample standard deviation."""
    if len(values) < 2:
        raise StudyError("a standard deviation needs two samples or more")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# NGSPICE OUTPUT
def check_output(text, fallback=False):
    """Raise StudyError for an error, or for an operating point found by the transient fallback unless allowed."""
    if match := ERROR.search(text):
        raise StudyError(f"ngspice: {match[0].strip()}")
    if TRANSIENT_OP.search(text) and not fallback:
        raise StudyError("ngspice: gmin and source stepping failed, and the operating point came from the transient fallback")


def finite(word, what):
    """Return a printed number, or raise StudyError for one that does not parse or is not finite."""
    try:
        number = float(word)
    except ValueError:
        raise StudyError(f"{what} is not a number: {word!r}") from None
    if not math.isfinite(number):
        raise StudyError(f"{what} is not finite: {word!r}")
    return number


def read_values(text, names, fallback=False):
    """Return the printed value of each name, or raise StudyError for a missing, repeated or non-finite one."""
    check_output(text, fallback)
    printed = {}
    for name, value in FIGURE.findall(text):
        printed.setdefault(name.lower(), []).append(value)

    values = {}
    for name in names:
        found = printed.get(name.lower(), [])
        if len(found) != 1:
            raise StudyError(f"ngspice printed {name} {len(found)} times, and once is needed")
        values[name] = finite(found[0], name)
    return values


def read_columns(text, names, rows):
    """Read a wrdata file with a header line of vector names and return each named column, of rows values unless None."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise StudyError("the sweep file is empty")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise StudyError(f"the sweep file has no column {missing[0]}")
    if rows is not None and len(lines) - 1 != rows:
        raise StudyError(f"the sweep file has {len(lines) - 1} rows, and {rows} are needed")

    columns = {name: [] for name in names}
    for line in lines[1:]:
        if len(line) != len(header):
            raise StudyError(f"a sweep row has {len(line)} values for {len(header)} columns")
        for name in names:
            columns[name].append(finite(line[header.index(name.lower())], f"{name} in the sweep file"))
    return columns


# DECKS
def nodeset_lines(nodeset):
    """Turn 'g=0.1 gc=0.2' into a .nodeset line on the nodes inside the bench's instance."""
    if not nodeset:
        return []
    pairs = []
    for word in nodeset.split():
        node, equals, value = word.partition("=")
        if not equals or not node:
            raise StudyError(f"--nodeset takes node=volts pairs, not {word!r}")
        try:
            volts = float(value)
        except ValueError:
            raise StudyError(f"--nodeset value of {node} is not a number: {value!r}") from None
        pairs.append(f"v(xdut.{node.lower()})={volts!r}")
    return [".nodeset " + " ".join(pairs)]


def deck(study, corner, level, control, models=None, tolerance=1e-15, source=None, extra=(), subcircuit=None):
    """Return a deck with the cell between its sources at corner and IN at level, running control."""
    models = models or corner.models
    source = source or f"dc {level!r}"
    lines = [
        f"* {study.cell} {corner.name}",
        f".lib cornerMOSlv.lib {models}",
        f".lib cornerCAP.lib {corner.capacitors}",
        f".temp {corner.celsius!r}",
        f".option abstol={tolerance!r} gmin={tolerance!r}",
        *extra,
        f'.include "{study.netlist}"',
        *(subcircuit or []),
        "",
        f"VDD vdd 0 {corner.vdd!r}",
        "VSS vss 0 0",
        f"IBF ibf 0 {study.ibf!r}",
        *([f"IBC ibc 0 {IBC!r}", f"COUT out 0 {OUT_LOAD}"] if "ibc" in study.ports else []),
        f"VIN in 0 {source}",
        "XDUT " + " ".join(study.ports) + " " + (f"{study.cell}_sensed" if subcircuit else study.cell),
        *study.nodeset,
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(text, names=(), sweep_names=(), sweep_rows=None, fallback=False):
    """Run a deck with ngspice in its own folder and return the printed values and the sweep file's columns."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise StudyError("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set, so the kit's .spiceinit can't be found")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

    # ngspice reads the kit's start-up file from the working folder.
    with tempfile.TemporaryDirectory(prefix="filter_study_") as folder:
        shutil.copy(spiceinit, folder)
        (Path(folder) / "deck.sp").write_text(text, encoding="utf-8")
        environment = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
        output = run.stdout + run.stderr
        if run.returncode != 0:
            raise StudyError(f"ngspice exited with {run.returncode}: {output.strip()[-300:]}")
        values = read_values(output, names, fallback)
        columns = {}
        if sweep_names:
            sweep = Path(folder) / "sweep.txt"
            if not sweep.is_file():
                raise StudyError("ngspice wrote no sweep file")
            columns = read_columns(sweep.read_text(encoding="utf-8"), sweep_names, sweep_rows)
    return values, columns


# STUDIES
class Study:
    def __init__(self, netlist, cell, ibf, nodeset):
        self.netlist = Path(netlist).resolve()
        self.cell = cell.lower()
        self.ibf = ibf
        self.nodeset = nodeset_lines(nodeset)
        try:
            text = self.netlist.read_text(encoding="utf-8")
        except OSError as error:
            raise StudyError(f"cannot read {netlist}: {error.strerror}") from None
        self.ports, self.instances, self.body = parse_subcircuit(text, self.cell)
        if sorted(self.ports) not in (sorted(PORTS), sorted(SLICER_PORTS)):
            raise StudyError(
                f"subcircuit {self.cell} has ports {' '.join(self.ports)}, and {' '.join(PORTS).upper()} or {' '.join(SLICER_PORTS).upper()} are needed"
            )
        self.failures = 0

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name.lower():
                return instance
        raise StudyError(f"subcircuit {self.cell} has no instance {name}")

    def attempt(self, what, action):
        """Run action, or count it failed and say why on stderr."""
        try:
            return action()
        except StudyError as error:
            self.failures += 1
            print(f"filter_study: {what}: {error}", file=sys.stderr)
            return None

    def offset(self, corner, level, models=None, tolerance=1e-15, extra=()):
        """REF - IN in V and the current drawn from VDD in A at one operating point."""
        control = ["op", "let ref_minus_in = v(ref) - v(in)", "let supply = -i(vdd)", "print ref_minus_in supply"]
        text = deck(self, corner, level, control, models=models, tolerance=tolerance, extra=extra)
        values, _ = simulate(text, ["ref_minus_in", "supply"])
        return values["ref_minus_in"], values["supply"]

    def headroom(self, corner, start, stop, step, devices):
        """Least |Vds| of each device over a sweep of IN, and IN where it occurs."""
        rows = round((stop - start) / step) + 1
        control = ["dc vin {!r} {!r} {!r}".format(start, stop, step)]
        names = []
        for instance in devices:
            drain, source = (node_voltage(instance.nodes[index], self.ports) or "0" for index in (0, 2))
            control.append(f"let vds_{instance.name} = {drain} - {source}")
            names.append(f"vds_{instance.name}")
        control += ["let in_level = v(in)", "set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt in_level " + " ".join(names)]
        _, columns = simulate(deck(self, corner, start, control), sweep_names=["in_level", *names], sweep_rows=rows)
        return {name[4:]: least_magnitude(columns[name], columns["in_level"]) for name in names}

    def sensed_terminals(self, net="ref"):
        """Every device terminal on a net of the cell, as (instance, terminal name, terminal index)."""
        found = []
        for instance in self.instances:
            for index, node in enumerate(instance.nodes):
                if node == net:
                    found.append((instance, terminal_names(instance)[index], index))
        if not found:
            raise StudyError(f"no terminal of subcircuit {self.cell} is on {net.upper()}")
        return found

    def sensed_subcircuit(self, net="ref"):
        """The cell under a new name, with a zero-volt source between a net and each terminal on it."""
        terminals = self.sensed_terminals(net)
        renamed = {(instance.name, index) for instance, _, index in terminals}
        lines = [f".subckt {self.cell}_sensed " + " ".join(self.ports)]
        for line in self.body:
            words = line.split()
            instance = next((item for item in self.instances if item.name == words[0]), None)
            if instance is not None:
                for index in range(len(instance.nodes)):
                    if (instance.name, index) in renamed:
                        words[1 + index] = f"{net}_{instance.name}_{index}"
            lines.append(" ".join(words))
        for instance, _, index in terminals:
            lines.append(f"vsense_{instance.name}_{index} {net} {net}_{instance.name}_{index} 0")
        lines.append(f".ends {self.cell}_sensed")
        return lines

    def leakage(self, corner, level, net="ref"):
        """Rows of (instance, terminal, part, area in um2, terminal voltages, current into the net in A)."""
        # The sensing source on a gate carries all of that gate's tunnelling current. The source on a
        # drain or source carries channel, junction and gate overlap current together, so we split it
        # with the kit model's operating-point currents, idb or isb for the junction and gate-induced
        # leakage and igd or igs for the overlap tunnelling. These are signed as for an nmos, so a pmos
        # negates them, and we check that the parts add up to the sensing source's current. The
        # junction's bottom, gate-edge and isolation-edge shares are not split further.
        terminals = self.sensed_terminals(net)
        control, names, probes = ["op"], set(), []
        for instance, terminal, index in terminals:
            sense = f"sense_{instance.name}_{index}"
            control.append(f"let {sense} = i(v.xdut.vsense_{instance.name}_{index})")
            names.add(sense)
            parts = {}
            if instance.model in TERMINALS and terminal in ("d", "s"):
                model = model_instance(instance)
                for part in ("ids", f"i{terminal}b", f"ig{terminal}"):
                    vector = f"{part}_{instance.name}"
                    control.append(f"let {vector} = @{model}[{part}]")
                    names.add(vector)
                    parts[part] = vector
            voltages = {}
            for node_index, node in enumerate(instance.nodes):
                vector = f"v_{instance.name}_{node_index}"
                control.append(f"let {vector} = {node_voltage(node, self.ports) or '0'}")
                names.add(vector)
                voltages[terminal_names(instance)[node_index]] = vector
            probes.append((instance, terminal, sense, parts, voltages))
        control.append("print " + " ".join(sorted(names)))
        values, _ = simulate(deck(self, corner, level, control, subcircuit=self.sensed_subcircuit(net)), sorted(names))

        rows = []
        for instance, terminal, sense, parts, voltages in probes:
            shown = {name: values[vector] for name, vector in voltages.items()}
            into_terminal = values[sense]
            width = micrometres(instance.parameters.get("w", "0"), f"w of {instance.name}")
            length = micrometres(instance.parameters.get("l", "0"), f"l of {instance.name}")
            if not parts:
                area = width * length
                part = "gate" if terminal == "g" else "plate" if instance.model in ("c", "cap_cmim") else "terminal"
                rows.append((instance.name, terminal, part, area, shown, -into_terminal, True))
                continue

            # Channel, junction and overlap parts of a drain or source
            sign = -1 if "pmos" in instance.model else 1
            channel = sign * values[parts["ids"]] * (1 if terminal == "d" else -1)
            junction = sign * values[parts[f"i{terminal}b"]]
            overlap = -sign * values[parts[f"ig{terminal}"]]
            # ngspice's reltol of 1e-3 bounds how closely the model's currents match the solved ones.
            if abs(channel + junction + overlap - into_terminal) > 1e-3 * abs(into_terminal) + 1e-18:
                raise StudyError(
                    f"the model's currents of {instance.name} add up to {channel + junction + overlap!r} A, "
                    f"and its sensing source carries {into_terminal!r} A"
                )
            area = width * DIFFUSION_LENGTH_UM
            rows.append((instance.name, terminal, "junction", area, shown, -junction, True))
            rows.append((instance.name, terminal, "gate overlap", area, shown, -overlap, True))
            rows.append((instance.name, terminal, "channel", area, shown, -channel, False))
        return rows

    def tau(self, corner, level, step):
        """Time constant of REF after a step of IN, and REF's final value."""
        source = (
            f"dc {level + step!r} pwl(0 {level!r} {ONSET!r} {level!r} {ONSET + EDGE!r} {level + step!r})"
        )
        # op takes VIN's dc value, the level after the step. The transient starts from the pwl's value at time 0.
        control = [
            "op",
            "let final = v(ref)",
            "print final",
            f"tran {TRANSIENT_STEP!r} {RUN!r} 0 {TRANSIENT_STEP!r}",
            "let ref_level = v(ref)",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata sweep.txt ref_level",
        ]
        text = deck(self, corner, level, control, source=source)
        values, columns = simulate(text, ["final"], ["time", "ref_level"])
        return crossing_tau(columns["time"], columns["ref_level"], ONSET, values["final"])


    def settle(self, corner, level, step):
        """t_settle in ms from the project's settle bench, with its control script and measure."""
        # The bench sets optran so that a transient fallback runs long enough to settle REF, so
        # the fallback is allowed here, as signoff allows it on the bench.
        parameters, control = settle_script(SETTLE_BENCH.read_text(encoding="utf-8"), SETTLE_MEASURE.read_text(encoding="utf-8"))
        source = f"dc {level + step!r} pwl(0 {level!r} {{onset}} {level!r} {{onset+edge}} {level + step!r})"
        text = deck(self, corner, level, control, source=source, extra=parameters)
        values, _ = simulate(text, ["t_settle_ms"], fallback=True)
        return values["t_settle_ms"]


def settle_script(bench, measure):
    """The settle bench's step parameters and its control script with the measure written in."""
    lines = bench.splitlines()
    parameters = [line for line in lines if line.startswith((".param onset", ".csparam"))]
    if len(parameters) != 2 or ".control" not in lines or ".endc" not in lines:
        raise StudyError("the settle bench has no .param onset, .csparam and control block where this tool expects them")
    begin, end = lines.index(".control"), lines.index(".endc")
    control, included = [], False
    for line in lines[begin + 1 : end]:
        if line.strip() == "set num_threads=1":
            continue
        if line.strip() == ".include settle_measure.inc":
            control += measure.splitlines()
            included = True
            continue
        control.append(line)
    if not included:
        raise StudyError("the settle bench does not include settle_measure.inc")
    return parameters, control


# TABLES
def table(header, rows):
    """Return rows under a header, left-aligned in columns two spaces apart."""
    cells = [list(header), *[[str(cell) for cell in row] for row in rows]]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells)


def number(value, digits, scale=1.0):
    return "failed" if value is None else f"{value * scale:.{digits}f}"


def dc_table(study, arguments):
    rows = []
    for corner in arguments.corners:
        for level in arguments.levels:
            result = study.attempt(f"dc at {corner.name}, IN = {level} V", lambda: study.offset(corner, level))
            offset, supply = result or (None, None)
            rows.append((corner.name, f"{level:.3f}", number(offset, 3, 1e3), number(supply, 3, 1e9)))
    return table(("corner", "in_v", "ref_minus_in_mv", "supply_na"), rows)


def headroom_table(study, arguments):
    devices = [study.instance(name) for name in arguments.devices] if arguments.devices else [
        instance for instance in study.instances if len(TERMINALS.get(instance.model, ())) == 4
    ]
    rows = []
    for corner in arguments.corners:
        where = f"headroom at {corner.name}"
        least = study.attempt(where, lambda: study.headroom(corner, arguments.start, arguments.stop, arguments.step, devices))
        for instance in devices:
            if least is None:
                rows.append((corner.name, instance.name, "failed", "failed", "failed", "failed"))
                continue
            volts, level = least[instance.name]
            flag = f"below {HEADROOM_LIMIT_UT:g} UT" if below_headroom(volts, corner.celsius) else "ok"
            rows.append((corner.name, instance.name, f"{volts:.4f}", f"{volts / thermal_voltage(corner.celsius):.2f}", f"{level:.3f}", flag))
    return table(("corner", "device", "least_vds_v", "least_vds_ut", "in_v", "flag"), rows)


def leakage_table(study, arguments):
    rows = []
    for corner in arguments.corners:
        for level in arguments.levels:
            found = study.attempt(f"leakage at {corner.name}, IN = {level} V", lambda: study.leakage(corner, level, arguments.net))
            if found is None:
                rows.append((corner.name, f"{level:.3f}", "all", "-", "-", "-", "-", "failed"))
                continue
            for name, terminal, part, area, voltages, current, counted in found:
                shown = " ".join(f"{key}={value:.4f}" for key, value in voltages.items())
                label = part if counted else f"{part} (not summed)"
                rows.append((corner.name, f"{level:.3f}", name, terminal, label, f"{area:.3f}", shown, f"{current * 1e12:.4f}"))
            leaks = [current for *_, current, counted in found if counted]
            rows.append((corner.name, f"{level:.3f}", "sum", "-", "magnitudes", "-", "-", f"{sum(abs(value) for value in leaks) * 1e12:.4f}"))
            rows.append((corner.name, f"{level:.3f}", "sum", "-", "signed", "-", "-", f"{sum(leaks) * 1e12:.4f}"))
    return table(("corner", "in_v", "instance", "terminal", "part", "area_um2", "voltages_v", f"into_{arguments.net}_pa"), rows)


def tau_table(study, arguments):
    rows = []
    for corner in arguments.corners:
        tau = study.attempt(f"tau at {corner.name}", lambda: study.tau(corner, arguments.level, arguments.step))
        rows.append((corner.name, f"{arguments.level:.3f}", f"{arguments.step:.4f}", number(tau, 3, 1e3)))
    return table(("corner", "in_v", "step_v", "tau_ms"), rows)


def settle_table(study, arguments):
    rows = []
    for corner in arguments.corners:
        for level in arguments.levels:
            for step in arguments.steps:
                value = study.attempt(
                    f"settle at {corner.name}, {level} V by {step} V", lambda: study.settle(corner, level, step)
                )
                rows.append((corner.name, f"{level:.3f}", f"{step:+.3f}", number(value, 3)))
    return table(("corner", "level_v", "step_v", "t_settle_ms"), rows)


def mismatch_table(study, arguments):
    corner = CORNERS["tt"]
    offsets = []
    for sample in range(arguments.samples):
        seed = arguments.seed + sample
        result = study.attempt(
            f"mismatch sample with seed {seed}",
            lambda: study.offset(corner, arguments.level, models="mos_tt_mismatch", extra=[f".option seed={seed}"]),
        )
        if result is not None:
            offsets.append(result[0])

    # Statistics over the samples that converged
    # A failed sample still makes the command fail, since the samples lost may be the extreme ones.
    statistics = None
    if len(set(offsets)) == 1 and len(offsets) > 1:
        study.failures += 1
        print("filter_study: mismatch: every sample gave the same REF - IN, so mismatch was not applied", file=sys.stderr)
    elif len(offsets) > 1:
        statistics = sample_sigma(offsets)
    mean, sigma = statistics or (None, None)
    bound = None if statistics is None else abs(mean) + 3 * sigma
    row = (corner.name, f"{arguments.level:.3f}", arguments.samples, len(offsets), arguments.seed)
    row += (number(mean, 3, 1e3), number(sigma, 3, 1e3), number(bound, 3, 1e3))
    return table(("corner", "in_v", "samples", "converged", "first_seed", "mean_mv", "sigma_mv", "abs_mean_plus_3_sigma_mv"), [row])


def tolerance_table(study, arguments):
    rows = []
    for corner in arguments.corners:
        found = []
        for tolerance in (1e-15, 1e-16):
            result = study.attempt(
                f"tolerance {tolerance:g} at {corner.name}", lambda: study.offset(corner, arguments.level, tolerance=tolerance)
            )
            found.append(None if result is None else result[0])
        difference = None if None in found else found[1] - found[0]
        rows.append((corner.name, f"{arguments.level:.3f}", *(number(value, 4, 1e3) for value in (*found, difference))))
    return table(("corner", "in_v", "abstol_1e-15_mv", "abstol_1e-16_mv", "difference_mv"), rows)


# COMMAND LINE
def levels(text):
    try:
        return [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"levels are numbers in volts separated by commas, not {text!r}") from None


def corners(text):
    names = [word.strip() for word in text.split(",") if word.strip()]
    unknown = [name for name in names if name not in CORNERS]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"corners are some of {', '.join(CORNERS)}, not {text!r}")
    return [CORNERS[name] for name in names]


def names(text):
    return [word.strip().lower() for word in text.split(",") if word.strip()]


def parser():
    parser = argparse.ArgumentParser(description="Measure an OTA-C follower filter with ports IN REF IBF VDD VSS at the kit's corners.")
    parser.add_argument("netlist", help="SPICE file that defines the cell")
    parser.add_argument("--cell", required=True, help="subcircuit name")
    parser.add_argument("--ibf", type=float, required=True, help="current the bench sinks from IBF to ground, in A")
    parser.add_argument("--nodeset", default="", help="node=volts pairs inside the cell, such as 'g=0.1 gc=0.2'")
    commands = parser.add_subparsers(dest="command", required=True)
    main_corners = ",".join(MAIN_CORNERS)

    dc = commands.add_parser("dc", help="REF - IN and supply current at operating points")
    dc.add_argument("--levels", type=levels, default=levels("0.3,0.4,0.8,0.9"))
    dc.add_argument("--corner", dest="corners", type=corners, default=corners(main_corners))

    headroom = commands.add_parser("headroom", help="least |Vds| of each device over a sweep of IN")
    headroom.add_argument("--from", dest="start", type=float, default=0.25)
    headroom.add_argument("--to", dest="stop", type=float, default=0.92)
    headroom.add_argument("--step", type=float, default=0.01)
    headroom.add_argument("--devices", type=names, default=None, help="instances, every mos by default")
    headroom.add_argument("--corner", dest="corners", type=corners, default=corners(",".join(HEADROOM_CORNERS)))

    leakage = commands.add_parser("leakage", help="gate, junction and capacitor currents into REF or another net")
    leakage.add_argument("--levels", type=levels, default=levels("0.4,0.8"))
    leakage.add_argument("--corner", dest="corners", type=corners, default=corners("ff_hot"))
    leakage.add_argument("--net", type=str.lower, default="ref", help="the net whose terminals are listed, REF by default")

    tau = commands.add_parser("tau", help="time constant of REF after a step of IN")
    tau.add_argument("--level", type=float, default=0.6)
    tau.add_argument("--step", type=float, default=0.005)
    tau.add_argument("--corner", dest="corners", type=corners, default=corners(main_corners))

    settle = commands.add_parser("settle", help="settling time of the project's settle bench")
    settle.add_argument("--levels", type=levels, default=levels("0.4,0.8"))
    settle.add_argument("--steps", type=levels, default=levels("0.1,-0.1"))
    settle.add_argument("--corner", dest="corners", type=corners, default=corners(main_corners))

    mismatch = commands.add_parser("mismatch", help="spread of REF - IN over mismatch samples at tt")
    mismatch.add_argument("--samples", type=int, default=40)
    mismatch.add_argument("--seed", type=int, default=1)
    mismatch.add_argument("--level", type=float, default=0.6)

    tolerance = commands.add_parser("tolerance", help="REF - IN at abstol = gmin = 1e-15 and 1e-16")
    tolerance.add_argument("--level", type=float, default=0.4)
    tolerance.add_argument("--corner", dest="corners", type=corners, default=corners("ff_hot"))
    return parser


TABLES = {
    "dc": dc_table,
    "headroom": headroom_table,
    "leakage": leakage_table,
    "tau": tau_table,
    "settle": settle_table,
    "mismatch": mismatch_table,
    "tolerance": tolerance_table,
}


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.command == "headroom" and not (arguments.step > 0 and arguments.stop > arguments.start):
        print("filter_study: headroom needs --to above --from and a positive --step", file=sys.stderr)
        return 2
    if arguments.command == "mismatch" and arguments.samples < 2:
        print("filter_study: mismatch needs two samples or more", file=sys.stderr)
        return 2

    began = time.monotonic()
    try:
        study = Study(arguments.netlist, arguments.cell, arguments.ibf, arguments.nodeset)
        print(TABLES[arguments.command](study, arguments))
    except StudyError as error:
        print(f"filter_study: {error}", file=sys.stderr)
        return 1
    print(f"filter_study: {arguments.command} took {time.monotonic() - began:.1f} s", file=sys.stderr)
    return 1 if study.failures else 0


if __name__ == "__main__":
    sys.exit(main())
