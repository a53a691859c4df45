"""Tests of the dcalc gate (icmil/gates/dcalc.py, sta/dcalc.tcl): the calculator against OpenSTA
report_dcalc, its judge at the Icmil specification [accuracy] limit, and its failures on missing
or garbled input (a check that cannot run must fail)."""
import json
import os
import re
import stat
from pathlib import Path

import pytest

from icmil import REPO, IcmilError, calc, spec
from icmil.gates import dcalc, tools
from icmil.reference import judge as refjudge

import fake_tools
import liberty_edit

CASES = REPO / "tests" / "cases"
LIB = CASES / "calc_synthetic.lib"
LIB_NS = CASES / "calc_synthetic_ns_pf.lib"
NET = CASES / "dcalc_small.v"
TOP = "dcalc_small"
TAG = "TT_extracted"
LIMIT = spec.accuracy()["dcalc_vs_opensta_rel"]


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


@pytest.fixture(scope="module")
def sta_text(tmp_path_factory):
    """The real OpenSTA output of sta/dcalc.tcl on the synthetic library (run once)."""
    return dcalc.sta_output(LIB, NET, TOP, tmp_path_factory.mktemp("sta"))


@pytest.fixture(scope="module")
def sta(sta_text):
    return dcalc.parse_report(sta_text)


@pytest.fixture(scope="module")
def calc_rows():
    return calc.run(LIB, NET, TOP)


def result(build):
    return json.loads((build / "gates" / f"dcalc_{TAG}.json").read_text())


def gate(liberty=LIB, verilog=NET, top=TOP, extra=()):
    return dcalc.main(["--liberty", str(liberty), "--verilog", str(verilog), "--top", top,
                       "--tag", TAG, *extra])


# ----------------------------------------------------------------------------- end to end

def test_end_to_end_agrees_within_spec_for_max_and_min(build, capsys):
    assert gate() == 0
    out = capsys.readouterr().out
    assert "PASS" in out and len(out.strip().splitlines()) == 1
    r = result(build)
    assert r["gate"] == "dcalc" and r["passed"] is True and r["limit"] == LIMIT
    assert r["figure"] is not None and r["figure"] <= LIMIT
    w = max(r["items"], key=lambda i: i["value"])
    assert r["summary"].startswith(tools.verdict_text(w["value"] / LIMIT, w["item"]) + "; ")
    assert r["worst_ratio_to_limit"] == pytest.approx(r["figure"] / LIMIT)
    assert len(r["items"]) == 48
    assert {i["analysis"] for i in r["items"]} == {"max", "min"}
    assert all(i["passed"] and i["value"] <= LIMIT for i in r["items"])
    sdc = (build / "gates" / f"dcalc_{TAG}" / "icmil_dcalc.sdc").read_text()
    s = spec.load()["sta"]
    assert f"set_input_transition {float(s['input_transition_ps'])} [all_inputs]" in sdc
    assert f"set_load {float(s['output_load_fF'])} [all_outputs]" in sdc


def test_end_to_end_covers_extrapolation_both_axes(calc_rows):
    lib = calc.Library(LIB)
    below = above = False
    for r in calc_rows:
        arc = [a for a in lib.cells[r["cell"]]["arcs"] if a["related_pin"] == r["from_pin"]][0]
        slew_axis, load_axis, _ = refjudge.table_axes(lib.header, arc["tables"]["cell_rise"])
        below |= r["in_slew_ps"] < slew_axis[0]
        above |= r["load_fF"] > load_axis[-1]
    assert below and above


def test_end_to_end_library_in_ns_and_pf(build):
    assert gate(liberty=LIB_NS) == 0
    assert result(build)["passed"] is True


def test_end_to_end_driver_pin_cap_and_plain_capacitance(tmp_path, build):
    """OpenSTA adds the driver's output-pin capacitance and uses `capacitance` for both edges and
    both analyses when a receiver pin has nothing else; the calculator must agree."""
    text = LIB.read_text()
    text = text.replace('function : "(!A) + (!B)";',
                        'function : "(!A) + (!B)";\n      capacitance : 0.7;')
    old = ("      capacitance : 2.78;\n      rise_capacitance : 2.78;\n"
           "      rise_capacitance_range (2.31, 2.78);\n      fall_capacitance : 2.49;\n"
           "      fall_capacitance_range (2.05, 2.49);\n")
    assert old in text
    text = text.replace(old, "      capacitance : 2.78;\n")
    lib = tmp_path / "variant.lib"
    lib.write_text(text)
    assert gate(liberty=lib) == 0
    items = result(build)["items"]
    u7 = [i for i in items if i["instance"] == "u7"]
    assert all(i["load_fF"]["sta"] == pytest.approx(3.7) for i in u7)


def test_end_to_end_negative_extrapolated_slew_is_clipped(tmp_path, build):
    """INVx8 fall_transition made small at 40 ps so that extrapolation to 30 ps goes negative:
    OpenSTA prints the negative table value, clips it to 0 and propagates 0; so does the calculator."""
    old = '"11.52036, 16.68078, 24.88629, 39.4227, 61.85675"'
    text = LIB.read_text()
    assert text.count(old) == 1
    lib = tmp_path / "neg.lib"
    lib.write_text(text.replace(old, '"1.5, 2.0, 3.0, 4.0, 5.0"'))
    assert gate(liberty=lib) == 0
    items = result(build)["items"]
    clipped = [i for i in items if i["instance"] == "u1" and i["out_edge"] == "fall"]
    assert len(clipped) == 2
    assert all(i["out_slew_ps"]["sta"] == 0.0 == i["out_slew_ps"]["calc"] for i in clipped)
    assert "Negative slew clipped" in (build / "gates" / f"dcalc_{TAG}" / "sta.log").read_text()


# ----------------------------------------------------------------------------- OpenSTA facts

def test_opensta_uses_receiver_cap_of_the_output_edge_and_range_ends(sta):
    # u1 drives u2/A, u3/B, u7/B (calc_synthetic.lib values)
    assert sta[("u1", "A", "Y", "", "fall", "rise", "max")]["load_fF"] == pytest.approx(0.533 + 0.561 + 0.571)
    assert sta[("u1", "A", "Y", "", "rise", "fall", "max")]["load_fF"] == pytest.approx(0.478 + 0.588 + 0.602)
    assert sta[("u1", "A", "Y", "", "fall", "rise", "min")]["load_fF"] == pytest.approx(0.412 + 0.489 + 0.447)
    assert sta[("u1", "A", "Y", "", "rise", "fall", "min")]["load_fF"] == pytest.approx(0.391 + 0.466 + 0.463)


def test_opensta_keeps_max_slew_for_max_and_min_slew_for_min(sta):
    for an, pick in (("max", max), ("min", min)):
        for e_in, e_out in (("rise", "fall"), ("fall", "rise")):
            a = sta[("u2", "A", "Y", "", e_in, e_out, an)]["out_slew_ps"]
            b = sta[("u2", "B", "Y", "", e_in, e_out, an)]["out_slew_ps"]
            assert a != pytest.approx(b)
            got = sta[("u4", "A", "Y", "", e_out, "rise" if e_out == "fall" else "fall", an)]["in_slew_ps"]
            assert got == pytest.approx(pick(a, b), rel=1e-6)


