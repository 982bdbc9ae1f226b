import math
import re
import shutil
from pathlib import Path

import pytest

from rinprim.channel.calibrate import judge, read_log, read_table
from signoff_sim import figures, sim
from test_channel_decks import standin_project

ROOT = Path(__file__).resolve().parents[1]
CHARGE = 1.602177e-19
TABLE = read_table(ROOT / "channel/ith.txt")


def simulate(root, config, bench, corner="tt", extra=()):
    return sim(root, config, bench, corner, extra=extra)


# STAND-IN
# A pulse of q electrons steps IN by q e / 25 fF (20 fF of Cdet and 5 fF of Cin). DOUT compares
# IN less its 200 ns lowpass with 0.4 V(ITH), where V(ITH) = ITH x 1 MOhm. Over the 1.1 ns of
# the pulse the lowpass takes back the step times 0.55 ns / 200 ns, the distance from the
# pulse's centroid to its end, so the charge at the threshold is
# 0.4 ITH 1 MOhm / (e / 25 fF x (1 - 0.55 ns / 200 ns)), 683.6 e- at the tt row of 10.9229 nA.
CAPACITANCE = 25e-15
PER_ELECTRON = CHARGE / CAPACITANCE * (1 - 0.55e-9 / 200e-9)


def threshold_e(ith_na):
    return 0.4 * ith_na * 1e-9 * 1e6 / PER_ELECTRON


def train_project(tmp_path, gate=None):
    project = standin_project(tmp_path, "train", "standin_discriminator.spice", (ROOT / "benches/train.sp").read_text())
    if gate:
        text = (project / "standin.spice").read_text()
        assert text.count("V = v(VDD, VSS) *") == 1
        (project / "standin.spice").write_text(text.replace("V = v(VDD, VSS) *", f"V = v(VDD, VSS) * {gate} *"))
    return project


# TRAIN DECK
# DOUT stays over half the supply for 200 ns x ln(6.39 / 4.37), about 76 ns, after each pulse of
# 1000 e-, so every one of the 20 periods has its own edge. The supply current is IBIAS
# (17.5 nA x T / 300.15 K), ITH and the 3.3 MOhm from VDD. clip_out is 0.9 V plus V(IN), which
# falls through 1 GOhm x 25 fF = 25 us, so with pulses at k us + 0.55 ns the mean over 8 us to
# 9 us less the quiet level is the sum over k of step x tau (exp(-(max(8 us, t_k) - t_k) / tau)
# - exp(-(9 us - t_k) / tau)) / 1 us.
def test_train_figures_against_a_hand_calculation(tmp_path):
    found = figures(simulate(train_project(tmp_path), "signoff/standin.toml", "train"), "train")

    ith = TABLE["tt"][0]
    tau = 1e9 * CAPACITANCE
    step = 1000 * CHARGE / CAPACITANCE
    shift = 0.0
    for k in range(1, 9):
        arrival = k * 1e-6 + 0.55e-9
        shift += step * tau * (math.exp(-(max(8e-6, arrival) - arrival) / tau) - math.exp(-(9e-6 - arrival) / tau))
    shift /= 1e-6

    assert sorted(found) == [-20.0, 27.0, 85.0]
    for temp, values in found.items():
        supply = 17.5e-9 * (temp + 273.15) / 300.15 + ith * 1e-9 + 3.3 / 3.3e6
        assert 0 <= values["threshold_e"] - threshold_e(ith) < 5
        assert values["missed"] == 0
        assert values["supply_ua"] == pytest.approx(supply * 1e6, rel=1e-4)
        assert values["reference_shift_mv"] == pytest.approx(shift * 1e3, rel=1e-4)


# PLANTED MISSES
# A gate on DOUT that is open around odd microseconds lets through the pulses at 1 us, 3 us and
# so on, and blocks those at 2 us, 4 us and so on. A gate of 0 blocks all of them.
EVERY_OTHER = "0.5 * (1 + tanh(sin(3.14159265 * (time - 0.5u) / 1u) / 0.01))"


@pytest.mark.parametrize("gate, missed", [(EVERY_OTHER, 10), ("0", 20)], ids=["every_other", "none"])
def test_train_counts_planted_misses(tmp_path, gate, missed):
    found = figures(simulate(train_project(tmp_path, gate), "signoff/standin.toml", "train"), "train")
    assert {temp: values["missed"] for temp, values in found.items()} == {-20.0: missed, 27.0: missed, 85.0: missed}


# OFFSET DECK
def test_offset_figures_against_a_hand_calculation(tmp_path):
    project = standin_project(tmp_path, "offset", "standin_discriminator.spice", (ROOT / "benches/offset.sp").read_text())
    values = figures(simulate(project, "signoff/standin.toml", "offset", extra=["--samples", "0"]), "offset")[None]

    assert 0 <= values["threshold_e"] - threshold_e(TABLE["tt"][0]) < 5
    assert values["ith_na"] == pytest.approx(TABLE["tt"][0], rel=1e-4)


