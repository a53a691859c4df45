"""Kit-median gate: the judge just past its limit on each side, the median itself pinned (errors
whose mean, median and maximum differ), one table and one cell failing among passing ones, the
per-cell comparison on made-up tables in either template variable order, the arcs a cell must
have (from its function, per side state, and from the kit's cell), `when` arcs paired with the
kit's by logic (not by text), a written arc the kit lacks and a kit arc from an output pin listed
(not judged), and missing or garbled input failing."""
import json
import os
import re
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
    c["arcs"] = [dict(proto, related_pin=r, timing_sense="positive_unate") for r in arcs]
    return c


def test_arc_required_by_the_function_missing_is_named():
    p = km.arc_problems(_or2(["A"]), _or2(["A", "B"]))
    assert [a for a, _ in p] == ["B->Y"]
    assert "OR2: arc B->Y (function Y = (A) + (B) depends on B) has no timing group" in p[0][1]
    _, probs, _ = km.match_arcs(_or2(["A"]), _or2(["A", "B"]))
    assert probs == [("B->Y", "OR2: the kit's arc B->Y (positive_unate, combinational) is not "
                              "in the written library")]
    assert km.arc_problems(_or2(["A", "B"]), _or2(["A", "B"])) == []
    assert km.match_arcs(_or2(["A", "B"]), _or2(["A", "B"]))[1:] == ([], [])


def test_arc_of_the_kit_missing_is_named_even_where_the_function_does_not_need_it():
    w = _or2(["A"])
    w["pins"]["Y"]["function"] = "A"
    p = km.arc_problems(w, _or2(["A", "B"]))
    assert p[0] == (None, "OR2: function of Y (A) differs from the kit's ((A) + (B)) by logic")
    assert km.match_arcs(w, _or2(["A", "B"]))[1] == [
        ("B->Y", "OR2: the kit's arc B->Y (positive_unate, combinational) is not in the written library")]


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


# ---- `when` arcs and default arcs ---------------------------------------------------------------
MAJ_FUNC_KIT = "(!A * !B) + (!A * !C) + (!B * !C)"
MAJ_FUNC_OURS = "!((A & B) | (A & C) | (B & C))"
# per pin: its two sensitising side states, as the product writes them and as the kit does
# (the kit's texts in another order of terms and with other operators: equal only by logic)
MAJ_STATES = {"A": (("B & !C", "(!C * B)"), ("!B & C", "(C * !B)")),
              "B": (("A & !C", "(!C * A)"), ("!A & C", "(C * !A)")),
              "C": (("A & !B", "(!B * A)"), ("!A & B", "(B * !A)"))}


def _vals(k):
    """A 3x3 table whose values differ per k (so a wrong pairing of arcs shows as an error)."""
    return lambda n, t: (np.arange(1, 10, dtype=float).reshape(3, 3) * 10 + n) * (1 + 0.37 * k)


def _arc(rel, out, sense, when, k, ttype="combinational", scale=None):
    base = _vals(k)

    def v(n, t):
        x = base(n, t)
        return x * scale[t] if scale and t in scale else x
    return {"pin": out, "related_pin": rel, "timing_sense": sense, "timing_type": ttype,
            "when": when, "tables": _tables(v)}


def _maj(kit, scales=None, order=1, drop=()):
    """A MAJI-like cell: per pin two `when` arcs (table values apart per state) and a default
    arc; the kit's `when` texts in kit form when kit. scales: {(pin, state index or 'd'):
    {table: factor}}; order -1 writes the arcs reversed; drop: (pin, index) arcs left out."""
    arcs = []
    for j, (pin, states) in enumerate(MAJ_STATES.items()):
        for i, texts in enumerate(states):
            if (pin, i) in drop:
                continue
            arcs.append(_arc(pin, "Y", "negative_unate", texts[1 if kit else 0], 3 * j + i,
                             scale=(scales or {}).get((pin, i))))
        if (pin, "d") not in drop:
            arcs.append(_arc(pin, "Y", "negative_unate", None, 3 * j + 2,
                             scale=(scales or {}).get((pin, "d"))))
    return {"name": "MAJ", "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                    "C": {"direction": "input"},
                                    "Y": {"direction": "output",
                                          "function": MAJ_FUNC_KIT if kit else MAJ_FUNC_OURS}},
            "arcs": arcs[::order]}


