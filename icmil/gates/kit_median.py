"""Kit-median gate: the written tables against the kit's shipped tables of the same corner.

Per cell and table type (cell_rise, cell_fall, rise_transition, fall_transition), pooled over the
cell's compared arcs (`when` arcs and default arcs alike), the median of |written - shipped| /
|shipped| over every grid point must be within kit_median_rel_extracted (extracted netlists) or
kit_median_rel_plain (plain netlists) (Icmil specification, [accuracy]; scope: per cell, per table
type). Which index is the input slew and which the output load is read from each table's
lu_table_template (icmil.reference.judge.table_axes) in both libraries, so the two grids are
compared slew with slew and load with load, and the values point by point at the same (slew, load).

Which shipped arc a written arc is compared with: the one of the same related pin, output pin and
timing_type whose `when` is equal BY LOGIC (both texts read with the reference's own parser,
icmil.reference.logic.parse_function, and their truth tables compared over the cell's inputs other
than the related pin: the kit writes "(A2 * B1 * !B2)", the product "A2 & B1 & !B2"); an arc
without `when` (a default arc, or the one arc of a pin with a single sensitising state) is
compared with the kit's arc without `when`. The timing senses must agree.

What must exist is walked from the written cell's functions with the reference's own logic, not
from what the product wrote: every arc a function needs (logic.missing_arcs), and per arc of a
pin, every side state in which the pin switches the output (its sensitising states): a pin with
one such state has one arc without `when`; a pin with several has one `when` arc per state, with
that state's sense, and a default arc without `when` whose sense is the states' common sense, or
non_unate where they disagree. Each such arc missing, of the wrong sense, or a written arc that is
none of them (a `when` that is no sensitising state, an arc from a pin the function does not read
or from an output pin) fails as an item naming the cell and arc. The written function must equal
the kit's by logic.

Reported, not judged (the result's "listed" rows, with the reason): a written arc the kit has no
counterpart of (XOR2's default arc: the kit has none), and the kit's arcs from an output pin
(FAx1's CON->SN arcs, timing_type combinational_rise/fall): the product builds no arc from an
output pin by design (its arcs start at input pins only). Every other shipped arc without a written counterpart fails.
A cell whose arcs cannot be compared (grid differs, a table missing or unreadable, a `when` or
function that does not parse) fails as an item naming the cell and arc.
The shipped tables are only read here, never written anywhere. Each shipped file is read whole
(shipped_text): a file missing, unreadable (a cut gzip stream) or cut short (braces that do not
balance, no closing brace of its library group at its end) fails every cell read from it.

Per arc (reported, not judged: the specification's scope stays per cell and table type): the
median of each compared arc and table type ("arc_medians", "per_arc" with each median's ratio to
the limit), so that one arc far from the kit shows by name where the pooled median does not move;
the summary names the worst.

The entry screen (Icmil specification, [accuracy] kit_screen_rel, judged with unseen_rel and
unseen_abs_ps): every written entry more than kit_screen_rel and more than unseen_abs_ps from the
kit's same entry (same arc as above, same table type, same grid point) is simulated by the
reference (icmil.reference.cell) at that grid point, in the arc's side state read as the unseen
gate reads it (see the block text at screen_entries), and judged with the unseen bound
max(unseen_rel * |ref|, unseen_abs_ps). One item per screened entry (check "kit_screen") naming
cell, arc, table, slew, load, written, kit and reference values: the reference confirming it
passes, not confirming it (or a run that fails) fails the gate. A screen, not a pass mark: the
kit's value only selects the entries.

Summary: first the verdict figure (the largest, over the items, of the error as a fraction of its
bound: a median over its limit, a screened entry's error over its allowed error, with that item;
"worst_ratio_to_limit" in the result), then the worst per-cell and per-arc medians and the screen's
worst relative and absolute errors against the reference.

CLI: python -m icmil.gates.kit_median [--liberty L] --netlist extracted --corner TT [--workers 3]
"""
import itertools
import math
import re
import resource
import sys
import time
import zlib
from pathlib import Path

import numpy as np

from .. import IcmilError, build_dir, kit, liberty_io, spec
from ..cellmodel import TABLE_TYPES, CellModel
from ..reference import cell as refcell
from ..reference import judge as refjudge
from ..reference import logic, sim
from . import unseen
from .tools import base_parser, check_inputs, gate_main

GATE = "kit_median"
TABLE_KEYS = TABLE_TYPES
OUTPUT_PIN_WHY = ("arc from the output pin {rel}: not built by design (the product's arcs start "
                  "at input pins only); the kit's {n} timing group(s) {rel}->{out} ({types}) are not "
                  "compared")
NO_COUNTERPART_WHY = ("the kit has no arc {what}: reported, not judged ({n} table(s) written, "
                      "none compared)")


def limit_for(kind):
    acc = spec.accuracy()
    return float(acc[f"kit_median_rel_{kind}"])


# ----------------------------------------------------------------------------- logic of `when`

