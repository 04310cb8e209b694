# ============================================================================
# test_commands.py    One-line stop of every command on a bad input
# ============================================================================

import shutil
from pathlib import Path

import pytest

from vela_carry.block import dense, mult8, route
from vela_carry.models import between, buffer_edge, characterise, compare, verilog
from vela_carry.studies import mult8_path, yield_bench
from vela_carry.views import area, kit_equivalent, lef, netlist, pin_access

from test_lef import built_gds

ROOT     = Path(__file__).resolve().parents[1]
PACKAGE  = ROOT / "src" / "vela_carry"
LIBERTY  = "library (garbled) {\n  cell (vc_ha_x1) {\n    area : 19.96 ;\n"
HALF     = ".subckt vc_ha_x1 A B S CO VDD VSS\n"

# Each command beside the test here that feeds it a bad input
COMMANDS = {
    "block.dense":           "test_dense_stops_on_a_garbled_lef",
    "block.mult8":           "test_mult8_stops_on_a_cell_of_no_library",
    "block.route":           "test_route_stops_on_garbled_rows",
    "models.between":        "test_between_stops_on_a_garbled_case",
    "models.buffer_edge":    "test_buffer_edge_stops_on_a_netlist_without_its_end",
    "models.characterise":   "test_characterise_stops_on_a_netlist_without_its_end",
    "models.compare":        "test_compare_stops_on_a_garbled_liberty",
    "models.verilog":        "test_verilog_stops_on_a_garbled_liberty",
    "studies.mult8_path":    "test_mult8_path_stops_without_sta",
    "studies.yield_bench":   "test_yield_bench_stops_on_a_cdl_without_its_end",
    "views.area":            "test_area_stops_on_an_unknown_cell",
    "views.kit_equivalent":  "test_kit_equivalent_stops_on_an_unknown_cell",
    "views.lef":             "test_lef_stops_on_a_garbled_input",
    "views.netlist":         "test_netlist_stops_on_an_unknown_cell",
    "views.pin_access":      "test_pin_access_stops_on_a_garbled_lef",
}


def stopped(status, capsys, program, *names):
    """Status 2 and one line on stderr from the program that names each of names"""
    error = capsys.readouterr().err
    assert status == 2, error
    assert "Traceback" not in error
    assert len(error.splitlines()) == 1 and error.endswith("\n"), error
    assert error.startswith(f"{program}: ")
    for name in names:
        assert name in error
    return error


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def garbled_lef(folder, cell):
    # A rectangle with a word among its numbers
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    return write(folder / f"{cell}.lef", text.replace("RECT ", "RECT one ", 1))


# ----------------------------------------------------------------------------
# Every command
# ----------------------------------------------------------------------------

def test_every_command_has_its_test_and_exits_with_the_status_of_main():
    found = {}
    for path in sorted(PACKAGE.rglob("*.py")):
        text = path.read_text()
        if '__name__ == "__main__"' in text:
            found[".".join(path.relative_to(PACKAGE).with_suffix("").parts)] = text
    assert sorted(found) == sorted(COMMANDS)
    for name, text in found.items():
        assert text.rstrip().endswith('if __name__ == "__main__":\n    sys.exit(main())'), name
        assert COMMANDS[name] in globals(), name


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def test_dense_stops_on_a_garbled_lef(tmp_path, capsys):
    for cell in dense.CENTRAL:
        shutil.copy(ROOT / "lef" / f"{cell}.lef", tmp_path)
    garbled_lef(tmp_path, "vc_ha_x1")
    status = dense.main(["--lef-dir", str(tmp_path), "--out", str(tmp_path / "block")])
    stopped(status, capsys, "dense", "vc_ha_x1.lef", "cannot read 'RECT one")
    assert not (tmp_path / "block").exists()


def test_mult8_stops_on_a_cell_of_no_library(tmp_path, capsys):
    text = mult8.MAP.read_text()
    garbled = write(tmp_path / "map.toml", text.replace('carry = "vc_maj3_x1"', 'carry = "vc_nosuch_x1"'))
    status = mult8.main(["--map", str(garbled), "--out", str(tmp_path / "mult8.v")])
    stopped(status, capsys, "mult8", "map.toml", "vc_nosuch_x1")


def test_route_stops_on_garbled_rows(tmp_path, capsys):
    rows = write(tmp_path / "rows.toml", dense.ROWS.read_text().replace("[ports]", "[ports", 1))
    status = route.main(["--lef-dir", str(ROOT / "lef"), "--rows", str(rows), "--out", str(tmp_path / "runs")])
    stopped(status, capsys, "route", "rows.toml", "cannot be read")
    assert not (tmp_path / "runs").exists()


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

