import pytest

from keep.primitives.mos import MosArray
from keep.tech import Tech, TechError, tech


def test_layers_and_rules_come_from_the_kit():
    t = tech()
    assert t.layer("Activ") == (1, 0)
    assert t.layer("Metal1.pin") == (8, 2)
    assert t.layer("ThickGateOx") == (44, 0)
    assert t.grid_nm == 5
    assert t.rule("Cnt_a") == pytest.approx(0.16)
    assert t.rule("nmosHV_minL") == pytest.approx(0.45)


def test_gate_counts_come_from_the_kit():
    assert tech().count("nmosHV_maxNG") == 100
    assert tech().count("pmosHV_maxNG") == 100
    assert tech().rule("pmosHV_maxL") == pytest.approx(10.0)


def test_lengths_take_the_kit_prefixes():
    kit = Tech("ihp-sg13g2")
    assert kit.rule("rppd_maxL") == pytest.approx(1000.0)
    kit.rules = dict(kit.rules, first="50n", second="0.5u", third="2m", fourth="2k", fifth="..u")
    assert kit.rule("first") == pytest.approx(0.05)
    assert kit.rule("second") == pytest.approx(0.5)
    assert kit.rule("third") == pytest.approx(2000.0)
    for name in ("fourth", "fifth"):
        with pytest.raises(TechError, match="is not a length in um"):
            kit.rule(name)


def test_values_take_their_si_prefix():
    kit = Tech("ihp-sg13g2")
    assert kit.quantity("cmim_maxC") == pytest.approx(8e-12)
    assert kit.quantity("cmim_cpspec") == pytest.approx(40e-12)
    kit.rules = dict(kit.rules, garbled="1.5x")
    with pytest.raises(TechError, match="'1.5x' is not a value with an SI prefix"):
        kit.quantity("garbled")


def test_garbled_or_missing_count_is_named():
    kit = Tech("ihp-sg13g2")
    kit.rules = dict(kit.rules, nmosHV_maxNG="1e2")
    with pytest.raises(TechError, match="'1e2' of nmosHV_maxNG is not a whole number"):
        kit.count("nmosHV_maxNG")
    with pytest.raises(TechError, match="nmosHV_maxNX"):
        kit.count("nmosHV_maxNX")


def test_unknown_kit_is_refused():
    with pytest.raises(TechError, match="unknown kit 'nokit'"):
        Tech("nokit")


def test_generator_for_unknown_kit_is_refused():
    with pytest.raises(TechError, match="nokit"):
        MosArray("nmos", 1.0, 0.45, 2, 1, kit="nokit")


def test_missing_pdk_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechError, match="PDK_ROOT is not set"):
        Tech("ihp-sg13g2")


def test_wrong_pdk_root_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="not found under PDK_ROOT"):
        Tech("ihp-sg13g2")


def test_unknown_layer_and_rule_are_named():
    with pytest.raises(TechError, match="Metal9"):
        tech().layer("Metal9")
    with pytest.raises(TechError, match="Cnt_zz"):
        tech().rule("Cnt_zz")


def test_garbled_rule_file_fails(monkeypatch, tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout"
    (folder / "tech").mkdir(parents=True)
    (folder / "python" / "sg13g2_pycell_lib").mkdir(parents=True)
    (folder / "tech" / "sg13g2.lyp").write_text("<layer-properties><properties><name>Activ.drawing</name>"
                                                "<source>1/0@1</source></properties></layer-properties>")
    (folder / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").write_text("{ not json")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError):
        Tech("ihp-sg13g2")