def truth_table(text, variables, what):
    """Tuple of 0/1 of a Boolean text (a `when` or a function) over every assignment of
    `variables` (binary count order, the first variable most significant), read with the
    reference's own parser. IcmilError when it does not parse or names another pin."""
    e = logic.parse_function(text)
    stray = [p for p in e.pins() if p not in variables]
    if stray:
        raise IcmilError(f"{what} {text!r} names {', '.join(stray)}, none of "
                         f"{', '.join(variables) or 'no pin'}")
    return tuple(e.evaluate(dict(zip(variables, bits)))
                 for bits in itertools.product((0, 1), repeat=len(variables)))


def minterm(state, variables):
    """Truth table (over `variables`) of the one side state {pin: bit}."""
    return tuple(int(all(bits[i] == state[v] for i, v in enumerate(variables)))
                 for bits in itertools.product((0, 1), repeat=len(variables)))


def state_label(state):
    return " & ".join(p if b else f"!{p}" for p, b in state.items())


def arc_label(arc, has_when_arcs):
    """'A1->Y when A2 & B1 & !B2', 'A1->Y (default)' for an arc without `when` among arcs of the
    same pins that have one, 'A->Y' for the one arc of a pin."""
    lab = arc.key.label()
    return lab + (" (default)" if arc.when is None and has_when_arcs else "")


def required_states(written):
    """{(related pin, output): [(state {side pin: bit}, positive)]} for every arc the written
    cell's functions need (logic.required_arcs), with every side state (over the cell's inputs
    other than the related pin) in which the pin switches the output; read with the reference's
    own parser. IcmilError when a function does not read."""
    ins = [p for p, d in written["pins"].items() if d.get("direction") == "input"]
    out = {}
    for rel, o in logic.required_arcs(written):
        e = logic.parse_function(str(written["pins"][o]["function"]))
        side = [p for p in ins if p != rel]
        states = []
        for bits in itertools.product((0, 1), repeat=len(side)):
            st = dict(zip(side, bits))
            lo, hi = e.evaluate({**st, rel: 0}), e.evaluate({**st, rel: 1})
            if lo != hi:
                states.append((st, hi == 1))
        out[(rel, o)] = states
    return out


# ----------------------------------------------------------------------------- arcs

def arc_problems(written, shipped):
    """[(arc label, reason)] for each arc the written cell's functions require without a timing
    group (logic.missing_arcs), per side state (see required_states): each `when` arc or default
    arc missing or of the wrong sense, each written arc that is none of the required ones; and a
    written function that differs from the kit's by logic. IcmilError when the written cell's
    functions cannot be read."""
    name = written["name"]
    missing = logic.missing_arcs(written)        # IcmilError on an unreadable function
    problems = []
    for rel, out in logic.required_arcs(written):
        msg = [m for m in missing if f" arc {rel}->{out} " in m]
        if msg:
            problems.append((f"{rel}->{out}", msg[0]))
    wm, _ = _model(written)
    ins = list(wm.inputs)
    # the written function against the kit's, by logic over the written cell's inputs
    s_ins = [p for p, d in shipped["pins"].items() if d.get("direction") == "input"]
    if sorted(s_ins) != sorted(ins):
        problems.append((None, f"{name}: input pins {', '.join(ins)} where the kit has "
                               f"{', '.join(s_ins)}"))
    else:
        for out in wm.outputs:
            sf = shipped["pins"].get(out, {}).get("function")
            wf = written["pins"][out].get("function")
            if sf is None:
                problems.append((None, f"{name}: output {out} has no function in the kit's cell"))
                continue
            if truth_table(str(wf), ins, f"{name} function of {out}") != \
                    truth_table(str(sf), ins, f"{name} kit function of {out}"):
                problems.append((None, f"{name}: function of {out} ({wf}) differs from the kit's "
                                       f"({sf}) by logic"))
    req = required_states(written)
    for (rel, out), states in req.items():
        arcs = wm.arcs_between(rel, out)
        if not arcs:
            continue                         # reported above as a missing arc
        side = [p for p in ins if p != rel]
        conds = [a for a in arcs if a.when is not None]
        plain = [a for a in arcs if a.when is None]
        if len(states) == 1:
            st, pos = states[0]
            want = "positive_unate" if pos else "negative_unate"
            if len(plain) != 1:
                problems.append((f"{rel}->{out}", f"{name}: {rel} switches {out} in one side state "
                                 f"({state_label(st) or 'no side input'}): one arc without `when` "
                                 f"expected, {len(plain)} written"))
            elif plain[0].timing_sense != want:
                problems.append((f"{rel}->{out}", f"{name} {rel}->{out}: timing_sense "
                                 f"{plain[0].timing_sense}, the function gives {want}"))
            for a in conds:
                problems.append((a.key.label(), f"{name} {a.key.label()}: a `when` arc for a pin "
                                 f"with one sensitising side state (one arc without `when` expected)"))
            continue
        want_tt = {minterm(st, side): (st, "positive_unate" if pos else "negative_unate")
                   for st, pos in states}
        found = {}
        for a in conds:
            try:
                tt = truth_table(a.when, side, f"{name} {a.key.label()}: when")
            except IcmilError as e:
                problems.append((a.key.label(), str(e)))
                continue
            if tt not in want_tt:
                problems.append((a.key.label(), f"{name} {a.key.label()}: the `when` is no side "
                                 f"state in which {rel} switches {out}"))
                continue
            if tt in found:
                problems.append((a.key.label(), f"{name} {a.key.label()}: a second arc for the "
                                 f"side state {state_label(want_tt[tt][0])}"))
                continue
            found[tt] = a
            if a.timing_sense != want_tt[tt][1]:
                problems.append((a.key.label(), f"{name} {a.key.label()}: timing_sense "
                                 f"{a.timing_sense}, the function gives {want_tt[tt][1]}"))
        for tt, (st, _sense) in want_tt.items():
            if tt not in found:
                lab = f"{rel}->{out} when {state_label(st)}"
                problems.append((lab, f"{name}: arc {lab} ({rel} switches {out} in this side "
                                 f"state) has no timing group"))
        senses = {s for _, s in want_tt.values()}
        want_default = senses.pop() if len(senses) == 1 else "non_unate"
        lab = f"{rel}->{out} (default)"
        if len(plain) != 1:
            problems.append((lab, f"{name}: {rel} switches {out} in {len(states)} side states: one "
                             f"default arc without `when` expected, {len(plain)} written"))
        elif plain[0].timing_sense != want_default:
            problems.append((lab, f"{name} {lab}: timing_sense {plain[0].timing_sense}, the "
                             f"states give {want_default}"))
    for a in wm.arcs:
        if (a.related_pin, a.output) not in req:
            kind = ("an output pin" if a.related_pin in wm.outputs else
                    "a pin the function of the output does not depend on"
                    if a.related_pin in wm.inputs else "no pin of the cell")
            problems.append((a.key.label(), f"{name}: arc {a.key.label()} is from {kind}; no such "
                             f"arc is required"))
    return problems


