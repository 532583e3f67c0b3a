import re
import shutil
import subprocess
from pathlib import Path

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
@pytest.mark.parametrize(
    "name, rising, falling, narrow, missed",
    [
        ("clean", 1, 1, 0, 0),
        ("glitch", 2, 2, 2, 4),
        ("narrow", 1, 1, 1, 1),
        ("slim", 1, 1, 1, 1),
        ("wide", 1, 1, 0, 0),
        ("early", 2, 1, 0, 1),
        ("stuck", 0, 0, 0, 2),
    ],
)
def test_counters_agree(tmp_path, name, rising, falling, narrow, missed):
    folder, spice = run_case(name, tmp_path)
    python = python_figures(folder)
    assert (spice["edges_rising"], spice["edges_falling"], spice["pulses_narrow"], spice["miscount"]) == (rising, falling, narrow, missed)
    assert (python["edges_rising_py"], python["edges_falling_py"], python["pulses_narrow_py"], python["miscount_py"]) == (rising, falling, narrow, missed)
    assert python["window_start_py"] == pytest.approx(spice["window_start"], abs=1e-9)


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


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert pulses.main(["count", str(tmp_path / "nowhere")]) == 1
    assert "no such log" in capsys.readouterr().err


# HAND CALCULATION OF REF'S CYCLE AVERAGE
def write_log(folder, average, offset=0.26, drift=0.01):
    log = folder / "run.log"
    log.write_text(f"ref_average_mv = {average!r}\nref_dc_mv = {offset!r}\nref_drift_mv = {drift!r}\n", encoding="utf-8")
    return log


def test_hand_average_is_the_cycle_mean_plus_the_offset():
    # The sine's cycle mean lies 6.483 mV below the level (python/stimulus.py).
    assert pulses.hand_average_mv(0.4, 0, 0.26) == pytest.approx(400 - 6.483 + 0.26, abs=1e-3)
    assert pulses.hand_average_mv(0.4, 0, 0.26) == pytest.approx(1000 * stimulus.cycle_mean(0, 0.4) + 0.26)


def test_hand_check_either_side_of_its_tolerance(tmp_path):
    hand = pulses.hand_average_mv(0.4, 0, 0.26)
    for difference in (0.99, -0.99):
        pulses.hand_check(write_log(tmp_path, hand + difference), 0.4, 0)
    for difference in (1.01, -1.01):
        with pytest.raises(pulses.PulsesError, match="apart"):
            pulses.hand_check(write_log(tmp_path, hand + difference), 0.4, 0)


def test_hand_check_fails_on_a_missing_or_garbled_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ref_average_mv = 393.9\nref_drift_mv = 0.01\n", encoding="utf-8")
    with pytest.raises(pulses.PulsesError, match="ref_dc_mv"):
        pulses.hand_check(log, 0.4, 0)
    log.write_text("ref_average_mv = nan\nref_dc_mv = 0.26\nref_drift_mv = 0.01\n", encoding="utf-8")
    with pytest.raises(pulses.PulsesError, match="not finite"):
        pulses.hand_check(log, 0.4, 0)
    with pytest.raises(pulses.PulsesError, match="no such log"):
        pulses.hand_check(tmp_path / "none.log", 0.4, 0)
