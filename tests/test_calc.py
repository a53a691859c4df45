"""Tests of the delay calculator (icmil/calc.py) and the netlist reader (icmil/verilog.py).

Hand-computed numbers only; the comparison with OpenSTA is in tests/test_gate_dcalc.py.
"""
import copy
import csv
import hashlib
import itertools
import math
import subprocess
import sys

import pytest

from icmil import REPO, IcmilError, calc, spec, verilog

CASES = REPO / "tests" / "cases"
LIB = CASES / "calc_synthetic.lib"
LIB_NS = CASES / "calc_synthetic_ns_pf.lib"
NET = CASES / "dcalc_small.v"
TOP = "dcalc_small"
NAND2, OR2, INV = "NAND2xp5_ASAP7_75t_R", "OR2x2_ASAP7_75t_R", "INVx8_ASAP7_75t_R"

# index_1 [1, 2, 4], index_2 [10, 20, 50]; no two corners equal, not bilinear
T = {"index_1": [1.0, 2.0, 4.0], "index_2": [10.0, 20.0, 50.0],
     "values": [[1.0, 3.0, 8.0], [2.0, 5.0, 11.0], [6.0, 7.0, 19.0]]}


@pytest.fixture(scope="module")
def lib():
    return calc.Library(LIB)


@pytest.fixture(scope="module")
def mod():
    return verilog.read_file(NET, TOP)


@pytest.fixture(scope="module")
def rows(lib, mod):
    return calc.calculate(lib, mod)


def row(rows, inst, frm, in_edge, analysis, out_edge=None):
    hits = [r for r in rows if r["instance"] == inst and r["from_pin"] == frm
            and r["in_edge"] == in_edge and r["analysis"] == analysis
            and (out_edge is None or r["out_edge"] == out_edge)]
    assert len(hits) == 1, hits
    return hits[0]


# ----------------------------------------------------------------------------- lookup

def test_lookup_on_grid_points():
    assert calc.lookup(T, 1.0, 10.0) == 1.0
    assert calc.lookup(T, 2.0, 50.0) == 11.0
    assert calc.lookup(T, 4.0, 20.0) == 7.0


def test_lookup_off_grid_both_axes_first_interval():
    # dx1 = dx2 = 0.5 in the cell (1..2, 10..20): mean of 1, 3, 2, 5
    assert calc.lookup(T, 1.5, 15.0) == pytest.approx(2.75, abs=1e-12)


def test_lookup_off_grid_last_interval_both_axes():
    # cell (2..4, 20..50), dx1 = dx2 = 0.5: mean of 5, 11, 7, 19
    assert calc.lookup(T, 3.0, 35.0) == pytest.approx(10.5, abs=1e-12)


def test_lookup_off_grid_unequal_fractions():
    # x1 = 1.25 (dx1 = 0.25), x2 = 40 (dx2 = 2/3); y00=3 y10=5 y01=8 y11=11
    exp = 0.75 * (1 / 3) * 3 + 0.25 * (1 / 3) * 5 + 0.25 * (2 / 3) * 11 + 0.75 * (2 / 3) * 8
    assert exp == pytest.approx(7.0)
    assert calc.lookup(T, 1.25, 40.0) == pytest.approx(7.0, abs=1e-12)


def test_lookup_extrapolates_above_both_axes_from_last_two_points():
    # x1 = 6 -> dx1 = (6-2)/2 = 2, x2 = 80 -> dx2 = (80-20)/30 = 2 on the last cell (5, 11, 7, 19)
    exp = (1 - 2) * (1 - 2) * 5 + 2 * (1 - 2) * 11 + 2 * 2 * 19 + (1 - 2) * 2 * 7
    assert exp == 45
    assert calc.lookup(T, 6.0, 80.0) == pytest.approx(45.0, abs=1e-12)


def test_lookup_extrapolates_below_both_axes_from_first_two_points():
    # x1 = 0.5 -> dx1 = -0.5, x2 = 5 -> dx2 = -0.5 on the first cell (1, 2, 3, 5)
    exp = 1.5 * 1.5 * 1 + (-0.5) * 1.5 * 2 + (-0.5) * (-0.5) * 5 + 1.5 * (-0.5) * 3
    assert calc.lookup(T, 0.5, 5.0) == pytest.approx(exp, abs=1e-12)
    assert exp == pytest.approx(-0.25)


def test_lookup_extrapolates_one_axis_interpolates_other():
    # x1 = 5 above (cell 2..4, dx1 = 1.5), x2 = 15 inside (dx2 = 0.5): y00=2 y10=6 y01=5 y11=7
    exp = (-0.5) * 0.5 * 2 + 1.5 * 0.5 * 6 + 1.5 * 0.5 * 7 + (-0.5) * 0.5 * 5
    assert calc.lookup(T, 5.0, 15.0) == pytest.approx(exp, abs=1e-12)


def test_lookup_one_dimensional_and_single_point_axes():
    t1 = {"index_1": [10.0, 20.0, 40.0], "values": [[4.0, 6.0, 7.0]]}
    assert calc.lookup(t1, 30.0) == pytest.approx(6.5)
    assert calc.lookup(t1, 60.0) == pytest.approx(8.0)      # (7-6)/20 per unit past 40
    t2 = {"index_1": [5.0], "index_2": [1.0, 3.0], "values": [[2.0, 6.0]]}
    assert calc.lookup(t2, 99.0, 2.0) == pytest.approx(4.0)
    assert calc.lookup({"values": [[3.5]]}) == 3.5


def test_lookup_rejects_bad_tables():
    with pytest.raises(IcmilError):
        calc.lookup({"index_1": [1.0, 1.0], "index_2": [1.0, 2.0], "values": [[1, 2], [3, 4]]}, 1, 1)
    with pytest.raises(IcmilError):
        calc.lookup({"index_1": [1.0, 2.0], "index_2": [1.0, 2.0], "values": [[1, 2]]}, 1, 1)


def test_table_value_honours_template_variable_order():
    variables = {"slew_load": ["input_net_transition", "total_output_net_capacitance"],
                 "load_slew": ["total_output_net_capacitance", "input_net_transition"]}
    a = dict(T, template="slew_load")
    b = dict(T, template="load_slew")
    assert calc.table_value(a, 1.25, 40.0, variables) == pytest.approx(7.0)
    # same numbers, axes meaning swapped: the slew (1.25) now goes on index_2
    assert calc.table_value(b, 40.0, 1.25, variables) == pytest.approx(7.0)
    assert calc.table_value(b, 1.25, 40.0, variables) != pytest.approx(7.0)
    with pytest.raises(IcmilError):
        calc.table_value(dict(T, template="nowhere"), 1, 1, variables)


