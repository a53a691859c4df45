"""The release libraries (icmil/release.py) on made-up gate results in throw-away build folders: a
cell with a failing item of a per-cell gate is left out and named with its figure while the others
stay; a failing corner-level gate, a missing or unreadable result or an item charged to no cell
leaves the corner and kind out whole; the gates over all corners leave out the corner a failing
item names, or every corner. The unmet list carries every such row, and `--fail-on-rows` fails
while it holds one."""
import json
import subprocess
import sys

import pytest

from icmil import REPO, liberty_io, release, spec, unmet

NAND2, OR2, INV, BUF = "NAND2xp5_ASAP7_75t_R", "OR2x2_ASAP7_75t_R", "INVx8_ASAP7_75t_R", "BUFx4_ASAP7_75t_SL"
CELLS = [NAND2, OR2, INV, BUF]
CORNERS = spec.corner_names()
KINDS = unmet.NETLIST_KINDS

HEADER = {"time_unit": "1ps", "voltage_unit": "1V", "capacitive_load_unit": [1.0, "ff"],
          "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
          "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
          "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
          "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
          "slew_derate_from_library": 1.0}


def put_corner(root, corner, kind, cells=CELLS):
    """A merged library holding `cells`, and per cell a characterisation result (as much of one as
    the merge reads) and a Liberty fragment."""
    c = spec.corner(corner)
    d = root / corner / kind
    d.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        res = {"cell": cell, "corner": corner, "kind": kind, "vdd": c.vdd_V,
               "header": dict(HEADER, nom_voltage=c.vdd_V, nom_temperature=c.temperature_C),
               "grid": {"index_1": [5.0, 10.0], "index_2": [1.0, 2.0]},
               "wall_s": 1.0, "points": 2, "ran_ngspice": True}
        (d / f"{cell}.json").write_text(json.dumps(res))
        (d / f"{cell}.lib").write_text(f"  cell ({cell}) {{\n    area : 1;\n  }}\n")
    body = "".join(f"  cell ({x}) {{\n    area : 1;\n  }}\n" for x in cells)
    (root / f"icmil_{corner}_{kind}.lib").write_text(f"library (icmil_{corner}_{kind}) {{\n{body}}}\n")


def passing_items(gate, cells=CELLS):
    """Passing items of the shape each gate writes, one (or one path) per cell."""
    if gate == "timed_path":
        return [{"item": f"path p_{c} input rise", "stages": [{"cell": c}], "cells": [c],
                 "in_scope": True, "value": 0.01, "passed": True, "verdict": "pass"} for c in cells]
    if gate == "kit_median":
        return [{"cell": c, "table": "cell_rise", "median_rel": 0.02, "limit": 0.1, "passed": True}
                for c in cells]
    return [{"item": f"{c} A->Y x", "cell": c, "passed": True} for c in cells]


def failing_item(gate, cell):
    """A failing item of `gate` charged to `cell`, carrying the figure the gate writes."""
    return {
        "unseen": {"item": f"{cell} A->Y cell_rise (input rise)", "cell": cell, "passed": False,
                   "worst_rel": {"value": 0.0612}, "worst_abs": {"value": 3.25}},
        "pincap": {"item": f"{cell} A rise_capacitance", "cell": cell, "passed": False,
                   "rel_error": 0.071, "error_fF": 0.0301, "allowed_fF": 0.025},
        "kit_median": {"cell": cell, "table": "cell_fall", "median_rel": 0.1234, "limit": 0.1,
                       "passed": False},
        "timed_path": {"item": "path_fanout.v path p input rise", "stages": [{"cell": cell}],
                       "cells": [cell], "in_scope": True, "value": 0.134, "passed": False,
                       "verdict": "error 13.4 % over the limit"},
        "dcalc": {"item": "u3/A->Y rise->fall max", "cell": cell, "passed": False, "value": 0.0123},
    }[gate]


FIGURE_TEXT = {"unseen": "worst rel 6.12 %", "pincap": "error 0.0301 fF (allowed 0.025 fF)",
               "kit_median": "median |rel| 12.3 %", "timed_path": "error 13.4 %", "dcalc": "error 1.23 %"}


def put_result(root, gate, tag, passed=True, items=None, **extra):
    g = root / "gates"
    g.mkdir(parents=True, exist_ok=True)
    doc = dict(gate=gate, passed=passed, summary=f"{gate} {tag} summary", items=items or [], **extra)
    (g / f"{gate}_{tag}.json").write_text(json.dumps(doc))


