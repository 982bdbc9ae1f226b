import math
import shutil
import subprocess

import numpy as np
import pytest
import yaml

from rinprim.channel import chain, characterise, sizing
from rinprim.channel.sizing import DesignError, Row, judge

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


SHORT_OF_GOAL = ("listed miss: the estimate of the schematic's design is short of its margin goal, while the "
                 "schematic itself gives {} (pulse deck on the schematic of commit 55b6916)")


@pytest.mark.parametrize("name", ["gain", "enc", "active_current", pytest.param(
    "baseline_return", marks=pytest.mark.xfail(strict=True, reason=SHORT_OF_GOAL.format(
        "1.72 % at ff, 85 C, a 14 % margin, also short of the goal"))),
    pytest.param("peaking_time", marks=pytest.mark.xfail(strict=True, reason=SHORT_OF_GOAL.format(
        "120.1 to 161.1 ns, 20 ns inside the window")))])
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


def test_law_by_hand():
    design = {"ibias": {"current": 20e-9, "ptat_share": 0.6}}
    assert sizing.law(design, 27) == pytest.approx(1.0, rel=1e-12)
    assert sizing.law(design, 85) == pytest.approx(0.4 + 0.6 * 358.15 / 300.15, rel=1e-12)
    assert sizing.law(design, -20) == pytest.approx(0.4 + 0.6 * 253.15 / 300.15, rel=1e-12)
    design["ibias"]["ptat_share"] = 0.0
    assert sizing.law(design, 85) == 1.0


def test_branch_currents_follow_the_law_by_hand(estimated):
    """At tt, 85 C every IBIAS branch is its 27 C value times 358.15 K / 300.15 K, and ITH is the 27 C one."""
    design, _, values = estimated
    assert design["ibias"]["ptat_share"] == 1.0
    ratio = 358.15 / 300.15
    entry = by_point(values)[("tt", 85)]
    branches = entry["branches"]
    assert branches["preamp_input"] == pytest.approx(320e-9 * ratio, rel=1e-9)
    assert branches["shaper_input"] == pytest.approx(8 * 40e-9 * ratio, rel=1e-9)
    assert branches["out_replica"] == pytest.approx(2 * 40e-9 * ratio, rel=1e-9)
    assert branches["ibias_reference"] == pytest.approx(17.5e-9 * ratio, rel=1e-9)
    assert branches["comparator_tail"] == pytest.approx(50e-9 * ratio, rel=1e-9)
    assert entry["preamp"]["id_a"] == pytest.approx(320e-9 * ratio, rel=1e-9)
    assert entry["mrfs"]["replica"] == pytest.approx(17.5e-9 / 8 * ratio, rel=1e-9)
    ith = by_point(values)[("tt", 27)]["ith"]
    assert branches["ith_input"] == branches["ith_copy_md1"] == ith == entry["ith"]
    hand = ((320 + 320 + 80 + 0.045 + 0.006 + 2.5 + 0.635 + 0.657 + 5 + 20 + 20 + 50 + 17.5 + 17.1 + 4.58 + 17.5 / 8)
            * 1e-9 * ratio + 2 * ith)
    assert entry["active_current"] == pytest.approx(hand, rel=1e-9)
    assert entry["train_supply"] == pytest.approx(hand + 50e-9 * ratio, rel=1e-9)


def test_mrfs_units_by_hand(estimated):
    """Each of the 8 MRfs units sits at the current of one of the 28 replica units, IBIAS/8 over 28."""
    design, _, values = estimated
    table = sizing.Table(TABLES)
    for point in (("tt", 27), ("ff", -20)):
        entry = by_point(values)[point]
        unit = 17.5e-9 / 8 / 28 * sizing.law(design, point[1])
        row = table.at(point, "mrfs", unit)
        assert entry["mrfs"]["id_a"] == pytest.approx(unit, rel=1e-9)
        assert entry["mrfs"]["vgs_v"] == pytest.approx(row["vgs_v"], rel=1e-9)
        assert entry["mrfs"]["conductance"] == pytest.approx(8 * row["g0_s"], rel=1e-9)
        assert entry["tau_cr"] == pytest.approx(entry["cfs"] / (8 * row["g0_s"]), rel=1e-9)
        assert entry["cfs"] - entry["cfs_mim"] - 8 * entry["finger"]["cgd_f"] == pytest.approx(8 * row["cds0_f"],
                                                                                               rel=1e-9)