def _model(lib_cell):
    """(CellModel, {id(arc): the arc's table dicts as liberty_io read them}): the raw tables keep
    a table that takes its indices from its template readable by judge.table_axes."""
    m = CellModel.from_liberty(lib_cell)
    raw = [(a["pin"], rel, a.get("tables", {})) for a in lib_cell.get("arcs", [])
           for rel in str(a.get("related_pin") or "").split()]
    if len(raw) != len(m.arcs) or any((o, r) != (a.output, a.related_pin)
                                      for (o, r, _), a in zip(raw, m.arcs)):
        raise IcmilError(f"{lib_cell.get('name', '?')}: the cell model's arcs do not follow its "
                         f"timing groups")
    return m, {id(a): t for a, (_, _, t) in zip(m.arcs, raw)}


def _counterparts(warc, sarcs, side, what):
    """The shipped arcs of the same pins and timing_type as `warc` whose `when` equals its `when`
    by logic over `side` (both without `when` for an arc without)."""
    hits = []
    w_tt = None if warc.when is None else truth_table(warc.when, side, f"{what}: when")
    for s in sarcs:
        if (s.related_pin, s.output, s.timing_type) != (warc.related_pin, warc.output, warc.timing_type):
            continue
        if (s.when is None) != (w_tt is None):
            continue
        if w_tt is None or truth_table(s.when, side, f"{what}: the kit's when") == w_tt:
            hits.append(s)
    return hits


def match_arcs(written, shipped):
    """Pair each written arc with its shipped counterpart (see the module text).
    Returns (pairs [(label, written tables, shipped tables)], problems [(label, reason)],
    listed [{"name", "why"}]). IcmilError when a cell does not read as a model."""
    pairs, problems, listed = _match(written, shipped)
    return [(lab, w, s) for lab, _, w, s in pairs], problems, listed


def _match(written, shipped):
    """match_arcs with each pair's written arc (cellmodel.Arc): pairs [(label, arc, written
    tables, shipped tables)]."""
    name = written["name"]
    (wm, wraw), (sm, sraw) = _model(written), _model(shipped)
    if not wm.arcs:
        raise IcmilError(f"{name}: no timing arc written")
    ins = list(wm.inputs)
    pairs, problems, listed = [], [], []
    used = set()
    for w in wm.arcs:
        has_when = any(a.when is not None for a in wm.arcs_between(w.related_pin, w.output))
        lab = arc_label(w, has_when)
        side = [p for p in ins if p != w.related_pin]
        try:
            hits = _counterparts(w, sm.arcs, side, f"{name} {lab}")
        except IcmilError as e:
            problems.append((lab, str(e)))
            continue
        if not hits:
            what = (f"{w.related_pin}->{w.output} without `when`" if w.when is None
                    else f"{lab} (by logic)")
            listed.append({"name": f"{name} {lab}",
                           "why": NO_COUNTERPART_WHY.format(what=what, n=len(w.tables))})
            continue
        if len(hits) > 1:
            problems.append((lab, f"{name} {lab}: {len(hits)} arcs of the kit have this `when` "
                             f"by logic (one expected)"))
            continue
        s = hits[0]
        used.add(id(s))
        if w.timing_sense != s.timing_sense:
            problems.append((lab, f"{name} {lab}: timing_sense {w.timing_sense} where the kit has "
                             f"{s.timing_sense}"))
            continue
        pairs.append((lab, w, wraw[id(w)], sraw[id(s)]))
    from_outputs = {}
    for s in sm.arcs:
        if id(s) in used:
            continue
        if s.related_pin in sm.outputs:
            from_outputs.setdefault((s.related_pin, s.output), []).append(s)
            continue
        has_when = any(a.when is not None for a in sm.arcs_between(s.related_pin, s.output))
        lab = arc_label(s, has_when)
        problems.append((lab, f"{name}: the kit's arc {lab} ({s.timing_sense}, "
                         f"{s.timing_type}) is not in the written library"))
    for (rel, out), arcs in sorted(from_outputs.items()):
        types = ", ".join(sorted({a.timing_type for a in arcs}))
        listed.append({"name": f"{name} {rel}->{out} (kit)",
                       "why": OUTPUT_PIN_WHY.format(rel=rel, out=out, n=len(arcs), types=types)})
    return pairs, problems, listed


