from fractions import Fraction

import klayout.db as db
import pytest

from gdsfiles import UNREADABLE, bare, garbled, problems_of
from gdsfiles import run as run_module
from rinprim.cells import tech
from rinprim.cells.build import draw as draw_cell
from rinprim.cells.cell import Box, Cell
from rinprim.checks.centroid import centroid, check_file, check_layout


SD_WIDTH = 460
GATE_LENGTH = 500
WIDTH = 1000
PITCH = SD_WIDTH + GATE_LENGTH
ISLAND = 2 * SD_WIDTH + GATE_LENGTH + 600  # pitch of one-finger diffusions in a line


def layer(name):
    return tech.kit().layer(name)


def draw(name, rows, implant="nsdm", moves=None, unlabelled=()):
    """Rows of fingers, each row an (x, y, tokens) with source/drain and gate nets alternating.

    Every net is carried on met1 stubs to a met2 track of its own, source and
    drain tracks above the rows and gate tracks below. Moves shift the poly of
    single gates in x, counted over all rows from the left.
    """
    cell = Cell(name)
    moves = moves or {}
    top = max(y for _, y, _ in rows) + WIDTH
    bottom = min(y for _, y, _ in rows)
    stubs, gate = [], 0

    # ROWS
    for x, y, tokens in rows:
        tokens = tokens.split()
        columns = (len(tokens) + 1) // 2
        diff = cell.add("diff", Box(x, y, x + columns * SD_WIDTH + (columns - 1) * GATE_LENGTH, y + WIDTH))
        cell.add(implant, diff.grow(125))
        for index, net in enumerate(tokens):
            left = x + index // 2 * PITCH
            if index % 2 == 0:
                stubs.append((net, True, left + SD_WIDTH // 2, y + WIDTH // 2))
                continue
            left += SD_WIDTH + moves.get(gate, 0)
            gate += 1
            cell.add("poly", Box(left, y - 600, left + GATE_LENGTH, y + WIDTH + 130))
            stubs.append((net, False, left + GATE_LENGTH // 2, y - 415))

    # STUBS AND TRACKS
    nets = sorted({net for net, *_ in stubs})
    tracks = {}
    for net, up, x, y in stubs:
        track = top + 600 * (nets.index(net) + 1) if up else bottom - 600 * (nets.index(net) + 2)
        cell.add("licon1", Box(x - 85, y - 85, x + 85, y + 85))
        cell.add("li1", Box(x - 85, y - 165, x + 85, y + 165))
        cell.add("mcon", Box(x - 85, y - 85, x + 85, y + 85))
        cell.add("met1", Box(x - 115, min(y, track) - 145, x + 115, max(y, track) + 145))
        cell.add("via", Box(x - 75, track - 75, x + 75, track + 75))
        tracks.setdefault((net, track), []).append(x)
    for (net, track), places in tracks.items():
        metal = cell.add("met2", Box(min(places) - 145, track - 145, max(places) + 145, track + 145))
        if net not in unlabelled:
            cell.port(net, "met2", metal)
    return cell


def line(*fingers, shifts=None):
    """One-finger rows in a line, each shifted by its (dx, dy) in nm."""
    shifts = shifts or {}
    return [(index * ISLAND + shifts.get(index, (0, 0))[0], shifts.get(index, (0, 0))[1], tokens)
            for index, tokens in enumerate(fingers)]


def relabel(cell, names):
    """Rename labels after drawing, so that one label can sit on two nets."""
    for label in cell.gds.labels:
        label.text = names.get(label.text, label.text)
    return cell


def lengthen(cell, island):
    """Make the gate of one finger of a line 10 nm longer, to the right."""
    gate = island * ISLAND + SD_WIDTH + GATE_LENGTH
    cell.add("poly", Box(gate, -600, gate + 10, WIDTH + 130))
    return cell


def write(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    return path


ABBA = [(0, 0, "DA GA S GB DB GB S GA DA")]
PAIR = ("DA GA S", "S GB DB", "DB GB S", "S GA DA")
MIRROR = ("REF REF S", "S REF OUT1", "OUT2 REF S", "S REF OUT2", "OUT1 REF S", "S REF REF")


# MATCHED PAIRS
@pytest.mark.parametrize("implant", ["nsdm", "psdm"])
def test_abba_pair_passes(tmp_path, implant):
    results = check_layout(write(draw("abba", ABBA, implant), tmp_path))
    assert [result.problems for result in results] == [[]]
    group, = results[0].groups
    assert group.net == "S" and group.polarity == implant[0]

    # Gates at x = 460, 1420, 2380 and 3340 nm, 500 nm long, from y = 0 to 1000 nm.
    assert group.devices["DA"].centroid == (2150, 500)
    assert group.devices["DB"].centroid == (2150, 500)
    assert group.devices["DA"].fingers == 2


@pytest.mark.parametrize("move, problem", [
    (10, None),
    (20, "off: off centroid: DA and DB on net S are 10.0 nm apart in x and 0.0 nm in y (limit 5 nm)"),
])
def test_limit_is_one_grid_step(tmp_path, move, problem):
    results = check_layout(write(draw("off", ABBA, moves={3: move}), tmp_path))
    assert results[0].worst[2:] == (move // 2, 0)
    assert results[0].problems == ([problem] if problem else [])


@pytest.mark.parametrize("shift, words", [((20, 0), "10.0 nm apart in x and 0.0 nm in y"),
                                          ((0, 20), "0.0 nm apart in x and 10.0 nm in y")])
def test_offset_axis(tmp_path, shift, words):
    problems = check_file(write(draw("axis", line(*PAIR, shifts={3: shift})), tmp_path))
    assert problems == [f"axis: off centroid: DA and DB on net S are {words} (limit 5 nm)"]


@pytest.mark.parametrize("out1, out2, worst", [
    (40, 80, "OUT2 and REF on net S are 40.0 nm"),
    (80, 40, "OUT1 and REF on net S are 40.0 nm"),
    (-40, 80, "OUT1 and OUT2 on net S are 60.0 nm"),
])
def test_worst_device_of_mirror(tmp_path, out1, out2, worst):
    cell = draw("mirror", line(*MIRROR, shifts={4: (out1, 0), 3: (out2, 0)}))
    problems = check_file(write(cell, tmp_path))
    assert len(problems) == 1 and f"off centroid: {worst} apart in x" in problems[0]


def test_unlabelled_net_named_by_place(tmp_path):
    result, = check_layout(write(draw("unnamed", ABBA, unlabelled=("DA",)), tmp_path))
    assert result.problems == []
    assert sorted(result.groups[0].devices) == ["DB", "net at (0, 0) um"]


def test_centroid_is_exact():
    triangle = db.Polygon([db.Point(0, 0), db.Point(1, 0), db.Point(0, 1)])
    corner = db.Polygon([db.Point(*point) for point in ((0, 0), (30, 0), (30, 10), (10, 10), (10, 30), (0, 30))])
    assert centroid([triangle]) == (Fraction(1, 3), Fraction(1, 3))
    assert centroid([corner]) == (11, 11)

    # (1/2 * 1/3 + 500 * 11) / (1/2 + 500) in both axes
    assert centroid([triangle, corner]) == (Fraction(33001, 3003), Fraction(33001, 3003))


# DRAWN PAIR
def test_common_centroid_pair_against_its_drawn_pitch(tmp_path):
    # Two cut columns make each column 0.64 um wide, so the finger pitch is
    # 0.5 + 0.64 = 1.14 um. The rows dABBAd and dBAABd put the gates at slots
    # 1 to 4, centred at 0.64 + 0.25 + 1.14 * slot um (2.03, 3.17, 4.31 and
    # 5.45 um), and each device holds one gate of every slot, so x = 3.74 um.
    # The first row's gates span y = 0 to 2 um. Its fourth met2 bus ends at
    # 2 + 0.3 + 0.17 + 0.2 + 3 * 0.46 + 0.32 = 4.37 um, and the second row is
    # mirrored about 2 * 4.37 + 0.14 = 8.88 um, so its gates are centred at
    # 7.88 um. Each device has two gates in each row, so y = 4.44 um.
    values = {"cell": "hand", "family": "pairs", "device": "nfet", "pattern": "common_centroid",
              "w": 2000, "l": 500, "fingers": 4}
    result, = check_layout(write(draw_cell(values), tmp_path))
    assert result.problems == []
    devices = result.groups[0].devices
    assert devices["DA"].centroid == devices["DB"].centroid == (3740, 4440)
    assert devices["DA"].fingers == devices["DB"].fingers == 4


# NOT MATCHED
TAIL = PAIR + ("S GT T",)


def test_tail_of_another_size_is_not_matched(tmp_path):
    cell = draw("tail", line(*TAIL))
    gate = 4 * ISLAND + SD_WIDTH
    cell.add("poly", Box(gate - 100, -600, gate, WIDTH + 130))
    result, = check_layout(write(cell, tmp_path))
    assert result.problems == [] and sorted(result.groups[0].devices) == ["DA", "DB"]


# Without names the check cannot tell a tail of the pair's own finger size
# from a member of the pair, so it reports the three devices on S as
# ambiguous and asks for --match.
@pytest.mark.xfail(strict=True, reason="listed miss: a tail of the pair's finger size cannot be told from a "
                                       "pair member without --match, and the check says so")
def test_tail_of_the_same_size_is_not_matched(tmp_path):
    result, = check_layout(write(draw("tail", line(*TAIL)), tmp_path))
    assert result.problems == []


# NAMED GROUPS
def test_tail_of_the_same_size_is_ambiguous(tmp_path):
    path = write(draw("tail", line(*TAIL)), tmp_path)
    assert check_file(path) == ["tail: ambiguous: 3 devices of one finger size share net S (DA, DB, T); "
                                "name the matched devices with --match"]

    result, = check_layout(path, match=[("DA", "DB")])
    assert result.problems == []
    group, = result.groups
    assert group.net == "S" and sorted(group.devices) == ["DA", "DB"]


def test_named_pair_off_centroid(tmp_path):
    path = write(draw("named", line(*TAIL, shifts={3: (20, 0)})), tmp_path)
    assert check_file(path, match=[("DA", "DB")]) == [
        "named: off centroid: DA and DB on net S are 10.0 nm apart in x and 0.0 nm in y (limit 5 nm)"]


@pytest.mark.parametrize("names, problem", [
    (("DA", "DX"), "tail: --match names DX, which no device has"),
    (("DA", "S"), "tail: --match names S, which 3 devices have"),
])
def test_match_selects_one_device_per_name(tmp_path, names, problem):
    assert check_file(write(draw("tail", line(*TAIL)), tmp_path), match=[names]) == [problem]


# FINGER SIZE
def test_mirror_output_of_another_size_fails(tmp_path):
    cell = lengthen(draw("mirror", line(*MIRROR)), 3)
    problems = check_file(write(cell, tmp_path))
    assert "mirror: OUT2 of the mirror on net S has fingers of another size (0.5 x 1, 0.51 x 1 um) " \
           "than OUT1 (0.5 x 1 um)" in problems


def test_pair_halves_of_another_size_are_not_matched(tmp_path):
    problems = check_file(write(lengthen(draw("halves", line(*PAIR)), 1), tmp_path))
    assert len(problems) == 1 and "no matched pair, 2 devices," in problems[0]


# DUMMIES AND RAILS
@pytest.mark.parametrize("implant, first, second, off", [
    ("nsdm", "VSS", "VSS", 4),
    ("psdm", "VDD", "VDD", 4),
    ("nsdm", "DA", "DB", 0),
])
def test_end_dummies_are_left_out(tmp_path, implant, first, second, off):
    rows = [(0, 0, f"{first} {first} DA GA S GB DB GB S GA DA {first} {first}"),
            (20000, 3000, f"{second} {second} DB GB S GA DA GA S GB DB {second} {second}")]
    result, = check_layout(write(draw("ends", rows, implant), tmp_path))
    assert result.problems == []
    assert result.dummies == 4 and result.off == off
    assert sorted(result.groups[0].devices) == ["DA", "DB"]


# SEVERAL GROUPS
def test_two_mirrors_on_one_source_net(tmp_path):
    rows = [(0, 0, "R1 R1 VSS R1 O1 R1 VSS R1 R1"), (20000, 3000, "R2 R2 VSS R2 O2 R2 VSS R2 R2")]
    result, = check_layout(write(draw("mirrors", rows), tmp_path))
    assert result.problems == []
    assert sorted(sorted(group.devices) for group in result.groups) == [["O1", "R1"], ["O2", "R2"]]


# NETS
def test_one_label_on_two_nets_fails(tmp_path):
    rows = [(0, 0, "DA GA S GB DB GB S GA DA"), (20000, 3000, "DA2 GA S GB DB2 GB S GB DB2")]
    cell = relabel(draw("split", rows), {"DA2": "DA", "DB2": "DB"})
    problems = check_file(write(cell, tmp_path))
    assert "split: label DA sits on 2 nets that are not connected" in problems


def test_pair_joined_on_met3_passes(tmp_path):
    # The second row's A drains reach DA only through via2 and met3, and the
    # DA label sits on met3 alone. The met2 tracks of DA and XA run at
    # y = 4.6 and 7.6 um.
    rows = [(0, 0, "DA GA S GB DB GB S GA DA"), (20000, 3000, "DB GB S GA XA GA S GB DB")]
    cell = draw("upper", rows, unlabelled=("DA", "XA"))
    da, xa = [next(box for box in cell.boxes["met2"] if box.y0 < y < box.y1) for y in (4600, 7600)]
    left, right = da.x1 - 145, xa.x0 + 145
    for x, box in ((left, da), (right, xa)):
        y = (box.y0 + box.y1) // 2
        cell.add("via2", Box(x - 100, y - 100, x + 100, y + 100))
    cell.add("met3", Box(left - 165, da.y0, left + 165, xa.y1))
    cell.port("DA", "met3", cell.add("met3", Box(left - 165, xa.y0, right + 165, xa.y1)))

    result, = check_layout(write(cell, tmp_path))
    assert result.problems == []
    assert len(result.devices) == 2 and result.groups[0].devices["DA"].fingers == 4


# NO MATCHED PAIR
@pytest.mark.parametrize("tokens, words", [
    ("D G S", "no matched pair, 1 device,"),
    ("S S S G D", "no matched pair, 1 device and 1 shorted dummy finger left out"),
])
def test_single_device_fails(tmp_path, tokens, words):
    problems = check_file(write(draw("single", [(0, 0, tokens)]), tmp_path))
    assert len(problems) == 1 and words in problems[0]


def test_gate_that_does_not_extract_fails(tmp_path):
    cell = draw("stub", ABBA)
    cell.add("poly", Box(200, 300, 300, 1300))
    problems = check_file(write(cell, tmp_path))
    assert len(problems) == 1 and "gate at (0.2, 0.3) to (0.3, 1) um not extracted" in problems[0]


# UNREADABLE INPUT
@pytest.mark.parametrize("make, message", UNREADABLE + [(bare, "no matched pair, no gate")])
def test_bad_input_fails(tmp_path, make, message):
    problems = problems_of(make, tmp_path, check_file)
    assert len(problems) == 1 and message in problems[0]


# COMMAND LINE
def run(*arguments):
    return run_module("rinprim.checks.centroid", *arguments)


def test_cli_exit_codes(tmp_path):
    good = write(draw("good", ABBA), tmp_path)
    bad = tmp_path / "bad.gds"
    garbled(bad)

    passed = run(good)
    assert passed.returncode == 0
    assert passed.stdout == "good: centroids coincide (1 group, 2 devices, worst DA and DB, dx 0.0 nm, dy 0.0 nm)\n"
    assert run(bad).returncode == 1
    assert run(good, bad).returncode == 1
    assert run().returncode == 1


def test_cli_match(tmp_path):
    tail = write(draw("tail", line(*TAIL)), tmp_path)
    assert run(tail).returncode == 1

    named = run("--match", "DA,DB", tail)
    assert named.returncode == 0
    assert named.stdout.startswith("tail: centroids coincide (1 group, 2 devices, worst DA and DB")
    assert run("--match", "DA", tail).returncode == 2
