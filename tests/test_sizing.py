import math
import shutil

import numpy as np
import pytest
import yaml

from rinprim import chain, sizing
from rinprim.sizing import DesignError, Row, judge

DESIGN = sizing.ROOT / sizing.DESIGN
LIMITS = sizing.ROOT / sizing.LIMITS
TABLES = sizing.ROOT / sizing.TABLES
A, B = ("tt", 27), ("ss", 85)


@pytest.fixture(scope="module")
def estimated():
    design = sizing.load_design(DESIGN)
    rows, points = sizing.load_limits(LIMITS)
    design, values = sizing.estimate(design, sizing.Table(TABLES), points)
    return design, rows, values


def by_point(values):
    return {entry["point"]: entry for entry in values}


# JUDGING A ROW
@pytest.mark.parametrize("first, second", [(120.0, 110.0), (110.0, 120.0)])
def test_least_value_is_worst_for_a_minimum(first, second):
    verdict = judge(Row("gain", "pulse.gain_uv_per_e", "uV/e-", low=100), {A: first, B: second})
    assert verdict.value == 110.0
    assert verdict.point == (A if first == 110.0 else B)
    assert verdict.status == "met"


@pytest.mark.parametrize("first, second", [(30.0, 40.0), (40.0, 30.0)])
def test_greatest_value_is_worst_for_a_maximum(first, second):
    verdict = judge(Row("enc", "noise.enc_e", "e-", high=120), {A: first, B: second})
    assert verdict.value == 40.0
    assert verdict.point == (A if first == 40.0 else B)


@pytest.mark.parametrize("first, second", [(105.0, 190.0), (190.0, 105.0)])
def test_nearer_bound_is_worst_for_a_window(first, second):
    verdict = judge(Row("peaking_time", "pulse.peaking_ns", "ns", low=100, high=200), {A: first, B: second})
    assert verdict.value == 105.0
    assert verdict.margin == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [(-6.0, 3.0), (3.0, -6.0)])
def test_largest_magnitude_is_reported_without_a_limit(first, second):
    verdict = judge(Row("leakage_gain", "pulse.leak_gain_pct", "%"), {A: first, B: second})
    assert verdict.value == -6.0
    assert verdict.status == "no limit"


@pytest.mark.parametrize("row, inside, outside", [
    (Row("gain", "g", "uV/e-", low=100), 100.001, 99.999),
    (Row("enc", "e", "e-", high=120), 119.999, 120.001),
    (Row("peaking_time", "p", "ns", low=100, high=200), 199.999, 200.001),
    (Row("peaking_time", "p", "ns", low=100, high=200), 100.001, 99.999),
])
def test_just_past_a_limit_is_a_miss(row, inside, outside):
    assert judge(row, {A: inside, B: inside}).status == "met"
    assert judge(row, {A: inside, B: outside}).status == "miss"


def test_margin_goal_is_reported():
    row = Row("gain", "g", "uV/e-", low=100)
    assert judge(row, {A: 119.0}, goal=0.2).status == "met, short of the margin goal"
    assert judge(row, {A: 121.0}, goal=0.2).status == "met"


@pytest.mark.parametrize("value", [math.nan, math.inf, None])
def test_missing_estimate_fails(value):
    with pytest.raises(DesignError, match="no estimate"):
        judge(Row("gain", "g", "uV/e-", low=100), {A: 120.0, B: value})


# THE COMMITTED DESIGN
def test_committed_design_meets_every_binding_and_design_row(estimated):
    design, rows, values = estimated
    for verdict in sizing.verdicts(design, rows, values):
        if verdict.row.stretch:
            continue
        assert verdict.status.startswith("met") or verdict.status == "not estimated", \
            (verdict.row.name, verdict.value, verdict.status)


@pytest.mark.parametrize("name", ["gain", "enc", "active_current", pytest.param("peaking_time", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: 104 to 195 ns, 4 ns inside the window where the goal is 10 ns; with the MRfs "
                        "gate 0.1 V above VSS no scanned size spread the peaking by less than 1.84 times"))])
def test_committed_design_reaches_its_margin_goal(estimated, name):
    design, rows, values = estimated
    verdict = next(verdict for verdict in sizing.verdicts(design, rows, values) if verdict.row.name == name)
    assert verdict.status == "met"