def put_all_passing(root, corners=CORNERS, kinds=KINDS):
    for corner in corners:
        for kind in kinds:
            put_corner(root, corner, kind)
            for gate in release.CORNER_GATES + release.CELL_GATES:
                put_result(root, gate, f"{corner}_{kind}", items=passing_items(gate))
    for kind in kinds:
        for gate in release.ALL_GATES:
            put_result(root, gate, f"ALL_{kind}",
                       items=[{"item": f"{c}", "corner": c, "passed": True} for c in corners])


def verdicts(root):
    return release.verdicts(root, unmet.built(root))


# ---------------------------------------------------------------------------- every gate passes

def test_every_gate_passing_keeps_every_cell_and_lists_nothing(tmp_path):
    put_all_passing(tmp_path)
    v = verdicts(tmp_path)
    assert sorted(v) == sorted((c, k) for c in CORNERS for k in KINDS)
    for x in v.values():
        assert x["corner"] == [] and x["cells"] == {} and sorted(x["kept"]) == sorted(CELLS)
    assert release.rows(tmp_path, unmet.built(tmp_path)) == []


# ---------------------------------------------------------------------------- one cell fails

@pytest.mark.parametrize("gate", release.CELL_GATES)
def test_one_failing_cell_is_left_out_and_named_with_its_figure(tmp_path, gate):
    put_all_passing(tmp_path)
    items = passing_items(gate, [NAND2, INV, BUF]) + [failing_item(gate, OR2)]
    put_result(tmp_path, gate, "FF_plain", passed=False, items=items)
    v = verdicts(tmp_path)
    assert v[("FF", "plain")]["corner"] == []
    assert list(v[("FF", "plain")]["cells"]) == [OR2]
    assert sorted(v[("FF", "plain")]["kept"]) == sorted([NAND2, INV, BUF])
    for ck, x in v.items():                 # every other corner and kind keeps every cell
        if ck != ("FF", "plain"):
            assert sorted(x["kept"]) == sorted(CELLS) and not x["cells"] and not x["corner"]
    rows = release.rows(tmp_path, unmet.built(tmp_path))
    assert len(rows) == 1
    kind, name, why = rows[0]
    assert (kind, name) == ("cell", f"{OR2} FF plain")
    assert why.startswith(f"left out of the release library: {gate}: ") and FIGURE_TEXT[gate] in why


@pytest.mark.parametrize("gate", release.CELL_GATES)
def test_failing_cell_is_left_out_of_the_written_release_library(tmp_path, gate):
    put_all_passing(tmp_path)
    put_result(tmp_path, gate, "SS_extracted", passed=False,
               items=passing_items(gate, [NAND2, OR2, BUF]) + [failing_item(gate, INV)])
    for (corner, kind), x in verdicts(tmp_path).items():
        release.write(tmp_path, corner, kind, x["kept"])
    text = release.release_path(tmp_path, "SS", "extracted").read_text()
    assert sorted(liberty_io.cell_names(text)) == sorted([NAND2, OR2, BUF])
    assert text.startswith("library (icmil_SS_extracted) {") and "nom_voltage : 0.63;" in text
    full = release.release_path(tmp_path, "TT", "extracted").read_text()
    assert sorted(liberty_io.cell_names(full)) == sorted(CELLS)


def test_failing_path_charges_every_cell_on_its_stages(tmp_path):
    put_all_passing(tmp_path)
    bad = failing_item("timed_path", BUF)
    bad["stages"] = [{"cell": BUF}, {"cell": NAND2}, {"cell": INV}]
    bad["cells"] = [BUF, NAND2, INV]
    put_result(tmp_path, "timed_path", "TT_extracted", passed=False,
               items=passing_items("timed_path", [OR2]) + [bad])
    v = verdicts(tmp_path)[("TT", "extracted")]
    assert sorted(v["cells"]) == sorted([BUF, NAND2, INV]) and v["kept"] == [OR2]


def test_item_without_cell_key_is_charged_by_the_cell_its_name_starts_with(tmp_path):
    put_all_passing(tmp_path)
    put_result(tmp_path, "unseen", "TT_plain", passed=False,
               items=passing_items("unseen", [NAND2, INV, BUF])
               + [{"item": f"{OR2} A->Y", "passed": False, "error": "table missing"}])
    v = verdicts(tmp_path)[("TT", "plain")]
    assert list(v["cells"]) == [OR2] and "table missing" in v["cells"][OR2][0]


