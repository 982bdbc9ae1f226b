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


def test_every_swept_device_is_in_the_deck():
    deck = (ROOT / "benches/devices.sp").read_text()
    cells = params.load(ROOT / "tests/cases/devices.yaml")
    assert len(cells) >= 12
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
