"""The ferroelectric study, part 2 (continued): n-fin scaling, the V_opt search, power and the V_opt
library ("NCFET to Rescue Technology Scaling: Opportunities and Challenges", Sections IV-A and
IV-B; Icmil specification, [ferroelectric]). TT, plain netlists, the layer at T_NM (the thickest
thickness part 1 kept at cell level, docs/fe_study.md) with the damping of the study's delay
finding (part2.ZETA).

Cells and arcs: NAND2xp5 and OR2x2 (the paper's two cells), INVx1 and BUFx2 (an inverter and a
buffer, so that ABC maps onto the library): every input pin to the output, the other inputs at
their non-controlling level (each pin of these cells has one sensitising side state).

Fin scaling: every n-device's fin count times s, rounded to the nearest whole fin (halves up, at
least one fin: icmil.fe.layer.scaled_nfin); p-devices untouched. The paper's text says "round to
the nearest number of fins" and its formula writes the floor; the nearest is used here.

Iso-delay (Section IV-A): a design (supply V, scale s) is iso-delay when, at every decision point,
the cell's worst delay over its arcs and output edges is within iso_delay_rel of the plain cell's
worst delay at the nominal supply at the same point.

Power: the supply energy per output transition (icmil.fe.sim.edges: vdd times the supply's charge
over the edge's window, less the leakage over that window), averaged over the arcs and output
edges at the worst-case condition (the largest input slew, the smallest load), times the
specification's power_toggle_rate_per_ns, plus the supply's leakage current averaged over every
input state (icmil.fe.sim.leakage) times the supply.

The search (Section IV-B): start at V_match,p (part 2's V_match of the p device at T_NM); at each
supply, every s of the sample is run at the decision points; the best s there is the iso-delay
one of least power, or, where none is iso-delay, the one with the smallest worst delay ratio.
The supply is raised by vdd_step_V while no design is iso-delay, and then while the best
iso-delay design's power falls; V_opt is the last supply before it rises. Decision points: the
four corners of the cell's 7x7 grid (smallest and largest slew x smallest and largest load);
once V_opt is found, the design is run on the full grid, and any grid point that misses joins
the decision points and the search runs again (at most SEARCH_ROUNDS rounds).

The library (sample full): one supply for every cell, the cells' V_opt averaged with weights of
cell occurrence (occurrence_weights: the cells Yosys's ABC uses to map OCCURRENCE_DESIGNS onto
NAND, OR and NOT gates, the buffer counted as ABC's BUF gates) and set onto the search's supply
grid (V_match,p + k * vdd_step_V); at that supply each cell takes its best s, and is characterised
on its full grid (delays, transitions, pin capacitance per [pin_capacitance]) and written as
Liberty: B/fe/<sample>/icmil_fe_vopt_TT_plain.lib, with B/fe/<sample>/vopt_library.json naming
the supply, thickness, damping and s of each cell (read by icmil.gates.fe_library).

  python -m icmil.fe.vopt [--sample ci|full] [--jobs N] [--scheduler ADDRESS]
writes B/fe/<sample>/vopt.json and prints the search trace.
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from .. import REPO, IcmilError, build_dir, cellmodel, kit, libwrite, ngspice, spec
from ..characterise import header_and_grid, pincap_condition
from . import layer, params, part2, sim

CORNER = "TT"
KIND = "plain"
T_NM = 2.0
ZETA = part2.ZETA
# cell: (output, inverting, {pin: side state that sensitises it})
CELLS = {"NAND2xp5_ASAP7_75t_R": ("Y", True, {"A": {"B": 1}, "B": {"A": 1}}),
         "OR2x2_ASAP7_75t_R": ("Y", False, {"A": {"B": 0}, "B": {"A": 0}}),
         "INVx1_ASAP7_75t_R": ("Y", True, {"A": {}}),
         "BUFx2_ASAP7_75t_R": ("Y", False, {"A": {}})}
# The supply is raised at most this far above the corner's nominal supply (a count of steps
# follows from it: the search is bounded by count).
V_MAX_ABOVE_NOMINAL_V = 0.10
SEARCH_ROUNDS = 2
OCCURRENCE_DESIGNS = ("adder_rca4.v", "map_cmp2.v")     # tests/cases/
ABC_GATES = {"$_NAND_": "NAND2xp5_ASAP7_75t_R", "$_OR_": "OR2x2_ASAP7_75t_R",
             "$_NOT_": "INVx1_ASAP7_75t_R", "$_BUF_": "BUFx2_ASAP7_75t_R"}
LIB_NAME = f"icmil_fe_vopt_{CORNER}_{KIND}"
SAMPLES = {
    "full": {"cells": tuple(CELLS), "s": None, "steps": None, "library": True, "full_grid": True},
    # the CI sample: NAND2xp5, two values of s, two supplies (V_match,p and one step above), the
    # decision points only (the full-grid check of the design found is not run)
    "ci": {"cells": ("NAND2xp5_ASAP7_75t_R",), "s": (1.0, 1.5), "steps": 2, "library": False,
           "full_grid": False},
}
PAPER_TABLE_II = {  # "NCFET to Rescue Technology Scaling", Table II (worst case), nW: FinFET 0.7 V
    # and the chosen designs (NAND2: s = 3 at 0.55 V; OR2: s = 3 at 0.56 V)
    ("NAND2xp5", "A", "fall"): (0.4154, 0.082), ("NAND2xp5", "A", "rise"): (0.7136, 0.468),
    ("NAND2xp5", "B", "fall"): (0.4911, 0.153), ("NAND2xp5", "B", "rise"): (0.5403, 0.219),
    ("OR2x2", "A", "fall"): (0.5428, 1.157), ("OR2x2", "A", "rise"): (0.4754, 0.509),
    ("OR2x2", "B", "fall"): (0.5689, 0.976), ("OR2x2", "B", "rise"): (0.4187, 0.401)}
PAPER_VOPT = {"NAND2xp5": (3.0, 0.55), "OR2x2": (3.0, 0.56)}   # Section IV-C: (s, V) chosen


def grid_of(cell):
    _h, grid, _p, _ = header_and_grid(cell, spec.corner(CORNER))
    return grid


def corner_points(cell):
    g = grid_of(cell)
    i1, i2 = g["index_1"], g["index_2"]
    return [(s, l) for s in (min(i1), max(i1)) for l in (min(i2), max(i2))]


def full_points(cell):
    g = grid_of(cell)
    return [(s, l) for s in g["index_1"] for l in g["index_2"]]


def worst_case_point(cell):
    g = grid_of(cell)
    return (max(g["index_1"]), min(g["index_2"]))


def _key_v(v):
    return None if v is None else round(float(v), 6)


# ---- jobs (module-level: run as Dask tasks) ----------------------------------------------------
def _edge_job(cell, pin, t_nm, s, vdd, slew_ps, load_fF):
    out, inv, sides = CELLS[cell]
    r = sim.edges(cell, pin, out, inv, t_nm, ZETA, slew_ps * 1e-12, load_fF * 1e-15, CORNER,
                  sides=sides[pin], vdd=vdd, nfin_scale=s, power=True)
    return {"what": "edge", "cell": cell, "pin": pin, "t_nm": t_nm, "s": s, "vdd_V": _key_v(vdd),
            "slew_ps": slew_ps, "load_fF": load_fF,
            "delay_ps": {e: v * 1e12 for e, v in r["delay"].items()},
            "transition_ps": {e: v * 1e12 for e, v in r["transition"].items()},
            "energy_fJ": {e: v * 1e15 for e, v in r["energy_J"].items()},
            "leak_A": r["leak_A"], "window_s": r["window_s"]}


def _leak_job(cell, t_nm, s, vdd):
    vals, hold = sim.leakage(cell, t_nm, ZETA, CORNER, vdd=vdd, nfin_scale=s)
    return {"what": "leak", "cell": cell, "t_nm": t_nm, "s": s, "vdd_V": _key_v(vdd),
            "leak_A": vals, "hold_s": hold}


def _pincap_job(cell, pin, side, run_kind, edge, t_nm, s, vdd):
    c, wait, cond = part2.pin_cap(cell, pin, side, run_kind, edge, t_nm, vdd, nfin_scale=s)
    return {"what": "pincap", "cell": cell, "pin": pin, "side": side, "run": run_kind, "edge": edge,
            "t_nm": t_nm, "s": s, "vdd_V": _key_v(vdd), "cap_fF": c, "wait_s": wait,
            "slew_ps": cond["slew_ps"], "load_fF": cond["load_fF"]}


class Runs:
    """Every run of the search, keyed by what it ran; jobs not yet run are run as one batch of
    tasks on Dask distributed (icmil.tasks)."""

    def __init__(self, workers=None, scheduler=None):
        self.workers, self.scheduler = workers, scheduler
        self.rows, self.errors = {}, []

    @staticmethod
    def key(fn, args):
        return json.dumps([fn.__name__, [_key_v(a) if isinstance(a, float) else a for a in args]],
                          sort_keys=True, default=str)

    def ensure(self, jobs, label):
        from .. import tasks
        todo, seen = [], set()
        for fn, args in jobs:
            k = self.key(fn, args)
            if k not in self.rows and k not in seen:
                seen.add(k)
                todo.append((fn, args))
        if todo:
            res = tasks.run_tasks(todo, workers=self.workers, scheduler=self.scheduler, label=label)
            for (fn, args), r in zip(todo, res):
                if "error" in r:
                    self.errors.append(r)
                self.rows[self.key(fn, args)] = r

    def get(self, fn, args):
        r = self.rows.get(self.key(fn, args))
        return None if r is None or "error" in r else r


def edge_jobs(cell, t_nm, s, vdd, points):
    return [(_edge_job, (cell, pin, t_nm, float(s), float(vdd), float(sl), float(ld)))
            for pin in CELLS[cell][2] for sl, ld in points]


def worst_delays(runs, cell, t_nm, s, vdd, points):
    """{(slew, load): the cell's worst delay (ps) over its arcs and output edges}; None where a
    run failed."""
    out = {}
    for sl, ld in points:
        vals = []
        for pin in CELLS[cell][2]:
            r = runs.get(_edge_job, (cell, pin, t_nm, float(s), float(vdd), float(sl), float(ld)))
            if r is None:
                vals = None
                break
            vals += list(r["delay_ps"].values())
        out[(sl, ld)] = max(vals) if vals else None
    return out


def power(runs, cell, t_nm, s, vdd):
    """(total W, dynamic W, leakage W, mean energy fJ) of a design, or None where a run failed."""
    p = params()
    sl, ld = worst_case_point(cell)
    es = []
    for pin in CELLS[cell][2]:
        r = runs.get(_edge_job, (cell, pin, t_nm, float(s), float(vdd), float(sl), float(ld)))
        if r is None:
            return None
        es += list(r["energy_fJ"].values())
    lk = runs.get(_leak_job, (cell, t_nm, float(s), float(vdd)))
    if lk is None:
        return None
    e = float(np.mean(es))
    dyn = e * 1e-15 * p.power_toggle_rate_per_ns * 1e9
    leak = float(np.mean(list(lk["leak_A"].values()))) * vdd
    return {"total_W": dyn + leak, "dynamic_W": dyn, "leakage_W": leak, "energy_fJ": e}


def design_row(runs, cell, s, vdd, points, base):
    """One (s, supply) design of a cell judged at `points` against the plain cell's worst delays
    `base`."""
    lim = params().iso_delay_rel
    fe = worst_delays(runs, cell, T_NM, s, vdd, points)
    ratios = {pt: (fe[pt] / base[pt] if fe.get(pt) and base.get(pt) else None) for pt in points}
    if any(r is None for r in ratios.values()):
        return {"s": s, "vdd_V": vdd, "error": "a run failed (see errors)"}
    worst_pt = max(ratios, key=lambda pt: ratios[pt])
    pw = power(runs, cell, T_NM, s, vdd)
    if pw is None:
        return {"s": s, "vdd_V": vdd, "error": "a power run failed (see errors)"}
    return {"s": s, "vdd_V": vdd, "worst_ratio": ratios[worst_pt], "deciding_point": list(worst_pt),
            "iso": ratios[worst_pt] <= 1 + lim,
            "misses": [list(pt) for pt, r in ratios.items() if r > 1 + lim], **pw}


def pick_best(rows):
    ok = [r for r in rows if "error" not in r]
    if not ok:
        return None
    iso = [r for r in ok if r["iso"]]
    if iso:
        return min(iso, key=lambda r: (r["total_W"], r["s"]))
    return min(ok, key=lambda r: (r["worst_ratio"], r["s"]))


def supply_grid(v_start, k):
    return round(v_start + k * params().vdd_step_V, 6)


def search(runs, cells, s_values, v_start, points, steps=None):
    """The V_opt search of every cell at once (one batch of tasks per supply step); points:
    {cell: decision points}. steps: a fixed number of supply steps (the CI sample), else until
    the power rises, at most up to the nominal supply + V_MAX_ABOVE_NOMINAL_V. Returns {cell:
    {'trace': [...], 'v_opt_V', 's', 'row', 'stop'}}."""
    vdd_nom = spec.corner(CORNER).vdd_V
    max_steps = steps or int(math.floor((vdd_nom + V_MAX_ABOVE_NOMINAL_V - v_start)
                                        / params().vdd_step_V + 1e-9)) + 1
    base = {}
    jobs = []
    for c in cells:
        jobs += edge_jobs(c, None, 1.0, vdd_nom, points[c])
    runs.ensure(jobs, "plain cells at the nominal supply")
    for c in cells:
        base[c] = worst_delays(runs, c, None, 1.0, vdd_nom, points[c])
    out = {c: {"trace": [], "v_opt_V": None, "s": None, "row": None, "stop": None} for c in cells}
    active = list(cells)
    for k in range(max_steps):
        v = supply_grid(v_start, k)
        jobs = []
        for c in active:
            for s in s_values:
                jobs += edge_jobs(c, T_NM, s, v, points[c]) + [(_leak_job, (c, T_NM, float(s), float(v)))]
        runs.ensure(jobs, f"supply {v:.4f} V")
        for c in list(active):
            rows = [design_row(runs, c, float(s), v, points[c], base[c]) for s in s_values]
            best = pick_best(rows)
            o = out[c]
            o["trace"].append({"vdd_V": v, "designs": rows, "best_s": None if best is None else best["s"],
                               "best": best})
            if best is None:
                o["stop"] = f"every design failed to run at {v:.4f} V"
                active.remove(c)
                continue
            if best["iso"]:
                if o["row"] is not None and best["total_W"] > o["row"]["total_W"]:
                    o["stop"] = (f"the best iso-delay power rose at {v:.4f} V "
                                 f"({best['total_W'] * 1e9:.4f} nW against {o['row']['total_W'] * 1e9:.4f} nW)")
                    active.remove(c)
                    continue
                o.update(v_opt_V=v, s=best["s"], row=best)
            elif o["row"] is not None:
                o["stop"] = f"no design iso-delay at {v:.4f} V after one was"
                active.remove(c)
        if not active:
            break
    for c in active:
        o = out[c]
        o["stop"] = (f"the sample's {steps} supply steps ran" if steps else
                     f"the supply reached the search's top ({supply_grid(v_start, max_steps - 1):.4f} V)"
                     + ("" if o["row"] is None else " with the power still falling"))
    return out, base


def full_grid_check(runs, cell, s, vdd):
    """(within, points, [missed points], worst ratio) of a design on the cell's full grid."""
    pts = full_points(cell)
    vdd_nom = spec.corner(CORNER).vdd_V
    runs.ensure(edge_jobs(cell, None, 1.0, vdd_nom, pts) + edge_jobs(cell, T_NM, s, vdd, pts),
                f"{cell.split('_')[0]} full grid at {vdd:.4f} V, s={s:g}")
    base = worst_delays(runs, cell, None, 1.0, vdd_nom, pts)
    row = design_row(runs, cell, s, vdd, pts, base)
    if "error" in row:
        return None
    return {"points": len(pts), "within": len(pts) - len(row["misses"]), "misses": row["misses"],
            "worst_ratio": row["worst_ratio"], "deciding_point": row["deciding_point"]}


def occurrence_weights():
    """{cell: count}: the cells of the library taken for the gates Yosys's ABC uses when it maps
    OCCURRENCE_DESIGNS onto NAND and OR gates (abc -g NAND,OR; ABC adds NOT and BUF gates of its
    own), summed over the designs."""
    if not shutil_which("yosys"):
        raise IcmilError("yosys not found on PATH: the occurrence weights are counted from its mapping")
    counts = {c: 0 for c in ABC_GATES.values()}
    for d in OCCURRENCE_DESIGNS:
        path = REPO / "tests" / "cases" / d
        if not path.is_file():
            raise IcmilError(f"occurrence design missing: {path}")
        with tempfile.TemporaryDirectory(prefix="icmil_occ_", dir="/tmp") as tmp:
            stat = Path(tmp) / "stat.txt"
            script = (f"read_verilog {path}; synth -flatten -noabc; abc -g NAND,OR; opt_clean; "
                      f"tee -o {stat} stat")
            env = dict(os.environ, TMPDIR="/tmp")
            r = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp, env=env, capture_output=True,
                               text=True, timeout=300)
            if r.returncode != 0 or not stat.is_file():
                raise IcmilError(f"yosys failed to map {d} for the occurrence weights: "
                                 f"{(r.stderr or r.stdout).strip()[-300:]}")
            text = stat.read_text()
        found = False
        for m in re.finditer(r"^\s*(\d+)\s+(\$_\w+_)\s*$", text, re.M):
            n, g = int(m.group(1)), m.group(2)
            if g not in ABC_GATES:
                raise IcmilError(f"{d}: ABC used gate {g}, which the library has no cell for")
            counts[ABC_GATES[g]] += n
            found = True
        if not found:
            raise IcmilError(f"{d}: no gate count read from yosys's stat")
    return counts


