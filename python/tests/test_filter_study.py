import math
import os
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

import filter_study

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "filter_study"
TAU = 6.5e-3
ONSET = 1e-3


def case(name):
    return (CASES / name).read_text(encoding="utf-8")


# NETLIST
def test_parse_reads_the_named_cell_with_continuations_and_comments():
    ports, instances, _ = filter_study.parse_subcircuit(case("two_cells.sp"), "slicer")
    assert ports == ("in", "ref", "ibf", "vdd", "vss")
    assert [instance.name for instance in instances] == ["xp1", "xp2", "xp5", "xsc", "xcref"]
    assert instances[0].nodes == ("d1", "in", "tail", "vdd")
    assert instances[0].parameters == {"w": "20u", "l": "2u"}
    assert instances[1].model == "sg13_lv_pmos"


def test_parse_raises_for_a_missing_cell_or_ends():
    with pytest.raises(filter_study.StudyError, match="0 times"):
        filter_study.parse_subcircuit(case("two_cells.sp"), "filter")
    with pytest.raises(filter_study.StudyError, match="no .ends"):
        filter_study.parse_subcircuit(".subckt slicer in ref ibf vdd vss\nr1 in ref 1k\n", "slicer")


def test_sensed_subcircuit_puts_a_source_on_each_terminal_on_ref():
    study = filter_study.Study(CASES / "two_cells.sp", "slicer", 2e-9, "")
    lines = study.sensed_subcircuit()
    assert lines[0] == ".subckt slicer_sensed in ref ibf vdd vss"
    assert "xp2 d2 ref_xp2_1 tail vdd sg13_lv_pmos w=20u l=2u" in lines
    assert "xp5 ref_xp5_0 u2 vdd vdd sg13_lv_pmos w=0.15u l=40u" in lines
    sources = [line for line in lines if line.startswith("vsense_")]
    assert sources == [
        "vsense_xp2_1 ref ref_xp2_1 0",
        "vsense_xp5_0 ref ref_xp5_0 0",
        "vsense_xsc_0 ref ref_xsc_0 0",
        "vsense_xcref_0 ref ref_xcref_0 0",
    ]


def test_nodeset_names_nodes_inside_the_bench_instance():
    assert filter_study.nodeset_lines("g=0.1 GC=0.2") == [".nodeset v(xdut.g)=0.1 v(xdut.gc)=0.2"]
    with pytest.raises(filter_study.StudyError):
        filter_study.nodeset_lines("g0.1")


# HEADROOM
def test_thermal_voltage_at_27_celsius():
    assert filter_study.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)


@pytest.mark.parametrize("values, sweep, expected", [([-0.3, 0.1], [0.25, 0.26], (0.1, 0.26)), ([0.1, -0.3], [0.25, 0.26], (0.1, 0.25))])
def test_least_magnitude_in_either_order(values, sweep, expected):
    assert filter_study.least_magnitude(values, sweep) == expected


def test_least_magnitude_of_negative_values_picks_the_one_nearest_zero():
    assert filter_study.least_magnitude([-0.2, -0.05, -0.4], [1, 2, 3]) == (0.05, 2)
    assert filter_study.least_magnitude([-0.4, -0.05, -0.2], [1, 2, 3]) == (0.05, 2)


def test_headroom_flag_just_below_and_just_above_4_ut():
    limit = 4 * filter_study.thermal_voltage(-40)
    assert filter_study.below_headroom(limit * (1 - 1e-6), -40)
    assert not filter_study.below_headroom(limit * (1 + 1e-6), -40)


# NGSPICE OUTPUT
def test_read_values_of_a_good_run():
    values = filter_study.read_values(case("op_good.txt"), ["ref_minus_in", "supply"])
    assert values == {"ref_minus_in": -7.382045974e-04, "supply": 1.1255788443e-08}


@pytest.mark.parametrize(
    "name, message",
    [
        ("op_error.txt", "Error: no such vector"),
        ("op_transient_fallback.txt", "transient fallback"),
        ("op_garbled.txt", "not a number"),
        ("op_truncated.txt", "supply 0 times"),
        ("op_nan.txt", "not finite"),
    ],
)
def test_read_values_raises_for_a_failed_run(name, message):
    with pytest.raises(filter_study.StudyError, match=message):
        filter_study.read_values(case(name), ["ref_minus_in", "supply"])


def test_read_values_raises_for_empty_output():
    with pytest.raises(filter_study.StudyError, match="0 times"):
        filter_study.read_values("", ["ref_minus_in"])


def test_read_columns_of_a_sweep():
    columns = filter_study.read_columns(case("sweep_good.txt"), ["in_level", "vds_xt"], 3)
    assert columns["vds_xt"] == [-0.21, -0.19, -0.2]
    assert filter_study.least_magnitude(columns["vds_xt"], columns["in_level"]) == (0.19, 0.26)


@pytest.mark.parametrize("name, message", [("sweep_nan.txt", "not finite"), ("sweep_short.txt", "2 rows")])
def test_read_columns_raises_for_a_bad_sweep(name, message):
    with pytest.raises(filter_study.StudyError, match=message):
        filter_study.read_columns(case(name), ["in_level", "vds_xt"], 3)


