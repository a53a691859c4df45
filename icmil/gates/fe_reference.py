"""Gate: the ferroelectric study's figures (icmil.fe.study, B/fe/<sample>/study.json) against the
independent reference (icmil.reference.fe: its own layer circuit in the state-equation form, its
own insertion, decks and measurement).

Items (every one is judged; the gate fails when one misses or cannot be measured):
- gain_simulated, gain_formula: per device (n, p), every thickness the study wrote gain rows for,
  at Vg = VDD/2 and VDD: the product's simulated dV(GI)/dV(G) and its formula value against the
  reference's static solution (the plain device's gate charge composed with the layer's static
  voltage) and its formula value. Allowed: 5 % of the reference's value, the project's own choice
  for a gain (taken equal to the number of the Icmil specification's [accuracy] unseen_rel, which
  bounds timing against transistor-level runs, not a gain).
- cell_gap: every decided cell point of the study at the smallest zeta: the product's gap against
  the reference's transfer_gap at the product's deciding ramp. Allowed (the project's own choice):
  5 % of the reference's gap (the number of [accuracy] unseen_rel) or a tenth of the hysteresis
  limit (Icmil specification, [ferroelectric] hysteresis_free_max_dVg_mV / 10, the study's
  ramp-convergence bound), whichever is larger.
- delay: every delay row of the study (the damping cells at each zeta, the buffer at each
  thickness, the plain cells), rise and fall: against the reference's delay. Allowed: unseen_rel or
  unseen_abs_ps, whichever is larger (Icmil specification, [accuracy]).

- v_match (part 2, B/fe/<sample>/part2.json, icmil.fe.part2): per device and thickness, V_match
  against the reference's static V_match, allowed the specification's [ferroelectric] vdd_step_V
  (the project's choice: the resolution at which the study chooses supplies; the specification
  sets no bound on V_match); asymmetry: I_ON of each type at the other's V_match (relative to its
  plain I_ON), within 5 % (the project's choice, the number of [accuracy] unseen_rel).
- pin_cap (part 2): every pin-capacitance run against the reference's, pin_cap_rel or
  pin_cap_abs_fF (Icmil specification, [accuracy]).
- imbalance (part 2): every NAND2/OR2 delay of the imbalance (with the layer at V_match,p, plain at
  the nominal supply), rise and fall, against the reference's delay at the same supply: unseen_rel
  or unseen_abs_ps.
- vopt (fin scaling and the V_opt search, B/fe/<sample>/vopt.json, icmil.fe.vopt): the search's
  delay, transition, supply energy per output edge and leakage rows against the reference's delay
  and leakage at the same supply and n-fin scale (see vopt_items: which rows, which bounds).

A run error of the study is a failing item; a quantity asked for (--quantities, default all) with
no item is a failing item. Writes B/gates/fe_reference_TT_plain.json (the study runs the plain
netlists at TT).
  python -m icmil.gates.fe_reference [--sample ci|full] [--jobs N] [--scheduler ADDRESS]
                                     [--quantities gain cell_gap delay ... vopt]
The reference runs are tasks on Dask distributed (icmil.tasks): a local cluster of --jobs workers,
or the existing scheduler --scheduler (or ICMIL_DASK_SCHEDULER) names.
"""
import argparse
import json
import os
import sys

import numpy as np

from .. import IcmilError, build_dir, spec, tasks
from ..fe import params
from ..reference import fe as ref
from ..reference import judge as J

GATE = "fe_reference"
CORNER, KIND = "TT", "plain"
GAIN_AT = (0.5, 1.0)          # fractions of VDD where the gain is compared


def _ref_gap(cell, pin, t, zeta, ramp):
    g = ref.transfer_gap(cell, pin, t, zeta, ramp, corner=CORNER)
    return g.gap_V


