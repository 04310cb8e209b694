# ============================================================================
# test_mult8_path.py    Limit and reads of the mult8 path bench
# ============================================================================

import pytest

from vela_carry.studies import mult8_path
from vela_carry.studies.mult8_path import PathError

ROOT        = mult8_path.ROOT
PENDING_ROW = "block:schematic_path"

DECK = """* three stages
Xu_port_b1  b1_buffered  b1           vdd 0 sg13g2_buf_1
Xu_pp_1_6   pp_1_6       vdd          b1_buffered  vdd 0 sg13g2_and2_1
Xu_p_14     p14          0            pp_1_6       vdd  vdd 0 sg13g2_dfrbpq_1
"""
HELD = """set held {
    u_core/u_pp_1_6/A      1
    u_core/u_p_14/RESET_B  1
}
"""


def pending_keys():
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def wiring_case(tmp_path, deck=DECK, held=HELD):
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / "path.tcl").write_text(held)
    longest, path = mult8_path.read_report(REPORT, "sta.txt")
    mult8_path.check_wiring(tmp_path / "deck.sp", tmp_path / "path.tcl", path)

# Three stages of a report_checks path in the form that the script asks for
BODY = """Startpoint: b[1] (input port clocked by clk)
Endpoint: u_core/u_p_14 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
             0.0000    0.0000    0.0000   clock clk (rise edge)
                       0.0000    0.0000   clock network delay (ideal)
                       0.0000    0.0000 v input external delay
   0.0021    0.0282    0.0023    0.0023 v b[1] (in)
             0.0282    0.0000    0.0023 v u_port_b1/A (sg13g2_buf_1)
   0.0186    0.1079    0.1539    0.1563 v u_port_b1/X (sg13g2_buf_1)
             0.1079    0.0000    0.1563 v u_core/u_pp_1_6/B (sg13g2_and2_1)
   0.0051    0.0454    0.1543    0.3106 v u_core/u_pp_1_6/X (sg13g2_and2_1)
             0.0454    0.0000    0.3106 v u_core/u_p_14/D (sg13g2_dfrbpq_1)
                                 0.3106   data arrival time

             0.0000    8.0000    8.0000   clock clk (rise edge)
                                 8.0000 ^ u_core/u_p_14/CLK (sg13g2_dfrbpq_1)
"""
REPORT = f"mult8_path: longest\n{BODY}\nmult8_path: deck\n{BODY}"


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sta, miss", [(4.4004, True), (4.3996, False), (3.5996, True), (3.6004, False)])
def test_limit_of_ten_percent_either_side(sta, miss):
    comparison = mult8_path.compare(4.0, sta)
    assert comparison.miss is miss
    assert comparison.percent == pytest.approx((sta - 4.0) / 4.0 * 100)


def test_miss_is_printed_plainly():
    assert mult8_path.verdict(mult8_path.compare(4.0, 3.5)).startswith("MISS: OpenSTA is 12.50 % below")


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_delay_line_is_read():
    assert mult8_path.read_delay("d_rise = 4.9e-09\npath_delay_ns       =  4.48099e+00\n", "log") == 4.48099


@pytest.mark.parametrize("text", [
    "",
    "Total analysis time (seconds) = 18.1\n",
    "path_delay_ns = 4.48O99e+00\n",
    "path_delay_ns = nan\n",
    "path_delay_ns = -4.48\n",
    "path_delay_ns = 4.48\npath_delay_ns = 4.49\n",
])
def test_missing_or_garbled_delay_fails(text):
    with pytest.raises(PathError, match="^log: "):
        mult8_path.read_delay(text, "log")


# ----------------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------------

def test_report_gives_delay_from_port_to_d():
    longest, deck = mult8_path.read_report(REPORT, "sta.txt")
    mult8_path.check_longest(longest, deck, "sta.txt")
    assert deck.delay == pytest.approx(0.3106 - 0.0023)
    assert [pin for pin, _ in deck.pins()][::2] == ["b[1]", "u_port_b1/X", "u_core/u_pp_1_6/X"]


