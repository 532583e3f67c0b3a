import argparse
import re
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MICROMETRES_PER_UNIT = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}
WIDTH = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.IGNORECASE)


# LAYOUT
def layout_width(path, cell):
    """Sum the gate widths drawn in a GDS cell, in micrometres."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{path} has no cell {cell}")

    activ = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
    gatpoly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    gates = activ & gatpoly
    if gates.is_empty():
        raise ValueError(f"{path} has no gate (GatPoly over Activ) in {cell}")

    # A gate borders source/drain diffusion on two sides, each as long as its width.
    diffusion = activ - gatpoly
    shared = gates.edges() & diffusion.edges()
    return shared.length() * layout.dbu / 2


# NETLIST
def micrometres(text, where):
    """Convert a SPICE width such as 8u, 500n or 2e-6 to micrometres."""
    match = WIDTH.fullmatch(text)
    if match is None:
        raise ValueError(f"{where} has a width that is not a number: w={text}")
    value = float(match[1]) * MICROMETRES_PER_UNIT[match[2].lower()]
    if value <= 0:
        raise ValueError(f"{where} has a width that is not positive: w={text}")
    return value


def netlist_width(path, cell):
    """Sum w over the transistor instances of one subcircuit, in micrometres."""
    with open(path, encoding="utf-8") as file:
        text = file.read()

    # Join SPICE continuation lines so that a w= on a '+' line is not missed.
    lines = re.sub(r"\n[ \t]*\+", " ", text).splitlines()

    total, instances, found, inside = 0.0, 0, False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and any(word.lower() in MODELS for word in words):
            where = f"{path} instance {words[0]}"
            widths = [word[2:] for word in words if word.lower().startswith("w=")]
            if len(widths) != 1:
                raise ValueError(f"{where} has {len(widths)} w= parameters, not one")
            total += micrometres(widths[0], where)
            instances += 1

    if not found:
        raise ValueError(f"{path} has no .subckt {cell}")
    if instances == 0:
        raise ValueError(f"{path} has no {' or '.join(MODELS)} instance in {cell}")
    return total


# COMPARISON
def compare(cell, gds_path, netlist_path):
    """Return the layout's gate width, the netlist's and their difference relative to the netlist's."""
    layout = layout_width(gds_path, cell)
    netlist = netlist_width(netlist_path, cell)
    return layout, netlist, abs(layout - netlist) / netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the gate width drawn in the GDS with the width in the netlist.")
    parser.add_argument("cells", metavar="CELL", nargs="+")
    parser.add_argument("--gds", help="layout of a single CELL (default build/gds/CELL.gds)")
    parser.add_argument("--netlist", help="netlist of a single CELL (default build/spice/CELL.spice)")
    parser.add_argument(
        "--tolerance", type=float, default=0.005, help="largest difference that passes, as a fraction of the netlist width (default %(default)s)"
    )
    arguments = parser.parse_args(argv)
    if len(arguments.cells) > 1 and (arguments.gds or arguments.netlist):
        parser.error("--gds and --netlist take a single CELL")
    if not arguments.tolerance >= 0:
        parser.error("--tolerance must be zero or more")

    status = 0
    for cell in arguments.cells:
        gds_path = arguments.gds or f"build/gds/{cell}.gds"
        netlist_path = arguments.netlist or f"build/spice/{cell}.spice"
        try:
            layout, netlist, difference = compare(cell, gds_path, netlist_path)
        except OSError as error:
            print(f"gate_width: cannot read {error.filename}: {error.strerror}", file=sys.stderr)
            status = 2
            continue
        except ValueError as error:
            print(f"gate_width: {error}", file=sys.stderr)
            status = 2
            continue

        passed = difference <= arguments.tolerance
        print(
            f"{cell} gate width: layout {layout:.4f} um, netlist {netlist:.4f} um, "
            f"relative difference {difference:.6f}, tolerance {arguments.tolerance}, {'pass' if passed else 'FAIL'}"
        )
        if not passed:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
