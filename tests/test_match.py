import math
import re
import shutil
from pathlib import Path

import pytest
import yaml

from signoff_sim import run
from test_channel_decks import shape, standin_project

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/match.sp"


# DECK AGAINST A HAND CALCULATION
# The stand-in's OUT is 0.9 V + V(IN) plus (1 + 10 V(IN)) times 0.15 V, 0.6 V and 0.09 V of the
# shape (t / 120 ns) exp(1 - t / 120 ns) at 0.2 us, 10.2 us and 15.2 us, and a step from 11.2 us.
# V(IN) is the 100 fA leakage times 1 GOhm.
@pytest.mark.parametrize("step", [0.003, -0.003])
def test_match_figures_against_a_hand_calculation(tmp_path, step):
    project = standin_project(tmp_path, "match", "standin_match.spice", DECK.read_text())
    standin = (ROOT / "tests/cases/standin_match.spice").read_text()
    (project / "standin.spice").write_text(standin.replace("+ 0.003 * 0.5", f"+ {step} * 0.5"))
    figures = run(project, "signoff/standin.toml", "match", "tt", extra=["--samples", "0"])[None]

    scale = 1 + 10 * 1e-4
    height4 = 0.6 * scale
    tail = height4 * shape(1.5e-6)
    over, under = abs(step + tail), abs(step)
    assert figures["peaking_ns"] == pytest.approx(120, abs=1)
    assert figures["gain_uv_per_e"] == pytest.approx(0.15 * scale * 1e3, rel=1e-3)
    assert figures["return_pct"] == pytest.approx(100 * max(over, under) / height4, rel=5e-3)
    assert figures["threshold_peak_mv"] == pytest.approx(90 * scale, rel=1e-3)


def test_threshold_pulse_is_the_design_threshold():
    design = yaml.safe_load((ROOT / "channel/design.yaml").read_text())
    charge = re.search(r"^\.param .*threshold=(\S+)", DECK.read_text(), re.M)
    assert charge and float(charge.group(1)) == design["threshold_e"]


# DECK AGAINST THE PULSE DECK
# The match deck replays the pulse deck's 1000 e- and 4000 e- pulses on one channel with a
# shorter run, so at the typical point it must give the pulse deck's figures.
@pytest.fixture(scope="module")
def both_decks():
    match = run(ROOT, "signoff/channel.toml", "match", "tt", extra=["--samples", "0"])[None]
    pulse = run(ROOT, "signoff/channel.toml", "pulse", "tt")[27.0]
    return match, pulse


def test_match_deck_gives_the_pulse_deck_figures(both_decks):
    match, pulse = both_decks
    assert match["peaking_ns"] == pytest.approx(pulse["peaking_ns"], abs=2)
    assert match["gain_uv_per_e"] == pytest.approx(pulse["gain_uv_per_e"], rel=0.02)
    assert match["return_pct"] == pytest.approx(pulse["return_pct"], rel=0.02)
