import math
import os
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
FIXTURES = ROOT / "tests" / "fixtures" / "devices"
CASES = ROOT / "tests" / "cases" / "devices"
sys.path.insert(0, str(ROOT / "benches" / "devices"))

import facts  # noqa: E402

CONDITIONS = ("tt_27", "ff_85", "ss_m40")
TYPES = ("nmos", "pmos")
LINE = re.compile(r"^[A-Za-z0-9_]+(\.[A-Za-z0-9_]+)+ = \S+$")


def expected_keys():
    """Every key that the sizing code may read, listed apart from facts.py."""
    keys = set()
    for kind in TYPES:
        for condition in CONDITIONS:
            for width in ("0p15", "0p3", "1", "10"):
                for length in ("1", "3", "10", "30", "100", "200", "400", "800"):
                    keys.add(f"leak_a_per_sq.{kind}.{condition}.w{width}_l{length}")
            for terminal in ("drain", "gate", "source"):
                keys.add(f"{terminal}_a.{kind}.{condition}")
            biases = [f"diode_{value}" for value in ("0p05", "0p1", "0p15", "0p2", "0p25", "0p3")] + ["vgs0_vds0p5"]
            if kind == "pmos":
                biases += [
                    f"g0p6_s0p65_d{drain}_well_{well}" for drain in ("0p2", "0p45", "0p6") for well in ("vdd", "source")
                ]
            keys.update(f"gate_a_per_um2.{kind}.{condition}.{bias}" for bias in biases)
        for process in ("tt", "ff", "ss"):
            for temperature in ("m40", "27", "85"):
                for window in ("below", "above"):
                    keys.add(f"slope_n.{kind}.{process}_{temperature}.{window}")
        for count in (40, 300):
            keys.add(f"avt_mv_um.{kind}.samples_{count}")
    for condition in CONDITIONS:
        keys.add(f"junction_a_per_um2.pwell.{condition}")
        keys.add(f"junction_a_per_um2.nsub.{condition}")
    return keys


# NGSPICE OUTPUT
def test_real_output():
    figures = facts.parse_figures((FIXTURES / "slope_tt_27.txt").read_text(), "slope.sp at tt_27")
    facts.check_figures(figures, facts.slope_names(), "slope.sp at tt_27")
    assert len(figures) == 16
    assert figures["i(v.xn_vgs_m0p2.vsource)"] == 4.158531231e-12
    assert figures["@n.xp_vgs_0p15.xdevice.nsg13_lv_pmos[ids]"] == 2.527101803e-10


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled.txt", "does not parse"),
        ("not_finite.txt", "not finite"),
        ("no_figures.txt", "no figure"),
        ("missing.txt", "expected figures missing"),
    ],
)
def test_bad_output(case, message):
    with pytest.raises(facts.FactsError, match=message) as error:
        figures = facts.parse_figures((CASES / case).read_text(), "slope.sp at tt_27")
        facts.check_figures(figures, facts.slope_names(), "slope.sp at tt_27")
    assert "slope.sp at tt_27" in str(error.value)


def test_figure_printed_twice():
    text = "i(v.a) = 1e-12\ni(v.a) = 2e-12\n"
    with pytest.raises(facts.FactsError, match="twice"):
        facts.parse_figures(text, "leak.sp at ff_85")


# ARITHMETIC AGAINST HAND VALUES
def test_slope_factor():
    # one decade over 0.1 V at 27 C: UT = 25.865 mV, n = 0.1 / (0.025865 ln 10)
    assert facts.slope_factor(1e-12, 1e-11, 0.1, 27) == pytest.approx(1.67910, rel=1e-4)


def test_slope_factor_needs_rising_currents():
    with pytest.raises(facts.FactsError):
        facts.slope_factor(2e-12, 1e-12, 0.1, 27)


def test_per_square_and_per_um2():
    assert facts.per_square(2e-12, 0.3, 3) == pytest.approx(2e-11)
    assert facts.per_um2(1e-12, 10, 10) == pytest.approx(1e-14)
    assert facts.junction_area(10) == pytest.approx(6.8)


def test_avt():
    # deviations 0, 2, -2, 1, -1 mV: variance 10 / 4 mV2, sigma 1.5811 mV, times 4 um
    assert facts.avt([0.100, 0.102, 0.098, 0.101, 0.099], 4, 4) == pytest.approx(6.3246, rel=1e-4)


# FACTS FILE
def test_written_file_is_toml(tmp_path):
    written = {key: -1.5e-13 * (index + 1) for index, key in enumerate(sorted(expected_keys()))}
    written["avt_mv_um.nmos.samples_300"] = 100.0
    path = tmp_path / "process_facts.toml"
    path.write_text(facts.facts_text(written))
    read = tomllib.loads(path.read_text())
    flat = flatten(read)
    assert set(flat) == expected_keys()
    assert all(isinstance(value, float) for value in flat.values())
    assert flat["avt_mv_um.nmos.samples_300"] == 100.0


def flatten(table, prefix=""):
    flat = {}
    for key, value in table.items():
        if isinstance(value, dict):
            flat.update(flatten(value, f"{prefix}{key}."))
        else:
            flat[f"{prefix}{key}"] = value
    return flat


def test_committed_file():
    text = facts.FACTS.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("#") and "facts.py" in lines[0] and "make facts" in lines[0]
    for line in lines:
        assert line == "" or line.startswith("#") or LINE.match(line), line
    flat = flatten(tomllib.loads(text))
    assert set(flat) == expected_keys()
    assert all(isinstance(value, float) and math.isfinite(value) for value in flat.values())


# SECOND SIMULATION
def test_two_finger_nmos_per_square(tmp_path):
    """A W = 20 um, L = 10 um nmos in two fingers leaks what the facts file gives per square."""
    deck = tmp_path / "two_fingers.sp"
    deck.write_text(
        "* nmos of two fingers at Vgs = 0 and Vds = 0.6 V\n"
        ".include corner.spice\n"
        ".option abstol=1e-15 gmin=1e-15\n"
        "vdrain d 0 0.6\n"
        "vsource s 0 0\n"
        "xn d 0 s 0 sg13_lv_nmos w=20u l=10u ng=2\n"
        ".control\nset num_threads=1\nset numdgt=9\nop\nprint i(vsource)\n.endc\n.end\n"
    )
    corner = facts.corner_lines("mos_tt", 27, 1.2)
    figures = facts.simulate(deck, "tt_27", corner, tmp_path / "run", ["i(vsource)"])
    committed = tomllib.loads(facts.FACTS.read_text())
    expected = committed["leak_a_per_sq"]["nmos"]["tt_27"]["w10_l10"]
    assert facts.per_square(figures["i(vsource)"], 20, 10) == pytest.approx(expected, rel=0.1)


def test_mismatch_against_the_kit():
    mismatch = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    match = re.search(r"sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)", mismatch.read_text())
    kit = float(match[1]) * 1e3
    committed = tomllib.loads(facts.FACTS.read_text())
    assert committed["avt_mv_um"]["nmos"]["samples_300"] == pytest.approx(kit, rel=0.15)
