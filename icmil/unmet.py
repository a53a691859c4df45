"""The list of unmet figures: every figure not yet met and every cell, arc, corner, format and
fault of the Icmil specification not yet built. Printed by CI on every run; empty only when all are.

What was built is read from the build folder (build_dir(), or --build): a corner and netlist kind
is built when its merged library build/icmil_<CORNER>_<kind>.lib (the default cell list) or
build/icmil_<CORNER>_<kind>_<tag>.lib (another list, see the Makefile) exists, and a cell is built
there when such a library holds it and build/<CORNER>/<kind>/<cell>.json (its characterisation
result) exists. A cell or corner of the specification that no built library holds is "not built".

Per corner: every cell of the specification's [cells] first_list that a corner and netlist kind
has not built in this run is a row, saying why: a cell outside that corner's [ci] sample (CI
characterises only its [ci] fresh_sample_* cells there; `make all` builds every default cell) or
a cell of the sample that the build holds no result of. Every built corner and kind needs each
per-corner gate's result (build/gates/<gate>_<CORNER>_<kind>.json), and each netlist kind with a
built corner the results of the gates over all corners at once (build/gates/<gate>_ALL_<kind>.json).
A gate that missed stands as a row with its summary, and each of its failing items (an arc, a pin,
a path, a cell) as a row of its own with the item's figure; every gate result's "listed" rows
(timed and reported, outside the gate's scope) are printed as [figure] rows too. Every cell and
corner that icmil.release leaves out of the release library stands as a row with the failing
items' figures.

A fault of the specification counts as planted only when build/gates/faults/<patch stem>.json of
this build (written by tests/test_faults.py) has a non-empty "caught" list. The XOR2 study fault
("Miller charge dropped on XOR2 inputs") stays on the list, while not caught, with the XOR2 Miller
parts measured in this build (the characterisation results' miller_vs_slew rows at the
pin-capacitance condition).

--fail-on-rows (make release-check) exits 1 while the list holds a row.
"""
import argparse
import hashlib
import json
import re
import sys
from pathlib import Path

from . import REPO, IcmilError, build_dir, liberty_io, release, spec

MAKEFILE = REPO / "Makefile"
NETLIST_KINDS = ("extracted", "plain")
# Gates whose result JSON every built corner and netlist kind must have.
GATES = ("sta_read", "yosys_map", "unseen", "pincap", "kit_median", "timed_path", "dcalc")
# Gates over all corners at once: build/gates/<gate>_ALL_<kind>.json for every netlist kind built
# at any corner.
ALL_GATES = release.ALL_GATES
FAULT_DIR = REPO / "tests" / "faults"
NOT_BUILT = [
    ("model", "FAx1_ASAP7_75t_R CI->SN in the routed block (unequal loads on CON and SN)",
     "timed 47-65 % slower by STA than SPICE inside its grid on the block's listed paths a0_s2 and "
     "a0_s0 (TT, both kinds; the timed-path gate's wired run of 2026-12-18): the library loads CON "
     "and SN alike in every timing run, the block loads SN several times more than CON; no table "
     "of one output's load models the other's yet"),
    ("study", "ferroelectric V_opt library from the extracted netlists",
     "not built: the V_opt library (icmil.fe.vopt) is characterised from the plain (.cdl) netlists "
     "only; the study's layer insertion, its runs and the reference's ferroelectric cells read the "
     "plain netlists"),
    ("aim", "characterisation deck speed (the aim set for the deck settings of commit 3d4468a: ten times less ngspice time per point)",
     "make bench on 2026-12-17 measured 6.2-8.2 times less (TT 6.45, FF 8.19, SS 6.23) with settings "
     "that move no figure past a tenth of the specification's unseen and pin-cap limits; not ten. That "
     "bench ran the four cells then built (NAND2xp5, OR2x2, INVx8, BUFx4); the five cells built since "
     "were not in it"),
]


def default_cells(makefile=MAKEFILE):
    """The Makefile's DEFAULT_CELLS: the one place that names the default cell list."""
    text = Path(makefile).read_text()
    m = re.search(r"^DEFAULT_CELLS\s*:?=[ \t]*(.*)$", text, re.M)
    if not m or not m.group(1).split():
        raise IcmilError(f"{makefile}: no DEFAULT_CELLS line with at least one cell")
    return tuple(m.group(1).split())


