"""Charge-split rows: one per pin, input edge and pin-capacitance run; held-output part = the least
holding-state value (or the least source run where no side state holds the output), Miller part =
switching value - held-output part; tested on unequal states in both orders. Miller-vs-slew rows
and text from the characteriser's rows."""
import pytest

from icmil import IcmilError
from icmil.characterise import held_output
from icmil.reports import charge_split_rows, histogram_line, miller_vs_slew_rows, miller_vs_slew_text


# Truth tables {output: {row: 0/1}} (the first input most significant) of the made-up cells.
def _tt(inputs, **funcs):
    n = len(inputs)
    rows = [dict(zip(inputs, ((k >> (n - 1 - j)) & 1 for j in range(n)))) for k in range(2 ** n)]
    return {o: {str(k): int(f(r)) for k, r in enumerate(rows)} for o, f in funcs.items()}


def _res(states_rise, states_fall, miller=None, inputs=("A", "B", "C"), tt=None, cell="C"):
    """A made-up result of one cell with caps for pin A; default Y = (A & B) ^ (C & !B) (pin A: the
    states B=0 hold, B=1 switch), one input A (Y = A) where inputs is ("A",)."""
    inputs = list(inputs)
    tt = tt or _tt(inputs, Y=(lambda r: (r["A"] & r["B"]) ^ (r["C"] & (1 - r["B"]))) if "B" in inputs
                   else (lambda r: r["A"]))
    caps = {"A": {"rise": states_rise, "fall": states_fall}}
    for pin in inputs[1:]:                  # the other pins: 0.1 fF in every run their states make
        side = [p for p in inputs if p != pin]
        runs = []
        for k in range(2 ** len(side)):
            s = {p: (k >> (len(side) - 1 - j)) & 1 for j, p in enumerate(side)}
            rows = [str(sum(({**s, pin: b}[p] << (len(inputs) - 1 - j)) for j, p in enumerate(inputs)))
                    for b in (0, 1)]
            sw = any(v[rows[0]] != v[rows[1]] for v in tt.values())
            runs.append(st("switching" if sw else "holding", 0.1, ",".join(f"{p}={b}" for p, b in s.items())))
        if not any(x["kind"] == "holding" for x in runs):
            runs += [dict(x, kind="source") for x in runs]
        caps[pin] = {"rise": runs, "fall": runs}
    return dict(corner="TT", kind="plain", cell=cell, inputs=inputs, outputs=list(tt), truth_table=tt,
                pincap={"slew_ps": 40.0, "load_fF": 0.36}, caps=caps, miller_vs_slew=miller or [])


def _rows(*a, **k):
    """The charge-split rows of pin A."""
    return [r for r in charge_split_rows(*a, **k) if r["pin"] == "A"]


def st(kind, c, name="s"):
    return {"state": name, "kind": kind, "C_fF": c, "slew_ps": 40.0, "load_fF": 0.36}


@pytest.mark.parametrize("order", [1, -1])
def test_held_is_least_holding_value_and_miller_per_switching_state_in_both_orders(order):
    rise = [st("holding", 0.30, "B=0,C=0"), st("holding", 0.25, "B=0,C=1"),
            st("switching", 0.40, "B=1,C=0"), st("switching", 0.45, "B=1,C=1")][::order]
    fall = [st("holding", 0.20, "B=0,C=0"), st("holding", 0.22, "B=0,C=1"),
            st("switching", 0.35, "B=1,C=0"), st("switching", 0.31, "B=1,C=1")][::order]
    rows = _rows([_res(rise, fall)])
    assert len(rows) == 8
    by = {(r["input_edge"], r["side_state"]): r for r in rows}
    assert all(r["held_output_part_fF"] == 0.25 and r["held_output_part_from"] == "side state B=0,C=1"
               for r in rows if r["input_edge"] == "rise")
    assert all(r["held_output_part_fF"] == 0.20 and r["held_output_part_from"] == "side state B=0,C=0"
               for r in rows if r["input_edge"] == "fall")
    assert by["rise", "B=1,C=1"]["miller_part_fF"] == pytest.approx(0.20)
    assert by["rise", "B=1,C=0"]["miller_part_fF"] == pytest.approx(0.15)
    assert by["fall", "B=1,C=0"]["miller_part_fF"] == pytest.approx(0.15)
    assert by["fall", "B=1,C=1"]["miller_part_fF"] == pytest.approx(0.11)
    # holding rows: their own value, the held-output part, no Miller part
    h = by["rise", "B=0,C=0"]
    assert (h["run"], h["value_fF"], h["miller_part_fF"], h["output_in_run"]) == \
        ("holding", 0.30, "", "Y held by the side state")
    assert by["rise", "B=1,C=1"]["output_in_run"] == "Y switches"
    assert all((r["input_slew_ps"], r["output_load_fF"]) == (40.0, 0.36) for r in rows)


