"""The fe_library gate (icmil.gates.fe_library) on planted V_opt libraries, without a simulator:
the gate's reference call is replaced by a fake whose delays and transitions are bilinear in slew
and load (so a correct table interpolates to them exactly) and whose pin capacitances follow a
fixed rule. A Liberty written by make_liberty from the same rules passes; one table entry or pin
capacitance moved just past its bound (relative term and absolute floor, each way) fails with that
item named while just inside passes; missing json, missing Liberty, a missing required cell or
timing group and garbled Liberty text fail; the point draw visits every interval (and a planted
draw that misses one fails); the bilinear interpolation is checked by hand; a reference that raises
and a gate with no judged item fail; the summary starts with the verdict figure."""
import json
import math

import numpy as np
import pytest

from icmil import spec
from icmil.gates import fe_library as G

ACC = spec.accuracy()
REL, ABS_PS = float(ACC["unseen_rel"]), float(ACC["unseen_abs_ps"])
CREL, CABS = float(ACC["pin_cap_rel"]), float(ACC["pin_cap_abs_fF"])
VDD = 0.68
SLEW = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOAD = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
CELLS = {"NAND2xp5_ASAP7_75t_R": (["A", "B"], "!(A&B)", 1.5),
         "OR2x2_ASAP7_75t_R": (["A", "B"], "(A|B)", 2.0),
         "INVx1_ASAP7_75t_R": (["A"], "!A", 1.0),
         "BUFx2_ASAP7_75t_R": (["A"], "A", 1.0)}
NAND2, OR2, INV = "NAND2xp5_ASAP7_75t_R", "OR2x2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"
SENS = {NAND2: 1, OR2: 0}      # the sensitising level of the other input
# (a, b, c, d) of a + b*slew + c*load + d*slew*load per table: the delays large (their 5 % is
# above 2 ps everywhere), the transitions small (below 40 ps everywhere: the 2 ps floor rules).
COEF = {"cell_rise": (100.0, 0.5, 8.0, 0.01), "cell_fall": (80.0, 0.4, 6.0, 0.02),
        "rise_transition": (3.0, 0.01, 0.1, 0.0005), "fall_transition": (4.0, 0.012, 0.12, 0.0003)}
FIELD = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise_transition",
         "fall_transition": "fall_transition"}


def k_of(cell, pin):
    return 1.0 + 0.1 * list(CELLS).index(cell) + 0.05 * (pin == "B")


def table_value(cell, pin, table, slew, load):
    a, b, c, d = COEF[table]
    return k_of(cell, pin) * (a + b * slew + c * load + d * slew * load)


def cap_value(cell, pin, edge, side, held):
    base = 0.5 + 0.1 * list(CELLS).index(cell) + 0.07 * (pin == "B")
    return base + 0.03 * (edge == "rise") + 0.05 * sum(side.values()) - 0.1 * held


def expected_caps(cell, pin):
    """{attribute: fF} by the rule of Icmil specification, [pin_capacitance], source runs excluded."""
    others = [p for p in CELLS[cell][0] if p != pin]
    out = {}
    for edge in ("rise", "fall"):
        vals = [cap_value(cell, pin, edge, dict(zip(others, bits)), False)
                for bits in ([(0,), (1,)] if others else [()])]
        out[f"{edge}_capacitance"] = max(vals)
        out[f"{edge}_capacitance_range"] = (min(vals), max(vals))
    out["capacitance"] = max(out["rise_capacitance"], out["fall_capacitance"])
    return out


def lib_model():
    """The planted library as data: {cell: dict(inputs, function, pins {pin: caps},
    arcs {pin: {table: values}})}; tests edit it, render writes it."""
    m = {}
    for cell, (ins, func, _) in CELLS.items():
        m[cell] = dict(inputs=ins, function=func, pins={p: expected_caps(cell, p) for p in ins},
                       arcs={p: {t: [[table_value(cell, p, t, x, y) for y in LOAD] for x in SLEW]
                                 for t in COEF} for p in ins})
    return m


