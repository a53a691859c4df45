"""The project's SDC (sta/icmil.sdc) and corner table (sta/corners.tcl) against the Icmil
specification, [sta] and [corners]. Both files are evaluated by a Tcl interpreter (Python's
tkinter.Tcl) with the SDC commands replaced by recorders, so the values compared are the values
Tcl sees; OpenSTA then reads the SDC to show the values in effect: the input transition on the
data inputs only (a held input gets none), the output load on the outputs."""
import os
import re
import subprocess
import tkinter

import pytest

from icmil import REPO, spec
from icmil.gates import timed_path, tools

SDC = REPO / "sta" / "icmil.sdc"
CORNERS = REPO / "sta" / "corners.tcl"
STA = spec.load()["sta"]
CORNER_SPEC = spec.load()["corners"]

# The recorder's design: two data inputs and two held ones (::icmil_holds, as sta/timed_path.tcl
# sets it before read_sdc). Ports are "PORT:<name>" objects; get_full_name gives the name back.
RECORDER = r"""
set ::calls {}
set ::icmil_holds {tie_hi 1 tie_lo 0}
proc all_inputs {args} { return {PORT:in_a PORT:tie_hi PORT:in_b PORT:tie_lo} }
proc all_outputs {args} { return ALL_OUTPUTS }
proc get_full_name {obj} { return [string range $obj 5 end] }
foreach cmd {set_units set_input_transition set_load set_timing_derate set_case_analysis} {
  proc $cmd {args} "lappend ::calls \[list $cmd {*}\$args\]"
}
"""
SDC_COMMANDS = {"set_units", "set_input_transition", "set_load", "set_timing_derate",
                "set_case_analysis"}


def tcl():
    return tkinter.Tcl()


@pytest.fixture(scope="module")
def sdc_calls():
    t = tcl()
    t.eval(RECORDER)
    t.eval(f"source {{{SDC}}}")
    calls = []
    for c in t.splitlist(t.eval("set ::calls")):
        calls.append(list(t.splitlist(c)))
    return calls


def only(calls, cmd):
    got = [c[1:] for c in calls if c[0] == cmd]
    assert len(got) == 1, f"{cmd}: {len(got)} calls in {SDC}"
    return got[0]


def test_sdc_has_only_known_commands(sdc_calls):
    # every SDC command the SDC runs is one the recorder records; the rest is Tcl (set, foreach,
    # if, lappend, dict) choosing the data inputs
    assert {c[0] for c in sdc_calls} == SDC_COMMANDS
    text = SDC.read_text()
    words = {line.split()[0] for line in text.splitlines()
             if line.strip() and not line.lstrip().startswith("#")}
    assert words - SDC_COMMANDS <= {"set", "foreach", "if", "}", "lappend"}, words


def test_sdc_needs_the_held_list():
    """Read without ::icmil_holds the SDC stops with an error (no input transition on every
    input by default)."""
    t = tcl()
    t.eval(RECORDER)
    t.eval("unset ::icmil_holds")
    with pytest.raises(tkinter.TclError, match="icmil_holds"):
        t.eval(f"source {{{SDC}}}")


def test_units_are_ps_and_ff(sdc_calls):
    args = only(sdc_calls, "set_units")
    assert dict(zip(args[::2], args[1::2])) == {"-time": "ps", "-capacitance": "fF"}


def test_input_transition_is_the_specification_value_on_data_inputs_only(sdc_calls):
    value, target = only(sdc_calls, "set_input_transition")
    assert float(value) == STA["input_transition_ps"]
    assert sorted(tcl().splitlist(target)) == ["PORT:in_a", "PORT:in_b"]


def test_held_inputs_get_case_analysis(sdc_calls):
    got = sorted(tuple(c[1:]) for c in sdc_calls if c[0] == "set_case_analysis")
    assert got == [("0", "PORT:tie_lo"), ("1", "PORT:tie_hi")]


def test_load_is_the_specification_value(sdc_calls):
    value, target = only(sdc_calls, "set_load")
    assert float(value) == STA["output_load_fF"] and target == "ALL_OUTPUTS"


def test_derates_are_the_specification_values(sdc_calls):
    got = {}
    for args in (c[1:] for c in sdc_calls if c[0] == "set_timing_derate"):
        flags = sorted(a for a in args if a.startswith("-"))
        values = [a for a in args if not a.startswith("-")]
        assert len(values) == 1, args
        key = (next(f for f in flags if f in ("-early", "-late")),
               next(f for f in flags if f in ("-cell_delay", "-net_delay")))
        assert key not in got, f"derate {key} set twice"
        assert len(flags) == 2, f"unexpected flags {flags}"
        got[key] = float(values[0])
    want = {(f"-{el}", f"-{what}_delay"): STA[f"derate_{what}_{el}"]
            for el in ("early", "late") for what in ("cell", "net")}
    assert got == want


