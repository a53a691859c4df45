"""Gate B (icmil.gates.pincap): the measurement conditions read from the Liberty under test, the
mapping of every side state onto the Liberty attributes (least and greatest in both orders,
source runs excluded), the judge on both sides of both terms, the required arcs, the charge-split
CSV, and whole-gate runs: against a stub reference (tests/cases/pincap_stub_TT.lib and FAKE_CAPS
below) where only the judge is exercised, and against ngspice on the small Liberty written from
the reference's own runs (tests/cases/ref_small_TT_plain.lib). A two-output cell: a stub full
adder (tests/cases/pincap_stub_fa_TT.lib: every output loaded, or every output held) and FAx1 on
ngspice (tests/cases/unseen_when_TT_plain.lib). Every test that expects a failure checks the
failing item and its figure or reason."""
import csv
import json
import math
import re
from pathlib import Path

import pytest

from icmil import IcmilError
from icmil.gates import pincap, tools
from icmil.reference import cell as refcell
from icmil.reference import judge, sim

import fake_tools

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "ref_small_TT_plain.lib"
STUB = CASES / "pincap_stub_TT.lib"
NAND2 = "NAND2xp5_ASAP7_75t_R"
INV8 = "INVx8_ASAP7_75t_R"
LIM = pincap.limits()
REL, FLOOR = LIM["rel"], LIM["abs_fF"]


def ap(x):
    """pytest.approx without its absolute floor of 1e-12 (values here are in s and F)."""
    return pytest.approx(x, rel=1e-9, abs=0)


def test_limits_come_from_the_specification():
    from icmil import spec
    acc = spec.accuracy()
    assert (LIM["rel"], LIM["abs_fF"]) == (acc["pin_cap_rel"], acc["pin_cap_abs_fF"])
    assert "[pin_capacitance]" in LIM["source"] and "[accuracy]" in LIM["source"]


@pytest.mark.parametrize("ref,allowed", [
    (4 * FLOOR / REL, 4 * FLOOR),        # relative term the larger
    (0.5 * FLOOR / REL, FLOOR),          # absolute floor the larger
])
@pytest.mark.parametrize("sign", [+1, -1])
def test_judge_limits_each_term_each_side(ref, allowed, sign):
    eps = 1e-3 * allowed
    assert judge.judge(ref + sign * (allowed + eps), ref, REL, FLOOR)["ok"] is False
    assert judge.judge(ref + sign * (allowed - eps), ref, REL, FLOOR)["ok"] is True


# ---- conditions ------------------------------------------------------------------------------
def _tables(tmpl, i1, i2, names=("cell_rise", "cell_fall")):
    vals = [[float(10 * a + b) for b in range(len(i2))] for a in range(len(i1))]
    return {n: dict(template=tmpl, index_1=list(i1), index_2=list(i2), values=vals) for n in names}


def _cell(arcs, outs=("Y",)):
    pins = {o: {"direction": "output"} for o in outs}
    pins["A"] = {"direction": "input"}
    return {"name": "c", "pins": pins,
            "arcs": [dict(pin=o, related_pin="A", tables=t) for o, t in arcs]}


