#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RUNS = ROOT / "build" / "facts" / "runs"
DOC = ROOT / "doc" / "process_facts.md"
FACTS = HERE / "process_facts.toml"
COMMAND = "python3 benches/devices/facts.py"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# CONDITIONS WITH MODELS, TEMPERATURE (C) AND VDD (V)
CONDITIONS = {
    "tt_27": ("mos_tt", 27, 1.2),
    "ff_85": ("mos_ff", 85, 1.32),
    "ss_m40": ("mos_ss", -40, 1.08),
}
PROCESSES = ("tt", "ff", "ss")
TEMPERATURES = {"m40": -40, "27": 27, "85": 85}
TYPES = {"nmos": "n", "pmos": "p"}

# DEVICES, W AND L IN UM
WIDTHS = {"0p15": 0.15, "0p3": 0.3, "1": 1.0, "10": 10.0}
LENGTHS = {"1": 1.0, "3": 3.0, "10": 10.0, "30": 30.0, "100": 100.0, "200": 200.0, "400": 400.0, "800": 800.0}
DEVICE_SIDE = 10.0
SLOPE_WINDOWS = {"below": ("m0p2", "m0p1"), "above": ("0p05", "0p15")}
SLOPE_STEP = 0.1
DIODES = ("0p05", "0p1", "0p15", "0p2", "0p25", "0p3")
PMOS_BIASES = tuple(
    f"g0p6_s0p65_d{drain}_well_{well}" for well in ("vdd", "source") for drain in ("0p2", "0p45", "0p6")
)
JUNCTION_WIDTH = 10.0
Z1 = 0.34
MISMATCH_SIDE = 4.0
MISMATCH_SAMPLES = (40, 300)

GROUPS = ("leak", "slope", "gate", "junction", "avt")

FIGURE = re.compile(r"^(\S+) = (.*)$")


class FactsError(Exception):
    pass


# ARITHMETIC
def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def slope_factor(low, high, step, celsius):
    """Subthreshold slope factor n from two currents a gate step apart."""
    if low <= 0 or high <= low:
        raise FactsError(f"slope needs 0 < I1 < I2, got {low!r} and {high!r}")
    return step / (thermal_voltage(celsius) * math.log(high / low))


def per_square(current, width, length):
    return current / (width / length)


def per_um2(current, width, length):
    return current / (width * length)


def avt(voltages, width, length):
    """Threshold mismatch coefficient in mV um from the sample deviation of Vgs in V."""
    return float(numpy.std(numpy.asarray(voltages, dtype=float), ddof=1)) * math.sqrt(width * length) * 1e3


def junction_area(width):
    """Drain plus source diffusion in um2 that the kit's model gives one finger (as = ad = W z1)."""
    return 2 * width * Z1


# NGSPICE OUTPUT
def parse_figures(text, where):
    """Read every `name = number` line of an ngspice run, failing on any that does not parse."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match is None:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FactsError(f"{where}: figure {name} does not parse: {value!r}") from None
        if not math.isfinite(number):
            raise FactsError(f"{where}: figure {name} is not finite: {value!r}")
        if name in figures:
            raise FactsError(f"{where}: figure {name} is printed twice")
        figures[name] = number
    if not figures:
        raise FactsError(f"{where}: ngspice printed no figure")
    return figures


def check_figures(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        shown = ", ".join(missing[:5])
        raise FactsError(f"{where}: {len(missing)} expected figures missing, first {shown}")
    return figures


def corner_lines(models, celsius, vdd=None):
    lines = [f".lib cornerMOSlv.lib {models}", f".temp {celsius}"]
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def simulate(deck, condition, corner, folder, names):
    """Run one deck, named from benches/devices or by its path, and return figures that include names."""
    source = HERE / deck
    where = f"{source.name} at {condition}"
    if "PDK_ROOT" not in os.environ:
        raise FactsError(f"{where}: PDK_ROOT is not set, it must name the folder that holds ihp-sg13g2")
    if shutil.which("ngspice") is None:
        raise FactsError(f"{where}: ngspice is not on the path")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise FactsError(f"{where}: {spiceinit} is missing")

    # RUN FOLDER
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder)
    shutil.copy(source, folder)
    shutil.copy(HERE / "terminals.spice", folder)
    (folder / "corner.spice").write_text(corner)

    # NGSPICE
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", source.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "output.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FactsError(f"{where}: ngspice exited with {result.returncode}, see {folder / 'output.txt'}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if errors:
        raise FactsError(f"{where}: ngspice reported {errors[0]!r}")
    return check_figures(parse_figures(result.stdout, where), names, where)


def run(deck, condition, corner, names):
    return simulate(deck, condition, corner, RUNS / f"{Path(deck).stem}_{condition}", names)


def current_into(figures, instance, terminal):
    """Current into a device terminal, which the deck's source reads flowing out."""
    return -figures[f"i(v.{instance}.v{terminal})"]