def _arc_errors(name, lab, w, s, written_header, shipped_header):
    """{table type: relative errors} of one written arc's tables `w` against its shipped
    counterpart's `s` (table dicts as liberty_io reads them)."""
    out = {}
    for k in TABLE_KEYS:
        if k not in w or k not in s:
            raise IcmilError(f"{name} {lab}: table {k} missing"
                             + ("" if k in s else " in the kit's arc"))
        ws, wl, wvals = refjudge.table_axes(written_header, w[k])
        ts, tl, tvals = refjudge.table_axes(shipped_header, s[k])
        if ws != ts or wl != tl:
            raise IcmilError(f"{name} {lab} {k}: grid differs from the kit's (slew {ws} vs {ts}, "
                             f"load {wl} vs {tl})")
        wv, tv = np.array(wvals, float), np.array(tvals, float)
        if wv.shape != tv.shape or not np.all(np.isfinite(wv)) or not np.all(tv != 0):
            raise IcmilError(f"{name} {lab} {k}: values unreadable")
        out[k] = (np.abs(wv - tv) / np.abs(tv)).ravel()
    return out


def compare_arcs(written, shipped, written_header, shipped_header):
    """(errs {table type: array of relative errors pooled over the compared arcs}, per_arc
    {label: {table type: median}}, problems [(label, reason)], listed rows). Each table read as
    (slew, load) through judge.table_axes in its own library."""
    name = written["name"]
    pairs, problems, listed = match_arcs(written, shipped)
    errs = {k: [] for k in TABLE_KEYS}
    per_arc = {}
    for lab, w, s in pairs:
        try:
            e = _arc_errors(name, lab, w, s, written_header, shipped_header)
        except IcmilError as ex:
            problems.append((lab, str(ex)))
            continue
        per_arc[lab] = {k: float(np.median(v)) for k, v in e.items()}
        for k, v in e.items():
            errs[k].extend(v.tolist())
    return {k: np.array(v) for k, v in errs.items()}, per_arc, problems, listed


def compare_cell(written, shipped, written_header, shipped_header):
    """{table type: array of relative errors} over the written cell's compared arcs;
    IcmilError naming the first arc that cannot be compared (a comparison that cannot be made
    is not a pass)."""
    errs, _, problems, _ = compare_arcs(written, shipped, written_header, shipped_header)
    if problems:
        raise IcmilError(problems[0][1])
    return errs


def cell_medians(errs):
    """{table type: median of its pooled relative errors} (the figure judged per cell and table)."""
    out = {}
    for k, e in errs.items():
        if len(e) == 0:
            raise IcmilError(f"table {k}: no point to take the median of")
        out[k] = float(np.median(e))
    return out


def judge(medians, limit, problems=(), counts=None):
    """medians: {(cell, table): median rel error}; problems: [(cell, arc or None, reason)] ->
    (worst median item or None, passed, items). Every problem is a failed item. counts:
    optional {(cell, table): (arcs, points)} written into the items. Each median item carries
    its ratio to the limit ("ratio": median / limit)."""
    if not medians and not problems:
        raise IcmilError("nothing to compare")
    items = []
    for (c, t), m in sorted(medians.items()):
        it = {"cell": c, "table": t, "median_rel": m, "limit": limit, "ratio": m / limit,
              "passed": bool(m <= limit)}
        if counts and (c, t) in counts:
            it["arcs"], it["points"] = counts[(c, t)]
        items.append(it)
    worst = max(items, key=lambda i: i["median_rel"]) if items else None
    items += [{"cell": c, "arc": a, "table": None, "median_rel": None, "limit": limit,
               "passed": False, "reason": r} for c, a, r in problems]
    return worst, all(i["passed"] for i in items), items


# ----------------------------------------------------------------------------- per-arc medians

def per_arc_rows(arc_medians, limit):
    """[{cell, arc, table, median_rel, ratio_to_limit}] of every compared arc and table type,
    from {"<cell> <arc label>": {table: median}} (the cell name holds no space). Reported, not
    judged: the limit applies per cell and table type (Icmil specification, [accuracy]
    kit_median_scope); the ratio says how far one arc alone stands from it."""
    rows = []
    for key, ms in arc_medians.items():
        cell, _, arc = key.partition(" ")
        for t in TABLE_KEYS:
            if t in ms:
                rows.append({"cell": cell, "arc": arc, "table": t, "median_rel": float(ms[t]),
                             "ratio_to_limit": float(ms[t]) / limit})
    return rows