def shutil_which(name):
    import shutil
    return shutil.which(name)


def library_supply(v_opts, weights, v_start):
    """The weighted mean of the cells' V_opt (cells of weight 0 count for nothing), set onto the
    search's supply grid (the nearest V_match,p + k * vdd_step_V)."""
    tot = sum(weights.get(c, 0) for c in v_opts)
    if tot <= 0:
        raise IcmilError(f"no cell with a V_opt has a positive occurrence weight ({weights})")
    mean = sum(v * weights.get(c, 0) for c, v in v_opts.items()) / tot
    step = params().vdd_step_V
    k = int(math.floor((mean - v_start) / step + 0.5))
    return mean, supply_grid(v_start, max(k, 0))


# ---- the library ---------------------------------------------------------------------------------
def characterise(runs, cell, s, vdd):
    """A characterisation result (the dict libwrite.fragment reads) of the cell with its layers
    and n fins scaled by s at supply vdd, from edges() runs on the full grid and part2.pin_cap runs
    per [pin_capacitance]."""
    corner = spec.corner(CORNER)
    header, grid, shipped_pins, _path = header_and_grid(cell, corner)
    cond = pincap_condition(grid)
    out, inv, sides = CELLS[cell]
    pts = full_points(cell)
    states, _outs, funcs = part2._pin_states(cell)
    jobs = edge_jobs(cell, T_NM, s, vdd, pts)
    jobs += [(_pincap_job, (cell, pin, side, kind, edge, T_NM, float(s), float(vdd)))
             for pin, side, kind in states for edge in ("rise", "fall")]
    runs.ensure(jobs, f"{cell.split('_')[0]} library at {vdd:.4f} V, s={s:g}")
    i1, i2 = grid["index_1"], grid["index_2"]
    arcs = []
    for pin in sides:
        vals = {t: [[None] * len(i2) for _ in i1] for t in cellmodel.TABLE_TYPES}
        for a, sl in enumerate(i1):
            for b, ld in enumerate(i2):
                r = runs.get(_edge_job, (cell, pin, T_NM, float(s), float(vdd), float(sl), float(ld)))
                if r is None:
                    raise IcmilError(f"{cell} {pin} at {sl} ps, {ld} fF: the run failed; no table written")
                for e in ("rise", "fall"):
                    vals[f"cell_{e}"][a][b] = r["delay_ps"][e]
                    vals[f"{e}_transition"][a][b] = r["transition_ps"][e]
        key = cellmodel.ArcKey(out, pin, None, "negative_unate" if inv else "positive_unate")
        arcs.append(cellmodel.Arc(key, {t: cellmodel.Table.make(i1, i2, v) for t, v in vals.items()},
                                  tuple(sides[pin].items())).to_json())
    caps = {}
    for pin, side, kind in states:
        for edge in ("rise", "fall"):
            r = runs.get(_pincap_job, (cell, pin, side, kind, edge, T_NM, float(s), float(vdd)))
            if r is None:
                raise IcmilError(f"{cell} {pin} {edge} {side}: the pin-capacitance run failed")
            caps.setdefault(pin, {"rise": [], "fall": []})[edge].append(
                {"C_fF": r["cap_fF"], "kind": kind, "state": ",".join(f"{k}={v}" for k, v in side.items()) or "-"})
    hdr = {k: v for k, v in header.items() if k not in ("templates", "name")}
    hdr["nom_voltage"] = vdd
    return dict(cell=cell, corner=CORNER, kind=KIND, vdd=vdd, inputs=list(sides), outputs=[out],
                header=hdr, grid=grid, shipped_pins=shipped_pins,
                functions={out: funcs[out]}, arcs=arcs, caps=caps, area=kit.lef_area(cell),
                pincap=cond, ngspice=ngspice.version(),
                cache_key=f"ferroelectric layer t={T_NM:g} nm, zeta={ZETA:g} Ohm*m, n fins x {s:g}")


