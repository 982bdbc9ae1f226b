import os
import subprocess

import pytest

from rinprim.cells import build as builder
from rinprim.cells import lef
from rinprim.__main__ import main
from rinprim.cells.lef import LefError
from rinprim.cells.sweep import ROOT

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
    assert "sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 mult=2 m=2" in (tmp_path / "out/spice/second.spice").read_text()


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

    def broken(jobs, kit_name="sky130A"):
        raise LefError(f"{jobs[-1][0]}: Magic wrote no LEF")

    monkeypatch.setattr(builder, "write_lefs", broken)
    assert main(["build", str(case), "--out", str(out)]) == 1
    assert {path: path.read_bytes() for path in views(out, "first")} == before
    assert not any(path.exists() for path in views(out, "second"))
    assert not (out / ".staging").exists()


def test_same_cell_in_two_files(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    for folder in ("a", "b"):
        (tmp_path / folder / "devices.yaml").write_text(CASES)
    with pytest.raises(builder.params.ParamError, match="used in"):
        builder.build([tmp_path / "a/devices.yaml", tmp_path / "b/devices.yaml"], tmp_path / "out")


# ONE MAGIC PER BUILD
def stage(tmp_path, names):
    case = tmp_path / "devices.yaml"
    case.write_text(CASES)
    sets = {values["cell"]: values for values in builder.params.load(case)}
    jobs = []
    for name in names:
        gds = tmp_path / f"{name}.gds"
        builder.draw(sets[name]).write_gds(gds)
        jobs.append((name, gds, tmp_path / f"{name}.lef"))
    return jobs


def test_build_starts_magic_once(tmp_path, monkeypatch):
    case = tmp_path / "devices.yaml"
    case.write_text(CASES)
    calls = []
    run = subprocess.run

    def counted(command, *args, **kwargs):
        if command[0] == "magic":
            calls.append(command)
        return run(command, *args, **kwargs)

    monkeypatch.setattr(lef.subprocess, "run", counted)
    assert builder.build([case], tmp_path / "out") == ["first", "second"]
    assert len(calls) == 1
    for name in ("first", "second"):
        assert all(path.stat().st_size > 0 for path in views(tmp_path / "out", name))


def test_garbled_gds_names_only_its_cell(tmp_path):
    jobs = stage(tmp_path, ["first", "second"])
    (tmp_path / "first.gds").write_bytes(bytes(range(256)) * 8)
    with pytest.raises(LefError) as error:
        lef.write_lefs(jobs)
    assert error.value.cells == ("first",)
    assert str(error.value).split("\n")[1].startswith("first: ")
    assert not (tmp_path / "first.lef").exists()
    assert (tmp_path / "second.lef").stat().st_size > 0


def test_truncated_gds_fails_its_cell(tmp_path):
    jobs = stage(tmp_path, ["first", "second"])
    gds = tmp_path / "second.gds"
    gds.write_bytes(gds.read_bytes()[:1000])
    with pytest.raises(LefError, match=r"\nsecond: Error while reading cell") as error:
        lef.write_lefs(jobs)
    assert error.value.cells == ("second",)
    assert (tmp_path / "first.lef").stat().st_size > 0


def test_missing_magic_fails(tmp_path, monkeypatch):
    jobs = stage(tmp_path, ["first"])
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(LefError, match="cannot start Magic"):
        lef.write_lefs(jobs)


def test_magic_time_out_fails(tmp_path, monkeypatch):
    jobs = stage(tmp_path, ["first", "second"])
    seen = []

    def slow(command, *args, **kwargs):
        seen.append(kwargs["timeout"])
        raise subprocess.TimeoutExpired(command, kwargs["timeout"])

    monkeypatch.setattr(lef.subprocess, "run", slow)
    with pytest.raises(LefError, match="did not finish 2 LEFs"):
        lef.write_lefs(jobs)
    assert seen == [lef.TIMEOUT + 2 * lef.TIMEOUT_PER_CELL]


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(LefError, match="kit nokit"):
        lef.write_lefs(stage(tmp_path, ["first"]), kit_name="nokit")


def test_failed_lef_in_a_build_writes_no_view(tmp_path, monkeypatch):
    case = tmp_path / "devices.yaml"
    case.write_text(CASES)
    out = tmp_path / "out"
    assert main(["build", str(case), "--out", str(out), "--cell", "first"]) == 0
    for path in views(out, "first"):
        path.write_bytes(b"earlier " + path.name.encode())
    before = {path: path.read_bytes() for path in out.rglob("*") if path.is_file()}
    write_gds = builder.Cell.write_gds

    def garbled(cell, path):
        write_gds(cell, path)
        if cell.name == "second":
            path.write_bytes(b"not a GDS file")

    monkeypatch.setattr(builder.Cell, "write_gds", garbled)
    assert main(["build", str(case), "--out", str(out)]) == 1
    assert {path: path.read_bytes() for path in out.rglob("*") if path.is_file()} == before
    assert not (out / ".staging").exists()


@pytest.mark.parametrize("script, message", [("exit 3", "exited with status 3"),
                                             ("exit 0", "stopped before the last cell")])
def test_magic_that_does_no_work_fails(tmp_path, monkeypatch, script, message):
    jobs = stage(tmp_path, ["first"])
    magic = tmp_path / "bin" / "magic"
    magic.parent.mkdir()
    magic.write_text(f"#!/bin/sh\n{script}\n")
    magic.chmod(0o755)
    monkeypatch.setenv("PATH", str(magic.parent))
    with pytest.raises(LefError, match=message):
        lef.write_lefs(jobs)


# PACKAGE
def test_modules_sit_in_their_subpackages():
    package = ROOT / "rinprim"
    assert sorted(path.name for path in package.glob("*.py")) == ["__init__.py", "__main__.py"]
    assert {path.parent.name for path in package.glob("*/*.py")} == {"cells", "channel", "checks"}


# An edit to any module must rebuild the cells, so make is asked what it
# would do with each module made newer than the stamp.
def test_cells_depend_on_every_module():
    if not (ROOT / "build/.cells").is_file():
        pytest.fail("no build/.cells; run make cells first")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    for path in sorted((ROOT / "rinprim").rglob("*.py")):
        run = subprocess.run(["make", "-n", "build/.cells", f"--what-if={path.relative_to(ROOT)}"], cwd=ROOT,
                             env=environment, capture_output=True, text=True)
        assert run.returncode == 0 and "-m rinprim build" in run.stdout, path
