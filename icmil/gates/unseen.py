"""Gate A, unseen points: the written Liberty's tables against direct transistor-level runs of
the independent reference (icmil.reference) at points the tables never saw, over every timing
arc of the Liberty under test: unconditional arcs, each `when` arc and each default arc, for
every output of the cell (FAx1_ASAP7_75t_R: CON and SN).

Before any timing run, per cell: each output's Liberty `function` is read by the reference's
own parser (icmil.reference.logic) and evaluated on every input combination of the reference's
DC truth table; a function that does not parse or differs on any combination fails (item
"<cell> <output> function", naming the first differing combination). The arcs the cell must
have are derived from those functions (logic.missing_arcs) and from the truth table itself: each
input that switches an output needs a timing group; each one missing fails as item
"<cell> <input>-><output>".

Which arcs must exist, per input pin and output, from the reference's own DC truth table (the
sensitising side states: the states of the other inputs in which the output changes when the pin
toggles):
- one sensitising state: an arc without `when` (unconditional), judged in that state;
- several: per state a `when` arc whose `when` equals that state BY LOGIC (the `when` read by
  logic.parse_function and compared with the state on every input combination, so
  "A2 & B1 & !B2", "(A2 * B1 * !B2)" and "B1 A2 !B2" are one state), and one default arc without
  `when`. Item "<cell> <pin>-><output> when <state> (required)" per state (failing when no `when`
  equals it); a missing default fails as item "<cell> <pin>-><output> (default)".
An arc from a pin that is no input of the reference netlist (an output pin, such as the kit's
CON -> SN arcs) fails, as does one of another timing_type than combinational.

How each arc is judged (the Liberty's prediction is the reference's own bilinear interpolation of
the table chosen by the arc's timing_sense: positive_unate: output edge = input edge;
negative_unate: the opposite, so a wrong sense or swapped tables show as value errors):
- unconditional arc: in the pin's one sensitising state.
- `when` arc: its `when`, read by logic.parse_function, is evaluated on the pin's sensitising
  states; it must hold in exactly one of them (otherwise item "<cell> <arc label>" fails naming
  the states it holds in, or that it holds in none); the arc is judged in that state, and its
  timing_sense must be the reference's in that state (output follows the input: positive_unate,
  or not: negative_unate).
- default arc: the reference finds, per output edge, the sensitising state with the largest delay
  at the grid's largest input slew and largest load (the delay table's last index values), from
  its own runs there, one per state and input edge; the default's tables of that output edge are
  judged against the runs of that state with the input edge that gives that output edge in it
  (for a non_unate default, whichever input edge that is). States whose delay there lies within
  the unseen tolerance (below) of the largest are tied: the product's runs and the reference's
  agree only to that tolerance, so either may rank them otherwise (seen on the product's interim
  TT plain library: FAx1 CI->SN falling, 997.6 ps at A=0,B=1 against 999.1 ps at A=1,B=0 in the
  reference's runs, whose fall transitions differ by 17 % at 13 ps and 2.3 fF). The output edge's two tables
  are judged against each tied state's runs, the largest delay first; the first state at which
  both tables pass at every point is taken, else the largest delay's (failing); the items name
  every tied state and its verdict ("tied_states"). Its timing_sense must be the states' common
  sense, or non_unate where they disagree (item "<cell> <pin>-><output> (default)", which also
  lists each state's delay at the grid corner and the state chosen).

Points (Icmil specification, [accuracy] unseen_cover): for every arc (unconditional, `when`,
default), input edge (default arcs: output edge) and table type (cell_rise, cell_fall,
rise_transition, fall_transition), a Latin-hypercube draw over the table's intervals
(draw_points) with numpy's default_rng, the fixed SEED below and a key naming the cell, pins,
edge, state and the table's axes: n = max(intervals of the slew axis, intervals of the load axis,
--points (3)) points, 6 on a 7x7 table; each axis' interval numbers are every interval once (and
random ones up to n), shuffled, so every interval of the slew axis and every interval of the load
axis is visited at least once; each point lies uniformly inside its interval cell at least
EDGE_MARGIN (10 %) of the interval away from each grid line (never on an index value). Which
index is the input slew and which the output load is read from the table's lu_table_template
(judge.table_axes, either variable order). The two tables of one edge (cell_rise and
rise_transition, or the fall pair) share one draw and one run per point when their axes are
equal. The intervals the points visit are read back from their coordinates (visited: a point
within EDGE_MARGIN of a grid line visits none on that axis) and recorded per table item
("intervals_visited", "n_intervals") and per arc and edge (item "<cell> <arc> cover (input
rise)", default arcs "(output rise)", check "cover"): an arc and edge whose points miss one
interval of one axis of one of its tables fails that item. Per arc kind, the figure's "cover"
counts the arc edges drawn and those whose every interval was visited.
A `when` arc's points are drawn per state and input edge; a default arc's points for an output
edge are drawn with the key of its chosen state and input edge, so on equal axes they are the
`when` arc's points of that state and share all its runs (the default adds only its selection
runs at the grid corner). Every output of the cell carries the point's load in each run
(icmil.reference.cell).
Cost, measured against the former draw (3 points per `when` arc and input edge and 5 per other
arc and edge, all in or next to the last intervals; a default's first 3 shared with its state's
`when` arc), the gate with 3 workers on a shared 8-core machine, on libraries characterised
2026-12-18 with templates/char_timing.ctl of commit f363997, former -> this draw, runs, one-thread
ngspice CPU, wall: TT, nine cells, extracted 524 -> 668 runs (960 -> 1536 points), 154 -> 182 s,
56 -> 66 s; plain 524 -> 668 runs, 138 -> 150 s, 51 -> 58 s. The six cells CI builds at FF and SS
(NAND2xp5, AOI22xp5, XOR2xp5, FAx1, INVx8, BUFx4), 728 -> 1200 points: FF extracted 404 -> 524
runs, 305 -> 337 s, 117 -> 128 s; FF plain 404 -> 524 runs, 171 -> 169 s, 66 -> 64 s; SS
extracted 412 -> 524 runs, 213 -> 183 s, 76 -> 66 s; SS plain 408 -> 524 runs, 108 -> 103 s,
39 -> 37 s (the CPU fell at SS and FF plain although the runs grew). Of the runs, the defaults'
selection runs are 80 at TT and 68 at FF and SS. FAx1 alone (--cells, TT extracted): 190 -> 252
runs, 165 -> 173 s CPU.

Per point: error = |lib - ref|, passes if <= max(unseen_rel * |ref|, unseen_abs_ps)
(Icmil specification, [accuracy]). Figure: the verdict figure worst_ratio_to_limit, the largest
error / max(unseen_rel * |ref|, unseen_abs_ps) over all points (of the two fractions error /
(unseen_rel * |ref|) and error / unseen_abs_ps, the smaller), with its point; the worst relative
and absolute errors (with their points), per cell and table type (per_cell_table), per arc kind,
and per arc/table item; the number of reference runs and their ngspice CPU time (ngspice_cpu_s,
the gate's child processes). The summary line gives the verdict, then the verdict figure with its
point, then the worst relative and worst absolute errors. A failed or unmeasured reference run
fails.

CLI: python -m icmil.gates.unseen --liberty L --netlist extracted --corner TT [--cells ...]
     [--points 3] [--workers 3]
"""
import argparse
import resource
import sys
import zlib

