"""Reports of one corner: the charge-split CSV (per pin, input edge and pin-capacitance run), the
Miller part against input slew (CSV and text; a report, not a gate), the calculator's per-arc
delay and slew report on the dcalc gate's netlist, and error histograms per class of arc and per
class of pin (text + PNG): per cell, per kind of arc (one-state, `when`, default and non_unate
arcs, arcs of two-output cells) and per kind of pin (held by a side state or by a source, pins
of two-output cells); in the text, the kit median of every compared arc (the largest first) and
every entry the kit_median gate's screen judged by the reference.

Inputs are the characterisation results (build/<corner>/<kind>/<cell>.json), the merged
libraries and the gate results in build/gates (kit_median, unseen, pincap); a missing input is an
error, not an empty report.
"""
import argparse
import csv
import json
import math
import sys
import textwrap
from collections import defaultdict
from pathlib import Path

import numpy as np

from . import IcmilError, build_dir, spec
from .cellmodel import ArcKey, parse_state, row_of
from .characterise import held_output
from .unmet import DEFAULT_CELLS, NETLIST_KINDS, library_path

BINS = [0, 0.005, 0.01, 0.02, 0.03, 0.05, 0.1, 0.25, float("inf")]


RUN_KINDS = ("switching", "holding", "source")


def _switching_outputs(r, pin, state):
    """The outputs of result r that flip when `pin` flips in side state `state` ("A=1,B=0"),
    read from the result's own truth table {output: {row: 0/1}} (the first input most
    significant); IcmilError when the state or the table does not read."""
    try:
        side = parse_state(state)
    except IcmilError as e:
        raise IcmilError(f"{r['cell']} {pin}: {e}") from None
    ins = list(r["inputs"])
    if set(side) != set(ins) - {pin}:
        raise IcmilError(f"{r['cell']} {pin}: side state {state!r} does not set exactly the other inputs")
    out = []
    for o in r["outputs"]:
        tt = r["truth_table"].get(o)
        try:
            lo, hi = (tt[str(row_of({**side, pin: b}, ins))] for b in (0, 1))
        except (KeyError, TypeError, AttributeError):
            raise IcmilError(f"{r['cell']}: truth table of {o} does not read") from None
        if lo != hi:
            out.append(o)
    return out


def output_in_run(r, pin, state, kind):
    """What every output of the cell does in one pin-capacitance run: for a switching run, each
    output that switches in that side state and each that the side state holds; for a holding run,
    every output held by the side state; for a source run, every output held at its starting level
    by a source (how: the held_output text of icmil.characterise). IcmilError when the run's kind disagrees with the truth table."""
    outs = list(r["outputs"])
    sw = _switching_outputs(r, pin, state)
    where = f"{r['cell']} {pin} {state} ({kind} run)"
    if kind == "switching" and not sw:
        raise IcmilError(f"{where}: no output switches in this state by the result's truth table")
    if kind in ("holding", "source") and (kind == "holding") == bool(sw):
        raise IcmilError(f"{where}: {', '.join(sw) or 'no output'} switches in this state by the result's "
                         f"truth table")
    if kind == "source":
        return (f"{outs[0]} held at its starting level by a source" if len(outs) == 1 else
                f"{', '.join(outs)} held at their starting level by sources")
    held = [o for o in outs if o not in sw]
    parts = ([f"{', '.join(sw)} switch{'es' if len(sw) == 1 else ''}"] if sw else []) + \
        ([f"{', '.join(held)} held by the side state"] if held else [])
    return "; ".join(parts)


def charge_split_rows(results):
    """One row per cell, pin, input edge and pin-capacitance run (every side state, and the runs
    with every output held at its starting level where no side state holds them): the run's value,
    the pin and edge's held-output part (the least holding-state value, or the least source run
    where no side state holds the outputs, e.g. XOR2 and FAx1; Icmil specification,
    [pin_capacitance]), the Miller part (switching runs only: value - held-output part; a run whose
    outputs do not move has none), how the outputs of the held-output part were held, and what
    every output does in the run (two-output cells: which output switches, which is held)."""
    rows = []
    for r in results:
        for pin in r["inputs"]:
            for edge in ("rise", "fall"):
                runs = (r["caps"].get(pin) or {}).get(edge)
                if not runs:
                    raise IcmilError(f"{r['cell']} {pin} {edge}: no pin-capacitance run in the result")
                if not any(s["kind"] == "switching" for s in runs):
                    raise IcmilError(f"{r['cell']} {pin} {edge}: no switching-state measurement")
                try:
                    held, how = held_output(runs, r["outputs"])
                except IcmilError as e:
                    raise IcmilError(f"{r['cell']} {pin} {edge}: {e}") from None
                for s in runs:
                    if s["kind"] not in RUN_KINDS:
                        raise IcmilError(f"{r['cell']} {pin} {edge} {s['state']}: unknown kind {s['kind']!r}")
                    rows.append({
                        "corner": r["corner"], "netlist": r["kind"], "cell": r["cell"], "pin": pin,
                        "input_edge": edge, "side_state": s["state"], "run": s["kind"],
                        "output_in_run": output_in_run(r, pin, s["state"], s["kind"]),
                        "value_fF": _r(s["C_fF"]), "held_output_part_fF": _r(held),
                        "miller_part_fF": _r(s["C_fF"] - held) if s["kind"] == "switching" else "",
                        "held_output_part_from": how,
                        "input_slew_ps": s["slew_ps"], "output_load_fF": s["load_fF"],
                        "outputs": " ".join(r["outputs"])})
    return rows