def write_library(results, vdd, path, s_of):
    comment = (f"Icmil ferroelectric V_opt library: TT model card, {KIND} netlists, a Landau-Khalatnikov "
               f"layer of {T_NM:g} nm (zeta {ZETA:g} Ohm*m) in front of every transistor gate, the "
               f"n-devices' fins scaled per cell ("
               + ", ".join(f"{c.split('_')[0]} s={s:g}" for c, s in s_of.items())
               + f"), supply {vdd:g} V; every table from the project's own ngspice runs")
    text = libwrite.header(results, CORNER, KIND, name=LIB_NAME, comment=comment)
    text += "".join(libwrite.fragment(r) for r in results) + "}\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def vopt(sample="full", workers=None, scheduler=None, out=None):
    if sample not in SAMPLES:
        raise IcmilError(f"sample {sample!r}: one of {', '.join(SAMPLES)}")
    sp = SAMPLES[sample]
    out = Path(out) if out else build_dir() / "fe" / sample
    p2 = out / "part2.json"
    if not p2.is_file():
        raise IcmilError(f"{p2} missing: the V_opt search starts at part 2's V_match,p (run icmil.fe.part2 first)")
    doc2 = json.loads(p2.read_text())
    vm = [r for r in doc2.get("v_match", []) if r["device"] == "p" and abs(r["t_nm"] - T_NM) < 1e-9]
    if not vm:
        raise IcmilError(f"{p2}: no V_match of the p device at {T_NM:g} nm")
    v_start = float(vm[0]["v_match_V"])
    s_values = tuple(sp["s"] or params().fin_scale_s)
    cells = sp["cells"]
    runs = Runs(workers, scheduler)
    points = {c: corner_points(c) for c in cells}
    rounds, res, base = [], None, None
    for rnd in range(SEARCH_ROUNDS):
        res, base = search(runs, cells, s_values, v_start, points, sp["steps"])
        checks = {}
        for c in cells:
            if res[c]["v_opt_V"] is None or not sp["full_grid"]:
                continue
            chk = full_grid_check(runs, c, res[c]["s"], res[c]["v_opt_V"])
            checks[c] = chk
            res[c]["full_grid"] = chk
        rounds.append({"round": rnd + 1, "points": {c: [list(p) for p in points[c]] for c in cells},
                       "v_opt": {c: (res[c]["v_opt_V"], res[c]["s"]) for c in cells}})
        added = False
        for c, chk in checks.items():
            if chk and chk["misses"]:
                new = [tuple(p) for p in chk["misses"] if tuple(p) not in points[c]]
                if new:
                    points[c] = points[c] + new
                    added = True
        if not added or sp["steps"]:
            break
    doc = {"sample": sample, "corner": CORNER, "netlist": KIND, "t_nm": T_NM, "zeta_ohm_m": ZETA,
           "v_match_p_V": v_start, "s_values": list(s_values), "vdd_step_V": params().vdd_step_V,
           "iso_delay_rel": params().iso_delay_rel,
           "power_toggle_rate_per_ns": params().power_toggle_rate_per_ns,
           "nfin_rule": "n-device nfin -> floor(s * nfin + 0.5), at least 1; p-devices untouched",
           "cells": {c: {k: v for k, v in res[c].items()} for c in cells},
           "plain_nominal_worst_delays": {c: [[list(pt), d] for pt, d in base[c].items()] for c in cells},
           "rounds": rounds, "paper": {"table_II_nW": {" ".join(k): v for k, v in PAPER_TABLE_II.items()},
                                       "v_opt": PAPER_VOPT}}
    doc["power_table"] = power_table(runs, cells, res)
    vdd_nom = spec.corner(CORNER).vdd_V
    doc["plain_power"] = {c: power(runs, c, None, 1.0, vdd_nom) for c in cells}
    if sp["library"]:
        doc["library"] = build_library(runs, cells, res, v_start, s_values, out)
    doc["errors"] = runs.errors
    # every run of the search and the library, for the gate against the reference
    doc["runs"] = [r for r in runs.rows.values() if "error" not in r]
    out.mkdir(parents=True, exist_ok=True)
    (out / "vopt.json").write_text(json.dumps(doc, indent=1, default=float))
    update_run_report(out / "run_report.txt", doc)
    return doc


