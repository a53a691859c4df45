"""Gate A (icmil.gates.unseen): judge limits on both sides of both terms, worst-value selection,
the reference's bilinear interpolation, the point draw, and whole-gate runs against the small
Liberty written from the reference's own runs (tests/cases/ref_small_TT_plain.lib), intact, with
its tables written load-first, and with faults planted in copies of it (each failure checked for
the item it names and its figure). `when` and default arcs: the reference's reading of `when`
(equal by logic, resolved to one sensitising state), the arcs required per state, the default's
state (largest delay at the grid corner, ties within the tolerance) without ngspice, and whole-gate
runs on tests/cases/unseen_when_TT_plain.lib (XOR2 and FAx1 from the reference's own runs, written
by tests/cases/unseen_make_h1.py), intact and edited. The draw (Icmil specification, [accuracy]
unseen_cover): a Latin hypercube over the intervals, every interval of both axes visited off the
grid lines, read back per arc and edge; a planted draw missing one interval fails the gate. Whole
gate against a fake reference (no ngspice; delays and transitions bilinear in slew and load, the
tables written from the same model): one entry just past the 2 ps floor and just past the 5 %
term, each too high and too low, fails that item alone while just inside passes; the summary
gives the verdict figure (largest error/bound) first. On the fresh TT extracted library
(fixture fresh_libs, ngspice): FAx1's former first-crossing fault planted (x2 on the CI->SN
`when !A & B` and `when A & !B` transitions at slew <= 20 ps, load <= 1.44 fF) fails the gate on
those arcs."""
import json
import re
from pathlib import Path

import pytest

from icmil import IcmilError
from icmil.gates import unseen
from icmil.reference import judge, logic, sim

import liberty_edit

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "ref_small_TT_plain.lib"
NAND2 = "NAND2xp5_ASAP7_75t_R"
INV8 = "INVx8_ASAP7_75t_R"
LIM = unseen.limits()


# ---- judge: just past / just inside each limit term -----------------------------------------
def _ref_rel():      # a reference value where the relative term is the larger one
    return 4 * LIM["abs_ps"] / LIM["rel"]


def _ref_abs():      # a reference value where the absolute floor is the larger one
    return 0.5 * LIM["abs_ps"] / LIM["rel"]


@pytest.mark.parametrize("ref,allowed", [(_ref_rel(), LIM["rel"] * _ref_rel()),
                                         (_ref_abs(), LIM["abs_ps"])])
@pytest.mark.parametrize("sign", [+1, -1])
def test_judge_limits_each_term_each_side(ref, allowed, sign):
    eps = 1e-3 * allowed
    assert judge.judge(ref + sign * (allowed + eps), ref, LIM["rel"], LIM["abs_ps"])["ok"] is False
    assert judge.judge(ref + sign * (allowed - eps), ref, LIM["rel"], LIM["abs_ps"])["ok"] is True


def test_judge_rejects_non_numbers():
    for bad in (float("nan"), None, "3"):
        with pytest.raises(IcmilError):
            judge.judge(bad, 1.0, LIM["rel"], LIM["abs_ps"])


def test_limits_come_from_the_specification():
    from icmil import spec
    acc = spec.accuracy()
    assert (LIM["rel"], LIM["abs_ps"]) == (acc["unseen_rel"], acc["unseen_abs_ps"])


# ---- worst-value selection, both orders -----------------------------------------------------
def test_worst_picks_the_largest_in_both_orders():
    a, b = dict(name="a", e=0.01), dict(name="b", e=0.07)
    assert judge.worst([a, b], "e")["name"] == "b"
    assert judge.worst([b, a], "e")["name"] == "b"
    u = dict(name="unmeasured", e=None)
    assert judge.worst([a, u], "e")["name"] == "unmeasured"
    assert judge.worst([u, a], "e")["name"] == "unmeasured"
    with pytest.raises(IcmilError):
        judge.worst([], "e")


def test_figure_reports_worst_point_in_both_orders():
    p1 = dict(item="x", slew_ps=1, load_fF=1, rel_error=0.01, error_ps=3.0, ratio=0.5)
    p2 = dict(item="y", slew_ps=2, load_fF=2, rel_error=0.04, error_ps=0.5, ratio=0.8)
    for pts in ([p1, p2], [p2, p1]):
        f = unseen._figure(pts)
        assert f["worst_rel"] == 0.04 and f["worst_rel_point"]["item"] == "y"
        assert f["worst_abs_ps"] == 3.0 and f["worst_abs_point"]["item"] == "x"
        assert f["worst_ratio_to_limit"] == 0.8


# ---- bilinear interpolation -----------------------------------------------------------------
I1 = [1.0, 2.0, 4.0]
I2 = [10.0, 20.0, 40.0]
VALS = [[1.0, 3.0, 4.0],
        [2.0, 7.0, 11.0],
        [5.0, 13.0, 29.0]]          # every corner of every cell differs


def _hand(x0, x1, y0, y1, v00, v01, v10, v11, x, y):
    u, w = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return v00 * (1 - u) * (1 - w) + v01 * (1 - u) * w + v10 * u * (1 - w) + v11 * u * w


@pytest.mark.parametrize("x,y,cell", [
    (1.3, 14.0, (0, 0)),           # off-grid both axes, first intervals
    (3.1, 31.0, (1, 1)),           # last interval on both axes
    (1.7, 36.0, (0, 1)),           # last interval of index_2 only
    (2.9, 12.5, (1, 0)),           # last interval of index_1 only
])
def test_bilinear_off_grid(x, y, cell):
    i, j = cell
    want = _hand(I1[i], I1[i + 1], I2[j], I2[j + 1], VALS[i][j], VALS[i][j + 1],
                 VALS[i + 1][j], VALS[i + 1][j + 1], x, y)
    assert judge.bilinear(I1, I2, VALS, x, y) == pytest.approx(want, rel=1e-12)


def test_bilinear_on_grid_and_errors():
    assert judge.bilinear(I1, I2, VALS, 4.0, 40.0) == 29.0
    assert judge.bilinear(I1, I2, VALS, 2.0, 20.0) == 7.0
    with pytest.raises(IcmilError):
        judge.bilinear(I1, I2, VALS, 4.5, 20.0)            # no extrapolation
    with pytest.raises(IcmilError):
        judge.bilinear(I1, I2, [r[:2] for r in VALS], 2.0, 20.0)   # shape mismatch
    with pytest.raises(IcmilError):
        judge.bilinear([1.0, 1.0, 2.0], I2, VALS, 1.5, 20.0)       # index not increasing


# ---- the point draw (Icmil specification, [accuracy] unseen_cover) ----------------------------
S7 = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
L7 = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def _interval(v, axis):
    return max(k for k in range(len(axis) - 1) if axis[k] <= v)


def _margin_ok(v, axis):
    k = _interval(v, axis)
    d = unseen.EDGE_MARGIN * (axis[k + 1] - axis[k])
    return axis[k] + d * (1 - 1e-9) <= v <= axis[k + 1] - d * (1 - 1e-9)


@pytest.mark.parametrize("key", ["k", "FAx1_ASAP7_75t_R|CI|SN|rise|A=0,B=1", "other"])
def test_draw_is_a_latin_hypercube_over_the_intervals(key):
    """7x7: 6 points, each interval of each axis exactly once, each point at least EDGE_MARGIN of
    its interval from the grid lines; fixed seed per key."""
    pts = unseen.draw_points(S7, L7, key)
    assert len(pts) == 6 == unseen.n_draw(S7, L7)
    assert sorted(_interval(x, S7) for x, _ in pts) == list(range(6))
    assert sorted(_interval(y, L7) for _, y in pts) == list(range(6))
    assert all(_margin_ok(x, S7) and _margin_ok(y, L7) for x, y in pts)
    assert unseen.visited(pts, S7, L7) == (list(range(6)), list(range(6)))
    assert unseen.draw_points(S7, L7, key) == pts              # fixed seed
    assert unseen.draw_points(S7, L7, key + "x") != pts


@pytest.mark.parametrize("i1,i2,least,n", [
    (S7[:4], L7[:4], 3, 3),          # 4x4: 3 intervals each
    (S7[:2], L7, 3, 6),              # 2x7: every point in slew interval 0
    (S7, L7[:3], 3, 6),              # 7x3: load intervals 0 and 1, each at least once
    (S7[:3], L7[:3], 3, 3),          # 3x3: 2 intervals each, 3 points (the least)
    (S7, L7, 8, 8),                  # more asked than intervals
])
def test_draw_count_and_cover_on_other_shapes(i1, i2, least, n):
    pts = unseen.draw_points(i1, i2, "k", least)
    assert len(pts) == n == unseen.n_draw(i1, i2, least)
    assert unseen.visited(pts, i1, i2) == (list(range(len(i1) - 1)), list(range(len(i2) - 1)))
    assert all(_margin_ok(x, i1) and _margin_ok(y, i2) for x, y in pts)


def test_draw_rejects_an_axis_without_interval():
    with pytest.raises(IcmilError, match="fewer than 2 values"):
        unseen.draw_points([5.0], L7, "k")
    with pytest.raises(IcmilError):
        unseen.draw_points(S7, L7, "k", 0)


def test_visited_reads_intervals_from_coordinates():
    """A point on a grid line, within EDGE_MARGIN of one, or outside the table visits no interval
    of that axis."""
    i1, i2 = [10.0, 20.0, 40.0], [1.0, 2.0, 4.0]
    assert unseen.visited([(15.0, 3.0)], i1, i2) == ([0], [1])
    assert unseen.visited([(20.0, 3.0)], i1, i2) == ([], [1])          # on index_1's line
    assert unseen.visited([(10.5, 1.05)], i1, i2) == ([], [])           # 5 % from the lines
    assert unseen.visited([(11.0, 3.8)], i1, i2) == ([0], [1])          # 10 % from the lines
    assert unseen.visited([(45.0, 0.5)], i1, i2) == ([], [])            # outside


