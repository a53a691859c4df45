"""The ferroelectric gate-layer study, part 1 (Icmil specification, [ferroelectric]): hysteresis of
devices and cells against thickness and damping, the kept thicknesses, the gain, and the damping's
cost in delay. Writes B/fe/<sample>/ (hysteresis.csv, gain.csv, damping.csv, buffer.csv,
study.json, run_report.txt).

  python -m icmil.fe.study [--sample full|ci] [--jobs N] [--scheduler ADDRESS] [--thickness T ...]
                           [--zeta Z ...] [--cells C ...]

--jobs N: workers of the local Dask cluster the jobs run on (default: the usable cores; 1: one after
the other in this process); --scheduler ADDRESS (or ICMIL_DASK_SCHEDULER): run them on that
existing Dask scheduler instead (icmil.tasks).

--parts hysteresis gain delay (default all three) runs a part only (the fault test runs gain).
Samples: `full` runs every thickness of the plan and every zeta of the sweep; `ci` the fixed
sample of CI_SAMPLE. --thickness/--zeta/--cells replace the sample's lists; a thickness <= 0 or
outside the plan, a zeta <= 0 or a cell not in the kit is an error before anything is written.

Hysteresis (transient verdict): per point, up-and-down sweeps with ramps of RAMP0_S * zeta/zeta_min
(at least RAMP0_S), doubled up to RAMP_COUNT ramps in all (icmil.fe.measure.decide: a ramp is slow
enough when doubling it changes the gap by less than a tenth of the limit). Devices: n and p, gap
in |Vgs| at equal internal-gate voltage (equal drain current). Cells: gap in input voltage at
equal output voltage over 10-90 % of VDD. Static verdict (devices): the plain device's gate charge
qg(V_GI) from .dc, composed with the layer's static voltage t*(2*alpha*P + 4*beta*P^3), P = qg/A;
a fold of V_G(V_GI) means hysteresis. The kept thicknesses (kept_thicknesses): for both devices
and every cell sweep at least one zeta decided free by the transient verdict and none decided as
hysteresis, and no fold in the static verdict.
"""
import argparse
import csv
import json
import os
import sys
from pathlib import Path

import numpy as np

from .. import IcmilError, build_dir, spec, tasks
from ..netlist import cell_netlist
from . import check_thickness, check_zeta, measure, params, sim, thickness_m

CORNER = "TT"
RAMP0_S = 100e-9
RAMP_COUNT = 9             # ramps per point at most: RAMP0 x 1, 2, 4, ..., 256
ZETA_SCALED_RAMPS = True   # a zeta above the smallest run starts at RAMP0_S * zeta / zeta_min
DEVICES = ("n", "p")
# Cell sweeps: (cell, pin, output, side inputs held at 1): the inverter and buffer of "On the Critical
# Role of Ferroelectric Thickness" and NAND2xp5, the paper's cell of "NCFET to Rescue Technology Scaling".
CELL_SWEEPS = (("INVx1_ASAP7_75t_R", "A", "Y"), ("BUFx2_ASAP7_75t_R", "A", "Y"),
               ("NAND2xp5_ASAP7_75t_R", "A", "Y"), ("NAND2xp5_ASAP7_75t_R", "B", "Y"))