DEFAULT_CELLS = default_cells()


def list_tag(cells, default=None):
    """The Makefile's tag of a cell list (its LIST_TAG / tag_of): "" for the default list in any
    order, else "_" and the first 8 hex digits of the md5 of the sorted names, one a line."""
    default = DEFAULT_CELLS if default is None else default
    names = sorted(set(cells))
    if names == sorted(set(default)):
        return ""
    return "_" + hashlib.md5("".join(f"{c}\n" for c in names).encode()).hexdigest()[:8]


def library_path(root, corner, kind, cells):
    """The merged library the Makefile writes for this cell list at this corner and netlist kind."""
    return Path(root) / f"icmil_{corner}_{kind}{list_tag(cells)}.lib"


def libraries(root, corner, kind):
    """Merged libraries of one corner and netlist kind in the build folder: the default list's
    first, then those of other cell lists."""
    root = Path(root)
    default = root / f"icmil_{corner}_{kind}.lib"
    return ([default] if default.is_file() else []) + sorted(root.glob(f"icmil_{corner}_{kind}_*.lib"))


def built(root=None):
    """{(corner, kind): {'libraries': [paths], 'cells': [cells]}} for every corner of the
    specification and netlist kind that has a merged library in the build folder; the cells are
    those a library holds that have a characterisation result."""
    root = Path(root) if root else build_dir()
    out = {}
    for corner in spec.corner_names():
        for kind in NETLIST_KINDS:
            libs = libraries(root, corner, kind)
            if not libs:
                continue
            cells = set()
            for lib in libs:
                for cell in liberty_io.cell_names(lib.read_text(errors="replace")):
                    if (root / corner / kind / f"{cell}.json").is_file():
                        cells.add(cell)
            out[(corner, kind)] = {"libraries": libs, "cells": sorted(cells)}
    return out


def planted_faults():
    """{specification fault text: patch file} from the 'Fault:' line of each patch's header."""
    out = {}
    for p in sorted(FAULT_DIR.glob("*.patch")):
        for line in p.read_text().splitlines()[:12]:
            m = re.match(r"#\s*Fault:\s*(.+)$", line)
            if m:
                out[m.group(1).strip()] = p.name
    return out


def fault_record(gates_dir, patch):
    """(caught: bool, why) from build/gates/faults/<patch stem>.json of this build."""
    p = Path(gates_dir) / "faults" / f"{Path(patch).stem}.json"
    if not p.is_file():
        return False, f"patch {patch}: no catch recorded in this build ({p.name} missing: tests/test_faults.py did not run it)"
    try:
        doc = json.loads(p.read_text())
    except ValueError:
        return False, f"patch {patch}: catch record {p.name} does not parse"
    caught = doc.get("caught") if isinstance(doc, dict) else None
    if not isinstance(caught, list) or not caught:
        return False, f"patch {patch}: not caught in this build ({p.name} has no caught item)"
    return True, ""


def ci_samples():
    """{corner: (key, [cells])} of the specification's [ci] fresh samples: fresh_sample_<CORNER>[_<CORNER>...]
    is a list of cells, or the text "every cell of [cells] first_list..."; IcmilError otherwise
    (a corner of none of [corners], a cell of no [cells] list, a corner in two keys)."""
    s = spec.load()
    first = list(s["cells"]["first_list"])
    out = {}
    for key, v in (s.get("ci") or {}).items():
        if not key.startswith("fresh_sample_"):
            continue
        corners = key[len("fresh_sample_"):].split("_")
        if isinstance(v, list) and v and all(isinstance(c, str) for c in v):
            cells = list(dict.fromkeys(v))
        elif isinstance(v, str) and v.startswith("every cell of [cells] first_list"):
            cells = first
        else:
            raise IcmilError(f"Icmil specification, [ci] {key}: {v!r} does not read as a cell list")
        strange = [c for c in cells if c not in first]
        if strange:
            raise IcmilError(f"Icmil specification, [ci] {key}: {', '.join(strange)} not in [cells] first_list")
        for c in corners:
            spec.corner(c)
            if c in out:
                raise IcmilError(f"Icmil specification, [ci]: corner {c} in both {out[c][0]} and {key}")
            out[c] = (key, cells)
    return out


