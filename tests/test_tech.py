import pytest

from sadl.tech import KitError, Tech, parse_um


def test_rules_come_from_kit(tech):
    assert tech.rule("Cnt_a") == pytest.approx(0.16)
    assert tech.device_limits("nmos")["l"][0] == pytest.approx(0.13)
    assert tech.layer("Metal1.pin") == (8, 2)
    assert tech.layer("GatPoly") == (5, 0)


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        Tech("nokit")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        Tech()


def test_missing_rule_file(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="kit file missing"):
        Tech()


def test_missing_rule_and_layer(tech):
    with pytest.raises(KitError, match="Cnt_zz"):
        tech.rule("Cnt_zz")
    with pytest.raises(KitError, match="Metal9"):
        tech.layer("Metal9")


@pytest.mark.parametrize("text, value", [("0.15u", 0.15), ("150n", 0.15), (2, 2.0), ("1e1u", 10.0)])
def test_lengths(text, value):
    assert parse_um(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "0.15", "0.15um", "u", "1.2.3u", True])
def test_garbled_lengths(text):
    with pytest.raises(ValueError):
        parse_um(text)