def test_opensta_extrapolates_linearly_below_the_slew_axis(sta):
    lib = calc.Library(LIB)
    t = lib.cells["INVx8_ASAP7_75t_R"]["arcs"][0]["tables"]["cell_fall"]
    s = sta[("u1", "A", "Y", "", "rise", "fall", "max")]
    c = s["load_fF"]
    at40, at75 = calc.lookup(t, 40.0, c), calc.lookup(t, 75.0, c)
    assert s["in_slew_ps"] == 30.0
    assert s["delay_ps"] == pytest.approx(at40 - 10.0 * (at75 - at40) / 35.0, rel=1e-6)


# ----------------------------------------------------------------------------- judge

@pytest.mark.parametrize("factor, ok", [
    (1 + LIMIT * 1.001, False),    # calculator too high, just past
    (1 + LIMIT * 0.999, True),     # too high, just inside
    (1 - LIMIT * 1.001, False),    # too low, just past
    (1 - LIMIT * 0.999, True),     # too low, just inside
])
def test_judge_at_the_limit(factor, ok):
    for ref in (87.3, -87.3):
        r, passed = dcalc.judge(ref * factor, ref, LIMIT)
        assert passed is ok
        assert r == pytest.approx(abs(factor - 1))


def test_judge_zero_reference_is_undecided():
    assert dcalc.judge(0.0, 0.0, LIMIT) == (0.0, True)
    r, ok = dcalc.judge(1e-9, 0.0, LIMIT)
    assert r is None and ok is False


@pytest.mark.parametrize("quantity", dcalc.QUANTITIES)
@pytest.mark.parametrize("factor", [1 + 1.001 * LIMIT, 1 - 1.001 * LIMIT])
def test_one_arc_off_fails_for_that_arc_only(calc_rows, sta, quantity, factor):
    rows = [dict(r) for r in calc_rows]
    target = ("u4", "B", "Y", "", "fall", "rise", "min")
    n = 0
    for r in rows:
        if dcalc.row_key(r) == target:
            r[quantity] = sta[target][quantity] * factor
            n += 1
    assert n == 1
    items, worst, passed = dcalc.compare(rows, sta, LIMIT)
    assert passed is False
    bad = [i for i in items if not i["passed"]]
    assert [(i["instance"], i["from_pin"], i["in_edge"], i["analysis"]) for i in bad] == \
        [("u4", "B", "fall", "min")]
    assert bad[0][quantity]["passed"] is False
    assert worst == pytest.approx(1.001 * LIMIT, rel=1e-3)
    assert sum(i["passed"] for i in items) == 47


def test_all_arcs_just_inside_pass(calc_rows, sta):
    rows = [dict(r) for r in calc_rows]
    for k, r in enumerate(rows):
        f = 1 + (0.999 if k % 2 else -0.999) * LIMIT
        for q in dcalc.QUANTITIES:
            r[q] = sta[dcalc.row_key(r)][q] * f
    items, worst, passed = dcalc.compare(rows, sta, LIMIT)
    assert passed is True and worst <= LIMIT


def test_missing_arc_on_either_side_fails(calc_rows, sta):
    items, _, passed = dcalc.compare(calc_rows[1:], sta, LIMIT)
    assert not passed
    assert [i["reason"] for i in items if not i["passed"]] == ["missing in calculator"]
    sta2 = dict(sta)
    sta2.pop(dcalc.row_key(calc_rows[5]))
    items, _, passed = dcalc.compare(calc_rows, sta2, LIMIT)
    assert not passed
    assert [i["reason"] for i in items if not i["passed"]] == ["missing in OpenSTA report"]
    assert dcalc.compare([], {}, LIMIT)[2] is False


def test_nothing_compared_has_no_worst_and_fails(calc_rows, sta):
    """Zero compared items: no worst error (not 0) and no pass, also where only missing arcs are."""
    assert dcalc.compare([], {}, LIMIT) == ([], None, False)
    one = calc_rows[:1]
    items, worst, passed = dcalc.compare(one, {}, LIMIT)
    assert worst is None and passed is False and items[0]["reason"] == "missing in OpenSTA report"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_starts_with_the_verdict_figure(calc_rows, sta, order):
    """The largest |calc - sta| / |sta| as a fraction of the limit, with its item, comes first
    (either order of the items); the worst relative and absolute errors follow."""
    rows = [dict(r) for r in calc_rows][::order]
    big = ("u4", "B", "Y", "", "fall", "rise", "min")
    small = ("u2", "A", "Y", "", "rise", "fall", "max")
    for r in rows:
        if dcalc.row_key(r) == big:
            r["delay_ps"] = sta[big]["delay_ps"] * (1 + 0.8 * LIMIT)
        if dcalc.row_key(r) == small:
            r["load_fF"] = sta[small]["load_fF"] * (1 - 0.3 * LIMIT)
    items, worst, passed = dcalc.compare(rows, sta, LIMIT)
    assert passed and worst == pytest.approx(0.8 * LIMIT, rel=1e-6)
    vf = dcalc.verdict_figures(items, LIMIT)
    assert vf["worst_ratio_to_limit"] == pytest.approx(0.8, rel=1e-6)
    assert vf["worst_ratio_item"] == "u4/B->Y fall->rise min"
    assert vf["worst_abs_ps"] == pytest.approx(0.8 * LIMIT * sta[big]["delay_ps"], rel=1e-6)
    assert vf["worst_abs_fF"] == pytest.approx(0.3 * LIMIT * sta[small]["load_fF"], rel=1e-6)
    assert vf["worst_abs_fF_item"] == "u2/A->Y rise->fall max load_fF"
    text = dcalc.verdict_summary(vf, worst)
    assert text.startswith("largest error/bound 0.800 (u4/B->Y fall->rise min); worst relative "
                           f"|calc-sta|/|sta| {100 * 0.8 * LIMIT:.3g} % (u4/B->Y fall->rise min); "
                           "worst absolute ")


# ----------------------------------------------------------------------------- garbled output

def test_parse_reads_real_output(sta_text, sta):
    assert len(sta) == 48
    assert "ICMIL_END 12" in sta_text


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("ICMIL_END 12", ""),                          # cut short
    lambda t: t.replace("ICMIL_END 12", "ICMIL_END 13"),              # count mismatch
    lambda t: t.replace("Delay = ", "Dly = ", 1),                     # unknown line
    lambda t: t.replace("\nSlew = ", "\nSlew = x", 1),                # unparsed number
    lambda t: "\n".join(l for i, l in enumerate(t.splitlines())
                        if not (l.startswith("Delay = ") and i < 40)),   # a block without delay
    lambda t: t.replace(" time 1ps", " time 1parsec"),                # unit not read
    lambda t: t.replace("ICMIL_UNITS_END", ""),                       # units block never closed
    lambda t: t + "\nsomething after\n",                             # text after the end
    lambda t: "",                                                     # nothing
    lambda t: t.replace("A ^ -> Y v", "B ^ -> Y v", 1),               # edge of another arc
    lambda t: t.replace("ICMIL_ARC u2/A u2/Y min 1", "ICMIL_ARC u2/A u2/Y min 1\nICMIL_ARC u2/B u2/Y max 1"),
    lambda t: t.replace("ICMIL_ARC u2/A u2/Y min 1", "ICMIL_ARC u2/A u2/Y min 2"),   # one block for two edges
    lambda t: t.replace("ICMIL_EDGE 1 negative_unate", "ICMIL_EDGE 2 negative_unate", 1),  # out of order
    lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("ICMIL_EDGE")),    # edges not listed
    lambda t: t.replace("Arc sense: negative_unate", "Arc sense: positive_unate", 1),   # block of another edge
    lambda t: t.replace("ICMIL_COND_DEFAULT 1", "ICMIL_COND_DEFAULT 0"),              # default arcs disabled
    lambda t: t.replace("ICMIL_COND_DEFAULT 1\n", ""),                                # setting not printed
])
def test_parse_garbled_output_fails(sta_text, garble):
    bad = garble(sta_text)
    assert bad != sta_text or bad == ""
    with pytest.raises(IcmilError):
        dcalc.parse_report(bad)