def ci_sample():
    """{corner: [cells]} of the specification's [ci] fresh samples (see ci_samples)."""
    return {c: cells for c, (_, cells) in ci_samples().items()}


# The inverter and buffer Yosys's ABC needs to map a design onto a library ("cannot detect the
# invertor gate"; without a buffer it warns that the library has none): CI builds them at every
# corner next to the specification's [ci] sample, so that the Yosys gate can run on every library
# CI writes. Cells of [cells] first_list.
MAPPING_CELLS = ("INVx8_ASAP7_75t_R", "BUFx4_ASAP7_75t_SL")


def ci_build():
    """{corner: [cells]} that CI characterises afresh: the specification's [ci] sample of the corner
    (ci_sample) and MAPPING_CELLS where the sample lacks them, in first_list order."""
    first = list(spec.load()["cells"]["first_list"])
    missing = [c for c in MAPPING_CELLS if c not in first]
    if missing:
        raise IcmilError(f"{', '.join(missing)}: not in the Icmil specification's [cells] first_list")
    return {c: [x for x in first if x in set(cells) | set(MAPPING_CELLS)] for c, cells in ci_sample().items()}


def cell_corner_rows(b):
    """A row per cell of [cells] first_list and corner where a netlist kind has not built it in
    this run, saying why, and per corner with no library (or one netlist kind only)."""
    s = spec.load()
    samples = ci_samples()
    out = []
    for cell in s["cells"]["first_list"]:
        for corner in spec.corner_names():
            missing = [k for k in NETLIST_KINDS if cell not in b.get((corner, k), {}).get("cells", [])]
            if not missing:
                continue
            key, sample = samples.get(corner, (None, []))
            partly = len(missing) < len(NETLIST_KINDS)
            where = (f"built for {', '.join(k for k in NETLIST_KINDS if k not in missing)} only; "
                     f"not built for {', '.join(missing)}" if partly else
                     "not built at this corner: no merged library of this corner holds it with a "
                     "characterisation result")
            if cell in sample:
                why = (f"{where}; it is in the specification's [ci] {key} (the [ci] sample at {corner}), "
                       f"which CI characterises afresh: this build holds no result of it there")
            elif key is None:
                why = (f"{where}; the specification's [ci] names no sample at {corner}; make all builds it")
            elif partly:
                why = f"{where}; make all builds it"
            else:
                extra = [c.split("_")[0] for c in MAPPING_CELLS if c not in sample]
                why = (f"not characterised at {corner} in this run: CI builds the [ci] {key} "
                       f"({len(sample)} cells)"
                       + (f" and {', '.join(extra)} (the inverter and buffer Yosys's ABC needs)" if extra else "")
                       + f" at {corner}; make all builds it")
            out.append(("cell", f"{cell} {corner}", why))
    for corner in spec.corner_names():
        kinds = [k for k in NETLIST_KINDS if (corner, k) in b]
        if not kinds:
            out.append(("corner", corner, "not built: no merged library of this corner in the build folder"))
        elif len(kinds) < len(NETLIST_KINDS):
            out.append(("corner", corner, f"built for {', '.join(kinds)} only; no "
                                          f"{', '.join(k for k in NETLIST_KINDS if k not in kinds)} library"))
    return out


XOR2_FAULT = "Miller charge dropped on XOR2 inputs"


def xor2_miller(root, b):
    """The XOR2 Miller parts measured in this build: per built corner and kind, per pin and input
    edge, the least and greatest Miller part (fF) over the switching side states at the
    pin-capacitance condition's slew (the results' miller_vs_slew rows). One line; a result that
    does not read is named."""
    cells = [c for c in spec.load()["cells"]["first_list"] if c.startswith("XOR2")]
    parts = []
    for corner, kind in sorted(b, key=_corner_order):
        for cell in cells:
            if cell not in b[(corner, kind)]["cells"]:
                continue
            p = Path(root) / corner / kind / f"{cell}.json"
            try:
                d = json.loads(p.read_text())
                slew = float(d["pincap"]["slew_ps"])
                rows = [m for m in d["miller_vs_slew"] if abs(float(m["slew_ps"]) - slew) <= 1e-6 * slew]
                by = {}
                for m in rows:
                    by.setdefault((m["pin"], m["edge"]), []).append(float(m["miller_fF"]))
            except (OSError, ValueError, KeyError, TypeError):
                parts.append(f"{cell} {corner} {kind}: its result holds no readable miller_vs_slew rows")
                continue
            if not by:
                parts.append(f"{cell} {corner} {kind}: no Miller row at {slew:g} ps")
                continue
            parts.append(f"{cell} {corner} {kind} at {slew:g} ps: " + ", ".join(
                f"{pin} {edge} {min(v):+.4f}" + (f"..{max(v):+.4f}" if max(v) != min(v) else "") + " fF"
                for (pin, edge), v in sorted(by.items())))
    if not parts:
        return "no XOR2 cell built in this run: its Miller part was not measured"
    return "Miller part measured in this build (switching - held-output part, least..greatest over side states): " \
        + "; ".join(parts)