def _ref_vmatch(kind, t):
    r = ref.v_match(kind, t, corner=CORNER)
    return {"v_match": float(r.v_match), "i_on_plain": float(r.i_on_plain),
            "curve": [list(map(float, r.supplies)), list(map(float, r.i_on))]}


def _ref_pincap(cell, pin, side, edge, t, zeta, vdd, slew_ps, load_fF, held):
    return ref.pin_cap(cell, pin, side, edge, t, zeta, vdd, slew_ps, load_fF, held=held, corner=CORNER)


def _ref_delay(cell, pin, t, zeta, slew_ps, load_fF, side=None, vdd=None):
    d = ref.delay(cell, pin, t, zeta, slew_ps, load_fF, corner=CORNER, side=side, vdd=vdd)
    return {"rise": d.rise_s, "fall": d.fall_s}


def _run_ref(jobs_list, jobs, scheduler, label):
    """The reference jobs' results in order, run as tasks on Dask distributed (icmil.tasks:
    `jobs` local workers, or the scheduler at `scheduler`); a job that failed (an IcmilError or any
    other exception, named by its type) gives an IcmilError object, judged as a failing item."""
    res = tasks.run_tasks(jobs_list, jobs if len(jobs_list) > 1 else 1, scheduler, label=label)
    return [IcmilError(r["error"]) if tasks.is_error(r) else r for r in res]


QUANTITIES = ("gain", "cell_gap", "delay", "v_match", "pin_cap", "imbalance", "vopt")
PART1 = ("gain", "cell_gap", "delay")        # from B/fe/<sample>/study.json
PART2 = ("v_match", "pin_cap", "imbalance")  # from B/fe/<sample>/part2.json (icmil.fe.part2)
VOPT = ("vopt",)                             # from B/fe/<sample>/vopt.json (icmil.fe.vopt)


def _missing(q, why):
    return dict(item=f"{q}: no item", quantity=q, passed=False, error=why)