def _fake_sta(tmp_path, body):
    d = tmp_path / "fakebin"
    d.mkdir(exist_ok=True)
    p = d / "sta"
    p.write_text("#!/bin/sh\n" + body + "\n")
    p.chmod(p.stat().st_mode | stat.S_IEXEC)
    return d


@pytest.mark.parametrize("body, word", [
    ('cat "$ICMIL_FAKE_OUT"; echo "Warning 1234: something odd"', "Warning"),
    ('cat "$ICMIL_FAKE_OUT"; echo "oops" >&2', "stderr"),
    ('cat "$ICMIL_FAKE_OUT"; exit 3', "status 3"),
    ('sleep 20', "did not finish"),
    ('head -c 2000 "$ICMIL_FAKE_OUT"', "not read|end marker|lacks"),
])
def test_gate_fails_on_bad_opensta_run(tmp_path, monkeypatch, build, sta_text, body, word):
    out = tmp_path / "sta_out.txt"
    out.write_text(sta_text)
    monkeypatch.setenv("ICMIL_FAKE_OUT", str(out))
    monkeypatch.setenv("PATH", f"{_fake_sta(tmp_path, body)}{os.pathsep}{os.environ['PATH']}")
    assert gate(extra=["--timeout", "2"]) == 1
    r = result(build)
    assert r["passed"] is False and r["items"] == []
    assert re.search(word, r["error"]), r["error"]


# The message each fake OpenSTA (tests/fake_tools.py) leaves in the failed result, with the
# time-out set to 1 s through the module's DEFAULT_TIMEOUT_S.
FAKE_MESSAGES = {"hang": "OpenSTA did not finish within 1 s (stopped)",
                 "crash": "OpenSTA was killed by signal 11 (SIGSEGV): it crashed",
                 "silent": "OpenSTA output has no end marker (ICMIL_END): cut short"}


@pytest.mark.parametrize("mode", fake_tools.MODES)
def test_fake_sta_fails_the_gate_with_its_message(tmp_path, monkeypatch, build, capsys, mode):
    monkeypatch.setattr(dcalc, "DEFAULT_TIMEOUT_S", fake_tools.SHORT_TIMEOUT_S)
    fake_tools.put_first_on_path(monkeypatch, fake_tools.fake_tool(tmp_path, "sta", mode))
    assert gate() == 1
    r = result(build)
    assert r["passed"] is False and r["items"] == [] and r["figure"] is None
    assert r["error"].startswith(FAKE_MESSAGES[mode]), r["error"]
    assert r["summary"] == f"cannot run: {r['error']}"
    assert f"dcalc TT extracted: FAIL: cannot run: {FAKE_MESSAGES[mode]}" in capsys.readouterr().out


def test_fake_sta_with_real_output_passes(tmp_path, monkeypatch, build, sta_text):
    """Control for the test above: the same fake with unchanged output passes."""
    out = tmp_path / "sta_out.txt"
    out.write_text(sta_text)
    monkeypatch.setenv("ICMIL_FAKE_OUT", str(out))
    fake = _fake_sta(tmp_path, 'cat "$ICMIL_FAKE_OUT"')
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    assert gate() == 0


