"""The project's SDC (sta/icmil.sdc), corner table (sta/corners.tcl) and the limits its STA gates
use against the Icmil specification, [sta], [corners] and [accuracy]. Both files are evaluated by
a Tcl interpreter (Python's tkinter.Tcl) with the SDC commands replaced by recorders, so the values
compared are the values Tcl sees; OpenSTA then reads the SDC to show the values in effect: the
input transition on the data inputs only (a held input gets none), the output load on the outputs.
The comparisons are functions (sdc_mismatches, corner_mismatches, limit_mismatches) run on the
project's files, which must give none, and on planted copies: one value too high or too low, or
one corner wrong while the others are right, each of which must give exactly one mismatch naming
the value or the corner."""
import os
import re
import subprocess
import tkinter

import pytest

from icmil import REPO, spec
from icmil.gates import dcalc, multicorner, timed_path, tools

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


def recorded_calls(sdc_text):
    """The SDC commands an SDC text runs, as [command, arg, ...] lists."""
    t = tcl()
    t.eval(RECORDER)
    t.eval(sdc_text)
    return [list(t.splitlist(c)) for c in t.splitlist(t.eval("set ::calls"))]


@pytest.fixture(scope="module")
def sdc_calls():
    return recorded_calls(SDC.read_text())


def sdc_mismatches(calls):
    """Messages naming each SDC value that differs from the Icmil specification, [sta]: the input
    transition, the output load and the four derates (each set exactly once)."""
    bad = []
    for cmd, key in (("set_input_transition", "input_transition_ps"), ("set_load", "output_load_fF")):
        got = [c[1] for c in calls if c[0] == cmd]
        if len(got) != 1:
            bad.append(f"{cmd}: set {len(got)} times")
        elif float(got[0]) != STA[key]:
            bad.append(f"{cmd} {got[0]}, specification [sta] {key} = {STA[key]}")
    seen = {}
    for args in (c[1:] for c in calls if c[0] == "set_timing_derate"):
        flags = [a for a in args if a.startswith("-")]
        values = [a for a in args if not a.startswith("-")]
        el = [f[1:] for f in flags if f in ("-early", "-late")]
        what = [f[1:-6] for f in flags if f in ("-cell_delay", "-net_delay")]
        if len(values) != 1 or len(el) != 1 or len(what) != 1 or len(flags) != 2:
            bad.append(f"set_timing_derate {' '.join(args)}: not one of -early/-late, "
                       f"-cell_delay/-net_delay and a value")
            continue
        seen.setdefault(f"derate_{what[0]}_{el[0]}", []).append(float(values[0]))
    for key in ("derate_cell_early", "derate_cell_late", "derate_net_early", "derate_net_late"):
        got = seen.get(key, [])
        if len(got) != 1:
            bad.append(f"{key}: set {len(got)} times")
        elif got[0] != STA[key]:
            bad.append(f"{key} {got[0]:g}, specification [sta] {key} = {STA[key]:g}")
    return bad


def test_sdc_values_match_the_specification(sdc_calls):
    assert sdc_mismatches(sdc_calls) == []


# (SDC line as written, key of the mismatch message, the specification's value)
PLANT_SDC = [("set_input_transition 30.0 $icmil_data_inputs", "set_input_transition",
              STA["input_transition_ps"]),
             ("set_load 3.0 [all_outputs]", "set_load", STA["output_load_fF"])] + [
    (f"set_timing_derate -{el} -{what}_delay 1.0", f"derate_{what}_{el}", STA[f"derate_{what}_{el}"])
    for el in ("early", "late") for what in ("cell", "net")]