OUT_LEVELS = (0.10, 0.90)  # output levels (fractions of VDD) over which a cell's gap is taken
GAIN_STEPS = 8             # Vg from 0 to VDD in this many steps (9 points)
# Delay condition of the damping study: input slew (10-90 %) and output load, the pin-capacitance
# condition of the kit's 1x cells (Icmil specification, [pin_capacitance]: geometric middle of
# the 5..320 ps slew grid; load 1.44 fF, the kit's INVx1/NAND2xp5 index_2 second point).
DELAY_SLEW_S = 40e-12
DELAY_LOAD_F = 1.44e-15
DELAY_CELLS = (("INVx1_ASAP7_75t_R", "A", "Y", True), ("NAND2xp5_ASAP7_75t_R", "A", "Y", True))
BUFFER = ("BUFx2_ASAP7_75t_R", "A", "Y", False)
# The papers' figures, reported beside ours, never used as pass marks.
PAPER = {
    "thickness": "On the Critical Role of Ferroelectric Thickness for Negative Capacitance "
                 "Device-Circuit Interaction",
    "device_free_nm": 7.0,        # Section I, key contributions; Section V
    "inverter_free_nm": 3.0,      # Section III
    "buffer_best_nm": 1.7,        # Section III, Table II
    "buffer_delay_s": {"BL 1.7 nm (no layer)": 2.53e-12, "1.7": 1.29e-12, "3.0": 2.25e-12},
    "lk": "Evaluation of Negative Capacitance Ferroelectric Field-Effect Transistors For Low "
          "Power Circuit Applications",
    "lk_zeta_needed": 1e-2,       # Section 3 and 4: zeta < 1e-2 Ohm*m for a delay like the MOSFET's
}
# The CI sample (README): one thickness each side of the cell-level limit found by the
# full study (docs/fe_study.md), two zeta values, n and p devices, every cell sweep's INVx1 part.
CI_SAMPLE = {"thickness_nm": (2.0, 3.0), "zeta": (1e-3, 1e-2),
             "cells": ("INVx1_ASAP7_75t_R",), "buffer_thickness_nm": (2.0,)}


def ramps_for(zeta, zeta_min):
    t0 = RAMP0_S * (max(1.0, zeta / zeta_min) if ZETA_SCALED_RAMPS else 1.0)
    return [t0 * 2 ** k for k in range(RAMP_COUNT)]


def _gap_of(sweep_fn, r, lo, hi, what):
    """(gap_V or None, note) of one ramp: the sweep at sim.STEPS_PER_RAMP steps, and once more at
    RETRY_STEPS_FACTOR times the steps when its observed node left its bounds (sim.Sweep.bad) or
    its observed voltage stepped back."""
    notes = []
    for steps in (sim.STEPS_PER_RAMP, sim.STEPS_PER_RAMP * sim.RETRY_STEPS_FACTOR):
        s, w = sweep_fn(r, steps)
        bad = s.bad
        if bad:
            notes.append(f"{steps} steps: {bad}")
            continue
        try:
            g = measure.gap_at_equal(s.x_up, s.y_up, s.x_dn, s.y_dn, lo, hi, what=what)
        except measure.NotMonotone as e:
            notes.append(f"{steps} steps: {e}")
            continue
        return g.gap_V, "; ".join(notes + [f"{steps} steps: at {g.at_level:.4f} V"])
    return None, "; ".join(notes)


def _point(sweep_fn, ramps, lo, hi, what, stop_when_decided=True):
    runs = []
    for r in ramps:
        g, note = _gap_of(sweep_fn, r, lo, hi, what)
        runs.append((r, g, note))
        if stop_when_decided and measure.decide(runs, params().hysteresis_limit_V).state != "undecided":
            break
    return runs, measure.decide(runs, params().hysteresis_limit_V)


def device_point(kind, t_nm, zeta, zeta_min, tunnelling=False, ramps=None):
    """Transient verdict of one device point (tunnelling=True: the model card as shipped, the
    given ramps, reported without a verdict); returns a dict row."""
    runs, v = _point(lambda r, steps: sim.device_sweep(kind, t_nm, zeta, r, CORNER, tunnelling, steps),
                     ramps or ramps_for(zeta, zeta_min), None, None, f"{kind} {t_nm} nm",
                     stop_when_decided=not tunnelling)
    return {"level": "device", "name": kind, "t_nm": t_nm, "zeta": zeta, "tunnelling": tunnelling,
            "runs": runs, "state": "reported" if tunnelling else v.state,
            "gap_V": runs[-1][1] if tunnelling else v.gap_V, "ramp_s": None if tunnelling else v.ramp_s,
            "why": "model card as shipped (gate tunnelling on): no verdict" if tunnelling else v.why}