def test_template_variables_read_from_text(lib):
    assert lib.variables["syn_slew_load_5x5"] == ["input_net_transition", "total_output_net_capacitance"]
    assert lib.variables["syn_load_slew_4x5"] == ["total_output_net_capacitance", "input_net_transition"]


def test_synthetic_library_tables_have_all_corners_different(lib):
    for cell in lib.cells.values():
        for arc in cell["arcs"]:
            for t in arc["tables"].values():
                v = t["values"]
                corners = [v[0][0], v[0][-1], v[-1][0], v[-1][-1]]
                assert len(set(corners)) == 4


# ----------------------------------------------------------------------------- capacitance

def test_pin_cap_range_ends_for_max_and_min():
    pin = {"rise_capacitance": 0.50, "rise_capacitance_range": (0.30, 0.50),
           "fall_capacitance": 0.46, "fall_capacitance_range": (0.44, 0.46), "capacitance": 0.50}
    assert calc.pin_cap(pin, "rise", "max") == 0.50
    assert calc.pin_cap(pin, "rise", "min") == 0.30
    assert calc.pin_cap(pin, "fall", "max") == 0.46
    assert calc.pin_cap(pin, "fall", "min") == 0.44


def test_pin_cap_reversed_range_is_an_error():
    with pytest.raises(IcmilError, match="smaller, larger"):
        calc.pin_cap({"rise_capacitance_range": (0.5, 0.3)}, "rise", "min")


def test_pin_cap_fallbacks():
    assert calc.pin_cap({"rise_capacitance": 0.4, "capacitance": 0.9}, "rise", "min") == 0.4
    assert calc.pin_cap({"rise_capacitance": 0.4, "capacitance": 0.9}, "fall", "min") == 0.9
    assert calc.pin_cap({}, "fall", "max", required=False) == 0.0
    with pytest.raises(IcmilError):
        calc.pin_cap({}, "fall", "max", "X/A")


def test_receiver_edge_picks_rise_or_fall_capacitance(rows):
    # n1 (u1/Y) feeds u2/A (NAND2 A), u3/B (OR2 B), u7/B (NAND2 B)
    exp = {("rise", "max"): 0.533 + 0.561 + 0.571, ("fall", "max"): 0.478 + 0.588 + 0.602,
           ("rise", "min"): 0.412 + 0.489 + 0.447, ("fall", "min"): 0.391 + 0.466 + 0.463}
    assert len(set(round(v, 6) for v in exp.values())) == 4
    for (out_edge, an), v in exp.items():
        in_edge = "fall" if out_edge == "rise" else "rise"
        assert row(rows, "u1", "A", in_edge, an)["load_fF"] == pytest.approx(v, abs=1e-12)
    # n4 (u4/Y) feeds u5/A (INVx8) and u6/A (OR2 A): rise and fall differ by 0.24 fF
    exp4 = {("rise", "max"): 2.78 + 0.604, ("fall", "max"): 2.49 + 0.655,
            ("rise", "min"): 2.31 + 0.512, ("fall", "min"): 2.05 + 0.538}
    for (out_edge, an), v in exp4.items():
        in_edge = "fall" if out_edge == "rise" else "rise"
        assert row(rows, "u4", "B", in_edge, an)["load_fF"] == pytest.approx(v, abs=1e-12)


def test_primary_output_adds_spec_load(rows):
    load = spec.load()["sta"]["output_load_fF"]
    for r in rows:
        if r["instance"] in ("u5", "u6", "u7"):     # drive y1, y2, y3 only
            assert r["load_fF"] == pytest.approx(load)
    for r in rows:
        if r["instance"] == "u1":
            assert r["in_slew_ps"] == pytest.approx(spec.load()["sta"]["input_transition_ps"])


def test_driver_output_pin_capacitance_is_added(lib, mod):
    lib2 = copy.deepcopy(lib)
    lib2.cells[NAND2]["pins"]["Y"]["capacitance"] = 0.7
    rs = calc.calculate(lib2, mod)
    assert row(rs, "u7", "A", "rise", "max")["load_fF"] == pytest.approx(3.7)


# ----------------------------------------------------------------------------- arcs and slews

def test_timing_sense_edges():
    assert calc.out_edges("positive_unate", "combinational", "rise") == ["rise"]
    assert calc.out_edges("negative_unate", "combinational", "rise") == ["fall"]
    assert calc.out_edges("negative_unate", "combinational", "fall") == ["rise"]
    assert calc.out_edges("non_unate", "combinational", "fall") == ["rise", "fall"]
    assert calc.out_edges("non_unate", "combinational_rise", "fall") == ["rise"]
    with pytest.raises(IcmilError):
        calc.out_edges(None, "combinational", "rise")
    with pytest.raises(IcmilError):
        calc.out_edges("positive_unate", "setup_rising", "rise")


def test_every_arc_edge_and_analysis_reported(rows):
    # 12 arcs (u1 1, u2 2, u3 2, u4 2, u5 1, u6 2, u7 2) x 2 input edges x 2 analyses
    assert len(rows) == 48
    keys = {(r["instance"], r["from_pin"], r["in_edge"], r["analysis"]) for r in rows}
    assert len(keys) == 48
    for r in rows:
        cell = r["cell"]
        if cell in (NAND2, INV):
            assert r["out_edge"] != r["in_edge"]
        else:
            assert r["out_edge"] == r["in_edge"]


def test_delay_is_table_value_at_slew_and_load(lib, rows):
    r = row(rows, "u3", "B", "rise", "max")          # OR2, reversed template
    arc = [a for a in lib.cells[OR2]["arcs"] if a["related_pin"] == "B"][0]
    t = arc["tables"]["cell_rise"]
    # template order is (load, slew): look the raw table up with load first
    assert r["delay_ps"] == pytest.approx(calc.lookup(t, r["load_fF"], r["in_slew_ps"]))


def test_inverter_input_slew_below_grid_is_extrapolated(lib, rows):
    # INVx8 slew axis starts at 40 ps; the primary input gives 30 ps
    r = row(rows, "u1", "A", "rise", "max")
    t = lib.cells[INV]["arcs"][0]["tables"]["cell_fall"]
    assert r["in_slew_ps"] < t["index_1"][0]
    c = r["load_fF"]
    at40, at75 = calc.lookup(t, 40.0, c), calc.lookup(t, 75.0, c)
    assert r["delay_ps"] == pytest.approx(at40 + (30.0 - 40.0) * (at75 - at40) / 35.0)


