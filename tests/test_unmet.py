"""The list of unmet figures (icmil/unmet.py) reads what was built from a build folder and the
specification's lists: each kind of row appears with its cause and goes when the cause goes, per
corner (cells of [cells] first_list not built at a corner, the [ci] sample named per corner, the
per-corner gates and the gates over all corners). Every build folder here is a throw-away one
under tmp_path."""
import json
import os
import subprocess
import sys

import pytest

from icmil import REPO, IcmilError, ci_summary, spec, unmet

S = spec.load()
FIRST = S["cells"]["first_list"]
CORNERS = spec.corner_names()
NAND2, INV = "NAND2xp5_ASAP7_75t_R", "INVx8_ASAP7_75t_R"


def put_lib(root, corner, kind, cells, tag="", results=True):
    """A merged library holding `cells` (cell groups only: the list reads names) and, when
    `results`, each cell's characterisation result."""
    root.mkdir(parents=True, exist_ok=True)
    body = "".join(f"  cell ({c}) {{\n    area : 1;\n  }}\n" for c in cells)
    (root / f"icmil_{corner}_{kind}{tag}.lib").write_text(f"library (icmil_{corner}_{kind}) {{\n{body}}}\n")
    if results:
        d = root / corner / kind
        d.mkdir(parents=True, exist_ok=True)
        for c in cells:
            (d / f"{c}.json").write_text(json.dumps({"cell": c, "wall_s": 1.0, "points": 2,
                                                     "ran_ngspice": True}))


def put_gates(root, corner, kind, passed=True, **extra):
    """Every per-corner gate's result of the corner and kind, and every gate over all corners of
    the kind (passing)."""
    g = root / "gates"
    g.mkdir(parents=True, exist_ok=True)
    for gate in unmet.GATES:
        (g / f"{gate}_{corner}_{kind}.json").write_text(
            json.dumps(dict(gate=gate, passed=passed, summary=f"{gate} figure", **extra)))
    for gate in unmet.ALL_GATES:
        (g / f"{gate}_ALL_{kind}.json").write_text(
            json.dumps(dict(gate=gate, passed=True, summary=f"{gate} all figure", items=[])))


def rows_of(root, kind):
    return [(n, w) for k, n, w in unmet.rows(root) if k == kind]


def names(root, kind):
    return [n for n, _ in rows_of(root, kind)]


# ---------------------------------------------------------------------------- the default list

def test_default_cells_are_the_makefiles_one_line():
    assert unmet.DEFAULT_CELLS == unmet.default_cells(REPO / "Makefile")
    assert len(unmet.DEFAULT_CELLS) == 4 and NAND2 in unmet.DEFAULT_CELLS


def test_default_cells_read_from_a_given_makefile_and_missing_line_fails(tmp_path):
    mk = tmp_path / "Makefile"
    mk.write_text("PY ?= x\nDEFAULT_CELLS := A_ASAP7_75t_R B_ASAP7_75t_L\nCELLS ?= $(DEFAULT_CELLS)\n")
    assert unmet.default_cells(mk) == ("A_ASAP7_75t_R", "B_ASAP7_75t_L")
    mk.write_text("CELLS ?= A_ASAP7_75t_R\n")
    with pytest.raises(IcmilError, match="DEFAULT_CELLS"):
        unmet.default_cells(mk)
    mk.write_text("DEFAULT_CELLS :=\n")
    with pytest.raises(IcmilError, match="DEFAULT_CELLS"):
        unmet.default_cells(mk)


def test_make_prints_the_same_default_list():
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "CELLS")}
    r = subprocess.run(["make", "-s", "--no-print-directory", "-f", "Makefile", "-f", "-", "show"],
                       input="show:\n\t@echo $(CELLS)\n", cwd=REPO, capture_output=True, text=True,
                       env=env)
    assert r.returncode == 0, r.stderr
    assert tuple(r.stdout.split()) == unmet.DEFAULT_CELLS


# ---------------------------------------------------------------------------- cells and corners

def test_empty_build_lists_every_cell_at_every_corner_and_every_corner_not_built(tmp_path):
    cells, corners = names(tmp_path, "cell"), names(tmp_path, "corner")
    assert cells == [f"{c} {k}" for c in FIRST for k in CORNERS] and corners == list(CORNERS)
    assert all(w.startswith("not built") for _, w in rows_of(tmp_path, "cell") + rows_of(tmp_path, "corner"))
    assert names(tmp_path, "figure") == []         # nothing built: no gate expected yet