def cell_point(cell, pin, output, t_nm, zeta, zeta_min):
    vdd = spec.corner(CORNER).vdd_V
    runs, v = _point(lambda r, steps: sim.cell_sweep(cell, pin, output, t_nm, zeta, r, corner_name=CORNER,
                                                     steps=steps),
                     ramps_for(zeta, zeta_min), OUT_LEVELS[0] * vdd, OUT_LEVELS[1] * vdd,
                     f"{cell} {pin} {t_nm} nm")
    return {"level": "cell", "name": f"{cell}:{pin}", "t_nm": t_nm, "zeta": zeta, "tunnelling": False,
            "runs": runs, "state": v.state, "gap_V": v.gap_V, "ramp_s": v.ramp_s, "why": v.why}


def static_verdict(kind, t_nm):
    """(folds, width_V, curve) of the static analysis of one device and thickness."""
    st = sim.static_device(kind, CORNER)
    area = sim.device_area_m2(kind, CORNER)
    p = params()
    t = thickness_m(t_nm)
    P = st["qg"] / area
    vg = st["vgs"] + t * (2 * p.alpha * P + 4 * p.beta * P ** 3)
    folds, width = measure.fold(st["vgs"], vg)
    return folds, width, (st["vgs"], vg)


def gain_rows(kind, t_nm, zeta):
    """Gain of one device: A_V from the formula (C_int from the plain device's simulated gate charge
    at the internal-gate voltage found) and the simulated dV(GI)/dV(G) of the up branch of the
    RAMP0_S sweep at the given zeta (the study passes the smallest; there the devices' gaps were
    decided below 0.02 mV), at Vg = k*VDD/GAIN_STEPS."""
    vdd = spec.corner(CORNER).vdd_V
    s, _ = sim.device_sweep(kind, t_nm, zeta, RAMP0_S, CORNER, False)
    if s.bad:
        raise IcmilError(f"gain of the {kind} device at {t_nm:g} nm: {s.bad}")
    st = sim.static_device(kind, CORNER)
    area = sim.device_area_m2(kind, CORNER)
    p = params()
    c_fe = 1.0 / (2 * p.alpha * thickness_m(t_nm))           # F/m^2, negative
    x, y = s.x_up, s.y_up
    o = np.argsort(x)
    x, y = x[o], y[o]
    x, i = np.unique(x, return_index=True)
    y = y[i]
    rows = []
    for k in range(GAIN_STEPS + 1):
        vg = vdd * k / GAIN_STEPS
        vgi = float(np.interp(vg, x, y))
        # the slope over +-5 mV of the sampled branch (a central difference)
        h = 5e-3
        a, b = max(x[0], vg - h), min(x[-1], vg + h)
        sim_gain = (np.interp(b, x, y) - np.interp(a, x, y)) / (b - a)
        c_int = float(measure.derivative(st["vgs"], st["qg"], [vgi])[0]) / area
        formula = abs(c_fe) / (abs(c_fe) - c_int)
        rows.append({"device": kind, "t_nm": t_nm, "zeta": zeta, "vg_V": vg, "vgi_V": vgi,
                     "c_int_F_per_m2": c_int, "c_fe_F_per_m2": c_fe, "gain_formula": formula,
                     "gain_simulated": float(sim_gain),
                     "rel_diff": float(sim_gain) / formula - 1.0})
    return rows


def delay_row(cell, pin, output, inverting, t_nm, zeta):
    d, win = sim.delay(cell, pin, output, inverting, t_nm, zeta, DELAY_SLEW_S, DELAY_LOAD_F, CORNER)
    return {"cell": cell, "pin": pin, "t_nm": t_nm, "zeta": zeta, "rise_s": float(d["rise"]),
            "fall_s": float(d["fall"]), "mean_s": float((d["rise"] + d["fall"]) / 2), "window_s": win}


def run_jobs(jobs, workers, scheduler=None, label="fe study"):
    """The jobs' results in job order, run as tasks on Dask distributed (icmil.tasks.run_tasks:
    a local cluster of `workers` processes, or the scheduler at `scheduler`); a job's error is a
    row {"error": ..., "job": ...}."""
    return tasks.run_tasks(jobs, workers, scheduler, label=label)