def worst_row(rows, key):
    """The row with the largest numeric rows[k][key] (the first one on ties); None when no row
    has a number there."""
    best = None
    for r in rows:
        v = r.get(key)
        if isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and \
                (best is None or v > best[key]):
            best = r
    return best


# ----------------------------------------------------------------------------- the shipped Liberty

def shipped_text(path):
    """The whole text of a shipped Liberty file. IcmilError when it is missing, does not read
    (a cut gzip stream, bytes that are no text) or is cut short: its braces do not balance, or it
    does not open with a library group and end with that group's closing brace."""
    path = Path(path)
    if not path.is_file():
        raise IcmilError(f"shipped Liberty not found: {path}")
    try:
        text = kit._read_text(path)
    except (OSError, EOFError, zlib.error, UnicodeDecodeError) as e:
        raise IcmilError(f"shipped Liberty {path} does not read: {type(e).__name__}: {e}") from None
    opens, closes = text.count("{"), text.count("}")
    if not re.match(r"\s*(/\*.*?\*/\s*)*library\s*\(", text, re.S) or opens != closes or \
            not text.rstrip().endswith("}"):
        raise IcmilError(f"shipped Liberty {path} is cut short or not one library group "
                         f"({opens} '{{' against {closes} '}}', "
                         f"{len(text)} characters ending {text.rstrip()[-40:]!r})")
    return text


def shipped_cell(name, corner):
    """(header, cell dict, path) of the cell in the shipped Liberty of the corner, read whole
    (shipped_text) and parsed by liberty_io; IcmilError naming the file when it cannot be."""
    try:
        path = kit.shipped_liberty_path(name, corner)
    except (OSError, EOFError, zlib.error, UnicodeDecodeError) as e:
        raise IcmilError(f"{name}: the shipped {corner} Liberty files do not read: "
                         f"{type(e).__name__}: {e}") from None
    lib = liberty_io.parse_text(liberty_io.slice_text(shipped_text(path), [name]))
    if name not in lib["cells"]:
        raise IcmilError(f"{name}: not in the shipped Liberty {path}")
    return lib["header"], lib["cells"][name], path


# ----------------------------------------------------------------------------- the entry screen
# Every written table entry further than kit_screen_rel from the kit's same entry and further than
# unseen_abs_ps from it is simulated by the reference (icmil.reference.cell) at that grid point
# and judged with the unseen bound max(unseen_rel * |ref|, unseen_abs_ps) (Icmil specification,
# [accuracy]). The kit's value decides nothing: it only selects the entries; the reference's run
# is the verdict. The same arc of the kit as the median's (_match: `when` by logic, default
# against default); the grid point is the written table's, which must be the kit's (else the
# arc's table already fails as a problem item). The state of each run, as the unseen gate reads
# it (icmil.gates.unseen): a `when` arc in the one sensitising state its `when` holds in
# (unseen.resolve_when); an arc without `when` of a pin with one sensitising state in that state;
# a default arc, per output edge, in the state with the largest delay at the written delay
# table's largest slew and load, from the reference's own runs there (one per state and input
# edge), the states within the unseen tolerance of it tied (unseen.tied_candidates): the edge's
# screened entries are judged in each tied state, largest delay first, and the first state in
# which all pass is taken, else the largest delay's. The input edge is the one that gives the
# table's output edge in that state by the reference's truth table.

SCREEN_CHECK = "kit_screen"
REFERENCE = refcell.CellRef          # the reference of one cell: REFERENCE(cell, kind, corner, run_root)
OUT_RISING = {"cell_rise": True, "rise_transition": True, "cell_fall": False,
              "fall_transition": False}
DELAY_OF = {"cell_rise": "cell_rise", "rise_transition": "cell_rise", "cell_fall": "cell_fall",
            "fall_transition": "cell_fall"}
PS, FF = 1e-12, 1e-15


def screen_limits():
    acc = spec.accuracy()
    return dict(screen_rel=float(acc["kit_screen_rel"]), rel=float(acc["unseen_rel"]),
                abs_ps=float(acc["unseen_abs_ps"]),
                source="Icmil specification, [accuracy] kit_screen_rel, unseen_rel, unseen_abs_ps")