def test_ci_sample_is_read_per_corner_from_the_specification():
    sample = unmet.ci_sample()
    assert sample["TT"] == FIRST
    assert sample["FF"] == sample["SS"] == S["ci"]["fresh_sample_FF_SS"]
    assert set(sample) == set(CORNERS)


def test_ci_sample_that_does_not_read_fails(monkeypatch):
    bad = dict(S, ci=dict(S["ci"], fresh_sample_TT="some cells"))
    monkeypatch.setattr(spec, "load", lambda path=None: bad)
    with pytest.raises(IcmilError, match="fresh_sample_TT"):
        unmet.ci_sample()
    bad = dict(S, ci=dict(S["ci"], fresh_sample_XX=[NAND2]))
    monkeypatch.setattr(spec, "load", lambda path=None: bad)
    with pytest.raises(IcmilError, match="XX"):
        unmet.ci_sample()


def test_cell_rows_name_the_ci_sample_per_corner(tmp_path):
    rows = dict(rows_of(tmp_path, "cell"))
    aoi, nor3 = "AOI22xp5_ASAP7_75t_SL", "NOR3xp33_ASAP7_75t_L"
    assert aoi in S["ci"]["fresh_sample_FF_SS"] and nor3 not in S["ci"]["fresh_sample_FF_SS"]
    for corner in CORNERS:
        assert f"[ci] sample at {corner}" in rows[f"{aoi} {corner}"]
    assert "[ci] sample at TT" in rows[f"{nor3} TT"]
    assert "[ci] sample" not in rows[f"{nor3} FF"] and "[ci] sample" not in rows[f"{nor3} SS"]


def test_built_cells_and_corner_read_from_the_build(tmp_path):
    for kind in unmet.NETLIST_KINDS:
        put_lib(tmp_path, "TT", kind, [NAND2, INV])
    assert unmet.built(tmp_path)[("TT", "plain")]["cells"] == sorted([NAND2, INV])
    cells = names(tmp_path, "cell")
    assert f"{NAND2} TT" not in cells and f"{INV} TT" not in cells
    assert f"{NAND2} FF" in cells and f"{NAND2} SS" in cells and "OR2x2_ASAP7_75t_R TT" in cells
    assert "TT" not in names(tmp_path, "corner") and "FF" in names(tmp_path, "corner")
    # FF built: its rows go, with no typed-in list of built corners; SS stays
    for kind in unmet.NETLIST_KINDS:
        put_lib(tmp_path, "FF", kind, [NAND2])
    cells = names(tmp_path, "cell")
    assert f"{NAND2} FF" not in cells and f"{INV} FF" in cells and f"{NAND2} SS" in cells
    assert "FF" not in names(tmp_path, "corner") and "SS" in names(tmp_path, "corner")
    for kind in unmet.NETLIST_KINDS:
        put_lib(tmp_path, "SS", kind, [NAND2])
    assert not [n for n in names(tmp_path, "cell") if n.startswith(NAND2)]
    # no corner row of the specification's corners; the gates not run leave each built corner
    # and kind out of the release (icmil.release), a row each
    assert [n for n in names(tmp_path, "corner") if n in CORNERS] == []
    assert sorted(n for n in names(tmp_path, "corner") if n not in CORNERS) == \
        sorted(f"{c} {k}" for c in CORNERS for k in unmet.NETLIST_KINDS)


def test_one_netlist_kind_only_is_listed_for_the_cell_and_corner(tmp_path):
    put_lib(tmp_path, "FF", "extracted", [NAND2])
    cell = dict(rows_of(tmp_path, "cell"))[f"{NAND2} FF"]
    assert "built for extracted only; not built for plain" in cell and "[ci] sample at FF" in cell
    assert "no plain library" in dict(rows_of(tmp_path, "corner"))["FF"]
    put_lib(tmp_path, "FF", "plain", [NAND2])
    assert f"{NAND2} FF" not in names(tmp_path, "cell") and "FF" not in names(tmp_path, "corner")


def test_result_without_library_or_library_without_result_is_not_built(tmp_path):
    put_lib(tmp_path, "TT", "extracted", [NAND2], results=False)
    put_lib(tmp_path, "TT", "plain", [NAND2], results=False)
    assert f"{NAND2} TT" in names(tmp_path, "cell")
    (tmp_path / "icmil_TT_extracted.lib").unlink()
    (tmp_path / "icmil_TT_plain.lib").unlink()
    for kind in unmet.NETLIST_KINDS:
        d = tmp_path / "TT" / kind
        d.mkdir(parents=True)
        (d / f"{NAND2}.json").write_text("{}")
    assert f"{NAND2} TT" in names(tmp_path, "cell") and "TT" in names(tmp_path, "corner")


