"""Gate: the V_opt library of ferroelectric cells ("NCFET to Rescue Technology Scaling:
Opportunities and Challenges", Section IV) against the independent reference
(icmil.reference.fe: its own layer circuit, fin scaling, decks and measurement).

Input: B/fe/<sample>/vopt_library.json (B = $ICMIL_BUILD or build/), written by the product:
  {"liberty": "<absolute path of the .lib>", "corner": "TT", "netlist": "plain", "t_nm": 2.0,
   "zeta_ohm_m": 0.001, "vdd_V": 0.68, "nfin_rule": "...",
   "cells": {"<cell>": {"s": <n-fin scale factor>}, ...}}
and the Liberty it names, read here with liberty-parser directly (read_liberty).

Existence (always run, --cells or not; each one missing is a failing item, a missing or garbled
json or Liberty a failed result):
- NAND2xp5_ASAP7_75t_R and OR2x2_ASAP7_75t_R, and at least one cell whose output function is an
  inverter and one a buffer (the Liberty's functions, read by icmil.reference.logic), each in the
  Liberty and in the json; every cell of the json in the Liberty; every Liberty cell with an s in
  the json (a cell without one cannot be judged).
- per cell and output, one timing group without `when` from every input pin (the Liberty's pin
  directions), holding cell_rise, cell_fall, rise_transition and fall_transition on one pair of
  axes.
- header: nom_voltage = vdd_V; input and output thresholds 50 %, slew thresholds 10 % / 90 %,
  slew_derate_from_library 1 (the reference measures at those).

Unseen points (Icmil specification, [accuracy] unseen_cover): per judged cell and arc, a
Latin-hypercube draw with a fixed seed over the table's intervals (the unseen gate's draw_points): max(n1-1, n2-1, 3)
points, every interval of index_1 and of index_2 visited, each point uniform inside its interval
cell at least EDGE_MARGIN of the interval away from the grid lines. The intervals the points visit
are read back from their coordinates (visited) and recorded per arc; an arc whose draw misses an
interval fails (item "<cell> <pin>-><out> cover"). Per point one reference delay run (the cell with
its layers, n fins scaled by the cell's s, at vdd_V, the pin's one sensitising side state of the
other inputs, read from the Liberty function) gives rise and fall delay and output transitions;
each is compared with the library's cell_rise, cell_fall, rise_transition, fall_transition at that
point (bilinear: weights along index_1 from the slew, along index_2 from the load). Passes when
|lib - ref| <= max(unseen_rel * |ref|, unseen_abs_ps) (Icmil specification, [accuracy] unseen_rel,
unseen_abs_ps).

Pin capacitance (Icmil specification, [pin_capacitance]; expected values as icmil/gates/pincap.py
defines them): input slew sqrt(first * last) of the cell's index_1, load the least index_2 of the
output, per pin and input edge a reference pin_cap run in every side state of the other inputs
(switching: the output changes; holding: it does not), and where the pin has no holding state one
more per switching state with the output held by an ideal source (held=True). Expected, source
runs excluded: <edge>_capacitance_range = (least, greatest) over the side states of that edge,
<edge>_capacitance = the greatest, capacitance = the larger of rise and fall; a range is required
where an edge has more than one side state, and compared at both ends where written with one. The
held runs are recorded (the held-output part and the switching runs' Miller part), not judged.
Bound: max(pin_cap_rel * |ref|, pin_cap_abs_fF) (Icmil specification, [accuracy]).

A note item (never a failure): the kit median (Icmil specification, [accuracy] kit_median_rel_*)
does not apply: no shipped table exists for a ferroelectric cell.

Every item with a bound records lib, ref, error, bound and ratio = error / bound. The verdict
figure is the largest ratio; the summary starts with it and its item, then the worst relative and
worst absolute errors. Zero judged items fail; a reference run that raises is a failing item.
The reference runs go through icmil.tasks.run_tasks (--jobs worker processes of a local Dask
cluster, or in this process with one). Writes B/gates/fe_library_TT_plain.json
(icmil.gates.tools.write_result).

  python -m icmil.gates.fe_library [--sample ci|full] [--jobs N] [--cells C ...]
"""
import argparse
import itertools
import json
import math
import sys
import time
import traceback
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .. import IcmilError, build_dir, spec, tasks
from ..reference import fe as ref
from ..reference import judge, logic
from . import tools
from .unseen import EDGE_MARGIN, SEED, draw_points, visited  # the unseen gate's draw (and its fixed seed)