def test_cover_items_fail_an_arc_edge_missing_an_interval():
    """cover_items (no ngspice): one item per arc and edge, intervals read from the judged
    slots' items; one slew interval missing on one table fails that arc edge only, naming it."""
    def judged(name, edge, table, slews, loads, kind="when"):
        pts = [(x, y, k) for k, (x, y) in enumerate(zip(slews, loads))]
        sl = dict(item=f"{name} {table} (input {edge})", arc_item=name, cell="X", arc="A->Y",
                  arc_kind=kind, table=table, input_edge=edge, side="B=1",
                  predicted_out_edge="fall", tab=dict(slew=S7[:4], load=L7[:4]), points=pts)
        v = unseen.visited([(x, y) for x, y, _ in pts], S7[:4], L7[:4])
        return sl, dict(item=sl["item"], intervals_visited=dict(slew=v[0], load=v[1]),
                        n_intervals=dict(slew=3, load=3))
    good = ([7.0, 15.0, 30.0], [1.0, 2.0, 4.0])
    bad = ([7.0, 15.0, 16.0], [1.0, 2.0, 4.0])           # slew interval 2 (20-40 ps) missing
    items = unseen.cover_items([judged("X A->Y when B", "rise", "cell_fall", *good),
                                judged("X A->Y when B", "rise", "fall_transition", *bad),
                                judged("X A->Y when B", "fall", "cell_rise", *good),
                                judged("X A->Y (default)", "rise", "cell_fall", *good, kind="default")])
    assert [(i["item"], i["passed"]) for i in items] == [
        ("X A->Y when B cover (input rise)", False), ("X A->Y when B cover (input fall)", True),
        ("X A->Y (default) cover (output fall)", True)]
    assert "fall_transition slew [2]" in items[0]["error"] and "unseen_cover" in items[0]["error"]
    assert items[1]["intervals_visited"] == dict(slew=[0, 1, 2], load=[0, 1, 2])
    fig = unseen.cover_figure(items)
    assert fig["n_arc_edges"] == 3 and fig["n_covered"] == 2
    assert fig["per_arc_kind"]["when"] == dict(n_arc_edges=2, n_covered=1)


def test_predicted_output_edge():
    assert unseen.predicted_out_rising("positive_unate", True) is True
    assert unseen.predicted_out_rising("negative_unate", True) is False
    assert unseen.predicted_out_rising("negative_unate", False) is True
    with pytest.raises(IcmilError):
        unseen.predicted_out_rising("non_unate", True)


# ---- whole gate on the small Liberty (ngspice runs) -----------------------------------------
def _block(text, cell, related, table):
    """(start, end) of the values(...) of one table of one arc in a Liberty text."""
    c = text.index(f"cell ({cell})")
    r = text.index(f'related_pin : "{related}"', c)
    t = text.index(f"{table} (", r)
    v = text.index("values (", t)
    return v, text.index(");", v)


def _scale_table(text, cell, related, table, factor):
    a, b = _block(text, cell, related, table)
    seg = re.sub(r"\d+\.\d+", lambda m: f"{float(m.group(0)) * factor:.6f}", text[a:b])
    return text[:a] + seg + text[b:]


def _run(tmp_path, monkeypatch, lib_text=None, lib_path=None, cells=(NAND2, INV8), points=3):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    if lib_path is None:
        lib_path = tmp_path / "under_test.lib"
        lib_path.write_text(lib_text if lib_text is not None else SMALL.read_text())
    args = ["--liberty", str(lib_path), "--netlist", "plain", "--corner", "TT", "--workers", "2", "--points",
            str(points), "--cells", *cells]
    rc = unseen.main(args)
    doc = json.loads((tmp_path / "build" / "gates" / "unseen_TT_plain.json").read_text())
    assert set(doc) == {"gate", "figure", "limit", "passed", "summary", "items"}
    assert (rc == 0) == doc["passed"]
    return rc, doc


def test_gate_passes_on_the_reference_liberty(tmp_path, monkeypatch, capsys):
    rc, doc = _run(tmp_path, monkeypatch)
    assert rc == 0, capsys.readouterr().out
    assert "unseen TT plain: PASS" in capsys.readouterr().out
    # every arc has all four table types, each with 3 points (4x4 tables: 3 intervals per axis)
    tables = {(i["cell"], i["arc"], i["table"]) for i in doc["items"] if "table" in i}
    assert len(tables) == 3 * 4 and all(i["n_points"] == 3 for i in doc["items"] if "table" in i)
    # every interval of both axes visited, per table item and per arc and input edge
    assert all(i["intervals_visited"] == dict(slew=[0, 1, 2], load=[0, 1, 2])
               for i in doc["items"] if "table" in i)
    covers = {i["item"]: i for i in doc["items"] if i.get("check") == "cover"}
    assert set(covers) == {f"{c} {a} cover (input {e})" for c, a in
                           ((NAND2, "A->Y"), (NAND2, "B->Y"), (INV8, "A->Y")) for e in ("rise", "fall")}
    assert all(c["passed"] and c["intervals_visited"] == dict(slew=[0, 1, 2], load=[0, 1, 2])
               for c in covers.values())
    assert doc["figure"]["cover"]["per_arc_kind"] == {"unconditional": dict(n_arc_edges=6, n_covered=6)}
    # each cell's function checked against the reference's truth table; no other item
    funcs = {i["item"]: i["n_combinations"] for i in doc["items"]
             if "table" not in i and i.get("check") != "cover"}
    assert funcs == {f"{NAND2} Y function": 4, f"{INV8} Y function": 2}
    assert doc["figure"]["worst_rel"] is not None and doc["figure"]["n_unmeasured"] == 0


def _failed(doc):
    return {i["item"]: i for i in doc["items"] if not i["passed"]}


def _bad_points(item):
    return [p for p in item["points"] if not p["passed"]]


def test_one_arc_table_off_fails_that_item_only(tmp_path, monkeypatch):
    text = _scale_table(SMALL.read_text(), NAND2, "B", "cell_fall", 1.25)
    rc, doc = _run(tmp_path, monkeypatch, text)
    assert rc == 1 and doc["passed"] is False
    name = f"{NAND2} B->Y cell_fall (input rise)"
    failed = _failed(doc)
    assert set(failed) == {name}
    # the figure: the table is 25 % high, so the error is near 25 % and past the limit
    assert 0.15 < failed[name]["worst_rel"]["value"] < 0.35
    assert all(p["error_ps"] > p["allowed_ps"] for p in _bad_points(failed[name]))
    assert doc["figure"]["worst_ratio_point"]["item"] == name
    assert doc["figure"]["worst_ratio_to_limit"] > 1


def test_swapped_rise_and_fall_fails(tmp_path, monkeypatch):
    text = SMALL.read_text()
    c = text.index(f"cell ({NAND2})")
    r = text.index('related_pin : "A"', c)
    end = text.index('related_pin : "B"', r)
    seg = text[r:end].replace("cell_rise (", "@@@ (").replace("cell_fall (", "cell_rise (") \
        .replace("@@@ (", "cell_fall (")
    rc, doc = _run(tmp_path, monkeypatch, text[:r] + seg + text[end:], cells=(NAND2,))
    assert rc == 1
    failed = _failed(doc)
    for name in (f"{NAND2} A->Y cell_fall (input rise)", f"{NAND2} A->Y cell_rise (input fall)"):
        assert name in failed
        bad = _bad_points(failed[name])
        assert bad and all(p["error_ps"] > p["allowed_ps"] for p in bad)
    assert {i["cell"] for i in failed.values()} == {NAND2}
    assert all("A->Y" in n for n in failed)


def test_wrong_timing_sense_fails(tmp_path, monkeypatch):
    text = SMALL.read_text()
    c = text.index(f"cell ({INV8})")
    text = text[:c] + text[c:].replace("timing_sense : negative_unate", "timing_sense : positive_unate", 1)
    rc, doc = _run(tmp_path, monkeypatch, text, cells=(INV8,))
    assert rc == 1
    tables = [i for i in doc["items"] if "table" in i]
    assert len(tables) == 4 and all(not i["passed"] for i in tables)
    for i in tables:
        for p in i["points"]:
            assert p["passed"] is False
            assert "the Liberty's timing_sense predicts" in p["error"]
            assert p["ref_out_edge"] != ("rise" if i["table"] in ("cell_rise", "rise_transition")
                                         else "fall")


def test_time_unit_off_by_1000_fails(tmp_path, monkeypatch):
    text = SMALL.read_text().replace('time_unit : "1ps"', 'time_unit : "1ns"')
    rc, doc = _run(tmp_path, monkeypatch, text, cells=(INV8,))
    assert rc == 1
    tables = [i for i in doc["items"] if "table" in i]
    assert len(tables) == 4 and all(not i["passed"] for i in tables)
    # slews and loads read as ns: the reference runs at 1000x the slew, the library's values
    # are read 1000x too large: every point is off by orders of magnitude
    assert doc["figure"]["worst_rel"] > 10
    assert doc["figure"]["worst_rel_point"]["item"].startswith(f"{INV8} A->Y")


def test_removed_liberty_fails(tmp_path, monkeypatch, capsys):
    rc, doc = _run(tmp_path, monkeypatch, lib_path=tmp_path / "missing.lib")
    assert rc == 1 and doc["passed"] is False
    assert "could not run" in capsys.readouterr().out
    assert "Liberty under test not found" in doc["figure"]["error"]
    assert "missing.lib" in doc["figure"]["error"]