def fault_rows(gates_dir, root=None, b=None):
    """A row per fault of the specification's [faults] lists not planted in this build; the XOR2
    Miller fault's row carries the XOR2 Miller parts measured in this build (root, b: the build
    folder and built())."""
    s = spec.load()
    planted = planted_faults()
    out = []
    for group in ("ci", "study"):
        for fault in s["faults"][group]:
            if fault not in planted:
                why = f"not planted ({group} list): no patch in tests/faults"
            else:
                caught, why = fault_record(gates_dir, planted[fault])
                if caught:
                    continue
                ran = (Path(gates_dir) / "faults" / f"{Path(planted[fault]).stem}.json").is_file()
                why = (f"planted ({group} list) but not caught: {why}" if ran else
                       f"planted ({group} list), not run in this build: {why}")
            if fault == XOR2_FAULT and root is not None:
                why += f"; {xor2_miller(root, b or {})}"
            out.append(("fault", fault, why))
    return out


def listed_rows(doc, label):
    """A gate result's "listed" rows (timed and reported, outside the gate's scope) as [figure]
    rows; a "listed" key that does not read is itself a row."""
    listed = doc.get("listed", [])
    if not isinstance(listed, list) or not all(
            isinstance(r, dict) and isinstance(r.get("name"), str) and isinstance(r.get("why"), str)
            for r in listed):
        return [("figure", label, "its \"listed\" rows do not read (a list of {name, why} expected)")]
    return [("figure", r["name"] if r["name"].startswith(label) else f"{label}: {r['name']}", r["why"])
            for r in listed]


def item_rows(doc, gate, label):
    """A row per failing item of a gate result (an arc, pin, path or cell), named as the gate
    names it, with its figure; items that do not read are a row."""
    items = doc.get("items", [])
    if not isinstance(items, list):
        return [("figure", label, "its \"items\" do not read (a list expected)")]
    out = []
    for it in items:
        if not isinstance(it, dict):
            out.append(("figure", label, f"an item does not read: {it!r}"))
        elif it.get("passed") is not True:
            out.append(("figure", f"{label}: {release.item_name(it)}", release.item_figs(gate, it)))
    return out


def result_rows(gates_dir, gate, tag):
    """Rows of one gate result build/gates/<gate>_<tag>.json (tag: <CORNER>_<kind> or ALL_<kind>)."""
    label = f"{gate} {tag.replace('_', ' ')}"
    p = Path(gates_dir) / f"{gate}_{tag}.json"
    if not p.is_file():
        return [("figure", label, "not run: no result in this build")]
    try:
        doc = json.loads(p.read_text())
    except ValueError:
        return [("figure", label, "result file does not parse")]
    if not isinstance(doc, dict):
        return [("figure", label, "result file does not parse")]
    rows = []
    if doc.get("passed") is not True:
        rows.append(("figure", label, f"missed: {doc.get('summary')}"))
    rows += item_rows(doc, gate, label)
    if gate == "yosys_map" and ("accepted no-buffer" in str(doc.get("summary"))):
        rows.append(("figure", label,
                     "ABC prints 'genlib library reader cannot detect the buffer gate': the "
                     "library has no buffer cell; the gate accepts that one line only for a "
                     "buffer-less library whose mapping is proven equal; unmet until the "
                     "library holds a buffer cell"))
    return rows + listed_rows(doc, label)


def _corner_order(ck):
    names = spec.corner_names()
    return (names.index(ck[0]) if ck[0] in names else len(names), ck[0], ck[1])


