"""Tests of the multi-corner gate (icmil/gates/multicorner.py, sta/multicorner.tcl): one OpenSTA
session over every corner of the Icmil specification, [corners], with the timed paths, SDF per
corner and the calculator per corner against report_dcalc -scene.

Most tests use made-up corner libraries: tests/cases/made_up_three_cells.lib with the header
(supply, temperature) of each corner and every table value scaled by a made-up factor per corner,
so that the corners differ; the single-corner arrivals they are compared with come from the
timed-path gate's own OpenSTA run (icmil.gates.timed_path.run_sta) on each corner's library. The
last test runs the session on the built libraries (fresh_libs)."""
import json
import os
import re
import shutil
import stat
from pathlib import Path

import pytest

from icmil import REPO, IcmilError, build_dir, spec
from icmil.gates import dcalc, multicorner as mc, timed_path as tp, tools
from icmil.reference import path as rpath

import fake_tools

CASES = REPO / "tests" / "cases"
MADE_UP = CASES / "made_up_three_cells.lib"
DESIGN = CASES / "path_three_cells.v"
KIND = "extracted"
KINDS = ("extracted", "plain")
CORNERS = list(spec.load()["corners"])
FACTOR = {"TT": 1.0, "FF": 0.8, "SS": 1.3}      # made-up scaling of every table value per corner
LIMIT = spec.accuracy()["dcalc_vs_opensta_rel"]
TARGET = ("u4", "B", "Y", "", "fall", "rise", "min")     # a calculator row of tests/cases/dcalc_small.v


def corner_text(corner, factor):
    """The made-up library with the corner's supply and temperature and its tables scaled."""
    c = spec.corner(corner)
    v, t = float(c["vdd_V"]), float(c["temperature_C"])
    text = MADE_UP.read_text()
    for pat, rep in ((r"library \(icmil_made_up_three_cells\)", f"library (icmil_made_up_{corner})"),
                     (r"voltage_map \(VDD, [\d.]+\)", f"voltage_map (VDD, {v:g})"),
                     (r"nom_temperature : [-\d.]+;", f"nom_temperature : {t:g};"),
                     (r"nom_voltage : [\d.]+;", f"nom_voltage : {v:g};"),
                     (r"(operating_conditions \(\w+\) \{\s*process : 1;\s*)temperature : [-\d.]+;"
                      r"(\s*)voltage : [\d.]+;", rf"\g<1>temperature : {t:g};\g<2>voltage : {v:g};")):
        text, n = re.subn(pat, rep, text)
        assert n == 1, pat

    def scale(m):
        return re.sub(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?",
                      lambda x: f"{float(x.group(0)) * factor:.6g}", m.group(0))
    text, n = re.subn(r"values \([^)]*\)", scale, text)
    assert n > 0
    return text


def single_items(lib, design, work):
    """The timed-path gate's OpenSTA arrivals of one library, as its result items."""
    work.mkdir(parents=True, exist_ok=True)
    r = tp.run_sta(lib, design, work)
    assert r["reasons"] == [], r["reasons"]
    return [{"item": f"{DESIGN.name} path {p.name} input {e}",
             "sta_ps": r["arrivals"][("sta", p.name, e)]["arrival_ps"],
             "output_edge": r["arrivals"][("sta", p.name, e)]["end_edge"]}
            for p in design.paths for e in tp.EDGES]


def write_single(corner, items, kind=KIND):
    """build/gates/timed_path_<corner>_<kind>.json holding these items."""
    p = tools.result_path(tp.GATE, corner, kind)
    p.write_text(json.dumps({"gate": tp.GATE, "corner": corner, "netlist": kind, "items": items}))
    return p


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    root = tmp_path_factory.mktemp("mc")
    lib_dir = root / "libs"
    lib_dir.mkdir()
    paths = mc.liberty_paths(lib_dir, CORNERS, KIND)
    for c, p in paths.items():
        p.write_text(corner_text(c, FACTOR[c]))
    design = rpath.load_design(DESIGN)
    single = {c: single_items(paths[c], design, root / f"single_{c}") for c in CORNERS}
    return {"root": root, "lib_dir": lib_dir, "paths": paths, "design": design, "single": single}


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch, corners):
    """A build folder per test holding the single-corner results of the made-up libraries."""
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    for c in CORNERS:
        write_single(c, corners["single"][c])
    return tmp_path / "build"


@pytest.fixture(scope="module")
def session(corners):
    """One real session on the made-up libraries: check()'s result and OpenSTA's output text."""
    seen = []
    real = tools.run_tool

    def spy(*a, **k):
        run = real(*a, **k)
        seen.append(run)
        return run
    with pytest.MonkeyPatch.context() as m:
        m.setenv("ICMIL_BUILD", str(corners["root"] / "build"))
        for c in CORNERS:
            write_single(c, corners["single"][c])
        m.setattr(tools, "run_tool", spy)
        res = mc.check(CORNERS, KIND, corners["lib_dir"], [DESIGN], corners["root"] / "work")
    assert len(seen) == 1
    return {"result": res, "text": seen[0].output, "out": mc.parse_output(seen[0].output)}


def rejudge(corners, text, work):
    """judge() on an OpenSTA output text (the SDF files it names are the real session's)."""
    out = mc.parse_output(text)
    run = tools.ToolRun(["sta"], 0, text, "", 0.1)
    paths, libraries, loaded = mc.prepare(CORNERS, KIND, corners["lib_dir"], [DESIGN])
    return mc.judge(CORNERS, KIND, paths, libraries, loaded, out, mc.session_reasons(out, run), work)