REPORT_MARK = "-- part 2: fin scaling and V_opt (icmil.fe.vopt) --"


def run_report_section(doc):
    """The run report's lines of the fin scaling and V_opt search: corners, thickness, s values
    and supplies run, and those of the specification's plan not run."""
    p = params()
    corners = spec.corner_names()
    s_not = [s for s in p.fin_scale_s if s not in doc["s_values"]]
    supplies = sorted({st["vdd_V"] for o in doc["cells"].values() for st in o["trace"]})
    lib = doc.get("library")
    L = [REPORT_MARK,
         f"corners run: {doc['corner']}; not run: " + ", ".join(c for c in corners if c != doc["corner"])
         + " (the study runs TT only)",
         f"thickness run (nm): {doc['t_nm']:g}; the plan's other kept thicknesses not run for V_opt",
         f"zeta run (Ohm*m): {doc['zeta_ohm_m']:g}",
         "fin scale s run: " + " ".join(f"{s:g}" for s in doc["s_values"]) + "; not run: "
         + (" ".join(f"{s:g}" for s in s_not) + f" (not in the {doc['sample']} sample)" if s_not else "none"),
         "supplies run (V): " + " ".join(f"{v:.4f}" for v in supplies)
         + f" (from V_match,p {doc['v_match_p_V']:.4f} V in steps of {doc['vdd_step_V']:g} V)"
         + ("" if lib is None else f"; library supply {lib['vdd_V']:.4f} V"),
         "cells run: " + " ".join(doc["cells"]),
         "V_opt library: " + ("written, " + lib["liberty"] if lib else f"not written in the {doc['sample']} sample")]
    return "\n".join(L) + "\n"