@pytest.mark.parametrize("order", [1, -1])
def test_pin_without_holding_state_takes_the_source_run_as_its_own_row(order):
    rise = [st("switching", 2.70, "-"), st("source", 1.90, "-")][::order]
    fall = [st("switching", 2.60, "-"), st("source", 1.89, "-")][::order]
    rows = _rows([_res(rise, fall, inputs=("A",))])
    assert len(rows) == 4
    by = {(r["input_edge"], r["run"]): r for r in rows}
    s = by["rise", "source"]
    assert s["value_fF"] == 1.90 and s["miller_part_fF"] == "" and \
        s["output_in_run"] == "Y held at its starting level by a source"
    sw = by["rise", "switching"]
    assert sw["held_output_part_fF"] == 1.90 and sw["miller_part_fF"] == pytest.approx(0.80)
    assert sw["held_output_part_from"] == held_output(rise, ["Y"])[1] and "Y" in sw["held_output_part_from"]
    assert by["fall", "switching"]["miller_part_fF"] == pytest.approx(0.71)


@pytest.mark.parametrize("order", [1, -1])
def test_least_of_several_source_runs_in_both_orders(order):
    """XOR2-like: every side state switches; the held-output part is the least source run."""
    rise = [st("switching", 0.50, "B=0"), st("switching", 0.55, "B=1"),
            st("source", 0.33, "B=0"), st("source", 0.31, "B=1")][::order]
    rows = _rows([_res(rise, rise, inputs=("A", "B"), tt=XOR2_TT)])
    assert {r["held_output_part_fF"] for r in rows} == {0.31}
    assert sorted(r["miller_part_fF"] for r in rows if r["run"] == "switching" and r["input_edge"] == "rise") == \
        [pytest.approx(0.19), pytest.approx(0.24)]


XOR2_TT = _tt(["A", "B"], Y=lambda r: r["A"] ^ r["B"])
FA_TT = _tt(["A", "B", "CI"], CON=lambda r: not (r["A"] + r["B"] + r["CI"] >= 2),
            SN=lambda r: not (r["A"] ^ r["B"] ^ r["CI"]))


@pytest.mark.parametrize("order", [1, -1])
def test_xor2_rows_take_the_held_part_from_the_least_source_run(order):
    """XOR2 (no holding state): per pin and edge one row per side state and one per source run;
    the held-output part is the least source run of that edge, naming the held output; every
    switching row's Miller part is its value less that part (negative where the run is below it),
    unequal values in both orders."""
    def runs(a, b, c, d):
        return [st("switching", a, "B=0"), st("switching", b, "B=1"), st("source", c, "B=0"),
                st("source", d, "B=1")][::order]
    rise, fall = runs(0.443, 0.441, 0.349, 0.556), runs(0.40, 0.47, 0.52, 0.45)
    rows = _rows([_res(rise, fall, inputs=("A", "B"), tt=XOR2_TT, cell="XOR2xp5_ASAP7_75t_R")])
    assert len(rows) == 8
    by = {(r["input_edge"], r["side_state"], r["run"]): r for r in rows}
    assert {r["held_output_part_fF"] for r in rows if r["input_edge"] == "rise"} == {0.349}
    assert {r["held_output_part_fF"] for r in rows if r["input_edge"] == "fall"} == {0.45}
    assert by["rise", "B=0", "switching"]["miller_part_fF"] == pytest.approx(0.094)
    assert by["rise", "B=1", "switching"]["miller_part_fF"] == pytest.approx(0.092)
    assert by["fall", "B=0", "switching"]["miller_part_fF"] == pytest.approx(-0.05)
    assert by["fall", "B=1", "switching"]["miller_part_fF"] == pytest.approx(0.02)
    assert all(r["held_output_part_from"] == held_output(rise, ["Y"])[1] for r in rows if r["input_edge"] == "rise")
    assert all("Y" in r["held_output_part_from"] for r in rows)
    assert by["rise", "B=1", "source"]["output_in_run"] == "Y held at its starting level by a source"
    assert by["rise", "B=1", "switching"]["output_in_run"] == "Y switches"
    assert {r["outputs"] for r in rows} == {"Y"}


