import re
from pathlib import Path

import pytest

from rinprim.channel import sizing
from signoff_sim import run

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "channel/channel.spice"
PORTS = "IN OUT DOUT EN IBIAS ITH VDD VSS".split()
KIT = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__cap_mim_m3_1"}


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
    found = instances()

    def size(name):
        return {key: found[name][2][key] for key in ("w", "l")}
    assert size("XMoutrep") == size("XMs")
    assert found["XMoutrep"][2]["m"] == "1"
    assert size("XMreplica") == size("XMf") == size("XMpz")
    assert size("XMrfsrep") == size("XMrfs")
    assert size("XMcopy") == size("XMin")


def test_mrfs_source_and_well_on_out_with_its_junctions_written():
    nodes, _, parameters = instances()["XMrfs"]
    assert nodes[2] == nodes[3] == "OUT"
    assert {"ad", "pd", "as", "ps"} <= set(parameters)


def test_sizes_follow_the_design():
    design = sizing.load_design(sizing.ROOT / sizing.DESIGN)
    found = instances()
    assert int(found["XMpz"][2]["m"]) == design["pole_zero_copies"]
    assert int(found["XMs"][2]["m"]) == design["devices"]["shaper_finger"]["fingers"]
    for name, key in (("XCf", "cf"), ("XCpz", "cpz"), ("XCfs", "cfs"), ("XCout", "cout")):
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
