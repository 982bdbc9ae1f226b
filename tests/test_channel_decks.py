import math
import re
import shutil
from pathlib import Path

import pytest

from signoff_sim import run

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


def standin_project(tmp_path, bench, standin, deck_text):
    """A project with the channel's limits, one bench run through benches/ith.sh and a stand-in for rin_channel."""
    for folder in ("signoff", "benches", "channel"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "signoff/channel.limits.toml", tmp_path / "signoff")
    shutil.copy(ROOT / "benches/ith.sh", tmp_path / "benches")
    shutil.copy(ROOT / "channel/ith.txt", tmp_path / "channel")
    shutil.copy(ROOT / "tests/cases" / standin, tmp_path / "standin.spice")
    (tmp_path / f"benches/{bench}.sp").write_text(deck_text)
    (tmp_path / "signoff/standin.toml").write_text(f'''include = ["signoff/channel.limits.toml"]

[[cell]]
name = "rin_channel"
layout = ""
schematic = "standin.spice"
ports = "IN OUT DOUT EN IBIAS ITH VDD VSS"

[[bench]]
name = "{bench}"
command = "sh benches/ith.sh benches/{bench}.sp"
cell = "rin_channel"
''')
    return tmp_path


def pulse_deck():
    """The pulse deck without its probes of inner nodes and devices, which the stand-in does not have."""
    text = (ROOT / "benches/pulse.sp").read_text()
    text = re.sub(r" (@m|v\(xlow\.)\S+", "", text)
    return text[:text.index("* OPERATING POINT")] + text[text.index(".endc"):]


# PULSE DECK
# The stand-in's OUT is 0.9 V + V(IN) plus (1 + 10 V(IN)) times 0.15 V and 0.6 V of the shape
# (t / 120 ns) exp(1 - t / 120 ns) at 2 us and 12 us, and a step from 13 us. V(IN) is the leakage
# times 1 GOhm: 0.1 mV at 100 fA and 10 mV at 10 pA.
def shape(x, tau=120e-9):
    return max(x, 0.0) / tau * math.exp(1 - max(x, 0.0) / tau)


@pytest.mark.parametrize("step", [0.003, -0.003])
def test_pulse_figures_against_a_hand_calculation(tmp_path, step):
    standin = (ROOT / "tests/cases/standin_pulse.spice").read_text()
    project = standin_project(tmp_path, "pulse", "standin_pulse.spice", pulse_deck())
    (project / "standin.spice").write_text(standin.replace("+ 0.003 * 0.5", f"+ {step} * 0.5"))
    figures = run(project, "signoff/standin.toml", "pulse", "tt")[27.0]

    quiet, leaky = 1e-4, 1e-2
    height4 = 0.6 * (1 + 10 * quiet)
    tail = height4 * shape(1.5e-6)
    over, under = abs(step + tail), abs(step)
    assert figures["peaking_ns"] == pytest.approx(120, abs=1)
    assert figures["gain_uv_per_e"] == pytest.approx(0.15 * (1 + 10 * quiet) * 1e3, rel=1e-3)
    assert figures["return_pct"] == pytest.approx(100 * max(over, under) / height4, rel=5e-3)
    assert figures["leak_shift_mv"] == pytest.approx((leaky - quiet) * 1e3, rel=1e-3)
    assert figures["leak_gain_pct"] == pytest.approx(100 * ((1 + 10 * leaky) / (1 + 10 * quiet) - 1), rel=1e-3)


# NOISE DECK
# The stand-in's OUT is 0.9 V plus 20 mV of the shape, through 1 MOhm onto 1 fF. Its noise is kT/C
# times (2 / pi) atan(f_max / f_c) from 1 Hz to f_max = 1 GHz, with f_c = 1 / (2 pi R C).
def test_noise_figures_against_a_hand_calculation(tmp_path):
    project = standin_project(tmp_path, "noise", "standin_noise.spice", (ROOT / "benches/noise.sp").read_text())
    figures = run(project, "signoff/standin.toml", "noise", "tt")

    corner = 1 / (2 * math.pi * 1e6 * 1e-15)
    for temp, values in figures.items():
        power = BOLTZMANN * (temp + 273.15) / 1e-15 * 2 / math.pi * math.atan(1e9 / corner)
        assert values["enc_e"] == pytest.approx(math.sqrt(power) / (0.02 / 100), rel=2e-3)
        assert values["gain100_uv_per_e"] == pytest.approx(200, rel=1e-3)
        assert values["peaking100_ns"] == pytest.approx(121, abs=1.5)
