import json

import pytest

import compare_area


def write_inputs(folder, generator, signoff):
    generator_path = folder / "pair_m.txt"
    generator_path.write_text(f"area_um2 = {generator}\ngate_width_um = 20.000\n")
    report_path = folder / "report.json"
    report_path.write_text(json.dumps({"figures": {"pair_m.area_um2": signoff}}))
    return ["pair_m", "--generator", str(generator_path), "--report", str(report_path)]


# WITHIN AND PAST THE TOLERANCE
@pytest.mark.parametrize(
    "generator, signoff, status",
    [
        (100.9, 100.0, 0),
        (101.1, 100.0, 1),
        (100.0, 101.0, 0),
        (100.0, 101.05, 1),
    ],
)
def test_tolerance(tmp_path, capsys, generator, signoff, status):
    assert compare_area.main(write_inputs(tmp_path, generator, signoff)) == status
    line = capsys.readouterr().out
    assert f"generator {generator} um2" in line
    assert f"signoff {signoff} um2" in line


def test_difference_is_relative_to_signoff(tmp_path):
    arguments = write_inputs(tmp_path, 80.0, 100.0)
    generator, signoff, difference = compare_area.compare("pair_m", arguments[4], arguments[2])
    assert (generator, signoff) == (80.0, 100.0)
    assert difference == pytest.approx(0.2)


# BAD INPUT
def test_missing_report(tmp_path, capsys):
    arguments = write_inputs(tmp_path, 100.0, 100.0)
    (tmp_path / "report.json").unlink()
    assert compare_area.main(arguments) == 2
    assert "report.json" in capsys.readouterr().err


def test_missing_generator_report(tmp_path, capsys):
    arguments = write_inputs(tmp_path, 100.0, 100.0)
    (tmp_path / "pair_m.txt").unlink()
    assert compare_area.main(arguments) == 2
    assert "pair_m.txt" in capsys.readouterr().err


@pytest.mark.parametrize(
    "text, message",
    [
        ("area_um2 = 79.9x\n", "not a number"),
        ("area_um2 = \n", "not a number"),
        ("area_um2 79.9332\n", "not 'name = number'"),
        ("area_um2 = 79.9\narea_um2 = 80.1\n", "twice"),
        ("area_um2 = 0\n", "not a positive area"),
        ("area_um2 = -79.9\n", "not a positive area"),
        ("area_um2 = nan\n", "not a positive area"),
        ("gate_width_um = 20.000\n", "no area_um2"),
        ("", "no area_um2"),
    ],
)
def test_bad_generator_report(tmp_path, capsys, text, message):
    arguments = write_inputs(tmp_path, 100.0, 100.0)
    (tmp_path / "pair_m.txt").write_text(text)
    assert compare_area.main(arguments) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize(
    "report, message",
    [
        ('{"figures": {"pair_m.area_um2": 79.9', "not JSON"),
        ('{"figures": {"pair_m.area_um2": "79.9"}}', "not a number"),
        ('{"figures": {"pair_m.area_um2": null}}', "not a number"),
        ('{"figures": {"pair_m.area_um2": true}}', "not a number"),
        ('{"figures": {"pair_m.area_um2": 0}}', "not a positive area"),
        ('{"figures": {"pair_s.area_um2": 79.9}}', "no figure pair_m.area_um2"),
        ('{"verdict": "PASS"}', "no figures table"),
        ("[]", "no figures table"),
    ],
)
def test_bad_signoff_report(tmp_path, capsys, report, message):
    arguments = write_inputs(tmp_path, 100.0, 100.0)
    (tmp_path / "report.json").write_text(report)
    assert compare_area.main(arguments) == 2
    assert message in capsys.readouterr().err
