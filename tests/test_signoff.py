"""Sign-off gates on a fresh characterisation of the built cells (fixture fresh_libs) at every
corner of the specification and on both netlist kinds, each failing CI when missed (Icmil
specification, [accuracy]); then the gates over all corners at once (OpenSTA reading the three
libraries in one session, the multi-corner STA), the reports of each corner, and the release
libraries and the unmet list of this build."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from icmil import build_dir, spec

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
KINDS = ("extracted", "plain")
CORNERS = spec.corner_names()


def gate(name, *args):
    r = subprocess.run([sys.executable, "-m", f"icmil.gates.{name}", *map(str, args)],
                       cwd=REPO, capture_output=True, text=True)
    print(r.stdout[-4000:], r.stderr[-4000:])
    return r


def result(name, tag):
    return json.loads((build_dir() / "gates" / f"{name}_{tag}.json").read_text())


# Gates that take only the library, netlist kind and corner.
LIB_GATES = ("sta_read", "yosys_map", "kit_median", "unseen", "pincap")


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LIB_GATES)
def test_gate(fresh_libs, name, corner, kind):
    extra = []
    if name == "pincap":
        # the charge-split CSV of this build is a reported figure: pincap judges every row of it
        csv = build_dir() / "reports" / f"charge_split_{corner}_{kind}.csv"
        w = subprocess.run([sys.executable, "-m", "icmil.reports", "--corner", corner, "--netlist", kind,
                            "--charge-split-only"], cwd=REPO, capture_output=True, text=True)
        assert w.returncode == 0 and csv.is_file(), w.stderr
        extra = ["--charge-split", csv]
    r = gate(name, "--liberty", fresh_libs[corner, kind], "--netlist", kind, "--corner", corner, *extra)
    doc = result(name, f"{corner}_{kind}")
    assert r.returncode == 0 and doc["passed"] is True, doc["summary"]
    if name == "pincap":
        assert any(i.get("check") == "charge_split" for i in doc["items"]), "charge split not judged"


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("corner", CORNERS)
def test_report_dcalc_agreement(fresh_libs, corner, kind):
    r = gate("dcalc", "--liberty", fresh_libs[corner, kind], "--verilog", CASES / "dcalc_small.v",
             "--top", "dcalc_small", "--tag", f"{corner}_{kind}")
    assert r.returncode == 0, result("dcalc", f"{corner}_{kind}")["summary"]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("corner", CORNERS)
def test_timed_path(fresh_libs, corner, kind):
    """The timed-path gate on every corner's libraries, failing CI on a miss (Icmil specification,
    [accuracy] timed_path_rel and timed_path_scope): both paths of tests/cases/path_fanout.v in
    scope on both input edges (as OpenSTA computes each stage's slew and load) and within the
    limit, every default cell driving and receiving on them; path a of
    tests/cases/path_three_cells.v timed, reported per stage and listed with its error (its first
    inverter drives less than the smallest load of its grid at every corner)."""
    from icmil.unmet import DEFAULT_CELLS
    r = gate("timed_path", "--liberty", fresh_libs[corner, kind], "--netlist", kind, "--corner", corner)
    doc = result("timed_path", f"{corner}_{kind}")
    assert r.returncode == 0 and doc["passed"] is True, doc["summary"]
    items = doc["items"]
    fan = [i for i in items if Path(i["design"]).name == "path_fanout.v"]
    assert [(i["path"], i["input_edge"]) for i in fan] == [
        ("nand_a", "rise"), ("nand_a", "fall"), ("or_b", "rise"), ("or_b", "fall")]
    for i in fan:
        assert i["in_scope"] is True and all(s["in_grid"] is True for s in i["stages"]), i["outside"]
        assert abs(i["value"]) <= doc["limit"] and i["verdict"] == "pass"
    drivers = {s["cell"] for i in fan for s in i["stages"][:-1]}
    receivers = {s["cell"] for i in fan for s in i["stages"][1:]}
    assert set(DEFAULT_CELLS) <= drivers and set(DEFAULT_CELLS) <= receivers
    assert doc["figure"] == max(abs(i["value"]) for i in items if i["in_scope"] is True)
    a = [i for i in items if i["path"] == "a"]
    assert [i["in_scope"] for i in a] == [False, False] and all(isinstance(i["value"], float) for i in a)
    assert [x["name"] for x in doc["listed"]] == [
        f"timed_path {corner} {kind} path_three_cells.v path a input {e}" for e in ("rise", "fall")]
    heads = [l for l in (build_dir() / "reports" / f"timed_path_{corner}_{kind}.txt").read_text().splitlines()
             if l.startswith(("path_fanout.v path ", "path_three_cells.v path "))]
    assert [h.split(":")[0] for h in heads] == [i["item"] for i in items]


@pytest.mark.parametrize("kind", KINDS)
def test_sta_reads_every_corner_in_one_session(fresh_libs, kind):
    """OpenSTA reads the three corners' libraries in one session (define_corners, read_liberty
    -corner) with no warning, each library declaring its corner's supply and temperature."""
    r = gate("sta_read", "--corner", "ALL", "--corners", *CORNERS, "--netlist", kind,
             "--liberty", *(fresh_libs[c, kind] for c in CORNERS))
    doc = result("sta_read", f"ALL_{kind}")
    assert r.returncode == 0 and doc["passed"] is True, doc["summary"]
    libs = [i for i in doc["items"] if i["kind"] == "liberty"]
    assert [i["corner"] for i in libs] == list(CORNERS) and all(i["cells"] > 0 for i in libs)
    assert [i["corner"] for i in doc["items"] if i["kind"] == "header"] == list(CORNERS)


