"""Tests of the timed-path gate (icmil/gates/timed_path.py, sta/timed_path.tcl) and of the
reference's whole-path harness (icmil/reference/path.py, templates/reference_path.sp) on
tests/cases/path_*.v: the judge at the Icmil specification [accuracy] timed_path_rel limit on both
sides, worst-path selection in both orders, one failing path among passing ones, an out-of-grid
path listed and not gating (timed_path_scope), the grid read through lu_table_template, the design
reader and trace with fan-out and with the two outputs of FAx1 (side states, side outputs), the
deck, the per-stage measurement, the OpenSTA run (stage report, the arc OpenSTA times each stage
with, SDF written and read back) and a whole run on the made-up library; the `when` arc the held
side state selects (read from the cell's function by the reference's parser), OpenSTA using it
(a planted table on that arc fails the path through it, one on another `when` arc of the same pin
does not), the per-stage report naming it; designs picked by the library's cell list (a path not
timed is listed, a cell the library is built for and lacks fails); missing tools, files and
garbled input fail, and each failure test checks the reason it names. Tests marked with the
`fresh_libs` fixture run on the product's libraries (tests/conftest.py)."""
import dataclasses
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from icmil import REPO, IcmilError, liberty_io, spec
from icmil.gates import timed_path as tp
from icmil.reference import path as rpath
from icmil.reference import sim
from icmil.reference.cell import Thresholds

import fake_tools

CASES = REPO / "tests" / "cases"
LIB = CASES / "made_up_three_cells.lib"
DESIGN = CASES / "path_three_cells.v"
FANOUT = CASES / "path_fanout.v"
REL = spec.accuracy()["timed_path_rel"]
STA = spec.load()["sta"]
BUILT = ("NAND2xp5_ASAP7_75t_R", "OR2x2_ASAP7_75t_R", "INVx8_ASAP7_75t_R", "BUFx4_ASAP7_75t_SL")
INVERTING = {"INVx8_ASAP7_75t_R": True, "NAND2xp5_ASAP7_75t_R": True, "OR2x2_ASAP7_75t_R": False,
             "BUFx4_ASAP7_75t_SL": False}

# Two 3-stage paths of the made-up library's cells (used with fake OpenSTA and SPICE results).
TWO_PATHS = """// icmil-hold tie_hi 1
// icmil-path p in_p out_p
// icmil-path q in_q out_q
module two (in_p, in_q, tie_hi, out_p, out_q);
  input in_p, in_q, tie_hi;
  output out_p, out_q;
  wire p1, p2, q1, q2;
  INVx8_ASAP7_75t_R    up1 (.A(in_p), .Y(p1));
  NAND2xp5_ASAP7_75t_R up2 (.A(p1), .B(tie_hi), .Y(p2));
  INVx8_ASAP7_75t_R    up3 (.A(p2), .Y(out_p));
  INVx8_ASAP7_75t_R    uq1 (.A(in_q), .Y(q1));
  NAND2xp5_ASAP7_75t_R uq2 (.A(tie_hi), .B(q1), .Y(q2));
  INVx8_ASAP7_75t_R    uq3 (.A(q2), .Y(out_q));
endmodule
"""


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


@pytest.fixture(scope="module")
def library():
    return liberty_io.read_file(LIB)


@pytest.fixture(scope="module")
def design():
    return rpath.load_design(DESIGN)


@pytest.fixture(scope="module")
def fanout():
    return rpath.load_design(FANOUT)


@pytest.fixture
def two(tmp_path):
    p = tmp_path / "two.v"
    p.write_text(TWO_PATHS)
    return p


# ---------------------------------------------------------------- judge ----------------------

def row(name, sta, spice, reasons=(), in_scope=True):
    return {"item": name, "sta_ps": sta, "spice_ps": spice, "reasons": list(reasons),
            "in_scope": in_scope}


def test_limit_is_the_specification_value():
    assert tp.timed_path_rel() == REL == 0.10


@pytest.mark.parametrize("factor,ok", [
    (1 + REL * 1.001, False),      # STA too slow, just past the limit
    (1 + REL * 0.999, True),       # just inside
    (1 - REL * 1.001, False),      # STA too fast, just past the limit
    (1 - REL * 0.999, True),       # just inside
    (1.0, True),
])
def test_judge_at_the_limit_on_both_sides(factor, ok):
    spice = 83.7
    figure, passed, items, worst = tp.judge([row("p", spice * factor, spice)], REL)
    assert passed is ok and items[0]["passed"] is ok
    assert figure == pytest.approx(abs(factor - 1))
    if not ok:
        word = "slower" if factor > 1 else "faster"
        assert items[0]["verdict"] == f"STA {word} than SPICE by {abs(factor - 1):.2%} (limit 10%)"


def test_judge_one_failing_path_among_passing():
    rows = [row("a rise", 50.0, 49.0), row("b rise", 80.0, 70.0), row("c fall", 61.0, 60.0),
            row("a fall", 40.0, 41.0)]
    figure, passed, items, worst = tp.judge(rows, REL)
    assert not passed
    assert [i["passed"] for i in items] == [True, False, True, True]
    assert worst["item"] == "b rise" and figure == pytest.approx(10 / 70)
    assert items[1]["verdict"].startswith("STA slower than SPICE by 14.29%")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_path_selection_in_both_orders(order):
    small, large = row("small", 50.5, 50.0), row("large", 46.0, 50.0)   # 1 % and -8 %
    rows = [small, large] if order == 0 else [large, small]
    figure, passed, items, worst = tp.judge(rows, REL)
    assert passed and worst["item"] == "large" and figure == pytest.approx(0.08)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_by_magnitude_not_sign(order):
    slow, fast = row("slow", 53.0, 50.0), row("fast", 45.5, 50.0)      # +6 % and -9 %
    rows = [slow, fast] if order == 0 else [fast, slow]
    assert tp.judge(rows, REL)[3]["item"] == "fast"


@pytest.mark.parametrize("order", [0, 1])
def test_out_of_grid_path_is_listed_not_judged(order):
    """A path edge outside its grid with a 30 % error passes (listed) and is not the figure; the
    in-scope worst (8 %) is, in either order."""
    inside, outside = row("in", 46.0, 50.0), row("out", 65.0, 50.0, in_scope=False)
    rows = [inside, outside] if order == 0 else [outside, inside]
    figure, passed, items, worst = tp.judge(rows, REL)
    assert passed and worst["item"] == "in" and figure == pytest.approx(0.08)
    out = next(i for i in items if i["item"] == "out")
    assert out["passed"] and out["value"] == pytest.approx(0.30)
    assert out["verdict"] == "listed: outside its grid, not judged"


def test_out_of_grid_path_that_cannot_run_fails():
    _, passed, items, _ = tp.judge([row("in", 50.0, 50.0),
                                    row("out", 50.0, None, ["ngspice run: exit 1"], False)], REL)
    assert not passed and not items[1]["passed"]
    assert "no usable pair of delays (STA 50.0, SPICE None)" in items[1]["verdict"]
    assert "ngspice run: exit 1" in items[1]["verdict"]


def test_undecided_scope_fails():
    _, passed, items, _ = tp.judge([row("in", 50.0, 50.0), row("x", 50.0, 50.0, in_scope=None)], REL)
    assert not passed and items[0]["passed"] and not items[1]["passed"]
    assert "scope not decided" in items[1]["verdict"]


def test_no_path_in_scope_is_not_a_pass():
    figure, passed, items, worst = tp.judge([row("out", 50.0, 50.0, in_scope=False)], REL)
    assert figure is None and worst is None and passed is False and items[0]["passed"]


@pytest.mark.parametrize("sta,spice", [(None, 50.0), (50.0, None), (50.0, 0.0), (math.nan, 50.0),
                                       (50.0, -3.0), (True, 50.0)])
def test_judge_unusable_values_fail(sta, spice):
    figure, passed, items, worst = tp.judge([row("x", sta, spice), row("y", 50.0, 50.0)], REL)
    assert not passed and not items[0]["passed"] and items[1]["passed"]
    assert items[0]["verdict"].startswith("no usable pair of delays")


def test_judge_other_reasons_fail_inside_the_limit():
    _, passed, items, _ = tp.judge([row("x", 50.0, 50.0, ["OpenSTA run: warning"])], REL)
    assert not passed and items[0]["verdict"] == "OpenSTA run: warning"


def test_judge_refuses_no_rows_and_bad_limit():
    with pytest.raises(IcmilError, match="no timed path"):
        tp.judge([], REL)
    with pytest.raises(IcmilError, match="unusable limit"):
        tp.judge([row("x", 1.0, 1.0)], 0.0)


def test_listed_rows_name_the_error_and_the_stages():
    items = tp.judge([row("in", 50.0, 50.0),
                      dict(row("d.v path a input rise", 55.0, 50.0, in_scope=False),
                           outside=["stage 1 ua1 (INVx8 A->Y, output fall): load 0.4 outside 5.76..368.64"])],
                     REL)[2]
    listed = tp.listed_rows(items, "TT", "plain")
    assert listed == [{"name": "timed_path TT plain d.v path a input rise",
                       "why": "error +10.00% (STA 55.00 ps, SPICE 50.00 ps); outside the grid "
                              "(Icmil specification, [accuracy] timed_path_scope, timed and "
                              "reported, not gated): stage 1 ua1 (INVx8 A->Y, output fall): load "
                              "0.4 outside 5.76..368.64"}]


# ---------------------------------------------------------------- grid ------------------------

def _arc(tables):
    return {"pin": "Y", "related_pin": "A", "tables": tables}


def _table(template, i1, i2):
    return {"template": template, "index_1": i1, "index_2": i2,
            "values": [[1.0] * len(i2) for _ in i1]}


