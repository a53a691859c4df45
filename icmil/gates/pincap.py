"""Gate B, pin capacitance: the written Liberty's input capacitances against fresh runs of the
independent reference (icmil.reference).

Per input pin, input edge (rise/fall) and side-input state (switching: the side inputs let the
output follow the pin; holding: the output stays constant while the pin toggles), one reference
run measures C = |integral of the input source current| between the input's crossings of the
header's slew_lower and slew_upper thresholds, / ((upper - lower) * VDD).
Compared (Icmil specification, [pin_capacitance]): <edge>_capacitance_range = (min, max) of the
two states (matched by value: min with range[0], max with range[1]); <edge>_capacitance = the
max; capacitance = the larger of the rise and fall max. A pin with no holding state (an inverter)
has the switching value only: <edge>_capacitance is compared with it directly (and a _range, if
written, at both ends). Tolerance: max(pin_cap_rel * |ref|, pin_cap_abs_fF) (Icmil
specification, [accuracy]). Figure: the worst error over all compared values.

CLI: python -m icmil.gates.pincap --liberty L --netlist extracted --corner TT [--cells ...]
"""
import argparse
import sys

from .. import IcmilError, build_dir
from .. import spec
from ..reference import cell as refcell
from ..reference import judge, sim

GATE = "pincap"

# The measurement condition, the same as the characteriser's:
PINCAP_SLEW_PS = 20.0              # input slew, as a Liberty slew value (10-90 % with the ASAP7
                                   # header's thresholds and slew_derate_from_library = 1)
PINCAP_LOAD_INDEX2_POSITION = 3    # output load = index_2[3], the 4th value, of the cell's tables
                                   # (every delay/transition table of the cell must share index_2)


def limits():
    acc = spec.accuracy()
    return dict(rel=float(acc["pin_cap_rel"]), abs_fF=float(acc["pin_cap_abs_fF"]),
                source="Icmil specification, [accuracy] pin_cap_rel / pin_cap_abs_fF")


def condition(lib_cell, cap_unit_f):
    """(slew_s, load_f, load in Liberty units) of the measurement for one Liberty cell."""
    idx2 = set()
    for arc in lib_cell["arcs"]:
        for t in arc["tables"].values():
            if "index_2" in t:
                idx2.add(tuple(t["index_2"]))
    if not idx2:
        raise IcmilError(f"{lib_cell['name']}: no table with index_2: the load of the measurement "
                         f"(index_2[{PINCAP_LOAD_INDEX2_POSITION}]) is unknown")
    if len(idx2) > 1:
        raise IcmilError(f"{lib_cell['name']}: tables with different index_2 {sorted(idx2)}: "
                         f"the load of the measurement is not one value")
    i2 = next(iter(idx2))
    if len(i2) <= PINCAP_LOAD_INDEX2_POSITION:
        raise IcmilError(f"{lib_cell['name']}: index_2 {list(i2)} has no value at position "
                         f"{PINCAP_LOAD_INDEX2_POSITION}")
    load = i2[PINCAP_LOAD_INDEX2_POSITION]
    return PINCAP_SLEW_PS * 1e-12, load * cap_unit_f, load


def expected(meas):
    """From {edge: {state: C}} (state 'switching' and maybe 'holding'), the values the Liberty
    must hold: {attribute: C}."""
    exp = {}
    top = {}
    for edge, states in meas.items():
        if "switching" not in states:
            raise IcmilError(f"{edge}: no switching-state value")
        vals = list(states.values())
        top[edge] = max(vals)
        exp[f"{edge}_capacitance"] = max(vals)
        if "holding" in states:
            exp[f"{edge}_capacitance_range[0]"] = min(vals)
            exp[f"{edge}_capacitance_range[1]"] = max(vals)
    exp["capacitance"] = max(top.values())
    return exp


def lib_value(pin, attr):
    if attr.endswith("]"):
        name, k = attr[:-3], int(attr[-2])
        rng = pin.get(name)
        if not (isinstance(rng, tuple) and len(rng) == 2):
            raise IcmilError(f"{name} missing from the Liberty pin")
        return float(rng[k])
    v = pin.get(attr)
    if not isinstance(v, (int, float)):
        raise IcmilError(f"{attr} missing from the Liberty pin (got {v!r})")
    return float(v)