def update_run_report(path, doc):
    """Append (or replace) this part's section of B/fe/<sample>/run_report.txt."""
    old = path.read_text() if path.is_file() else ""
    if REPORT_MARK in old:
        old = old[:old.index(REPORT_MARK)]
    path.write_text(old + ("\n" if old and not old.endswith("\n\n") else "") + run_report_section(doc))


def power_table(runs, cells, res):
    """Per cell, pin and output edge at the worst-case condition: the supply power (energy per
    transition times the toggle rate, plus the design's leakage) of the plain cell at the nominal
    supply and of the cell's V_opt design (beside the paper's Table II)."""
    p = params()
    rows = []
    vdd_nom = spec.corner(CORNER).vdd_V
    for c in cells:
        sl, ld = worst_case_point(c)
        o = res[c]
        designs = [("plain", None, 1.0, vdd_nom)]
        if o["v_opt_V"] is not None:
            designs.append(("v_opt", T_NM, o["s"], o["v_opt_V"]))
        for name, t, s, v in designs:
            lk = runs.get(_leak_job, (c, t, float(s), float(v)))
            if lk is None and name == "plain":
                runs.ensure([(_leak_job, (c, t, float(s), float(v)))], "plain leakage")
                lk = runs.get(_leak_job, (c, t, float(s), float(v)))
            leak_w = None if lk is None else float(np.mean(list(lk["leak_A"].values()))) * v
            for pin in CELLS[c][2]:
                r = runs.get(_edge_job, (c, pin, t, float(s), float(v), float(sl), float(ld)))
                if r is None:
                    continue
                for e in ("rise", "fall"):
                    dyn = r["energy_fJ"][e] * 1e-15 * p.power_toggle_rate_per_ns * 1e9
                    rows.append({"cell": c, "pin": pin, "edge": e, "design": name, "vdd_V": v, "s": s,
                                 "energy_fJ": r["energy_fJ"][e], "dynamic_nW": dyn * 1e9,
                                 "total_nW": None if leak_w is None else (dyn + leak_w) * 1e9,
                                 "delay_ps": r["delay_ps"][e]})
    return rows