def screen_entries(written, shipped, written_header, shipped_header, lim):
    """[entry] of every written table entry more than lim["screen_rel"] and more than
    lim["abs_ps"] from the kit's same entry (same arc as the median pairs it, same table type,
    same grid point). A table that cannot be compared yields none: compare_arcs fails it."""
    name = written["name"]
    pairs, _, _ = _match(written, shipped)
    tw, tk = refjudge.time_unit_s(written_header), refjudge.time_unit_s(shipped_header)
    cw = refjudge.cap_unit_f(written_header)
    out = []
    for lab, arc, wt, st in pairs:
        for k in TABLE_KEYS:
            try:
                ws, wl, wv = refjudge.table_axes(written_header, wt[k])
                ts, tl, tv = refjudge.table_axes(shipped_header, st[k])
                ds, dl, _ = refjudge.table_axes(written_header, wt[DELAY_OF[k]])
            except (KeyError, IcmilError):
                continue
            if ws != ts or wl != tl:
                continue
            for i, x in enumerate(ws):
                for j, y in enumerate(wl):
                    w_ps, k_ps = float(wv[i][j]) * tw / PS, float(tv[i][j]) * tk / PS
                    d = abs(w_ps - k_ps)
                    rel = d / abs(k_ps) if k_ps else math.inf
                    if rel > lim["screen_rel"] and d > lim["abs_ps"]:
                        out.append(dict(cell=name, arc=lab, related_pin=arc.related_pin,
                                        output=arc.output, when=arc.when, table=k, slew=x, load=y,
                                        slew_ps=x * tw / PS, load_fF=y * cw / FF, written_ps=w_ps,
                                        kit_ps=k_ps, kit_rel=rel, kit_abs_ps=d,
                                        grid_corner=(max(ds), max(dl))))
    return out


def _edge(rising):
    return "rise" if rising else "fall"


def _entry_name(e):
    return f"{e['cell']} {e['arc']} {e['table']} at {e['slew_ps']:.4g} ps, {e['load_fF']:.4g} fF"


def _entry_item(e, **extra):
    it = {"item": _entry_name(e), "check": SCREEN_CHECK}
    it.update({k: e[k] for k in ("cell", "arc", "table", "slew_ps", "load_fF", "written_ps",
                                 "kit_ps", "kit_rel", "kit_abs_ps")})
    it.update(extra)
    return it


def _failed_entry(e, why, **extra):
    return _entry_item(e, passed=False, error=why, ref_ps=None, error_ps=None, rel_error=None,
                       ratio=None, **extra)


def judge_entry(e, r, lim, state, in_rising):
    """The item of one screened entry against the reference run r (a dict of timing_point, or the
    IcmilError of a failed run) in side state `state` with input edge in_rising."""
    where = dict(state=state, input_edge=_edge(in_rising))
    if isinstance(r, Exception):
        return _failed_entry(e, f"reference run failed: {r}", **where)
    out_rising = OUT_RISING[e["table"]]
    if r["out_rising"] != out_rising:
        return _failed_entry(e, f"the reference's {e['output']} {_edge(r['out_rising'])}s in state "
                                f"{state} on the input {_edge(in_rising)}; the table is of the "
                                f"output {_edge(out_rising)}", **where)
    ref_ps = (r["transition_s"] if e["table"].endswith("transition") else r["delay_s"]) / PS
    try:
        j = refjudge.judge(e["written_ps"], ref_ps, lim["rel"], lim["abs_ps"])
    except IcmilError as ex:
        return _failed_entry(e, str(ex), **where)
    it = _entry_item(e, ref_ps=ref_ps, error_ps=j["error"], allowed_ps=j["allowed"],
                     rel_error=j["rel_error"], ratio=j["error"] / j["allowed"], passed=bool(j["ok"]),
                     verdict="confirmed" if j["ok"] else "not confirmed", **where)
    if not j["ok"]:
        it["error"] = (f"written {e['written_ps']:.4g} ps, kit {e['kit_ps']:.4g} ps, reference "
                       f"{ref_ps:.4g} ps: the reference does not confirm the written entry (error "
                       f"{j['error']:.3g} ps > allowed {j['allowed']:.3g} ps, max(unseen_rel * "
                       f"|ref|, unseen_abs_ps), {lim['source']})")
    return it


