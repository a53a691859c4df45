"""Tests of the delay calculator (icmil/calc.py) and the netlist reader (icmil/verilog.py).

Hand-computed numbers only; the comparison with OpenSTA is in tests/test_gate_dcalc.py.
"""
import copy
import csv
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
    "wire [3:0] w;",
    "NAND2xp5_ASAP7_75t_R u1 (a, b, y);",
    "NAND2xp5_ASAP7_75t_R u1 (.A(1'b0), .B(b), .Y(y));",
])
def test_verilog_reader_refuses_what_it_cannot_read(body):
    text = f"module t (a, b, y); input a, b; output y; {body} endmodule"
    with pytest.raises(IcmilError):
        verilog.parse_text(text)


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