def test_when_arcs_are_paired_with_the_kit_by_logic_not_by_text():
    w, k = _maj(False), _maj(True)
    assert km.arc_problems(w, k) == []
    pairs, probs, listed = km.match_arcs(w, k)
    assert probs == [] and listed == [] and len(pairs) == 9
    assert sorted(lab for lab, _, _ in pairs)[:3] == ["A->Y (default)", "A->Y when !B & C",
                                                      "A->Y when B & !C"]
    errs, per_arc, probs, listed = km.compare_arcs(w, k, SLEW_FIRST, SLEW_FIRST)
    assert probs == [] and len(per_arc) == 9
    for t in TABLES:
        assert len(errs[t]) == 9 * 9 and float(np.max(errs[t])) == 0.0
    # in both orders of the kit's arcs
    errs2 = km.compare_arcs(w, _maj(True, order=-1), SLEW_FIRST, SLEW_FIRST)[0]
    assert all(float(np.max(errs2[t])) == 0.0 for t in TABLES)
    # texts equal, logic not: the kit's two `when`s of pin A exchanged -> pairs by logic differ
    k2 = _maj(True)
    a_arcs = [a for a in k2["arcs"] if a["related_pin"] == "A" and a["when"]]
    a_arcs[0]["when"], a_arcs[1]["when"] = a_arcs[1]["when"], a_arcs[0]["when"]
    errs3, per_arc3, _, _ = km.compare_arcs(w, k2, SLEW_FIRST, SLEW_FIRST)
    assert per_arc3["A->Y when B & !C"]["cell_rise"] > 0.2
    assert per_arc3["A->Y when !B & C"]["cell_rise"] > 0.2
    assert per_arc3["A->Y (default)"]["cell_rise"] == 0.0


@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("which", [("A", 0), ("B", 1), ("C", "d")])
def test_one_when_or_default_arc_of_a_cell_moves_the_pooled_median(kind, which):
    """The median is pooled over a cell's when and default arcs: one arc of nine off on every
    point by twice the limit leaves the median at 0 (the max would fail); five arcs off at
    1.001 x limit (45 of 81 points) fail it, at 0.999 x limit pass it."""
    lim = km.limit_for(kind)
    k = _maj(True)
    w = _maj(False, scales={which: {"cell_fall": 1 + 2 * lim}})
    med = {("MAJ", t): m for t, m in km.cell_medians(
        km.compare_cell(w, k, SLEW_FIRST, SLEW_FIRST)).items()}
    assert med[("MAJ", "cell_fall")] == 0.0 and km.judge(med, lim)[1] is True
    five = [("A", 0), ("A", 1), ("A", "d"), ("B", 0), which if which[0] == "C" else ("C", 0)]
    for f, ok in ((1.001, False), (0.999, True)):
        for sign in (+1, -1):
            w = _maj(False, scales={x: {"cell_fall": 1 + sign * f * lim} for x in five})
            med = {("MAJ", t): m for t, m in km.cell_medians(
                km.compare_cell(w, k, SLEW_FIRST, SLEW_FIRST)).items()}
            assert med[("MAJ", "cell_fall")] == pytest.approx(f * lim)
            worst, passed, items = km.judge(med, lim)
            assert passed is ok and worst["table"] == "cell_fall"
            assert [i["table"] for i in items if not i["passed"]] == ([] if ok else ["cell_fall"])


@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("which,label", [(("A", 0), "A->Y when B & !C"),
                                         (("B", 1), "B->Y when !A & C"),
                                         (("C", "d"), "C->Y (default)")])
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_arc_off_shows_by_name_in_the_per_arc_medians(kind, which, label, sign):
    """The arc that leaves the pooled median at 0 (above) is the worst per-arc row, named, at
    twice the limit; every other arc's rows are 0; the verdict stays the per-cell one."""
    lim = km.limit_for(kind)
    w = _maj(False, scales={which: {"cell_fall": 1 + sign * 2 * lim}})
    errs, per_arc, probs, _ = km.compare_arcs(w, _maj(True), SLEW_FIRST, SLEW_FIRST)
    assert probs == [] and km.cell_medians(errs)["cell_fall"] == 0.0
    rows = km.per_arc_rows({f"MAJ {lab}": ms for lab, ms in per_arc.items()}, lim)
    assert len(rows) == 9 * 4
    for order in (1, -1):
        worst = km.worst_row(rows[::order], "median_rel")
        assert (worst["cell"], worst["arc"], worst["table"]) == ("MAJ", label, "cell_fall")
        assert worst["median_rel"] == pytest.approx(2 * lim)
        assert worst["ratio_to_limit"] == pytest.approx(2.0)
    assert [r["arc"] for r in rows if r["median_rel"] > 0] == [label]


