# ============================================================================
# test_compare.py    Picks, lookups and OpenSTA reads of the comparison
# ============================================================================

import json

import pytest

from vela_carry import kit, liberty, spec
from vela_carry.models import compare
from vela_carry.views import kit_equivalent
from vela_carry.models.compare import CompareError, Stage, TimingPath

HEADER = """library (hand) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
"""

# Worst path to S of the full adder's kit equivalent, two stages
REPORT = """Startpoint: A (input port)
Endpoint: S (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.009365    0.096600    0.000000    0.000000 ^ A (in)
               0.096600    0.000000    0.000000 ^ u1/A (sg13g2_xor2_1)
   0.009055    0.106196    0.156575    0.156575 ^ u1/X (sg13g2_xor2_1)
               0.106196    0.000000    0.156575 ^ u3/B (sg13g2_xor2_1)
   0.011470    0.125281    0.169891    0.326466 ^ u3/X (sg13g2_xor2_1)
               0.125281    0.000000    0.326466 ^ S (out)
                                       0.326466   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)
"""


def grid(kind, template, rows):
    values = ", ".join('"' + ", ".join(str(value) for value in row) + '"' for row in rows)
    return f"      {kind} ({template}) {{ values ({values}); }}\n"


def flat(kind, template, value):
    return grid(kind, template, [[value, value], [value, value]])


def timing(pin, rise, fall):
    return (f'    timing () {{ related_pin : "{pin}";\n'
            + flat("cell_rise", "delay_2x2", rise) + flat("cell_fall", "delay_2x2", fall) + "    }\n")


def power(pin, when, rise, fall):
    condition = f'when : "{when}"; ' if when else ""
    return (f'    internal_power () {{ related_pin : "{pin}"; {condition}\n'
            + flat("rise_power", "energy_2x2", rise) + flat("fall_power", "energy_2x2", fall) + "    }\n")


def cell(name, outputs):
    text = f"  cell ({name}) {{\n    pin (A) {{ direction : input; }}\n    pin (B) {{ direction : input; }}\n"
    for output, groups in outputs.items():
        text += f"    pin ({output}) {{ direction : output;\n" + "".join(groups) + "    }\n"
    return text + "  }\n"


def hand_library(tmp_path, *cells):
    path = tmp_path / "hand.lib"
    path.write_text(HEADER + "".join(cells) + "}\n")
    return compare.open_library(path)


# ----------------------------------------------------------------------------
# Worst and greatest picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arcs, worst", [
    ([("A", 0.1, 0.2), ("B", 0.3, 0.05)], 0.3),
    ([("B", 0.3, 0.05), ("A", 0.1, 0.2)], 0.3),
    ([("A", 0.1, 0.5), ("B", 0.3, 0.05)], 0.5),
    ([("B", 0.3, 0.05), ("A", 0.1, 0.5)], 0.5),
])
def test_worst_arc_takes_the_larger_either_way(tmp_path, arcs, worst):
    library = hand_library(tmp_path, cell("hand_x1", {"X": [timing(*arc) for arc in arcs]}))
    assert compare.worst_arc(library, "hand_x1", "X", 0.15, 0.015) == pytest.approx(worst)


@pytest.mark.parametrize("reverse", [False, True])
def test_cell_energy_sums_outputs_of_the_larger_state(tmp_path, reverse):
    # A with !B moves S and CO for 3 + 1, A with B moves S alone for 3.5
    sum_groups = [power("A", "!B", 1.0, 2.0), power("A", "B", 2.0, 1.5)]
    carry_groups = [power("A", "!B", 0.5, 0.5)]
    if reverse:
        sum_groups.reverse()
    library = hand_library(tmp_path, cell("hand_x1", {"S": sum_groups, "CO": carry_groups}))
    assert compare.cell_energy(library, "hand_x1", 0.15, 0.015) == pytest.approx(4.0)


