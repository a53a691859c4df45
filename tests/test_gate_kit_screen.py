"""The kit-median gate's entry screen (Icmil specification, [accuracy] kit_screen_rel, judged with
unseen_rel / unseen_abs_ps): which written entries are screened (more than kit_screen_rel AND more
than unseen_abs_ps from the kit's same entry, either sign), and the reference's verdict on each
(a fake reference here: no ngspice), for a one-state arc, a `when` arc and a default arc (the
state of the largest delay at the grid corner, tied states judged in turn); and the whole gate
on the kit's own cells in the product's form with one entry planted."""
import itertools

import numpy as np
import pytest

from icmil import IcmilError, spec
from icmil.gates import kit_median as km
from icmil.reference import logic

import test_gate_kit_median as tk

ACC = spec.accuracy()
LIM = km.screen_limits()
TABLES = tk.TABLES
SLEWS, LOADS = [5.0, 20.0, 80.0], [0.72, 2.88, 11.52]
HEADER = {"time_unit": "1ps", "capacitive_load_unit": (1.0, "ff"),
          "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
          "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
          "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
          "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
          "slew_derate_from_library": 1.0, "nom_voltage": 0.7, "nom_temperature": 25.0,
          "templates": tk.SLEW_FIRST["templates"]}
# kit values (ps) of the planted table: at [0][0] a value whose 31 % is 2.1 ps, at [1][1] one
# whose 29 % is 5.8 ps, at [0][2] one whose 40 % is 1.9 ps; the rest far from any threshold
KIT_31 = 2.1 / 0.31
KIT = np.array([[KIT_31, 30.0, 1.9 / 0.40], [40.0, 20.0, 50.0], [60.0, 70.0, 80.0]])


def test_limits_are_the_specifications():
    assert LIM["screen_rel"] == ACC["kit_screen_rel"] == 0.30
    assert LIM["rel"] == ACC["unseen_rel"] and LIM["abs_ps"] == ACC["unseen_abs_ps"]


def _table(vals):
    return {"template": "t", "index_1": list(SLEWS), "index_2": list(LOADS),
            "values": np.asarray(vals, float).tolist()}


def _arc(rel, when, sense, vals_of, out="Y"):
    return {"pin": out, "related_pin": rel, "timing_sense": sense, "timing_type": "combinational",
            "when": when, "tables": {t: _table(vals_of(t)) for t in TABLES}}


def _base(t, k=0):
    """The kit's values of every table type (k: a factor per arc, so that arcs differ)."""
    return KIT * (1 + 0.2 * k)


def _inv(planted=None, table="cell_fall"):
    """An inverter; planted: {(i, j): factor} on `table` of the written cell."""
    def vals(t):
        v = _base(t).copy()
        for (i, j), f in (planted or {}).items():
            if t == table:
                v[i][j] *= f
        return v
    return {"name": "INV", "pins": {"A": {"direction": "input"},
                                    "Y": {"direction": "output", "function": "!A"}},
            "arcs": [_arc("A", None, "negative_unate", vals)]}