def test_required_when_and_default_arcs_are_walked_per_side_state():
    k = _maj(True)
    p = km.arc_problems(_maj(False, drop=[("B", 1)]), k)
    assert p == [("B->Y when !A & C", "MAJ: arc B->Y when !A & C (B switches Y in this side "
                                      "state) has no timing group")]
    p = km.arc_problems(_maj(False, drop=[("C", "d")]), k)
    assert p == [("C->Y (default)", "MAJ: C switches Y in 2 side states: one default arc without "
                                    "`when` expected, 0 written")]
    w = _maj(False)
    w["arcs"][0]["timing_sense"] = "positive_unate"          # A->Y when B & !C
    w["arcs"][2]["timing_sense"] = "non_unate"               # A->Y (default)
    assert km.arc_problems(w, k) == [
        ("A->Y when B & !C", "MAJ A->Y when B & !C: timing_sense positive_unate, the function "
                             "gives negative_unate"),
        ("A->Y (default)", "MAJ A->Y (default): timing_sense non_unate, the states give "
                           "negative_unate")]
    w = _maj(False)
    w["arcs"].append(_arc("A", "Y", "negative_unate", "B & C", 0))       # Y holds there
    assert km.arc_problems(w, k) == [("A->Y when B & C", "MAJ A->Y when B & C: the `when` is no "
                                      "side state in which A switches Y")]
    w = _maj(False)
    w["arcs"][0]["when"] = "B & !Q"
    assert km.arc_problems(w, k) == [
        ("A->Y when B & !Q", "MAJ A->Y when B & !Q: when 'B & !Q' names Q, none of B, C"),
        ("A->Y when B & !C", "MAJ: arc A->Y when B & !C (A switches Y in this side state) has no "
                             "timing group")]


def _xor(kit, default=True):
    side = {"A": "B", "B": "A"}
    arcs = []
    for j, pin in enumerate("AB"):
        s = side[pin]
        arcs.append(_arc(pin, "Y", "positive_unate", f"!{s}", 3 * j))
        arcs.append(_arc(pin, "Y", "negative_unate", s, 3 * j + 1))
        if default:
            arcs.append(_arc(pin, "Y", "non_unate", None, 3 * j + 2))
    return {"name": "XOR", "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                    "Y": {"direction": "output",
                                          "function": "(A * !B) + (!A * B)" if kit else "A ^ B"}},
            "arcs": arcs}


def test_written_default_arc_the_kit_lacks_is_listed_not_judged():
    w, k = _xor(False), _xor(True, default=False)
    assert km.arc_problems(w, k) == []
    errs, per_arc, probs, listed = km.compare_arcs(w, k, SLEW_FIRST, SLEW_FIRST)
    assert probs == []
    assert sorted(per_arc) == ["A->Y when !B", "A->Y when B", "B->Y when !A", "B->Y when A"]
    assert [r["name"] for r in listed] == ["XOR A->Y (default)", "XOR B->Y (default)"]
    assert "the kit has no arc A->Y without `when`: reported, not judged" in listed[0]["why"]
    assert all(len(errs[t]) == 4 * 9 and float(np.max(errs[t])) == 0.0 for t in TABLES)
    # the default arc's tables, however far off, move no figure
    w2 = _xor(False)
    for a in w2["arcs"]:
        if a["when"] is None:
            for t in a["tables"].values():
                t["values"] = (np.array(t["values"]) * 5).tolist()
    assert all(float(np.max(km.compare_cell(w2, k, SLEW_FIRST, SLEW_FIRST)[t])) == 0.0 for t in TABLES)
    # without the default arc the written cell misses one per pin (XOR2 has two states per pin)
    p = km.arc_problems(_xor(False, default=False), k)
    assert [a for a, _ in p] == ["A->Y (default)", "B->Y (default)"]


def _two_out(kit, from_output=True):
    """A one-input cell with outputs Y = !A and Z = A; the kit's version also has arcs Y->Z
    from the output pin Y (timing_type combinational_rise / combinational_fall, when A)."""
    arcs = [_arc("A", "Y", "negative_unate", None, 0), _arc("A", "Z", "positive_unate", None, 1)]
    if kit and from_output:
        r = _arc("Y", "Z", "negative_unate", "A", 2, ttype="combinational_rise")
        f = _arc("Y", "Z", "negative_unate", "!A", 3, ttype="combinational_fall")
        for a, keep in ((r, ("cell_rise", "rise_transition")), (f, ("cell_fall", "fall_transition"))):
            a["tables"] = {t: v for t, v in a["tables"].items() if t in keep}
        arcs += [r, f]
    return {"name": "TWO", "pins": {"A": {"direction": "input"},
                                    "Y": {"direction": "output", "function": "!A"},
                                    "Z": {"direction": "output", "function": "A"}},
            "arcs": arcs}