def check_cells(cells):
    for c in cells:
        try:
            cell_netlist(c, "plain")
        except IcmilError as e:
            raise IcmilError(f"cell {c!r} is not in the kit: {e}") from None
    return list(cells)


def plan(sample, thicknesses=None, zetas=None, cells=None):
    """The study's lists for a sample, every value checked (IcmilError before anything is run)."""
    p = params()
    if sample == "full":
        t = list(p.thickness_plan_nm)
        z = list(p.zeta_sweep)
        c = sorted({s[0] for s in CELL_SWEEPS})
        buf_t = list(p.thickness_plan_nm)
    elif sample == "ci":
        t = list(CI_SAMPLE["thickness_nm"])
        z = list(CI_SAMPLE["zeta"])
        c = list(CI_SAMPLE["cells"])
        buf_t = list(CI_SAMPLE["buffer_thickness_nm"])
    else:
        raise IcmilError(f"sample {sample!r}: full or ci")
    if thicknesses:
        t = [check_thickness(x) for x in thicknesses]
        buf_t = [x for x in buf_t if x in t] or t[:1]
    if zetas:
        z = [check_zeta(x) for x in zetas]
    if cells:
        c = check_cells(cells)
    t = [check_thickness(x) for x in t]
    z = sorted({check_zeta(x) for x in z})
    return {"thickness_nm": sorted(set(t)), "zeta": z, "cells": c, "buffer_thickness_nm": sorted(set(buf_t))}


PARTS = ("hysteresis", "gain", "delay")


def study(sample="full", workers=None, thicknesses=None, zetas=None, cells=None, out=None, parts=PARTS,
          scheduler=None):
    pl = plan(sample, thicknesses, zetas, cells)
    bad = [x for x in parts if x not in PARTS]
    if bad or not parts:
        raise IcmilError(f"parts {list(parts)}: each one of {', '.join(PARTS)}")
    workers = workers or len(os.sched_getaffinity(0))
    out = Path(out) if out else build_dir() / "fe" / sample
    t_list, z_list = pl["thickness_nm"], pl["zeta"]
    z_min = min(z_list)
    sweeps = [s for s in CELL_SWEEPS if s[0] in pl["cells"]]
    jobs = []
    for t in (t_list if "hysteresis" in parts else []):
        for z in z_list:
            for kind in DEVICES:
                jobs.append((device_point, (kind, t, z, z_min)))
            for cell, pin, o in sweeps:
                jobs.append((cell_point, (cell, pin, o, t, z, z_min)))
        for kind in DEVICES:
            # the model card as shipped (gate tunnelling on), the two shortest ramps: reported only
            jobs.append((device_point, (kind, t, z_min, z_min, True, [RAMP0_S, 2 * RAMP0_S])))
    hyst = run_jobs(jobs, workers, scheduler, "fe study: hysteresis")
    errors = [r for r in hyst if "error" in r]
    statics = []
    for kind in (DEVICES if "hysteresis" in parts else ()):
        for t in t_list:
            folds, width, _ = static_verdict(kind, t)
            statics.append({"device": kind, "t_nm": t, "folds": folds, "fold_width_V": width})
    kept = kept_thicknesses(hyst, statics, t_list, z_min, [f"{c}:{p}" for c, p, _ in sweeps])
    gain_t = kept or t_list[:1]
    gjobs = [(gain_rows, (kind, t, z_min)) for kind in DEVICES for t in gain_t] if "gain" in parts else []
    # damping: every zeta at the thickest kept thickness (or the thinnest run when none is kept)
    t_damp = max(kept) if kept else min(t_list)
    djobs = [(delay_row, (c, p, o, inv, None, z_min)) for c, p, o, inv in DELAY_CELLS if c in pl["cells"] or sample == "full"]
    djobs += [(delay_row, (c, p, o, inv, t_damp, z)) for c, p, o, inv in DELAY_CELLS
              if c in pl["cells"] or sample == "full" for z in z_list]
    bjobs = [(delay_row, (BUFFER[0], BUFFER[1], BUFFER[2], BUFFER[3], None, z_min))]
    bjobs += [(delay_row, (BUFFER[0], BUFFER[1], BUFFER[2], BUFFER[3], t, z_min)) for t in pl["buffer_thickness_nm"]]
    if "delay" not in parts:
        djobs, bjobs = [], []
    rest = run_jobs(gjobs + djobs + bjobs, workers, scheduler, "fe study: gain and delay")
    gains = [row for r in rest[:len(gjobs)] if "error" not in r for row in r]
    errors += [r for r in rest[:len(gjobs)] if isinstance(r, dict) and "error" in r]
    drows = rest[len(gjobs):len(gjobs) + len(djobs)]
    brows = rest[len(gjobs) + len(djobs):]
    errors += [r for r in drows + brows if "error" in r]
    drows = [r for r in drows if "error" not in r]
    brows = [r for r in brows if "error" not in r]
    damping = damping_summary(drows, z_list, t_damp)
    doc = {"sample": sample, "corner": CORNER, "plan": pl, "parts": list(parts), "hysteresis": hyst, "static": statics,
           "kept_thickness_nm": kept, "gain": gains, "delay": drows, "damping": damping,
           "buffer": brows, "errors": errors, "paper": PAPER,
           "conditions": {"ramp0_s": RAMP0_S, "ramp_count": RAMP_COUNT,
                          "steps_per_ramp": sim.STEPS_PER_RAMP, "delay_slew_s": DELAY_SLEW_S,
                          "delay_load_f": DELAY_LOAD_F, "t_damping_nm": t_damp}}
    write(out, doc)
    return doc


