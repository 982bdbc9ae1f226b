import klayout.db as db
import pytest

from rinprim.build import draw
from rinprim.netlist import subckt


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


def test_contacts_per_column_are_odd(tmp_path):
    _, region = device(tmp_path, w=5000, nf=2)
    contacts = region(66, 44) & region(65, 20)
    columns = {}
    for contact in contacts.each():
        columns.setdefault(contact.bbox().center().x, []).append(contact)
    assert len(columns) == 3
    assert all(len(column) % 2 == 1 for column in columns.values())


def test_netlist_has_total_width_and_no_multiplier(tmp_path):
    cell, _ = device(tmp_path, device="pfet", w=1000, l=4000, nf=8, dummies=True)
    text = subckt(cell)
    assert ".subckt dut D G S VDD" in text
    assert "XM1 D G S VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=8" in text
    assert " m=" not in text
