"""The reference's own Liberty function reader (icmil.reference.logic), the arcs a cell must
have, and the reading of table axes from lu_table_template (liberty_io + judge.table_axes)."""
import itertools

import pytest

from icmil import REPO, IcmilError, liberty_io
from icmil.reference import judge, logic


def truth(expr, pins):
    e = logic.parse_function(expr)
    return [e.evaluate(dict(zip(pins, bits))) for bits in itertools.product((0, 1), repeat=len(pins))]


# ---- parsing and evaluation ------------------------------------------------------------------
@pytest.mark.parametrize("expr, pins, want", [
    ("!A", ["A"], [1, 0]),
    ("A'", ["A"], [1, 0]),
    ("(A & B)", ["A", "B"], [0, 0, 0, 1]),
    ("A * B", ["A", "B"], [0, 0, 0, 1]),
    ("A B", ["A", "B"], [0, 0, 0, 1]),
    ("A | B", ["A", "B"], [0, 1, 1, 1]),
    ("A + B", ["A", "B"], [0, 1, 1, 1]),
    ("A ^ B", ["A", "B"], [0, 1, 1, 0]),
    ("!(A & B)", ["A", "B"], [1, 1, 1, 0]),
    ("(A B)'", ["A", "B"], [1, 1, 1, 0]),
    ("(!A & !B) | (A & B)", ["A", "B"], [1, 0, 0, 1]),
    ('"(A | B)"', ["A", "B"], [0, 1, 1, 1]),
    ("A | 0", ["A"], [0, 1]),
    ("A & 1", ["A"], [0, 1]),
    ("1", ["A"], [1, 1]),
    ("A1 & A2", ["A1", "A2"], [0, 0, 0, 1]),
])
def test_operators_and_constants(expr, pins, want):
    assert truth(expr, pins) == want


@pytest.mark.parametrize("expr, pins, want", [
    # inversion first, then ^, then and, then or (Liberty order), left to right
    ("A | B & C", ["A", "B", "C"], [0, 0, 0, 1, 1, 1, 1, 1]),      # A | (B & C)
    ("A & B | C", ["A", "B", "C"], [0, 1, 0, 1, 0, 1, 1, 1]),      # (A & B) | C
    ("A ^ B & C", ["A", "B", "C"], [0, 0, 0, 1, 0, 1, 0, 0]),      # (A ^ B) & C
    ("A & B ^ C", ["A", "B", "C"], [0, 0, 0, 0, 0, 1, 1, 0]),      # A & (B ^ C)
    ("!A & B", ["A", "B"], [0, 1, 0, 0]),                          # (!A) & B
    ("A B' + C", ["A", "B", "C"], [0, 1, 0, 1, 1, 1, 0, 1]),       # (A & !B) | C
    ("A !B", ["A", "B"], [0, 0, 1, 0]),
    ("!!A", ["A"], [0, 1]),
    ("A''", ["A"], [0, 1]),
])
def test_precedence(expr, pins, want):
    assert truth(expr, pins) == want


def test_pins_in_order_of_appearance():
    assert logic.parse_function("(B & A) | !B ^ C").pins() == ["B", "A", "C"]
    assert logic.parse_function("1").pins() == []


@pytest.mark.parametrize("expr, why", [
    ("", "empty"), ("A &", "missing at the end"), ("& A", "missing before '&'"),
    ("(A | B", "not closed"), ("A | B)", "unexpected ')'"), ("A ~ B", "cannot read '~ B'"),
    ("A - B", "cannot read '- B'"), ("2", "cannot read '2'"), ("10", "cannot read '10'"),
    ("A | | B", "missing before '|'"), ("()", "missing before ')'"),
])
def test_garbled_functions_are_refused(expr, why):
    with pytest.raises(IcmilError, match="function") as ei:
        logic.parse_function(expr)
    assert why in str(ei.value)


def test_evaluate_without_a_pin_value_is_an_error():
    with pytest.raises(IcmilError, match="no value given for pin B"):
        logic.parse_function("A & B").evaluate({"A": 1})


def test_not_a_string_is_refused():
    with pytest.raises(IcmilError):
        logic.parse_function(None)


# ---- required and missing arcs ---------------------------------------------------------------
def cell(function, arcs, ins=("A", "B"), name="X"):
    pins = {p: {"direction": "input"} for p in ins}
    pins["Y"] = {"direction": "output"}
    if function is not None:
        pins["Y"]["function"] = function
    return {"name": name, "pins": pins,
            "arcs": [{"pin": "Y", "related_pin": r, "tables": {}} for r in arcs]}


@pytest.mark.parametrize("function, want", [
    ("(A | B)", [("A", "Y"), ("B", "Y")]),
    ("!(A & B)", [("A", "Y"), ("B", "Y")]),
    ("A ^ B", [("A", "Y"), ("B", "Y")]),
    ("A", [("A", "Y")]),                        # B is an input the function ignores
    ("A | (A & B)", [("A", "Y")]),              # absorbed: B never flips Y
    ("B | !B", []),                             # constant 1 in disguise
    ("0", []),
])
def test_required_arcs_follow_what_the_function_depends_on(function, want):
    assert logic.required_arcs(cell(function, [])) == want


def test_required_arcs_two_outputs_in_pin_order():
    c = {"name": "HA", "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                "CON": {"direction": "output", "function": "!(A & B)"},
                                "SN": {"direction": "output", "function": "!A"}}, "arcs": []}
    assert logic.required_arcs(c) == [("A", "CON"), ("B", "CON"), ("A", "SN")]


