import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import stimulus

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "stimulus" / "loglaw.sp"
MILLIVOLT = 1e-3


# LOG LAW
def test_peaks():
    high, low = stimulus.peaks()
    assert high == pytest.approx(14.7 * MILLIVOLT, abs=0.05 * MILLIVOLT)
    assert low == pytest.approx(-25.3 * MILLIVOLT, abs=0.05 * MILLIVOLT)
    assert high - low == pytest.approx(40.0 * MILLIVOLT, abs=0.05 * MILLIVOLT)


@pytest.mark.parametrize("shape, hand, closed", [(0, -2.6, -2.552), (1, -5.3, -5.299), (2, -1.7, -1.664)])
def test_cycle_mean(shape, hand, closed):
    mean = stimulus.cycle_mean(shape)
    assert mean == pytest.approx(hand * MILLIVOLT, abs=0.05 * MILLIVOLT)
    assert mean == pytest.approx(closed * MILLIVOLT, abs=0.0005 * MILLIVOLT)


@pytest.mark.parametrize("shape", [0, 1, 2])
def test_cycle_mean_against_integration(shape):
    # Midpoints of a fine grid over one cycle, so no sample sits on a jump.
    points = 200000
    time = (np.arange(points) + 0.5) / points / 1e3
    wave = stimulus.waveform(time, shape, 1e3, 0.4)
    assert np.mean(wave) == pytest.approx(stimulus.cycle_mean(shape, level=0.4), abs=1e-7)


def test_sawtooth_rises_slowly():
    time = np.linspace(0.05, 0.95, 100) / 200
    assert np.all(np.diff(stimulus.unit_wave(time, 2, 200)) > 0)
    assert stimulus.unit_wave(0.999 / 200, 2, 200) > 0.99
    assert stimulus.unit_wave(1.0 / 200, 2, 200) == pytest.approx(-1)


def test_phase_flips_square():
    assert stimulus.unit_wave(0.0, 1, 1e3) == 1
    assert stimulus.unit_wave(0.0, 1, 1e3, phase=0.5) == -1


# FIRST-ORDER LOW-PASS
@pytest.mark.parametrize("shape, difference", [(0, 16.5), (1, 30.3), (2, 9.9)])
def test_largest_difference(shape, difference):
    assert stimulus.largest_difference(shape, 200, 2.2e-3) == pytest.approx(difference * MILLIVOLT, abs=0.2 * MILLIVOLT)


def test_floor_on_time_constant():
    # At 200 Hz the sawtooth gives the least IN - REF, 9.9 mV at 2.2 ms.
    differences = [stimulus.largest_difference(shape, 200, 2.2e-3) for shape in (0, 1, 2)]
    assert min(differences) == differences[2]
    assert differences[2] == pytest.approx(9.9 * MILLIVOLT, abs=0.2 * MILLIVOLT)

    # A shorter tau lets REF follow the ramp more closely and leaves less difference.
    assert stimulus.largest_difference(2, 200, 2.0e-3) < 9.5 * MILLIVOLT


def test_steady_state_repeats():
    _, wave, reference = stimulus.steady_state(0, 200, 2.2e-3, level=0.4)
    assert reference[0] == pytest.approx(reference[-1], abs=1e-12)
    assert np.mean(reference) == pytest.approx(np.mean(wave), abs=0.01 * MILLIVOLT)


# ERRORS
@pytest.mark.parametrize("shape", [3, -1, 0.5, 2.5, "1", "sine", None, True])
def test_unknown_shape(shape):
    with pytest.raises(ValueError, match=re.escape(repr(shape))):
        stimulus.cycle_mean(shape)


def test_shape_as_whole_float():
    assert stimulus.cycle_mean(1.0) == stimulus.cycle_mean(1)


@pytest.mark.parametrize("freq", [0, -200.0])
def test_frequency_not_positive(freq):
    with pytest.raises(ValueError, match=rf"frequency must be above zero, got {freq!r}"):
        stimulus.waveform(0.0, 0, freq, 0.4)


@pytest.mark.parametrize("m", [1.0, 1.5, -0.1])
def test_modulation_out_of_range(m):
    with pytest.raises(ValueError, match=rf"modulation m must be at least 0 and below 1, got {m!r}"):
        stimulus.peaks(m=m)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--shape", "sine"], "unknown shape 'sine'"),
        (["--shape", "3"], "unknown shape 3.0"),
        (["--freq", "0"], "frequency must be above zero, got 0.0"),
        (["--m", "1"], "modulation m must be at least 0 and below 1, got 1.0"),
    ],
)
def test_command_line_errors(arguments, message, capsys):
    assert stimulus.main(arguments) != 0
    assert message in capsys.readouterr().err


# NGSPICE INCLUDE
def test_include_is_current():
    assert stimulus.INCLUDE.read_text(encoding="utf-8") == stimulus.include_text()
    assert stimulus.main(["--check"]) == 0


def test_check_finds_a_stale_include(tmp_path, capsys):
    stale = tmp_path / "stimulus.inc"
    stale.write_text(stimulus.include_text().replace("0.505", "0.51"), encoding="utf-8")
    assert stimulus.main(["--check", str(stale)]) == 1
    assert "differs" in capsys.readouterr().err


def test_include_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(
        [ngspice, "-b", str(DECK)], cwd=tmp_path, env=environment, capture_output=True, text=True
    )
    assert run.returncode == 0, run.stderr
    printed = {name: float(value) for name, value in re.findall(r"^(shape_\w+) = (\S+)$", run.stdout, re.MULTILINE)}

    level, freq = 0.4, 1e3
    high, low = stimulus.peaks()
    for shape in (0, 1, 2):
        expected = {
            "max": level + high,
            "min": level + low,
            "average": stimulus.cycle_mean(shape, level=level),
            "loglaw_mean": stimulus.cycle_mean(shape, level=level),
            "start": stimulus.waveform(0.0, shape, freq, level),
            "start_half": stimulus.waveform(0.0, shape, freq, level, phase=0.5),
        }
        for figure, value in expected.items():
            name = f"shape_{shape}_{figure}"
            assert name in printed, f"ngspice printed no {name}\n{run.stdout}\n{run.stderr}"
            assert printed[name] == pytest.approx(value, abs=0.3 * MILLIVOLT), name
