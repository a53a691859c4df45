"""Gate A (icmil.gates.unseen): judge limits on both sides of both terms, worst-value selection,
the reference's bilinear interpolation, the point draw, and whole-gate runs against the small
Liberty written from the reference's own runs (tests/cases/ref_small_TT_plain.lib), intact, with
its tables written load-first, and with faults planted in copies of it (each failure checked for
the item it names and its figure)."""
import json
import re
from pathlib import Path

import pytest

from icmil import IcmilError
from icmil.gates import unseen
from icmil.reference import judge, sim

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


# ---- the point draw -------------------------------------------------------------------------
def test_points_strictly_off_grid_inside_and_in_last_intervals():
    i1 = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    i2 = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
    pts = unseen.draw_points(i1, i2, 6, "k")
    assert len(pts) == 6
    for x, y in pts:
        assert i1[0] < x < i1[-1] and i2[0] < y < i2[-1]
        assert all(abs(x - v) > 1e-9 for v in i1) and all(abs(y - v) > 1e-12 for v in i2)
    assert any(x > i1[-2] for x, _ in pts) and any(y > i2[-2] for _, y in pts)
    assert any(x > i1[-2] and y > i2[-2] for x, y in pts)
    assert unseen.draw_points(i1, i2, 6, "k") == pts              # fixed seed
    assert unseen.draw_points(i1, i2, 6, "other") != pts
    with pytest.raises(IcmilError):
        unseen.draw_points(i1, i2, 2, "k")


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
    args = ["--liberty", str(lib_path), "--netlist", "plain", "--corner", "TT", "--points",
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
    # every arc has all four table types, each with >= 3 points
    tables = {(i["cell"], i["arc"], i["table"]) for i in doc["items"] if "table" in i}
    assert len(tables) == 3 * 4 and all(i["n_points"] >= 3 for i in doc["items"] if "table" in i)
    # each cell's function checked against the reference's truth table; no other item
    funcs = {i["item"]: i["n_combinations"] for i in doc["items"] if "table" not in i}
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