def test_slew_merge_max_and_min_in_both_orders(lib, mod):
    # n2 is driven by u2 through A (slew from u1) and B (primary input slew).
    for tin in (30.0, 5.0):        # 30 ps: the B arc gives the larger slew; 5 ps: the smaller
        rs = calc.calculate(lib, mod, input_transition_ps=tin)
        for an in ("max", "min"):
            pick = max if an == "max" else min
            for e_out in ("rise", "fall"):
                e_in = "fall" if e_out == "rise" else "rise"
                a = row(rs, "u2", "A", e_in, an)["out_slew_ps"]
                b = row(rs, "u2", "B", e_in, an)["out_slew_ps"]
                assert a != pytest.approx(b)
                # u4/A receives n2; OR2 u6/B too
                got = row(rs, "u4", "A", e_out, an)["in_slew_ps"]
                assert got == pytest.approx(pick(a, b))
                assert got != pytest.approx((max if an == "min" else min)(a, b))
    # order of arcs in the library does not change the result
    lib2 = copy.deepcopy(lib)
    lib2.cells[NAND2]["arcs"].reverse()
    def key(r):
        return (r["analysis"], r["instance"], r["from_pin"], r["in_edge"])
    assert sorted(calc.calculate(lib2, mod), key=key) == sorted(calc.calculate(lib, mod), key=key)


def test_min_analysis_not_above_max(rows):
    by = {}
    for r in rows:
        by.setdefault((r["instance"], r["from_pin"], r["in_edge"]), {})[r["analysis"]] = r
    for k, v in by.items():
        assert v["min"]["load_fF"] < v["max"]["load_fF"] or k[0] in ("u5", "u6", "u7")
        assert v["min"]["delay_ps"] <= v["max"]["delay_ps"]


def test_ns_pf_library_gives_the_same_ps_ff_rows(rows, mod):
    rs = calc.calculate(calc.Library(LIB_NS), mod)
    assert len(rs) == len(rows)
    for a, b in zip(rows, rs):
        for k in ("in_slew_ps", "load_fF", "delay_ps", "out_slew_ps"):
            assert b[k] == pytest.approx(a[k], rel=1e-6)


# ----------------------------------------------------------------------------- netlist

def test_verilog_reader_reads_small_netlist(mod):
    assert mod.inputs == ["a", "b", "c"] and mod.outputs == ["y1", "y2", "y3"]
    assert [i.name for i in mod.instances] == [f"u{k}" for k in range(1, 8)]
    assert mod.instances[2].conns == {"A": "c", "B": "n1", "Y": "n3"}


@pytest.mark.parametrize("body", [
    "assign y = a;",
    "wire [3:0] w; NAND2xp5_ASAP7_75t_R u1 (.A(w), .B(b), .Y(y));",        # a whole vector
    "wire [3:0] w; NAND2xp5_ASAP7_75t_R u1 (.A(w[4]), .B(b), .Y(y));",     # outside its range
    "wire [3:0] w; NAND2xp5_ASAP7_75t_R u1 (.A(w[1:0]), .B(b), .Y(y));",   # a part-select
    "NAND2xp5_ASAP7_75t_R u1 (.A(b[0]), .B(b), .Y(y));",                  # b is no vector
    "NAND2xp5_ASAP7_75t_R u1 (.A({a, b}), .B(b), .Y(y));",
    "wire [n:0] w;",
    "NAND2xp5_ASAP7_75t_R u1 (a, b, y);",
    "NAND2xp5_ASAP7_75t_R u1 (.A(1'b0), .B(b), .Y(y));",
])
def test_verilog_reader_refuses_what_it_cannot_read(body):
    text = f"module t (a, b, y); input a, b; output y; {body} endmodule"
    with pytest.raises(IcmilError):
        verilog.parse_text(text)


def test_verilog_reader_reads_vectors_bits_and_escaped_names():
    # non-ANSI vector ports, an internal vector, bit-selects and escaped names
    m = verilog.parse_text(
        "module t (a, d, y); input a; input [1:0] d; output [2:0] y; wire [1:0] w; "
        "wire \\n.1 ; INVx8_ASAP7_75t_R \\u/1  (.A(d[1]), .Y(w[0])); "
        "INVx8_ASAP7_75t_R u2 (.A(w[0]), .Y(\\n.1 )); endmodule")["t"]
    assert m.ports == ["a", "d[1]", "d[0]", "y[2]", "y[1]", "y[0]"]
    assert m.inputs == ["a", "d[1]", "d[0]"] and m.outputs == ["y[2]", "y[1]", "y[0]"]
    assert m.wires == ["w[1]", "w[0]", "n.1"]
    assert [(i.name, i.conns) for i in m.instances] == [
        ("u/1", {"A": "d[1]", "Y": "w[0]"}), ("u2", {"A": "w[0]", "Y": "n.1"})]
    # ANSI ports: the range stays with the names after it until the next direction
    m = verilog.parse_text("module t (input [1:0] a, b, output y); endmodule")["t"]
    assert m.inputs == ["a[1]", "a[0]", "b[1]", "b[0]"] and m.outputs == ["y"]
    # an ascending range lists its bits in declaration order
    assert verilog.parse_text("module t (a); input [0:2] a; endmodule")["t"].inputs == \
        ["a[0]", "a[1]", "a[2]"]
    # an escaped name equal to a vector bit's name is refused
    with pytest.raises(IcmilError, match="equal a vector bit"):
        verilog.parse_text("module t (a, y); input [1:0] a; output y; "
                           "INVx8_ASAP7_75t_R u1 (.A(\\a[0] ), .Y(y)); endmodule")
    # a vector port without a direction is named
    with pytest.raises(IcmilError, match="no direction"):
        verilog.parse_text("module t (a, y); output y; endmodule")


def test_verilog_missing_top_and_file(tmp_path):
    with pytest.raises(IcmilError, match="top module"):
        verilog.read_file(NET, "nope")
    with pytest.raises(IcmilError, match="not found"):
        verilog.read_file(tmp_path / "none.v", TOP)


def _mod(text):
    return verilog.parse_text(text)["t"]


def test_design_errors(lib):
    loop = ("module t (a, y); input a; output y; wire n1, n2;"
            f" {NAND2} u1 (.A(a), .B(n2), .Y(n1)); {NAND2} u2 (.A(n1), .B(a), .Y(n2));"
            f" {INV} u3 (.A(n2), .Y(y)); endmodule")
    with pytest.raises(IcmilError, match="loop"):
        calc.calculate(lib, _mod(loop))
    two = (f"module t (a, y); input a; output y; {INV} u1 (.A(a), .Y(y)); {INV} u2 (.A(a), .Y(y));"
           " endmodule")
    with pytest.raises(IcmilError, match="two drivers"):
        calc.calculate(lib, _mod(two))
    floating = f"module t (a, y); input a; output y; {NAND2} u1 (.A(a), .Y(y)); endmodule"
    with pytest.raises(IcmilError, match="not connected"):
        calc.calculate(lib, _mod(floating))
    unknown = "module t (a, y); input a; output y; BUFx2_ASAP7_75t_R u1 (.A(a), .Y(y)); endmodule"
    with pytest.raises(IcmilError, match="not in the Liberty"):
        calc.calculate(lib, _mod(unknown))


