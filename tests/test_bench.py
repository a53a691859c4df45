"""icmil.bench: the report's arithmetic, the figures read from records, the largest change (both
orders), the one-point decks and the settings profiles, on made-up inputs. No timing is tested:
`make bench` is a report, not a timed test."""
import pytest

from icmil import IcmilError, bench, spec
from icmil import characterise as ch

TENTH = (0.005, 0.2, 0.002)
META = dict(cell="TESTNAND", kind="plain", corner="TT", vdd=0.7, inputs=["A", "B"], outputs=["Y"],
            thresholds=dict(input=0.5, output=0.5, lower=0.1, upper=0.9, derate=1.0))
DQ = 0.8 * 0.7


def _tr(pin="A", state="B=1", sl="5e-12", cl="1e-15", ti_r=10e-12, to_r=30e-12, tl_r=35e-12, tu_r=25e-12,
        ti_f=500e-12, to_f=512e-12, tl_f=505e-12, tu_f=525e-12, out="Y"):
    return (f"ICMIL_TR pin={pin} state={state} out={out} sl={sl} cl={cl} y0=0.7 y1=0 y2=0.7 ti_r={ti_r} "
            f"to_r={to_r} tl_r={tl_r} tu_r={tu_r} ti_f={ti_f} to_f={to_f} tl_f={tl_f} tu_f={tu_f}")


def _trh(pin="A", state="B=1", sl="5e-12", cl="1e-15", out="CON"):
    return f"ICMIL_TRH pin={pin} state={state} out={out} sl={sl} cl={cl} y0=0.7 y1=0.7 y2=0.7"


def _cap(kind, c_ff, pin="A", state="B=1", edge="rise", sl="40e-12"):
    q = -c_ff * 1e-15 * DQ if edge == "rise" else c_ff * 1e-15 * DQ
    return f"ICMIL_CAP kind={kind} pin={pin} state={state} edge={edge} sl={sl} cl=1e-15 q={q!r} y0=0.7 y1=0"


def test_figures_from_records():
    out = "\n".join(["ICMIL_BEGIN", _tr(), _cap("switching", 0.5), _cap("holding", 0.3, state="B=0"),
                     "ICMIL_END"])
    f = bench.figures(out, META)
    key = ("timing", "A", "B=1", "Y", 5.0, 1.0)
    assert f[key + ("rise", "delay")] == ("ps", pytest.approx(20.0))
    assert f[key + ("rise", "slew")] == ("ps", pytest.approx(10.0))
    assert f[key + ("fall", "delay")] == ("ps", pytest.approx(12.0))
    assert f[key + ("fall", "slew")] == ("ps", pytest.approx(20.0))
    assert f[("cap", "switching", "A", "B=1", "rise", 40.0)] == ("fF", pytest.approx(0.5))
    assert f[("miller", "A", "B=1", "rise", 40.0)] == ("fF", pytest.approx(0.2))
    assert len(f) == 4 + 2 + 1


@pytest.mark.parametrize("first,second", [(0.3, 0.25), (0.25, 0.3)])
def test_miller_uses_the_least_holding_value_in_either_order(first, second):
    out = "\n".join([_cap("switching", 0.5), _cap("holding", first, state="B=0"),
                     _cap("holding", second, state="B=2")])
    assert bench.figures(out, META)[("miller", "A", "B=1", "rise", 40.0)][1] == pytest.approx(0.25)


@pytest.mark.parametrize("first,second", [(0.45, 0.4), (0.4, 0.45)])
def test_miller_uses_the_least_source_value_where_none_holds(first, second):
    out = "\n".join([_cap("switching", 0.5), _cap("source", first), _cap("source", second, state="B=0")])
    assert bench.figures(out, META)[("miller", "A", "B=1", "rise", 40.0)][1] == pytest.approx(0.1)


def test_figures_refuse_a_record_without_a_value_or_measured_twice():
    with pytest.raises(IcmilError, match="TESTNAND.*TR A B=1 has no value for to_r"):
        bench.figures(_tr(to_r="failed"), META)
    with pytest.raises(IcmilError, match="delay of pin A .*measured twice"):
        bench.figures(_tr() + "\n" + _tr(), META)
    with pytest.raises(IcmilError, match="pin A input rise slew 40 ps has no holding or source run"):
        bench.figures(_cap("switching", 0.5), META)