def test_two_cells_failing_in_two_gates_both_left_out(tmp_path):
    put_all_passing(tmp_path)
    put_result(tmp_path, "pincap", "TT_plain", passed=False,
               items=passing_items("pincap", [OR2, INV, BUF]) + [failing_item("pincap", NAND2)])
    put_result(tmp_path, "kit_median", "TT_plain", passed=False,
               items=passing_items("kit_median", [NAND2, OR2, INV]) + [failing_item("kit_median", BUF)])
    v = verdicts(tmp_path)[("TT", "plain")]
    assert sorted(v["cells"]) == sorted([NAND2, BUF]) and sorted(v["kept"]) == sorted([OR2, INV])


# ---------------------------------------------------------------------------- a corner left out whole

@pytest.mark.parametrize("gate", release.CORNER_GATES)
def test_failing_corner_level_gate_leaves_the_corner_out_whole(tmp_path, gate):
    put_all_passing(tmp_path)
    put_result(tmp_path, gate, "SS_plain", passed=False, items=[{"item": "x", "passed": False}])
    v = verdicts(tmp_path)
    assert v[("SS", "plain")]["kept"] == [] and f"{gate} SS plain failed" in v[("SS", "plain")]["corner"][0]
    assert all(sorted(x["kept"]) == sorted(CELLS) for ck, x in v.items() if ck != ("SS", "plain"))
    for (corner, kind), x in v.items():
        release.write(tmp_path, corner, kind, x["kept"])
    assert not release.release_path(tmp_path, "SS", "plain").exists()
    assert release.release_path(tmp_path, "SS", "extracted").is_file()
    rows = release.rows(tmp_path, unmet.built(tmp_path))
    assert [(k, n) for k, n, _ in rows] == [("corner", "SS plain")]
    assert "left out of the release library whole" in rows[0][2]


@pytest.mark.parametrize("gate", release.CELL_GATES + release.CORNER_GATES)
def test_missing_or_garbled_result_leaves_the_corner_out(tmp_path, gate):
    put_all_passing(tmp_path)
    p = tmp_path / "gates" / f"{gate}_FF_extracted.json"
    p.unlink()
    assert "not run" in verdicts(tmp_path)[("FF", "extracted")]["corner"][0]
    p.write_text("{garbled")
    assert "does not parse" in verdicts(tmp_path)[("FF", "extracted")]["corner"][0]
    p.write_text(json.dumps({"passed": "yes", "items": []}))
    assert "does not read" in verdicts(tmp_path)[("FF", "extracted")]["corner"][0]
    assert verdicts(tmp_path)[("FF", "extracted")]["kept"] == []


def test_failed_gate_with_no_failing_item_or_an_uncharged_item_leaves_the_corner_out(tmp_path):
    put_all_passing(tmp_path)
    put_result(tmp_path, "unseen", "TT_extracted", passed=False, items=[])     # cannot run
    v = verdicts(tmp_path)[("TT", "extracted")]
    assert v["kept"] == [] and "no failing item" in v["corner"][0]
    put_result(tmp_path, "unseen", "TT_extracted", passed=False,
               items=passing_items("unseen") + [{"item": "run", "passed": False, "error": "crash"}])
    v = verdicts(tmp_path)[("TT", "extracted")]
    assert v["kept"] == [] and "charged to no built cell" in v["corner"][0] and "crash" in v["corner"][0]


# ---------------------------------------------------------------------------- gates over all corners

@pytest.mark.parametrize("gate", release.ALL_GATES)
def test_all_corner_gate_item_naming_one_corner_leaves_that_corner_out(tmp_path, gate):
    put_all_passing(tmp_path)
    put_result(tmp_path, gate, "ALL_plain", passed=False,
               items=[{"item": c, "corner": c, "passed": c != "FF", "value": 3 if c == "FF" else 0}
                      for c in CORNERS])
    v = verdicts(tmp_path)
    out = {ck for ck, x in v.items() if x["corner"]}
    assert out == {("FF", "plain")}
    assert f"{gate} ALL plain" in v[("FF", "plain")]["corner"][0]