@pytest.mark.parametrize("groups, largest", [
    ([("B", 1.0, 1.0), ("!B", 3.0, 1.0), ("", 2.5, 0.5)], 4.0),
    ([("", 2.5, 0.5), ("!B", 3.0, 1.0), ("B", 1.0, 1.0)], 4.0),
    ([("B", 1.0, 1.0), ("!B", 1.0, 1.0), ("", 4.5, 0.5)], 5.0),
    ([("", 4.5, 0.5), ("!B", 1.0, 1.0), ("B", 1.0, 1.0)], 5.0),
])
def test_arc_energy_takes_the_larger_group(tmp_path, groups, largest):
    unrelated = power("B", "A", 9.0, 9.0)
    library = hand_library(tmp_path, cell("hand_x1", {"X": [unrelated] + [power("A", *group) for group in groups]}))
    assert compare.arc_energy(library, "hand_x1", "A", "X", 0.15, 0.015) == pytest.approx(largest)


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_output_takes_the_later_path(reverse):
    paths = [TimingPath("A", "S", 0.32, ()), TimingPath("A", "CO", 0.31, ())]
    if reverse:
        paths.reverse()
    assert compare.slowest(paths).end == "S"


# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------

def test_point_past_the_grid_edge_fails(tmp_path):
    library = hand_library(tmp_path, cell("hand_x1", {"X": [timing("A", 0.1, 0.2)]}))
    assert compare.worst_arc(library, "hand_x1", "X", 0.2, 0.02) == pytest.approx(0.2)
    with pytest.raises(CompareError, match=r"cell_rise of hand_x1/X.*hand\.lib.*outside index_1"):
        compare.worst_arc(library, "hand_x1", "X", 0.2001, 0.02)
    with pytest.raises(CompareError, match=r"outside index_2"):
        compare.worst_arc(library, "hand_x1", "X", 0.2, 0.0201)


def test_path_energy_is_a_hand_sum_of_two_stage_entries(tmp_path):
    # Grid entries differ by position, so a swapped index or table gives another sum
    first = cell("hand_nand", {"X": [
        '    internal_power () { related_pin : "B";\n'
        + grid("rise_power", "energy_2x2", [[0.001, 0.002], [0.003, 0.004]])
        + grid("fall_power", "energy_2x2", [[0.010, 0.020], [0.030, 0.040]]) + "    }\n"]})
    second = cell("hand_xor", {"X": [
        '    internal_power () { related_pin : "A";\n'
        + grid("rise_power", "energy_2x2", [[0.005, 0.006], [0.007, 0.008]])
        + grid("fall_power", "energy_2x2", [[0.050, 0.060], [0.070, 0.080]]) + "    }\n"]})
    library = hand_library(tmp_path, first, second)
    path = TimingPath("B", "S", 0.3, (Stage("u0", "hand_nand", "B", "X", 0.1, 0.02),
                                      Stage("u1", "hand_xor", "A", "X", 0.2, 0.01)))

    # 0.002 + 0.020 on the first stage, 0.007 + 0.070 on the second
    assert compare.path_energy(library, path) == pytest.approx(0.099)


def test_single_stage_delay_agrees_with_the_tables(tmp_path):
    kit_library = compare.open_library(kit.paths().liberty(compare.CORNER))
    slew = spec.load().characterisation.nominal_slew_ns
    load = compare.load_of_inverters(kit_library)
    kit_equivalent.map_cell("vc_ha_x1", liberty=kit_library.path, build=tmp_path)
    verilog = compare.mapped_verilog(tmp_path / "vc_ha_x1" / kit_equivalent.NETLIST, "vc_ha_x1")
    paths = compare.run_sta(tmp_path / "sta", "vc_ha_x1", verilog, kit_library.path, ["S", "CO"], slew, load)

    for output, kind in (("S", "sg13g2_xor2_1"), ("CO", "sg13g2_and2_1")):
        assert [stage.cell for stage in paths[output].stages] == [kind]
        pin = kit_library.group.child("cell", kind).child("pin", "X")
        delays = [liberty.table(table, kit_library.group).at(slew, load)
                  for group in pin.children("timing") for table in group.groups
                  if table.kind in ("cell_rise", "cell_fall")]
        assert paths[output].arrival == pytest.approx(max(delays), rel=0.01)


def kit_leakage_by_text(cell):
    text = kit.paths().liberty(compare.CORNER).read_text()
    after = text.split(f"cell ({cell})", 1)[1]
    return float(after.split("cell_leakage_power :", 1)[1].split(";", 1)[0])


