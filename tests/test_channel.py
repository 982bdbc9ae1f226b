import re
from pathlib import Path

import pytest

from rinprim.channel import sizing
from signoff_sim import run

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "channel/channel.spice"
PORTS = "IN OUT DOUT EN IBIAS ITH VDD VSS".split()
KIT = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__cap_mim_m3_1"}
RAILS = {"VDD", "VSS"}


def instances():
    """Every instance of rin_channel: name, nodes, model and parameters."""
    text = NETLIST.read_text()
    body = text[text.index(".subckt rin_channel"):text.index(".ends rin_channel")]
    found = {}
    for line in body.splitlines()[1:]:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        found[plain[0]] = (plain[1:-1], plain[-1], parameters)
    return found


def size(name):
    return {key: float(instances()[name][2][key]) for key in ("w", "l")}


def fingers(name):
    return int(instances()[name][2]["m"])


def stack(top, found=None):
    """Units of current of the series stack under the device top, followed from its source down to a rail.
    S devices of P fingers carry the current of P/S units. Every device of the stack shares the gate and the
    geometry, and no other instance taps its middle nodes."""
    found = found or instances()
    names = [top]
    while found[names[-1]][0][2] not in RAILS:
        middle = found[names[-1]][0][2]
        below = [name for name, (nodes, _, _) in found.items() if nodes[0] == middle]
        assert len(below) == 1, (middle, below)
        taps = sorted(name for name, (nodes, _, _) in found.items() if middle in nodes)
        assert taps == sorted([names[-1], below[0]]), (middle, taps)
        names.append(below[0])
    devices = [found[name] for name in names]
    assert len({nodes[1] for nodes, _, _ in devices}) == 1, names
    assert len({(model, parameters["w"], parameters["l"], parameters["m"]) for _, model, parameters in devices}) == 1
    return int(devices[0][2]["m"]) / len(names)


def named(drain, gate):
    found = [name for name, (nodes, _, _) in instances().items() if nodes[:2] == [drain, gate]]
    assert len(found) == 1, (drain, gate, found)
    return found[0]