def run(sample, jobs, quantities=QUANTITIES, scheduler=None):
    acc = spec.accuracy()
    rel, abs_ps = float(acc["unseen_rel"]), float(acc["unseen_abs_ps"])
    gap_floor = params().hysteresis_limit_V / 10
    vdd = spec.corner(CORNER).vdd_V
    items = []
    if any(q in PART2 for q in quantities):
        items += part2_items(sample, jobs, quantities, scheduler)
    if "vopt" in quantities:
        items += vopt_items(sample, jobs, scheduler)
    if not any(q in PART1 for q in quantities):
        return _verdict(sample, items)
    path = build_dir() / "fe" / sample / "study.json"
    if not path.is_file():
        raise IcmilError(f"no study result {path}: run `python -m icmil.fe.study --sample {sample}` first")
    doc = json.loads(path.read_text())
    for e in doc.get("errors") or []:
        items.append(dict(item=f"study run error {e.get('job')}", quantity="study", passed=False,
                          error=str(e.get("error"))))

    # gain: product rows against the reference's static solution
    gains = (doc.get("gain") or []) if "gain" in quantities else []
    if "gain" in quantities and not gains:
        items.append(_missing("gain", f"{path}: no gain rows"))
    for kind, t in sorted({(r["device"], r["t_nm"]) for r in gains}):
        st = ref.static_device(kind, t, corner=CORNER)
        for frac in GAIN_AT:
            vg = frac * vdd
            rows = [r for r in gains if r["device"] == kind and r["t_nm"] == t and abs(r["vg_V"] - vg) < 1e-9]
            if len(rows) != 1:
                raise IcmilError(f"{path}: {len(rows)} gain rows for {kind} {t} nm at Vg = {vg:g} V")
            at = st.at(vg)
            for q, prod, want in (("gain_simulated", rows[0]["gain_simulated"], at["gain_sim"]),
                                  ("gain_formula", rows[0]["gain_formula"], at["gain_formula"])):
                j = J.judge(prod, want, rel, 0.0)
                items.append(dict(item=f"{q} {kind} t={t:g} nm Vg={vg:g} V", quantity=q, name=kind,
                                  t_nm=t, zeta=rows[0]["zeta"], vg_V=vg, product=prod, reference=want,
                                  error=j["error"], allowed=j["allowed"], rel_error=j["rel_error"],
                                  passed=j["ok"]))

    # cell gaps at the smallest zeta, decided points
    z_min = min(doc["plan"]["zeta"])
    cells = [r for r in doc["hysteresis"] if "error" not in r and r["level"] == "cell"
             and r["zeta"] == z_min and r["state"] in ("free", "hysteresis")] if "cell_gap" in quantities else []
    jobs_list, meta = [], []
    for r in cells:
        cell, pin = r["name"].split(":")
        jobs_list.append((_ref_gap, (cell, pin, r["t_nm"], r["zeta"], r["ramp_s"])))
        meta.append(("cell_gap", r))
    cond = doc["conditions"]
    for r in ((doc.get("delay") or []) + (doc.get("buffer") or []) if "delay" in quantities else []):
        jobs_list.append((_ref_delay, (r["cell"], r["pin"], r["t_nm"], r["zeta"],
                                       cond["delay_slew_s"] * 1e12, cond["delay_load_f"] * 1e15)))
        meta.append(("delay", r))
    if "delay" in quantities and not any(m[0] == "delay" for m in meta):
        items.append(_missing("delay", f"{path}: no delay rows"))
    if "cell_gap" in quantities and not any(m[0] == "cell_gap" for m in meta):
        items.append(_missing("cell_gap", f"{path}: no decided cell point at zeta = {z_min:g}"))
    results = _run_ref(jobs_list, jobs, scheduler, "fe_reference: part 1")
    for (q, r), res in zip(meta, results):
        if q == "cell_gap":
            name = f"cell_gap {r['name']} t={r['t_nm']:g} nm zeta={r['zeta']:g} ramp {r['ramp_s'] * 1e9:g} ns"
            if isinstance(res, Exception):
                items.append(dict(item=name, quantity=q, passed=False, error=f"reference could not run: {res}"))
                continue
            j = J.judge(r["gap_V"], res, rel, gap_floor)
            items.append(dict(item=name, quantity=q, name=r["name"], t_nm=r["t_nm"], zeta=r["zeta"],
                              product=r["gap_V"], reference=res, product_state=r["state"],
                              error=j["error"], allowed=j["allowed"], rel_error=j["rel_error"],
                              passed=j["ok"]))
        else:
            base = f"delay {r['cell']} {r['pin']} t={r['t_nm']} zeta={r['zeta']:g}"
            if isinstance(res, Exception):
                items.append(dict(item=base, quantity=q, passed=False, error=f"reference could not run: {res}"))
                continue
            for edge in ("rise", "fall"):
                prod, want = r[f"{edge}_s"] * 1e12, res[edge] * 1e12
                j = J.judge(prod, want, rel, abs_ps)
                items.append(dict(item=f"{base} {edge}", quantity=q, cell=r["cell"], pin=r["pin"],
                                  t_nm=r["t_nm"], zeta=r["zeta"], edge=edge, product=prod,
                                  reference=want, error_ps=j["error"], allowed_ps=j["allowed"],
                                  error=j["error"], allowed=j["allowed"], rel_error=j["rel_error"],
                                  passed=j["ok"]))
    return _verdict(sample, items)


