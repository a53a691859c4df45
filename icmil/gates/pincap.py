"""Gate B, pin capacitance at input slew = geometric middle of the cell's slew axis and load =
smallest entry of each output's load axis: every side state of the written Liberty's input
capacitances against fresh runs of the independent reference (icmil.reference).

Conditions (Icmil specification, [pin_capacitance]), read per cell from the Liberty under test,
never from the product's code:
- input slew = sqrt(first * last) of the slew axis of the cell's timing tables. Which index of a
  table is slew and which is load is read from its lu_table_template (judge.table_axes); every
  table of the cell must have the same slew axis.
- load = the smallest entry of the load axis of each output's tables (all tables of one output
  must share their load axis); every output carries its own load, so a cell with several outputs
  (FAx1_ASAP7_75t_R: CON and SN) has every output loaded in every loaded run.
Runs (icmil.reference.cell.CellRef.pin_cap_run), per input pin and edge (rise, fall), each from
the DC operating point of its initial state:
- every side state of the pin, over all outputs: "switching" where some output changes when the
  pin toggles, "holding" where no output does (icmil.reference.cell.CellRef.pin_states);
- where the pin has no holding side state (inverter, buffer, XOR2, FAx1), every sensitising state
  once more with EVERY output held at its starting level by an ideal voltage source, kind "source".
C = |integral of the input source current| between the input's crossings of the header's
slew_lower and slew_upper thresholds / ((upper - lower) * VDD).

Expected Liberty values per pin (source runs excluded, Icmil specification, [pin_capacitance]):
  <edge>_capacitance_range = (least, greatest) over the side states of that edge,
  <edge>_capacitance = the greatest, capacitance = the larger of the rise and fall greatest.
Each item names the edge, side state and kind its expected value came from. An edge with more
than one side state must have its range written; with one side state (an inverter, a buffer) a
written range is compared at both ends with that one value. Tolerance per value:
max(pin_cap_rel * |ref|, pin_cap_abs_fF) (Icmil specification, [accuracy]). Figure: the worst
error over all compared values. The summary starts with the verdict figure: the largest error as
a fraction of its bound (error / max(rel term, floor), i.e. the smaller of the two fractions) over
every judged item, pin values and charge-split parts, with that item; the worst relative and the
worst absolute errors follow.

Required arcs: per cell, icmil.reference.logic.missing_arcs (the arcs the output functions need,
by the reference's own reading of them); a missing arc fails the cell's "arcs" item, naming it.

Charge split (--charge-split CSV, the product's build/reports/charge_split_<corner>_<kind>.csv,
one row per cell, pin, input edge and run): the reference's own split, per pin and edge, of every
run (switching, holding and source):
  held-output part of the edge = the least holding value of that edge; where the pin has no
  holding state, the least source value of that edge (Icmil specification, [pin_capacitance]);
  Miller part of a switching run = its value - the held-output part; other runs have none.
Rows and reference runs are matched by cell, pin, edge, run kind and side state (compared as
pin=value sets). A reference run with no row, a row with no reference run, a second row for one
run, and a row of another corner or netlist kind or of a cell not in the Liberty under test fail.
Per row: value and held-output part against the reference's with the pin-capacitance tolerance
above; the Miller part: |row - reference| against max(pin_cap_rel * |reference value of that
run|, pin_cap_abs_fF), i.e. the same absolute floor and the relative term taken of the switching
value the part is split from (a difference can be near zero or negative, where a relative term of
itself would vanish). A Miller part written for a run that does not switch fails. Every column is
required (corner, netlist, cell, pin, edge, side state, run, value, held-output part, Miller part,
held by, slew and load): a CSV without one fails. The "held by" column must name the state the reference's held part came from ("side state A=0"),
or a holding state whose reference value lies within the pin-capacitance tolerance of that least
one (tied: the product's runs and the reference's agree only to that tolerance, so either may
find the other least; seen on the product's TT libraries at AOI22xp5 A2), or a source ("ideal
source on Y", "source (CON, SN held at the starting level by a voltage source ...)"); the slew
and load columns must equal the gate's condition (to a relative 1e-6; one load column: the
outputs' loads must be equal, as they are where every output has the same load axis).

CLI: python -m icmil.gates.pincap --liberty L --netlist extracted --corner TT [--cells ...]
     [--charge-split build/reports/charge_split_TT_extracted.csv]
"""
import argparse
import csv
import math
import sys
from pathlib import Path

