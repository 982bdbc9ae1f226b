import klayout.db as db
import pytest

from rinprim.cells.build import draw
from rinprim.cells.netlist import subckt


def device(tmp_path, **values):
    values = {"cell": "dut", "family": "devices", "device": "nfet", "w": 2000, "l": 500, "nf": 1,
              "dummies": False, **values}
    cell = draw(values)
    path = tmp_path / "dut.gds"
    cell.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(number, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))

    return cell, region


@pytest.mark.parametrize("nf, dummies", [(1, False), (3, False), (4, True), (8, True)])
def test_gate_count(tmp_path, nf, dummies):
    _, region = device(tmp_path, nf=nf, dummies=dummies)
    gates = (region(66, 20) & region(65, 20)).merged()
    assert gates.count() == nf + (2 if dummies else 0)
    for gate in gates.each():
        assert gate.bbox().width() == 500 and gate.bbox().height() == 2000


def contact_columns(region):
    """Cut columns over diffusion: x of each column and its number of cuts."""
    columns = {}
    for contact in (region(66, 44) & region(65, 20)).each():
        columns.setdefault(contact.bbox().center().x, []).append(contact)
    return {x: len(cuts) for x, cuts in sorted(columns.items())}


def test_contacts_per_column_are_odd(tmp_path):
    _, region = device(tmp_path, w=5000, l=1000, nf=2)
    columns = contact_columns(region)
    assert len(columns) == 3
    assert all(count % 2 == 1 for count in columns.values())


# One cut fits at 0.62 um and two at 0.63 um. Four fit at 1.31 um and are
# rounded down to three, but two are kept.
@pytest.mark.parametrize("w, cuts", [(620, 1), (630, 2), (965, 2), (970, 3), (1305, 3), (1310, 3), (1650, 5)])
def test_cuts_per_column(tmp_path, w, cuts):
    _, region = device(tmp_path, w=w)
    assert set(contact_columns(region).values()) == {cuts}


# A gate just under 1 um with two or more fingers gets a cut column beside
# each gate, 350 nm apart. At 1 um, or with one finger, a single column stays.
@pytest.mark.parametrize("l, nf, strips", [(500, 2, 2), (995, 3, 2), (1000, 3, 1), (500, 1, 1), (4000, 8, 1)])
def test_cut_columns_beside_each_gate(tmp_path, l, nf, strips):
    _, region = device(tmp_path, w=420, l=l, nf=nf)
    columns = list(contact_columns(region))
    assert len(columns) == (nf + 1) * strips
    gates = sorted(gate.bbox() for gate in (region(66, 20) & region(65, 20)).merged().each())
    for left, right in zip(gates, gates[1:]):
        inside = [x for x in columns if left.right < x < right.left]
        assert len(inside) == strips
        assert inside[0] - left.right == 145 and right.left - inside[-1] == 145
        if strips == 2:
            assert inside[1] - inside[0] == 350


def test_netlist_is_written_as_fingers(tmp_path):
    cell, _ = device(tmp_path, device="pfet", w=1000, l=4000, nf=8, dummies=True)
    text = subckt(cell)
    assert ".subckt dut D G S VDD" in text
    assert "XM1 D G S VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 mult=8 m=8" in text


@pytest.mark.parametrize("l, width", [(500, 520), (1000, 230)])
def test_strap_covers_its_cut_columns(tmp_path, l, width):
    cell, _ = device(tmp_path, w=5000, l=l, nf=4)
    diff = cell.extent("diff")
    straps = [box for box in cell.boxes["met1"] if box.height > 4000 and diff.x0 < box.x0 < box.x1 < diff.x1]
    assert len(straps) == 5
    assert {box.width for box in straps} == {width}