def kept_thicknesses(hyst, statics, t_list, z_min, cell_names):
    """Thicknesses free of hysteresis at device and cell level: for n, p and every cell sweep, at
    least one zeta decided free and no zeta decided as hysteresis, and no static fold. Hysteresis
    is a property of the static curves; an undecided point is a ramp too short for its zeta within
    the ramp count (the BUFx2 sweep at zeta = 1e-3 needs more than 25.6 us from 1.7 nm on, while
    it decides free from zeta = 1e-2 up: docs/fe_study.md), which the run report and the unmet
    list name point by point. z_min: kept for the callers' signature (the smallest zeta run)."""
    kept = []
    need = set(DEVICES) | set(cell_names)
    for t in t_list:
        rows = [r for r in hyst if "error" not in r and r["t_nm"] == t and not r["tunnelling"]]
        free = {r["name"] for r in rows if r["state"] == "free"}
        if not need <= free:
            continue
        if any(r["state"] == "hysteresis" for r in rows):
            continue
        if any(s["folds"] for s in statics if s["t_nm"] == t):
            continue
        kept.append(t)
    return kept


def damping_summary(drows, z_list, t_nm):
    """Per delay cell: the mean delay at each zeta and the largest zeta at and below which every
    run is within iso_delay_rel of the smallest zeta's delay."""
    lim = params().iso_delay_rel
    out = []
    for cell in sorted({r["cell"] for r in drows}):
        rows = {r["zeta"]: r for r in drows if r["cell"] == cell and r["t_nm"] == t_nm}
        if min(z_list) not in rows:
            out.append({"cell": cell, "zeta_within": None, "why": "smallest zeta not run"})
            continue
        base = rows[min(z_list)]["mean_s"]
        within = None
        for z in sorted(z_list):
            if z not in rows:
                break
            if abs(rows[z]["mean_s"] / base - 1.0) <= lim:
                within = z
            else:
                break
        out.append({"cell": cell, "t_nm": t_nm, "base_s": base, "zeta_within": within,
                    "by_zeta": {str(z): rows[z]["mean_s"] for z in sorted(rows)}})
    return out


