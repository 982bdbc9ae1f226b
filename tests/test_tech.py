import pytest

from rinprim.cells import tech


def test_layers_come_from_the_kit():
    kit = tech.kit()
    assert kit.layer("diff") == (65, 20)
    assert kit.layer("met1.pin") == (68, 16)
    assert kit.layer("hvi") == (75, 20)


def test_unknown_kit_is_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        tech.Kit("nokit")


def test_unknown_layer_is_refused():
    with pytest.raises(tech.KitError, match="nolayer"):
        tech.kit().layer("nolayer")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        tech.Kit("sky130A")


def test_snap_rounds_up_to_grid():
    assert tech.snap(101) == 105
    assert tech.snap(105) == 105
