import math
import re

import pytest

from rinprim.channel import sizing
from study.matching import sensitivity, sets, variant
from study.matching.variant import VariantError


# EDITS OF THE SCHEMATIC
NETLIST = """* test netlist
XMa d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=3 m=3
XMb d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.151 pd=1.56 nf=1 mult=1 m=1
XCc d s sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
"""


def test_copies_move_mult_and_m_together():
    text = variant.set_fields(NETLIST, "XMa", copies=5, l=8)
    assert "XMa d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 mult=5 m=5" in text


def test_mult_alone_leaves_m():
    text = variant.apply(NETLIST, sets.unmatched("XMb"))
    assert "ad=0.151 pd=1.56 nf=1 mult=10000 m=1" in text


@pytest.mark.parametrize("edit", [("set", "XMz", {"w": 1}), ("replace", "XMz", ["x"]), ("grow", "XMa", {})])
def test_unknown_instance_or_edit_fails(edit):
    with pytest.raises(VariantError):
        variant.apply(NETLIST, [edit])


def test_stack_has_the_ratio_of_its_stacks_over_its_length():
    lines = sets.stack("XMs", "top", "g", "VSS", "VSS", "nfet", 1, 4, 4, 2)
    assert lines == [
        "XMs top g xms_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=4 m=4",
        "XMs2 xms_1 g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=4 m=4",
    ]


def test_expanded_netlist_lists_every_finger():
    text = variant.expand(NETLIST)
    assert re.findall(r"^XMa_\d ", text, re.M) == ["XMa_1 ", "XMa_2 ", "XMa_3 "]
    assert "XMb d g s b" in text and " m=3" not in text and " mult=3" not in text
    assert "XCc d s sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1" in text


@pytest.mark.parametrize("line", ["XMa d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 mult=2 m=3",
                                  "XMa d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 mult=2.5 m=2.5",
                                  "XMa d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4"])
def test_unexpandable_line_fails(line):
    with pytest.raises(VariantError):
        variant.expand(line)


# READING THE RUNS
def test_logs_are_read_by_run(tmp_path):
    run = tmp_path / "match" / "tt_sample_2"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Note: a line\npeaking_ns = 141.5\npeak4               =  1.2e+00 at=  1.0e-05\n")
    assert variant.logged(tmp_path) == {"tt_sample_2": {"peaking_ns": 141.5, "peak4": 1.2}}


def test_no_runs_fail(tmp_path):
    with pytest.raises(VariantError, match="no runs"):
        variant.logged(tmp_path)


def test_run_without_a_figure_fails():
    with pytest.raises(VariantError, match="tt_sample_3 printed no return_pct"):
        variant.complete({"tt_sample_3": {"peaking_ns": 1.0}}, ("peaking_ns", "return_pct"))


# FIGURES OF THE SAMPLES
def sample(peaking, gain, back, threshold):
    return dict(zip(variant.FIGURES, (peaking, gain, back, threshold)))


@pytest.mark.parametrize("order", [1, -1])
def test_summary_by_hand(order):
    values = [sample(140, 150, 1.5, 100), sample(150, 130, 2.5, 90), sample(130, 140, 0.5, 110)][::order]
    figures = variant.summary(values)
    assert figures["gain_sigma_pct"] == pytest.approx(100 * 10 / 140)
    assert figures["gain_least"] == 130
    assert figures["peaking_sigma_ns"] == pytest.approx(10)
    assert figures["peaking_range"] == (130, 150)
    assert figures["return_worst"] == 2.5
    assert figures["return_over"] == 1
    assert figures["threshold_spread"] == pytest.approx(0.1)


def test_return_just_past_the_limit_is_counted():
    values = [sample(140, 150, 2.0, 100), sample(140, 150, 2.0001, 100)]
    assert variant.summary(values)["return_over"] == 1


def test_one_sample_has_no_spread():
    with pytest.raises(VariantError):
        variant.summary([sample(140, 150, 1.0, 100)])


@pytest.mark.parametrize("above, below, expected", [(0.004, -0.001, 2.0), (0.001, -0.004, -2.0)])
def test_signed_return_takes_the_larger_excursion(above, below, expected):
    values = {"base4": 0.9, "peak4": 1.1, "above4": 0.9 + above, "below4": 0.9 + below}
    assert variant.signed_return(values) == pytest.approx(expected)


