import re
import shutil
import subprocess

import pytest

from rinprim.cells import params
from rinprim.cells.build import draw
from rinprim.cells.netlist import subckt
from rinprim.cells.pairs import mirror_fingers
from rinprim.cells.sweep import ROOT


def sweep(family):
    """The family's cells and the routed cells that name its deck, in the deck's order."""
    sets = [values for path in sorted((ROOT / "tests/cases").glob("*.yaml")) for values in params.load(path)]
    return ([values for values in sets if values["family"] == family]
            + [values for values in sets if values["family"] == "routed" and values["bench"] == family])


@pytest.fixture
def project(tmp_path):
    """A copy of the configuration, the decks and the built schematics, to plant a fault in."""
    spice = ROOT / "build/spice"
    cells = [values["cell"] for family in ("devices", "pairs", "mirrors", "resistors", "capacitors")
             for values in sweep(family)]
    missing = [cell for cell in cells if not (spice / f"{cell}.spice").is_file()]
    assert not missing, f"no schematic of {', '.join(missing)}; run make cells first"
    copy = tmp_path / "project"
    for folder in ("signoff", "benches", "build/spice"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def simulate(project, bench, figure):
    """One family deck on every schematic at tt, through signoff: its verdict and every figure it printed."""
    out = project / "sim"
    run = subprocess.run(["signoff", "sim", "signoff/primitives.toml", bench, "--schematic", "--corner", "tt",
                          "--out", str(out)], cwd=project, capture_output=True, text=True, timeout=600)
    log = out / f"spec/{bench}/tt/run.log"
    assert log.is_file(), run.stdout[-2000:] + run.stderr[-2000:]
    return run, [float(value) for value in re.findall(rf"^{figure} = (\S+)$", log.read_text(), re.M)]


def refinger(project, cell, instance, fingers):
    """Rewrite one instance of a built schematic with another finger count."""
    path = project / f"build/spice/{cell}.spice"
    text, count = re.subn(rf"^(X{instance} .* )mult=\d+ m=\d+$", rf"\g<1>mult={fingers} m={fingers}",
                          path.read_text(), flags=re.M)
    assert count == 1
    path.write_text(text)


# DEVICES
def test_schematics_match_their_reference_and_a_doubled_device_is_seen(project):
    # The doubled cell keeps its name and is drawn with twice its fingers, so
    # its current is exactly twice that of its reference.
    doubled = "rin_pfet_w2_l0p5_nf2_dummies"
    cells = sweep("devices")
    chosen = next(values for values in cells if values["cell"] == doubled)
    (project / f"build/spice/{doubled}.spice").write_text(subckt(draw(dict(chosen, nf=2 * chosen["nf"]))))

    run, figures = simulate(project, "devices", "id_error_pct")
    assert run.returncode == 1 and "row device_current, missed on the schematic" in run.stdout, run.stdout
    assert len(figures) == len(cells)
    for values, figure in zip(cells, figures):
        if values["cell"] == doubled:
            assert abs(figure - 100) < 0.1
        else:
            assert figure < 0.01, values["cell"]


# PAIRS
def test_balanced_pairs_and_a_short_half_is_seen(project):
    # With four fingers against three, the difference over the mean is
    # 1 / 3.5, or 28.57 %.
    short = "rin_nfet_pair_cc_w2_l0p5_f4"
    refinger(project, short, "MB", 3)
    cells = sweep("pairs")

    run, figures = simulate(project, "pairs", "imbalance_pct")
    assert run.returncode == 1 and "row pair_balance, missed on the schematic" in run.stdout, run.stdout
    assert len(figures) == len(cells)
    for values, figure in zip(cells, figures):
        if values["cell"] == short:
            assert abs(figure - 100 / 3.5) < 0.01
        else:
            assert figure < 0.001, values["cell"]


# MIRRORS
# Seven fingers where the ratio of 4 asks for eight are 12.5 % low. An output
# drawn with four fingers beside a ten-finger reference and given three reads
# 3 / 10 against 4 / 10, 25 % low. A deck that swapped the two counts would
# read 3 / 10 against 10 / 4, or 88 %.
@pytest.mark.parametrize("short, instance, fingers, error", [
    ("rin_nfet_mirror_w1_l2_r4", "MOUT1", 7, 12.5),
    ("rin_pfet_mirror_w2_l1_ref10_f4", "MOUT1", 3, 25.0),
])
def test_exact_mirrors_and_a_short_output_is_seen(project, short, instance, fingers, error):
    refinger(project, short, instance, fingers)
    outputs = [(values["cell"], index) for values in sweep("mirrors")
               for index in range(len(mirror_fingers(values)[1]))]

    run, figures = simulate(project, "mirrors", "ratio_error_pct")
    assert run.returncode == 1 and "row mirror_ratio, missed on the schematic" in run.stdout, run.stdout
    assert len(figures) == len(outputs)
    for (cell, index), figure in zip(outputs, figures):
        if cell == short and index == int(instance[-1]) - 1:
            assert abs(figure - error) < 0.01
        else:
            assert figure < 0.001, (cell, index)


# RESISTORS
# The 8 um nfet drawn at 16 um in its schematic has about twice the channel
# resistance of its kit stack, so the figure reads about 100 %. A deck that
# took the ratio the other way would read about 50 %.
def test_resistor_schematics_match_their_stack_and_a_long_unit_is_seen(project):
    long = "rin_rnfet_w0p42_l8"
    path = project / f"build/spice/{long}.spice"
    path.write_text(path.read_text().replace(" l=8 ", " l=16 "))
    cells = sweep("resistors")

    run, figures = simulate(project, "resistors", "r_error_pct")
    assert run.returncode == 1 and "row resistor_value, missed on the schematic" in run.stdout, run.stdout
    assert len(figures) == len(cells)
    for values, figure in zip(cells, figures):
        if values["cell"] == long:
            assert 90 < figure < 110
        else:
            assert figure < 0.001, values["cell"]


# CAPACITORS
# A 1 um MIM drawn 2 um wide in its schematic holds 2.15 x 1.15 against
# 1.15 x 1.15 um2 of the kit's biased plate, 86.96 % more. A MOM's schematic
# holds no element, so on the schematic it reads 100 %.
def test_mim_schematics_match_the_kit_and_a_wide_plate_is_seen(project):
    wide = "rin_mim_w1_l1"
    path = project / f"build/spice/{wide}.spice"
    path.write_text(path.read_text().replace(" w=1 l=1", " w=2 l=1"))
    cells = sweep("capacitors")

    run, figures = simulate(project, "capacitors", "c_error_pct")
    assert run.returncode == 1 and "row capacitor_value, missed on the schematic" in run.stdout, run.stdout
    assert len(figures) == len(cells)
    for values, figure in zip(cells, figures):
        if values["cell"] == wide:
            assert abs(figure - 100 * (2.15 / 1.15 - 1)) < 0.05
        elif values["kind"] == "mom":
            assert abs(figure - 100) < 1e-6, values["cell"]
        else:
            assert figure < 0.001, values["cell"]