# TAU AND SIGMA
@pytest.mark.parametrize("start, final", [(0.6, 0.605), (0.605, 0.6)])
def test_crossing_tau_of_an_exponential(start, final):
    times = np.arange(0, 60e-3, 20e-6)
    values = np.where(times < ONSET, start, final + (start - final) * np.exp(-(times - ONSET) / TAU))
    tau = filter_study.crossing_tau(list(times), list(values), ONSET, final)
    assert tau == pytest.approx(TAU, rel=0.01)


def test_crossing_tau_raises_when_the_trace_stops_short():
    times = np.arange(0, 5e-3, 20e-6)
    values = np.where(times < ONSET, 0.6, 0.605 - 0.005 * np.exp(-(times - ONSET) / TAU))
    with pytest.raises(filter_study.StudyError, match="never reaches"):
        filter_study.crossing_tau(list(times), list(values), ONSET, 0.605)


def test_sample_sigma_matches_numpy():
    values = list(np.random.default_rng(1).normal(-3e-3, 4e-3, 40))
    mean, sigma = filter_study.sample_sigma(values)
    assert mean == pytest.approx(np.mean(values))
    assert sigma == pytest.approx(np.std(values, ddof=1))
    with pytest.raises(filter_study.StudyError):
        filter_study.sample_sigma([1.0])


def test_mismatch_fails_when_every_sample_is_the_same(monkeypatch, capsys):
    study = filter_study.Study(CASES / "follower.sp", "follower", 1e-7, "")
    monkeypatch.setattr(study, "offset", lambda *arguments, **options: (1e-3, 1e-8))
    arguments = filter_study.parser().parse_args([str(CASES / "follower.sp"), "--cell", "follower", "--ibf", "1e-7", "mismatch", "--samples", "3"])
    output = filter_study.mismatch_table(study, arguments)
    assert study.failures == 1
    assert "failed" in output
    assert "mismatch was not applied" in capsys.readouterr().err


# END TO END
@pytest.mark.skipif(shutil.which("ngspice") is None or "PDK_ROOT" not in os.environ, reason="needs ngspice and the kit")
def test_leakage_of_a_follower_balances_at_ref(capsys):
    began = time.monotonic()
    arguments = [str(CASES / "follower.sp"), "--cell", "follower", "--ibf", "1e-10", "leakage", "--levels", "0.4", "--corner", "tt"]
    code = filter_study.main(arguments)
    output = capsys.readouterr().out
    assert code == 0
    assert time.monotonic() - began < 10

    # Every current into REF, channels included, adds up to zero at an operating point. The bias
    # is 100 pA so that a sign error in a gate overlap current of 0.1 pA or more would show.
    lines = [line.split("  ") for line in output.splitlines()[1:]]
    rows = [[cell.strip() for cell in line if cell.strip()] for line in lines]
    parts = {(row[2], row[4]): float(row[-1]) for row in rows if row[2] != "sum"}
    assert set(parts) == {
        ("xload", "junction"),
        ("xload", "gate overlap"),
        ("xload", "channel (not summed)"),
        ("xin", "junction"),
        ("xin", "gate overlap"),
        ("xin", "channel (not summed)"),
        ("cref", "plate"),
    }
    assert parts[("xload", "channel (not summed)")] > 10
    assert abs(parts[("xin", "gate overlap")]) > 0.05
    assert math.fsum(parts.values()) == pytest.approx(0, abs=0.01)


# OTHER NETS AND THE SETTLE BENCH
def test_sensed_subcircuit_on_another_net():
    study = filter_study.Study(CASES / "two_cells.sp", "slicer", 2e-9, "")
    lines = study.sensed_subcircuit("tail")
    assert "xp1 d1 in tail_xp1_2 vdd sg13_lv_pmos w=20u l=2u" in lines
    assert [line for line in lines if line.startswith("vsense_")] == [
        "vsense_xp1_2 tail tail_xp1_2 0",
        "vsense_xp2_2 tail tail_xp2_2 0",
    ]
    with pytest.raises(filter_study.StudyError, match="on R"):
        study.sensed_subcircuit("r")


def test_transient_fallback_passes_only_when_allowed():
    text = case("op_transient_fallback.txt")
    with pytest.raises(filter_study.StudyError, match="transient fallback"):
        filter_study.check_output(text)
    filter_study.check_output(text, fallback=True)
    with pytest.raises(filter_study.StudyError, match="ngspice"):
        filter_study.check_output(case("op_error.txt"), fallback=True)


def test_settle_script_writes_the_measure_into_the_bench_control():
    bench = (ROOT / "benches" / "slicer" / "settle.sp").read_text(encoding="utf-8")
    measure = (ROOT / "benches" / "slicer" / "settle_measure.inc").read_text(encoding="utf-8")
    parameters, control = filter_study.settle_script(bench, measure)
    assert parameters[0].startswith(".param onset=")
    assert parameters[1].startswith(".csparam settle_onset")
    assert "set num_threads=1" not in control
    assert ".include settle_measure.inc" not in control
    assert 'echo "t_settle_ms = $settle_figure"' in control
    assert control.index("op") < next(index for index, line in enumerate(control) if line.startswith("tran "))


def test_settle_script_without_its_measure_or_parameters_fails():
    bench = (ROOT / "benches" / "slicer" / "settle.sp").read_text(encoding="utf-8")
    with pytest.raises(filter_study.StudyError, match="settle_measure.inc"):
        filter_study.settle_script(bench.replace(".include settle_measure.inc", ""), "")
    with pytest.raises(filter_study.StudyError, match="onset"):
        filter_study.settle_script(bench.replace(".csparam", "* csparam"), "")
