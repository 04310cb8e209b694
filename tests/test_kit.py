# ============================================================================
# test_kit.py    Kit facts against the kit's own files
# ============================================================================

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

from vela_carry import kit

ROOT = Path(__file__).resolve().parents[1]

# Kit cells of one, two and many sites, combinational and sequential
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21o_1", "sg13g2_xor2_1",
             "sg13g2_and2_1", "sg13g2_o21ai_1", "sg13g2_dfrbpq_1"]


# ----------------------------------------------------------------------------
# Row template
# ----------------------------------------------------------------------------

def test_site_is_read_from_the_kit_lef():
    site = kit.read_site(kit.paths().lef)
    text = kit.paths().lef.read_text()
    assert site.name == "CoreSite"
    assert f"SIZE        {site.width:.2f} BY {site.height:.2f} ;" in text


@pytest.mark.parametrize("cell", KIT_CELLS)
def test_template_matches_kit_cell(cell):
    assert kit.row_template(cell_name=cell) == kit.row_template()


def test_rail_width_is_the_kit_lef_rail():
    template = kit.row_template()
    macro = kit.read_macro(kit.paths().lef, "sg13g2_nand2_1")
    rails = [rect for rect in macro.pins["VDD"].rects["Metal1"] if rect.x1 == 0 and rect.x2 == macro.width]
    assert len(rails) == 1
    assert template.rail_width == pytest.approx(rails[0].height)
    assert template.vss_rail[1] - template.vss_rail[0] == pytest.approx(template.rail_width)


def test_template_edges_lie_inside_the_row():
    template = kit.row_template()
    assert 0 < template.nwell[0] < template.height < template.nwell[1]
    assert template.psd_tie[0] < 0 < template.psd_tie[1] < template.psd_pmos[0]
    assert template.ntap[0] < template.height < template.ntap[1]
    first, pitch, size = template.tie_contacts
    assert pitch == pytest.approx(template.site.width)
    assert 0 < first and first + size < pitch


def test_every_kit_macro_reads():
    text = kit.paths().lef.read_text()
    names = [line.split()[1] for line in text.splitlines() if line.startswith("MACRO ")]
    assert len(names) > 80
    for name in names:
        macro = kit.read_macro(kit.paths().lef, name)
        assert macro.site == "CoreSite" and macro.width > 0 and {"VDD", "VSS"} <= set(macro.pins)


def test_macro_without_size_fails(tmp_path):
    lef = tmp_path / "cell.lef"
    text = kit.paths().lef.read_text()
    start = text.index("MACRO sg13g2_inv_1")
    lef.write_text(text[start:].replace("SIZE 1.44 BY 3.78 ;", "", 1))
    with pytest.raises(kit.KitError, match="SIZE or SITE"):
        kit.read_macro(lef, "sg13g2_inv_1")


def test_missing_cell_fails():
    with pytest.raises(kit.KitError, match="sg13g2_nosuch_1"):
        kit.read_macro(kit.paths().lef, "sg13g2_nosuch_1")


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

def test_layers_come_from_the_kit_layer_table():
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("prBoundary", "boundary") == (189, 4)


def test_unknown_layer_fails():
    with pytest.raises(kit.KitError, match="Metal1.nosuch"):
        kit.layer("Metal1", "nosuch")


# ----------------------------------------------------------------------------
# Kit location
# ----------------------------------------------------------------------------

