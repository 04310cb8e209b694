# ============================================================================
# test_between.py    Tests of the probe between Liberty index points
# ============================================================================

import math
import os
import re

import pytest

from vela_carry import liberty, opensta, spec
from vela_carry.models import between
from vela_carry.models.between import BetweenError, Case, Figure

from test_buffer_edge import pending_keys

ROOT    = between.ROOT
SPEC    = spec.load()
GRID    = SPEC.characterisation
CORNERS = tuple(corner.name for corner in SPEC.corners)

LIBRARY = """library (nokit) {
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  cell (nokit_inv) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay) {
          values ("0.1, 0.3", "0.2, 0.4");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay) {
          values ("0.1, 0.3", "0.2, 0.4");
        }
        cell_rise (delay) {
          values ("0.1, 0.3", "0.2, 0.4");
        }
      }
    }
  }
}
"""


def figure(ngspice_ps, entry_ps, output="S"):
    return Figure("nokit_fa", CORNERS[0], "A", "B&CI", output, "cell_rise", 0.05, 0.01,
                  ngspice_ps / 1e3, entry_ps / 1e3)


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ngspice_ps, entry_ps, inside", [
    # 5 % of 100 ps is wider than 2 ps
    (100.0, 94.99, False), (100.0, 95.01, True), (100.0, 105.01, False), (100.0, 104.99, True),
    # 2 ps is wider than 5 % of 20 ps
    (20.0, 17.99, False), (20.0, 18.01, True), (20.0, 22.01, False), (20.0, 21.99, True),
])
def test_bound_is_five_percent_or_two_ps(ngspice_ps, entry_ps, inside):
    assert (between.past_bound(ngspice_ps / 1e3, entry_ps / 1e3) <= 0) == inside


def test_figure_reads_off_and_past_in_ps():
    item = figure(100.5, 94.1)
    assert item.off_ps == pytest.approx(-6.4)
    assert item.share == pytest.approx(-6.4 / 100.5)
    assert item.past_ps == pytest.approx(6.4 - 5.025)


@pytest.mark.parametrize("ngspice_ns, entry_ns", [(0.0, 0.1), (-0.1, 0.1), (math.nan, 0.1), (0.1, math.inf)])
def test_garbled_figure_fails(ngspice_ns, entry_ns):
    with pytest.raises(BetweenError, match="cannot be held against"):
        between.past_bound(ngspice_ns, entry_ns)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_furthest_past_in_either_order(order):
    near, far = figure(100.0, 94.0, "S"), figure(100.0, 93.0, "CO")
    assert between.worst([near, far][::order]) is far


@pytest.mark.parametrize("order", [1, -1])
def test_worst_inside_is_furthest_off_in_either_order(order):
    near, far = figure(100.0, 99.0, "S"), figure(100.0, 102.0, "CO")
    assert between.worst([near, far][::order]) is far


@pytest.mark.parametrize("order", [1, -1])
def test_furthest_is_largest_share_either_side_in_either_order(order):
    below, above = figure(100.0, 96.0, "S"), figure(20.0, 20.9, "CO")
    assert between.furthest([below, above][::order]) is above
    assert between.worst([below, above][::order]) is below


def test_report_lists_each_miss_once():
    text = between.render([figure(100.0, 94.0, "S"), figure(100.0, 99.0, "CO")])
    assert "1 of 2 figures past 5% or 2 ps" in text
    assert text.count("-6.00%") == 4
    assert text.count("-1.00%") == 1


def test_worst_of_nothing_fails():
    with pytest.raises(BetweenError, match="no figure"):
        between.worst([])
    with pytest.raises(BetweenError, match="no figure"):
        between.furthest([])


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

CASE = """[[case]]
key     = "case:nokit_between"
slew_ns = 0.05
load_pf = 0.010
corners = ["typ_1p20V_25C"]
"""