def test_kit_arc_from_an_output_pin_is_listed_as_not_built_by_design():
    w, k = _two_out(False), _two_out(True)
    assert km.arc_problems(w, k) == []
    errs, per_arc, probs, listed = km.compare_arcs(w, k, SLEW_FIRST, SLEW_FIRST)
    assert probs == [] and sorted(per_arc) == ["A->Y", "A->Z"]
    assert listed == [{"name": "TWO Y->Z (kit)", "why": km.OUTPUT_PIN_WHY.format(
        rel="Y", out="Z", n=2, types="combinational_fall, combinational_rise")}]
    assert "not built by design" in listed[0]["why"]
    # a written arc from an output pin fails
    w2 = _two_out(True)
    p = km.arc_problems(w2, k)
    assert [a for a, _ in p] == ["Y->Z when A", "Y->Z when !A"]
    assert all("is from an output pin; no such arc is required" in r for _, r in p)


def test_a_when_that_does_not_parse_fails_the_arc():
    w = _xor(False)
    w["arcs"][0]["when"] = "!B &"
    _, probs, _ = km.match_arcs(w, _xor(True, default=False))
    assert probs[0][0] == "A->Y when !B &" and "an operand is missing" in probs[0][1]


# ---- whole gate on missing or garbled input -----------------------------------------------------
def _gate(tmp_path, lib, kind="extracted"):
    return subprocess.run([sys.executable, "-m", "icmil.gates.kit_median", "--liberty", str(lib),
                           "--netlist", kind, "--corner", "TT"], cwd=REPO, capture_output=True,
                          text=True, env={**os.environ, "ICMIL_BUILD": str(tmp_path)})


def _gate_here(tmp_path, lib, monkeypatch, kind="extracted"):
    """The gate's main in this process (the kit's files read once per test session)."""
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    rc = km.main(["--liberty", str(lib), "--netlist", kind, "--corner", "TT"])
    return rc, json.loads((tmp_path / "gates" / f"kit_median_TT_{kind}.json").read_text())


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


# A library in the product's form made at test time from the kit's own cells (never written to
# the repository): `when` in the product's syntax, no arc from an output pin, a default arc for
# XOR2; a factor on the values of one table type of one cell.
KIT_CELLS = ("XOR2xp5_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_SL", "FAx1_ASAP7_75t_R")


def _product_form(tmp_path, scale=None, name="product_form", cells=KIT_CELLS):
    """scale: (cell, table type, factor[, `when` in the product's form: that arc only])."""
    from icmil import kit as kitmod, liberty_io
    from icmil.kit import _read_text
    parts, head = [], None
    for c in cells:
        t = liberty_io.slice_text(_read_text(kitmod.shipped_liberty_path(c, "TT")), [c])
        m = re.search(r"^\s*cell\s*\(", t, re.M)
        head = head or t[:m.start()]
        body = t[m.start():t.rstrip().rindex("}")]
        out, i = [], 0
        for g in re.finditer(r"^\s*timing\s*\(\s*\)\s*\{", body, re.M):
            if g.start() < i:
                continue
            end = liberty_edit.group_end(body, g.start())
            grp = body[g.start():end]
            out.append(body[i:g.start()])
            i = end
            if re.search(r'related_pin\s*:\s*"CON"', grp):
                continue                                      # no arc from an output pin
            grp = re.sub(r'when : "\(?([^")]*)\)?";',
                         lambda w: f'when : "{w.group(1).replace(" * ", " & ")}";', grp)
            if scale and scale[0] == c and (len(scale) < 4 or f'when : "{scale[3]}";' in grp):
                grp = _scale_table(grp, scale[1], scale[2])
            out.append(grp)
            if c.startswith("XOR2") and 'when : "!' in grp:   # a default arc next to `when !B`
                out.append("\n" + re.sub(r'\s*when : "[^"]*";', "", grp)
                           .replace("positive_unate", "non_unate"))
        out.append(body[i:])
        parts.append("".join(out))
    lib = tmp_path / f"{name}.lib"      # a new name per library: liberty_io caches by path
    lib.write_text(head + "\n".join(parts) + "\n}\n")
    return lib