def miller_vs_slew_rows(results):
    """The characterisers' miller_vs_slew rows (per pin, input edge and switching side state, at the
    smallest, middle and largest slew of index_1), one CSV row each."""
    rows = []
    for r in results:
        if not r.get("miller_vs_slew"):
            raise IcmilError(f"{r['cell']} ({r['kind']}): no miller_vs_slew rows in its result")
        for m in r["miller_vs_slew"]:
            rows.append({"corner": r["corner"], "netlist": r["kind"], "cell": r["cell"], "pin": m["pin"],
                         "input_edge": m["edge"], "side_state": m["state"], "input_slew_ps": m["slew_ps"],
                         "output_load_fF": r["pincap"]["load_fF"], "switching_fF": _r(m["C_fF"]),
                         "held_output_part_fF": _r(m["held_fF"]), "miller_part_fF": _r(m["miller_fF"]),
                         "held_output_part_from": m["held_by"]})
    return rows


def miller_vs_slew_text(rows):
    """A short table: the Miller part (fF) per cell, pin, input edge and switching state, one
    column per input slew."""
    if not rows:
        raise IcmilError("no Miller-vs-slew rows")
    slews = sorted({float(x["input_slew_ps"]) for x in rows})
    groups = {}
    for x in rows:
        key = (x["corner"], x["netlist"], x["cell"], x["pin"], x["input_edge"], x["side_state"])
        groups.setdefault(key, {})[float(x["input_slew_ps"])] = x
    c0 = rows[0]
    L = [f"Miller part of the input capacitance against input slew, {c0['corner']} corner, "
         f"{c0['netlist']} netlists (a report, not a gate)",
         "Miller part = switching-state value - held-output part at the same slew; load = the smallest "
         "index_2 of the cell (Icmil specification, [pin_capacitance]).",
         "",
         f"{'cell':24s} {'pin':4s} {'edge':5s} {'side state':11s} "
         + " ".join(f"{f'{s:g} ps':>9s}" for s in slews) + "  held-output part from"]
    for key, by in groups.items():
        cells = " ".join(f"{by[s]['miller_part_fF']:9.4f}" if s in by else f"{'-':>9s}" for s in slews)
        how = "; ".join(dict.fromkeys(x["held_output_part_from"] for x in by.values()))
        L.append(f"{key[2]:24s} {key[3]:4s} {key[4]:5s} {key[5]:11s} {cells}  {how}")
    return "\n".join(L) + "\n"


def _r(x):
    return "" if x is None else round(x, 6)


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)


def histogram_line(errors):
    counts, _ = np.histogram(np.asarray(errors, float), bins=BINS)
    return " ".join(f"{c:4d}" for c in counts)


# ----------------------------------------------------------------------------- error histograms
# Three sources of error, each drawn per class (one class per panel) with the specification's
# limits: written tables vs the kit's (per cell and table type; the limit is on the median),
# tables vs fresh SPICE at off-grid points (unseen gate), pin capacitance vs fresh SPICE (pincap).
SOURCES = ("arc vs kit", "arc vs SPICE", "pin vs SPICE")
SOURCE_FILE = {"arc vs kit": "arc_vs_kit", "arc vs SPICE": "arc_vs_spice", "pin vs SPICE": "pin_vs_spice"}


def source_limits(kind):
    """Per source: the relative limit, the absolute floor and its unit (None where the
    specification has none), and what the limit applies to (Icmil specification, [accuracy])."""
    acc = spec.accuracy()
    return {
        "arc vs kit": dict(rel=float(acc[f"kit_median_rel_{kind}"]), abs=None, unit=None, on="median",
                           cite=f"kit_median_rel_{kind}"),
        "arc vs SPICE": dict(rel=float(acc["unseen_rel"]), abs=float(acc["unseen_abs_ps"]), unit="ps",
                             on="worst", cite="unseen_rel, unseen_abs_ps"),
        "pin vs SPICE": dict(rel=float(acc["pin_cap_rel"]), abs=float(acc["pin_cap_abs_fF"]), unit="fF",
                             on="worst", cite="pin_cap_rel, pin_cap_abs_fF"),
    }