def render(model, vdd=VDD):
    def row(v):
        return ", ".join(f"{x:.10g}" for x in v)
    out = ["library (vopt_planted) {", '  time_unit : "1ps";', "  capacitive_load_unit (1,ff);",
           '  voltage_unit : "1V";', f"  nom_voltage : {vdd};", "  nom_temperature : 25;"]
    for k, v in G.HEADER_WANT.items():
        out.append(f"  {k} : {v};")
    out += ["  lu_table_template (delay_template_7x7_x1) {",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{row(SLEW)}");', f'    index_2 ("{row(LOAD)}");', "  }"]
    for cell, c in model.items():
        out.append(f"  cell ({cell}) {{")
        for p in c["inputs"]:
            caps = c["pins"][p]
            out += [f"    pin ({p}) {{", "      direction : input;",
                    f"      capacitance : {caps['capacitance']:.10g};"]
            for e in ("rise", "fall"):
                out.append(f"      {e}_capacitance : {caps[f'{e}_capacitance']:.10g};")
                lo, hi = caps[f"{e}_capacitance_range"]
                out.append(f"      {e}_capacitance_range ({lo:.10g}, {hi:.10g});")
            out.append("    }")
        out += ["    pin (Y) {", "      direction : output;", f'      function : "{c["function"]}";']
        for p, tables in c["arcs"].items():
            out += ["      timing () {", f'        related_pin : "{p}";',
                    "        timing_type : combinational;"]
            for t, vals in tables.items():
                out += [f"        {t} (delay_template_7x7_x1) {{",
                        f'          index_1 ("{row(SLEW)}");', f'          index_2 ("{row(LOAD)}");',
                        "          values ( \\"]
                out += [f'            "{row(r)}"' + (", \\" if k < len(vals) - 1 else ");")
                        for k, r in enumerate(vals)]
                out.append("        }")
            out.append("      }")
        out += ["    }", "  }"]
    out.append("}")
    return "\n".join(out) + "\n"


def write_case(tmp_path, model=None, text=None, doc=None):
    lib = tmp_path / "lib" / "vopt.lib"
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(text if text is not None else render(model or lib_model()))
    d = dict(liberty=str(lib), corner="TT", netlist="plain", t_nm=2.0, zeta_ohm_m=0.001,
             vdd_V=VDD, nfin_rule="floor(s*nfin + 0.5), at least 1, n devices only",
             cells={c: {"s": v[2]} for c, v in CELLS.items()})
    if doc:
        d.update(doc)
    p = tmp_path / "fe" / "ci" / "vopt_library.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(d))
    return lib, p


class Fake:
    def __init__(self, raise_on=None):
        self.calls, self.raise_on = [], raise_on or (lambda kind, kw: False)

    def __call__(self, kind, kw):
        self.calls.append((kind, dict(kw)))
        if self.raise_on(kind, kw):
            raise RuntimeError("planted reference failure")
        if kind == "delay":
            return {FIELD[t]: table_value(kw["cell"], kw["pin"], t, kw["slew_ps"], kw["load_fF"])
                    for t in COEF}
        return cap_value(kw["cell"], kw["pin"], kw["edge"], kw["side"], kw["held"])