def screen(entries, header, kind, corner, lim, workers=sim.MAX_WORKERS, run_root=None,
           make_ref=None):
    """(items, stats) of the screened entries of one written library (header: its header),
    judged by the reference (see the block text above). make_ref(cell) -> a reference of the
    cell (default REFERENCE(cell, kind, corner, run_root)). A run that fails, a state that cannot
    be read, or a reference that cannot start fails its entries, naming why."""
    stats = dict(n_screened=len(entries), n_runs=0)
    if not entries:
        return [], stats
    run_root = run_root or build_dir() / "reference_runs" / GATE / corner / kind
    make_ref = make_ref or (lambda cell: REFERENCE(cell, kind, corner, run_root))
    try:
        th = refcell.Thresholds.from_header(header)
        tu, cu = refjudge.time_unit_s(header), refjudge.cap_unit_f(header)
        refjudge.check_corner(header, sim.env_for(corner))
    except IcmilError as e:
        return [_failed_entry(x, f"the reference cannot run on this library: {e}")
                for x in entries], stats
    jobs = {}

    def job(ref, rel, in_rising, side, out, x, y):
        jk = (ref.cell, rel, out, in_rising, tuple(sorted(side.items())), x, y)
        if jk not in jobs:
            jobs[jk] = (ref, rel, in_rising, side, out, x * tu, y * cu,
                        f"screen_{rel}_{out}_{_edge(in_rising)}_{len(jobs)}")
        return jk

    def measure(jk):
        ref, rel, in_rising, side, out, slew_s, load_f, key = jobs[jk]
        return ref.timing_point(rel, in_rising, side, out, slew_s, load_f, th, key=key)

    def in_edge(ref, rel, out, side, out_rising):
        pos = ref.sense(rel, out, side) == "positive_unate"
        return out_rising if pos else not out_rising

    items, refs, groups = [], {}, {}
    for e in entries:
        groups.setdefault((e["cell"], e["arc"]), []).append(e)
    # per group and output edge: [(state label, side, in_rising)] candidates, largest delay first
    plans, defaults = [], []
    for (cell, lab), es in groups.items():
        try:
            if cell not in refs:
                refs[cell] = make_ref(cell)
                refs[cell].truth()
            ref = refs[cell]
            rel, out, when = es[0]["related_pin"], es[0]["output"], es[0]["when"]
            sw, _ = ref.side_states(rel, out)
            if not sw:
                raise IcmilError(f"the reference's truth table has no side state in which {rel} "
                                 f"switches {out}")
            if when is not None or len(sw) == 1:
                side = unseen.resolve_when(when, rel, sw) if when is not None else sw[0]
                for out_rising in (True, False):
                    mine = [x for x in es if OUT_RISING[x["table"]] == out_rising]
                    if mine:
                        plans.append((ref, mine, [(ref.state_label(rel, side), side,
                                                   in_edge(ref, rel, out, side, out_rising))], None))
                continue
            for out_rising in (True, False):      # a default arc: the selection runs first
                mine = [x for x in es if OUT_RISING[x["table"]] == out_rising]
                if not mine:
                    continue
                x, y = mine[0]["grid_corner"]
                runs = [(side, in_rising, job(ref, rel, in_rising, side, out, x, y))
                        for side in sw for in_rising in (True, False)]
                defaults.append((ref, mine, out_rising, runs, (x, y)))
        except IcmilError as ex:
            items.extend(_failed_entry(x, f"{cell} {lab}: {ex}") for x in es)
    results = dict(sim.run_many(measure, list(jobs), workers))
    for ref, mine, out_rising, runs, (x, y) in defaults:
        cands, bad = [], []
        for side, in_rising, jk in runs:
            r = results[jk]
            label = ref.state_label(mine[0]["related_pin"], side)
            if isinstance(r, Exception):
                bad.append(f"{label} input {_edge(in_rising)}: {r}")
            elif r["out_rising"] == out_rising:
                cands.append((r["delay_s"], label, in_rising, side))
        why = (f"runs at the grid corner ({x:g}, {y:g}) failed: {'; '.join(bad)}" if bad else
               None if cands else f"no sensitising state gives an output {_edge(out_rising)}")
        if why:
            items.extend(_failed_entry(e, f"default arc, output {_edge(out_rising)}: {why}")
                         for e in mine)
            continue
        tied = unseen.tied_candidates(cands, lim)
        plans.append((ref, mine, [(c[1], c[3], c[2]) for c in tied],
                      [dict(state=c[1], input_edge=_edge(c[2]), delay_ps=c[0] / PS) for c in tied]))
    for ref, mine, cands, _ in plans:
        for e in mine:
            for _, side, in_rising in cands:
                job(ref, e["related_pin"], in_rising, side, e["output"], e["slew"], e["load"])
    todo = [jk for jk in jobs if jk not in results]
    results.update(dict(sim.run_many(measure, todo, workers)))
    for ref, mine, cands, tied in plans:
        per_cand = []
        for label, side, in_rising in cands:
            its = [judge_entry(e, results[(ref.cell, e["related_pin"], e["output"], in_rising,
                                           tuple(sorted(side.items())), e["slew"], e["load"])],
                               lim, label, in_rising) for e in mine]
            per_cand.append(its)
        pick = next((k for k, its in enumerate(per_cand) if all(i["passed"] for i in its)), 0)
        for it in per_cand[pick]:
            if tied is not None:
                it["arc_kind"] = "default"
                it["default_state"] = tied[pick]
                if len(tied) > 1:
                    it["tied_states"] = [dict(t, passed=all(i["passed"] for i in per_cand[k]))
                                         for k, t in enumerate(tied)]
            items.append(it)
    stats["n_runs"] = len(jobs)
    return items, stats


# ----------------------------------------------------------------------------- the gate

def _pct(v):
    return "n/a" if v is None else f"{v:.2%}"


def _entries(n):
    return f"{n} entr{'y' if n == 1 else 'ies'}"


def _ratio_name(it):
    if it.get("check") == SCREEN_CHECK:
        return (f"screened entry {it['item']}: error {it['error_ps']:.3g} ps of allowed "
                f"{it['allowed_ps']:.3g} ps against the reference")
    return (f"{it['cell']} {it['table']}: median {_pct(it['median_rel'])} of limit "
            f"{_pct(it['limit'])}")