def run(liberty, kind, corner, cells=None, workers=sim.MAX_WORKERS, run_root=None):
    lim = limits()
    run_root = run_root or build_dir() / "reference_runs" / GATE / corner / kind
    lib = judge.load_liberty(liberty, cells)
    header = lib["header"]
    cu = judge.cap_unit_f(header)
    judge.time_unit_s(header)            # a header without a time unit fails here too
    th = refcell.Thresholds.from_header(header)
    judge.check_corner(header, sim.env_for(corner))
    names = list(cells) if cells else list(lib["cells"])
    items, jobs, pins = [], {}, []
    for cname in names:
        if cname not in lib["cells"]:
            items.append(dict(item=cname, passed=False, error="cell not in the Liberty"))
            continue
        lc = lib["cells"][cname]
        try:
            slew_s, load_f, load_lib = condition(lc, cu)
            ref = refcell.CellRef(cname, kind, corner, run_root)
            ref.truth()
            if len(ref.outputs) != 1:
                raise IcmilError(f"reference finds outputs {ref.outputs}: this gate handles "
                                 f"single-output cells")
            out = ref.outputs[0]
            lib_inputs = sorted(p for p, d in lc["pins"].items() if d.get("direction") == "input")
            if lib_inputs != sorted(ref.inputs):
                raise IcmilError(f"Liberty input pins {lib_inputs} differ from the reference "
                                 f"netlist's {sorted(ref.inputs)}")
        except IcmilError as e:
            items.append(dict(item=cname, passed=False, error=str(e)))
            continue
        for pin in ref.inputs:
            try:
                sw, hold = ref.side_states(pin, out)
                if not sw:
                    raise IcmilError(f"reference truth table: {pin} never switches {out}")
            except IcmilError as e:
                items.append(dict(item=f"{cname} {pin}", passed=False, error=str(e)))
                continue
            states = {"switching": sw[0]}
            if hold:
                states["holding"] = hold[0]
            pk = dict(cell=cname, pin=pin, states=states, lib_pin=lc["pins"][pin],
                      slew_ps=slew_s / 1e-12, load_fF=load_f / 1e-15, load_lib=load_lib, jobs={})
            for rising in (True, False):
                for st, side in states.items():
                    jk = (cname, pin, rising, st)
                    jobs[jk] = (ref, pin, rising, side, out, slew_s, load_f,
                                f"cap_{pin}_{'rise' if rising else 'fall'}_{st}")
                    pk["jobs"][("rise" if rising else "fall", st)] = jk
            pins.append(pk)

    def measure(jk):
        ref, pin, rising, side, out, slew_s, load_f, key = jobs[jk]
        return ref.pin_cap(pin, rising, side, out, slew_s, load_f, th, key=key)

    results = dict(sim.run_many(measure, list(jobs), workers))

    compared = []
    for pk in pins:
        base = f"{pk['cell']} {pk['pin']}"
        meas, errors = {}, []
        for (edge, st), jk in pk["jobs"].items():
            r = results[jk]
            if isinstance(r, Exception):
                errors.append(f"{edge} {st}: {r}")
            else:
                meas.setdefault(edge, {})[st] = r / cu          # in Liberty units
        ref_info = dict(side_inputs=pk["states"], slew_ps=pk["slew_ps"], load_fF=pk["load_fF"],
                        measured={e: dict(v) for e, v in meas.items()})
        if errors:
            items.append(dict(item=base, passed=False, error="; ".join(errors), reference=ref_info))
            continue
        exp = expected(meas)
        lpin = pk["lib_pin"]
        attrs = list(exp)
        if "holding" not in pk["states"]:
            for edge in ("rise", "fall"):          # an inverter: a written range must hold the one value
                if lpin.get(f"{edge}_capacitance_range") is not None:
                    for k in (0, 1):
                        exp[f"{edge}_capacitance_range[{k}]"] = exp[f"{edge}_capacitance"]
                        attrs.append(f"{edge}_capacitance_range[{k}]")
        for attr in attrs:
            it = dict(item=f"{base} {attr}", cell=pk["cell"], pin=pk["pin"], attribute=attr,
                      ref=exp[attr], reference=ref_info)
            try:
                lv = lib_value(lpin, attr)
                j = judge.judge(lv * cu / 1e-15, exp[attr] * cu / 1e-15, lim["rel"], lim["abs_fF"])
                it.update(lib=lv, lib_fF=lv * cu / 1e-15, ref_fF=exp[attr] * cu / 1e-15,
                          error_fF=j["error"], allowed_fF=j["allowed"], rel_error=j["rel_error"],
                          ratio=j["error"] / j["allowed"], passed=j["ok"])
            except IcmilError as e:
                it.update(passed=False, error=str(e), error_fF=None, rel_error=None, ratio=None)
            items.append(it)
            compared.append(it)

    figure = dict(n_compared=len(compared),
                  condition=dict(input_slew_ps=PINCAP_SLEW_PS,
                                 load=f"index_2[{PINCAP_LOAD_INDEX2_POSITION}] of the cell's tables"))
    if compared:
        wr, wa, wq = (judge.worst(compared, k) for k in ("rel_error", "error_fF", "ratio"))
        figure.update(worst_rel=wr["rel_error"], worst_rel_item=_brief(wr),
                      worst_abs_fF=wa["error_fF"], worst_abs_item=_brief(wa),
                      worst_ratio_to_limit=wq["ratio"], worst_ratio_item=_brief(wq))
    n_failed = sum(not i["passed"] for i in items)
    passed = bool(compared) and n_failed == 0
    wr = figure.get("worst_rel")
    wa = figure.get("worst_abs_fF")
    summary = (f"{GATE} {corner} {kind}: {'PASS' if passed else 'FAIL'} "
               f"worst rel {'n/a' if wr is None else f'{wr * 100:.2f} %'} "
               f"({figure.get('worst_rel_item', {}).get('item', 'none')}), "
               f"worst abs {'n/a' if wa is None else f'{wa:.4f} fF'} "
               f"({figure.get('worst_abs_item', {}).get('item', 'none')}); "
               f"{len(compared)} values, {n_failed}/{len(items)} items failed; "
               f"limit {lim['rel'] * 100:g} % or {lim['abs_fF']:g} fF; "
               f"condition slew {PINCAP_SLEW_PS:g} ps, load index_2[{PINCAP_LOAD_INDEX2_POSITION}]")
    return passed, figure, items, summary


def _brief(it):
    return {k: it.get(k) for k in ("item", "lib_fF", "ref_fF", "error_fF", "rel_error", "error")}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m icmil.gates.pincap", description=__doc__.split("\n")[0])
    ap.add_argument("--liberty", required=True)
    ap.add_argument("--netlist", required=True, choices=("plain", "extracted"))
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--workers", type=int, default=sim.MAX_WORKERS)
    a = ap.parse_args(argv)
    return judge.guarded_main(GATE, a.corner, a.netlist, limits(),
                              lambda: run(a.liberty, a.netlist, a.corner, a.cells, a.workers))


if __name__ == "__main__":
    sys.exit(main())