@pytest.mark.parametrize("gate", release.ALL_GATES)
def test_all_corner_gate_missing_or_failing_without_a_corner_leaves_every_corner_out(tmp_path, gate):
    put_all_passing(tmp_path)
    put_result(tmp_path, gate, "ALL_extracted", passed=False, items=[{"item": "run", "passed": False}])
    v = verdicts(tmp_path)
    assert {ck for ck, x in v.items() if x["corner"]} == {(c, "extracted") for c in CORNERS}
    (tmp_path / "gates" / f"{gate}_ALL_extracted.json").unlink()
    v = verdicts(tmp_path)
    assert {ck for ck, x in v.items() if x["corner"]} == {(c, "extracted") for c in CORNERS}
    assert all("not run" in v[(c, "extracted")]["corner"][0] for c in CORNERS)


# ---------------------------------------------------------------------------- CLI and the unmet list

def _cli(root, module, *args):
    return subprocess.run([sys.executable, "-m", module, "--build", str(root), *args], cwd=REPO,
                          capture_output=True, text=True)


def test_release_cli_writes_and_fails_while_a_cell_is_left_out(tmp_path):
    put_all_passing(tmp_path)
    r = _cli(tmp_path, "icmil.release")
    assert r.returncode == 0, r.stdout + r.stderr
    assert all(release.release_path(tmp_path, c, k).is_file() for c in CORNERS for k in KINDS)
    put_result(tmp_path, "dcalc", "TT_plain", passed=False,
               items=passing_items("dcalc", [NAND2, OR2, BUF]) + [failing_item("dcalc", INV)])
    r = _cli(tmp_path, "icmil.release")
    assert r.returncode == 1 and "release TT plain:" in r.stdout and f"left out: {INV}" in r.stdout
    text = release.release_path(tmp_path, "TT", "plain").read_text()
    assert INV not in liberty_io.cell_names(text)


def test_release_cli_with_nothing_built_fails(tmp_path):
    r = _cli(tmp_path, "icmil.release")
    assert r.returncode == 1 and "nothing to release" in r.stderr


def test_unmet_list_names_the_left_out_cell_and_fail_on_rows(tmp_path):
    put_all_passing(tmp_path)
    put_result(tmp_path, "kit_median", "SS_extracted", passed=False,
               items=passing_items("kit_median", [NAND2, INV, BUF]) + [failing_item("kit_median", OR2)])
    rows = [(k, n, w) for k, n, w in unmet.rows(tmp_path) if k in ("cell", "corner") and "release" in w]
    assert rows == [("cell", f"{OR2} SS extracted",
                     f"left out of the release library: kit_median: {OR2} cell_fall: median |rel| 12.3 %, "
                     "limit 10 %")]
    r = _cli(tmp_path, "icmil.unmet", "--fail-on-rows")
    assert r.returncode == 1 and f"[cell] {OR2} SS extracted: left out of the release library" in r.stdout
    assert "not released" in r.stderr
    assert _cli(tmp_path, "icmil.unmet").returncode == 0       # without the flag: a report only


def test_item_figure_names_the_item_and_its_figure():
    assert release.item_figure("kit_median", failing_item("kit_median", OR2)) == \
        f"kit_median: {OR2} cell_fall: median |rel| 12.3 %, limit 10 %"
    assert release.item_figure("unseen", failing_item("unseen", OR2)) == \
        f"unseen: {OR2} A->Y cell_rise (input rise): worst rel 6.12 %; worst abs 3.25 ps"
    assert release.item_figure("sta_read", {"item": "x", "passed": False}) == "sta_read: x: failed"


# ---------------------------------------------------------------------------- when arcs, two-output cells

AOI22, XOR2, FA = "AOI22xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_R", "FAx1_ASAP7_75t_R"
SAMPLE = [NAND2, AOI22, XOR2, FA]
WHENS = ["A2 & B1 & !B2", "A2 & !B1 & B2", "A2 & !B1 & !B2"]


def sample_passing(root, corner="FF", kind="plain"):
    """Every gate of one corner and kind passing on the four cells of the FF/SS sample, with an
    unseen item per `when` arc and default arc of AOI22's A1 and of FAx1's A to both outputs."""
    put_corner(root, corner, kind, SAMPLE)
    for gate in release.CORNER_GATES + release.CELL_GATES:
        put_result(root, gate, f"{corner}_{kind}", items=passing_items(gate, SAMPLE))
    for k in KINDS:
        for gate in release.ALL_GATES:
            put_result(root, gate, f"ALL_{k}", items=[{"item": corner, "corner": corner, "passed": True}])
    items = [{"item": f"{AOI22} A1->Y when {w} cell_rise", "cell": AOI22, "arc": f"A1->Y when {w}",
              "when": w, "table": "cell_rise", "passed": True} for w in WHENS]
    items += [{"item": f"{AOI22} A1->Y (default) cell_rise", "cell": AOI22, "arc": "A1->Y (default)",
               "table": "cell_rise", "passed": True}]
    items += [{"item": f"{FA} A->{o} (default) cell_fall", "cell": FA, "arc": f"A->{o} (default)",
               "table": "cell_fall", "passed": True} for o in ("CON", "SN")]
    return items


