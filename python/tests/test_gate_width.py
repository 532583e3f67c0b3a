import klayout.db as db
import pytest

import gate_width


def transistor(cell, layout, x, y, width, length, horizontal):
    """Draw Activ with a GatPoly strip across its middle and 1 um of diffusion on each side, in nm."""
    activ = layout.layer(*gate_width.ACTIV)
    gatpoly = layout.layer(*gate_width.GATPOLY)
    endcap = 200
    if horizontal:
        cell.shapes(activ).insert(db.Box(x, y, x + length + 2000, y + width))
        cell.shapes(gatpoly).insert(db.Box(x + 1000, y - endcap, x + 1000 + length, y + width + endcap))
    else:
        cell.shapes(activ).insert(db.Box(x, y, x + width, y + length + 2000))
        cell.shapes(gatpoly).insert(db.Box(x - endcap, y + 1000, x + width + endcap, y + 1000 + length))


def write_gds(path, name="pair_m"):
    """Write a cell with a horizontal gate of W = 2 um and a vertical one of W = 3 um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    transistor(top, layout, 0, 0, 2000, 1000, horizontal=True)
    transistor(top, layout, 10000, 0, 3000, 1000, horizontal=False)
    layout.write(str(path))
    return path


def write_netlist(path, widths, name="pair_m"):
    lines = [f".subckt {name} D G S B"]
    lines += [f"X{number} D G S B sg13_lv_nmos w={width} l=1u ng=1" for number, width in enumerate(widths)]
    lines += [f".ends {name}", ""]
    path.write_text("\n".join(lines))
    return path


def arguments(folder, widths):
    gds = write_gds(folder / "pair_m.gds")
    netlist = write_netlist(folder / "pair_m.spice", widths)
    return ["pair_m", "--gds", str(gds), "--netlist", str(netlist)]


# LAYOUT WIDTH
def test_two_gates_of_two_and_three_um(tmp_path):
    assert gate_width.layout_width(write_gds(tmp_path / "pair_m.gds"), "pair_m") == 5.0


def test_fingers_sharing_a_drain(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair_m")
    top.shapes(layout.layer(*gate_width.ACTIV)).insert(db.Box(0, 0, 5000, 2000))
    for x in (1000, 3000):
        top.shapes(layout.layer(*gate_width.GATPOLY)).insert(db.Box(x, -200, x + 1000, 2200))
    layout.write(str(tmp_path / "pair_m.gds"))
    assert gate_width.layout_width(tmp_path / "pair_m.gds", "pair_m") == 4.0


def test_rotated_instances(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("device")
    transistor(device, layout, 0, 0, 3000, 1000, horizontal=True)
    top = layout.create_cell("pair_m")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Trans.R0, 0, 0)))
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Trans.R90, 20000, 0)))
    layout.write(str(tmp_path / "pair_m.gds"))
    assert gate_width.layout_width(tmp_path / "pair_m.gds", "pair_m") == 6.0


# NETLIST WIDTH
def test_netlist_units_and_continuation(tmp_path):
    path = tmp_path / "pair_m.spice"
    path.write_text(
        ".subckt other A B C D\nXZ A B C D sg13_lv_nmos w=100u l=1u\n.ends other\n"
        ".subckt pair_m D G S B\nXA D G S B sg13_lv_nmos w=2u l=1u\nXB D G S B sg13_lv_pmos\n+ w=1500n l=1u\n"
        "XC D G S B sg13_lv_nmos l=1u W=1.5e-6\nR1 D S 1k\n.ends pair_m\n"
    )
    assert gate_width.netlist_width(path, "pair_m") == pytest.approx(5.0)


# WITHIN AND PAST THE TOLERANCE
@pytest.mark.parametrize(
    "netlist, status",
    [
        (4.976, 0),
        (4.974, 1),
        (5.024, 0),
        (5.026, 1),
    ],
)
def test_tolerance(tmp_path, capsys, netlist, status):
    assert gate_width.main(arguments(tmp_path, [f"{netlist}u"])) == status
    line = capsys.readouterr().out
    assert "layout 5.0000 um" in line
    assert f"netlist {netlist:.4f} um" in line


def test_exact_match(tmp_path, capsys):
    assert gate_width.main(arguments(tmp_path, ["2u", "3u"])) == 0
    assert "relative difference 0.000000" in capsys.readouterr().out


def test_several_cells(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "spice").mkdir()
    for name, widths in (("pair_s", ["2u", "3u"]), ("pair_m", ["2u", "2u"])):
        write_gds(tmp_path / "build" / "gds" / f"{name}.gds", name)
        write_netlist(tmp_path / "build" / "spice" / f"{name}.spice", widths, name)
    assert gate_width.main(["pair_s", "pair_m"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("pair_s gate width") and lines[0].endswith("pass")
    assert lines[1].startswith("pair_m gate width") and lines[1].endswith("FAIL")


def test_several_cells_with_one_path(tmp_path):
    with pytest.raises(SystemExit) as exit:
        gate_width.main(["pair_s", "pair_m", "--gds", str(tmp_path / "pair_m.gds")])
    assert exit.value.code == 2


# BAD INPUT
def test_missing_gds(tmp_path, capsys):
    command = arguments(tmp_path, ["5u"])
    (tmp_path / "pair_m.gds").unlink()
    assert gate_width.main(command) == 2
    assert "pair_m.gds" in capsys.readouterr().err


def test_missing_netlist(tmp_path, capsys):
    command = arguments(tmp_path, ["5u"])
    (tmp_path / "pair_m.spice").unlink()
    assert gate_width.main(command) == 2
    assert "pair_m.spice" in capsys.readouterr().err


def test_garbled_gds(tmp_path, capsys):
    command = arguments(tmp_path, ["5u"])
    (tmp_path / "pair_m.gds").write_text("not a layout\n")
    assert gate_width.main(command) == 2
    assert "cannot read" in capsys.readouterr().err


def test_wrong_top_cell(tmp_path, capsys):
    command = arguments(tmp_path, ["5u"])
    write_gds(tmp_path / "pair_m.gds", "pair_s")
    assert gate_width.main(command) == 2
    assert "no cell pair_m" in capsys.readouterr().err


def test_no_gate(tmp_path, capsys):
    command = arguments(tmp_path, ["5u"])
    layout = db.Layout()
    top = layout.create_cell("pair_m")
    top.shapes(layout.layer(*gate_width.ACTIV)).insert(db.Box(0, 0, 3000, 2000))
    layout.write(str(tmp_path / "pair_m.gds"))
    assert gate_width.main(command) == 2
    assert "no gate" in capsys.readouterr().err


@pytest.mark.parametrize(
    "instance, message",
    [
        ("XA D G S B sg13_lv_nmos w=2x l=1u", "not a number"),
        ("XA D G S B sg13_lv_nmos w=two l=1u", "not a number"),
        ("XA D G S B sg13_lv_nmos w= l=1u", "not a number"),
        ("XA D G S B sg13_lv_nmos w=0u l=1u", "not positive"),
        ("XA D G S B sg13_lv_nmos l=1u", "0 w= parameters"),
        ("XA D G S B sg13_lv_nmos w = 5u l=1u", "0 w= parameters"),
        ("XA D G S B sg13_lv_nmos w=2u w=3u l=1u", "2 w= parameters"),
    ],
)
def test_garbled_netlist(tmp_path, capsys, instance, message):
    command = arguments(tmp_path, ["5u"])
    (tmp_path / "pair_m.spice").write_text(f".subckt pair_m D G S B\n{instance}\n.ends pair_m\n")
    assert gate_width.main(command) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt pair_s D G S B\nXA D G S B sg13_lv_nmos w=5u l=1u\n.ends pair_s\n", "no .subckt pair_m"),
        (".subckt pair_m D G S B\nXA D G S B sg13_hv_nmos w=5u l=1u\n.ends pair_m\n", "no sg13_lv_nmos or sg13_lv_pmos instance"),
        ("", "no .subckt pair_m"),
    ],
)
def test_netlist_without_figure(tmp_path, capsys, text, message):
    command = arguments(tmp_path, ["5u"])
    (tmp_path / "pair_m.spice").write_text(text)
    assert gate_width.main(command) == 2
    assert message in capsys.readouterr().err