HDR = {"templates": {
    "sl": {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"},
    "ls": {"variable_1": "total_output_net_capacitance", "variable_2": "input_net_transition"},
    "bad": {"variable_1": "input_net_transition", "variable_2": "related_out_total_output_net_capacitance"},
}}


def test_condition_is_geometric_middle_of_slew_and_least_load():
    cond = pincap.condition(HDR, _cell([("Y", _tables("sl", [10, 20, 40, 80], [0.5, 1, 2, 4]))]),
                            1e-12, 1e-15)
    assert cond["slew_lib"] == pytest.approx(math.sqrt(10 * 80))     # not 40 (median) nor 45 (mean)
    assert cond["slew_s"] == ap(math.sqrt(800) * 1e-12)
    assert cond["loads_lib"] == {"Y": 0.5} and cond["loads_f"]["Y"] == ap(0.5e-15)
    kit = pincap.condition(HDR, _cell([("Y", _tables("sl", [5, 10, 20, 40, 80, 160, 320],
                                                     [5.76, 11.52, 23.04]))]), 1e-12, 1e-15)
    assert kit["slew_lib"] == pytest.approx(40.0) and kit["loads_lib"] == {"Y": 5.76}


def test_condition_reads_the_template_order():
    """A template naming the load first: index_1 is the load axis."""
    cond = pincap.condition(HDR, _cell([("Y", _tables("ls", [1, 2, 4, 8], [5, 20, 80, 320]))]),
                            1e-12, 1e-15)
    assert cond["slew_lib"] == pytest.approx(40.0) and cond["loads_lib"] == {"Y": 1.0}


def test_condition_converts_the_header_units():
    cond = pincap.condition(HDR, _cell([("Y", _tables("sl", [0.01, 0.08], [0.0005, 0.004]))]),
                            1e-9, 1e-12)
    assert cond["slew_s"] == ap(math.sqrt(800) * 1e-12)
    assert cond["loads_f"]["Y"] == ap(0.5e-15)


def test_condition_every_output_gets_its_own_least_load():
    cond = pincap.condition(HDR, _cell([("Y", _tables("sl", [10, 80], [0.5, 4])),
                                        ("Z", _tables("sl", [10, 80], [2, 16]))], outs=("Y", "Z")),
                            1e-12, 1e-15)
    assert cond["loads_lib"] == {"Y": 0.5, "Z": 2.0}


@pytest.mark.parametrize("arcs,outs,why", [
    ([("Y", {**_tables("sl", [10, 80], [0.5, 4], ("cell_rise",)),
             **_tables("sl", [10, 40], [0.5, 4], ("cell_fall",))})], ("Y",), "different slew axes"),
    ([("Y", {**_tables("sl", [10, 80], [0.5, 4], ("cell_rise",)),
             **_tables("sl", [10, 80], [1, 4], ("cell_fall",))})], ("Y",), "different load axes"),
    ([("Y", _tables("sl", [10, 80], [0.5, 4]))], ("Y", "Z"), "output Z has no timing table"),
    ([], ("Y",), "no timing table"),
    ([("Y", _tables("bad", [10, 80], [0.5, 4]))], ("Y",), "variables"),
    ([("Y", _tables("nosuch", [10, 80], [0.5, 4]))], ("Y",), "not defined"),
    ([("Y", _tables("sl", [0, 80], [0.5, 4]))], ("Y",), "geometric middle"),
])
def test_condition_that_is_not_one_value_fails(arcs, outs, why):
    with pytest.raises(IcmilError, match=why):
        pincap.condition(HDR, _cell(arcs, outs), 1e-12, 1e-15)


# ---- expected values and the split (least / greatest in both orders) -------------------------
def _m(*rows):
    return [dict(state=s, kind=k, C=c) for s, k, c in rows]


@pytest.mark.parametrize("order", [0, 1])
def test_expected_least_and_greatest_over_every_state_both_orders(order):
    rise = [("A=0,B=1", "switching", 0.61), ("A=1,B=0", "switching", 0.72),
            ("A=0,B=0", "holding", 0.40), ("A=1,B=1", "holding", 0.45)]
    fall = [("A=0,B=1", "switching", 0.55), ("A=1,B=0", "holding", 0.35)]
    if order:
        rise, fall = rise[::-1], fall[::-1]
    exp = pincap.expected({"rise": _m(*rise), "fall": _m(*fall)})
    assert (exp["rise_capacitance_range[0]"]["value"], exp["rise_capacitance_range[0]"]["state"]) == (0.40, "A=0,B=0")
    assert (exp["rise_capacitance_range[1]"]["value"], exp["rise_capacitance_range[1]"]["state"]) == (0.72, "A=1,B=0")
    assert exp["rise_capacitance"]["value"] == 0.72 and exp["rise_capacitance"]["kind"] == "switching"
    assert (exp["fall_capacitance_range[0]"]["value"], exp["fall_capacitance_range[1]"]["value"]) == (0.35, 0.55)
    assert exp["capacitance"] == dict(value=0.72, edge="rise", state="A=1,B=0", kind="switching")


@pytest.mark.parametrize("rise,fall,edge", [(0.7, 0.9, "fall"), (0.9, 0.7, "rise")])
def test_capacitance_is_larger_of_rise_and_fall_both_orders(rise, fall, edge):
    exp = pincap.expected({"rise": _m(("-", "switching", rise)), "fall": _m(("-", "switching", fall))})
    assert exp["capacitance"]["value"] == 0.9 and exp["capacitance"]["edge"] == edge


@pytest.mark.parametrize("src", [0.1, 9.9])
def test_source_runs_are_not_side_states(src):
    meas = {e: _m(("B=0", "switching", 0.6), ("B=1", "switching", 0.7), ("B=0", "source", src))
            for e in ("rise", "fall")}
    exp = pincap.expected(meas)
    assert exp["rise_capacitance_range[0]"]["value"] == 0.6
    assert exp["rise_capacitance_range[1]"]["value"] == 0.7 and exp["capacitance"]["value"] == 0.7


def test_expected_needs_a_sensitising_state():
    with pytest.raises(IcmilError, match="fall: no sensitising"):
        pincap.expected({"rise": _m(("-", "switching", 1.0)), "fall": _m(("B=0", "holding", 1.0))})


@pytest.mark.parametrize("order", [0, 1])
def test_split_held_part_is_least_holding_both_orders(order):
    rows = [("A=1,C=1", "switching", 0.80), ("A=0,C=0", "holding", 0.50),
            ("A=0,C=1", "holding", 0.42), ("A=1,C=0", "holding", 0.47)]
    if order:
        rows = rows[::-1]
    sp = pincap.split({"rise": _m(*rows), "fall": _m(*rows)})
    sw = sp[("rise", "A=1,C=1", "switching")]
    assert (sw["held"], sw["held_state"], sw["miller"]) == (0.42, "A=0,C=1", pytest.approx(0.38))
    assert sp[("fall", "A=0,C=0", "holding")]["miller"] is None
    assert sp[("fall", "A=0,C=0", "holding")]["held"] == 0.42
    assert set(sp) == {(e, r[0], r[1]) for e in ("rise", "fall") for r in rows}


@pytest.mark.parametrize("order", [0, 1])
def test_split_without_holding_state_takes_least_source_both_orders(order):
    rows = [("B=0", "switching", 0.60), ("B=1", "switching", 0.70),
            ("B=0", "source", 0.45), ("B=1", "source", 0.41)]
    if order:
        rows = rows[::-1]
    sp = pincap.split({"rise": _m(*rows), "fall": _m(*rows)})
    assert set(sp) == {(e, s, k) for e in ("rise", "fall") for s, k, _ in rows}
    r = sp[("rise", "B=0", "switching")]
    assert (r["held"], r["held_state"], r["held_kind"]) == (0.41, "source", "source")
    assert r["miller"] == pytest.approx(0.19)
    assert sp[("rise", "B=0", "source")]["miller"] is None


# ---- stub reference: whole gate without ngspice ----------------------------------------------
FAKE_CAPS = {   # (cell, pin, edge, state, kind): fF, the values written in tests/cases/pincap_stub_TT.lib
    ("STUBNAND2", "A", "rise", "B=1", "switching"): 0.50, ("STUBNAND2", "A", "rise", "B=0", "holding"): 0.40,
    ("STUBNAND2", "A", "fall", "B=1", "switching"): 0.45, ("STUBNAND2", "A", "fall", "B=0", "holding"): 0.38,
    ("STUBNAND2", "B", "rise", "A=1", "switching"): 0.52, ("STUBNAND2", "B", "rise", "A=0", "holding"): 0.30,
    ("STUBNAND2", "B", "fall", "A=1", "switching"): 0.55, ("STUBNAND2", "B", "fall", "A=0", "holding"): 0.29,
    ("STUBXOR2", "A", "rise", "B=0", "switching"): 0.60, ("STUBXOR2", "A", "rise", "B=1", "switching"): 0.70,
    ("STUBXOR2", "A", "rise", "B=0", "source"): 0.45, ("STUBXOR2", "A", "rise", "B=1", "source"): 0.48,
    ("STUBXOR2", "A", "fall", "B=0", "switching"): 0.66, ("STUBXOR2", "A", "fall", "B=1", "switching"): 0.58,
    ("STUBXOR2", "A", "fall", "B=0", "source"): 0.44, ("STUBXOR2", "A", "fall", "B=1", "source"): 0.47,
    ("STUBXOR2", "B", "rise", "A=0", "switching"): 0.62, ("STUBXOR2", "B", "rise", "A=1", "switching"): 0.57,
    ("STUBXOR2", "B", "rise", "A=0", "source"): 0.41, ("STUBXOR2", "B", "rise", "A=1", "source"): 0.43,
    ("STUBXOR2", "B", "fall", "A=0", "switching"): 0.59, ("STUBXOR2", "B", "fall", "A=1", "switching"): 0.64,
    ("STUBXOR2", "B", "fall", "A=0", "source"): 0.42, ("STUBXOR2", "B", "fall", "A=1", "source"): 0.40,
    ("STUBINV", "A", "rise", "-", "switching"): 2.40, ("STUBINV", "A", "rise", "-", "source"): 1.90,
    ("STUBINV", "A", "fall", "-", "switching"): 2.30, ("STUBINV", "A", "fall", "-", "source"): 1.85,
}
FUNCS = {"STUBNAND2": (["A", "B"], lambda v: 1 - (v["A"] & v["B"])),
         "STUBXOR2": (["A", "B"], lambda v: v["A"] ^ v["B"]),
         "STUBINV": (["A"], lambda v: 1 - v["A"])}
STUB_CELLS = tuple(FUNCS)


class FakeRef(refcell.CellRef):
    """The reference's own state logic (pin_states, state_label) over a given function; each
    pin_cap_run returns the FAKE_CAPS value of its pin, edge, state and kind and is recorded."""
    caps, calls, fail = FAKE_CAPS, [], set()

    def __init__(self, cell, kind, corner, run_root):
        self.cell, self.kind = cell, kind
        self.inputs, f = FUNCS[cell]
        self.outputs = ["Y"]
        import itertools
        self._truth = {c: {"Y": f(dict(zip(self.inputs, c)))}
                       for c in itertools.product((0, 1), repeat=len(self.inputs))}

    def pin_cap_run(self, pin, rising, side, slew_s, th, loads=None, held=(), key=None):
        state = self.state_label(pin, side)
        if held:
            kind = "source"
        else:
            kind = "switching" if self._value(pin, side, 0) != self._value(pin, side, 1) else "holding"
        edge = "rise" if rising else "fall"
        FakeRef.calls.append(dict(cell=self.cell, pin=pin, edge=edge, state=state, kind=kind,
                                  slew_s=slew_s, loads=dict(loads or {}), held=list(held)))
        if (self.cell, pin, edge, state, kind) in FakeRef.fail:
            raise IcmilError(f"stub run failed: {self.cell} {pin} {edge} {state} {kind}")
        return self.caps[(self.cell, pin, edge, state, kind)] * 1e-15


@pytest.fixture
def stub(monkeypatch, tmp_path):
    monkeypatch.setattr(pincap, "new_ref", FakeRef)
    monkeypatch.setattr(FakeRef, "caps", dict(FAKE_CAPS))
    monkeypatch.setattr(FakeRef, "calls", [])
    monkeypatch.setattr(FakeRef, "fail", set())
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    return FakeRef


def _gate(tmp_path, text=None, cells=STUB_CELLS, lib_path=None, extra=()):
    if lib_path is None:
        lib_path = tmp_path / "under_test.lib"
        lib_path.write_text(STUB.read_text() if text is None else text)
    args = ["--liberty", str(lib_path), "--netlist", "plain", "--corner", "TT", *extra]
    if cells:
        args += ["--cells", *cells]
    rc = pincap.main(args)
    doc = json.loads((tmp_path / "build" / "gates" / "pincap_TT_plain.json").read_text())
    assert set(doc) == {"gate", "figure", "limit", "passed", "summary", "items"}
    assert (rc == 0) == doc["passed"]
    return rc, doc


def _failed(doc):
    return {i["item"]: i for i in doc["items"] if not i["passed"]}


def _item(doc, name):
    hits = [i for i in doc["items"] if i["item"] == name]
    assert len(hits) == 1, name
    return hits[0]


def _set_attr(text, cell, pin, attr, value):
    """Replace one pin attribute (a number, or a range end as 'x_range[k]') in the Liberty text."""
    c = text.index(f"cell ({cell})")
    a = text.index(f"pin ({pin})", c)
    b = text.index("}", a)
    seg = text[a:b]
    if attr.endswith("]"):
        name, k = attr[:-3], int(attr[-2])
        m = re.search(rf"\b{name} \(([-\d.e]+), ([-\d.e]+)\);", seg)
        ends = [m.group(1), m.group(2)]
        ends[k] = f"{value:.6f}"
        new = seg.replace(m.group(0), f"{name} ({ends[0]}, {ends[1]});")
    else:
        m = re.search(rf"(?<![_\w]){attr} : [-\d.e]+;", seg)
        new = seg.replace(m.group(0), f"{attr} : {value:.6f};")
    assert new != seg
    return text[:a] + new + text[b:]


def _drop(text, cell, pin, pattern):
    c = text.index(f"cell ({cell})")
    a = text.index(f"pin ({pin})", c)
    b = text.index("}", a)
    seg = text[a:b]
    new = re.sub(pattern, "", seg)
    assert new != seg
    return text[:a] + new + text[b:]


def test_stub_gate_passes_and_names_every_state(stub, tmp_path, capsys):
    rc, doc = _gate(tmp_path)
    out = capsys.readouterr().out
    assert rc == 0, out
    assert "pincap TT plain: PASS" in out
    assert "sqrt" in out and "28.284" in out and "40" in out and "0.5-2 fF" in out
    cond = doc["figure"]["condition"]
    assert cond["STUBNAND2"]["slew_ps"] == pytest.approx(math.sqrt(800))
    assert cond["STUBXOR2"]["slew_ps"] == pytest.approx(40.0) and cond["STUBXOR2"]["loads_fF"] == {"Y": 1.0}
    assert cond["STUBINV"]["loads_fF"] == {"Y": 2.0}
    assert _item(doc, "STUBNAND2 B capacitance")["from_state"] == "fall A=1 (switching)"
    assert _item(doc, "STUBNAND2 A rise_capacitance_range[0]")["from_state"] == "rise B=0 (holding)"
    assert _item(doc, "STUBXOR2 A rise_capacitance_range[1]")["state"] == "B=1"
    assert _item(doc, "STUBXOR2 B rise_capacitance_range[1]")["state"] == "A=0"
    assert _item(doc, "STUBXOR2 arcs")["passed"] and _item(doc, "STUBXOR2 arcs")["required"] == ["A->Y", "B->Y"]
    assert not any(i["item"].startswith("STUBINV A") and "range" in i["item"] for i in doc["items"])
    n_values = 2 * 7 + 2 * 7 + 3                 # range ends, edge values and capacitance; INV no range
    assert doc["figure"]["n_compared"] == n_values


def test_stub_runs_every_state_at_the_conditions(stub, tmp_path):
    _gate(tmp_path)
    got = {(c["cell"], c["pin"], c["edge"], c["state"], c["kind"]) for c in stub.calls}
    assert got == set(FAKE_CAPS) and len(stub.calls) == len(FAKE_CAPS)
    for c in stub.calls:
        want_slew = 40e-12 if c["cell"] == "STUBXOR2" else math.sqrt(800) * 1e-12
        assert c["slew_s"] == ap(want_slew)
        if c["kind"] == "source":
            assert c["held"] == ["Y"] and c["loads"] == {}
        else:
            load = {"STUBNAND2": 0.5e-15, "STUBXOR2": 1e-15, "STUBINV": 2e-15}[c["cell"]]
            assert c["held"] == [] and c["loads"] == {"Y": ap(load)}
    assert not any(c["kind"] == "source" for c in stub.calls if c["cell"] == "STUBNAND2")


# The limit on each side and term: (cell, pin, attribute, reference value in fF)
REL_CASE = ("STUBINV", "A", "rise_capacitance", 2.40)          # 5 % = 0.12 fF > floor
FLOOR_CASE = ("STUBNAND2", "B", "fall_capacitance_range[0]", 0.29)   # 5 % = 0.0145 fF < floor


@pytest.mark.parametrize("case", [REL_CASE, FLOOR_CASE], ids=["relative", "floor"])
@pytest.mark.parametrize("sign", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("outside", [True, False], ids=["past", "inside"])
def test_stub_gate_limit_each_side_and_term(stub, tmp_path, case, sign, outside):
    cell, pin, attr, ref = case
    allowed = max(REL * ref, FLOOR)
    delta = allowed * (1.01 if outside else 0.99)
    text = _set_attr(STUB.read_text(), cell, pin, attr, ref + sign * delta)
    rc, doc = _gate(tmp_path, text, cells=(cell,))
    name = f"{cell} {pin} {attr}"
    it = _item(doc, name)
    assert it["error_fF"] == pytest.approx(delta, abs=2e-6)
    assert it["allowed_fF"] == pytest.approx(allowed)
    if outside:
        assert rc == 1 and set(_failed(doc)) == {name}
    else:
        assert rc == 0 and it["passed"]


def test_stub_one_value_off_fails_that_item_only(stub, tmp_path):
    text = _set_attr(STUB.read_text(), "STUBXOR2", "B", "fall_capacitance_range[1]", 0.64 * 1.2)
    rc, doc = _gate(tmp_path, text)
    f = _failed(doc)
    assert rc == 1 and set(f) == {"STUBXOR2 B fall_capacitance_range[1]"}
    it = f["STUBXOR2 B fall_capacitance_range[1]"]
    assert it["error_fF"] == pytest.approx(0.128, abs=1e-5) and it["from_state"] == "fall A=1 (switching)"
    assert sum(i["passed"] for i in doc["items"]) == len(doc["items"]) - 1


def test_stub_every_side_state_is_judged(stub, tmp_path):
    """The second sensitising state of XOR2 B rise becomes the least: a library whose range came
    from the other state only fails at range[0], naming the state."""
    stub.caps[("STUBXOR2", "B", "rise", "A=1", "switching")] = 0.50
    rc, doc = _gate(tmp_path, cells=("STUBXOR2",))
    f = _failed(doc)
    assert rc == 1 and set(f) == {"STUBXOR2 B rise_capacitance_range[0]"}
    it = f["STUBXOR2 B rise_capacitance_range[0]"]
    assert it["state"] == "A=1" and it["ref_fF"] == pytest.approx(0.50) and it["lib_fF"] == pytest.approx(0.57)


@pytest.mark.parametrize("order", [0, 1])
def test_stub_swapped_range_ends_fail_both_orders(stub, tmp_path, order):
    """The two sensitising states of XOR2 A rise in either order; a range written (max, min)
    fails at both ends, a range written (min, max) passes."""
    lo, hi = 0.60, 0.70
    if order:
        stub.caps[("STUBXOR2", "A", "rise", "B=0", "switching")] = hi
        stub.caps[("STUBXOR2", "A", "rise", "B=1", "switching")] = lo
    rc, doc = _gate(tmp_path, cells=("STUBXOR2",))
    assert rc == 0
    text = _set_attr(_set_attr(STUB.read_text(), "STUBXOR2", "A", "rise_capacitance_range[0]", hi),
                     "STUBXOR2", "A", "rise_capacitance_range[1]", lo)
    rc, doc = _gate(tmp_path, text, cells=("STUBXOR2",))
    f = _failed(doc)
    assert rc == 1 and set(f) == {"STUBXOR2 A rise_capacitance_range[0]",
                                  "STUBXOR2 A rise_capacitance_range[1]"}
    assert all(i["error_fF"] == pytest.approx(0.10) for i in f.values())


def test_stub_fall_written_as_rise_fails(stub, tmp_path):
    text = _set_attr(STUB.read_text(), "STUBNAND2", "B", "rise_capacitance", 0.55)
    rc, doc = _gate(tmp_path, text, cells=("STUBNAND2",))
    f = _failed(doc)
    assert rc == 1 and set(f) == {"STUBNAND2 B rise_capacitance"}
    assert f["STUBNAND2 B rise_capacitance"]["error_fF"] == pytest.approx(0.03)


def test_stub_missing_arc_fails_naming_it(stub, tmp_path):
    text = STUB.read_text()
    c = text.index("cell (STUBXOR2)")
    a = text.index('timing () {\n        related_pin : "B";', c)
    b = text.index("\n      }\n", a) + len("\n      }\n")
    rc, doc = _gate(tmp_path, text[:a] + text[b:], cells=("STUBXOR2",))
    f = _failed(doc)
    assert rc == 1 and set(f) == {"STUBXOR2 arcs"}
    assert "arc B->Y" in f["STUBXOR2 arcs"]["error"]


def test_stub_missing_range_of_a_two_state_pin_fails(stub, tmp_path):
    text = _drop(STUB.read_text(), "STUBNAND2", "A", r"\s*fall_capacitance_range \([^)]*\);")
    rc, doc = _gate(tmp_path, text, cells=("STUBNAND2",))
    f = _failed(doc)
    assert rc == 1 and set(f) == {"STUBNAND2 A fall_capacitance_range[0]",
                                  "STUBNAND2 A fall_capacitance_range[1]"}
    assert all("fall_capacitance_range missing" in i["error"] for i in f.values())


def test_stub_written_range_of_a_one_state_pin_is_compared(stub, tmp_path):
    text = STUB.read_text().replace(
        "      fall_capacitance : 2.300000;\n",
        "      fall_capacitance : 2.300000;\n      fall_capacitance_range (1.850000, 2.300000);\n")
    rc, doc = _gate(tmp_path, text, cells=("STUBINV",))
    f = _failed(doc)          # 1.85 is the source run: no side state; the range is (2.30, 2.30)
    assert rc == 1 and set(f) == {"STUBINV A fall_capacitance_range[0]"}
    assert f["STUBINV A fall_capacitance_range[0]"]["error_fF"] == pytest.approx(0.45)


def test_stub_missing_attribute_fails(stub, tmp_path):
    text = _drop(STUB.read_text(), "STUBINV", "A", r"\s*fall_capacitance : [\d.]+;")
    rc, doc = _gate(tmp_path, text, cells=("STUBINV",))
    f = _failed(doc)
    assert rc == 1 and set(f) == {"STUBINV A fall_capacitance"}
    assert "fall_capacitance missing" in f["STUBINV A fall_capacitance"]["error"]


def test_stub_cap_unit_off_by_1000_fails(stub, tmp_path):
    text = STUB.read_text().replace("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);")
    rc, doc = _gate(tmp_path, text, cells=("STUBNAND2",))
    it = _failed(doc)["STUBNAND2 A capacitance"]
    assert rc == 1 and it["lib_fF"] == pytest.approx(500.0) and it["error_fF"] == pytest.approx(499.5)


def test_stub_time_unit_is_converted(stub, tmp_path):
    """time_unit 1ns with every slew axis written in ns: the same runs, the same verdict."""
    text = STUB.read_text().replace('time_unit : "1ps";', 'time_unit : "1ns";')
    for old, new in (('"10, 20, 40, 80"', '"0.01, 0.02, 0.04, 0.08"'),
                     ('"5, 20, 80, 320"', '"0.005, 0.02, 0.08, 0.32"')):
        text = text.replace(old, new)
    rc, doc = _gate(tmp_path, text)
    assert rc == 0, doc["summary"]
    assert {round(c["slew_s"] * 1e12, 6) for c in stub.calls} == {round(math.sqrt(800), 6), 40.0}


def test_stub_unknown_template_variable_fails_the_cell(stub, tmp_path):
    text = STUB.read_text().replace("    variable_2 : input_net_transition;",
                                    "    variable_2 : constrained_pin_transition;")
    rc, doc = _gate(tmp_path, text, cells=("STUBXOR2",))
    f = _failed(doc)
    assert rc == 1 and set(f) == {"STUBXOR2"} and "variables" in f["STUBXOR2"]["error"]


def test_stub_failed_reference_run_fails_that_pin(stub, tmp_path):
    stub.fail.add(("STUBXOR2", "B", "fall", "A=0", "source"))
    rc, doc = _gate(tmp_path, cells=("STUBXOR2",))
    f = _failed(doc)
    assert rc == 1 and set(f) == {"STUBXOR2 B"}
    assert "fall A=0 (source): stub run failed" in f["STUBXOR2 B"]["error"]


def test_stub_pins_other_than_the_reference_fail(stub, tmp_path):
    text = STUB.read_text()
    c = text.index("cell (STUBNAND2)")
    text = text[:c] + text[c:].replace("pin (B)", "pin (C)", 1)
    rc, doc = _gate(tmp_path, text, cells=("STUBNAND2",))
    f = _failed(doc)
    assert rc == 1 and "STUBNAND2" in f and "differ from the reference" in f["STUBNAND2"]["error"]


def test_removed_liberty_fails(stub, tmp_path, capsys):
    rc, doc = _gate(tmp_path, lib_path=tmp_path / "missing.lib")
    assert rc == 1 and "could not run" in capsys.readouterr().out
    assert "not found" in doc["figure"]["error"] and "missing.lib" in doc["figure"]["error"]


def test_garbled_liberty_fails(stub, tmp_path):
    text = STUB.read_text()
    rc, doc = _gate(tmp_path, text[: len(text) // 3], cells=())
    assert rc == 1 and "does not parse" in doc["figure"]["error"]


def test_liberty_of_another_supply_fails(stub, tmp_path):
    text = STUB.read_text().replace("nom_voltage : 0.7;", "nom_voltage : 0.63;")
    rc, doc = _gate(tmp_path, text)
    assert rc == 1 and "nom_voltage = 0.63" in doc["figure"]["error"]


def test_cell_not_in_liberty_fails(stub, tmp_path):
    rc, doc = _gate(tmp_path, cells=("STUBINV", "NOSUCHCELL"))
    assert rc == 1 and "NOSUCHCELL not in Liberty" in doc["figure"]["error"]


# ---- charge-split CSV ------------------------------------------------------------------------
# The columns of icmil.reports.charge_split_rows (the product's writer).
CSV_HEADER = ["corner", "netlist", "cell", "pin", "input_edge", "side_state", "run", "output_in_run",
              "value_fF", "held_output_part_fF", "miller_part_fF", "held_output_part_from",
              "input_slew_ps", "output_load_fF"]
STUB_COND = {"STUBNAND2": (math.sqrt(800), 0.5), "STUBXOR2": (40.0, 1.0), "STUBINV": (math.sqrt(800), 2.0)}


def _split_rows(caps=FAKE_CAPS):
    """Rows as the product writes them (one per run), from the stub values and the split of the
    module text."""
    rows = []
    for cell, (ins, _) in FUNCS.items():
        for pin in ins:
            for edge in ("rise", "fall"):
                runs = {(s, k): v for (c, p, e, s, k), v in caps.items()
                        if (c, p, e) == (cell, pin, edge)}
                hold = {s: v for (s, k), v in runs.items() if k == "holding"}
                src = {s: v for (s, k), v in runs.items() if k == "source"}
                hs = min(hold, key=hold.get) if hold else min(src, key=src.get)
                held = hold[hs] if hold else src[hs]
                how = f"side state {hs}" if hold else "ideal source on Y"
                for (s, k), v in runs.items():
                    rows.append({"corner": "TT", "netlist": "plain", "cell": cell, "pin": pin,
                                 "input_edge": edge, "side_state": s, "run": k, "output_in_run": "-",
                                 "value_fF": v, "held_output_part_fF": held,
                                 "miller_part_fF": round(v - held, 9) if k == "switching" else "",
                                 "held_output_part_from": how, "input_slew_ps": STUB_COND[cell][0],
                                 "output_load_fF": STUB_COND[cell][1]})
    return rows


def _write_csv(path, rows, header=CSV_HEADER):
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=header, extrasaction="ignore")
        w.writeheader()
        w.writerows(rows)
    return path


def _cs_gate(tmp_path, rows, header=CSV_HEADER, cells=STUB_CELLS):
    p = _write_csv(tmp_path / "charge_split_TT_plain.csv", rows, header)
    return _gate(tmp_path, cells=cells, extra=("--charge-split", str(p)))


def _row(rows, cell, pin, edge, state, kind):
    hits = [r for r in rows if (r["cell"], r["pin"], r["input_edge"], r["side_state"], r["run"]) ==
            (cell, pin, edge, state, kind)]
    assert len(hits) == 1
    return hits[0]


def test_charge_split_passes_and_judges_every_row(stub, tmp_path, capsys):
    rows = _split_rows()
    assert len(rows) == len(FAKE_CAPS)
    rc, doc = _cs_gate(tmp_path, rows)
    assert rc == 0, capsys.readouterr().out
    cs = [i for i in doc["items"] if i.get("check") == "charge_split"]
    n_sw = sum(r["run"] == "switching" for r in rows)
    assert len(cs) == 5 * len(rows) + n_sw                 # value, held, held_by, slew, load; Miller
    assert doc["figure"]["charge_split"]["n_values"] == 2 * len(rows) + n_sw
    m = _item(doc, "charge split STUBNAND2 A rise B=1 (switching) miller")
    assert m["ref_fF"] == pytest.approx(0.10) and m["held_from"] == "B=0"
    assert _item(doc, "charge split STUBINV A fall - (switching) held")["ref_fF"] == pytest.approx(1.85)
    assert _item(doc, "charge split STUBXOR2 B fall A=0 (source) held")["ref_fF"] == pytest.approx(0.40)
    assert _item(doc, "charge split STUBXOR2 B fall A=0 (source) value")["ref_fF"] == pytest.approx(0.42)
    # the verdict figure first: the largest error / bound over every judged item, with its item
    w = max((i for i in doc["items"] if i.get("ratio") is not None), key=lambda i: i["ratio"])
    assert doc["figure"]["verdict_ratio"] == w["ratio"] and doc["figure"]["verdict_item"] == w["item"]
    assert doc["summary"].startswith(f"pincap TT plain: PASS "
                                     f"{tools.verdict_text(w['ratio'], w['item'])}; worst rel ")


@pytest.mark.parametrize("where", ["pin", "charge split"])
def test_summary_starts_with_the_verdict_figure_of_either_kind_of_item(stub, tmp_path, where):
    """A pin value or a charge-split part 0.9 of its bound away: that item is the verdict figure
    (0.900) at the head of the summary, the worst relative and absolute errors after it."""
    rows = _split_rows()
    text = None
    if where == "pin":
        # STUBNAND2 B rise: greatest 0.52 fF (A=1, switching); 0.9 x its bound above it
        text = _set_attr(STUB.read_text(), "STUBNAND2", "B", "rise_capacitance",
                         0.52 + 0.9 * max(REL * 0.52, FLOOR))
        name = "STUBNAND2 B rise_capacitance"
    else:
        r = _row(rows, "STUBNAND2", "B", "fall", "A=0", "holding")
        r["value_fF"] = round(r["value_fF"] + 0.9 * max(REL * 0.29, FLOOR), 9)
        name = "charge split STUBNAND2 B fall A=0 (holding) value"
    p = _write_csv(tmp_path / "charge_split_TT_plain.csv", rows)
    rc, doc = _gate(tmp_path, text, extra=("--charge-split", str(p)))
    assert rc == 0, doc["summary"]
    assert doc["figure"]["verdict_item"] == name
    assert doc["figure"]["verdict_ratio"] == pytest.approx(0.9, rel=1e-6)
    assert doc["summary"].startswith(f"pincap TT plain: PASS largest error/bound 0.900 ({name}); "
                                     f"worst rel ")


# (run, column, reference value the relative term is taken of): the relative term and the floor,
# for the value, the held-output part and the Miller part.
CS_CASES = [
    (("STUBINV", "A", "rise", "-", "switching"), "value_fF", 2.40),          # relative: 0.12 fF
    (("STUBNAND2", "B", "fall", "A=0", "holding"), "value_fF", 0.29),        # floor: 0.02 fF
    (("STUBINV", "A", "rise", "-", "switching"), "held_output_part_fF", 1.90),   # relative: 0.095
    (("STUBNAND2", "B", "rise", "A=1", "switching"), "held_output_part_fF", 0.30),  # floor
    (("STUBINV", "A", "fall", "-", "switching"), "miller_part_fF", 2.30),    # relative of the value
    (("STUBNAND2", "A", "fall", "B=1", "switching"), "miller_part_fF", 0.38),   # floor (see below)
]


@pytest.mark.parametrize("case", CS_CASES, ids=[f"{c[0][0]}-{c[0][1]}-{c[0][2]}-{c[1]}" for c in CS_CASES])
@pytest.mark.parametrize("sign", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("outside", [True, False], ids=["past", "inside"])
def test_charge_split_limit_each_part_side_and_term(stub, tmp_path, case, sign, outside):
    key, col, rel_of = case
    if key[:4] == ("STUBNAND2", "A", "fall", "B=1"):
        # switching value 0.38 (5 % = 0.019 fF, below the floor), holding 0.30: Miller 0.08 fF,
        # judged with the floor; the library written to match
        stub.caps[("STUBNAND2", "A", "fall", "B=1", "switching")] = rel_of
        stub.caps[("STUBNAND2", "A", "fall", "B=0", "holding")] = 0.30
        text = _set_attr(_set_attr(_set_attr(STUB.read_text(), "STUBNAND2", "A", "fall_capacitance", 0.38),
                                   "STUBNAND2", "A", "fall_capacitance_range[1]", 0.38),
                         "STUBNAND2", "A", "fall_capacitance_range[0]", 0.30)
    else:
        text = None
    allowed = max(REL * rel_of, FLOOR)
    delta = allowed * (1.01 if outside else 0.99)
    rows = _split_rows(stub.caps)
    r = _row(rows, *key)
    r[col] = r[col] + sign * delta
    lib = tmp_path / "under_test.lib"
    lib.write_text(text or STUB.read_text())
    p = _write_csv(tmp_path / "charge_split_TT_plain.csv", rows)
    rc, doc = _gate(tmp_path, lib_path=lib, extra=("--charge-split", str(p)))
    part = {"value_fF": "value", "held_output_part_fF": "held", "miller_part_fF": "miller"}[col]
    name = f"charge split {' '.join(key[:4])} ({key[4]}) {part}"
    it = _item(doc, name)
    assert it["allowed_fF"] == pytest.approx(allowed) and it["error_fF"] == pytest.approx(delta, abs=1e-9)
    if outside:
        assert rc == 1 and set(_failed(doc)) == {name}
    else:
        assert rc == 0, doc["summary"]


def test_charge_split_miller_relative_term_is_of_the_switching_value(stub, tmp_path):
    """NAND2 B fall A=1: Miller 0.26, value 0.55: 0.025 off is inside 5 % of 0.55 (0.0275),
    outside both 5 % of the Miller part (0.013) and the floor."""
    rows = _split_rows()
    _row(rows, "STUBNAND2", "B", "fall", "A=1", "switching")["miller_part_fF"] += 0.025
    rc, doc = _cs_gate(tmp_path, rows)
    it = _item(doc, "charge split STUBNAND2 B fall A=1 (switching) miller")
    assert rc == 0 and it["allowed_fF"] == pytest.approx(0.0275)


@pytest.mark.parametrize("drop", [("STUBXOR2", "A", "fall", "B=1", "switching"),
                                  ("STUBINV", "A", "rise", "-", "source"),
                                  ("STUBNAND2", "B", "fall", "A=0", "holding")])
def test_charge_split_missing_row_fails(stub, tmp_path, drop):
    rows = [r for r in _split_rows() if (r["cell"], r["pin"], r["input_edge"], r["side_state"],
                                         r["run"]) != drop]
    rc, doc = _cs_gate(tmp_path, rows)
    f = _failed(doc)
    name = f"charge split {' '.join(drop[:4])} ({drop[4]})"
    assert rc == 1 and set(f) == {name}
    assert "missing row" in f[name]["error"] and f"a {drop[4]} run" in f[name]["error"]


@pytest.mark.parametrize("change,why", [
    (dict(cell="STUBINV", pin="A", input_edge="rise", side_state="B=0"), "no switching run of A (rise) at side state B=0"),
    (dict(run="source"), "no source run of A (rise) at side state B=1"),
    (dict(cell="NOSUCHCELL"), "cell not in the Liberty"),
    (dict(netlist="extracted"), "netlist extracted is not plain"),
    (dict(corner="SS"), "corner SS is not TT"),
    (dict(pin="Q"), "no reference values for pin Q"),
])
def test_charge_split_extra_row_fails(stub, tmp_path, change, why):
    rows = _split_rows()
    assert (rows[0]["cell"], rows[0]["side_state"], rows[0]["run"]) == ("STUBNAND2", "B=1", "switching")
    rows.append(dict(rows[0], **change))
    rc, doc = _cs_gate(tmp_path, rows)
    f = _failed(doc)
    assert rc == 1 and len(f) == 1
    (it,) = f.values()
    assert why in it["error"] and it["line"] == len(rows) + 1


def test_charge_split_second_row_for_a_run_fails(stub, tmp_path):
    rows = _split_rows()
    rows.append(dict(_row(rows, "STUBNAND2", "B", "rise", "A=0", "holding")))
    rc, doc = _cs_gate(tmp_path, rows)
    f = _failed(doc)
    assert rc == 1 and list(f) == ["charge split STUBNAND2 B rise A=0 (holding)"]
    assert "a second row" in f["charge split STUBNAND2 B rise A=0 (holding)"]["error"]


def test_charge_split_miller_on_a_run_that_does_not_switch_fails(stub, tmp_path):
    rows = _split_rows()
    _row(rows, "STUBNAND2", "B", "rise", "A=0", "holding")["miller_part_fF"] = 0.0
    rc, doc = _cs_gate(tmp_path, rows)
    f = _failed(doc)
    name = "charge split STUBNAND2 B rise A=0 (holding) miller"
    assert rc == 1 and set(f) == {name} and "does not switch" in f[name]["error"]


def test_charge_split_missing_miller_of_a_switching_run_fails(stub, tmp_path):
    rows = _split_rows()
    _row(rows, "STUBXOR2", "A", "rise", "B=0", "switching")["miller_part_fF"] = ""
    rc, doc = _cs_gate(tmp_path, rows)
    f = _failed(doc)
    name = "charge split STUBXOR2 A rise B=0 (switching) miller"
    assert rc == 1 and set(f) == {name} and "no miller part" in f[name]["error"]


def test_charge_split_state_spacing_does_not_matter(stub, tmp_path):
    rows = _split_rows()
    for r in rows:
        if r["side_state"] == "B=1":
            r["side_state"] = " B=1 "
    rc, doc = _cs_gate(tmp_path, rows)
    assert rc == 0, doc["summary"]


@pytest.mark.parametrize("how,ok", [("side state A=1", False), ("ideal source on Y", False),
                                    ("side state A=0", True)])
def test_charge_split_held_by_names_the_held_state(stub, tmp_path, how, ok):
    rows = _split_rows()
    _row(rows, "STUBNAND2", "B", "rise", "A=1", "switching")["held_output_part_from"] = how
    rc, doc = _cs_gate(tmp_path, rows)
    name = "charge split STUBNAND2 B rise A=1 (switching) held_by"
    assert _item(doc, name)["passed"] is ok and (rc == 0) is ok
    if not ok:
        assert "'A=0'" in _item(doc, name)["error"]


def test_charge_split_held_by_source_where_no_state_holds(stub, tmp_path):
    rows = _split_rows()
    _row(rows, "STUBINV", "A", "rise", "-", "switching")["held_output_part_from"] = "side state -"
    rc, doc = _cs_gate(tmp_path, rows)
    name = "charge split STUBINV A rise - (switching) held_by"
    assert rc == 1 and set(_failed(doc)) == {name} and "'source'" in _failed(doc)[name]["error"]


@pytest.mark.parametrize("col,value,part,why", [
    ("input_slew_ps", 20.0, "slew_ps", "slew_ps 20 is not the condition's 28.2843"),
    ("output_load_fF", 2.88, "load_fF", "load_fF 2.88 is not the condition's 0.5"),
])
def test_charge_split_other_condition_fails(stub, tmp_path, col, value, part, why):
    rows = _split_rows()
    _row(rows, "STUBNAND2", "A", "rise", "B=1", "switching")[col] = value
    rc, doc = _cs_gate(tmp_path, rows)
    f = _failed(doc)
    name = f"charge split STUBNAND2 A rise B=1 (switching) {part}"
    assert rc == 1 and set(f) == {name} and why in f[name]["error"]


def test_charge_split_reads_the_product_writer(stub, tmp_path):
    """The CSV written by icmil.reports (charge_split_rows, write_csv) from characterisation
    results holding the stub values is read and passes; one value moved past the limit fails."""
    from icmil import reports

    def results(caps):
        out = []
        for cell, (ins, fn) in FUNCS.items():
            slew, load = STUB_COND[cell]
            import itertools
            tt = {str(int("".join(map(str, bits)), 2)): fn(dict(zip(ins, bits)))
                  for bits in itertools.product((0, 1), repeat=len(ins))}
            out.append(dict(corner="TT", kind="plain", cell=cell, inputs=ins, output="Y",
                            outputs=["Y"], truth_table={"Y": tt},
                            caps={p: {e: [dict(state=s, kind=k, C_fF=v, slew_ps=slew, load_fF=load)
                                          for (c, pp, ee, s, k), v in caps.items()
                                          if (c, pp, ee) == (cell, p, e)]
                                      for e in ("rise", "fall")} for p in ins}))
        return out
    path = tmp_path / "charge_split_TT_plain.csv"
    reports.write_csv(path, reports.charge_split_rows(results(FAKE_CAPS)))
    rc, doc = _gate(tmp_path, extra=("--charge-split", str(path)))
    assert rc == 0, doc["summary"]
    assert doc["figure"]["charge_split"]["n_rows"] == len(FAKE_CAPS)
    moved = dict(FAKE_CAPS)
    moved[("STUBXOR2", "B", "rise", "A=1", "source")] = 0.43 + 0.025     # not the least source run
    reports.write_csv(path, reports.charge_split_rows(results(moved)))
    rc, doc = _gate(tmp_path, extra=("--charge-split", str(path)))
    f = _failed(doc)
    assert rc == 1 and set(f) == {"charge split STUBXOR2 B rise A=1 (source) value"}
    assert f["charge split STUBXOR2 B rise A=1 (source) value"]["error_fF"] == pytest.approx(0.025)


# Each column of the product's CSV and the role the gate reads it for: every one is required.
CSV_ROLES = {"corner": "corner", "netlist": "netlist", "cell": "cell", "pin": "pin",
             "input_edge": "edge", "side_state": "state", "run": "kind", "value_fF": "value",
             "held_output_part_fF": "held", "miller_part_fF": "miller",
             "held_output_part_from": "held_by", "input_slew_ps": "slew_ps",
             "output_load_fF": "load_fF"}


def test_every_csv_role_is_a_column_of_the_product():
    assert set(CSV_ROLES.values()) == set(pincap.CSV_COLUMNS)
    assert set(CSV_ROLES) <= set(CSV_HEADER)
    assert not hasattr(pincap, "CSV_OPTIONAL")


@pytest.mark.parametrize("column", list(CSV_ROLES))
def test_charge_split_missing_column_fails(stub, tmp_path, column):
    """Every column is required: without one the gate cannot run and fails, naming its role."""
    rc, doc = _cs_gate(tmp_path, _split_rows(), header=[h for h in CSV_HEADER if h != column])
    assert rc == 1 and doc["passed"] is False
    assert f"no column for {CSV_ROLES[column]} " in doc["figure"]["error"]


def test_charge_split_garbled_value_fails(stub, tmp_path):
    rows = _split_rows()
    rows[3]["held_output_part_fF"] = "0.4x"
    rc, doc = _cs_gate(tmp_path, rows)
    assert rc == 1 and "line 5: held_output_part_fF = '0.4x' is not a number" in doc["figure"]["error"]


def test_charge_split_missing_file_fails(stub, tmp_path):
    rc, doc = _gate(tmp_path, extra=("--charge-split", str(tmp_path / "none.csv")))
    assert rc == 1 and "charge-split CSV not found" in doc["figure"]["error"]


def test_charge_split_bad_state_fails(stub, tmp_path):
    rows = _split_rows()
    rows[0]["side_state"] = "B:1"
    rc, doc = _cs_gate(tmp_path, rows)
    assert rc == 1 and "side state 'B:1'" in doc["figure"]["error"]


# ---- whole gate on ngspice (the reference's own runs) ----------------------------------------
def _run(tmp_path, monkeypatch, lib_text=None, cells=(NAND2, INV8)):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    lib_path = tmp_path / "under_test.lib"
    lib_path.write_text(lib_text if lib_text is not None else SMALL.read_text())
    rc = pincap.main(["--liberty", str(lib_path), "--netlist", "plain", "--corner", "TT", "--workers", "2",
                      "--cells", *cells])
    doc = json.loads((tmp_path / "build" / "gates" / "pincap_TT_plain.json").read_text())
    assert (rc == 0) == doc["passed"]
    return rc, doc


def test_gate_passes_on_the_reference_liberty(tmp_path, monkeypatch, capsys):
    rc, doc = _run(tmp_path, monkeypatch)
    out = capsys.readouterr().out
    assert rc == 0, out
    assert "pincap TT plain: PASS" in out and "28.284 ps" in out and "0.5-2 fF" in out
    attrs = {(i["cell"], i.get("pin"), i.get("attribute")) for i in doc["items"]}
    assert (NAND2, "A", "rise_capacitance_range[0]") in attrs
    assert (INV8, "A", "rise_capacitance") in attrs
    assert not any(a[0] == INV8 and "range" in (a[2] or "") for a in attrs)
    inv = _item(doc, f"{INV8} A capacitance")["reference"]["measured_fF"]["rise"]
    assert {(m["state"], m["kind"]) for m in inv} == {("-", "switching"), ("-", "source")}


def test_gate_fails_a_value_measured_at_the_old_condition(tmp_path, monkeypatch):
    """NAND2 B rise written as measured at 20 ps and the 4th load (the condition before the
    Icmil specification's [pin_capacitance] fixed it): that item fails, its figure named."""
    th = refcell.Thresholds.from_header(judge.load_liberty(SMALL)["header"])
    ref = refcell.CellRef(NAND2, "plain", "TT", tmp_path / "old")
    old = ref.pin_cap("B", True, {"A": 1}, "Y", 20e-12, 4e-15, th) / 1e-15
    text = _set_attr(SMALL.read_text(), NAND2, "B", "rise_capacitance", old)
    rc, doc = _run(tmp_path, monkeypatch, text, cells=(NAND2,))
    f = _failed(doc)
    assert rc == 1 and set(f) == {f"{NAND2} B rise_capacitance"}
    it = f[f"{NAND2} B rise_capacitance"]
    assert it["lib_fF"] == pytest.approx(old, abs=1e-6) and it["error_fF"] > it["allowed_fF"]
    assert it["state"] == "A=1" and it["ref_fF"] > old


def test_garbled_reference_output_fails(tmp_path, monkeypatch):
    real = sim.run_deck

    def garbling(deck_text, run_dir, outfile, *a, **k):
        out = real(deck_text, run_dir, outfile, *a, **k)
        if outfile == "wave.txt" and "cap_A_fall_switching" in str(run_dir):
            Path(out).write_text(Path(out).read_text().replace("e-", "x-", 5))
        return out
    monkeypatch.setattr(sim, "run_deck", garbling)
    rc, doc = _run(tmp_path, monkeypatch, cells=(INV8,))
    f = _failed(doc)
    assert rc == 1 and set(f) == {f"{INV8} A"}
    assert "fall - (switching)" in f[f"{INV8} A"]["error"] and "does not parse" in f[f"{INV8} A"]["error"]


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    rc, doc = _run(tmp_path, monkeypatch, cells=(INV8,))
    assert rc == 1
    assert _failed(doc)[INV8]["error"].startswith("ngspice not found")


# The message each fake ngspice (tests/fake_tools.py) leaves in the cell's failed item, with the
# reference's time-out set to 1 s (RUN_TIMEOUT_S; fake_tools.short_reference_timeout).
FAKE_MESSAGES = {
    "hang": r"ngspice timed out after 1 s in \S+/truth/A_0\)$",
    "crash": r"ngspice failed in \S+/truth/A_0: exit code -11\)$",
    "silent": r"ngspice wrote no op\.txt in \S+/truth/A_0\)$",
}


@pytest.mark.parametrize("mode", fake_tools.MODES)
def test_fake_ngspice_of_the_reference_fails_the_gate_with_its_message(tmp_path, monkeypatch, mode):
    """The reference's ngspice hangs past its time-out, crashes or prints nothing: the cell's
    item fails with the message, no value is judged, and the gate fails."""
    fake_tools.short_reference_timeout(monkeypatch)
    fake_tools.put_first_on_path(monkeypatch, fake_tools.fake_tool(tmp_path, "ngspice", mode))
    rc, doc = _run(tmp_path, monkeypatch, cells=(INV8,))
    assert rc == 1 and doc["passed"] is False and doc["figure"]["n_compared"] == 0
    err = _failed(doc)[INV8]["error"]
    assert err.startswith(f"{INV8} plain: no DC operating point at inputs A=0, so the cell's "
                          f"function cannot be read in this state (")
    assert re.search(FAKE_MESSAGES[mode], err), err
    assert doc["summary"].startswith("pincap TT plain: FAIL largest error/bound n/a (no item "
                                     "judged against a bound); ")


# ---- a cell with two outputs (stub and ngspice) ----------------------------------------------
STUB_FA = CASES / "pincap_stub_fa_TT.lib"
FA_BASE = {"A": 0.9, "B": 1.0, "CI": 0.7}


def fa_cap(pin, edge, k, kind):
    """The stub's value (fF) of side state number k (binary count of the other inputs): rising
    values grow with k, falling ones shrink, source runs 0.25 fF below; written in STUB_FA."""
    return round(FA_BASE[pin] + 0.03 * k * (1 if edge == "rise" else -1)
                 + (0 if kind == "switching" else -0.25), 6)


class FakeFA(refcell.CellRef):
    """Full adder truth table (CON = !maj, SN = !sum): no side state holds both outputs, so every
    state switches and every pin has source runs; each run returns fa_cap and is recorded."""
    calls = []

    def __init__(self, cell, kind, corner, run_root):
        import itertools
        self.cell, self.kind = cell, kind
        self.inputs, self.outputs = ["A", "B", "CI"], ["CON", "SN"]
        self._truth = {c: {"CON": int(sum(c) < 2), "SN": 1 - (c[0] ^ c[1] ^ c[2])}
                       for c in itertools.product((0, 1), repeat=3)}

    def pin_cap_run(self, pin, rising, side, slew_s, th, loads=None, held=(), key=None):
        kind = "source" if held else "switching"
        k = int("".join(str(side[p]) for p in self.inputs if p != pin), 2)
        edge = "rise" if rising else "fall"
        FakeFA.calls.append(dict(pin=pin, edge=edge, state=self.state_label(pin, side), kind=kind,
                                 loads=dict(loads or {}), held=list(held)))
        return fa_cap(pin, edge, k, kind) * 1e-15


@pytest.fixture
def stub_fa(monkeypatch, tmp_path):
    monkeypatch.setattr(pincap, "new_ref", FakeFA)
    monkeypatch.setattr(FakeFA, "calls", [])
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    return FakeFA


def _fa_rows():
    rows = []
    for pin in ("A", "B", "CI"):
        others = [p for p in ("A", "B", "CI") if p != pin]
        for edge in ("rise", "fall"):
            held = min(fa_cap(pin, edge, k, "source") for k in range(4))
            for k in range(4):
                state = f"{others[0]}={k >> 1},{others[1]}={k & 1}"
                for kind in ("switching", "source"):
                    v = fa_cap(pin, edge, k, kind)
                    rows.append({"corner": "TT", "netlist": "plain", "cell": "STUBFA", "pin": pin,
                                 "input_edge": edge, "side_state": state, "run": kind,
                                 "output_in_run": "-", "value_fF": v, "held_output_part_fF": held,
                                 "miller_part_fF": round(v - held, 9) if kind == "switching" else "",
                                 "held_output_part_from": "source (1 nF on CON, SN, charged to its "
                                                          "starting level)",
                                 "input_slew_ps": math.sqrt(800), "output_load_fF": 0.72})
    return rows


def test_stub_two_outputs_every_state_every_output_loaded_or_held(stub_fa, tmp_path):
    rc, doc = _gate(tmp_path, STUB_FA.read_text(), cells=("STUBFA",))
    assert rc == 0, doc["summary"]
    assert _item(doc, "STUBFA arcs")["required"] == [f"{p}->{o}" for o in ("CON", "SN")
                                                     for p in ("A", "B", "CI")]
    calls = stub_fa.calls
    assert len(calls) == 3 * 2 * 4 * 2                    # pin, edge, 4 switching states, + source
    for c in calls:
        if c["kind"] == "source":
            assert c["held"] == ["CON", "SN"] and c["loads"] == {}
        else:
            assert c["held"] == [] and c["loads"] == {"CON": ap(0.72e-15), "SN": ap(0.72e-15)}
    assert {c["state"] for c in calls if c["pin"] == "B"} == {"A=0,CI=0", "A=0,CI=1", "A=1,CI=0",
                                                              "A=1,CI=1"}
    # least and greatest over the four states, source runs excluded
    it = _item(doc, "STUBFA B rise_capacitance_range[0]")
    assert (it["state"], it["ref_fF"]) == ("A=0,CI=0", pytest.approx(1.0))
    it = _item(doc, "STUBFA B fall_capacitance_range[0]")
    assert (it["state"], it["ref_fF"]) == ("A=1,CI=1", pytest.approx(0.91))
    assert doc["figure"]["condition"]["STUBFA"]["loads_fF"] == {"CON": 0.72, "SN": 0.72}


def test_stub_two_outputs_one_value_off_fails_alone(stub_fa, tmp_path):
    text = _set_attr(STUB_FA.read_text(), "STUBFA", "CI", "fall_capacitance_range[0]", 0.61 - 0.05)
    rc, doc = _gate(tmp_path, text, cells=("STUBFA",))
    f = _failed(doc)
    assert rc == 1 and set(f) == {"STUBFA CI fall_capacitance_range[0]"}
    assert f["STUBFA CI fall_capacitance_range[0]"]["state"] == "A=1,B=1"
    assert f["STUBFA CI fall_capacitance_range[0]"]["error_fF"] == pytest.approx(0.05)


def test_stub_two_outputs_charge_split_rows(stub_fa, tmp_path):
    rows = _fa_rows()
    p = _write_csv(tmp_path / "charge_split_TT_plain.csv", rows)
    rc, doc = _gate(tmp_path, STUB_FA.read_text(), cells=("STUBFA",), extra=("--charge-split", str(p)))
    assert rc == 0, doc["summary"]
    assert doc["figure"]["charge_split"]["n_rows"] == 48
    m = _item(doc, "charge split STUBFA A rise B=1,CI=1 (switching) miller")
    assert m["ref_fF"] == pytest.approx(0.09 + 0.25) and m["held_from"] == "source"
    # one load column for two outputs whose loads differ: that column cannot be judged
    text = STUB_FA.read_text()
    c = text.index("pin (SN)")
    text = text[:c] + text[c:].replace('index_2 ("0.72, 1.44, 2.88, 5.76")',
                                       'index_2 ("1.44, 2.88, 5.76, 11.52")')
    rc, doc = _gate(tmp_path, text, cells=("STUBFA",), extra=("--charge-split", str(p)))
    f = _failed(doc)
    assert rc == 1 and f and all(n.endswith(" load_fF") for n in f) and len(f) == 48
    assert "whose loads differ" in next(iter(f.values()))["error"]


def test_fax1_every_state_runs_with_both_outputs_loaded_or_held(tmp_path, monkeypatch):
    """ngspice: FAx1 (plain) of tests/cases/unseen_when_TT_plain.lib, whose pin values the
    reference wrote: the gate passes; its loaded runs load CON and SN with the least load, its
    source runs hold both with a voltage source at their DC level."""
    when_lib = CASES / "unseen_when_TT_plain.lib"
    rc, doc = _run(tmp_path, monkeypatch, when_lib.read_text(), cells=("FAx1_ASAP7_75t_R",))
    assert rc == 0, doc["summary"]
    runs = tmp_path / "build" / "reference_runs" / "pincap" / "TT" / "plain" / "FAx1_ASAP7_75t_R" / "plain"
    decks = {p.parent.name: p.read_text() for p in runs.glob("cap_*/deck.sp")}
    assert len(decks) == 3 * 2 * 4 * 2
    for name, deck in decks.items():
        if "_source_" in name:
            assert re.search(r"^V_CON p_con 0 \S+$", deck, re.M) and re.search(r"^V_SN p_sn 0 \S+$", deck, re.M)
            assert "C_CON" not in deck and "C_SN" not in deck
        else:
            assert re.search(r"^C_CON p_con 0 7.2e-16$", deck, re.M)
            assert re.search(r"^C_SN p_sn 0 7.2e-16$", deck, re.M)
    # A=1,B=0 at the start of a rising CI: CON = 1 and SN = 0 (truth table) held there
    d = decks["cap_CI_rise_source_A_1_B_0"]
    assert re.search(r"^V_CON p_con 0 0.7$", d, re.M) and re.search(r"^V_SN p_sn 0 0$", d, re.M)


# ---- "held by" naming a holding state tied with the least one ---------------------------------
def _tie_rows(named):
    meas = {e: _m(("A=1,C=1", "switching", 0.80e-15), ("A=0,C=0", "holding", 0.425e-15),
                  ("A=0,C=1", "holding", 0.415e-15), ("A=1,C=0", "holding", 0.40e-15))
            for e in ("rise", "fall")}
    sp = pincap.split(meas)
    rows = []
    for n, ((edge, state, kind), v) in enumerate(sorted(sp.items()), 2):
        rows.append(dict(cell="C3", pin="B", edge=edge, state=state, kind=kind, line=n,
                         side=pincap.parse_state(state, "t"), value=v["value"] / 1e-15,
                         held=v["held"] / 1e-15,
                         miller=None if v["miller"] is None else v["miller"] / 1e-15,
                         held_by=f"side state {named}", corner="TT", netlist="plain",
                         slew_ps=40.0, load_fF=1.0))
    return pincap.judge_charge_split(rows, {("C3", "B"): sp}, {"C3": dict(slew_ps=40.0, loads_fF={"Y": 1.0})},
                                     {"C3": {}}, {"C3"}, "TT", "plain", LIM)


@pytest.mark.parametrize("named,ok", [("A=1,C=0", True),      # the least (0.40 fF)
                                      ("A=0,C=1", True),      # 0.015 fF above: inside 0.02 fF
                                      ("A=0,C=0", False)])    # 0.025 fF above: outside
def test_charge_split_held_by_may_name_a_tied_holding_state(named, ok):
    items = [i for i in _tie_rows(named) if i.get("part") == "held_by"]
    assert len(items) == 8 and all(i["passed"] is ok for i in items)
    assert all(i["tied"] == ["A=0,C=1"] for i in items)
    if not ok:
        assert all("(tied: A=0,C=1)" in i["error"] for i in items)


def test_held_by_text_forms():
    assert pincap._held_by_matches("side state A=0", "A=0")
    assert pincap._held_by_matches("A=0", "A=0")
    assert not pincap._held_by_matches("side state A=1", "A=0")
    assert pincap._held_by_matches("side state A=1", "A=0", tied=["A=1"])
    assert pincap._held_by_matches("source (CON, SN held at the starting level by a voltage source "
                                   "through 0.1 ohm)", "source")
    assert not pincap._held_by_matches("side state A=0", "source")
    assert not pincap._held_by_matches("garbled", "A=0", tied=["A=1"])