@pytest.fixture(scope="module")
def corners_tcl():
    t = tcl()
    t.eval(f"source {{{CORNERS}}}")
    return t


def test_corner_table_matches_specification(corners_tcl):
    t = corners_tcl
    names = set(t.splitlist(t.eval("dict keys $::icmil_corners")))
    assert names == set(CORNER_SPEC)
    for c, want in CORNER_SPEC.items():
        assert float(t.eval(f"icmil_corner {c} vdd_V")) == want["vdd_V"]
        assert float(t.eval(f"icmil_corner {c} temperature_C")) == want["temperature_C"]
        assert t.eval(f"icmil_corner {c} rc") == want["rc"]


def test_corner_liberty_naming_is_the_gates_default(corners_tcl, tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    for c in CORNER_SPEC:
        for kind in ("plain", "extracted"):
            got = corners_tcl.eval(f"icmil_liberty {{{tmp_path}}} {c} {kind}")
            assert got == str(tools.default_liberty(c, kind))
            assert got.endswith(f"icmil_{c}_{kind}.lib")


def test_rc_set_is_the_platform_file(corners_tcl):
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME must be set: the platform RC file is found through it"
    rc_sets = set(corners_tcl.splitlist(corners_tcl.eval("dict keys $::icmil_rc_sets")))
    assert {v["rc"] for v in CORNER_SPEC.values()} == rc_sets == {"platform_rc"}
    for c in CORNER_SPEC:
        f = corners_tcl.eval(f"icmil_rc_file {c}")
        assert f == os.path.join(flow, "platforms", "asap7", "setRC.tcl")
        assert os.path.isfile(f)
        assert "set_layer_rc" in open(f).read()


def test_unknown_corner_is_an_error(corners_tcl):
    with pytest.raises(tkinter.TclError, match="not in the Icmil corner table"):
        corners_tcl.eval("icmil_corner XX vdd_V")


def test_timed_path_gate_reads_this_sdc():
    assert timed_path.SDC == SDC
    assert re.search(r"^read_sdc \$::env\(ICMIL_SDC\)", timed_path.SCRIPT.read_text(), re.M)


def test_opensta_applies_the_values(tmp_path):
    """OpenSTA reads the SDC with the made-up library: the input slew on the data input and the
    output load are the specification's, the held input and the NAND2 pin it feeds carry no
    transition (slew 0, Icmil specification, [sta]), and it prints no warning."""
    lib = REPO / "tests" / "cases" / "made_up_three_cells.lib"
    v = tmp_path / "one.v"
    v.write_text("module one (a, t, y);\n  input a, t;\n  output y;\n  wire n;\n"
                 "  INVx8_ASAP7_75t_R u1 (.A(a), .Y(n));\n"
                 "  NAND2xp5_ASAP7_75t_R u2 (.A(n), .B(t), .Y(y));\nendmodule\n")
    script = tmp_path / "s.tcl"
    script.write_text(f"read_liberty {lib}\nread_verilog {v}\nlink_design one\n"
                      f"set ::icmil_holds {{t 1}}\nread_sdc {SDC}\n"
                      "report_checks -unconstrained -fields {slew cap} -digits 4\n"
                      "foreach p {u1/A u2/B} { foreach e {rise fall} {\n"
                      "  puts \"SLEW $p $e [get_property [get_pins $p] slew_max_$e]\" } }\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and tools.problem_lines(out, [str(lib), str(v), str(SDC)]) == [], out
    rows = {m.group(3): (m.group(1), m.group(2)) for m in
            re.finditer(r"^\s*([\d.]+)?\s+([\d.]+)\s+[\d.]+\s+[\d.]+\s+[\^v]\s+(\S+)", out, re.M)}
    assert float(rows["a"][1]) == STA["input_transition_ps"]            # slew at the input port
    assert float(rows["u2/Y"][0]) == STA["output_load_fF"]              # load on the output net
    slews = {(m.group(1), m.group(2)): float(m.group(3))
             for m in re.finditer(r"^SLEW (\S+) (rise|fall) (\S+)$", out, re.M)}
    assert slews == {("u1/A", "rise"): STA["input_transition_ps"],
                     ("u1/A", "fall"): STA["input_transition_ps"],
                     ("u2/B", "rise"): 0.0, ("u2/B", "fall"): 0.0}, out
