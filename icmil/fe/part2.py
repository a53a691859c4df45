"""The ferroelectric study, part 2 (first items): V_match and the pin capacitance with the layer
("NCFET to Rescue Technology Scaling: Opportunities and Challenges", Sections III-A and III-B;
Icmil specification, [ferroelectric] and [pin_capacitance]). TT, plain netlists, the damping
constant of the study's delay finding (1e-3 Ohm*m, the smallest of the sweep: docs/fe_study.md).

The imbalance: NAND2xp5 and OR2x2 delays per pin and edge with the layer at V_match,p against the
plain cell at the nominal supply, at the worst-case (largest slew, smallest load) and best-case
(smallest slew, smallest load) points, and (sample full) at every point of the 7 x 7 grid, counted
within iso_delay_rel; beside the paper's Tables I and III and its counts (Section IV-C).

V_match: for the n and the p device separately, the supply V at which the device with its layer
carries the plain device's on-current at the corner's nominal supply, on-current at
|Vgs| = |Vds| = V (templates/fe_ion.sp: one slow ramp of V from 0 to VDD per device and thickness,
the drain current against V; V_match by linear interpolation of I_ON(V) on its samples). Each
thickness is run at two ramp lengths, ION_RAMP_S and twice that; V_match counts when they agree
within VMATCH_CONVERGED_V, else the row says so. The asymmetry: I_ON of each type at the other's
V_match, relative to its plain I_ON.

Pin capacitance: per [pin_capacitance] (the input slew the geometric middle of the cell's index_1,
the load the smallest index_2, the charge over the header's slew thresholds), per pin, edge and
side state (switching, holding; a pin with no holding state: its output held by a source), with
the layer at thickness t and without, at the nominal supply and at V_match,p (the supply of the
paper's NAND2/OR2 comparison, Section III-B). The wait before the edge is doubled until doubling it
moves the value by less than 0.1 % (the layers have settled).

  python -m icmil.fe.part2 [--sample ci|full] [--jobs N] [--scheduler ADDRESS] [--thickness T ...]
writes B/fe/<sample>/vmatch.csv, pincap.csv and part2.json. --jobs N: workers of the local Dask
cluster the jobs run on (default: the usable cores; 1: one after the other in this process);
--scheduler ADDRESS (or ICMIL_DASK_SCHEDULER): that existing Dask scheduler instead (icmil.tasks).
"""
import argparse
import csv
import itertools
import json
import os
import sys
from pathlib import Path

import numpy as np

from .. import IcmilError, build_dir, liberty_io, spec, tasks
from ..characterise import header_and_grid, pincap_condition
from ..netlist import cell_netlist
from . import check_thickness, check_zeta, layer, params, sim

CORNER = "TT"
ZETA = 1e-3
ION_RAMP_S = 200e-9          # the devices' hysteresis gaps at zeta = 1e-3 were decided at 200 ns
ION_STEPS = 20000
VMATCH_CONVERGED_V = 0.1e-3  # V_match at a ramp and at twice it must agree within this
PINCAP_CELLS = ("NAND2xp5_ASAP7_75t_R", "OR2x2_ASAP7_75t_R", "INVx1_ASAP7_75t_R")
# The wait before the edge starts at 1 us and is doubled until the value moves by less than 0.1 %:
# the reference found the node between NAND2xp5's nMOS pair (and OR2x2's pMOS pair), which only
# leakage drives, still settling after 100 ns (plain NAND2 A rise, B=1: -2.4 % at 300 ps, -1.2 % at
# 3 ns, -0.2 % at 30-100 ns, within 0.07 % of the DC start at 1 us and 10 us).
PINCAP_WAIT0_S = 1e-6
PINCAP_WAITS = 6
PINCAP_EDGE_SEGMENTS = 50    # the edge as this many PWL segments: ngspice's steps stay short on it
PINCAP_CONVERGED_REL = 1e-3
# The imbalance (Section III-B, Tables I and III): NAND2xp5 (one stage, stacked nMOS) against
# OR2x2 (two stages), each pin with its other input non-controlling, at V_match,p with the layer
# against the plain cell at the nominal supply. (cell, output, inverting, side value of the other pin)
IMBALANCE_CELLS = (("NAND2xp5_ASAP7_75t_R", "Y", True, 1), ("OR2x2_ASAP7_75t_R", "Y", False, 0))
SAMPLES = {"full": {"thickness_nm": (0.5, 1.0, 1.7, 2.0), "cells": PINCAP_CELLS,
                    "imbalance": {"cells": ("NAND2xp5_ASAP7_75t_R", "OR2x2_ASAP7_75t_R"), "points": "grid"}},
           "ci": {"thickness_nm": (2.0,), "cells": ("INVx1_ASAP7_75t_R",),
                  "imbalance": {"cells": ("NAND2xp5_ASAP7_75t_R",), "pins": ("A",), "points": "corners"}}}