def build_library(runs, cells, res, v_start, s_values, out):
    v_opts = {c: res[c]["v_opt_V"] for c in cells if res[c]["v_opt_V"] is not None}
    missing = [c for c in cells if c not in v_opts]
    if missing:
        raise IcmilError(f"no V_opt for {', '.join(missing)}: the library needs every cell's")
    weights = occurrence_weights()
    mean, v_lib = library_supply(v_opts, weights, v_start)
    s_of, rows_at = {}, {}
    for c in cells:
        step = [t for t in res[c]["trace"] if abs(t["vdd_V"] - v_lib) < 1e-9]
        if not step:  # run the cell's designs at the library's supply
            pts = corner_points(c)
            jobs = []
            for s in s_values:
                jobs += edge_jobs(c, T_NM, s, v_lib, pts) + [(_leak_job, (c, T_NM, float(s), float(v_lib)))]
            runs.ensure(jobs, f"{c.split('_')[0]} at the library supply {v_lib:.4f} V")
            vdd_nom = spec.corner(CORNER).vdd_V
            b = worst_delays(runs, c, None, 1.0, vdd_nom, pts)
            best = pick_best([design_row(runs, c, float(s), v_lib, pts, b) for s in s_values])
        else:
            best = step[0]["best"]
        if best is None:
            raise IcmilError(f"{c}: no design ran at the library supply {v_lib:.4f} V")
        s_of[c] = best["s"]
        rows_at[c] = best
    results = [characterise(runs, c, s_of[c], v_lib) for c in cells]
    lib = out / f"{LIB_NAME}.lib"
    write_library(results, v_lib, lib, s_of)
    checks = {c: full_grid_check(runs, c, s_of[c], v_lib) for c in cells}
    side = {"liberty": str(lib.resolve()), "corner": CORNER, "netlist": KIND, "t_nm": T_NM,
            "zeta_ohm_m": ZETA, "vdd_V": v_lib, "nfin_rule": "n-device nfin -> floor(s * nfin + 0.5), "
            "at least 1; p-devices untouched", "cells": {c: {"s": s_of[c]} for c in cells}}
    (out / "vopt_library.json").write_text(json.dumps(side, indent=1))
    return {"liberty": str(lib), "weights": weights, "designs": list(OCCURRENCE_DESIGNS),
            "weighted_mean_V": mean, "vdd_V": v_lib, "s": s_of, "design_at_supply": rows_at,
            "full_grid": checks}


