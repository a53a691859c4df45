"""The list of unmet figures: every figure not yet met and every cell, arc, corner, format and
fault of the Icmil specification not yet built. Printed by CI on every run; empty only when all are.
"""
import argparse
import json
import re
import sys
from pathlib import Path

from . import REPO, build_dir, spec

# The three cells, plus a buffer: without a buffer cell ABC (inside Yosys) warns that it
# cannot detect the buffer gate, a warning about the library.
BUILT_CELLS = ("NAND2xp5_ASAP7_75t_R", "OR2x2_ASAP7_75t_R", "INVx8_ASAP7_75t_R", "BUFx4_ASAP7_75t_SL")
BUILT_CORNERS = ("TT",)
NETLIST_KINDS = ("extracted", "plain")
# Gates whose result JSON every CI run must leave, per built corner and netlist kind.
GATES = ("sta_read", "yosys_map", "unseen", "pincap", "kit_median", "timed_path", "dcalc")
FAULT_DIR = REPO / "tests" / "faults"
# Runs that are reported every time but gate nothing: a miss stays here as a listed miss.
LISTED_MISS_NOTE = {
    ("timed_path", "plain"): " (listed miss, not a CI gate: gate 7e times the product library, "
                             "extracted netlists; the plain library is timed too and reported here)",
}
NOT_BUILT = [
    ("format", "SPEF", "no parasitic (SPEF) reading in the calculator or the timed paths yet"),
    ("study", "ferroelectric (Landau-Khalatnikov) gate-layer study",
     "not built: no LK layer, thickness, zeta or fin-scaling runs yet (Icmil specification, [ferroelectric])"),
    ("output", "run_report (corners, thicknesses and zeta values run and not run)",
     "only the corner part exists (this list); thicknesses and zeta values belong to the ferroelectric study"),
]


def planted_faults():
    """{specification fault text: patch file} from the 'Fault:' line of each patch's header."""
    out = {}
    for p in sorted(FAULT_DIR.glob("*.patch")):
        for line in p.read_text().splitlines()[:12]:
            m = re.match(r"#\s*Fault:\s*(.+)$", line)
            if m:
                out[m.group(1).strip()] = p.name
    return out


def gate_rows(gates_dir):
    rows = []
    for corner in BUILT_CORNERS:
        for kind in NETLIST_KINDS:
            for gate in GATES:
                p = gates_dir / f"{gate}_{corner}_{kind}.json"
                if not p.is_file():
                    rows.append(("figure", f"{gate} {corner} {kind}", "not run: no result in this build"))
                    continue
                try:
                    doc = json.loads(p.read_text())
                except ValueError:
                    rows.append(("figure", f"{gate} {corner} {kind}", "result file does not parse"))
                    continue
                if doc.get("passed") is not True:
                    note = LISTED_MISS_NOTE.get((gate, kind), "")
                    rows.append(("figure", f"{gate} {corner} {kind}", f"missed: {doc.get('summary')}{note}"))
                if gate == "yosys_map" and ("accepted no-buffer" in str(doc.get("summary"))):
                    rows.append(("figure", f"{gate} {corner} {kind}",
                                 "ABC prints 'genlib library reader cannot detect the buffer gate': the "
                                 "library has no buffer cell; the gate accepts that one line only for a "
                                 "buffer-less library whose mapping is proven equal; unmet until the "
                                 "library holds a buffer cell"))
    return rows


def listed_misses(gates_dir):
    """Self-made test cases that fail and stay in as listed misses (written by the tests)."""
    p = gates_dir / "listed_misses.json"
    if not p.is_file():
        return []
    return [("case", m["name"], m["why"]) for m in json.loads(p.read_text())]


def rows(gates_dir=None):
    gates_dir = Path(gates_dir) if gates_dir else build_dir() / "gates"
    s = spec.load()
    out = []
    for cell in s["cells"]["first_list"]:
        if cell not in BUILT_CELLS:
            out.append(("cell", cell, "not built"))
    for corner in s["corners"]:
        if corner not in BUILT_CORNERS:
            out.append(("corner", corner, "not built"))
    planted = planted_faults()
    for group in ("ci", "study"):
        for fault in s["faults"][group]:
            if fault not in planted:
                out.append(("fault", fault, f"not planted ({group} list)"))
    out += [(k, n, w) for k, n, w in NOT_BUILT]
    out += gate_rows(gates_dir)
    out += listed_misses(gates_dir)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gates-dir", type=Path)
    ap.add_argument("--json", type=Path)
    a = ap.parse_args(argv)
    r = rows(a.gates_dir)
    print(f"UNMET LIST ({len(r)} rows)")
    for kind, name, why in r:
        print(f"  [{kind}] {name}: {why}")
    if a.json:
        a.json.write_text(json.dumps([dict(kind=k, name=n, why=w) for k, n, w in r], indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