@pytest.mark.parametrize("order", [1, -1])
def test_fax1_rows_name_which_output_switches_and_hold_both_outputs(order):
    """FAx1 pin A: SN switches in every side state, CON only where B != CI; no state holds both,
    so the source runs hold CON and SN and the least of them is the held-output part; the rows
    name which output switches and which the side state holds."""
    states = ["B=0,CI=0", "B=0,CI=1", "B=1,CI=0", "B=1,CI=1"]
    vals = [0.61, 0.72, 0.70, 0.64][::order]
    src = [0.52, 0.50, 0.55, 0.51][::order]
    runs = [st("switching", v, s) for v, s in zip(vals, states)] + [st("source", v, s) for v, s in zip(src, states)]
    runs = runs[::order]
    rows = _rows([_res(runs, runs, inputs=("A", "B", "CI"), tt=FA_TT, cell="FAx1_ASAP7_75t_R")])
    assert len(rows) == 16
    by = {(r["input_edge"], r["side_state"], r["run"]): r for r in rows}
    assert by["rise", "B=0,CI=0", "switching"]["output_in_run"] == "SN switches; CON held by the side state"
    assert by["rise", "B=1,CI=1", "switching"]["output_in_run"] == "SN switches; CON held by the side state"
    assert by["rise", "B=0,CI=1", "switching"]["output_in_run"] == "CON, SN switch"
    assert by["fall", "B=1,CI=0", "source"]["output_in_run"] == \
        "CON, SN held at their starting level by sources"
    assert {r["held_output_part_fF"] for r in rows} == {0.50}
    hb = {r["held_output_part_from"] for r in rows}
    assert hb == {held_output(runs, ["CON", "SN"])[1]} and all("CON" in h and "SN" in h for h in hb)
    sw = {s: by["rise", s, "switching"]["miller_part_fF"] for s in states}
    assert sw == {s: pytest.approx(v - 0.50) for s, v in zip(states, [0.61, 0.72, 0.70, 0.64][::order])}
    assert {r["outputs"] for r in rows} == {"CON SN"}


def test_a_run_whose_kind_disagrees_with_the_truth_table_is_an_error():
    fa = dict(inputs=("A", "B", "CI"), tt=FA_TT, cell="FA")
    with pytest.raises(IcmilError, match=r"FA A B=0,CI=0 \(holding run\): SN switches"):
        charge_split_rows([_res([st("switching", 0.6, "B=0,CI=1"), st("holding", 0.5, "B=0,CI=0")],
                                [st("switching", 0.6, "B=0,CI=1"), st("source", 0.5, "B=0,CI=1")], **fa)])
    with pytest.raises(IcmilError, match=r"C A B=0,C=1 \(switching run\): no output switches"):
        charge_split_rows([_res([st("switching", 0.6, "B=0,C=1"), st("holding", 0.5, "B=0,C=0")],
                                [st("switching", 0.6, "B=1,C=1"), st("holding", 0.5, "B=0,C=0")])])
    with pytest.raises(IcmilError, match="does not set exactly the other inputs"):
        charge_split_rows([_res([st("switching", 0.6, "B=1"), st("holding", 0.5, "B=0,C=0")],
                                [st("switching", 0.6, "B=1,C=1"), st("holding", 0.5, "B=0,C=0")])])


def test_missing_switching_or_held_state_is_an_error():
    with pytest.raises(IcmilError, match="C A rise: no switching-state measurement"):
        charge_split_rows([_res([st("holding", 0.3, "B=0,C=0")], [st("switching", 0.3, "B=1,C=0")])])
    with pytest.raises(IcmilError, match="C A fall: no holding or source run"):
        charge_split_rows([_res([st("holding", 0.3, "B=0,C=0"), st("switching", 0.4, "B=1,C=0")],
                                [st("switching", 0.3, "B=1,C=0")])])


def _m(edge, slew, c, held, how="side state B=0"):
    return dict(pin="A", edge=edge, state="B=1", slew_ps=slew, C_fF=c, held_fF=held, miller_fF=c - held, held_by=how)


def test_miller_vs_slew_rows_and_text():
    miller = [_m("rise", s, c, h) for s, c, h in ((5.0, 0.33, 0.30), (40.0, 0.45, 0.30), (320.0, 0.47, 0.31))]
    miller += [_m("fall", s, c, h) for s, c, h in ((5.0, 0.31, 0.29), (40.0, 0.38, 0.29), (320.0, 0.40, 0.29))]
    rows = miller_vs_slew_rows([_res([], [], miller)])
    assert len(rows) == 6
    assert rows[2]["miller_part_fF"] == pytest.approx(0.16) and rows[2]["input_slew_ps"] == 320.0
    assert rows[0]["output_load_fF"] == 0.36 and rows[0]["held_output_part_from"] == "side state B=0"
    text = miller_vs_slew_text(rows)
    assert "5 ps" in text and "40 ps" in text and "320 ps" in text
    line = next(l for l in text.splitlines() if l.startswith("C ") and " rise " in l)
    assert line.split()[4:7] == ["0.0300", "0.1500", "0.1600"]
    with pytest.raises(IcmilError, match="no miller_vs_slew rows"):
        miller_vs_slew_rows([_res([], [])])