def report(doc):
    L = [f"ferroelectric study part 2: fin scaling and V_opt, sample {doc['sample']}, {doc['corner']}, "
         f"{doc['netlist']} netlists, t = {doc['t_nm']:g} nm, zeta {doc['zeta_ohm_m']:g} Ohm*m; "
         f"V_match,p {doc['v_match_p_V']:.4f} V, s in {', '.join(f'{s:g}' for s in doc['s_values'])}, "
         f"supply step {doc['vdd_step_V']:g} V"]
    for c, o in doc["cells"].items():
        short = c.split("_")[0]
        for step in o["trace"]:
            parts = []
            for r in step["designs"]:
                if "error" in r:
                    parts.append(f"s={r['s']:g} ERROR")
                else:
                    parts.append(f"s={r['s']:g} x{r['worst_ratio']:.3f}{' iso' if r['iso'] else ''} "
                                 f"{r['total_W'] * 1e9:.3f} nW")
            L.append(f"  {short} {step['vdd_V']:.4f} V: best s={step['best_s']}; " + "; ".join(parts))
        if o["v_opt_V"] is not None:
            fg = o.get("full_grid") or {}
            L.append(f"  {short}: V_opt {o['v_opt_V']:.4f} V, s={o['s']:g}, {o['row']['total_W'] * 1e9:.4f} nW, "
                     f"worst ratio {o['row']['worst_ratio']:.3f} at {o['row']['deciding_point']} (decision points); "
                     + (f"full grid {fg.get('within')}/{fg.get('points')} within iso_delay_rel, worst "
                        f"x{fg.get('worst_ratio', float('nan')):.3f} at {fg.get('deciding_point')}" if fg else "full grid not run")
                     + f"; stop: {o['stop']}")
        else:
            L.append(f"  {short}: no V_opt ({o['stop']})")
    for r in doc.get("power_table", []):
        short = r["cell"].split("_")[0]
        paper = PAPER_TABLE_II.get((short, r["pin"], r["edge"]))
        L.append(f"  power {short} {r['pin']} {r['edge']} {r['design']} ({r['vdd_V']:.4f} V, s={r['s']:g}): "
                 f"{r['energy_fJ']:.4f} fJ per transition, {r['total_nW']:.4f} nW"
                 + (f"; paper Table II: {paper[0]} nW FinFET 0.7 V, {paper[1]} nW its chosen design" if paper else ""))
    lib = doc.get("library")
    if lib:
        L.append(f"  library: {lib['liberty']} at {lib['vdd_V']:.4f} V (weighted mean of V_opt "
                 f"{lib['weighted_mean_V']:.4f} V; weights {lib['weights']} from mapping {', '.join(lib['designs'])}); "
                 + ", ".join(f"{c.split('_')[0]} s={s:g}" for c, s in lib["s"].items()))
        for c, chk in lib["full_grid"].items():
            if chk:
                L.append(f"  library {c.split('_')[0]}: {chk['within']}/{chk['points']} grid points within "
                         f"iso_delay_rel of the plain cell at nominal, worst x{chk['worst_ratio']:.3f}")
    if doc["errors"]:
        L.append(f"  ERRORS ({len(doc['errors'])}): " + "; ".join(e["error"] for e in doc["errors"][:5]))
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sample", default="full", choices=tuple(SAMPLES))
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--scheduler", help="address of an existing Dask scheduler (default: a local cluster)")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        doc = vopt(a.sample, a.jobs, a.scheduler, a.out)
    except IcmilError as e:
        print(f"icmil.fe.vopt: {e}", file=sys.stderr)
        return 2
    print(report(doc), end="")
    return 1 if doc["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