PAPER_TABLE_I = {  # "NCFET to Rescue Technology Scaling", Table I (worst case), ps: FinFET 0.7 V, NCFET 0.47 V
    ("NAND2xp5", "A", "fall"): (113.1, 180.6), ("NAND2xp5", "A", "rise"): (41.04, 114),
    ("NAND2xp5", "B", "fall"): (118.9, 233), ("NAND2xp5", "B", "rise"): (28.4, 90.97),
    ("OR2x2", "A", "fall"): (19.81, 74.68), ("OR2x2", "A", "rise"): (165.3, 300.3),
    ("OR2x2", "B", "fall"): (25.67, 113.8), ("OR2x2", "B", "rise"): (152.7, 285.1)}
PAPER_TABLE_III = {  # Table III (best case), NAND2xp5, ps: FinFET 0.7 V, NCFET 0.47 V
    ("NAND2xp5", "A", "fall"): (10.71, 10.25), ("NAND2xp5", "A", "rise"): (9.736, 8.106),
    ("NAND2xp5", "B", "fall"): (10.21, 9.49), ("NAND2xp5", "B", "rise"): (8.991, 7.157)}
PAPER_WITHIN = {"NAND2xp5": (113, 196), "OR2x2": (34, 196)}   # Section IV-C: points within 10 % at V_match,p
PAPER_VMATCH = {"n": 0.52, "p": 0.47}   # Section III-B, at the paper's thickness: reported, not a mark


def on_current(kind, t_nm, ramp_s=ION_RAMP_S, corner_name=CORNER):
    """(V samples, drain current samples (A)) of the device with |Vgs| = |Vds| = V ramped from 0
    to VDD; t_nm None: the plain device."""
    corner = spec.corner(corner_name)
    vdd = corner.vdd_V
    name, sub = sim.device_subckt(kind)
    net = sim._layered(sub, name, corner, t_nm, ZETA)
    t0 = sim.T_SUPPLY_S
    ramp = [(0, 0), (t0, 0), (t0 + ramp_s, vdd)]
    if kind == "n":
        # gate and drain follow the ramp through ideal followers; VD measures the drain current
        src = [f"VRAMP ramp 0 {sim._pwl(ramp)}", "EG g 0 ramp 0 1", "ED dd 0 ramp 0 1",
               "VD dd d 0", "VS s 0 0"]
    else:
        src = [f"VRAMP ramp 0 {sim._pwl(ramp)}", "ES s 0 ramp 0 1", "VG g 0 0", "VD d 0 0"]
    step = ramp_s / ION_STEPS
    deck = sim._template("fe_ion.sp").format(
        kind=kind, what=f"t = {t_nm} nm, zeta = {ZETA} Ohm*m, ramp {ramp_s:g} s", v_max=vdd,
        t_ramp=ramp_s, t_step=f"{step:.6e}", model_card=corner.model_card, layer=layer.LAYER_TEMPLATE,
        temp=corner.temperature_C, netlist=net, sources="\n".join(src), subckt=name,
        altermod=sim.altermod(False), t_stop=f"{t0 + ramp_s:.9e}")
    w = sim.run(deck, net, ["v(ramp)", "i(VD)"])
    m = w["scale"] >= t0
    v, i = w["v(ramp)"][m], np.abs(w["i(VD)"][m])
    o = np.argsort(v)
    return v[o], i[o]