def test_histogram_counts_every_error_once():
    line = histogram_line([0.0, 0.004, 0.006, 0.2, 0.3, 0.3])
    assert sum(int(x) for x in line.split()) == 6


# ----------------------------------------------------------------------------- error histograms
# One class per panel, the specification's limits drawn, relative and absolute terms; the figures
# written in the text (max |rel|, max |abs|, class median) on unequal inputs in both orders.
import json  # noqa: E402

from icmil import reports, spec  # noqa: E402

ACC = spec.accuracy()
NAND2 = "NAND2xp5_ASAP7_75t_R"


def _arc(out, rel, sense, when=None, default_from=None):
    return {"output": out, "related_pin": rel, "when": when, "timing_sense": sense,
            "timing_type": "combinational", "state": None, "default_from": default_from, "tables": {}}


def _cap_runs(pin_kinds):
    """caps {pin: {edge: runs}}: 'holding' pins have a holding state, 'source' pins a source run."""
    def runs(k):
        return [st("switching", 0.5, "s1"), st(k, 0.4, "s0")]
    return {p: {"rise": runs(k), "fall": runs(k)} for p, k in pin_kinds.items()}


RESULTS = {
    NAND2: dict(outputs=["Y"], arcs=[_arc("Y", "A", "negative_unate"), _arc("Y", "B", "negative_unate")],
                caps=_cap_runs({"A": "holding", "B": "holding"})),
}


def _put_results(root, kind, results=RESULTS):
    d = root / "TT" / kind
    d.mkdir(parents=True, exist_ok=True)
    for cell, r in results.items():
        (d / f"{cell}.json").write_text(json.dumps(dict(r, cell=cell, corner="TT", kind=kind)))


def _gates(root, kind, kit_errs, unseen_pts, pincap_items):
    _put_results(root, kind)
    g = root / "gates"
    g.mkdir(parents=True, exist_ok=True)
    (g / f"kit_median_TT_{kind}.json").write_text(json.dumps(
        {"passed": True, "point_errors": {f"{NAND2}:cell_rise": kit_errs}}))
    (g / f"unseen_TT_{kind}.json").write_text(json.dumps({"passed": True, "items": [
        {"item": "arcs", "cell": NAND2, "attribute": "arcs"},
        {"item": "a", "cell": NAND2, "arc": "A->Y", "table": "cell_fall", "points": unseen_pts}]}))
    (g / f"pincap_TT_{kind}.json").write_text(json.dumps({"passed": True, "items": pincap_items}))


def _pt(rel, err, ratio):
    return {"rel_error": rel, "error_ps": err, "ratio": ratio}


def _pin(rel, err, ratio, attr="rise_capacitance"):
    return {"item": "p", "cell": NAND2, "pin": "A", "attribute": attr, "rel_error": rel,
            "error_fF": err, "ratio": ratio}


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_classes_keep_relative_and_absolute_terms_and_unmeasured(build, order):
    pts = [_pt(0.01, 2.5, 0.5), _pt(-0.04, 0.3, 0.8), {"rel_error": None, "error_ps": None}][::order]
    pins = [_pin(0.02, 0.001, 0.05), _pin(0.08, 0.03, 1.5, "fall_capacitance_range[0]"),
            {"item": "NAND2 arcs", "cell": NAND2, "attribute": "arcs", "passed": True}][::order]
    _gates(build, "plain", [0.01, 0.5, 0.02][::order], pts, pins)
    cl = reports.error_classes("TT", "plain")
    assert set(cl) == {("arc vs kit", "NAND2xp5 cell_rise"), ("arc vs SPICE", "NAND2xp5 cell_fall"),
                       ("arc vs SPICE", "one-state arcs (no when) cell_fall"),
                       ("pin vs SPICE", "NAND2xp5 A"), ("pin vs SPICE", "pins with a holding side state")}
    assert cl[("arc vs SPICE", "one-state arcs (no when) cell_fall")] == cl[("arc vs SPICE", "NAND2xp5 cell_fall")]
    u = cl[("arc vs SPICE", "NAND2xp5 cell_fall")]
    assert sorted(u["rel"]) == [0.01, 0.04] and sorted(u["abs"]) == [0.3, 2.5] and u["unmeasured"] == 1
    p = cl[("pin vs SPICE", "NAND2xp5 A")]
    assert sorted(p["abs"]) == [0.001, 0.03] and p["unmeasured"] == 0
    lims = reports.source_limits("plain")
    # kit: the median (0.02), not the mean (0.177) or the greatest (0.5)
    fig, ratio = reports.class_figure("arc vs kit", cl[("arc vs kit", "NAND2xp5 cell_rise")], lims["arc vs kit"])
    assert fig == pytest.approx(0.02) and ratio == pytest.approx(0.02 / ACC["kit_median_rel_plain"])
    # SPICE: the greatest |rel| and the greatest error / allowed
    assert reports.class_figure("arc vs SPICE", u, lims["arc vs SPICE"]) == (0.04, 0.8)
    assert reports.class_figure("pin vs SPICE", p, lims["pin vs SPICE"]) == (0.08, 1.5)


