"""Gate A, unseen points: the written Liberty's tables against direct transistor-level runs of
the independent reference (icmil.reference) at points the tables never saw.

Before any timing run, per cell: each output's Liberty `function` is read by the reference's
own parser (icmil.reference.logic) and evaluated on every input combination of the reference's
DC truth table; a function that does not parse or differs on any combination fails (item
"<cell> <output> function", naming the first differing combination). The arcs the cell must
have are derived from those functions (logic.missing_arcs): each input an output's function
depends on needs a timing group; each one missing fails as item "<cell> <input>-><output>".

For every cell, arc (related pin -> output), input edge and table type (cell_rise, cell_fall,
rise_transition, fall_transition), points are drawn with numpy's default_rng and the fixed SEED
below, strictly inside table intervals on both axes (never on an index value). Which index is
the input slew and which the output load is read from the table's lu_table_template
(judge.table_axes, either variable order); the first three points of each arc and edge lie in
the last interval of the slew axis and of the load axis, in the last interval of the slew axis,
and in the last interval of the load axis; the rest in intervals drawn at random.
Side inputs: the first state (binary count over the other inputs) in which the reference's own
DC truth table lets the arc switch. The Liberty's prediction is the reference's own bilinear
interpolation of the table chosen by the Liberty's timing_sense (positive_unate: output edge =
input edge; negative_unate: the opposite), so a wrong sense or swapped tables show as value errors.

Per point: error = |lib - ref|, passes if <= max(unseen_rel * |ref|, unseen_abs_ps)
(Icmil specification, [accuracy]). Figure: the worst error over all points (relative and
absolute, with the point), and per arc/table item. A failed or unmeasured reference run fails.

CLI: python -m icmil.gates.unseen --liberty L --netlist extracted --corner TT [--cells ...]
"""
import argparse
import sys
import zlib

import numpy as np

from .. import IcmilError, build_dir
from .. import spec
from ..reference import cell as refcell
from ..reference import judge, logic, sim

GATE = "unseen"
SEED = 7211                  # fixed seed of the point draw
POINTS_PER_EDGE = 5          # points per arc, input edge (and so per table type); at least 3
MIN_POINTS = 3
FRACTION = (0.1, 0.9)        # position inside an interval: never on an index value
TABLES_OF_EDGE = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}


def limits():
    acc = spec.accuracy()
    return dict(rel=float(acc["unseen_rel"]), abs_ps=float(acc["unseen_abs_ps"]),
                source="Icmil specification, [accuracy] unseen_rel / unseen_abs_ps")


def draw_points(index_1, index_2, n, key):
    """n (x, y) points strictly inside intervals of both axes (x on index_1, y on index_2 as
    passed: the gate passes the slew axis, then the load axis), fixed seed per key."""
    if n < MIN_POINTS:
        raise IcmilError(f"at least {MIN_POINTS} points per arc and table type, asked {n}")
    i1, i2 = list(map(float, index_1)), list(map(float, index_2))
    if len(i1) < 2 or len(i2) < 2:
        raise IcmilError(f"{key}: table index with fewer than 2 values: no interval to draw in")
    rng = np.random.default_rng([SEED, zlib.crc32(key.encode())])
    n1, n2 = len(i1) - 1, len(i2) - 1
    plan = [(n1 - 1, n2 - 1), (n1 - 1, None), (None, n2 - 1)] + [(None, None)] * (n - 3)
    pts = []
    for a, b in plan:
        ia = a if a is not None else int(rng.integers(n1))
        ib = b if b is not None else int(rng.integers(n2))
        x = i1[ia] + rng.uniform(*FRACTION) * (i1[ia + 1] - i1[ia])
        y = i2[ib] + rng.uniform(*FRACTION) * (i2[ib + 1] - i2[ib])
        pts.append((x, y))
    return pts


def predicted_out_rising(sense, in_rising):
    if sense == "positive_unate":
        return in_rising
    if sense == "negative_unate":
        return not in_rising
    raise IcmilError(f"timing_sense {sense!r}: this gate predicts the output edge of "
                     f"positive_unate and negative_unate arcs only")


def _edge(r):
    return "rise" if r else "fall"