def gate_rows(gates_dir, b):
    rows = []
    for corner, kind in sorted(b, key=_corner_order):
        for gate in GATES:
            rows += result_rows(gates_dir, gate, f"{corner}_{kind}")
    for kind in NETLIST_KINDS:
        if any(k == kind for _, k in b):
            for gate in ALL_GATES:
                rows += result_rows(gates_dir, gate, f"ALL_{kind}")
    return rows


FE_GATE = "fe_reference"
FE_SAMPLES = ("full", "ci")     # the study's result read: the full study's where it exists


def fe_rows(root):
    """Rows of the ferroelectric study, part 1, in this build (B/fe/full/study.json, else
    B/fe/ci/study.json): the thicknesses and zeta values of the specification's plan not run, every
    run error, every point whose hysteresis verdict stayed undecided, and the fe_reference gate's
    result (missing, missed, or its failing items)."""
    from .fe import params as fe_params
    label = "ferroelectric study part 1"
    found = [(s, Path(root) / "fe" / s / "study.json") for s in FE_SAMPLES]
    found = [(s, p) for s, p in found if p.is_file()]
    if not found:
        return [("study", label, "not run in this build: no B/fe/<sample>/study.json "
                                 "(make fe-study; CI runs the ci sample)")]
    sample, path = found[0]
    try:
        doc = json.loads(path.read_text())
        plan = doc["plan"]
        hyst = doc["hysteresis"]
    except (ValueError, KeyError, TypeError):
        return [("study", label, f"{path} does not read")]
    p = fe_params()
    out = []
    t_not = [t for t in p.thickness_plan_nm if t not in plan.get("thickness_nm", [])]
    z_not = [z for z in p.zeta_sweep if z not in plan.get("zeta", [])]
    if t_not:
        out.append(("study", f"{label}: thicknesses (nm) {' '.join(f'{t:g}' for t in t_not)}",
                    f"not run in this build (the {sample} sample runs "
                    f"{' '.join(f'{t:g}' for t in plan.get('thickness_nm', []))}; make fe-study runs the plan)"))
    if z_not:
        out.append(("study", f"{label}: zeta (Ohm*m) {' '.join(f'{z:g}' for z in z_not)}",
                    f"not run in this build (the {sample} sample runs "
                    f"{' '.join(f'{z:g}' for z in plan.get('zeta', []))}; make fe-study runs the sweep)"))
    for e in doc.get("errors") or []:
        out.append(("figure", f"{label}: run error {e.get('job')}", str(e.get("error"))))
    for r in hyst:
        if "error" not in r and not r.get("tunnelling") and r.get("state") == "undecided":
            out.append(("figure", f"{label}: hysteresis {r['level']} {r['name']} t={r['t_nm']:g} nm "
                                  f"zeta={r['zeta']:g}", f"undecided: {r['why']}"))
    p2 = Path(root) / "fe" / sample / "part2.json"
    if not p2.is_file():
        out.append(("study", "ferroelectric study part 2: V_match and the pin capacitance with the layer",
                    f"not run in this build: no {p2} (python -m icmil.fe.part2 --sample {sample})"))
    else:
        try:
            d2 = json.loads(p2.read_text())
            for e in d2.get("errors") or []:
                out.append(("figure", f"ferroelectric study part 2: run error {e.get('job')}", str(e.get("error"))))
            for r in d2.get("v_match") or []:
                if not r.get("converged"):
                    out.append(("figure", f"ferroelectric study part 2: V_match {r['device']} t={r['t_nm']:g} nm",
                                f"not converged over two ramp lengths ({r['v_match_short_ramp_V']:.5f} V, "
                                f"{r['v_match_V']:.5f} V)"))
        except (ValueError, KeyError, TypeError):
            out.append(("study", "ferroelectric study part 2", f"{p2} does not read"))
    out += result_rows(Path(root) / "gates", FE_GATE, "TT_plain")
    out += vopt_rows(root, sample)
    return out