def test_bound_is_the_relative_term_or_the_floor_whichever_is_larger():
    assert bench.bound("ps", 100.0, TENTH) == pytest.approx(0.5)
    assert bench.bound("ps", -100.0, TENTH) == pytest.approx(0.5)
    assert bench.bound("ps", 10.0, TENTH) == pytest.approx(0.2)
    assert bench.bound("fF", 1.0, TENTH) == pytest.approx(0.005)
    assert bench.bound("fF", 0.1, TENTH) == pytest.approx(0.002)


def test_bound_is_a_tenth_of_the_specification():
    acc = spec.accuracy()
    assert bench.tenth_of_spec() == pytest.approx(
        (acc["unseen_rel"] / 10, acc["unseen_abs_ps"] / 10, acc["pin_cap_abs_fF"] / 10))
    assert bench.tenth_of_spec() == pytest.approx(TENTH)


K1 = ("timing", "A", "-", "Y", 5.0, 1.0, "rise", "delay")
K2 = ("cap", "switching", "A", "-", "rise", 40.0)


@pytest.mark.parametrize("b1,b2,worst,ratio", [
    (100.6, 1.001, K1, 1.2),      # 0.6 ps of a 0.5 ps bound; 0.001 fF of a 0.005 fF bound
    (100.1, 1.008, K2, 1.6),      # 0.1 ps of 0.5 ps; 0.008 fF of 0.005 fF
])
def test_largest_change_picks_the_larger_multiple_in_both_orders(b1, b2, worst, ratio):
    a = {K1: ("ps", 100.0), K2: ("fF", 1.0)}
    b = {K1: ("ps", b1), K2: ("fF", b2)}
    w = bench.largest_change(a, b, TENTH)
    assert w["key"] == worst and w["ratio"] == pytest.approx(ratio)
    # the other direction: the same figure, its bound taken from the other side's value
    back = bench.largest_change(b, a, TENTH)
    assert back["key"] == worst and back["ratio"] == pytest.approx(ratio, rel=0.01)
    # a fall counts as a rise does
    low = {K1: ("ps", 200.0 - b1), K2: ("fF", 2.0 - b2)}
    assert bench.largest_change(a, low, TENTH)["key"] == worst


def test_largest_change_on_the_floor_and_refuses_figures_on_one_side():
    a = {K1: ("ps", 10.0), K2: ("fF", 0.1)}
    w = bench.largest_change(a, {K1: ("ps", 10.1), K2: ("fF", 0.103)}, TENTH)
    assert w["key"] == K2 and w["ratio"] == pytest.approx(1.5)            # 0.003 fF of the 0.002 fF floor
    w = bench.largest_change(a, {K1: ("ps", 10.3), K2: ("fF", 0.101)}, TENTH)
    assert w["key"] == K1 and w["ratio"] == pytest.approx(1.5)            # 0.3 ps of the 0.2 ps floor
    assert bench.largest_change({}, {}, TENTH) is None
    with pytest.raises(IcmilError, match="only on one side"):
        bench.largest_change(a, {K1: ("ps", 10.0)}, TENTH)


def _row(cell, points, base, new, pp, change=0.0):
    fig = {K1: ("ps", 100.0)}
    return dict(cell=cell, corner="TT", kind="plain", points=points, baseline_s=base, new_s=new,
                per_point_s=pp, fig_baseline=fig, fig_new={K1: ("ps", 100.0 + change)},
                fig_per_point={K1: ("ps", 100.0 + change)})