from .. import IcmilError, build_dir
from .. import spec
from ..reference import cell as refcell
from ..reference import judge, logic, sim
from . import tools

GATE = "pincap"
EDGES = ("rise", "fall")
JUDGED_KINDS = ("switching", "holding")     # source runs are not side states of the Liberty


def limits():
    acc = spec.accuracy()
    return dict(rel=float(acc["pin_cap_rel"]), abs_fF=float(acc["pin_cap_abs_fF"]),
                source="Icmil specification, [accuracy] pin_cap_rel / pin_cap_abs_fF; conditions "
                       "Icmil specification, [pin_capacitance]")


# ---- conditions ------------------------------------------------------------------------------
def condition_from_axes(slew_axis, load_axes, time_s, cap_f):
    """dict(slew_lib, slew_s, loads_lib {out: load}, loads_f {out: farad}) from the cell's slew
    axis and each output's load axis (Liberty units): slew = sqrt(first * last), load = least."""
    s = [float(x) for x in slew_axis]
    if len(s) < 2 or any(not x > 0 for x in s) or any(b <= a for a, b in zip(s, s[1:])):
        raise IcmilError(f"slew axis {s}: not at least two increasing positive values, so its "
                         f"geometric middle is not defined")
    if not load_axes:
        raise IcmilError("no output with a load axis: the load of the measurement is unknown")
    slew = math.sqrt(s[0] * s[-1])
    loads = {}
    for out, axis in load_axes.items():
        a = [float(x) for x in axis]
        if not a or any(not x >= 0 for x in a):
            raise IcmilError(f"output {out}: load axis {a} is empty or has a negative value")
        loads[out] = min(a)
    return dict(slew_lib=slew, slew_s=slew * time_s, slew_axis=s,
                loads_lib=loads, loads_f={o: v * cap_f for o, v in loads.items()})


def condition(header, lib_cell, time_s, cap_f):
    """The measurement condition of one Liberty cell (see condition_from_axes), its axes read from
    every timing table through the table's lu_table_template (judge.table_axes)."""
    name = lib_cell["name"]
    slew_axes, load_axes = {}, {}
    for arc in lib_cell["arcs"]:
        for tname, t in arc["tables"].items():
            where = f"{name} {arc.get('related_pin')}->{arc['pin']} {tname}"
            try:
                s_idx, l_idx, _ = judge.table_axes(header, t)
            except IcmilError as e:
                raise IcmilError(f"{where}: {e}") from e
            slew_axes.setdefault(tuple(s_idx), []).append(where)
            load_axes.setdefault(arc["pin"], {}).setdefault(tuple(l_idx), []).append(where)
    if not slew_axes:
        raise IcmilError(f"{name}: no timing table: the slew and load of the measurement are unknown")
    if len(slew_axes) > 1:
        raise IcmilError(f"{name}: timing tables with different slew axes "
                         f"{[list(a) for a in slew_axes]}: the cell's slew axis is not one")
    outs = [p for p, d in lib_cell["pins"].items() if d.get("direction") == "output"]
    for out in outs:
        if out not in load_axes:
            raise IcmilError(f"{name}: output {out} has no timing table: its load is unknown")
    for out, axes in load_axes.items():
        if len(axes) > 1:
            raise IcmilError(f"{name}: tables of output {out} with different load axes "
                             f"{[list(a) for a in axes]}: its load axis is not one")
    return condition_from_axes(next(iter(slew_axes)),
                               {o: next(iter(a)) for o, a in load_axes.items()}, time_s, cap_f)


# ---- reference runs ---------------------------------------------------------------------------
def new_ref(cell, kind, corner, run_root):
    """The reference of one cell (tests replace this to judge stubbed values)."""
    return refcell.CellRef(cell, kind, corner, run_root)