import numpy as np

from .. import IcmilError, build_dir
from .. import spec
from ..cellmodel import ArcKey
from ..reference import cell as refcell
from ..reference import judge, logic, sim

GATE = "unseen"
SEED = 7211                  # fixed seed of the point draw
MIN_POINTS = 3               # points per arc, edge and table type at least (tables of < 4 values)
EDGE_MARGIN = 0.1            # points keep this fraction of their interval from each grid line
TABLES_OF_EDGE = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}


def limits():
    acc = spec.accuracy()
    return dict(rel=float(acc["unseen_rel"]), abs_ps=float(acc["unseen_abs_ps"]),
                source="Icmil specification, [accuracy] unseen_rel / unseen_abs_ps")


def _cover(m, n, rng):
    """n interval numbers over m intervals, every one at least once (n >= m), shuffled."""
    picks = list(range(m)) + [int(k) for k in rng.integers(0, m, n - m)]
    return [picks[k] for k in rng.permutation(n)]


def n_draw(index_1, index_2, least=MIN_POINTS):
    """The number of points of a table's draw: max(intervals of index_1, intervals of index_2,
    least)."""
    return max(len(index_1) - 1, len(index_2) - 1, least)


def draw_points(index_1, index_2, key, least=MIN_POINTS):
    """Latin-hypercube points [(x, y)] over the table's intervals (x on index_1, y on index_2 as
    passed: the gate passes the slew axis, then the load axis), seeded by SEED and key:
    n_draw(index_1, index_2, least) points, every interval of either axis visited at least once,
    each point uniform within its interval cell at least EDGE_MARGIN of the interval away from
    its grid lines (never on an index value)."""
    if least < 1:
        raise IcmilError(f"at least 1 point per arc and table type, asked {least}")
    i1, i2 = list(map(float, index_1)), list(map(float, index_2))
    if len(i1) < 2 or len(i2) < 2:
        raise IcmilError(f"{key}: table index with fewer than 2 values: no interval to draw in")
    rng = np.random.default_rng([SEED, zlib.crc32(key.encode())])
    n1, n2 = len(i1) - 1, len(i2) - 1
    n = n_draw(i1, i2, least)
    ii, jj = _cover(n1, n, rng), _cover(n2, n, rng)
    span = 1 - 2 * EDGE_MARGIN
    pts = []
    for ia, ib in zip(ii, jj):
        a, b = rng.random(2)
        pts.append((i1[ia] + (EDGE_MARGIN + span * a) * (i1[ia + 1] - i1[ia]),
                    i2[ib] + (EDGE_MARGIN + span * b) * (i2[ib + 1] - i2[ib])))
    return pts


def visited(points, index_1, index_2):
    """(index_1 intervals, index_2 intervals) the points lie in, read back from their
    coordinates; a point on a grid line, within EDGE_MARGIN of one or outside the table visits
    no interval of that axis."""
    def where(v, axis):
        for k in range(len(axis) - 1):
            lo, hi = axis[k], axis[k + 1]
            d = EDGE_MARGIN * (hi - lo) * (1 - 1e-9)
            if lo + d <= v <= hi - d:
                return k
        return None
    a1, a2 = [float(v) for v in index_1], [float(v) for v in index_2]
    v1 = {where(float(x), a1) for x, _ in points} - {None}
    v2 = {where(float(y), a2) for _, y in points} - {None}
    return sorted(v1), sorted(v2)


def predicted_out_rising(sense, in_rising):
    if sense == "positive_unate":
        return in_rising
    if sense == "negative_unate":
        return not in_rising
    raise IcmilError(f"timing_sense {sense!r}: this gate predicts the output edge of "
                     f"positive_unate and negative_unate arcs only")


def _edge(r):
    return "rise" if r else "fall"


def state_when(state):
    """{pin: 0/1} -> "A2 & B1 & !B2" (the reference's own writing of a side state)."""
    return " & ".join(p if b else f"!{p}" for p, b in state.items()) or "1"