# CHANNEL CURRENT AT VGS = 0
def leak_names():
    names = []
    for letter in TYPES.values():
        names += [f"i(v.x{letter}_w{width}_l{length}.vsource)" for width in WIDTHS for length in LENGTHS]
        names += [f"i(v.x{letter}_w10_l10.v{terminal})" for terminal in ("drain", "gate")]
    return names


def leak_facts(figures, condition):
    facts = {}
    for kind, letter in TYPES.items():
        # the channel current leaves the nmos source and enters the pmos source
        sign = -1 if kind == "nmos" else 1
        for width_name, width in WIDTHS.items():
            for length_name, length in LENGTHS.items():
                channel = sign * current_into(figures, f"x{letter}_w{width_name}_l{length_name}", "source")
                key = f"leak_a_per_sq.{kind}.{condition}.w{width_name}_l{length_name}"
                facts[key] = per_square(channel, width, length)
        for terminal in ("drain", "gate", "source"):
            facts[f"{terminal}_a.{kind}.{condition}"] = current_into(figures, f"x{letter}_w10_l10", terminal)
    return facts


def leak():
    facts = {}
    for condition, (models, celsius, vdd) in CONDITIONS.items():
        figures = run("leak.sp", condition, corner_lines(models, celsius, vdd), leak_names())
        facts.update(leak_facts(figures, condition))
    return facts


# SLOPE
def channel_name(letter, kind, vgs):
    return f"@n.x{letter}_vgs_{vgs}.xdevice.nsg13_lv_{kind}[ids]"


def slope_names():
    names = []
    for kind, letter in TYPES.items():
        for low, high in SLOPE_WINDOWS.values():
            for vgs in (low, high):
                names += [channel_name(letter, kind, vgs), f"i(v.x{letter}_vgs_{vgs}.vsource)"]
    return names


def slope_facts(figures, process, temperature_name):
    facts = {}
    for kind, letter in TYPES.items():
        for window, (low, high) in SLOPE_WINDOWS.items():
            first = abs(figures[channel_name(letter, kind, low)])
            second = abs(figures[channel_name(letter, kind, high)])
            factor = slope_factor(first, second, SLOPE_STEP, TEMPERATURES[temperature_name])
            facts[f"slope_n.{kind}.{process}_{temperature_name}.{window}"] = factor
    return facts


def slope(slope_figures=None):
    facts = {}
    for process in PROCESSES:
        for temperature_name, celsius in TEMPERATURES.items():
            condition = f"{process}_{temperature_name}"
            figures = run("slope.sp", condition, corner_lines(f"mos_{process}", celsius), slope_names())
            facts.update(slope_facts(figures, process, temperature_name))
            if slope_figures is not None:
                slope_figures[condition] = figures
    return facts


# GATE CURRENT
def gate_biases(kind):
    biases = [f"diode_{value}" for value in DIODES] + ["vgs0_vds0p5"]
    if kind == "pmos":
        biases += list(PMOS_BIASES)
    return biases


def gate_names():
    return [f"i(v.x{letter}_{bias}.vgate)" for kind, letter in TYPES.items() for bias in gate_biases(kind)]