@pytest.mark.parametrize("order", [0, 1])
def test_report_arithmetic_and_the_largest_change_over_rows(order):
    rows = [_row("CELLA", 10, 10.0, 1.0, 3.0, change=0.25), _row("CELLB", 30, 30.0, 2.0, 12.0, change=1.0)]
    text = bench.report(rows if order == 0 else rows[::-1], TENTH, ["profiles"])
    lines = text.splitlines()
    (a,) = [l for l in lines if l.startswith("CELLA")]
    assert a.split()[3:7] == ["10", "1.0000", "0.1000", "0.3000"] and a.endswith("10.00 : 1 : 3.00")
    (b,) = [l for l in lines if l.startswith("CELLB")]
    assert b.split()[3:7] == ["30", "1.0000", "0.0667", "0.4000"] and b.endswith("15.00 : 1 : 6.00")
    (tot,) = [l for l in lines if l.startswith("all ")]
    # 40 points: 40 s, 3 s and 15 s
    assert tot.split()[1:5] == ["40", "1.0000", "0.0750", "0.3750"] and tot.endswith("13.33 : 1 : 5.00")
    assert "new / baseline = 0.075 (13.3 times less)" in text
    (worst,) = [l for l in lines if l.startswith("Largest, baseline -> new:")]
    assert "CELLB TT plain" in worst and "2.00 x bound" in worst and "100 -> 101 ps" in worst
    (timing,) = [l for l in lines if l.startswith("Largest, baseline -> new (delays and slews):")]
    assert "CELLB TT plain" in timing and "2.00 x bound" in timing
    (caps,) = [l for l in lines if l.startswith("Largest, baseline -> new (capacitances and Miller")]
    assert caps.endswith("no figures")
    (same,) = [l for l in lines if l.startswith("Largest, new -> one process per point:")]
    assert same.endswith("0 (every figure equal)")


@pytest.mark.parametrize("order", [0, 1])
def test_report_largest_change_per_kind_of_figure_in_both_orders(order):
    rows = [_row("CELLA", 10, 10.0, 1.0, 3.0), _row("CELLB", 10, 10.0, 1.0, 3.0)]
    rows[0]["fig_baseline"][K2] = rows[0]["fig_per_point"][K2] = ("fF", 1.0)
    rows[0]["fig_new"][K2] = ("fF", 1.015)                       # 3 bounds, on CELLA
    rows[1]["fig_new"][K1] = ("ps", 101.0)                        # 2 bounds, on CELLB
    rows[1]["fig_per_point"][K1] = ("ps", 101.0)
    lines = bench.report(rows if order == 0 else rows[::-1], TENTH, []).splitlines()
    pick = {l.split(":")[0]: l for l in lines if l.startswith("Largest, baseline -> new")}
    assert "CELLA" in pick["Largest, baseline -> new"] and "3.00 x bound" in pick["Largest, baseline -> new"]
    assert "CELLB" in pick["Largest, baseline -> new (delays and slews)"]
    assert "CELLA" in pick["Largest, baseline -> new (capacitances and Miller values)"]


def test_report_refuses_no_points():
    with pytest.raises(IcmilError, match="no simulated points"):
        bench.report([_row("CELLA", 0, 1.0, 1.0, 1.0)], TENTH, [])
    with pytest.raises(IcmilError, match="no bench rows"):
        bench.report([], TENTH, [])


DECK = """* made-up deck
.control
echo "ICMIL_BEGIN"
* truth-table row 0: A=0
op
set tt0_0 = "$&v(Y)"
set tt1_0 = "$&v(Z)"
echo "ICMIL_DC index=0 A=0 Y=$&v(Y) Z=$&v(Z)"
destroy all

* truth-table row 1: A=1
op
set tt0_1 = "$&v(Y)"
set tt1_1 = "$&v(Z)"
echo "ICMIL_DC index=1 A=1 Y=$&v(Y) Z=$&v(Z)"
destroy all
  foreach sl 5e-12 10e-12
      let tmx = 1e-12
      option chgtol=1e-18
      tran 1e-13 1e-9 0 $&tmx
      echo "ICMIL_TR pin=A"
      destroy all
  end
    option chgtol=1e-17
    tran 1e-13 1e-9 0 $&tmx
    meas tran q integ i(VA) from=0 to=1e-9
    echo "ICMIL_CAP pin=A"
    destroy all
echo "ICMIL_END"
.endc
"""