class FakeRef:
    """A reference with the cell's truth table from its function (the reference's own parser)
    and timing runs answered by value(pin, state label, output rising, slew ps, load fF) ->
    (delay ps, transition ps); every run is recorded."""

    def __init__(self, cell, function, inputs, value, out="Y"):
        self.cell, self.inputs, self.outputs = cell, list(inputs), [out]
        self.e, self.value, self.calls = logic.parse_function(function), value, []

    def truth(self):
        return {c: {self.outputs[0]: self.e.evaluate(dict(zip(self.inputs, c)))}
                for c in itertools.product((0, 1), repeat=len(self.inputs))}

    def _v(self, pin, side, b):
        return self.e.evaluate({**side, pin: b})

    def side_states(self, pin, out):
        others = [p for p in self.inputs if p != pin]
        sw, hold = [], []
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            (sw if self._v(pin, side, 0) != self._v(pin, side, 1) else hold).append(side)
        return sw, hold

    def sense(self, pin, out, side):
        return "positive_unate" if self._v(pin, side, 1) > self._v(pin, side, 0) else "negative_unate"

    def state_label(self, pin, side):
        return ",".join(f"{p}={side[p]}" for p in self.inputs if p != pin) or "-"

    def timing_point(self, pin, rising, side, out, slew_s, load_f, th, key=None):
        out_rising = rising if self.sense(pin, out, side) == "positive_unate" else not rising
        label = self.state_label(pin, side)
        self.calls.append((pin, label, rising, round(slew_s / 1e-12, 6), round(load_f / 1e-15, 6)))
        d, t = self.value(pin, label, out_rising, slew_s / 1e-12, load_f / 1e-15)
        if d is None:
            raise IcmilError(f"fake run failed at {label}")
        return dict(delay_s=d * 1e-12, transition_s=t * 1e-12, out_rising=out_rising,
                    sense=self.sense(pin, out, side))


def _at(cell, table, slew, load):
    """The value of `table` of the cell's first arc at grid point (slew, load)."""
    return cell["arcs"][0]["tables"][table]["values"][SLEWS.index(slew)][LOADS.index(load)]


def _screen(written, shipped, ref):
    entries = km.screen_entries(written, shipped, HEADER, HEADER, LIM)
    items, stats = km.screen(entries, HEADER, "extracted", "TT", LIM, workers=1,
                             make_ref=lambda cell: ref)
    return entries, items, stats


# ---- which entries are screened ----------------------------------------------------------------
@pytest.mark.parametrize("sign", [+1, -1])
def test_31_percent_and_2p1_ps_off_is_screened_29_percent_or_1p9_ps_is_not(sign):
    f31, f29, f40 = 1 + sign * 0.31, 1 + sign * 0.29, 1 + sign * 0.40
    w = _inv({(0, 0): f31, (1, 1): f29, (0, 2): f40})
    k = _inv()
    assert abs(_at(w, "cell_fall", 5.0, 0.72) - KIT_31) == pytest.approx(2.1)
    assert abs(_at(w, "cell_fall", 20.0, 2.88) - 20.0) == pytest.approx(5.8)    # 29 %: not
    assert abs(_at(w, "cell_fall", 5.0, 11.52) - 4.75) == pytest.approx(1.9)    # 40 %, 1.9 ps: not
    entries = km.screen_entries(w, k, HEADER, HEADER, LIM)
    assert [(e["arc"], e["table"], e["slew_ps"], e["load_fF"]) for e in entries] == \
        [("A->Y", "cell_fall", 5.0, 0.72)]
    e = entries[0]
    assert e["kit_rel"] == pytest.approx(0.31) and e["kit_abs_ps"] == pytest.approx(2.1)
    assert e["written_ps"] == pytest.approx(KIT_31 * f31) and e["kit_ps"] == pytest.approx(KIT_31)
    # nothing screened where the written cell is the kit's
    assert km.screen_entries(k, k, HEADER, HEADER, LIM) == []


def test_each_entry_is_screened_where_it_stands_in_either_order_of_the_tables():
    w = _inv({(0, 0): 1.31, (2, 2): 0.6})
    entries = km.screen_entries(w, _inv(), HEADER, HEADER, LIM)
    assert [(e["slew_ps"], e["load_fF"]) for e in entries] == [(5.0, 0.72), (80.0, 11.52)]
    lf = tk._load_first(w)
    lf_head = dict(HEADER, templates=tk.LOAD_FIRST["templates"])
    again = km.screen_entries(lf, _inv(), lf_head, HEADER, LIM)
    assert [(e["slew_ps"], e["load_fF"], e["written_ps"]) for e in again] == \
        [(e["slew_ps"], e["load_fF"], e["written_ps"]) for e in entries]


