from pathlib import Path

import pytest

import comparator_study
from filter_study import CORNERS, StudyError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "comparator"
BENCH = ROOT / "benches" / "slicer" / "trip.sp"
ALL_CORNERS = ["tt", "ss_cold", "ff_hot"]


def case(name):
    return (CASES / name).read_text(encoding="utf-8")


def check(name, corners=("tt",), samples=3):
    return comparator_study.check_floor(CASES / name, list(corners), samples, 2.5)


# FLOOR CHECK
def test_a_sample_at_the_floor_passes(capsys):
    assert check("floor_at_floor.txt") == []
    assert "2.500" in capsys.readouterr().out
    assert comparator_study.main(["check", str(CASES / "floor_at_floor.txt"), "--samples", "3", "--corners", "tt"]) == 0


def test_a_sample_just_below_the_floor_fails():
    problems = check("floor_below_floor.txt")
    assert len(problems) == 1
    assert "seed 2" in problems[0]
    assert comparator_study.main(["check", str(CASES / "floor_below_floor.txt"), "--samples", "3", "--corners", "tt"]) == 1


@pytest.mark.parametrize("values, least, greatest", [
    ({1: 2.6, 2: 3.1, 3: 4.2}, (1, 2.6), (3, 4.2)),
    ({1: 4.2, 2: 3.1, 3: 2.6}, (3, 2.6), (1, 4.2)),
    ({1: 3.1, 2: 2.6, 3: 4.2}, (2, 2.6), (3, 4.2)),
])
def test_extremes_in_any_order(values, least, greatest):
    assert comparator_study.extremes(values) == (least, greatest)


@pytest.mark.parametrize("name, least_seed, greatest_seed", [("floor_least_first.txt", "1", "3"), ("floor_least_last.txt", "3", "1")])
def test_the_table_shows_the_least_and_greatest_with_their_seeds(name, least_seed, greatest_seed):
    samples = comparator_study.read_floor(case(name), ["tt"])
    header, row = (line.split() for line in comparator_study.floor_table(samples).splitlines())
    shown = dict(zip(header, row))
    assert (shown["hyst_least_mv"], shown["least_seed"]) == ("2.600", least_seed)
    assert (shown["hyst_greatest_mv"], shown["greatest_seed"]) == ("4.200", greatest_seed)


@pytest.mark.parametrize("name, message", [
    ("floor_empty.txt", "no samples"),
    ("floor_short_line.txt", "line 2 has 3 words"),
    ("floor_unknown_corner.txt", "corner 'fs'"),
    ("floor_not_number.txt", "not a number"),
    ("floor_not_finite.txt", "not finite"),
    ("floor_repeated_seed.txt", "repeats seed 2"),
])
def test_an_unreadable_floor_file_fails(name, message, capsys):
    with pytest.raises(StudyError, match=message):
        check(name)
    assert comparator_study.main(["check", str(CASES / name), "--samples", "3", "--corners", "tt"]) == 1
    assert message in capsys.readouterr().err


def test_a_missing_floor_file_fails(tmp_path, capsys):
    assert comparator_study.main(["check", str(tmp_path / "floor.txt"), "--samples", "3", "--corners", "tt"]) == 1
    assert "cannot read the floor file" in capsys.readouterr().err


def test_a_missing_corner_fails(capsys):
    problems = check("floor_missing_corner.txt", ALL_CORNERS)
    assert problems == ["ff_hot has 0 samples, and 3 are needed"]
    assert comparator_study.main(["check", str(CASES / "floor_missing_corner.txt"), "--samples", "3"]) == 1


def test_an_extra_sample_fails():
    assert check("floor_extra_sample.txt") == ["tt has 4 samples, and 3 are needed"]


# PENDING LIST
def test_pending_finds_a_listed_key_and_not_one_inside_a_reason():
    text = case("pending.txt")
    assert comparator_study.pending(comparator_study.SWITCH_KEY, text)
    assert not comparator_study.pending(comparator_study.CURRENT_KEY, text)
    assert not comparator_study.pending("lassotile:comparator", text)


def test_corner_points_check_the_budget_at_1v2_only():
    points = comparator_study.corner_points()
    assert len(points) == len(set(points)) == 16
    figures = {"t_switch_us": 5.0, "idd_na": 26.0}
    budget = comparator_study.Point("ss_cold", 0.4, 1.2)
    own = comparator_study.Point("ss_cold", 0.4, 1.08)
    assert [key for *_, key in comparator_study.misses(budget, figures)] == [comparator_study.CURRENT_KEY]
    assert comparator_study.misses(own, figures) == []
    assert [key for *_, key in comparator_study.misses(own, {**figures, "t_switch_us": 5.01})] == [comparator_study.SWITCH_KEY]


