"""Kit-median gate: the written tables against the kit's shipped tables of the same corner.

Per cell and table type (cell_rise, cell_fall, rise_transition, fall_transition), pooled over the
cell's arcs, the median of |written - shipped| / |shipped| over every grid point must be within
kit_median_rel_extracted (extracted netlists) or kit_median_rel_plain (plain netlists)
(Icmil specification, [accuracy]). Which index is the input slew and which the output load is
read from each table's lu_table_template (icmil.reference.judge.table_axes) in both libraries,
so the two grids are compared slew with slew and load with load, and the values point by point
at the same (slew, load).

Arcs, per cell: every arc the written cell's functions require (icmil.reference.logic) must have
a timing group, and every arc of the shipped cell must be in the written one; each one missing
fails as an item naming the cell and arc. A cell whose arcs cannot be compared (sense or grid
differs, a table missing, a function that does not parse) fails as an item naming the cell.
The shipped tables are only read here, never written anywhere.
"""
import sys

import numpy as np

from .. import IcmilError, liberty_io, spec
from ..characterise import TABLE_KEYS
from ..reference import judge as refjudge
from ..reference import logic
from .tools import base_parser, check_inputs, gate_main

GATE = "kit_median"


def limit_for(kind):
    acc = spec.accuracy()
    return float(acc[f"kit_median_rel_{kind}"])


def _pairs(arcs):
    """{(output pin, related pin): arc}, a group with several related pins counted for each."""
    out = {}
    for a in arcs:
        for rel in str(a["related_pin"]).split():
            out[(a["pin"], rel)] = a
    return out


def arc_problems(written, shipped):
    """[(arc "B->Y", reason)] for each arc the written cell's functions require without a timing
    group (icmil.reference.logic) and each shipped arc the written cell lacks. IcmilError when
    the written cell's functions cannot be read."""
    name = written["name"]
    missing = logic.missing_arcs(written)        # IcmilError on an unreadable function
    problems = []
    for rel, out in logic.required_arcs(written):
        msg = [m for m in missing if f" arc {rel}->{out} " in m]
        if msg:
            problems.append((f"{rel}->{out}", msg[0]))
    wp = _pairs(written["arcs"])
    for (out, rel) in _pairs(shipped["arcs"]):
        if (out, rel) not in wp:
            problems.append((f"{rel}->{out}", f"{name}: the kit's arc {rel}->{out} is not in the "
                             f"written library"))
    return problems


def compare_cell(written, shipped, written_header, shipped_header):
    """{table type: array of relative errors} over the written cell's arcs, each table read as
    (slew, load) through judge.table_axes in its own library; IcmilError on a mismatch of arcs,
    senses or grids (a comparison that cannot be made is not a pass)."""
    errs = {k: [] for k in TABLE_KEYS}
    sarcs = _pairs(shipped["arcs"])
    if not written["arcs"]:
        raise IcmilError(f"{written['name']}: no timing arc written")
    for arc in written["arcs"]:
        key = (arc["pin"], arc["related_pin"])
        if key not in sarcs:
            raise IcmilError(f"{written['name']}: arc {key[1]}->{key[0]} not in the shipped Liberty")
        s = sarcs[key]
        if arc["timing_sense"] != s["timing_sense"]:
            raise IcmilError(f"{written['name']} {key[1]}->{key[0]}: timing_sense {arc['timing_sense']} "
                             f"where the kit has {s['timing_sense']}")
        for k in TABLE_KEYS:
            if k not in arc["tables"] or k not in s["tables"]:
                raise IcmilError(f"{written['name']} {key[1]}->{key[0]}: table {k} missing")
            ws, wl, wvals = refjudge.table_axes(written_header, arc["tables"][k])
            ts, tl, tvals = refjudge.table_axes(shipped_header, s["tables"][k])
            if ws != ts or wl != tl:
                raise IcmilError(f"{written['name']} {key[1]}->{key[0]} {k}: grid differs from the "
                                 f"kit's (slew {ws} vs {ts}, load {wl} vs {tl})")
            wv, tv = np.array(wvals, float), np.array(tvals, float)
            if wv.shape != tv.shape or not np.all(np.isfinite(wv)):
                raise IcmilError(f"{written['name']} {key[1]}->{key[0]} {k}: values unreadable")
            errs[k].extend((np.abs(wv - tv) / np.abs(tv)).ravel().tolist())
    return {k: np.array(v) for k, v in errs.items()}


def cell_medians(errs):
    """{table type: median of its pooled relative errors} (the figure judged per cell and table)."""
    out = {}
    for k, e in errs.items():
        if len(e) == 0:
            raise IcmilError(f"table {k}: no point to take the median of")
        out[k] = float(np.median(e))
    return out


def judge(medians, limit, problems=()):
    """medians: {(cell, table): median rel error}; problems: [(cell, arc or None, reason)] ->
    (worst median item or None, passed, items). Every problem is a failed item."""
    if not medians and not problems:
        raise IcmilError("nothing to compare")
    items = [{"cell": c, "table": t, "median_rel": m, "limit": limit, "passed": bool(m <= limit)}
             for (c, t), m in sorted(medians.items())]
    worst = max(items, key=lambda i: i["median_rel"]) if items else None
    items += [{"cell": c, "arc": a, "table": None, "median_rel": None, "limit": limit,
               "passed": False, "reason": r} for c, a, r in problems]
    return worst, all(i["passed"] for i in items), items


def run(args):
    libs = check_inputs(args)
    limit = limit_for(args.netlist)
    medians, point_errors, problems = {}, {}, []
    for lib_path in libs:
        lib = liberty_io.read_file(lib_path)
        if not lib["cells"]:
            raise IcmilError(f"{lib_path}: no cell")
        for name, cell in lib["cells"].items():
            s_header, shipped, _ = liberty_io.shipped_cell(name, args.corner)
            try:
                problems.extend((name, a, r) for a, r in arc_problems(cell, shipped))
                errs = compare_cell(cell, shipped, lib["header"], s_header)
                for k, m in cell_medians(errs).items():
                    medians[(name, k)] = m
                    point_errors[f"{name}:{k}"] = [round(x, 5) for x in errs[k].tolist()]
            except IcmilError as e:
                problems.append((name, None, str(e)))
    worst, passed, items = judge(medians, limit, problems)
    lim_txt = f"limit {limit:.0%} (Icmil specification, [accuracy] kit_median_rel_{args.netlist})"
    if worst is not None:
        summary = (f"worst per-cell median {worst['median_rel']:.2%} ({worst['cell']} "
                   f"{worst['table']}) vs {lim_txt}")
    else:
        summary = f"no table compared; {lim_txt}"
    if problems:
        summary += f"; {len(problems)} cell/arc problem(s), first: {problems[0][2]}"
    return (None if worst is None else worst["median_rel"]), limit, passed, items, summary, \
        {"point_errors": point_errors}


def main(argv=None):
    ap = base_parser(GATE, __doc__.splitlines()[0])
    return gate_main(GATE, ap, run, argv)


if __name__ == "__main__":
    sys.exit(main())
