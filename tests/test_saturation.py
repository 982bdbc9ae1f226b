import re
from pathlib import Path

import pytest

from rinprim.channel import saturation

ROOT = Path(__file__).resolve().parents[1]
POINTS = [("tt", -20), ("tt", 27), ("ss", 85)]


def log_text(margins, extra=""):
    lines = ["Doing analysis at TEMP = 27.000000", "peaking_ns = 142.1"]
    lines += [f"sat_{device}_mv = {value}" for device, value in margins.items()]
    return "\n".join(lines) + "\n" + extra


def write_runs(folder, margins_by_point):
    for (corner, temp), margins in margins_by_point.items():
        run = folder / f"{corner}_temp_{temp}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(log_text(margins))
    return folder


def healthy(value=300.0):
    return {device: value for device in saturation.DEVICES}


# LIMIT
@pytest.mark.parametrize("margin, code", [(49.9, 1), (50.1, 0)])
def test_limit_is_50_mv(tmp_path, capsys, margin, code):
    margins = {(corner, temp): healthy() for corner in ("tt", "ss") for temp in (-20, 27, 85)}
    margins[("ss", 27)]["rfssink"] = margin
    write_runs(tmp_path / "pulse", margins)
    limits = ROOT / "tests/cases/channel_points.limits.toml"
    assert saturation.main([str(tmp_path / "pulse"), "--limits", str(limits)]) == code
    assert f"{margin:.1f} mV" in capsys.readouterr().out


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_least_in_either_order(order):
    low, high = healthy(400.0), healthy(400.0)
    low["pz"], high["in"] = 60.0, 70.0
    points = [POINTS[index] for index in order]
    runs = dict(zip(points, (low, high)))
    assert saturation.worst(runs) == (60.0, points[0], "pz")


def test_least_by_device_names_the_point():
    first, second = healthy(), healthy()
    first["f"], second["f"] = 130.0, 120.0
    least = saturation.least_by_device({POINTS[0]: first, POINTS[1]: second})
    assert least["f"] == (120.0, POINTS[1])


# BROKEN INPUT
def test_missing_folder_fails(tmp_path, capsys):
    limits = ROOT / "tests/cases/channel_points.limits.toml"
    assert saturation.main([str(tmp_path / "absent"), "--limits", str(limits)]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_missing_point_fails(tmp_path):
    write_runs(tmp_path, {point: healthy() for point in POINTS[:2]})
    with pytest.raises(saturation.SaturationError, match="ss_temp_85/run.log"):
        saturation.read_runs(tmp_path, POINTS)


@pytest.mark.parametrize("extra, message", [
    ("sat_in_mv = twelve\n", "not a number"),
    ("sat_in_mv = nan\n", "in is nan"),
    ("sat_in_mv 300\n", "unreadable line"),
    ("sat_gate_mv = 300\n", "unknown device gate"),
])
def test_garbled_log_fails(tmp_path, extra, message):
    margins = healthy()
    if extra.startswith("sat_in_mv"):
        margins.pop("in")
    path = tmp_path / "run.log"
    path.write_text(log_text(margins, extra))
    with pytest.raises(saturation.SaturationError, match=message):
        saturation.read_log(path)


def test_device_printed_twice_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(healthy(), "sat_in_mv = 200\n"))
    with pytest.raises(saturation.SaturationError, match="in printed twice"):
        saturation.read_log(path)


def test_device_missing_fails(tmp_path):
    margins = healthy()
    margins.pop("stand")
    path = tmp_path / "run.log"
    path.write_text(log_text(margins))
    with pytest.raises(saturation.SaturationError, match="no margin for stand"):
        saturation.read_log(path)


# DECK
def test_pulse_deck_prints_every_device_once():
    printed = re.findall(r'echo "sat_(\w+)_mv = ', (ROOT / "benches/pulse.sp").read_text())
    assert printed == list(saturation.DEVICES)