# NETLIST RULES
def test_port_list():
    header = next(line for line in NETLIST.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == PORTS


def test_every_element_is_a_kit_device():
    for name, (_, model, _) in instances().items():
        assert name.startswith("X") and model in KIT, name


def test_fingers_are_written_with_m_and_mult():
    for name, (_, model, parameters) in instances().items():
        if "fet" not in model:
            continue
        assert parameters["nf"] == "1", name
        assert parameters["m"] == parameters["mult"], name


def test_replicas_copy_their_devices():
    design = sizing.load_design(sizing.ROOT / sizing.DESIGN)
    assert size("XMoutrep") == size("XMs")
    assert fingers("XMoutrep") == design["out_replica_fingers"]
    assert size("XMreplica") == size("XMf") == size("XMpz")
    assert size("XMrfsrep") == size("XMrfs")
    assert fingers("XMrfsrep") == design["mrfs_replica"]["fingers"]
    assert size("XMcopy") == size("XMin")


def test_mrfs_drains_are_shared_and_the_replica_drains_whole():
    design = sizing.load_design(sizing.ROOT / sizing.DESIGN)
    shared = instances()["XMrfs"][2]
    whole = instances()["XMrfsrep"][2]
    mrfs = design["devices"]["mrfs"]
    assert (float(shared["ad"]), float(shared["pd"])) == (mrfs["ad"], mrfs["pd"])
    for key in ("ad", "pd"):
        assert float(whole[key]) == pytest.approx(2 * float(shared[key]), rel=1e-9), key


def test_series_stacks_carry_the_design_currents():
    """The load bias diode is worth one load unit, so each load of the design is its unit count over the diode,
    and the MRfs replica sink is worth the design's share of the IBIAS reference."""
    design = sizing.load_design(sizing.ROOT / sizing.DESIGN)
    diode = named("load_bias", "load_bias")
    assert stack(diode) == 1
    for load, key in (("XMpreload", "preamp_load"), ("XMshload", "shaper_load")):
        assert size(load) == size(diode)
        assert instances()[load][0][1] == "load_bias"
        assert design["devices"][key]["w"] == pytest.approx(fingers(load) / stack(diode) * size(load)["w"])

    sink = named("mrfs_gate", "IBIAS")
    reference = named("IBIAS", "IBIAS")
    assert size(sink) == size(reference)
    assert stack(reference) == fingers(reference)
    assert stack(sink) / stack(reference) == pytest.approx(design["mrfs_replica"]["ibias_share"], rel=1e-12)


def unit(drain, gate, source, m=3, w="0.42"):
    return [drain, gate, source, "VDD"], "sky130_fd_pr__pfet_g5v0d10v5", {"w": w, "l": "8", "m": str(m)}


@pytest.mark.parametrize("found, units", [
    ({"XA": unit("out", "g", "a"), "XB": unit("a", "g", "b"), "XC": unit("b", "g", "VDD")}, 1.0),
    ({"XA": unit("out", "g", "a", m=4), "XB": unit("a", "g", "VDD", m=4)}, 2.0),
    ({"XA": unit("out", "g", "a"), "XB": unit("a", "g", "VDD"), "XT": unit("t", "g", "a")}, None),
    ({"XA": unit("out", "g", "a"), "XB": unit("a", "h", "VDD")}, None),
    ({"XA": unit("out", "g", "a"), "XB": unit("a", "g", "VDD", m=2)}, None),
    ({"XA": unit("out", "g", "a"), "XB": unit("a", "g", "VDD", w="1")}, None),
    ({"XA": unit("out", "g", "a")}, None),
])
def test_stack_of_units_by_hand(found, units):
    if units is None:
        with pytest.raises(AssertionError):
            stack("XA", found)
    else:
        assert stack("XA", found) == units


def test_mrfs_source_and_well_on_out_with_its_junctions_written():
    nodes, _, parameters = instances()["XMrfs"]
    assert nodes[2] == nodes[3] == "OUT"
    assert {"ad", "pd", "as", "ps"} <= set(parameters)


def test_sizes_follow_the_design():
    design = sizing.load_design(sizing.ROOT / sizing.DESIGN)
    found = instances()
    assert int(found["XMpz"][2]["m"]) == design["pole_zero_copies"]
    assert int(found["XMs"][2]["m"]) == design["devices"]["shaper_finger"]["fingers"]
    assert int(found["XMrfs"][2]["m"]) == design["devices"]["mrfs"]["fingers"]
    for name, key in (("XMin", "preamp_input"), ("XMf", "feedback"), ("XMs", "shaper_finger"), ("XMrfs", "mrfs")):
        assert size(name) == {"w": design["devices"][key]["w"], "l": design["devices"][key]["l"]}, name
    for name, key in (("XCf", "cf"), ("XCpz", "cpz"), ("XCfs", "cfs")):
        plate = design["capacitors"][key]
        assert (float(found[name][2]["w"]), float(found[name][2]["l"])) == (plate["w"], plate["l"]), name
    for deck in ("pulse", "noise", "charge"):
        text = (ROOT / f"benches/{deck}.sp").read_text()
        assert float(re.search(r"ibias27=([\d.]+)n", text).group(1)) * 1e-9 == pytest.approx(
            design["ibias"]["current"]), deck


# REFERENCES
# The linear references hold only for a small pulse, because MRfs opens exponentially with OUT.
@pytest.fixture(scope="module")
def typical():
    design = sizing.load_design(sizing.ROOT / sizing.DESIGN)
    _, points = sizing.load_limits(sizing.ROOT / sizing.LIMITS)
    _, values = sizing.estimate(design, sizing.Table(sizing.ROOT / sizing.TABLES), points)
    return next(entry for entry in values if entry["point"] == ("tt", 27))


@pytest.fixture(scope="module")
def schematic():
    return run(ROOT, "signoff/channel.toml", "noise", "tt")[27.0]


def test_100_electrons_against_lcapy(typical, schematic):
    assert schematic["gain100_uv_per_e"] == pytest.approx(typical["lcapy_gain"] * 1e6, rel=0.2)
    assert schematic["peaking100_ns"] == pytest.approx(typical["lcapy_peaking"] * 1e9, rel=0.2)


def test_sizing_enc_against_the_noise_deck(typical, schematic):
    assert typical["enc"] == pytest.approx(schematic["enc_e"], rel=0.3)
