"""A library missing an arc its cell's function needs fails every gate that reads the cell's
arcs (unseen, pincap, kit_median, dcalc): OR2x2_ASAP7_75t_R is taken from a freshly built library
(fixture fresh_libs), its B->Y timing group deleted in a copy, and each gate must exit 1 with a
failed item that names the cell and the arc."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import liberty_edit

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
CELL = "OR2x2_ASAP7_75t_R"


def _no_b(src, dst):
    text = Path(src).read_text()
    out = liberty_edit.delete_timing(text, CELL, "Y", "B")
    assert 'related_pin : "B"' in text[text.index(f"cell ({CELL})"):]
    dst.write_text(out)
    return dst


def _gate(build, module, *args):
    env = {**os.environ, "ICMIL_BUILD": str(build), "TMPDIR": os.environ.get("TMPDIR", "/tmp")}
    r = subprocess.run([sys.executable, "-m", f"icmil.gates.{module}", *map(str, args)],
                       cwd=REPO, capture_output=True, text=True, env=env)
    print(r.stdout[-3000:], r.stderr[-3000:])
    return r


def _naming_items(doc):
    """Failed items whose text names both the cell and the B->Y arc."""
    return [i for i in doc["items"] if not i["passed"]
            and CELL in json.dumps(i) and "B->Y" in json.dumps(i)]


GATES = {
    "unseen": lambda lib, kind: ["--liberty", lib, "--netlist", kind, "--corner", "TT",
                                 "--cells", CELL, "--points", "3", "--workers", "2"],
    "pincap": lambda lib, kind: ["--liberty", lib, "--netlist", kind, "--corner", "TT",
                                 "--cells", CELL, "--workers", "2"],
    "kit_median": lambda lib, kind: ["--liberty", lib, "--netlist", kind, "--corner", "TT"],
    "dcalc": lambda lib, kind: ["--liberty", lib, "--verilog", CASES / "dcalc_small.v",
                                "--top", "dcalc_small", "--tag", f"TT_{kind}"],
}


def test_the_netlist_uses_the_cells_b_input():
    text = (CASES / "dcalc_small.v").read_text()
    assert f"{CELL}    u3 (.A(c),  .B(n1), .Y(n3));" in text


@pytest.mark.parametrize("gate", list(GATES))
def test_gate_fails_on_a_missing_arc(fresh_libs, tmp_path, gate):
    kind = "extracted"
    lib = _no_b(fresh_libs["TT", kind], tmp_path / "no_b.lib")
    build = tmp_path / "build"
    r = _gate(build, gate, *GATES[gate](lib, kind))
    assert r.returncode == 1
    doc = json.loads((build / "gates" / f"{gate}_TT_{kind}.json").read_text())
    assert doc["passed"] is False
    named = _naming_items(doc)
    assert named, f"no failed item of {gate} names {CELL} B->Y: {doc['summary']}"
    text = json.dumps(named)
    assert "has no timing group" in text and "depends on B" in text


@pytest.mark.parametrize("gate", ["kit_median", "dcalc"])
def test_gate_fails_on_a_missing_arc_plain(fresh_libs, tmp_path, gate):
    kind = "plain"
    lib = _no_b(fresh_libs["TT", kind], tmp_path / "no_b.lib")
    build = tmp_path / "build"
    r = _gate(build, gate, *GATES[gate](lib, kind))
    assert r.returncode == 1
    doc = json.loads((build / "gates" / f"{gate}_TT_{kind}.json").read_text())
    assert _naming_items(doc)