# ---- reading `when` by logic ------------------------------------------------------------------
def when_equals_state(expr, inputs, pin, state):
    """True when the parsed `when` expr equals the side state `state` (of every input but `pin`)
    on every combination of the cell's inputs; a `when` naming a pin that is no input differs."""
    side = [p for p in inputs if p != pin]
    for bits in np.ndindex(*([2] * len(inputs))):
        vals = dict(zip(inputs, (int(b) for b in bits)))
        want = int(all(vals[p] == state[p] for p in side))
        try:
            if expr.evaluate(vals) != want:
                return False
        except IcmilError:
            return False
    return True


def resolve_when(when, pin, sens_states):
    """The one sensitising state {side pin: 0/1} in which the `when` text holds (read by the
    reference's logic.parse_function); IcmilError naming why when it holds in none or several."""
    expr = logic.parse_function(when)
    stray = [p for p in expr.pins() if sens_states and p not in sens_states[0]]
    if pin in expr.pins():
        raise IcmilError(f"when {when!r} names the arc's own pin {pin}")
    if stray:
        raise IcmilError(f"when {when!r} names {', '.join(stray)}, not a side input of {pin} "
                         f"({', '.join(sens_states[0]) if sens_states else 'none'})")
    hits = [s for s in sens_states if expr.evaluate(s) == 1]
    listed = "; ".join(state_when(s) for s in sens_states)
    if not hits:
        raise IcmilError(f"when {when!r} holds in none of the reference's sensitising states of "
                         f"{pin} ({listed})")
    if len(hits) > 1:
        raise IcmilError(f"when {when!r} holds in {len(hits)} of the reference's sensitising "
                         f"states of {pin} ({'; '.join(state_when(s) for s in hits)}), not one")
    return hits[0]


# ---- the arcs of the Liberty cell -------------------------------------------------------------
def liberty_arcs(lc):
    """[dict(key ArcKey or None, rel, out, when, sense, tables (raw), label, error)] of every
    timing group and related pin of the Liberty cell."""
    out = []
    for a in lc.get("arcs", []):
        rels = str(a.get("related_pin") or "").split()
        if not rels:
            out.append(dict(key=None, rel=None, out=a["pin"], when=a.get("when"),
                            sense=a.get("timing_sense"), tables=a.get("tables", {}),
                            label=f"?->{a['pin']}", error="timing group without related_pin"))
            continue
        for rel in rels:
            d = dict(rel=rel, out=a["pin"], when=a.get("when"), sense=a.get("timing_sense"),
                     tables=a.get("tables", {}), timing_type=a.get("timing_type"), error=None)
            try:
                d["key"] = ArcKey(a["pin"], rel, a.get("when"), str(a.get("timing_sense")),
                                  a.get("timing_type") or "combinational")
                d["label"] = d["key"].label()
            except IcmilError as e:
                d["key"] = None
                d["label"] = f"{rel}->{a['pin']}" + (f" when {a['when']}" if a.get("when") else "")
                d["error"] = str(e)
            out.append(d)
    return out


def common_sense(ref, pin, out, states):
    senses = {ref.sense(pin, out, s) for s in states}
    return senses.pop() if len(senses) == 1 else "non_unate"


def run(liberty, kind, corner, cells=None, points=MIN_POINTS, workers=sim.MAX_WORKERS,
        run_root=None):
    """Run the gate; returns (passed, figure, items, summary). points: the least number of
    points per arc, edge and table type (the draw takes more where a table has more intervals on
    one axis: n_draw)."""
    lim = limits()
    if points < MIN_POINTS:
        raise IcmilError(f"at least {MIN_POINTS} points per arc, edge and table type, asked {points}")
    cpu0 = _child_cpu()
    run_root = run_root or build_dir() / "reference_runs" / GATE / corner / kind
    lib = judge.load_liberty(liberty, cells)
    header = lib["header"]
    th = refcell.Thresholds.from_header(header)
    judge.check_corner(header, sim.env_for(corner))
    names = list(cells) if cells else list(lib["cells"])
    plan = _Plan(header, points, lim)
    items = plan.items

    for cname in names:
        if cname not in lib["cells"]:
            items.append(dict(item=cname, passed=False, error="cell not in the Liberty"))
            continue
        lc = lib["cells"][cname]
        try:
            ref = refcell.CellRef(cname, kind, corner, run_root)
            ref.truth()
        except IcmilError as e:
            items.append(dict(item=cname, cell=cname, passed=False, error=str(e)))
            continue
        items.extend(function_items(cname, lc, ref))
        items.extend(missing_arc_items(cname, lc))
        plan.cell(ref, lc)

    def measure(jk):
        ref, rel, in_rising, side, out, slew_s, load_f, key = plan.jobs[jk]
        return ref.timing_point(rel, in_rising, side, out, slew_s, load_f, th, key=key)

    results = dict(sim.run_many(measure, list(plan.jobs), workers))
    for d in plan.defaults:            # the state chosen per output edge, then its points
        plan.finish_default(d, results)
    todo = [jk for jk in plan.jobs if jk not in results]
    results.update(dict(sim.run_many(measure, todo, workers)))

    evaluated = [(sl, evaluate_slot(sl, results, plan, lim)) for sl in plan.slots]
    all_points, judged = [], []
    for sl, item in choose_candidates(evaluated):
        items.append(item)
        judged.append((sl, item))
        all_points.extend(item["points"])
    covers = cover_items(judged)
    items.extend(covers)

    figure = _figure(all_points)
    figure.update(per_cell_table=_per(all_points, ("cell", "table")),
                  per_arc_kind=_per(all_points, ("arc_kind",)), n_runs=len(plan.jobs),
                  n_default_selection_runs=plan.n_selection_runs(),
                  ngspice_cpu_s=round(_child_cpu() - cpu0, 1),
                  draw=dict(method="Latin hypercube over the table's intervals, fixed seed",
                            seed=SEED, edge_margin=EDGE_MARGIN, least_points=points,
                            source="Icmil specification, [accuracy] unseen_cover"),
                  cover=cover_figure(covers))
    n_items_failed = sum(not i["passed"] for i in items)
    passed = bool(items) and n_items_failed == 0 and bool(all_points) and \
        all(p["passed"] for p in all_points)
    return passed, figure, items, summary_line(corner, kind, passed, figure, items, all_points,
                                               len(plan.jobs), lim)