def vopt_rows(root, sample):
    """Rows of the fin scaling and V_opt search (B/fe/<sample>/vopt.json): not run, the sample's
    limits (the CI sample runs NAND2xp5 at two s and two supplies and writes no library), run
    errors, cells without a V_opt, designs that miss iso-delay on the full grid, and the V_opt
    library's gates (fe_library_tools, fe_library) where the sample writes the library."""
    label = "ferroelectric study part 2: fin scaling and V_opt"
    path = Path(root) / "fe" / sample / "vopt.json"
    if not path.is_file():
        return [("study", label, f"not run in this build: no {path} (python -m icmil.fe.vopt --sample {sample})")]
    try:
        doc = json.loads(path.read_text())
        cells = doc["cells"]
    except (ValueError, KeyError, TypeError):
        return [("study", label, f"{path} does not read")]
    from .fe import params as fe_params
    from .fe import vopt
    out = []
    s_not = [s for s in fe_params().fin_scale_s if s not in doc.get("s_values", [])]
    c_not = [c for c in vopt.CELLS if c not in cells]
    if s_not or c_not:
        out.append(("study", f"{label}: the {sample} sample",
                    f"runs {', '.join(cells)} with s {' '.join(f'{s:g}' for s in doc.get('s_values', []))}"
                    + (f"; not run: s {' '.join(f'{s:g}' for s in s_not)}" if s_not else "")
                    + (f"; cells {', '.join(c_not)}" if c_not else "")
                    + " (make fe-study runs the full search)"))
    for e in doc.get("errors") or []:
        out.append(("figure", f"{label}: run error {e.get('job')}", str(e.get("error"))))
    for c, o in cells.items():
        if o.get("v_opt_V") is None:
            out.append(("figure", f"{label}: {c} V_opt", f"no iso-delay design found ({o.get('stop')})"))
        fg = o.get("full_grid")
        if fg and fg.get("misses"):
            out.append(("figure", f"{label}: {c} at V_opt {o['v_opt_V']:.4f} V, s={o['s']:g}",
                        f"{fg['within']}/{fg['points']} grid points within iso_delay_rel; worst "
                        f"x{fg['worst_ratio']:.3f} at {fg['deciding_point']}"))
    lib = doc.get("library")
    if not lib:
        out.append(("study", f"{label}: the V_opt library",
                    f"not written by the {sample} sample (make fe-study FE_SAMPLE=full writes it)"))
        return out
    for c, fg in (lib.get("full_grid") or {}).items():
        if not fg:
            out.append(("figure", f"{label}: library {c}", "the full-grid check did not run"))
        elif fg.get("misses"):
            out.append(("figure", f"{label}: library {c} at {lib['vdd_V']:.4f} V, s={lib['s'][c]:g}",
                        f"{fg['within']}/{fg['points']} grid points within iso_delay_rel of the plain cell at "
                        f"the nominal supply; worst x{fg['worst_ratio']:.3f} at {fg['deciding_point']}"))
    for gate in ("fe_library_tools", "fe_library"):
        out += result_rows(Path(root) / "gates", gate, "TT_plain")
    return out


def listed_misses(gates_dir):
    """Self-made test cases that fail and stay in as listed misses (written by the tests)."""
    p = Path(gates_dir) / "listed_misses.json"
    if not p.is_file():
        return []
    return [("case", m["name"], m["why"]) for m in json.loads(p.read_text())]


def rows(root=None):
    """Every row (kind, name, why) of the list for the build folder `root` (default build_dir())."""
    root = Path(root) if root else build_dir()
    gates_dir = root / "gates"
    b = built(root)
    out = cell_corner_rows(b)
    out += fault_rows(gates_dir, root, b)
    out += [(k, n, w) for k, n, w in NOT_BUILT]
    out += fe_rows(root)
    out += gate_rows(gates_dir, b)
    out += release.rows(root, b)
    out += listed_misses(gates_dir)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, help="build folder (default: $ICMIL_BUILD or build/)")
    ap.add_argument("--json", type=Path)
    ap.add_argument("--fail-on-rows", action="store_true",
                    help="exit 1 while the list holds a row (make release-check)")
    a = ap.parse_args(argv)
    try:
        r = rows(a.build)
    except IcmilError as e:
        print(f"icmil unmet: the list cannot be made: {e}", file=sys.stderr)
        return 1
    print(f"UNMET LIST ({len(r)} rows)")
    for kind, name, why in r:
        print(f"  [{kind}] {name}: {why}")
    if a.json:
        a.json.write_text(json.dumps([dict(kind=k, name=n, why=w) for k, n, w in r], indent=1))
    if a.fail_on_rows and r:
        print(f"unmet: {len(r)} row(s) on the list of unmet figures: not released", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
