import pytest

from rinprim.cells import params, sweep
from rinprim.cells.build import build, draw
from rinprim.cells.cell import DrawError
from rinprim.cells.sweep import ROOT

ROUTED = """\
- cell: rin_routed_test
  bench: devices
  place:
    - {name: M1, cell: rin_nfet_w2_l0p5_nf1, x: 0, y: 0}
    - {name: M2, cell: rin_nfet_w2_l0p5_nf1, x: 8, y: 0}
  nets:
    D: [M1.D, M2.D]
    G: [M1.G, M2.G]
    S: [M1.S, M2.S]
    VSS: [M1.VSS, M2.VSS]
  bias: {D: drain, G: gate, S: source, VSS: source}
"""


def write(tmp_path, text):
    path = tmp_path / "routed.yaml"
    path.write_text(text)
    return path


def problem(tmp_path, text):
    with pytest.raises(params.ParamError) as caught:
        params.load(write(tmp_path, text))
    return str(caught.value)


def library():
    return {values["cell"]: values for path in sweep.case_files() for values in params.load(path)}


# PARAMETERS
@pytest.mark.parametrize("change, words", [
    (("VSS: source}", "}"), "net VSS has no role"),
    (("S: source,", "S: end,"), "end is not a role of the devices deck"),
    (("S: source,", "S: drain,"), "exactly one drain net"),
    (("bench: devices", "bench: devices\n  vgs: 1.0"), "key vgs"),
    (("bench: devices", "bench: resistors"), "not a role of the resistors deck"),
    (("x: 8, y: 0}", "x: 8.0025, y: 0}"), "off the 5 nm grid"),
    (("{name: M2,", "{name: M1,"), "not a new name"),
    (("[M1.S, M2.S]", "[M1-S, M2.S]"), "not INSTANCE.PORT"),
])
def test_bad_routed_sets(tmp_path, change, words):
    assert words in problem(tmp_path, ROUTED.replace(*change))


def test_resistor_deck_needs_its_gate_bias(tmp_path):
    text = ROUTED.replace("bench: devices", "bench: resistors").replace("D: drain", "D: end")
    text = text.replace("S: source, VSS: source", "S: low, VSS: low").replace("G: gate", "G: gate")
    assert "key vgs" in problem(tmp_path, text)
    assert params.load(write(tmp_path, text.replace("bench: resistors", "bench: resistors\n  vgs: 0.9")))[0]["vgs"] == 0.9


# DRAWING
def test_unknown_or_routed_cell_is_refused(tmp_path):
    values = params.load(write(tmp_path, ROUTED))[0]
    with pytest.raises(params.ParamError, match="M1: no swept cell rin_nfet_w7"):
        draw({**values, "place": (("M1", "rin_nfet_w7", 0, 0),) + values["place"][1:]}, library())
    routed = {**library(), "rin_routed_test": values}
    with pytest.raises(params.ParamError, match="is itself a routed cell"):
        draw({**values, "cell": "outer", "place": (("X1", "rin_routed_test", 0, 0),)}, routed)


def test_refused_route_writes_nothing(tmp_path):
    blocked = ROUTED.replace("x: 8, y: 0}", "x: 0.5, y: 0.5}")
    with pytest.raises(DrawError, match="cannot join M1.D to M2.D: .* blocked by met1 of M2"):
        build([ROOT / "tests/cases/devices.yaml", write(tmp_path, blocked)], tmp_path / "out",
              ["rin_routed_test", "rin_nfet_w2_l0p5_nf1"])
    assert not list((tmp_path / "out").rglob("*.gds")) and not list((tmp_path / "out").rglob("*.spice"))


# DECKS
def test_routed_cell_is_held_against_its_own_devices(tmp_path):
    values = params.load(write(tmp_path, ROUTED))[0]
    known = {**library(), values["cell"]: values}
    cells = {values["cell"]: draw(values, known)}
    deck = sweep.devices_deck([("routed.yaml", values)], known, cells)
    assert "Xcell1 cell1 gn 0 0 rin_routed_test" in deck
    assert "Xkit1_M1_M1 kit1 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 mult=1 m=1" in deck
    assert "Xkit1_M2_M1 kit1 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 mult=1 m=1" in deck
    toml = sweep.cells_toml([("routed.yaml", values)])
    assert 'name = "rin_routed_test"\nbench = "devices"' in toml


def test_routed_cells_of_the_sweep_name_their_family():
    values = params.load(ROOT / "tests/cases/routed.yaml")
    assert len(values) >= 2 and {entry["bench"] for entry in values} == {"devices", "resistors"}
    for entry in values:
        placed = {library()[name]["family"] for _, name, _, _ in entry["place"]}
        assert "capacitors" in placed and len(entry["place"]) >= 3