def _gate(name, corner, kind):
    p = build_dir() / "gates" / f"{name}_{corner}_{kind}.json"
    if not p.is_file():
        raise IcmilError(f"gate result missing: {p} (run the gate first)")
    try:
        return json.loads(p.read_text())
    except ValueError:
        raise IcmilError(f"gate result does not parse: {p}") from None


def _short(cell):
    return cell.split("_ASAP7_")[0]


def _num(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


# Classes of arc beyond the per-cell ones (an arc may belong to several): its kind of arc and
# whether its cell has two outputs. Classes of pin beyond the per-cell ones: how the held-output
# part of the pin is held, and pins of two-output cells.
ARC_KINDS = {"one-state": "one-state arcs (no when)", "when": "when arcs", "default": "default arcs",
             "non_unate": "non_unate arcs", "two-output": "arcs of two-output cells"}
PIN_KINDS = {"holding": "pins with a holding side state", "source": "pins held by a source",
             "two-output": "pins of two-output cells"}


class Results:
    """The characterisation results of one corner and netlist kind, read once per cell from
    build/<corner>/<kind>/<cell>.json (or given): its arcs and pins as the report classes them."""

    def __init__(self, corner, kind, given=None):
        self.corner, self.kind = corner, kind
        self.cache = {r["cell"]: r for r in (given or [])}

    def get(self, cell):
        if cell not in self.cache:
            p = build_dir() / self.corner / self.kind / f"{cell}.json"
            if not p.is_file():
                raise IcmilError(f"characterisation result missing: {p} (the gate results name {cell})")
            try:
                self.cache[cell] = json.loads(p.read_text())
            except ValueError:
                raise IcmilError(f"characterisation result does not parse: {p}") from None
        return self.cache[cell]

    def arc_kinds(self, cell, item):
        """The ARC_KINDS keys of the arc a gate item names: by its output, related_pin, when and
        timing_sense where the item carries them; else by its "arc" label matched against each
        result arc's label (ArcKey.label() or that label with " (default)"), narrowed by the item's
        "arc_kind" (when | default | unconditional) and, for a `when` arc, its side state
        ("side_inputs" or "state"); where that leaves none, the same narrowing of every arc of the
        pins a bare "<pin>-><output>" names. The item must name exactly one arc of the result."""
        r = self.get(cell)
        arcs = r.get("arcs")
        if not isinstance(arcs, list) or not arcs:
            raise IcmilError(f"{cell} ({self.corner} {self.kind}): no arcs in its result")
        keyed = {k: item[k] for k in ("output", "related_pin", "when", "timing_sense") if k in item}
        if {"output", "related_pin"} <= set(keyed):
            hits = [a for a in arcs if all(a.get(k) == v for k, v in keyed.items())]
        else:
            label = str(item.get("arc") or "")
            full = {id(a): ArcKey(a["output"], a["related_pin"], a.get("when"), a["timing_sense"]).label()
                    for a in arcs}
            exact = [a for a in arcs if label in (full[id(a)], f"{full[id(a)]} (default)")]
            bare = [a for a in arcs if label == f"{a['related_pin']}->{a['output']}"]
            hits = self._of_kind(cell, item, exact) or self._of_kind(cell, item, bare)
        if len(hits) != 1:
            raise IcmilError(f"{cell} ({self.corner} {self.kind}): item {item.get('item')!r} names "
                             f"{len(hits)} arcs of the characterisation result")
        a = hits[0]
        out = ["when" if a.get("when") else "default" if a.get("default_from") is not None else "one-state"]
        if a["timing_sense"] == "non_unate":
            out.append("non_unate")
        if len(r.get("outputs", [])) > 1:
            out.append("two-output")
        return out

    @staticmethod
    def _of_kind(cell, item, arcs):
        """The arcs of the item's "arc_kind" (all where it has none), a `when` arc narrowed to
        the item's side state."""
        kind = item.get("arc_kind")
        if kind == "when":
            arcs = [a for a in arcs if a.get("when")]
            state = item.get("side_inputs") or item.get("state")
            if state is not None:
                want = parse_state(state)
                arcs = [a for a in arcs if a.get("state") is not None and parse_state(a["state"]) == want]
        elif kind == "default":
            arcs = [a for a in arcs if not a.get("when") and a.get("default_from") is not None]
        elif kind in ("unconditional", "one-state"):
            arcs = [a for a in arcs if not a.get("when") and a.get("default_from") is None]
        elif kind is not None:
            raise IcmilError(f"{cell}: item {item.get('item')!r}: arc_kind {kind!r} is none of when, "
                             f"default, unconditional")
        return arcs

    def pin_kinds(self, cell, pin):
        r = self.get(cell)
        try:
            runs = [s["kind"] for e in ("rise", "fall") for s in r["caps"][pin][e]]
        except (KeyError, TypeError):
            raise IcmilError(f"{cell} ({self.corner} {self.kind}): no pin-capacitance runs of {pin} "
                             f"in its result") from None
        out = ["holding" if "holding" in runs else "source"]
        if len(r.get("outputs", [])) > 1:
            out.append("two-output")
        return out


def error_classes(corner, kind, results=None):
    """{(source, class): {'rel': [|relative error|], 'abs': [|error|] (SPICE sources), 'ratio':
    [error / allowed] (SPICE sources), 'unmeasured': n}} from the gate results of this corner and
    netlist kind. Classes: per cell and table type (arcs) and per cell and pin (pins); and, read
    from the characterisation results (results: a Results, else read from the build), per kind of
    arc and table type (ARC_KINDS: one-state, when, default and non_unate arcs, arcs of two-output
    cells) and per kind of pin (PIN_KINDS). Against the kit, the kinds of arc hold the kit_median
    gate's per-arc medians ("arc_medians"; classes "... (arc medians)"), or its point errors where
    a point_errors key names the arc (cell:arc:table)."""
    res = results or Results(corner, kind)
    classes = defaultdict(lambda: dict(rel=[], abs=[], ratio=[], unmeasured=0))
    km = _gate("kit_median", corner, kind)
    if not isinstance(km.get("point_errors"), dict) or not km["point_errors"]:
        raise IcmilError(f"kit_median {corner} {kind}: no point_errors in its result")
    for key, errs in km["point_errors"].items():
        parts = key.split(":")
        if len(parts) == 2:
            (cell, table), kinds = parts, []
        elif len(parts) == 3:
            cell, arc, table = parts
            kinds = res.arc_kinds(cell, {"item": key, "arc": arc})
        else:
            raise IcmilError(f"kit_median {corner} {kind}: point_errors key {key!r} is not "
                             f"cell:table or cell:arc:table")
        vals = [abs(float(e)) for e in errs]
        for name in [_short(cell)] + [ARC_KINDS[k] for k in kinds]:
            classes[("arc vs kit", f"{name} {table}")]["rel"].extend(vals)
    # per-arc medians ("<cell> <arc label>": {table type: median}), where the gate writes them:
    # one value per arc in the classes of its kind of arc
    arc_medians = km.get("arc_medians", {})
    if not isinstance(arc_medians, dict):
        raise IcmilError(f"kit_median {corner} {kind}: arc_medians does not read")
    for key, ms in arc_medians.items():
        cell, _, label = key.partition(" ")
        if not isinstance(ms, dict):
            raise IcmilError(f"kit_median {corner} {kind}: arc_medians[{key!r}] does not read")
        for k in res.arc_kinds(cell, {"item": key, "arc": label}):
            for table, m in ms.items():
                classes[("arc vs kit", f"{ARC_KINDS[k]} {table} (arc medians)")]["rel"].append(abs(float(m)))
    for it in _gate("unseen", corner, kind)["items"]:
        if "table" not in it or "cell" not in it or "points" not in it:
            continue
        names = [_short(it["cell"])] + [ARC_KINDS[k] for k in res.arc_kinds(it["cell"], it)]
        for name in names:
            c = classes[("arc vs SPICE", f"{name} {it['table']}")]
            for pt in it.get("points", []):
                if _num(pt.get("rel_error")) and _num(pt.get("error_ps")):
                    c["rel"].append(abs(pt["rel_error"]))
                    c["abs"].append(abs(pt["error_ps"]))
                    c["ratio"].append(pt["ratio"] if _num(pt.get("ratio")) else float("nan"))
                else:
                    c["unmeasured"] += 1
    for it in _gate("pincap", corner, kind)["items"]:
        if "pin" not in it or "cell" not in it or it.get("check") == "charge_split":
            continue
        names = [f"{_short(it['cell'])} {it['pin']}"] + \
            [PIN_KINDS[k] for k in res.pin_kinds(it["cell"], it["pin"])]
        for name in names:
            c = classes[("pin vs SPICE", name)]
            if _num(it.get("rel_error")) and _num(it.get("error_fF")):
                c["rel"].append(abs(it["rel_error"]))
                c["abs"].append(abs(it["error_fF"]))
                c["ratio"].append(it["ratio"] if _num(it.get("ratio")) else float("nan"))
            else:
                c["unmeasured"] += 1
    return dict(classes)


def class_figure(source, c, lim):
    """(figure, figure / limit) of one class: the median |relative error| against the kit median
    limit, or the greatest error / allowed (5 % or the floor, whichever is larger) for SPICE."""
    if not c["rel"]:
        return None, None
    if lim["on"] == "median":
        m = float(np.median(c["rel"]))
        return m, m / lim["rel"]
    q = max(c["ratio"])
    return max(c["rel"]), q


def axis_range(values, limit):
    """(0, upper) of an |error| axis: the limit and every value inside, never below zero."""
    top = max([limit] + [float(v) for v in values])
    return 0.0, top * 1.12


def histogram_text(corner, all_classes):
    lines = [f"Error histograms, {corner} corner: count of |relative error| per bin; max |rel| and "
             f"max |abs| per class; limits: Icmil specification, [accuracy]",
             "bins: " + " ".join(f"<{b:g}" if b != float('inf') else ">=0.25" for b in BINS[1:])]
    for kind, cl in all_classes.items():
        lims = source_limits(kind)
        for src in SOURCES:
            lim = lims[src]
            lim_txt = (f"median |rel| <= {lim['rel']:.0%}" if lim["on"] == "median" else
                       f"each |error| <= {lim['rel']:.0%} or {lim['abs']:g} {lim['unit']}, whichever is larger")
            lines.append(f"\n[{kind} netlists, {src}: limit {lim_txt} ({lim['cite']})]")
            for (s, name), c in sorted(cl.items()):
                if s != src:
                    continue
                n = len(c["rel"])
                fig, ratio = class_figure(src, c, lim)
                head = f"{name:28s} n={n:4d}"
                if n:
                    head += f" max|rel|={max(c['rel']):.4f}"
                    if c["abs"]:
                        head += f" max|abs|={max(c['abs']):.4g} {lim['unit']}"
                    if lim["on"] == "median":
                        head += f" median={fig:.4f}"
                    head += f" figure/limit={ratio:.3f}  {histogram_line(c['rel'])}"
                if c["unmeasured"]:
                    head += f"  unmeasured={c['unmeasured']}"
                lines.append(head)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------- the kit, per arc
KIT_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kit_arc_rows(km, limit):
    """[(cell, arc label, {table: median}, largest median / limit)] of a kit_median result's
    "arc_medians" ("<cell> <arc label>": {table: median}), the largest ratio first (in the
    order of the names on ties)."""
    am = km.get("arc_medians")
    if not isinstance(am, dict) or not am:
        raise IcmilError("no arc_medians in its result")
    rows = []
    for key in sorted(am):
        cell, _, arc = key.partition(" ")
        ms = am[key]
        if not isinstance(ms, dict) or not ms or not all(_num(v) for v in ms.values()):
            raise IcmilError(f"arc_medians[{key!r}] does not read")
        rows.append((cell, arc, ms, max(abs(float(v)) for v in ms.values()) / limit))
    rows.sort(key=lambda r: -r[3])
    return rows


def kit_screen_items(km):
    """The kit_median result's screened entries (items of check "kit_screen"); IcmilError when
    the result has no "screen" record (a result of the gate before its entry screen)."""
    if not isinstance(km.get("screen"), dict):
        raise IcmilError("no screen record in its result")
    return [i for i in km.get("items", []) if isinstance(i, dict) and i.get("check") == "kit_screen"]


def _fmt(v, f):
    return f"{v:{f}}" if _num(v) else "n/a"


def kit_arc_text(corner, kinds=NETLIST_KINDS):
    """Per netlist kind, from the kit_median result: every compared arc's median per table type,
    the largest first, with the largest as a fraction of the limit (reported per arc, judged per
    cell and table type: Icmil specification, [accuracy] kit_median_scope), so that one arc far
    from the kit shows by name; and every entry the gate's screen judged by the reference (Icmil
    specification, [accuracy] kit_screen_rel), with its figures and verdict."""
    lines = []
    acc = spec.accuracy()
    for kind in kinds:
        km = _gate("kit_median", corner, kind)
        limit = float(acc[f"kit_median_rel_{kind}"])
        try:
            rows = kit_arc_rows(km, limit)
            screened = kit_screen_items(km)
        except IcmilError as e:
            raise IcmilError(f"kit_median {corner} {kind}: {e}") from None
        lines.append(f"\n[{kind} netlists, arc vs kit per arc: median |rel| of each compared arc per "
                     f"table type, the largest first; reported per arc, judged per cell and table "
                     f"type: limit {limit:.0%} (Icmil specification, [accuracy] "
                     f"kit_median_rel_{kind})]")
        for cell, arc, ms, ratio in rows:
            vals = " ".join(f"{t}={abs(float(ms[t])):.4f}" if t in ms else f"{t}=n/a"
                            for t in KIT_TABLES)
            flag = "  <- over the limit on its own" if ratio > 1 else ""
            lines.append(f"{_short(cell)} {arc:32s} {vals} max/limit={ratio:.3f}{flag}")
        lines.append(f"\n[{kind} netlists, kit screen: entries more than "
                     f"{float(acc['kit_screen_rel']):.0%} and {float(acc['unseen_abs_ps']):g} ps "
                     f"from the kit's, judged by the reference within "
                     f"{float(acc['unseen_rel']):.0%} or {float(acc['unseen_abs_ps']):g} ps, "
                     f"whichever is larger (Icmil specification, [accuracy] kit_screen_rel, "
                     f"unseen_rel, unseen_abs_ps)]")
        if not screened:
            lines.append("no entry screened")
        for it in screened:
            verdict = "confirmed" if it.get("passed") else "NOT confirmed"
            lines.append(f"{it.get('item')}: written {_fmt(it.get('written_ps'), '.4g')} ps, kit "
                         f"{_fmt(it.get('kit_ps'), '.4g')} ps, reference "
                         f"{_fmt(it.get('ref_ps'), '.4g')} ps, error "
                         f"{_fmt(it.get('error_ps'), '.3g')} ps (allowed "
                         f"{_fmt(it.get('allowed_ps'), '.3g')} ps), state {it.get('state', 'n/a')}: "
                         f"{verdict}" + (f" ({it['error']})" if not it.get("passed")
                                         and it.get("ref_ps") is None and it.get("error") else ""))
    return "\n".join(lines) + "\n"


def _limit_line(ax, x, label):
    ax.axvline(x, color="tab:red", lw=1.4)
    ax.text(x, 0.97, f" {label}", color="tab:red", fontsize=7, va="top", ha="left",
            transform=ax.get_xaxis_transform())


def _hist_panel(ax, values, limit, scale, xlabel, title, limit_label, median=None, unmeasured=0):
    vals = np.asarray(values, float) * scale
    lo, hi = axis_range(vals, limit * scale)
    if len(vals):
        ax.hist(vals, bins=np.linspace(lo, hi, 21), color="tab:blue", alpha=0.8)
    else:
        ax.text(0.5, 0.5, "no measured value", ha="center", va="center", transform=ax.transAxes, fontsize=8)
    _limit_line(ax, limit * scale, limit_label)
    if median is not None:
        ax.axvline(median * scale, color="black", ls="--", lw=1)
        ax.text(median * scale, 0.80, f" median {median * scale:.1f} %", fontsize=7, va="top",
                transform=ax.get_xaxis_transform())
    ax.set_xlim(lo, hi)
    ax.yaxis.get_major_locator().set_params(integer=True)
    unit = xlabel[xlabel.rindex("(") + 1:xlabel.rindex(")")]
    most = f"max {max(vals):.3g} {unit}" if len(vals) else "none"
    ax.set_title(f"{title}: {most}" + (f" ({unmeasured} unmeasured)" if unmeasured else ""), fontsize=8)
    ax.set_xlabel(xlabel, fontsize=7)
    ax.tick_params(labelsize=7)


def _source_figure(plt, kind, src, cl, lim, path):
    names = sorted(n for s, n in cl if s == src)
    if not names:
        raise IcmilError(f"{kind} {src}: no class in the gate results")
    per_class = 1 if lim["abs"] is None else 2
    cols = 4 * per_class if per_class == 2 else 4
    per_row = cols // per_class
    rows = math.ceil(len(names) / per_row)
    height = 2.3 * rows + 0.6
    fig, axes = plt.subplots(rows, cols, figsize=(2.6 * cols, height), squeeze=False)
    for ax in axes.ravel():
        ax.set_visible(False)
    for k, name in enumerate(names):
        c = cl[(src, name)]
        r, col = divmod(k, per_row)
        ax = axes[r][col * per_class]
        ax.set_visible(True)
        med = float(np.median(c["rel"])) if lim["on"] == "median" and c["rel"] else None
        _hist_panel(ax, c["rel"], lim["rel"], 100, "|relative error| (%)", name,
                    f"{lim['rel']:.0%}" + (" (median)" if lim["on"] == "median" else ""), median=med,
                    unmeasured=c["unmeasured"])
        ax.set_ylabel("points", fontsize=7)
        if per_class == 2:
            ax = axes[r][col * per_class + 1]
            ax.set_visible(True)
            _hist_panel(ax, c["abs"], lim["abs"], 1, f"|error| ({lim['unit']})", f"{name}, absolute",
                        f"{lim['abs']:g} {lim['unit']}")
    if lim["on"] == "median":
        sub = (f"{kind} netlists, {src}: per point |written - shipped| / |shipped|; limit on each "
               f"class's median: {lim['rel']:.0%} (Icmil specification, [accuracy] {lim['cite']})")
    else:
        sub = (f"{kind} netlists, {src}: each value passes within {lim['rel']:.0%} or {lim['abs']:g} "
               f"{lim['unit']}, whichever is larger (Icmil specification, [accuracy] {lim['cite']}); "
               f"left: relative, right: absolute")
    fig.suptitle("\n".join(textwrap.wrap(sub, width=int(24 * cols))), fontsize=10)
    # Fixed margins (inches turned into fractions of this figure): tight_layout on these figures of
    # up to 146 panels took 48 s of the 138 s the TT histograms took (cProfile, 2026-12-17).
    fig.subplots_adjust(left=0.45 / (2.6 * cols), right=1 - 0.1 / (2.6 * cols), bottom=0.45 / height,
                        top=1 - 1.1 / height, wspace=0.35, hspace=0.75)
    fig.savefig(path, dpi=100)
    plt.close(fig)


def _overview_figure(plt, all_classes, path):
    kinds = list(all_classes)
    most = max([len([n for s, n in all_classes[k] if s == src]) for k in kinds for src in SOURCES] + [1])
    per_kind = max(5.5, 0.17 * most + 1.5)      # a readable row per class in the fullest panel
    fig, axes = plt.subplots(len(kinds), len(SOURCES), figsize=(18, per_kind * len(kinds)), squeeze=False)
    for i, kind in enumerate(kinds):
        lims = source_limits(kind)
        for j, src in enumerate(SOURCES):
            ax, lim = axes[i][j], lims[src]
            names = sorted(n for s, n in all_classes[kind] if s == src)
            ratios = [class_figure(src, all_classes[kind][(src, n)], lim)[1] for n in names]
            vals = [r if r is not None else 0.0 for r in ratios]
            colours = ["tab:gray" if r is None else ("tab:red" if r > 1 else "tab:blue") for r in ratios]
            y = np.arange(len(names))
            ax.barh(y, vals, color=colours)
            for yy, r in zip(y, ratios):
                if r is not None:
                    ax.text(r, yy, f" {r:.2f}", va="center", fontsize=7)
            ax.set_yticks(y, [n + (" (none)" if r is None else "") for n, r in zip(names, ratios)], fontsize=7)
            ax.invert_yaxis()
            _limit_line(ax, 1.0, "limit")
            ax.set_xlim(*axis_range(vals, 1.0))
            what = ("class median / median limit " + f"{lim['rel']:.0%}" if lim["on"] == "median" else
                    f"worst error / allowed ({lim['rel']:.0%} or {lim['abs']:g} {lim['unit']})")
            ax.set_xlabel(what, fontsize=8)
            ax.set_title(f"{kind}: {src}", fontsize=10)
            ax.tick_params(axis="x", labelsize=7)
    fig.suptitle("Each class's figure as a fraction of its limit (Icmil specification, [accuracy]); "
                 "red: over the limit. Per-class histograms: error_histograms_<corner>_<kind>_<source>.png",
                 fontsize=10)
    fig.tight_layout(rect=(0, 0, 1, 1 - 0.4 / (per_kind * len(kinds))))
    fig.savefig(path, dpi=100)
    plt.close(fig)


def histograms(corner, out_dir, kinds=NETLIST_KINDS, results=None):
    """error_histograms_<corner>.txt, the overview error_histograms_<corner>.png and one PNG per
    netlist kind and source, error_histograms_<corner>_<kind>_<source>.png; returns their paths.
    results: {kind: Results} (default: read from the build)."""
    all_classes = {kind: error_classes(corner, kind, (results or {}).get(kind)) for kind in kinds}
    txt = out_dir / f"error_histograms_{corner}.txt"
    txt.write_text(histogram_text(corner, all_classes) + kit_arc_text(corner, kinds))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    written = [txt, out_dir / f"error_histograms_{corner}.png"]
    _overview_figure(plt, all_classes, written[1])
    for kind, cl in all_classes.items():
        lims = source_limits(kind)
        for src in SOURCES:
            p = out_dir / f"error_histograms_{corner}_{kind}_{SOURCE_FILE[src]}.png"
            _source_figure(plt, kind, src, cl, lims[src], p)
            written.append(p)
    return written


def calculator_report(corner, kind, cells, out, verilog=None, top=None):
    """The calculator's per-arc delay and slew report (icmil.calc) of the corner's library on the
    given netlist, or on the one the dcalc gate chooses for the library's cells
    (icmil.gates.dcalc.choose_netlist): build/reports/dcalc_<corner>_<kind>.csv and .txt."""
    from . import calc, liberty_io
    lib = library_path(build_dir(), corner, kind, cells)
    if not lib.is_file():
        raise IcmilError(f"library missing: {lib} (the merged library of these cells)")
    if verilog is None:
        from .gates import dcalc
        verilog, top, _ = dcalc.choose_netlist([set(liberty_io.cell_names(lib.read_text()))])
    rc = calc.main(["--liberty", str(lib), "--verilog", str(verilog), "--top", top,
                    "--out", str(out / f"dcalc_{corner}_{kind}.csv")])
    if rc:
        raise IcmilError(f"calculator failed on {lib} with {verilog}")
    wires_report(lib, corner, kind, out)


def wires_report(lib, corner, kind, out):
    """The calculator's report with wires: for every SPEF the project commits (tests/cases/*.spef,
    with the netlist of the same stem) whose cells the library holds, in both modes (lumped:
    wire capacitance + the receivers' pin capacitance; ceff: effective capacitance and Elmore
    wires): build/reports/dcalc_<corner>_<kind>_<design>_<mode>.csv (and its _wires.csv). A SPEF
    whose netlist uses a cell the library does not hold is skipped here and named in the returned
    list (the dcalc gate lists it)."""
    from . import calc, liberty_io, verilog
    from .gates import dcalc
    have = set(liberty_io.cell_names(Path(lib).read_text()))
    skipped = []
    for d in dcalc.spef_designs():
        mods = verilog.parse_text(d.verilog.read_text(), str(d.verilog))
        cells = {i.cell for i in mods[d.top].instances}
        if not cells <= have:
            skipped.append((d.name, sorted(cells - have)))
            continue
        for mode in ("lumped", "ceff"):
            rc = calc.main(["--liberty", str(lib), "--verilog", str(d.verilog), "--top", d.top,
                            "--spef", str(d.spef), "--mode", mode,
                            "--out", str(out / f"dcalc_{corner}_{kind}_{d.name}_{mode}.csv")])
            if rc:
                raise IcmilError(f"calculator failed on {lib} with {d.verilog} and {d.spef} ({mode})")
    return skipped


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="TT")
    ap.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS),
                    help="the corner's cells (default: the Makefile's default list); the merged "
                         "library of this list is the one reported on")
    ap.add_argument("--netlist", choices=NETLIST_KINDS, help="one netlist kind only (default: both)")
    ap.add_argument("--verilog", help="netlist of the calculator report (default: the one the dcalc "
                                      "gate chooses for the library)")
    ap.add_argument("--top", help="top module of --verilog")
    ap.add_argument("--charge-split-only", action="store_true",
                    help="write the charge-split and Miller-vs-slew reports only (make gates: pincap reads them)")
    a = ap.parse_args(argv)
    out = build_dir() / "reports"
    out.mkdir(parents=True, exist_ok=True)
    kinds = [a.netlist] if a.netlist else list(NETLIST_KINDS)
    try:
        spec.corner(a.corner)
        all_results = {}
        for kind in kinds:
            results = []
            for cell in a.cells:
                p = build_dir() / a.corner / kind / f"{cell}.json"
                if not p.is_file():
                    raise IcmilError(f"characterisation result missing: {p}")
                try:
                    results.append(json.loads(p.read_text()))
                except ValueError:
                    raise IcmilError(f"characterisation result does not parse: {p}") from None
            all_results[kind] = Results(a.corner, kind, results)
            write_csv(out / f"charge_split_{a.corner}_{kind}.csv", charge_split_rows(results))
            mrows = miller_vs_slew_rows(results)
            write_csv(out / f"miller_vs_slew_{a.corner}_{kind}.csv", mrows)
            (out / f"miller_vs_slew_{a.corner}_{kind}.txt").write_text(miller_vs_slew_text(mrows))
            if not a.charge_split_only:
                calculator_report(a.corner, kind, a.cells, out, a.verilog, a.top)
        if not a.charge_split_only:
            histograms(a.corner, out, kinds, all_results)
    except (IcmilError, KeyError, TypeError) as e:
        what = f"a result lacks {e}" if isinstance(e, KeyError) else str(e)
        print(f"icmil reports: {what}", file=sys.stderr)
        return 1
    print(f"reports written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
