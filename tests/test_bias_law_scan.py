import pytest

from rinprim.channel import sizing
from study.bias_law import scan


@pytest.fixture(scope="module")
def committed():
    design = sizing.load_design(sizing.ROOT / sizing.DESIGN)
    _, points = sizing.load_limits(sizing.ROOT / sizing.LIMITS)
    return sizing.estimate(design, sizing.Table(sizing.ROOT / sizing.TABLES), points)


def test_committed_values_give_the_sizing_figures(committed):
    design, values = committed
    _, result = scan.figures({"ibias.ptat_share": design["ibias"]["ptat_share"],
                              "devices.shaper_finger.current": design["devices"]["shaper_finger"]["current"]})
    peaking = [entry["peaking"] * 1e9 for entry in values]
    assert result["peaking"] == pytest.approx((min(peaking), max(peaking)), rel=1e-9)
    assert result["supply"] == pytest.approx(max(entry["active_current"] for entry in values) * 1e6, rel=1e-9)
    assert result["ith"] == pytest.approx(max(design["_ith"].values()) * 1e9, rel=1e-9)
    assert sizing.model.reference is not scan.NoLcapy


def test_loads_follow_their_amplifiers():
    design = scan.changed(sizing.load_design(sizing.ROOT / sizing.DESIGN),
                          {"devices.shaper_finger.current": 60e-9, "devices.preamp_input.current": 400e-9})
    fingers = design["devices"]["shaper_finger"]["fingers"]
    assert design["devices"]["shaper_load"]["current"] == pytest.approx(fingers * 60e-9)
    assert design["devices"]["preamp_load"]["current"] == 400e-9


@pytest.mark.parametrize("key", ["ibias.ptat_shar", "device.preamp_input.current", "cr_constant.value"])
def test_unknown_key_fails(key):
    with pytest.raises(sizing.DesignError, match="the design has no"):
        scan.changed(sizing.load_design(sizing.ROOT / sizing.DESIGN), {key: 1.0})


@pytest.mark.parametrize("argument", ["ibias.ptat_share=half", "ibias.ptat_share", "nothing.here=1"])
def test_garbled_grid_fails(monkeypatch, argument):
    monkeypatch.setattr("sys.argv", ["scan", argument])
    with pytest.raises(SystemExit) as stop:
        scan.main()
    assert stop.value.code == 2