def _v_at(v, i, target):
    """The smallest V at which the sampled I(V) reaches target (linear between samples)."""
    k = np.nonzero(i >= target)[0]
    if not len(k) or k[0] == 0:
        raise IcmilError(f"the on-current {target:.4g} A is not reached between {v[0]:.3g} and {v[-1]:.3g} V")
    j = k[0]
    return float(v[j - 1] + (target - i[j - 1]) * (v[j] - v[j - 1]) / (i[j] - i[j - 1]))


def v_match_row(kind, t_nm):
    vdd = spec.corner(CORNER).vdd_V
    vp, ip = on_current(kind, None)
    i_plain = float(np.interp(vdd, vp, ip))
    vm = []
    for r in (ION_RAMP_S, 2 * ION_RAMP_S):
        v, i = on_current(kind, t_nm, r)
        vm.append(_v_at(v, i, i_plain))
    v, i = on_current(kind, t_nm, 2 * ION_RAMP_S)
    return {"device": kind, "t_nm": t_nm, "zeta": ZETA, "i_on_plain_A": i_plain,
            "v_match_V": vm[1], "v_match_short_ramp_V": vm[0],
            "converged": abs(vm[1] - vm[0]) < VMATCH_CONVERGED_V,
            "i_on_fe_at_vdd_A": float(np.interp(vdd, v, i)), "curve": [v.tolist(), i.tolist()]}


def asymmetry(rows):
    """I_ON of each type at the other's V_match, relative to its plain I_ON, per thickness."""
    out = []
    for t in sorted({r["t_nm"] for r in rows}):
        by = {r["device"]: r for r in rows if r["t_nm"] == t}
        if set(by) != {"n", "p"}:
            continue
        for a, b in (("n", "p"), ("p", "n")):
            v, i = by[a]["curve"]
            i_at = float(np.interp(by[b]["v_match_V"], v, i))
            out.append({"t_nm": t, "device": a, "at_v_match_of": b, "supply_V": by[b]["v_match_V"],
                        "i_on_A": i_at, "rel_to_plain": i_at / by[a]["i_on_plain_A"]})
    return out


# ---- pin capacitance ---------------------------------------------------------------------------
def _pin_states(cell):
    """[(pin, side state {pin: 0/1}, run kind)] of every input pin: switching and holding side
    states, and 'source' runs (output held) for a pin that no side state holds. From the cell's
    function in the kit's shipped Liberty (its truth table)."""
    from ..boolfn import evaluate
    _h, shipped, _p = liberty_io.shipped_cell(cell, CORNER)
    ins = [p for p, d in shipped["pins"].items() if d["direction"] == "input"]
    outs = {p: d["function"] for p, d in shipped["pins"].items() if d["direction"] == "output"}
    rows = []
    for pin in ins:
        side = [p for p in ins if p != pin]
        kinds = []
        for bits in itertools.product((0, 1), repeat=len(side)):
            st = dict(zip(side, bits))
            sw = any(evaluate(f, {**st, pin: 0}) != evaluate(f, {**st, pin: 1}) for f in outs.values())
            kinds.append((st, "switching" if sw else "holding"))
        rows += [(pin, st, k) for st, k in kinds]
        if not any(k == "holding" for _, k in kinds):
            rows += [(pin, st, "source") for st, _ in kinds]
    return rows, list(outs), outs


