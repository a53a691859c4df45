"""The release libraries: build/release/icmil_<CORNER>_<kind>.lib holds, per corner and netlist
kind, only the cells whose gate items all passed (`make release-check` writes them).

What leaves a cell or a corner out (read from the gate results in build/gates):
- Per-cell gates (CELL_GATES: unseen, pincap, kit_median, timed_path, dcalc): every failing item is
  charged to its cell: the item's "cell", else the built cell its name starts with; a failing timed
  path to every cell on its stages. Each such cell is left out and named with the gate, the item
  and its figure.
- The corner and kind is left out whole when a corner-level gate (CORNER_GATES: sta_read,
  yosys_map) failed, or a per-cell gate's result is missing or does not parse, or failed with no
  failing item, or has a failing item that no built cell can be charged with.
- The gates over all corners at once (ALL_GATES, build/gates/<gate>_ALL_<kind>.json): a failing
  item that names a corner ("corner") leaves that corner out whole; a missing or unreadable result,
  or a failure with no item naming a corner, leaves every corner of that kind out.
A release library is written from the kept cells' characterisation results and Liberty fragments
(build/<CORNER>/<kind>/<cell>.json and .lib) by the same merge as the Makefile's libraries; a corner
and kind with no kept cell gets no release library (an earlier one is removed).
"""
import argparse
import json
import math
import sys
from pathlib import Path

from . import IcmilError, build_dir, liberty_io, spec

CELL_GATES = ("unseen", "pincap", "kit_median", "timed_path", "dcalc")
CORNER_GATES = ("sta_read", "yosys_map")
ALL_GATES = ("sta_read", "multicorner")


def release_dir(root=None):
    return Path(root or build_dir()) / "release"


def read_result(gates_dir, gate, tag):
    """(doc, None) for build/gates/<gate>_<tag>.json, or (None, why) when it is missing or does
    not read as a result (a dict with a boolean "passed" and a list of items)."""
    p = Path(gates_dir) / f"{gate}_{tag}.json"
    if not p.is_file():
        return None, f"{gate} {tag.replace('_', ' ')}: not run (no result in this build)"
    try:
        doc = json.loads(p.read_text())
    except ValueError:
        return None, f"{gate} {tag.replace('_', ' ')}: result file does not parse"
    if not isinstance(doc, dict) or not isinstance(doc.get("passed"), bool) \
            or not isinstance(doc.get("items", []), list):
        return None, f"{gate} {tag.replace('_', ' ')}: result file does not read (no boolean passed)"
    return doc, None