def plan_pin(ref, pin):
    """[dict(pin, edge, state, kind, side, held)] of every run of one pin (see the module text)."""
    sw, hold = ref.pin_states(pin)
    if not sw:
        raise IcmilError(f"reference truth table: {pin} never changes an output")
    runs = []
    for edge in EDGES:
        for kind, sides in (("switching", sw), ("holding", hold)):
            for side in sides:
                runs.append(dict(pin=pin, edge=edge, state=ref.state_label(pin, side), kind=kind,
                                 side=side, held=False))
        if not hold:
            for side in sw:
                runs.append(dict(pin=pin, edge=edge, state=ref.state_label(pin, side),
                                 kind="source", side=side, held=True))
    return runs


def run_one(ref, r, cond, th):
    """Capacitance (farad) of one planned run."""
    key = f"cap_{r['pin']}_{r['edge']}_{r['kind']}_{r['state']}"
    if r["held"]:
        return ref.pin_cap_run(r["pin"], r["edge"] == "rise", r["side"], cond["slew_s"], th,
                               loads={}, held=list(ref.outputs), key=key)
    return ref.pin_cap_run(r["pin"], r["edge"] == "rise", r["side"], cond["slew_s"], th,
                           loads=dict(cond["loads_f"]), key=key)


# ---- expected values --------------------------------------------------------------------------
def _least(rows):
    best = None
    for r in rows:
        if best is None or r["C"] < best["C"]:
            best = r
    return best


def _greatest(rows):
    best = None
    for r in rows:
        if best is None or r["C"] > best["C"]:
            best = r
    return best


def _src(r):
    return dict(value=r["C"], edge=r["edge"], state=r["state"], kind=r["kind"])


def expected(meas):
    """From meas = {edge: [dict(state, kind, C)]} the values the Liberty must hold:
    {attribute: dict(value, edge, state, kind)} for capacitance, <edge>_capacitance and
    <edge>_capacitance_range[0] / [1]; source runs excluded."""
    exp, top = {}, []
    for edge in EDGES:
        rows = [dict(r, edge=edge) for r in meas.get(edge, []) if r["kind"] in JUDGED_KINDS]
        if not any(r["kind"] == "switching" for r in rows):
            raise IcmilError(f"{edge}: no sensitising side-state value")
        lo, hi = _least(rows), _greatest(rows)
        exp[f"{edge}_capacitance_range[0]"] = _src(lo)
        exp[f"{edge}_capacitance_range[1]"] = _src(hi)
        exp[f"{edge}_capacitance"] = _src(hi)
        top.append(hi)
    exp["capacitance"] = _src(_greatest(top))
    return exp


def split(meas):
    """The reference's charge split of one pin: {(edge, state, kind): dict(value, held,
    held_state, held_kind, miller)} for every run (switching, holding and source); miller is
    value - held for a switching run and None for a run whose output does not switch."""
    out = {}
    for edge in EDGES:
        rows = [dict(r, edge=edge) for r in meas.get(edge, [])]
        hold = [r for r in rows if r["kind"] == "holding"]
        src = [r for r in rows if r["kind"] == "source"]
        h = _least(hold) if hold else _least(src)
        if h is None:
            raise IcmilError(f"{edge}: neither a holding nor a source run: no held-output part")
        for r in rows:
            out[(edge, r["state"], r["kind"])] = dict(
                value=r["C"], held=h["C"], held_kind=h["kind"],
                held_state=h["state"] if h["kind"] == "holding" else "source",
                miller=r["C"] - h["C"] if r["kind"] == "switching" else None)
    return out


def lib_value(pin, attr):
    if attr.endswith("]"):
        name, k = attr[:-3], int(attr[-2])
        rng = pin.get(name)
        if rng is None:
            raise IcmilError(f"{name} missing from the Liberty pin")
        if not (isinstance(rng, tuple) and len(rng) == 2):
            raise IcmilError(f"{name} {rng!r} is not a pair of numbers")
        return float(rng[k])
    v = pin.get(attr)
    if not isinstance(v, (int, float)) or isinstance(v, bool):
        raise IcmilError(f"{attr} missing from the Liberty pin (got {v!r})")
    return float(v)


