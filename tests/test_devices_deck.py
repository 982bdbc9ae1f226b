import re
import shutil
import subprocess

import pytest

from rinprim import params
from rinprim.build import draw
from rinprim.netlist import subckt
from rinprim.sweep import ROOT

DOUBLED = "rin_pfet_w2_l0p5_nf2_dummies"


def sweep():
    return [values for path in sorted((ROOT / "tests/cases").glob("*.yaml")) for values in params.load(path)
            if values["family"] == "devices"]


@pytest.fixture
def project(tmp_path):
    """A copy of the configuration, the decks and the built schematics, to plant a fault in."""
    spice = ROOT / "build/spice"
    missing = [values["cell"] for values in sweep() if not (spice / f"{values['cell']}.spice").is_file()]
    assert not missing, f"no schematic of {', '.join(missing)}; run make cells first"
    copy = tmp_path / "project"
    for folder in ("signoff", "benches", "build/spice"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def simulate(project):
    """The devices deck on every schematic at tt, through signoff: its verdict and one figure per swept cell."""
    out = project / "sim"
    run = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "devices", "--schematic", "--corner", "tt",
                          "--out", str(out)], cwd=project, capture_output=True, text=True, timeout=600)
    log = out / "spec/devices/tt/run.log"
    assert log.is_file(), run.stdout[-2000:] + run.stderr[-2000:]
    return run, [float(value) for value in re.findall(r"^id_error_pct = (\S+)$", log.read_text(), re.M)]


def test_schematics_match_their_reference_and_a_doubled_device_is_seen(project):
    # The doubled cell keeps its name and is drawn with twice its fingers, so
    # its current is exactly twice that of its reference.
    cells = sweep()
    chosen = next(values for values in cells if values["cell"] == DOUBLED)
    (project / f"build/spice/{DOUBLED}.spice").write_text(subckt(draw(dict(chosen, nf=2 * chosen["nf"]))))

    run, figures = simulate(project)
    assert run.returncode == 1 and "row device_current, missed on the schematic" in run.stdout, run.stdout
    assert len(figures) == len(cells)
    for values, figure in zip(cells, figures):
        if values["cell"] == DOUBLED:
            assert abs(figure - 100) < 0.1
        else:
            assert figure < 0.01, values["cell"]