def _scale_table(grp, table, f):
    m = re.search(rf"{table}\s*\([^)]*\)\s*\{{", grp)
    end = liberty_edit.group_end(grp, m.start())
    sub = grp[m.start():end]
    v = sub.index("values")
    sub = sub[:v] + re.sub(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", lambda n: f"{float(n.group()) * f:.6g}",
                           sub[v:])
    return grp[:m.start()] + sub + grp[end:]


def test_product_form_of_the_kit_passes_with_listed_rows(tmp_path):
    r = _gate(tmp_path, _product_form(tmp_path))          # the command line, once
    doc = json.loads((tmp_path / "gates" / "kit_median_TT_extracted.json").read_text())
    assert r.returncode == 0 and doc["passed"] is True, doc["summary"]
    assert len(doc["items"]) == 3 * 4 and doc["figure"] == 0.0
    names = [x["name"] for x in doc["listed"]]
    # the written XOR2 default arcs (the kit has none) and the kit's FAx1 CON->SN arcs (built by
    # no one: no arc from an output pin), listed with their reasons, none failing
    assert names == ["XOR2xp5_ASAP7_75t_R A->Y (default)", "XOR2xp5_ASAP7_75t_R B->Y (default)",
                     "FAx1_ASAP7_75t_R CON->SN (kit)"]
    assert "not built by design" in doc["listed"][2]["why"]
    assert "7 timing group(s) CON->SN (combinational, combinational_fall, combinational_rise)" \
        in doc["listed"][2]["why"]
    # FAx1: 3 pins x (CON: 2 when + default, SN: 4 when + default) arcs compared
    fa = [k for k in doc["arc_medians"] if k.startswith("FAx1")]
    assert len(fa) == 3 * (3 + 5) and all("CON->" not in k for k in fa)
    assert "FAx1_ASAP7_75t_R A->SN (default)" in fa and "FAx1_ASAP7_75t_R CI->CON when !A & B" in fa


@pytest.mark.parametrize("sign", [+1, -1])
def test_one_table_of_one_cell_off_fails_alone(tmp_path, monkeypatch, sign):
    lim = km.limit_for("extracted")
    lib = _product_form(tmp_path, ("AOI22xp5_ASAP7_75t_SL", "rise_transition", 1 + sign * 1.01 * lim))
    rc, doc = _gate_here(tmp_path, lib, monkeypatch)
    assert rc == 1 and doc["passed"] is False
    bad = [(i["cell"], i["table"]) for i in doc["items"] if not i["passed"]]
    assert bad == [("AOI22xp5_ASAP7_75t_SL", "rise_transition")]
    assert doc["figure"] == pytest.approx(1.01 * lim, rel=1e-3)
    lib = _product_form(tmp_path, ("AOI22xp5_ASAP7_75t_SL", "rise_transition", 1 + sign * 0.99 * lim),
                        name="inside")
    assert _gate_here(tmp_path, lib, monkeypatch)[0] == 0


def test_garbled_when_in_the_library_fails_naming_the_arc(tmp_path, monkeypatch):
    text = _product_form(tmp_path).read_text()
    assert 'when : "A2 & B1 & !B2";' in text
    lib = tmp_path / "garbled_when.lib"
    lib.write_text(text.replace('when : "A2 & B1 & !B2";', 'when : "A2 & B1 & !";', 1))
    rc, doc = _gate_here(tmp_path, lib, monkeypatch)
    assert rc == 1
    bad = [i for i in doc["items"] if not i["passed"]]
    assert bad and all(i["cell"] == "AOI22xp5_ASAP7_75t_SL" for i in bad)
    assert any(i["arc"] == "A1->Y when A2 & B1 & !" for i in bad)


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
    assert a["items"] == b["items"] and a["listed"] == b["listed"]
    n_cells = len(re.findall(r"^\s*cell\s*\(", text, re.M))
    assert len([i for i in a["items"] if i.get("table") and i.get("check") != "kit_screen"]) \
        == 4 * n_cells