def by_name(items):
    return {i["item"]: i for i in items}


def failing(items):
    return [i["item"] for i in items if not i["passed"]]


def gate(corners, *extra, lib_dir=None):
    return mc.main(["--netlist", KIND, "--liberty-dir", str(lib_dir or corners["lib_dir"]),
                    "--design", str(DESIGN), *extra])


def result(tag="ALL", kind=KIND):
    return json.loads(tools.result_path(mc.GATE, tag, kind).read_text())


# ---------------------------------------------------------------- the session ----------------

def test_session_on_made_up_corners_passes(session, corners):
    figure, limit, passed, items, per_corner, extra = session["result"]
    assert passed is True, failing(items)
    assert limit == LIMIT and figure is not None and figure <= LIMIT
    names = by_name(items)
    assert names["OpenSTA session"]["passed"] is True
    for c in CORNERS:
        assert names[f"{c} library"]["passed"] is True
        v = per_corner[c]
        assert v["path_edges"] == 2 and v["arrival_worst_ps"] <= mc.MATCH_PS
        assert v["sdf_worst_ps"] <= mc.SDF_MATCH_PS
        assert v["dcalc_items"] == 48 and v["dcalc_worst_rel"] <= LIMIT
        assert (corners["root"] / "work" / f"calc_{c}.csv").is_file()
        (vv, _), (tt, _) = mc.sdf_pvt(corners["root"] / "work" / "sdf" / f"icmil_paths_{c}.sdf")
        assert (vv, tt) == pytest.approx((spec.corner(c)["vdd_V"], spec.corner(c)["temperature_C"]))
    # each scene timed with its own library: the arrivals follow the made-up corner factors
    arr = {c: names[f"{c} {DESIGN.name} path a input rise"]["multi_ps"] for c in CORNERS}
    assert sorted(CORNERS, key=arr.get) == sorted(CORNERS, key=FACTOR.get)


def test_session_output_is_read_whole(session):
    out = session["out"]
    assert out["problems"] == [] and out["done"] and out["counts"] == []
    assert set(out["dcalc"]) == set(CORNERS) and out["units"].startswith("ICMIL_UNITS")
    assert {k[:2] for k in out["arrivals"]} == {(s, c) for s in ("sta", "sdf") for c in CORNERS}
    for c in CORNERS:
        assert out["annotation"][("icmil_paths", c)] == (13, 13, 0)
        assert mc._PVT_RE.search(out["dcalc"][c])


def test_main_writes_the_all_result(corners, build, capsys):
    assert gate(corners) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    r = result()
    # the verdict figure first: the largest error as a fraction of its bound, with its item
    assert len(lines) == 1 and lines[0].startswith(
        "multicorner ALL extracted: PASS: "
        + tools.verdict_text(r["worst_ratio_to_limit"], r["worst_ratio_item"])
        + "; worst relative: calculator ")
    assert 0 <= r["worst_ratio_to_limit"] <= 1
    assert r["corner"] == "ALL" and r["passed"] is True and r["corners"] == CORNERS
    for c in CORNERS:
        assert f"{c}: arrivals worst |multi - single| " in r["summary"]
    assert (build / "gates" / "multicorner_ALL_extracted" / "sta.log").is_file()


def test_corner_subset_is_not_all(corners, build):
    assert mc.corner_tag(list(reversed(CORNERS))) == "ALL"
    assert mc.corner_tag(["TT", "FF"]) == "TT-FF"
    assert gate(corners, "--corners", "TT", "FF") == 0
    assert result("TT-FF")["corners"] == ["TT", "FF"]
    assert not tools.result_path(mc.GATE, "ALL", KIND).exists()


def test_liberty_paths_are_the_corner_tables_and_the_gates_default(build):
    got = mc.liberty_paths(build_dir(), CORNERS, KIND)
    assert got == {c: tools.default_liberty(c, KIND) for c in CORNERS}
    with pytest.raises(IcmilError, match="corner XX is not in the Icmil corner table"):
        mc.liberty_paths(build_dir(), ["XX"], KIND)


@pytest.mark.parametrize("bad, why", [
    (["TT", "TT", "SS"], "a corner is given twice"),
    (["TT", "XX"], "XX"),
    ([], "no corner given"),
])
def test_bad_corner_list_cannot_run(corners, bad, why):
    with pytest.raises(IcmilError, match=why):
        mc.prepare(bad, KIND, corners["lib_dir"], [DESIGN])


# ---------------------------------------------------------------- inputs that fail -----------

@pytest.mark.parametrize("corner", CORNERS)
def test_missing_library_of_one_corner_fails_naming_it(corners, tmp_path, corner):
    libs = tmp_path / "libs"
    shutil.copytree(corners["lib_dir"], libs)
    gone = mc.liberty_paths(libs, [corner], KIND)[corner]
    gone.unlink()
    assert gate(corners, lib_dir=libs) == 1
    r = result()
    assert r["passed"] is False and r["items"] == []
    assert r["error"] == f"library not found for corner {corner}: {gone}"
    assert all(f"corner {c}" not in r["error"] for c in CORNERS if c != corner)


def test_library_units_differing_between_corners_cannot_run(corners, tmp_path):
    libs = tmp_path / "libs"
    shutil.copytree(corners["lib_dir"], libs)
    ff = mc.liberty_paths(libs, ["FF"], KIND)["FF"]
    ff.write_text(ff.read_text().replace('time_unit : "1ps";', 'time_unit : "1ns";'))
    assert gate(corners, lib_dir=libs) == 1
    assert "differ in time_unit or capacitive_load_unit" in result()["error"]