@pytest.mark.parametrize("bad", [0, 1, 2])
def test_one_failing_when_arc_leaves_its_cell_out_named_with_the_arc(tmp_path, bad):
    """One `when` arc of AOI22 fails among passing ones: AOI22 alone is left out, named with that
    arc's `when` and its figure; the other three cells stay in the written release library."""
    items = sample_passing(tmp_path)
    items[bad] = dict(items[bad], passed=False, worst_rel={"value": 0.0612}, worst_abs={"value": 3.25})
    put_result(tmp_path, "unseen", "FF_plain", passed=False, items=items + passing_items("unseen", SAMPLE))
    v = verdicts(tmp_path)[("FF", "plain")]
    assert v["corner"] == [] and list(v["cells"]) == [AOI22]
    assert v["cells"][AOI22] == [f"unseen: {AOI22} A1->Y when {WHENS[bad]} cell_rise: worst rel 6.12 %; "
                                 f"worst abs 3.25 ps"]
    assert v["kept"] == [NAND2, XOR2, FA]
    release.write(tmp_path, "FF", "plain", v["kept"])
    assert liberty_io.cell_names(release.release_path(tmp_path, "FF", "plain").read_text()) == [NAND2, XOR2, FA]
    rows = release.rows(tmp_path, unmet.built(tmp_path))
    assert rows == [("cell", f"{AOI22} FF plain", "left out of the release library: " + v["cells"][AOI22][0])]


def test_failing_arc_to_one_output_of_a_two_output_cell_leaves_the_cell_out(tmp_path):
    items = sample_passing(tmp_path)
    items[-1] = dict(items[-1], passed=False, error_ps=4.5, allowed_ps=2.0)     # FAx1 A->SN default
    put_result(tmp_path, "unseen", "FF_plain", passed=False, items=items)
    v = verdicts(tmp_path)[("FF", "plain")]
    assert list(v["cells"]) == [FA] and v["kept"] == [NAND2, AOI22, XOR2]
    assert v["cells"][FA] == [f"unseen: {FA} A->SN (default) cell_fall: error 4.5 ps (allowed 2 ps)"]


def test_item_without_a_name_is_named_by_its_cell_arc_when_and_table(tmp_path):
    sample_passing(tmp_path)
    bad = {"cell": FA, "arc": "B->CON", "when": "A & !CI", "table": "cell_rise", "passed": False,
           "error": "reference run failed"}
    put_result(tmp_path, "kit_median", "FF_plain", passed=False, items=passing_items("kit_median", SAMPLE) + [bad])
    v = verdicts(tmp_path)[("FF", "plain")]
    assert v["cells"] == {FA: [f"kit_median: {FA} B->CON when A & !CI cell_rise: reference run failed"]}


def test_dcalc_item_on_a_two_output_instance_and_a_path_through_xor2_and_fax1(tmp_path):
    sample_passing(tmp_path)
    put_result(tmp_path, "dcalc", "FF_plain", passed=False, items=passing_items("dcalc", SAMPLE) + [
        {"item": "u9/A->CON rise->fall max", "cell": FA, "passed": False, "value": 0.0123}])
    path = failing_item("timed_path", XOR2)
    path["stages"] = [{"cell": XOR2}, {"cell": FA}]
    path["cells"] = [XOR2, FA]
    put_result(tmp_path, "timed_path", "FF_plain", passed=False, items=passing_items("timed_path", SAMPLE) + [path])
    v = verdicts(tmp_path)[("FF", "plain")]
    assert sorted(v["cells"]) == sorted([XOR2, FA]) and v["kept"] == [NAND2, AOI22]
    assert "dcalc: u9/A->CON rise->fall max: error 1.23 %" in v["cells"][FA]
    assert [f.split(":")[0] for f in v["cells"][FA]] == ["timed_path", "dcalc"]