@pytest.mark.parametrize("order", [1, -1])
def test_text_writes_greatest_relative_and_absolute_and_the_limits(build, order):
    _gates(build, "extracted", [0.03, 0.01, 0.2][::order],
           [_pt(0.03, 0.5, 0.3), _pt(0.002, 2.2, 0.9)][::order],
           [_pin(0.04, 0.004, 0.8), _pin(0.01, 0.006, 0.3)][::order])
    text = reports.histogram_text("TT", {"extracted": reports.error_classes("TT", "extracted")})
    lines = {l.split()[0] + " " + l.split()[1]: l for l in text.splitlines() if l.startswith("NAND2xp5")}
    assert "max|rel|=0.0300 max|abs|=2.2 ps" in lines["NAND2xp5 cell_fall"]
    assert "max|rel|=0.0400 max|abs|=0.006 fF" in lines["NAND2xp5 A"]
    assert "median=0.0300" in lines["NAND2xp5 cell_rise"] and "max|rel|=0.2000" in lines["NAND2xp5 cell_rise"]
    assert f"{ACC['unseen_rel']:.0%} or {ACC['unseen_abs_ps']:g} ps" in text
    assert f"{ACC['pin_cap_rel']:.0%} or {ACC['pin_cap_abs_fF']:g} fF" in text
    assert f"median |rel| <= {ACC['kit_median_rel_extracted']:.0%}" in text


def test_missing_or_garbled_gate_result_is_an_error(build):
    with pytest.raises(IcmilError, match="kit_median_TT_plain.json"):
        reports.error_classes("TT", "plain")
    _gates(build, "plain", [0.01], [_pt(0.01, 0.1, 0.1)], [_pin(0.01, 0.001, 0.1)])
    (build / "gates" / "unseen_TT_plain.json").write_text("{garbled")
    with pytest.raises(IcmilError, match="does not parse"):
        reports.error_classes("TT", "plain")


@pytest.mark.parametrize("values", [[], [0.01, 0.02], [0.3, 0.01]])
def test_error_axis_starts_at_zero_and_holds_the_limit_and_every_value(values):
    lo, hi = reports.axis_range(values, 0.05)
    assert lo == 0.0 and hi > max(values + [0.05])


def test_panel_draws_its_limit_and_no_negative_axis():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots()
    reports._hist_panel(ax, [0.01, 0.03], 0.05, 100, "|relative error| (%)", "NAND2xp5 cell_fall", "5%",
                        median=0.02)
    xs = sorted({round(l.get_xdata()[0], 9) for l in ax.lines})
    assert xs == [2.0, 5.0]                       # the median and the limit, in %
    assert ax.get_xlim()[0] == 0.0 and ax.get_xlim()[1] > 5.0
    assert ax.get_title() == "NAND2xp5 cell_fall: max 3 %"
    plt.close(fig)


def test_histograms_write_one_png_per_kind_and_source_and_an_overview(build):
    for kind in reports.NETLIST_KINDS:
        _gates(build, kind, [0.01, 0.02, 0.2], [_pt(0.01, 0.5, 0.2), _pt(0.02, 2.5, 0.4)],
               [_pin(0.01, 0.002, 0.1)])
        km = build / "gates" / f"kit_median_TT_{kind}.json"     # the gate's per-arc and screen record
        km.write_text(json.dumps(dict(json.loads(km.read_text()), screen={"n_screened": 0},
                                      arc_medians={f"{NAND2} A->Y": {"cell_rise": 0.02}})))
    out = build / "reports"
    out.mkdir()
    written = reports.histograms("TT", out)
    names = sorted(p.name for p in written)
    assert names == sorted(["error_histograms_TT.txt", "error_histograms_TT.png"] +
                           [f"error_histograms_TT_{k}_{s}.png" for k in reports.NETLIST_KINDS
                            for s in ("arc_vs_kit", "arc_vs_spice", "pin_vs_spice")])
    for p in written:
        assert p.stat().st_size > 1000, p
    assert "NAND2xp5 A->Y" in (out / "error_histograms_TT.txt").read_text()