def test_each_estimate_just_past_its_limit_is_a_miss(estimated):
    design, rows, values = estimated
    for verdict in sizing.verdicts(design, rows, values):
        row = verdict.row
        if verdict.value is None or (row.low is None and row.high is None):
            continue
        if row.name.endswith(" (design)"):
            _, key, scale, _ = sizing.DESIGN_ROWS[row.name.removesuffix(" (design)")]
        else:
            key, scale = sizing.FIGURES[row.name]
        figures = {entry["point"]: entry[key] * scale for entry in values}
        worst = verdict.value
        if row.low is not None and (row.high is None or worst - row.low < row.high - worst):
            past = Row(row.name, row.figure, row.unit, low=worst * (1 + 1e-6) + 1e-9)
        else:
            past = Row(row.name, row.figure, row.unit, high=worst * (1 - 1e-6) - 1e-9)
        assert judge(past, figures).status == "miss", row.name


def test_generated_block_of_the_sizing_note_is_current(estimated):
    design, rows, values = estimated
    document = (sizing.ROOT / "doc/sizing.md").read_text()
    start, end = sizing.block(document, "doc/sizing.md")
    assert sizing.differ(document[start:end], sizing.report(design, rows, values)) is None


# HAND CALCULATIONS AND SECOND CALCULATIONS
def test_cr_constant_is_the_design_value_at_tt_27(estimated):
    design, _, values = estimated
    assert by_point(values)[("tt", 27)]["tau_cr"] == pytest.approx(design["cr_constant"], rel=0.01)


def test_supply_current_by_hand(estimated):
    design, _, values = estimated
    entry = by_point(values)[("tt", 27)]
    ith, replica = design["_ith"], entry["mrfs"]["replica"]
    hand = (450 + 4 * 70 + 70 + 0.001 + 5 + 20 + 20 + 100 + 50 + 50) * 1e-9 + 2 * ith + replica
    assert entry["active_current"] == pytest.approx(hand, rel=1e-9)
    assert entry["train_supply"] == pytest.approx(hand + 50e-9, rel=1e-9)


def test_mean_train_current_and_its_shift_by_hand(estimated):
    _, _, values = estimated
    entry = by_point(values)[("tt", 27)]
    mean = 1000 * 1.602176634e-19 * 1e6
    assert entry["train_current"] == pytest.approx(160.2e-12, rel=1e-3)
    assert entry["train_shift"] == pytest.approx(0.0258649 * math.log(1 + mean / 100e-15), rel=1e-3)


def test_small_pulse_integration_agrees_with_the_linear_network(estimated):
    _, _, values = estimated
    entry = by_point(values)[("tt", 27)]
    assert entry["small_gain"] == pytest.approx(entry["linear_gain"], rel=0.03)
    assert entry["small_peaking"] == pytest.approx(entry["linear_peaking"], rel=0.05)


def test_lcapy_agrees_with_the_network(estimated):
    _, _, values = estimated
    entry = by_point(values)[("tt", 27)]
    assert entry["lcapy_gain"] == pytest.approx(entry["linear_gain"], rel=1e-3)
    assert entry["lcapy_peaking"] == pytest.approx(entry["linear_peaking"], rel=1e-3)


class Followers:
    """A weak-inversion follower, Vsg = n Ut ln(I / I0), with gmb = 0.3 gm, so its gain is 1/1.3."""
    slope, scale = 1.5, 1e-12

    def __init__(self, ut):
        self.ut = ut

    def row(self, current):
        gm = current / (self.slope * self.ut)
        return {"id_a": current, "vgs_v": self.slope * self.ut * math.log(current / self.scale), "gm_s": gm,
                "gmb_s": 0.3 * gm, "gds_s": 0.0}

    def curve(self, point, name):
        return [self.row(current) for current in np.geomspace(1e-9, 1e-5, 200)]

    def at(self, point, name, current):
        return self.row(current)

    def avt(self, device):
        return 0.01


