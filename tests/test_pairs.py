from fractions import Fraction

import pytest

from rinprim.cells.build import draw
from rinprim.cells.cell import DrawError
from rinprim.cells.netlist import subckt
from rinprim.cells.pairs import (DUMMY, Member, column_nets, common_centroid, interdigitated, mirror_fingers,
                                 mirror_row, smallest_reference)

PAIR = {"A": Member("MA", "DA", "GA", 2), "B": Member("MB", "DB", "GB", 2)}


def mean_slots(rows):
    """Mean slot and mean row of every letter, from the pattern alone."""
    places = {}
    for row, slots in enumerate(rows):
        for slot, letter in enumerate(slots):
            places.setdefault(letter, []).append((slot, row))
    return {letter: (Fraction(sum(s for s, _ in found), len(found)), Fraction(sum(r for _, r in found), len(found)))
            for letter, found in places.items()}


# PATTERNS
def test_pair_patterns():
    assert interdigitated(2) == ["ABBA"]
    assert interdigitated(4) == ["ABBAABBA"]
    assert common_centroid(2) == ["AB", "BA"]
    assert common_centroid(4) == ["ABBA", "BAAB"]
    assert common_centroid(6) == ["ABBAAB", "BAABBA"]


@pytest.mark.parametrize("pattern", [interdigitated, common_centroid])
@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
def test_pair_patterns_share_one_centroid(pattern, fingers):
    rows = pattern(fingers)
    places = mean_slots(rows)
    assert places["A"] == places["B"]
    assert sum(row.count("A") for row in rows) == fingers
    for row in rows:
        column_nets(row, PAIR)


@pytest.mark.parametrize("ratios, row", [
    ((1,), "ABBA"),
    ((2,), "BBAABB"),
    ((4,), "BBBBAABBBB"),
    ((1, 2), "ACCBBCCA"),
])
def test_mirror_rows(ratios, row):
    counts = {"A": 2, **{"BCD"[index]: 2 * ratio for index, ratio in enumerate(ratios)}}
    assert mirror_row(counts) == row
    assert row == row[::-1]
    assert {letter: row.count(letter) for letter in counts} == counts
    assert len(set(mean_slots([row]).values())) == 1


def orientations(rows, members):
    """Fingers of each device with their drain on the left and on the right."""
    found = {}
    for row in rows:
        nets = column_nets(row, members)
        for slot, letter in enumerate(row):
            left = nets[slot] == members[letter].drain
            found.setdefault(letter, [0, 0])[0 if left else 1] += 1
    return found


# Each device must see the current flow both ways equally often, so that an
# asymmetry between source and drain sides cancels within the device.
@pytest.mark.parametrize("rows", [interdigitated(2), interdigitated(6), common_centroid(2), common_centroid(6),
                                  common_centroid(8)])
def test_pairs_flow_both_ways(rows):
    assert all(left == right for left, right in orientations(rows, PAIR).values())


@pytest.mark.parametrize("counts", [{"A": 2, "B": 2}, {"A": 2, "B": 8}, {"A": 2, "B": 2, "C": 4}])
def test_mirrors_flow_both_ways(counts):
    members = {letter: Member(letter, f"D{letter}", "REF", count) for letter, count in counts.items()}
    assert all(left == right for left, right in orientations([mirror_row(counts)], members).values())


def drain_columns(rows):
    """Drain columns of each device, the row ends with their dummies included."""
    found = {}
    for row in rows:
        for net in column_nets(row, PAIR):
            found[net] = found.get(net, 0) + 1
    return found.get("DA", 0), found.get("DB", 0)