def judge_pin(cell, pin, lib_pin, meas, cu, lim, ref_info=None):
    """Items of one pin: one per Liberty attribute, each naming the state its value came from."""
    exp = expected(meas)
    items = []
    for attr, e in exp.items():
        if attr.startswith(tuple(f"{edge}_capacitance_range" for edge in EDGES)):
            edge = attr.split("_")[0]
            n_states = sum(r["kind"] in JUDGED_KINDS for r in meas.get(edge, []))
            if n_states == 1 and lib_pin.get(f"{edge}_capacitance_range") is None:
                continue               # one side state and no range written: nothing to compare
        it = dict(item=f"{cell} {pin} {attr}", cell=cell, pin=pin, attribute=attr,
                  edge=e["edge"], state=e["state"], kind=e["kind"], ref=e["value"] / cu,
                  ref_fF=e["value"] / 1e-15, from_state=f"{e['edge']} {e['state']} ({e['kind']})")
        if ref_info is not None:
            it["reference"] = ref_info
        try:
            lv = lib_value(lib_pin, attr)
            j = judge.judge(lv * cu / 1e-15, e["value"] / 1e-15, lim["rel"], lim["abs_fF"])
            it.update(lib=lv, lib_fF=lv * cu / 1e-15, error_fF=j["error"], allowed_fF=j["allowed"],
                      rel_error=j["rel_error"], ratio=j["error"] / j["allowed"], passed=j["ok"])
        except IcmilError as ex:
            it.update(passed=False, error=str(ex), error_fF=None, rel_error=None, ratio=None)
        items.append(it)
    return items


# ---- charge-split CSV -------------------------------------------------------------------------
# Roles and the column names read for them (the first one present is used); the product's
# writer is icmil.reports.charge_split_rows. Every role is required: a CSV without a column for
# one fails (a missing column would leave its check undone).
CSV_COLUMNS = {
    "corner": ("corner",),
    "netlist": ("netlist",),
    "cell": ("cell",),
    "pin": ("pin",),
    "edge": ("input_edge", "edge"),
    "state": ("side_state", "state"),
    "kind": ("run", "kind"),
    "value": ("value_fF",),
    "held": ("held_output_part_fF", "held_output_fF"),
    "miller": ("miller_part_fF", "miller_fF"),
    "held_by": ("held_output_part_from", "held_by"),
    "slew_ps": ("input_slew_ps",),
    "load_fF": ("output_load_fF",),
}
CSV_NUMBERS = ("value", "held", "miller", "slew_ps", "load_fF")
CONDITION_REL = 1e-6        # a row's slew and load name the gate's condition (equal to rounding)


def parse_state(label, where):
    """'A=1,B=0' -> {'A': 1, 'B': 0}; '-' -> {}; anything else is an IcmilError."""
    s = str(label).strip()
    if s == "-":
        return {}
    out = {}
    for part in s.split(","):
        k, sep, v = part.partition("=")
        if not sep or not k.strip() or v.strip() not in ("0", "1") or k.strip() in out:
            raise IcmilError(f"{where}: side state {label!r} is not 'PIN=0|1,...' or '-'")
        out[k.strip()] = int(v)
    return out