def test_between_stops_on_a_garbled_case(tmp_path, capsys):
    cases = write(tmp_path / "cases.toml", '[[case]]\nkey = "case:nokit"\nslew_ns = "fast"\n'
                                           'load_pf = 0.01\ncorners = ["typ_1p20V_25C"]\n')
    report = tmp_path / "between.txt"
    status = between.main(["--cases", str(cases), "--out", str(report)])
    stopped(status, capsys, "between", "cases.toml", "slew_ns")
    assert not report.exists()


def test_buffer_edge_stops_on_a_netlist_without_its_end(tmp_path, monkeypatch, capsys):
    netlist = write(tmp_path / "sg13g2_buf_1.spice", ".subckt sg13g2_buf_1 A X VDD VSS\n")
    monkeypatch.setattr(buffer_edge, "NETLIST", netlist)
    stopped(buffer_edge.main([]), capsys, "edge", "sg13g2_buf_1.spice", "no .ends")


def test_characterise_stops_on_a_netlist_without_its_end(tmp_path, capsys):
    write(tmp_path / "vc_ha_x1.spice", HALF + "MN1 S A VSS VSS sg13_lv_nmos\n")
    status = characterise.main(["vc_ha_x1", "--extracted", str(tmp_path), "--out", str(tmp_path / "lib")])
    stopped(status, capsys, "characterise", "vc_ha_x1.spice", "no .ends")


def test_compare_stops_on_a_garbled_liberty(tmp_path, capsys):
    garbled = write(tmp_path / "garbled.lib", LIBERTY)
    report = tmp_path / "compare.txt"
    status = compare.main(["--liberty", str(garbled), "--report", str(report)])
    stopped(status, capsys, "compare", "garbled.lib", "ends where")
    assert not report.exists()


def test_verilog_stops_on_a_garbled_liberty(tmp_path, capsys):
    garbled = write(tmp_path / "garbled.lib", LIBERTY)
    status = verilog.main([str(garbled), "vc_ha_x1", "--out", str(tmp_path / "verilog")])
    stopped(status, capsys, "verilog", "garbled.lib", "ends where")


# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------

def test_mult8_path_stops_without_sta(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(mult8_path.shutil, "which", lambda name: None)
    status = mult8_path.main([], report=tmp_path / "mult8_path.txt")
    stopped(status, capsys, "mult8_path", "mult8_path.tcl", "sta (OpenSTA) is not on PATH")
    assert not (tmp_path / "mult8_path.txt").exists()


def test_yield_bench_stops_on_a_cdl_without_its_end(tmp_path, capsys):
    write(tmp_path / "vc_ha_x1.cdl", HALF + "*.PININFO A:I B:I S:O CO:O VDD:B VSS:B\n")
    status = yield_bench.main(["vc_ha_x1", "--cdl", str(tmp_path), "--out", str(tmp_path / "benches")])
    stopped(status, capsys, "yield_bench", "vc_ha_x1.cdl", "no .ends")


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

def test_area_stops_on_an_unknown_cell(capsys):
    stopped(area.main(["vc_nosuch_x1"]), capsys, "area", "vc_nosuch_x1.lef is missing")


def test_kit_equivalent_stops_on_an_unknown_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(kit_equivalent, "BUILD", tmp_path)
    status = kit_equivalent.main(["vc_nosuch_x1"])
    stopped(status, capsys, "kit_equivalent", "vc_nosuch_x1", "yosys failed")


@pytest.mark.parametrize("form", ["write", "check"])
def test_lef_stops_on_a_garbled_input(tmp_path, capsys, form):
    cell = "vc_maj3_x1"
    if form == "write":
        gds = tmp_path / f"{cell}.gds"
        gds.write_bytes(b"no stream here")
        arguments = [cell, str(gds), str(ROOT / "cdl" / f"{cell}.cdl"), str(tmp_path / "out.lef")]
        names = (f"{cell}.gds", "cannot be read")
    else:
        arguments = ["check", cell, str(built_gds(cell)), str(garbled_lef(tmp_path, cell))]
        names = (f"{cell}.lef", "cannot read 'RECT one")
    stopped(lef.main(arguments), capsys, "lef", *names)


def test_netlist_stops_on_an_unknown_cell(tmp_path, capsys):
    status = netlist.main(["vc_nosuch_x1", str(tmp_path / "vc_nosuch_x1.cdl")])
    stopped(status, capsys, "netlist", "vc_nosuch_x1.sch is missing")


def test_pin_access_stops_on_a_garbled_lef(tmp_path, capsys):
    garbled_lef(tmp_path, "vc_maj3_x1")
    status = pin_access.main(["vc_maj3_x1", "--lef-dir", str(tmp_path), "--out", str(tmp_path / "report.txt")])
    stopped(status, capsys, "pin_access", "vc_maj3_x1.lef", "cannot read 'RECT one")
    assert not (tmp_path / "report.txt").exists()