@pytest.mark.parametrize("cut", ["half", "header"])
def test_garbled_liberty_fails(tmp_path, monkeypatch, cut):
    text = SMALL.read_text()
    if cut == "half":
        text = text[: len(text) // 2]
    else:
        text = text.replace("slew_upper_threshold_pct_rise : 90;", "")
    rc, doc = _run(tmp_path, monkeypatch, text)
    assert rc == 1 and doc["passed"] is False
    want = "unbalanced braces" if cut == "half" else "no numeric slew_upper_threshold_pct_rise"
    assert want in doc["figure"]["error"]
    assert doc["items"] == [dict(doc["items"][0], item="gate", passed=False)]


def test_cell_missing_from_liberty_fails(tmp_path, monkeypatch):
    rc, doc = _run(tmp_path, monkeypatch, cells=(NAND2, "OR2x2_ASAP7_75t_R"))
    assert rc == 1
    assert set(_failed(doc)) == {"gate"}
    assert doc["figure"]["error"] == "IcmilError: cell OR2x2_ASAP7_75t_R not in Liberty text"


def test_garbled_reference_output_fails(tmp_path, monkeypatch):
    real = sim.run_deck

    def garbling(deck_text, run_dir, outfile, *a, **k):
        out = real(deck_text, run_dir, outfile, *a, **k)
        if outfile == "wave.txt" and "_rise_1" in str(run_dir):
            lines = Path(out).read_text().splitlines()
            lines[len(lines) // 2] = "garbage here"
            Path(out).write_text("\n".join(lines) + "\n")
        return out
    monkeypatch.setattr(sim, "run_deck", garbling)
    rc, doc = _run(tmp_path, monkeypatch, cells=(INV8,))
    assert rc == 1
    bad = [p for i in doc["items"] for p in i.get("points", []) if not p["passed"]]
    assert bad and all("does not parse" in p["error"] for p in bad)
    assert all(p["item"].startswith(f"{INV8} A->Y") and "(input rise)" in p["item"] for p in bad)
    assert doc["figure"]["n_unmeasured"] == len(bad)


def test_ngspice_missing_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    rc, doc = _run(tmp_path, monkeypatch, cells=(INV8,))
    assert rc == 1
    failed = _failed(doc)
    assert "ngspice not found" in failed[INV8]["error"]


def test_liberty_of_another_supply_fails(tmp_path, monkeypatch):
    text = SMALL.read_text().replace("nom_voltage : 0.7;", "nom_voltage : 0.77;")
    rc, doc = _run(tmp_path, monkeypatch, text, cells=(INV8,))
    assert rc == 1 and "nom_voltage = 0.77" in doc["figure"]["error"]
    assert "has 0.7" in doc["figure"]["error"]


# ---- the function and the arcs it requires ---------------------------------------------------
def test_wrong_function_fails_naming_the_combination(tmp_path, monkeypatch):
    text = SMALL.read_text().replace('function : "!(A&B)";', 'function : "!(A|B)";')
    rc, doc = _run(tmp_path, monkeypatch, text, cells=(NAND2,))
    assert rc == 1
    failed = _failed(doc)
    assert set(failed) == {f"{NAND2} Y function"}
    item = failed[f"{NAND2} Y function"]
    # !(A|B) and !(A&B) differ at A=0,B=1 and A=1,B=0
    assert item["n_differing"] == 2 and item["n_combinations"] == 4
    assert "gives 0 at A=0,B=1" in item["error"] and "truth table gives 1" in item["error"]


@pytest.mark.parametrize("func, why", [(None, "has no function"), ('"!(A~B)"', "cannot read")])
def test_missing_or_garbled_function_fails(tmp_path, monkeypatch, func, why):
    old = 'function : "!(A&B)";'
    text = SMALL.read_text().replace(old, "" if func is None else f"function : {func};")
    rc, doc = _run(tmp_path, monkeypatch, text, cells=(NAND2,))
    assert rc == 1
    failed = _failed(doc)
    assert set(failed) == {f"{NAND2} Y function", f"{NAND2} required arcs"}
    assert why in failed[f"{NAND2} Y function"]["error"]
    assert why in failed[f"{NAND2} required arcs"]["error"]


def test_missing_arc_fails_naming_it(tmp_path, monkeypatch):
    text = liberty_edit.delete_timing(SMALL.read_text(), NAND2, "Y", "B")
    rc, doc = _run(tmp_path, monkeypatch, text, cells=(NAND2,))
    assert rc == 1
    failed = _failed(doc)
    assert set(failed) == {f"{NAND2} B->Y"}
    assert "arc B->Y" in failed[f"{NAND2} B->Y"]["error"]
    assert "has no timing group" in failed[f"{NAND2} B->Y"]["error"]
    assert f"{NAND2} B->Y" in doc["summary"]


def test_load_first_tables_give_the_same_verdicts(tmp_path, monkeypatch):
    """The same tables written with variable_1 = total_output_net_capacitance (indices swapped,
    values transposed): same points, same library values, same verdicts."""
    for sub in ("a", "b"):
        (tmp_path / sub).mkdir()
    rc0, doc0 = _run(tmp_path / "a", monkeypatch, cells=(INV8,))
    text, n = liberty_edit.transpose_axes(SMALL.read_text())
    assert n == 3 * 4 and "variable_1 : total_output_net_capacitance" in text
    rc1, doc1 = _run(tmp_path / "b", monkeypatch, text, cells=(INV8,))
    assert rc0 == rc1 == 0

    def points(doc):
        return [(i["item"], p["slew_ps"], p["load_fF"], round(p["lib_ps"], 9), p["passed"])
                for i in doc["items"] for p in i.get("points", [])]
    assert points(doc0) == points(doc1) and len(points(doc0)) == 4 * 3
    assert [(i["item"], i["passed"]) for i in doc0["items"]] == \
        [(i["item"], i["passed"]) for i in doc1["items"]]


def test_load_first_table_read_as_slew_first_would_fail(tmp_path, monkeypatch):
    """The transposed tables with the template variables left slew-first are read with the axes
    swapped: the gate fails on them (the load-first test above is not passing by chance)."""
    text, _ = liberty_edit.transpose_axes(SMALL.read_text())
    text = text.replace("variable_1 : total_output_net_capacitance", "variable_1 : @") \
        .replace("variable_2 : input_net_transition", "variable_2 : total_output_net_capacitance") \
        .replace("variable_1 : @", "variable_1 : input_net_transition")
    rc, doc = _run(tmp_path, monkeypatch, text, cells=(INV8,))
    assert rc == 1
    assert doc["figure"]["worst_ratio_to_limit"] > 1


def test_unknown_table_variable_fails(tmp_path, monkeypatch):
    text = SMALL.read_text().replace("variable_2 : total_output_net_capacitance",
                                     "variable_2 : output_net_length")
    rc, doc = _run(tmp_path, monkeypatch, text, cells=(INV8,))
    assert rc == 1
    failed = _failed(doc)
    assert len(failed) == 4 and all("output_net_length" in i["error"] for i in failed.values())


# ---- `when` arcs and default arcs: the reference's own reading (no ngspice) -------------------
def _stand_in(cell, inputs, outputs, fn):
    """A reference with a given truth table (no netlist, no run): the state logic of CellRef."""
    import itertools
    from icmil.reference import cell as refcell
    ref = refcell.CellRef.__new__(refcell.CellRef)
    ref.cell, ref.kind, ref.inputs, ref.outputs = cell, "test", list(inputs), list(outputs)
    ref._truth = {c: fn(dict(zip(inputs, c))) for c in itertools.product((0, 1), repeat=len(inputs))}
    return ref


AOI22 = _stand_in("AOI22", ["A1", "A2", "B1", "B2"], ["Y"],
                  lambda v: {"Y": 1 - ((v["A1"] & v["A2"]) | (v["B1"] & v["B2"]))})
FA = _stand_in("FA", ["A", "B", "CI"], ["CON", "SN"],
               lambda v: {"CON": 1 - int(v["A"] + v["B"] + v["CI"] >= 2),
                          "SN": 1 - (v["A"] ^ v["B"] ^ v["CI"])})
XOR = _stand_in("XOR", ["A", "B"], ["Y"], lambda v: {"Y": v["A"] ^ v["B"]})


@pytest.mark.parametrize("text,equal", [
    ("A2 & B1 & !B2", True), ("(A2 * B1 * !B2)", True), ("B1 A2 !B2", True),
    ("!(!A2 | !B1 | B2)", True), ("A2 & B1 & B2'", True),
    ("A2 & B1", False),              # holds in A2=1,B1=1,B2=1 too
    ("A2 & B1 & !B2 & A1", False),   # names the arc's own pin
    ("A2 & B1 & !B2 & Q", False),    # names a pin that is no input
])
def test_when_equals_a_state_by_logic_not_text(text, equal):
    state = {"A2": 1, "B1": 1, "B2": 0}
    assert unseen.when_equals_state(logic.parse_function(text), AOI22.inputs, "A1", state) is equal


def test_when_is_resolved_to_one_sensitising_state():
    sw, _ = AOI22.side_states("A1", "Y")
    assert sw == [{"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1}, {"A2": 1, "B1": 1, "B2": 0}]
    assert unseen.resolve_when("(A2 * B1 * !B2)", "A1", sw) == {"A2": 1, "B1": 1, "B2": 0}
    # not equal to the state by logic, but true in exactly one sensitising state: that one
    assert unseen.resolve_when("A2 & B1", "A1", sw) == {"A2": 1, "B1": 1, "B2": 0}


@pytest.mark.parametrize("text,why", [
    ("A2", "holds in 3 of the reference's sensitising states of A1"),
    ("1", "holds in 3 of the reference's sensitising states"),
    ("!A2", "holds in none of the reference's sensitising states of A1"),
    ("A2 & B1 & B2", "holds in none"),
    ("A1 & A2", "names the arc's own pin A1"),
    ("A2 & Q", "names Q, not a side input of A1"),
    ("A2 & & B1", "an operand is missing"),
    ("", "empty"),
])
def test_when_that_names_no_single_state_fails_naming_why(text, why):
    sw, _ = AOI22.side_states("A1", "Y")
    with pytest.raises(IcmilError, match=re.escape(why)):
        unseen.resolve_when(text, "A1", sw)


def _arc(rel, out, when, sense="negative_unate"):
    return dict(key=None, rel=rel, out=out, when=when, sense=sense, tables={}, label="",
                timing_type="combinational", error=None)


def test_required_when_arcs_by_logic_and_the_default():
    sw, _ = AOI22.side_states("A1", "Y")
    whens = [_arc("A1", "Y", t) for t in ("(A2 * B1 * !B2)", "A2 !B1 B2", "!(!A2 | B1 | B2)")]
    items = unseen.required_items(AOI22, "A1", "Y", sw, whens, [_arc("A1", "Y", None)])
    assert [i["item"] for i in items] == [
        "AOI22 A1->Y when A2 & !B1 & !B2 (required)", "AOI22 A1->Y when A2 & !B1 & B2 (required)",
        "AOI22 A1->Y when A2 & B1 & !B2 (required)"]
    assert all(i["passed"] for i in items)
    assert items[0]["found"] == ["!(!A2 | B1 | B2)"]


def test_missing_when_arc_fails_naming_it():
    sw, _ = AOI22.side_states("A1", "Y")
    whens = [_arc("A1", "Y", t) for t in ("A2 & B1 & !B2", "A2 & !B1 & B2",
                                            "A2 & !B1")]     # A2 & !B1: not the state A2,!B1,!B2
    items = unseen.required_items(AOI22, "A1", "Y", sw, whens, [_arc("A1", "Y", None)])
    bad = [i for i in items if not i["passed"]]
    assert [i["item"] for i in bad] == ["AOI22 A1->Y when A2 & !B1 & !B2 (required)"]
    assert "required when arc missing" in bad[0]["error"] and "A2=1,B1=0,B2=0" in bad[0]["error"]


def test_missing_default_arc_fails_naming_it():
    sw, _ = XOR.side_states("A", "Y")
    items = unseen.required_items(XOR, "A", "Y", sw, [_arc("A", "Y", "B"), _arc("A", "Y", "!B")], [])
    bad = [i for i in items if not i["passed"]]
    assert [i["item"] for i in bad] == ["XOR A->Y (default)"]
    assert "default arc missing" in bad[0]["error"] and "B=0; B=1" in bad[0]["error"]


def test_one_state_pin_needs_an_arc_without_when():
    nand = _stand_in("N", ["A", "B"], ["Y"], lambda v: {"Y": 1 - (v["A"] & v["B"])})
    sw, _ = nand.side_states("A", "Y")
    assert unseen.required_items(nand, "A", "Y", sw, [], [_arc("A", "Y", None)]) == []
    (bad,) = unseen.required_items(nand, "A", "Y", sw, [_arc("A", "Y", "B")], [])
    assert bad["item"] == "N A->Y" and "an arc without when is required" in bad["error"]


def test_two_outputs_have_their_own_states_and_senses():
    """FAx1: A switches CON in two side states (negative), SN in all four (two each way)."""
    con, _ = FA.side_states("A", "CON")
    sn, _ = FA.side_states("A", "SN")
    assert con == [{"B": 0, "CI": 1}, {"B": 1, "CI": 0}]
    assert [FA.sense("A", "SN", s) for s in sn] == ["negative_unate", "positive_unate",
                                                      "positive_unate", "negative_unate"]
    assert unseen.common_sense(FA, "A", "CON", con) == "negative_unate"
    assert unseen.common_sense(FA, "A", "SN", sn) == "non_unate"
    assert unseen.resolve_when("(B * !CI)", "A", sn) == {"B": 1, "CI": 0}


@pytest.mark.parametrize("order", [0, 1])
def test_default_state_is_the_largest_delay_both_orders(order):
    cands = [(80e-12, "B=0", True, {}), (95e-12, "B=1", False, {}), (95e-12 - 1e-15, "B=1", True, {})]
    if order:
        cands = cands[::-1]
    assert unseen.worst_delay(cands)[1:3] == ("B=1", False)
    with pytest.raises(IcmilError):
        unseen.worst_delay([])


def test_liberty_arcs_keys_and_unreadable_groups():
    lc = {"arcs": [
        {"pin": "Y", "related_pin": "A B", "timing_sense": "negative_unate", "when": None, "tables": {}},
        {"pin": "Y", "related_pin": "A", "timing_sense": "positive_unate", "when": "!B", "tables": {}},
        {"pin": "Y", "related_pin": "B", "timing_sense": None, "when": None, "tables": {}},
        {"pin": "Y", "related_pin": None, "timing_sense": "negative_unate", "tables": {}}]}
    arcs = unseen.liberty_arcs(lc)
    assert [a["label"] for a in arcs] == ["A->Y", "B->Y", "A->Y when !B", "B->Y", "?->Y"]
    assert [a["error"] is None for a in arcs] == [True, True, True, False, False]
    assert "timing_sense" in arcs[3]["error"]


def test_default_points_are_the_when_arcs_of_its_state():
    """A default arc's points in its chosen state are drawn with the `when` arc's key of that
    state and input edge: on equal axes the same points, so the same runs."""
    k = unseen._when_key(XOR, "A", "Y", True, {"B": 0})
    assert k == "XOR|A|Y|rise|B=0"
    assert unseen.draw_points(S7, L7, f"{k}|{S7}|{L7}") == unseen.draw_points(S7, L7, f"{k}|{S7}|{L7}")


# ---- whole gate on `when` and default arcs (ngspice) -----------------------------------------
# tests/cases/unseen_when_TT_plain.lib (written by tests/cases/unseen_make_h1.py from the
# reference's own runs): XOR2 (two `when` arcs per pin and a non_unate default) and FAx1 (CON: two
# `when` arcs and a default per pin; SN: four `when` arcs and a non_unate default per pin).
WHEN = CASES / "unseen_when_TT_plain.lib"
XOR2 = "XOR2xp5_ASAP7_75t_R"
FAX1 = "FAx1_ASAP7_75t_R"


def _timing_span(text, cell, out, rel, when):
    """(start, end) of the timing group rel -> out of that cell with that `when` (None: none)."""
    c0, c1 = liberty_edit.cell_span(text, cell)
    p0 = text.index(f"pin ({out})", c0)
    p1 = liberty_edit.group_end(text, p0)
    pos = p0
    while True:
        t0 = text.index("timing () {", pos, p1)
        t1 = liberty_edit.group_end(text, t0)
        body = text[t0:t1]
        m = re.search(r'when : "([^"]*)";', body)
        if f'related_pin : "{rel}";' in body and (m.group(1) if m else None) == when:
            return t0, t1 + 1
        pos = t1


def _edit_group(text, cell, out, rel, when, fn):
    a, b = _timing_span(text, cell, out, rel, when)
    return text[:a] + fn(text[a:b]) + text[b:]


def _scale_group_table(seg, table, factor):
    t = seg.index(f"{table} (")
    v = seg.index("values (", t)
    e = seg.index(");", v)
    return seg[:v] + re.sub(r"\d+\.\d+", lambda m: f"{float(m.group(0)) * factor:.6f}",
                            seg[v:e]) + seg[e:]


def _when_run(tmp_path, monkeypatch, text=None, cells=(XOR2,)):
    return _run(tmp_path, monkeypatch, text if text is not None else WHEN.read_text(), cells=cells)


def test_when_library_passes_and_judges_every_arc(tmp_path, monkeypatch):
    rc, doc = _when_run(tmp_path, monkeypatch)
    assert rc == 0, doc["summary"]
    kinds = {}
    for i in doc["items"]:
        if "table" in i:
            kinds.setdefault(i["arc_kind"], set()).add(i["item"].split(" cell_")[0].split(" rise_")[0]
                                                       .split(" fall_")[0])
    assert kinds["when"] == {f"{XOR2} A->Y when !B", f"{XOR2} A->Y when B",
                             f"{XOR2} B->Y when !A", f"{XOR2} B->Y when A"}
    assert kinds["default"] == {f"{XOR2} A->Y (default)", f"{XOR2} B->Y (default)"}
    d = _item(doc, f"{XOR2} A->Y (default)")
    assert d["reference_sense"] == d["timing_sense"] == "non_unate"
    # per output edge the state with the largest delay at the grid corner (80 ps, 4 fF), and its runs
    for e, c in d["chosen"].items():
        same = [v["delay_ps"] for k, v in d["corner_runs"].items()
                if k.startswith(f"{e}:") and v["out_edge"] == e]
        assert len(same) == 2 and c["delay_ps"] == max(same) and (c["slew"], c["load"]) == (80, 4)
    w = _item(doc, f"{XOR2} A->Y when B")
    assert (w["state"], w["reference_sense"]) == ("B=1", "negative_unate")
    assert {i["n_points"] for i in doc["items"] if i.get("arc_kind") == "when" and "table" in i} == {3}
    assert {i["n_points"] for i in doc["items"] if i.get("arc_kind") == "default" and "table" in i} == {3}
    assert doc["figure"]["per_cell_table"][XOR2]["cell_rise"]["n_points"] > 0
    assert doc["figure"]["ngspice_cpu_s"] >= 0
    # every interval of both axes of every arc and edge visited (4x4 tables: 3 per axis)
    cover = [i for i in doc["items"] if i.get("check") == "cover"]
    assert doc["figure"]["cover"]["per_arc_kind"] == {"when": dict(n_arc_edges=8, n_covered=8),
                                                      "default": dict(n_arc_edges=4, n_covered=4)}
    assert all(c["intervals_visited"] == dict(slew=[0, 1, 2], load=[0, 1, 2]) for c in cover)
    # the defaults' points are their states' `when` points: runs = the when arcs' (4 arcs, 2
    # input edges, 3 points) + the defaults' selection runs (2 arcs, 2 states, 2 input edges)
    assert doc["figure"]["n_default_selection_runs"] == 8
    assert doc["figure"]["n_runs"] == 4 * 2 * 3 + 8


def _item(doc, name):
    hits = [i for i in doc["items"] if i["item"] == name]
    assert len(hits) == 1, (name, [i["item"] for i in doc["items"]])
    return hits[0]


def test_one_when_arc_table_off_fails_that_item_only(tmp_path, monkeypatch):
    text = _edit_group(WHEN.read_text(), XOR2, "Y", "A", "B",
                       lambda s: _scale_group_table(s, "cell_fall", 1.2))
    rc, doc = _when_run(tmp_path, monkeypatch, text)
    f = _failed(doc)
    name = f"{XOR2} A->Y when B cell_fall (input rise)"
    assert rc == 1 and set(f) == {name}
    assert 0.12 < f[name]["worst_rel"]["value"] < 0.28
    assert doc["figure"]["worst_ratio_point"]["item"] == name


def test_default_arc_table_off_fails_that_item_only(tmp_path, monkeypatch):
    text = _edit_group(WHEN.read_text(), XOR2, "Y", "B", None,
                       lambda s: _scale_group_table(s, "rise_transition", 0.8))
    rc, doc = _when_run(tmp_path, monkeypatch, text)
    f = _failed(doc)
    assert rc == 1 and len(f) == 1
    (name,) = f
    assert name.startswith(f"{XOR2} B->Y (default) rise_transition (input ")


def test_when_written_otherwise_with_equal_logic_passes(tmp_path, monkeypatch):
    text = WHEN.read_text()
    for rel, old, new in (("A", "!B", "B'"), ("A", "B", "(B * 1)"), ("B", "!A", "!(A | 0)")):
        text = _edit_group(text, XOR2, "Y", rel, old,
                           lambda s: s.replace(f'when : "{old}";', f'when : "{new}";'))
    rc, doc = _when_run(tmp_path, monkeypatch, text)
    assert rc == 0, doc["summary"]
    assert _item(doc, f"{XOR2} A->Y when B'")["state"] == "B=0"
    assert _item(doc, f"{XOR2} A->Y when !B (required)")["found"] == ["B'"]


def test_missing_when_arc_fails_naming_it(tmp_path, monkeypatch):
    a, b = _timing_span(WHEN.read_text(), XOR2, "Y", "B", "A")
    text = WHEN.read_text()
    rc, doc = _when_run(tmp_path, monkeypatch, text[:a] + text[b:])
    f = _failed(doc)
    assert rc == 1 and set(f) == {f"{XOR2} B->Y when A (required)"}
    assert "no timing group B->Y has a when equal to A by logic" in f[f"{XOR2} B->Y when A (required)"]["error"]


def test_missing_default_arc_fails_naming_it(tmp_path, monkeypatch):
    a, b = _timing_span(WHEN.read_text(), XOR2, "Y", "A", None)
    text = WHEN.read_text()
    rc, doc = _when_run(tmp_path, monkeypatch, text[:a] + text[b:])
    f = _failed(doc)
    assert rc == 1 and set(f) == {f"{XOR2} A->Y (default)"}
    assert "default arc missing" in f[f"{XOR2} A->Y (default)"]["error"]


@pytest.mark.parametrize("when,why", [
    ("1", "holds in 2 of the reference's sensitising states"),
    ("A & B", "names the arc's own pin A"),
    ("B &", "an operand is missing"),
])
def test_when_naming_no_single_state_fails_that_arc(tmp_path, monkeypatch, when, why):
    text = _edit_group(WHEN.read_text(), XOR2, "Y", "A", "B",
                       lambda s: s.replace('when : "B";', f'when : "{when}";'))
    rc, doc = _when_run(tmp_path, monkeypatch, text)
    f = _failed(doc)
    assert rc == 1
    assert set(f) == {f"{XOR2} A->Y when {when}", f"{XOR2} A->Y when B (required)"}
    assert why in f[f"{XOR2} A->Y when {when}"]["error"]


def test_when_arc_of_the_wrong_sense_fails(tmp_path, monkeypatch):
    text = _edit_group(WHEN.read_text(), XOR2, "Y", "B", "!A",
                       lambda s: s.replace("positive_unate", "negative_unate"))
    rc, doc = _when_run(tmp_path, monkeypatch, text)
    f = _failed(doc)
    arc = f[f"{XOR2} B->Y when !A"]
    assert rc == 1 and arc["reference_sense"] == "positive_unate"
    assert "follows B" in arc["error"]
    bad = [n for n in f if n.startswith(f"{XOR2} B->Y when !A ")]
    assert len(bad) == 4 and all(p["error"].startswith("reference output")
                                 for n in bad for p in f[n]["points"])
    assert {i["cell"] for i in f.values()} == {XOR2} and all("B->Y when !A" in n for n in f)


def test_default_arc_of_the_wrong_sense_fails(tmp_path, monkeypatch):
    text = _edit_group(WHEN.read_text(), XOR2, "Y", "A", None,
                       lambda s: s.replace("non_unate", "positive_unate"))
    rc, doc = _when_run(tmp_path, monkeypatch, text)
    f = _failed(doc)
    d = f[f"{XOR2} A->Y (default)"]
    assert rc == 1 and "timing_sense positive_unate" in d["error"] and "non_unate" in d["error"]


def test_arc_from_an_output_pin_fails():
    """An arc CON -> SN (the kit's FAx1 has them) is no arc of the reference's inputs: its item
    fails, the other arcs of the cell are planned as before (no ngspice: the plan only)."""
    from icmil import liberty_io
    text = WHEN.read_text()
    a, b = _timing_span(text, FAX1, "SN", "A", None)
    text = text[:b] + text[a:b].replace('related_pin : "A";', 'related_pin : "CON";') + text[b:]
    lib = liberty_io.parse_text(text)
    plan = unseen._Plan(lib["header"])
    plan.cell(FA_NAMED, lib["cells"][FAX1])
    bad = [i for i in plan.items if not i["passed"]]
    assert [i["item"] for i in bad] == [f"{FAX1} CON->SN"]
    assert "arc CON->SN does not fit" in bad[0]["error"]
    assert len(plan.defaults) == 6 and plan.slots


FA_NAMED = _stand_in(FAX1, ["A", "B", "CI"], ["CON", "SN"],
                     lambda v: {"CON": 1 - int(v["A"] + v["B"] + v["CI"] >= 2),
                                "SN": 1 - (v["A"] ^ v["B"] ^ v["CI"])})


def test_fax1_every_output_judged_one_sn_when_arc_off_fails_alone(tmp_path, monkeypatch):
    """FAx1 from the reference's runs with CON loaded while SN is measured (and the reverse):
    every arc of both outputs is judged; one SN when arc's table moved 15 % fails alone. Each
    SN run's deck loads CON with the same capacitor."""
    text = _edit_group(WHEN.read_text(), FAX1, "SN", "CI", "A & !B",
                       lambda s: _scale_group_table(s, "cell_rise", 1.15))
    rc, doc = _when_run(tmp_path, monkeypatch, text, cells=(FAX1,))
    f = _failed(doc)
    name = f"{FAX1} CI->SN when A & !B cell_rise (input rise)"
    assert rc == 1 and set(f) == {name}, doc["summary"]
    items = {i["item"] for i in doc["items"]}
    for out, n_when in (("CON", 2), ("SN", 4)):
        for pin in ("A", "B", "CI"):
            assert f"{FAX1} {pin}->{out} (default)" in items
            assert sum(i.startswith(f"{FAX1} {pin}->{out} when ") and i.endswith("(required)")
                       for i in items) == n_when
    assert _item(doc, f"{FAX1} A->SN (default)")["reference_sense"] == "non_unate"
    assert _item(doc, f"{FAX1} A->CON (default)")["reference_sense"] == "negative_unate"
    runs = tmp_path / "build" / "reference_runs" / "unseen" / "TT" / "plain" / FAX1 / "plain"
    decks = [p.read_text() for p in runs.glob("*/deck.sp") if p.parent.name != "truth"]
    assert len(decks) == doc["figure"]["n_runs"]
    for deck in decks:
        c_con = re.search(r"^C_CON p_con 0 (\S+)$", deck, re.M)
        c_sn = re.search(r"^C_SN p_sn 0 (\S+)$", deck, re.M)
        assert c_con and c_sn and c_con.group(1) == c_sn.group(1)


def test_arc_the_truth_table_needs_is_required_even_where_the_function_hides_it():
    """A NAND2 whose written function is !A (wrong) and which has no B->Y group: the function
    item fails (elsewhere), and the reference's own truth table requires B->Y (no ngspice)."""
    from icmil import liberty_io
    text = liberty_edit.delete_timing(SMALL.read_text(), NAND2, "Y", "B")
    text = text.replace('function : "!(A&B)";', 'function : "!A";')
    lib = liberty_io.parse_text(text)
    nand = _stand_in(NAND2, ["A", "B"], ["Y"], lambda v: {"Y": 1 - (v["A"] & v["B"])})
    assert unseen.missing_arc_items(NAND2, lib["cells"][NAND2]) == []
    plan = unseen._Plan(lib["header"])
    plan.cell(nand, lib["cells"][NAND2])
    bad = [i for i in plan.items if not i["passed"]]
    assert [i["item"] for i in bad] == [f"{NAND2} B->Y"]
    assert "no timing group B->Y" in bad[0]["error"]


# ---- the default arc's state: the largest delay at the grid corner, ties within the tolerance --
def _table_block(seg, table):
    a = seg.index(f"        {table} (")
    return a, liberty_edit.group_end(seg, a)


def _copy_tables(text, cell, out, rel, src_when, dst_when, tables):
    """The text with the tables of the group (rel, src_when) written into the group (rel, dst_when)."""
    a, b = _timing_span(text, cell, out, rel, src_when)
    src = text[a:b]
    for t in tables:
        s0, s1 = _table_block(src, t)

        def put(seg, block=src[s0:s1], t=t):
            d0, d1 = _table_block(seg, t)
            return seg[:d0] + block + seg[d1:]
        text = _edit_group(text, cell, out, rel, dst_when, put)
    return text


def _cand(delay_ps, state, rising=True):
    return (delay_ps * 1e-12, state, rising, {})


@pytest.mark.parametrize("order", [0, 1])
def test_tied_states_are_those_within_the_tolerance_of_the_largest(order):
    """Relative term: 100 ps largest, 5 % = 5 ps: 95.1 ps is tied, 94.9 ps is not. Absolute floor:
    20 ps largest, 2 ps floor: 18.1 is tied, 17.9 is not."""
    for top, inside, outside in ((100.0, 95.1, 94.9), (20.0, 18.1, 17.9)):
        cands = [_cand(inside, "in"), _cand(top, "top"), _cand(outside, "out")]
        if order:
            cands = cands[::-1]
        tied = unseen.tied_candidates(cands, LIM)
        assert [c[1] for c in tied] == ["top", "in"]


def test_default_candidate_that_passes_is_chosen():
    def slot(cand, table, ok):
        return (dict(group=("X A->Y (default)", True), candidate=cand, side=f"B={cand}",
                     input_edge="rise"), dict(item=f"X A->Y (default) {table} (input rise)",
                                              passed=ok, points=[]))
    ev = [slot(0, "cell_rise", True), slot(0, "rise_transition", False),
          slot(1, "cell_rise", True), slot(1, "rise_transition", True)]
    out = unseen.choose_candidates(ev)
    assert [sl["candidate"] for sl, _ in out] == [1, 1]
    assert out[0][1]["tied_states"] == [dict(state="B=0", input_edge="rise", passed=False),
                                        dict(state="B=1", input_edge="rise", passed=True)]
    ev = [slot(0, "cell_rise", False), slot(0, "rise_transition", True),
          slot(1, "cell_rise", True), slot(1, "rise_transition", False)]
    out = unseen.choose_candidates(ev)            # none passes: the largest delay's, failing
    assert [sl["candidate"] for sl, _ in out] == [0, 0] and not out[0][1]["passed"]


def test_default_from_a_state_that_is_not_the_slowest_fails(tmp_path, monkeypatch):
    """XOR2 A->Y: falling Y is slowest at the grid corner with B=1 (A rising, about 46 ps); B=0
    (A falling, about 35 ps) lies outside the tolerance. A default whose fall tables are the
    B=0 arc's fails."""
    text = _copy_tables(WHEN.read_text(), XOR2, "Y", "A", "!B", None, ("cell_fall", "fall_transition"))
    rc, doc = _when_run(tmp_path, monkeypatch, text)
    f = _failed(doc)
    assert rc == 1 and f and all(n.startswith(f"{XOR2} A->Y (default) ") for n in f)
    assert f"{XOR2} A->Y (default) cell_fall (input rise)" in f
    d = _item(doc, f"{XOR2} A->Y (default)")
    assert d["chosen"]["fall"]["state"] == "B=1" and "tied" not in d["chosen"]["fall"]


def test_default_from_a_tied_state_passes(tmp_path, monkeypatch):
    """XOR2 A->Y: rising Y at the grid corner, B=1 (A falling, about 56 ps) and B=0 (A rising,
    about 54 ps) lie within the tolerance: a default whose rise tables are the B=0 arc's passes,
    judged against B=0's runs."""
    text = _copy_tables(WHEN.read_text(), XOR2, "Y", "A", "!B", None, ("cell_rise", "rise_transition"))
    rc, doc = _when_run(tmp_path, monkeypatch, text)
    assert rc == 0, doc["summary"]
    it = _item(doc, f"{XOR2} A->Y (default) cell_rise (input rise)")
    assert it["side_inputs"] == "B=0"
    assert it["tied_states"] == [dict(state="B=1", input_edge="fall", passed=False),
                                 dict(state="B=0", input_edge="rise", passed=True)]


# ---- a `when` arc's table slot on each side of each limit term (no ngspice) -------------------
def _slot_item(lib_ps, ref_ps, transition=False, predicted="fall", ref_rising=False):
    """evaluate_slot on a table that is lib_ps everywhere, against one reference run per point."""
    plan = unseen._Plan({"time_unit": "1ps", "capacitive_load_unit": (1.0, "ff"), "templates": {}},
                        unseen.MIN_POINTS, LIM)
    pts = [(15.0, 1.5), (30.0, 3.0), (12.0, 2.5)]
    results = {k: dict(delay_s=ref_ps * 1e-12, transition_s=ref_ps * 1e-12, out_rising=ref_rising)
               for k in range(3)}
    slot = dict(item="X A->Y when B cell_fall (input rise)", cell="X", arc="A->Y", arc_kind="when",
                table="cell_fall", input_edge="rise", side="B=1",
                tab=dict(slew=[10.0, 40.0], load=[1.0, 4.0], values=[[lib_ps, lib_ps], [lib_ps, lib_ps]]),
                transition=transition, predicted_out_edge=predicted,
                points=[(x, y, k) for k, (x, y) in enumerate(pts)])
    return unseen.evaluate_slot(slot, results, plan, LIM)


@pytest.mark.parametrize("ref,allowed", [(_ref_rel(), LIM["rel"] * _ref_rel()),
                                         (_ref_abs(), LIM["abs_ps"])], ids=["relative", "floor"])
@pytest.mark.parametrize("sign", [+1, -1], ids=["high", "low"])
def test_when_slot_each_side_and_term(ref, allowed, sign):
    eps = 1e-3 * allowed
    past = _slot_item(ref + sign * (allowed + eps), ref)
    inside = _slot_item(ref + sign * (allowed - eps), ref)
    assert past["passed"] is False and all(not p["passed"] for p in past["points"])
    assert past["worst_abs"]["value"] == pytest.approx(allowed + eps)
    assert inside["passed"] is True
    assert _slot_item(ref, ref, transition=True)["passed"] is True


def test_when_slot_of_the_wrong_output_edge_fails():
    it = _slot_item(10.0, 10.0, predicted="fall", ref_rising=True)
    assert it["passed"] is False
    assert all("the Liberty's timing_sense predicts fall" in p["error"] for p in it["points"])


@pytest.mark.parametrize("order", [0, 1])
def test_per_cell_table_worst_both_orders(order):
    pts = [dict(item="a", cell="C", table="cell_rise", rel_error=0.01, error_ps=3.0, ratio=0.4, passed=True),
           dict(item="b", cell="C", table="cell_rise", rel_error=0.04, error_ps=0.5, ratio=0.8, passed=True),
           dict(item="c", cell="C", table="cell_fall", rel_error=0.02, error_ps=1.0, ratio=0.5, passed=True)]
    if order:
        pts = pts[::-1]
    per = unseen._per(pts, ("cell", "table"))
    assert per["C"]["cell_rise"]["worst_rel"] == 0.04 and per["C"]["cell_rise"]["worst_rel_item"] == "b"
    assert per["C"]["cell_rise"]["worst_abs_ps"] == 3.0 and per["C"]["cell_rise"]["worst_abs_item"] == "a"
    assert per["C"]["cell_rise"]["worst_ratio_to_limit"] == 0.8
    assert per["C"]["cell_rise"]["worst_ratio_item"] == "b"
    assert per["C"]["cell_fall"]["n_points"] == 1


# ---- whole gate against a fake reference (no ngspice) -------------------------------------------
# The reference's CellRef is replaced by a stand-in with the cell's truth table whose runs return
# delays and transitions bilinear in slew and load (k * (a + b*slew + c*load + d*slew*load), k per
# cell, pin, output, side state and output edge): a Liberty whose tables are that model at their
# grid points interpolates to it exactly, so one table entry moved by a known amount moves the
# error at one point by a known amount.
MODEL = {"delay": (20.0, 0.4, 6.0, 0.02),          # 24..173 ps on the cases' grids: both terms rule
         "transition": (2.0, 0.05, 0.8, 0.0)}      # below 40 ps everywhere: the 2 ps floor rules
TRUTH = {NAND2: (["A", "B"], ["Y"], lambda v: {"Y": 1 - (v["A"] & v["B"])}),
         INV8: (["A"], ["Y"], lambda v: {"Y": 1 - v["A"]}),
         XOR2: (["A", "B"], ["Y"], lambda v: {"Y": v["A"] ^ v["B"]}),
         FAX1: (["A", "B", "CI"], ["CON", "SN"],
                lambda v: {"CON": 1 - int(v["A"] + v["B"] + v["CI"] >= 2),
                           "SN": 1 - (v["A"] ^ v["B"] ^ v["CI"])})}
TABLE_KIND = {"cell_rise": (True, "delay"), "cell_fall": (False, "delay"),
              "rise_transition": (True, "transition"), "fall_transition": (False, "transition")}


def model(cell, pin, out, state, out_rising, what, slew_ps, load_fF):
    import zlib
    k = 1 + 0.1 * (zlib.crc32(f"{cell}|{pin}|{out}|{state}|{out_rising}".encode()) % 7)
    a, b, c, d = MODEL[what]
    return k * (a + b * slew_ps + c * load_fF + d * slew_ps * load_fF)


def _fake_ref(cell):
    from icmil.reference import cell as refcell
    inputs, outputs, fn = TRUTH[cell]
    ref = _stand_in(cell, inputs, outputs, fn)

    class Fake(type(ref)):
        def timing_point(self, pin, rising, side, out, slew_s, load_f, th, key=None, tmax=None):
            sense = self.sense(pin, out, side)
            out_rising = rising if sense == "positive_unate" else not rising
            st = self.state_label(pin, side)
            s, l = slew_s / 1e-12, load_f / 1e-15
            return dict(delay_s=model(cell, pin, out, st, out_rising, "delay", s, l) * 1e-12,
                        transition_s=model(cell, pin, out, st, out_rising, "transition", s, l) * 1e-12,
                        out_rising=out_rising, sense=sense)
    ref.__class__ = Fake
    assert issubclass(Fake, refcell.CellRef)
    return ref


def _groups(text, cell):
    """[(out, rel, when, start, end)] of every timing group of the cell in the text."""
    c0, c1 = liberty_edit.cell_span(text, cell)
    out = []
    for pm in re.finditer(r"^\s*pin \((\w+)\) \{", text[c0:c1], re.M):
        p0 = c0 + pm.start()
        p1 = liberty_edit.group_end(text, p0)
        pos = p0
        while True:
            t0 = text.find("timing () {", pos, p1)
            if t0 < 0:
                break
            t1 = liberty_edit.group_end(text, t0)
            body = text[t0:t1]
            rel = re.search(r'related_pin : "(\w+)";', body).group(1)
            w = re.search(r'when : "([^"]*)";', body)
            out.append((pm.group(1), rel, w.group(1) if w else None, t0, t1))
            pos = t1
    return out


def _numbers(s):
    return [float(x) for x in s.split(",") if x.strip()]


def model_liberty(text, cells, change=None):
    """The text with every table of `cells` written from the model at its grid points (index_1 the
    slew, as the cases' templates say). change: {(cell, out, rel, when, table): {(i, j): added}}.
    A `when` arc's tables are its state's; a default arc's, per output edge, the state whose
    delay at the grid's largest slew and load is largest."""
    change = change or {}
    assert "variable_1 : input_net_transition" in text
    for cell in cells:
        ref = _fake_ref(cell)
        for out, rel, when, t0, t1 in sorted(_groups(text, cell), key=lambda g: -g[3]):
            sw, _ = ref.side_states(rel, out)
            body = text[t0:t1]
            for table, (out_rising, what) in TABLE_KIND.items():
                m = re.search(rf"{table} \(\w+\) \{{", body)
                if not m:
                    continue
                b0, b1 = m.start(), liberty_edit.group_end(body, m.start())
                tb = body[b0:b1]
                i1 = _numbers(re.search(r'index_1 \("([^"]*)"\)', tb).group(1))
                i2 = _numbers(re.search(r'index_2 \("([^"]*)"\)', tb).group(1))
                if when is not None:
                    state = unseen.resolve_when(when, rel, sw)
                elif len(sw) == 1:
                    state = sw[0]
                else:
                    state = max(sw, key=lambda st: model(cell, rel, out, ref.state_label(rel, st),
                                                         out_rising, "delay", i1[-1], i2[-1]))
                label = ref.state_label(rel, state)
                add = change.get((cell, out, rel, when, table), {})
                rows = [", ".join(f"{model(cell, rel, out, label, out_rising, what, x, y) + add.get((i, j), 0.0):.9f}"
                                  for j, y in enumerate(i2)) for i, x in enumerate(i1)]
                vm = re.search(r"values \((.*?)\);", tb, re.S)
                tb = tb[:vm.start()] + "values ( \\\n" + ", \\\n".join(f'"{r}"' for r in rows) + ");" \
                    + tb[vm.end():]
                body = body[:b0] + tb + body[b1:]
            text = text[:t0] + body + text[t1:]
    return text


def _fake_run(tmp_path, monkeypatch, text, cells):
    """The whole gate (unseen.main) with the gate's CellRef the fake above."""
    import types
    from icmil.reference import cell as refcell
    monkeypatch.setattr(unseen, "refcell", types.SimpleNamespace(
        CellRef=lambda cell, *a, **k: _fake_ref(cell), Thresholds=refcell.Thresholds))
    return _run(tmp_path, monkeypatch, text, cells=cells)


FAKE_CASES = {"small": (SMALL, (NAND2, INV8)), "when": (WHEN, (XOR2, FAX1))}


@pytest.mark.parametrize("case", list(FAKE_CASES))
def test_fake_reference_library_passes_and_every_interval_is_visited(tmp_path, monkeypatch, capsys, case):
    src, cells = FAKE_CASES[case]
    rc, doc = _fake_run(tmp_path, monkeypatch, model_liberty(src.read_text(), cells), cells)
    assert rc == 0, doc["summary"]
    assert doc["figure"]["worst_ratio_to_limit"] < 1e-6
    covers = [i for i in doc["items"] if i.get("check") == "cover"]
    tables = [i for i in doc["items"] if "table" in i]
    assert covers and all(c["passed"] for c in covers)
    assert all(t["intervals_visited"] == dict(slew=[0, 1, 2], load=[0, 1, 2]) for t in tables)
    kinds = {c["arc_kind"] for c in covers}
    assert kinds == ({"unconditional"} if case == "small" else {"when", "default"})
    # one cover item per arc and edge judged (input edge; default arcs: output edge)
    def edge(t):
        if t["arc_kind"] == "default":
            return "output " + ("rise" if t["table"] in ("cell_rise", "rise_transition") else "fall")
        return f"input {t['input_edge']}"
    want = {f"{t['item'].split(' ' + t['table'] + ' ')[0]} cover ({edge(t)})" for t in tables}
    assert {c["item"] for c in covers} == want and len(covers) == len(want)
    out = capsys.readouterr().out
    assert out.startswith(f"unseen TT plain: PASS largest error/bound {doc['figure']['worst_ratio_to_limit']:.3f} (")


def _bilinear_weights(i1, i2, x, y):
    """{(i, j): weight} of the four grid entries around (x, y)."""
    i = max(k for k in range(len(i1) - 1) if i1[k] <= x)
    j = max(k for k in range(len(i2) - 1) if i2[k] <= y)
    u = (x - i1[i]) / (i1[i + 1] - i1[i])
    w = (y - i2[j]) / (i2[j + 1] - i2[j])
    return {(i, j): (1 - u) * (1 - w), (i, j + 1): (1 - u) * w, (i + 1, j): u * (1 - w),
            (i + 1, j + 1): u * w}


def _entry_case(doc, item_name, want):
    """(point, (i, j), weight, ref, allowed) of the item's point and grid entry that moves that
    point alone: the entry with the largest weight there and no weight at the item's other
    points; want: 'floor' (unseen_abs_ps > unseen_rel * ref) or 'relative' (the reverse)."""
    it = _item(doc, item_name)
    idx = [float(x) for x in INV8_AXES[0]], [float(x) for x in INV8_AXES[1]]
    best = None
    for p in it["points"]:
        floor_rules = LIM["abs_ps"] > LIM["rel"] * abs(p["ref_ps"])
        if floor_rules != (want == "floor"):
            continue
        others = [_bilinear_weights(*idx, q["slew_ps"], q["load_fF"]) for q in it["points"] if q is not p]
        for ij, w in _bilinear_weights(*idx, p["slew_ps"], p["load_fF"]).items():
            if all(o.get(ij, 0.0) == 0.0 for o in others) and (best is None or w > best[2]):
                best = (p, ij, w)
    assert best is not None, f"no point of {item_name} where the {want} term rules"
    p, ij, w = best
    return p, ij, w, p["ref_ps"], max(LIM["rel"] * abs(p["ref_ps"]), LIM["abs_ps"])


INV8_AXES = ([10.0, 20.0, 40.0, 80.0], [2.0, 4.0, 8.0, 16.0])


@pytest.mark.parametrize("table,term", [("cell_fall", "relative"), ("fall_transition", "floor")])
@pytest.mark.parametrize("sign", [+1, -1], ids=["high", "low"])
def test_one_entry_just_past_each_term_fails_through_the_whole_gate(tmp_path, monkeypatch, capsys,
                                                                   table, term, sign):
    """INV8 A->Y among NAND2's passing arcs: one grid entry moved so that the library's value at
    one drawn point lies 1.001 bounds from the reference (too high, too low) fails that item
    alone, named first in the summary with error/bound 1.001; at 0.999 bounds the gate passes
    with error/bound 0.999. fall_transition: values below 40 ps, the 2 ps floor is the bound;
    cell_fall: a point above 40 ps, 5 % of the value is."""
    cells = (NAND2, INV8)
    base = model_liberty(SMALL.read_text(), cells)
    (tmp_path / "base").mkdir()
    rc, doc = _fake_run(tmp_path / "base", monkeypatch, base, cells)
    assert rc == 0, doc["summary"]
    name = f"{INV8} A->Y {table} (input rise)"
    p, ij, w, ref, allowed = _entry_case(doc, name, term)
    if term == "floor":
        assert LIM["abs_ps"] > LIM["rel"] * abs(ref) and allowed == LIM["abs_ps"]
    else:
        assert LIM["rel"] * abs(ref) > LIM["abs_ps"] and allowed == LIM["rel"] * abs(ref)
    capsys.readouterr()
    for factor, should_fail in ((1.001, True), (0.999, False)):
        d = tmp_path / f"f{factor}"
        d.mkdir()
        text = model_liberty(SMALL.read_text(), cells,
                             {(INV8, "Y", "A", None, table): {ij: sign * factor * allowed / w}})
        rc, doc = _fake_run(d, monkeypatch, text, cells)
        out = capsys.readouterr().out
        f = _failed(doc)
        fig = doc["figure"]
        if should_fail:
            assert rc == 1 and set(f) == {name}, (f.keys(), doc["summary"])
            (bad,) = _bad_points(f[name])
            assert (bad["slew_ps"], bad["load_fF"]) == pytest.approx((p["slew_ps"], p["load_fF"]))
            assert bad["error_ps"] == pytest.approx(factor * allowed, rel=1e-6)
            assert (bad["lib_ps"] > bad["ref_ps"]) == (sign > 0)
            assert fig["worst_ratio_to_limit"] == pytest.approx(1.001, rel=1e-6)
            assert out.startswith(f"unseen TT plain: FAIL largest error/bound 1.001 ({name} at ")
            assert f"(first: {name}: " in out
        else:
            assert rc == 0 and not f, doc["summary"]
            assert fig["worst_ratio_to_limit"] == pytest.approx(0.999, rel=1e-6)
            assert out.startswith(f"unseen TT plain: PASS largest error/bound 0.999 ({name} at ")


def test_summary_gives_the_verdict_figure_before_the_worst_relative_error(tmp_path, monkeypatch, capsys):
    """A small transition value raised by 1.9 ps (inside the 2 ps floor, far off in relative
    terms) and a large delay raised by 0.8 of its 5 % bound: the verdict figure is the largest
    error/bound (0.95, the transition's point), printed first with its point and bound; then the
    worst relative error (the transition's) and the worst absolute error (the larger of the
    two)."""
    cells = (INV8,)
    (tmp_path / "base").mkdir()
    rc, doc = _fake_run(tmp_path / "base", monkeypatch, model_liberty(SMALL.read_text(), cells), cells)
    name_small = f"{INV8} A->Y fall_transition (input rise)"
    p, ij, w, ref, _ = _entry_case(doc, name_small, "floor")
    name_big = f"{INV8} A->Y cell_fall (input rise)"
    q, ij2, w2, ref2, allowed2 = _entry_case(doc, name_big, "relative")
    text = model_liberty(SMALL.read_text(), cells,
                         {(INV8, "Y", "A", None, "fall_transition"): {ij: 1.9 / w},
                          (INV8, "Y", "A", None, "cell_fall"): {ij2: 0.8 * allowed2 / w2}})
    capsys.readouterr()
    rc, doc = _fake_run(tmp_path, monkeypatch, text, cells)
    out = capsys.readouterr().out
    fig = doc["figure"]
    assert rc == 0
    assert fig["worst_ratio_point"]["item"] == name_small          # 1.9 ps of a 2 ps floor: 0.95
    assert fig["worst_ratio_to_limit"] == pytest.approx(0.95, rel=1e-6)
    assert fig["worst_rel_point"]["item"] == name_small            # 1.9 / ref > 5 % > 0.8 * 5 %
    big_abs = 0.8 * allowed2 > 1.9
    assert fig["worst_abs_point"]["item"] == (name_big if big_abs else name_small)
    head, rel_part = out.split("; worst rel ", 1)
    assert head.startswith(f"unseen TT plain: PASS largest error/bound 0.950 ({name_small} at ")
    assert head.endswith("error 1.9 ps, bound 2 ps)")
    assert rel_part.startswith(f"{fig['worst_rel'] * 100:.2f} % ({name_small} at ")
    assert f"worst abs {fig['worst_abs_ps']:.3f} ps ({fig['worst_abs_point']['item']} at " in out


@pytest.mark.parametrize("arc_kind,axis", [("unconditional", "slew"), ("unconditional", "load"),
                                           ("when", "slew"), ("default", "load")])
def test_a_draw_missing_one_interval_fails_the_gate(tmp_path, monkeypatch, arc_kind, axis):
    """The draw planted so that one arc edge's points miss interval 0 of one axis (every point
    moved into interval 1 there): the gate fails on that arc edge's cover item, naming the
    interval; every table value still passes (the fake reference is the tables' model)."""
    real = unseen.draw_points
    case = {"unconditional": ((NAND2, INV8), f"{NAND2}|B|Y|rise|"),
            "when": ((XOR2,), f"{XOR2}|A|Y|rise|B=1|"),
            "default": ((XOR2,), None)}
    cells, prefix = case[arc_kind]
    if arc_kind == "default":
        # XOR2 B->Y (default), output rise: its chosen state's key (the when arc of that state
        # and input edge shares the draw, so both miss the interval)
        ref = _fake_ref(XOR2)
        sw, _ = ref.side_states("B", "Y")
        best = max(sw, key=lambda st: model(XOR2, "B", "Y", ref.state_label("B", st), True, "delay",
                                            80.0, 4.0))
        in_r = ref.sense("B", "Y", best) == "positive_unate"
        prefix = f"{XOR2}|B|Y|{'rise' if in_r else 'fall'}|{ref.state_label('B', best)}|"
    hit = []

    def planted(i1, i2, key, least=unseen.MIN_POINTS):
        pts = real(i1, i2, key, least)
        if key.startswith(prefix):
            hit.append(key)
            if axis == "slew":
                pts = [(i1[1] + 0.5 * (i1[2] - i1[1]) if x < i1[1] else x, y) for x, y in pts]
            else:
                pts = [(x, i2[1] + 0.5 * (i2[2] - i2[1]) if y < i2[1] else y) for x, y in pts]
        return pts
    monkeypatch.setattr(unseen, "draw_points", planted)
    src = SMALL if arc_kind == "unconditional" else WHEN
    rc, doc = _fake_run(tmp_path, monkeypatch, model_liberty(src.read_text(), cells), cells)
    assert hit
    f = _failed(doc)
    assert rc == 1 and f and all(i.get("check") == "cover" for i in f.values()), doc["summary"]
    names = set(f)
    if arc_kind == "unconditional":
        assert names == {f"{NAND2} B->Y cover (input rise)"}
    elif arc_kind == "when":
        # the default A->Y shares that draw on the output edge whose chosen state is B=1, A rising
        d = _item(doc, f"{XOR2} A->Y (default)")["chosen"]
        shared = {f"{XOR2} A->Y (default) cover (output {e})" for e, c in d.items()
                  if (c["state"], c["input_edge"]) == ("B=1", "rise")}
        assert names == {f"{XOR2} A->Y when B cover (input rise)"} | shared
    else:
        st = prefix.split("|")[4]
        when = "A" if st == "A=1" else "!A"
        assert names == {f"{XOR2} B->Y when {when} cover (input {prefix.split('|')[3]})",
                         f"{XOR2} B->Y (default) cover (output rise)"}
    for it in f.values():
        assert it["intervals_visited"][axis] == [1, 2]
        assert f"{axis} [0]" in it["error"] and "unseen_cover" in it["error"]
    assert all(p["passed"] for i in doc["items"] for p in i.get("points", []))
    assert "FAIL" in doc["summary"] and "cover" in doc["summary"]


# ---- the FAx1 fault of the first-crossing slew threshold, on the fresh library (ngspice) ------
# Before templates/char_timing.ctl measured the output's slew thresholds on its last crossing,
# FAx1's `CI->SN when !A & B` and `when A & !B` transition tables were about twice SPICE at the
# smallest slews and loads (the first crossing took a coupling bump). Planted here as that fault:
# x2 on those entries (slew <= 20 ps, load <= 1.44 fF) of the fresh TT extracted library.
PLANT_SLEW_PS, PLANT_LOAD_FF, PLANT_FACTOR = 20.0, 1.44, 2.0
PLANT_STATES = ({"A": 0, "B": 1}, {"A": 1, "B": 0})


def plant_fax1_first_crossing(text):
    """(text, {when: entries changed per table}) with FAx1's CI->SN `when` arcs of the states
    A=0,B=1 and A=1,B=0 (equal by logic) given x PLANT_FACTOR rise_transition and fall_transition
    entries at slew <= PLANT_SLEW_PS and load <= PLANT_LOAD_FF."""
    assert re.search(r'time_unit : "1ps"', text) and re.search(r"capacitive_load_unit \(1, ?ff\)", text)
    for m in re.finditer(r"lu_table_template \((\w+)\) \{([^}]*)\}", text):
        assert re.search(r"variable_1 : input_net_transition;", m.group(2)), m.group(1)
    planted = {}
    for out, rel, when, t0, t1 in sorted(_groups(text, FAX1), key=lambda g: -g[3]):
        if (out, rel) != ("SN", "CI") or when is None:
            continue
        expr = logic.parse_function(when)
        if not any(unseen.when_equals_state(expr, ["A", "B", "CI"], "CI", st) for st in PLANT_STATES):
            continue
        body = text[t0:t1]
        for table in ("rise_transition", "fall_transition"):
            m = re.search(rf"{table} \(\w+\) \{{", body)
            b0, b1 = m.start(), liberty_edit.group_end(body, m.start())
            tb = body[b0:b1]
            i1 = _numbers(re.search(r'index_1 \("([^"]*)"\)', tb).group(1))
            i2 = _numbers(re.search(r'index_2 \("([^"]*)"\)', tb).group(1))
            vm = re.search(r"values \((.*?)\);", tb, re.S)
            rows = [_numbers(r) for r in re.findall(r'"([^"]*)"', vm.group(1))]
            n = 0
            for i, x in enumerate(i1):
                for j, y in enumerate(i2):
                    if x <= PLANT_SLEW_PS + 1e-9 and y <= PLANT_LOAD_FF + 1e-9:
                        rows[i][j] *= PLANT_FACTOR
                        n += 1
            planted.setdefault(when, {})[table] = n
            new = "values ( \\\n" + ", \\\n".join('"' + ", ".join(f"{v:.6g}" for v in r) + '"'
                                                 for r in rows) + ");"
            tb = tb[:vm.start()] + new + tb[vm.end():]
            body = body[:b0] + tb + body[b1:]
        text = text[:t0] + body + text[t1:]
    return text, planted


def test_fresh_libs_fax1_first_crossing_fault_is_caught_by_the_draw(fresh_libs, tmp_path, monkeypatch):
    """The planted fault on the fresh TT extracted library, the gate on FAx1 alone: it fails, and
    every failing item is a transition table or cover of the two planted arcs, each planted arc
    failing on at least one input edge; every FAx1 arc edge visits every interval."""
    import os
    lib = fresh_libs[("TT", "extracted")]
    text, planted = plant_fax1_first_crossing(Path(lib).read_text())
    assert len(planted) == 2 and all(n >= 1 for t in planted.values() for n in t.values()), planted
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    path = tmp_path / "fax1_planted.lib"
    path.write_text(text)
    workers = os.environ.get("ICMIL_GATE_WORKERS", str(sim.MAX_WORKERS))
    rc = unseen.main(["--liberty", str(path), "--netlist", "extracted", "--corner", "TT",
                      "--workers", workers, "--cells", FAX1])
    doc = json.loads((tmp_path / "build" / "gates" / "unseen_TT_extracted.json").read_text())
    f = _failed(doc)
    assert rc == 1 and doc["passed"] is False and f
    names = [f"{FAX1} CI->SN when {w} " for w in planted]
    assert all(any(n.startswith(p) for p in names) and "_transition (input " in n for n in f), sorted(f)
    for p in names:
        assert any(n.startswith(p) for n in f), (p, sorted(f))
    covers = [i for i in doc["items"] if i.get("check") == "cover"]
    assert covers and all(c["passed"] for c in covers)
    assert all(c["intervals_visited"] == dict(slew=list(range(6)), load=list(range(6))) for c in covers)
    worst = doc["figure"]["worst_ratio_point"]
    assert worst["item"].startswith(tuple(names)) and doc["figure"]["worst_ratio_to_limit"] > 1
