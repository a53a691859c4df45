"""Kit-median gate: the written tables against the kit's shipped tables of the same corner.

Per cell and table type (cell_rise, cell_fall, rise_transition, fall_transition), pooled over the
cell's arcs, the median of |written - shipped| / |shipped| over every grid point must be within
kit_median_rel_extracted (extracted netlists) or kit_median_rel_plain (plain netlists)
(Icmil specification, [accuracy]). The shipped tables are only read here, never written anywhere.
"""
import sys

import numpy as np

from .. import IcmilError, liberty_io, spec
from ..characterise import TABLE_KEYS
from .tools import base_parser, check_inputs, gate_main

GATE = "kit_median"


def limit_for(kind):
    acc = spec.accuracy()
    return float(acc[f"kit_median_rel_{kind}"])


def compare_cell(written, shipped):
    """{table type: array of relative errors} over the cell's arcs; IcmilError on a mismatch of
    arcs, senses or grids (a comparison that cannot be made is not a pass)."""
    errs = {k: [] for k in TABLE_KEYS}
    sarcs = {(a["pin"], a["related_pin"]): a for a in shipped["arcs"]}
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
            w, t = arc["tables"][k], s["tables"][k]
            if w["index_1"] != t["index_1"] or w["index_2"] != t["index_2"]:
                raise IcmilError(f"{written['name']} {key[1]}->{key[0]} {k}: grid differs from the kit's")
            wv, tv = np.array(w["values"], float), np.array(t["values"], float)
            if wv.shape != tv.shape or not np.all(np.isfinite(wv)):
                raise IcmilError(f"{written['name']} {key[1]}->{key[0]} {k}: values unreadable")
            errs[k].extend((np.abs(wv - tv) / np.abs(tv)).ravel().tolist())
    return {k: np.array(v) for k, v in errs.items()}


def judge(medians, limit):
    """medians: {(cell, table): median rel error} -> (worst item, passed, items)."""
    if not medians:
        raise IcmilError("nothing to compare")
    items = [{"cell": c, "table": t, "median_rel": m, "limit": limit, "passed": bool(m <= limit)}
             for (c, t), m in sorted(medians.items())]
    worst = max(items, key=lambda i: i["median_rel"])
    return worst, all(i["passed"] for i in items), items


def run(args):
    libs = check_inputs(args)
    limit = limit_for(args.netlist)
    medians, point_errors = {}, {}
    for lib_path in libs:
        lib = liberty_io.read_file(lib_path)
        if not lib["cells"]:
            raise IcmilError(f"{lib_path}: no cell")
        for name, cell in lib["cells"].items():
            _, shipped, _ = liberty_io.shipped_cell(name, args.corner)
            for k, e in compare_cell(cell, shipped).items():
                medians[(name, k)] = float(np.median(e))
                point_errors[f"{name}:{k}"] = [round(x, 5) for x in e.tolist()]
    worst, passed, items = judge(medians, limit)
    summary = (f"worst per-cell median {worst['median_rel']:.2%} ({worst['cell']} {worst['table']}) "
               f"vs limit {limit:.0%} (Icmil specification, [accuracy] kit_median_rel_{args.netlist})")
    return worst["median_rel"], limit, passed, items, summary, {"point_errors": point_errors}


def main(argv=None):
    ap = base_parser(GATE, __doc__.splitlines()[0])
    return gate_main(GATE, ap, run, argv)


if __name__ == "__main__":
    sys.exit(main())
