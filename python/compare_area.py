import argparse
import json
import math
import sys


def positive(value, what):
    """Return value as a float, or raise ValueError unless it is a finite number above zero."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} is not a positive area: {value!r}")
    return float(value)


def generator_figures(path):
    """Read the generator's report, where every line that is not blank is 'name = number'."""
    figures = {}
    with open(path, encoding="utf-8") as file:
        for number, line in enumerate(file, 1):
            if not line.strip():
                continue
            name, equals, value = (part.strip() for part in line.partition("="))
            if not equals or not name.isidentifier():
                raise ValueError(f"{path} line {number} is not 'name = number': {line.strip()!r}")
            if name in figures:
                raise ValueError(f"{path} gives {name} twice")
            try:
                figures[name] = float(value)
            except ValueError:
                raise ValueError(f"{path} line {number} has a value that is not a number: {value!r}") from None
    return figures


def signoff_figure(path, key):
    """Read one figure from the top-level figures table of a signoff report.json."""
    with open(path, encoding="utf-8") as file:
        try:
            report = json.load(file)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise ValueError(f"{path} has no figures table")
    if key not in figures:
        raise ValueError(f"{path} has no figure {key}")
    return figures[key]


def compare(cell, report_path, generator_path):
    """Return the generator's area, signoff's area and their difference relative to signoff's."""
    figures = generator_figures(generator_path)
    if "area_um2" not in figures:
        raise ValueError(f"{generator_path} has no area_um2 line")
    generator = positive(figures["area_um2"], f"{generator_path} area_um2")
    key = f"{cell}.area_um2"
    signoff = positive(signoff_figure(report_path, key), f"{report_path} {key}")
    return generator, signoff, abs(generator - signoff) / signoff


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the cell area the generator reports with the area signoff measures.")
    parser.add_argument("cell")
    parser.add_argument("--report", default="build/signoff/primitives/report.json", help="signoff report (default %(default)s)")
    parser.add_argument("--generator", help="generator report (default build/report/CELL.txt)")
    parser.add_argument(
        "--tolerance", type=float, default=0.01, help="largest difference that passes, as a fraction of the signoff area (default %(default)s)"
    )
    arguments = parser.parse_args(argv)
    if not arguments.tolerance >= 0:
        parser.error("--tolerance must be zero or more")
    generator_path = arguments.generator or f"build/report/{arguments.cell}.txt"

    try:
        generator, signoff, difference = compare(arguments.cell, arguments.report, generator_path)
    except OSError as error:
        print(f"compare_area: cannot read {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"compare_area: {error}", file=sys.stderr)
        return 2

    passed = difference <= arguments.tolerance
    print(
        f"{arguments.cell} area: generator {generator} um2, signoff {signoff} um2, "
        f"relative difference {difference:.6f}, tolerance {arguments.tolerance}, {'pass' if passed else 'FAIL'}"
    )
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
