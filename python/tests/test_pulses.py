import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import pulses
import stimulus

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "pulses"
PERIOD = 1e-3
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


# RUNS OF THE CASE DECKS
def run_case(name, folder):
    """Run a case deck through the bench's count include, and return the folder and ngspice's figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", str(CASES / f"{name}.sp")], cwd=folder, capture_output=True, text=True)
    (folder / pulses.LOG).write_text(done.stdout + done.stderr, encoding="utf-8")
    assert done.returncode == 0, done.stdout[-500:]
    figures = {key: float(value) for key, value in FIGURE.findall(done.stdout)}
    return folder, figures


def python_figures(folder):
    """The edge counter's figures for a run folder."""
    return {key: float(value) for key, value in FIGURE.findall("\n".join(pulses.count_run(folder)))}


# BOTH COUNTERS ON ONE RUN
# Each case gives (rising, falling, narrow) at the low, middle and high levels, then miscount.
CLEAN = (1, 1, 0)
COUNTER_CASES = [
    ("clean", [CLEAN] * 3, 0),
    ("glitch", [(2, 2, 2)] * 3, 12),
    ("narrow", [(1, 1, 1)] * 3, 3),
    ("slim", [(1, 1, 1)] * 3, 3),
    ("wide", [CLEAN] * 3, 0),
    ("early", [(2, 1, 0)] * 3, 3),
    ("stuck", [(0, 0, 0)] * 3, 6),
    ("late", [CLEAN] * 3, 0),
    ("long_narrow", [(1, 1, 1)] * 3, 3),
    ("long_wide", [CLEAN] * 3, 0),
    ("runt_low", [(2, 2, 1), CLEAN, CLEAN], 3),
    ("runt_middle", [(2, 2, 1), (2, 2, 1), CLEAN], 6),
]


def level_counts(figures, suffix=""):
    return [
        tuple(figures[f"{kind}_{level}{suffix}"] for kind in ("edges_rising", "edges_falling", "pulses_narrow"))
        for level in pulses.LEVEL_NAMES
    ]


@pytest.mark.parametrize("name, counts, missed", COUNTER_CASES)
def test_counters_agree(tmp_path, name, counts, missed):
    folder, spice = run_case(name, tmp_path)
    python = python_figures(folder)
    assert level_counts(spice) == counts
    assert spice["miscount"] == missed
    assert level_counts(python, "_py") == counts
    assert python["miscount_py"] == missed
    assert python["window_start_py"] == pytest.approx(spice["window_start"], abs=1e-9)


def test_late_window_opens_after_the_glitch(tmp_path):
    folder, spice = run_case("late", tmp_path)
    assert spice["window_start"] == pytest.approx(2.0e-3, abs=1e-9)
    assert python_figures(folder)["window_start_py"] == pytest.approx(2.0e-3, abs=1e-9)


# WINDOW AND COUNT
def test_window_opens_in_the_first_low_phase_in_either_order():
    for falling in ([0.75e-3, 1.75e-3], [1.75e-3, 0.75e-3]):
        for rising in ([1.25e-3, 0.25e-3, 2.25e-3], [2.25e-3, 1.25e-3, 0.25e-3]):
            assert pulses.window(rising, falling, 0.5e-3, PERIOD, 1, 3.5e-3) == pytest.approx((1.0e-3, 2.0e-3))


def test_window_stays_at_its_bound_when_the_run_is_short():
    assert pulses.window([1.25e-3], [0.75e-3], 0.5e-3, PERIOD, 1, 1.99e-3) == (0.5e-3, 1.5e-3)
    assert pulses.window([1.25e-3], [0.75e-3], 0.5e-3, PERIOD, 1, 2.0e-3) == pytest.approx((1.0e-3, 2.0e-3))


def test_narrow_limit_either_side():
    for width, narrow in ((0.049e-3, 1), (0.051e-3, 0)):
        assert pulses.count([1.25e-3], [1.25e-3 + width], 1.0e-3, 2.0e-3, PERIOD) == (1, 1, narrow)


def test_following_edge_is_the_nearest_in_either_order():
    for falling in ([1.28e-3, 1.7e-3], [1.7e-3, 1.28e-3]):
        assert pulses.count([1.25e-3], falling, 1.0e-3, 2.0e-3, PERIOD) == (1, 2, 1)


# RUN FILES THAT CAN'T BE COUNTED
def test_missing_raw_fails(tmp_path):
    folder, _ = run_case("clean", tmp_path)
    (folder / pulses.RAW).unlink()
    with pytest.raises(pulses.PulsesError, match="no such raw file"):
        pulses.count_run(folder)


def test_garbled_raw_fails(tmp_path):
    folder, _ = run_case("clean", tmp_path)
    (folder / pulses.RAW).write_bytes(b"Title: garbled\nNo. Variables: x\n\x00\x01\x02 not a raw file")
    with pytest.raises(pulses.PulsesError, match="not a raw file"):
        pulses.count_run(folder)