def summary_line(corner, kind, passed, figure, items, all_points, n_runs, lim):
    """The gate's one line: the verdict and its figure first (the largest error / bound over the
    points, bound max(unseen_rel * |ref|, unseen_abs_ps), with that point), then the worst
    relative and the worst absolute error with theirs, then counts and the first failing item."""
    n_failed = sum(not i["passed"] for i in items)
    first_bad = next((i for i in items if not i["passed"] and i.get("error")), None)
    if first_bad is None:
        first_bad = next((i for i in items if not i["passed"]), None)
    wq = figure.get("worst_ratio_point")
    if figure.get("worst_ratio_to_limit") is not None and wq:
        verdict = (f"largest error/bound {figure['worst_ratio_to_limit']:.3f} ({_where(wq)}: lib "
                   f"{wq['lib_ps']:.4g} ps, ref {wq['ref_ps']:.4g} ps, error "
                   f"{wq['error_ps']:.4g} ps, bound {wq['allowed_ps']:.4g} ps)")
    elif wq:
        verdict = f"largest error/bound n/a ({_where(wq)})"
    else:
        verdict = "largest error/bound n/a (no point judged)"
    cov = figure.get("cover", {})
    return (f"{GATE} {corner} {kind}: {'PASS' if passed else 'FAIL'} {verdict}; "
            f"worst rel {_pct(figure.get('worst_rel'))} ({_where(figure.get('worst_rel_point'))}), "
            f"worst abs {_ps(figure.get('worst_abs_ps'))} ({_where(figure.get('worst_abs_point'))}); "
            f"{len(all_points)} points from {n_runs} runs; every interval visited on "
            f"{cov.get('n_covered', 0)}/{cov.get('n_arc_edges', 0)} arc edges; "
            f"{n_failed}/{len(items)} items failed"
            + (f" (first: {first_bad['item']}: {first_bad.get('error', 'points past the bound')})"
               if first_bad else "")
            + f"; limit {lim['rel'] * 100:g} % or {lim['abs_ps']:g} ps")


def _edge_label(slot):
    """'input rise' (unconditional and `when` arcs) or 'output rise' (default arcs): the edge a
    draw belongs to."""
    if slot["arc_kind"] == "default":
        return f"output {slot['predicted_out_edge']}"
    return f"input {slot['input_edge']}"


def cover_items(judged):
    """One item per arc and edge (input edge; default arcs: output edge) over its judged table
    slots: the intervals of the slew and load axes its points visit, read back from the points'
    coordinates (visited); it fails when one interval of one axis of one table is not visited
    (Icmil specification, [accuracy] unseen_cover)."""
    groups, order = {}, []
    for sl, it in judged:
        g = (sl["arc_item"], _edge_label(sl))
        if g not in groups:
            groups[g] = []
            order.append(g)
        groups[g].append((sl, it))
    out = []
    for name, edge in order:
        pairs = groups[(name, edge)]
        sl0 = pairs[0][0]
        per_table, missing = {}, []
        for sl, it in pairs:
            v = it["intervals_visited"]
            per_table[sl["table"]] = dict(v, n_intervals=it["n_intervals"])
            for axis in ("slew", "load"):
                miss = [k for k in range(it["n_intervals"][axis]) if k not in v[axis]]
                if miss:
                    missing.append(f"{sl['table']} {axis} {miss}")
        axes = {(tuple(sl["tab"]["slew"]), tuple(sl["tab"]["load"])) for sl, _ in pairs}
        it = dict(item=f"{name} cover ({edge})", check="cover", cell=sl0["cell"], arc=sl0["arc"],
                  arc_kind=sl0["arc_kind"], edge=edge, side_inputs=sl0["side"],
                  tables=[sl["table"] for sl, _ in pairs], passed=not missing)
        if len(axes) == 1:
            t = per_table[pairs[0][0]["table"]]
            it.update(intervals_visited=dict(slew=t["slew"], load=t["load"]),
                      n_intervals=t["n_intervals"])
        else:
            it["intervals_visited"] = per_table
        if missing:
            it["error"] = (f"intervals not visited: {'; '.join(missing)} (Icmil specification, "
                           f"[accuracy] unseen_cover)")
        out.append(it)
    return out


def cover_figure(covers):
    """Per arc kind: arc edges drawn and those whose every interval of both axes was visited."""
    per = {}
    for c in covers:
        row = per.setdefault(c["arc_kind"], dict(n_arc_edges=0, n_covered=0))
        row["n_arc_edges"] += 1
        row["n_covered"] += bool(c["passed"])
    return dict(n_arc_edges=len(covers), n_covered=sum(bool(c["passed"]) for c in covers),
                per_arc_kind=per)