@pytest.mark.parametrize("corner, other", [("FF", "TT"), ("SS", "FF"), ("TT", "SS")])
def test_another_corners_library_fails_that_corner(corners, tmp_path, corner, other):
    """The file of one corner holds another corner's library: that corner's library item fails on
    the header, the SDF header and report_dcalc's P/V/T line; the other corners' pass."""
    libs = tmp_path / "libs"
    shutil.copytree(corners["lib_dir"], libs)
    paths = mc.liberty_paths(libs, CORNERS, KIND)
    paths[corner].write_text(corner_text(other, FACTOR[other]))
    assert gate(corners, lib_dir=libs) == 1
    items = by_name(result()["items"])
    v = items[f"{corner} library"]["verdict"]
    want = spec.corner(corner)
    assert f"nom_voltage = {spec.corner(other)['vdd_V']}, corner {corner} has {want['vdd_V']:g}" in v
    assert re.search(rf"SDF icmil_paths_{corner}.sdf: VOLTAGE .*corner {corner} has", v), v
    assert f"report_dcalc -scene {corner} shows V = " in v
    assert all(items[f"{c} library"]["passed"] for c in CORNERS if c != corner)


def _fake_sta(tmp_path, text):
    out = tmp_path / "sta_out.txt"
    out.write_text(text)
    d = tmp_path / "fakebin"
    d.mkdir()
    p = d / "sta"
    p.write_text(f"#!/bin/sh\ncat '{out}'\n")
    p.chmod(p.stat().st_mode | stat.S_IEXEC)
    return d


def _first(text, prefix):
    return next(l for l in text.splitlines() if l.startswith(prefix))


def test_fake_sta_with_the_real_output_passes(corners, session, tmp_path, monkeypatch):
    """Control of the next test: the same fake OpenSTA printing the unchanged output passes."""
    monkeypatch.setenv("PATH", f"{_fake_sta(tmp_path, session['text'])}{os.pathsep}{os.environ['PATH']}")
    assert gate(corners) == 0


def test_garbled_arrival_line_fails_the_gate(corners, session, tmp_path, monkeypatch):
    line = _first(session["text"], "ICMIL ARRIVAL sta FF icmil_paths a rise ")
    bad_line = re.sub(r" (\d)\.(\d+e-\d+) ", r" \1.x\2 ", line)
    assert bad_line != line
    text = session["text"].replace(line, bad_line)
    monkeypatch.setenv("PATH", f"{_fake_sta(tmp_path, text)}{os.pathsep}{os.environ['PATH']}")
    assert gate(corners) == 1
    r = result()
    items = by_name(r["items"])
    assert r["passed"] is False
    assert f"arrival does not parse: {bad_line}" in items["OpenSTA session"]["verdict"]
    assert items["FF path_three_cells.v path a input rise"]["verdict"].startswith(
        "the session gave no arrival")
    assert set(failing(r["items"])) == {"OpenSTA session", "FF path_three_cells.v path a input rise"}


def _garble_block(text, corner, old, new):
    start = text.index(f"ICMIL DCALC {corner}\n")
    end = text.index(f"ICMIL DCALC_END {corner}\n")
    block = text[start:end]
    assert old in block
    return text[:start] + block.replace(old, new, 1) + text[end:]


def _garble_annotation(text, corner):
    head = f"ICMIL PHASE annotation icmil_paths {corner}\n"
    start = text.index(head)
    end = text.index("ICMIL PHASE", start + len(head))
    block = text[start:end]
    new = re.sub(r"^([ \t]+)13([ \t]+)13([ \t]+)0[ \t]*$", r"\g<1>13\g<2>12\g<3>1", block, flags=re.M)
    assert new != block
    return text[:start] + new + text[end:]


@pytest.mark.parametrize("garble, item, why", [
    (lambda t: t.replace("ICMIL PHASE read_sdc icmil_paths\n",
                         "ICMIL PHASE read_sdc icmil_paths\nsomething unexpected\n"),
     "OpenSTA session", "[read_sdc icmil_paths] output line not read: something unexpected"),
    (lambda t: t.replace("ICMIL PHASE write_sdf icmil_paths SS\n",
                         "ICMIL PHASE write_sdf icmil_paths SS\nWarning 1234: something odd\n"),
     "OpenSTA session", "[write_sdf icmil_paths SS] Warning 1234: something odd"),
    (lambda t: t.replace("ICMIL DONE\n", ""), "OpenSTA session", "did not reach its end"),
    (lambda t: t.replace("ICMIL PHASE timing_sdf icmil_paths TT\n",
                         "ICMIL PHASE timing_sdf icmil_paths TT\nICMIL PATHS sdf TT icmil_paths a fall 2\n"),
     "OpenSTA session", "path ends found not one: ICMIL PATHS sdf TT icmil_paths a fall 2"),
    (lambda t: _garble_annotation(t, "SS"), "SS path_three_cells.v path a input fall",
     "SDF annotation: 12 of 13 arcs annotated, 1 not"),
    (lambda t: _garble_block(t, "FF", "Delay = ", "Dly = "), "FF dcalc report",
     "report_dcalc -scene FF not read: OpenSTA output line"),
    (lambda t: t.replace("ICMIL DCALC_END SS\n", ""), "OpenSTA session",
     "calculator report of SS has no end"),
    (lambda t: _garble_block(t, "TT", _first(t[t.index("ICMIL DCALC TT"):], "P = "),
                             "P = 1.00000000 V = 0.80000000 T = 25.00000000"), "TT library",
     "report_dcalc -scene TT shows V = 0.80000000, T = 25.00000000; corner TT has 0.7 V, 25 C"),
    (lambda t: t.replace(_first(t, "ICMIL LIBERTY SS "), "ICMIL LIBERTY SS other.lib"), "SS library",
     "the session read other.lib, the corner table names icmil_SS_extracted.lib"),
])
def test_garbled_output_fails_naming_the_item(corners, session, tmp_path, garble, item, why):
    text = garble(session["text"])
    assert text != session["text"]
    figure, limit, passed, items, per_corner = rejudge(corners, text, tmp_path)
    assert passed is False
    names = by_name(items)
    assert why in names[item]["verdict"], names[item]["verdict"]
    assert names[item]["passed"] is False


