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


def test_timed_path(fresh_libs):
    """Gate 7e on the product library (extracted netlists)."""
    r = gate("timed_path", "--liberty", fresh_libs["extracted"], "--netlist", "extracted", "--corner", "TT")
    assert r.returncode == 0


def test_timed_path_plain_is_run_and_reported(fresh_libs):
    """The same paths with the plain-netlist library: run every time and reported; a miss stays in
    as a listed miss on the unmet list (icmil/unmet.py), not a CI failure. It must run, though."""
    import json
    from icmil import build_dir
    r = gate("timed_path", "--liberty", fresh_libs["plain"], "--netlist", "plain", "--corner", "TT")
    doc = json.loads((build_dir() / "gates" / "timed_path_TT_plain.json").read_text())
    assert isinstance(doc["figure"], (int, float)), f"timed path (plain) did not run: {doc['summary']}"
    assert doc["items"] and all(isinstance(i["spice_ps"], (int, float)) for i in doc["items"])
    assert (r.returncode == 0) == doc["passed"]



def test_reports_charge_split_dcalc_and_histograms(fresh_libs):
    """Runs after every gate above (same file, later): the charge-split CSV, the calculator's
    per-arc report and the error histograms are written from this run's results."""
    r = subprocess.run([sys.executable, "-m", "icmil.reports", "--corner", "TT"], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    from icmil import build_dir
    out = build_dir() / "reports"
    for kind in KINDS:
        rows = (out / f"charge_split_TT_{kind}.csv").read_text().splitlines()
        assert rows[0].startswith("corner,netlist,cell,pin,edge,held_output_fF,switching_fF,miller_fF")
        assert len(rows) == 1 + 2 * 6          # 6 input pins of the four cells, two edges each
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