@pytest.mark.parametrize("sign", [+1, -1])
def test_one_arc_off_in_a_library_is_named_per_arc_not_judged(tmp_path, monkeypatch, sign):
    """One `when` arc of AOI22 (16 arcs) off by twice the limit on its cell_fall table: the
    per-cell median stays, the gate passes (the scope is per cell and table type), the per-arc
    row and the summary name the arc; 20 % is below kit_screen_rel, so nothing is screened."""
    lim = km.limit_for("extracted")
    lib = _product_form(tmp_path, ("AOI22xp5_ASAP7_75t_SL", "cell_fall", 1 + sign * 2 * lim,
                                   "A2 & B1 & !B2"), name=f"one_arc_{sign}")
    rc, doc = _gate_here(tmp_path, lib, monkeypatch)
    assert rc == 0 and doc["passed"] is True and doc["figure"] == 0.0
    name = "AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2"
    assert doc["arc_medians"][name]["cell_fall"] == pytest.approx(2 * lim, rel=1e-4)
    bad = [r for r in doc["per_arc"] if r["median_rel"] > 1e-4]
    assert [(r["cell"], r["arc"], r["table"]) for r in bad] == [
        ("AOI22xp5_ASAP7_75t_SL", "A1->Y when A2 & B1 & !B2", "cell_fall")]
    assert bad[0]["ratio_to_limit"] == pytest.approx(2.0, rel=1e-3)
    assert f"worst per-arc median {2 * lim:.2%} ({name} cell_fall;" in doc["summary"]
    assert doc["screen"]["n_screened"] == 0 and "no entry screened" in doc["summary"]


def _kit_copy(tmp_path, cut=None, gz_cut=None, name="kit_copy.lib.gz"):
    """A gzip copy of the kit's TT Liberty that holds AOI22xp5 (the gate's own locating),
    its text cut to `cut` characters, or its gzip bytes cut to `gz_cut` bytes."""
    import gzip
    from icmil import kit as kitmod
    src = kitmod.shipped_liberty_path("AOI22xp5_ASAP7_75t_SL", "TT")
    text = kitmod._read_text(src)
    data = gzip.compress((text if cut is None else text[:cut]).encode())
    out = tmp_path / name
    out.write_bytes(data if gz_cut is None else data[:gz_cut])
    return out, text


def _one_cell_lib(tmp_path):
    return _product_form(tmp_path, name="aoi22_only", cells=("AOI22xp5_ASAP7_75t_SL",))


@pytest.mark.parametrize("how", ["missing", "text cut in a later cell", "text cut at its last "
                                 "brace", "gzip cut short"])
def test_shipped_liberty_missing_or_cut_short_fails(tmp_path, monkeypatch, how):
    """The gate's own locating of the shipped Liberty (icmil.kit.shipped_liberty_path) pointed at
    a missing file or a cut copy: every cell read from it fails, naming the file; the gate fails.
    The cut in a later cell leaves the compared cell whole: the file still fails as cut short."""
    lib = _one_cell_lib(tmp_path)
    if how == "missing":
        path = tmp_path / "none.lib.gz"
    else:
        full, text = _kit_copy(tmp_path, name="whole.lib.gz")
        cell_at = text.index("cell (AOI22xp5_ASAP7_75t_SL)")
        later = text.index("cell (", cell_at + 10)
        cut = dict(zip(["text cut in a later cell", "text cut at its last brace"],
                       [later + 200, len(text.rstrip()) - 1])).get(how)
        gz_cut = full.stat().st_size // 2 if how == "gzip cut short" else None
        path, _ = _kit_copy(tmp_path, cut=cut, gz_cut=gz_cut)
    monkeypatch.setattr(km.kit, "shipped_liberty_path", lambda cell, corner: path)
    rc, doc = _gate_here(tmp_path, lib, monkeypatch)
    assert rc == 1 and doc["passed"] is False
    bad = [i for i in doc["items"] if not i["passed"]]
    assert sorted({i["cell"] for i in bad}) == sorted(km.liberty_io.read_file(lib)["cells"])
    want = {"missing": "shipped Liberty not found", "gzip cut short": "does not read: EOFError"}
    for i in bad:
        assert str(path) in i["reason"]
        assert want.get(how, "is cut short or not one library group") in i["reason"]
    assert "cell/arc problem(s), first: " in doc["summary"]


def test_whole_copy_of_the_shipped_liberty_passes(tmp_path, monkeypatch):
    """The same copy, whole: the gate passes (so the failures above are the cuts')."""
    lib = _one_cell_lib(tmp_path)
    path, _ = _kit_copy(tmp_path)
    monkeypatch.setattr(km.kit, "shipped_liberty_path", lambda cell, corner: path)
    rc, doc = _gate_here(tmp_path, lib, monkeypatch)
    assert rc == 0 and doc["passed"] is True, doc["summary"]