def test_kit_leakage_is_the_sum_of_the_mapped_cells(tmp_path):
    kit_library = compare.open_library(kit.paths().liberty(compare.CORNER))
    at = compare.conditions(kit_library)
    _, _, leakage, cells = compare.kit_figures(kit_library, "vc_ha_x1", ["S", "CO"], at,
                                               tmp_path / "sta", tmp_path)
    assert cells == "sg13g2_and2_1 + sg13g2_xor2_1"
    expected = kit_leakage_by_text("sg13g2_and2_1") + kit_leakage_by_text("sg13g2_xor2_1")
    assert leakage == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# OpenSTA reports
# ----------------------------------------------------------------------------

def test_report_gives_stages_with_slew_and_load():
    path = compare.read_report(REPORT, "timing.txt", ["S"])["S"]
    assert (path.start, path.arrival) == ("A", pytest.approx(0.326466))
    assert path.stages == (Stage("u1", "sg13g2_xor2_1", "A", "X", 0.0966, 0.009055),
                           Stage("u3", "sg13g2_xor2_1", "B", "X", 0.106196, 0.01147))


@pytest.mark.parametrize("before, after", [
    ("0.106196    0.000000    0.156575 ^ u3/B", "0.106196    0.000000  0.156575 ^ u3/B"),
    ("^ u3/B (sg13g2_xor2_1)", "^ u3/B sg13g2_xor2_1"),
    ("0.326466   data arrival time", "0.326466   data arrival"),
    ("Endpoint: S", "Endpoint: CO"),
])
def test_garbled_report_fails(before, after):
    with pytest.raises(CompareError, match=r"timing\.txt"):
        compare.read_report(REPORT.replace(before, after), "build/compare/timing.txt", ["S"])


def test_report_whose_port_time_differs_from_the_arrival_fails():
    late = REPORT.replace("0.000000    0.326466 ^ S (out)", "0.000000    0.336466 ^ S (out)")
    with pytest.raises(CompareError, match="arrives at 0.326466 but its port at 0.336466"):
        compare.read_report(late, "timing.txt", ["S"])


def test_report_whose_path_starts_at_an_output_fails():
    with pytest.raises(CompareError, match="the path to S lacks its ports"):
        compare.read_report(REPORT.replace("^ A (in)", "^ A (out)"), "timing.txt", ["S"])


def test_mapped_cell_with_a_connection_of_two_bits_fails(tmp_path):
    def netlist(bits):
        body = {"ports": {"A": {"direction": "input", "bits": [2]}, "B": {"direction": "input", "bits": [3]},
                          "X": {"direction": "output", "bits": [4]}},
                "cells": {"u_and": {"type": "sg13g2_and2_1", "connections": {"A": bits, "B": [3], "X": [4]}}}}
        path = tmp_path / "netlist.json"
        path.write_text(json.dumps({"modules": {"hand": body}}))
        return path

    assert "sg13g2_and2_1 u0 (.A(A), .B(B), .X(X));" in compare.mapped_verilog(netlist([2]), "hand")
    with pytest.raises(CompareError, match="instance u_and of hand"):
        compare.mapped_verilog(netlist([2, 3]), "hand")


# ----------------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------------

def test_missing_liberty_file_fails(tmp_path, capsys):
    status = compare.main(["--liberty", str(tmp_path / "nosuch.lib"), "--report", str(tmp_path / "compare.txt")])
    assert status == 2
    assert "nosuch.lib is missing" in capsys.readouterr().err
    assert not (tmp_path / "compare.txt").exists()


def test_missing_cell_fails(tmp_path):
    library = hand_library(tmp_path, cell("hand_x1", {"X": [timing("A", 0.1, 0.2)]}))
    with pytest.raises(CompareError, match=r"cell vc_nosuch_x1 is not in .*hand\.lib"):
        compare.worst_arc(library, "vc_nosuch_x1", "X", 0.15, 0.015)


def test_missing_table_fails(tmp_path):
    half = '    timing () { related_pin : "A";\n' + flat("cell_rise", "delay_2x2", 0.1) + "    }\n"
    library = hand_library(tmp_path, cell("hand_x1", {"X": [half]}))
    with pytest.raises(CompareError, match=r"hand_x1/X.*hand\.lib has 0 cell_fall tables"):
        compare.worst_arc(library, "hand_x1", "X", 0.15, 0.015)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CompareError, match=r"sta \(OpenSTA\) is not on PATH"):
        compare.run_sta(tmp_path, "vc_ha_x1", "", tmp_path / "hand.lib", ["S"], 0.1, 0.01)
