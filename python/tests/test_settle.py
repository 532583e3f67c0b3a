import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

import settle

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "settle"
FACTS = ROOT / "benches" / "devices" / "process_facts.toml"

LEVEL = 0.4
TOP_LEVEL = 0.8
STEP = 0.1
BAND = 5e-3
TAU = 6.5e-3
ONSET = 1e-3
RUN = 80e-3
SPACING = 100e-6
SUBSTEPS = 10
THERMAL_VOLTAGE = 8.617333262e-5 * (27 + 273.15)


# TRACES
def grid(run=RUN):
    """Sample times from 0 to the end of the run after the step, with the step on a sample."""
    return np.arange(round((ONSET + run) / SPACING) + 1) * SPACING


def first_order(time, tau, level, target):
    """REF of a linear follower that leaves level at the step and heads for target."""
    after = np.clip(time - ONSET, 0, None)
    return target + (level - target) * np.exp(-after / tau)


def swing():
    """2 n UT of the filter's pmos input pair at tt, 27 C, with n from the devices bench."""
    facts = tomllib.loads(FACTS.read_text(encoding="utf-8"))
    return 2 * facts["slope_n"]["pmos"]["tt_27"]["below"] * THERMAL_VOLTAGE


def tanh_law(time, level, step):
    """REF of a subthreshold OTA follower, dV/dt = (I/C) tanh((Vin - V)/(2 n UT)), by fourth-order Runge-Kutta."""
    # I/C is 2 n UT over tau, so that the small-signal time constant is tau.
    width = swing()
    rate = width / TAU
    target = level + step

    def change(value):
        return rate * math.tanh((target - value) / width)

    ref = np.full(len(time), level)
    value, start, h = level, round(ONSET / SPACING), SPACING / SUBSTEPS
    for index in range(start + 1, len(time)):
        for _ in range(SUBSTEPS):
            k1 = change(value)
            k2 = change(value + h / 2 * k1)
            k3 = change(value + h / 2 * k2)
            k4 = change(value + h * k3)
            value += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        ref[index] = value
    return ref


def miss_mv(error):
    """REF's distance from its final value at the end of the run, from the measure's failure."""
    found = re.fullmatch(r"REF ends (\S+) mV from its final value", str(error))
    assert found is not None, str(error)
    return float(found[1])


# SETTLING TIME
def test_first_order(tmp_path):
    time = grid()
    ref = first_order(time, TAU, LEVEL, LEVEL + STEP)
    expected = TAU * math.log(STEP / BAND)
    assert expected == pytest.approx(19.47e-3, abs=0.01e-3)
    assert settle.measure(time, ref, ONSET, LEVEL + STEP, tmp_path) == pytest.approx(expected * 1e3, rel=0.01)


def test_tanh_law(tmp_path):
    time = grid()
    ref = tanh_law(time, LEVEL, STEP)

    # By hand, with x = IN - REF, dt = -tau dx / (2 n UT tanh(x / 2 n UT)) integrates to
    # t = tau ln(sinh(x0 / 2 n UT) / sinh(x / 2 n UT)).
    hand = TAU * math.log(math.sinh(STEP / swing()) / math.sinh(BAND / swing()))
    assert hand / TAU == pytest.approx(3.3, abs=0.1)
    assert settle.measure(time, ref, ONSET, LEVEL + STEP, tmp_path) == pytest.approx(hand * 1e3, rel=0.01)


def test_crossing_between_samples(tmp_path):
    # A ramp over 41 ms crosses the band 38.95 ms after the step, between time points.
    time = [0, ONSET, ONSET + 41e-3, ONSET + RUN]
    ref = [LEVEL, LEVEL, LEVEL + STEP, LEVEL + STEP]
    assert settle.measure(time, ref, ONSET, LEVEL + STEP, tmp_path) == pytest.approx(38.95, abs=0.001)


@pytest.mark.parametrize("law", ["first_order", "tanh_law"])
def test_rising_and_falling_agree(law, tmp_path):
    time = grid()
    if law == "first_order":
        rising = first_order(time, TAU, LEVEL, LEVEL + STEP)
        falling = first_order(time, TAU, TOP_LEVEL, TOP_LEVEL - STEP)
    else:
        rising = tanh_law(time, LEVEL, STEP)
        falling = tanh_law(time, TOP_LEVEL, -STEP)

    up = settle.measure(time, rising, ONSET, LEVEL + STEP, tmp_path / "rising")
    down = settle.measure(time, falling, ONSET, TOP_LEVEL - STEP, tmp_path / "falling")
    assert up == pytest.approx(down, rel=1e-4)