def pin_cap(cell, pin, side, run_kind, edge, t_nm, vdd, corner_name=CORNER, nfin_scale=1.0):
    """Pin capacitance (fF) of one pin, edge and side state with the layers at t_nm (None: plain)
    at supply vdd: |integral of the input source current| between the input's crossings of the
    header's slew thresholds / ((upper - lower) * vdd). nfin_scale: the n-devices' fins scaled
    (icmil.fe.layer.scale_n_fins)."""
    corner = spec.corner(corner_name)
    header, grid, _pins, _ = header_and_grid(cell, corner)
    cond = pincap_condition(grid)
    lo = float(header["slew_lower_threshold_pct_rise"]) / 100
    hi = float(header["slew_upper_threshold_pct_rise"]) / 100
    derate = float(header["slew_derate_from_library"])
    slew_s = cond["slew_ps"] * 1e-12 * derate          # time between the slew thresholds
    edge_s = slew_s / (hi - lo)                        # the linear ramp's full swing
    load_f = cond["load_fF"] * 1e-15
    cn = cell_netlist(cell, "plain")
    net = sim.cell_text(cell, corner, t_nm, ZETA, nfin_scale)
    _rows, outs, funcs = _pin_states(cell)
    from ..boolfn import evaluate
    rising = edge == "rise"
    start = {**side, pin: 0 if rising else 1}
    ports, loads = [], []
    for p in cn.ports:
        up = p.upper()
        if up == "VDD":
            ports.append("vdd")
        elif up == "VSS":
            ports.append("0")
        elif p == pin:
            ports.append("in")
        elif p in side:
            ports.append("vdd" if side[p] else "0")
        else:
            ports.append(f"n_{p}")
    for o in outs:
        if run_kind == "source":
            lvl = vdd if evaluate(funcs[o], start) else 0.0
            loads.append(f"VHOLD_{o} n_{o} 0 {sim._pwl([(0, 0), (sim.T_SUPPLY_S, lvl)])}")
        else:
            loads.append(f"CLOAD_{o} n_{o} 0 {load_f:.6e}")
    v0 = 0.0 if rising else vdd
    v1 = vdd - v0
    prev = None
    wait = PINCAP_WAIT0_S
    for _ in range(PINCAP_WAITS):
        t_edge = sim.T_SUPPLY_S + wait
        t_stop = t_edge + edge_s * 1.05
        ramp = [(t_edge + edge_s * k / PINCAP_EDGE_SEGMENTS, v0 + (v1 - v0) * k / PINCAP_EDGE_SEGMENTS)
                for k in range(1, PINCAP_EDGE_SEGMENTS + 1)]
        # the supplies' ramp in segments too: with one 1 ns segment and a 1 ns largest step, ngspice
        # took the ramp in one step into a state with NAND2xp5's output at 35 V, then 826 V (A=B=1)
        up = [(sim.T_SUPPLY_S * k / PINCAP_EDGE_SEGMENTS, k / PINCAP_EDGE_SEGMENTS)
              for k in range(0, PINCAP_EDGE_SEGMENTS + 1)]
        src = [f"VVDD vdd 0 {sim._pwl([(t, f * vdd) for t, f in up])}",
               f"VIN in 0 {sim._pwl([(t, f * v0) for t, f in up] + [(t_edge, v0)] + ramp)}"]
        deck = sim._template("fe_pincap.sp").format(
            cell=cell, pin=pin, what=f"{edge}, side {side or '-'} ({run_kind}), t = {t_nm} nm, "
                                     f"zeta = {ZETA} Ohm*m, supply {vdd:g} V, wait {wait:g} s",
            vdd=f"{vdd:g}", t_supply=sim.T_SUPPLY_S, t_wait=wait, t_edge=edge_s, load=f"{load_f:.6e}",
            model_card=corner.model_card, layer=layer.LAYER_TEMPLATE, temp=corner.temperature_C,
            netlist=net, sources="\n".join(src), ports=" ".join(ports), subckt=cell,
            loads="\n".join(loads), altermod=sim.altermod(False), t_step=f"{edge_s / 200:.6e}",
            out_vectors=" ".join(f"v(n_{o})" for o in outs),
            t_stop=f"{t_stop:.9e}", t_max=f"{wait / 2000:.6e}")
        outv = [f"v(n_{o})" for o in outs]
        w = sim.run(deck, net, ["v(in)", "i(VIN)"] + outv)
        for o in outv:
            if w[o].min() < sim.CELL_BOUNDS[0] * vdd or w[o].max() > sim.CELL_BOUNDS[1] * vdd:
                raise IcmilError(f"{cell} {pin} {edge} {side} t={t_nm}: {o} left its bounds "
                                 f"({w[o].min():.3g} .. {w[o].max():.3g} V): no solution of the circuit")
        t, v, i = w["scale"], w["v(in)"], w["i(VIN)"]
        m = t >= t_edge - edge_s * 1e-3
        t, v, i = t[m], v[m], i[m]
        if rising:
            ta, tb = _cross(t, v, lo * vdd, True), _cross(t, v, hi * vdd, True)
        else:
            ta, tb = _cross(t, v, hi * vdd, False), _cross(t, v, lo * vdd, False)
        sel = (t >= ta) & (t <= tb)
        tt = np.concatenate([[ta], t[sel], [tb]])
        ii = np.concatenate([[np.interp(ta, t, i)], i[sel], [np.interp(tb, t, i)]])
        c = abs(np.trapezoid(ii, tt)) / ((hi - lo) * vdd) * 1e15
        if prev is not None and abs(c - prev) <= PINCAP_CONVERGED_REL * abs(prev):
            return c, wait, cond
        prev = c
        wait *= 2
    raise IcmilError(f"{cell} {pin} {edge} {side} t={t_nm}: the pin capacitance did not settle within "
                     f"{PINCAP_WAITS} waits (last {prev} fF)")


