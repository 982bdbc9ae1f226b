import gdstk
import pytest

from gdsfiles import UNREADABLE, bare, garbled, problems_of
from gdsfiles import run as run_module
from rinprim.cells import tech
from rinprim.cells.cell import Cell
from rinprim.checks.rings import check_file
from rinprim.cells.devices import draw_mos
from rinprim.cells.rings import TAP_WIDTH, draw_ring


def layer(name):
    return tech.kit().layer(name)


def ring_cell(name, device="nfet", kind="ptap", net="VSS", gap=0):
    cell = Cell(name)
    draw_mos(cell, device, 2000, 500, 2, nets=("D", "G", "S", "VSS" if device == "nfet" else "VDD"))
    outer = draw_ring(cell, kind, net)

    # Cut the left side of the tap across its full width.
    if gap:
        number, datatype = layer("tap")
        taps = [polygon for polygon in cell.gds.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
        cell.gds.remove(*taps)
        y = tech.snap(outer.center[1]) / 1000
        cut = gdstk.rectangle((outer.x0 / 1000 - 0.1, y), ((outer.x0 + TAP_WIDTH) / 1000 + 0.1, y + gap / 1000))
        cell.gds.add(*gdstk.boolean(taps, cut, "not", precision=1e-4, layer=number, datatype=datatype))
    return cell


def write(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    return path


# CLOSED AND OPEN
@pytest.mark.parametrize("device, kind, net", [("nfet", "ptap", "VSS"), ("pfet", "nwell", "VDD")])
def test_closed_ring_passes(tmp_path, device, kind, net):
    assert check_file(write(ring_cell("closed", device, kind, net), tmp_path)) == []


def test_one_grid_step_gap_is_open(tmp_path):
    problems = check_file(write(ring_cell("gap", gap=tech.GRID), tmp_path))
    assert len(problems) == 1
    assert problems[0].startswith("gap: ") and "open ring" in problems[0]


# TIE AND LABEL
def test_ring_without_licon_is_untied(tmp_path):
    cell = ring_cell("nolicon")
    cell.gds.filter([layer("licon1")])
    problems = check_file(write(cell, tmp_path))
    assert any("untied ring" in problem for problem in problems)


def test_ring_without_label_is_untied(tmp_path):
    cell = ring_cell("nolabel")
    cell.gds.filter([layer("met1.label"), layer("met1.pin")], polygons=False, paths=False)
    problems = check_file(write(cell, tmp_path))
    assert any("untied ring" in problem for problem in problems)


def test_substrate_ring_labelled_vdd_fails(tmp_path):
    problems = check_file(write(ring_cell("wrong", net="VDD"), tmp_path))
    assert len(problems) == 1 and "VDD" in problems[0]


# A resistor's n-well follows its own bulk port, but the substrate is always ground.
def test_well_ring_may_carry_the_bulk_port(tmp_path):
    assert check_file(write(ring_cell("bulk", "pfet", "nwell", "BULK"), tmp_path)) == []
    problems = check_file(write(ring_cell("substrate", net="BULK"), tmp_path))
    assert len(problems) == 1 and "labelled BULK, not a ground name" in problems[0]


# TWO RINGS
@pytest.mark.parametrize("first", ["open", "closed"])
def test_open_ring_beside_closed_ring(tmp_path, first):
    cells = {"open": ring_cell("open", gap=tech.GRID), "closed": ring_cell("closed")}
    offsets = {"open": (20, 0), "closed": (0, 0)}
    top = gdstk.Cell("pair")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in (first, "closed" if first == "open" else "open"):
        top.add(gdstk.Reference(cells[name].gds, offsets[name]))
        library.add(cells[name].gds)
    library.add(top)
    library.write_gds(tmp_path / "pair.gds")

    problems = check_file(tmp_path / "pair.gds")
    assert len(problems) == 1
    assert "open ring" in problems[0] and "at (20, 0) to" in problems[0]


# UNREADABLE INPUT
@pytest.mark.parametrize("make, message", UNREADABLE + [(bare, "no guarded diffusion")])
def test_bad_input_fails(tmp_path, make, message):
    problems = problems_of(make, tmp_path, check_file)
    assert len(problems) == 1 and message in problems[0]


# COMMAND LINE
def run(*arguments):
    return run_module("rinprim.checks.rings", *arguments)


def test_cli_exit_codes(tmp_path):
    good = write(ring_cell("good"), tmp_path)
    bad = tmp_path / "bad.gds"
    garbled(bad)

    passed = run(good)
    assert passed.returncode == 0 and passed.stdout == "good: rings closed and tied (1)\n"
    assert run(bad).returncode == 1
    assert run(good, bad).returncode == 1
    assert run().returncode == 1