def test_missing_or_garbled_plan_fails(tmp_path):
    folder, _ = run_case("clean", tmp_path)
    log = folder / pulses.LOG
    text = log.read_text(encoding="utf-8")
    log.write_text(re.sub(r"(?m)^count plan:.*$", "", text), encoding="utf-8")
    with pytest.raises(pulses.PulsesError, match="one 'count plan' line"):
        pulses.count_run(folder)
    log.write_text(text.replace("period 0.001", "period fast"), encoding="utf-8")
    with pytest.raises(pulses.PulsesError, match="not a number"):
        pulses.count_run(folder)
    log.write_text(text.replace("levels 0.12 0.6 1.08", "levels 0.6 0.12 1.08"), encoding="utf-8")
    with pytest.raises(pulses.PulsesError, match="levels must rise"):
        pulses.count_run(folder)
    log.write_text(text.replace("levels 0.12 0.6 1.08", "levels 0.12 0.6"), encoding="utf-8")
    with pytest.raises(pulses.PulsesError, match="one 'count plan' line"):
        pulses.count_run(folder)


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert pulses.main(["count", str(tmp_path / "nowhere")]) == 1
    assert "no such log" in capsys.readouterr().err


# HAND CALCULATION OF REF'S CYCLE AVERAGE
SLOPES = {"pmos": 1.2585, "nmos": 1.2251}
TAILS = (2.0, 2.0)
OFFSET = 0.26


def write_logs(folder, average, offset=OFFSET, tails=TAILS, free_average=None, change=0.001, periodic=None):
    """Write a bench log and a free-run log; the free run and the periodic level agree with the bench unless told."""
    bench = folder / "bench.log"
    periodic = average if periodic is None else periodic
    bench.write_text(f"ref_average_mv = {average!r}\nref_level_mv = {periodic!r}\n", encoding="utf-8")
    free = folder / "free.log"
    free_average = average if free_average is None else free_average
    free.write_text(
        f"ref_level_dc_mv = {offset!r}\ntail_pmos_na = {tails[0]!r}\ntail_nmos_na = {tails[1]!r}\n"
        f"free_average_mv = {free_average!r}\nfree_change_mv = {change!r}\n",
        encoding="utf-8",
    )
    return bench, free


def hand(level=0.4, shape=0, offset=OFFSET, tails=TAILS):
    return pulses.hand_average_mv(level, shape, offset, tails, (SLOPES["pmos"], SLOPES["nmos"]))


def test_rectification_shift_against_the_cubic_term():
    # tanh x = x - x^3 / 3 puts REF above IN's cycle mean by -mean(d^3) / (3 s^2), d = IN - mean, s = 2 n UT.
    # The fifth-order term takes about 2% off it at 0.4 V.
    slope = 1.24
    time = (np.arange(20000) + 0.5) / 20000
    wave = stimulus.waveform(time, 0, 1.0, 0.4)
    deviation = wave - wave.mean()
    scale = 2 * slope * pulses.thermal_voltage(27.0)
    cubic = -1000 * np.mean(deviation**3) / (3 * scale**2)
    _, shift = pulses.hand_average_mv(0.4, 0, 0.0, (1.0, 1.0), (slope, slope))
    assert cubic == pytest.approx(0.064, abs=0.002)
    assert shift == pytest.approx(cubic, rel=0.1)
    assert shift < cubic


def test_square_wave_has_no_rectification_shift():
    average, shift = pulses.hand_average_mv(0.4, 1, 0.0, TAILS, (1.2, 1.3))
    assert shift == pytest.approx(0.0, abs=1e-6)
    assert average == pytest.approx(1000 * stimulus.cycle_mean(1, 0.4), abs=1e-6)


def test_hand_average_adds_the_offset_and_weights_the_pairs():
    plain, shift = hand(offset=0.0)
    assert hand(offset=0.26)[0] == pytest.approx(plain + 0.26, abs=1e-9)
    # The pair with the smaller slope factor has the larger shift, and weighting either pair moves the sum towards its own.
    pmos_only = pulses.hand_average_mv(0.4, 0, 0.0, (1.0,), (SLOPES["pmos"],))[1]
    nmos_only = pulses.hand_average_mv(0.4, 0, 0.0, (1.0,), (SLOPES["nmos"],))[1]
    assert pmos_only < shift < nmos_only
    for tails in ((3.0, 1.0), (1.0, 3.0)):
        weighted = pulses.hand_average_mv(0.4, 0, 0.0, tails, (SLOPES["pmos"], SLOPES["nmos"]))[1]
        nearer = pmos_only if tails[0] > tails[1] else nmos_only
        assert abs(weighted - nearer) < abs(shift - nearer)