def test_slope_of_the_pole_zero_ratio_by_hand():
    # one copy of ten is 10 % of the ratio, so 3 % of return over two copies is 0.15 %/%
    assert variant.slope({9: -1.5, 10: 0.0, 11: 1.5}, 10) == pytest.approx(0.15)
    assert variant.slope({9: 1.5, 10: 0.0, 11: -1.5}, 10) == pytest.approx(-0.15)


# DEVICE SENSITIVITY
def test_offsets_step_one_gate_each():
    text, devices = sensitivity.offsets(NETLIST)
    assert devices == [("XMa", "nfet", 1.0, 4.0, 3.0), ("XMb", "pfet", 0.42, 2.0, 1.0)]
    assert "XMa d xma_gate s b sky130_fd_pr__nfet_g5v0d10v5" in text
    assert "VMa_offset xma_gate g {step*(sel==1)}" in text
    assert "VMb_offset xmb_gate g {step*(sel==2)}" in text


@pytest.mark.parametrize("swap", [False, True])
def test_shares_and_their_sum_by_hand(swap):
    devices = [("XMa", "nfet", 1.0, 4.0, 4.0), ("XMb", "pfet", 0.42, 2.0, 1.0)]
    base = {"peaking_ns": 140.0, "gain_uv_per_e": 150.0, "signed_return_pct": -1.0, "threshold_peak_mv": 100.0}
    stepped_a = dict(base, peaking_ns=141.0, gain_uv_per_e=151.5)
    stepped_b = dict(base, peaking_ns=138.0, gain_uv_per_e=147.0)
    by_index = {0: base, 1: stepped_a, 2: stepped_b}
    if swap:
        devices = devices[::-1]
        by_index = {0: base, 1: stepped_b, 2: stepped_a}
    text = sensitivity.table(devices, by_index)
    sigma_a, sigma_b = 8.2e-3 / math.sqrt(16), 12e-3 / math.sqrt(0.84)
    peaking_a, peaking_b = 1.0 / 5e-3 * sigma_a, -2.0 / 5e-3 * sigma_b
    rows = [line for line in text.splitlines() if line.startswith("| XM")]
    assert rows[0].startswith("| XMb ")
    assert f"{peaking_b:+.2f} ns" in rows[0] and f"{peaking_a:+.2f} ns" in rows[1]
    assert f"| {math.hypot(peaking_a, peaking_b):.2f} ns |" in text


# RETURN AGAINST THE FORMULA OF THE MATCHING NOTE
# A ratio error d leaves d Cpz n Ut / t through MRfs at t = 1.5 us, whose resistance is Ut
# over its reverse current (forward current less the Mpz current it carries), so OUT moves
# by d Cpz n Ut R / t. n is the slope factor of the Mf device at its lowest tabled current.
@pytest.fixture(scope="module")
def measured():
    copies = int(re.search(r"^XMpz .* m=(\d+)$", variant.SCHEMATIC.read_text(), re.M).group(1))
    returns, slope = variant.sensitivity_k("test_k", "committed", [], copies)
    pulse = variant.complete(variant.sim(variant.write("test_k_pulse", []), "pulse", "tt"),
                             ("op_mrfs_replica_na", "op_mrfs_pa", "base4", "peak4"))["tt_temp_27"]
    return slope, pulse


def test_return_slope_against_the_formula(measured):
    slope, pulse = measured
    text = variant.SCHEMATIC.read_text()
    units = int(re.search(r"^XMrfs .* m=(\d+)$", text, re.M).group(1))
    replica = int(re.search(r"^XMrfsrep .* m=(\d+)$", text, re.M).group(1))
    table = sizing.Table(sizing.ROOT / sizing.TABLES)
    cpz = table.capacitor(("tt", 27), "cpz")
    rows = sorted(table.curve(("tt", 27), "feedback"), key=lambda row: row["id_a"])
    thermal = 1.380649e-23 * 300.15 / 1.602177e-19
    slope_factor = rows[0]["id_a"] / (thermal * rows[0]["gm_s"])
    forward = pulse["op_mrfs_replica_na"] * 1e-9 * units / replica
    resistance = thermal / (forward - pulse["op_mrfs_pa"] * 1e-12)
    step = 0.01 * cpz * slope_factor * thermal * resistance / 1.5e-6
    formula = 100 * step / (pulse["peak4"] - pulse["base4"])
    assert slope == pytest.approx(formula, rel=0.25)