# ---- the reference's verdict ---------------------------------------------------------------------
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("confirmed", [True, False])
def test_screened_entry_is_judged_by_the_reference(sign, confirmed):
    w, k = _inv({(0, 0): 1 + sign * 0.31}), _inv()
    written = _at(w, "cell_fall", 5.0, 0.72)

    def value(pin, label, out_rising, slew, load):
        assert (out_rising, slew, load) == (False, 5.0, 0.72)
        # confirmed: the reference 0.3 ps from the written entry (toward the kit);
        # not confirmed: the reference at the kit's value, 2.1 ps from the written one
        d = written - sign * 0.3 if confirmed else KIT_31
        return d, 99.0
    ref = FakeRef("INV", "!A", ["A"], value)
    entries, items, stats = _screen(w, k, ref)
    assert ref.calls == [("A", "-", True, 5.0, 0.72)]       # the input rises, the output falls
    assert stats == dict(n_screened=1, n_runs=1)
    [it] = items
    assert it["check"] == "kit_screen" and it["passed"] is confirmed
    assert (it["cell"], it["arc"], it["table"], it["slew_ps"], it["load_fF"]) == \
        ("INV", "A->Y", "cell_fall", 5.0, 0.72)
    assert it["written_ps"] == pytest.approx(written) and it["kit_ps"] == pytest.approx(KIT_31)
    assert it["state"] == "-" and it["input_edge"] == "rise"
    if confirmed:
        assert it["verdict"] == "confirmed" and it["error_ps"] == pytest.approx(0.3)
        assert it["ref_ps"] == pytest.approx(written - sign * 0.3)
        assert "error" not in it
    else:
        assert it["verdict"] == "not confirmed" and it["ref_ps"] == pytest.approx(KIT_31)
        assert it["error_ps"] == pytest.approx(2.1) and it["allowed_ps"] == ACC["unseen_abs_ps"]
        assert it["item"] == "INV A->Y cell_fall at 5 ps, 0.72 fF"
        assert f"written {written:.4g} ps, kit {KIT_31:.4g} ps, reference {KIT_31:.4g} ps" \
            in it["error"]


def test_transition_entry_takes_the_runs_transition_and_a_failed_run_fails():
    w, k = _inv({(2, 2): 0.6}, table="fall_transition"), _inv()
    written = _at(w, "fall_transition", 80.0, 11.52)
    ref = FakeRef("INV", "!A", ["A"], lambda *a: (1.0, written * 1.04))
    _, items, _ = _screen(w, k, ref)
    assert [i["passed"] for i in items] == [True]
    assert items[0]["ref_ps"] == pytest.approx(written * 1.04)
    ref = FakeRef("INV", "!A", ["A"], lambda *a: (None, None))
    _, items, _ = _screen(w, k, ref)
    assert items[0]["passed"] is False and "reference run failed: fake run failed" in items[0]["error"]


def test_a_reference_that_cannot_start_fails_every_screened_entry():
    w, k = _inv({(0, 0): 1.31, (2, 2): 0.6}), _inv()

    def broken(cell):
        raise IcmilError("ngspice not found on PATH")
    entries = km.screen_entries(w, k, HEADER, HEADER, LIM)
    items, _ = km.screen(entries, HEADER, "extracted", "TT", LIM, workers=1, make_ref=broken)
    assert len(items) == 2 and all(not i["passed"] for i in items)
    assert all("ngspice not found on PATH" in i["error"] for i in items)
    # a header off the corner: the reference cannot run at the library's corner
    items, _ = km.screen(entries, dict(HEADER, nom_voltage=0.77), "extracted", "TT", LIM,
                         workers=1, make_ref=broken)
    assert all(not i["passed"] and "nom_voltage" in i["error"] for i in items)


# ---- `when` and default arcs -------------------------------------------------------------------
# A MAJI-like cell (Y = !maj(A, B, C)): pin A switches Y in the side states B=0,C=1 and B=1,C=0.
MAJ = "!((A & B) | (A & C) | (B & C))"