def test_hand_check_either_side_of_its_tolerance(tmp_path):
    average, shift = hand()
    tolerance = pulses.hand_tolerance(shift)
    for difference in (0.99, -0.99):
        pulses.hand_check(*write_logs(tmp_path, average + difference * tolerance, periodic=average), 0.4, 0, SLOPES)
    for difference in (1.01, -1.01):
        with pytest.raises(pulses.PulsesError, match="bench and the hand figure"):
            pulses.hand_check(*write_logs(tmp_path, average + difference * tolerance, periodic=average), 0.4, 0, SLOPES)


@pytest.mark.parametrize(
    "figure, message, tight",
    [("free_average", "bench and the free run", False), ("periodic", "periodic level and the hand figure", True)],
)
def test_hand_check_of_the_free_run_and_the_periodic_level_either_side(tmp_path, figure, message, tight):
    average, shift = hand()
    tolerance = pulses.HAND_FRACTION * shift if tight else pulses.hand_tolerance(shift)
    for difference in (0.99, -0.99):
        pulses.hand_check(*write_logs(tmp_path, average, **{figure: average + difference * tolerance}), 0.4, 0, SLOPES)
    for difference in (1.01, -1.01):
        with pytest.raises(pulses.PulsesError, match=message):
            pulses.hand_check(*write_logs(tmp_path, average, **{figure: average + difference * tolerance}), 0.4, 0, SLOPES)


def test_hand_check_needs_a_settled_free_run(tmp_path):
    average, shift = hand()
    bound = pulses.SETTLED_FRACTION * pulses.HAND_FRACTION * shift
    for change in (0.99 * bound, -0.99 * bound):
        pulses.hand_check(*write_logs(tmp_path, average, change=change), 0.4, 0, SLOPES)
    for change in (1.01 * bound, -1.01 * bound):
        with pytest.raises(pulses.PulsesError, match="not settled"):
            pulses.hand_check(*write_logs(tmp_path, average, change=change), 0.4, 0, SLOPES)


@pytest.mark.parametrize("shift, tolerance", [(0.5, 0.25), (-0.5, 0.25), (0.198, 0.1), (0.202, 0.101), (0.063, 0.1), (0.0, 0.1)])
def test_hand_tolerance_takes_the_greater_of_half_the_shift_and_the_floor(shift, tolerance):
    assert pulses.hand_tolerance(shift) == pytest.approx(tolerance, abs=1e-12)


def test_hand_check_fails_a_filter_without_rectification(tmp_path):
    average, shift = hand()
    with pytest.raises(pulses.PulsesError, match="periodic level and the hand figure"):
        pulses.hand_check(*write_logs(tmp_path, average - shift), 0.4, 0, SLOPES)


def test_hand_check_fails_a_wrong_cycle_mean(tmp_path):
    # A REF that followed a cycle mean of the wrong sign, or of twice its size, about the level.
    average, _ = hand()
    below = 400.0 - 1000 * stimulus.cycle_mean(0, 0.4)
    for wrong in (average + 2 * below, average - below):
        with pytest.raises(pulses.PulsesError, match="apart"):
            pulses.hand_check(*write_logs(tmp_path, wrong), 0.4, 0, SLOPES)


def test_hand_check_fails_on_a_missing_or_garbled_figure(tmp_path):
    bench, free = write_logs(tmp_path, hand()[0])
    text = free.read_text(encoding="utf-8")
    free.write_text(text.replace("tail_nmos_na", "tail_nmos"), encoding="utf-8")
    with pytest.raises(pulses.PulsesError, match="tail_nmos_na"):
        pulses.hand_check(bench, free, 0.4, 0, SLOPES)
    free.write_text(text.replace("free_average_mv = ", "free_average_mv = nan #"), encoding="utf-8")
    with pytest.raises(pulses.PulsesError, match="free_average_mv|not finite"):
        pulses.hand_check(bench, free, 0.4, 0, SLOPES)
    bench.write_text("ref_average_mv = fast\nref_level_mv = 394.2\n", encoding="utf-8")
    free.write_text(text, encoding="utf-8")
    with pytest.raises(pulses.PulsesError, match="ref_average_mv"):
        pulses.hand_check(bench, free, 0.4, 0, SLOPES)
    bench.write_text("ref_average_mv = 394.2\nref_level_mv = failed\n", encoding="utf-8")
    with pytest.raises(pulses.PulsesError, match="ref_level_mv"):
        pulses.hand_check(bench, free, 0.4, 0, SLOPES)
    with pytest.raises(pulses.PulsesError, match="no such log"):
        pulses.hand_check(tmp_path / "none.log", free, 0.4, 0, SLOPES)