def test_rejudged_real_output_passes(corners, session, tmp_path):
    """Control of the test above: the unchanged text passes the same judge."""
    assert rejudge(corners, session["text"], tmp_path)[2] is True


# ---------------------------------------------------------------- single-corner arrivals -----

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("edge", tp.EDGES)
@pytest.mark.parametrize("side, factor, ok", [
    ("above", 1.001, False), ("below", 1.001, False), ("above", 0.999, True), ("below", 0.999, True)])
def test_one_corners_arrival_off_just_past_the_tolerance(corners, session, tmp_path, corner, edge,
                                                         side, factor, ok):
    """The single-corner arrival of one path edge at one corner moved so that the session's
    arrival is just past (or just inside) MATCH_PS above or below it: only that item fails."""
    name = f"{DESIGN.name} path a input {edge}"
    multi = session["out"]["arrivals"][("sta", corner, "icmil_paths", "a", edge)]["arrival_ps"]
    moved = [dict(i) for i in corners["single"][corner]]
    (target,) = [i for i in moved if i["item"] == name]
    target["sta_ps"] = multi - factor * mc.MATCH_PS if side == "above" else multi + factor * mc.MATCH_PS
    write_single(corner, moved)
    figure, limit, passed, items, per_corner = rejudge(corners, session["text"], tmp_path)
    assert passed is ok
    assert per_corner[corner]["arrival_worst_ps"] == pytest.approx(factor * mc.MATCH_PS, rel=1e-6)
    assert all(per_corner[c]["arrival_worst_ps"] < 1e-6 for c in CORNERS if c != corner)
    if not ok:
        (bad,) = [i for i in items if not i["passed"]]
        assert bad["item"] == f"{corner} {name}"
        assert bad["verdict"].startswith(f"arrival {multi:.6f} ps is {factor * mc.MATCH_PS:.6f} ps "
                                         f"{side} the single-corner timed-path gate's "
                                         f"{target['sta_ps']:.6f} ps (limit {mc.MATCH_PS:g} ps)")


@pytest.mark.parametrize("spoil, why", [
    (lambda p: p.unlink(), "not comparable: no single-corner timed-path result timed_path_{c}_extracted.json"),
    (lambda p: p.write_text("{"), "not comparable: timed_path_{c}_extracted.json does not read"),
    (lambda p: p.write_text(json.dumps({"items": []})),
     "not comparable: the single-corner timed-path result has no item"),
    (lambda p: p.write_text(json.dumps({"items": [{"item": f"{DESIGN.name} path a input rise", "sta_ps": None},
                                                  {"item": f"{DESIGN.name} path a input fall", "sta_ps": "x"}]})),
     "not comparable: the single-corner timed-path result gives no arrival"),
    (lambda p: os.utime(p, (p.stat().st_atime, 0)), "not comparable: the library icmil_{c}_extracted.lib "
                                                    "is newer than timed_path_{c}_extracted.json"),
])
@pytest.mark.parametrize("corner", CORNERS)
def test_single_corner_result_absent_or_stale_is_not_comparable(corners, session, tmp_path, corner,
                                                                spoil, why):
    spoil(tools.result_path(tp.GATE, corner, KIND))
    figure, limit, passed, items, per_corner = rejudge(corners, session["text"], tmp_path)
    assert passed is False
    bad = [i for i in items if not i["passed"]]
    assert [i["item"] for i in bad] == [f"{corner} {DESIGN.name} path a input {e}" for e in tp.EDGES]
    assert all(why.format(c=corner) in i["verdict"] for i in bad), bad
    assert per_corner[corner]["arrival_worst_ps"] is None


# ---------------------------------------------------------------- calculator per corner ------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor, ok", [(1 + 1.001 * LIMIT, False), (1 - 1.001 * LIMIT, False),
                                        (1 + 0.999 * LIMIT, True), (1 - 0.999 * LIMIT, True)])
