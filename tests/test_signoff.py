"""Sign-off gates on a fresh characterisation of the specification's CI sample (fixture
fresh_libs: every cell of [cells] first_list at TT, the [ci] fresh_sample_FF_SS cells (and INVx8, BUFx4) at FF and
SS, both netlist kinds), each failing CI when missed (Icmil specification, [accuracy]); then the
gates over all corners at once (OpenSTA reading the three corners' libraries in one session, the
multi-corner STA), the reports of each corner, and the release libraries of this build. Every gate
is called through its own CLI on the library of its corner and kind; the cells judged are the
cells that library holds."""
import csv
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from icmil import build_dir, liberty_io, spec

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
KINDS = ("extracted", "plain")
CORNERS = spec.corner_names()


# ICMIL_GATE_WORKERS=n: the reference gates that run ngspice processes at once (unseen, pincap,
# timed_path) run at most n (their --workers); unset, each gate's own default.
WORKER_GATES = ("unseen", "pincap", "timed_path")


def gate(name, *args):
    workers = os.environ.get("ICMIL_GATE_WORKERS")
    extra = ["--workers", workers] if workers and name in WORKER_GATES else []
    r = subprocess.run([sys.executable, "-m", f"icmil.gates.{name}", *map(str, args), *extra],
                       cwd=REPO, capture_output=True, text=True)
    print(r.stdout[-4000:], r.stderr[-4000:])
    return r


def result(name, tag):
    p = build_dir() / "gates" / f"{name}_{tag}.json"
    assert p.is_file(), f"{name} wrote no result {p.name}"
    return json.loads(p.read_text())


def cells_of(lib):
    """The cells a merged library holds, in its order."""
    return liberty_io.cell_names(Path(lib).read_text())


def reports(corner, kind, lib, *extra):
    return subprocess.run([sys.executable, "-m", "icmil.reports", "--corner", corner,
                           *(["--netlist", kind] if kind else []), "--cells", *cells_of(lib), *extra],
                          cwd=REPO, capture_output=True, text=True)