def part2_items(sample, jobs, quantities, scheduler=None):
    """Items of part 2: V_match per device and thickness against the reference's static V_match
    (allowed: the specification's [ferroelectric] vdd_step_V, the resolution at which the study
    chooses supplies), I_ON of each type at the other's V_match (unseen_rel), and every pin
    capacitance run (Icmil specification, [accuracy] pin_cap_rel or pin_cap_abs_fF)."""
    acc = spec.accuracy()
    rel = float(acc["unseen_rel"])
    path = build_dir() / "fe" / sample / "part2.json"
    if not path.is_file():
        raise IcmilError(f"no part-2 result {path}: run `python -m icmil.fe.part2 --sample {sample}` first")
    doc = json.loads(path.read_text())
    items = []
    for e in doc.get("errors") or []:
        items.append(dict(item=f"part 2 run error {e.get('job')}", quantity="study", passed=False,
                          error=str(e.get("error"))))
    jobs_list, meta = [], []
    if "v_match" in quantities:
        for r in doc.get("v_match") or []:
            jobs_list.append((_ref_vmatch, (r["device"], r["t_nm"])))
            meta.append(("v_match", r))
        if not doc.get("v_match"):
            items.append(_missing("v_match", f"{path}: no V_match row"))
    if "pin_cap" in quantities:
        for r in doc.get("pin_cap") or []:
            jobs_list.append((_ref_pincap, (r["cell"], r["pin"], r["side"], r["edge"], r["t_nm"],
                                            doc["zeta"], r["vdd_V"], r["slew_ps"], r["load_fF"],
                                            r["run"] == "source")))
            meta.append(("pin_cap", r))
        if not doc.get("pin_cap"):
            items.append(_missing("pin_cap", f"{path}: no pin-capacitance row"))
    if "imbalance" in quantities:
        rows = (doc.get("imbalance") or {}).get("delays") or []
        for r in rows:
            side_v = {p: b * r["vdd_V"] for p, b in r["side"].items()}
            jobs_list.append((_ref_delay, (r["cell"], r["pin"], r["t_nm"], doc["zeta"], r["slew_ps"],
                                           r["load_fF"], side_v, r["vdd_V"])))
            meta.append(("imbalance", r))
        if not rows:
            items.append(_missing("imbalance", f"{path}: no imbalance delay row"))
    results = _run_ref(jobs_list, jobs, scheduler, "fe_reference: part 2")
    step = params().vdd_step_V
    abs_ps = float(acc["unseen_abs_ps"])
    vref = {}
    for (q, r), res in zip(meta, results):
        if q == "v_match":
            name = f"v_match {r['device']} t={r['t_nm']:g} nm"
            if isinstance(res, Exception):
                items.append(dict(item=name, quantity=q, passed=False, error=f"reference could not run: {res}"))
                continue
            vref[(r["device"], r["t_nm"])] = res
            j = J.judge(r["v_match_V"], res["v_match"], 0.0, step)
            items.append(dict(item=name, quantity=q, name=r["device"], t_nm=r["t_nm"],
                              product=r["v_match_V"], reference=res["v_match"], error=j["error"],
                              allowed=j["allowed"], rel_error=j["rel_error"], passed=j["ok"]))
        elif q == "imbalance":
            base = (f"imbalance {r['cell']} {r['pin']} {r['point']} t={r['t_nm']} at {r['supply']} "
                    f"{r['vdd_V']:.4f} V")
            if isinstance(res, Exception):
                items.append(dict(item=base, quantity=q, passed=False, error=f"reference could not run: {res}"))
                continue
            for edge in ("rise", "fall"):
                prod, want = r[f"{edge}_ps"], res[edge] * 1e12
                j = J.judge(prod, want, rel, abs_ps)
                items.append(dict(item=f"{base} {edge}", quantity=q, cell=r["cell"], pin=r["pin"],
                                  edge=edge, product=prod, reference=want, error_ps=j["error"],
                                  allowed_ps=j["allowed"], error=j["error"], allowed=j["allowed"],
                                  rel_error=j["rel_error"], passed=j["ok"]))
        else:
            side = ",".join(f"{k}={v}" for k, v in r["side"].items()) or "-"
            name = (f"pin_cap {r['cell']} {r['pin']} {r['edge']} {side} {r['run']} t={r['t_nm']} "
                    f"at {r['supply']} {r['vdd_V']:.4f} V")
            if isinstance(res, Exception):
                items.append(dict(item=name, quantity=q, passed=False, error=f"reference could not run: {res}"))
                continue
            j = J.judge(r["cap_fF"], res, float(acc["pin_cap_rel"]), float(acc["pin_cap_abs_fF"]))
            items.append(dict(item=name, quantity=q, cell=r["cell"], pin=r["pin"], t_nm=r["t_nm"],
                              product=r["cap_fF"], reference=res, error_fF=j["error"],
                              allowed_fF=j["allowed"], error=j["error"], allowed=j["allowed"],
                              rel_error=j["rel_error"], passed=j["ok"]))
    if "v_match" in quantities:
        for a in doc.get("asymmetry") or []:
            mine = vref.get((a["device"], a["t_nm"]))
            other = vref.get((a["at_v_match_of"], a["t_nm"]))
            name = f"i_on {a['device']} at V_match,{a['at_v_match_of']} t={a['t_nm']:g} nm"
            if not mine or not other:
                items.append(dict(item=name, quantity="asymmetry", passed=False,
                                  error="the reference's V_match of a device is missing"))
                continue
            v, i = mine["curve"]
            want = float(np.interp(a["supply_V"], v, i)) / mine["i_on_plain"]
            j = J.judge(a["rel_to_plain"], want, rel, 0.0)
            items.append(dict(item=name, quantity="asymmetry", product=a["rel_to_plain"], reference=want,
                              error=j["error"], allowed=j["allowed"], rel_error=j["rel_error"],
                              passed=j["ok"]))
    return items