def test_calculator_item_just_past_the_limit_at_one_corner(corners, session, tmp_path, monkeypatch,
                                                           corner, factor, ok):
    units = session["out"]["units"]
    sta = dcalc.parse_report(units + "\n" + session["out"]["dcalc"][corner])
    lib = corners["paths"][corner]
    real = mc.calc.run

    def planted(liberty, *a, **k):
        rows = real(liberty, *a, **k)
        if liberty == lib:
            (r,) = [r for r in rows if dcalc.row_key(r) == TARGET]
            r["delay_ps"] = sta[TARGET]["delay_ps"] * factor
        return rows
    monkeypatch.setattr(mc.calc, "run", planted)
    figure, limit, passed, items, per_corner = rejudge(corners, session["text"], tmp_path)
    assert passed is ok
    assert per_corner[corner]["dcalc_worst_rel"] == pytest.approx(abs(factor - 1), rel=1e-4)
    assert figure == pytest.approx(abs(factor - 1), rel=1e-4)
    assert all(per_corner[c]["dcalc_worst_rel"] < 1e-4 for c in CORNERS if c != corner)
    if not ok:
        assert failing(items) == [f"{corner} dcalc u4/B->Y fall->rise min"]
        (bad,) = [i for i in items if not i["passed"]]
        assert bad["verdict"] == (f"outside limit: delay_ps calculator {sta[TARGET]['delay_ps'] * factor:.6g}, "
                                  f"OpenSTA {sta[TARGET]['delay_ps']:.6g}, |calc - sta| / |sta| "
                                  f"{100 * abs(factor - 1):.4g} % (limit {100 * LIMIT:g} %)")
        assert bad["delay_ps"]["rel"] == pytest.approx(1.001 * LIMIT, rel=1e-4)


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_with_zero_calculator_items_fails(corners, session, tmp_path, monkeypatch, corner):
    """One corner's calculator comparison gives no item, with a worst error of 0.0 (the worst of
    an empty list): that corner fails by name, the gate does not pass, its figure is undecided."""
    real = mc.dcalc_items

    def none_at(c, *a, **k):
        items, worst = real(c, *a, **k)
        return ([], 0.0) if c == corner else (items, worst)
    monkeypatch.setattr(mc, "dcalc_items", none_at)
    figure, limit, passed, items, per_corner = rejudge(corners, session["text"], tmp_path)
    assert passed is False and figure is None
    assert failing(items) == [f"{corner} dcalc"]
    assert by_name(items)[f"{corner} dcalc"]["verdict"] == \
        "no calculator item compared with report_dcalc at this corner"
    assert per_corner[corner]["dcalc_worst_rel"] is None and per_corner[corner]["dcalc_items"] == 0


def test_corner_with_zero_path_edges_fails(corners, session, tmp_path, monkeypatch):
    """A corner at which no path edge is timed fails by name (nothing compared is no pass)."""
    monkeypatch.setattr(mc, "EDGES", ())          # no input edge: no path edge timed
    figure, limit, passed, items, per_corner = rejudge(corners, session["text"], tmp_path)
    assert passed is False
    assert failing(items) == [f"{c} arrivals" for c in CORNERS]


# The message each fake OpenSTA (tests/fake_tools.py) leaves in the session item, with the
# time-out set to 1 s through the module's STA_TIMEOUT_S.
FAKE_MESSAGES = {
    "hang": "OpenSTA did not finish within 1 s (stopped); the script did not reach its end",
    "crash": "OpenSTA was killed by signal 11 (SIGSEGV): it crashed; the script did not reach its end",
    "silent": "the script did not reach its end",
}


@pytest.mark.parametrize("mode", fake_tools.MODES)
def test_fake_sta_fails_the_gate_with_its_message(corners, build, tmp_path, monkeypatch, capsys, mode):
    monkeypatch.setattr(mc, "STA_TIMEOUT_S", fake_tools.SHORT_TIMEOUT_S)
    fake_tools.put_first_on_path(monkeypatch, fake_tools.fake_tool(tmp_path, "sta", mode))
    assert gate(corners) == 1
    r = result()
    items = by_name(r["items"])
    assert r["passed"] is False and r["figure"] is None
    assert items["OpenSTA session"]["verdict"] == FAKE_MESSAGES[mode]
    for c in CORNERS:
        assert items[f"{c} path_three_cells.v path a input rise"]["verdict"].startswith(
            "the session gave no arrival")
        assert items[f"{c} dcalc report"]["verdict"] == (
            f"report_dcalc -scene {c} not read: the session printed no report_dcalc for this corner")
    assert f"OpenSTA session: {FAKE_MESSAGES[mode]}" in capsys.readouterr().out


def test_calculator_missing_arc_at_one_corner_fails_there(corners, tmp_path):
    """OR2x2's B->Y timing group deleted in the FF library only: the FF item of that arc fails
    (the cell's function needs it), the other corners pass."""
    import liberty_edit
    libs = tmp_path / "libs"
    shutil.copytree(corners["lib_dir"], libs)
    ff = mc.liberty_paths(libs, ["FF"], KIND)["FF"]
    ff.write_text(liberty_edit.delete_timing(ff.read_text(), "OR2x2_ASAP7_75t_R", "Y", "B"))
    assert gate(corners, lib_dir=libs) == 1
    r = result()
    assert "FF dcalc OR2x2_ASAP7_75t_R B->Y" in failing(r["items"])
    assert all(not i["item"].startswith(("TT ", "SS ")) for i in r["items"] if not i["passed"])


# ---------------------------------------------------------------- worst values ---------------

@pytest.mark.parametrize("values, want", [
    ([0.0002, -0.0005, 0.0001], 0.0005), ([0.0001, -0.0005, 0.0002], 0.0005),
    ([0.003, 0.001], 0.003), ([0.001, 0.003], 0.003)])
def test_worst_is_the_greatest_magnitude_in_either_order(values, want):
    assert mc.worst_abs(values) == want