@pytest.mark.parametrize("line, key, value", PLANT_SDC, ids=[k for _l, k, _v in PLANT_SDC])
@pytest.mark.parametrize("side", ["too high", "too low"])
def test_planted_sdc_value_fails_naming_it(line, key, value, side):
    text = SDC.read_text()
    assert text.count(line) == 1, f"{line!r} not once in {SDC}"
    wrong = value * (1.01 if side == "too high" else 0.99)
    head = line.rsplit(" ", 1)[0] if key.startswith("derate") else line.split(" ", 1)[0]
    tail = "" if key.startswith("derate") else " " + line.split(" ", 2)[2]
    planted = text.replace(line, f"{head} {wrong!r}{tail}")
    bad = sdc_mismatches(recorded_calls(planted))
    assert len(bad) == 1 and bad[0].startswith(f"{key} {wrong:g}" if key.startswith("derate")
                                               else f"{key} {wrong!r}"), bad
    assert f"= {value:g}" in bad[0] or f"= {value}" in bad[0]


@pytest.mark.parametrize("extra, why", [
    ("set_load 3.0 [all_outputs]", "set_load: set 2 times"),
    ("set_timing_derate -late -net_delay 1.0", "derate_net_late: set 2 times"),
    ("set_timing_derate -late 1.0", "not one of -early/-late"),
])
def test_planted_sdc_repeat_or_unreadable_derate_fails(extra, why):
    bad = sdc_mismatches(recorded_calls(SDC.read_text() + extra + "\n"))
    assert len(bad) == 1 and why in bad[0], bad


def test_dcalc_gate_sdc_has_the_same_values():
    """The calculator gate's SDC (written from the specification by icmil.gates.dcalc, read in
    the multi-corner session too) gives the same values as sta/icmil.sdc."""
    assert sdc_mismatches(recorded_calls(dcalc.sdc_text())) == []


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


def corner_mismatches(t, build):
    """Messages, each naming its corner, for every entry of the corner table (a Tcl interpreter
    that sourced sta/corners.tcl) that differs from the Icmil specification, [corners]: supply,
    temperature, RC set, and the library file, which must be the one the gates read by default
    (tools.default_liberty under `build`) for both netlist kinds."""
    bad = []
    names = list(t.splitlist(t.eval("dict keys $::icmil_corners")))
    for c in sorted(set(CORNER_SPEC) ^ set(names)):
        bad.append(f"corner {c}: {'missing from' if c in CORNER_SPEC else 'not in the specification but in'} "
                   f"the corner table")
    for c in [c for c in CORNER_SPEC if c in names]:
        want = spec.corner(c)
        for key in ("vdd_V", "temperature_C"):
            got = t.eval(f"icmil_corner {c} {key}")
            try:
                off = float(got) != want[key]
            except ValueError:
                off = True
            if off:
                bad.append(f"corner {c}: {key} {got}, specification {want[key]:g}")
        got = t.eval(f"icmil_corner {c} rc")
        if got != want["rc"]:
            bad.append(f"corner {c}: rc {got}, specification {want['rc']}")
        for kind in ("plain", "extracted"):
            got = t.eval(f"icmil_liberty {{{build}}} {c} {kind}")
            if got != str(tools.default_liberty(c, kind)):
                bad.append(f"corner {c}: liberty {os.path.basename(got)} for {kind}, the gates read "
                           f"{tools.default_liberty(c, kind).name}")
    return bad


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    return tmp_path


def test_corner_table_matches_specification(corners_tcl, build):
    t = corners_tcl
    names = set(t.splitlist(t.eval("dict keys $::icmil_corners")))
    assert names == set(CORNER_SPEC) == {"TT", "FF", "SS"}
    for c, want in CORNER_SPEC.items():
        assert float(t.eval(f"icmil_corner {c} vdd_V")) == want["vdd_V"]
        assert float(t.eval(f"icmil_corner {c} temperature_C")) == want["temperature_C"]
        assert t.eval(f"icmil_corner {c} rc") == want["rc"]
    assert corner_mismatches(t, build) == []


def _other(c):
    names = list(CORNER_SPEC)
    return names[(names.index(c) + 1) % len(names)]