def cases_file(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


def test_cases_read(tmp_path):
    found = between.read_cases(cases_file(tmp_path, CASE), CORNERS)
    assert found == [Case("case:nokit_between", 0.05, 0.01, ("typ_1p20V_25C",))]


@pytest.mark.parametrize("old, new, message", [
    ("0.05", "0", "slew_ns 0 is not a number above zero"),
    ("0.010", '"ten"', "load_pf 'ten' is not a number above zero"),
    ("case:nokit_between", "nokit:between", "is not a case: row"),
    ('"typ_1p20V_25C"', '"nokit_1p20V_25C"', "are not corners of the specification"),
    ("corners", "corner", "needs exactly key, slew_ns, load_pf and corners"),
    ("[[case]]", "[[cases]]", "unknown key cases"),
    ("load_pf = 0.010", "load_pf = [0.010", "Unclosed array"),
])
def test_garbled_case_fails(tmp_path, old, new, message):
    assert old in CASE
    with pytest.raises(BetweenError, match=message):
        between.read_cases(cases_file(tmp_path, CASE.replace(old, new)), CORNERS)


def test_case_points_gather_by_corner():
    cases = [Case("case:nokit", 0.05, 0.01, CORNERS[:2]), Case("case:nokit", 1.885, 0.0122, CORNERS[1:2])]
    assert between.case_points(cases) == {CORNERS[0]: [(0.05, 0.01)],
                                          CORNERS[1]: [(0.05, 0.01), (1.885, 0.0122)]}


def test_missing_or_empty_cases_fail(tmp_path):
    with pytest.raises(BetweenError, match="is missing"):
        between.read_cases(tmp_path / "nokit.toml", CORNERS)
    with pytest.raises(BetweenError, match="holds no"):
        between.read_cases(cases_file(tmp_path, "# none\n"), CORNERS)


def test_span_centres_lie_between_the_points():
    found = between.span_centres(GRID)
    slews, loads = len(GRID.slews_ns), len(GRID.loads_pf)
    assert len(found) == (slews - 1) * (loads - 1) + slews * (loads - 1) + (slews - 1) * loads
    assert not any(slew in GRID.slews_ns and load in GRID.loads_pf for slew, load in found)
    middle = ((GRID.slews_ns[0] + GRID.slews_ns[1]) / 2, (GRID.loads_pf[0] + GRID.loads_pf[1]) / 2)
    assert middle in found


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_table_is_read_between_its_points():
    library = liberty.parse(LIBRARY)
    group = between.timing_group(library, "nokit_inv", "Y", "A", "!B", "nokit.lib")
    assert between.table_value(library, group, "cell_rise", 0.2, 0.02, "nokit.lib") == pytest.approx(0.25)


@pytest.mark.parametrize("pin, when, message", [
    ("A", "nokit", "0 timing groups"),
    ("C", "!B", "0 timing groups"),
])
def test_missing_timing_group_fails(pin, when, message):
    library = liberty.parse(LIBRARY)
    with pytest.raises(BetweenError, match=message):
        between.timing_group(library, "nokit_inv", "Y", pin, when, "nokit.lib")


def test_table_outside_or_twice_fails():
    library = liberty.parse(LIBRARY)
    group = between.timing_group(library, "nokit_inv", "Y", "A", "!B", "nokit.lib")
    with pytest.raises(BetweenError, match="outside index_2"):
        between.table_value(library, group, "cell_rise", 0.2, 0.031, "nokit.lib")
    twice = between.timing_group(library, "nokit_inv", "Y", "A", "B", "nokit.lib")
    with pytest.raises(BetweenError, match="2 cell_rise tables"):
        between.table_value(library, twice, "cell_rise", 0.2, 0.02, "nokit.lib")
    with pytest.raises(BetweenError, match="no cell"):
        between.timing_group(library, "nokit_nand", "Y", "A", "!B", "nokit.lib")


STA_SCRIPT = """read_liberty {library}
read_verilog alone.v
link_design alone
set_cmd_units -time ns -capacitance pF
set_input_transition {slew} [all_inputs]
set_load {load} [all_outputs]
report_dcalc -from u0/CI -to u0/S -digits 6
"""
STA_NETLIST = """module alone (A, B, CI, S, CO);
  input A; input B; input CI; output S; output CO;
  vc_fa_mirror_x1 u0 (.A(A), .B(B), .CI(CI), .S(S), .CO(CO));
endmodule
"""


def test_tables_read_as_opensta_reads_them(tmp_path):
    """OpenSTA's table values from CI to S of vc_fa_mirror_x1 between the grid points"""
    path = ROOT / "lib" / f"vela_carry_{CORNERS[0]}.lib"
    slew, load = 0.05, 0.010
    (tmp_path / "alone.v").write_text(STA_NETLIST)
    (tmp_path / "dcalc.tcl").write_text(STA_SCRIPT.format(library=path, slew=slew, load=load))
    text = opensta.run("dcalc.tcl", tmp_path, tmp_path / "dcalc.txt")
    printed = sorted(float(value) for value in re.findall(r"^Table value = (\S+)", text, re.M))

    library = liberty.read(path)
    pin = library.child("cell", "vc_fa_mirror_x1").child("pin", "S")
    ours = []
    for group in pin.children("timing"):
        if group.text("related_pin") != "CI":
            continue
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            ours.append(between.table_value(library, group, kind, slew, load, str(path)))

    # Four side states, two edges, a delay and a slew each
    assert len(printed) == len(ours) == 16
    assert printed == pytest.approx(sorted(ours), abs=2e-6)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def test_probe_at_a_grid_point_gives_the_table_entry():
    """The probe measures as the characteriser does, whose entries signoff's arcs check simulates"""
    libraries = between.library_paths(ROOT / "lib", CORNERS[:1])
    point = (GRID.nominal_slew_ns, GRID.nominal_load_pf)
    figures = between.probe({CORNERS[0]: [point]}, libraries, os.cpu_count(), cell_names=("vc_maj3_x1",))
    assert len(figures) == 6 * 4
    assert max(abs(item.share) for item in figures) < 1e-4


def test_listed_cases_hold_their_bound_or_stand_in_pending():
    """Every arc of the four cells at the cases' points, about half a minute on eight cores"""
    cases = between.read_cases(ROOT / between.CASES, CORNERS)
    points = between.case_points(cases)
    libraries = between.library_paths(ROOT / "lib", points)
    figures = between.probe(points, libraries, os.cpu_count())
    report = ROOT / between.REPORT
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(between.render(figures))

    # Each timing group gives a delay and a transition on both edges at each point
    for name, found in points.items():
        library = liberty.read(libraries[name])
        groups = sum(len(pin.children("timing")) for cell in between.CELLS
                     for pin in library.child("cell", cell).children("pin"))
        assert len([item for item in figures if item.corner == name]) == len(found) * groups * 4

    # A key whose cases miss stands in signoff/pending, and only then
    missed = {case.key: False for case in cases}
    lines = []
    for case in cases:
        found = [item for item in figures if (item.slew_ns, item.load_pf) == (case.slew_ns, case.load_pf)
                 and item.corner in case.corners]
        miss = between.worst(found)
        missed[case.key] |= miss.past_ps > 0
        lines.append(f"{case.key} at {case.slew_ns} ns and {case.load_pf} pF: worst {miss.cell} {miss.pin} "
                     f"to {miss.output} {miss.table} at {miss.corner}, {miss.share:+.2%}, "
                     f"{max(miss.past_ps, 0):.2f} ps past")
    listed = pending_keys()
    assert {key for key, miss in missed.items() if miss} == set(missed) & listed, "\n".join(lines)