def _cross(t, v, level, rising):
    s = v - level if rising else level - v
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if not len(k):
        raise IcmilError(f"the input does not cross {level:.4g} V")
    j = k[0]
    return float(t[j] + (t[j + 1] - t[j]) * (0 - s[j]) / (s[j + 1] - s[j]))


def _delay_job(cell, pin, output, inverting, side, t_nm, vdd, slew_ps, load_fF, supply_name, point):
    d, win = sim.delay(cell, pin, output, inverting, t_nm, ZETA, slew_ps * 1e-12, load_fF * 1e-15,
                       CORNER, sides=side, vdd=vdd)
    return {"cell": cell, "pin": pin, "side": side, "t_nm": t_nm, "supply": supply_name, "vdd_V": vdd,
            "slew_ps": slew_ps, "load_fF": load_fF, "point": point, "rise_ps": d["rise"] * 1e12,
            "fall_ps": d["fall"] * 1e12, "window_s": win}


def imbalance_jobs(spec_, t_nm, v_match_p):
    """Delay jobs of the imbalance: per cell and pin, every (slew, load) of the cell's grid ('grid')
    or its worst- and best-case points ('corners': largest and smallest slew at the smallest load),
    with the layer at V_match,p and plain at the nominal supply."""
    vdd = spec.corner(CORNER).vdd_V
    jobs = []
    for cell, out, inv, side_val in IMBALANCE_CELLS:
        if cell not in spec_["cells"]:
            continue
        _h, grid, pins, _ = header_and_grid(cell, spec.corner(CORNER))
        i1, i2 = grid["index_1"], grid["index_2"]
        ins = [p for p, d in pins.items() if d["direction"] == "input"]
        if spec_["points"] == "grid":
            pts = [(s, l, f"grid {a},{b}") for a, s in enumerate(i1) for b, l in enumerate(i2)]
        else:
            pts = []
        # the worst- and best-case points are run in every sample
        pts += [(max(i1), min(i2), "worst"), (min(i1), min(i2), "best")]
        for pin in spec_.get("pins", ins):
            side = {p: side_val for p in ins if p != pin}
            for sl, ld, name in pts:
                jobs.append((_delay_job, (cell, pin, out, inv, side, t_nm, v_match_p, sl, ld, "v_match_p", name)))
                jobs.append((_delay_job, (cell, pin, out, inv, side, None, vdd, sl, ld, "nominal", name)))
    return jobs