def test_wrong_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.paths(tmp_path / "nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.paths()


# ----------------------------------------------------------------------------
# Design rules
# ----------------------------------------------------------------------------

def fake_kit(tmp_path, default=None, tech=None, extra=None):
    # A kit folder whose rule files are edited copies and the rest links to the real kit
    real = kit.paths()
    root = tmp_path / "ihp-sg13g2"
    (root / "libs.ref").mkdir(parents=True)
    (root / "libs.ref" / "sg13g2_stdcell").symlink_to(real.stdcell)
    decks = root / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    decks.mkdir(parents=True)
    (root / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp").symlink_to(real.layer_properties)
    pycell = root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
    pycell.mkdir(parents=True)

    default_text = real.default_rules.read_text()
    (decks / "sg13g2_tech_default.json").write_text(default(default_text) if default else default_text)
    extra_text = real.extra_rules.read_text()
    (decks / "sg13g2_maximal.drc").write_text(extra(extra_text) if extra else extra_text)
    if tech is not False:
        tech_text = real.tech_rules.read_text()
        (pycell / "sg13g2_tech_mod.json").write_text(tech(tech_text) if tech else tech_text)
    return kit.paths(root)


def edit_json(key, value):
    def edit(text):
        data = json.loads(text)
        if value is None:
            del data["drc_rules"][key]
        else:
            data["drc_rules"][key] = value
        return json.dumps(data)
    return edit


def test_rule_values_from_both_decks():
    rules = kit.rules()
    assert rules["Act.b"] == 0.21
    assert rules["Act_b"] == 0.21
    assert rules["Cnt.f"] == 0.11
    assert rules["M1.c1"] == 0.05


def test_default_table_wins_over_tech_table(tmp_path):
    paths = fake_kit(tmp_path, tech=lambda text: edit_json("Act_b", 0.30)(edit_json("Only_tech", 1.5)(text)))
    rules = kit.rules(paths.root)
    assert rules["Act.b"] == 0.21
    assert rules["Only_tech"] == 1.5


def test_default_table_alone_without_tech_file(tmp_path):
    paths = fake_kit(tmp_path, tech=False)
    rules = kit.rules(paths.root)
    assert rules["Act.b"] == 0.21
    assert paths.tech_rules not in rules.sources


def test_missing_rule_is_named(tmp_path):
    paths = fake_kit(tmp_path, default=edit_json("Gat_b", None), tech=edit_json("Gat_b", None))
    with pytest.raises(kit.MissingRule, match="Gat.b"):
        kit.rules(paths.root)["Gat.b"]


def test_rule_without_value_fails():
    with pytest.raises(kit.MissingRule, match="LBE_h"):
        kit.rules()["LBE_h"]


def test_garbled_rule_table_fails(tmp_path):
    paths = fake_kit(tmp_path, default=lambda text: text.replace("{", "[", 1))
    with pytest.raises(kit.KitError, match="not JSON"):
        kit.rules(paths.root)


def test_garbled_rule_value_fails(tmp_path):
    paths = fake_kit(tmp_path, default=edit_json("Act_b", [0.21]))
    with pytest.raises(kit.KitError, match="Act_b"):
        kit.rules(paths.root)


def test_missing_extra_deck_fails(tmp_path):
    paths = fake_kit(tmp_path)
    paths.extra_rules.unlink()
    with pytest.raises(kit.KitError, match="sg13g2_maximal.drc"):
        kit.rules(paths.root)


def test_rule_stated_only_by_the_extra_deck():
    rules = kit.rules()
    assert "M2_c1" not in rules.deck
    assert rules["M2.c1"] == 0.05


def test_rule_conflicts_between_decks_are_listed():
    assert "Act_b" not in kit.rules().conflicts()
    assert "AFil_b" in kit.rules().conflicts()


def test_rule_equal_in_both_decks_is_no_conflict():
    rules = kit.rules()
    assert rules.deck["Act_c"] == rules.extra["Act_c"]
    assert "Act_c" not in rules.conflicts()


# ----------------------------------------------------------------------------
# Rules the layout uses
# ----------------------------------------------------------------------------

def layout_plan(cell):
    path = ROOT / "layout" / f"{cell}.py"
    module_spec = importlib.util.spec_from_file_location(f"plan_{cell}", path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("rule", ["Gat.b", "Cnt.a", "Cnt.f", "M1.c1", "pSD.j", "Act.c"])
def test_layout_fails_without_a_rule(tmp_path, rule):
    key = rule.replace(".", "_")
    paths = fake_kit(tmp_path, default=edit_json(key, None), tech=edit_json(key, None),
                     extra=lambda text: "\n".join(line for line in text.splitlines()
                                                   if f'output("{rule}"' not in line))
    with pytest.raises(kit.MissingRule, match=rule.replace(".", r"\.")):
        layout_plan("vc_maj3_x1").build(tmp_path / "cell.gds", paths)


# ----------------------------------------------------------------------------
# Router via
# ----------------------------------------------------------------------------

def test_via_landing_from_the_tech_lef():
    assert kit.read_via_landing(kit.paths().tech_lef) == (0.29, 0.21)
    assert kit.read_via_landing(kit.paths().tech_lef, layer="Metal2") == (0.29, 0.20)


def test_missing_via_fails(tmp_path):
    lef = tmp_path / "tech.lef"
    lef.write_text(kit.paths().tech_lef.read_text().replace("Via1_XX", "Via1_NO"))
    with pytest.raises(kit.KitError, match="Via1_XX"):
        kit.read_via_landing(lef)


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_via_without_its_metal_fails(tmp_path, layer):
    lef = tmp_path / "tech.lef"
    text = kit.paths().tech_lef.read_text()
    start = text.index("Via  Via1_XX DEFAULT")
    lef.write_text(text[:start] + text[start:].replace(f"LAYER {layer} ;", "LAYER MetalX ;", 1))
    with pytest.raises(kit.KitError, match=f"no {layer}"):
        kit.read_via_landing(lef, layer=layer)
