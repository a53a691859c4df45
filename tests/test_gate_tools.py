"""The sign-off gates' shared helpers (icmil/gates/tools.py): how a tool's end is put in words
(a crash named by its signal), the verdict figure at the head of a summary, and the guard that a
gate whose verdict passes over zero items is written as failed."""
import argparse
import json

import pytest

from icmil.gates import tools


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


@pytest.mark.parametrize("rc, want", [
    (3, "exited with status 3"),
    (-11, "was killed by signal 11 (SIGSEGV): it crashed"),
    (-6, "was killed by signal 6 (SIGABRT): it crashed"),
    (139, "exited with status 139 (128 + signal 11, SIGSEGV: a crash)"),
    (None, "gave no exit status"),
])
def test_exit_text(rc, want):
    assert tools.exit_text(rc) == want


def test_run_failure_names_time_out_crash_and_status():
    assert tools.run_failure(tools.ToolRun(["x"], None, "", "", 1.2, True), "OpenSTA") == \
        "OpenSTA did not finish within 1 s (stopped)"
    assert tools.run_failure(tools.ToolRun(["x"], -11, "", "", 0.1), "Yosys") == \
        "Yosys was killed by signal 11 (SIGSEGV): it crashed"
    assert tools.run_failure(tools.ToolRun(["x"], 0, "", "", 0.1), "Yosys") is None


def test_verdict_text():
    assert tools.verdict_text(0.6834, "a b c") == "largest error/bound 0.683 (a b c)"
    assert tools.verdict_text(1.0, "p", "bound 10% of SPICE") == \
        "largest error/bound 1.000 (p; bound 10% of SPICE)"
    assert tools.verdict_text(None, None) == "largest error/bound n/a (no item judged against a bound)"
    assert tools.verdict_text(2.81e-6, "x") == "largest error/bound 2.8e-06 (x)"
    assert tools.verdict_text(0.0, "x") == "largest error/bound 0.000 (x)"
    assert tools.count_text(0, "line(s)") == "0 failing line(s) (limit 0)"


def _parser():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="TT")
    ap.add_argument("--netlist", default="plain")
    return ap


@pytest.mark.parametrize("items, rc", [([], 1), ([{"item": "x", "passed": True}], 0)])
def test_a_passing_verdict_over_zero_items_is_written_failed(build, capsys, items, rc):
    def run(_args):
        return 0, 0, True, items, "all good", {}
    assert tools.gate_main("made_up", _parser(), run, []) == rc
    doc = json.loads((build / "gates" / "made_up_TT_plain.json").read_text())
    assert doc["passed"] is (rc == 0)
    if rc:
        assert doc["summary"] == "no item judged (a gate with zero items fails); all good"
        assert "made_up TT plain: FAIL: no item judged" in capsys.readouterr().out