def test_a_library_of_another_cell_list_counts(tmp_path):
    for kind in unmet.NETLIST_KINDS:
        put_lib(tmp_path, "TT", kind, [INV], tag="_cdea7548")
    assert f"{INV} TT" not in names(tmp_path, "cell")
    assert [str(p.name) for p in unmet.built(tmp_path)[("TT", "extracted")]["libraries"]] == \
        ["icmil_TT_extracted_cdea7548.lib"]


# ---------------------------------------------------------------------------- faults

def test_fault_with_patch_but_no_catch_record_stays_listed(tmp_path):
    planted = unmet.planted_faults()
    assert planted, "no fault patch in tests/faults"
    faults = dict(rows_of(tmp_path, "fault"))
    for f in S["faults"]["ci"] + S["faults"]["study"]:
        assert f in faults
        if f in planted:
            assert planted[f] in faults[f] and "no catch recorded" in faults[f]
        else:
            assert "no patch" in faults[f]
    assert "Miller charge dropped on XOR2 inputs" in faults


def test_fault_counts_as_planted_only_with_a_non_empty_caught_record(tmp_path):
    fault, patch = sorted(unmet.planted_faults().items())[0]
    rec = tmp_path / "gates" / "faults" / f"{patch[:-len('.patch')]}.json"
    rec.parent.mkdir(parents=True)
    rec.write_text(json.dumps(dict(patch=patch, fault=fault, caught=[])))
    assert "no caught item" in dict(rows_of(tmp_path, "fault"))[fault]
    rec.write_text("{garbled")
    assert "does not parse" in dict(rows_of(tmp_path, "fault"))[fault]
    rec.write_text(json.dumps(dict(patch=patch, fault=fault,
                                   caught=[dict(gate="unseen", item="x", error=3.0, allowed=2.0)])))
    assert fault not in names(tmp_path, "fault")


# ---------------------------------------------------------------------------- gate results

def test_gate_not_run_missed_or_garbled_is_listed(tmp_path):
    put_lib(tmp_path, "TT", "extracted", [NAND2])
    figs = names(tmp_path, "figure")
    assert figs == [f"{g} TT extracted" for g in unmet.GATES] + [f"{g} ALL extracted" for g in unmet.ALL_GATES]
    assert all(w.startswith("not run") for _, w in rows_of(tmp_path, "figure"))
    put_gates(tmp_path, "TT", "extracted")
    assert names(tmp_path, "figure") == []
    g = tmp_path / "gates"
    (g / "unseen_TT_extracted.json").write_text(json.dumps({"passed": False, "summary": "worst 9%"}))
    (g / "pincap_TT_extracted.json").write_text("{garbled")
    figs = rows_of(tmp_path, "figure")
    assert figs == [("unseen TT extracted", "missed: worst 9%"),
                    ("pincap TT extracted", "result file does not parse")]


def test_every_listed_row_of_a_gate_result_is_printed(tmp_path):
    put_lib(tmp_path, "TT", "plain", [NAND2])
    listed = [{"name": "path a", "why": "stage 1 INVx8 load 0.21 fF below index_2; error 13.5 %"},
              {"name": "path z", "why": "error 2.1 %"}]
    put_gates(tmp_path, "TT", "plain", listed=listed)
    figs = rows_of(tmp_path, "figure")
    # every gate passes; the listed rows stand on the list, under each gate that lists them
    assert ("timed_path TT plain: path a", listed[0]["why"]) in figs
    assert ("timed_path TT plain: path z", listed[1]["why"]) in figs
    # a row that already names its gate, corner and kind is not prefixed twice
    put_gates(tmp_path, "TT", "plain", listed=[{"name": "timed_path TT plain path b", "why": "e"}])
    assert ("timed_path TT plain path b", "e") in rows_of(tmp_path, "figure")
    put_gates(tmp_path, "TT", "plain")
    assert rows_of(tmp_path, "figure") == []
    put_gates(tmp_path, "TT", "plain", listed=[{"name": "path a"}])
    assert all("do not read" in w for _, w in rows_of(tmp_path, "figure"))