def summary_line(items, worst, arc_rows, screened, limit, kind, slim, listed=(), problems=()):
    """The gate's one line: first its verdict figure (the largest, over its items, of the error as
    a fraction of its bound, with that item), then the worst per-cell median, the worst per-arc
    median (reported), the screen's counts and its worst relative and absolute error against the
    reference, the listed rows and the problems."""
    lim_txt = f"limit {limit:.0%} (Icmil specification, [accuracy] kit_median_rel_{kind})"
    vq = worst_row(items, "ratio")
    parts = [f"verdict figure {vq['ratio']:.3f} of its bound ({_ratio_name(vq)})" if vq else
             "verdict figure n/a (no item with a figure)"]
    if worst is not None:
        parts.append(f"worst per-cell median {_pct(worst['median_rel'])} ({worst['cell']} "
                     f"{worst['table']}) vs {lim_txt}")
    else:
        parts.append(f"no table compared; {lim_txt}")
    wa = worst_row(arc_rows, "median_rel")
    if wa:
        parts.append(f"worst per-arc median {_pct(wa['median_rel'])} ({wa['cell']} {wa['arc']} "
                     f"{wa['table']}; reported per arc, judged per cell and table type)")
    scr = [i for i in items if i.get("check") == SCREEN_CHECK]
    head = (f"screen ({slim['screen_rel']:.0%} and {slim['abs_ps']:g} ps from the kit's entry, "
            f"Icmil specification, [accuracy] kit_screen_rel, unseen_abs_ps)")
    if not scr:
        parts.append(f"{head}: no entry screened")
    else:
        ok = sum(i["passed"] for i in scr)
        txt = f"{head}: {_entries(len(scr))} judged by the reference, {ok} confirmed, " \
              f"{len(scr) - ok} not"
        wr, wab = worst_row(scr, "rel_error"), worst_row(scr, "error_ps")
        if wr:
            txt += (f"; worst vs reference rel {_pct(wr['rel_error'])} ({wr['item']}), abs "
                    f"{wab['error_ps']:.3g} ps ({wab['item']})")
        parts.append(txt)
    if screened != len(scr):
        parts.append(f"{_entries(screened)} screened, {len(scr)} judged")
    if listed:
        parts.append(f"{len(listed)} listed (not judged)")
    if problems:
        parts.append(f"{len(problems)} cell/arc problem(s), first: {problems[0][2]}")
    return "; ".join(parts)


def run(args):
    libs = check_inputs(args)
    limit = limit_for(args.netlist)
    slim = screen_limits()
    medians, counts, point_errors, arc_medians = {}, {}, {}, {}
    problems, listed, to_screen = [], [], []
    for lib_path in libs:
        lib = liberty_io.read_file(lib_path)
        if not lib["cells"]:
            raise IcmilError(f"{lib_path}: no cell")
        entries = []
        for name, cell in lib["cells"].items():
            try:
                s_header, shipped, _ = shipped_cell(name, args.corner)
                problems.extend((name, a, r) for a, r in arc_problems(cell, shipped))
                errs, per_arc, probs, rows = compare_arcs(cell, shipped, lib["header"], s_header)
                problems.extend((name, a, r) for a, r in probs)
                listed.extend(rows)
                n_arcs = len(per_arc)
                for k, m in cell_medians(errs).items():
                    medians[(name, k)] = m
                    counts[(name, k)] = (n_arcs, len(errs[k]))
                    point_errors[f"{name}:{k}"] = [round(x, 5) for x in errs[k].tolist()]
                for lab, ms in per_arc.items():
                    arc_medians[f"{name} {lab}"] = {k: round(v, 6) for k, v in ms.items()}
                entries.extend(screen_entries(cell, shipped, lib["header"], s_header, slim))
            except IcmilError as e:
                problems.append((name, None, str(e)))
        to_screen.append((lib["header"], entries))
    worst, passed, items = judge(medians, limit, problems, counts)
    cpu0, t0 = _child_cpu(), time.monotonic()
    n_screened, n_runs = 0, 0
    for header, entries in to_screen:
        its, stats = screen(entries, header, args.netlist, args.corner, slim,
                           getattr(args, "workers", sim.MAX_WORKERS))
        items.extend(its)
        n_screened += stats["n_screened"]
        n_runs += stats["n_runs"]
    passed = all(i["passed"] for i in items)
    arc_rows = per_arc_rows(arc_medians, limit)
    summary = summary_line(items, worst, arc_rows, n_screened, limit, args.netlist, slim, listed,
                           problems)
    vq = worst_row(items, "ratio")
    scr = [i for i in items if i.get("check") == SCREEN_CHECK]
    return (None if worst is None else worst["median_rel"]), limit, passed, items, summary, \
        {"point_errors": point_errors, "arc_medians": arc_medians, "listed": listed,
         "per_arc": arc_rows,
         "worst_ratio_to_limit": None if vq is None else vq["ratio"],
         "worst_ratio_item": None if vq is None else _ratio_name(vq),
         "screen": dict(n_screened=n_screened, n_judged=len(scr),
                        n_confirmed=sum(i["passed"] for i in scr),
                        n_not_confirmed=sum(not i["passed"] for i in scr), n_runs=n_runs,
                        ngspice_cpu_s=round(_child_cpu() - cpu0, 1),
                        wall_s=round(time.monotonic() - t0, 1), limits=slim)}


def _child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main(argv=None):
    ap = base_parser(GATE, __doc__.splitlines()[0])
    ap.add_argument("--workers", type=int, default=sim.MAX_WORKERS,
                    help=f"reference runs of the entry screen at once (at most {sim.MAX_WORKERS})")
    return gate_main(GATE, ap, run, argv)


if __name__ == "__main__":
    sys.exit(main())