# ---- the fin scaling and V_opt search (icmil.fe.vopt) --------------------------------------------
# Bounds of the project's own choice (not the specification's): an energy per output edge within
# unseen_rel or ENERGY_ABS_FJ, a leakage within unseen_rel or LEAK_ABS_A (the reference's own
# leakage settling criterion, icmil.reference.fe.LEAK_ABS_A, is 1 pA too).
ENERGY_ABS_FJ = 0.02
LEAK_ABS_A = 1e-12


def _ref_vopt_edge(cell, pin, t, zeta, slew_ps, load_fF, side_v, vdd, s):
    d = ref.delay(cell, pin, t, zeta, slew_ps, load_fF, corner=CORNER, side=side_v, vdd=vdd,
                  nfin_scale=s)
    return {"delay_ps": {"rise": d.rise_s * 1e12, "fall": d.fall_s * 1e12},
            "transition_ps": {"rise": d.rise_transition_s * 1e12, "fall": d.fall_transition_s * 1e12},
            "energy_fJ": {"rise": d.energy_rise_J * 1e15, "fall": d.energy_fall_J * 1e15},
            "side_energy_fJ": {"rise": (d.side_energy_rise_J or 0.0) * 1e15,
                               "fall": (d.side_energy_fall_J or 0.0) * 1e15}}


def _ref_vopt_leak(cell, t, zeta, vdd, s):
    return ref.leakage(cell, t, zeta, vdd, nfin_scale=s, corner=CORNER)


def _same(a, b, tol=1e-6):
    if a is None or b is None:
        return a is None and b is None
    return abs(float(a) - float(b)) <= tol


def vopt_designs(doc):
    """{cell: [(t_nm, s, vdd)]}: the designs whose rows decide the figures the full sample reports:
    the cell's V_opt design (doc['cells'][cell]: v_opt_V, s), the library's design at the library
    supply (doc['library']: vdd_V, s[cell]) where present, and the plain cell (t_nm None; any s and
    supply: the product runs it at the nominal supply, s = 1)."""
    out = {}
    lib = doc.get("library") or {}
    for cell, o in (doc.get("cells") or {}).items():
        d = [(None, None, None)]
        if o.get("v_opt_V") is not None and o.get("s") is not None:
            d.append((doc["t_nm"], o["s"], o["v_opt_V"]))
        if lib.get("vdd_V") is not None and cell in (lib.get("s") or {}):
            d.append((doc["t_nm"], lib["s"][cell], lib["vdd_V"]))
        out[cell] = d
    return out


