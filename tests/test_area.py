# ============================================================================
# test_area.py    Cell widths in sites and the netlist stage
# ============================================================================

from pathlib import Path

import pytest

from vela_carry.views import area, netlist

ROOT = Path(__file__).resolve().parents[1]


def test_width_in_sites_by_hand():
    # 3.84 um over 0.48 um sites, 3.84 x 3.78 um of area
    rows = area.rows(["vc_maj3_x1"])
    cell, sites, width, cell_area, kit_area, kit_cells = rows[0]
    assert (cell, sites) == ("vc_maj3_x1", 8)
    assert cell_area == pytest.approx(3.84 * 3.78)
    assert kit_area > cell_area


def test_partial_site_fails(tmp_path):
    (tmp_path / "build" / "lef").mkdir(parents=True)
    text = (ROOT / "lef" / "vc_maj3_x1.lef").read_text().replace("SIZE 3.84 BY", "SIZE 3.845 BY")
    (tmp_path / "build" / "lef" / "vc_maj3_x1.lef").write_text(text)
    with pytest.raises(area.AreaError, match="whole number of sites"):
        area.rows(["vc_maj3_x1"], root=tmp_path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(Exception, match="vc_maj3_x1.lef"):
        area.rows(["vc_maj3_x1"], root=tmp_path)


def test_netlist_of_a_missing_schematic_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="vc_nosuch_x1.sch"):
        netlist.export("vc_nosuch_x1", tmp_path / "out.cdl")


def test_netlist_without_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(netlist.NetlistError, match="xschem"):
        netlist.export("vc_maj3_x1", tmp_path / "out.cdl")


def test_netlist_names_no_folder_of_this_machine(tmp_path):
    out = tmp_path / "vc_maj3_x1.cdl"
    netlist.export("vc_maj3_x1", out)
    text = out.read_text()
    assert "** sch_path: xschem/vc_maj3_x1.sch" in text
    assert str(ROOT) not in text