# DECK
def test_trip_deck_puts_each_setting_where_ngspice_reads_it():
    bench = BENCH.read_text(encoding="utf-8")
    text = comparator_study.trip_deck(CORNERS["ss_cold"], 0.8, vdd=1.2, seed=7, netlist=CASES / "latch.spice", bench=bench)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == ".lib cornerMOSlv.lib mos_ss_mismatch"
    assert lines.index(".temp -40") < lines.index(".control")
    assert lines.index(".param vdd=1.2") < lines.index(".control")
    assert lines.index(".option seed=7") < lines.index(".control")
    assert lines.index(f'.include "{CASES / "latch.spice"}"') < lines.index(".control")

    # The override follows the bench's own line, since ngspice keeps the later definition.
    own = next(index for index, line in enumerate(lines) if line.startswith(".param ref=0.4 "))
    assert lines[own + 1] == ".param ref=0.8"
    assert text.count(".param ref=") == 2
    assert bench.splitlines()[1:] == lines[7 : own + 1] + lines[own + 2 :]


def test_trip_deck_without_a_seed_uses_the_nominal_models():
    text = comparator_study.trip_deck(CORNERS["ff_hot"], 0.4, bench=BENCH.read_text(encoding="utf-8"))
    assert ".lib cornerMOSlv.lib mos_ff\n" in text
    assert ".param vdd=1.32\n" in text
    assert "seed" not in text


def test_trip_deck_replaces_the_control_script_and_refuses_unknown_parameters():
    bench = BENCH.read_text(encoding="utf-8")
    text = comparator_study.trip_deck(CORNERS["tt"], 0.3, bench=bench, parameters={"span": 0.0}, control=["dc vref 0.3 0.4 0.1"])
    control = text[text.index(".control") : text.index(".endc")].splitlines()
    assert control == [".control", "set num_threads=1", "dc vref 0.3 0.4 0.1"]
    assert ".param span=0.0\n" in text
    with pytest.raises(StudyError, match="no width"):
        comparator_study.trip_deck(CORNERS["tt"], 0.3, bench=bench, parameters={"width": 1.0})


# HAND CALCULATION
def test_hand_hysteresis_from_the_fixtures():
    alpha = comparator_study.latch_ratio(case("latch.spice"))
    slopes = comparator_study.slope_factors(case("facts.toml"))
    assert alpha == pytest.approx(1.2)
    assert slopes == {"pmos": 1.3, "nmos": 1.2}

    # UT = 8.617e-5 V/K * 300.15 K = 25.865 mV and ln 1.2 = 0.18232, so with n = 1.25
    # 2 n UT ln(alpha) = 2 * 1.25 * 25.865 mV * 0.18232 = 64.662 mV * 0.18232 = 11.789 mV.
    hand = comparator_study.hand_hysteresis(alpha, (slopes["pmos"] + slopes["nmos"]) / 2, 27)
    assert hand == pytest.approx(11.789e-3, rel=1e-4)


def test_alpha_needs_devices_of_equal_width():
    with pytest.raises(StudyError, match="equal widths"):
        comparator_study.latch_ratio(case("latch_wide_feedback.spice"))


def test_slope_factors_need_both_kinds():
    with pytest.raises(StudyError, match="slope_n.pmos"):
        comparator_study.slope_factors("slope_n.nmos.tt_27.below = 1.2\n")


# HEADROOM
def test_input_stage_finds_each_tail_with_its_inputs():
    stage = comparator_study.input_stage(comparator_study.comparator_instances(case("latch.spice")))
    names = {kind: [(tail.name, [device.name for device in fed]) for tail, fed in groups] for kind, groups in stage.items()}
    assert names == {
        "pmos": [
            ("xcomparator_bias_b", ["xcomparator_pmos_pair_a", "xcomparator_pmos_pair_b"]),
            ("xcomparator_partner_bias_a", ["xcomparator_pmos_partner_a"]),
        ],
        "nmos": [("xcomparator_nmos_bias_b", ["xcomparator_nmos_pair_a", "xcomparator_nmos_pair_b"])],
    }


def test_bench_connections_tie_r_to_in_and_vss_to_ground():
    connections = comparator_study.bench_connections(BENCH.read_text(encoding="utf-8"))
    assert comparator_study.voltage("r", connections) == "v(in)"
    assert comparator_study.voltage("vss", connections) == "0"
    assert comparator_study.voltage("ctail", connections) == "v(xdut.ctail)"


def test_spans_of_consecutive_levels():
    levels = [0.25, 0.26, 0.27, 0.28, 0.29]
    assert comparator_study.spans(levels, [False, True, True, False, True]) == [(0.26, 0.27), (0.29, 0.29)]
    assert comparator_study.spans(levels, [True] * 5) == [(0.25, 0.29)]
    assert comparator_study.spans(levels, [False] * 5) == []
