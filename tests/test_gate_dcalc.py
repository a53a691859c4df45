"""Tests of the dcalc gate (icmil/gates/dcalc.py, sta/dcalc.tcl): the calculator against OpenSTA
report_dcalc, its judge at the Icmil specification [accuracy] limit, and its failures on missing
or garbled input (a check that cannot run must fail)."""
import json
import os
import re
import stat

import pytest

from icmil import REPO, IcmilError, calc, spec
from icmil.gates import dcalc
from icmil.reference import judge as refjudge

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
    assert sta[("u1", "A", "Y", "fall", "rise", "max")]["load_fF"] == pytest.approx(0.533 + 0.561 + 0.571)
    assert sta[("u1", "A", "Y", "rise", "fall", "max")]["load_fF"] == pytest.approx(0.478 + 0.588 + 0.602)
    assert sta[("u1", "A", "Y", "fall", "rise", "min")]["load_fF"] == pytest.approx(0.412 + 0.489 + 0.447)
    assert sta[("u1", "A", "Y", "rise", "fall", "min")]["load_fF"] == pytest.approx(0.391 + 0.466 + 0.463)


def test_opensta_keeps_max_slew_for_max_and_min_slew_for_min(sta):
    for an, pick in (("max", max), ("min", min)):
        for e_in, e_out in (("rise", "fall"), ("fall", "rise")):
            a = sta[("u2", "A", "Y", e_in, e_out, an)]["out_slew_ps"]
            b = sta[("u2", "B", "Y", e_in, e_out, an)]["out_slew_ps"]
            assert a != pytest.approx(b)
            got = sta[("u4", "A", "Y", e_out, "rise" if e_out == "fall" else "fall", an)]["in_slew_ps"]
            assert got == pytest.approx(pick(a, b), rel=1e-6)


def test_opensta_extrapolates_linearly_below_the_slew_axis(sta):
    lib = calc.Library(LIB)
    t = lib.cells["INVx8_ASAP7_75t_R"]["arcs"][0]["tables"]["cell_fall"]
    s = sta[("u1", "A", "Y", "rise", "fall", "max")]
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
    target = ("u4", "B", "Y", "fall", "rise", "min")
    n = 0
    for r in rows:
        if dcalc.row_key(r)[:3] == target[:3] and (r["in_edge"], r["out_edge"], r["analysis"]) == target[3:]:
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
    lambda t: t.replace("ICMIL_ARC u2/A u2/Y min", "ICMIL_ARC u2/A u2/Y min\nICMIL_ARC u2/B u2/Y max"),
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