def _of_design(r, designs):
    for t, s, v in designs:
        if t is None:
            if r["t_nm"] is None:
                return True
        elif r["t_nm"] is not None and _same(r["t_nm"], t) and _same(r["s"], s) and _same(r["vdd_V"], v):
            return True
    return False


def vopt_rows(doc, sample):
    """(edge rows, leak rows) of vopt.json's doc['runs'] that the gate judges. ci: every one. full:
    per cell the rows of vopt_designs (its V_opt design, the library's design, the plain cell),
    the edge rows at the four corners of the cell's grid only (the smallest and largest slew x
    the smallest and largest load among the cell's edge rows present), and those designs' leak
    rows."""
    runs = doc.get("runs") or []
    edges = [r for r in runs if r.get("what") == "edge"]
    leaks = [r for r in runs if r.get("what") == "leak"]
    if sample != "full":
        return edges, leaks
    designs = vopt_designs(doc)
    e_out, l_out = [], []
    for cell, d in designs.items():
        mine = [r for r in edges if r["cell"] == cell]
        if not mine:
            continue
        slews = sorted({float(r["slew_ps"]) for r in mine})
        loads = sorted({float(r["load_fF"]) for r in mine})
        corners = {(sl, ld) for sl in (slews[0], slews[-1]) for ld in (loads[0], loads[-1])}
        e_out += [r for r in mine if (float(r["slew_ps"]), float(r["load_fF"])) in corners
                  and _of_design(r, d)]
        l_out += [r for r in leaks if r["cell"] == cell and _of_design(r, d)]
    return e_out, l_out