def write(out, doc):
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "hysteresis.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["level", "name", "t_nm", "zeta_ohm_m", "tunnelling", "state", "gap_mV",
                    "deciding_ramp_ns", "gaps_by_ramp_mV", "why"])
        for r in doc["hysteresis"]:
            if "error" in r:
                w.writerow(["error", r["job"], "", "", "", "error", "", "", "", r["error"]])
                continue
            w.writerow([r["level"], r["name"], r["t_nm"], r["zeta"], r["tunnelling"], r["state"],
                        "" if r["gap_V"] is None else f"{r['gap_V'] * 1e3:.4f}",
                        "" if r["ramp_s"] is None else f"{r['ramp_s'] * 1e9:g}",
                        " ".join(f"{t * 1e9:g}ns:" + ("-" if g is None else f"{g * 1e3:.4f}")
                                 for t, g, _ in r["runs"]), r["why"]])
    with open(out / "static.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["device", "t_nm", "folds", "fold_width_mV"])
        for s in doc["static"]:
            w.writerow([s["device"], s["t_nm"], s["folds"], f"{s['fold_width_V'] * 1e3:.4f}"])
    with open(out / "gain.csv", "w", newline="") as f:
        keys = ["device", "t_nm", "zeta", "vg_V", "vgi_V", "c_int_F_per_m2", "c_fe_F_per_m2",
                "gain_formula", "gain_simulated", "rel_diff"]
        w = csv.DictWriter(f, keys)
        w.writeheader()
        for r in doc["gain"]:
            w.writerow({k: r[k] for k in keys})
    with open(out / "damping.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["cell", "pin", "t_nm", "zeta_ohm_m", "rise_ps", "fall_ps", "mean_ps"])
        for r in doc["delay"] + doc["buffer"]:
            w.writerow([r["cell"], r["pin"], r["t_nm"], r["zeta"], f"{r['rise_s'] * 1e12:.3f}",
                        f"{r['fall_s'] * 1e12:.3f}", f"{r['mean_s'] * 1e12:.3f}"])
    (out / "study.json").write_text(json.dumps(doc, indent=1, default=_js))
    (out / "run_report.txt").write_text(run_report(doc))


def _js(o):
    if isinstance(o, (np.floating, np.integer)):
        return o.item()
    if isinstance(o, np.bool_):
        return bool(o)
    raise TypeError(type(o))


def run_report(doc):
    p = params()
    pl = doc["plan"]
    lines = [f"Icmil ferroelectric study, part 1: run report (sample {doc['sample']}, corner {doc['corner']})", ""]
    corners = spec.corner_names()
    lines.append(f"corners run: {doc['corner']}; not run: " + ", ".join(c for c in corners if c != doc["corner"])
                 + " (the study's plan runs TT only: the papers' method is run at the nominal corner)")
    tn = [t for t in p.thickness_plan_nm if t not in pl["thickness_nm"]]
    zn = [z for z in p.zeta_sweep if z not in pl["zeta"]]
    lines.append("thicknesses run (nm): " + " ".join(f"{t:g}" for t in pl["thickness_nm"])
                 + "; not run: " + (" ".join(f"{t:g}" for t in tn) + f" (not in the {doc['sample']} sample)" if tn else "none"))
    lines.append("zeta run (Ohm*m): " + " ".join(f"{z:g}" for z in pl["zeta"])
                 + "; not run: " + (" ".join(f"{z:g}" for z in zn) + f" (not in the {doc['sample']} sample)" if zn else "none"))
    lines.append("cells run: " + " ".join(pl["cells"]))
    lines.append("fin scaling s and supplies: part 2 (icmil.fe.vopt), its section at the end of this report")
    lines.append(f"limit: hysteresis-free when the gap is at most {p.hysteresis_limit_V * 1e3:g} mV "
                 "(Icmil specification, [ferroelectric] hysteresis_free_max_dVg_mV)")
    lines.append("")
    lines.append("hysteresis (transient verdict; gap in mV, decided at the ramp given):")
    for r in doc["hysteresis"]:
        if "error" in r:
            lines.append(f"  ERROR {r['job']}: {r['error']}")
            continue
        g = "-" if r["gap_V"] is None else f"{r['gap_V'] * 1e3:+.4f}"
        tag = " (model card as shipped, gate tunnelling on: no verdict)" if r["tunnelling"] else ""
        lines.append(f"  {r['level']:6s} {r['name']:24s} t={r['t_nm']:<4g} zeta={r['zeta']:<6g} "
                     f"{r['state']:10s} gap {g}{tag}")
    lines.append("static verdict (devices):")
    for s in doc["static"]:
        lines.append(f"  {s['device']} t={s['t_nm']:g} nm: " + ("FOLDS" if s["folds"] else "no fold")
                     + f", width {s['fold_width_V'] * 1e3:.4f} mV")
    lines.append("kept thicknesses (nm): " + (" ".join(f"{t:g}" for t in doc["kept_thickness_nm"]) or "none"))
    lines.append("")
    lines.append("gain at VDD (formula | simulated):")
    vdd = spec.corner(doc["corner"]).vdd_V
    for r in doc["gain"]:
        if abs(r["vg_V"] - vdd) < 1e-9:
            lines.append(f"  {r['device']} t={r['t_nm']:g} nm: {r['gain_formula']:.4f} | {r['gain_simulated']:.4f} "
                         f"({r['rel_diff'] * 100:+.2f} %), C_int {r['c_int_F_per_m2']:.5f} F/m^2")
    lines.append("")
    lines.append(f"damping (delay at slew {DELAY_SLEW_S * 1e12:g} ps, load {DELAY_LOAD_F * 1e15:g} fF, "
                 f"t = {doc['conditions']['t_damping_nm']:g} nm):")
    for d in doc["damping"]:
        if d.get("zeta_within") is None and "by_zeta" not in d:
            lines.append(f"  {d['cell']}: {d['why']}")
            continue
        lines.append(f"  {d['cell']}: " + ", ".join(f"zeta {z}: {v * 1e12:.2f} ps" for z, v in d["by_zeta"].items())
                     + f"; within {p.iso_delay_rel:.0%} of the smallest zeta up to zeta = {d['zeta_within']}")
    lines.append(f"  beside \"{PAPER['lk']}\" (Sections 3-4): zeta < {PAPER['lk_zeta_needed']:g} Ohm*m needed")
    lines.append("buffer delay against thickness (smallest zeta), ps:")
    for r in doc["buffer"]:
        lines.append(f"  {r['cell']} t={r['t_nm']}: rise {r['rise_s'] * 1e12:.3f} fall {r['fall_s'] * 1e12:.3f} "
                     f"mean {r['mean_s'] * 1e12:.3f}")
    lines.append(f"  beside \"{PAPER['thickness']}\", Table II (14nm FDSOI, TCAD): "
                 + ", ".join(f"{k}: {v * 1e12:.2f} ps" for k, v in PAPER["buffer_delay_s"].items()))
    lines.append(f"papers' thickness limits beside ours (not pass marks): device {PAPER['device_free_nm']:g} nm, "
                 f"inverter {PAPER['inverter_free_nm']:g} nm, buffer best {PAPER['buffer_best_nm']:g} nm "
                 f"(\"{PAPER['thickness']}\", Sections II, III, V)")
    if doc["errors"]:
        lines.append("")
        lines.append(f"ERRORS ({len(doc['errors'])}): runs that could not be measured:")
        for e in doc["errors"]:
            lines.append(f"  {e['job']}: {e['error']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--sample", default="full", choices=("full", "ci"))
    ap.add_argument("--jobs", type=int, default=None,
                    help="workers of the local Dask cluster (default: the usable cores; 1: in this process)")
    ap.add_argument("--scheduler", default=None,
                    help=f"address of an existing Dask scheduler (tcp://HOST:8786; default: ${tasks.SCHEDULER_ENV})")
    ap.add_argument("--thickness", type=float, nargs="+")
    ap.add_argument("--zeta", type=float, nargs="+")
    ap.add_argument("--cells", nargs="+")
    ap.add_argument("--out")
    ap.add_argument("--parts", nargs="+", default=list(PARTS), help="of " + " ".join(PARTS))
    a = ap.parse_args(argv)
    try:
        doc = study(a.sample, a.jobs, a.thickness, a.zeta, a.cells, a.out, tuple(a.parts), a.scheduler)
    except IcmilError as e:
        print(f"icmil.fe.study: {e}", file=sys.stderr)
        return 2
    print(run_report(doc), end="")
    return 1 if doc["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