def test_offset_deck_uses_one_ith_in_every_sample(tmp_path):
    out = tmp_path / "out"
    done = simulate(ROOT, "signoff/channel.toml", "offset", extra=["--samples", "3", "--out", str(out)])
    assert done.returncode == 0, f"{done.stdout}\n{done.stderr}"

    logs = sorted(out.glob("spec/offset/tt_sample_*/run.log"))
    assert len(logs) >= 3
    printed = set()
    for log in logs:
        values = re.findall(r"^ith_na = (\S+)$", log.read_text(), re.MULTILINE)
        assert len(values) == 1, f"{log}: {values}"
        printed.add(float(values[0]))
    assert len(printed) == 1
    assert printed.pop() == pytest.approx(TABLE["tt"][0], rel=5e-3)


# CALIBRATION DECK
# The largest ITH at which 570 e- still gives an edge is 570 e- x PER_ELECTRON / (0.4 x 1 MOhm),
# 9.107 nA, and 565 e- falls 40 uV short of the threshold there.
def test_calibration_against_a_hand_calculation(tmp_path):
    for folder in ("signoff", "benches"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "signoff/channel.limits.toml", tmp_path / "signoff")
    shutil.copy(ROOT / "benches/calibrate.sp", tmp_path / "benches")
    shutil.copy(ROOT / "tests/cases/standin_discriminator.spice", tmp_path / "standin.spice")
    (tmp_path / "signoff/standin.toml").write_text('''include = ["signoff/channel.limits.toml"]

[[cell]]
name = "rin_channel"
layout = ""
schematic = "standin.spice"
ports = "IN OUT DOUT EN IBIAS ITH VDD VSS"

[[bench]]
name = "calibrate"
deck = "benches/calibrate.sp"

[[spec]]
name = "ith"
figure = "calibrate.ith_na"
unit = "nA"
stretch = true
''')
    done = simulate(tmp_path, "signoff/standin.toml", "calibrate", extra=["--out", str(tmp_path / "out")])
    assert done.returncode == 0, f"{done.stdout}\n{done.stderr}"

    found = read_log(tmp_path / "out/spec/calibrate/tt/run.log")
    hand = 570 * PER_ELECTRON / 0.4e6 * 1e9
    assert found["step_na"] == pytest.approx(40 / 4096, rel=1e-4)
    assert found["ith_na"] == pytest.approx(hand, abs=found["step_na"])
    assert judge("tt", found) == (found["ith_na"], found["step_na"])


# ITH WRAPPER
def offset_project(tmp_path, deck_text=None):
    return standin_project(tmp_path, "offset", "standin_discriminator.spice",
                           deck_text or (ROOT / "benches/offset.sp").read_text())


@pytest.mark.parametrize("row", ["", "ss", "ss 10.0439 0.0098\nss 10.5 0.0098"], ids=["missing", "no_value", "twice"])
def test_ith_wrapper_fails_without_one_row_for_the_process(tmp_path, row):
    project = offset_project(tmp_path)
    table = project / "channel/ith.txt"
    table.write_text(re.sub(r"^ss .*$", row, table.read_text(), flags=re.MULTILINE))

    done = simulate(project, "signoff/standin.toml", "offset", corner="ss", extra=["--samples", "0"])
    assert done.returncode != 0
    assert "the command of bench offset exited with 1" in done.stdout


@pytest.mark.parametrize("value", ["10.0439u", "-10.0439"], ids=["unit_letter", "negative"])
def test_ith_wrapper_fails_on_a_garbled_ith(tmp_path, value):
    project = offset_project(tmp_path)
    table = project / "channel/ith.txt"
    table.write_text(re.sub(r"^ss \S+", f"ss {value}", table.read_text(), flags=re.MULTILINE))

    done = simulate(project, "signoff/standin.toml", "offset", corner="ss", extra=["--samples", "0"])
    assert done.returncode != 0
    assert "the command of bench offset exited with 1" in done.stdout


def test_ith_wrapper_fails_on_a_failed_measure(tmp_path):
    deck = """* Offset deck with a measure that cannot be met

Vdd vdd 0 {vdd}
Xdut in out dout vdd ibias ith vdd 0 rin_channel
Cdet in 0 20f
Iith vdd ith {ith}
Ibias vdd ibias 17.5n

.control
set num_threads=1
tran 2n 1u
meas tran crossing when v(out)=100
echo "threshold_e = 570"
.endc
.end
"""
    done = simulate(offset_project(tmp_path, deck), "signoff/standin.toml", "offset", extra=["--samples", "0"])
    assert done.returncode != 0
    assert "the command of bench offset exited with 1" in done.stdout