def imbalance_summary(rows):
    """Per cell, pin and point: the delays with the layer at V_match,p and plain at nominal; per
    cell, pin and edge: how many grid points stay within iso_delay_rel of the plain cell."""
    lim = params().iso_delay_rel
    by = {}
    for r in rows:
        by.setdefault((r["cell"], r["pin"], r["point"]), {})[r["supply"]] = r
    table, counts = [], {}
    for (cell, pin, point), d in sorted(by.items()):
        if "nominal" not in d or "v_match_p" not in d:
            continue
        for edge in ("rise", "fall"):
            a, b = d["v_match_p"][f"{edge}_ps"], d["nominal"][f"{edge}_ps"]
            ok = a <= b * (1 + lim)
            if point in ("worst", "best"):
                table.append({"cell": cell, "pin": pin, "point": point, "edge": edge, "slew_ps": d["nominal"]["slew_ps"],
                              "load_fF": d["nominal"]["load_fF"], "plain_nominal_ps": b, "fe_v_match_p_ps": a,
                              "vdd_V": d["v_match_p"]["vdd_V"], "ratio": a / b})
            if point.startswith("grid"):
                c = counts.setdefault((cell, pin, edge), [0, 0])
                c[1] += 1
                c[0] += ok
    return table, [{"cell": c, "pin": p, "edge": e, "within": n, "points": m}
                   for (c, p, e), (n, m) in sorted(counts.items())]


def _pincap_job(cell, pin, side, run_kind, edge, t_nm, vdd, supply_name):
    c, wait, cond = pin_cap(cell, pin, side, run_kind, edge, t_nm, vdd)
    return {"cell": cell, "pin": pin, "side": side, "run": run_kind, "edge": edge, "t_nm": t_nm,
            "supply": supply_name, "vdd_V": vdd, "cap_fF": c, "wait_s": wait,
            "slew_ps": cond["slew_ps"], "load_fF": cond["load_fF"]}


def run_jobs(jobs, workers, scheduler=None, label="fe part 2"):
    """The jobs' results in job order, run as tasks on Dask distributed (icmil.tasks.run_tasks:
    a local cluster of `workers` processes, or the scheduler at `scheduler`); a job's error is a
    row {"error": ..., "job": ...}."""
    return tasks.run_tasks(jobs, workers, scheduler, label=label)


