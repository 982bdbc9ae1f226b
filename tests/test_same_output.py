import random
import subprocess
import sys
from datetime import datetime
from pathlib import Path

import gdstk
import pytest

from study.same_output import compare

ROOT = Path(__file__).resolve().parent.parent

MET1 = (68, 20)
POLY = (66, 20)
LI1 = (67, 20)
MET1_LABEL = (68, 5)

SPICE = """* rin_test
.subckt rin_test D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
.ends
"""
LEF = """VERSION 5.7 ;
MACRO rin_test
  SIZE 0.5 BY 0.64 ;
END rin_test
END LIBRARY
"""


def rectangle(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def cell(**changes):
    views = {
        "polygons": [
            (rectangle(0, 0, 0.5, 0.14), MET1),
            (rectangle(0, 0.5, 0.5, 0.64), MET1),
            (rectangle(0.1, -0.2, 0.25, 0.84), POLY),
        ],
        "labels": [("VSS", (0.25, 0.07), MET1_LABEL)],
        "spice": SPICE,
        "lef": LEF,
    }
    views.update(changes)
    return views


def build(folder, cells, timestamp=datetime(2024, 3, 1, 8, 0, 0)):
    for view in compare.VIEWS:
        (folder / view).mkdir(parents=True, exist_ok=True)
    for name, views in cells.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = library.new_cell(name)
        for points, (layer, datatype) in views["polygons"]:
            top.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
        for text, origin, (layer, texttype) in views["labels"]:
            top.add(gdstk.Label(text, origin, layer=layer, texttype=texttype))
        library.write_gds(folder / "gds" / f"{name}.gds", timestamp=timestamp)
        (folder / "spice" / f"{name}.spice").write_text(views["spice"])
        (folder / "lef" / f"{name}.lef").write_text(views["lef"])
    return folder


def run(tmp_path, before, after):
    build(tmp_path / "before", {"rin_test": before})
    build(tmp_path / "after", {"rin_test": after})
    return compare.compare(tmp_path / "before", tmp_path / "after")


# IDENTICAL BUILDS

def test_builds_written_at_different_times_are_identical(tmp_path, capsys):
    before = build(tmp_path / "before", {"rin_test": cell()}, datetime(2024, 3, 1, 8, 0, 0))
    after = build(tmp_path / "after", {"rin_test": cell()}, datetime(2024, 3, 2, 9, 30, 0))
    assert (before / "gds/rin_test.gds").read_bytes() != (after / "gds/rin_test.gds").read_bytes()

    assert compare.main([str(before), str(after)]) == 0
    assert "compared 1 cell: 1 gds, 1 spice, 1 lef identical" in capsys.readouterr().out


def test_order_and_start_point_do_not_matter(tmp_path):
    shuffled = [(points[2:] + points[:2], key) for points, key in reversed(cell()["polygons"])]
    lines, differences, counts, _ = run(tmp_path, cell(), cell(polygons=shuffled))
    assert (lines, differences, counts["gds"]) == ([], 0, 1)


# GDS DIFFERENCES

@pytest.mark.parametrize("moved_side", ["after", "before"])
def test_moved_polygon_fails(tmp_path, moved_side):
    polygons = cell()["polygons"]
    polygons[1] = (rectangle(0.005, 0.5, 0.505, 0.64), MET1)
    moved = cell(polygons=polygons)
    before, after = (cell(), moved) if moved_side == "after" else (moved, cell())

    lines, differences, counts, _ = run(tmp_path, before, after)
    assert differences == 1 and counts["gds"] == 0
    assert "rin_test gds: met1.drawing (68, 20): 1 of 2 polygons differ" in lines[0]
    assert "(5, 500)" in lines[0]


def test_polygon_on_another_layer_fails(tmp_path):
    polygons = cell()["polygons"]
    polygons[0] = (polygons[0][0], LI1)
    lines, differences, _, _ = run(tmp_path, cell(), cell(polygons=polygons))
    assert differences == 2
    assert "li1.drawing (67, 20): 0 polygons before, 1 after" in lines[0]
    assert "met1.drawing (68, 20): 2 polygons before, 1 after" in lines[1]


def test_changed_label_fails(tmp_path):
    lines, differences, _, _ = run(tmp_path, cell(), cell(labels=[("VDD", (0.25, 0.07), MET1_LABEL)]))
    assert differences == 1
    assert "'VSS' on met1.label (68, 5) at (250, 70) before, 'VDD'" in lines[0]


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("rin_test")
    library.new_cell("rin_other")
    library.write_gds(tmp_path / "two.gds")
    with pytest.raises(compare.CompareError, match="2 top cells"):
        compare.gds_shapes(tmp_path / "two.gds")


def test_garbled_gds_fails(tmp_path):
    build(tmp_path / "before", {"rin_test": cell()})
    after = build(tmp_path / "after", {"rin_test": cell()})
    (after / "gds/rin_test.gds").write_bytes(random.Random(7).randbytes(4096))

    lines, differences, counts, _ = compare.compare(tmp_path / "before", after)
    assert differences == 1 and counts["gds"] == 0
    assert lines[0].startswith("rin_test gds: after: gdstk cannot read")


# TEXT DIFFERENCES

def test_changed_spice_line_fails(tmp_path):
    lines, differences, counts, _ = run(tmp_path, cell(), cell(spice=SPICE.replace("l=0.5", "l=0.6")))
    assert differences == 1 and counts["spice"] == 0
    assert lines[0].startswith("rin_test spice: line 3:")


def test_added_lef_line_fails(tmp_path):
    lef = LEF.replace("  SIZE", "  CLASS CORE ;\n  SIZE")
    lines, differences, counts, _ = run(tmp_path, cell(), cell(lef=lef))
    assert differences == 1 and counts["lef"] == 0
    assert lines[0] == "rin_test lef: line 3: '  SIZE 0.5 BY 0.64 ;' before, '  CLASS CORE ;' after"


# FOLDERS AND CELLS

def test_missing_view_fails(tmp_path):
    build(tmp_path / "before", {"rin_test": cell()})
    after = build(tmp_path / "after", {"rin_test": cell()})
    (after / "lef/rin_test.lef").unlink()

    lines, differences, counts, _ = compare.compare(tmp_path / "before", after)
    assert (lines, differences, counts["lef"]) == (["rin_test lef: missing after"], 1, 0)


def test_missing_after_folder_fails(tmp_path, capsys):
    before = build(tmp_path / "before", {"rin_test": cell()})
    assert compare.main([str(before), str(tmp_path / "after")]) == 1
    assert capsys.readouterr().err.startswith("compare: ")


def test_empty_before_fails(tmp_path):
    (tmp_path / "before/gds").mkdir(parents=True)
    after = build(tmp_path / "after", {"rin_test": cell()})
    with pytest.raises(compare.CompareError, match="no cells"):
        compare.compare(tmp_path / "before", after)


def test_cell_only_in_after_is_new(tmp_path, capsys):
    before = build(tmp_path / "before", {"rin_test": cell()})
    after = build(tmp_path / "after", {"rin_test": cell(), "rin_extra": cell()})
    assert compare.main([str(before), str(after)]) == 0
    out = capsys.readouterr().out
    assert "rin_extra: new cell, not compared" in out
    assert "1 new cell not compared" in out


def test_module_runs_from_the_repository_root(tmp_path):
    before = build(tmp_path / "before", {"rin_test": cell()})
    after = build(tmp_path / "after", {"rin_test": cell(spice=SPICE + "* extra\n")})
    command = [sys.executable, "-m", "study.same_output.compare"]

    same = subprocess.run(command + [str(before), str(before)], cwd=ROOT, capture_output=True, text=True)
    assert same.returncode == 0, same.stderr
    assert same.stdout.splitlines()[-1] == "compared 1 cell: 1 gds, 1 spice, 1 lef identical"

    changed = subprocess.run(command + [str(before), str(after)], cwd=ROOT, capture_output=True, text=True)
    assert changed.returncode == 1
    assert changed.stdout.splitlines()[-1] == "compared 1 cell: 1 gds, 0 spice, 1 lef identical; 1 difference"