@pytest.mark.parametrize("before, after", [
    ("0.3106 v u_core/u_p_14/D", "0.3106 v u_core/u_p_14/Q"),
    ("0.1539    0.1563 v", "0.1539    0.15G3 v"),
    ("0.3106   data arrival time", "0.3110   data arrival time"),
    ("mult8_path: deck\n", ""),
])
def test_garbled_report_fails(before, after):
    with pytest.raises(PathError, match="^sta.txt: "):
        mult8_path.read_report(REPORT.replace(before, after), "sta.txt")


@pytest.mark.parametrize("text", ["", REPORT[:REPORT.index("data arrival time")]])
def test_missing_or_cut_report_fails(text):
    with pytest.raises(PathError, match="^sta.txt: "):
        mult8_path.read_report(text, "sta.txt")


def test_longest_path_elsewhere_fails():
    longest, deck = mult8_path.read_report(REPORT.replace("u_pp_1_6", "u_pp_1_5", 2), "sta.txt")
    with pytest.raises(PathError, match="longest path of mult8 is now"):
        mult8_path.check_longest(longest, deck, "sta.txt")


# ----------------------------------------------------------------------------
# Tools and netlists
# ----------------------------------------------------------------------------

def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(mult8_path.shutil, "which", lambda name: None)
    with pytest.raises(PathError, match="ngspice is not on PATH"):
        mult8_path.run_deck(mult8_path.DECK, tmp_path / "run")


def test_deck_wired_as_the_path_passes(tmp_path):
    wiring_case(tmp_path)


def test_side_input_at_the_other_level_fails(tmp_path):
    deck = DECK.replace("pp_1_6       vdd ", "pp_1_6       0   ")
    with pytest.raises(PathError, match="u_pp_1_6/A is on node 0, where the script holds it at 1"):
        wiring_case(tmp_path, deck=deck)


def test_stage_on_the_wrong_node_fails(tmp_path):
    deck = DECK.replace("vdd          b1_buffered", "vdd          b1         ")
    with pytest.raises(PathError, match="u_pp_1_6/B is on node b1, not on b1_buffered"):
        wiring_case(tmp_path, deck=deck)


def test_instance_short_of_a_node_fails(tmp_path):
    deck = DECK.replace("p14          0 ", "")
    with pytest.raises(PathError, match="instance Xu_p_14 of sg13g2_dfrbpq_1 does not give the nodes"):
        wiring_case(tmp_path, deck=deck)


@pytest.mark.parametrize("held", ["", "set held {\n    u_core/u_pp_1_6/A  high\n}\n"])
def test_missing_or_garbled_held_list_fails(tmp_path, held):
    with pytest.raises(PathError, match="held list"):
        wiring_case(tmp_path, held=held)


def test_ports_out_of_order_fail(tmp_path):
    (tmp_path / "sg13g2_buf_1.spice").write_text(".subckt sg13g2_buf_1 A X VDD VSS\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* probe\n.include sg13g2_buf_1.spice\n.end\n")
    with pytest.raises(PathError, match="ports A X VDD VSS of sg13g2_buf_1 are not the deck's X A VDD VSS"):
        mult8_path.check_includes(deck, tmp_path)


def test_real_deck_times_the_path(tmp_path):
    """The committed deck and script on the built netlists, about half a minute"""
    for folder in ("extracted", "kit"):
        (tmp_path / folder).symlink_to(ROOT / "build" / folder)
    longest, path = mult8_path.run_sta(mult8_path.SCRIPT, tmp_path / "run")
    mult8_path.check_longest(longest, path, "sta.txt")
    mult8_path.check_wiring(mult8_path.DECK, mult8_path.SCRIPT, path)
    delay = mult8_path.run_deck(mult8_path.DECK, tmp_path / "run")

    # Sixteen stages of at least 0.1 ns each, inside the locked 8 ns period
    assert 1.6 < delay < 8.0

    # A gap past the limit stands in signoff/pending, and only then
    comparison = mult8_path.compare(delay, path.delay)
    assert comparison.miss == (PENDING_ROW in pending_keys()), mult8_path.verdict(comparison)