def _maj(planted=None, table="cell_fall"):
    """Pin A's arcs: `when !B & C` (k=0), `when B & !C` (k=1), default (k=2, its tables the
    k=1 state's). planted: {(k, i, j): factor} on `table`."""
    arcs = []
    for k, when in enumerate(("!B & C", "B & !C", None)):
        def vals(t, k=k):
            v = _base(t, 1 if k == 2 else k).copy()
            for (kk, i, j), f in (planted or {}).items():
                if kk == k and t == table:
                    v[i][j] *= f
            return v
        arcs.append(_arc("A", when, "negative_unate", vals))
    return {"name": "MAJ", "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                    "C": {"direction": "input"},
                                    "Y": {"direction": "output", "function": MAJ}},
            "arcs": arcs}


def _maj_ref(corner_delays, at_entry):
    """corner_delays: {state label: delay ps at the grid corner}; at_entry: {state label: delay
    ps at any other point}."""
    def value(pin, label, out_rising, slew, load):
        if (slew, load) == (SLEWS[-1], LOADS[-1]):
            return corner_delays[label], 10.0
        return at_entry[label], 10.0
    return FakeRef("MAJ", MAJ, ["A", "B", "C"], value)


@pytest.mark.parametrize("confirmed", [True, False])
def test_when_arc_is_run_in_the_state_its_when_holds_in(confirmed):
    w, k = _maj({(0, 0, 0): 1.31}), _maj()
    written = w["arcs"][0]["tables"]["cell_fall"]["values"][0][0]
    ref = _maj_ref({}, {"B=0,C=1": written if confirmed else KIT_31, "B=1,C=0": -1.0})
    _, items, _ = _screen(w, k, ref)
    assert ref.calls == [("A", "B=0,C=1", True, 5.0, 0.72)]
    [it] = items
    assert it["arc"] == "A->Y when !B & C" and it["state"] == "B=0,C=1"
    assert it["passed"] is confirmed


@pytest.mark.parametrize("order", [1, -1])
def test_default_arc_is_run_in_the_state_of_the_largest_delay_at_the_grid_corner(order):
    """The default's entry judged in the state whose delay at the largest slew and load is the
    largest (written in either order of the states' runs); a state far below is not tried."""
    w, k = _maj({(2, 0, 0): 1.31}), _maj()
    written = w["arcs"][2]["tables"]["cell_fall"]["values"][0][0]
    big, small = ("B=1,C=0", "B=0,C=1")[::order]
    ref = _maj_ref({big: 200.0, small: 100.0}, {big: written, small: KIT_31})
    _, items, stats = _screen(w, k, ref)
    [it] = items
    assert it["arc"] == "A->Y (default)" and it["arc_kind"] == "default"
    assert it["state"] == big and it["passed"] is True and "tied_states" not in it
    assert it["default_state"]["delay_ps"] == pytest.approx(200.0)
    # 2 states x 2 input edges at the grid corner, then the entry in the chosen state
    assert stats["n_runs"] == 5
    ref = _maj_ref({big: 200.0, small: 100.0}, {big: KIT_31, small: written})
    [it] = _screen(w, k, ref)[1]
    assert it["state"] == big and it["passed"] is False


@pytest.mark.parametrize("order", [1, -1])
def test_default_arc_tied_states_are_judged_in_turn(order):
    """States within the unseen tolerance of the largest delay at the grid corner are tied: the
    first (largest delay first) in which the entry is confirmed is taken, else the largest's."""
    w, k = _maj({(2, 0, 0): 1.31}), _maj()
    written = w["arcs"][2]["tables"]["cell_fall"]["values"][0][0]
    big, near = ("B=1,C=0", "B=0,C=1")[::order]
    tol = ACC["unseen_rel"] * 200.0
    ref = _maj_ref({big: 200.0, near: 200.0 - 0.9 * tol}, {big: KIT_31, near: written})
    [it] = _screen(w, k, ref)[1]
    assert it["passed"] is True and it["state"] == near
    assert [(t["state"], t["passed"]) for t in it["tied_states"]] == [(big, False), (near, True)]
    ref = _maj_ref({big: 200.0, near: 200.0 - 1.1 * tol}, {big: KIT_31, near: written})
    [it] = _screen(w, k, ref)[1]
    assert it["passed"] is False and it["state"] == big and "tied_states" not in it
    ref = _maj_ref({big: 200.0, near: 200.0 - 0.9 * tol}, {big: KIT_31, near: KIT_31})
    [it] = _screen(w, k, ref)[1]
    assert it["passed"] is False and it["state"] == big


