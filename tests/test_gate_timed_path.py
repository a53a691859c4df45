"""Tests of the timed-path gate (icmil/gates/timed_path.py, sta/timed_path.tcl,
templates/path_tran.sp, tests/cases/path_*.v): the judge at the Icmil specification
[accuracy] timed_path_rel limit on both sides, worst-path selection in both orders, one failing
path among passing ones, the design reader, the header check, the waveform measurement, the
deck, the OpenSTA run (arrivals, SDF written and read back) and a whole run on the made-up
library; missing tools, files and garbled input fail."""
import json
import math
import subprocess
import sys

import numpy as np
import pytest

from icmil import REPO, IcmilError, liberty_io, spec
from icmil.gates import timed_path as tp

CASES = REPO / "tests" / "cases"
LIB = CASES / "made_up_three_cells.lib"
DESIGN = CASES / "path_three_cells.v"
REL = spec.accuracy()["timed_path_rel"]


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


@pytest.fixture(scope="module")
def lib_cells():
    return liberty_io.read_file(LIB)["cells"]


@pytest.fixture(scope="module")
def design(lib_cells):
    return tp.load_design(DESIGN, lib_cells)


# ---------------------------------------------------------------- judge ----------------------

def row(name, sta, spice, reasons=()):
    return {"item": name, "sta_ps": sta, "spice_ps": spice, "reasons": list(reasons)}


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
        assert ("slower" if factor > 1 else "faster") in items[0]["verdict"]


def test_judge_one_failing_path_among_passing():
    rows = [row("a rise", 50.0, 49.0), row("b rise", 80.0, 70.0), row("c fall", 61.0, 60.0),
            row("a fall", 40.0, 41.0)]
    figure, passed, items, worst = tp.judge(rows, REL)
    assert not passed
    assert [i["passed"] for i in items] == [True, False, True, True]
    assert worst["item"] == "b rise" and figure == pytest.approx(10 / 70)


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


@pytest.mark.parametrize("sta,spice", [(None, 50.0), (50.0, None), (50.0, 0.0), (math.nan, 50.0),
                                       (50.0, -3.0)])
def test_judge_unusable_values_fail(sta, spice):
    figure, passed, items, worst = tp.judge([row("x", sta, spice), row("y", 50.0, 50.0)], REL)
    assert not passed and not items[0]["passed"] and items[1]["passed"]


def test_judge_other_reasons_fail_inside_the_limit():
    _, passed, items, _ = tp.judge([row("x", 50.0, 50.0, ["OpenSTA run: warning"])], REL)
    assert not passed and "OpenSTA run" in items[0]["verdict"]


def test_judge_refuses_no_rows_and_bad_limit():
    with pytest.raises(IcmilError):
        tp.judge([], REL)
    with pytest.raises(IcmilError):
        tp.judge([row("x", 1.0, 1.0)], 0.0)


# ---------------------------------------------------------------- design ---------------------

def test_design_paths(design):
    assert design.top == "icmil_paths" and design.holds == {"tie_hi": 1, "tie_lo": 0}
    stages = {p.name: [(c, i) for _n, c, i, _o in p.stages] for p in design.paths}
    assert stages["a"] == [("INVx8_ASAP7_75t_R", "A"), ("NAND2xp5_ASAP7_75t_R", "A"),
                           ("OR2x2_ASAP7_75t_R", "A"), ("INVx8_ASAP7_75t_R", "A")]
    assert all(len(s) >= tp.MIN_STAGES for s in stages.values())
    # every arc of the three cells is on some path
    arcs = {x for s in stages.values() for x in s}
    assert arcs == {("INVx8_ASAP7_75t_R", "A"), ("NAND2xp5_ASAP7_75t_R", "A"),
                    ("NAND2xp5_ASAP7_75t_R", "B"), ("OR2x2_ASAP7_75t_R", "A"),
                    ("OR2x2_ASAP7_75t_R", "B")}