def read_charge_split(path):
    """Rows of the charge-split CSV as dicts of the roles in CSV_COLUMNS (numbers in fF), plus
    'line'; a missing file or column, or a cell that does not read, is an IcmilError."""
    p = Path(path)
    if not p.is_file():
        raise IcmilError(f"charge-split CSV not found: {p}")
    with open(p, newline="") as f:
        rd = csv.DictReader(f)
        header = rd.fieldnames or []
        cols = {}
        for role, names in CSV_COLUMNS.items():
            found = [n for n in names if n in header]
            if found:
                cols[role] = found[0]
            else:
                raise IcmilError(f"charge-split CSV {p}: no column for {role} (read one of "
                                 f"{list(names)}; header {header})")
        rows = []
        for n, raw in enumerate(rd, 2):
            where = f"{p.name} line {n}"
            if None in raw or any(v is None for v in raw.values()):
                raise IcmilError(f"{where}: the row does not have the header's {len(header)} columns")
            r = {"line": n}
            for role, col in cols.items():
                v = raw[col].strip()
                if role == "miller" and v == "":
                    r[role] = None                 # no Miller part (the output does not switch)
                elif role in CSV_NUMBERS:
                    try:
                        r[role] = float(v)
                    except ValueError:
                        raise IcmilError(f"{where}: {col} = {v!r} is not a number") from None
                    if not math.isfinite(r[role]):
                        raise IcmilError(f"{where}: {col} = {v!r} is not finite")
                else:
                    r[role] = v
            if r["edge"] not in EDGES:
                raise IcmilError(f"{where}: edge {r['edge']!r} is not rise or fall")
            if r["kind"] not in ("switching", "holding", "source"):
                raise IcmilError(f"{where}: run {r['kind']!r} is not switching, holding or source")
            r["side"] = parse_state(r["state"], where)
            rows.append(r)
    if not rows:
        raise IcmilError(f"charge-split CSV {p} has no row")
    return rows


def judge_charge_split(rows, refs, conds, lib_cells, selected, corner, kind, lim):
    """Items of the charge-split check (see the module text). refs: {(cell, pin): split(meas)}
    of the judged pins; conds: {cell: condition}; lib_cells: the cells of the Liberty under test;
    selected: the cells judged in this run (rows of the Liberty's other cells are outside it)."""
    items, by_key = [], {}

    def name(cell, pin, edge, state, kind):
        return f"charge split {cell} {pin} {edge} {state} ({kind})"

    def fail(r, why, **k):
        items.append(dict(item=name(r["cell"], r["pin"], r["edge"], r["state"], r["kind"]),
                          check="charge_split", cell=r["cell"], pin=r["pin"], edge=r["edge"],
                          state=r["state"], kind=r["kind"], line=r["line"], passed=False,
                          error=f"line {r['line']}: {why}", **k))

    ref_rows = {}
    for (cell, pin), sp in refs.items():
        for (edge, label, rk), v in sp.items():
            side = parse_state(label, f"reference {cell} {pin}")
            ref_rows[(cell, pin, edge, frozenset(side.items()), rk)] = dict(v, state=label)
    for r in rows:
        bad = []
        if r["corner"] != corner:
            bad.append(f"corner {r['corner']} is not {corner}")
        if r["netlist"] != kind:
            bad.append(f"netlist {r['netlist']} is not {kind}")
        if r["cell"] not in lib_cells:
            bad.append("cell not in the Liberty under test")
        if bad:
            fail(r, "extra row: " + "; ".join(bad))
            continue
        if r["cell"] not in selected:
            continue
        key = (r["cell"], r["pin"], r["edge"], frozenset(r["side"].items()), r["kind"])
        if key in by_key:
            fail(r, f"a second row for this run (first on line {by_key[key]['line']})")
        elif (r["cell"], r["pin"]) not in refs:
            fail(r, f"no reference values for pin {r['pin']} of {r['cell']} (not an input of the "
                    f"reference netlist, or its runs failed)")
        elif key not in ref_rows:
            fail(r, f"extra row: the reference has no {r['kind']} run of {r['pin']} ({r['edge']}) "
                    f"at side state {r['state']}")
        else:
            by_key[key] = r
    for key, ref in ref_rows.items():
        cell, pin, edge, _, rk = key
        base = name(cell, pin, edge, ref["state"], rk)
        r = by_key.get(key)
        if r is None:
            items.append(dict(item=base, check="charge_split", cell=cell, pin=pin, edge=edge,
                              state=ref["state"], kind=rk, passed=False,
                              error=f"missing row: the reference has a {rk} run of {pin} ({edge}) "
                                    f"at side state {ref['state']}; the CSV has no row for it"))
            continue
        common = dict(check="charge_split", cell=cell, pin=pin, edge=edge, state=ref["state"],
                      kind=rk, line=r["line"], held_from=ref["held_state"])
        parts = [("value", ref["value"], ref["value"]), ("held", ref["held"], ref["held"])]
        if ref["miller"] is not None:
            parts.append(("miller", ref["miller"], ref["value"]))
        elif r["miller"] is not None:
            items.append(dict(common, item=f"{base} miller", part="miller", lib_fF=r["miller"],
                              passed=False, error=f"line {r['line']}: Miller part {r['miller']} fF "
                                                  f"written for a {rk} run: its output does not switch"))
        for part, want, rel_of in parts:
            it = dict(common, item=f"{base} {part}", part=part, ref_fF=want / 1e-15)
            if r[part] is None:
                items.append(dict(it, passed=False, lib_fF=None,
                                  error=f"line {r['line']}: no {part} part written"))
                continue
            err = abs(r[part] - want / 1e-15)
            allowed = max(lim["rel"] * abs(rel_of / 1e-15), lim["abs_fF"])
            items.append(dict(it, lib_fF=r[part], error_fF=err, allowed_fF=allowed,
                              ratio=err / allowed, passed=err <= allowed))
        hb, want = r["held_by"].strip(), ref["held_state"]
        band = max(lim["rel"] * abs(ref["held"]), lim["abs_fF"] * 1e-15)
        tied = [v["state"] for (c2, p2, e2, _, k2), v in ref_rows.items()
                if (c2, p2, e2, k2) == (cell, pin, edge, "holding")
                and v["value"] - ref["held"] <= band and v["state"] != want]
        ok = _held_by_matches(hb, want, tied)
        extra = {} if ok else {"error": f"held by {hb!r}; the reference's held part comes "
                                        f"from {want!r}" + (f" (tied: {', '.join(tied)})"
                                                             if tied else "")}
        items.append(dict(common, item=f"{base} held_by", part="held_by", lib=hb, ref=want,
                          tied=tied, passed=ok, **extra))
        c = conds[cell]
        loads = set(c["loads_fF"].values())
        for col, want in (("slew_ps", c["slew_ps"]),
                          ("load_fF", next(iter(loads)) if len(loads) == 1 else None)):
            ok = want is not None and abs(r[col] - want) <= CONDITION_REL * abs(want)
            items.append(dict(common, item=f"{base} {col}", part=col, lib=r[col], ref=want,
                              passed=ok, **({} if ok else {"error": (
                                  f"line {r['line']}: {col} {r[col]:g} is not the condition's "
                                  f"{want:g} read from the Liberty" if want is not None else
                                  f"line {r['line']}: one {col} for outputs "
                                  f"{sorted(c['loads_fF'])}, whose loads differ")})))
    return items


