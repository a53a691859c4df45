"""Sign-off gates on a fresh characterisation of the built cells (fixture fresh_libs), both
netlist kinds, each failing CI when missed (Icmil specification, [accuracy])."""
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
KINDS = ("extracted", "plain")


def gate(name, *args):
    r = subprocess.run([sys.executable, "-m", f"icmil.gates.{name}", *map(str, args)],
                       cwd=REPO, capture_output=True, text=True)
    print(r.stdout[-4000:], r.stderr[-4000:])
    return r


# Gates that take only the library, netlist kind and corner.
LIB_GATES = ("sta_read", "yosys_map", "kit_median", "unseen", "pincap")


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("name", LIB_GATES)
def test_gate(fresh_libs, name, kind):
    r = gate(name, "--liberty", fresh_libs[kind], "--netlist", kind, "--corner", "TT")
    assert r.returncode == 0


@pytest.mark.parametrize("kind", KINDS)
def test_report_dcalc_agreement(fresh_libs, kind):
    r = gate("dcalc", "--liberty", fresh_libs[kind], "--verilog", CASES / "dcalc_small.v",
             "--top", "dcalc_small", "--tag", f"TT_{kind}")
    assert r.returncode == 0


@pytest.mark.parametrize("kind", KINDS)
def test_timed_path(fresh_libs, kind):
    """The timed-path gate on both libraries, failing CI on a miss (Icmil specification,
    [accuracy] timed_path_rel and timed_path_scope): both paths of tests/cases/path_fanout.v in
    scope on both input edges (as OpenSTA computes each stage's slew and load) and within the
    limit, every default cell driving and receiving on them; path a of
    tests/cases/path_three_cells.v timed, reported per stage and listed with its error."""
    import json
    from icmil import build_dir
    from icmil.unmet import DEFAULT_CELLS
    r = gate("timed_path", "--liberty", fresh_libs[kind], "--netlist", kind, "--corner", "TT")
    doc = json.loads((build_dir() / "gates" / f"timed_path_TT_{kind}.json").read_text())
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
        f"timed_path TT {kind} path_three_cells.v path a input {e}" for e in ("rise", "fall")]
    heads = [l for l in (build_dir() / "reports" / f"timed_path_TT_{kind}.txt").read_text().splitlines()
             if l.startswith(("path_fanout.v path ", "path_three_cells.v path "))]
    assert [h.split(":")[0] for h in heads] == [i["item"] for i in items]


def test_reports_charge_split_dcalc_and_histograms(fresh_libs):
    """Runs after every gate above (same file, later): the charge-split CSV, the Miller-vs-slew
    report, the calculator's per-arc report and the error histograms are written from this run's
    results."""
    r = subprocess.run([sys.executable, "-m", "icmil.reports", "--corner", "TT"], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    import csv
    from icmil import build_dir
    out = build_dir() / "reports"
    for kind in KINDS:
        with open(out / f"charge_split_TT_{kind}.csv") as f:
            rows = list(csv.DictReader(f))
        assert list(rows[0])[:12] == ["corner", "netlist", "cell", "pin", "input_edge", "side_state", "run",
                                      "output_in_run", "value_fF", "held_output_part_fF", "miller_part_fF",
                                      "held_output_part_from"]
        # one row per pin, input edge and run: NAND2xp5 and OR2x2 2 pins x 2 side states, INVx8 and
        # BUFx4 1 pin x (1 side state + 1 source run); two edges each
        assert len(rows) == 2 * (2 * 2 * 2 + 2 * 1 * 2) == 24
        runs = {(r["cell"], r["pin"], r["input_edge"], r["side_state"], r["run"]) for r in rows}
        assert len(runs) == 24
        assert {r["run"] for r in rows if r["cell"].startswith(("INVx8", "BUFx4"))} == {"switching", "source"}
        assert {r["run"] for r in rows if r["cell"].startswith(("NAND2", "OR2"))} == {"switching", "holding"}
        assert all(r["miller_part_fF"] != "" for r in rows if r["run"] == "switching")
        with open(out / f"miller_vs_slew_TT_{kind}.csv") as f:
            mrows = list(csv.DictReader(f))
        # per pin, input edge and switching state (one per pin here), at 5, 40 and 320 ps
        assert len(mrows) == 6 * 2 * 3
        assert {float(r["input_slew_ps"]) for r in mrows} == {5.0, 40.0, 320.0}
        assert "Miller part" in (out / f"miller_vs_slew_TT_{kind}.txt").read_text()
        assert (out / f"dcalc_TT_{kind}.csv").is_file()
    text = (out / "error_histograms_TT.txt").read_text()
    assert "arc vs kit" in text and "arc vs SPICE" in text and "pin vs SPICE" in text
    assert (out / "error_histograms_TT.png").stat().st_size > 1000


@pytest.mark.parametrize("kind", KINDS)
def test_function_agrees_with_reference_truth_table(fresh_libs, kind, tmp_path):
    """Each written `function` against the independent reference's own DC truth table."""
    from icmil import boolfn, liberty_io
    from icmil.reference.cell import CellRef
    lib = liberty_io.read_file(fresh_libs[kind])
    assert lib["cells"]
    for name, cell in lib["cells"].items():
        ref = CellRef(name, kind, "TT", tmp_path)
        (out,) = ref.outputs
        func = cell["pins"][out]["function"]
        for combo, row in ref.truth().items():
            assert boolfn.evaluate(func, dict(zip(ref.inputs, combo))) == row[out], (name, combo)