def test_no_listed_miss_note_and_no_gate_number(tmp_path):
    put_lib(tmp_path, "TT", "plain", [NAND2])
    put_gates(tmp_path, "TT", "plain", passed=False)
    text = " ".join(w for _, w in rows_of(tmp_path, "figure"))
    assert "7e" not in text and "listed miss" not in text
    assert not hasattr(unmet, "LISTED_MISS_NOTE")


def test_cli_prints_rows_of_the_build_it_is_given(tmp_path):
    put_lib(tmp_path, "TT", "extracted", [NAND2])
    r = subprocess.run([sys.executable, "-m", "icmil.unmet", "--build", str(tmp_path)], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "[figure] unseen TT extracted: not run" in r.stdout
    assert "[corner] FF: not built" in r.stdout


# ---------------------------------------------------------------------------- CI time limit

def test_time_limit_is_read_from_the_specification():
    assert ci_summary.time_limit_s() == 60.0 * S["ci"]["time_limit_min"]


@pytest.mark.parametrize("minutes", [None, "sixty", 0, -5, True])
def test_time_limit_that_does_not_read_fails(monkeypatch, minutes):
    ci = {} if minutes is None else {"time_limit_min": minutes}
    monkeypatch.setattr(spec, "load", lambda: {"ci": ci})
    with pytest.raises(IcmilError, match="time_limit_min"):
        ci_summary.time_limit_s()


def test_run_time_just_past_the_limit_fails_and_at_it_passes():
    lim = ci_summary.time_limit_s()
    ok, line = ci_summary.judge_run_time(lim + 1, lim)
    assert not ok and "FAIL" in line and f"limit {lim / 60:g} min" in line and f"{lim + 1:.0f} s" in line
    ok, line = ci_summary.judge_run_time(lim, lim)
    assert ok and "within" in line
    assert not ci_summary.judge_run_time(None, lim)[0]


def test_time_only_cli_exit_status(tmp_path):
    lim = ci_summary.time_limit_s()
    for secs, rc in ((lim + 1, 1), (lim - 1, 0)):
        r = subprocess.run([sys.executable, "-m", "icmil.ci_summary", "--time-only", "--run-seconds",
                            str(secs)], cwd=REPO, capture_output=True, text=True)
        assert r.returncode == rc, r.stdout + r.stderr
        assert "time_limit_min" in r.stdout


def test_summary_lists_gates_of_built_kinds_only(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    put_lib(tmp_path, "TT", "extracted", [NAND2])
    put_gates(tmp_path, "TT", "extracted")
    assert ci_summary.main([]) == 0
    out = capsys.readouterr().out
    assert "unseen      TT  extracted PASS" in out and "TT  plain" not in out.split("UNMET LIST")[0]
    assert "multicorner ALL extracted PASS" in out and "ALL plain" not in out.split("UNMET LIST")[0]
    assert f"{NAND2:22s} TT  extracted" in out and "UNMET LIST" in out


def test_summary_prints_characterisation_per_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    for corner in ("TT", "SS"):
        put_lib(tmp_path, corner, "extracted", [NAND2, INV])
    (tmp_path / "gates").mkdir()
    (tmp_path / "gates" / "characterisation_wall.json").write_text(
        json.dumps({"corners": {"TT": 12.5, "SS": 30.0}, "cores": 2, "jobs": 2}))
    lines = ci_summary.characterisation_lines(tmp_path, unmet.built(tmp_path))
    # two cells of 1.0 s and 2 points each per corner (put_lib)
    assert "  characterisation TT: 12.5 s wall (every cell, both netlist kinds, one make -j2); " \
           "2 s in one-thread ngspice sessions, 4 points" in lines
    assert any(l.startswith("  characterisation SS: 30.0 s wall") for l in lines)
    assert not any(l.startswith("  characterisation FF") for l in lines)
    assert "  characterisation wall time, all corners: 42.5 s" in lines
    assert any(l.startswith("  ngspice seconds per simulated point (benchmark): 0.500 s (8 points, 4 s in "
                            "one-thread ngspice sessions") for l in lines)
    (tmp_path / "gates" / "characterisation_wall.json").write_text("{garbled")
    lines = ci_summary.characterisation_lines(tmp_path, unmet.built(tmp_path))
    assert "  characterisation_wall.json does not read" in lines
    assert any("TT: wall time not recorded" in l for l in lines)


def test_run_time_line_names_the_usable_cores(monkeypatch):
    monkeypatch.setattr(ci_summary.os, "sched_getaffinity", lambda pid: {0, 1})
    _, line = ci_summary.judge_run_time(100, 3600)
    assert "2 usable cores" in line