def evaluate_slot(s, results, plan, lim):
    """The item of one table slot: every point's library value (the reference's bilinear
    interpolation of the table) against the reference run at that point."""
    prow = []
    for x, y, jk in s["points"]:
        p = dict(slew=x, load=y, slew_ps=x * plan.tu / 1e-12, load_fF=y * plan.cu / 1e-15)
        r = results[jk]
        try:
            if isinstance(r, Exception):
                raise r
            lib_s = judge.bilinear(s["tab"]["slew"], s["tab"]["load"], s["tab"]["values"], x, y) \
                * plan.tu
            ref_s = r["transition_s"] if s["transition"] else r["delay_s"]
            j = judge.judge(lib_s / 1e-12, ref_s / 1e-12, lim["rel"], lim["abs_ps"])
            p.update(lib_ps=lib_s / 1e-12, ref_ps=ref_s / 1e-12, error_ps=j["error"],
                     allowed_ps=j["allowed"], rel_error=j["rel_error"],
                     ratio=j["error"] / j["allowed"], ref_out_edge=_edge(r["out_rising"]),
                     passed=j["ok"])
            if _edge(r["out_rising"]) != s["predicted_out_edge"]:
                p["passed"] = False
                p["error"] = (f"reference output {_edge(r['out_rising'])}s; the Liberty's "
                              f"timing_sense predicts {s['predicted_out_edge']}")
        except IcmilError as e:
            p.update(passed=False, error=str(e), error_ps=None, rel_error=None, ratio=None)
        p.update(item=s["item"], cell=s["cell"], table=s["table"], arc_kind=s["arc_kind"])
        prow.append(p)
    measured = [p for p in prow if p.get("ratio") is not None]
    v_slew, v_load = visited([(x, y) for x, y, _ in s["points"]], s["tab"]["slew"],
                             s["tab"]["load"])
    item = dict(item=s["item"], cell=s["cell"], arc=s["arc"], arc_kind=s["arc_kind"],
                table=s["table"], input_edge=s["input_edge"], side_inputs=s["side"],
                n_points=len(prow), points=prow,
                intervals_visited=dict(slew=v_slew, load=v_load),
                n_intervals=dict(slew=len(s["tab"]["slew"]) - 1, load=len(s["tab"]["load"]) - 1))
    item["passed"] = (len(prow) >= MIN_POINTS and all(p["passed"] for p in prow))
    if len(prow) < MIN_POINTS:
        item["error"] = f"{len(prow)} points, at least {MIN_POINTS} needed"
    if measured:
        item["worst_rel"] = _brief(judge.worst(prow, "rel_error"), "rel_error")
        item["worst_abs"] = _brief(judge.worst(prow, "error_ps"), "error_ps")
    return item


def choose_candidates(evaluated):
    """[(slot, item)] with, for each default arc and output edge judged against several tied
    candidate states, only the candidate's slots chosen: the first candidate (largest delay at
    the grid corner first) whose two tables pass at every point, else the first candidate. The
    chosen items carry the candidates' names and verdicts."""
    groups, order = {}, []
    for sl, it in evaluated:
        g = sl.get("group")
        if g is None:
            order.append(("one", (sl, it)))
            continue
        if g not in groups:
            groups[g] = {}
            order.append(("group", g))
        groups[g].setdefault(sl["candidate"], []).append((sl, it))
    out = []
    for what, x in order:
        if what == "one":
            out.append(x)
            continue
        cands = groups[x]
        verdicts = {c: all(it["passed"] for _, it in pairs) for c, pairs in cands.items()}
        pick = next((c for c in sorted(cands) if verdicts[c]), min(cands))
        names = [dict(state=pairs[0][0]["side"], input_edge=pairs[0][0]["input_edge"],
                      passed=verdicts[c]) for c, pairs in sorted(cands.items())]
        for sl, it in cands[pick]:
            if len(cands) > 1:
                it["tied_states"] = names
            out.append((sl, it))
    return out