# term -> {side: function(corner) -> the planted value}; vdd and temperature just off the
# specification's value on each side, the RC set and the library file another corner's or a
# made-up one.
PLANTS = {
    "vdd_V": {"too high": lambda c: CORNER_SPEC[c]["vdd_V"] + 0.01,
              "too low": lambda c: CORNER_SPEC[c]["vdd_V"] - 0.01},
    "temperature_C": {"too high": lambda c: CORNER_SPEC[c]["temperature_C"] + 1,
                      "too low": lambda c: CORNER_SPEC[c]["temperature_C"] - 1},
    "rc": {"made-up set": lambda c: "other_rc", "empty": lambda c: "{}"},
    "liberty": {"another corner's file": lambda c: f"icmil_{_other(c)}_%s.lib",
                "one kind for both": lambda c: f"icmil_{c}_extracted.lib"},
}


@pytest.mark.parametrize("corner", list(CORNER_SPEC))
@pytest.mark.parametrize("term, side", [(t, s) for t, sides in PLANTS.items() for s in sides])
def test_one_corner_planted_wrong_fails_naming_that_corner(build, corner, term, side):
    """One corner's entry planted wrong (the other corners as written): exactly that corner is
    named, with that term."""
    t = tcl()
    t.eval(f"source {{{CORNERS}}}")
    value = PLANTS[term][side](corner)
    t.eval(f"dict set ::icmil_corners {corner} {term} {value}")
    bad = corner_mismatches(t, build)
    assert bad, (corner, term, side)
    assert all(b.startswith(f"corner {corner}: {'liberty' if term == 'liberty' else term} ")
               for b in bad), bad
    others = [c for c in CORNER_SPEC if c != corner]
    assert not any(f"corner {c}:" in b for b in bad for c in others)
    if term in ("vdd_V", "temperature_C"):
        assert bad == [f"corner {corner}: {term} {value:g}, specification {CORNER_SPEC[corner][term]:g}"] \
            or bad == [f"corner {corner}: {term} {value}, specification {CORNER_SPEC[corner][term]:g}"], bad


@pytest.mark.parametrize("change, why", [
    ("dict unset ::icmil_corners SS", "corner SS: missing from the corner table"),
    ("dict set ::icmil_corners XX {liberty icmil_XX_%s.lib vdd_V 1 temperature_C 1 rc platform_rc}",
     "corner XX: not in the specification but in the corner table"),
])
def test_corner_missing_or_extra_fails_naming_it(build, change, why):
    t = tcl()
    t.eval(f"source {{{CORNERS}}}")
    t.eval(change)
    assert corner_mismatches(t, build) == [why]


# ---------------------------------------------------------------- limits ---------------------

def project_limits():
    """The limits the STA gates judge with, as they read them: {specification key: value}."""
    return {"dcalc_vs_opensta_rel": multicorner.dcalc_limit(),
            "timed_path_rel": timed_path.timed_path_rel()}


def limit_mismatches(values):
    acc = spec.accuracy()
    return [f"{k} {v:g}, specification [accuracy] {k} = {acc[k]:g}"
            for k, v in values.items() if v != acc[k]]


def test_gate_limits_are_the_specification_values():
    assert limit_mismatches(project_limits()) == []


@pytest.mark.parametrize("key", ["dcalc_vs_opensta_rel", "timed_path_rel"])
@pytest.mark.parametrize("factor", [1.001, 0.999])
def test_planted_limit_fails_naming_it(key, factor):
    values = project_limits()
    values[key] *= factor
    bad = limit_mismatches(values)
    assert len(bad) == 1 and bad[0].startswith(f"{key} {values[key]:g}, specification"), bad


@pytest.mark.parametrize("key, reader", [("dcalc_vs_opensta_rel", lambda: multicorner.dcalc_limit()),
                                         ("timed_path_rel", lambda: timed_path.timed_path_rel())])
@pytest.mark.parametrize("factor", [1.5, 0.5])
def test_gate_limits_are_read_not_typed(monkeypatch, key, reader, factor):
    """A specification with the limit changed (too high, too low): the gates judge with that."""
    acc = dict(spec.accuracy())
    acc[key] *= factor
    monkeypatch.setattr(spec, "accuracy", lambda: acc)
    assert reader() == acc[key] != spec.load()["accuracy"][key]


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