def _design_variant(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    p = tmp_path / "variant.v"
    p.write_text(text.replace(old, new))
    return p


@pytest.mark.parametrize("old,new,msg", [
    ("// icmil-hold tie_lo 0\n", "", "neither held nor a path input"),
    ("// icmil-path c in_c out_c\n", "// icmil-path c in_c\n", "cannot read"),
    ("// icmil-path c in_c out_c", "// icmil-path c in_c out_b", "drives 0 cell inputs"),
    (".B(tie_hi), .Y(a2)", ".B(b1), .Y(a2)", "not on a held primary input"),
    ("OR2x2_ASAP7_75t_R    ub3", "AND2x2_ASAP7_75t_R    ub3", "not in the Liberty"),
    ("// icmil-path a in_a out_a\n", "// icmil-path a in_a out_a\n// icmil-path a2 in_a out_a\n",
     "starts two paths"),
])
def test_design_errors(tmp_path, lib_cells, old, new, msg):
    with pytest.raises(IcmilError, match=msg):
        tp.load_design(_design_variant(tmp_path, old, new), lib_cells)


def test_short_path_refused(tmp_path, lib_cells):
    p = tmp_path / "short.v"
    p.write_text("// icmil-path s i o\nmodule short (i, o);\n  input i;\n  output o;\n  wire n;\n"
                 "  INVx8_ASAP7_75t_R u1 (.A(i), .Y(n));\n  INVx8_ASAP7_75t_R u2 (.A(n), .Y(o));\n"
                 "endmodule\n")
    with pytest.raises(IcmilError, match="2 stages"):
        tp.load_design(p, lib_cells)


def test_missing_design_fails(tmp_path, lib_cells):
    with pytest.raises(IcmilError, match="not found"):
        tp.load_design(tmp_path / "none.v", lib_cells)


# ---------------------------------------------------------------- header ---------------------

def test_header_of_made_up_library_fits_tt():
    assert tp.check_header(liberty_io.read_file(LIB)["header"], "TT") == []


def test_header_wrong_corner_or_threshold_refused():
    h = liberty_io.read_file(LIB)["header"]
    assert any("nom_voltage" in r for r in tp.check_header(h, "FF"))
    bad = dict(h, slew_upper_threshold_pct_rise=80.0)
    assert any("slew_upper_threshold_pct_rise" in r for r in tp.check_header(bad, "TT"))
    missing = {k: v for k, v in h.items() if k != "input_threshold_pct_fall"}
    assert any("input_threshold_pct_fall" in r for r in tp.check_header(missing, "TT"))


# ---------------------------------------------------------------- measurement ----------------

TIMING = {"vdd": 0.7, "t0": 50.0, "t1": 550.0, "ramp": 37.5, "tstop": 1050.0}


def waves(out_rise_at, out_fall_at, glitch=False, end_low=False):
    """Input ramps at t0 and t1 (37.5 ps full ramps); the output, inverted, ramps 20 ps wide
    around the given 50 % times (ps)."""
    t = np.arange(0.0, 1050.0 + 1e-9, 0.25)
    vin = np.interp(t, [0, 50, 87.5, 550, 587.5, 1050], [0, 0, 0.7, 0.7, 0, 0])
    vout = np.interp(t, [0, out_rise_at - 10, out_rise_at + 10, out_fall_at - 10,
                         out_fall_at + 10, 1050], [0.7, 0.7, 0, 0, 0.7, 0.7])
    if glitch:
        vout = vout + np.where((t > 300) & (t < 310), 0.6, 0.0)
    if end_low:
        vout = np.where(t > 1000, 0.5, vout)     # above 50 %, short of the rail
    return {"time": t * 1e-12, "vi": vin, "vo": vout}


def test_measure_edges_exact():
    r = tp.measure_edges(waves(120.0, 640.0), "vi", "vo", TIMING, "t")
    assert r["rise"]["out_edge"] == "fall" and r["fall"]["out_edge"] == "rise"
    assert r["rise"]["delay_ps"] == pytest.approx(120.0 - 68.75, abs=1e-6)
    assert r["fall"]["delay_ps"] == pytest.approx(640.0 - 568.75, abs=1e-6)


def test_measure_edges_glitch_fails():
    with pytest.raises(IcmilError, match="once expected"):
        tp.measure_edges(waves(120.0, 640.0, glitch=True), "vi", "vo", TIMING, "t")


def test_measure_edges_unsettled_fails():
    with pytest.raises(IcmilError, match="settled|rails"):
        tp.measure_edges(waves(120.0, 640.0, end_low=True), "vi", "vo", TIMING, "t")


def test_measure_edges_no_switch_fails():
    d = waves(120.0, 640.0)
    d["vo"] = np.full_like(d["vo"], 0.7)
    with pytest.raises(IcmilError, match="0 time"):
        tp.measure_edges(d, "vi", "vo", TIMING, "t")


# ---------------------------------------------------------------- deck -----------------------

def test_deck_connects_by_name_and_uses_the_specification(design):
    from icmil import kit, netlist
    p = next(x for x in design.paths if x.name == "b")
    deck, vectors, timing = tp.spice_deck(design, p, "TT", "extracted", "w.txt")
    c = spec.corner("TT")
    sv = spec.load()["sta"]
    assert f'.include "{kit.model_card("TT")}"' in deck
    assert f".temp {c['temperature_C']}" in deck and f"VVDD vdd 0 {c['vdd_V']}" in deck
    ramp = sv["input_transition_ps"] / 0.8
    assert timing["ramp"] == ramp
    assert f"{tp.T0_PS}p 0 {tp.T0_PS + ramp}p {c['vdd_V']}" in deck
    assert f"CLOAD_out_b n_out_b 0 {sv['output_load_fF']}f" in deck
    # OR2x2 extracted ports are (VSS, VDD, B, A, Y): ub3 has A=tie_lo, B=b2, Y=out_b
    assert netlist.cell_netlist("OR2x2_ASAP7_75t_R", "extracted").ports == ["VSS", "VDD", "B", "A", "Y"]
    assert "Xub3 0 vdd n_b2 n_tie_lo n_out_b OR2x2_ASAP7_75t_R" in deck
    plain, _, _ = tp.spice_deck(design, p, "TT", "plain", "w.txt")
    assert "Xub3 n_tie_lo n_b2 vdd 0 n_out_b OR2x2_ASAP7_75t_R" in plain
    # only this path's cells; the held inputs it uses are DC sources
    assert "Xua1" not in deck and "VHOLD_tie_hi n_tie_hi 0 0.7" in deck
    assert vectors == ["v(n_in_b)", "v(n_out_b)"]


# ---------------------------------------------------------------- OpenSTA --------------------

@pytest.fixture(scope="module")
def sta_result(design, tmp_path_factory):
    return tp.run_sta(LIB, design, tmp_path_factory.mktemp("sta"))


def test_sta_arrivals_and_sdf_round_trip(sta_result, design):
    assert sta_result["reasons"] == [], sta_result
    arr = sta_result["arrivals"]
    for p in design.paths:
        for edge in ("rise", "fall"):
            a, b = arr[("sta", p.name, edge)], arr[("sdf", p.name, edge)]
            assert 1.0 < a["arrival_ps"] < 1000.0
            assert abs(a["arrival_ps"] - b["arrival_ps"]) <= tp.SDF_MATCH_PS
            assert a["pins"][0] == p.inp and a["pins"][-1] == p.out
    # path a has three inversions: a rising input gives a falling output
    assert arr[("sta", "a", "rise")]["end_edge"] == "fall"


def test_sta_warning_fails(tmp_path, design):
    lib = tmp_path / "ns.lib"
    text = LIB.read_text().replace('time_unit : "1ps";', 'time_unit : "1ns";')
    assert text != LIB.read_text()
    lib.write_text(text)
    r = tp.run_sta(lib, design, tmp_path)
    assert any("warning" in x for x in r["reasons"])          # set_units in the SDC warns


def test_sta_garbled_library_fails(tmp_path, design):
    lib = tmp_path / "bad.lib"
    text = LIB.read_text().replace("area : 0.1;", "area : 0.1;; {")
    assert text != LIB.read_text()
    lib.write_text(text)
    r = tp.run_sta(lib, design, tmp_path)
    assert r["reasons"] and not r["arrivals"]


def test_parse_sta_output():
    text = ("ICMIL PHASE timing\n"
            "ICMIL ARRIVAL sta a rise 5.0e-11 v out_a u1/Y u1/A in_a\n"
            "ICMIL PATHS sta b fall 0\n"
            "ICMIL PHASE read_sdf\nWarning 7: something odd\nICMIL DONE\n")
    arr, problems, phases, done, not_ann, counts = tp.parse_sta_output(text)
    assert arr[("sta", "a", "rise")] == {"arrival_ps": pytest.approx(50.0), "end_edge": "fall",
                                         "pins": ["in_a", "u1/A", "u1/Y", "out_a"]}
    assert problems == [("read_sdf", "Warning 7: something odd")]
    assert done and counts == ["ICMIL PATHS sta b fall 0"] and not_ann is None


# ---------------------------------------------------------------- one failing run -------------

def test_one_failing_spice_run_is_that_path_failing(tmp_path, monkeypatch, design):
    def fake_sta(lib, d, work_dir, timeout_s=0):
        arr = {}
        for p in d.paths:
            pins = [p.inp] + [x for n, _c, i, o in p.stages for x in (f"{n}/{i}", f"{n}/{o}")] + [p.out]
            for edge in ("rise", "fall"):
                for stage in ("sta", "sdf"):
                    arr[(stage, p.name, edge)] = {"arrival_ps": 60.0, "end_edge": "rise", "pins": pins}
        return {"arrivals": arr, "reasons": [], "log": None, "seconds": 0, "sdf": None}

    def fake_spice(d, p, corner, kind, work_dir, timeout_s=0):
        if p.name == "b":
            raise IcmilError("ngspice exited with status 1")
        return {"delays": {e: {"delay_ps": 61.0, "out_edge": "rise"} for e in ("rise", "fall")},
                "log": None, "seconds": 0, "deck": None}

    monkeypatch.setattr(tp, "run_sta", fake_sta)
    monkeypatch.setattr(tp, "run_spice", fake_spice)
    figure, passed, items, worst, _ = tp.check(LIB, [DESIGN], "TT", "extracted", tmp_path)
    assert not passed
    bad = sorted(i["item"] for i in items if not i["passed"])
    assert bad == ["path_three_cells.v path b input fall", "path_three_cells.v path b input rise"]
    assert all("ngspice" in i["verdict"] for i in items if not i["passed"])


def test_output_edge_disagreement_fails(tmp_path, monkeypatch, design):
    real_sta = tp.run_sta

    def fake_spice(d, p, corner, kind, work_dir, timeout_s=0):
        return {"delays": {"rise": {"delay_ps": 60.0, "out_edge": "rise"},
                           "fall": {"delay_ps": 60.0, "out_edge": "fall"}},
                "log": None, "seconds": 0, "deck": None}

    monkeypatch.setattr(tp, "run_spice", fake_spice)
    _, passed, items, _, _ = tp.check(LIB, [DESIGN], "TT", "extracted", tmp_path)
    assert real_sta is tp.run_sta and not passed
    # path b is non-inverting (NAND, INV, OR): its edges agree; a and c invert and disagree
    assert {i["path"] for i in items if "output edge" in i["verdict"]} == {"a", "c"}


# ---------------------------------------------------------------- whole gate ------------------

@pytest.fixture(scope="module")
def whole_run(tmp_path_factory):
    b = tmp_path_factory.mktemp("whole")
    r = subprocess.run([sys.executable, "-m", "icmil.gates.timed_path", "--liberty", str(LIB),
                        "--netlist", "extracted", "--corner", "TT"], cwd=REPO,
                       capture_output=True, text=True, env={**__import__("os").environ,
                                                            "ICMIL_BUILD": str(b)})
    return r, b


def test_whole_gate_on_made_up_library(whole_run):
    """The made-up library's numbers are invented: the verdict is whatever the judge says; what
    is checked is that every path and edge got an STA and a SPICE delay and the figure is the
    worst of them."""
    r, b = whole_run
    doc = json.loads((b / "gates" / "timed_path_TT_extracted.json").read_text())
    assert {"gate", "figure", "limit", "passed", "items"} <= set(doc)
    assert doc["limit"] == REL and len(doc["items"]) == 6
    for it in doc["items"]:
        assert it["sta_ps"] > 0 and it["spice_ps"] > 0
        assert it["value"] == pytest.approx((it["sta_ps"] - it["spice_ps"]) / it["spice_ps"])
        assert it["passed"] == (abs(it["value"]) <= REL and it["verdict"] == "pass")
    assert doc["figure"] == pytest.approx(max(abs(i["value"]) for i in doc["items"]))
    assert r.returncode == (0 if doc["passed"] else 1)
    assert len(r.stdout.strip().splitlines()) == 1
    init = (b / "gates" / "timed_path_TT_extracted" / "icmil_paths_a_spice" / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "set ngbehavior=hsa" in init and "osdi " in init


def test_missing_ngspice_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "/usr/local/bin/none")
    with pytest.raises(IcmilError, match="not found on PATH"):
        tp.check(LIB, [DESIGN], "TT", "extracted", tmp_path)


def test_missing_ngspice_only(tmp_path, monkeypatch):
    import shutil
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


def test_loads_outside_tables_named(design, lib_cells):
    """Made-up library tables span 0.5..25 fF: on path a only ua2 (NAND2 driving OR2 A,
    0.47 fF) is below its table."""
    a = next(p for p in design.paths if p.name == "a")
    notes = tp.loads_outside_tables(a, lib_cells, 3.0)
    assert len(notes) == 1 and notes[0].startswith("ua2 ") and "0.47 fF" in notes[0]
    assert len(tp.loads_outside_tables(a, lib_cells, 30.0)) == 2      # the output load too