# ----------------------------------------------------------------------------- classes of arc and pin
AOI22, XOR2, FA = "AOI22xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_R", "FAx1_ASAP7_75t_R"
NEW_RESULTS = dict(RESULTS, **{
    AOI22: dict(outputs=["Y"], caps=_cap_runs({"A1": "holding"}), arcs=[
        _arc("Y", "A1", "negative_unate", "A2 & B1 & !B2"), _arc("Y", "A1", "negative_unate", "A2 & !B1 & B2"),
        _arc("Y", "A1", "negative_unate", "A2 & !B1 & !B2"),
        _arc("Y", "A1", "negative_unate", None, {"rise": "A2 & !B1 & !B2", "fall": "A2 & B1 & !B2"})]),
    XOR2: dict(outputs=["Y"], caps=_cap_runs({"A": "source"}), arcs=[
        _arc("Y", "A", "positive_unate", "!B"), _arc("Y", "A", "negative_unate", "B"),
        _arc("Y", "A", "non_unate", None, {"rise": "!B", "fall": "B"})]),
    FA: dict(outputs=["CON", "SN"], caps=_cap_runs({"CI": "source"}), arcs=[
        _arc("CON", "CI", "negative_unate", "A & !B"), _arc("CON", "CI", "negative_unate", "!A & B"),
        _arc("CON", "CI", "negative_unate", None, {"rise": "A & !B", "fall": "!A & B"}),
        _arc("SN", "CI", "negative_unate", "!A & !B"), _arc("SN", "CI", "positive_unate", "A & !B"),
        _arc("SN", "CI", "non_unate", None, {"rise": "!A & !B", "fall": "A & !B"})]),
})


def _item(cell, table, pts, **keys):
    return dict({"item": f"{cell} {keys.get('arc', '')} {table}", "cell": cell, "table": table,
                 "points": pts}, **keys)


@pytest.mark.parametrize("order", [1, -1])
def test_classes_of_when_default_non_unate_arcs_and_two_output_cells(build, order):
    """Each unseen item goes to its cell's class and to every kind of arc it is (named by its
    label or by its output, related pin and `when`); kit_median errors keyed cell:arc:table too;
    pins go to their cell's class and to how they are held; unequal inputs in both orders."""
    _put_results(build, "plain", NEW_RESULTS)
    g = build / "gates"
    g.mkdir()
    (g / "kit_median_TT_plain.json").write_text(json.dumps({"passed": True, "point_errors": {
        f"{XOR2}:A->Y:cell_rise": [0.02, 0.04][::order], f"{AOI22}:cell_rise": [0.03]},
        "arc_medians": {f"{AOI22} A1->Y when A2 & B1 & !B2": {"cell_rise": -0.07, "cell_fall": 0.01},
                        f"{AOI22} A1->Y (default)": {"cell_rise": 0.05}}}))
    unseen = [
        _item(AOI22, "cell_fall", [_pt(0.01, 0.2, 0.1)], arc="A1->Y when A2 & !B1 & B2"),
        _item(AOI22, "cell_fall", [_pt(0.03, 1.2, 0.6)], arc="A1->Y (default)"),
        _item(XOR2, "cell_fall", [_pt(0.02, 0.5, 0.3)], output="Y", related_pin="A", when=None,
              timing_sense="non_unate"),
        _item(FA, "cell_fall", [_pt(0.04, 3.0, 0.8)], arc="CI->SN when A & !B"),
        _item(FA, "cell_fall", [_pt(0.05, 1.0, 1.1)], arc="CI->CON (default)"),
    ][::order]
    (g / "unseen_TT_plain.json").write_text(json.dumps({"passed": True, "items": unseen}))
    pins = [dict(_pin(0.02, 0.004, 0.2), cell=FA, pin="CI"), dict(_pin(0.01, 0.001, 0.1), cell=XOR2),
            dict(_pin(0.03, 0.006, 0.3), cell=AOI22, pin="A1")][::order]
    (g / "pincap_TT_plain.json").write_text(json.dumps({"passed": True, "items": pins}))
    cl = reports.error_classes("TT", "plain")
    spice = {n: sorted(c["rel"]) for (s, n), c in cl.items() if s == "arc vs SPICE"}
    assert spice == {
        "AOI22xp5 cell_fall": [0.01, 0.03], "XOR2xp5 cell_fall": [0.02], "FAx1 cell_fall": [0.04, 0.05],
        "when arcs cell_fall": [0.01, 0.04], "default arcs cell_fall": [0.02, 0.03, 0.05],
        "non_unate arcs cell_fall": [0.02], "arcs of two-output cells cell_fall": [0.04, 0.05]}
    kit = {n: sorted(c["rel"]) for (s, n), c in cl.items() if s == "arc vs kit"}
    assert kit == {"XOR2xp5 cell_rise": [0.02, 0.04], "default arcs cell_rise": [0.02, 0.04],
                   "non_unate arcs cell_rise": [0.02, 0.04], "AOI22xp5 cell_rise": [0.03],
                   "when arcs cell_rise (arc medians)": [0.07], "when arcs cell_fall (arc medians)": [0.01],
                   "default arcs cell_rise (arc medians)": [0.05]}
    pin = {n: sorted(c["abs"]) for (s, n), c in cl.items() if s == "pin vs SPICE"}
    assert pin == {"FAx1 CI": [0.004], "XOR2xp5 A": [0.001], "AOI22xp5 A1": [0.006],
                   "pins held by a source": [0.001, 0.004], "pins with a holding side state": [0.006],
                   "pins of two-output cells": [0.004]}
    lims = reports.source_limits("plain")
    assert reports.class_figure("arc vs SPICE", cl[("arc vs SPICE", "default arcs cell_fall")],
                                lims["arc vs SPICE"]) == (0.05, 1.1)
    text = reports.histogram_text("TT", {"plain": cl})
    assert "non_unate arcs cell_fall" in text and "pins of two-output cells" in text


