import pytest

from rinprim import build as builder
from rinprim.__main__ import main
from rinprim.lef import LefError

CASES = """\
- cell: first
  device: nfet
  w: 1
  l: 0.5
- cell: second
  device: pfet
  w: 1
  l: 0.5
  nf: 2
"""


def views(out, name):
    return [out / folder / f"{name}.{suffix}" for folder, suffix in builder.VIEWS]


def test_every_view_is_written(tmp_path):
    case = tmp_path / "devices.yaml"
    case.write_text(CASES)
    assert main(["build", str(case), "--out", str(tmp_path / "out")]) == 0
    for name in ("first", "second"):
        assert all(path.is_file() for path in views(tmp_path / "out", name))
    assert "sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=2" in (tmp_path / "out/spice/second.spice").read_text()


def test_bad_case_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    (out / "gds").mkdir(parents=True)
    (out / "gds" / "old.gds").write_text("kept")
    case = tmp_path / "devices.yaml"
    case.write_text(CASES.replace("  l: 0.5\n  nf: 2", "  l: 0.45\n  nf: 2"))
    assert main(["build", str(case), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    assert "devices.yaml: cell second: key l:" in message and "(poly.1b)" in message
    assert sorted(path.name for path in out.rglob("*") if path.is_file()) == ["old.gds"]


def test_failed_view_leaves_no_part_of_the_cell(tmp_path, monkeypatch):
    case = tmp_path / "devices.yaml"
    case.write_text(CASES)
    out = tmp_path / "out"
    main(["build", str(case), "--out", str(out), "--cell", "first"])
    before = {path: path.read_bytes() for path in views(out, "first")}

    def broken(cell, gds, lef, kit_name="sky130A"):
        raise LefError(f"{cell}: Magic wrote no LEF")

    monkeypatch.setattr(builder, "write_lef", broken)
    assert main(["build", str(case), "--out", str(out)]) == 1
    assert {path: path.read_bytes() for path in views(out, "first")} == before
    assert not any(path.exists() for path in views(out, "second"))
    assert not (out / ".staging" / "second").exists()


def test_same_cell_in_two_files(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    for folder in ("a", "b"):
        (tmp_path / folder / "devices.yaml").write_text(CASES)
    with pytest.raises(builder.params.ParamError, match="used in"):
        builder.build([tmp_path / "a/devices.yaml", tmp_path / "b/devices.yaml"], tmp_path / "out")
