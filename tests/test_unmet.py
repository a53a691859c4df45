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

def test_default_cells_are_the_makefiles_one_line_and_the_specifications_first_list():
    assert unmet.DEFAULT_CELLS == unmet.default_cells(REPO / "Makefile")
    assert unmet.DEFAULT_CELLS == tuple(FIRST)


def _make_lib_name(corner, kind, cells):
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "CELLS", "CORNER", "NETLIST")}
    r = subprocess.run(["make", "-s", "--no-print-directory", "-f", "Makefile", "-f", "-", "show", "B=b",
                        f"CORNER={corner}", f"NETLIST={kind}", "CELLS=" + " ".join(cells)],
                       input="show:\n\t@echo $(LIB)\n", cwd=REPO, capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr
    return r.stdout.strip()


@pytest.mark.parametrize("cells", [FIRST, FIRST[::-1], S["ci"]["fresh_sample_FF_SS"],
                                   S["ci"]["fresh_sample_FF_SS"][::-1], [INV], FIRST[:-1]])
def test_library_name_is_the_makefiles(cells):
    """icmil.unmet.library_path names the library the Makefile writes for a cell list (its tag)."""
    assert str(unmet.library_path("b", "FF", "plain", cells)) == _make_lib_name("FF", "plain", cells)
    assert (unmet.list_tag(cells) == "") == (sorted(cells) == sorted(FIRST))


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
    assert all(w.startswith(("not built", "not characterised"))
               for _, w in rows_of(tmp_path, "cell") + rows_of(tmp_path, "corner"))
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


def test_ci_sample_refuses_a_cell_outside_the_first_list_and_a_corner_twice(monkeypatch):
    bad = dict(S, ci=dict(S["ci"], fresh_sample_FF_SS=[NAND2, "XYZ_ASAP7_75t_R"]))
    monkeypatch.setattr(spec, "load", lambda path=None: bad)
    with pytest.raises(IcmilError, match="XYZ_ASAP7_75t_R not in"):
        unmet.ci_sample()
    bad = dict(S, ci=dict(S["ci"], fresh_sample_FF=[NAND2]))
    monkeypatch.setattr(spec, "load", lambda path=None: bad)
    with pytest.raises(IcmilError, match="corner FF in both"):
        unmet.ci_sample()


def test_cell_rows_of_an_empty_build_name_the_ci_sample_per_corner(tmp_path):
    rows = dict(rows_of(tmp_path, "cell"))
    aoi, nor3 = "AOI22xp5_ASAP7_75t_SL", "NOR3xp33_ASAP7_75t_L"
    assert aoi in S["ci"]["fresh_sample_FF_SS"] and nor3 not in S["ci"]["fresh_sample_FF_SS"]
    for corner in CORNERS:
        assert f"[ci] sample at {corner}" in rows[f"{aoi} {corner}"]
    assert "[ci] fresh_sample_TT" in rows[f"{nor3} TT"] and "holds no result of it" in rows[f"{nor3} TT"]
    for corner in ("FF", "SS"):
        assert rows[f"{nor3} {corner}"] == (f"not characterised at {corner} in this run: CI builds the [ci] "
                                            f"fresh_sample_FF_SS (4 cells) and INVx8, BUFx4 (the inverter and "
                                            f"buffer Yosys's ABC needs) at {corner}; make all builds it")


def test_ci_build_is_the_sample_and_the_mapping_cells():
    build = unmet.ci_build()
    assert build["TT"] == FIRST
    for c in ("FF", "SS"):
        assert set(build[c]) == set(S["ci"]["fresh_sample_FF_SS"]) | set(unmet.MAPPING_CELLS)
        assert build[c] == [x for x in FIRST if x in build[c]]


def put_ci_sample(root, drop=()):
    """The build CI makes: every first-list cell at TT, the [ci] fresh_sample_FF_SS cells and the
    mapping cells (INVx8, BUFx4) at FF and SS (tagged libraries), both netlist kinds; `drop`:
    (corner, kind, cell) left out."""
    for corner, cells in unmet.ci_build().items():
        for kind in unmet.NETLIST_KINDS:
            put_lib(root, corner, kind, [c for c in cells if (corner, kind, c) not in drop],
                    tag=unmet.list_tag(cells))


def test_ci_sample_build_leaves_the_other_cells_at_ff_and_ss_on_the_list_with_why(tmp_path):
    """A planted build of the [ci] sample: the three cells outside fresh_sample_FF_SS and the mapping
    cells stay on the list at FF and SS, each saying why; nothing of TT and no built cell is listed."""
    put_ci_sample(tmp_path)
    b = unmet.built(tmp_path)
    assert [p.name for p in b[("FF", "plain")]["libraries"]] == \
        [f"icmil_FF_plain{unmet.list_tag(unmet.ci_build()['FF'])}.lib"]
    assert b[("TT", "extracted")]["libraries"][0].name == "icmil_TT_extracted.lib"
    rows = rows_of(tmp_path, "cell")
    others = [c for c in FIRST if c not in unmet.ci_build()["FF"]]
    assert len(others) == 3
    assert [n for n, _ in rows] == [f"{c} {x}" for c in others for x in ("FF", "SS")]
    for n, why in rows:
        corner = n.split()[1]
        assert why == (f"not characterised at {corner} in this run: CI builds the [ci] fresh_sample_FF_SS "
                       f"(4 cells) and INVx8, BUFx4 (the inverter and buffer Yosys's ABC needs) at {corner}; "
                       f"make all builds it")
    assert names(tmp_path, "corner") == [f"{c} {k}" for c in CORNERS for k in unmet.NETLIST_KINDS]  # gates not run


def test_a_sample_cell_missing_in_the_run_is_listed_as_a_failed_characterisation(tmp_path):
    xor2 = "XOR2xp5_ASAP7_75t_R"
    put_ci_sample(tmp_path, drop={("FF", "plain", xor2), ("TT", "extracted", xor2), ("TT", "plain", xor2)})
    rows = dict(rows_of(tmp_path, "cell"))
    assert rows[f"{xor2} FF"].startswith("built for extracted only; not built for plain; it is in the "
                                         "specification's [ci] fresh_sample_FF_SS (the [ci] sample at FF)")
    assert rows[f"{xor2} TT"].startswith("not built at this corner") and \
        "[ci] fresh_sample_TT (the [ci] sample at TT)" in rows[f"{xor2} TT"]
    assert f"{xor2} SS" not in rows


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
    cell = dict(rows_of(tmp_path, "cell"))[f"{INV} FF"]
    assert cell.startswith("not characterised at FF in this run")
    put_lib(tmp_path, "FF", "extracted", [NAND2, INV])
    cell = dict(rows_of(tmp_path, "cell"))[f"{INV} FF"]
    assert cell == "built for extracted only; not built for plain; make all builds it"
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


XOR2 = "XOR2xp5_ASAP7_75t_R"


def _miller(pin, edge, state, slew, miller):
    return dict(pin=pin, edge=edge, state=state, slew_ps=slew, C_fF=0.4 + miller, held_fF=0.4,
                miller_fF=miller, held_by="source")


def put_xor2_result(root, corner, kind, rows):
    put_lib(root, corner, kind, [XOR2], tag=unmet.list_tag([XOR2]))
    (root / corner / kind / f"{XOR2}.json").write_text(json.dumps(
        {"cell": XOR2, "wall_s": 1.0, "points": 2, "ran_ngspice": True,
         "pincap": {"slew_ps": 40.0, "load_fF": 0.36}, "miller_vs_slew": rows}))


@pytest.mark.parametrize("order", [1, -1])
def test_xor2_fault_not_caught_stays_with_the_measured_miller_part(tmp_path, order):
    """The XOR2 study fault stays on the list while its patch has no catch, with the Miller
    part of each XOR2 pin and edge measured in this build: least..greatest over the switching
    states at the pin-capacitance slew (rows of other slews ignored), in both orders."""
    rows = [_miller("B", "rise", "A=1", 40.0, -0.094), _miller("B", "rise", "A=0", 40.0, 0.115),
            _miller("B", "rise", "A=0", 320.0, 0.9), _miller("A", "fall", "B=0", 40.0, 0.05),
            _miller("A", "fall", "B=1", 40.0, 0.05)][::order]
    put_xor2_result(tmp_path, "TT", "plain", rows)
    why = dict(rows_of(tmp_path, "fault"))[unmet.XOR2_FAULT]
    assert why.startswith("planted (study list), not run in this build: ")
    assert f"{XOR2} TT plain at 40 ps: A fall +0.0500 fF, B rise -0.0940..+0.1150 fF" in why
    assert "+0.9000" not in why


def test_xor2_fault_without_an_xor2_result_says_so_and_goes_once_caught(tmp_path):
    why = dict(rows_of(tmp_path, "fault"))[unmet.XOR2_FAULT]
    assert "no XOR2 cell built in this run: its Miller part was not measured" in why
    put_xor2_result(tmp_path, "TT", "plain", [])
    assert f"{XOR2} TT plain: no Miller row at 40 ps" in dict(rows_of(tmp_path, "fault"))[unmet.XOR2_FAULT]
    (tmp_path / "TT" / "plain" / f"{XOR2}.json").write_text("{garbled")
    assert "no readable miller_vs_slew rows" in dict(rows_of(tmp_path, "fault"))[unmet.XOR2_FAULT]
    planted = {f: p for f, p in unmet.planted_faults().items()}
    if unmet.XOR2_FAULT not in planted:
        assert "no patch in tests/faults" in dict(rows_of(tmp_path, "fault"))[unmet.XOR2_FAULT]
        return
    patch = planted[unmet.XOR2_FAULT]
    rec = tmp_path / "gates" / "faults" / f"{patch[:-len('.patch')]}.json"
    rec.parent.mkdir(parents=True)
    rec.write_text(json.dumps(dict(patch=patch, fault=unmet.XOR2_FAULT,
                                   caught=[dict(gate="pincap", item=f"{XOR2} B rise_capacitance")])))
    assert unmet.XOR2_FAULT not in names(tmp_path, "fault")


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


AOI22, FA = "AOI22xp5_ASAP7_75t_SL", "FAx1_ASAP7_75t_R"


def test_each_failing_item_is_a_row_with_its_figure(tmp_path):
    """A gate that missed: its summary row, then one row per failing item (a `when` arc, a
    two-output cell's arc, a pin, an undecided item) with the item's figure; passing items are no row."""
    put_lib(tmp_path, "TT", "plain", [AOI22, FA])
    put_gates(tmp_path, "TT", "plain")
    items = [
        {"item": f"{AOI22} A1->Y when A2 & B1 & !B2 cell_rise", "cell": AOI22, "passed": False,
         "worst_rel": {"value": 0.0612}, "worst_abs": {"value": 3.25}},
        {"item": f"{AOI22} A1->Y cell_rise", "cell": AOI22, "passed": True},
        {"item": f"{FA} A->SN (default) cell_fall", "cell": FA, "passed": False,
         "error_ps": 4.5, "allowed_ps": 2.0},
        {"item": f"{FA} CI rise_capacitance", "cell": FA, "passed": False, "rel_error": 0.071,
         "error_fF": 0.0301, "allowed_fF": 0.025},
        {"item": f"{FA} B->CON when A & !CI", "cell": FA, "passed": None, "error": "reference run failed"},
    ]
    (tmp_path / "gates" / "unseen_TT_plain.json").write_text(json.dumps(
        {"gate": "unseen", "passed": False, "summary": "worst 6.1 %", "items": items}))
    figs = rows_of(tmp_path, "figure")
    assert figs == [
        ("unseen TT plain", "missed: worst 6.1 %"),
        (f"unseen TT plain: {AOI22} A1->Y when A2 & B1 & !B2 cell_rise", "worst rel 6.12 %; worst abs 3.25 ps"),
        (f"unseen TT plain: {FA} A->SN (default) cell_fall", "error 4.5 ps (allowed 2 ps)"),
        (f"unseen TT plain: {FA} CI rise_capacitance", "rel error 7.1 %; error 0.0301 fF (allowed 0.025 fF)"),
        (f"unseen TT plain: {FA} B->CON when A & !CI", "reference run failed"),
    ]
    (tmp_path / "gates" / "unseen_TT_plain.json").write_text(json.dumps(
        {"gate": "unseen", "passed": False, "summary": "s", "items": "garbled"}))
    assert ("unseen TT plain", 'its "items" do not read (a list expected)') in rows_of(tmp_path, "figure")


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
    # this build holds no report and no ferroelectric run report: the [outputs] check fails it
    # (tests/test_outputs.py)
    assert ci_summary.main([]) == 1
    out = capsys.readouterr().out
    assert "  outputs: FAIL: " in out and "charge_split_csv: FAIL: 0 of 1 file(s)" in out
    # the gates of the built kinds only (the ferroelectric study's own gate runs on plain netlists
    # and is printed in its own section)
    assert "unseen      TT  extracted PASS" in out and "TT  plain" not in out.split("FERROELECTRIC STUDY")[0]
    assert "FERROELECTRIC STUDY" in out and "study: NOT RUN" in out
    assert "multicorner ALL extracted PASS" in out and "ALL plain" not in out.split("UNMET LIST")[0]
    assert f"{NAND2:22s} TT  extracted" in out and "UNMET LIST" in out


def test_summary_prints_characterisation_per_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    put_lib(tmp_path, "TT", "extracted", [NAND2, INV])
    put_lib(tmp_path, "SS", "extracted", [NAND2, INV, AOI22], tag="_0123abcd")
    (tmp_path / "gates").mkdir()
    (tmp_path / "gates" / "characterisation_wall.json").write_text(json.dumps(
        {"wall_s": 42.5, "cores": 2, "jobs": 2, "cells": {"TT": [NAND2, INV], "SS": [NAND2, INV, AOI22]}}))
    lines = ci_summary.characterisation_lines(tmp_path, unmet.built(tmp_path))
    # cells of 1.0 s and 2 points each (put_lib)
    assert "  characterisation TT: 2 cells, 2 s of cell wall time (summed over cells and kinds); " \
           "2 s in one-thread ngspice sessions, 4 points" in lines
    assert "  characterisation SS: 3 cells, 3 s of cell wall time (summed over cells and kinds); " \
           "3 s in one-thread ngspice sessions, 6 points" in lines
    assert not any(l.startswith("  characterisation FF") for l in lines)
    assert "  characterisation wall time, the [ci] sample (TT 2 cells, SS 3 cells, both netlist kinds): " \
           "42.5 s (one make -j2 over every corner and kind)" in lines
    assert any(l.startswith("  ngspice seconds per simulated point (benchmark): 0.500 s (10 points, 5 s in "
                            "one-thread ngspice sessions") for l in lines)
    (tmp_path / "gates" / "characterisation_wall.json").write_text("{garbled")
    lines = ci_summary.characterisation_lines(tmp_path, unmet.built(tmp_path))
    assert "  characterisation_wall.json does not read" in lines
    (tmp_path / "gates" / "characterisation_wall.json").unlink()
    lines = ci_summary.characterisation_lines(tmp_path, unmet.built(tmp_path))
    assert "  characterisation wall time not recorded (no fresh characterisation in this build)" in lines
    gl = ci_summary.gate_lines(tmp_path, unmet.built(tmp_path))
    assert gl[0] == "  TT extracted: 2 cells built (icmil_TT_extracted.lib)"
    assert "  SS extracted: 3 cells built (icmil_SS_extracted_0123abcd.lib)" in gl


def test_run_time_line_names_the_usable_cores(monkeypatch):
    monkeypatch.setattr(ci_summary.os, "sched_getaffinity", lambda pid: {0, 1})
    _, line = ci_summary.judge_run_time(100, 3600)
    assert "2 usable cores" in line


# ---- the ferroelectric study's rows ------------------------------------------------------------
def _fe_doc(**kw):
    from icmil.fe import params
    p = params()
    doc = dict(plan=dict(thickness_nm=list(p.thickness_plan_nm), zeta=list(p.zeta_sweep)),
               hysteresis=[dict(level="cell", name="INVx1_ASAP7_75t_R:A", t_nm=2.0, zeta=1e-3,
                                tunnelling=False, state="free", gap_V=0.4e-3, ramp_s=1e-6, why="")],
               errors=[])
    doc.update(kw)
    return doc


def _vopt_doc(**kw):
    """A V_opt result of the full search that holds no row: every cell and s, the library written."""
    from icmil.fe import params, vopt
    grid = dict(points=49, within=49, misses=[], worst_ratio=1.05, deciding_point=[320.0, 0.36])
    doc = dict(s_values=list(params().fin_scale_s), errors=[],
               cells={c: dict(v_opt_V=0.67, s=1.0, stop="rose", trace=[], full_grid=dict(grid))
                      for c in vopt.CELLS},
               library=dict(vdd_V=0.67, s={c: 1.0 for c in vopt.CELLS},
                            full_grid={c: dict(grid) for c in vopt.CELLS}))
    doc.update(kw)
    return doc


def _put_fe(root, sample, doc, gate_passed=True, part2=None, vopt=None):
    p = root / "fe" / sample / "study.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(doc))
    if part2 is not False:
        (p.parent / "part2.json").write_text(json.dumps(part2 or dict(
            v_match=[dict(device="n", t_nm=2.0, converged=True, v_match_V=0.66,
                          v_match_short_ramp_V=0.66)], errors=[])))
    if vopt is not False:
        (p.parent / "vopt.json").write_text(json.dumps(vopt or _vopt_doc()))
    if gate_passed is not None:
        for gate in ("fe_reference", "fe_library_tools", "fe_library"):
            g = root / "gates" / f"{gate}_TT_plain.json"
            g.parent.mkdir(parents=True, exist_ok=True)
            g.write_text(json.dumps(dict(gate=gate, passed=gate_passed, summary="s", items=[])))


def test_fe_rows_not_run(tmp_path):
    rows = unmet.fe_rows(tmp_path)
    assert len(rows) == 1 and rows[0][0] == "study" and "not run in this build" in rows[0][2]


def test_fe_rows_full_plan_passing_gate_holds_no_row(tmp_path):
    _put_fe(tmp_path, "full", _fe_doc())
    assert unmet.fe_rows(tmp_path) == []


def test_fe_rows_each_kind(tmp_path):
    doc = _fe_doc(plan=dict(thickness_nm=[2.0, 3.0], zeta=[1e-3, 1e-2]),
                  errors=[dict(job=["cell_point", ["X"]], error="ngspice failed")])
    doc["hysteresis"].append(dict(level="cell", name="INVx1_ASAP7_75t_R:A", t_nm=3.0, zeta=1e-3,
                                  tunnelling=False, state="undecided", gap_V=None, ramp_s=None,
                                  why="no two consecutive ramps agree"))
    doc["hysteresis"].append(dict(level="device", name="n", t_nm=3.0, zeta=1e-3, tunnelling=True,
                                  state="reported", gap_V=0.1e-3, ramp_s=None, why=""))
    _put_fe(tmp_path, "ci", doc, gate_passed=False)
    rows = unmet.fe_rows(tmp_path)
    names = [n for _, n, _ in rows]
    assert any("thicknesses (nm) 0.5 1 1.7 4 5 7" in n for n in names)
    assert any("zeta (Ohm*m) 10 1 0.1" in n for n in names)
    assert any("run error" in n for n in names)
    assert [n for n in names if "hysteresis" in n] == [
        "ferroelectric study part 1: hysteresis cell INVx1_ASAP7_75t_R:A t=3 nm zeta=0.001"]
    assert any(n.startswith("fe_reference TT plain") for n in names)


def test_fe_rows_part2(tmp_path):
    _put_fe(tmp_path, "full", _fe_doc(), part2=False)
    rows = unmet.fe_rows(tmp_path)
    assert [n for _, n, _ in rows] == ["ferroelectric study part 2: V_match and the pin capacitance with the layer"]
    _put_fe(tmp_path, "full", _fe_doc(), part2=dict(
        v_match=[dict(device="p", t_nm=2.0, converged=False, v_match_V=0.6601, v_match_short_ramp_V=0.6598)],
        errors=[dict(job=["pin_cap"], error="ngspice failed")]))
    names = [n for _, n, _ in unmet.fe_rows(tmp_path)]
    assert names == ["ferroelectric study part 2: run error ['pin_cap']",
                     "ferroelectric study part 2: V_match p t=2 nm"]


def test_fe_rows_gate_missing_and_full_preferred(tmp_path):
    _put_fe(tmp_path, "ci", _fe_doc(plan=dict(thickness_nm=[2.0], zeta=[1e-3])), gate_passed=None)
    _put_fe(tmp_path, "full", _fe_doc(), gate_passed=None)
    rows = unmet.fe_rows(tmp_path)
    assert [(k, n) for k, n, _ in rows] == [("figure", "fe_reference TT plain"), ("figure", "fe_library_tools TT plain"),
                                           ("figure", "fe_library TT plain")]
    assert all("not run" in r[2] for r in rows)
    (tmp_path / "fe" / "full" / "study.json").write_text("{garbled")
    rows = unmet.fe_rows(tmp_path)
    assert rows[0][2].endswith("does not read")


def test_fe_rows_vopt(tmp_path):
    """The V_opt rows: not run; the CI sample's limits and its unwritten library; a cell without a
    V_opt; a design and a library cell that miss iso-delay on the full grid; a run error."""
    from icmil.fe import params
    label = "ferroelectric study part 2: fin scaling and V_opt"
    _put_fe(tmp_path, "full", _fe_doc(), vopt=False)
    assert [n for _, n, _ in unmet.fe_rows(tmp_path)] == [label]
    doc = _vopt_doc(s_values=[1.0, 1.5], library=None,
                    errors=[dict(job=["_edge_job"], error="ngspice failed")])
    doc["cells"] = {"NAND2xp5_ASAP7_75t_R": doc["cells"]["NAND2xp5_ASAP7_75t_R"]}
    doc["cells"]["NAND2xp5_ASAP7_75t_R"]["full_grid"]["misses"] = [[320.0, 23.04]]
    doc["cells"]["NAND2xp5_ASAP7_75t_R"]["full_grid"]["within"] = 48
    _put_fe(tmp_path, "full", _fe_doc(), vopt=doc)
    rows = unmet.fe_rows(tmp_path)
    names = [n for _, n, _ in rows]
    assert names == [f"{label}: the full sample", f"{label}: run error ['_edge_job']",
                     f"{label}: NAND2xp5_ASAP7_75t_R at V_opt 0.6700 V, s=1", f"{label}: the V_opt library"]
    not_run = " ".join(f"{s:g}" for s in params().fin_scale_s if s not in (1.0, 1.5))
    assert f"not run: s {not_run}" in rows[0][2] and "OR2x2_ASAP7_75t_R" in rows[0][2]
    assert "48/49" in rows[2][2]
    doc = _vopt_doc()
    doc["cells"]["OR2x2_ASAP7_75t_R"]["v_opt_V"] = None
    doc["library"]["full_grid"]["INVx1_ASAP7_75t_R"]["misses"] = [[5.0, 0.36]]
    _put_fe(tmp_path, "full", _fe_doc(), vopt=doc)
    names = [n for _, n, _ in unmet.fe_rows(tmp_path)]
    assert names == [f"{label}: OR2x2_ASAP7_75t_R V_opt", f"{label}: library INVx1_ASAP7_75t_R at 0.6700 V, s=1"]