def vopt_items(sample, jobs, scheduler=None):
    """Items of the fin scaling and V_opt search (B/fe/<sample>/vopt.json, doc['runs']; missing
    file: IcmilError, as part 2's).

    Rows judged. ci: every "edge" and every "leak" row. full: only the rows that decide the figures
    the study reports (vopt_rows): per cell, the rows of its V_opt design (doc['cells'][cell]
    v_opt_V and s), of the library's design at the library supply (doc['library'] vdd_V and
    s[cell]) where present and of the plain cell (t_nm None), the edge rows at the four corners of
    the cell's grid (smallest/largest slew x smallest/largest load, from the rows present), and
    those designs' leak rows. Every row of the full search at the reference would take hours (the
    search runs every s of the plan at every supply step on the decision points, the designs found
    on the full 7x7 grid, and the library on every grid point); the rows kept are those of the
    designs chosen and of the baseline they are compared with, at the points that span the grid.

    Per edge row (the reference's delay at the row's supply and n-fin scale, the side inputs at
    their non-controlling level icmil.fe.vopt.CELLS[cell][2][pin] times the supply; a row with
    t_nm None is the plain cell at the corner's nominal supply, s = 1), for each output edge rise
    and fall: delay and transition within unseen_rel or unseen_abs_ps (Icmil specification,
    [accuracy]); the supply energy within unseen_rel or ENERGY_ABS_FJ (0.02 fJ, the project's own
    choice, not the specification's). Per leak row (the reference's leakage at the row's supply
    and s), every input state within unseen_rel or LEAK_ABS_A (1 pA, the project's own choice). A
    reference run that raises, a state the reference does not have, or a product run error is a
    failing item; no item at all is a failing item."""
    from ..fe.vopt import CELLS as VOPT_CELLS
    acc = spec.accuracy()
    rel, abs_ps = float(acc["unseen_rel"]), float(acc["unseen_abs_ps"])
    vdd_nom = spec.corner(CORNER).vdd_V
    path = build_dir() / "fe" / sample / "vopt.json"
    if not path.is_file():
        raise IcmilError(f"no V_opt result {path}: run `python -m icmil.fe.vopt --sample {sample}` first")
    doc = json.loads(path.read_text())
    zeta = doc.get("zeta_ohm_m")
    items = []
    for e in doc.get("errors") or []:
        items.append(dict(item=f"vopt run error {e.get('job')}", quantity="study", passed=False,
                          error=str(e.get("error"))))
    edges, leaks = vopt_rows(doc, sample)
    jobs_list, meta = [], []
    for r in edges:
        t = r["t_nm"]
        vdd = vdd_nom if t is None or r.get("vdd_V") is None else float(r["vdd_V"])
        s = 1.0 if t is None else float(r["s"])
        name = (f"{r['cell']} {r['pin']} slew {r['slew_ps']:g} ps load {r['load_fF']:g} fF "
                f"t={t} at {vdd:.4f} V s={s:g}")
        cell_def = VOPT_CELLS.get(r["cell"])
        if cell_def is None or r["pin"] not in cell_def[2]:
            items.append(dict(item=f"vopt edge {name}", quantity="vopt_delay", passed=False,
                              error=f"{r['cell']} pin {r['pin']} is not an arc of icmil.fe.vopt.CELLS"))
            continue
        side_v = {p: b * vdd for p, b in cell_def[2][r["pin"]].items()}
        jobs_list.append((_ref_vopt_edge, (r["cell"], r["pin"], t, None if t is None else zeta,
                                           float(r["slew_ps"]), float(r["load_fF"]), side_v, vdd, s)))
        meta.append(("edge", r, name, dict(cell=r["cell"], pin=r["pin"], t_nm=t, s=s, vdd_V=vdd,
                                           slew_ps=r["slew_ps"], load_fF=r["load_fF"])))
    for r in leaks:
        t = r["t_nm"]
        vdd = vdd_nom if t is None or r.get("vdd_V") is None else float(r["vdd_V"])
        s = 1.0 if t is None else float(r["s"])
        name = f"{r['cell']} t={t} at {vdd:.4f} V s={s:g}"
        jobs_list.append((_ref_vopt_leak, (r["cell"], t, None if t is None else zeta, vdd, s)))
        meta.append(("leak", r, name, dict(cell=r["cell"], t_nm=t, s=s, vdd_V=vdd)))
    results = _run_ref(jobs_list, jobs, scheduler, "fe_reference: V_opt") if jobs_list else []
    bounds = {"delay": (rel, abs_ps), "transition": (rel, abs_ps), "energy": (rel, ENERGY_ABS_FJ)}
    for (kind, r, name, where), res in zip(meta, results):
        if kind == "edge":
            if isinstance(res, Exception):
                items.append(dict(item=f"vopt edge {name}", quantity="vopt_delay", passed=False,
                                  error=f"reference could not run: {res}", **where))
                continue
            for what, (b_rel, b_abs) in bounds.items():
                for edge in ("rise", "fall"):
                    q = f"vopt_{what}"
                    item = f"vopt {what} {name} {edge}"
                    try:
                        prod = float(r[f"{what}_ps" if what != "energy" else "energy_fJ"][edge])
                        want = res[f"{what}_ps" if what != "energy" else "energy_fJ"][edge]
                        j = J.judge(prod, want, b_rel, b_abs)
                    except (KeyError, TypeError, ValueError, IcmilError) as e:
                        items.append(dict(item=item, quantity=q, passed=False, edge=edge,
                                          error=f"no value to judge: {type(e).__name__}: {e}", **where))
                        continue
                    # beside the energy: what the reference's side-input sources delivered over
                    # the same window (not the supply's; a circuit that ties the side inputs to
                    # its supply counts it as the supply's)
                    extra = ({"reference_side_inputs_fJ": res["side_energy_fJ"][edge]}
                             if what == "energy" else {})
                    items.append(dict(item=item, quantity=q, edge=edge, product=prod, reference=want,
                                      error=j["error"], allowed=j["allowed"], rel_error=j["rel_error"],
                                      passed=j["ok"], **where, **extra))
        else:
            if isinstance(res, Exception):
                items.append(dict(item=f"vopt leakage {name}", quantity="vopt_leakage", passed=False,
                                  error=f"reference could not run: {res}", **where))
                continue
            prod_states = r.get("leak_A") or {}
            for state in sorted(set(prod_states) | set(res)):
                item = f"vopt leakage {name} {state}"
                if state not in prod_states or state not in res:
                    items.append(dict(item=item, quantity="vopt_leakage", state=state, passed=False,
                                      error=f"state {state} only in the "
                                            f"{'reference' if state in res else 'product'}", **where))
                    continue
                try:
                    j = J.judge(float(prod_states[state]), res[state], rel, LEAK_ABS_A)
                except (TypeError, ValueError, IcmilError) as e:
                    items.append(dict(item=item, quantity="vopt_leakage", state=state, passed=False,
                                      error=f"no value to judge: {e}", **where))
                    continue
                items.append(dict(item=item, quantity="vopt_leakage", state=state,
                                  product=float(prod_states[state]), reference=res[state],
                                  error=j["error"], allowed=j["allowed"], rel_error=j["rel_error"],
                                  passed=j["ok"], **where))
    if not any(i["quantity"].startswith("vopt") for i in items):
        items.append(_missing("vopt", f"{path}: no edge or leak row in doc['runs']"
                                      + ("" if "runs" in doc else " (the file has no 'runs': written "
                                         "before they were kept; run icmil.fe.vopt again)")))
    return items