def part2(sample="full", workers=None, thicknesses=None, out=None, scheduler=None):
    if sample not in SAMPLES:
        raise IcmilError(f"sample {sample!r}: one of {', '.join(SAMPLES)}")
    check_zeta(ZETA)
    ts = [check_thickness(t) for t in (thicknesses or SAMPLES[sample]["thickness_nm"])]
    cells = SAMPLES[sample]["cells"]
    workers = workers or len(os.sched_getaffinity(0))
    out = Path(out) if out else build_dir() / "fe" / sample
    vdd = spec.corner(CORNER).vdd_V
    vrows = run_jobs([(v_match_row, (k, t)) for t in ts for k in ("n", "p")], workers, scheduler,
                     "fe part 2: V_match")
    errors = [r for r in vrows if "error" in r]
    vrows = [r for r in vrows if "error" not in r]
    asym = asymmetry(vrows)
    jobs = []
    for t in ts:
        vm_p = [r for r in vrows if r["t_nm"] == t and r["device"] == "p"]
        supplies = [("nominal", vdd)] + ([("v_match_p", vm_p[0]["v_match_V"])] if vm_p else [])
        for cell in cells:
            states, _o, _f = _pin_states(cell)
            for pin, side, kind in states:
                for edge in ("rise", "fall"):
                    for sname, sv in supplies:
                        for tt in (None, t):
                            jobs.append((_pincap_job, (cell, pin, side, kind, edge, tt, sv, sname)))
    seen, uniq = set(), []
    for j in jobs:
        key = json.dumps([str(a) for a in j[1]])
        if key not in seen:
            seen.add(key)
            uniq.append(j)
    t_imb = max(ts)
    vm_p = [r for r in vrows if r["t_nm"] == t_imb and r["device"] == "p"]
    ijobs = imbalance_jobs(SAMPLES[sample]["imbalance"], t_imb, vm_p[0]["v_match_V"]) if vm_p else []
    allrows = run_jobs(uniq + ijobs, workers, scheduler, "fe part 2: pin capacitance and imbalance")
    prow, irow = allrows[:len(uniq)], allrows[len(uniq):]
    errors += [r for r in allrows if "error" in r]
    prow = [r for r in prow if "error" not in r]
    irow = [r for r in irow if "error" not in r]
    imb_table, imb_counts = imbalance_summary(irow)
    doc = {"sample": sample, "corner": CORNER, "zeta": ZETA, "thickness_nm": ts, "cells": list(cells),
           "v_match": [{k: v for k, v in r.items() if k != "curve"} for r in vrows],
           "asymmetry": asym, "pin_cap": prow, "pin_cap_summary": pincap_summary(prow),
           "imbalance": {"t_nm": t_imb, "delays": irow, "table": imb_table, "within": imb_counts},
           "paper": {"v_match_V": PAPER_VMATCH, "title": "NCFET to Rescue Technology Scaling: "
                     "Opportunities and Challenges", "section": "III-B",
                     "table_I": {" ".join(k): v for k, v in PAPER_TABLE_I.items()},
                     "table_III": {" ".join(k): v for k, v in PAPER_TABLE_III.items()},
                     "within_at_v_match_p": PAPER_WITHIN},
           "errors": errors}
    write(out, doc)
    return doc


def pincap_summary(rows):
    """Per cell, pin, thickness and supply: the Liberty-style capacitance (the larger of rise and
    fall, each the greatest over side states, source runs excluded where a state holds) with the
    layer and without, and their ratio."""
    out = []
    keys = sorted({(r["cell"], r["pin"], r["supply"], r["vdd_V"]) for r in rows})
    ts = sorted({r["t_nm"] for r in rows if r["t_nm"] is not None})
    for cell, pin, sname, sv in keys:
        for t in ts:
            def cap(tt):
                sel = [r for r in rows if r["cell"] == cell and r["pin"] == pin and r["supply"] == sname
                       and r["vdd_V"] == sv and r["t_nm"] == tt]
                runs = [r for r in sel if r["run"] != "source"] or sel
                return max((r["cap_fF"] for r in runs), default=None)
            a, b = cap(t), cap(None)
            if a is None or b is None:
                continue
            out.append({"cell": cell, "pin": pin, "supply": sname, "vdd_V": sv, "t_nm": t,
                        "cap_fe_fF": a, "cap_plain_fF": b, "ratio": a / b})
    return out