@pytest.fixture
def fake(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    f = Fake()
    monkeypatch.setattr(G, "reference_call", f)
    return f


def judge_case(tmp_path, model=None, cells=None, **kw):
    write_case(tmp_path, model, **kw)
    passed, figure, items, summary, extra = G.run("ci", 1, cells)
    return passed, figure, items, summary


def failing(items):
    return [i for i in items if not i["passed"]]


# ---- the whole planted library --------------------------------------------------------------------
def test_planted_library_passes(tmp_path, fake):
    passed, figure, items, summary = judge_case(tmp_path)
    assert passed, [(i["item"], i.get("error")) for i in failing(items)]
    unseen = [i for i in items if i["check"] == "unseen"]
    # 6 points per arc on 7x7, 6 arcs (NAND2 A, B; OR2 A, B; INV A; BUF A), 4 tables each
    assert len(unseen) == 6 * 6 * 4
    assert figure < 1e-6 and summary.split()[0] == f"{figure:.3f}"
    for i in unseen:
        for k in ("cell", "pin", "table", "slew_ps", "load_fF", "lib", "ref", "error", "bound",
                  "ratio"):
            assert k in i
    assert any(i["check"] == "note" and "kit median" in i["item"] and i["passed"] for i in items)
    # side states, s, vdd, t and zeta as the reference expects them
    for kind, kw in fake.calls:
        assert kw["vdd"] == VDD and kw["t_nm"] == 2.0 and kw["zeta"] == 0.001
        assert kw["s"] == CELLS[kw["cell"]][2]
        if kind == "delay":
            others = [p for p in CELLS[kw["cell"]][0] if p != kw["pin"]]
            assert kw["side"] == {p: SENS[kw["cell"]] * VDD for p in others}
    caps = [kw for kind, kw in fake.calls if kind == "pin_cap"]
    assert {(kw["slew_ps"], kw["load_fF"]) for kw in caps} == {(math.sqrt(5 * 320), 0.72)}
    held = {(kw["cell"], kw["edge"]) for kw in caps if kw["held"]}
    assert held == {(c, e) for c in ("INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R")
                    for e in ("rise", "fall")}
    # NAND2 A: both states of B per edge; judged attributes of every pin
    nand_a = [kw for kw in caps if kw["cell"] == NAND2 and kw["pin"] == "A"]
    assert sorted((kw["edge"], kw["side"]["B"]) for kw in nand_a) == \
        [("fall", 0), ("fall", 1), ("rise", 0), ("rise", 1)]
    attrs = {(i["cell"], i["pin"], i["attribute"]) for i in items if i["check"] == "pin_cap"}
    assert (NAND2, "B", "fall_capacitance_range[0]") in attrs and (INV, "A", "capacitance") in attrs


def _entry_case(tmp_path, cell, pin, table):
    """(model, entry (i, j), the point item nearest to failing, its weight and bound) for moving
    one entry of the arc's table: the entry is a corner of the first point's interval cell; the
    point chosen is the one with the least bound / weight (it fails first as the entry moves)."""
    pts = G.draw_points(SLEW, LOAD, f"{cell}/{pin}/Y")
    x0, y0 = pts[0]
    i = int(np.searchsorted(SLEW, x0)) - 1
    j = int(np.searchsorted(LOAD, y0))              # the upper load corner of the first cell
    ind = [[1.0 if (a, b) == (i, j) else 0.0 for b in range(7)] for a in range(7)]
    best = None
    for x, y in pts:
        w = G.bilinear(SLEW, LOAD, ind, x, y)
        if w > 0:
            r = table_value(cell, pin, table, x, y)
            bound = max(REL * abs(r), ABS_PS)
            if best is None or bound / w < best[3] / best[2]:
                best = ((x, y), r, w, bound)
    assert best is not None
    return lib_model(), (i, j), best


@pytest.mark.parametrize("table,term", [("cell_rise", "relative"), ("fall_transition", "floor")])
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_entry_just_past_its_bound(tmp_path, fake, table, term, sign):
    cell, pin = OR2, "B"
    model, (i, j), ((x, y), r, w, bound) = _entry_case(tmp_path, cell, pin, table)
    if term == "relative":
        assert REL * abs(r) > ABS_PS                  # the relative term rules this point
    else:
        assert ABS_PS > REL * abs(r)                  # 2 ps > 5 % here
    for factor, should_fail in ((1.001, True), (0.999, False)):
        m = lib_model()
        m[cell]["arcs"][pin][table][i][j] += sign * factor * bound / w
        passed, figure, items, summary = judge_case(tmp_path, m)
        bad = failing(items)
        if should_fail:
            assert not passed and len(bad) == 1, [b["item"] for b in bad]
            b = bad[0]
            assert (b["cell"], b["pin"], b["table"]) == (cell, pin, table)
            assert (b["slew_ps"], b["load_fF"]) == pytest.approx((x, y))
            assert b["ratio"] == pytest.approx(1.001, rel=1e-5)
            assert (b["lib"] > b["ref"]) == (sign > 0)
            assert b["item"] in summary and summary.startswith(f"{b['ratio']:.3f} ")
        else:
            assert passed, [b["item"] for b in bad]
            assert figure == pytest.approx(0.999, rel=1e-5)


@pytest.mark.parametrize("sign", [+1, -1])
def test_pin_capacitance_just_past_its_bound(tmp_path, fake, sign):
    want = expected_caps(NAND2, "A")["rise_capacitance"]
    assert CREL * want > CABS
    for factor, should_fail in ((1.001, True), (0.999, False)):
        m = lib_model()
        m[NAND2]["pins"]["A"]["rise_capacitance"] = want * (1 + sign * factor * CREL)
        passed, figure, items, summary = judge_case(tmp_path, m)
        bad = failing(items)
        if should_fail:
            assert [b["item"] for b in bad] == [f"{NAND2} A rise_capacitance"]
            assert bad[0]["ratio"] == pytest.approx(1.001, rel=1e-5) and bad[0]["unit"] == "fF"
        else:
            assert passed and figure == pytest.approx(0.999, rel=1e-5)


def test_capacitance_range_end_is_judged(tmp_path, fake):
    m = lib_model()
    lo, hi = m[OR2]["pins"]["B"]["fall_capacitance_range"]
    m[OR2]["pins"]["B"]["fall_capacitance_range"] = (lo * (1 - 1.5 * CREL), hi)
    passed, _, items, _ = judge_case(tmp_path, m)
    assert [b["item"] for b in failing(items)] == [f"{OR2} B fall_capacitance_range[0]"]


# ---- what must exist ------------------------------------------------------------------------------
def _main(tmp_path, monkeypatch, argv=()):
    rc = G.main(["--sample", "ci", "--jobs", "1", *argv])
    doc = json.loads((tmp_path / "gates" / "fe_library_TT_plain.json").read_text())
    return rc, doc


def test_missing_json_fails(tmp_path, fake, monkeypatch):
    rc, doc = _main(tmp_path, monkeypatch)
    assert rc == 1 and doc["passed"] is False and "vopt_library.json" in doc["summary"]


def test_missing_liberty_fails(tmp_path, fake, monkeypatch):
    lib, _ = write_case(tmp_path)
    lib.unlink()
    rc, doc = _main(tmp_path, monkeypatch)
    assert rc == 1 and not doc["passed"] and str(lib) in doc["summary"]


def test_garbled_liberty_fails(tmp_path, fake, monkeypatch):
    text = render(lib_model())
    write_case(tmp_path, text=text[: len(text) // 2] + "\n}} garbage ( ;\n")
    rc, doc = _main(tmp_path, monkeypatch)
    assert rc == 1 and not doc["passed"] and "does not parse" in doc["summary"]


@pytest.mark.parametrize("cells", [None, ["INVx1_ASAP7_75t_R"]])
def test_liberty_without_nand2_fails(tmp_path, fake, monkeypatch, cells):
    m = lib_model()
    del m[NAND2]
    write_case(tmp_path, m)
    rc, doc = _main(tmp_path, monkeypatch, ["--cells", *cells] if cells else [])
    bad = {i["item"] for i in doc["items"] if not i["passed"]}
    assert rc == 1 and not doc["passed"]
    assert f"required {NAND2} in the Liberty" in bad and f"{NAND2} in the Liberty" in bad


def test_liberty_without_a_timing_group_fails(tmp_path, fake):
    m = lib_model()
    del m[OR2]["arcs"]["B"]
    passed, _, items, _ = judge_case(tmp_path, m)
    assert not passed
    assert [b["item"] for b in failing(items)] == [f"{OR2} B->Y arc"]


def test_liberty_without_an_inverter_fails(tmp_path, fake):
    m = lib_model()
    m[INV]["function"] = "A"                      # two buffers, no inverter
    passed, _, items, _ = judge_case(tmp_path, m)
    assert not passed
    assert "required inverter cell" in [b["item"] for b in failing(items)]


def test_cells_restricts_the_judged_cells(tmp_path, fake):
    passed, _, items, _ = judge_case(tmp_path, cells=[INV])
    assert passed
    assert {i["cell"] for i in items if i["check"] in ("unseen", "pin_cap")} == {INV}


# ---- point draw and interpolation -----------------------------------------------------------------
@pytest.mark.parametrize("i1,i2", [(SLEW, LOAD), ([5.0, 40.0, 320.0], [0.5, 1.0, 2.0, 4.0, 8.0])])
def test_draw_visits_every_interval_off_the_grid(i1, i2):
    pts = G.draw_points(i1, i2, "any/A/Y")
    assert len(pts) == max(len(i1) - 1, len(i2) - 1)
    a, b = G.visited(pts, i1, i2)
    assert a == list(range(len(i1) - 1)) and b == list(range(len(i2) - 1))
    for axis, vals in ((i1, [p[0] for p in pts]), (i2, [p[1] for p in pts])):
        for v in vals:
            k = int(np.searchsorted(axis, v)) - 1
            lo, hi = axis[k], axis[k + 1]
            assert lo + 0.1 * (hi - lo) <= v <= hi - 0.1 * (hi - lo)
    assert pts == G.draw_points(i1, i2, "any/A/Y")              # fixed seed
    assert pts != G.draw_points(i1, i2, "other/A/Y")


def test_a_draw_missing_an_interval_fails(tmp_path, fake, monkeypatch):
    real = G.draw_points

    def planted(i1, i2, key):
        pts = real(i1, i2, key)
        if key == f"{NAND2}/B/Y":               # every slew moved into index_1's first interval
            pts = [(i1[0] + 0.5 * (i1[1] - i1[0]), y) for _, y in pts]
        return pts
    monkeypatch.setattr(G, "draw_points", planted)
    passed, _, items, _ = judge_case(tmp_path)
    bad = failing(items)
    assert not passed and [b["item"] for b in bad] == [f"{NAND2} B->Y cover"]
    assert bad[0]["index_1_visited"] == [0] and bad[0]["index_2_visited"] == list(range(6))


def test_bilinear_by_hand_and_the_axes_swap_is_caught():
    x, y = [10.0, 20.0, 60.0], [1.0, 3.0, 4.0, 9.0]
    v = [[1.0, 2.0, 4.0, 7.0], [11.0, 13.0, 17.0, 23.0], [31.0, 37.0, 41.0, 53.0]]
    # the last interval of both axes, 0.3 along slew and 0.8 along load
    s, l = 20.0 + 0.3 * 40.0, 4.0 + 0.8 * 5.0
    want = 0.7 * 0.2 * 17.0 + 0.7 * 0.8 * 23.0 + 0.3 * 0.2 * 41.0 + 0.3 * 0.8 * 53.0
    assert G.bilinear(x, y, v, s, l) == pytest.approx(want, rel=1e-12)
    # the first interval of both axes, off the grid in both
    s, l = 10.0 + 0.25 * 10.0, 1.0 + 0.5 * 2.0
    want1 = 0.75 * 0.5 * 1.0 + 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 11.0 + 0.25 * 0.5 * 13.0
    assert G.bilinear(x, y, v, s, l) == pytest.approx(want1, rel=1e-12)
    assert G.bilinear(x, y, v, 20.0, 3.0) == 13.0 and G.bilinear(x, y, v, 60.0, 9.0) == 53.0

    def swapped(index_1, index_2, values, slew, load):
        """A copy with the axes' weights swapped (the fraction along load used along slew)."""
        i = min(int(np.searchsorted(index_1, slew, side="right")) - 1, len(index_1) - 2)
        j = min(int(np.searchsorted(index_2, load, side="right")) - 1, len(index_2) - 2)
        u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
        w = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
        u, w = w, u
        return ((1 - u) * (1 - w) * values[i][j] + (1 - u) * w * values[i][j + 1]
                + u * (1 - w) * values[i + 1][j] + u * w * values[i + 1][j + 1])
    s, l = 20.0 + 0.3 * 40.0, 4.0 + 0.8 * 5.0
    assert abs(swapped(x, y, v, s, l) - want) > 1.0     # the test above would catch the swap
    with pytest.raises(Exception):
        G.bilinear(x, y, v, 61.0, 5.0)


# ---- failures of the reference and of the verdict -----------------------------------------------
def test_a_reference_that_raises_is_a_failing_item(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    first = {}

    def raise_on(kind, kw):
        if kind == "delay" and kw["cell"] == NAND2 and kw["pin"] == "A":
            first.setdefault("p", (kw["slew_ps"], kw["load_fF"]))
            return first["p"] == (kw["slew_ps"], kw["load_fF"])
        return kind == "pin_cap" and kw["cell"] == INV and kw["edge"] == "fall" and kw["held"]
    monkeypatch.setattr(G, "reference_call", Fake(raise_on))
    passed, _, items, summary = judge_case(tmp_path)
    bad = failing(items)
    assert not passed
    delay_bad = [b for b in bad if b["check"] == "unseen"]
    assert len(delay_bad) == 4 and {b["table"] for b in delay_bad} == set(COEF)
    assert all("planted reference failure" in b["error"] and b["cell"] == NAND2 for b in delay_bad)
    runs_bad = [b for b in bad if b["check"] == "pin_cap_run"]
    assert len(runs_bad) == 1 and runs_bad[0]["cell"] == INV and "held" not in runs_bad[0]
    assert "(source)" in runs_bad[0]["item"]
    # the fall attributes of INVx1 A could not be judged: failing, named
    assert {b["item"] for b in bad if b["check"] == "pin_cap"} == \
        {f"{INV} A fall_capacitance", f"{INV} A fall_capacitance_range[0]",
         f"{INV} A fall_capacitance_range[1]", f"{INV} A capacitance"}


def test_zero_judged_items_fail():
    lim = G.limits()
    note = dict(item="kit median", check="note", passed=True, note=G.KIT_MEDIAN_NOTE)
    passed, figure, summary, stats = G.finish([note], lim)
    assert not passed and figure is None and stats["n_judged"] == 0
    assert summary.startswith("none")


def test_summary_starts_with_the_verdict_figure():
    lim = G.limits()
    items = [G.judged(dict(item="a", check="unseen"), 103.0, 100.0, REL, ABS_PS, "ps"),
             G.judged(dict(item="b", check="unseen"), 11.5, 10.0, REL, ABS_PS, "ps"),
             G.judged(dict(item="c", check="pin_cap"), 0.52, 0.5, CREL, CABS, "fF")]
    passed, figure, summary, stats = G.finish(items, lim)
    assert passed and figure == pytest.approx(0.8)      # c: 0.02 / 0.025
    assert summary.startswith("0.800 = largest error/bound, c ")
    assert "worst relative 15.00 % (b)" in summary and "3 ps (a)" in summary