class _Plan:
    """The gate's plan: reference runs (jobs, one per point), table slots and items."""

    def __init__(self, header, least=MIN_POINTS, lim=None):
        self.header, self.least = header, least
        self.lim = lim or limits()
        self.tu, self.cu = judge.time_unit_s(header), judge.cap_unit_f(header)
        self.jobs, self.slots, self.defaults, self.items = {}, [], [], []

    def n_selection_runs(self):
        """The default arcs' runs at the grid corner (one per state, input edge and output edge
        of the delay table; shared where equal)."""
        return len({jk for d in self.defaults for _, jk in d["runs"].values()})

    def job(self, ref, rel, in_rising, side, out, x, y):
        jk = (ref.cell, rel, out, in_rising, tuple(sorted(side.items())), x, y)
        if jk not in self.jobs:
            self.jobs[jk] = (ref, rel, in_rising, side, out, x * self.tu, y * self.cu,
                             f"{rel}_{_edge(in_rising)}_{len(self.jobs)}")
        return jk

    def fail(self, item, cell, arc, why, **extra):
        self.items.append(dict(item=item, cell=cell, arc=arc, passed=False, error=why, **extra))

    # ---- per cell ---------------------------------------------------------------------------
    def cell(self, ref, lc):
        cname = ref.cell
        arcs = liberty_arcs(lc)
        if not arcs:
            self.fail(cname, cname, None, "cell has no timing arc in the Liberty")
        fit = []
        for a in arcs:
            why = a["error"]
            if why is None and (a["timing_type"] or "combinational") != "combinational":
                why = f"timing_type {a['timing_type']}: not handled by this gate"
            if why is None and (a["rel"] not in ref.inputs or a["out"] not in ref.outputs):
                why = (f"reference netlist has inputs {', '.join(ref.inputs)}, outputs "
                       f"{', '.join(ref.outputs)}: arc {a['rel']}->{a['out']} does not fit")
            if why is not None:
                self.fail(f"{cname} {a['label']}", cname, f"{a['rel']}->{a['out']}", why)
            else:
                fit.append(a)
        for out in ref.outputs:
            for rel in ref.inputs:
                here = [a for a in fit if a["rel"] == rel and a["out"] == out]
                sw, _ = ref.side_states(rel, out)
                if not sw:
                    for a in here:
                        self.fail(f"{cname} {a['label']}", cname, f"{rel}->{out}",
                                  f"reference truth table: no side-input state lets {rel} "
                                  f"switch {out}")
                    continue
                when_arcs = [a for a in here if a["when"] is not None]
                plain = [a for a in here if a["when"] is None]
                if here:
                    self.items.extend(required_items(ref, rel, out, sw, when_arcs, plain))
                elif not any(i["item"] == f"{cname} {rel}->{out}" for i in self.items):
                    self.fail(f"{cname} {rel}->{out}", cname, f"{rel}->{out}",
                              f"{rel} switches {out} in {len(sw)} side state(s) of the "
                              f"reference's truth table; the Liberty has no timing group "
                              f"{rel}->{out}")
                for a in when_arcs:
                    self.plan_when(ref, a, sw)
                for a in plain:
                    if len(sw) == 1:
                        self.plan_unconditional(ref, a, sw[0])
                    else:
                        self.plan_default(ref, a, sw)

    # ---- table slots --------------------------------------------------------------------------
    def add_slots(self, ref, a, name, arc_kind, side, in_rising, out_rising, draw_key,
                  group=None, candidate=None):
        """One slot per table type of the output edge, judged at the points of draw_points (key:
        draw_key and the table's axes) in (side, input edge); group/candidate: a default arc's
        output edge and its tied candidate state's number."""
        cname, pair = ref.cell, f"{a['rel']}->{a['out']}"
        for tname in TABLES_OF_EDGE[out_rising]:
            iname = f"{name} {tname} (input {_edge(in_rising)})"
            tab = a["tables"].get(tname)
            try:
                if tab is None:
                    raise IcmilError(f"{tname} table missing")
                s_idx, l_idx, vals = judge.table_axes(self.header, tab)
                pts = draw_points(s_idx, l_idx, f"{draw_key}|{s_idx}|{l_idx}", self.least)
            except IcmilError as e:
                self.fail(iname, cname, pair, str(e), arc_kind=arc_kind, table=tname)
                continue
            plist = [(x, y, self.job(ref, a["rel"], in_rising, side, a["out"], x, y))
                     for x, y in pts]
            self.slots.append(dict(item=iname, arc_item=name, cell=cname, arc=pair,
                                   arc_kind=arc_kind,
                                   table=tname, input_edge=_edge(in_rising),
                                   side=ref.state_label(a["rel"], side),
                                   tab=dict(slew=s_idx, load=l_idx, values=vals),
                                   transition=tname.endswith("transition"),
                                   predicted_out_edge=_edge(out_rising), points=plist,
                                   group=group, candidate=candidate))

    def _edges(self, ref, a, name, arc_kind, side, key_of):
        for in_rising in (True, False):
            try:
                out_rising = predicted_out_rising(a["sense"], in_rising)
            except IcmilError as e:
                self.fail(f"{name} input {_edge(in_rising)}", ref.cell, f"{a['rel']}->{a['out']}",
                          str(e), arc_kind=arc_kind)
                continue
            self.add_slots(ref, a, name, arc_kind, side, in_rising, out_rising,
                           key_of(in_rising))

    def plan_unconditional(self, ref, a, side):
        """An arc without when of a pin with one sensitising state: judged as before `when` arcs
        existed (same draw key, so the same points)."""
        self._edges(ref, a, f"{ref.cell} {a['rel']}->{a['out']}", "unconditional", side,
                    lambda r: f"{ref.cell}|{a['rel']}|{a['out']}|{_edge(r)}")

    def plan_when(self, ref, a, sw):
        cname, pair = ref.cell, f"{a['rel']}->{a['out']}"
        name = f"{cname} {a['label']}"
        it = dict(item=name, cell=cname, arc=pair, arc_kind="when", when=a["when"],
                  timing_sense=a["sense"])
        try:
            side = resolve_when(a["when"], a["rel"], sw)
        except IcmilError as e:
            self.items.append(dict(it, passed=False, error=str(e)))
            return
        want = ref.sense(a["rel"], a["out"], side)
        it.update(state=ref.state_label(a["rel"], side), reference_sense=want,
                  passed=a["sense"] == want)
        if a["sense"] != want:
            it["error"] = (f"timing_sense {a['sense']}; in side state {it['state']} the "
                           f"reference's {a['out']} "
                           f"{'follows' if want == 'positive_unate' else 'opposes'} {a['rel']} "
                           f"({want})")
        self.items.append(it)
        self._edges(ref, a, name, "when", side,
                    lambda r: _when_key(ref, a["rel"], a["out"], r, side))

    def plan_default(self, ref, a, sw):
        """The selection runs of a default arc: one per sensitising state and input edge at the
        largest slew and load of each output edge's delay table."""
        pair = f"{a['rel']}->{a['out']}"
        d = dict(ref=ref, arc=a, name=f"{ref.cell} {pair} (default)", pair=pair, sw=sw,
                 want_sense=common_sense(ref, a["rel"], a["out"], sw), corner={}, errors=[],
                 runs={})
        for out_rising in (True, False):
            tname = TABLES_OF_EDGE[out_rising][0]
            try:
                if a["tables"].get(tname) is None:
                    raise IcmilError("table missing")
                s_idx, l_idx, _ = judge.table_axes(self.header, a["tables"][tname])
            except IcmilError as e:
                d["errors"].append(f"{tname}: {e}")
                continue
            x, y = max(s_idx), max(l_idx)
            d["corner"][out_rising] = (x, y)
            for side in sw:
                for in_rising in (True, False):
                    d["runs"][(out_rising, ref.state_label(a["rel"], side), in_rising)] = \
                        (side, self.job(ref, a["rel"], in_rising, side, a["out"], x, y))
        self.defaults.append(d)

    def finish_default(self, d, results):
        """The default's item (its sense; the state chosen per output edge with every state's
        delay at the grid corner) and its table slots in the chosen states."""
        ref, a = d["ref"], d["arc"]
        it = dict(item=d["name"], cell=ref.cell, arc=d["pair"], arc_kind="default",
                  timing_sense=a["sense"], reference_sense=d["want_sense"], chosen={},
                  corner_runs={})
        errors = list(d["errors"])
        if a["sense"] != d["want_sense"]:
            errors.append(f"timing_sense {a['sense']}; the reference's sensitising states "
                          f"({'; '.join(ref.state_label(a['rel'], s) for s in d['sw'])}) give "
                          f"{d['want_sense']}")
        slots = []
        for out_rising in (True, False):
            if out_rising not in d["corner"]:
                continue
            e = _edge(out_rising)
            cands, bad = [], []
            for (o_r, label, in_rising), (side, jk) in d["runs"].items():
                if o_r != out_rising:
                    continue
                r = results.get(jk)
                if not isinstance(r, dict):
                    bad.append(f"{label} input {_edge(in_rising)}: {r}")
                    continue
                it["corner_runs"][f"{e}: {label} input {_edge(in_rising)}"] = dict(
                    delay_ps=r["delay_s"] / 1e-12, out_edge=_edge(r["out_rising"]))
                if r["out_rising"] == out_rising:
                    cands.append((r["delay_s"], label, in_rising, side))
            if bad:
                errors.append(f"output {e}: runs at the grid corner failed: {'; '.join(bad)}")
                continue
            if not cands:
                errors.append(f"output {e}: no sensitising state and input edge gives a {e}")
                continue
            tied = tied_candidates(cands, self.lim)
            x, y = d["corner"][out_rising]
            delay, label, in_rising, side = tied[0]
            it["chosen"][e] = dict(state=label, input_edge=_edge(in_rising),
                                   delay_ps=delay / 1e-12, slew=x, load=y)
            if len(tied) > 1:
                it["chosen"][e]["tied"] = [dict(state=c[1], input_edge=_edge(c[2]),
                                                delay_ps=c[0] / 1e-12) for c in tied[1:]]
            for k, (_, _, in_r, sd) in enumerate(tied):
                slots.append((sd, in_r, out_rising, k))
        it["passed"] = not errors
        if errors:
            it["error"] = "; ".join(errors)
        self.items.append(it)
        for side, in_rising, out_rising, k in slots:
            self.add_slots(ref, a, d["name"], "default", side, in_rising, out_rising,
                           _when_key(ref, a["rel"], a["out"], in_rising, side),
                           group=(d["name"], out_rising), candidate=k)