def gate_facts(figures, condition):
    facts = {}
    for kind, letter in TYPES.items():
        for bias in gate_biases(kind):
            current = current_into(figures, f"x{letter}_{bias}", "gate")
            facts[f"gate_a_per_um2.{kind}.{condition}.{bias}"] = per_um2(current, DEVICE_SIDE, DEVICE_SIDE)
    return facts


def gate():
    facts = {}
    for condition, (models, celsius, vdd) in CONDITIONS.items():
        figures = run("gate.sp", condition, corner_lines(models, celsius, vdd), gate_names())
        facts.update(gate_facts(figures, condition))
    return facts


# JUNCTION
JUNCTIONS = {"pwell": "xp_junction", "nsub": "xn_junction"}


def junction_names():
    terminals = ("drain", "gate", "source")
    return [f"i(v.{instance}.v{terminal})" for instance in JUNCTIONS.values() for terminal in terminals]


def junction_facts(figures, condition):
    facts = {}
    for name, instance in JUNCTIONS.items():
        # out of the 0.4 V node, which is what the deck's sources read
        current = -sum(current_into(figures, instance, terminal) for terminal in ("drain", "gate", "source"))
        facts[f"junction_a_per_um2.{name}.{condition}"] = current / junction_area(JUNCTION_WIDTH)
    return facts


def junction():
    facts = {}
    for condition, (models, celsius, vdd) in CONDITIONS.items():
        figures = run("junction.sp", condition, corner_lines(models, celsius, vdd), junction_names())
        facts.update(junction_facts(figures, condition))
    return facts


# THRESHOLD MISMATCH
def mismatch_nodes(letter):
    """Gate nodes of the deck's diodes in the order 100 a + 10 b + c."""
    return [f"v(x{letter}{a}.x{b}.g{c})" for a in range(3) for b in range(10) for c in range(10)]


def mismatch_names():
    return ["v(vdd)"] + mismatch_nodes("n") + mismatch_nodes("p")


def avt_facts(figures):
    facts = {}
    for kind, letter in TYPES.items():
        gates = numpy.array([figures[name] for name in mismatch_nodes(letter)])
        vgs = gates if kind == "nmos" else figures["v(vdd)"] - gates
        for count in MISMATCH_SAMPLES:
            facts[f"avt_mv_um.{kind}.samples_{count}"] = avt(vgs[:count], MISMATCH_SIDE, MISMATCH_SIDE)
    return facts


def avt_run():
    corner = corner_lines("mos_tt_mismatch", 27, 1.2)
    figures = run("mismatch.sp", "tt_27", corner, mismatch_names())
    return avt_facts(figures)


def deck_setting(deck, pattern):
    match = re.search(pattern, (HERE / deck).read_text(), re.M)
    if match is None:
        raise FactsError(f"{deck} has no line matching {pattern}")
    return match[1]


# FACTS FILE
def number(value):
    return repr(float(f"{value:.6g}"))


def facts_text(facts):
    lines = [
        "# Generated by benches/devices/facts.py through `make facts`. Do not edit this file.",
        "# `make facts-check` fails when it differs from a fresh run.",
        "# Units are in each key's first word. Currents into a terminal are positive, a channel current",
        "# is positive, and a junction current is the current out of the diffusion's node.",
    ]
    groups = list(dict.fromkeys(key.split(".")[0] for key in facts))
    group = None
    for key, value in sorted(facts.items(), key=lambda item: groups.index(item[0].split(".")[0])):
        if not math.isfinite(value):
            raise FactsError(f"{key} is not finite")
        if key.split(".")[0] != group:
            group = key.split(".")[0]
            lines.append("")
        lines.append(f"{key} = {number(value)}")
    return "\n".join(lines) + "\n"


# NOTE
def prefixed(value, unit):
    """Three significant digits with a prefix, such as 2.41 nA."""
    if value == 0:
        return f"0 {unit}"
    prefixes = ((1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""))
    scale, prefix = prefixes[0]
    for candidate, name in prefixes:
        if abs(value) >= candidate * 0.9995:
            scale, prefix = candidate, name
    return f"{value / scale:.3g} {prefix}{unit}"