def test_worst_of_nothing_or_an_undecided_value_is_undecided():
    assert mc.worst_abs([]) is None
    assert mc.worst_abs([0.001, None]) is None and mc.worst_abs([None, 0.001]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_summary_starts_with_the_verdict_figure(order):
    """The largest error as a fraction of its bound over every item (arrival against MATCH_PS,
    SDF read-back against SDF_MATCH_PS, calculator against the limit), in either order of the
    items, then the worst relative (calculator) and worst absolute (arrival) errors."""
    items = [{"item": "TT a rise", "kind": "arrival", "value": 0.4 * mc.MATCH_PS, "sdf_ps": 10.0,
              "multi_ps": 10.0 + 0.2 * mc.SDF_MATCH_PS, "passed": True},
             {"item": "FF a fall", "kind": "arrival", "value": -0.5 * mc.MATCH_PS, "sdf_ps": 10.0,
              "multi_ps": 10.0, "passed": True},
             {"item": "SS dcalc u4/B->Y fall->rise min", "kind": "dcalc", "value": 0.7 * LIMIT,
              "passed": True},
             {"item": "TT dcalc u2/A->Y rise->fall max", "kind": "dcalc", "value": 0.1 * LIMIT,
              "passed": True}][::order]
    per = {c: {"arrival_worst_ps": 0.0, "sdf_worst_ps": 0.0, "path_edges": 2,
               "dcalc_worst_rel": 0.7 * LIMIT, "dcalc_items": 1} for c in CORNERS}
    s = mc.summary_line(per, 0.7 * LIMIT, LIMIT, items)
    assert s.startswith(f"largest error/bound 0.700 (SS dcalc u4/B->Y fall->rise min); worst "
                        f"relative: calculator {70 * LIMIT:.3g} %; worst absolute: arrival "
                        f"|multi - single| {0.5 * mc.MATCH_PS:.6f} ps (FF a fall); ")
    items[0 if order == 1 else -1]["value"] = 0.9 * mc.MATCH_PS
    assert mc.summary_line(per, 0.7 * LIMIT, LIMIT, items).startswith(
        "largest error/bound 0.900 (TT a rise); ")


@pytest.mark.parametrize("order", [CORNERS, list(reversed(CORNERS))])
def test_summary_gives_each_corners_worst(order):
    per = {c: {"arrival_worst_ps": 1e-4 * (k + 1), "sdf_worst_ps": 0.0, "path_edges": 2,
               "dcalc_worst_rel": 0.001 * (k + 1), "dcalc_items": 48} for k, c in enumerate(order)}
    s = mc.summary_line(per, mc.worst_abs(v["dcalc_worst_rel"] for v in per.values()), LIMIT,
                        [{"item": "x", "passed": True}])
    for k, c in enumerate(order):
        assert f"{c}: arrivals worst |multi - single| {1e-4 * (k + 1):.6f} ps" in s
        assert f"calculator worst {0.1 * (k + 1):.3g} % over 48 items" in s
    assert f"worst calculator {0.1 * len(order):.3g} %" in s


# ---------------------------------------------------------------- built libraries ------------

@pytest.mark.parametrize("kind", KINDS)
def test_real_session_on_the_built_libraries(fresh_libs, kind, tmp_path, monkeypatch, capsys):
    """The session on the built libraries of every corner (the build folder fresh_libs made: the
    [ci] sample, nine cells at TT, six at FF and SS): every path edge of the default designs
    whose cells every corner holds equal to the timed-path gate's single-corner OpenSTA arrival of
    the same library, SDF per corner read back, the calculator (on the netlist whose cells every
    corner holds) within the Icmil specification, [accuracy] dcalc_vs_opensta_rel at every corner,
    each `when` and default arc its own item, no OpenSTA warning."""
    lib_dir = fresh_libs[(CORNERS[0], kind)].parent
    paths = mc.liberty_paths(lib_dir, CORNERS, kind)
    assert paths == {c: fresh_libs[(c, kind)] for c in CORNERS}
    _, libraries, designs = mc.prepare(CORNERS, kind, lib_dir, tp.default_designs(), pick=True)
    for c in CORNERS:
        items = []
        (tmp_path / f"single_{c}").mkdir()
        for d in designs:
            r = tp.run_sta(paths[c], d, tmp_path / f"single_{c}")
            assert r["reasons"] == [], r["reasons"]
            items += [{"item": f"{os.path.basename(d.file)} path {p.name} input {e}",
                       "sta_ps": r["arrivals"][("sta", p.name, e)]["arrival_ps"],
                       "output_edge": r["arrivals"][("sta", p.name, e)]["end_edge"]}
                      for p in d.paths for e in tp.EDGES]
        write_single(c, items, kind)
    rc = mc.main(["--netlist", kind, "--liberty-dir", str(lib_dir)])
    print(capsys.readouterr().out)
    r = result(kind=kind)
    assert rc == 0 and r["passed"] is True, r["summary"]
    log = (build_dir() / "gates" / f"multicorner_ALL_{kind}" / "sta.log").read_text()
    assert tools.problem_lines(log.split("--- stdout ---", 1)[1], [str(lib_dir), str(REPO), str(build_dir())]) == []
    assert Path(r["dcalc_netlist"]).name == mc.dcalc_netlist(libraries)[0].name
    assert any(" when " in i["item"] for i in r["items"] if i.get("kind") == "dcalc")
    for c in CORNERS:
        v = r["per_corner"][c]
        assert v["path_edges"] == 2 * sum(len(d.paths) for d in designs)
        assert v["arrival_worst_ps"] <= mc.MATCH_PS and v["dcalc_worst_rel"] <= LIMIT


# ---------------------------------------------------------------- the CI sample --------------
# The libraries CI builds (Icmil specification, [ci]): TT holds the nine cells of the first list
# (icmil_TT_<kind>.lib, the Makefile's default list), FF and SS the six CI cells (fresh_sample_FF_SS, INVx8, BUFx4)
# (icmil_<CORNER>_<kind>_<tag>.lib with the Makefile's cell-list comment). Made-up tables
# (tests/test_calc.py synthetic_library); one timed path through the four sample cells, `when`
# arcs held by set_case_analysis, written here.

from test_calc import FIRST_LIST, SAMPLE_FF_SS, synthetic_library  # noqa: E402

SAMPLE_TAG = "_0123abcd"
WHEN_DESIGN = """\
// icmil-hold tie_hi 1
// icmil-hold tie_lo 0
// icmil-path w in_w out_w
module icmil_when_small (in_w, tie_hi, tie_lo, out_w, fo1);
  input in_w, tie_hi, tie_lo;
  output out_w, fo1;
  wire w1, w2, w3, w4;
  NAND2xp5_ASAP7_75t_R  u1 (.A(in_w), .B(tie_hi), .Y(w1));
  XOR2xp5_ASAP7_75t_R   u2 (.A(w1), .B(tie_lo), .Y(w2));
  AOI22xp5_ASAP7_75t_SL u3 (.A1(w2), .A2(tie_hi), .B1(tie_lo), .B2(tie_hi), .Y(w3));
  FAx1_ASAP7_75t_R      u4 (.A(w3), .B(tie_hi), .CI(tie_lo), .CON(w4), .SN(fo1));
  NAND2xp5_ASAP7_75t_R  u5 (.A(w4), .B(tie_hi), .Y(out_w));
endmodule
"""


def sample_text(corner):
    if corner == "TT":
        return synthetic_library(corner="TT", factor=FACTOR["TT"])
    return synthetic_library(SAMPLE_FF_SS, corner, FACTOR[corner], cell_list_comment=True)


def sample_file(lib_dir, corner, kind=KIND):
    return Path(lib_dir) / (f"icmil_{corner}_{kind}.lib" if corner == "TT"
                            else f"icmil_{corner}_{kind}{SAMPLE_TAG}.lib")


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    root = tmp_path_factory.mktemp("sample")
    lib_dir = root / "libs"
    lib_dir.mkdir()
    for c in CORNERS:
        sample_file(lib_dir, c).write_text(sample_text(c))
    design_file = root / "path_when_small.v"
    design_file.write_text(WHEN_DESIGN)
    design = rpath.load_design(design_file)
    single = {}
    for c in CORNERS:
        (root / f"single_{c}").mkdir()
        r = tp.run_sta(sample_file(lib_dir, c), design, root / f"single_{c}")
        assert r["reasons"] == [], r["reasons"]
        single[c] = [{"item": f"{design_file.name} path {p.name} input {e}",
                      "sta_ps": r["arrivals"][("sta", p.name, e)]["arrival_ps"],
                      "output_edge": r["arrivals"][("sta", p.name, e)]["end_edge"]}
                     for p in design.paths for e in tp.EDGES]
    return {"root": root, "lib_dir": lib_dir, "design": design_file, "single": single}


def sample_gate(sample, lib_dir=None):
    for c in CORNERS:
        write_single(c, sample["single"][c])
    return mc.main(["--netlist", KIND, "--liberty-dir", str(lib_dir or sample["lib_dir"]),
                    "--design", str(sample["design"])])


def test_corner_table_finds_the_sample_libraries(sample):
    """TT's library of the default list, FF's and SS's of the sample's tagged list."""
    got = mc.liberty_paths(sample["lib_dir"], CORNERS, KIND)
    assert got == {c: sample_file(sample["lib_dir"], c) for c in CORNERS}
    assert got["FF"].name == f"icmil_FF_{KIND}{SAMPLE_TAG}.lib"


def test_corner_table_library_choice(tmp_path):
    """The default list's library where it exists; else the one of another list; two of other
    lists and none of the default is an error naming both; none at all gives the table's name."""
    for name in ("icmil_TT_plain.lib", "icmil_TT_plain_11111111.lib", "icmil_FF_plain_22222222.lib",
                 "icmil_SS_plain_33333333.lib", "icmil_SS_plain_44444444.lib", "icmil_FF_plain_x.lib"):
        (tmp_path / name).write_text("")
    got = mc.liberty_paths(tmp_path, ["TT", "FF"], "plain")
    assert got == {"TT": tmp_path / "icmil_TT_plain.lib", "FF": tmp_path / "icmil_FF_plain_22222222.lib"}
    with pytest.raises(IcmilError, match="corner SS: no library icmil_SS_plain.lib of the default cell "
                                         "list and 2 of other cell lists: icmil_SS_plain_33333333.lib, "
                                         "icmil_SS_plain_44444444.lib"):
        mc.liberty_paths(tmp_path, ["SS"], "plain")
    assert mc.liberty_paths(tmp_path, ["TT"], "extracted") == {"TT": tmp_path / "icmil_TT_extracted.lib"}


def test_session_on_the_ci_sample_passes(sample, build, capsys):
    """One session over TT (nine cells) and FF, SS (six): the calculator's netlist is the one
    whose cells every corner holds (dcalc_sample_ff_ss.v); every `when` arc, default arc and
    non_unate arc of it agrees with report_dcalc -scene at every corner; the timed path through
    `when` arcs agrees with the single-corner runs and its SDF reads back."""
    assert sample_gate(sample) == 0, capsys.readouterr().out
    r = result()
    assert r["passed"] is True and Path(r["dcalc_netlist"]).name == "dcalc_sample_ff_ss.v"
    assert r["dcalc_cells"] == sorted(SAMPLE_FF_SS)
    names = {i["item"] for i in r["items"]}
    for c in CORNERS:
        v = r["per_corner"][c]
        assert v["dcalc_items"] == 324 and v["dcalc_worst_rel"] <= LIMIT
        assert v["arrival_worst_ps"] <= mc.MATCH_PS and v["sdf_worst_ps"] <= mc.SDF_MATCH_PS
        for n in ("u2/A1->Y when A2 & !B1 & B2 fall->rise max", "u3/A->Y (default) rise->rise min",
                  "u4/B->SN when A & CI fall->rise max", "u4/CI->CON (default) rise->fall min"):
            assert f"{c} dcalc {n}" in names, (c, n)
    # each corner's calculator used its own library: the made-up factors order the delays
    d = {c: next(i for i in r["items"] if i["item"] == f"{c} dcalc u2/A1->Y (default) fall->rise max")
         ["delay_ps"]["calc"] for c in CORNERS}
    assert sorted(CORNERS, key=d.get) == sorted(CORNERS, key=FACTOR.get)


def test_missing_when_arc_at_one_corner_fails_there(sample, tmp_path, build):
    """AOI22 A1's `when A2 & !B1 & B2` group deleted from the FF library only: that FF arc fails by
    name; TT and SS pass. (OpenSTA 3.1.0 warns that FF's cell lacks a timing group of the linked
    TT cell and times that FF cell with the TT library, so the session and FF's other items fail
    too; none of TT or SS.)"""
    from test_gate_dcalc import delete_when
    libs = tmp_path / "libs"
    shutil.copytree(sample["lib_dir"], libs)
    ff = sample_file(libs, "FF")
    ff.write_text(delete_when(ff.read_text(), "AOI22xp5_ASAP7_75t_SL", "Y", "A1", "A2 & !B1 & B2"))
    assert sample_gate(sample, libs) == 1
    bad = failing(result()["items"])
    assert "FF dcalc AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2" in bad
    assert not any(b.startswith(("TT ", "SS ", "ALL ")) for b in bad), bad
    session = by_name(result()["items"])["OpenSTA session"]["verdict"]
    assert "[read_liberty FF] Warning 1111" in session


def test_sample_cell_missing_at_one_corner_cannot_run(sample, tmp_path, build):
    """XOR2 left out of the SS library (its comment still names it): no calculator netlist has
    its cells in every corner's library, and the design needs XOR2: the gate cannot run."""
    libs = tmp_path / "libs"
    shutil.copytree(sample["lib_dir"], libs)
    ss = sample_file(libs, "SS")
    ss.write_text(synthetic_library(("NAND2xp5_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_SL", "FAx1_ASAP7_75t_R"),
                                    "SS", FACTOR["SS"], cell_list_comment=True)
                  .replace("FAx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R */",
                           "FAx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R XOR2xp5_ASAP7_75t_R */"))
    assert sample_gate(sample, libs) == 1
    r = result()
    assert r["passed"] is False and "XOR2xp5_ASAP7_75t_R" in r["error"]


def test_default_designs_are_picked_per_corner_library(sample):
    """The default timed-path designs (tests/cases/path_*.v) on the sample: a design is timed when
    every corner's library holds its cells; the others are listed with the corner and cells."""
    designs = tp.default_designs()
    paths, libraries, loaded = mc.prepare(CORNERS, KIND, sample["lib_dir"], designs, pick=True)
    timed = {Path(d.file).name for d in loaded}
    for f in designs:
        cells = {i.cell for i in rpath.load_design(f).module.instances}
        assert (f.name in timed) == cells.issubset(SAMPLE_FF_SS), f.name
    listed = mc.listed_designs(loaded)
    for row in listed:
        assert Path(row["name"].split()[0]).name not in timed
        assert "not timed in the multi-corner session" in row["why"] and "library" in row["why"]
    assert {r["name"].split()[0] for r in listed} == {f.name for f in designs} - timed
    # by name, every design must fit every corner
    if len(timed) < len(designs):
        with pytest.raises(IcmilError, match="not in the Liberty"):
            mc.prepare(CORNERS, KIND, sample["lib_dir"], designs, pick=False)


def test_cell_every_corner_holds_outside_the_netlist_fails(sample, tmp_path):
    """OR2x2 added to FF and SS (all corners then hold seven cells): the sample netlist is still the
    one chosen, and OR2x2, which it leaves unchecked, fails as an ALL item."""
    libs = tmp_path / "libs"
    shutil.copytree(sample["lib_dir"], libs)
    for c in ("FF", "SS"):
        sample_file(libs, c).write_text(synthetic_library(SAMPLE_FF_SS + ("OR2x2_ASAP7_75t_R",), c,
                                                          FACTOR[c], cell_list_comment=True))
    paths, libraries, loaded = mc.prepare(CORNERS, KIND, libs, [sample["design"]])
    out = mc.parse_output("")
    figure, limit, passed, items, per_corner = mc.judge(CORNERS, KIND, paths, libraries, loaded, out,
                                                        ["no session"], tmp_path)
    names = by_name(items)
    it = names["ALL dcalc OR2x2_ASAP7_75t_R not in the dcalc netlist"]
    assert it["passed"] is False and "dcalc_sample_ff_ss.v" in it["verdict"]
