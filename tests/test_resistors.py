import klayout.db as db
import pytest

from rinprim.cells import params
from rinprim.cells.build import draw
from rinprim.cells.netlist import subckt

GOOD = """\
- cell: single
  device: nfet
  w: 0.42
  l: 20
  vgs: 1.0
"""


def resistor(tmp_path, **values):
    values = {"cell": "dut", "family": "resistors", "device": "nfet", "w": 420, "l": 20000, "vgs": 1.0, **values}
    cell = draw(values)
    path = tmp_path / "dut.gds"
    cell.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(number, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))

    return cell, region


def load(tmp_path, text):
    path = tmp_path / "resistors.yaml"
    path.write_text(text)
    return params.load(path)


# UNITS
@pytest.mark.parametrize("l, units", [(20000, 1), (20010, 2), (45000, 3), (60000, 3), (60010, 4)])
def test_units_at_and_past_the_longest_model(l, units):
    assert params.resistor_units(l) == units


@pytest.mark.parametrize("device, l, gates", [("nfet", 8000, 1), ("nfet", 45000, 3), ("pfet", 60000, 3)])
def test_one_gate_per_unit(tmp_path, device, l, gates):
    _, region = resistor(tmp_path, device=device, l=l)
    channels = (region(66, 20) & region(65, 20)).merged()
    assert channels.count() == gates
    for channel in channels.each():
        assert channel.bbox().width() == l // gates and channel.bbox().height() == 420


def test_stack_is_listed_device_by_device(tmp_path):
    cell, _ = resistor(tmp_path, device="pfet", l=60000)
    lines = [line for line in subckt(cell).splitlines() if line.startswith("XM")]
    assert lines == [
        "XM1 A G n1 BULK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=1 m=1",
        "XM2 n1 G n2 BULK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=1 m=1",
        "XM3 n2 G B BULK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=1 m=1",
    ]
    assert cell.port_names() == ["A", "G", "B", "BULK"]


def test_nfet_bulk_is_the_substrate(tmp_path):
    cell, _ = resistor(tmp_path)
    assert cell.port_names() == ["A", "G", "B", "VSS"]


# Inner columns are nodes of the stack, so they carry li1 and no met1.
def test_inner_columns_stay_on_li1(tmp_path):
    _, region = resistor(tmp_path, l=45000)
    columns = (region(66, 44) & region(65, 20)).merged()
    strapped = columns.interacting(region(67, 44))
    assert columns.count() == 4 and strapped.count() == 2


# PARAMETERS
def test_vgs_just_inside_and_past_its_range(tmp_path):
    assert load(tmp_path, GOOD.replace("vgs: 1.0", "vgs: 3.3"))[0]["vgs"] == 3.3
    for value in ("0", "3.35", "-0.5", "high", "true"):
        with pytest.raises(params.ParamError, match="key vgs"):
            load(tmp_path, GOOD.replace("vgs: 1.0", f"vgs: {value}"))


def test_missing_vgs(tmp_path):
    with pytest.raises(params.ParamError, match="key vgs: missing"):
        load(tmp_path, GOOD.replace("  vgs: 1.0\n", ""))


def test_stack_off_the_grid_is_refused(tmp_path):
    assert load(tmp_path, GOOD.replace("l: 20", "l: 20.01"))[0]["l"] == 20010
    with pytest.raises(params.ParamError, match="does not split into 2 units"):
        load(tmp_path, GOOD.replace("l: 20", "l: 20.005"))