# ---- the verdict figure and the summary ----------------------------------------------------------
def _median_item(cell, table, m, lim=0.1):
    return {"cell": cell, "table": table, "median_rel": m, "limit": lim, "ratio": m / lim,
            "passed": m <= lim}


def _screen_item(name, err, allowed, rel, ok):
    return {"item": name, "check": "kit_screen", "table": "cell_fall", "error_ps": err,
            "allowed_ps": allowed, "rel_error": rel, "ratio": err / allowed, "passed": ok}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_prints_the_verdict_figure_first_then_the_worst_relative_and_absolute(order):
    items = [_median_item("C1", "cell_rise", 0.05), _median_item("C2", "cell_fall", 0.08),
             _screen_item("C1 A->Y cell_fall at 5 ps, 0.72 fF", 1.5, 2.0, 0.20, True),
             _screen_item("C2 A->Y cell_fall at 80 ps, 0.72 fF", 3.0, 6.0, 0.025, True)][::order]
    rows = [{"cell": "C1", "arc": "A->Y when B", "table": "cell_fall", "median_rel": 0.3},
            {"cell": "C1", "arc": "A->Y", "table": "cell_fall", "median_rel": 0.01}][::order]
    worst = max((i for i in items if i.get("median_rel") is not None),
                key=lambda i: i["median_rel"])
    s = km.summary_line(items, worst, rows, 2, 0.1, "extracted", LIM)
    assert s.startswith("verdict figure 0.800 of its bound (C2 cell_fall: median 8.00% of limit "
                        "10.00%)")
    assert "worst per-cell median 8.00% (C2 cell_fall)" in s
    assert "worst per-arc median 30.00% (C1 A->Y when B cell_fall;" in s
    assert "2 entries judged by the reference, 2 confirmed, 0 not" in s
    assert "worst vs reference rel 20.00% (C1 A->Y cell_fall at 5 ps, 0.72 fF), abs 3 ps " \
           "(C2 A->Y cell_fall at 80 ps, 0.72 fF)" in s
    assert s.index("verdict figure") < s.index("worst per-cell") < s.index("worst vs reference")
    # a screened entry past its bound is the verdict figure where it is the largest fraction
    items2 = items + [_screen_item("C3 A->Y cell_rise at 5 ps, 0.72 fF", 2.1, 2.0, 0.31, False)]
    s = km.summary_line(items2[::order], worst, rows, 3, 0.1, "extracted", LIM)
    assert s.startswith("verdict figure 1.050 of its bound (screened entry C3 A->Y cell_rise at "
                        "5 ps, 0.72 fF: error 2.1 ps of allowed 2 ps against the reference)")
    assert "3 entries judged by the reference, 2 confirmed, 1 not" in s


def test_worst_row_takes_the_first_on_ties_and_skips_no_figure():
    rows = [{"x": None, "n": 0}, {"x": 0.2, "n": 1}, {"x": 0.5, "n": 2}, {"x": 0.5, "n": 3}]
    assert km.worst_row(rows, "x")["n"] == 2
    assert km.worst_row(rows[::-1], "x")["n"] == 3
    assert km.worst_row([{"x": None}], "x") is None


# ---- the whole gate on the kit's cells in the product's form, one entry planted ----------------
AOI22 = "AOI22xp5_ASAP7_75t_SL"
AOI22_WHEN = "A2 & B1 & !B2"          # side state of A1: A2=1, B1=1, B2=0