# BAND AT THE END OF THE RUN
@pytest.mark.parametrize("offset", [4.9e-3, -4.9e-3])
def test_ends_just_inside(offset, tmp_path):
    time = grid()
    ref = first_order(time, TAU, LEVEL, LEVEL + STEP + offset)
    expected = TAU * math.log((STEP + offset) / (BAND + offset))
    assert settle.measure(time, ref, ONSET, LEVEL + STEP, tmp_path) == pytest.approx(expected * 1e3, rel=0.01)


@pytest.mark.parametrize("offset", [5.1e-3, -5.1e-3])
def test_ends_just_outside(offset, tmp_path):
    time = grid()
    ref = first_order(time, TAU, LEVEL, LEVEL + STEP + offset)
    with pytest.raises(settle.SettleError) as failure:
        settle.measure(time, ref, ONSET, LEVEL + STEP, tmp_path)
    assert miss_mv(failure.value) == pytest.approx(offset * 1e3, abs=0.001)


def test_slow_drift_fails(tmp_path):
    # REF moves 8 mV in 60 ms toward a final value 100 mV away.
    time = grid(60e-3)
    tau = -60e-3 / math.log(1 - 8e-3 / STEP)
    ref = first_order(time, tau, LEVEL, LEVEL + STEP)
    assert ref[-1] - LEVEL == pytest.approx(8e-3)
    with pytest.raises(settle.SettleError) as failure:
        settle.measure(time, ref, ONSET, LEVEL + STEP, tmp_path / "final")
    assert miss_mv(failure.value) == pytest.approx(-92, abs=0.001)

    # Read against the run's last point, the same trace would pass the 50 ms row (doc/design_review.rst, C3).
    assert settle.measure(time, ref, ONSET, ref[-1], tmp_path / "last_point") < 50


@pytest.mark.parametrize("moves", [0, ONSET / 2])
def test_no_step_fails(moves, tmp_path):
    # REF sits at its final value from the start, or reaches it before the step.
    time = grid()
    ref = np.where(time < moves, LEVEL, LEVEL + STEP)
    with pytest.raises(settle.SettleError, match="REF never leaves the band after the step"):
        settle.measure(time, ref, ONSET, LEVEL + STEP, tmp_path)


# RECORDED TRACE FILES
def test_command_line_on_recorded_trace(tmp_path, capsys):
    time = grid()
    ref = first_order(time, TAU, LEVEL, LEVEL + STEP)
    trace = tmp_path / "ref.data"
    trace.write_text("".join(f" {moment:.8e}  {value:.8e} \n" for moment, value in zip(time, ref)), encoding="utf-8")

    assert settle.main([str(trace), "--onset", str(ONSET), "--final", str(LEVEL + STEP)]) == 0
    printed = re.fullmatch(r"t_settle_ms = (\S+)\n", capsys.readouterr().out)
    assert printed is not None
    assert float(printed[1]) == pytest.approx(TAU * math.log(STEP / BAND) * 1e3, rel=0.01)


def test_missing_trace(capsys):
    trace = CASES / "absent.txt"
    assert not trace.exists()
    with pytest.raises(settle.SettleError, match="no such trace file"):
        settle.read_trace(trace)
    assert settle.main([str(trace), "--onset", str(ONSET), "--final", "0.5"]) == 1
    assert "no such trace file" in capsys.readouterr().err


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled.txt", "garbled.txt:3: not a number in"),
        ("one_column.txt", "one_column.txt:3: expected a time and a REF value"),
        ("backwards.txt", "times must start at 0 or later and rise from point to point"),
        ("not_finite.txt", "a time or REF value is not a finite number"),
    ],
)
def test_garbled_trace(case, message, capsys):
    assert settle.main([str(CASES / case), "--onset", str(ONSET), "--final", "0.5"]) == 1
    assert message in capsys.readouterr().err


# NGSPICE ERRORS
def test_control_script_error_fails(tmp_path):
    # ngspice exits 0 here and prints an empty figure, so only its error lines show the fault.
    broken = tmp_path / "broken.inc"
    broken.write_text(settle.MEASURE.read_text(encoding="utf-8").replace("vecmax(", "vecmaximum("), encoding="utf-8")
    time = grid()
    ref = first_order(time, TAU, LEVEL, LEVEL + STEP)
    with pytest.raises(settle.SettleError, match="ngspice: Error"):
        settle.measure(time, ref, ONSET, LEVEL + STEP, tmp_path, include=broken)