def _verdict(sample, items):
    bad = [i for i in items if not i["passed"]]
    judged = [i for i in items if "allowed" in i and i["allowed"]]
    if not judged:
        raise IcmilError(f"nothing to judge ({'; '.join(i.get('error', '') for i in bad)})")
    worst = max(judged, key=lambda i: i["error"] / i["allowed"])
    figure = dict(items=len(items), failed=len(bad), worst_item=worst["item"],
                  worst_error_over_allowed=worst["error"] / worst["allowed"])
    per_q = {}
    for i in items:
        if "allowed" in i and i["allowed"]:
            q = i["quantity"]
            if q not in per_q or i["error"] / i["allowed"] > per_q[q]["error"] / per_q[q]["allowed"]:
                per_q[q] = i
    figure["worst_by_quantity"] = {q: dict(item=i["item"], product=i["product"], reference=i["reference"],
                                           error=i["error"], allowed=i["allowed"]) for q, i in per_q.items()}
    summary = (f"{GATE} {CORNER} {KIND} ({sample} sample): {'PASS' if not bad else 'FAIL'}: "
               f"{len(items) - len(bad)}/{len(items)} items within their bounds; worst {worst['item']}: "
               f"product {worst['product']:.5g}, reference {worst['reference']:.5g} "
               f"(error {worst['error']:.3g}, allowed {worst['allowed']:.3g})")
    if bad:
        summary += "; failing: " + "; ".join(i["item"] for i in bad[:6])
    return not bad, figure, items, summary


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sample", default="ci", choices=("ci", "full"))
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                    help="workers of the local Dask cluster (default: the usable cores; 1: in this process)")
    ap.add_argument("--scheduler", default=None,
                    help=f"address of an existing Dask scheduler (tcp://HOST:8786; default: ${tasks.SCHEDULER_ENV})")
    ap.add_argument("--quantities", nargs="+", default=list(QUANTITIES), choices=QUANTITIES,
                    help="what must exist and is judged (default: all; the fault test judges gain)")
    a = ap.parse_args(argv)
    return J.guarded_main(GATE, CORNER, KIND, dict(unseen_rel=spec.accuracy()["unseen_rel"],
                                                  unseen_abs_ps=spec.accuracy()["unseen_abs_ps"]),
                          lambda: run(a.sample, a.jobs, tuple(a.quantities), a.scheduler))


if __name__ == "__main__":
    sys.exit(main())
