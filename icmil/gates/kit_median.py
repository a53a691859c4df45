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
output pin by design (issue 7). Every other shipped arc without a written counterpart fails.
A cell whose arcs cannot be compared (grid differs, a table missing or unreadable, a `when` or
function that does not parse) fails as an item naming the cell and arc.
The shipped tables are only read here, never written anywhere.
"""
import itertools
import sys

import numpy as np

from .. import IcmilError, liberty_io, spec
from ..cellmodel import TABLE_TYPES, CellModel
from ..reference import judge as refjudge
from ..reference import logic
from .tools import base_parser, check_inputs, gate_main

GATE = "kit_median"
TABLE_KEYS = TABLE_TYPES
OUTPUT_PIN_WHY = ("arc from the output pin {rel}: not built by design (issue 7: no arc from an "
                  "output pin); the kit's {n} timing group(s) {rel}->{out} ({types}) are not "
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
        pairs.append((lab, wraw[id(w)], sraw[id(s)]))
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
    optional {(cell, table): (arcs, points)} written into the items."""
    if not medians and not problems:
        raise IcmilError("nothing to compare")
    items = []
    for (c, t), m in sorted(medians.items()):
        it = {"cell": c, "table": t, "median_rel": m, "limit": limit, "passed": bool(m <= limit)}
        if counts and (c, t) in counts:
            it["arcs"], it["points"] = counts[(c, t)]
        items.append(it)
    worst = max(items, key=lambda i: i["median_rel"]) if items else None
    items += [{"cell": c, "arc": a, "table": None, "median_rel": None, "limit": limit,
               "passed": False, "reason": r} for c, a, r in problems]
    return worst, all(i["passed"] for i in items), items


def run(args):
    libs = check_inputs(args)
    limit = limit_for(args.netlist)
    medians, counts, point_errors, arc_medians = {}, {}, {}, {}
    problems, listed = [], []
    for lib_path in libs:
        lib = liberty_io.read_file(lib_path)
        if not lib["cells"]:
            raise IcmilError(f"{lib_path}: no cell")
        for name, cell in lib["cells"].items():
            try:
                s_header, shipped, _ = liberty_io.shipped_cell(name, args.corner)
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
            except IcmilError as e:
                problems.append((name, None, str(e)))
    worst, passed, items = judge(medians, limit, problems, counts)
    lim_txt = f"limit {limit:.0%} (Icmil specification, [accuracy] kit_median_rel_{args.netlist})"
    if worst is not None:
        summary = (f"worst per-cell median {worst['median_rel']:.2%} ({worst['cell']} "
                   f"{worst['table']}) vs {lim_txt}; {len(medians)} cell/table median(s) over "
                   f"{len(arc_medians)} arc(s)")
    else:
        summary = f"no table compared; {lim_txt}"
    if listed:
        summary += f"; {len(listed)} listed (not judged)"
    if problems:
        summary += f"; {len(problems)} cell/arc problem(s), first: {problems[0][2]}"
    return (None if worst is None else worst["median_rel"]), limit, passed, items, summary, \
        {"point_errors": point_errors, "arc_medians": arc_medians, "listed": listed}


def main(argv=None):
    ap = base_parser(GATE, __doc__.splitlines()[0])
    return gate_main(GATE, ap, run, argv)


if __name__ == "__main__":
    sys.exit(main())