def test_missing_arcs_names_each_missing_arc():
    assert logic.missing_arcs(cell("(A | B)", ["A", "B"])) == []
    m = logic.missing_arcs(cell("(A | B)", ["A"], name="OR2x2_ASAP7_75t_R"))
    assert len(m) == 1 and "OR2x2_ASAP7_75t_R" in m[0] and "B->Y" in m[0]
    m = logic.missing_arcs(cell("(A | B)", [], name="OR2"))
    assert [("A->Y" in x, "B->Y" in x) for x in m] == [(True, False), (False, True)]


def test_a_group_with_two_related_pins_counts_for_both():
    assert logic.missing_arcs(cell("(A | B)", ["A B"])) == []


def test_an_arc_on_another_output_does_not_count():
    c = cell("(A | B)", ["A"])
    c["arcs"].append({"pin": "Z", "related_pin": "B", "tables": {}})
    assert len(logic.missing_arcs(c)) == 1


@pytest.mark.parametrize("function, why", [
    (None, "output Y has no function"), ("", "output Y has no function"),
    ("A ~ B", "cannot read"), ("(A | C)", "names C, not an input pin"),
])
def test_missing_arcs_cannot_run_without_a_readable_function(function, why):
    with pytest.raises(IcmilError, match=why):
        logic.missing_arcs(cell(function, ["A", "B"]))


def test_missing_arcs_on_a_cell_without_output_fails():
    with pytest.raises(IcmilError, match="no output pin"):
        logic.missing_arcs({"name": "X", "pins": {"A": {"direction": "input"}}, "arcs": []})


def test_logic_is_its_own_parser():
    """logic.py imports nothing of the product (boolfn, netlist, characterise) and calls no eval."""
    src = (REPO / "icmil" / "reference" / "logic.py").read_text()
    imports = [ln for ln in src.splitlines() if ln.startswith(("import ", "from "))]
    assert imports == ["import itertools", "import re", "from .. import IcmilError"]
    assert "eval(" not in src


# ---- table axes from lu_table_template -------------------------------------------------------
LIB = """library (axes) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (slew_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4");
    index_2 ("10, 20");
  }
  lu_table_template (load_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("10, 20");
    index_2 ("1, 2, 4");
  }
  lu_table_template (odd) {
    variable_1 : input_net_transition;
    variable_2 : related_out_total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (C) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (slew_load) { index_1 ("1, 2, 4"); index_2 ("10, 20");
          values ("11, 12", "21, 22", "41, 42"); }
        cell_fall (load_slew) { index_1 ("10, 20"); index_2 ("1, 2, 4");
          values ("11, 21, 41", "12, 22, 42"); }
        rise_transition (odd) { values ("1, 2", "3, 4"); }
        fall_transition (load_slew) { values ("11, 21, 41", "12, 22, 42"); }
      }
    }
  }
}
"""


def test_liberty_io_reads_template_variables():
    lib = liberty_io.parse_text(LIB)
    t = lib["header"]["templates"]
    assert t["slew_load"]["variable_1"] == "input_net_transition"
    assert t["slew_load"]["variable_2"] == "total_output_net_capacitance"
    assert t["load_slew"]["variable_1"] == "total_output_net_capacitance"
    assert t["load_slew"]["index_2"] == [1.0, 2.0, 4.0]
    tabs = lib["cells"]["C"]["arcs"][0]["tables"]
    assert tabs["cell_rise"]["template"] == "slew_load"
    assert tabs["cell_fall"]["template"] == "load_slew"


def test_table_axes_slew_first_and_transposed_give_the_same_table():
    lib = liberty_io.parse_text(LIB)
    h, tabs = lib["header"], lib["cells"]["C"]["arcs"][0]["tables"]
    want = ([1.0, 2.0, 4.0], [10.0, 20.0], [[11.0, 12.0], [21.0, 22.0], [41.0, 42.0]])
    assert judge.table_axes(h, tabs["cell_rise"]) == want
    assert judge.table_axes(h, tabs["cell_fall"]) == want
    # indices taken from the template when the table writes none
    assert judge.table_axes(h, tabs["fall_transition"]) == want
    # and the interpolation on it reads the same value (off-grid on both axes, last interval)
    s, ld, v = judge.table_axes(h, tabs["cell_fall"])
    assert judge.bilinear(s, ld, v, 3.0, 15.0) == pytest.approx(0.5 * (31.0 + 32.0))


def test_table_axes_refuses_an_unknown_variable():
    lib = liberty_io.parse_text(LIB)
    with pytest.raises(IcmilError, match="related_out_total_output_net_capacitance"):
        judge.table_axes(lib["header"], lib["cells"]["C"]["arcs"][0]["tables"]["rise_transition"])


def test_table_axes_refuses_an_undefined_or_missing_template_and_a_bad_shape():
    h = liberty_io.parse_text(LIB)["header"]
    tab = dict(template="slew_load", index_1=[1, 2, 4], index_2=[10, 20], values=[[1, 2], [3, 4]])
    with pytest.raises(IcmilError, match="not 3 x 2"):
        judge.table_axes(h, tab)
    with pytest.raises(IcmilError, match="'nosuch' is not defined"):
        judge.table_axes(h, dict(tab, template="nosuch"))
    with pytest.raises(IcmilError, match="names no lu_table_template"):
        judge.table_axes(h, dict(tab, template=None))
    h2 = {"templates": {"t": {"variable_1": "input_net_transition",
                              "variable_2": "total_output_net_capacitance",
                              "variable_3": "related_pin_transition"}}}
    with pytest.raises(IcmilError, match="variable_3"):
        judge.table_axes(h2, dict(tab, template="t"))
    h3 = {"templates": {"t": {"variable_1": "input_net_transition",
                              "variable_2": "input_net_transition"}}}
    with pytest.raises(IcmilError, match="either order"):
        judge.table_axes(h3, dict(tab, template="t"))
