"""Charge-split rows: one per pin, input edge and pin-capacitance run; held-output part = the least
holding-state value (or the least source run where no side state holds the output), Miller part =
switching value - held-output part; tested on unequal states in both orders. Miller-vs-slew rows
and text from the characteriser's rows."""
import pytest

from icmil import IcmilError
from icmil.reports import charge_split_rows, histogram_line, miller_vs_slew_rows, miller_vs_slew_text


def _res(states_rise, states_fall, miller=None):
    return dict(corner="TT", kind="plain", cell="C", inputs=["A"], output="Y",
                pincap={"slew_ps": 40.0, "load_fF": 0.36},
                caps={"A": {"rise": states_rise, "fall": states_fall}}, miller_vs_slew=miller or [])


def st(kind, c, name="s"):
    return {"state": name, "kind": kind, "C_fF": c, "slew_ps": 40.0, "load_fF": 0.36}


@pytest.mark.parametrize("order", [1, -1])
def test_held_is_least_holding_value_and_miller_per_switching_state_in_both_orders(order):
    rise = [st("holding", 0.30, "B=0,C=0"), st("holding", 0.25, "B=0,C=1"),
            st("switching", 0.40, "B=1,C=0"), st("switching", 0.45, "B=1,C=1")][::order]
    fall = [st("holding", 0.20, "B=0,C=0"), st("holding", 0.22, "B=0,C=1"),
            st("switching", 0.35, "B=1,C=0"), st("switching", 0.31, "B=1,C=1")][::order]
    rows = charge_split_rows([_res(rise, fall)])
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
        ("holding", 0.30, "", "held by the side state")
    assert by["rise", "B=1,C=1"]["output_in_run"] == "switches"
    assert all((r["input_slew_ps"], r["output_load_fF"]) == (40.0, 0.36) for r in rows)


@pytest.mark.parametrize("order", [1, -1])
def test_pin_without_holding_state_takes_the_source_run_as_its_own_row(order):
    rise = [st("switching", 2.70, "-"), st("source", 1.90, "-")][::order]
    fall = [st("switching", 2.60, "-"), st("source", 1.89, "-")][::order]
    rows = charge_split_rows([_res(rise, fall)])
    assert len(rows) == 4
    by = {(r["input_edge"], r["run"]): r for r in rows}
    s = by["rise", "source"]
    assert s["value_fF"] == 1.90 and s["miller_part_fF"] == "" and s["output_in_run"] == "held at its starting level by the source capacitor CHOLD"
    sw = by["rise", "switching"]
    assert sw["held_output_part_fF"] == 1.90 and sw["miller_part_fF"] == pytest.approx(0.80)
    assert sw["held_output_part_from"] == "source (100 nF on Y, charged to its starting level)"
    assert by["fall", "switching"]["miller_part_fF"] == pytest.approx(0.71)


@pytest.mark.parametrize("order", [1, -1])
def test_least_of_several_source_runs_in_both_orders(order):
    """XOR2-like: every side state switches; the held-output part is the least source run."""
    rise = [st("switching", 0.50, "B=0"), st("switching", 0.55, "B=1"),
            st("source", 0.33, "B=0"), st("source", 0.31, "B=1")][::order]
    rows = charge_split_rows([_res(rise, rise)])
    assert {r["held_output_part_fF"] for r in rows} == {0.31}
    assert sorted(r["miller_part_fF"] for r in rows if r["run"] == "switching" and r["input_edge"] == "rise") == \
        [pytest.approx(0.19), pytest.approx(0.24)]


def test_missing_switching_or_held_state_is_an_error():
    with pytest.raises(IcmilError, match="C A rise: no switching-state measurement"):
        charge_split_rows([_res([st("holding", 0.3)], [st("switching", 0.3)])])
    with pytest.raises(IcmilError, match="C A fall: no holding or source run"):
        charge_split_rows([_res([st("holding", 0.3), st("switching", 0.4)], [st("switching", 0.3)])])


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


def _gates(root, kind, kit_errs, unseen_pts, pincap_items):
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
                       ("pin vs SPICE", "NAND2xp5 A")}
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
    out = build / "reports"
    out.mkdir()
    written = reports.histograms("TT", out)
    names = sorted(p.name for p in written)
    assert names == sorted(["error_histograms_TT.txt", "error_histograms_TT.png"] +
                           [f"error_histograms_TT_{k}_{s}.png" for k in reports.NETLIST_KINDS
                            for s in ("arc_vs_kit", "arc_vs_spice", "pin_vs_spice")])
    for p in written:
        assert p.stat().st_size > 1000, p