GATE = "fe_library"
CORNER, KIND = "TT", "plain"
LIMIT = 1.0                    # the verdict figure (largest error / bound) passes at or below this
REQUIRED_CELLS = ("NAND2xp5_ASAP7_75t_R", "OR2x2_ASAP7_75t_R")
TABLES = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise_transition",
          "fall_transition": "fall_transition"}
EDGES = ("rise", "fall")
# The thresholds the reference measures at (icmil.reference.fe: 50 % delays, 10 %/90 % output
# transitions and pin-capacitance swing, full input ramp = slew / 0.8).
HEADER_WANT = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
               "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
               "slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 10,
               "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 90,
               "slew_derate_from_library": 1}
KIT_MEDIAN_NOTE = ("the kit median (Icmil specification, [accuracy] kit_median_rel_plain) does not "
                   "apply: no shipped table exists for a ferroelectric cell")


def limits():
    acc = spec.accuracy()
    return dict(unseen_rel=float(acc["unseen_rel"]), unseen_abs_ps=float(acc["unseen_abs_ps"]),
                pin_cap_rel=float(acc["pin_cap_rel"]), pin_cap_abs_fF=float(acc["pin_cap_abs_fF"]))


# ---- inputs -------------------------------------------------------------------------------------
def library_json(sample):
    return build_dir() / "fe" / sample / "vopt_library.json"