def test_hand_check_refuses_a_dead_tail(tmp_path):
    for tails in ((0.0, 2.0), (2.0, 0.0)):
        with pytest.raises(pulses.PulsesError, match="tail current"):
            pulses.hand_check(*write_logs(tmp_path, hand()[0], tails=tails), 0.4, 0, SLOPES)


def test_hand_command_fails_on_a_missing_log(tmp_path, capsys):
    assert pulses.main(["hand", str(tmp_path / "bench.log"), str(tmp_path / "free.log"), "--level", "0.4", "--shape", "0"]) == 1
    assert "no such log" in capsys.readouterr().err


# MISSES OVER SAMPLES
def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines), encoding="utf-8")
    return path


def test_misses_counts_each_row_apart(tmp_path):
    path = write_values(
        tmp_path,
        [
            "pulse_count_mismatch,ss_cold freq=10000 sample 1,0.0,edges,schematic",
            "pulse_count_mismatch,ss_cold freq=10000 sample 2,2.0,edges,schematic",
            "pulse_count_mismatch,ss_cold freq=10000 sample 3,failed,edges,schematic",
            "pulse_count_python_mismatch,ss_cold freq=10000 sample 1,0.0,edges,schematic",
            "pulse_count_python_mismatch,ss_cold freq=10000 sample 2,1.0,edges,schematic",
        ],
    )
    lines = pulses.misses(pulses.read_values(path), ["pulse_count_mismatch", "pulse_count_python_mismatch"])
    assert lines == [
        "pulse_count_mismatch: 2 of 3 runs miss",
        "  ss_cold freq=10000 sample 2: 2",
        "  ss_cold freq=10000 sample 3: no figure",
        "pulse_count_python_mismatch: 1 of 2 runs miss",
        "  ss_cold freq=10000 sample 2: 1",
    ]


def test_misses_just_past_zero_in_either_sign(tmp_path):
    path = write_values(tmp_path, ["pulse_count_mismatch,a,1e-9,edges,schematic", "pulse_count_mismatch,b,-1e-9,edges,schematic", "pulse_count_mismatch,c,0,edges,schematic"])
    assert pulses.misses(pulses.read_values(path), ["pulse_count_mismatch"])[0] == "pulse_count_mismatch: 2 of 3 runs miss"


def test_misses_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(pulses.PulsesError, match="no such values file"):
        pulses.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where\npulse_count_mismatch,a\n", encoding="utf-8")
    with pytest.raises(pulses.PulsesError, match="first line"):
        pulses.read_values(path)
    path = write_values(tmp_path, ["pulse_count_mismatch,a,0"])
    with pytest.raises(pulses.PulsesError, match="line 2"):
        pulses.read_values(path)
    path = write_values(tmp_path, ["pulse_count,a,0,edges,schematic"])
    with pytest.raises(pulses.PulsesError, match="no run of row pulse_count_mismatch"):
        pulses.misses(pulses.read_values(path), ["pulse_count_mismatch"])


# SWITCHING TIME OVER SAMPLES
def write_samples(folder, values):
    for index, value in enumerate(values, start=1):
        run = folder / f"ff_hot_freq_10000.0_level_0.8_shape_2.0_sample_{index}"
        run.mkdir()
        (run / pulses.LOG).write_text(f"miscount = 0\nt_switch_us = {value}\n", encoding="utf-8")


def test_switching_names_the_least_the_greatest_and_those_over(tmp_path):
    for order in (["4.1", "5.001", "4.999", "failed"], ["failed", "4.999", "5.001", "4.1"]):
        folder = tmp_path / "-".join(order)
        folder.mkdir()
        write_samples(folder, order)
        lines = pulses.switching(folder, 5.0)
        over = order.index("5.001") + 1
        least = order.index("4.1") + 1
        assert lines[0] == "4 samples, 1 with no switching time"
        assert lines[1] == f"t_switch_us from 4.1 (ff_hot_freq_10000.0_level_0.8_shape_2.0_sample_{least}) to 5.001 (ff_hot_freq_10000.0_level_0.8_shape_2.0_sample_{over})"
        assert lines[2] == f"1 over 5 us: ff_hot_freq_10000.0_level_0.8_shape_2.0_sample_{over} 5.001"


def test_switching_fails_on_missing_or_garbled_runs(tmp_path):
    with pytest.raises(pulses.PulsesError, match="no sample runs"):
        pulses.switching(tmp_path, 5.0)
    write_samples(tmp_path, ["4.2"])
    log = next(tmp_path.glob("*_sample_1")) / pulses.LOG
    log.write_text("miscount = 0\n", encoding="utf-8")
    with pytest.raises(pulses.PulsesError, match="one t_switch_us line"):
        pulses.switching(tmp_path, 5.0)
    log.unlink()
    with pytest.raises(pulses.PulsesError, match="no such log"):
        pulses.switching(tmp_path, 5.0)