def _plant(tmp_path, factor, name, at=(0, 3)):
    """The product form of the kit (tk._product_form) with AOI22's `A1->Y when A2 & B1 & !B2`
    cell_fall entry at grid point `at` (slew index, load index: the kit's tables are slew-first)
    times factor; returns (library, the kit's value there in ps)."""
    import re
    text = tk._product_form(tmp_path, name=name + "_base").read_text()
    c0, _ = tk.liberty_edit.cell_span(text, AOI22)
    i = text.index(f'when : "{AOI22_WHEN}";', c0)
    g0 = [g.start() for g in re.finditer(r"^\s*timing\s*\(\s*\)", text[:i], re.M)][-1]
    g1 = tk.liberty_edit.group_end(text, g0)
    m0 = re.compile(r"^\s*cell_fall\s*\(", re.M).search(text, g0).start()
    m1 = tk.liberty_edit.group_end(text, m0)
    assert g0 < m0 < m1 < g1
    v = text.index("values", m0)
    rows = list(re.finditer(r'"([^"]*)"', text[v:m1]))
    row = rows[at[0]]
    vals = row.group(1).split(",")
    kit_ps = float(vals[at[1]])
    vals[at[1]] = f" {kit_ps * factor:.6g}"
    a, b = v + row.start(1), v + row.end(1)
    out = tmp_path / f"{name}.lib"
    out.write_text(text[:a] + ",".join(vals).lstrip() + text[b:])
    return out, kit_ps


@pytest.mark.parametrize("confirmed", [True, False])
def test_whole_gate_judges_a_planted_entry_by_the_reference(tmp_path, monkeypatch, confirmed):
    lib, kit_ps = _plant(tmp_path, 1.35, f"planted_{confirmed}")
    assert 0.35 * kit_ps > ACC["unseen_abs_ps"]
    calls = []

    class Ref(FakeRef):
        def __init__(self, cell, kind, corner, run_root):
            assert (cell, kind, corner) == (AOI22, "extracted", "TT")
            super().__init__(cell, "!((A1 & A2) | (B1 & B2))", ["A1", "A2", "B1", "B2"],
                             self.val)

        def val(self, pin, label, out_rising, slew, load):
            calls.append((pin, label, out_rising, slew, load))
            return (kit_ps * 1.35 if confirmed else kit_ps), 10.0
    monkeypatch.setattr(km, "REFERENCE", Ref)
    rc, doc = tk._gate_here(tmp_path, lib, monkeypatch)
    assert [c[:3] for c in calls] == [("A1", "A2=1,B1=1,B2=0", False)]
    scr = [i for i in doc["items"] if i.get("check") == "kit_screen"]
    assert len(scr) == 1 and scr[0]["passed"] is confirmed
    assert scr[0]["arc"] == f"A1->Y when {AOI22_WHEN}" and scr[0]["cell"] == AOI22
    assert scr[0]["table"] == "cell_fall" and scr[0]["kit_ps"] == pytest.approx(kit_ps)
    assert scr[0]["written_ps"] == pytest.approx(kit_ps * 1.35, rel=1e-5)
    assert doc["passed"] is confirmed and rc == (0 if confirmed else 1)
    assert doc["screen"]["n_screened"] == 1 and doc["screen"]["n_runs"] == 1
    assert doc["screen"]["n_confirmed"] == (1 if confirmed else 0)
    # the per-cell medians stay as they were: one entry of 49 x 16 arcs moves no median
    assert all(i["passed"] for i in doc["items"] if i.get("check") != "kit_screen")
    s = doc["summary"]
    assert s.startswith("verdict figure")
    assert ("1 entry judged by the reference, 1 confirmed, 0 not" if confirmed
            else "1 entry judged by the reference, 0 confirmed, 1 not") in s
    if not confirmed:
        assert s.startswith(f"verdict figure {scr[0]['ratio']:.3f} of its bound (screened entry "
                            f"{AOI22} A1->Y when {AOI22_WHEN} cell_fall at")
        assert doc["worst_ratio_to_limit"] == pytest.approx(scr[0]["ratio"])