def joined(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def plain(value):
    return f"{value:.3g}"


def differs(ours, plan, kind):
    if kind == "below":
        return abs(ours) >= plan
    if kind == "magnitude":
        return abs(abs(ours) / plan - 1) > 0.2
    return abs(ours / plan - 1) > 0.2


def difference_sentence(label, ours, plan_text, plan, kind, show):
    if kind == "below":
        return f"The {label} is {show(ours)}, not below the plan's {plan_text}."
    ratio = (abs(ours) if kind == "magnitude" else ours) / plan
    way = "above" if ratio > 1 else "below"
    return f"The {label} is {show(ours)} against the plan's {plan_text}, {abs(ratio - 1):.0%} {way} it."


class Note:
    def __init__(self, facts, slope_figures):
        self.facts = facts
        self.slope_figures = slope_figures
        self.lines = []

    def add(self, *lines):
        self.lines += lines

    def table(self, header, rows):
        self.add("| " + " | ".join(header) + " |", "|" + "---|" * len(header))
        self.add(*("| " + " | ".join(row) + " |" for row in rows))
        self.add("")

    def differences(self, entries, show):
        """Sentences for the plan's figures that ours miss by more than 20%."""
        sentences = []
        for label, key, plan, plan_text, kind in entries:
            ours = self.facts[key]
            if differs(ours, plan, kind):
                sentences.append(difference_sentence(label, ours, plan_text, plan, kind, show))
        if sentences:
            self.add(" ".join(sentences), "")
        else:
            self.add("Every figure in this table is within 20% of the plan's.", "")

    def text(self):
        return "\n".join(self.lines).rstrip("\n") + "\n"


def conditions_table(note):
    rows = [[condition, models, str(celsius), str(vdd)] for condition, (models, celsius, vdd) in CONDITIONS.items()]
    note.table(["Condition", "Models", "Temperature (C)", "VDD (V)"], rows)


def leak_section(note):
    facts = note.facts
    note.add(
        "## Channel current at Vgs = 0",
        "",
        f"`{COMMAND} --only leak` gives every figure in this section. The device is W = L = 10 um with "
        "|Vds| = 0.6 V, and the channel current is read at its source, so the tunnelling between gate and "
        "drain does not count. Its well or bulk is on a source of its own at the source's voltage.",
        "",
    )
    plan = {
        ("nmos", "tt_27"): (2.4e-9, "2.4 nA", "value"),
        ("nmos", "ff_85"): (40e-9, "40 nA", "value"),
        ("nmos", "ss_m40"): (24e-12, "24 pA", "value"),
        ("pmos", "tt_27"): (4.6e-12, "4.6 pA", "value"),
        ("pmos", "ff_85"): (0.20e-9, "0.20 nA", "value"),
        ("pmos", "ss_m40"): (0.35e-12, "below 0.35 pA", "below"),
    }
    rows, entries = [], []
    for condition in CONDITIONS:
        row = [condition]
        for kind in TYPES:
            key = f"leak_a_per_sq.{kind}.{condition}.w10_l10"
            value, text, compare = plan[(kind, condition)]
            row += [prefixed(facts[key], "A"), text]
            entries.append((f"{kind} current per square at {condition}", key, value, text, compare))
        rows.append(row)
    note.table(["Condition", "nmos per square", "Plan", "pmos per square", "Plan"], rows)
    note.differences(entries, lambda value: prefixed(value, "A"))

    # plan figures that match the drain current instead
    matches, drains = [], []
    for (kind, condition), (value, text, compare) in plan.items():
        if compare != "value" or not differs(facts[f"leak_a_per_sq.{kind}.{condition}.w10_l10"], value, compare):
            continue
        drain = abs(facts[f"drain_a.{kind}.{condition}"])
        if not differs(drain, value, "value"):
            matches.append(f"the {kind} at {condition}")
            drains.append(prefixed(drain, "A"))
    if matches:
        note.add(
            f"For {joined(matches)} the plan's figure matches the drain current ({joined(drains)}), which "
            "at W/L = 1 is also the current per square and includes the gate current.",
            "",
        )

    # terminal currents
    note.add(
        "The terminal currents of the same device follow, each into its terminal. The per-square column "
        "repeats the figure above.",
        "",
    )
    rows, heavy = [], []
    for kind in TYPES:
        for condition in CONDITIONS:
            drain, gate_current, source = (
                facts[f"{terminal}_a.{kind}.{condition}"] for terminal in ("drain", "gate", "source")
            )
            rows.append(
                [kind, condition, prefixed(drain, "A"), prefixed(gate_current, "A"), prefixed(source, "A"),
                 prefixed(facts[f"leak_a_per_sq.{kind}.{condition}.w10_l10"], "A")]
            )
            if abs(gate_current) > 0.5 * abs(drain):
                heavy.append(f"the {kind} at {condition}")
    note.table(["Type", "Condition", "Drain", "Gate", "Source", "Channel per square"], rows)
    if heavy:
        note.add(
            f"The gate current is more than half the drain current in {joined(heavy)}. There the "
            "drain current is mostly tunnelling from the gate, and only the source reads the channel.",
            "",
        )
    else:
        note.add("The gate current is at most half the drain current in every row.", "")

    # width at L = 10 um
    note.add("### Width", "", "The nmos current per square at L = 10 um depends on width.", "")
    plan_width = {
        "ff_85": {"0p15": (105e-9, "105 nA"), "0p3": (41e-9, "41 nA"), "1": (22e-9, "22 nA"), "10": (40e-9, "40 nA")},
        "tt_27": {"0p15": (1.7e-9, "1.7 nA"), "0p3": (1.1e-9, "1.1 nA"), "1": (0.9e-9, "0.9 nA"),
                  "10": (2.4e-9, "2.4 nA")},
    }
    rows, entries = [], []
    for width_name, width in WIDTHS.items():
        row = [f"{width:g}"]
        for condition in ("tt_27", "ff_85"):
            key = f"leak_a_per_sq.nmos.{condition}.w{width_name}_l10"
            value, text = plan_width[condition][width_name]
            row += [prefixed(facts[key], "A"), text]
            label = f"nmos current per square at {condition}, W = {width:g} um, L = 10 um"
            entries.append((label, key, value, text, "value"))
        row.append(prefixed(facts[f"leak_a_per_sq.nmos.ss_m40.w{width_name}_l10"], "A"))
        rows.append(row)
    note.table(["W (um)", "tt_27", "Plan", "ff_85", "Plan", "ss_m40"], rows)
    note.differences(entries, lambda value: prefixed(value, "A"))

    # every width and length
    note.add(
        "### Every width and length",
        "",
        "The facts file holds the current per square for every width and length below. The kit's models "
        "are fitted for W and L up to 10 um, so the columns at L = "
        + ", ".join(name for name, length in LENGTHS.items() if length > 10 and name != list(LENGTHS)[-1])
        + f" and {list(LENGTHS)[-1]} um are the model's extrapolation.",
        "",
    )
    rising = all(
        facts[f"leak_a_per_sq.nmos.{condition}.w{width_name}_l{short}"]
        < facts[f"leak_a_per_sq.nmos.{condition}.w{width_name}_l{long}"]
        for condition in CONDITIONS
        for width_name in WIDTHS
        for short, long in zip(list(LENGTHS)[:-1], list(LENGTHS)[1:])
    )
    if rising:
        note.add(
            "The nmos current per square rises with L at every width and condition, so an nmos's current at "
            "Vgs = 0 does not follow W/L alone. A longer device of the same W/L leaks more per square.",
            "",
        )
    rows = []
    for kind in TYPES:
        for condition in CONDITIONS:
            for width_name, width in WIDTHS.items():
                keys = [f"leak_a_per_sq.{kind}.{condition}.w{width_name}_l{length}" for length in LENGTHS]
                values = [prefixed(facts[key], "A") for key in keys]
                rows.append([kind, condition, f"{width:g}"] + values)
    note.table(["Type", "Condition", "W (um)"] + [f"L = {length:g} um" for length in LENGTHS.values()], rows)


def slope_section(note):
    facts = note.facts
    note.add(
        "## Subthreshold slope",
        "",
        f"`{COMMAND} --only slope` gives every figure in this section. The device is W = L = 10 um with "
        "|Vds| = 0.6 V. We take n = dVgs / (UT ln(I2 / I1)) with UT = kT/q at the run's temperature, "
        "between |Vgs| = -0.2 V and -0.1 V (below) and between 0.05 V and 0.15 V (above). Each condition "
        "is named by process and temperature.",
        "",
    )
    tt = note.slope_figures["tt_27"]
    source = abs(tt["i(v.xp_vgs_m0p2.vsource)"])
    channel = abs(tt[channel_name("p", "pmos", "m0p2")])
    note.add(
        "The currents are the channel current that the model reports for each device (its operating-point "
        "value ids), not the source current. At |Vgs| = -0.2 V the pmos gate sits above its source, and at "
        f"tt_27 its source passes {prefixed(source, 'A')} of which the channel carries {prefixed(channel, 'A')}. The "
        "rest is tunnelling from the gate.",
        "",
    )
    rows, entries = [], []
    for kind in TYPES:
        for process in PROCESSES:
            row = [kind, process]
            for window in SLOPE_WINDOWS:
                keys = [f"slope_n.{kind}.{process}_{temperature}.{window}" for temperature in TEMPERATURES]
                row += [plain(facts[key]) for key in keys]
            row.append("about 1.4" if process == "tt" else "")
            rows.append(row)
        entries.append((f"{kind} slope factor below at tt_27", f"slope_n.{kind}.tt_27.below", 1.4, "1.4", "value"))
    header = ["Type", "Process"]
    header += [f"{window} at {celsius} C" for window in SLOPE_WINDOWS for celsius in TEMPERATURES.values()]
    note.table(header + ["Plan, below at 27 C"], rows)
    decade = facts["slope_n.nmos.tt_27.below"] * thermal_voltage(27) * math.log(10) * 1e3
    note.add(
        f"The nmos at tt_27 below gives {decade:.0f} mV per decade, where the plan gives 84 mV per decade.",
        "",
    )
    note.differences(entries, plain)


def gate_section(note):
    facts = note.facts
    note.add(
        "## Gate current",
        "",
        f"`{COMMAND} --only gate` gives every figure in this section. The device is W = L = 10 um, and "
        "the figure is its gate current divided by W L. The biases are these.",
        "",
    )
    note.table(
        ["Bias", "nmos", "pmos"],
        [
            ["diode_V", "gate and drain at V, source and bulk at 0 V",
             "source and well at 0.6 V, gate and drain V below them"],
            ["vgs0_vds0p5", "gate and source at 0.4 V, drain at 0.9 V, bulk at 0 V",
             "gate, source and well at 0.9 V, drain at 0.4 V"],
            ["g0p6_s0p65_dD_well_vdd", "", "gate at 0.6 V, source at 0.65 V, drain at D, well at VDD"],
            ["g0p6_s0p65_dD_well_source", "", "the same with the well at the source"],
        ],
    )
    plan = {
        ("nmos", "diode_0p3", "tt_27"): (0.22e-12, "0.22 pA", "value"),
        ("nmos", "diode_0p3", "ff_85"): (1.7e-12, "1.7 pA", "value"),
        ("nmos", "diode_0p3", "ss_m40"): (0.02e-12, "0.02 pA", "value"),
        ("nmos", "vgs0_vds0p5", "tt_27"): (5e-15, "5 fA, sign not given", "magnitude"),
        ("nmos", "vgs0_vds0p5", "ff_85"): (42e-15, "42 fA, sign not given", "magnitude"),
    }
    for well in ("vdd", "source"):
        for drain, value in (("0p2", 65e-15), ("0p45", 22e-15), ("0p6", -13e-15)):
            plan[("pmos", f"g0p6_s0p65_d{drain}_well_{well}", "ff_85")] = (value, prefixed(value, "A"), "value")
    rows, entries = [], []
    for kind in TYPES:
        for bias in gate_biases(kind):
            row = [kind, bias]
            for condition in CONDITIONS:
                key = f"gate_a_per_um2.{kind}.{condition}.{bias}"
                row.append(prefixed(facts[key], "A"))
                if (kind, bias, condition) in plan:
                    value, text, compare = plan[(kind, bias, condition)]
                    row.append(text)
                    entries.append((f"{kind} gate current per um2 at {bias}, {condition}", key, value, text, compare))
                else:
                    row.append("")
            rows.append(row)
    header = ["Type", "Bias"]
    for condition in CONDITIONS:
        header += [f"{condition} per um2", "Plan"]
    note.table(header, rows)
    note.differences(entries, lambda value: prefixed(value, "A"))


def junction_section(note):
    facts = note.facts
    area = junction_area(JUNCTION_WIDTH)
    note.add(
        "## Junction current",
        "",
        f"`{COMMAND} --only junction` gives every figure in this section. A pmos of W = {JUNCTION_WIDTH:g} um "
        "and L = 1 um has its drain, gate and source on one node at 0.4 V and its well at the condition's "
        "VDD. The figure is the current out of that node divided by the drain and source diffusion that the "
        f"kit's model computes for one finger, as = ad = W z1 with z1 = {Z1:g} um, {area:g} um2 in all. The "
        "model adds the perimeter part from ps = pd = 2 (W + z1), so the figure holds it at this shape. An "
        "nmos of the same size in the substrate at 0 V gives the n+ figure. Its sign is negative because "
        "the current flows from the node into the substrate.",
        "",
    )
    plan = {
        ("pwell", "tt_27"): (0.05e-12, "0.05 pA", "value"),
        ("pwell", "ff_85"): (16e-12, "16 pA", "value"),
        ("nsub", "ff_85"): (1e-12, "under 1 pA", "below"),
    }
    rows, entries = [], []
    for condition in CONDITIONS:
        row = [condition]
        for name in JUNCTIONS:
            key = f"junction_a_per_um2.{name}.{condition}"
            row.append(prefixed(facts[key], "A"))
            if (name, condition) in plan:
                value, text, compare = plan[(name, condition)]
                row.append(text)
                diffusion = "p+ in the well" if name == "pwell" else "n+ in the substrate"
                entries.append((f"{diffusion} current per um2 at {condition}", key, value, text, compare))
            else:
                row.append("")
        rows.append(row)
    note.table(["Condition", "p+ in the well per um2", "Plan", "n+ in the substrate per um2", "Plan"], rows)
    note.differences(entries, lambda value: prefixed(value, "A"))


def avt_section(note):
    facts = note.facts
    seed = deck_setting("mismatch.sp", r"^\.option .*\bseed=(\d+)")
    bias = re.sub(r"([a-z])$", r" \1", deck_setting("mismatch.sp", r"^\.param bias=(\S+)"))
    note.add(
        "## Threshold mismatch",
        "",
        f"`{COMMAND} --only avt` gives every figure in this section. One deck holds 300 diodes of each type, "
        f"W = L = {MISMATCH_SIDE:g} um, each fed {bias}A from its own current source, with the models "
        f"mos_tt_mismatch at 27 C and seed {seed}. Each instance draws its own mismatch, so one op gives 300 "
        "samples, and two runs with one seed give the same draw. The coefficient is the sample deviation "
        "of Vgs (ddof = 1) times sqrt(W L). The 40-sample figure takes the first 40 diodes of each type. "
        "The sizing code takes the 300-sample figure, "
        "because a 40-sample sigma can read a fifth low.",
        "",
        "At 1 nA the nmos diode sits within about one thermal voltage of 0 V. There its drain term takes "
        "up part of each threshold shift and the deviation of Vgs reads low, so the deck feeds every diode "
        "the larger current.",
        "",
    )
    plan = {"nmos": (3.9, "3.9"), "pmos": (2.2, "2.2")}
    rows, entries = [], []
    for kind in TYPES:
        value, text = plan[kind]
        row = [kind]
        for count in MISMATCH_SAMPLES:
            key = f"avt_mv_um.{kind}.samples_{count}"
            row.append(plain(facts[key]))
            entries.append((f"{kind} coefficient from {count} samples", key, value, text, "value"))
        rows.append(row + [text])
    note.table(["Type", "40 samples (mV um)", "300 samples (mV um)", "Plan (mV um)"], rows)
    note.add("The plan's figures equal the delvto coefficients of the kit's mismatch file.", "")
    note.differences(entries, lambda value: f"{plain(value)} mV um")


def note_text(facts, slope_figures):
    note = Note(facts, slope_figures)
    note.add(
        "# Process facts",
        "",
        "We regenerate the figures of the section \"Process facts that set the design\" of the lassotile "
        "architecture from the kit's models. The devices are the kit's sg13_lv_nmos and sg13_lv_pmos with one "
        "finger, read through cornerMOSlv.lib with the PSP models that the kit's .spiceinit loads, in ngspice.",
        "",
        f"`make facts` runs `{COMMAND}`, which simulates the decks in benches/devices and writes this note "
        "and benches/devices/process_facts.toml, the facts file that the sizing code reads. `make "
        "facts-check` regenerates both into build/facts and fails if either differs from the committed copy.",
        "",
        "## Method",
        "",
        "- Each deck holds many devices and is solved with one op for each condition.",
        "- Every terminal of a device sits on its own voltage source, so each terminal current is read "
        "apart and no junction or gate current passes through the source that reads the channel.",
        "- Each device has its gate at 0 V and its other terminals at their voltages relative to the gate. "
        "The model joins the gate to an internal node through a fraction of an ohm, and with the gate at "
        "0.6 V the rounding of that node moved the gate current by more than abstol, so the pmos leak deck "
        "at ff and ss never converged.",
        "- Every deck sets abstol and gmin to 1e-15. Each current is the model's value at fixed terminal "
        "voltages, so figures below abstol are still the model's own.",
        "- A current into a terminal from outside is positive. A channel current is positive from drain "
        "to source in the nmos and from source to drain in the pmos. Per-square figures divide a current "
        "by W/L and gate figures by W L.",
        "- The plan's figures stand beside ours with our sign. Below each table a sentence names every "
        "figure that differs from the plan's by more than 20%.",
        "",
        "The three conditions are these.",
        "",
    )
    conditions_table(note)
    leak_section(note)
    slope_section(note)
    gate_section(note)
    junction_section(note)
    avt_section(note)
    return note.text()


# MAIN
def run_group(group, slope_figures=None):
    if group == "leak":
        return leak()
    if group == "slope":
        return slope(slope_figures)
    if group == "gate":
        return gate()
    if group == "junction":
        return junction()
    return avt_run()


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Regenerate the process facts from the kit's models.")
    parser.add_argument("--only", choices=GROUPS, help="run one group and print its figures, writing no file")
    parser.add_argument("--output", type=Path, help="write both files into this folder instead of their places")
    options = parser.parse_args(arguments)

    try:
        if options.only:
            for key, value in run_group(options.only).items():
                print(f"{key} = {number(value)}")
            return 0

        facts, slope_figures = {}, {}
        for group in GROUPS:
            facts.update(run_group(group, slope_figures))
            print(f"{group}: done")
        doc, facts_path = DOC, FACTS
        if options.output is not None:
            options.output.mkdir(parents=True, exist_ok=True)
            doc, facts_path = options.output / DOC.name, options.output / FACTS.name
        doc.write_text(note_text(facts, slope_figures))
        facts_path.write_text(facts_text(facts))
        print(f"wrote {doc} and {facts_path}")
        return 0
    except FactsError as error:
        print(f"facts: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