def _finite(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def read_library_json(path):
    """The json's fields, checked; IcmilError naming what is missing or wrong."""
    path = Path(path)
    if not path.is_file():
        raise IcmilError(f"no V_opt library description {path} (vopt_library.json): the product "
                         f"has not written the library")
    try:
        doc = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise IcmilError(f"{path}: not readable JSON: {e}") from e
    if not isinstance(doc, dict):
        raise IcmilError(f"{path}: not a JSON object")
    missing = [k for k in ("liberty", "corner", "netlist", "t_nm", "zeta_ohm_m", "vdd_V", "cells")
               if k not in doc]
    if missing:
        raise IcmilError(f"{path}: no {', '.join(missing)}")
    if doc["corner"] != CORNER or doc["netlist"] != KIND:
        raise IcmilError(f"{path}: corner {doc['corner']!r}, netlist {doc['netlist']!r}; this gate "
                         f"judges {CORNER} {KIND}")
    for k in ("t_nm", "zeta_ohm_m", "vdd_V"):
        if not (_finite(doc[k]) and doc[k] > 0):
            raise IcmilError(f"{path}: {k} {doc[k]!r} is not a number > 0")
    lib = doc["liberty"]
    if not isinstance(lib, str) or not Path(lib).is_absolute():
        raise IcmilError(f"{path}: liberty {lib!r} is not an absolute path")
    cells = doc["cells"]
    if not isinstance(cells, dict) or not cells:
        raise IcmilError(f"{path}: cells is not a non-empty object")
    scale = {}
    for c, v in cells.items():
        s = v.get("s") if isinstance(v, dict) else None
        if not (_finite(s) and s > 0):
            raise IcmilError(f"{path}: cell {c}: s {s!r} is not a number > 0")
        scale[c] = float(s)
    return dict(path=str(path), liberty=lib, t_nm=float(doc["t_nm"]),
                zeta=float(doc["zeta_ohm_m"]), vdd=float(doc["vdd_V"]), scale=scale,
                nfin_rule=doc.get("nfin_rule"))


def _unquote(v):
    s = str(v).strip()
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def _num(v, what):
    try:
        return float(_unquote(v))
    except (TypeError, ValueError):
        raise IcmilError(f"{what} {v!r} is not a number") from None


def read_liberty(path):
    """{'header': {...}, 'cells': {name: {'pins': {...}, 'timing': [...]}}} of a Liberty file,
    parsed by liberty-parser. header: the scalars of HEADER_WANT, nom_voltage, time_unit,
    capacitive_load_unit (n, unit) and templates {name: {variable_i, index_i}} (the form
    icmil.reference.judge.table_axes reads). Pins: direction, function, capacitance,
    rise/fall_capacitance, rise/fall_capacitance_range; timing groups of output pins: related
    pin, when and the four tables (template, index_1/2 where written, values)."""
    path = Path(path)
    if not path.is_file():
        raise IcmilError(f"Liberty of the V_opt library not found: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise IcmilError(f"Liberty of the V_opt library not readable: {path}: {e}") from e
    try:
        lib = parse_liberty(text)
    except Exception as e:          # liberty-parser raises lark errors of several kinds
        raise IcmilError(f"Liberty {path} does not parse: " + str(e).splitlines()[0][:300]) from e
    header = {}
    for k in (*HEADER_WANT, "nom_voltage"):
        if lib.get(k) is not None:
            header[k] = _num(lib.get(k), f"Liberty header {k}")
    if lib.get("time_unit") is not None:
        header["time_unit"] = _unquote(lib.get("time_unit"))
    clu = lib.get("capacitive_load_unit")
    if clu is not None:
        header["capacitive_load_unit"] = (float(clu[0]), str(clu[1]).lower())
    header["templates"] = {}
    for g in lib.get_groups("lu_table_template"):
        tm = {k: [float(x) for x in g.get_array(k).ravel()]
              for k in ("index_1", "index_2") if g.get(k) is not None}
        for k in ("variable_1", "variable_2", "variable_3"):
            if g.get(k) is not None:
                tm[k] = _unquote(g.get(k))
        header["templates"][_unquote(g.args[0])] = tm
    cells = {}
    for cg in lib.get_groups("cell"):
        name = _unquote(cg.args[0])
        cell = dict(name=name, pins={}, timing=[])
        for pg in cg.get_groups("pin"):
            pname = _unquote(pg.args[0])
            pin = {}
            for k in ("direction", "function"):
                if pg.get(k) is not None:
                    pin[k] = _unquote(pg.get(k))
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pg.get(k) is not None:
                    pin[k] = _num(pg.get(k), f"{name} {pname} {k}")
            for k in ("rise_capacitance_range", "fall_capacitance_range"):
                if pg.get(k) is not None:
                    pin[k] = tuple(_num(x, f"{name} {pname} {k}") for x in pg.get(k))
            cell["pins"][pname] = pin
            for tg in pg.get_groups("timing"):
                arc = dict(pin=pname, related_pin=_unquote(tg.get("related_pin") or ""),
                           when=None if tg.get("when") is None else _unquote(tg.get("when")),
                           tables={})
                for tname in TABLES:
                    gs = tg.get_groups(tname)
                    if gs:
                        t = {"template": _unquote(gs[0].args[0]) if gs[0].args else None}
                        for k in ("index_1", "index_2"):
                            if gs[0].get(k) is not None:
                                t[k] = [float(x) for x in gs[0].get_array(k).ravel()]
                        t["values"] = gs[0].get_array("values").tolist()
                        arc["tables"][tname] = t
                cell["timing"].append(arc)
        cells[name] = cell
    return dict(header=header, cells=cells)


# ---- the gate's own interpolation and point draw -------------------------------------------------
def bilinear(index_1, index_2, values, slew, load):
    """values[i][j] (i along index_1 = slew, j along index_2 = load) interpolated at (slew, load):
    u = the slew's fraction of its index_1 interval, w = the load's of its index_2 interval,
    (1-u)(1-w) v[i][j] + (1-u) w v[i][j+1] + u (1-w) v[i+1][j] + u w v[i+1][j+1]. IcmilError
    outside the table (no extrapolation)."""
    x, y = [float(a) for a in index_1], [float(a) for a in index_2]
    if len(x) < 2 or len(y) < 2 or any(b <= a for a, b in zip(x, x[1:])) \
            or any(b <= a for a, b in zip(y, y[1:])):
        raise IcmilError("table index: fewer than 2 values or not increasing")
    if not (x[0] <= slew <= x[-1] and y[0] <= load <= y[-1]):
        raise IcmilError(f"point ({slew:g}, {load:g}) outside the table")
    i = min(int(np.searchsorted(x, slew, side="right")) - 1, len(x) - 2)
    j = min(int(np.searchsorted(y, load, side="right")) - 1, len(y) - 2)
    u = (slew - x[i]) / (x[i + 1] - x[i])
    w = (load - y[j]) / (y[j + 1] - y[j])
    v = values
    return float((1 - u) * (1 - w) * v[i][j] + (1 - u) * w * v[i][j + 1]
                 + u * (1 - w) * v[i + 1][j] + u * w * v[i + 1][j + 1])


# ---- logic of the Liberty functions -------------------------------------------------------------
def side_states(func, inputs, pin):
    """(switching, holding): the states {other input: 0/1} of the other inputs in which the
    function changes when `pin` toggles, and those in which it does not."""
    e = logic.parse_function(func)
    others = [p for p in inputs if p != pin]
    sw, hold = [], []
    for bits in itertools.product((0, 1), repeat=len(others)):
        st = dict(zip(others, bits))
        (sw if e.evaluate({**st, pin: 0}) != e.evaluate({**st, pin: 1}) else hold).append(st)
    return sw, hold


def function_kind(cell):
    """'inverter' or 'buffer' for a cell of one input and one output whose function is !A or A,
    else None."""
    ins = [p for p, d in cell["pins"].items() if d.get("direction") == "input"]
    outs = [p for p, d in cell["pins"].items() if d.get("direction") == "output"]
    if len(ins) != 1 or len(outs) != 1 or not cell["pins"][outs[0]].get("function"):
        return None
    try:
        e = logic.parse_function(cell["pins"][outs[0]]["function"])
        v = (e.evaluate({ins[0]: 0}), e.evaluate({ins[0]: 1}))
    except IcmilError:
        return None
    return {(1, 0): "inverter", (0, 1): "buffer"}.get(v)


def _state_text(st):
    return ",".join(f"{k}={v}" for k, v in st.items()) or "-"


# ---- reference runs -----------------------------------------------------------------------------
def reference_call(kind, kw):
    """One reference run: kind 'delay' -> {rise, fall, rise_transition, fall_transition} in ps;
    'pin_cap' -> fF. The tests replace this function."""
    if kind == "delay":
        d = ref.delay(kw["cell"], kw["pin"], kw["t_nm"], kw["zeta"], kw["slew_ps"], kw["load_fF"],
                      corner=CORNER, side=kw["side"], out=kw["out"], vdd=kw["vdd"],
                      nfin_scale=kw["s"])
        return dict(rise=d.rise_s * 1e12, fall=d.fall_s * 1e12,
                    rise_transition=d.rise_transition_s * 1e12,
                    fall_transition=d.fall_transition_s * 1e12)
    if kind == "pin_cap":
        return ref.pin_cap(kw["cell"], kw["pin"], kw["side"], kw["edge"], kw["t_nm"], kw["zeta"],
                           kw["vdd"], kw["slew_ps"], kw["load_fF"], held=kw["held"],
                           corner=CORNER, nfin_scale=kw["s"])
    raise IcmilError(f"unknown reference run kind {kind!r}")


def _job(kind, kw):
    """One reference run and its time: {'value': ..., 'seconds': ...}; it raises as the reference
    does (icmil.tasks.run_tasks turns that into an error row, judged a failing item)."""
    t0 = time.monotonic()
    value = reference_call(kind, kw)
    return dict(value=value, seconds=time.monotonic() - t0)


def run_jobs(jobs, workers):
    """Results of the jobs [(kind, kw)] in order, through icmil.tasks.run_tasks (workers <= 1: in
    this process; else a local Dask cluster of `workers` processes, or the scheduler of
    ICMIL_DASK_SCHEDULER): {'value', 'seconds'} or {'error': text}."""
    out = []
    for r in tasks.run_tasks([(_job, (kind, kw)) for kind, kw in jobs], workers, label=GATE):
        if isinstance(r, dict) and "value" in r:
            out.append(r)
        elif isinstance(r, dict) and "error" in r:
            out.append(dict(error=str(r["error"])))
        else:
            out.append(dict(error=f"the run returned {r!r}, not a result"))
    return out


# ---- judging ------------------------------------------------------------------------------------
def judged(item, lib, want, rel, floor, unit):
    """The item with lib, ref, error, bound = max(rel*|ref|, floor), ratio, passed."""
    err = abs(lib - want)
    bound = max(rel * abs(want), floor)
    item.update(lib=lib, ref=want, error=err, bound=bound, ratio=err / bound, unit=unit,
                rel_error=err / abs(want) if want else None, passed=bool(err <= bound))
    return item


def _fail(item, why):
    return dict(item, passed=False, error=why)


def _axes(header, table, tu_ps, cu_ff):
    s_idx, l_idx, vals = judge.table_axes(header, table)
    return ([v * tu_ps for v in s_idx], [v * cu_ff for v in l_idx],
            [[v * tu_ps for v in row] for row in vals])


def check_existence(doc, lib):
    """Items of what must exist (see the module text)."""
    items, cells, scale = [], lib["cells"], doc["scale"]
    for c in REQUIRED_CELLS:
        for where, ok in (("Liberty", c in cells), ("json", c in scale)):
            items.append(dict(item=f"required {c} in the {where}", check="exists", cell=c,
                              passed=ok, **({} if ok else {"error": f"{c} is not in the {where}"})))
    for kind in ("inverter", "buffer"):
        found = sorted(c for c, lc in cells.items() if c in scale and function_kind(lc) == kind)
        items.append(dict(item=f"required {kind} cell", check="exists", cells=found,
                          passed=bool(found), **({} if found else {
                              "error": f"no cell of both the Liberty and the json has the "
                                       f"function of {'an' if kind == 'inverter' else 'a'} "
                                       f"{kind}"})))
    for c in scale:
        if c not in cells:
            items.append(dict(item=f"{c} in the Liberty", check="exists", cell=c, passed=False,
                              error=f"{c} is named in the json but not in the Liberty"))
    for c in cells:
        if c not in scale:
            items.append(dict(item=f"{c} in the json", check="exists", cell=c, passed=False,
                              error=f"{c} is in the Liberty but has no s in the json"))
    h = lib["header"]
    for k, want in HEADER_WANT.items():
        v = h.get(k)
        ok = v is not None and abs(v - want) <= 1e-9
        items.append(dict(item=f"header {k}", check="header", lib=v, ref=want, passed=ok,
                          **({} if ok else {"error": f"{k} {v!r}: the reference measures at {want}"})))
    v = h.get("nom_voltage")
    ok = v is not None and abs(v - doc["vdd"]) <= 1e-6 * doc["vdd"]
    items.append(dict(item="header nom_voltage", check="header", lib=v, ref=doc["vdd"], passed=ok,
                      **({} if ok else {"error": f"nom_voltage {v!r} is not the json's vdd_V "
                                                 f"{doc['vdd']}"})))
    return items


def cell_arcs(name, lc, header, tu_ps, cu_ff):
    """(items, arcs): per output and input pin, the one unconditional timing group and its tables
    in ps / fF; arcs [dict(pin, out, slew, load, tables {name: values}, switching, holding)]."""
    items, arcs = [], []
    ins = [p for p, d in lc["pins"].items() if d.get("direction") == "input"]
    outs = [p for p, d in lc["pins"].items() if d.get("direction") == "output"]
    if not ins or not outs:
        return [dict(item=f"{name} pins", check="arc", cell=name, passed=False,
                     error=f"inputs {ins}, outputs {outs}: a cell needs both")], []
    for out in outs:
        func = lc["pins"][out].get("function")
        for pin in ins:
            it = dict(item=f"{name} {pin}->{out} arc", check="arc", cell=name, pin=pin, out=out)
            groups = [a for a in lc["timing"] if a["pin"] == out and a["when"] is None
                      and pin in a["related_pin"].split()]
            if len(groups) != 1:
                items.append(_fail(it, f"{len(groups)} timing groups without `when` from {pin} to "
                                       f"{out} (one required)"))
                continue
            missing = [t for t in TABLES if t not in groups[0]["tables"]]
            if missing:
                items.append(_fail(it, f"timing group {pin}->{out} has no {', '.join(missing)}"))
                continue
            try:
                if not func:
                    raise IcmilError(f"output {out} has no function")
                sw, hold = side_states(func, ins, pin)
                if len(sw) != 1:
                    raise IcmilError(f"function {func}: {len(sw)} sensitising side states of "
                                     f"{pin} (one required: an arc without `when`)")
                axes = {t: _axes(header, groups[0]["tables"][t], tu_ps, cu_ff) for t in TABLES}
            except IcmilError as e:
                items.append(_fail(it, str(e)))
                continue
            s0, l0, _ = axes["cell_rise"]
            if any(a[0] != s0 or a[1] != l0 for a in axes.values()):
                items.append(_fail(it, "its four tables do not share one pair of axes"))
                continue
            items.append(dict(it, passed=True, side=sw[0]))
            arcs.append(dict(pin=pin, out=out, slew=s0, load=l0, side=sw[0], switching=sw,
                             holding=hold, tables={t: a[2] for t, a in axes.items()}))
    return items, arcs


def run(sample, jobs, cells=None):
    """(passed, figure, items, summary, extra) of the gate; IcmilError when the json or the
    Liberty is missing or unreadable."""
    t0 = time.monotonic()
    lim = limits()
    doc = read_library_json(library_json(sample))
    lib = read_liberty(doc["liberty"])
    header = lib["header"]
    tu_ps = judge.time_unit_s(header) / 1e-12
    cu_ff = judge.cap_unit_f(header) / 1e-15
    items = check_existence(doc, lib)
    items.append(dict(item="kit median", check="note", passed=True, note=KIT_MEDIAN_NOTE))
    arcs_of = {}
    for name, lc in lib["cells"].items():
        its, arcs = cell_arcs(name, lc, header, tu_ps, cu_ff)
        items += its
        arcs_of[name] = arcs
    chosen = list(cells) if cells else [c for c in doc["scale"] if c in lib["cells"]]
    for c in chosen:
        if c not in lib["cells"] or c not in doc["scale"]:
            items.append(dict(item=f"{c} (--cells)", check="exists", cell=c, passed=False,
                              error=f"{c} asked with --cells is not in both the Liberty and json"))
    chosen = [c for c in chosen if c in lib["cells"] and c in doc["scale"]]

    job_list, plan = [], []
    common = dict(t_nm=doc["t_nm"], zeta=doc["zeta"], vdd=doc["vdd"])
    for c in chosen:
        s = doc["scale"][c]
        arcs = arcs_of[c]
        for a in arcs:
            base = f"{c} {a['pin']}->{a['out']}"
            pts = draw_points(a["slew"], a["load"], f"{c}/{a['pin']}/{a['out']}")
            v1, v2 = visited(pts, a["slew"], a["load"])
            miss1 = [k for k in range(len(a["slew"]) - 1) if k not in v1]
            miss2 = [k for k in range(len(a["load"]) - 1) if k not in v2]
            cov = dict(item=f"{base} cover", check="cover", cell=c, pin=a["pin"], out=a["out"],
                       points=[list(p) for p in pts], index_1_visited=v1, index_2_visited=v2,
                       passed=not (miss1 or miss2))
            if miss1 or miss2:
                cov["error"] = (f"intervals not visited: index_1 {miss1}, index_2 {miss2} "
                                f"(Icmil specification, [accuracy] unseen_cover)")
            items.append(cov)
            side_v = {p: b * doc["vdd"] for p, b in a["side"].items()}
            for x, y in pts:
                job_list.append(("delay", dict(common, cell=c, pin=a["pin"], out=a["out"], s=s,
                                               slew_ps=x, load_fF=y, side=side_v)))
                plan.append(("delay", c, a, (x, y)))
        if not arcs:
            continue
        slews = {tuple(a["slew"]) for a in arcs}
        it = dict(item=f"{c} pin-capacitance condition", check="pin_cap", cell=c)
        if len(slews) != 1 or len({a["out"] for a in arcs}) != 1:
            items.append(_fail(it, "the arcs do not share one slew axis and one output: the "
                                   "condition (Icmil specification, [pin_capacitance]) is not one"))
            continue
        loads = {tuple(a["load"]) for a in arcs}
        if len(loads) != 1:
            items.append(_fail(it, "the output's tables do not share one load axis"))
            continue
        slew = math.sqrt(arcs[0]["slew"][0] * arcs[0]["slew"][-1])
        load = min(arcs[0]["load"])
        for a in arcs:
            for edge in EDGES:
                runs = [("switching", st, False) for st in a["switching"]]
                runs += [("holding", st, False) for st in a["holding"]]
                if not a["holding"]:
                    runs += [("source", st, True) for st in a["switching"]]
                for kind, st, held in runs:
                    job_list.append(("pin_cap", dict(common, cell=c, pin=a["pin"], s=s, side=st,
                                                     edge=edge, held=held, slew_ps=slew,
                                                     load_fF=load)))
                    plan.append(("pin_cap", c, a, (edge, kind, st, slew, load)))

    results = run_jobs(job_list, jobs)
    ref_seconds = sum(r.get("seconds", 0.0) for r in results)
    pin_runs = {}
    for (kind, c, a, key), res in zip(plan, results):
        if kind == "delay":
            x, y = key
            base = dict(check="unseen", cell=c, pin=a["pin"], out=a["out"], slew_ps=x, load_fF=y,
                        s=doc["scale"][c], side=_state_text(a["side"]))
            for t, field in TABLES.items():
                it = dict(base, item=f"{c} {a['pin']}->{a['out']} {t} at slew {x:.4g} ps, load "
                                     f"{y:.4g} fF", table=t)
                if "error" in res:
                    items.append(_fail(it, f"reference delay run failed: {res['error']}"))
                    continue
                lib_v = bilinear(a["slew"], a["load"], a["tables"][t], x, y)
                items.append(judged(it, lib_v, float(res["value"][field]), lim["unseen_rel"],
                                    lim["unseen_abs_ps"], "ps"))
        else:
            edge, rk, st, slew, load = key
            pin_runs.setdefault((c, a["pin"]), []).append(dict(edge=edge, kind=rk, state=st,
                                                               slew=slew, load=load, res=res))
    for (c, pin), runs in pin_runs.items():
        items += pin_items(c, pin, lib["cells"][c]["pins"][pin], runs, cu_ff, lim)

    passed, figure, summary, stats = finish(items, lim)
    extra = dict(sample=sample, library_json=doc["path"], liberty=doc["liberty"],
                 t_nm=doc["t_nm"], zeta_ohm_m=doc["zeta"], vdd_V=doc["vdd"],
                 cells_judged=chosen, s={c: doc["scale"][c] for c in chosen},
                 bounds=dict(lim, source="Icmil specification, [accuracy] unseen_rel, "
                                         "unseen_abs_ps, pin_cap_rel, pin_cap_abs_fF"),
                 seed=SEED, edge_margin=EDGE_MARGIN, reference_runs=len(job_list),
                 reference_seconds=round(ref_seconds, 1), jobs=jobs,
                 runtime_s=round(time.monotonic() - t0, 1), **stats)
    return passed, figure, items, summary, extra


def pin_items(cell, pin, lib_pin, runs, cu_ff, lim):
    """Items of one pin from its runs [dict(edge, kind, state, slew, load, res)] (see the module
    text): failing runs by name, the held runs recorded, the Liberty attributes judged."""
    items, meas, broken = [], {e: [] for e in EDGES}, set()
    cond = dict(slew_ps=runs[0]["slew"], load_fF=runs[0]["load"])
    for r in runs:
        name = f"{cell} {pin} {r['edge']} {_state_text(r['state'])} ({r['kind']})"
        if "error" in r["res"]:
            items.append(dict(item=f"{name} pin-capacitance run", check="pin_cap_run", cell=cell,
                              pin=pin, edge=r["edge"], passed=False,
                              error=f"reference pin_cap run failed: {r['res']['error']}", **cond))
            broken.add(r["edge"])
            continue
        meas[r["edge"]].append(dict(kind=r["kind"], state=_state_text(r["state"]),
                                    C=float(r["res"]["value"])))
    for edge in EDGES:
        if edge in broken:
            continue
        held = [m for m in meas[edge] if m["kind"] == "source"]
        for h in held:
            miller = [dict(state=m["state"], miller_fF=m["C"] - h["C"]) for m in meas[edge]
                      if m["kind"] == "switching" and m["state"] == h["state"]]
            items.append(dict(item=f"{cell} {pin} {edge} {h['state']} held-output run",
                              check="held_output", cell=cell, pin=pin, edge=edge, value_fF=h["C"],
                              miller=miller, passed=True,
                              note="recorded, not judged: runs with a source on the output are "
                                   "excluded from the Liberty values (Icmil specification, "
                                   "[pin_capacitance])", **cond))
    exp = {}
    for edge in EDGES:
        rows = [m for m in meas[edge] if m["kind"] in ("switching", "holding")]
        if edge in broken or not rows:
            continue
        lo = min(rows, key=lambda m: m["C"])
        hi = max(rows, key=lambda m: m["C"])
        exp[f"{edge}_capacitance"] = (hi, edge)
        if len(rows) > 1 or lib_pin.get(f"{edge}_capacitance_range") is not None:
            exp[f"{edge}_capacitance_range[0]"] = (lo, edge)
            exp[f"{edge}_capacitance_range[1]"] = (hi, edge)
    if len([e for e in EDGES if f"{e}_capacitance" in exp]) == 2:
        exp["capacitance"] = max((exp[f"{e}_capacitance"] for e in EDGES), key=lambda p: p[0]["C"])
    for attr in ("capacitance", "rise_capacitance", "fall_capacitance",
                 "rise_capacitance_range[0]", "rise_capacitance_range[1]",
                 "fall_capacitance_range[0]", "fall_capacitance_range[1]"):
        it = dict(item=f"{cell} {pin} {attr}", check="pin_cap", cell=cell, pin=pin,
                  attribute=attr, **cond)
        if attr not in exp:
            edge = None if attr == "capacitance" else attr.split("_")[0]
            if any(e in broken for e in ((edge,) if edge else EDGES)):
                items.append(_fail(it, "not judged: a reference run it needs failed"))
            elif edge and "range" in attr and f"{edge}_capacitance" in exp:
                continue            # one side state and no range written: nothing to compare
            else:
                items.append(_fail(it, "no reference value for it (no side-state run)"))
            continue
        m, edge = exp[attr]
        if attr.endswith("]"):
            rng = lib_pin.get(attr[:-3])
            lib_v = rng[int(attr[-2])] if isinstance(rng, tuple) and len(rng) == 2 else None
        else:
            lib_v = lib_pin.get(attr)
        it.update(edge=edge, state=m["state"], kind=m["kind"])
        if lib_v is None:
            items.append(_fail(it, f"{attr} is not written in the Liberty"))
            continue
        items.append(judged(it, lib_v * cu_ff, m["C"], lim["pin_cap_rel"], lim["pin_cap_abs_fF"],
                            "fF"))
    return items


def finish(items, lim):
    """(passed, figure, summary, stats): figure the largest error / bound over the items with a
    bound (None without any: a failure); the summary starts with it and its item."""
    rated = [i for i in items if "ratio" in i]
    bad = [i for i in items if not i["passed"]]
    passed = bool(rated) and not bad
    stats = dict(n_items=len(items), n_judged=len(rated), n_failed=len(bad))
    if not rated:
        summary = (f"none: no judged item (zero items with a bound); {len(bad)} failing items"
                   + ("; failing: " + "; ".join(f"{i['item']}: {i.get('error', '')}"
                                                for i in bad[:4]) if bad else ""))
        return False, None, summary, stats
    w = max(rated, key=lambda i: i["ratio"])
    rel = [i for i in rated if i.get("rel_error") is not None]
    wr = max(rel, key=lambda i: i["rel_error"]) if rel else None
    abs_txt = []
    for unit in ("ps", "fF"):
        us = [i for i in rated if i["unit"] == unit]
        if us:
            wa = max(us, key=lambda i: i["error"])
            abs_txt.append(f"{wa['error']:.4g} {unit} ({wa['item']})")
            stats[f"worst_abs_{unit}"] = dict(item=wa["item"], error=wa["error"])
    stats.update(worst_ratio=dict(item=w["item"], ratio=w["ratio"], lib=w["lib"], ref=w["ref"],
                                  error=w["error"], bound=w["bound"], unit=w["unit"]))
    if wr:
        stats["worst_rel"] = dict(item=wr["item"], rel_error=wr["rel_error"])
    rel_txt = "n/a" if not wr else f"{wr['rel_error'] * 100:.2f} % ({wr['item']})"
    summary = (f"{w['ratio']:.3f} = largest error/bound, {w['item']} (lib {w['lib']:.5g}, ref "
               f"{w['ref']:.5g} {w['unit']}, error {w['error']:.3g}, bound {w['bound']:.3g}); "
               f"worst relative {rel_txt}; "
               f"worst absolute {', '.join(abs_txt)}; {'PASS' if passed else 'FAIL'}: "
               f"{len(rated)} judged items, {len(bad)} of {len(items)} items failed; bounds "
               f"{lim['unseen_rel'] * 100:g} % or {lim['unseen_abs_ps']:g} ps, "
               f"{lim['pin_cap_rel'] * 100:g} % or {lim['pin_cap_abs_fF']:g} fF")
    if bad:
        summary += "; failing: " + "; ".join(i["item"] for i in bad[:6])
    return passed, w["ratio"], summary, stats


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m icmil.gates.fe_library",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("--sample", default="ci", choices=("ci", "full"))
    ap.add_argument("--jobs", type=int, default=tasks.usable_cores(),
                    help="reference runs at once (icmil.tasks.run_tasks worker processes)")
    ap.add_argument("--cells", nargs="+", help="judge only these cells (the existence checks run "
                                               "on the whole library)")
    a = ap.parse_args(argv)
    try:
        passed, figure, items, summary, extra = run(a.sample, a.jobs, a.cells)
    except IcmilError as e:
        tools.write_result(GATE, CORNER, KIND, None, LIMIT, False,
                           [dict(item="gate", passed=False, error=str(e))], f"cannot run: {e}",
                           error=str(e), sample=a.sample)
        return 1
    except Exception as e:          # a defect of the gate itself: still a failed, written result
        traceback.print_exc()
        tools.write_result(GATE, CORNER, KIND, None, LIMIT, False,
                           [dict(item="gate", passed=False, error=f"{type(e).__name__}: {e}")],
                           f"cannot run: internal error {type(e).__name__}: {e}",
                           error=f"{type(e).__name__}: {e}", sample=a.sample)
        return 1
    tools.write_result(GATE, CORNER, KIND, figure, LIMIT, passed, items, summary, **extra)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
