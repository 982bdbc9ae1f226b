import shutil

from rinprim.cells import params, sweep
from rinprim.cells.pairs import mirror_fingers
from rinprim.cells.sweep import ROOT


def test_generated_files_are_current():
    assert sweep.main(["--check"]) == 0


def test_stale_file_is_found(tmp_path):
    for name in ("tests/cases", "signoff", "benches"):
        shutil.copytree(ROOT / name, tmp_path / name)
    with open(tmp_path / "tests/cases/devices.yaml", "a") as case:
        case.write("\n- cell: rin_nfet_extra\n  device: nfet\n  w: 1\n  l: 1\n")
    assert sweep.main(["--check", "--root", str(tmp_path)]) == 1
    assert sweep.main(["--root", str(tmp_path)]) == 0
    assert sweep.main(["--check", "--root", str(tmp_path)]) == 0
    assert 'name = "rin_nfet_extra"' in (tmp_path / sweep.CELLS_TOML).read_text()


def deck_cells(family):
    """The family's own cells and the routed cells that name its deck."""
    routed = [values for values in params.load(ROOT / "tests/cases/routed.yaml") if values["bench"] == family]
    return params.load(ROOT / f"tests/cases/{family}.yaml"), routed


def test_every_swept_device_is_in_the_deck():
    deck = (ROOT / "benches/devices.sp").read_text()
    cells, routed = deck_cells("devices")
    assert len(cells) >= 12
    cells += routed
    assert deck.count('echo "id_error_pct = ') == len(cells)
    for values in cells:
        assert f" {values['cell']}\n" in deck


def test_kit_reference_is_the_same_size():
    deck = sweep.devices_deck([("devices.yaml", {"cell": "one", "device": "pfet", "w": 2000, "l": 500, "nf": 4,
                                                  "dummies": True, "family": "devices"})])
    assert "Xcell1 cell1 gp sp sp one" in deck
    assert "Xkit1 kit1 gp sp sp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 mult=4 m=4" in deck


def test_every_swept_pair_and_mirror_output_is_in_its_deck():
    pairs = (ROOT / "benches/pairs.sp").read_text()
    cells = params.load(ROOT / "tests/cases/pairs.yaml")
    assert len(cells) >= 6 and pairs.count('echo "imbalance_pct = ') == len(cells)
    mirrors = (ROOT / "benches/mirrors.sp").read_text()
    cells = params.load(ROOT / "tests/cases/mirrors.yaml")
    assert len(cells) >= 4
    assert mirrors.count('echo "ratio_error_pct = ') == sum(len(mirror_fingers(values)[1]) for values in cells)


def test_pair_halves_share_their_bias():
    deck = sweep.pairs_deck([("pairs.yaml", {"cell": "two", "device": "nfet", "family": "pairs"})])
    assert "Xcell1 a1 b1 gn gn 0 0 two" in deck
    assert "let imbalance1 = 200 * abs(i(Va1) - i(Vb1)) / abs(i(Va1) + i(Vb1))" in deck


def test_mirror_outputs_sit_at_the_reference_voltage():
    deck = sweep.mirrors_deck([("mirrors.yaml", {"cell": "three", "device": "pfet", "ratios": (1, 2),
                                                 "family": "mirrors"})])
    assert "Vref1 gp ref1 0" in deck and "Vout1_1 gp out1_1 0" in deck and "Vout1_2 gp out1_2 0" in deck
    assert "Xcell1 ref1 out1_1 out1_2 sp sp three" in deck
    assert "let error_out1_2 = 100 * abs(2 * i(Vout1_2) / (4 * i(Vref1)) - 1)" in deck


def test_mirror_outputs_are_held_against_their_own_fingers():
    deck = sweep.mirrors_deck([("mirrors.yaml", {"cell": "bias", "device": "nfet", "reference": 20,
                                                 "outputs": (8, 2), "family": "mirrors"})])
    assert "Xcell1 ref1 out1_1 out1_2 0 0 bias" in deck
    assert "let error_out1_1 = 100 * abs(20 * i(Vout1_1) / (8 * i(Vref1)) - 1)" in deck
    assert "let error_out1_2 = 100 * abs(20 * i(Vout1_2) / (2 * i(Vref1)) - 1)" in deck


def test_every_swept_resistor_and_capacitor_is_in_its_deck():
    for family, figure, least in (("resistors", "r_error_pct", 4), ("capacitors", "c_error_pct", 7)):
        deck = (ROOT / f"benches/{family}.sp").read_text()
        cells, routed = deck_cells(family)
        assert len(cells) >= least
        cells += routed
        assert deck.count(f'echo "{figure} = ') == len(cells)
        for values in cells:
            assert f" {values['cell']}\n" in deck
    capacitors = params.load(ROOT / "tests/cases/capacitors.yaml")
    assert sum(values["kind"] == "mom" for values in capacitors) >= 4
    sizes = {(values["w"], values["l"]) for values in capacitors if values["kind"] == "mim"}
    assert {(1000, 1000), (1075, 1075)} <= sizes


def test_resistor_schematic_is_its_own_stack():
    deck = sweep.resistors_deck([("resistors.yaml", {"cell": "stack", "device": "pfet", "w": 420, "l": 45000,
                                                     "vgs": 0.8, "family": "resistors"})])
    assert "Vgate1 g1 0 {vdd-0.8}" in deck
    assert "Xcell1 cell1 g1 sp sp stack" in deck
    assert "Xkit1_1 kit1 g1 kit1_1 sp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 nf=1 mult=1 m=1" in deck
    assert "Xkit1_3 kit1_2 g1 sp sp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 nf=1 mult=1 m=1" in deck
    assert "let error1 = 100 * abs(i(Vkit1) / i(Vcell1) - 1)" in deck


def test_capacitor_references():
    mom = {"cell": "fingers", "kind": "mom", "layers": ("met1",), "fingers": 2, "finger_w": 140, "finger_s": 140,
           "length": 1140, "family": "capacitors"}
    mim = {"cell": "plate", "kind": "mim", "w": 1000, "l": 2000, "family": "capacitors"}
    deck = sweep.capacitors_deck([("capacitors.yaml", mim), ("capacitors.yaml", mom)])
    assert "ac lin 1 1e+06 1e+06" in deck and "\nop\n" not in deck
    assert "Xkit1 drive kit1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2" in deck
    # 1 um of facing side and two 0.14 um tips at 44 aF/um over 0.39 um
    assert "2 * pi * 1e+06 * 1.44410e-16" in deck or "2 * pi * 1e+06 * 1.4441e-16" in deck
    cells = sweep.cells_toml([("c.yaml", mim), ("d.yaml", {"cell": "dev", "family": "devices"})])
    assert 'name = "plate"\nbench = "capacitors"' in cells and cells.count('parasitics = "c"') == 1