def _num(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _pct(x):
    return f"{100 * x:.3g} %"


def item_name(item):
    """The name of an item as its gate wrote it ("item"), else its cell, arc (and `when`), pin and
    table joined."""
    name = item.get("item")
    if isinstance(name, str) and name:
        return name
    parts = [str(item[k]) for k in ("cell", "arc", "pin", "table") if item.get(k)]
    if item.get("when") and item.get("arc") and f" when " not in str(item["arc"]):
        parts.insert(2, f"when {item['when']}")
    return " ".join(parts) or "item"


def item_figs(gate, item):
    """The figure(s) of a failing item, as the gate wrote them ("failed" where it wrote none)."""
    figs = []
    if _num(item.get("median_rel")):
        figs.append(f"median |rel| {_pct(item['median_rel'])}"
                    + (f", limit {_pct(item['limit'])}" if _num(item.get("limit")) else ""))
    for key, unit in (("worst_rel", None), ("worst_abs", "ps")):
        w = item.get(key)
        if isinstance(w, dict) and _num(w.get("value")):
            figs.append(f"{key.replace('_', ' ')} " + (_pct(w["value"]) if unit is None
                                                       else f"{w['value']:.4g} {unit}"))
    if _num(item.get("rel_error")):
        figs.append(f"rel error {_pct(item['rel_error'])}")
    if _num(item.get("error_ps")):
        figs.append(f"error {item['error_ps']:.4g} ps"
                    + (f" (allowed {item['allowed_ps']:.4g} ps)" if _num(item.get("allowed_ps")) else ""))
    if _num(item.get("error_fF")):
        figs.append(f"error {item['error_fF']:.4g} fF"
                    + (f" (allowed {item['allowed_fF']:.4g} fF)" if _num(item.get("allowed_fF")) else ""))
    if gate in ("timed_path", "dcalc") and _num(item.get("value")):
        figs.append(f"error {_pct(item['value'])}")
    for key in ("reason", "error", "verdict"):
        v = item.get(key)
        if isinstance(v, str) and v and v != "pass":
            figs.append(v)
            break
    return "; ".join(figs) if figs else "failed"


def item_figure(gate, item):
    """One line naming a failing item and its figure, as the gate wrote them."""
    return f"{gate}: {item_name(item)}: {item_figs(gate, item)}"


def charged_cells(gate, item, cells):
    """The built cells a failing item is charged to (an empty list: none can be)."""
    cells = list(cells)
    if gate == "timed_path":
        on_path = [s.get("cell") for s in item.get("stages") or [] if isinstance(s, dict)]
        on_path += [c for c in item.get("cells") or [] if isinstance(c, str)]
        return [c for c in cells if c in on_path]
    c = item.get("cell")
    if isinstance(c, str) and c in cells:
        return [c]
    name = str(item.get("item") or "")
    first = name.split()[0] if name.split() else ""
    first = first.split("/")[0]
    return [c for c in cells if c == first]


def judge_corner(gates_dir, corner, kind, cells):
    """{'corner': [reasons the corner and kind is left out whole], 'cells': {cell: [figures]}}."""
    out = {"corner": [], "cells": {}}
    tag = f"{corner}_{kind}"
    for gate in CORNER_GATES:
        doc, why = read_result(gates_dir, gate, tag)
        if why:
            out["corner"].append(why)
        elif not doc["passed"]:
            out["corner"].append(f"{gate} {corner} {kind} failed: {doc.get('summary')}")
    for gate in CELL_GATES:
        doc, why = read_result(gates_dir, gate, tag)
        if why:
            out["corner"].append(why)
            continue
        bad = [i for i in doc.get("items", []) if not (isinstance(i, dict) and i.get("passed") is True)]
        if not doc["passed"] and not bad:
            out["corner"].append(f"{gate} {corner} {kind} failed with no failing item: {doc.get('summary')}")
        for i in bad:
            if not isinstance(i, dict):
                out["corner"].append(f"{gate} {corner} {kind}: an item does not read: {i!r}")
                continue
            hit = charged_cells(gate, i, cells)
            if not hit:
                out["corner"].append(f"{item_figure(gate, i)} (charged to no built cell)")
            for c in hit:
                out["cells"].setdefault(c, []).append(item_figure(gate, i))
    return out


def judge_all(gates_dir, kind, corners):
    """{corner: [reasons]} for the corners of this netlist kind that the gates over all corners
    leave out whole."""
    out = {}
    for gate in ALL_GATES:
        doc, why = read_result(gates_dir, gate, f"ALL_{kind}")
        if why:
            for c in corners:
                out.setdefault(c, []).append(why)
            continue
        bad = [i for i in doc.get("items", []) if not (isinstance(i, dict) and i.get("passed") is True)]
        named = [i for i in bad if isinstance(i, dict) and i.get("corner") in corners]
        if (not doc["passed"] and not bad) or len(named) < len(bad):
            for c in corners:
                out.setdefault(c, []).append(f"{gate} ALL {kind} failed: {doc.get('summary')}")
        for i in named:
            out.setdefault(i["corner"], []).append(f"{gate} ALL {kind}: {item_figure(gate, i)}")
    return out


def verdicts(root, built):
    """{(corner, kind): {'corner': [reasons], 'cells': {cell: [figures]}, 'kept': [cells]}} for
    every built corner and kind (built: unmet.built(root))."""
    gates_dir = Path(root) / "gates"
    out = {}
    order = spec.corner_names()
    for (corner, kind), b in sorted(built.items(), key=lambda x: (
            order.index(x[0][0]) if x[0][0] in order else len(order), x[0])):
        out[(corner, kind)] = judge_corner(gates_dir, corner, kind, b["cells"])
    for kind in sorted({k for _, k in built}):
        corners = [c for c, k in built if k == kind]
        for c, reasons in judge_all(gates_dir, kind, corners).items():
            out[(c, kind)]["corner"].extend(reasons)
    for (corner, kind), v in out.items():
        cells = _library_order(built[(corner, kind)])
        v["kept"] = [] if v["corner"] else [c for c in cells if c not in v["cells"]]
    return out


def _library_order(b):
    """The built cells in the order the merged libraries hold them (the release library keeps
    the merged library's order)."""
    order = []
    for lib in b.get("libraries", []):
        order += [c for c in liberty_io.cell_names(Path(lib).read_text(errors="replace"))
                  if c in b["cells"] and c not in order]
    return order + [c for c in b["cells"] if c not in order]


def rows(root, built):
    """Rows (kind, name, why) of the list of unmet figures: every cell and every corner left out."""
    out = []
    for (corner, kind), v in verdicts(root, built).items():
        if v["corner"]:
            out.append(("corner", f"{corner} {kind}", "left out of the release library whole: "
                        + "; ".join(v["corner"])))
        for cell, figs in sorted(v["cells"].items()):
            out.append(("cell", f"{cell} {corner} {kind}", "left out of the release library: "
                        + "; ".join(figs)))
    return out


def release_path(root, corner, kind):
    return release_dir(root) / f"icmil_{corner}_{kind}.lib"


def write(root, corner, kind, kept):
    """Write (or, with no kept cell, remove) the release library of one corner and kind; returns
    its path or None."""
    path = release_path(root, corner, kind)
    if not kept:
        path.unlink(missing_ok=True)
        return None
    d = Path(root) / corner / kind
    results = [d / f"{c}.json" for c in kept]
    frags = [d / f"{c}.lib" for c in kept]
    for p in results + frags:
        if not p.is_file():
            raise IcmilError(f"release {corner} {kind}: {p} missing")
    from . import libwrite
    text = libwrite.merge(results, frags, corner, kind)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, help="build folder (default: $ICMIL_BUILD or build/)")
    a = ap.parse_args(argv)
    from . import unmet
    root = a.build or build_dir()
    try:
        built = unmet.built(root)
        if not built:
            raise IcmilError(f"no merged library in {root}: nothing to release")
        rc = 0
        for (corner, kind), v in verdicts(root, built).items():
            path = write(root, corner, kind, v["kept"])
            left = sorted(v["cells"])
            if v["corner"]:
                rc = 1
                print(f"release {corner} {kind}: left out whole ({len(v['corner'])} reason(s)); "
                      f"first: {v['corner'][0]}")
            else:
                print(f"release {corner} {kind}: {path if path else 'no library'}: "
                      f"{len(v['kept'])} cell(s) kept" + (f", left out: {', '.join(left)}" if left else ""))
            if left:
                rc = 1
    except (IcmilError, OSError, KeyError, ValueError) as e:
        print(f"icmil release: {e}", file=sys.stderr)
        return 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