def test_gate_fails_without_sta_on_path(tmp_path, monkeypatch, build, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert gate() == 1
    r = result(build)
    assert r["passed"] is False and "sta not found on PATH" in r["error"]
    assert "FAIL" in capsys.readouterr().out


def test_gate_fails_on_missing_liberty(tmp_path, build):
    assert gate(liberty=tmp_path / "none.lib") == 1
    assert "Liberty not found" in result(build)["error"]


def test_gate_fails_on_missing_netlist(tmp_path, build):
    assert gate(verilog=tmp_path / "none.v") == 1
    assert "Verilog netlist not found" in result(build)["error"]


def test_gate_fails_on_garbled_liberty(tmp_path, build):
    bad = tmp_path / "bad.lib"
    bad.write_text(LIB.read_text().replace("cell (OR2x2_ASAP7_75t_R) {", "cell (OR2x2_ASAP7_75t_R) {{", 1))
    assert gate(liberty=bad) == 1
    r = result(build)
    assert r["passed"] is False and "Liberty does not parse" in r["error"]


def test_gate_fails_on_wrong_top(build):
    assert gate(top="nope") == 1
    r = result(build)
    assert r["passed"] is False and "nope" in r["error"]


# ----------------------------------------------------------------------------- arcs and axes

def test_missing_arc_fails_naming_it(tmp_path, build):
    """OR2x2's B->Y timing group deleted: calculator and OpenSTA agree on its absence, but the
    cell's function needs it, so the gate fails on it (and on nothing else)."""
    lib = tmp_path / "no_b.lib"
    lib.write_text(liberty_edit.delete_timing(LIB.read_text(), "OR2x2_ASAP7_75t_R", "Y", "B"))
    assert gate(liberty=lib) == 1
    r = result(build)
    bad = [i for i in r["items"] if not i["passed"]]
    assert [i["item"] for i in bad] == ["OR2x2_ASAP7_75t_R B->Y"]
    assert "arc B->Y (function Y = (A + B) depends on B) has no timing group" in bad[0]["reason"]
    assert "OR2x2_ASAP7_75t_R B->Y" in r["summary"]


@pytest.mark.parametrize("func, why, sta_says", [
    ("(A ~ B)", "cannot read '~ B)'", "syntax error"),
    ("(A + C)", "names C, not an input pin", "function references unknown port C")])
def test_unreadable_function_fails(tmp_path, build, func, why, sta_says):
    """The gate's own reading names the function; OpenSTA refuses the library too, so the gate
    result is a run that could not be made, with OpenSTA's message."""
    lib = tmp_path / "func.lib"
    lib.write_text(LIB.read_text().replace('function : "(A + B)";', f'function : "{func}";'))
    items = dcalc.required_arc_items(lib, NET, TOP)
    assert [i["item"] for i in items] == ["OR2x2_ASAP7_75t_R required arcs"]
    assert why in items[0]["reason"] and items[0]["passed"] is False
    assert gate(liberty=lib) == 1
    r = result(build)
    assert r["passed"] is False and sta_says in r["error"]


def test_required_arcs_present_add_no_item(calc_rows):
    assert dcalc.required_arc_items(LIB, NET, TOP) == []


def test_load_first_library_gives_the_same_verdicts(tmp_path, build):
    """Every slew-first table rewritten load-first (template variables swapped, indices swapped,
    values transposed): the calculator and OpenSTA give the same numbers as on the original."""
    assert gate() == 0
    base = result(build)["items"]
    text, n = liberty_edit.transpose_axes(LIB.read_text())
    assert n > 0 and "syn_slew_load_5x5" in text
    lib = tmp_path / "load_first.lib"
    lib.write_text(text)
    assert gate(liberty=lib) == 0
    got = result(build)["items"]
    assert [i["item"] for i in got] == [i["item"] for i in base]
    for a, b in zip(base, got):
        for q in dcalc.QUANTITIES:
            assert b[q]["calc"] == pytest.approx(a[q]["calc"], rel=1e-12)
            assert b[q]["sta"] == pytest.approx(a[q]["sta"], rel=1e-5)


def test_gate_rejects_bad_tag(capsys):
    assert dcalc.main(["--liberty", str(LIB), "--verilog", str(NET), "--top", TOP,
                       "--tag", "XX_extracted"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_sdc_values_come_from_spec():
    s = spec.load()["sta"]
    text = dcalc.sdc_text()
    for k in ("derate_cell_early", "derate_cell_late", "derate_net_early", "derate_net_late"):
        el = "early" if "early" in k else "late"
        what = "cell_delay" if "cell" in k else "net_delay"
        assert f"set_timing_derate -{el} -{what} {float(s[k])}" in text


# ----------------------------------------------------------------------------- `when` arcs
# The nine cells of the specification's first list in a made-up library (tests/test_calc.py,
# synthetic_library: the arcs the product writes, made-up tables), on the netlists the gate
# chooses: tests/cases/dcalc_all_cells.v for nine cells, dcalc_sample_ff_ss.v for the six CI cells at FF/SS.

from test_calc import FIRST_LIST, SAMPLE_FF_SS, synthetic_library  # noqa: E402

ALL_NET = CASES / "dcalc_all_cells.v"
SAMPLE_NET = CASES / "dcalc_sample_ff_ss.v"
AOI22, XOR2, FAX1 = "AOI22xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_R", "FAx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def when_lib(tmp_path_factory):
    p = tmp_path_factory.mktemp("when") / "calc_when_TT.lib"
    p.write_text(synthetic_library())
    return p


@pytest.fixture(scope="module")
def when_sta_text(when_lib, tmp_path_factory):
    return dcalc.sta_output(when_lib, ALL_NET, "dcalc_all_cells", tmp_path_factory.mktemp("sta_when"))


@pytest.fixture(scope="module")
def when_sta(when_sta_text):
    return dcalc.parse_report(when_sta_text)


@pytest.fixture(scope="module")
def when_rows(when_lib):
    return calc.run(when_lib, ALL_NET, "dcalc_all_cells")


@pytest.fixture(scope="module")
def canon(when_lib):
    from icmil import liberty_io, verilog
    return dcalc.cond_resolver(liberty_io.read_file(when_lib)["cells"],
                               verilog.read_file(ALL_NET, "dcalc_all_cells"))


def auto_gate(liberty, tag=TAG, extra=(), spef=False):
    """The gate as make runs it: no netlist given, the gate chooses one for the library; without
    spef=True the committed SPEFs are left out (--no-spef: test_spef_* compare them)."""
    return dcalc.main(["--liberty", str(liberty), "--tag", tag, *extra,
                       *([] if spef else ["--no-spef"])])


def delete_when(text, cell, out_pin, related_pin, when):
    """The text without the timing group of that cell, pins and `when` (None: the group without)."""
    c0, c1 = liberty_edit.cell_span(text, cell)
    pm = re.compile(rf"^\s*pin\s*\(\s*\"?{re.escape(out_pin)}\"?\s*\)", re.M).search(text, c0, c1)
    p1 = liberty_edit.group_end(text, pm.start())
    for tm in re.compile(r"^[ \t]*timing\s*\(\s*\)", re.M).finditer(text, pm.start(), p1):
        t1 = liberty_edit.group_end(text, tm.start())
        g = text[tm.start():t1]
        w = re.search(r'when\s*:\s*"([^"]*)"', g)
        if re.search(rf'related_pin\s*:\s*"{re.escape(related_pin)}"', g) and \
                (w.group(1) if w else None) == when:
            return text[:tm.start()] + text[t1 + 1:]
    raise ValueError(f"{cell}: no timing group {related_pin}->{out_pin} when {when}")


def test_when_library_passes_on_the_netlist_of_every_cell(when_lib, build, capsys):
    """Every arc of every cell of the first list, each `when` arc and each default arc its own
    item, non_unate default arcs (XOR2, FAx1 SN) with both output edges, both FAx1 outputs:
    calculator and report_dcalc agree within the Icmil specification [accuracy] limit."""
    assert auto_gate(when_lib) == 0
    assert "PASS" in capsys.readouterr().out
    r = result(build)
    assert r["passed"] is True and r["figure"] <= LIMIT
    assert Path(r["verilog"]).name == "dcalc_all_cells.v" and r["netlist_chosen"] is True
    assert r["cells"] == sorted(FIRST_LIST) and r["cells_not_in_netlist"] == [] and r["arcs"] == 66
    items = r["items"]
    names = {i["item"] for i in items}
    for n in ("u4/A1->Y when A2 & !B1 & B2 fall->rise max", "u4/A1->Y (default) rise->fall min",
              "u5/A->Y (default) rise->rise max", "u5/A->Y (default) rise->fall max",
              "u5/B->Y when A fall->rise min", "u7/A->CON when !B & CI rise->fall max",
              "u7/A->SN (default) fall->fall max", "u7/CI->SN when A & B rise->fall min",
              "u3/C->Y rise->fall max"):
        assert n in names, n
    # per arc: 16 on AOI22, 6 on XOR2 (2 `when` + 1 default per pin), 9 on MAJI, 24 on FAx1
    per = {}
    for i in items:
        per.setdefault(i["instance"], set()).add(i["arc"])
    assert {k: len(v) for k, v in per.items()} == {
        "u1": 1, "u2": 2, "u3": 3, "u4": 16, "u5": 6, "u6": 9, "u7": 24, "u8": 2, "u9": 1, "u10": 2}
    assert all(i["passed"] for i in items)


def test_when_arcs_pair_by_logic_not_text(when_sta, canon):
    """OpenSTA prints the `when` of an edge in its own form ("(A2*!B1)*B2"); the gate pairs it with
    the Liberty text "A2 & !B1 & B2" by the reference's reading of both."""
    conds = {k[3] for k in when_sta if k[:3] == ("u4", "A1", "Y")}
    assert len(conds) == 4 and "" in conds
    assert all("&" not in c for c in conds)          # not the Liberty text
    lib_whens = {"A2 & !B1 & !B2", "A2 & !B1 & B2", "A2 & B1 & !B2"}
    assert {canon("u4", c) for c in conds if c} == {canon("u4", w) for w in lib_whens}
    assert canon("u4", "") == () and canon("u4", "A2 & !B1 & B2") != canon("u4", "A2 & B1 & !B2")
    with pytest.raises(IcmilError, match="names Q, not an input pin"):
        canon("u4", "A2 & Q")


def test_opensta_reports_one_block_per_timing_group_and_counts_default_arcs(when_sta, when_sta_text, when_rows):
    """report_dcalc -from -to prints one block per Liberty timing group of the pin pair (three
    `when` arcs and the default arc of AOI22 A1); sta_cond_default_arcs_enabled is 1 (OpenSTA's
    default), so the slew OpenSTA propagates on n4 is the largest (max) / smallest (min) of every
    u4 arc, the default arc included, as the calculator takes it."""
    assert "ICMIL_COND_DEFAULT 1" in when_sta_text
    assert "ICMIL_ARC u4/A1 u4/Y max 4" in when_sta_text
    for an, pick in (("max", max), ("min", min)):
        for e in ("rise", "fall"):
            src = [v["out_slew_ps"] for k, v in when_sta.items() if k[0] == "u4" and k[5] == e and k[6] == an]
            assert len(src) == 16
            got = {v["in_slew_ps"] for k, v in when_sta.items()
                   if k[:2] == ("u5", "A") and k[4] == e and k[6] == an}
            assert len(got) == 1 and got.pop() == pytest.approx(pick(src), rel=1e-6)


def test_default_arc_with_the_largest_slew_sets_the_slew(when_lib, tmp_path, build):
    """The default arc of AOI22 A1 with its transition tables tripled: OpenSTA and the calculator
    both carry its slew on to u5 (-max), so the gate passes and the receiver's slew is the
    default arc's."""
    text = when_lib.read_text()
    c0, c1 = liberty_edit.cell_span(text, AOI22)
    cell = text[c0:c1]
    groups = [m.start() for m in re.finditer(r"^[ \t]*timing\s*\(\s*\)", cell, re.M)]
    g0 = [g for g in groups if 'related_pin : "A1"' in cell[g:liberty_edit.group_end(cell, g)]
          and "when" not in cell[g:liberty_edit.group_end(cell, g)]][0]
    g1 = liberty_edit.group_end(cell, g0)

    def triple(m):
        return re.sub(r"\d+\.\d+", lambda x: f"{3 * float(x.group(0)):.5f}", m.group(0))
    new = re.sub(r"(rise|fall)_transition \(syn_7\) \{.*?\);", triple, cell[g0:g1], flags=re.S)
    lib = tmp_path / "big_default.lib"
    lib.write_text(text[:c0] + cell[:g0] + new + cell[g1:] + text[c1:])
    assert auto_gate(lib) == 0
    items = {i["item"]: i for i in result(build)["items"]}
    d = items["u4/A1->Y (default) fall->rise max"]["out_slew_ps"]["sta"]
    assert items["u5/A->Y (default) rise->rise max"]["in_slew_ps"]["sta"] == pytest.approx(d, rel=1e-6)
    assert items["u5/A->Y (default) rise->rise max"]["in_slew_ps"]["calc"] == pytest.approx(d, rel=1e-6)


@pytest.mark.parametrize("target", [
    ("u4", "A1", "Y", "A2 & !B1 & B2", "fall", "rise", "max"),     # a `when` arc
    ("u4", "B2", "Y", "", "rise", "fall", "min"),                   # a default arc
    ("u5", "A", "Y", "", "rise", "rise", "max"),                    # non_unate default, same edge
    ("u7", "CI", "SN", "!A & B", "fall", "fall", "min"),            # the second FAx1 output
])
@pytest.mark.parametrize("factor", [1 + 1.001 * LIMIT, 1 - 1.001 * LIMIT])
def test_one_when_or_default_arc_off_fails_for_that_arc_only(when_rows, when_sta, canon, target, factor):
    rows = [dict(r) for r in when_rows]
    skey = [k for k in when_sta if k[:3] == target[:3] and k[4:] == target[4:]
            and canon(k[0], k[3]) == canon(target[0], target[3])]
    assert len(skey) == 1
    (hit,) = [r for r in rows if dcalc.row_key(r) == target]
    hit["delay_ps"] = when_sta[skey[0]]["delay_ps"] * factor
    items, worst, passed = dcalc.compare(rows, when_sta, LIMIT, canon)
    assert passed is False
    bad = [i for i in items if not i["passed"]]
    label = f"{target[1]}->{target[2]}" + (f" when {target[3]}" if target[3] else " (default)")
    assert [i["item"] for i in bad] == [f"{target[0]}/{label} {target[4]}->{target[5]} {target[6]}"]
    assert bad[0]["delay_ps"]["rel"] == pytest.approx(1.001 * LIMIT, rel=1e-3)
    assert worst == pytest.approx(1.001 * LIMIT, rel=1e-3)
    assert sum(i["passed"] for i in items) == len(items) - 1


@pytest.mark.parametrize("order", [(1.5, 0.5), (0.5, 1.5)])
def test_worst_is_the_largest_error_in_either_order(when_rows, when_sta, canon, order):
    """Two `when` arcs off by different amounts (within the limit), in both orders: the figure is
    the larger one."""
    rows = [dict(r) for r in when_rows]
    ta = ("u4", "A1", "Y", "A2 & B1 & !B2", "rise", "fall", "max")
    tb = ("u7", "B", "SN", "A & CI", "fall", "rise", "max")
    for t, f in zip((ta, tb), order):
        (hit,) = [r for r in rows if dcalc.row_key(r) == t]
        hit["out_slew_ps"] *= 1 + f * LIMIT * 0.5
    items, worst, passed = dcalc.compare(rows, when_sta, LIMIT, canon)
    assert passed is True
    assert worst == pytest.approx(0.75 * LIMIT, rel=1e-3)


def test_missing_when_arc_fails_naming_it(when_lib, tmp_path, build):
    """AOI22 A1's `when A2 & !B1 & B2` group deleted: calculator and OpenSTA agree on its absence,
    but the function needs an arc in that state, so the gate fails on that arc, and only on it."""
    lib = tmp_path / "no_when.lib"
    lib.write_text(delete_when(when_lib.read_text(), AOI22, "Y", "A1", "A2 & !B1 & B2"))
    assert auto_gate(lib) == 1
    r = result(build)
    bad = [i for i in r["items"] if not i["passed"]]
    assert [i["item"] for i in bad] == [f"{AOI22} A1->Y when A2 & !B1 & B2"]
    assert "no `when` arc holds in exactly the state A2 & !B1 & B2" in bad[0]["reason"]
    assert f"{AOI22} A1->Y when A2 & !B1 & B2" in r["summary"]


@pytest.mark.parametrize("cell, out, pin, when, item", [
    (AOI22, "Y", "B1", None, "B1->Y (default)"),                  # default arc missing
    (XOR2, "Y", "A", "B", "A->Y when B"),                         # one of two `when` arcs
    (FAX1, "SN", "CI", "!A & !B", "CI->SN when !A & !B"),         # the second output
    (FAX1, "CON", "B", None, "B->CON (default)"),
])
def test_missing_arc_of_each_kind_fails_naming_it(when_lib, tmp_path, cell, out, pin, when, item):
    lib = tmp_path / "missing.lib"
    lib.write_text(delete_when(when_lib.read_text(), cell, out, pin, when))
    items = dcalc.required_arc_items(lib, ALL_NET, "dcalc_all_cells")
    assert [i["item"] for i in items] == [f"{cell} {item}"]


def test_required_arcs_of_the_when_library_are_all_there(when_lib):
    assert dcalc.required_arc_items(when_lib, ALL_NET, "dcalc_all_cells") == []


def _lib_cell(arcs, func="A ^ B"):
    return {"name": XOR2, "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                   "Y": {"direction": "output", "function": func}},
            "arcs": [dict(pin="Y", related_pin=p, when=w, timing_sense=s) for p, w, s in arcs]}


XOR_OK = [("A", "!B", "positive_unate"), ("A", "B", "negative_unate"), ("A", None, "non_unate"),
          ("B", "!A", "positive_unate"), ("B", "A", "negative_unate"), ("B", None, "non_unate")]


@pytest.mark.parametrize("change, item, why", [
    ({0: ("A", "!B", "negative_unate")}, "A->Y when !B", "in that state the output follows A"),
    ({2: ("A", None, "positive_unate")}, "A->Y (default)", "the states' senses give non_unate"),
    ({1: ("A", "B & A", "negative_unate")}, "A->Y when B", "no `when` arc holds in exactly the state B"),
    ({4: ("B", "A & (", "negative_unate")}, "B->Y when A & (", "does not read"),
])
def test_required_arc_sense_and_state_by_logic(change, item, why):
    """The state and sense a `when` arc must have come from the function: a wrong sense, a default
    arc that is not non_unate where the states disagree, a `when` that holds in other states
    (compared by logic) and a `when` that does not read each fail naming the arc."""
    arcs = [change.get(k, a) for k, a in enumerate(XOR_OK)]
    items = dcalc.cell_arc_items(XOR2, _lib_cell(arcs))
    names = [i["item"] for i in items]
    assert f"{XOR2} {item}" in names, names
    assert why in next(i["reason"] for i in items if i["item"] == f"{XOR2} {item}")
    assert dcalc.cell_arc_items(XOR2, _lib_cell(XOR_OK)) == []


def test_when_written_in_another_form_is_the_same_state():
    arcs = [("A", "(!B)", "positive_unate"), ("A", "B*1", "negative_unate"), ("A", None, "non_unate"),
            ("B", "A'", "positive_unate"), ("B", "A", "negative_unate"), ("B", None, "non_unate")]
    assert dcalc.cell_arc_items(XOR2, _lib_cell(arcs)) == []


def test_single_state_pin_needs_an_arc_without_when():
    cell = {"name": "NAND2xp5_ASAP7_75t_R",
            "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                     "Y": {"direction": "output", "function": "!(A & B)"}},
            "arcs": [dict(pin="Y", related_pin="A", when="B", timing_sense="negative_unate"),
                     dict(pin="Y", related_pin="B", when=None, timing_sense="positive_unate")]}
    items = {i["item"]: i["reason"] for i in dcalc.cell_arc_items("NAND2xp5_ASAP7_75t_R", cell)}
    assert set(items) == {"NAND2xp5_ASAP7_75t_R A->Y", "NAND2xp5_ASAP7_75t_R B->Y"}
    assert "needs a timing group without `when`" in items["NAND2xp5_ASAP7_75t_R A->Y"]
    assert "the function gives negative_unate" in items["NAND2xp5_ASAP7_75t_R B->Y"]


@pytest.mark.parametrize("garble, why", [
    (lambda t: t.replace("ICMIL_ARC u4/A1 u4/Y max 4", "ICMIL_ARC u4/A1 u4/Y max 3"),
     "edge 4 out of order"),
    (lambda t: t.replace("ICMIL_ARC u4/A1 u4/Y max 4", "ICMIL_ARC u4/A1 u4/Y max 5"),
     "report before all 5 edges"),
    (lambda t: t.replace("Arc sense: non_unate", "Arc sense: negative_unate", 1), "has sense negative_unate"),
])
def test_garbled_when_report_fails(when_sta_text, garble, why):
    bad = garble(when_sta_text)
    assert bad != when_sta_text
    with pytest.raises(IcmilError, match=why):
        dcalc.parse_report(bad)


def test_two_edges_given_the_same_condition_fail(when_rows, when_sta, canon):
    """A condition OpenSTA printed in another form for an edge already paired (two edges of one
    condition): the comparison cannot pair them and stops."""
    sta = dict(when_sta)
    k = next(k for k in sta if k[:3] == ("u4", "A1", "Y") and k[3])
    other = next(kk for kk in sta if kk[:3] == k[:3] and kk[3] and kk[3] != k[3] and kk[4:] == k[4:])
    sta[other[:3] + (k[3].replace("*", " * "),) + other[4:]] = sta.pop(other)
    with pytest.raises(IcmilError, match="OpenSTA gave .* twice"):
        dcalc.compare(when_rows, sta, LIMIT, canon)


def test_garbled_when_in_the_liberty_fails(when_lib, tmp_path, build):
    lib = tmp_path / "bad_when.lib"
    text = when_lib.read_text()
    assert text.count('when : "A2 & !B1 & B2";') == 1
    lib.write_text(text.replace('when : "A2 & !B1 & B2";', 'when : "A2 & !B1 & & B2";'))
    assert auto_gate(lib) == 1
    r = result(build)
    assert r["passed"] is False and "when syntax error" in r["error"]
    # the gate's own reading names the arc too
    items = dcalc.required_arc_items(lib, ALL_NET, "dcalc_all_cells")
    assert f"{AOI22} A1->Y when A2 & !B1 & & B2" in [i["item"] for i in items]
    assert f"{AOI22} A1->Y when A2 & !B1 & B2" in [i["item"] for i in items]


# ----------------------------------------------------------------------------- netlist choice

def test_the_netlists_use_what_they_are_for():
    """dcalc_all_cells.v: every cell of the first list, both FAx1 outputs driving a load;
    dcalc_sample_ff_ss.v: the cells CI builds at FF and SS, both FAx1 outputs loaded."""
    from icmil import verilog
    first = spec.load()["cells"]["first_list"]
    assert dcalc.netlist_cells(ALL_NET, "dcalc_all_cells") == sorted(first)
    assert dcalc.netlist_cells(SAMPLE_NET, "dcalc_sample_ff_ss") == sorted(SAMPLE_FF_SS)
    assert set(spec.load()["ci"]["fresh_sample_FF_SS"]) <= set(SAMPLE_FF_SS)
    for path, top in ((ALL_NET, "dcalc_all_cells"), (SAMPLE_NET, "dcalc_sample_ff_ss")):
        mod = verilog.read_file(path, top)
        fa = [i for i in mod.instances if i.cell == FAX1]
        assert len(fa) == 1
        for out in ("CON", "SN"):
            net = fa[0].conns[out]
            assert any(net in i.conns.values() for i in mod.instances if i is not fa[0]), out
    assert [n for n, _ in dcalc.NETLISTS] == ["dcalc_all_cells.v", "dcalc_sample_ff_ss.v", "dcalc_small.v"]


@pytest.mark.parametrize("cells, want", [
    (set(FIRST_LIST), "dcalc_all_cells.v"),
    (set(SAMPLE_FF_SS), "dcalc_sample_ff_ss.v"),
    (set(SAMPLE_FF_SS) | {"OR2x2_ASAP7_75t_R"}, "dcalc_sample_ff_ss.v"),
    ({"NAND2xp5_ASAP7_75t_R", "OR2x2_ASAP7_75t_R", "INVx8_ASAP7_75t_R"}, "dcalc_small.v"),
])
def test_choose_netlist_per_library(cells, want):
    assert dcalc.choose_netlist([cells])[0].name == want
    # every library of a session must hold the cells: nine at TT, six at FF and SS -> the sample
    assert dcalc.choose_netlist([set(FIRST_LIST), set(SAMPLE_FF_SS), set(SAMPLE_FF_SS)])[0].name == \
        "dcalc_sample_ff_ss.v"


def test_choose_netlist_without_a_fitting_one_cannot_run():
    with pytest.raises(IcmilError, match="no dcalc netlist has its cells in the library"):
        dcalc.choose_netlist([{"NAND2xp5_ASAP7_75t_R", "INVx8_ASAP7_75t_R"}])


def test_sample_library_uses_the_sample_netlist(tmp_path, build):
    lib = tmp_path / "icmil_FF_extracted_x.lib"
    lib.write_text(synthetic_library(SAMPLE_FF_SS, "FF", 0.8, cell_list_comment=True))
    assert auto_gate(lib, "FF_extracted") == 0
    r = json.loads((build / "gates" / "dcalc_FF_extracted.json").read_text())
    assert r["passed"] is True and Path(r["verilog"]).name == "dcalc_sample_ff_ss.v"
    assert r["cells"] == sorted(SAMPLE_FF_SS) and r["arcs"] == 74


def test_library_cell_the_chosen_netlist_leaves_out_fails(tmp_path, build):
    """The FF/SS CI cells and OR2x2 (declared by the library's comment): the sample netlist is
    chosen and OR2x2, whose arcs it would not check, fails by name."""
    cells = SAMPLE_FF_SS + ("OR2x2_ASAP7_75t_R",)
    lib = tmp_path / "five.lib"
    lib.write_text(synthetic_library(cells, cell_list_comment=True))
    assert auto_gate(lib) == 1
    bad = [i for i in result(build)["items"] if not i["passed"]]
    assert [i["item"] for i in bad] == ["OR2x2_ASAP7_75t_R not in the dcalc netlist"]


def test_declared_cell_missing_from_the_library_fails(tmp_path, build):
    """A library whose header comment names one cell more than the FF/SS CI cells it holds: the cell
    it lacks fails by name (never a silent skip)."""
    text = synthetic_library(SAMPLE_FF_SS, cell_list_comment=True)
    text = text.replace("XOR2xp5_ASAP7_75t_R */", "XOR2xp5_ASAP7_75t_R NOR3xp33_ASAP7_75t_L */", 1)
    lib = tmp_path / "declared.lib"
    lib.write_text(text)
    assert auto_gate(lib) == 1
    bad = [i for i in result(build)["items"] if not i["passed"]]
    assert [i["item"] for i in bad] == ["NOR3xp33_ASAP7_75t_L not in the Liberty"]


def test_netlist_given_without_top_cannot_run(build):
    assert dcalc.main(["--liberty", str(LIB), "--verilog", str(NET), "--tag", TAG]) == 1
    assert "--verilog and --top go together" in result(build)["error"]


# ----------------------------------------------------------------------------- built libraries

@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_gate_on_the_built_libraries(fresh_libs, kind, build, capsys):
    """The gate as make runs it (netlist chosen for the library) on every built library of the
    [ci] sample: nine cells at TT on dcalc_all_cells.v, six at FF and SS on
    dcalc_sample_ff_ss.v; every arc within the Icmil specification [accuracy] limit."""
    for (corner, k), lib in sorted(fresh_libs.items()):
        if k != kind:
            continue
        rc = auto_gate(lib, f"{corner}_{kind}")
        print(capsys.readouterr().out)
        r = json.loads((build / "gates" / f"dcalc_{corner}_{kind}.json").read_text())
        assert rc == 0 and r["passed"] is True, r["summary"]
        from icmil import liberty_io
        cells = set(liberty_io.read_file(lib)["cells"])
        assert r["cells"] == sorted(cells) and r["cells_not_in_netlist"] == []
        assert Path(r["verilog"]).name == dcalc.choose_netlist([cells])[0].name


# ----------------------------------------------------------------------------- wires (SPEF)
# The committed SPEFs (tests/cases/*.spef with the netlist of the same stem) on the made-up
# library of the nine cells: the calculator's lumped mode against lumped_cap (gated), its Ceff
# mode against dmp_ceff_elmore (a figure).

from icmil import liberty_io, spef, verilog  # noqa: E402

SPEF_SMALL = CASES / "spef_small.spef"
SMALL_V, SMALL_TOP = CASES / "spef_small.v", "spef_small"


@pytest.fixture(scope="module")
def lumped_text(when_lib, tmp_path_factory):
    """OpenSTA's output with spef_small.spef under lumped_cap (sta/dcalc.tcl)."""
    return dcalc.sta_output(when_lib, SMALL_V, SMALL_TOP, tmp_path_factory.mktemp("lumped"),
                            spef_path=SPEF_SMALL, calculator="lumped_cap")


def test_spef_every_committed_spef_in_the_gate(when_lib, build):
    """The gate as make runs it compares every committed SPEF: each arc and wire of the lumped
    mode within the limit, named "<design> lumped: ..."; the Ceff mode's figures recorded, its
    report written, and a listed row exactly where a figure misses the aim."""
    assert auto_gate(when_lib, spef=True) == 0
    r = result(build)
    names = [d.name for d in dcalc.spef_designs()]
    assert {"spef_small", "block_dp4"} <= set(names)
    for name in names:
        its = [i for i in r["items"] if i["item"].startswith(f"{name} lumped: ")]
        arcs = [i for i in its if "delay_ps" in i]
        wires = [i for i in its if "wire_delay_ps" in i]
        assert arcs and wires and all(i["passed"] for i in its)
        # lumped_cap (measured): no wire delay, the receiver's slew is the driver's
        assert all(i["wire_delay_ps"]["sta"] == 0.0 for i in wires)
        figs = r["spef"][name]["ceff"]
        assert figs["arc"]["n"] == len(arcs) and figs["arc"]["worst"] is not None
        assert Path(figs["report"]).is_file() and Path(figs["report"]).with_suffix(".csv").is_file()
        misses = figs["not_compared"] or any(
            figs[k]["worst"] > LIMIT for k in ("arc", "wire_delay_ps", "receiver_slew_ps"))
        assert misses == any(x["name"].startswith(f"{name} Ceff mode") for x in r["listed"])
    assert r["passed"] is True and r["figure"] <= LIMIT


def test_opensta_lumped_cap_grounds_coupling_and_adds_receivers_by_their_edge(when_lib, lumped_text):
    """lumped_cap's load of n2 (measured): its ground capacitors 2.84 fF, the coupling capacitor
    to n3 0.12 fF at full value, and its receivers' capacitance for the driver's output edge."""
    _, wires, named = dcalc.split_wires(lumped_text)
    assert named == "lumped_cap"
    sta = dcalc.parse_report(dcalc.split_wires(lumped_text)[0])
    lib = calc.Library(when_lib)
    mod = verilog.read_file(SMALL_V, SMALL_TOP)
    recv = [(i.cell, p) for i in mod.instances for p, n in i.conns.items()
            if n == "n2" and lib.cell(i.cell)["pins"][p]["direction"] == "input"]
    assert len(recv) == 3
    for (in_e, out_e, an) in (("rise", "fall", "max"), ("fall", "rise", "min")):
        pins = sum(calc.pin_cap(lib.cell(c)["pins"][p], out_e, an) for c, p in recv)
        got = sta[("u2", "A", "Y", "", in_e, out_e, an)]["load_fF"]
        assert got == pytest.approx(2.84 + 0.12 + pins, abs=1e-5)
    # and every wire: no delay, the receiver's slew that of its driver pin
    assert wires and all(v[0] == 0.0 for v in wires.values())


def test_planted_doubled_net_capacitance_fails_the_comparison(when_lib, lumped_text):
    """The product reading n2's capacitors doubled: the arcs driving n2 fail on their load, the
    arcs before it (u1) still pass."""
    spf = spef.read_file(SPEF_SMALL)
    n2 = spf.nets["n2"]
    n2.ground = [(nd, 2 * c, line) for nd, c, line in n2.ground]
    n2.coupling = [(a, b, 2 * c, line) for a, b, c, line in n2.coupling]
    lib = calc.Library(when_lib)
    mod = verilog.read_file(SMALL_V, SMALL_TOP)
    rows = calc.calculate(lib, mod, parasitics=spf, mode="lumped")
    rest, _, _ = dcalc.split_wires(lumped_text)
    canon = dcalc.cond_resolver(liberty_io.read_file(when_lib)["cells"], mod)
    items, worst, passed = dcalc.compare(rows, dcalc.parse_report(rest), LIMIT, canon)
    assert not passed and worst > LIMIT
    u2 = [i for i in items if i["instance"] == "u2"]
    assert u2 and all(not i["passed"] and not i["load_fF"]["passed"] for i in u2)
    assert all(i["passed"] for i in items if i["instance"] == "u1")
    # the same rows from the SPEF as written pass
    good = calc.calculate(lib, mod, parasitics=spef.read_file(SPEF_SMALL), mode="lumped")
    assert dcalc.compare(good, dcalc.parse_report(rest), LIMIT, canon)[2]


@pytest.mark.parametrize("garble, why", [
    (lambda t: t.replace("ICMIL_WIRES_END\n", ""), "no end|not read"),
    (lambda t: re.sub(r"(ICMIL_WIRE \S+ \S+) \S+", r"\1 x", t, count=1), "not read"),
    (lambda t: re.sub(r"(ICMIL_WIRE \S+ \S+ \S+) \S+", r"\1", t, count=1), "not read"),
    (lambda t: t.replace("ICMIL_WIRES\n", "ICMIL_WIRES\nICMIL_WIRES_END\nICMIL_WIRES\n"), "second"),
    (lambda t: t.replace("ICMIL_CALCULATOR lumped_cap", "ICMIL_CALCULATOR lumped_cap\n"
                                                        "ICMIL_CALCULATOR x"), "twice"),
])
def test_garbled_wire_block_fails(lumped_text, garble, why):
    bad = garble(lumped_text)
    assert bad != lumped_text
    with pytest.raises(IcmilError, match=why):
        dcalc.split_wires(bad)


def test_compare_wires_judges_both_quantities_and_misses():
    def w(rcv, delay, slew):
        return dict(driver="u1/Y", receiver=rcv, edge="rise", analysis="max",
                    wire_delay_ps=delay, receiver_slew_ps=slew)
    calc_w = [w("u2/A", 1.0 + 1.001 * LIMIT, 20.0), w("u3/B", 0.0, 20.0)]
    sta_w = {("u1/Y", "u2/A", "rise", "max"): (1.0, 20.0),
             ("u1/Y", "u4/A", "rise", "max"): (0.0, 20.0)}
    items = {i["item"]: i for i in dcalc.compare_wires(calc_w, sta_w, LIMIT)}
    assert not items["wire u1/Y -> u2/A rise max"]["passed"]
    assert items["wire u1/Y -> u2/A rise max"]["reason"] == "outside limit: wire_delay_ps"
    assert items["wire u1/Y -> u3/B rise max"]["reason"] == "missing in OpenSTA"
    assert items["wire u1/Y -> u4/A rise max"]["reason"] == "missing in calculator"
    ok = dcalc.compare_wires([w("u2/A", 1.0 + 0.999 * LIMIT, 20.0 * (1 - 0.999 * LIMIT))],
                             {("u1/Y", "u2/A", "rise", "max"): (1.0, 20.0)}, LIMIT)
    assert ok[0]["passed"]
    bad = dcalc.compare_wires([w("u2/A", 1.0, 20.0 * (1 - 1.001 * LIMIT))],
                              {("u1/Y", "u2/A", "rise", "max"): (1.0, 20.0)}, LIMIT)
    assert bad[0]["reason"] == "outside limit: receiver_slew_ps"


def test_ceff_figures_worst_and_median():
    def arc(v):
        return {"item": f"a{v}", "value": v, **{q: {"calc": 1, "sta": 1, "rel": v, "passed": True}
                                                for q in dcalc.QUANTITIES}}
    wires = [{"item": "w", "value": 0.002, "wire_delay_ps": {"calc": 1.0, "sta": 1.002, "rel": 0.002},
              "receiver_slew_ps": {"calc": 2.0, "sta": 2.0, "rel": 0.0}}]
    f = dcalc.ceff_figures([arc(0.001), arc(0.004), arc(0.002), arc(0.003)], wires)
    assert f["arc"]["worst"] == 0.004 and f["arc"]["worst_item"] == "a0.004"
    assert f["arc"]["median"] == pytest.approx(0.0025) and f["arc"]["n"] == 4
    assert f["wire_delay_ps"]["worst"] == 0.002
    assert f["wire_delay_ps"]["worst_abs_ps"] == pytest.approx(0.002)
    assert f["not_compared"] == 0


def test_spef_design_of_a_library_lacking_its_cells(tmp_path, build):
    """Six CI-sample cells with the header naming them: block_dp4 (MAJI, NOR3, OR2 too) is
    listed, not compared; the same cells without the header (built for the default list): the
    design fails; the design given with --spef fails."""
    six = tmp_path / "six.lib"
    six.write_text(synthetic_library(SAMPLE_FF_SS, name="six", cell_list_comment=True))
    designs = [dcalc.spef_design(CASES / "block_dp4.spef"), dcalc.spef_design(SPEF_SMALL)]
    run, failed, listed = dcalc.select_spef_designs(designs, liberty_io.read_file(six)["cells"],
                                                    six, given=False)
    assert [d.name for d in run] == ["spef_small"] and not failed
    assert [x["name"] for x in listed] == ["block_dp4 with SPEF: not compared at this corner"]
    plain = tmp_path / "plain.lib"
    plain.write_text(synthetic_library(SAMPLE_FF_SS, name="plain"))
    run, failed, listed = dcalc.select_spef_designs(designs, liberty_io.read_file(plain)["cells"],
                                                    plain, given=False)
    assert [i["item"] for i in failed] == ["block_dp4 cells"] and not listed
    run, failed, _ = dcalc.select_spef_designs(designs[:1], liberty_io.read_file(six)["cells"],
                                               six, given=True)
    assert not run and failed


def test_spef_design_finds_its_netlist_top_and_sdc(tmp_path):
    d = dcalc.spef_design(CASES / "block_dp4.spef")
    assert d.verilog.name == "block_dp4.v" and d.top == "icmil_dp4" and d.sdc.name == "block_dp4.sdc"
    d = dcalc.spef_design(SPEF_SMALL)
    assert d.top == SMALL_TOP and d.sdc is None
    (tmp_path / "x.spef").write_text(SPEF_SMALL.read_text())
    with pytest.raises(IcmilError, match="its netlist"):
        dcalc.spef_design(tmp_path / "x.spef")


@pytest.mark.parametrize("extra, why", [
    (["--spef-top", "x"], "go with --spef"),
    (["--no-spef", "--spef", str(SPEF_SMALL)], "--no-spef"),
])
def test_spef_options_conflict(build, extra, why):
    assert gate(extra=extra) == 1
    assert why in result(build)["error"]