def worst_delay(cands):
    """The candidate (delay, ...) with the largest delay; the first one on ties."""
    if not cands:
        raise IcmilError("no candidate state")
    best = cands[0]
    for c in cands[1:]:
        if c[0] > best[0]:
            best = c
    return best


def tied_candidates(cands, lim):
    """The candidates (delay, state, input edge, side) whose delay at the grid corner lies within
    the unseen tolerance max(unseen_rel * largest, unseen_abs_ps) of the largest, largest first
    (first on ties): the product's runs and the reference's agree to that tolerance, so within it
    either may rank them otherwise."""
    best = worst_delay(cands)
    band = max(lim["rel"] * abs(best[0]), lim["abs_ps"] * 1e-12)
    tied = [c for c in cands if best[0] - c[0] <= band]
    out = [best] + [c for c in tied if c is not best]
    return [out[0]] + sorted(out[1:], key=lambda c: -c[0])


def _when_key(ref, rel, out, in_rising, side):
    """The draw key of a state's points: a default arc's points in its chosen state share it."""
    return f"{ref.cell}|{rel}|{out}|{_edge(in_rising)}|{ref.state_label(rel, side)}"


def required_items(ref, rel, out, sw, when_arcs, plain):
    """Items of the arcs pin rel -> out must have (see the module text)."""
    cname, pair = ref.cell, f"{rel}->{out}"
    items = []
    if len(sw) == 1:
        if not plain:
            items.append(dict(item=f"{cname} {pair}", cell=cname, arc=pair, passed=False,
                              error=f"{rel} switches {out} in one side state "
                                    f"({ref.state_label(rel, sw[0])}): an arc without when is "
                                    f"required; the Liberty has only when arcs"))
        return items
    parsed = []
    for a in when_arcs:
        try:
            parsed.append((a, logic.parse_function(a["when"])))
        except IcmilError:
            pass                 # that arc's own item fails, naming why
    for s in sw:
        label = f"{pair} when {state_when(s)} (required)"
        hits = [a for a, e in parsed if when_equals_state(e, ref.inputs, rel, s)]
        it = dict(item=f"{cname} {label}", cell=cname, arc=pair, arc_kind="when",
                  check="required", state=ref.state_label(rel, s), passed=bool(hits))
        if hits:
            it["found"] = [a["when"] for a in hits]
        else:
            it["error"] = (f"required when arc missing: {rel} switches {out} in side state "
                           f"{ref.state_label(rel, s)} (reference truth table); no timing group "
                           f"{pair} has a when equal to {state_when(s)} by logic")
        items.append(it)
    if not plain:
        items.append(dict(item=f"{cname} {pair} (default)", cell=cname, arc=pair,
                          arc_kind="default", check="required", passed=False,
                          error=f"default arc missing: {rel} switches {out} in {len(sw)} side "
                                f"states ({'; '.join(ref.state_label(rel, s) for s in sw)}); no "
                                f"timing group {pair} without when"))
    return items