def write(out, doc):
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "vmatch.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["device", "t_nm", "zeta", "i_on_plain_uA", "v_match_V", "v_match_short_ramp_V",
                    "converged", "i_on_fe_at_vdd_uA"])
        for r in doc["v_match"]:
            w.writerow([r["device"], r["t_nm"], r["zeta"], f"{r['i_on_plain_A'] * 1e6:.4f}",
                        f"{r['v_match_V']:.5f}", f"{r['v_match_short_ramp_V']:.5f}", r["converged"],
                        f"{r['i_on_fe_at_vdd_A'] * 1e6:.4f}"])
    with open(out / "pincap.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["cell", "pin", "side", "run", "edge", "t_nm", "supply", "vdd_V", "cap_fF"])
        for r in doc["pin_cap"]:
            w.writerow([r["cell"], r["pin"], ",".join(f"{k}={v}" for k, v in r["side"].items()) or "-",
                        r["run"], r["edge"], "" if r["t_nm"] is None else r["t_nm"], r["supply"],
                        f"{r['vdd_V']:.5f}", f"{r['cap_fF']:.5f}"])
    (out / "part2.json").write_text(json.dumps(doc, indent=1, default=float))


def report(doc):
    lines = [f"ferroelectric study part 2 (V_match, pin capacitance), sample {doc['sample']}, "
             f"{doc['corner']}, zeta {doc['zeta']:g} Ohm*m"]
    for r in doc["v_match"]:
        lines.append(f"  V_match {r['device']} t={r['t_nm']:g} nm: {r['v_match_V']:.4f} V "
                     f"(I_ON plain {r['i_on_plain_A'] * 1e6:.2f} uA; {'converged' if r['converged'] else 'NOT converged'})")
    for a in doc["asymmetry"]:
        lines.append(f"  I_ON {a['device']} at V_match,{a['at_v_match_of']} ({a['supply_V']:.4f} V), "
                     f"t={a['t_nm']:g} nm: {a['rel_to_plain'] * 100:.2f} % of plain")
    lines.append(f"  beside the paper (Section III-B, its device): V_match n {PAPER_VMATCH['n']} V, "
                 f"p {PAPER_VMATCH['p']} V")
    for s in doc["pin_cap_summary"]:
        lines.append(f"  {s['cell']} {s['pin']} t={s['t_nm']:g} nm at {s['supply']} ({s['vdd_V']:.4f} V): "
                     f"{s['cap_fe_fF']:.4f} fF with the layer, {s['cap_plain_fF']:.4f} fF plain, x{s['ratio']:.3f}")
    imb = doc.get("imbalance") or {}
    for r in imb.get("table", []):
        short = r["cell"].split("_")[0]
        paper = (PAPER_TABLE_I if r["point"] == "worst" else PAPER_TABLE_III).get((short, r["pin"], r["edge"]))
        lines.append(f"  imbalance {short} {r['pin']} {r['edge']} {r['point']} (slew {r['slew_ps']:g} ps, load "
                     f"{r['load_fF']:g} fF): plain {r['plain_nominal_ps']:.2f} ps at nominal, "
                     f"{r['fe_v_match_p_ps']:.2f} ps with the layer at V_match,p {r['vdd_V']:.4f} V "
                     f"(x{r['ratio']:.3f})" + (f"; paper: {paper[0]} ps at 0.7 V, {paper[1]} ps at 0.47 V" if paper else ""))
    for c in imb.get("within", []):
        lines.append(f"  imbalance {c['cell']} {c['pin']} {c['edge']}: {c['within']}/{c['points']} grid points "
                     f"within iso_delay_rel of the plain cell at nominal")
    if doc["errors"]:
        lines.append(f"  ERRORS ({len(doc['errors'])}): " + "; ".join(e["error"] for e in doc["errors"][:5]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sample", default="full", choices=tuple(SAMPLES))
    ap.add_argument("--jobs", type=int,
                    help="workers of the local Dask cluster (default: the usable cores; 1: in this process)")
    ap.add_argument("--scheduler", default=None,
                    help=f"address of an existing Dask scheduler (tcp://HOST:8786; default: ${tasks.SCHEDULER_ENV})")
    ap.add_argument("--thickness", type=float, nargs="+")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        doc = part2(a.sample, a.jobs, a.thickness, a.out, a.scheduler)
    except IcmilError as e:
        print(f"icmil.fe.part2: {e}", file=sys.stderr)
        return 2
    print(report(doc), end="")
    return 1 if doc["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