# Gates that take only the library, netlist kind and corner.
LIB_GATES = ("sta_read", "yosys_map", "kit_median", "unseen", "pincap")


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LIB_GATES)
def test_gate(fresh_libs, name, corner, kind):
    lib = fresh_libs[corner, kind]
    extra = []
    if name == "pincap":
        # the charge-split CSV of this build is a reported figure: pincap judges every row of it
        csv_path = build_dir() / "reports" / f"charge_split_{corner}_{kind}.csv"
        w = reports(corner, kind, lib, "--charge-split-only")
        assert w.returncode == 0 and csv_path.is_file(), w.stderr
        extra = ["--charge-split", csv_path]
    r = gate(name, "--liberty", lib, "--netlist", kind, "--corner", corner, *extra)
    doc = result(name, f"{corner}_{kind}")
    assert r.returncode == 0 and doc["passed"] is True, doc["summary"]
    if name == "pincap":
        assert any(i.get("check") == "charge_split" for i in doc["items"]), "charge split not judged"
    if name in ("unseen", "pincap", "kit_median"):
        judged = {i.get("cell") for i in doc["items"] if isinstance(i, dict)}
        assert set(cells_of(lib)) <= judged, f"{name}: cells not judged: {set(cells_of(lib)) - judged}"


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("corner", CORNERS)
def test_report_dcalc_agreement(fresh_libs, corner, kind):
    """The calculator against OpenSTA report_dcalc on the netlist the gate chooses for the
    library, which must instantiate every cell of it."""
    lib = fresh_libs[corner, kind]
    r = gate("dcalc", "--liberty", lib, "--tag", f"{corner}_{kind}")
    doc = result("dcalc", f"{corner}_{kind}")
    assert r.returncode == 0 and doc["passed"] is True, doc["summary"]
    assert set(cells_of(lib)) <= {i.get("cell") for i in doc["items"]}


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("corner", CORNERS)
def test_timed_path(timed_path_runs, corner, kind):
    """The timed-path gate on every corner's library (run once per session by the conftest
    fixture timed_path_runs, as `make gates` runs it), failing CI on a miss (Icmil specification,
    [accuracy] timed_path_rel and timed_path_scope): every in-scope path within the limit, the
    figure the worst of them; every path outside its grid timed, reported and listed by name; the
    per-stage report names every item; every cell on a timed path is a cell of the library."""
    code, doc, _text, lib, log = timed_path_runs[corner, kind]
    print(log)
    assert code == 0 and doc["passed"] is True, doc["summary"]
    items = [i for i in doc["items"] if "in_scope" in i]
    scoped = [i for i in items if i["in_scope"] is True]
    assert scoped, "no path in scope"
    for i in scoped:
        assert all(s["in_grid"] is True for s in i["stages"]) and abs(i["value"]) <= doc["limit"]
        assert i["verdict"] == "pass"
    assert doc["figure"] == max(abs(i["value"]) for i in scoped)
    outside = [i for i in items if i["in_scope"] is False]
    assert all(isinstance(i["value"], float) for i in outside)
    listed = [x["name"] for x in doc.get("listed", [])]
    for i in outside:
        assert any(i["item"] in n for n in listed), f"{i['item']} outside its grid and not listed"
    assert {s["cell"] for i in items for s in i["stages"]} <= set(cells_of(lib))
    heads = [l.split(":")[0] for l in
             (build_dir() / "reports" / f"timed_path_{corner}_{kind}.txt").read_text().splitlines()]
    assert all(i["item"] in heads for i in items)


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
    corners' libraries of this build; it compares each corner's arrivals with the timed-path
    results above."""
    r = gate("multicorner", "--netlist", kind, "--corners", *CORNERS)
    doc = result("multicorner", f"ALL_{kind}")
    assert r.returncode == 0 and doc["passed"] is True, doc["summary"]


def expected_charge_split_rows(lib):
    """(cell, pin, edge, side state as a set of (pin, bit), run) of every pin-capacitance run the specification asks
    for, derived from each cell's written functions with the reference's own parser: every side
    state of every pin on both edges, and where no side state of a pin holds every output, one run
    per side state with the outputs held by a source."""
    from itertools import product

    from icmil.reference import logic
    want = set()
    for name, cell in liberty_io.read_file(lib)["cells"].items():
        pins = cell["pins"]
        ins = [p for p, d in pins.items() if d["direction"] == "input"]
        funcs = [logic.parse_function(str(d["function"])) for d in pins.values()
                 if d["direction"] == "output"]
        for pin in ins:
            side = [p for p in ins if p != pin]
            kinds = {}
            for bits in product((0, 1), repeat=len(side)):
                st = dict(zip(side, bits))
                sw = any(f.evaluate({**st, pin: 0}) != f.evaluate({**st, pin: 1}) for f in funcs)
                kinds[frozenset(st.items())] = "switching" if sw else "holding"
            for st, k in kinds.items():
                for edge in ("rise", "fall"):
                    want.add((name, pin, edge, st, k))
                    if "holding" not in kinds.values():
                        want.add((name, pin, edge, st, "source"))
    return want


def _state(text):
    """A side-state text 'A=1,B=0' ('-': none) as a set of (pin, bit)."""
    from icmil.cellmodel import parse_state
    return frozenset(parse_state(text).items())


@pytest.mark.parametrize("corner", CORNERS)
def test_reports_charge_split_dcalc_and_histograms(fresh_libs, corner):
    """Runs after every gate above (same file, later): the charge-split CSV, the Miller-vs-slew
    report, the calculator's per-arc report and the error histograms of each corner are written
    from this run's results, one charge-split row per run the specification asks for."""
    libs = {k: fresh_libs[corner, k] for k in KINDS}
    assert cells_of(libs["extracted"]) == cells_of(libs["plain"])
    r = reports(corner, None, libs["extracted"])
    assert r.returncode == 0, r.stderr
    out = build_dir() / "reports"
    for kind in KINDS:
        with open(out / f"charge_split_{corner}_{kind}.csv") as f:
            rows = list(csv.DictReader(f))
        assert list(rows[0])[:12] == ["corner", "netlist", "cell", "pin", "input_edge", "side_state", "run",
                                      "output_in_run", "value_fF", "held_output_part_fF", "miller_part_fF",
                                      "held_output_part_from"]
        assert {r["corner"] for r in rows} == {corner} and {r["netlist"] for r in rows} == {kind}
        runs = [(r["cell"], r["pin"], r["input_edge"], _state(r["side_state"]), r["run"]) for r in rows]
        assert len(runs) == len(set(runs)) and set(runs) == expected_charge_split_rows(libs[kind])
        assert all(r["miller_part_fF"] != "" for r in rows if r["run"] == "switching")
        for r in rows:                     # a held part from a source names every output it holds
            if r["held_output_part_from"].startswith("source"):
                assert all(o in r["held_output_part_from"] for o in r["outputs"].split())
        with open(out / f"miller_vs_slew_{corner}_{kind}.csv") as f:
            mrows = list(csv.DictReader(f))
        sw = {(r["cell"], r["pin"], r["input_edge"], r["side_state"]) for r in rows if r["run"] == "switching"}
        assert {(r["cell"], r["pin"], r["input_edge"], r["side_state"]) for r in mrows} == sw
        assert len(mrows) == 3 * len(sw)            # the smallest, middle and largest slew
        assert "Miller part" in (out / f"miller_vs_slew_{corner}_{kind}.txt").read_text()
        assert (out / f"dcalc_{corner}_{kind}.csv").is_file()
    text = (out / f"error_histograms_{corner}.txt").read_text()
    assert f"{corner} corner" in text
    assert "arc vs kit" in text and "arc vs SPICE" in text and "pin vs SPICE" in text
    for cls in ("when arcs", "default arcs", "non_unate arcs", "arcs of two-output cells",
                "pins of two-output cells"):
        assert cls in text, f"no class {cls!r} in the {corner} histograms"
    assert (out / f"error_histograms_{corner}.png").stat().st_size > 1000


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("corner", CORNERS)
def test_function_agrees_with_reference_truth_table(fresh_libs, corner, kind, tmp_path):
    """Each written `function` of every output against the independent reference's own DC truth
    table at the corner's supply and temperature (read with the reference's own parser)."""
    from icmil.reference import logic
    from icmil.reference.cell import CellRef
    lib = liberty_io.read_file(fresh_libs[corner, kind])
    assert lib["cells"]
    for name, cell in lib["cells"].items():
        ref = CellRef(name, kind, corner, tmp_path)
        assert ref.outputs and set(ref.outputs) == {p for p, d in cell["pins"].items()
                                                    if d["direction"] == "output"}
        for out in ref.outputs:
            func = logic.parse_function(str(cell["pins"][out]["function"]))
            for combo, row in ref.truth().items():
                assert func.evaluate(dict(zip(ref.inputs, combo))) == row[out], (name, out, combo)


def test_release_keeps_every_built_cell_when_every_gate_passed(fresh_libs):
    """After every gate above: the release libraries of this build (icmil.release) hold every
    built cell at every corner and kind, and nothing is left out."""
    from icmil import release
    from icmil.unmet import built
    r = subprocess.run([sys.executable, "-m", "icmil.release"], cwd=REPO, capture_output=True, text=True)
    print(r.stdout, r.stderr)
    b = built(build_dir())
    v = release.verdicts(build_dir(), b)
    left = {ck: (x["corner"], x["cells"]) for ck, x in v.items() if x["corner"] or x["cells"]}
    assert r.returncode == 0 and not left, left
    for corner in CORNERS:
        for kind in KINDS:
            text = release.release_path(build_dir(), corner, kind).read_text()
            assert sorted(liberty_io.cell_names(text)) == sorted(cells_of(fresh_libs[corner, kind]))