def test_an_item_naming_no_arc_of_the_result_is_an_error(build):
    _put_results(build, "plain", NEW_RESULTS)
    res = reports.Results("TT", "plain")
    assert res.arc_kinds(FA, {"arc": "CI->SN (default)"}) == ["default", "non_unate", "two-output"]
    assert res.arc_kinds(FA, {"output": "SN", "related_pin": "CI", "when": "A & !B"}) == ["when", "two-output"]
    assert res.arc_kinds(NAND2, {"arc": "B->Y"}) == ["one-state"]
    with pytest.raises(IcmilError, match="names 0 arcs"):
        res.arc_kinds(FA, {"item": "x", "arc": "CI->SN when B"})
    with pytest.raises(IcmilError, match="names 3 arcs"):       # two `when` arcs and the default
        res.arc_kinds(FA, {"item": "x", "output": "CON", "related_pin": "CI", "timing_sense": "negative_unate"})
    with pytest.raises(IcmilError, match="characterisation result missing"):
        res.arc_kinds(XOR2 + "_none", {"arc": "A->Y"})


def test_an_unseen_item_names_its_arc_by_pins_kind_and_side_state(build):
    """The unseen gate's items: "arc" is "<pin>-><output>", "arc_kind" when | default |
    unconditional, "side_inputs" the state of a `when` arc; together they name one arc."""
    _put_results(build, "plain", dict(NEW_RESULTS, **{FA: dict(NEW_RESULTS[FA], arcs=[
        dict(a, state={"A & !B": "A=1,B=0", "!A & B": "A=0,B=1", "!A & !B": "A=0,B=0"}.get(a["when"]))
        for a in NEW_RESULTS[FA]["arcs"]])}))
    res = reports.Results("TT", "plain")
    it = {"item": "i", "arc": "CI->SN", "arc_kind": "when", "side_inputs": "A=0,B=0"}
    assert res.arc_kinds(FA, it) == ["when", "two-output"]
    assert res.arc_kinds(FA, dict(it, arc_kind="default", side_inputs="A=1,B=0")) == \
        ["default", "non_unate", "two-output"]
    assert res.arc_kinds(NAND2, {"arc": "A->Y", "arc_kind": "unconditional"}) == ["one-state"]
    with pytest.raises(IcmilError, match="names 0 arcs"):
        res.arc_kinds(FA, dict(it, side_inputs="A=1,B=1"))
    # a bare label without arc_kind is the arc whose label it is: the default arc
    assert res.arc_kinds(FA, {"item": "i", "arc": "CI->SN"}) == ["default", "non_unate", "two-output"]
    with pytest.raises(IcmilError, match="names 2 arcs"):
        res.arc_kinds(FA, {"item": "i", "arc": "CI->SN", "arc_kind": "when"})
    with pytest.raises(IcmilError, match="arc_kind 'sometimes'"):
        res.arc_kinds(FA, dict(it, arc_kind="sometimes"))


# ----------------------------------------------------------------------------- the kit, per arc
def _km_doc(arc_medians, screened=(), screen=True):
    doc = {"passed": True, "point_errors": {f"{AOI22}:cell_fall": [0.0]},
           "arc_medians": arc_medians, "items": [{"cell": AOI22, "table": "cell_fall",
                                                  "median_rel": 0.0, "passed": True}]
           + list(screened)}
    if screen:
        doc["screen"] = {"n_screened": len(screened)}
    return doc