def test_mrfs_capacitance_against_the_excursion_by_hand(estimated):
    """The capacitance that MRfs adds across Cfs is zero at rest, follows the table at each excursion, holds its
    value at rest when OUT falls under the shaper input and its last value beyond the last excursion."""
    _, _, values = estimated
    entry = by_point(values)[("tt", 27)]
    table = sizing.Table(TABLES)
    voltages, moved = table.moved(("tt", 27), "mrfs", entry["mrfs"]["id_a"])
    feedback = sizing.Feedback(table, [("tt", 27)], [entry["mrfs"]], [0, 0, 0, 0])
    out = np.array([0.0, voltages[3], -0.05, 1.0])
    added = feedback.across(out + 0.01, np.full(4, 0.01))
    assert added[0] == pytest.approx(0.0, abs=1e-24)
    assert added[1] == pytest.approx(8 * (moved[3] - moved[0]), rel=1e-9)
    assert added[2] == pytest.approx(0.0, abs=1e-24)
    assert added[3] == pytest.approx(8 * (moved[-1] - moved[0]), rel=1e-9)
    assert moved[0] == pytest.approx(table.at(("tt", 27), "mrfs", entry["mrfs"]["id_a"])["cds0_f"], rel=1e-9)


def test_preamplifier_gm_against_a_second_simulation(tmp_path, estimated):
    """gm of the preamplifier input from a finite difference of a diode's copy, at the law's current."""
    design, _, values = estimated
    corners, _ = characterise.read_limits(sizing.ROOT / sizing.LIMITS)
    corner = next(corner for corner in corners if corner["name"] == "tt")
    model = characterise.MODELS["nfet"]
    body = ["I1 0 g dc 1e-7", f"X1 g g 0 0 {model} w=2 l=1 nf=1",
            "Eg gx 0 g 0 1", "Ed dx 0 g 0 1", "Vstep gx g2 dc 0", "Vsense dx d2 0",
            f"X2 d2 g2 0 0 {model} w=2 l=1 nf=1"]
    control = []
    for temp in (-20, 85):
        current = 320e-9 * (temp + 273.15) / 300.15
        control += [f"option temp={temp}", f"alter I1 dc = {current!r}", "dc Vstep -1e-3 1e-3 1e-3",
                    "let q = (vecmax(i(Vsense)) - vecmin(i(Vsense))) / 2e-3", f'echo "@hand {temp} $&q"',
                    "destroy all"]
    deck = "\n".join(["* preamplifier gm"] + characterise.header(corner, characterise.models_folder()) + body
                     + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])
    (tmp_path / "gm.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "gm.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    hand = {float(key): float(value) for key, value in
            (line.split()[1:] for line in run.stdout.splitlines() if line.startswith("@hand "))}
    assert set(hand) == {-20.0, 85.0}
    # the table's own gm reads 0.5 % under the finite difference, and its interpolation between 1-2-5 steps
    # adds about 1 %
    for temp in (-20, 85):
        assert by_point(values)[("tt", temp)]["preamp"]["gm_s"] == pytest.approx(hand[temp], rel=0.03), temp
    # a PTAT current holds gm near flat, where a constant one would lose about a third from -20 to 85 C
    assert hand[85] / hand[-20] == pytest.approx(1.0, abs=0.05)


def test_supply_just_past_its_limit_fails_that_point_only():
    rows, _ = sizing.load_limits(LIMITS)
    row = next(row for row in rows if row.name == "active_current")
    design = {"ibias": {"current": 20e-9, "ptat_share": 1.0}, "dout_driver_train": 50e-9, "out_replica_fingers": 2,
              "devices": {"preamp_input": {"current": 300e-9}, "shaper_finger": {"fingers": 8, "current": 40e-9}},
              "branches": {"preamp_input": "preamp_input", "shaper_input": "shaper_input", "out_replica": "out_replica",
                           "mrfs_replica": "mrfs_replica", "ibias_reference": "ibias", "tail": 50e-9,
                           "ith_input": "ith", "ith_copy_md1": "ith"}}
    points = [("tt", 85), ("ff", 85)]
    ratio = 358.15 / 300.15
    others = (300 + 320 + 80 + 20 + 50) * 1e-9 * ratio + 1e-9
    for over in (0, 1):
        values = []
        for index, point in enumerate(points):
            target = 1.5e-6 * (1 + 1e-6 if index == over else 1 - 1e-6)
            values.append({"point": point, "mrfs": {"replica": 1e-9}, "ith": (target - others) / 2})
        sizing.supply(design, values)
        status = sizing.each_point(row, sizing.figures_of(values, "active_current", 1e6))
        assert status[points[over]] == "miss"
        assert status[points[1 - over]] == "met"
        assert sizing.judge(row, sizing.figures_of(values, "active_current", 1e6)).point == points[over]


@pytest.mark.parametrize("first, second", [(1.40, 1.25), (1.25, 1.40)])
def test_worst_supply_point_in_both_orders(estimated, first, second):
    _, rows, _ = estimated
    row = next(row for row in rows if row.name == "active_current")
    verdict = judge(row, {A: first, B: second}, goal=0.1)
    assert verdict.point == (A if first > second else B)
    assert verdict.value == max(first, second)
    assert verdict.status == "met, short of the margin goal"


def test_mean_train_current_and_its_shift_by_hand(estimated):
    _, _, values = estimated
    entry = by_point(values)[("tt", 27)]
    mean = 1000 * 1.602176634e-19 * 1e6
    assert entry["train_current"] == pytest.approx(160.2e-12, rel=1e-3)
    carried = 100e-15 + 6e-12
    assert entry["train_shift"] == pytest.approx(0.0258649 * math.log(1 + mean / carried), rel=1e-3)


@pytest.mark.parametrize("electrons, gain, peaking", [(1, 0.01, 0.01), pytest.param(100, 0.03, 0.05, marks=pytest.mark.xfail(
    strict=True, reason="listed miss: the capacitance that MRfs adds across Cfs falls by about 40 % at the "
                        "15 mV peak of a 100 e- pulse, so the integration gives about 6 % more than the linear network"))])
def test_small_pulse_integration_agrees_with_the_linear_network(estimated, electrons, gain, peaking):
    _, _, values = estimated
    entry = by_point(values)[("tt", 27)]
    feedback = sizing.Feedback(sizing.Table(TABLES), [("tt", 27)], [entry["mrfs"]])
    times, trace = chain.pulse(sizing.lane_network([entry]), feedback, [electrons], sizing.LONG_END, sizing.STEP,
                               feedback.across)
    height, when = chain.peak(times, trace)
    assert height[0] / electrons == pytest.approx(entry["linear_gain"], rel=gain)
    assert when[0] == pytest.approx(entry["linear_peaking"], rel=peaking)


def test_lcapy_agrees_with_the_network(estimated):
    _, _, values = estimated
    entry = by_point(values)[("tt", 27)]
    assert entry["lcapy_gain"] == pytest.approx(entry["linear_gain"], rel=1e-3)
    assert entry["lcapy_peaking"] == pytest.approx(entry["linear_peaking"], rel=1e-3)


class Followers:
    """A weak-inversion follower, Vsg = n Ut ln(I / I0) at the point's temperature, with gmb = 0.3 gm, so its
    gain is 1/1.3 at every current."""
    slope, scale = 1.5, 1e-12

    def row(self, point, current):
        ut = chain.thermal_voltage(point[1])
        gm = current / (self.slope * ut)
        return {"id_a": current, "vgs_v": self.slope * ut * math.log(current / self.scale), "gm_s": gm,
                "gmb_s": 0.3 * gm, "gds_s": 0.0}

    def curve(self, point, name):
        return [self.row(point, current) for current in np.geomspace(1e-9, 1e-5, 400)]

    def at(self, point, name, current):
        return self.row(point, current)

    def avt(self, device):
        return 0.01


def follower_design():
    return {"threshold_e": 570, "follower_current": 20e-9, "ibias": {"current": 20e-9, "ptat_share": 1.0},
            "devices": {"follower": {"w": 2, "l": 4}, "comparator": {"device": "nfet", "w": 4, "l": 2}}}


def calibrate(points, gains, encs):
    """The threshold step on linear peaks, peak = charge x gain, with one gain per corner."""
    design = follower_design()
    values = [{"point": point, "enc": enc} for point, enc in zip(points, encs)]
    peaks = {charge: np.array([charge * gains[corner] for corner, _ in points]) for charge in sizing.CHARGES}
    sizing.threshold(design, Followers(), points, values, peaks)
    return design, values


@pytest.mark.parametrize("gains", [{"tt": 150e-6, "ff": 120e-6}, {"tt": 120e-6, "ff": 150e-6}])
def test_threshold_current_by_hand(gains):
    """ITH of each corner at 27 C is I0 (exp(g q gain / n Ut) - 1), held at 85 C, where the threshold follows."""
    points = [("tt", 27), ("tt", 85), ("ff", 27), ("ff", 85)]
    design, values = calibrate(points, gains, [20.0] * 4)
    follower_gain, n = 1 / 1.3, Followers.slope
    cool, warm = chain.thermal_voltage(27), chain.thermal_voltage(85)
    base = 20e-9 * 358.15 / 300.15
    for corner, gain in gains.items():
        ith = 20e-9 * (math.exp(follower_gain * 570 * gain / (n * cool)) - 1)
        assert design["_ith"][corner] == pytest.approx(ith, rel=1e-3)
        at_27, at_85 = (values[points.index((corner, temp))] for temp in (27, 85))
        assert at_27["threshold_e"] == pytest.approx(570, rel=1e-3)
        assert at_27["ith"] == at_85["ith"] == design["_ith"][corner]
        trip = n * warm * math.log((base + ith) / base) / follower_gain
        assert at_85["threshold_e"] == pytest.approx(trip / gain, rel=1e-3)
    sigma = 0.01 / math.sqrt(8)
    for entry in values:
        gain = gains[entry["point"][0]]
        hand = math.sqrt(2 * follower_gain ** 2 * sigma ** 2 + 2 * sigma ** 2) / follower_gain / gain
        assert entry["threshold_sigma"] == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("encs", [(20.0, 40.0), (40.0, 20.0)])
def test_worst_threshold_point_in_both_orders(encs):
    points = [("tt", 27), ("ff", 27)]
    _, values = calibrate(points, {"tt": 150e-6, "ff": 150e-6}, encs)
    row = Row("threshold_floor (design)", "floor", "e-", low=0)
    verdict = judge(row, sizing.figures_of(values, "threshold_floor"))
    assert verdict.point == points[encs.index(40.0)]
    sigma = values[0]["threshold_sigma"]
    assert verdict.value == pytest.approx(570 - 5 * 40.0 - 3 * sigma, rel=1e-3)
    assert judge(Row("floor", "floor", "e-", low=verdict.value + 1e-6), sizing.figures_of(values, "threshold_floor")
                 ).status == "miss"


def test_calibration_needs_a_point_at_27_c():
    with pytest.raises(DesignError, match="no point at ff, 27 C to calibrate ITH on"):
        calibrate([("tt", 27), ("ff", 85)], {"tt": 150e-6, "ff": 150e-6}, [20.0, 20.0])


def test_drift_and_the_raised_threshold_are_printed(estimated):
    design, rows, values = estimated
    text = sizing.report(design, rows, values)
    entry = by_point(values)
    drift = (entry[("tt", 85)]["threshold_e"] - entry[("tt", -20)]["threshold_e"]) / 105
    assert f"Threshold drift at tt from -20 to 85 C: {drift:+.2f} e-/K" in text
    assert "1000 e- peak at ss, 85 C" in text and "with a 55 mV rise" in text
    for corner in ("tt", "ss", "ff"):
        assert entry[(corner, 27)]["threshold_e"] == pytest.approx(design["threshold_e"], rel=1e-3)
        assert entry[(corner, -20)]["ith"] == entry[(corner, 85)]["ith"] == design["_ith"][corner]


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
    (lambda design: design["branches"].update(load_bias="ibias"), "must count ibias once"),
    (lambda design: design.update(mrfs_bias="ptat"), "mrfs_bias: the MRfs replica is divided from IBIAS"),
    (lambda design: design.update(mrfs_replica_w=0.42), "mrfs_replica_w: the replica is mrfs_replica.fingers units"),
    (lambda design: design.pop("mrfs_replica"), "missing key mrfs_replica"),
    (lambda design: design["mrfs_replica"].update(fingers=0), "mrfs_replica.fingers: 0 is not a whole number"),
    (lambda design: design["mrfs_replica"].update(ibias_share=0), "mrfs_replica.ibias_share: 0 is not a share"),
    (lambda design: design["mrfs_replica"].update(ibias_share=1.5), "mrfs_replica.ibias_share: 1.5 is not a share"),
    (lambda design: design["mrfs_replica"].update(width=0.42), "mrfs_replica: unknown key width"),
    (lambda design: design["devices"]["mrfs"].pop("fingers"), "devices.mrfs.fingers: None is not a whole number"),
    (lambda design: design.pop("out_replica_fingers"), "out_replica_fingers: None is not a whole number"),
    (lambda design: design.pop("ibias"), "missing key ibias"),
    (lambda design: design.update(ibias="ptat"), "ibias is not a mapping"),
    (lambda design: design["ibias"].pop("ptat_share"), r"ibias.ptat_share: None is not a share"),
    (lambda design: design["ibias"].update(ptat_share=1.01), r"ibias.ptat_share: 1.01 is not a share"),
    (lambda design: design["ibias"].update(ptat_share=-0.01), r"ibias.ptat_share: -0.01 is not a share"),
    (lambda design: design["ibias"].update(ptat_share="half"), r"ibias.ptat_share: 'half' is not a share"),
    (lambda design: design["ibias"].update(current=0), r"ibias.current: 0 is not a positive number"),
    (lambda design: design["ibias"].update(law="ptat"), "ibias: unknown key law"),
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


def test_limits_without_the_supply_row_fail(estimated):
    design, rows, values = estimated
    with pytest.raises(DesignError, match="the limits have no row active_current"):
        sizing.report(design, [row for row in rows if row.name != "active_current"], values)


def test_mismatch_rows_are_named_as_judged_over_the_samples(estimated):
    design, rows, values = estimated
    named = {verdict.row.name: verdict for verdict in sizing.verdicts(design, rows, values)
             if verdict.row.name in sizing.SAMPLED}
    assert sorted(named) == ["baseline_return_mismatch", "gain_mismatch", "peaking_time_mismatch",
                             "threshold_peak_spread"]
    for verdict in named.values():
        assert verdict.value is None
        assert verdict.reason == "judged only over the match deck's 40 mismatch samples"
    assert "| gain_mismatch | match.gain_uv_per_e | not estimated |" in sizing.report(design, rows, values)


def test_binding_row_without_an_estimate_is_refused(estimated):
    design, rows, values = estimated
    unknown = Row("settling_mismatch", "match.settle_us", "us", high=1)
    with pytest.raises(DesignError, match="settling_mismatch: the sizing script has no estimate for this row"):
        sizing.verdicts(design, rows + [unknown], values)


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
