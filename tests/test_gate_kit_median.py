"""Kit-median gate: the judge just past its limit on each side, the median itself pinned (errors
whose mean, median and maximum differ), one table and one cell failing among passing ones, the
per-cell comparison on made-up tables in either template variable order, the arcs a cell must
have (from its function and from the kit's cell), and missing or garbled input failing."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from icmil import IcmilError, spec
from icmil.gates import kit_median as km

import liberty_edit

REPO = Path(__file__).resolve().parent.parent
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_FIRST = {"templates": {"t": {"variable_1": "input_net_transition",
                                  "variable_2": "total_output_net_capacitance"}}}
LOAD_FIRST = {"templates": {"t": {"variable_1": "total_output_net_capacitance",
                                  "variable_2": "input_net_transition"}}}
SLEWS, LOADS = [1.0, 2.0, 3.0], [0.1, 0.2, 0.3]


def test_limits_are_the_specifications():
    acc = spec.accuracy()
    assert km.limit_for("extracted") == acc["kit_median_rel_extracted"]
    assert km.limit_for("plain") == acc["kit_median_rel_plain"]


@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_judge_just_past_and_inside_the_limit(kind):
    lim = km.limit_for(kind)
    _, ok, _ = km.judge({("C", "cell_rise"): lim * 1.001}, lim)
    assert ok is False
    _, ok, _ = km.judge({("C", "cell_rise"): lim * 0.999}, lim)
    assert ok is True


def _tables(vals_of):
    """{table: slew-by-load table} with values vals_of(n, table) (a 3x3 array)."""
    return {t: {"template": "t", "index_1": list(SLEWS), "index_2": list(LOADS),
                "values": np.asarray(vals_of(n, t), float).tolist()} for n, t in enumerate(TABLES)}


def _cell(scale=None, sense="negative_unate", vals=None, name="C"):
    base = np.arange(1, 10, dtype=float).reshape(3, 3) * 10

    def v(n, t):
        x = (base + n) if vals is None else vals(n, t)
        return x * scale[t] if scale and t in scale else x
    return {"name": name, "pins": {"A": {"direction": "input"},
                                   "Y": {"direction": "output", "function": "!A"}},
            "arcs": [{"pin": "Y", "related_pin": "A", "timing_sense": sense, "tables": _tables(v)}]}


def _load_first(cell):
    """The same cell written with load-first tables (indices swapped, values transposed)."""
    out = json.loads(json.dumps(cell))
    for arc in out["arcs"]:
        for t in arc["tables"].values():
            t["index_1"], t["index_2"] = t["index_2"], t["index_1"]
            t["values"] = [list(c) for c in zip(*t["values"])]
    return out


def _medians(written, shipped, wh=SLEW_FIRST, sh=SLEW_FIRST):
    return {("C", t): m for t, m in km.cell_medians(km.compare_cell(written, shipped, wh, sh)).items()}


@pytest.mark.parametrize("sign", [+1, -1])
def test_compare_cell_catches_one_table_off_on_each_side(sign):
    lim = km.limit_for("extracted")
    f = 1 + sign * lim * 1.01
    worst, ok, items = km.judge(_medians(_cell({"cell_fall": f}), _cell()), lim)
    assert ok is False and worst["table"] == "cell_fall"
    assert [i["table"] for i in items if not i["passed"]] == ["cell_fall"]
    assert worst["median_rel"] == pytest.approx(lim * 1.01)
    f = 1 + sign * lim * 0.99
    assert km.judge(_medians(_cell({"cell_fall": f}), _cell()), lim)[1] is True


# ---- the median itself -------------------------------------------------------------------------
def _errors_cell(errs):
    """A written cell whose cell_rise differs from the shipped _cell() by the relative errors
    `errs` (9 values, slew-major); every other table equal to the shipped one."""
    shipped = np.array(_cell()["arcs"][0]["tables"]["cell_rise"]["values"])
    e = np.asarray(errs, float).reshape(3, 3)
    return _cell(vals=lambda n, t: shipped * (1 + e) if t == "cell_rise"
                 else np.arange(1, 10, dtype=float).reshape(3, 3) * 10 + n)


@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_median_just_below_passes_where_mean_and_max_are_past_the_limit(kind):
    lim = km.limit_for(kind)
    errs = [0, 0, 0, 0, 0.999 * lim, 10 * lim, 10 * lim, 10 * lim, 10 * lim]
    assert np.mean(errs) > lim and np.max(errs) > lim and np.median(errs) < lim
    # in both orders of the points over the grid
    for e in (errs, errs[::-1]):
        med = _medians(_errors_cell(e), _cell())
        assert med[("C", "cell_rise")] == pytest.approx(0.999 * lim)
        worst, ok, _ = km.judge(med, lim)
        assert ok is True and worst["table"] == "cell_rise"


@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_median_just_above_fails_where_mean_and_min_are_inside_the_limit(kind):
    lim = km.limit_for(kind)
    errs = [0, 0, 0, 0, 1.001 * lim, 1.001 * lim, 1.001 * lim, 1.001 * lim, 1.001 * lim]
    assert np.mean(errs) < lim and np.min(errs) < lim and np.median(errs) > lim
    for e in (errs, errs[::-1]):
        med = _medians(_errors_cell(e), _cell())
        assert med[("C", "cell_rise")] == pytest.approx(1.001 * lim)
        worst, ok, items = km.judge(med, lim)
        assert ok is False and worst["table"] == "cell_rise"
        assert [i["table"] for i in items if not i["passed"]] == ["cell_rise"]


def test_median_is_pooled_over_the_arcs_of_a_cell():
    lim = km.limit_for("extracted")
    a = _errors_cell([0.5 * lim] * 9)
    b = _errors_cell([2.0 * lim] * 9)
    b["arcs"][0]["related_pin"] = "B"
    two = {"name": "C", "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                 "Y": {"direction": "output", "function": "!(A & B)"}},
           "arcs": a["arcs"] + b["arcs"]}
    ship = _cell()
    ship_b = _cell()["arcs"][0]
    ship_b["related_pin"] = "B"
    ship["arcs"].append(ship_b)
    # 9 points at 0.5 lim, 9 at 2 lim: the median of the 18 is their mean, 1.25 lim
    med = _medians(two, ship)
    assert med[("C", "cell_rise")] == pytest.approx(1.25 * lim)


def test_one_cell_fails_among_passing_ones():
    lim = km.limit_for("plain")
    med = {(c, t): 0.5 * lim for c in ("C1", "C2", "C3") for t in TABLES}
    med[("C2", "rise_transition")] = 1.001 * lim
    worst, ok, items = km.judge(med, lim)
    assert ok is False
    assert [(i["cell"], i["table"]) for i in items if not i["passed"]] == [("C2", "rise_transition")]
    assert worst["cell"] == "C2" and worst["median_rel"] == pytest.approx(1.001 * lim)


def test_worst_is_the_largest_in_both_orders():
    a = {("C", "cell_rise"): 0.02, ("C", "cell_fall"): 0.07}
    b = {("C", "cell_rise"): 0.07, ("C", "cell_fall"): 0.02}
    assert km.judge(a, 0.1)[0]["median_rel"] == 0.07 and km.judge(a, 0.1)[0]["table"] == "cell_fall"
    assert km.judge(b, 0.1)[0]["median_rel"] == 0.07 and km.judge(b, 0.1)[0]["table"] == "cell_rise"


# ---- table axes ----------------------------------------------------------------------------------
def test_load_first_tables_give_the_same_errors_in_either_library():
    w = _errors_cell([0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8])
    base = km.compare_cell(w, _cell(), SLEW_FIRST, SLEW_FIRST)
    for wc, wh, sc, sh in ((_load_first(w), LOAD_FIRST, _cell(), SLEW_FIRST),
                           (w, SLEW_FIRST, _load_first(_cell()), LOAD_FIRST),
                           (_load_first(w), LOAD_FIRST, _load_first(_cell()), LOAD_FIRST)):
        got = km.compare_cell(wc, sc, wh, sh)
        for t in TABLES:
            assert got[t].tolist() == pytest.approx(base[t].tolist())
    assert _medians(w, _cell())[("C", "cell_rise")] == pytest.approx(0.4)
    # read as slew-first, the transposed written table's axes do not match the kit's
    with pytest.raises(IcmilError, match="grid differs"):
        km.compare_cell(_load_first(w), _cell(), SLEW_FIRST, SLEW_FIRST)


def test_unknown_template_variable_is_an_error():
    h = {"templates": {"t": {"variable_1": "input_net_transition",
                             "variable_2": "related_pin_transition"}}}
    with pytest.raises(IcmilError, match="related_pin_transition"):
        km.compare_cell(_cell(), _cell(), h, SLEW_FIRST)


def test_mismatches_are_errors_not_passes():
    with pytest.raises(IcmilError, match="timing_sense positive_unate where the kit has negative"):
        km.compare_cell(_cell(sense="positive_unate"), _cell(), SLEW_FIRST, SLEW_FIRST)
    w = _cell()
    w["arcs"][0]["tables"]["cell_rise"]["index_2"] = [0.1, 0.2, 0.4]
    with pytest.raises(IcmilError, match="C A->Y cell_rise: grid differs"):
        km.compare_cell(w, _cell(), SLEW_FIRST, SLEW_FIRST)
    w = _cell()
    del w["arcs"][0]["tables"]["fall_transition"]
    with pytest.raises(IcmilError, match="table fall_transition missing"):
        km.compare_cell(w, _cell(), SLEW_FIRST, SLEW_FIRST)
    with pytest.raises(IcmilError, match="nothing"):
        km.judge({}, 0.1)


# ---- arcs a cell must have ----------------------------------------------------------------------
def _or2(arcs):
    c = _cell()
    c["name"] = "OR2"
    c["pins"] = {"A": {"direction": "input"}, "B": {"direction": "input"},
                 "Y": {"direction": "output", "function": "(A) + (B)"}}
    proto = c["arcs"][0]
    c["arcs"] = [dict(proto, related_pin=r) for r in arcs]
    return c


def test_arc_required_by_the_function_missing_is_named():
    p = km.arc_problems(_or2(["A"]), _or2(["A", "B"]))
    assert [a for a, _ in p] == ["B->Y", "B->Y"]
    assert "OR2: arc B->Y (function Y = (A) + (B) depends on B) has no timing group" in p[0][1]
    assert "the kit's arc B->Y is not in the written library" in p[1][1]
    assert km.arc_problems(_or2(["A", "B"]), _or2(["A", "B"])) == []


def test_arc_of_the_kit_missing_is_named_even_where_the_function_does_not_need_it():
    w = _or2(["A"])
    w["pins"]["Y"]["function"] = "A"
    assert km.arc_problems(w, _or2(["A", "B"])) == [
        ("B->Y", "OR2: the kit's arc B->Y is not in the written library")]


def test_unreadable_function_is_an_error():
    w = _or2(["A", "B"])
    w["pins"]["Y"]["function"] = "(A) ~ (B)"
    with pytest.raises(IcmilError, match="cannot read"):
        km.arc_problems(w, _or2(["A", "B"]))
    del w["pins"]["Y"]["function"]
    with pytest.raises(IcmilError, match="output Y has no function"):
        km.arc_problems(w, _or2(["A", "B"]))


def test_problems_fail_the_judge_as_named_items():
    lim = km.limit_for("extracted")
    worst, ok, items = km.judge({("C", "cell_rise"): 0.5 * lim}, lim,
                                [("OR2", "B->Y", "OR2: arc B->Y ... has no timing group")])
    assert ok is False and worst["cell"] == "C"
    bad = [i for i in items if not i["passed"]]
    assert [(i["cell"], i["arc"]) for i in bad] == [("OR2", "B->Y")]
    worst, ok, items = km.judge({}, lim, [("OR2", None, "cannot compare")])
    assert worst is None and ok is False


# ---- whole gate on missing or garbled input -----------------------------------------------------
def _gate(tmp_path, lib, kind="extracted"):
    return subprocess.run([sys.executable, "-m", "icmil.gates.kit_median", "--liberty", str(lib),
                           "--netlist", kind, "--corner", "TT"], cwd=REPO, capture_output=True,
                          text=True, env={**__import__("os").environ, "ICMIL_BUILD": str(tmp_path)})


def test_missing_or_garbled_liberty_fails(tmp_path):
    r = _gate(tmp_path, tmp_path / "none.lib")
    assert r.returncode == 1 and "cannot run: Liberty file not found" in r.stdout
    assert "none.lib" in r.stdout
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) { cell (NAND2xp5_ASAP7_75t_R) { area : ; \n")
    r = _gate(tmp_path, bad)
    assert r.returncode == 1
    doc = json.loads((tmp_path / "gates" / "kit_median_TT_extracted.json").read_text())
    assert doc["passed"] is False
    assert "Liberty does not parse" in doc["error"] and doc["figure"] is None


@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_load_first_library_gives_the_same_verdicts(fresh_libs, tmp_path, kind):
    """The built library and the same library written load-first (template variables swapped,
    indices swapped, values transposed) against the kit's slew-first tables: same verdict,
    figure and items."""
    docs = []
    text = fresh_libs["TT", kind].read_text()
    load_first, n = liberty_edit.transpose_axes(text)
    assert n > 0 and "variable_1 : total_output_net_capacitance" in load_first
    for name, t in (("slew_first", text), ("load_first", load_first)):
        lib = tmp_path / f"{name}.lib"
        lib.write_text(t)
        b = tmp_path / name
        r = _gate(b, lib, kind)
        doc = json.loads((b / "gates" / f"kit_median_TT_{kind}.json").read_text())
        assert (r.returncode == 0) == doc["passed"]
        docs.append(doc)
    a, b = docs
    assert a["passed"] == b["passed"] and a["figure"] == pytest.approx(b["figure"], rel=1e-12)
    assert a["items"] == b["items"] and len(a["items"]) == 4 * 4