# A single ABBA row ends in drain columns of A, so A has one column more,
# and the outer columns of both dummies as well. Two rows of exchanged
# devices balance them.
@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
def test_drain_columns(fingers):
    da, db = drain_columns([DUMMY + row + DUMMY for row in common_centroid(fingers)])
    assert da == db
    da, db = drain_columns([DUMMY + row + DUMMY for row in interdigitated(fingers)])
    assert (da, db) == (fingers // 2 + 3, fingers // 2)


# A reference of several units is spread along the row, not gathered at its
# ends or middle, so that it sees the outputs' mean source drop.
@pytest.mark.parametrize("counts", [{"A": 8, "B": 32}, {"A": 8, "B": 128}, {"A": 4, "B": 4, "C": 8}])
def test_mirror_units_are_spread(counts):
    row = mirror_row(counts)
    half = len(row) // 2
    for letter in counts:
        places = [slot for slot in range(half) if row[slot] == letter]
        assert abs(Fraction(sum(places), len(places)) - Fraction(half - 1, 2)) <= 1


# A set with no symmetric row is refused with the fewest fingers of the same
# ratios that have one, and that set draws.
@pytest.mark.parametrize("counts, drawn", [
    ({"A": 2, "B": 2, "C": 2}, (4, 4, 4)),
    ({"A": 3, "B": 3, "C": 3}, (4, 4, 4)),
    ({"A": 10, "B": 4, "C": 1}, (20, 8, 2)),
    ({"A": 1}, (2,)),
    ({"A": 3, "B": 6}, (2, 4)),
])
def test_mirror_with_no_symmetric_row_is_refused(counts, drawn):
    sizes = ", ".join(map(str, counts.values()))
    named = ", ".join(map(str, drawn))
    with pytest.raises(DrawError, match=f"no symmetric row holds devices of {sizes} fingers; {named} fingers draw"):
        mirror_row(counts)
    row = mirror_row(dict(zip(counts, drawn)))
    assert row == row[::-1] and [row.count(letter) for letter in counts] == list(drawn)


# The row rule by hand. A device of one finger has no place in a symmetric
# row, so no reference of one finger draws. For 1:1, a reference of two gives
# three devices of one unit, of which only one may be odd, and moving one
# device to the ends leaves two. A reference of three leaves the reference
# with an odd finger count, which only the ends can take, and then it has one
# unit, with both outputs at three fingers. Four gives two units each, all
# even. The same holds for 1:1:2, where the fourth device is even throughout.
@pytest.mark.parametrize("ratios", [(1, 1), (1, 1, 2)])
def test_ratio_cases_take_the_smallest_reference_that_draws(ratios):
    assert smallest_reference(ratios) == 4
    assert mirror_fingers({"ratios": ratios, "reference": None}) == (4, tuple(4 * ratio for ratio in ratios))
    for reference in (1, 2, 3):
        with pytest.raises(DrawError, match="no symmetric row"):
            mirror_row({"A": reference, **{f"OUT{index}": ratio * reference for index, ratio in enumerate(ratios)}})


# The sweep's mirrors that give no reference keep the two fingers that they
# were drawn with before the reference was chosen.
@pytest.mark.parametrize("ratios", [(1,), (2,), (4,), (1, 2), (32,)])
def test_swept_ratios_keep_a_reference_of_two(ratios):
    assert smallest_reference(ratios) == 2


def test_given_forms_are_kept():
    assert mirror_fingers({"ratios": (1, 3), "reference": 6}) == (6, (6, 18))
    assert mirror_fingers({"ratios": None, "reference": 10, "outputs": (4, 1)}) == (10, (4, 1))


# COLUMN NETS
def test_column_nets():
    assert column_nets("dABBAd", PAIR) == ["DA", "DA", "S", "DB", "S", "DA", "DA"]
    assert column_nets("dAAd", PAIR) == ["S", "S", "DA", "S", "S"]


@pytest.mark.parametrize("slots, message", [("ABAB", "share a drain column"), ("dd", "no conducting finger")])
def test_impossible_rows_are_refused(slots, message):
    with pytest.raises(DrawError, match=message):
        column_nets(slots, PAIR)


# DRAWN CELLS
def pair(**values):
    values = {"cell": "dut", "family": "pairs", "device": "nfet", "pattern": "common_centroid",
              "w": 1000, "l": 500, "fingers": 2, **values}
    return draw(values)


def mirror(**values):
    values = {"cell": "dut", "family": "mirrors", "device": "nfet", "w": 1000, "l": 1000, "reference": 2,
              "ratios": (1, 2), **values}
    return draw(values)


# A row of two fingers, one of each device, still has a column between two
# conducting gates, so it gets a cut column beside each gate under 1 um.
@pytest.mark.parametrize("l, strips", [(500, 2), (995, 2), (1000, 1)])
def test_one_cut_rule_for_the_whole_row(l, strips):
    cell = pair(l=l)
    diffs = cell.boxes["diff"]
    assert len(diffs) == 2
    for diff in diffs:
        xs = {cut.center[0] for cut in cell.boxes["licon1"] if diff.x0 < cut.x0 and cut.x1 < diff.x1
              and diff.y0 < cut.y0 and cut.y1 < diff.y1}
        assert len(xs) == 5 * strips      # four fingers with their dummies, five columns


def test_pair_netlist_lists_each_device_once():
    text = subckt(pair(device="pfet", fingers=4, l=1000))
    assert ".subckt dut DA DB GA GB S VDD" in text
    assert "XMA DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 mult=4 m=4" in text
    assert "XMB DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 mult=4 m=4" in text
    assert text.count("\nX") == 2


def test_outputs_smaller_than_the_reference():
    cell = mirror(reference=20, ratios=None, outputs=(8, 2))
    assert [(device.name, device.nf) for device in cell.devices] == [("MREF", 20), ("MOUT1", 8), ("MOUT2", 2)]
    text = subckt(cell)
    assert "XMOUT2 OUT2 REF S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 mult=2 m=2" in text


def test_outputs_with_no_symmetric_row_are_refused():
    with pytest.raises(DrawError, match="dut: no symmetric row holds devices of 10, 4, 1 fingers; 20, 8, 2"):
        mirror(reference=10, ratios=None, outputs=(4, 1))


def test_mirror_netlist_ties_the_reference_as_a_diode():
    text = subckt(mirror())
    assert ".subckt dut REF OUT1 OUT2 S VSS" in text
    assert "XMREF REF REF S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 mult=2 m=2" in text
    assert "XMOUT1 OUT1 REF S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 mult=2 m=2" in text
    assert "XMOUT2 OUT2 REF S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 mult=4 m=4" in text


def test_ports_on_metal():
    cell = pair()
    assert [(port.name, port.layer) for port in cell.ports] == [
        ("DA", "met2"), ("DB", "met2"), ("GA", "met2"), ("GB", "met2"), ("S", "met1"), ("VSS", "met1")]
