# ============================================================================
# test_opensta.py    One OpenSTA run and its failures
# ============================================================================

import pytest

from vela_carry import opensta
from vela_carry.opensta import StaError


def test_script_output_comes_back(tmp_path):
    (tmp_path / "hello.tcl").write_text('puts "timed [expr {2 + 3}]"\n')
    text = opensta.run("hello.tcl", tmp_path, tmp_path / "report.txt")
    assert "timed 5" in text
    assert "timed 5" in (tmp_path / "report.txt").read_text()


def test_error_line_fails_with_the_report(tmp_path):
    (tmp_path / "bad.tcl").write_text("read_liberty no_such.lib\n")
    with pytest.raises(StaError, match=r"sta failed on bad.tcl: .*report in .*report.txt"):
        opensta.run("bad.tcl", tmp_path, tmp_path / "report.txt")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match=r"sta \(OpenSTA\) is not on PATH"):
        opensta.run("hello.tcl", tmp_path, tmp_path / "report.txt")


def test_report_of_an_earlier_run_goes_first(tmp_path, monkeypatch):
    (tmp_path / "report.txt").write_text("old\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError):
        opensta.run("hello.tcl", tmp_path, tmp_path / "report.txt")
    assert not (tmp_path / "report.txt").exists()