def test_point_deck_guards_every_run_and_takes_the_dc_levels():
    d = bench.point_deck(DECK, 2, {0: {"Y": "0.7", "Z": "0"}, 1: {"Y": "1.2E-07", "Z": "0.69"}})
    assert "\nop\n" not in d and 'set tt0_0 = "0.7"\nset tt1_0 = "0"\n' in d
    assert 'set tt0_1 = "1.2E-07"\nset tt1_1 = "0.69"\n' in d and "ICMIL_DC" not in d
    assert d.count("let ipt = 0") == 1 and d.count("let ipt = ipt + 1") == 2
    assert d.count("if ipt eq 2") == 2
    # the runs sit inside their guards, the guards close after `destroy all`
    assert ("      let ipt = ipt + 1\n      if ipt eq 2\n        option chgtol=1e-18\n"
            "        tran 1e-13 1e-9 0 $&tmx\n        echo \"ICMIL_TR pin=A\"\n        destroy all\n      end\n") in d
    assert "    if ipt eq 2\n      option chgtol=1e-17\n" in d and "      destroy all\n    end\n" in d
    with pytest.raises(IcmilError, match="no DC level of Y at truth-table row 1"):
        bench.point_deck(DECK, 1, {0: {"Y": "0.7", "Z": "0"}})
    with pytest.raises(IcmilError, match="no DC level of Z at truth-table row 0"):
        bench.point_deck(DECK, 1, {0: {"Y": "0.7"}, 1: {"Y": "0", "Z": "0"}})
    with pytest.raises(IcmilError, match="no transient run"):
        bench.point_deck(DECK.replace("option", "opt"), 1, {i: {"Y": "0", "Z": "0"} for i in (0, 1)})


def test_dc_levels_of_every_output():
    out = 'ICMIL_DC index=0 A=0 Y=0.7 Z=0\nICMIL_DC index=1 A=1 Y=1.2E-07 Z=0.7\n'
    assert bench.dc_levels(out, ["Y", "Z"]) == {0: {"Y": "0.7", "Z": "0"}, 1: {"Y": "1.2E-07", "Z": "0.7"}}
    assert bench.dc_levels(out, "Y") == {0: {"Y": "0.7"}, 1: {"Y": "1.2E-07"}}
    with pytest.raises(IcmilError, match="without index or Y"):
        bench.dc_levels("ICMIL_DC index=0 A=0 Z=0.7\n", ["Y", "Z"])


def test_a_timing_run_of_a_two_output_cell_is_one_point_with_a_figure_per_switching_output():
    """FAx1-like: a timing run prints one record per output (TR where it switches, TRH where it
    holds); the run counts once, and only the switching output gives delays and slews."""
    meta = dict(META, outputs=["CON", "SN"])
    out = "\n".join(["ICMIL_BEGIN", _tr(out="SN"), _trh(out="CON"),
                     _tr(sl="10e-12", out="SN"), _tr(sl="10e-12", out="CON"),
                     _cap("switching", 0.5), _cap("source", 0.4), "ICMIL_END"])
    assert bench.count_points(out) == 4
    f = bench.figures(out, meta)
    assert sorted({k[3] for k in f if k[0] == "timing" and k[4] == 5.0}) == ["SN"]
    assert sorted({k[3] for k in f if k[0] == "timing" and k[4] == 10.0}) == ["CON", "SN"]
    assert ("miller", "A", "B=1", "rise", 40.0) in f
    key = ("timing", "A", "B=1", "CON", 10.0, 1.0, "fall", "slew")
    assert bench.fmt_key(key) == "slew of pin A to CON (side B=1), input fall, slew 10 ps, load 1 fF"


def test_settings_profile_is_set_for_the_block_and_restored():
    before = bench.current_settings()
    with bench.settings(bench.BASELINE):
        assert ch.SPICE_OPTIONS == "reltol=1e-4" and ch.TMAX_S == {"timing": 1e-12, "cap": 1e-12}
    assert bench.current_settings() == before
    with pytest.raises(IcmilError, match="unknown simulation setting 'RELTOL'"):
        with bench.settings({"RELTOL": 1}):
            pass
    assert bench.current_settings() == before


def test_subset_keeps_the_ends_of_an_index():
    assert bench.subset([5, 10, 20, 40, 80, 160, 320]) == [5, 40, 320]
    assert bench.subset([1, 2]) == [1, 2]
    assert bench.subset([3]) == [3]
