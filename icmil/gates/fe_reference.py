"""Gate: the ferroelectric study's figures (icmil.fe.study, B/fe/<sample>/study.json) against the
independent reference (icmil.reference.fe: its own layer circuit in the state-equation form, its
own insertion, decks and measurement).

Items (every one is judged; the gate fails when one misses or cannot be measured):
- gain_simulated, gain_formula: per device (n, p), every thickness the study wrote gain rows for,
  at Vg = VDD/2 and VDD: the product's simulated dV(GI)/dV(G) and its formula value against the
  reference's static solution (the plain device's gate charge composed with the layer's static
  voltage) and its formula value. Allowed: unseen_rel of the reference (Icmil specification,
  [accuracy] unseen_rel, the specification's bound against direct transistor-level runs).
- cell_gap: every decided cell point of the study at the smallest zeta: the product's gap against
  the reference's transfer_gap at the product's deciding ramp. Allowed: unseen_rel of the
  reference or a tenth of the hysteresis limit (Icmil specification, [ferroelectric]
  hysteresis_free_max_dVg_mV / 10, the study's ramp-convergence bound), whichever is larger.
- delay: every delay row of the study (the damping cells at each zeta, the buffer at each
  thickness, the plain cells), rise and fall: against the reference's delay. Allowed: unseen_rel or
  unseen_abs_ps, whichever is larger (Icmil specification, [accuracy]).

A run error of the study is a failing item; a quantity asked for (--quantities, default all) with
no item is a failing item. Writes B/gates/fe_reference_TT_plain.json (the study runs the plain
netlists at TT).
  python -m icmil.gates.fe_reference [--sample ci|full] [--jobs N] [--quantities gain cell_gap delay]
"""
import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor

from .. import IcmilError, build_dir, spec
from ..fe import params
from ..reference import fe as ref
from ..reference import judge as J

GATE = "fe_reference"
CORNER, KIND = "TT", "plain"
GAIN_AT = (0.5, 1.0)          # fractions of VDD where the gain is compared


def _ref_gap(cell, pin, t, zeta, ramp):
    g = ref.transfer_gap(cell, pin, t, zeta, ramp, corner=CORNER)
    return g.gap_V


def _ref_delay(cell, pin, t, zeta, slew_ps, load_fF):
    d = ref.delay(cell, pin, t, zeta, slew_ps, load_fF, corner=CORNER)
    return {"rise": d.rise_s, "fall": d.fall_s}


def _call(job):
    fn, args = job
    try:
        return fn(*args)
    except IcmilError as e:
        return IcmilError(str(e))


QUANTITIES = ("gain", "cell_gap", "delay")


def _missing(q, why):
    return dict(item=f"{q}: no item", quantity=q, passed=False, error=why)


def run(sample, jobs, quantities=QUANTITIES):
    acc = spec.accuracy()
    rel, abs_ps = float(acc["unseen_rel"]), float(acc["unseen_abs_ps"])
    gap_floor = params().hysteresis_limit_V / 10
    path = build_dir() / "fe" / sample / "study.json"
    if not path.is_file():
        raise IcmilError(f"no study result {path}: run `python -m icmil.fe.study --sample {sample}` first")
    doc = json.loads(path.read_text())
    vdd = spec.corner(CORNER).vdd_V
    items = []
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
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as ex:
            results = list(ex.map(_call, jobs_list))
    else:
        results = [_call(j) for j in jobs_list]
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
    bad = [i for i in items if not i["passed"]]
    judged = [i for i in items if "allowed" in i and i["allowed"]]
    if not judged:
        raise IcmilError(f"{path}: nothing to judge ({'; '.join(i.get('error', '') for i in bad)})")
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
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--quantities", nargs="+", default=list(QUANTITIES), choices=QUANTITIES,
                    help="what must exist and is judged (default: all; the fault test judges gain)")
    a = ap.parse_args(argv)
    return J.guarded_main(GATE, CORNER, KIND, dict(unseen_rel=spec.accuracy()["unseen_rel"],
                                                  unseen_abs_ps=spec.accuracy()["unseen_abs_ps"]),
                          lambda: run(a.sample, a.jobs, tuple(a.quantities)))


if __name__ == "__main__":
    sys.exit(main())
