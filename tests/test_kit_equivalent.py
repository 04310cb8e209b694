# ============================================================================
# test_kit_equivalent.py    Tests of the Yosys kit equivalents
# ============================================================================

import json
import os
import re
from pathlib import Path

import pytest

from vela_carry.views import kit_equivalent
from vela_carry.views.kit_equivalent import KitEquivalentError, cells_area, map_cell, read_netlist

CELLS = ["vc_maj3_x1", "vc_ha_x1", "vc_fa_mirror_x1", "vc_xor3_x1"]

FULL_ADDER_CELLS = {"sg13g2_a21o_1": 1, "sg13g2_and2_1": 1, "sg13g2_xor2_1": 2}
FULL_ADDER_AREA  = 50.8


def kit_liberty():
    return (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
            / "sg13g2_stdcell_typ_1p20V_25C.lib")


def grep_area(name):
    text = kit_liberty().read_text()
    after = text.split(f"cell ({name})", 1)[1]
    return float(re.search(r"area\s*:\s*([0-9.]+)", after).group(1))


@pytest.fixture(scope="module")
def mappings(tmp_path_factory):
    build = tmp_path_factory.mktemp("kit_equivalent")
    return {name: map_cell(name, build=build) for name in CELLS}


# ----------------------------------------------------------------------------
# Mappings of the kit
# ----------------------------------------------------------------------------

def test_full_adder_maps_to_planned_cells(mappings):
    mapping = mappings["vc_fa_mirror_x1"]
    assert mapping.cells == FULL_ADDER_CELLS
    assert mapping.area == pytest.approx(FULL_ADDER_AREA, abs=0.01)
    assert mapping.yosys.startswith("Yosys ")


@pytest.mark.parametrize("name", CELLS)
def test_area_is_sum_of_liberty_areas(mappings, name):
    mapping = mappings[name]
    expected = sum(count * grep_area(cell) for cell, count in mapping.cells.items())
    assert mapping.area == pytest.approx(expected, abs=1e-9)


def test_liberty_reader_agrees_with_text():
    areas = kit_equivalent.read_liberty_areas(kit_liberty())
    for cell in ("sg13g2_xor2_1", "sg13g2_and2_1"):
        assert areas[cell] == grep_area(cell)


def test_default_run_folder_is_under_repository():
    root = Path(__file__).resolve().parents[1]
    assert kit_equivalent.BUILD == root / "build" / "kit_equivalent"
    assert kit_equivalent.VERILOG.is_file()


def test_command_line_prints_one_line_per_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(kit_equivalent, "BUILD", tmp_path)
    kit_equivalent.main(["vc_ha_x1", "vc_fa_mirror_x1"])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ["vc_ha_x1", "vc_fa_mirror_x1"]
    assert "sg13g2_xor2_1 x2" in lines[1]
    assert lines[1].endswith("50.8032 um^2")


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def write_liberty(path, body):
    path.write_text("library (test) {\n  area_unit : \"1um^2\" ;\n" + body + "}\n")
    return path


def test_liberty_without_cell_fails(tmp_path):
    liberty = write_liberty(tmp_path / "short.lib",
                            "  cell (sg13g2_and2_1) {\n    area : 9.072 ;\n  }\n")
    with pytest.raises(KitEquivalentError, match=r"sg13g2_xor2_1.*short\.lib"):
        cells_area({"sg13g2_and2_1": 1, "sg13g2_xor2_1": 2}, liberty)


def test_cell_without_area_fails(tmp_path):

    # The next cell's area must not be taken for the cell that has none
    liberty = write_liberty(tmp_path / "no_area.lib",
                            "  cell (sg13g2_xor2_1) {\n"
                            "    pin (A) {\n      direction : input ;\n    }\n"
                            "  }\n"
                            "  cell (sg13g2_and2_1) {\n    area : 9.072 ;\n  }\n")
    with pytest.raises(KitEquivalentError, match=r"sg13g2_xor2_1.*no_area\.lib.*no area"):
        cells_area({"sg13g2_xor2_1": 1}, liberty)


def test_garbled_area_fails(tmp_path):
    liberty = write_liberty(tmp_path / "garbled.lib", "  cell (sg13g2_and2_1) {\n    area : 9.07x2 ;\n  }\n")
    with pytest.raises(KitEquivalentError, match=r"garbled\.lib.*area"):
        cells_area({"sg13g2_and2_1": 1}, liberty)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(KitEquivalentError, match=r"nokit\.lib"):
        cells_area({"sg13g2_and2_1": 1}, tmp_path / "nokit.lib")


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "netlist.json"
    netlist.write_text('{"creator": "Yosys 0.69", "modules": {"vc_fa_mirror_x1": {"cells": {')
    with pytest.raises(KitEquivalentError, match=r"netlist\.json.*not JSON"):
        read_netlist(netlist, "vc_fa_mirror_x1")


def test_empty_netlist_fails(tmp_path):
    netlist = tmp_path / "netlist.json"
    netlist.write_text(json.dumps({"creator": "Yosys 0.69",
                                   "modules": {"vc_fa_mirror_x1": {"cells": {}}}}))
    with pytest.raises(KitEquivalentError, match=r"vc_fa_mirror_x1.*holds no cells"):
        read_netlist(netlist, "vc_fa_mirror_x1")


def test_unknown_module_fails(tmp_path):
    with pytest.raises(KitEquivalentError, match=r"vc_no_such_cell.*kit_equivalent\.v"):
        map_cell("vc_no_such_cell", build=tmp_path)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitEquivalentError, match=r"yosys is not on PATH.*vc_ha_x1"):
        map_cell("vc_ha_x1", build=tmp_path)
