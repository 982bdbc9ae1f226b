import os
import re
import shutil
import subprocess

from rinprim import params
from rinprim.build import draw
from rinprim.netlist import subckt
from rinprim.sweep import ROOT, devices_deck

LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"


def run_deck(tmp_path, netlists, deck):
    """The deck on schematic netlists at tt, 3.3 V, as signoff would feed it."""
    body = deck.split("\n", 1)[1]
    header = [deck.split("\n", 1)[0], f".lib {LIBRARY} tt", ".param vdd=3.3"]
    header += [f".include {path}" for path in netlists]
    (tmp_path / "run.sp").write_text("\n".join(header) + "\n" + body)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/spinit"), tmp_path / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return [float(value) for value in re.findall(r"^id_error_pct = (\S+)$", run.stdout, re.M)]


def test_schematics_match_their_reference_and_a_doubled_device_is_seen(tmp_path):
    cells = params.load(ROOT / "tests/cases/devices.yaml")
    names = ("rin_nfet_w1_l0p5_nf8_dummies", "rin_pfet_w2_l0p5_nf2_dummies")
    chosen = [values for values in cells if values["cell"] in names]

    # The last cell is the pfet drawn with twice its fingers under another
    # name, so its current is exactly twice that of its reference.
    doubled = dict(chosen[1], cell="rin_pfet_doubled")
    netlists = []
    for values, drawn in zip(chosen + [doubled], chosen + [dict(doubled, nf=2 * doubled["nf"])]):
        path = tmp_path / f"{values['cell']}.spice"
        path.write_text(subckt(draw(drawn)))
        netlists.append(path)

    deck = devices_deck([("devices.yaml", values) for values in chosen + [doubled]])
    nfet, pfet, twice = run_deck(tmp_path, netlists, deck)
    assert nfet < 0.01 and pfet < 0.01
    assert abs(twice - 100) < 0.1