def run(liberty, kind, corner, cells=None, points=POINTS_PER_EDGE, workers=sim.MAX_WORKERS,
        run_root=None):
    """Run the gate; returns (passed, figure, items, summary)."""
    lim = limits()
    run_root = run_root or build_dir() / "reference_runs" / GATE / corner / kind
    items = []
    lib = judge.load_liberty(liberty, cells)
    header = lib["header"]
    tu = judge.time_unit_s(header)
    cu = judge.cap_unit_f(header)
    th = refcell.Thresholds.from_header(header)
    judge.check_corner(header, sim.env_for(corner))
    names = list(cells) if cells else list(lib["cells"])

    # plan: jobs (one reference run each) and item slots (one per cell, arc, table)
    jobs, slots = {}, []
    for cname in names:
        if cname not in lib["cells"]:
            items.append(dict(item=cname, passed=False, error="cell not in the Liberty"))
            continue
        lc = lib["cells"][cname]
        try:
            ref = refcell.CellRef(cname, kind, corner, run_root)
            ref.truth()
        except IcmilError as e:
            items.append(dict(item=cname, passed=False, error=str(e)))
            continue
        items.extend(function_items(cname, lc, ref))
        items.extend(missing_arc_items(cname, lc))
        if not lc["arcs"]:
            items.append(dict(item=cname, passed=False, error="cell has no timing arc in the Liberty"))
        for arc in lc["arcs"]:
            rel, out = arc["related_pin"], arc["pin"]
            arc_name = f"{cname} {rel}->{out}"
            try:
                if arc["timing_type"] != "combinational":
                    raise IcmilError(f"timing_type {arc['timing_type']}: not handled by this gate")
                if rel not in ref.inputs or out not in ref.outputs:
                    raise IcmilError(f"reference netlist has inputs {ref.inputs}, outputs "
                                     f"{ref.outputs}: arc {rel}->{out} does not fit")
                sw, _ = ref.side_states(rel, out)
                if not sw:
                    raise IcmilError(f"reference truth table: no side-input state lets {rel} switch {out}")
                side = sw[0]
            except IcmilError as e:
                items.append(dict(item=arc_name, passed=False, error=str(e)))
                continue
            for in_rising in (True, False):
                try:
                    out_rising = predicted_out_rising(arc["timing_sense"], in_rising)
                except IcmilError as e:
                    items.append(dict(item=f"{arc_name} input {_edge(in_rising)}", passed=False,
                                      error=str(e)))
                    continue
                for tname in TABLES_OF_EDGE[out_rising]:
                    name = f"{arc_name} {tname} (input {_edge(in_rising)})"
                    tab = arc["tables"].get(tname)
                    if tab is None:
                        items.append(dict(item=name, passed=False, error=f"{tname} table missing"))
                        continue
                    try:
                        s_idx, l_idx, vals = judge.table_axes(header, tab)
                        key = f"{cname}|{rel}|{out}|{_edge(in_rising)}|{s_idx}|{l_idx}"
                        pts = draw_points(s_idx, l_idx, points, key)
                    except IcmilError as e:
                        items.append(dict(item=name, passed=False, error=str(e)))
                        continue
                    plist = []
                    for x, y in pts:
                        jk = (cname, rel, out, in_rising, tuple(sorted(side.items())), x, y)
                        if jk not in jobs:
                            jobs[jk] = (ref, rel, in_rising, side, out, x * tu, y * cu,
                                        f"{rel}_{_edge(in_rising)}_{len(jobs)}")
                        plist.append((x, y, jk))
                    slots.append(dict(item=name, cell=cname, arc=f"{rel}->{out}", table=tname,
                                      input_edge=_edge(in_rising), side=side,
                                      tab=dict(slew=s_idx, load=l_idx, values=vals),
                                      transition=tname.endswith("transition"),
                                      predicted_out_edge=_edge(out_rising), points=plist))

    def measure(jk):
        ref, rel, in_rising, side, out, slew_s, load_f, key = jobs[jk]
        return ref.timing_point(rel, in_rising, side, out, slew_s, load_f, th, key=key)

    results = dict(sim.run_many(measure, list(jobs), workers))

    all_points = []
    for s in slots:
        prow = []
        for x, y, jk in s["points"]:
            p = dict(slew=x, load=y, slew_ps=x * tu / 1e-12, load_fF=y * cu / 1e-15)
            r = results[jk]
            try:
                if isinstance(r, Exception):
                    raise r
                lib_s = judge.bilinear(s["tab"]["slew"], s["tab"]["load"],
                                       s["tab"]["values"], x, y) * tu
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
            p["item"] = s["item"]
            prow.append(p)
            all_points.append(p)
        measured = [p for p in prow if p.get("ratio") is not None]
        item = dict(item=s["item"], cell=s["cell"], arc=s["arc"], table=s["table"],
                    input_edge=s["input_edge"], side_inputs=s["side"], n_points=len(prow),
                    points=prow)
        item["passed"] = (len(prow) >= MIN_POINTS and all(p["passed"] for p in prow))
        if len(prow) < MIN_POINTS:
            item["error"] = f"{len(prow)} points, at least {MIN_POINTS} needed"
        if measured:
            w = judge.worst(prow, "rel_error")
            item["worst_rel"] = _brief(w, "rel_error")
            item["worst_abs"] = _brief(judge.worst(prow, "error_ps"), "error_ps")
        items.append(item)

    figure = _figure(all_points)
    n_items_failed = sum(not i["passed"] for i in items)
    passed = bool(items) and n_items_failed == 0 and bool(all_points) and \
        all(p["passed"] for p in all_points)
    first_bad = next((i for i in items if not i["passed"] and i.get("error")), None)
    summary = (f"{GATE} {corner} {kind}: {'PASS' if passed else 'FAIL'} "
               f"worst rel {_pct(figure.get('worst_rel'))} ({_where(figure.get('worst_rel_point'))}), "
               f"worst abs {_ps(figure.get('worst_abs_ps'))} ({_where(figure.get('worst_abs_point'))}); "
               f"{len(all_points)} points, {n_items_failed}/{len(items)} items failed"
               + (f" (first: {first_bad['item']}: {first_bad['error']})" if first_bad else "")
               + f"; limit {lim['rel'] * 100:g} % or {lim['abs_ps']:g} ps")
    return passed, figure, items, summary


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
                                  "rel_error", "error")}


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


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m icmil.gates.unseen", description=__doc__.split("\n")[0])
    ap.add_argument("--liberty", required=True)
    ap.add_argument("--netlist", required=True, choices=("plain", "extracted"))
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--points", type=int, default=POINTS_PER_EDGE,
                    help=f"points per arc, input edge and table type (>= {MIN_POINTS})")
    ap.add_argument("--workers", type=int, default=sim.MAX_WORKERS)
    a = ap.parse_args(argv)
    return judge.guarded_main(GATE, a.corner, a.netlist, limits(),
                              lambda: run(a.liberty, a.netlist, a.corner, a.cells, a.points, a.workers))


if __name__ == "__main__":
    sys.exit(main())
