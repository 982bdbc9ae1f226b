import klayout.db as db
import pytest

from rinprim.cells import capacitors, params, tech
from rinprim.cells.build import draw
from rinprim.cells.netlist import subckt

MIM = """\
- cell: plate
  kind: mim
  w: 1
  l: 1
"""

MOM = """\
- cell: fingers
  kind: mom
  layers: [met1, met2]
  fingers: 8
  finger_w: 0.14
  finger_s: 0.14
  length: 5
"""


def load(tmp_path, text):
    path = tmp_path / "capacitors.yaml"
    path.write_text(text)
    return params.load(path)


def problem(tmp_path, text):
    with pytest.raises(params.ParamError) as caught:
        load(tmp_path, text)
    return str(caught.value)


def regions(tmp_path, values):
    cell = draw({"cell": "dut", "family": "capacitors", **values})
    path = tmp_path / "dut.gds"
    cell.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(number, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))

    return cell, region


# HAND COMPARISONS
# The sidewall coefficients below were read from the extract section of the
# kit's sky130A.tech (defaultsidewall allm1 metal1 44 0.25 and allm2 metal2 50
# 0.3). Eight fingers face each other seven times over 5 - 0.14 um, and eight
# tips face the other bus, 35.14 um of facing edge on each layer.
def test_mom_value_against_a_hand_calculation(tmp_path):
    values = load(tmp_path, MOM)[0]
    hand = (44 * 35.14 / (0.14 + 0.25) + 50 * 35.14 / (0.14 + 0.3)) / 1000
    stated = capacitors.mom_value(values, capacitors.sidewall_coefficients(capacitors.magic_tech()))
    assert hand == pytest.approx(7.9577, abs=1e-4)
    assert stated == pytest.approx(hand, rel=1e-3)


# The kit's nominal MIM parameters (parameters_cap_nom.spice) give 2 fF/um2 of
# area and a 0.15 um edge bias, so a 1.075 um square top plate has 2.311 fF of
# area, 0.645 fF along its perimeter and 0.045 fF at its corners.
def test_mim_value_against_the_kit_coefficients():
    area, bias = capacitors.mim_coefficients(capacitors.mim_parameters())
    assert (area, bias) == pytest.approx((2e-15, 0.15))
    hand = 2 * 1.075 * 1.075 + 2 * 0.15 * (1.075 + 1.075) + 2 * 0.15 ** 2
    assert capacitors.mim_value(1.075, 1.075, area, bias) == pytest.approx(hand, rel=1e-6)
    assert hand == pytest.approx(3.0013, abs=1e-4)


# KIT FILES
def test_missing_sidewall_statement_fails():
    text = capacitors.magic_tech().replace("defaultsidewall    allm2", "# allm2")
    with pytest.raises(tech.KitError, match="met2"):
        capacitors.sidewall_coefficients(text)


def test_technology_without_extract_section_fails():
    with pytest.raises(tech.KitError, match="no extract section"):
        capacitors.sidewall_coefficients("tech\nend\n")


def test_garbled_mim_parameters_fail():
    text = capacitors.mim_parameters().replace("sw_cap_mim_dw = {", "sw_cap_mim_dw = {x")
    with pytest.raises(tech.KitError, match="sw_cap_mim_dw"):
        capacitors.mim_coefficients(text)


# MIM DRAWING
def test_smallest_mim_encloses_its_cuts(tmp_path):
    cell, region = regions(tmp_path, {"kind": "mim", "w": 1000, "l": 1000})
    plate, cuts, bottom = region(89, 44), region(70, 44), region(70, 20)
    assert cuts.count() == 4 and (cuts - plate).is_empty()
    assert (cuts.sized(tech.rule("capm.4")) - plate).is_empty()
    assert (plate.sized(tech.rule("capm.3")) - bottom).is_empty()
    assert cell.port_names() == ["TOP", "BOT"]
    assert "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1" in subckt(cell)


# MOM DRAWING
def test_mom_fingers_on_every_layer(tmp_path):
    values = {key: value for key, value in load(tmp_path, MOM)[0].items() if key not in ("cell", "family")}
    cell, region = regions(tmp_path, values)
    for number, layer in ((68, "met1"), (69, "met2")):
        assert region(number, 20).merged().count() == 2
        fingers = [box for box in cell.boxes[layer] if (box.width, box.height) == (140, 5000)]
        assert len(fingers) == 8
    assert region(68, 44).count() > 0 and region(69, 44).is_empty()
    text = subckt(cell)
    assert ".subckt dut A B\n.ends" in text and "expected 7.9577 fF" in text


# PARAMETERS
def test_mim_width_at_and_below_the_rule(tmp_path):
    assert load(tmp_path, MIM)[0]["w"] == 1000
    assert "(capm.1)" in problem(tmp_path, MIM.replace("w: 1\n", "w: 0.995\n"))
    assert load(tmp_path, MIM.replace("l: 1\n", "l: 20\n"))[0]["l"] == 20000
    assert "(capm.6)" in problem(tmp_path, MIM.replace("l: 1\n", "l: 20.005\n"))


def test_mom_finger_rules_follow_the_widest_layer(tmp_path):
    three = MOM.replace("[met1, met2]", "[met1, met2, met3]").replace("0.14", "0.3")
    assert load(tmp_path, three)[0]["layers"] == ("met1", "met2", "met3")
    assert "(met3.1)" in problem(tmp_path, three.replace("finger_w: 0.3", "finger_w: 0.295"))
    assert "(met3.2)" in problem(tmp_path, three.replace("finger_s: 0.3", "finger_s: 0.295"))
    assert "(met1.2)" in problem(tmp_path, MOM.replace("finger_s: 0.14", "finger_s: 0.135"))


@pytest.mark.parametrize("change, words", [
    (("[met1, met2]", "[met1, met3]"), "not adjacent metals"),
    (("[met1, met2]", "[met2, met1]"), "not adjacent metals"),
    (("[met1, met2]", "[met4]"), "not one of"),
    (("length: 5", "length: 0.995"), "below 1 um"),
    (("  fingers: 8\n", ""), "key fingers: missing"),
    (("length: 5", "length: 5\n  w: 1"), "key w: not a key of a MOM"),
    (("fingers: 8", "fingers: 1"), "below 2"),
])
def test_bad_mom_sets(tmp_path, change, words):
    assert words in problem(tmp_path, MOM.replace(*change))


def test_mim_with_a_finger_key(tmp_path):
    assert "key fingers: not a key of a MIM" in problem(tmp_path, MIM + "  fingers: 4\n")
    assert "key l: missing" in problem(tmp_path, MIM.replace("  l: 1\n", ""))