@pytest.mark.parametrize("kind", KINDS)
def test_multicorner_sta(fresh_libs, kind):
    """The multi-corner STA (icmil.gates.multicorner): one OpenSTA session over the three
    corners; it compares each corner's arrivals with the timed-path results above."""
    r = gate("multicorner", "--netlist", kind, "--corners", *CORNERS)
    p = build_dir() / "gates" / f"multicorner_ALL_{kind}.json"
    assert p.is_file(), f"multicorner gate wrote no result: {r.stdout[-2000:]} {r.stderr[-2000:]}"
    doc = json.loads(p.read_text())
    assert r.returncode == 0 and doc["passed"] is True, doc["summary"]


@pytest.mark.parametrize("corner", CORNERS)
def test_reports_charge_split_dcalc_and_histograms(fresh_libs, corner):
    """Runs after every gate above (same file, later): the charge-split CSV, the Miller-vs-slew
    report, the calculator's per-arc report and the error histograms of each corner are written
    from this run's results."""
    r = subprocess.run([sys.executable, "-m", "icmil.reports", "--corner", corner], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    import csv
    out = build_dir() / "reports"
    for kind in KINDS:
        with open(out / f"charge_split_{corner}_{kind}.csv") as f:
            rows = list(csv.DictReader(f))
        assert list(rows[0])[:12] == ["corner", "netlist", "cell", "pin", "input_edge", "side_state", "run",
                                      "output_in_run", "value_fF", "held_output_part_fF", "miller_part_fF",
                                      "held_output_part_from"]
        assert {r["corner"] for r in rows} == {corner} and {r["netlist"] for r in rows} == {kind}
        # one row per pin, input edge and run: NAND2xp5 and OR2x2 2 pins x 2 side states, INVx8 and
        # BUFx4 1 pin x (1 side state + 1 source run); two edges each
        assert len(rows) == 2 * (2 * 2 * 2 + 2 * 1 * 2) == 24
        runs = {(r["cell"], r["pin"], r["input_edge"], r["side_state"], r["run"]) for r in rows}
        assert len(runs) == 24
        assert {r["run"] for r in rows if r["cell"].startswith(("INVx8", "BUFx4"))} == {"switching", "source"}
        assert {r["run"] for r in rows if r["cell"].startswith(("NAND2", "OR2"))} == {"switching", "holding"}
        assert all(r["miller_part_fF"] != "" for r in rows if r["run"] == "switching")
        with open(out / f"miller_vs_slew_{corner}_{kind}.csv") as f:
            mrows = list(csv.DictReader(f))
        # per pin, input edge and switching state (one per pin here), at 5, 40 and 320 ps
        assert len(mrows) == 6 * 2 * 3
        assert {float(r["input_slew_ps"]) for r in mrows} == {5.0, 40.0, 320.0}
        assert "Miller part" in (out / f"miller_vs_slew_{corner}_{kind}.txt").read_text()
        assert (out / f"dcalc_{corner}_{kind}.csv").is_file()
    text = (out / f"error_histograms_{corner}.txt").read_text()
    assert f"{corner} corner" in text
    assert "arc vs kit" in text and "arc vs SPICE" in text and "pin vs SPICE" in text
    assert (out / f"error_histograms_{corner}.png").stat().st_size > 1000


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("corner", CORNERS)
def test_function_agrees_with_reference_truth_table(fresh_libs, corner, kind, tmp_path):
    """Each written `function` against the independent reference's own DC truth table at the
    corner's supply and temperature."""
    from icmil import boolfn, liberty_io
    from icmil.reference.cell import CellRef
    lib = liberty_io.read_file(fresh_libs[corner, kind])
    assert lib["cells"]
    for name, cell in lib["cells"].items():
        ref = CellRef(name, kind, corner, tmp_path)
        (out,) = ref.outputs
        func = cell["pins"][out]["function"]
        for combo, row in ref.truth().items():
            assert boolfn.evaluate(func, dict(zip(ref.inputs, combo))) == row[out], (name, combo)


def test_release_keeps_every_built_cell_when_every_gate_passed(fresh_libs):
    """After every gate above: the release libraries of this build (icmil.release) hold every
    built cell at every corner and kind, and nothing is left out."""
    from icmil import liberty_io, release
    from icmil.unmet import DEFAULT_CELLS, built
    r = subprocess.run([sys.executable, "-m", "icmil.release"], cwd=REPO, capture_output=True, text=True)
    print(r.stdout, r.stderr)
    b = built(build_dir())
    v = release.verdicts(build_dir(), b)
    left = {ck: (x["corner"], x["cells"]) for ck, x in v.items() if x["corner"] or x["cells"]}
    assert r.returncode == 0 and not left, left
    for corner in CORNERS:
        for kind in KINDS:
            text = release.release_path(build_dir(), corner, kind).read_text()
            assert sorted(liberty_io.cell_names(text)) == sorted(DEFAULT_CELLS)