def _held_by_matches(text, want, tied=()):
    """The CSV's "held by" text names the reference's held-output source: want 'source' ->
    the text names a source ("source", "ideal source on Y"); want a side state 'A=0' -> the text
    is that state or one of `tied` (holding states whose reference value lies within the
    pin-capacitance tolerance of the least, so the product may find either least), with or
    without the words "side state" before it."""
    t = text.strip()
    if want == "source":
        return "source" in t.lower().split()
    if t.lower().startswith("side state"):
        t = t[len("side state"):]
    try:
        named = parse_state(t, "held by")
        return any(named == parse_state(w, "reference") for w in [want, *tied])
    except IcmilError:
        return False


# ---- the gate ---------------------------------------------------------------------------------
def run(liberty, kind, corner, cells=None, workers=sim.MAX_WORKERS, run_root=None,
        charge_split=None):
    lim = limits()
    run_root = run_root or build_dir() / "reference_runs" / GATE / corner / kind
    lib = judge.load_liberty(liberty, cells)
    header = lib["header"]
    cu = judge.cap_unit_f(header)
    tu = judge.time_unit_s(header)
    th = refcell.Thresholds.from_header(header)
    judge.check_corner(header, sim.env_for(corner))
    split_rows = read_charge_split(charge_split) if charge_split else None
    names = list(cells) if cells else list(lib["cells"])
    items, jobs, pins, conds = [], {}, [], {}
    for cname in names:
        if cname not in lib["cells"]:
            items.append(dict(item=cname, cell=cname, passed=False, error="cell not in the Liberty"))
            continue
        lc = lib["cells"][cname]
        try:
            missing = logic.missing_arcs(lc)
            items.append(dict(item=f"{cname} arcs", cell=cname, attribute="arcs",
                              required=[f"{a}->{b}" for a, b in logic.required_arcs(lc)],
                              passed=not missing, **({"error": "; ".join(missing)} if missing else {})))
        except IcmilError as e:
            items.append(dict(item=f"{cname} arcs", cell=cname, attribute="arcs", passed=False,
                              error=str(e)))
        try:
            cond = condition(header, lc, tu, cu)
            ref = new_ref(cname, kind, corner, run_root)
            ref.truth()
            lib_in = sorted(p for p, d in lc["pins"].items() if d.get("direction") == "input")
            lib_out = sorted(p for p, d in lc["pins"].items() if d.get("direction") == "output")
            if lib_in != sorted(ref.inputs) or lib_out != sorted(ref.outputs):
                raise IcmilError(f"Liberty pins in {lib_in} out {lib_out} differ from the reference "
                                 f"netlist's in {sorted(ref.inputs)} out {sorted(ref.outputs)}")
        except IcmilError as e:
            items.append(dict(item=cname, cell=cname, passed=False, error=str(e)))
            continue
        conds[cname] = dict(slew_lib=cond["slew_lib"], slew_ps=cond["slew_s"] / 1e-12,
                            slew_axis=cond["slew_axis"], loads_lib=cond["loads_lib"],
                            loads_fF={o: v / 1e-15 for o, v in cond["loads_f"].items()})
        for pin in ref.inputs:
            try:
                plan = plan_pin(ref, pin)
            except IcmilError as e:
                items.append(dict(item=f"{cname} {pin}", cell=cname, pin=pin, passed=False,
                                  error=str(e)))
                continue
            pk = dict(cell=cname, pin=pin, lib_pin=lc["pins"][pin], runs=[])
            for r in plan:
                jk = (cname, pin, r["edge"], r["state"], r["kind"])
                jobs[jk] = (ref, r, cond)
                pk["runs"].append((jk, r))
            pins.append(pk)

    def measure(jk):
        ref, r, cond = jobs[jk]
        return run_one(ref, r, cond, th)

    results = dict(sim.run_many(measure, list(jobs), workers))

    compared, refs = [], {}
    for pk in pins:
        base = f"{pk['cell']} {pk['pin']}"
        meas, errors = {}, []
        for jk, r in pk["runs"]:
            v = results[jk]
            if isinstance(v, Exception):
                errors.append(f"{r['edge']} {r['state']} ({r['kind']}): {v}")
            else:
                meas.setdefault(r["edge"], []).append(dict(state=r["state"], kind=r["kind"], C=v))
        ref_info = dict(condition=conds[pk["cell"]],
                        measured_fF={e: [dict(state=m["state"], kind=m["kind"], C_fF=m["C"] / 1e-15)
                                         for m in ms] for e, ms in meas.items()})
        if errors:
            items.append(dict(item=base, cell=pk["cell"], pin=pk["pin"], passed=False,
                              error="; ".join(errors), reference=ref_info))
            continue
        try:
            pin_items = judge_pin(pk["cell"], pk["pin"], pk["lib_pin"], meas, cu, lim, ref_info)
            refs[(pk["cell"], pk["pin"])] = split(meas)
        except IcmilError as e:
            items.append(dict(item=base, cell=pk["cell"], pin=pk["pin"], passed=False,
                              error=str(e), reference=ref_info))
            continue
        items.extend(pin_items)
        compared.extend(pin_items)

    figure = dict(n_compared=len(compared), condition=conds,
                  condition_rule="input slew = sqrt(first * last) of the cell's slew axis; load = "
                                 "the least entry of each output's load axis (Icmil specification, "
                                 "[pin_capacitance])")
    if compared:
        wr, wa, wq = (judge.worst(compared, k) for k in ("rel_error", "error_fF", "ratio"))
        figure.update(worst_rel=wr["rel_error"], worst_rel_item=_brief(wr),
                      worst_abs_fF=wa["error_fF"], worst_abs_item=_brief(wa),
                      worst_ratio_to_limit=wq["ratio"], worst_ratio_item=_brief(wq))
    cs_text = ""
    if split_rows is not None:
        cs_items = judge_charge_split(split_rows, refs, conds, lib["cells"], set(names), corner,
                                      kind, lim)
        items.extend(cs_items)
        judged = [i for i in cs_items if "ratio" in i]
        n_bad = sum(not i["passed"] for i in cs_items)
        figure["charge_split"] = dict(file=str(charge_split), n_rows=len(split_rows),
                                      n_values=len(judged), n_failed=n_bad)
        if judged:
            w = judge.worst(judged, "ratio")
            figure["charge_split"].update(worst_ratio_to_limit=w["ratio"], worst_item=w["item"],
                                          worst_error_fF=w["error_fF"])
            cs_text = (f"; charge split {len(judged)} values, {n_bad} failed, worst "
                       f"{w['error_fF']:.4f} fF = {w['ratio']:.2f} x allowed ({w['item']})")
        else:
            cs_text = f"; charge split: {n_bad} items failed, no value judged"
    rated = [i for i in items if i.get("ratio") is not None]
    wv = max(rated, key=lambda i: i["ratio"]) if rated else None
    figure.update(verdict_ratio=wv["ratio"] if wv else None, verdict_item=wv["item"] if wv else None)
    n_failed = sum(not i["passed"] for i in items)
    passed = bool(compared) and n_failed == 0
    if split_rows is not None and not any("ratio" in i for i in items if i.get("check")):
        passed = False
    wr = figure.get("worst_rel")
    wa = figure.get("worst_abs_fF")
    slews = sorted({round(c["slew_ps"], 3) for c in conds.values()})
    loads = sorted(v for c in conds.values() for v in c["loads_fF"].values())
    cond_text = (f"condition slew = sqrt(index first*last of the slew axis) "
                 f"({', '.join(f'{s:g}' for s in slews) or 'n/a'} ps), load = least entry of the "
                 f"load axis ({f'{loads[0]:g}-{loads[-1]:g}' if loads else 'n/a'} fF)")
    summary = (f"{GATE} {corner} {kind}: {'PASS' if passed else 'FAIL'} "
               f"{tools.verdict_text(figure['verdict_ratio'], figure['verdict_item'])}; "
               f"worst rel {'n/a' if wr is None else f'{wr * 100:.2f} %'} "
               f"({figure.get('worst_rel_item', {}).get('item', 'none')}), "
               f"worst abs {'n/a' if wa is None else f'{wa:.4f} fF'} "
               f"({figure.get('worst_abs_item', {}).get('item', 'none')}); "
               f"{len(compared)} values from {len(jobs)} runs, {n_failed}/{len(items)} items failed; "
               f"limit {lim['rel'] * 100:g} % or {lim['abs_fF']:g} fF; {cond_text}{cs_text}")
    return passed, figure, items, summary


def _brief(it):
    return {k: it.get(k) for k in ("item", "from_state", "lib_fF", "ref_fF", "error_fF",
                                   "rel_error", "error")}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m icmil.gates.pincap", description=__doc__.split("\n")[0])
    ap.add_argument("--liberty", required=True)
    ap.add_argument("--netlist", required=True, choices=("plain", "extracted"))
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--workers", type=int, default=sim.MAX_WORKERS)
    ap.add_argument("--charge-split", help="the product's charge-split CSV of this corner and "
                                           "netlist kind, judged row by row")
    a = ap.parse_args(argv)
    return judge.guarded_main(GATE, a.corner, a.netlist, limits(),
                              lambda: run(a.liberty, a.netlist, a.corner, a.cells, a.workers,
                                          charge_split=a.charge_split))


if __name__ == "__main__":
    sys.exit(main())