def function_items(cname, lc, ref):
    """One item per output of the reference netlist: the Liberty function of that pin, read by
    icmil.reference.logic, against the reference's DC truth table on every input combination.
    Pins of the Liberty cell that differ from the reference netlist's inputs/outputs fail too."""
    items = []
    lib_in = sorted(p for p, d in lc["pins"].items() if d.get("direction") == "input")
    lib_out = sorted(p for p, d in lc["pins"].items() if d.get("direction") == "output")
    if lib_in != sorted(ref.inputs) or lib_out != sorted(ref.outputs):
        items.append(dict(item=f"{cname} pins", cell=cname, passed=False,
                          error=f"Liberty inputs {lib_in}, outputs {lib_out}; the reference netlist "
                                f"has inputs {sorted(ref.inputs)}, outputs {sorted(ref.outputs)}"))
    truth = ref.truth()
    for out in ref.outputs:
        name = f"{cname} {out} function"
        func = lc["pins"].get(out, {}).get("function")
        item = dict(item=name, cell=cname, output=out, function=func)
        try:
            if func is None:
                raise IcmilError(f"output {out} has no function in the Liberty")
            e = logic.parse_function(str(func))
            wrong = []
            for combo, row in truth.items():
                vals = dict(zip(ref.inputs, combo))
                got = e.evaluate(vals)
                if got != row[out]:
                    wrong.append(dict(inputs=vals, liberty=got, reference=row[out]))
            item.update(n_combinations=len(truth), n_differing=len(wrong), differing=wrong)
            item["passed"] = not wrong
            if wrong:
                w = wrong[0]
                state = ",".join(f"{p}={v}" for p, v in w["inputs"].items())
                item["error"] = (f"function {out} = {func} gives {w['liberty']} at {state}; the "
                                 f"reference's DC truth table gives {w['reference']} "
                                 f"({len(wrong)} of {len(truth)} combinations differ)")
        except IcmilError as e:
            item.update(passed=False, error=str(e))
        items.append(item)
    return items


def missing_arc_items(cname, lc):
    """One failing item per arc the cell's functions require (icmil.reference.logic) that has
    no timing group; one failing item when the functions cannot be read."""
    try:
        missing = logic.missing_arcs(lc)
        required = logic.required_arcs(lc)
    except IcmilError as e:
        return [dict(item=f"{cname} required arcs", cell=cname, passed=False, error=str(e))]
    out = []
    for rel, o in required:
        msg = [m for m in missing if f" arc {rel}->{o} " in m]
        if msg:
            out.append(dict(item=f"{cname} {rel}->{o}", cell=cname, arc=f"{rel}->{o}",
                            passed=False, error=msg[0]))
    return out


def _brief(p, key):
    return dict(value=p[key], slew_ps=p["slew_ps"], load_fF=p["load_fF"], lib_ps=p.get("lib_ps"),
                ref_ps=p.get("ref_ps"), passed=p["passed"])


def _figure(points):
    fig = dict(n_points=len(points), n_unmeasured=sum(p.get("ratio") is None for p in points))
    if points:
        wr = judge.worst(points, "rel_error")
        wa = judge.worst(points, "error_ps")
        wq = judge.worst(points, "ratio")
        fig.update(worst_rel=wr["rel_error"], worst_rel_point=_pt(wr),
                   worst_abs_ps=wa["error_ps"], worst_abs_point=_pt(wa),
                   worst_ratio_to_limit=wq["ratio"], worst_ratio_point=_pt(wq))
    return fig


def _pt(p):
    return {k: p.get(k) for k in ("item", "slew_ps", "load_fF", "lib_ps", "ref_ps", "error_ps",
                                  "allowed_ps", "rel_error", "ratio", "error")}


def _pct(v):
    return "n/a" if v is None else f"{v * 100:.2f} %"


def _ps(v):
    return "n/a" if v is None else f"{v:.3f} ps"


def _where(p):
    if not p:
        return "no point"
    if p.get("error_ps") is None:
        return f"{p['item']}: {p.get('error')}"
    return f"{p['item']} at {p['slew_ps']:.4g} ps, {p['load_fF']:.4g} fF"


def _per(points, keys):
    """{k1: {k2: dict(n_points, n_unmeasured, n_failed, worst_rel, worst_abs_ps,
    worst_ratio_to_limit and the item of each)}} over the measured points, grouped by the point
    fields `keys` (worst relative and absolute error may come from different points; the ratio
    to the limit is error / max(unseen_rel * |ref|, unseen_abs_ps) of one point)."""
    groups = {}
    for p in points:
        groups.setdefault(tuple(p.get(k) for k in keys), []).append(p)
    out = {}
    for g, pts in sorted(groups.items(), key=lambda kv: [str(x) for x in kv[0]]):
        m = [p for p in pts if p.get("ratio") is not None]
        row = dict(n_points=len(pts), n_unmeasured=len(pts) - len(m))
        if m:
            wr, wa = judge.worst(m, "rel_error"), judge.worst(m, "error_ps")
            wq = judge.worst(m, "ratio")
            row.update(worst_rel=wr["rel_error"], worst_rel_item=wr["item"],
                       worst_abs_ps=wa["error_ps"], worst_abs_item=wa["item"],
                       worst_ratio_to_limit=wq["ratio"], worst_ratio_item=wq["item"],
                       n_failed=sum(not p["passed"] for p in pts))
        node = out
        for k in g[:-1]:
            node = node.setdefault(str(k), {})
        node[str(g[-1])] = row
    return out


def _child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m icmil.gates.unseen", description=__doc__.split("\n")[0])
    ap.add_argument("--liberty", required=True)
    ap.add_argument("--netlist", required=True, choices=("plain", "extracted"))
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--points", type=int, default=MIN_POINTS,
                    help=f"the least number of points per arc, edge and table type (>= "
                         f"{MIN_POINTS}); the draw takes max(intervals of index_1, intervals of "
                         f"index_2, this)")
    ap.add_argument("--workers", type=int, default=sim.MAX_WORKERS)
    a = ap.parse_args(argv)
    return judge.guarded_main(GATE, a.corner, a.netlist, limits(),
                              lambda: run(a.liberty, a.netlist, a.corner, a.cells, a.points,
                                          a.workers))


if __name__ == "__main__":
    sys.exit(main())