@pytest.mark.parametrize("order", [1, -1])
def test_kit_text_names_the_one_arc_far_from_the_kit_first(build, order):
    """Per arc, the largest first whatever the order in the result; an arc over the limit on
    its own is flagged by name while its cell's pooled median stays 0."""
    lim = ACC["kit_median_rel_plain"]
    am = {f"{AOI22} A1->Y when A2 & B1 & !B2": {"cell_rise": 0.01, "cell_fall": 2 * lim},
          f"{AOI22} A1->Y (default)": {"cell_rise": -0.02, "cell_fall": 0.0},
          f"{AOI22} B1->Y when A1 & !A2 & B2": {"cell_rise": 0.5 * lim, "cell_fall": 0.0}}
    am = dict(list(am.items())[::order])
    g = build / "gates"
    g.mkdir()
    (g / "kit_median_TT_plain.json").write_text(json.dumps(_km_doc(am)))
    text = reports.kit_arc_text("TT", ["plain"])
    rows = [l for l in text.splitlines() if l.startswith("AOI22xp5 ")]
    assert [r.split("  ")[0].split(" ", 1)[1].strip() for r in rows] == [
        "A1->Y when A2 & B1 & !B2", "B1->Y when A1 & !A2 & B2", "A1->Y (default)"]
    assert f"cell_fall={2 * lim:.4f}" in rows[0] and "max/limit=2.000" in rows[0]
    assert rows[0].endswith("<- over the limit on its own")
    assert not any(r.endswith("on its own") for r in rows[1:])
    assert "cell_rise=0.0200" in rows[2] and "rise_transition=n/a" in rows[2]
    assert f"limit {lim:.0%} (Icmil specification, [accuracy] kit_median_rel_plain)" in text
    assert "no entry screened" in text


@pytest.mark.parametrize("order", [1, -1])
def test_kit_text_lists_each_screened_entry_with_its_figures_and_verdict(build, order):
    ok = {"item": f"{AOI22} A1->Y when A2 & B1 & !B2 cell_fall at 320 ps, 0.36 fF",
          "check": "kit_screen", "cell": AOI22, "table": "cell_fall", "written_ps": 12.5,
          "kit_ps": 9.1, "ref_ps": 12.2, "error_ps": 0.3, "allowed_ps": 2.0, "state": "A2=1,B1=1,B2=0",
          "passed": True}
    bad = dict(ok, item=f"{FA} CI->SN when !A & B fall_transition at 5 ps, 0.72 fF", cell=FA,
               written_ps=48.1, kit_ps=22.0, ref_ps=22.7, error_ps=25.4, allowed_ps=2.0,
               state="A=0,B=1", passed=False, error="the reference does not confirm")
    failed_run = dict(bad, item=f"{FA} CI->SN when !A & B rise_transition at 5 ps, 0.72 fF",
                      ref_ps=None, error_ps=None, allowed_ps=None,
                      error="reference run failed: ngspice timed out")
    g = build / "gates"
    g.mkdir()
    (g / "kit_median_TT_extracted.json").write_text(json.dumps(_km_doc(
        {f"{AOI22} A1->Y": {"cell_fall": 0.0}}, [ok, bad, failed_run][::order])))
    text = reports.kit_arc_text("TT", ["extracted"])
    lines = {l.split(":")[0]: l for l in text.splitlines() if " at " in l and "ps, " in l}
    assert lines[ok["item"]].endswith("written 12.5 ps, kit 9.1 ps, reference 12.2 ps, error 0.3 ps "
                                      "(allowed 2 ps), state A2=1,B1=1,B2=0: confirmed")
    assert lines[bad["item"]].endswith("written 48.1 ps, kit 22 ps, reference 22.7 ps, error 25.4 ps "
                                       "(allowed 2 ps), state A=0,B=1: NOT confirmed")
    assert lines[failed_run["item"]].endswith("reference n/a ps, error n/a ps (allowed n/a ps), "
                                              "state A=0,B=1: NOT confirmed (reference run failed: "
                                              "ngspice timed out)")
    assert f"more than {ACC['kit_screen_rel']:.0%} and {ACC['unseen_abs_ps']:g} ps" in text


def test_kit_text_without_per_arc_medians_or_screen_record_is_an_error(build):
    g = build / "gates"
    g.mkdir()
    (g / "kit_median_TT_plain.json").write_text(json.dumps(_km_doc({})))
    with pytest.raises(IcmilError, match="kit_median TT plain: no arc_medians"):
        reports.kit_arc_text("TT", ["plain"])
    (g / "kit_median_TT_plain.json").write_text(json.dumps(
        _km_doc({f"{AOI22} A1->Y": {"cell_fall": 0.0}}, screen=False)))
    with pytest.raises(IcmilError, match="kit_median TT plain: no screen record"):
        reports.kit_arc_text("TT", ["plain"])