@pytest.mark.parametrize("gains", [(150e-6, 120e-6), (120e-6, 150e-6)])
def test_threshold_current_by_hand(gains):
    """Two hot points of unequal gain: ITH is the least of the two, I0 (exp(g dV / n Ut) - 1)."""
    points = [("tt", 85), ("ss", 85)]
    ut = chain.thermal_voltage(85)
    table = Followers(ut)
    design = {"threshold_e": 570, "follower_current": 20e-9,
              "devices": {"follower": {"w": 2, "l": 4}, "comparator": {"device": "nfet", "w": 4, "l": 2}}}
    values = [{} for _ in points]
    peaks = {charge: np.array([charge * gain for gain in gains]) for charge in sizing.CHARGES}
    sizing.threshold(design, table, points, values, peaks)
    follower_gain = 1 / 1.3
    hand = [20e-9 * (math.exp(follower_gain * 570 * gain / (1.5 * ut)) - 1) for gain in gains]
    assert design["_ith"] == pytest.approx(min(hand), rel=1e-3)
    lower = gains.index(min(gains))
    assert values[lower]["threshold_e"] == pytest.approx(570, rel=1e-3)
    assert values[1 - lower]["threshold_e"] == pytest.approx(570 * min(gains) / max(gains), rel=1e-3)


# BAD INPUTS
def write_design(tmp_path, change):
    design = yaml.safe_load(DESIGN.read_text())
    change(design)
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(design))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda design: design.pop("detector"), "missing key detector"),
    (lambda design: design["devices"]["preamp_input"].update(current=-1e-9), "is not a positive number"),
    (lambda design: design["devices"]["mrfs"].update(colour="red"), "unknown key colour"),
    (lambda design: design["devices"]["shaper_load"].update(current=200e-9), "shaper_load.current must equal"),
    (lambda design: design["branches"].pop("ith_input"), "must count ith twice"),
    (lambda design: design.update(mrfs_bias="cubic"), "mrfs_bias"),
    (lambda design: design["devices"].pop("follower"), "devices.follower is missing"),
    (lambda design: design.update(pole_zero_copies=12.5), "pole_zero_copies"),
])
def test_bad_design_fails(tmp_path, change, message):
    with pytest.raises(DesignError, match=message):
        sizing.load_design(write_design(tmp_path, change))


def test_missing_or_garbled_design_fails(tmp_path):
    with pytest.raises(DesignError, match="no such design file"):
        sizing.load_design(tmp_path / "none.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("detector: [1, 2\n")
    with pytest.raises(DesignError, match="not YAML"):
        sizing.load_design(garbled)


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(DesignError, match="no such limits file"):
        sizing.load_limits(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 1\n")
    with pytest.raises(DesignError, match="not TOML"):
        sizing.load_limits(garbled)


def test_missing_or_garbled_device_table_fails(tmp_path):
    with pytest.raises(DesignError, match="device table"):
        sizing.Table(tmp_path / "none")
    copy = tmp_path / "tables"
    shutil.copytree(TABLES, copy)
    path = copy / "transistors.csv"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DesignError, match="device table"):
        sizing.Table(copy)


def test_current_outside_the_sweep_fails():
    table = sizing.Table(TABLES)
    with pytest.raises(DesignError, match="outside its sweep"):
        table.at(("tt", 27), "preamp_input", 1.0)


def test_command_line_reports_a_bad_design(tmp_path, capsys):
    assert sizing.main(["--design", str(tmp_path / "none.yaml")]) == 1
    assert "no such design file" in capsys.readouterr().err


# GENERATED BLOCK
@pytest.mark.parametrize("old, new, same", [
    ("| gain | 130.7 uV/e- |", "| gain | 130.7 uV/e- |", True),
    ("| gain | 130.7 uV/e- |", "| gain | 130.8 uV/e- |", True),
    ("| gain | 130.7 uV/e- |", "| gain | 131.0 uV/e- |", False),
    ("| gain | 130.7 uV/e- |", "| gains | 130.7 uV/e- |", False),
    ("a\nb", "a", False),
])
def test_generated_block_comparison(old, new, same):
    assert (sizing.differ(old, new) is None) == same


def test_document_without_markers_fails(tmp_path):
    with pytest.raises(DesignError, match="no generated block"):
        sizing.block("no markers here", tmp_path / "note.md")