def test_missing_liberty_is_a_clear_error(tmp_path):
    with pytest.raises(IcmilError, match="Liberty not found"):
        calc.Library(tmp_path / "none.lib")


# ----------------------------------------------------------------------------- CLI

def test_cli_writes_csv_and_text(tmp_path):
    out = tmp_path / "rep.csv"
    p = subprocess.run([sys.executable, "-m", "icmil.calc", "--liberty", str(LIB), "--verilog",
                        str(NET), "--top", TOP, "--out", str(out), "--min"],
                       cwd=REPO, capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stderr
    rs = list(csv.DictReader(open(out)))
    assert list(rs[0].keys()) == list(calc.COLUMNS) + ["outside_grid"]
    assert len(rs) == 24 and {r["analysis"] for r in rs} == {"min"}
    txt = out.with_suffix(".txt").read_text()
    assert "u1/A->Y" in txt
    # the header names what the report was computed from
    head = dict(l.split(":", 1) for l in txt.split("\n\n")[0].splitlines()[1:])
    assert str(LIB) in head["library"] and "time_unit 1ps" in head["library"]
    assert str(NET) in head["netlist"] and f"top {TOP}" in head["netlist"]
    cells = {}
    for m in verilog.read_file(NET, TOP).instances:
        cells[m.cell] = cells.get(m.cell, 0) + 1
    assert head["cells used"].strip() == ", ".join(f"{c} x{n}" for c, n in sorted(cells.items()))
    s = spec.load()["sta"]
    assert head["input transition"].strip().startswith(f"{s['input_transition_ps']:g} ps")
    assert head["output load"].strip().startswith(f"{s['output_load_fF']:g} fF")
    assert head["analyses"].strip() == "min"
    # every extrapolated row is flagged in both files and counted in the header
    flagged = [r for r in rs if r["outside_grid"]]
    assert flagged and len(flagged) < len(rs)
    assert head["extrapolated"].strip().startswith(f"{len(flagged)} of {len(rs)} arc rows")
    u1 = [r for r in rs if r["instance"] == "u1"]
    assert u1 and all("slew 30 ps < 40 ps" in r["outside_grid"] for r in u1)
    for r in flagged:
        assert any(l.startswith("min") and f"{r['instance']}/{r['from_pin']}->{r['to_pin']}" in l
                   and l.endswith(r["outside_grid"]) for l in txt.splitlines())


def test_cli_missing_liberty_fails(tmp_path):
    p = subprocess.run([sys.executable, "-m", "icmil.calc", "--liberty", str(tmp_path / "x.lib"),
                        "--verilog", str(NET), "--top", TOP, "--out", str(tmp_path / "r.csv")],
                       cwd=REPO, capture_output=True, text=True, timeout=120)
    assert p.returncode == 1 and "Liberty not found" in p.stderr


# ----------------------------------------------------------------------------- report: outside the grid

def _row(cell, frm, out_edge, slew_ps, load_fF):
    return dict(instance="x", cell=cell, from_pin=frm, to_pin="Y", in_edge="rise", out_edge=out_edge,
                in_slew_ps=slew_ps, load_fF=load_fF)


@pytest.mark.parametrize("slew, load, want", [
    (100.0, 5.0, ""),                                        # inside both axes
    (40.0, 0.8, ""),                                         # on the first index points
    (360.0, 15.5, ""),                                       # on the last index points
    (39.0, 5.0, "slew 39 ps < 40 ps"),
    (361.0, 5.0, "slew 361 ps > 360 ps"),
    (100.0, 0.7, "load 0.7 fF < 0.8 fF"),
    (100.0, 16.0, "load 16 fF > 15.5 fF"),
    (30.0, 20.0, "slew 30 ps < 40 ps; load 20 fF > 15.5 fF"),
])
def test_outside_grid_each_axis_and_side_slew_first_template(lib, slew, load, want):
    assert calc.outside_grid(lib, _row(INV, "A", "fall", slew, load)) == want


@pytest.mark.parametrize("slew, load, want", [
    (50.0, 3.0, ""),
    (6.0, 3.0, "slew 6 ps < 7 ps"),
    (210.0, 3.0, "slew 210 ps > 205 ps"),
    (50.0, 0.4, "load 0.4 fF < 0.5 fF"),
    (50.0, 13.0, "load 13 fF > 12.7 fF"),
])
def test_outside_grid_reads_a_load_first_template(lib, slew, load, want):
    # OR2x2's tables are (load, slew): index_1 0.5..12.7 fF is the load, index_2 7..205 ps the slew
    assert calc.outside_grid(lib, _row(OR2, "A", "rise", slew, load)) == want


def test_outside_grid_in_ns_pf_library_is_in_ps_and_ff():
    lib_ns = calc.Library(LIB_NS)
    assert calc.outside_grid(lib_ns, _row(INV, "A", "fall", 30.0, 5.0)) == "slew 30 ps < 40 ps"


def test_outside_grid_of_an_arc_without_tables_is_an_error(lib):
    with pytest.raises(IcmilError, match="no fall table"):
        calc.outside_grid(lib, dict(_row(INV, "B", "fall", 50.0, 1.0)))


# ----------------------------------------------------------------------------- `when` arcs
# A made-up library of the nine cells of the Icmil specification's first list, written by
# synthetic_library() below (no table from a shipped library, no ngspice number): the arcs the
# product's Liberty writer makes (icmil.cellmodel): a pin that switches an output in one side
# state gets one arc without `when`; one that switches it in several gets one `when` arc per
# state (its own sense, `sdf_cond` without outer parentheses) and then one default arc without
# `when` (per output edge the tables of the state with the largest delay at the largest slew and
# load; sense non_unate where the states disagree). Every table value comes from a smooth made-up
# formula whose coefficients differ per cell, output, pin, state and table, so that no two arcs
# share a number and no table is bilinear.

FIRST_LIST = {
    "NAND2xp5_ASAP7_75t_R": (("A", "B"), {"Y": ("!(A & B)", lambda v: not (v["A"] and v["B"]))}),
    "NOR3xp33_ASAP7_75t_L": (("A", "B", "C"), {"Y": ("!(A | B | C)",
                                                     lambda v: not (v["A"] or v["B"] or v["C"]))}),
    "OR2x2_ASAP7_75t_R": (("A", "B"), {"Y": ("A | B", lambda v: v["A"] or v["B"])}),
    "AOI22xp5_ASAP7_75t_SL": (("A1", "A2", "B1", "B2"),
                              {"Y": ("!((A1 & A2) | (B1 & B2))",
                                     lambda v: not ((v["A1"] and v["A2"]) or (v["B1"] and v["B2"])))}),
    "XOR2xp5_ASAP7_75t_R": (("A", "B"), {"Y": ("A ^ B", lambda v: v["A"] != v["B"])}),
    "MAJIxp5_ASAP7_75t_L": (("A", "B", "C"),
                            {"Y": ("!((A & B) | (A & C) | (B & C))",
                                   lambda v: (v["A"] + v["B"] + v["C"]) < 2)}),
    "FAx1_ASAP7_75t_R": (("A", "B", "CI"),
                         {"CON": ("!((A & B) | (A & CI) | (B & CI))",
                                  lambda v: (v["A"] + v["B"] + v["CI"]) < 2),
                          "SN": ("!(A ^ B ^ CI)", lambda v: (v["A"] + v["B"] + v["CI"]) % 2 == 0)}),
    "BUFx4_ASAP7_75t_SL": (("A",), {"Y": ("A", lambda v: bool(v["A"]))}),
    "INVx8_ASAP7_75t_R": (("A",), {"Y": ("!A", lambda v: not v["A"])}),
}
# The cells CI builds at FF and SS: the Icmil specification's [ci] fresh_sample_FF_SS and the
# inverter and buffer Yosys's ABC needs to map (icmil.unmet.ci_build).
from icmil.unmet import ci_build  # noqa: E402
SAMPLE_FF_SS = tuple(ci_build()["FF"])
SLEW_IDX = (8.0, 20.0, 45.0, 100.0, 220.0)
LOAD_IDX = (0.4, 1.1, 2.6, 5.5, 12.0)


def _coef(*key):
    """Four made-up coefficients in [0.5, 1.5) from a hash of the key."""
    h = hashlib.sha256("/".join(map(str, key)).encode()).digest()
    return [0.5 + h[k] / 256 for k in range(4)]


def _table(kind, *key, factor=1.0):
    a, b, c, d = _coef(kind, *key)
    delay = kind.startswith("cell_")
    rows = []
    for s in SLEW_IDX:
        row = []
        for l in LOAD_IDX:
            v = (6 * a + (0.18 if delay else 0.35) * b * s + (4.0 if delay else 7.5) * c * l
                 + 0.9 * d * math.sqrt(s * l))
            row.append(f"{factor * v:.5f}")
        rows.append(", ".join(row))
    return rows


def _states(inputs, fn, pin):
    side = [q for q in inputs if q != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        st = dict(zip(side, bits))
        lo, hi = fn({**st, pin: 0}), fn({**st, pin: 1})
        if bool(lo) != bool(hi):
            out.append((st, bool(hi)))
    return out


def _group(rel, sense, tables, when=None, sdf=None):
    lines = ["      timing () {", f'        related_pin : "{rel}";']
    if when:
        lines += [f'        when : "{when}";', f'        sdf_cond : "{sdf}";']
    lines += [f"        timing_sense : {sense};", "        timing_type : combinational;"]
    for kind, rows in tables.items():
        lines.append(f"        {kind} (syn_7) {{")
        lines.append("          values ( \\")
        lines.append(",\\\n".join(f'            "{r}"' for r in rows) + " \\")
        lines.append("          );")
        lines.append("        }")
    lines.append("      }")
    return "\n".join(lines)


def synthetic_arcs(cell, out, pin, factor=1.0, corner="TT"):
    """[(when text or None, sense, {table: rows})] of one pin pair, in the order written."""
    inputs, funcs = FIRST_LIST[cell]
    fn = funcs[out][1]
    states = _states(inputs, fn, pin)
    kinds = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    if len(states) == 1:
        sense = "positive_unate" if states[0][1] else "negative_unate"
        return [(None, sense, {k: _table(k, cell, out, pin, corner, factor=factor) for k in kinds})]
    arcs = []
    for st, pos in states:
        when = " & ".join(q if b else f"!{q}" for q, b in st.items())
        arcs.append((when, "positive_unate" if pos else "negative_unate",
                     {k: _table(k, cell, out, pin, when, corner, factor=factor) for k in kinds}))
    senses = {a[1] for a in arcs}
    default = {}
    for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        worst = max(arcs, key=lambda a: float(a[2][delay][-1].split(",")[-1]))
        default[delay], default[slew] = worst[2][delay], worst[2][slew]
    arcs.append((None, senses.pop() if len(senses) == 1 else "non_unate", default))
    return arcs


def synthetic_library(cells=tuple(FIRST_LIST), corner="TT", factor=1.0, name=None,
                      cell_list_comment=False):
    """The made-up Liberty text of these cells at the corner's supply and temperature (Icmil
    specification, [corners]), every table value times factor. cell_list_comment: the header
    comment the Makefile writes into a library of another cell list than its default."""
    c = spec.corner(corner)
    v, t = float(c["vdd_V"]), float(c["temperature_C"])
    name = name or f"calc_when_{corner}"
    out = [f"library ({name}) {{"]
    if cell_list_comment:
        out.append("  /* Icmil: cells of this library (CELLS, not the default list of the Makefile): "
                   + " ".join(sorted(cells)) + " */")
    out.append(f"""  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : {t:g};
  nom_voltage : {v:g};
  voltage_map (VDD, {v:g});
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_SYN) {{
    process : 1;
    temperature : {t:g};
    voltage : {v:g};
  }}
  default_operating_conditions : PVT_SYN;
  lu_table_template (syn_7) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{', '.join(f'{x:g}' for x in SLEW_IDX)}");
    index_2 ("{', '.join(f'{x:g}' for x in LOAD_IDX)}");
  }}""")
    for cell in cells:
        inputs, funcs = FIRST_LIST[cell]
        out.append(f"  cell ({cell}) {{\n    area : 0.1;")
        for k, pin in enumerate(inputs):
            a, b, cc, d = _coef("cap", cell, pin)
            rlo, rhi, flo, fhi = 0.3 * a, 0.3 * a + 0.1 * b, 0.3 * cc, 0.3 * cc + 0.1 * d
            out.append(f"""    pin ({pin}) {{
      direction : input;
      capacitance : {max(rhi, fhi):.5f};
      rise_capacitance : {rhi:.5f};
      rise_capacitance_range ({rlo:.5f}, {rhi:.5f});
      fall_capacitance : {fhi:.5f};
      fall_capacitance_range ({flo:.5f}, {fhi:.5f});
    }}""")
        for o, (text, _fn) in funcs.items():
            out.append(f'    pin ({o}) {{\n      direction : output;\n      function : "{text}";')
            if len(funcs) > 1:
                out.append(f"      capacitance : {0.05 * (1 + list(funcs).index(o)):.3f};")
            for pin in inputs:
                for when, sense, tables in synthetic_arcs(cell, o, pin, factor, corner):
                    sdf = when.replace("!", "~") if when else None
                    out.append(_group(pin, sense, tables, when, sdf))
            out.append("    }")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"


@pytest.fixture(scope="module")
def when_lib(tmp_path_factory):
    p = tmp_path_factory.mktemp("when") / "calc_when_TT.lib"
    p.write_text(synthetic_library())
    return calc.Library(p)


ALL_NET = CASES / "dcalc_all_cells.v"
ALL_TOP = "dcalc_all_cells"
AOI22, XOR2, FAX1 = "AOI22xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_R", "FAx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def all_mod():
    return verilog.read_file(ALL_NET, ALL_TOP)


@pytest.fixture(scope="module")
def when_rows(when_lib, all_mod):
    return calc.calculate(when_lib, all_mod)


def _arc_of(lib, r):
    m = lib.model(r["cell"])
    hits = [a for a in m.arcs if (a.related_pin, a.output) == (r["from_pin"], r["to_pin"])
            and (a.when or "") == r["when"]]
    assert len(hits) == 1, (r, hits)
    return hits[0]


def test_synthetic_when_library_has_every_arc_kind(when_lib):
    m = when_lib.model(AOI22)
    a1 = m.arcs_between("A1", "Y")
    assert sorted(a.when or "" for a in a1) == ["", "A2 & !B1 & !B2", "A2 & !B1 & B2", "A2 & B1 & !B2"]
    assert [a.is_default for a in a1] == [False, False, False, True]
    x = when_lib.model(XOR2)
    assert {(a.when, a.timing_sense) for a in x.arcs_between("A", "Y")} == {
        ("!B", "positive_unate"), ("B", "negative_unate"), (None, "non_unate")}
    f = when_lib.model(FAX1)
    assert f.outputs == ("CON", "SN")
    assert len(f.arcs_between("A", "CON")) == 3 and len(f.arcs_between("A", "SN")) == 5
    assert [a.timing_sense for a in f.arcs_between("A", "SN") if a.is_default] == ["non_unate"]
    assert len(when_lib.model("NOR3xp33_ASAP7_75t_L").arcs_between("A", "Y")) == 1


def test_every_arc_of_every_instance_is_calculated(when_lib, all_mod, when_rows):
    """One row per arc (each `when` arc and the default arc on their own), input edge, output edge
    of its sense and analysis; nothing more."""
    want = set()
    for inst in all_mod.instances:
        for a in when_lib.model(inst.cell).arcs:
            for e in calc.EDGES:
                for oe in calc.out_edges(a.timing_sense, a.timing_type, e):
                    for an in calc.ANALYSES:
                        want.add((inst.name, calc.arc_label(a), e, oe, an))
    got = [(r["instance"], r["arc"], r["in_edge"], r["out_edge"], r["analysis"]) for r in when_rows]
    assert len(got) == len(set(got))
    assert set(got) == want
    assert len({(r["instance"], r["arc"]) for r in when_rows}) == 66


def test_arc_rows_are_named_by_the_arc_label(when_rows):
    names = {calc.row_name(r) for r in when_rows}
    for n in ("u4/A1->Y when A2 & !B1 & B2 rise->fall max", "u4/A1->Y (default) fall->rise min",
              "u2/A->Y rise->fall max", "u5/A->Y (default) rise->rise max",
              "u5/A->Y (default) rise->fall max", "u7/CI->SN when A & B fall->rise min",
              "u7/CI->CON (default) rise->fall max"):
        assert n in names, n
    d = [r for r in when_rows if r["instance"] == "u4" and r["arc"] == "A1->Y (default)"]
    assert d and all(r["default"] is True and r["when"] == "" for r in d)
    w = [r for r in when_rows if r["instance"] == "u4" and r["when"] == "A2 & !B1 & B2"]
    assert w and all(r["default"] is False and r["arc"] == "A1->Y when A2 & !B1 & B2" for r in w)


def test_non_unate_default_arc_gives_both_output_edges(when_lib, when_rows):
    for inst, frm, to in (("u5", "A", "Y"), ("u5", "B", "Y"), ("u7", "A", "SN")):
        rows = [r for r in when_rows if (r["instance"], r["from_pin"], r["to_pin"]) == (inst, frm, to)
                and r["default"] and r["analysis"] == "max"]
        assert sorted((r["in_edge"], r["out_edge"]) for r in rows) == [
            ("fall", "fall"), ("fall", "rise"), ("rise", "fall"), ("rise", "rise")]
        assert all(r["timing_sense"] == "non_unate" for r in rows)


def test_each_row_is_looked_up_in_its_own_arcs_tables(when_lib, when_rows):
    """No row takes another arc's tables: each delay and slew is its own arc's table at the
    row's input slew and load (the `when` arcs of one pin differ at every point)."""
    for r in when_rows:
        a = _arc_of(when_lib, r)
        oe = r["out_edge"]
        d = calc.lookup(calc._table_dict(a.tables[f"cell_{oe}"]), r["in_slew_ps"], r["load_fF"])
        s = calc.lookup(calc._table_dict(a.tables[f"{oe}_transition"]), r["in_slew_ps"], r["load_fF"])
        assert r["delay_ps"] == pytest.approx(d, rel=1e-12)
        assert r["out_slew_ps"] == pytest.approx(max(s, 0.0), rel=1e-12)
    u4 = {r["arc"]: r["delay_ps"] for r in when_rows if r["instance"] == "u4" and r["from_pin"] == "A1"
          and (r["in_edge"], r["analysis"]) == ("rise", "max")}
    whens = [v for k, v in u4.items() if " when " in k]
    assert len(whens) == 3 and len({round(v, 9) for v in whens}) == 3
    # the default arc's fall tables are those of the state with the largest delay at the corner
    assert u4["A1->Y (default)"] in whens


def test_two_output_cell_loads_each_own_net(when_lib, when_rows):
    """FAx1 u7 drives n7 (CON: u8/A, u10/B) and n8 (SN: u8/B, u10/A): each output's rows carry the
    load of its own net, the output's own pin capacitance included."""
    cells = when_lib.cells
    or2, nand2 = cells[OR2]["pins"], cells[NAND2]["pins"]
    fa = cells[FAX1]["pins"]
    for out, recv in (("CON", [(or2, "A"), (nand2, "B")]), ("SN", [(or2, "B"), (nand2, "A")])):
        for edge in calc.EDGES:
            for an in calc.ANALYSES:
                want = sum(calc.pin_cap(p[pin], edge, an) for p, pin in recv) + float(fa[out]["capacitance"])
                rows = [r for r in when_rows if r["instance"] == "u7" and r["to_pin"] == out
                        and r["out_edge"] == edge and r["analysis"] == an]
                assert rows and all(r["load_fF"] == pytest.approx(want, abs=1e-12) for r in rows)
    loads = {r["to_pin"]: r["load_fF"] for r in when_rows
             if r["instance"] == "u7" and r["out_edge"] == "rise" and r["analysis"] == "max"}
    assert loads["CON"] != pytest.approx(loads["SN"])
    # each output's slew reaches its own receivers: u8/A (n7) and u8/B (n8)
    for pin, out in (("A", "CON"), ("B", "SN")):
        for an, pick in (("max", max), ("min", min)):
            for e in calc.EDGES:
                got = row(when_rows, "u8", pin, e, an)["in_slew_ps"]
                src = [r["out_slew_ps"] for r in when_rows if r["instance"] == "u7" and r["to_pin"] == out
                       and r["out_edge"] == e and r["analysis"] == an]
                assert got == pytest.approx(pick(src))


def _scaled(lib, cell, pin, when, factor, tables=("rise_transition", "fall_transition")):
    """A copy of lib with one arc's transition tables times factor (when None: the default arc)."""
    lib2 = copy.deepcopy(lib)
    hits = [a for a in lib2.cells[cell]["arcs"] if a["related_pin"] == pin and a.get("when") == when]
    assert len(hits) == 1
    for t in tables:
        hits[0]["tables"][t]["values"] = [[v * factor for v in r] for r in hits[0]["tables"][t]["values"]]
    return lib2


@pytest.mark.parametrize("when, factor", [
    (None, 3.0), (None, 0.2),                       # the default arc far above / below the rest
    ("A2 & !B1 & B2", 3.0), ("A2 & !B1 & B2", 0.2),  # a `when` arc far above / below the rest
])
def test_slew_merge_over_when_and_default_arcs_in_both_orders(when_lib, all_mod, when, factor):
    """n4 (u4/Y) feeds u5/A: -max keeps the largest slew of every u4 arc (each `when` arc and the
    default arc, every pin), -min the smallest; the planted arc is the largest (factor 3) or the
    smallest (0.2) and is the one kept by max or min accordingly (OpenSTA with
    sta_cond_default_arcs_enabled 1, tests/test_gate_dcalc.py)."""
    lib2 = _scaled(when_lib, AOI22, "A1", when, factor)
    rs = calc.calculate(lib2, all_mod)
    planted = "A1->Y (default)" if when is None else f"A1->Y when {when}"
    for an, pick in (("max", max), ("min", min)):
        for e in calc.EDGES:
            src = [r for r in rs if r["instance"] == "u4" and r["out_edge"] == e and r["analysis"] == an]
            assert len(src) == 16        # 16 negative-unate arcs, one input edge each
            got = {r["in_slew_ps"] for r in rs if r["instance"] == "u5" and r["from_pin"] == "A"
                   and r["in_edge"] == e and r["analysis"] == an}
            assert len(got) == 1
            got = got.pop()
            kept = pick(src, key=lambda r: r["out_slew_ps"])
            assert got == pytest.approx(kept["out_slew_ps"])
            assert got != pytest.approx((min if an == "max" else max)(r["out_slew_ps"] for r in src))
            if (an == "max") == (factor > 1):
                assert kept["arc"] == planted


def test_outside_grid_uses_the_rows_own_arc(when_lib):
    r = dict(instance="x", cell=AOI22, from_pin="A1", to_pin="Y", in_edge="rise", out_edge="fall",
             when="A2 & !B1 & B2", in_slew_ps=300.0, load_fF=1.0)
    assert calc.outside_grid(when_lib, r) == "slew 300 ps > 220 ps"
    with pytest.raises(IcmilError, match="A1->Y when A2 & B1 & B2: no fall table"):
        calc.outside_grid(when_lib, dict(r, when="A2 & B1 & B2"))


def test_table_without_indices_is_an_error_naming_the_arc(when_lib, all_mod):
    """The synthetic tables write no index (their template holds both): with the template's
    indices gone, the calculator names the arc whose table cannot be placed."""
    lib2 = copy.deepcopy(when_lib)
    assert all("index_1" not in t for a in lib2.cells[AOI22]["arcs"] for t in a["tables"].values())
    lib2.templates = {k: {kk: vv for kk, vv in t.items() if not kk.startswith("index")}
                      for k, t in lib2.templates.items()}
    with pytest.raises(IcmilError, match=r"arc \S+->\S+: cell_rise has no index_1 and index_2"):
        calc.calculate(lib2, all_mod)


def test_table_indices_in_the_table_or_its_template_give_the_same_rows(when_lib, all_mod, when_rows):
    """Indices written into every table (the template's numbers) give the rows the template's
    indices give."""
    lib2 = copy.deepcopy(when_lib)
    tm = lib2.templates["syn_7"]
    for c in lib2.cells.values():
        for a in c["arcs"]:
            for t in a["tables"].values():
                t["index_1"], t["index_2"] = list(tm["index_1"]), list(tm["index_2"])
    assert calc.calculate(lib2, all_mod) == when_rows


def test_cli_report_names_when_and_default_arcs(tmp_path, when_lib):
    out = tmp_path / "rep.csv"
    p = subprocess.run([sys.executable, "-m", "icmil.calc", "--liberty", str(when_lib.path),
                        "--verilog", str(ALL_NET), "--top", ALL_TOP, "--out", str(out), "--max"],
                       cwd=REPO, capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stderr
    rs = list(csv.DictReader(open(out)))
    assert {"u4/" + r["arc"] for r in rs if r["instance"] == "u4"} >= {
        "u4/A1->Y when A2 & B1 & !B2", "u4/A1->Y (default)"}
    txt = out.with_suffix(".txt").read_text()
    assert "u4/A1->Y when A2 & B1 & !B2" in txt and "u5/A->Y (default)" in txt
    assert "a row is named <instance>/<arc.key.label()>[ (default)]" in txt


# ----------------------------------------------------------------------------- wires (SPEF)

from icmil import spef as spef_mod  # noqa: E402

# Parasitics of two nets of dcalc_small.v by hand (pF, ohm): n1 (u1/Y to u2/A, u3/B, u7/B) with a
# coupling capacitor of 0.25 fF to n2, and the primary output net y1 (u5/Y to port y1).
SMALL_SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "dcalc_small"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
*D_NET n1 0.00125
*CONN
*I u1:Y O
*I u2:A I
*I u3:B I
*I u7:B I
*CAP
1 u1:Y 0.0001
2 n1:1 0.0004
3 n1:2 0.0003
4 u2:A 0.0001
5 u3:B 0.0001
6 n1:1 n2:1 0.00025
*RES
1 u1:Y n1:1 20
2 n1:1 u2:A 30
3 n1:1 n1:2 40
4 n1:2 u3:B 10
5 n1:2 u7:B 10
*END
*D_NET y1 0.0005
*CONN
*I u5:Y O
*P y1 O
*CAP
1 y1:1 0.0005
*RES
1 u5:Y y1:1 15
2 y1:1 y1 15
*END
"""
N1_WIRE_FF = 0.1 + 0.4 + 0.3 + 0.1 + 0.1 + 0.25
# n1's receivers u2/A (NAND2 A), u3/B (OR2 B), u7/B (NAND2 B) in calc_synthetic.lib
N1_PINS = {("fall", "max"): 0.478 + 0.588 + 0.602, ("rise", "min"): 0.412 + 0.489 + 0.447,
           ("rise", "max"): 0.533 + 0.561 + 0.571, ("fall", "min"): 0.391 + 0.466 + 0.463}


@pytest.fixture(scope="module")
def small_spef():
    return spef_mod.parse_text(SMALL_SPEF, "small.spef")


@pytest.fixture(scope="module")
def lumped(lib, mod, small_spef):
    wires = []
    rows = calc.calculate(lib, mod, parasitics=small_spef, mode="lumped", wire_rows=wires)
    return rows, wires


@pytest.mark.parametrize("out_edge, analysis", list(N1_PINS))
def test_lumped_load_is_wire_plus_receivers_by_the_receivers_edge(lib, lumped, out_edge, analysis):
    rows, _ = lumped
    in_edge = "rise" if out_edge == "fall" else "fall"
    r = row(rows, "u1", "A", in_edge, analysis)
    assert r["out_edge"] == out_edge
    load = N1_WIRE_FF + N1_PINS[(out_edge, analysis)]
    assert r["load_fF"] == pytest.approx(load, abs=1e-12)
    assert r["wire_fF"] == pytest.approx(N1_WIRE_FF)
    arc = [a for a in lib.model(INV).arcs][0]
    d = calc.table_value(calc._table_dict(arc.tables[f"cell_{out_edge}"]), 30.0, load,
                         lib.variables, lib.templates)
    assert r["delay_ps"] == pytest.approx(d, abs=1e-12)


def test_lumped_primary_output_adds_the_spec_load_to_the_wire(lumped):
    rows, _ = lumped
    r = row(rows, "u5", "A", "rise", "max")
    assert r["load_fF"] == pytest.approx(0.5 + float(spec.load()["sta"]["output_load_fF"]))


def test_lumped_receivers_see_the_driver_slew_and_no_wire_delay(lumped):
    rows, wires = lumped
    drv = row(rows, "u1", "A", "rise", "max")
    assert drv["wire_delay_ps"] == 0.0 and drv["receiver_slew_ps"] == drv["out_slew_ps"]
    assert drv["receivers"].startswith("u2/A 0/")
    for inst, pin in (("u2", "A"), ("u3", "B"), ("u7", "B")):
        assert row(rows, inst, pin, "fall", "max")["in_slew_ps"] == pytest.approx(drv["out_slew_ps"])
    w = [x for x in wires if x["driver"] == "u1/Y" and x["edge"] == "fall" and x["analysis"] == "max"]
    assert sorted(x["receiver"] for x in w) == ["u2/A", "u3/B", "u7/B"]
    assert all(x["wire_delay_ps"] == 0.0 and x["receiver_slew_ps"] == drv["out_slew_ps"] for x in w)


def test_nets_without_parasitics_carry_no_wire(lib, mod, small_spef, lumped, rows):
    """n2 has no *D_NET: its driver's load is its receivers' only, as without a SPEF."""
    lrows, _ = lumped
    assert row(lrows, "u2", "A", "rise", "max")["load_fF"] == pytest.approx(
        row(rows, "u2", "A", "rise", "max")["load_fF"])
    w = calc.Wires(calc.Design(lib, mod), small_spef)
    assert set(w.unannotated) == {"a", "b", "c", "n2", "n3", "n4", "y2", "y3"}


@pytest.mark.parametrize("edits, why", [
    ([("*END\n*D_NET y1", "*END\n*D_NET zz 0\n*CONN\n*P zz I\n*END\n*D_NET y1")],
     "not a net of module"),
    ([("*I u7:B I\n", ""), ("5 n1:2 u7:B 10\n", "")], "missing u7/B"),
    ([("u2:A", "u4:A")], "not on the net u4/A"),
    ([("*I u2:A I", "*I u2:A O")], "direction"),
])
def test_a_spef_that_does_not_fit_the_netlist_fails(lib, mod, edits, why):
    text = SMALL_SPEF
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    s = spef_mod.parse_text(text, "small.spef")
    with pytest.raises(IcmilError, match=why):
        calc.calculate(lib, mod, parasitics=s)


def test_ceff_mode_shields_part_of_the_wire(lib, mod, small_spef, lumped):
    rows, _ = lumped
    wires = []
    crows = calc.calculate(lib, mod, parasitics=small_spef, mode="ceff", wire_rows=wires)
    c = row(crows, "u1", "A", "rise", "max")
    l_ = row(rows, "u1", "A", "rise", "max")
    assert c["c_near_fF"] + c["c_far_fF"] == pytest.approx(l_["load_fF"])
    assert c["c_near_fF"] <= c["load_fF"] <= l_["load_fF"] + 1e-12
    assert c["ceff_algorithm"] in ("pi", "capacitive")
    w = [x for x in wires if x["driver"] == "u1/Y" and x["analysis"] == "max"]
    assert w and all(x["wire_delay_ps"] > 0 and x["receiver_slew_ps"] >= c["out_slew_ps"] - 1e-9
                     for x in w if x["edge"] == c["out_edge"])
    with pytest.raises(IcmilError, match="wire mode"):
        calc.calculate(lib, mod, parasitics=small_spef, mode="elmore")


def test_cli_with_spef_writes_wire_columns_and_wire_rows(tmp_path):
    sp = tmp_path / "small.spef"
    sp.write_text(SMALL_SPEF)
    out = tmp_path / "rep.csv"
    p = subprocess.run([sys.executable, "-m", "icmil.calc", "--liberty", str(LIB), "--verilog",
                        str(NET), "--top", TOP, "--out", str(out), "--spef", str(sp)],
                       cwd=REPO, capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stderr
    rs = list(csv.DictReader(open(out)))
    assert list(rs[0].keys()) == list(calc.COLUMNS + calc.WIRE_COLUMNS) + ["outside_grid"]
    u1 = [r for r in rs if r["instance"] == "u1"]
    assert all(r["mode"] == "lumped" and float(r["wire_delay_ps"]) == 0.0 for r in u1)
    wires = list(csv.DictReader(open(tmp_path / "rep_wires.csv")))
    assert list(wires[0].keys()) == list(calc.WIRE_ROW_COLUMNS)
    txt = out.with_suffix(".txt").read_text()
    assert "parasitics:" in txt and "wire mode lumped" in txt and "wire_ps" in txt
    assert "without wires:    8 net(s)" in txt
    p = subprocess.run([sys.executable, "-m", "icmil.calc", "--liberty", str(LIB), "--verilog",
                        str(NET), "--top", TOP, "--out", str(out), "--mode", "ceff"],
                       cwd=REPO, capture_output=True, text=True, timeout=120)
    assert p.returncode == 1 and "--mode goes with --spef" in p.stderr