HEADER_T = {"templates": {
    "slew_load": {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"},
    "load_slew": {"variable_1": "total_output_net_capacitance", "variable_2": "input_net_transition"},
    "odd": {"variable_1": "input_net_transition", "variable_2": "related_pin_transition"}}}


def test_grid_read_through_the_template_either_order():
    straight = _table("slew_load", [5.0, 40.0, 320.0], [0.36, 2.0, 23.04])
    swapped = _table("load_slew", [0.36, 2.0, 23.04], [5.0, 40.0, 320.0])
    for t in (straight, swapped):
        arc = _arc({"cell_rise": t, "rise_transition": t})
        assert tp.grid_of(HEADER_T, arc, "rise") == ((5.0, 320.0), (0.36, 23.04))


@pytest.mark.parametrize("order", [0, 1])
def test_grid_is_the_range_both_tables_hold(order):
    """cell_fall spans 5..320 ps / 0.36..23.04 fF, fall_transition 10..160 ps / 0.72..46.08 fF:
    the stage is judged on 10..160 ps and 0.72..23.04 fF, whichever table comes first."""
    a = _table("slew_load", [5.0, 40.0, 320.0], [0.36, 2.0, 23.04])
    b = _table("slew_load", [10.0, 40.0, 160.0], [0.72, 2.0, 46.08])
    tables = {"cell_fall": a, "fall_transition": b} if order == 0 else {"cell_fall": b, "fall_transition": a}
    assert tp.grid_of(HEADER_T, _arc(tables), "fall") == ((10.0, 160.0), (0.72, 23.04))


def test_grid_of_unknown_variable_or_missing_table_fails():
    t = _table("odd", [5.0, 40.0], [5.0, 40.0])
    with pytest.raises(IcmilError, match="related_pin_transition"):
        tp.grid_of(HEADER_T, _arc({"cell_rise": t, "rise_transition": t}), "rise")
    t = _table("slew_load", [5.0, 40.0], [1.0, 2.0])
    with pytest.raises(IcmilError, match="no rise_transition table"):
        tp.grid_of(HEADER_T, _arc({"cell_rise": t}), "rise")


# ---------------------------------------------------------------- design ---------------------

def _stages(p):
    return [(s.inst, s.cell, s.in_pin) for s in p.stages]


def test_design_path_a(design):
    assert design.top == "icmil_paths" and design.holds == {"tie_hi": 1, "tie_lo": 0}
    (a,) = design.paths
    assert _stages(a) == [("ua1", "INVx8_ASAP7_75t_R", "A"), ("ua2", "NAND2xp5_ASAP7_75t_R", "A"),
                          ("ua3", "OR2x2_ASAP7_75t_R", "A"), ("ua4", "INVx8_ASAP7_75t_R", "A")]
    assert a.receivers == []


def test_fanout_paths_and_receivers(fanout):
    n, m = fanout.paths
    assert _stages(n) == [("un1", "BUFx4_ASAP7_75t_SL", "A"), ("un2", "NAND2xp5_ASAP7_75t_R", "A"),
                          ("un3", "INVx8_ASAP7_75t_R", "A"), ("un4", "OR2x2_ASAP7_75t_R", "A")]
    assert _stages(m) == [("um1", "OR2x2_ASAP7_75t_R", "B"), ("um2", "BUFx4_ASAP7_75t_SL", "A"),
                          ("um3", "INVx8_ASAP7_75t_R", "A"), ("um4", "NAND2xp5_ASAP7_75t_R", "B")]
    assert [r[0] for r in n.receivers] == ["fn1a", "fn1b", "fn2a", "fn3a", "fn3b", "fn3c", "fn3d"]
    assert [r[0] for r in m.receivers] == ["fm1a", "fm2a", "fm3a", "fm3b", "fm3c"]


def test_fanout_paths_drive_and_receive_every_built_cell(fanout):
    """Every built cell drives a later stage and receives from an earlier one on these paths
    (that they are in scope is checked by running: tests/test_signoff.py)."""
    drivers = {s.cell for p in fanout.paths for s in p.stages[:-1]}
    receivers = {s.cell for p in fanout.paths for s in p.stages[1:]}
    assert drivers == receivers == set(BUILT)
    assert all(len(p.stages) >= 3 for p in fanout.paths)


def test_trace_finds_the_one_chain_without_names(tmp_path, fanout):
    text = FANOUT.read_text().replace(" un1 un2 un3 un4\n", "\n").replace(" um1 um2 um3 um4\n", "\n")
    p = tmp_path / "unnamed.v"
    p.write_text(text)
    d = rpath.load_design(p)
    assert [_stages(x) for x in d.paths] == [_stages(x) for x in fanout.paths]


def _variant(tmp_path, src, old, new):
    text = src.read_text()
    assert old in text, old
    p = tmp_path / "variant.v"
    p.write_text(text.replace(old, new))
    return p


@pytest.mark.parametrize("old,new,msg", [
    ("// icmil-hold tie_lo 0\n", "", "input(s) tie_lo neither held nor a path input"),
    ("// icmil-path a in_a out_a\n", "// icmil-path a in_a\n", "cannot read '// icmil-path a in_a'"),
    ("// icmil-path a in_a out_a", "// icmil-path a in_a a3", "a3 is not an output"),
    (".B(tie_hi), .Y(a2)", ".B(in_a), .Y(a2)", "path a: 2 chains of instances"),
    ("OR2x2_ASAP7_75t_R    ua3", "ZZZ2x2_ASAP7_75t_R    ua3", "unknown cell 'ZZZ2x2_ASAP7_75t_R'"),
    ("// icmil-path a in_a out_a\n", "// icmil-path a in_a out_a\n// icmil-path a2 in_a out_a\n",
     "input in_a starts two paths"),
    ("wire a1, a2, a3;", "wire a1, a2, a3;\n  assign a1 = a2;", "cannot read statement 'assign"),
    ("wire a1, a2, a3;", "wire a1, a2;", "net a3 of ua3 is not declared"),
    (".Y(out_a));", ".Y(out_a), .B(a1));", "connects pins ['A', 'B', 'Y']"),
])
def test_design_errors(tmp_path, old, new, msg):
    with pytest.raises(IcmilError) as e:
        rpath.load_design(_variant(tmp_path, DESIGN, old, new))
    assert msg in str(e.value)


@pytest.mark.parametrize("old,new,msg", [
    # two chains from in_n to out_n once un2's fan-out INVx8 also feeds un4 (named path: refused)
    ("un4  (.A(n3), .B(tie_lo)", "un4  (.A(n3), .B(fo3)",
     "side input un4/B is on net fo3, not on a held primary input"),
    # a fan-out receiver whose other input is not held
    ("fn2a (.A(n2), .Y(fo3));", "fn2a (.A(n2), .Y(fo3));\n  NAND2xp5_ASAP7_75t_R fx (.A(n2), .B(in_m), .Y(fo12b));",
     "fan-out receiver input fx/B is on net in_m"),
    # a fan-out receiver whose output feeds a cell the run would not hold
    ("fn3d (.A(n3), .Y(fo7));", "fn3d (.A(n3), .Y(fo7));\n  INVx8_ASAP7_75t_R fy (.A(fo7), .Y(fo12c));",
     "net fo7 of fan-out receiver fn3d feeds fy"),
    # the named instances are no chain
    ("// icmil-path nand_a in_n out_n un1 un2 un3 un4", "// icmil-path nand_a in_n out_n un1 un3 un2 un4",
     "the named instances un1 un3 un2 un4 are not a chain"),
    ("// icmil-path nand_a in_n out_n un1 un2 un3 un4", "// icmil-path nand_a in_n out_n un1 un2 uX un4",
     "names instance uX, which the module lacks"),
])
def test_fanout_design_errors(tmp_path, old, new, msg):
    text = FANOUT.read_text().replace("output out_n, out_m,", "output out_n, out_m, fo12b, fo12c,") \
        .replace("(in_n, in_m, tie_hi, tie_lo, out_n, out_m,", "(in_n, in_m, tie_hi, tie_lo, out_n, out_m, fo12b, fo12c,")
    src = tmp_path / "src.v"
    src.write_text(text)
    with pytest.raises(IcmilError) as e:
        rpath.load_design(_variant(tmp_path, src, old, new))
    assert msg in str(e.value)


def test_short_path_refused(tmp_path):
    p = tmp_path / "short.v"
    p.write_text("// icmil-path s i o\nmodule short (i, o);\n  input i;\n  output o;\n  wire n;\n"
                 "  INVx8_ASAP7_75t_R u1 (.A(i), .Y(n));\n  INVx8_ASAP7_75t_R u2 (.A(n), .Y(o));\n"
                 "endmodule\n")
    with pytest.raises(IcmilError, match="path s has 2 stages"):
        rpath.load_design(p)


def test_missing_design_fails(tmp_path):
    with pytest.raises(IcmilError, match="timed-path design not found"):
        rpath.load_design(tmp_path / "none.v")


def test_design_cases_are_the_default(fanout):
    assert tp.default_designs() == sorted(CASES.glob("path_*.v"))
    assert {d.name for d in tp.default_designs()} == {"path_fanout.v", "path_three_cells.v",
                                                      "path_when_arcs.v", "path_maji.v"}


# ---------------------------------------------------------------- header ---------------------

def test_header_of_made_up_library_fits_tt(library):
    assert tp.check_header(library["header"], "TT") == []


def test_header_wrong_corner_threshold_or_unit_refused(library):
    h = library["header"]
    assert any(r.startswith("nom_voltage = 0.7, corner FF has 0.77") for r in tp.check_header(h, "FF"))
    missing = {k: v for k, v in h.items() if k != "input_threshold_pct_fall"}
    assert any("input_threshold_pct_fall" in r for r in tp.check_header(missing, "TT"))
    bad = dict(h, time_unit="1 fortnight")
    assert any("time_unit" in r for r in tp.check_header(bad, "TT"))


# ---------------------------------------------------------------- deck -----------------------

def _deck(d, name, kind, rising=True):
    env = sim.env_for("TT")
    th = Thresholds.from_header(liberty_io.read_file(LIB)["header"])
    p = next(x for x in d.paths if x.name == name)
    return rpath.deck(d, p, kind, env, th, rising, 500.1e-12, "w.txt")


def test_deck_connects_by_name_and_uses_the_specification(fanout):
    from icmil import kit
    deck, vectors = _deck(fanout, "or_b", "extracted")
    c = spec.corner("TT")
    assert f'.include "{kit.model_card("TT")}"' in deck
    assert f".temp {c['temperature_C']:g}" in deck and f"VVDD vdd_r 0 {c['vdd_V']:g}" in deck
    ramp = STA["input_transition_ps"] / 0.8 * 1e-12
    assert f"VIN w_in_m 0 PWL(0 0 1e-11 0 {1e-11 + ramp:.9g} 0.7)" in deck
    # OR2x2 extracted ports are (VSS, VDD, B, A, Y): um1 has A=tie_lo, B=in_m, Y=m1
    assert "Xum1 vss_r vdd_r w_in_m w_tie_lo w_m1 OR2x2_ASAP7_75t_R" in deck
    plain, _ = _deck(fanout, "or_b", "plain")
    assert "Xum1 w_tie_lo w_in_m vdd_r vss_r w_m1 OR2x2_ASAP7_75t_R" in plain
    # the path's stages and fan-out receivers, nothing of the other path; held inputs as sources
    for inst in ("um1", "um2", "um3", "um4", "fm1a", "fm2a", "fm3a", "fm3b", "fm3c"):
        assert f"\nX{inst} " in deck
    assert "Xun1" not in deck and "Xfn1a" not in deck
    assert "VHOLD_tie_hi w_tie_hi 0 0.7" in deck and "VHOLD_tie_lo w_tie_lo 0 0" in deck
    # the [sta] output load on every primary output the run holds
    load = f"{STA['output_load_fF'] * 1e-15:.9g}"
    for out in ("out_m", "fo8", "fo9", "fo10", "fo11", "fo12"):
        assert f"CLOAD_{out} w_{out} 0 {load}" in deck
    assert "CLOAD_fo1 " not in deck
    assert vectors == ["v(w_in_m)", "v(w_m1)", "v(w_m2)", "v(w_m3)", "v(w_out_m)"]
    assert "tran 2e-13 5.001e-10 0 2e-13" in deck
    falling, _ = _deck(fanout, "or_b", "extracted", rising=False)
    assert f"VIN w_in_m 0 PWL(0 0.7 1e-11 0.7 {1e-11 + ramp:.9g} 0)" in falling


def test_deck_reads_no_product_code():
    import ast
    src = (REPO / "icmil" / "reference" / "path.py").read_text()
    names = {n.module or "" for n in ast.walk(ast.parse(src)) if isinstance(n, ast.ImportFrom)} | \
        {a.name for n in ast.walk(ast.parse(src)) if isinstance(n, ast.Import) for a in n.names}
    for bad in ("netlist", "characterise", "verilog", "calc", "gates"):
        assert not any(bad in n for n in names), names
    assert "char_" not in src and "path_tran" not in src


@pytest.mark.parametrize("t,want", [(347.5e-12, 347.5e-12), (347.6e-12, 347.7e-12),
                                    (695e-12, 695.1e-12), (694.95e-12, 695.1e-12)])
def test_stop_time_is_half_way_between_steps(t, want):
    assert rpath.stop_time(t) == pytest.approx(want, abs=1e-18)
    assert (rpath.stop_time(t) / sim.TMAX_S) % 1 == pytest.approx(0.5)


# ---------------------------------------------------------------- measurement ----------------

class P3:
    """A 2-stage stand-in path: in -> s1 -> n1 -> s2 -> out (measure_path needs names only)."""
    inp, out = "in", "out"
    stages = [rpath.Stage("u1", "INV", "A", "Y", "in", "n1"), rpath.Stage("u2", "BUF", "A", "Y", "n1", "out")]


def ramp(t, t50, width, rising, vdd=0.7):
    """A linear edge centred on t50, full swing in `width` (s)."""
    a, b = (0.0, vdd) if rising else (vdd, 0.0)
    return np.interp(t, [0, t50 - width / 2, t50 + width / 2, 1], [a, a, b, b])


def test_measure_path_exact():
    """in rises at 50 ps (40 ps full swing), n1 falls at 70 ps (20 ps), out falls at 100 ps
    (60 ps): delays 20 and 30 ps, slews 10-90 % = 0.8 x width."""
    th = Thresholds.from_header(liberty_io.read_file(LIB)["header"])
    t = np.arange(0, 400e-12, 0.05e-12)
    w = {"in": ramp(t, 50e-12, 40e-12, True), "n1": ramp(t, 70e-12, 20e-12, False),
         "out": ramp(t, 100e-12, 60e-12, False)}
    r = rpath.measure_path(t, w, P3, 0.7, th, "t")
    s1, s2 = r["stages"]
    assert (s1["in_edge"], s1["out_edge"], s2["in_edge"], s2["out_edge"]) == ("rise", "fall", "fall", "fall")
    assert s1["delay_s"] == pytest.approx(20e-12, abs=1e-16)
    assert s2["delay_s"] == pytest.approx(30e-12, abs=1e-16)
    assert s1["in_slew_s"] == pytest.approx(32e-12, abs=1e-16)
    assert s1["out_slew_s"] == s2["in_slew_s"] == pytest.approx(16e-12, abs=1e-16)
    assert s2["out_slew_s"] == pytest.approx(48e-12, abs=1e-16)
    assert r["delay_s"] == pytest.approx(50e-12, abs=1e-16) and r["out_rising"] is False


def test_measure_path_reads_the_header_thresholds():
    """Slew thresholds 30/70 % and slew_derate 0.5, delay thresholds 40 % (input) and 60 %
    (output): the measured values follow the header."""
    h = dict(liberty_io.read_file(LIB)["header"])
    h.update(slew_lower_threshold_pct_rise=30.0, slew_lower_threshold_pct_fall=30.0,
             slew_upper_threshold_pct_rise=70.0, slew_upper_threshold_pct_fall=70.0,
             slew_derate_from_library=0.5, input_threshold_pct_rise=40.0,
             input_threshold_pct_fall=40.0, output_threshold_pct_rise=60.0,
             output_threshold_pct_fall=60.0)
    th = Thresholds.from_header(h)
    t = np.arange(0, 400e-12, 0.05e-12)
    w = {"in": ramp(t, 50e-12, 40e-12, True), "n1": ramp(t, 70e-12, 20e-12, True),
         "out": ramp(t, 100e-12, 60e-12, True)}
    s1, s2 = rpath.measure_path(t, w, P3, 0.7, th, "t")["stages"]
    # stage 1: input at 40 % of a rising 40 ps edge (46 ps), output at 60 % of a 20 ps edge (72 ps)
    assert s1["delay_s"] == pytest.approx(26e-12, abs=1e-16)
    # slews: 40 % of the full swing / derate 0.5
    assert s1["in_slew_s"] == pytest.approx(32e-12, abs=1e-16)
    assert s2["out_slew_s"] == pytest.approx(48e-12, abs=1e-16)


def test_measure_path_glitch_unsettled_and_no_switch_fail():
    th = Thresholds.from_header(liberty_io.read_file(LIB)["header"])
    t = np.arange(0, 400e-12, 0.05e-12)
    base = {"in": ramp(t, 50e-12, 40e-12, True), "n1": ramp(t, 70e-12, 20e-12, False),
            "out": ramp(t, 100e-12, 60e-12, False)}
    glitch = dict(base, out=base["out"] + np.where((t > 200e-12) & (t < 210e-12), 0.6, 0.0))
    with pytest.raises(IcmilError, match="net out: 2 falling crossings"):
        rpath.measure_path(t, glitch, P3, 0.7, th, "t")
    late = dict(base, out=np.where(t > 390e-12, 0.2, base["out"]))
    with pytest.raises(IcmilError, match="net out at the end: 0.2 V is not within 2% of a rail"):
        rpath.measure_path(t, late, P3, 0.7, th, "t")
    flat = dict(base, n1=np.full_like(t, 0.7))
    with pytest.raises(IcmilError, match="net n1 does not switch"):
        rpath.measure_path(t, flat, P3, 0.7, th, "t")


# ---------------------------------------------------------------- OpenSTA report --------------

REPORT = """Startpoint: in_b (input port)
Endpoint: out_b (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 v input external delay
   0.530000   30.000000    0.000000    0.000000 v in_b (in)
              30.000000    0.000000    0.000000 v ub1/B (NAND2xp5_ASAP7_75t_R)
   2.410000   61.782501   35.016602   35.016602 ^ ub1/Y (NAND2xp5_ASAP7_75t_R)
              61.782501    0.000000   35.016602 ^ ub2/A (INVx8_ASAP7_75t_R)
   0.460000   19.023726   11.325809   46.342411 v ub2/Y (INVx8_ASAP7_75t_R)
              19.023726    0.000000   46.342411 v ub3/B (OR2x2_ASAP7_75t_R)
   3.000000   21.722401   26.281845   72.624252 v ub3/Y (OR2x2_ASAP7_75t_R)
              21.722401    0.000000   72.624252 v out_b (out)
                                      72.624252   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)

"""


class PB:
    name, inp, out = "b", "in_b", "out_b"
    stages = [rpath.Stage("ub1", "NAND2xp5_ASAP7_75t_R", "B", "Y", "in_b", "b1"),
              rpath.Stage("ub2", "INVx8_ASAP7_75t_R", "A", "Y", "b1", "b2"),
              rpath.Stage("ub3", "OR2x2_ASAP7_75t_R", "B", "Y", "b2", "out_b")]


def test_parse_report_and_stages():
    rows, unread = tp.parse_report(REPORT.splitlines())
    assert unread == [] and len(rows) == 8
    assert rows[0] == {"pin": "in_b", "edge": "fall", "cap": 0.53, "slew": 30.0, "delay": 0.0, "time": 0.0}
    assert rows[2]["cap"] == 2.41 and rows[1]["cap"] is None
    st = tp.sta_stages(PB, rows, 1e-12, 1e-15, 72.624252)
    assert [(s["in_edge"], s["out_edge"]) for s in st] == [("fall", "rise"), ("rise", "fall"), ("fall", "fall")]
    assert [s["delay_ps"] for s in st] == pytest.approx([35.016602, 11.325809, 26.281845])
    assert [s["in_slew_ps"] for s in st] == pytest.approx([30.0, 61.782501, 19.023726])
    assert [s["out_slew_ps"] for s in st] == pytest.approx([61.782501, 19.023726, 21.722401])
    assert [s["load_fF"] for s in st] == pytest.approx([2.41, 0.46, 3.0])
    # a library in ns and pF: values are converted, the grid values stay in library units
    st = tp.sta_stages(PB, rows, 1e-9, 1e-12, 72.624252e3)
    assert st[0]["delay_ps"] == pytest.approx(35016.602) and st[0]["load_fF"] == pytest.approx(2410.0)
    assert st[0]["load_lib"] == 2.41


def test_parse_report_flags_unread_lines():
    text = REPORT.replace("(Path is unconstrained)", "(Path is unconstrained)\nsomething else: 3")
    rows, unread = tp.parse_report(text.splitlines())
    assert unread == ["something else: 3"]
    text = REPORT.replace("   2.410000   61.782501", "   2.410000   INF")
    rows, unread = tp.parse_report(text.splitlines())
    assert len(unread) == 1 and "INF" in unread[0] and len(rows) == 7


def test_sta_stages_refuse_another_path_or_arrival():
    rows, _ = tp.parse_report(REPORT.splitlines())
    with pytest.raises(IcmilError, match="differs from the path arrival 72.700000 ps"):
        tp.sta_stages(PB, rows, 1e-12, 1e-15, 72.7)
    with pytest.raises(IcmilError, match="report_checks pins"):
        tp.sta_stages(PB, rows[:4] + rows[6:], 1e-12, 1e-15, 72.624252)


def test_parse_sta_output():
    text = ("ICMIL PHASE timing\n"
            "ICMIL ARRIVAL sta a rise 5.0e-11 v out_a u1/Y u1/A in_a\n"
            "ICMIL REPORT a rise\n" + REPORT + "ICMIL REPORT_END\n"
            "ICMIL PATHS sta b fall 0\n"
            "ICMIL PHASE read_sdf\nWarning 7: something odd\nICMIL DONE\n")
    out = tp.parse_sta_output(text)
    assert out["arrivals"][("sta", "a", "rise")] == {"arrival_ps": pytest.approx(50.0), "end_edge": "fall",
                                                     "pins": ["in_a", "u1/A", "u1/Y", "out_a"]}
    assert len(out["reports"][("a", "rise")]) == 8
    assert out["problems"] == [("read_sdf", "Warning 7: something odd")]
    assert out["done"] and out["counts"] == ["ICMIL PATHS sta b fall 0"] and out["not_annotated"] is None
    cut = tp.parse_sta_output("ICMIL PHASE timing\nICMIL REPORT a rise\n" + REPORT)
    assert cut["problems"] == [("timing", "report of ('a', 'rise') has no end")] and not cut["done"]


# ---------------------------------------------------------------- OpenSTA run ----------------

@pytest.fixture(scope="module")
def sta_result(design, tmp_path_factory):
    return tp.run_sta(LIB, design, tmp_path_factory.mktemp("sta"))


def test_sta_arrivals_stage_report_and_sdf_round_trip(sta_result, design):
    assert sta_result["reasons"] == [], sta_result
    arr = sta_result["arrivals"]
    (p,) = design.paths
    for edge in ("rise", "fall"):
        a, b = arr[("sta", p.name, edge)], arr[("sdf", p.name, edge)]
        assert 1.0 < a["arrival_ps"] < 1000.0
        assert abs(a["arrival_ps"] - b["arrival_ps"]) <= tp.SDF_MATCH_PS
        assert a["pins"][0] == p.inp and a["pins"][-1] == p.out
        st = tp.sta_stages(p, sta_result["reports"][(p.name, edge)], 1e-12, 1e-15, a["arrival_ps"])
        assert sum(s["delay_ps"] for s in st) == pytest.approx(a["arrival_ps"], abs=1e-5)
        assert st[0]["in_slew_ps"] == STA["input_transition_ps"]
        assert st[-1]["load_fF"] == pytest.approx(STA["output_load_fF"])
        # stage k's input slew is stage k-1's output slew (no wires)
        assert [s["in_slew_ps"] for s in st[1:]] == [s["out_slew_ps"] for s in st[:-1]]
    # three inversions: a rising input gives a falling output
    assert arr[("sta", "a", "rise")]["end_edge"] == "fall"


def test_sta_warning_fails(tmp_path, design):
    lib = tmp_path / "ns.lib"
    text = LIB.read_text().replace('time_unit : "1ps";', 'time_unit : "1ns";')
    assert text != LIB.read_text()
    lib.write_text(text)
    r = tp.run_sta(lib, design, tmp_path)
    assert any("warning" in x.lower() and "[read_sdc]" in x for x in r["reasons"]), r["reasons"]


def test_sta_garbled_library_fails(tmp_path, design):
    lib = tmp_path / "bad.lib"
    text = LIB.read_text().replace("area : 0.1;", "area : 0.1;; {")
    assert text != LIB.read_text()
    lib.write_text(text)
    r = tp.run_sta(lib, design, tmp_path)
    assert not r["arrivals"] and any("[read_liberty]" in x for x in r["reasons"]), r["reasons"]


def test_sta_missing_sdc_fails(tmp_path, design, monkeypatch):
    monkeypatch.setattr(tp, "SDC", tmp_path / "none.sdc")
    with pytest.raises(IcmilError, match="OpenSTA input missing: .*none.sdc"):
        tp.run_sta(LIB, design, tmp_path)


# ---------------------------------------------------------------- check with fakes -----------

def fake_edges(lib, d):
    """ICMIL EDGE records of every stage of d's paths as OpenSTA gives them: one per Liberty
    timing group between the stage's pins, enabled only for the arc the held state selects."""
    models = tp.cell_models(liberty_io.read_file(lib)["cells"])
    out = {}
    for p in d.paths:
        rows = []
        for s in p.stages:
            want = tp.stage_arc(models, s)[0]
            for a in models[s.cell].arcs_between(s.in_pin, s.out_pin):
                rows.append({"from": f"{s.inst}/{s.in_pin}", "to": f"{s.inst}/{s.out_pin}",
                             "sense": a.timing_sense, "disabled": a is not want,
                             "cond_default": False, "when": a.when or ""})
        for edge in ("rise", "fall"):
            out[(p.name, edge)] = [dict(r) for r in rows]
    return out


def fake_sta(values):
    """run_sta stand-in: values(path, edge) -> (per-stage (in_slew, delay, out_slew, load), error
    added to the path arrival) in ps and fF; edges follow the cells' inversion."""
    def run(lib, d, work_dir, timeout_s=0):
        arr, reports = {}, {}
        for p in d.paths:
            for edge in ("rise", "fall"):
                st, extra = values(p, edge)
                rows = [{"pin": p.inp, "edge": edge, "cap": 1.0, "slew": 30.0, "delay": 0.0, "time": 0.0}]
                e, t = edge, 0.0
                for s, (si, dl, so, ld) in zip(p.stages, st):
                    rows.append({"pin": f"{s.inst}/{s.in_pin}", "edge": e, "cap": None, "slew": si,
                                 "delay": 0.0, "time": t})
                    e = ({"rise": "fall", "fall": "rise"}[e] if INVERTING[s.cell] else e)
                    t += dl
                    rows.append({"pin": f"{s.inst}/{s.out_pin}", "edge": e, "cap": ld, "slew": so,
                                 "delay": dl, "time": t})
                rows.append({"pin": p.out, "edge": e, "cap": None, "slew": so, "delay": 0.0, "time": t})
                pins = [r["pin"] for r in rows]
                for stage in ("sta", "sdf"):
                    arr[(stage, p.name, edge)] = {"arrival_ps": t + extra, "end_edge": e, "pins": pins}
                rep = [dict(r) for r in rows]      # the added error goes to the last stage
                rep[-2]["delay"] += extra
                rep[-2]["time"] += extra
                rep[-1]["time"] += extra
                reports[(p.name, edge)] = rep
        return {"arrivals": arr, "reports": reports, "edges": fake_edges(lib, d), "reasons": [],
                "log": None, "seconds": 0, "sdf": None}
    return run


def fake_spice(delay_ps=20.0, fail=None):
    def run(d, p, kind, corner, header, run_root, rising):
        if fail and p.name == fail:
            raise IcmilError("ngspice failed in x: exit code 1")
        e, rows = ("rise" if rising else "fall"), []
        for k, s in enumerate(p.stages):
            o = {"rise": "fall", "fall": "rise"}[e] if INVERTING[s.cell] else e
            rows.append(dict(stage=k + 1, inst=s.inst, cell=s.cell, arc=f"{s.in_pin}->{s.out_pin}",
                             in_edge=e, out_edge=o, in_slew_s=20e-12, delay_s=delay_ps * 1e-12,
                             out_slew_s=20e-12))
            e = o
        return dict(stages=rows, delay_s=len(p.stages) * delay_ps * 1e-12, out_rising=e == "rise",
                    in_slew_s=30e-12, deck=None)
    return run


def in_grid(p, edge):
    return [(20.0, 20.0, 20.0, 2.0)] * len(p.stages), 0.0


def test_check_single_failing_path_among_passing(tmp_path, monkeypatch, two):
    """Path q's STA arrival is 12 % above SPICE (60 ps): only q's two edges fail, on that figure."""
    def values(p, edge):
        return [(20.0, 20.0, 20.0, 2.0)] * 3, (7.2 if p.name == "q" else 0.0)
    monkeypatch.setattr(tp, "run_sta", fake_sta(values))
    monkeypatch.setattr(rpath, "run_path", fake_spice())
    figure, passed, items, worst, _ = tp.check(LIB, [two], "TT", "extracted", tmp_path)
    assert not passed and figure == pytest.approx(0.12)
    assert [(i["path"], i["input_edge"], i["passed"]) for i in items] == [
        ("p", "rise", True), ("p", "fall", True), ("q", "rise", False), ("q", "fall", False)]
    assert all(i["verdict"] == "STA slower than SPICE by 12.00% (limit 10%)" for i in items[2:])
    assert all(i["in_scope"] is True for i in items)
    st = items[0]["stages"]
    assert [r["in_grid"] for r in st] == [True] * 3 and st[0]["slew_grid"] == [4.0, 250.0]
    assert st[1]["sta_delay_ps"] == 20.0 and st[1]["spice_delay_ps"] == pytest.approx(20.0)


@pytest.mark.parametrize("sign", [-1, +1], ids=["faster", "slower"])
def test_gate_one_path_just_past_the_limit_among_passing(tmp_path, monkeypatch, two, build, sign):
    """Path q's STA arrival is 10.01 % of SPICE (60 ps) away from it, faster or slower; path p is
    9.99 % away on the other side and passes. Through the whole gate: only q's two edges fail, on
    that figure; the summary starts with the verdict figure 1.001 = |STA - SPICE| / (10 % of
    SPICE) and its item, then the worst relative and worst absolute errors."""
    spice = 60.0

    def values(p, edge):
        f = sign * 1.001 if p.name == "q" else -sign * 0.999
        return [(20.0, 20.0, 20.0, 2.0)] * 3, f * REL * spice
    monkeypatch.setattr(tp, "run_sta", fake_sta(values))
    monkeypatch.setattr(rpath, "run_path", fake_spice())
    rc = tp.main(["--liberty", str(LIB), "--netlist", "extracted", "--corner", "TT",
                  "--design", str(two)])
    doc = json.loads((build / "gates" / "timed_path_TT_extracted.json").read_text())
    assert rc == 1 and doc["passed"] is False
    assert [(i["path"], i["input_edge"], i["passed"]) for i in doc["items"]] == [
        ("p", "rise", True), ("p", "fall", True), ("q", "rise", False), ("q", "fall", False)]
    word = "faster" if sign < 0 else "slower"
    for i in doc["items"][2:]:
        assert i["verdict"] == f"STA {word} than SPICE by 10.01% (limit 10%)"
        assert i["value"] == pytest.approx(sign * 1.001 * REL)
    for i in doc["items"][:2]:
        assert i["verdict"] == "pass" and i["value"] == pytest.approx(-sign * 0.999 * REL)
    assert doc["figure"] == pytest.approx(1.001 * REL)
    assert doc["worst_ratio_to_limit"] == pytest.approx(1.001)
    assert doc["worst_ratio_item"] == "two.v path q input rise"
    assert doc["summary"].startswith(
        "largest error/bound 1.001 (two.v path q input rise; bound 10% of SPICE); worst "
        "relative: in-scope |STA - SPICE| / SPICE = 10.01% (two.v path q input rise: STA "
        f"{spice + sign * 1.001 * REL * spice:.2f} ps, SPICE 60.00 ps); worst absolute: "
        f"{1.001 * REL * spice:.2f} ps (two.v path q input rise); ")


# The message each fake tool (tests/fake_tools.py) leaves in every path edge's verdict, with the
# time-out set to 1 s through the module's STA_TIMEOUT_S (OpenSTA) or the reference's
# RUN_TIMEOUT_S (ngspice).
FAKE_STA_MESSAGES = {
    "hang": "OpenSTA did not finish within 1 s (stopped); the script did not reach its end",
    "crash": "OpenSTA was killed by signal 11 (SIGSEGV): it crashed; the script did not reach its end",
    "silent": "; the script did not reach its end; OpenSTA gave no arrival",
}
FAKE_NGSPICE_MESSAGES = {"hang": r"ngspice run: ngspice timed out after 1 s in \S+/two_[pq]_(rise|fall)$",
                         "crash": r"ngspice run: ngspice failed in \S+/two_[pq]_(rise|fall): exit code -11$",
                         "silent": r"ngspice run: ngspice wrote no wave.txt in \S+/two_[pq]_(rise|fall)$"}


@pytest.mark.parametrize("mode", fake_tools.MODES)
def test_fake_sta_fails_every_path_with_its_message(tmp_path, monkeypatch, two, build, mode):
    monkeypatch.setattr(tp, "STA_TIMEOUT_S", fake_tools.SHORT_TIMEOUT_S)
    monkeypatch.setattr(rpath, "run_path", fake_spice())
    fake_tools.put_first_on_path(monkeypatch, fake_tools.fake_tool(tmp_path, "sta", mode))
    rc = tp.main(["--liberty", str(LIB), "--netlist", "extracted", "--corner", "TT",
                  "--design", str(two)])
    doc = json.loads((build / "gates" / "timed_path_TT_extracted.json").read_text())
    assert rc == 1 and doc["passed"] is False and doc["figure"] is None and len(doc["items"]) == 4
    for i in doc["items"]:
        assert not i["passed"] and i["verdict"].startswith(
            "no usable pair of delays (STA None, SPICE 60.0); ")
        assert FAKE_STA_MESSAGES[mode] in i["verdict"], i["verdict"]
    assert doc["summary"].startswith("largest error/bound n/a (no item judged against a bound);")


@pytest.mark.parametrize("mode", fake_tools.MODES)
def test_fake_ngspice_of_the_reference_fails_every_path_with_its_message(tmp_path, monkeypatch, two,
                                                                        build, mode):
    fake_tools.short_reference_timeout(monkeypatch)
    monkeypatch.setattr(tp, "run_sta", fake_sta(in_grid))
    fake_tools.put_first_on_path(monkeypatch, fake_tools.fake_tool(tmp_path, "ngspice", mode))
    rc = tp.main(["--liberty", str(LIB), "--netlist", "extracted", "--corner", "TT",
                  "--design", str(two)])
    doc = json.loads((build / "gates" / "timed_path_TT_extracted.json").read_text())
    assert rc == 1 and doc["passed"] is False and doc["figure"] is None and len(doc["items"]) == 4
    for i in doc["items"]:
        assert not i["passed"] and i["verdict"].startswith("no usable pair of delays (STA 60.0, SPICE None); ")
        assert re.search(FAKE_NGSPICE_MESSAGES[mode], i["verdict"]), i["verdict"]


@pytest.mark.parametrize("where,value,why", [
    ("load", 0.49, "load 0.49 outside 0.5..25"),        # just below index_2
    ("load", 25.01, "load 25.01 outside 0.5..25"),       # just above
    ("slew", 3.99, "input slew 3.99 outside 4..250"),
    ("slew", 250.5, "input slew 250.5 outside 4..250"),
])
def test_check_out_of_grid_path_listed_not_gating(tmp_path, monkeypatch, two, build, where, value, why):
    """Path p has one stage just outside its grid and a 20 % error: listed with that error and
    that stage, not failing; path q (in its grid, 2 %) passes and is the figure."""
    def values(p, edge):
        st = [(20.0, 20.0, 20.0, 2.0)] * 3
        extra = 1.2
        if p.name == "p":
            st[1] = (value, 20.0, 20.0, 2.0) if where == "slew" else (20.0, 20.0, 20.0, value)
            extra = 12.0
        return st, extra
    monkeypatch.setattr(tp, "run_sta", fake_sta(values))
    monkeypatch.setattr(rpath, "run_path", fake_spice())
    figure, passed, items, worst, _ = tp.check(LIB, [two], "TT", "extracted", tmp_path)
    assert passed and figure == pytest.approx(0.02) and worst["path"] == "q"
    p_items = [i for i in items if i["path"] == "p"]
    assert all(i["in_scope"] is False and i["passed"] and i["value"] == pytest.approx(0.2) for i in p_items)
    for i in p_items:
        (o,) = i["outside"]
        assert o.startswith("stage 2 up2 (NAND2xp5_ASAP7_75t_R A->Y") and why in o
        assert [r["in_grid"] for r in i["stages"]] == [True, False, True]
    listed = tp.listed_rows(items, "TT", "extracted")
    assert [r["name"] for r in listed] == ["timed_path TT extracted two.v path p input rise",
                                           "timed_path TT extracted two.v path p input fall"]
    assert all(r["why"].startswith("error +20.00% (STA 72.00 ps, SPICE 60.00 ps)") and why in r["why"]
               for r in listed)


def test_check_grid_edges_are_inside(tmp_path, monkeypatch, two):
    def values(p, edge):
        return [(4.0, 20.0, 20.0, 0.5), (250.0, 20.0, 20.0, 25.0), (20.0, 20.0, 20.0, 2.0)], 0.0
    monkeypatch.setattr(tp, "run_sta", fake_sta(values))
    monkeypatch.setattr(rpath, "run_path", fake_spice())
    _, passed, items, _, _ = tp.check(LIB, [two], "TT", "extracted", tmp_path)
    assert passed and all(i["in_scope"] is True for i in items)


def test_check_one_failing_spice_run_is_that_path_failing(tmp_path, monkeypatch, two):
    monkeypatch.setattr(tp, "run_sta", fake_sta(in_grid))
    monkeypatch.setattr(rpath, "run_path", fake_spice(fail="q"))
    figure, passed, items, worst, _ = tp.check(LIB, [two], "TT", "extracted", tmp_path)
    assert not passed and figure == 0.0
    bad = [(i["path"], i["input_edge"]) for i in items if not i["passed"]]
    assert bad == [("q", "rise"), ("q", "fall")]
    for i in items[2:]:
        assert "ngspice run: ngspice failed in x: exit code 1" in i["verdict"]
        assert i["verdict"].startswith("no usable pair of delays")


def test_check_stage_edge_disagreement_fails(tmp_path, monkeypatch, two):
    real = fake_spice()

    def swapped(d, p, *a):
        r = real(d, p, *a)
        r["stages"][1]["out_edge"] = {"rise": "fall", "fall": "rise"}[r["stages"][1]["out_edge"]]
        return r
    monkeypatch.setattr(tp, "run_sta", fake_sta(in_grid))
    monkeypatch.setattr(rpath, "run_path", swapped)
    _, passed, items, _, _ = tp.check(LIB, [two], "TT", "extracted", tmp_path)
    assert not passed
    assert all("stage 2 " in i["verdict"] and "edges STA" in i["verdict"] for i in items)


def test_output_edge_disagreement_with_real_sta(tmp_path, monkeypatch, design):
    """Real OpenSTA on path a (three inversions), a SPICE stand-in whose output follows the
    input: both edges fail on the output edge."""
    def same_edge(d, p, kind, corner, header, run_root, rising):
        r = fake_spice()(d, p, kind, corner, header, run_root, rising)
        r["out_rising"] = rising
        return r
    monkeypatch.setattr(rpath, "run_path", same_edge)
    _, passed, items, _, _ = tp.check(LIB, [DESIGN], "TT", "extracted", tmp_path)
    assert not passed
    assert all("output edge: OpenSTA" in i["verdict"] for i in items)


def test_check_missing_arc_in_library_fails(tmp_path, monkeypatch, two):
    """NAND2's B->Y timing group removed: path q (through uq2/B) fails on both edges naming the
    missing arc; path p passes."""
    text = LIB.read_text()
    lib = tmp_path / "no_b.lib"
    start = text.index('related_pin : "B"', text.index("cell (NAND2xp5_ASAP7_75t_R)"))
    tstart = text.rindex("timing", 0, start)
    depth, k = 0, text.index("{", tstart)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
        k += 1
    lib.write_text(text[:tstart] + text[k + 1:])
    monkeypatch.setattr(tp, "run_sta", fake_sta(in_grid))
    monkeypatch.setattr(rpath, "run_path", fake_spice())
    _, passed, items, _, _ = tp.check(lib, [two], "TT", "extracted", tmp_path)
    assert not passed
    assert [(i["path"], i["passed"]) for i in items] == [("p", True), ("p", True), ("q", False),
                                                         ("q", False)]
    for i in items[2:]:
        assert ("stage 2 uq2: NAND2xp5_ASAP7_75t_R has 0 timing groups B->Y without `when` (one "
                "expected: B switches Y in one side state)") in i["verdict"]
        assert i["stages"][1]["arc"] == "B->Y (no arc)" and i["in_scope"] is None


def test_check_cell_not_in_library_fails(tmp_path, two):
    d = tmp_path / "and.v"
    d.write_text(two.read_text().replace("NAND2xp5_ASAP7_75t_R uq2", "AND2x2_ASAP7_75t_R uq2"))
    with pytest.raises(IcmilError, match="cell AND2x2_ASAP7_75t_R of uq2 is not in the Liberty"):
        tp.check(LIB, [d], "TT", "extracted", tmp_path)


# ---------------------------------------------------------------- whole gate ------------------

@pytest.fixture(scope="module")
def whole_run(tmp_path_factory):
    b = tmp_path_factory.mktemp("whole")
    r = subprocess.run([sys.executable, "-m", "icmil.gates.timed_path", "--liberty", str(LIB),
                        "--netlist", "extracted", "--corner", "TT", "--design", str(DESIGN)],
                       cwd=REPO, capture_output=True, text=True, env={**os.environ, "ICMIL_BUILD": str(b)})
    return r, b


def test_whole_gate_on_made_up_library(whole_run):
    """The made-up library's numbers are invented and path a has stages outside its grid: the
    gate fails for want of a path in scope, after timing path a on both edges, writing its
    per-stage table and listing it with its error."""
    r, b = whole_run
    doc = json.loads((b / "gates" / "timed_path_TT_extracted.json").read_text())
    assert {"gate", "figure", "limit", "passed", "items", "listed"} <= set(doc)
    assert doc["limit"] == REL and len(doc["items"]) == 2
    assert doc["passed"] is False and doc["figure"] is None and r.returncode == 1
    assert "n/a (no path edge in scope)" in doc["summary"] and "0/1 paths in scope" in doc["summary"]
    assert doc["summary"].endswith("failing: no path edge in scope, nothing judged")
    for it in doc["items"]:
        assert it["sta_ps"] > 0 and it["spice_ps"] > 0 and it["in_scope"] is False and it["passed"]
        assert it["value"] == pytest.approx((it["sta_ps"] - it["spice_ps"]) / it["spice_ps"])
        assert len(it["stages"]) == 4 and it["outside"]
        for s in it["stages"]:
            for k in ("sta_delay_ps", "sta_out_slew_ps", "spice_delay_ps", "spice_out_slew_ps", "load_fF"):
                assert s[k] > 0, (k, s)
        assert sum(s["sta_delay_ps"] for s in it["stages"]) == pytest.approx(it["sta_ps"], abs=1e-4)
        assert sum(s["spice_delay_ps"] for s in it["stages"]) == pytest.approx(it["spice_ps"], abs=1e-6)
    assert [x["name"] for x in doc["listed"]] == [
        "timed_path TT extracted path_three_cells.v path a input rise",
        "timed_path TT extracted path_three_cells.v path a input fall"]
    assert len(r.stdout.strip().splitlines()) == 1
    text = (b / "reports" / "timed_path_TT_extracted.txt").read_text()
    assert "path_three_cells.v path a input rise: OUTSIDE its grid (listed)" in text
    assert text.count("  outside: stage 2 ua2 (NAND2xp5_ASAP7_75t_R A->Y, output ") == 2
    assert len(re.findall(r"^ {6}2 ua2 {6}NAND2xp5_ASAP7_75t_R {3}A->Y +B=1 +(rise|fall) ", text,
                          re.M)) == 2
    # OpenSTA's arc per stage: ua1, ua2 and ua4 negative_unate, ua3 (OR2) positive_unate
    assert text.count(" A->Y (negative_unate)\n") == 6 and text.count(" A->Y (positive_unate)\n") == 2
    assert "OpenSTA arc" in text
    init = (b / "gates" / "timed_path_TT_extracted" / "spice" / "icmil_paths_a_rise" / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "set ngbehavior=hsa" in init and "osdi " in init


def test_missing_ngspice_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "/usr/local/bin/none")
    with pytest.raises(IcmilError, match="sta not found on PATH"):
        tp.check(LIB, [DESIGN], "TT", "extracted", tmp_path)


def test_missing_ngspice_only(tmp_path, monkeypatch):
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (bin_ / "sta").symlink_to(shutil.which("sta"))
    monkeypatch.setenv("PATH", str(bin_))
    with pytest.raises(IcmilError, match="ngspice not found on PATH"):
        tp.check(LIB, [DESIGN], "TT", "extracted", tmp_path)


def test_cli_garbled_library_fails(build, tmp_path):
    lib = tmp_path / "bad.lib"
    lib.write_text(LIB.read_text()[:5000])
    r = subprocess.run([sys.executable, "-m", "icmil.gates.timed_path", "--liberty", str(lib),
                        "--netlist", "plain", "--corner", "TT"], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 1 and "FAIL" in r.stdout
    doc = json.loads((build / "gates" / "timed_path_TT_plain.json").read_text())
    assert doc["passed"] is False and doc["limit"] == REL
    assert doc["summary"].startswith("cannot run: Liberty does not parse")


def test_cli_missing_design_fails(build, tmp_path):
    r = subprocess.run([sys.executable, "-m", "icmil.gates.timed_path", "--liberty", str(LIB),
                        "--netlist", "plain", "--corner", "TT", "--design", str(tmp_path / "none.v")],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 1
    doc = json.loads((build / "gates" / "timed_path_TT_plain.json").read_text())
    assert doc["passed"] is False and "timed-path design not found" in doc["summary"]


# ---------------------------------------------------------------- `when` arcs ----------------
# A made-up library of the first list's cells with `when` arcs in the product's form (one `when`
# arc per side state in which a pin switches an output, a default arc without `when`, a single
# unconditional arc for a pin with one such state; `when` over the side inputs in the cell's
# input order with & and !, sdf_cond in Verilog form). Its header is made_up_three_cells.lib's;
# every number is invented (delay = d0 + a*slew + r*load, d0 different per state), nothing is
# taken from a shipped library or a simulation.

from icmil.reference import logic as rlogic      # noqa: E402

WHEN_CELLS = {
    "NAND2xp5_ASAP7_75t_R": (("A", "B"), {"Y": "!(A & B)"}),
    "AOI22xp5_ASAP7_75t_SL": (("A1", "A2", "B1", "B2"), {"Y": "!((A1 & A2) | (B1 & B2))"}),
    "XOR2xp5_ASAP7_75t_R": (("A", "B"), {"Y": "A ^ B"}),
    "FAx1_ASAP7_75t_R": (("A", "B", "CI"), {"CON": "!((A & B) | (A & CI) | (B & CI))",
                                            "SN": "!(A ^ B ^ CI)"}),
    "MAJIxp5_ASAP7_75t_L": (("A", "B", "C"), {"Y": "!((A & B) | (A & C) | (B & C))"}),
    "NOR3xp33_ASAP7_75t_L": (("A", "B", "C"), {"Y": "!(A | B | C)"}),
}
FF_SS_CELLS = ("NAND2xp5_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_R",
               "FAx1_ASAP7_75t_R")
WHEN_DESIGN = CASES / "path_when_arcs.v"
MAJI_DESIGN = CASES / "path_maji.v"
MADE_UP_HEADER = LIB.read_text()[:LIB.read_text().index("  cell (")]
_I1 = (4, 12, 30, 60, 120, 250)
_I2 = (0.5, 1.5, 3, 6, 12, 25)


def _when_values(d0, a, r):
    return ", \\\n".join('"' + ", ".join(f"{d0 + a * x + r * y:.4f}" for y in _I2) + '"' for x in _I1)


def _when_table(kind, d0, a, r):
    return (f"        {kind} (icmil_demo_6x6) {{\n"
            f"          index_1 (\"{', '.join(map(str, _I1))}\");\n"
            f"          index_2 (\"{', '.join(map(str, _I2))}\");\n"
            f"          values ( \\\n{_when_values(d0, a, r)} \\\n          );\n        }}\n")


def _states(inputs, func, pin):
    """[(state dict, positive)] in which pin switches func (the reference's own parser)."""
    e = rlogic.parse_function(func)
    side = [q for q in inputs if q != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        st = dict(zip(side, bits))
        lo, hi = e.evaluate({**st, pin: 0}), e.evaluate({**st, pin: 1})
        if lo != hi:
            out.append((st, hi == 1))
    return out


def when_lib_text(cells=FF_SS_CELLS, plant=None, drop=None, flip=None, list_comment=None):
    """Liberty text of the made-up `when` library. plant {(cell, pin, out, when or None): factor}
    multiplies that arc's cell_rise and cell_fall; drop {(cell, pin, out, when or None)} leaves
    those timing groups out; flip {...} writes the other unate sense; list_comment: the cells
    named in the Makefile's header comment of a library of another cell list."""
    plant, drop, flip = plant or {}, drop or set(), flip or set()
    parts = [MADE_UP_HEADER]
    if list_comment is not None:
        parts.insert(0, "/* Icmil: cells of this library (CELLS, not the default list of the "
                        f"Makefile): {' '.join(sorted(list_comment))} */\n")
    for ci, cell in enumerate(cells):
        inputs, funcs = WHEN_CELLS[cell]
        body = [f"  cell ({cell}) {{\n    area : 0.1;\n"
                "    pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }\n"
                "    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }\n"]
        for q in inputs:
            body.append(f"    pin ({q}) {{\n      direction : input;\n      capacitance : 0.9;\n"
                        f"      rise_capacitance : 0.9;\n      fall_capacitance : 0.85;\n    }}\n")
        for out, func in funcs.items():
            body.append(f"    pin ({out}) {{\n      direction : output;\n      function : \"{func}\";\n"
                        f"      max_capacitance : 25;\n")
            for pi, pin in enumerate(inputs):
                states = _states(inputs, func, pin)
                groups = []
                for si, (st, pos) in enumerate(states):
                    when = None if len(states) == 1 else \
                        " & ".join(q if b else f"!{q}" for q, b in st.items())
                    groups.append((when, "positive_unate" if pos else "negative_unate",
                                   3.0 + ci + 0.5 * pi + 2.0 * si))
                if len(states) > 1:
                    senses = {g[1] for g in groups}
                    groups.append((None, senses.pop() if len(senses) == 1 else "non_unate",
                                   max(g[2] for g in groups)))
                for when, sense, d0 in groups:
                    key = (cell, pin, out, when)
                    if key in drop:
                        continue
                    if key in flip:
                        sense = {"positive_unate": "negative_unate",
                                 "negative_unate": "positive_unate"}.get(sense, sense)
                    k = plant.get(key, 1.0)
                    body.append(f"      timing () {{\n        related_pin : \"{pin}\";\n")
                    if when is not None:
                        body.append(f"        when : \"{when}\";\n        sdf_cond : "
                                    f"\"{when.replace('!', '~')}\";\n")
                    body.append(f"        timing_sense : {sense};\n        timing_type : combinational;\n")
                    body.append(_when_table("cell_rise", k * d0, k * 0.30, k * 2.0))
                    body.append(_when_table("cell_fall", k * (d0 - 0.5), k * 0.25, k * 1.6))
                    body.append(_when_table("rise_transition", 2.0, 0.20, 3.0))
                    body.append(_when_table("fall_transition", 1.5, 0.18, 2.4))
                    body.append("      }\n")
            body.append("    }\n")
        body.append("  }\n")
        parts.append("".join(body))
    return "".join(parts) + "}\n"


@pytest.fixture
def when_lib(tmp_path):
    """make(**kw) -> the path of a new file holding when_lib_text(**kw)."""
    count = itertools.count()

    def make(**kw):
        p = tmp_path / f"when_{next(count)}.lib"
        p.write_text(when_lib_text(**kw))
        return p
    return make


@pytest.fixture(scope="module")
def when_design():
    return rpath.load_design(WHEN_DESIGN)


def _models(path):
    return tp.cell_models(liberty_io.read_file(path)["cells"])


def test_when_lib_is_read_by_opensta_without_warning(tmp_path):
    lib = tmp_path / "w.lib"
    lib.write_text(when_lib_text(cells=tuple(WHEN_CELLS)))
    script = tmp_path / "r.tcl"
    script.write_text(f"read_liberty {lib}\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                       text=True, timeout=120)
    assert r.returncode == 0 and r.stdout.strip() == "" and r.stderr.strip() == "", r.stdout + r.stderr


def test_when_design_stages_side_states_and_side_outputs(when_design):
    con, sn = when_design.paths
    assert [(s.inst, s.cell, s.in_pin, s.out_pin) for s in con.stages] == [
        ("uc1", "XOR2xp5_ASAP7_75t_R", "A", "Y"), ("uc2", "AOI22xp5_ASAP7_75t_SL", "A1", "Y"),
        ("uc3", "FAx1_ASAP7_75t_R", "A", "CON"), ("uc4", "NAND2xp5_ASAP7_75t_R", "A", "Y")]
    assert [s.side for s in con.stages] == [{"B": 0}, {"A2": 1, "B1": 0, "B2": 1},
                                            {"B": 1, "CI": 0}, {"B": 1}]
    assert [s.side_outputs for s in con.stages] == [{}, {}, {"SN": "c3s"}, {}]
    assert [(s.inst, s.out_pin) for s in sn.stages] == [("us1", "Y"), ("us2", "SN"), ("us3", "Y"),
                                                        ("us4", "Y")]
    assert sn.stages[1].side_outputs == {"CON": "s2c"} and sn.stages[1].side == {"B": 0, "CI": 1}
    # the receivers of the side outputs are simulated as the design connects them
    assert [r[0] for r in con.receivers if r[2] == "c3s"] == ["fc3c", "fc3d", "fc3e", "fc3g"]
    assert [r[0] for r in sn.receivers if r[2] == "s2c"] == ["fs2c", "fs2d", "fs2e", "fs2g"]
    assert when_design.holds == {}        # side inputs tied to 1'b0 / 1'b1
    assert rpath.side_nets(con) == ["c3s"] and rpath.side_nets(sn) == ["s2c"]


def test_fax1_output_is_chosen_by_the_path(tmp_path):
    """Without instance names the trace follows FAx1's output that leads to the path output."""
    text = WHEN_DESIGN.read_text().replace(" uc1 uc2 uc3 uc4\n", "\n").replace(" us1 us2 us3 us4\n", "\n")
    p = tmp_path / "unnamed.v"
    p.write_text(text)
    d = rpath.load_design(p)
    assert [s.out_pin for s in d.paths[0].stages] == ["Y", "Y", "CON", "Y"]
    assert [s.out_pin for s in d.paths[1].stages] == ["Y", "SN", "Y", "Y"]


@pytest.mark.parametrize("old,new,msg", [
    # the side output feeds a later stage: reconvergence
    ("uc4  (.A(c3), .B(1'b1)", "uc4  (.A(c3), .B(c3s)",
     "path con: 2 chains through the named instances uc1 uc2 uc3 uc4 lead from in_c to out_c on "
     "other pins (reconvergence is not timed here)"),
    ("fc3a (.A(c3), .B(1'b1)", "fc3a (.A(c3), .B(c3s)",
     "path con: fan-out receiver fc3a has 2 inputs on path or side-output nets (one expected)"),
    # a receiver of the side output whose other input is not held
    ("fc3c (.A(c3s), .B(1'b1)", "fc3c (.A(c3s), .B(in_s)",
     "fan-out receiver input fc3c/B is on net in_s, not on a held primary input or a constant"),
    # a side input neither held nor tied
    ("uc2  (.A1(c1), .A2(1'b1)", "uc2  (.A1(c1), .A2(s1)",
     "side input uc2/A2 is on net s1, not on a held primary input or a constant"),
    # a side output that is the path net of the same path
    (".CON(c3), .SN(c3s));", ".CON(c3), .SN(c3));", "net c3 is driven by uc3/CON and uc3/SN"),
    # an output on a primary input or a constant
    (".CON(s2c), .SN(s2));", ".CON(in_c), .SN(s2));", "output us2/CON drives primary input in_c"),
    (".CON(s2c), .SN(s2));", ".CON(1'b0), .SN(s2));", "output us2/CON is tied to 1'b0"),
    # a constant the reader does not take
    (".B(1'b0), .Y(c1)", ".B(1'bx), .Y(c1)", "cannot read connection \".B(1'bx)\" of uc1"),
    (".B(1'b0), .Y(c1)", ".B(2'b00), .Y(c1)", "cannot read connection \".B(2'b00)\" of uc1"),
])
def test_when_design_errors(tmp_path, old, new, msg):
    with pytest.raises(IcmilError) as e:
        rpath.load_design(_variant(tmp_path, WHEN_DESIGN, old, new))
    assert msg in str(e.value)


@pytest.mark.parametrize("kind,ports", [
    # FAx1 uc3: A=c2, B=1'b1 (on the supply node), CI=1'b0 (on ground), CON=c3, SN=c3s
    ("extracted", "Xuc3 vss_r vdd_r w_c2 vdd_r vss_r w_c3 w_c3s FAx1_ASAP7_75t_R"),
    ("plain", "Xuc3 w_c2 vdd_r vss_r w_c3 w_c3s vdd_r vss_r FAx1_ASAP7_75t_R"),
])
def test_deck_holds_both_fax1_outputs_and_their_loads(when_design, kind, ports):
    deck, vectors = _deck(when_design, "con", kind)
    assert ports in deck
    for inst in ("fc3c", "fc3d", "fc3e", "fc3g", "fc3a", "fc3b", "fc3f", "fc1"):
        assert f"\nX{inst} " in deck
    assert "Xus2 " not in deck and "Xfs2c " not in deck
    # the [sta] output load on the path output; the receivers' outputs go nowhere
    load = f"{STA['output_load_fF'] * 1e-15:.9g}"
    assert [l for l in deck.splitlines() if l.startswith("CLOAD_")] == [f"CLOAD_out_c w_out_c 0 {load}"]
    assert "VHOLD_" not in deck and "1'b" not in deck
    # path nets, then the side-output net (for the settling check)
    assert vectors == ["v(w_in_c)", "v(w_c1)", "v(w_c2)", "v(w_c3)", "v(w_out_c)", "v(w_c3s)"]
    assert f".options reltol=1e-4 rshunt={sim.RSHUNT_OHM:g} abstol=1e-10 vntol=1e-5 noopiter" in deck


# --- the arc the held state selects

@pytest.mark.parametrize("inst,label,sense,states", [
    ("uc1", "A->Y when !B", "positive_unate", 2),
    ("uc2", "A1->Y when A2 & !B1 & B2", "negative_unate", 3),
    ("uc3", "A->CON when B & !CI", "negative_unate", 2),
    ("uc4", "A->Y", "negative_unate", 1),
    ("us1", "A->Y when B", "negative_unate", 2),
    ("us2", "A->SN when !B & CI", "positive_unate", 4),
    ("us3", "B1->Y when !A1 & !A2 & B2", "negative_unate", 3),
    ("us4", "B->Y", "negative_unate", 1),
])
def test_stage_arc_is_the_when_arc_of_the_held_state(when_lib, when_design, inst, label, sense, states):
    models = _models(when_lib())
    stage = next(s for p in when_design.paths for s in p.stages if s.inst == inst)
    arc, reasons, facts = tp.stage_arc(models, stage)
    assert reasons == [] and tp.arc_label(arc) == label and arc.timing_sense == sense
    assert facts["states"] == states and facts["sense"] == sense


def test_stage_arc_faults_are_named(when_lib, when_design):
    uc2 = when_design.paths[0].stages[1]
    key = ("AOI22xp5_ASAP7_75t_SL", "A1", "Y", "A2 & !B1 & B2")
    arc, reasons, _ = tp.stage_arc(_models(when_lib(drop={key})), uc2)
    assert arc is None and reasons == [
        "AOI22xp5_ASAP7_75t_SL has 0 `when` arcs A1->Y true in the held side state A2=1,B1=0,B2=1 "
        "(one expected: A1 switches Y in 3 side states, one `when` arc each)"]
    arc, reasons, _ = tp.stage_arc(_models(when_lib(flip={key})), uc2)
    assert reasons == ["AOI22xp5_ASAP7_75t_SL arc A1->Y when A2 & !B1 & B2: timing_sense "
                       "positive_unate, the function gives negative_unate in the held side state "
                       "A2=1,B1=0,B2=1"]
    uc4 = when_design.paths[0].stages[3]
    arc, reasons, _ = tp.stage_arc(_models(when_lib(drop={("NAND2xp5_ASAP7_75t_R", "A", "Y", None)})), uc4)
    assert arc is None and reasons == ["NAND2xp5_ASAP7_75t_R has 0 timing groups A->Y without "
                                       "`when` (one expected: A switches Y in one side state)"]


def test_stage_arc_refuses_a_state_that_does_not_switch(when_lib, when_design):
    s = dataclasses.replace(when_design.paths[0].stages[1], side={"A2": 1, "B1": 1, "B2": 1})
    with pytest.raises(IcmilError, match=r"held side state A2=1,B1=1,B2=1 A1 does not switch Y"):
        tp.stage_arc(_models(when_lib()), s)
    s = dataclasses.replace(when_design.paths[0].stages[1], side={"A2": 1, "B1": 0})
    with pytest.raises(IcmilError, match=r"side inputs \['A2', 'B1'\]; the Liberty cell has inputs"):
        tp.stage_arc(_models(when_lib()), s)


@pytest.mark.parametrize("a,b,same", [
    ("(A2*!B1)*B2", "A2 & !B1 & B2", True),       # OpenSTA's text against the Liberty's
    ("A2 & !B1 & B2", "(A2*!B1)*B2", True),
    ("(A2*B1)*!B2", "A2 & !B1 & B2", False),
    ("!B*CI", "CI & !B", True),
    (None, None, True), (None, "B", False), ("B", None, False),
])
def test_same_logic(a, b, same):
    assert tp.same_logic(a, b, ("A1", "A2", "B1", "B2", "B", "CI")) is same


# --- OpenSTA selects the arc by the case analysis

@pytest.fixture(scope="module")
def when_sta(tmp_path_factory):
    d = tmp_path_factory.mktemp("when_sta")
    lib = d / "w.lib"
    lib.write_text(when_lib_text())
    design = rpath.load_design(WHEN_DESIGN)
    return lib, design, tp.run_sta(lib, design, d)


def test_opensta_enables_only_the_when_arc_of_the_held_state(when_sta):
    """OpenSTA 3.1.0 with set_case_analysis on the side inputs: per stage exactly one timing
    group enabled, the `when` group true in the held state (the default group disabled), and the
    SDF round trip without warning."""
    lib, design, res = when_sta
    assert res["reasons"] == [], res["reasons"]
    models = _models(lib)
    for p in design.paths:
        for edge in ("rise", "fall"):
            edges = res["edges"][(p.name, edge)]
            for s in p.stages:
                arc, _, _ = tp.stage_arc(models, s)
                reasons, used = tp.sta_arc_reasons(models[s.cell], s, arc, edges)
                assert reasons == [], (s.inst, reasons)
                mine = [x for x in edges if x["from"] == f"{s.inst}/{s.in_pin}"]
                assert len(mine) == len(models[s.cell].arcs_between(s.in_pin, s.out_pin))
                on = [x for x in mine if not x["disabled"]]
                assert len(on) == 1 and tp.same_logic(on[0]["when"] or None, arc.when, models[s.cell].inputs)
    uc2 = [x for x in res["edges"][("con", "rise")] if x["from"] == "uc2/A1"]
    assert sorted((x["when"], x["disabled"]) for x in uc2) == [
        ("", True), ("(A2*!B1)*!B2", True), ("(A2*!B1)*B2", False), ("(A2*B1)*!B2", True)]


def test_sta_arc_reasons_name_the_arc_opensta_used(when_lib, when_design):
    models = _models(when_lib())
    uc2 = when_design.paths[0].stages[1]
    arc = tp.stage_arc(models, uc2)[0]
    rows = [{"from": "uc2/A1", "to": "uc2/Y", "sense": "negative_unate", "disabled": w != "",
             "cond_default": False, "when": w} for w in ("", "A2 & !B1 & !B2", "A2 & !B1 & B2",
                                                       "A2 & B1 & !B2")]
    reasons, used = tp.sta_arc_reasons(models[uc2.cell], uc2, arc, rows)
    assert reasons == ["OpenSTA timed it with A1->Y (negative_unate), the held side state selects "
                       "A1->Y when A2 & !B1 & B2 (negative_unate)"] and used == "A1->Y (negative_unate)"
    reasons, _ = tp.sta_arc_reasons(models[uc2.cell], uc2, arc, rows[:2])
    assert reasons[0] == "OpenSTA has 2 timing arcs A1->Y, the Liberty 4"
    reasons, _ = tp.sta_arc_reasons(models[uc2.cell], uc2, arc, [dict(r, disabled=False) for r in rows])
    assert reasons == ["OpenSTA left 4 timing arcs of the stage enabled (one expected)"]
    assert tp.sta_arc_reasons(models[uc2.cell], uc2, arc, []) == (
        ["OpenSTA listed no timing arc of the stage"], None)


def _spice_like(sta_result, design, t_unit=1e-12):
    """A run_path stand-in whose per-stage values are OpenSTA's own on sta_result (so the unplanted
    library agrees with it exactly)."""
    def run(d, p, kind, corner, header, run_root, rising):
        edge = "rise" if rising else "fall"
        arr = sta_result["arrivals"][("sta", p.name, edge)]
        st = tp.sta_stages(p, sta_result["reports"][(p.name, edge)], t_unit, 1e-15, arr["arrival_ps"])
        rows = [dict(stage=k + 1, inst=s.inst, cell=s.cell, arc=f"{s.in_pin}->{s.out_pin}",
                     in_edge=x["in_edge"], out_edge=x["out_edge"], in_slew_s=x["in_slew_ps"] * 1e-12,
                     delay_s=x["delay_ps"] * 1e-12, out_slew_s=x["out_slew_ps"] * 1e-12)
                for k, (s, x) in enumerate(zip(p.stages, st))]
        return dict(stages=rows, delay_s=arr["arrival_ps"] * 1e-12,
                    out_rising=arr["end_edge"] == "rise", in_slew_s=30e-12, deck=None)
    return run


@pytest.mark.parametrize("when,fails", [
    ("A2 & !B1 & B2", True),        # the arc the held state selects: path con fails
    ("A2 & B1 & !B2", False),       # another `when` arc of the same pin: nothing moves
    (None, False),                  # the default arc: disabled by the case analysis
])
def test_planted_table_on_a_when_arc(when_lib, when_sta, monkeypatch, tmp_path, when, fails):
    """cell_rise and cell_fall of one AOI22 A1->Y timing group doubled, SPICE values = OpenSTA's
    on the unplanted library: planted on the `when` arc of uc2's held state, path con fails on
    both edges with its error and path sn passes; planted on another arc, everything passes."""
    _lib, design, base = when_sta
    monkeypatch.setattr(rpath, "run_path", _spice_like(base, design))
    lib = when_lib(plant={("AOI22xp5_ASAP7_75t_SL", "A1", "Y", when): 2.0})
    figure, passed, items, worst, _ = tp.check(lib, [WHEN_DESIGN], "TT", "extracted", tmp_path)
    assert all(i["in_scope"] is True for i in items)
    con = [i for i in items if i["path"] == "con"]
    sn = [i for i in items if i["path"] == "sn"]
    assert all(i["passed"] and abs(i["value"]) < 1e-6 for i in sn)
    if fails:
        assert not passed and all(not i["passed"] for i in con)
        for i in con:
            st = i["stages"][1]
            assert st["arc"] == "A1->Y when A2 & !B1 & B2" and st["delay_error"] == pytest.approx(1.0)
            assert i["verdict"] == f"STA slower than SPICE by {i['value']:.2%} (limit 10%)"
            assert i["value"] > REL
    else:
        assert passed and figure < 1e-6 and all(abs(i["value"]) < 1e-6 for i in con)


def test_report_names_the_when_arc_per_stage(when_lib, when_sta, monkeypatch, build, tmp_path):
    """The gate's per-stage report names, per stage, the arc the held state selects
    (arc.key.label()) and the arc OpenSTA timed it with."""
    _lib, design, base = when_sta
    monkeypatch.setattr(rpath, "run_path", _spice_like(base, design))
    lib = when_lib()
    r = tp.main(["--liberty", str(lib), "--netlist", "plain", "--corner", "TT", "--design",
                 str(WHEN_DESIGN)])
    doc = json.loads((build / "gates" / "timed_path_TT_plain.json").read_text())
    assert r == 0 and doc["passed"] is True, doc["summary"]
    text = (build / "reports" / "timed_path_TT_plain.txt").read_text()
    for inst, arc, side, sta_arc in [
            ("uc1", "A->Y when !B", "B=0", "A->Y when !B (positive_unate)"),
            ("uc2", "A1->Y when A2 & !B1 & B2", "A2=1,B1=0,B2=1", "A1->Y when (A2*!B1)*B2 (negative_unate)"),
            ("uc3", "A->CON when B & !CI", "B=1,CI=0", "A->CON when B*!CI (negative_unate)"),
            ("us2", "A->SN when !B & CI", "B=0,CI=1", "A->SN when !B*CI (positive_unate)")]:
        rows = [l for l in text.splitlines() if re.match(rf"^ +\d {inst} ", l)]
        assert len(rows) == 2, rows
        assert all(f" {arc} " in l and f" {side} " in l and l.endswith(" " + sta_arc) for l in rows), rows
    item = doc["items"][0]
    assert item["arcs"] == ["A->Y when !B", "A1->Y when A2 & !B1 & B2", "A->CON when B & !CI", "A->Y"]
    assert item["stages"][2]["sta_arc"] == "A->CON when B*!CI (negative_unate)"


def test_missing_when_arc_fails_the_path_through_it(when_lib, when_sta, monkeypatch, tmp_path):
    """The `when` arc of uc2's held state left out of the library: OpenSTA times uc2 with the
    default arc; path con fails naming the missing arc, path sn passes."""
    _lib, design, base = when_sta
    monkeypatch.setattr(rpath, "run_path", _spice_like(base, design))
    lib = when_lib(drop={("AOI22xp5_ASAP7_75t_SL", "A1", "Y", "A2 & !B1 & B2")})
    _, passed, items, _, _ = tp.check(lib, [WHEN_DESIGN], "TT", "extracted", tmp_path)
    assert not passed
    assert [(i["path"], i["passed"]) for i in items] == [("con", False), ("con", False), ("sn", True),
                                                         ("sn", True)]
    for i in items[:2]:
        assert "stage 2 uc2: AOI22xp5_ASAP7_75t_SL has 0 `when` arcs A1->Y true in the held side " \
               "state A2=1,B1=0,B2=1" in i["verdict"]
        assert i["stages"][1]["sta_arc"] == "A1->Y (negative_unate)" and i["in_scope"] is None


# --- designs picked by the library's cell list

def test_design_cell_missing_from_the_library_fails(when_lib, tmp_path):
    """A design given by name whose cell the library lacks fails (never skipped)."""
    lib = when_lib(cells=("NAND2xp5_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_R"))
    with pytest.raises(IcmilError, match=r"path_when_arcs.v: cell FAx1_ASAP7_75t_R of uc3 is not in "
                                         r"the Liberty"):
        tp.check(lib, [WHEN_DESIGN], "TT", "extracted", tmp_path)


def test_default_designs_missing_a_cell_the_library_is_built_for_fail(when_lib, tmp_path, monkeypatch):
    """Default designs: a library whose cell list names FAx1 but lacks it fails naming FAx1."""
    lib = when_lib(cells=("NAND2xp5_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_R"),
                   list_comment=FF_SS_CELLS)
    with pytest.raises(IcmilError, match=r"cell\(s\) FAx1_ASAP7_75t_R not in the Liberty, which is "
                                         r"built for them \(its header comment\)"):
        tp.check(lib, tp.default_designs(), "TT", "extracted", tmp_path, pick=True)


def test_default_designs_pick_by_the_cell_list_and_list_the_others(when_lib, when_sta, monkeypatch,
                                                                  build, tmp_path):
    """A library built for the four cells of the CI's FF/SS sample: path_when_arcs.v is timed, the
    paths of the other designs are listed as not timed, naming the cells the library lacks."""
    _lib, design, base = when_sta
    monkeypatch.setattr(rpath, "run_path", _spice_like(base, design))
    lib = when_lib(list_comment=FF_SS_CELLS)
    r = tp.main(["--liberty", str(lib), "--netlist", "extracted", "--corner", "TT"])
    doc = json.loads((build / "gates" / "timed_path_TT_extracted.json").read_text())
    assert r == 0 and doc["passed"] is True, doc["summary"]
    assert {Path(i["design"]).name for i in doc["items"]} == {"path_when_arcs.v"}
    assert doc["declared_cells"] == sorted(FF_SS_CELLS)
    lib_name = Path(lib).name
    block = [r for r in doc["listed"] if r["name"].startswith("timed_path TT extracted wired_block_")]
    block_design = rpath.load_design(CASES / "wired_block_dp4.paths")
    assert [r["name"] for r in block] == [f"timed_path TT extracted wired_block_dp4.paths path {p.name}"
                                          for p in block_design.paths]
    missing = sorted({i.cell for i in block_design.module.instances} - set(FF_SS_CELLS))
    assert all(r["why"].startswith(f"not timed: the library {lib_name} holds no {', '.join(missing)} "
                                   "(of its design; not in the cell list it was built for)")
               for r in block)
    assert [r for r in doc["listed"] if r not in block] == [
        {"name": "timed_path TT extracted path_fanout.v path nand_a",
         "why": f"not timed: the library {lib_name} holds no BUFx4_ASAP7_75t_SL, INVx8_ASAP7_75t_R, "
                "OR2x2_ASAP7_75t_R (of its design; not in the cell list it was built for); stages "
                "BUFx4_ASAP7_75t_SL -> NAND2xp5_ASAP7_75t_R -> INVx8_ASAP7_75t_R -> OR2x2_ASAP7_75t_R"},
        {"name": "timed_path TT extracted path_fanout.v path or_b",
         "why": f"not timed: the library {lib_name} holds no BUFx4_ASAP7_75t_SL, INVx8_ASAP7_75t_R, "
                "OR2x2_ASAP7_75t_R (of its design; not in the cell list it was built for); stages "
                "OR2x2_ASAP7_75t_R -> BUFx4_ASAP7_75t_SL -> INVx8_ASAP7_75t_R -> NAND2xp5_ASAP7_75t_R"},
        {"name": "timed_path TT extracted path_maji.v path maji",
         "why": f"not timed: the library {lib_name} holds no MAJIxp5_ASAP7_75t_L, NOR3xp33_ASAP7_75t_L "
                "(of its design; not in the cell list it was built for); stages NOR3xp33_ASAP7_75t_L "
                "-> MAJIxp5_ASAP7_75t_L -> XOR2xp5_ASAP7_75t_R -> MAJIxp5_ASAP7_75t_L"},
        {"name": "timed_path TT extracted path_three_cells.v path a",
         "why": f"not timed: the library {lib_name} holds no INVx8_ASAP7_75t_R, OR2x2_ASAP7_75t_R (of "
                "its design; not in the cell list it was built for); stages INVx8_ASAP7_75t_R -> "
                "NAND2xp5_ASAP7_75t_R -> OR2x2_ASAP7_75t_R -> INVx8_ASAP7_75t_R"},
        {"name": "timed_path TT extracted wired_path.v path w",
         "why": f"not timed: the library {lib_name} holds no BUFx4_ASAP7_75t_SL, INVx8_ASAP7_75t_R "
                "(of its design; not in the cell list it was built for); stages BUFx4_ASAP7_75t_SL -> "
                "NAND2xp5_ASAP7_75t_R -> INVx8_ASAP7_75t_R -> XOR2xp5_ASAP7_75t_R"}]
    assert f"{5 + len(block)} path(s) not timed, listed" in doc["summary"]
    text = (build / "reports" / "timed_path_TT_extracted.txt").read_text()
    assert "path_maji.v path maji: NOT TIMED (listed): the library holds no MAJIxp5_ASAP7_75t_L, " \
           "NOR3xp33_ASAP7_75t_L" in text


def test_no_design_of_the_library_fails(when_lib, tmp_path):
    lib = when_lib(cells=("NAND2xp5_ASAP7_75t_R",), list_comment=("NAND2xp5_ASAP7_75t_R",))
    with pytest.raises(IcmilError, match="no timed-path design uses only cells of the library"):
        tp.check(lib, tp.default_designs(), "TT", "extracted", tmp_path, pick=True)


def test_declared_cells_read_the_makefile_comment():
    """The comment the Makefile writes into a library of another cell list (its sed line, with
    the list filled in) is what declared_cells reads; without it, the Makefile's default list."""
    mk = (REPO / "Makefile").read_text()
    m = re.search(r"sed -i '1a\\(.*?)' \$@\.tmp", mk)
    assert m, "the Makefile's cell-list comment line is not found"
    line = re.sub(r"\$\(sort \$\(\w+\)\)", " ".join(sorted(FF_SS_CELLS)), m.group(1))
    assert "$(" not in line, line
    text = "library (x) {\n" + line + "\n}\n"
    assert tp.declared_cells(text) == (tuple(sorted(FF_SS_CELLS)), "its header comment")
    from icmil.unmet import DEFAULT_CELLS
    assert tp.declared_cells("library (x) {\n}\n") == (tuple(DEFAULT_CELLS), "the Makefile's DEFAULT_CELLS")
    with pytest.raises(IcmilError, match="names its cell list twice"):
        tp.declared_cells(text + line)


# ---------------------------------------------------------------- product libraries ----------
# The gate on a fresh characterisation (fixture fresh_libs) at every corner and on both netlist
# kinds, as `make gates` runs it (default designs, picked by the library's cell list).

PRODUCT_CASES = [(c, k) for c in spec.corner_names() for k in ("extracted", "plain")]
# (instance, pins, the held side state's `when` over the side inputs or None for a pin with one
# sensitising state): the stages of tests/cases/path_when_arcs.v and path_maji.v
EXPECTED_ARCS = {
    "uc1": ("A->Y", "!B"), "uc2": ("A1->Y", "A2 & !B1 & B2"), "uc3": ("A->CON", "B & !CI"),
    "uc4": ("A->Y", None), "us1": ("A->Y", "B"), "us2": ("A->SN", "!B & CI"),
    "us3": ("B1->Y", "!A1 & !A2 & B2"), "us4": ("B->Y", None),
    "uj1": ("A->Y", None), "uj2": ("A->Y", "B & !C"), "uj3": ("B->Y", "A"), "uj4": ("C->Y", "!A & B"),
}


@pytest.fixture(scope="module")
def product_runs(timed_path_runs):
    """{(corner, kind): (exit code, result document, report text, library)} of the whole gate
    (run once per session by the conftest fixture timed_path_runs, which tests/test_signoff.py
    reads too)."""
    out = {}
    for key, (code, doc, text, lib, log) in timed_path_runs.items():
        print(log)
        out[key] = (code, doc, text, lib)
    return out


@pytest.mark.parametrize("corner,kind", PRODUCT_CASES)
def test_new_paths_pass_on_the_product_library(product_runs, corner, kind):
    """Paths through XOR2 (both senses), AOI22, FAx1 (CON and SN) and, where the library holds
    them, MAJI and NOR3: in scope on both input edges, within the Icmil specification, [accuracy]
    timed_path_rel, each stage timed by OpenSTA with the `when` arc of its held side state (the
    per-stage rows name it). The earlier paths are timed where the library holds their cells
    (nand_a, or_b in scope; a listed outside its grid) and listed as not timed elsewhere."""
    code, doc, text, lib = product_runs[corner, kind]
    models = tp.cell_models(liberty_io.read_file(lib)["cells"])
    cells = set(models)
    items = doc["items"]
    assert code == 0 and doc["passed"] is True, doc["summary"]
    when = [i for i in items if Path(i["design"]).name in ("path_when_arcs.v", "path_maji.v")]
    want = [("path_when_arcs.v", "con"), ("path_when_arcs.v", "sn")]
    if {"MAJIxp5_ASAP7_75t_L", "NOR3xp33_ASAP7_75t_L"} <= cells:
        want.append(("path_maji.v", "maji"))
    else:
        assert f"timed_path {corner} {kind} path_maji.v path maji" in [x["name"] for x in doc["listed"]]
    assert sorted((Path(i["design"]).name, i["path"], i["input_edge"]) for i in when) == \
        sorted((d, p, e) for d, p in want for e in ("rise", "fall"))
    for i in when:
        assert i["in_scope"] is True and i["verdict"] == "pass" and abs(i["value"]) <= REL, i
        for st in i["stages"]:
            pins, w = EXPECTED_ARCS[st["inst"]]
            assert st["in_grid"] is True and st["arc"] == pins + (f" when {w}" if w else ""), st
            model_inputs = models[st["cell"]].inputs
            used = st["sta_arc"]
            assert used.startswith(pins) and used.endswith(f"({st['sense']})"), st
            text_when = used[len(pins):-len(f" ({st['sense']})")].removeprefix(" when ") or None
            assert tp.same_logic(text_when, w, model_inputs), st
    fan = [i for i in items if Path(i["design"]).name == "path_fanout.v"]
    a = [i for i in items if Path(i["design"]).name == "path_three_cells.v"]
    if {"BUFx4_ASAP7_75t_SL", "INVx8_ASAP7_75t_R", "OR2x2_ASAP7_75t_R"} <= cells:
        assert [(i["path"], i["in_scope"], i["verdict"]) for i in fan] == [
            ("nand_a", True, "pass"), ("nand_a", True, "pass"), ("or_b", True, "pass"), ("or_b", True, "pass")]
        assert [(i["path"], i["in_scope"]) for i in a] == [("a", False), ("a", False)]
    else:
        names = [x["name"] for x in doc["listed"]]
        assert not fan and not a
        for p in ("path_fanout.v path nand_a", "path_fanout.v path or_b", "path_three_cells.v path a"):
            assert f"timed_path {corner} {kind} {p}" in names
    assert isinstance(doc.get("wall_s"), float) and doc["wall_s"] > 0


WIRED_DESIGN = CASES / "wired_path.v"
BLOCK_LIST = CASES / "wired_block_dp4.paths"


@pytest.mark.parametrize("corner,kind", PRODUCT_CASES)
def test_wired_paths_on_the_product_library(product_runs, corner, kind):
    """Timed paths with wires on the product libraries: wired_path.v (hand-written SPEF; cells of
    the CI's FF/SS sample) at every corner and kind, and the routed block's paths
    (wired_block_dp4.paths) where the library holds the block's cells, else listed as not timed.
    OpenSTA reads the SPEF (dmp_ceff_elmore), the reference simulates every net's RC network;
    in scope each path edge is within timed_path_rel, out of scope it is listed with its error.
    Per stage both sides give the cell delay, the wire delay to the pin driven on the path and
    the slews; cells, wires and the input wire add up to each side's path delay."""
    code, doc, text, lib = product_runs[corner, kind]
    cells = set(tp.cell_models(liberty_io.read_file(lib)["cells"]))
    items = doc["items"]
    wired = [i for i in items if Path(i["design"]).name == WIRED_DESIGN.name]
    assert [(i["path"], i["input_edge"], i["in_scope"], i["verdict"]) for i in wired] == [
        ("w", "rise", True, "pass"), ("w", "fall", True, "pass")], [i["verdict"] for i in wired]
    block_design = rpath.load_design(BLOCK_LIST)
    block = [i for i in items if Path(i["design"]).name == BLOCK_LIST.name]
    if {i.cell for i in block_design.module.instances} <= cells:
        assert sorted({i["path"] for i in block}) == sorted(p.name for p in block_design.paths)
        assert any(i["in_scope"] is True for i in block)
        listed = [x["name"] for x in doc["listed"]]
        for i in block:
            assert i["passed"], i["verdict"]
            if i["in_scope"]:
                assert abs(i["value"]) <= REL
            else:
                assert f"timed_path {corner} {kind} {i['item']}" in listed
    else:
        assert not block
        names = [x["name"] for x in doc["listed"]]
        for p in block_design.paths:
            assert f"timed_path {corner} {kind} {BLOCK_LIST.name} path {p.name}" in names
    for i in wired + block:
        w = i["wires"]
        assert w["sta_in_wire_ps"] > 0 and w["spice_in_wire_ps"] > 0
        for st in i["stages"]:
            for k in ("sta_wire_ps", "spice_wire_ps", "sta_recv_slew_ps", "spice_recv_slew_ps",
                      "ceff_fF"):
                assert st[k] > 0, (i["item"], st["inst"], k)
            assert st["ceff_fF"] <= st["load_fF"] + 1e-6
        assert w["sta_in_wire_ps"] + sum(st["sta_delay_ps"] + st["sta_wire_ps"] for st in i["stages"]) \
            == pytest.approx(i["sta_ps"], abs=1e-3)
        assert w["spice_in_wire_ps"] + sum(st["spice_delay_ps"] + st["spice_wire_ps"]
                                           for st in i["stages"]) == pytest.approx(i["spice_ps"], abs=1e-6)
    assert text.count("  wires: ") == len(wired) + len(block)


def plant_when_arc(text, cell, pin, out, when, factor):
    """Liberty text with the cell_rise and cell_fall values of cell's timing group pin->out whose
    `when` is the function `when` (compared by logic) multiplied by factor."""
    cs = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)", text, re.M).start()
    ce = liberty_io._group_end(text, cs)
    inputs = WHEN_CELLS[cell][0]
    ps = re.search(rf"^\s*pin\s*\(\s*\"?{out}\"?\s*\)", text[cs:ce], re.M).start() + cs
    pe = liberty_io._group_end(text, ps)
    hits = []
    for m in re.finditer(r"timing\s*\(\s*\)\s*\{", text[ps:pe]):
        ts = ps + m.start()
        te = liberty_io._group_end(text, ts)
        body = text[ts:te]
        rel = re.search(r'related_pin\s*:\s*"?(\w+)"?', body).group(1)
        w = re.search(r'when\s*:\s*"([^"]*)"', body)
        if rel == pin and w and tp.same_logic(w.group(1), when, inputs):
            hits.append((ts, te))
    assert len(hits) == 1, hits
    ts, te = hits[0]
    body = text[ts:te]

    def scale(m):
        g = m.group(0)
        vs = re.search(r"values\s*\((.*?)\)\s*;", g, re.S)
        new = re.sub(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?", lambda n: f"{float(n.group(0)) * factor:.6g}",
                     vs.group(1))
        return g[:vs.start(1)] + new + g[vs.end(1):]
    for kind in ("cell_rise", "cell_fall"):
        k = re.search(rf"{kind}\s*\(", body).start()
        e = liberty_io._group_end(body, k)
        body = body[:k] + scale(re.match(r".*", body[k:e], re.S)) + body[e:]
    return text[:ts] + body + text[te:]


def _spice_from_items(items):
    """A run_path stand-in giving the SPICE values a gate run wrote per path and input edge."""
    by = {(Path(i["design"]).name, i["path"], i["input_edge"]): i for i in items}

    def run(d, p, kind, corner, header, run_root, rising):
        i = by[(Path(d.file).name, p.name, "rise" if rising else "fall")]
        rows = [dict(stage=s["stage"], inst=s["inst"], cell=s["cell"], arc=s["pins"],
                     in_edge=s["in_edge"], out_edge=s["out_edge"],
                     in_slew_s=s["spice_in_slew_ps"] * 1e-12, delay_s=s["spice_delay_ps"] * 1e-12,
                     out_slew_s=s["spice_out_slew_ps"] * 1e-12) for s in i["stages"]]
        return dict(stages=rows, delay_s=i["spice_ps"] * 1e-12, out_rising=i["output_edge"] == "rise",
                    in_slew_s=30e-12, deck=None)
    return run


@pytest.mark.parametrize("corner,kind", PRODUCT_CASES)
def test_planted_when_table_fails_the_path_through_it_on_the_product_library(
        product_runs, corner, kind, tmp_path, monkeypatch):
    """The product library with the cell_rise and cell_fall tables of AOI22 A1->Y when
    A2 & !B1 & B2 (uc2's held state) doubled, OpenSTA run afresh, the SPICE values of the gate's
    run above: path con fails on both edges naming that arc's stage, path sn passes."""
    code, doc, text, lib = product_runs[corner, kind]
    lib_text = Path(lib).read_text()
    planted = tmp_path / "planted.lib"
    planted.write_text(plant_when_arc(lib_text, "AOI22xp5_ASAP7_75t_SL", "A1", "Y", "A2 & !B1 & B2", 2.0))
    assert planted.read_text() != lib_text
    monkeypatch.setattr(rpath, "run_path", _spice_from_items(doc["items"]))
    _, passed, items, _, _ = tp.check(planted, [WHEN_DESIGN], corner, kind, tmp_path)
    assert not passed
    assert [(i["path"], i["passed"]) for i in items] == [("con", False), ("con", False), ("sn", True),
                                                         ("sn", True)]
    for i in items[:2]:
        st = i["stages"][1]
        assert st["arc"] == "A1->Y when A2 & !B1 & B2" and st["delay_error"] > 0.5, st
        assert i["verdict"].startswith("STA slower than SPICE by") and i["value"] > REL
