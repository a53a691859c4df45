"""Benchmark of the characterisation deck's ngspice settings (`make bench`): a report, not a timed test.

On one fixed set of points it runs, cell by cell and one ngspice process at a time:
- "baseline": the characterisation deck with the settings it had before the speed-up of commit 3d4468a (BASELINE below),
  one ngspice session per cell, corner and netlist kind;
- "new": the same deck with the characteriser's settings (icmil.characterise: SPICE_OPTIONS,
  RUN_OPTIONS, TMAX_S, TSTEP_S), one session;
- "one process per point": the "new" deck split into one ngspice process per simulated point (the
  way lctime runs: a fresh ngspice for every point, loading the model card each time). Each of these
  decks takes the DC truth table from the "new" session and runs one timing or pin-capacitance run.
The points: every cell of the Makefile's default list (or --cells) at each corner of --corners, on
every netlist kind of --kinds; the timing runs at the smallest, middle and largest input slew of the
cell's index_1 and the smallest, middle and largest load of its index_2; and every pin-capacitance
run (the condition of the Icmil specification, [pin_capacitance], is unchanged by the subset: it
reads only the smallest and largest slew and the smallest load).

It prints, side by side, the ngspice seconds (wall time of each ngspice process) per simulated point
of the three, their ratios, and the largest change of any figure (every delay and slew of a timing
run, the capacitance of every pin-capacitance run and every Miller-vs-slew value) between baseline
and new and between new and one process per point, each as a multiple of the bound the deck
settings are chosen against: max(0.5 %, 0.2 ps) for times and max(0.5 %, 0.002 fF) for
capacitances, a tenth of the Icmil specification's limits ([accuracy] unseen_rel / unseen_abs_ps
and pin_cap_rel / pin_cap_abs_fF). The report goes to build/reports/bench.txt.
"""
import argparse
import contextlib
import math
import os
import re
import sys
import time
from pathlib import Path

from . import IcmilError, build_dir
from . import characterise as ch
from . import ngspice, spec, unmet

# The settings of the deck before the speed-up (commit 3d4468a). With them the deck's records equal,
# digit for digit, those of that deck (measured on every default cell at TT, both kinds).
BASELINE = dict(
    SPICE_OPTIONS="reltol=1e-4",
    RUN_OPTIONS={"timing": "chgtol=1e-14 trtol=7", "cap": "chgtol=1e-14 trtol=7"},  # ngspice's defaults
    TMAX_S={"timing": 1e-12, "cap": 1e-12},
    TSTEP_S=0.1e-12,
)
SETTING_NAMES = tuple(BASELINE)


def tenth_of_spec():
    """(relative, absolute ps, absolute fF): a tenth of the specification's unseen and pin-cap limits."""
    acc = spec.accuracy()
    rel_t, abs_ps = acc["unseen_rel"] / 10, acc["unseen_abs_ps"] / 10
    rel_c, abs_ff = acc["pin_cap_rel"] / 10, acc["pin_cap_abs_fF"] / 10
    if rel_t != rel_c:
        raise IcmilError(f"Icmil specification, [accuracy]: unseen_rel {acc['unseen_rel']} and pin_cap_rel "
                         f"{acc['pin_cap_rel']} differ; the bench judges one relative term")
    return rel_t, abs_ps, abs_ff


def current_settings():
    return {name: getattr(ch, name) for name in SETTING_NAMES}


@contextlib.contextmanager
def settings(profile):
    """The characteriser's simulation settings set to `profile` for the block, then restored."""
    saved = current_settings()
    try:
        for name, value in profile.items():
            if name not in SETTING_NAMES:
                raise IcmilError(f"unknown simulation setting {name!r}")
            setattr(ch, name, value)
        yield
    finally:
        for name, value in saved.items():
            setattr(ch, name, value)


def subset(values):
    """Smallest, middle and largest entry of an index (fewer where it has fewer)."""
    v = list(values)
    return sorted({v[0], v[len(v) // 2], v[-1]})


@contextlib.contextmanager
def grid_subset():
    """build_deck reads the cell's grid through characterise.header_and_grid: cut it to subset()."""
    orig = ch.header_and_grid

    def cut(cell, corner):
        header, grid, pins, path = orig(cell, corner)
        return header, {"index_1": subset(grid["index_1"]), "index_2": subset(grid["index_2"])}, pins, path
    ch.header_and_grid = cut
    try:
        yield
    finally:
        ch.header_and_grid = orig


def build(cell, corner, kind, profile):
    """The characterisation deck of one cell, corner (a name of the specification's [corners]) and
    netlist kind with the settings `profile`, on the subset grid."""
    with settings(profile), grid_subset():
        return ch.build_deck(cell, spec.corner(corner), kind)


# ---- one deck per point ----------------------------------------------------------------------
# One truth-table row of the deck: its operating point, one `set tt<o>_<row>` per output and the
# ICMIL_DC record (templates/char_dc.ctl).
_DC_RE = re.compile(r'^op\n((?:set tt\d*_\d+ = "\$&v\(\w+\)"\n)+)echo "ICMIL_DC [^\n]*"\ndestroy all$', re.M)
_SET_RE = re.compile(r'^set (tt\d*)_(\d+) = "\$&v\((\w+)\)"$')
_RUN_RE = re.compile(r"^([ \t]*)option [^\n]*\n\1tran [^\n]*\n(?:.*\n)*?\1destroy all\n", re.M)


def dc_levels(stdout, outputs):
    """{truth-table row: {output: volts as printed}} from the ICMIL_DC records of a session; a
    record without its index or an output is an IcmilError."""
    outputs = [outputs] if isinstance(outputs, str) else list(outputs)
    levels = {}
    for r in ch._parse_lines(stdout):
        if r["tag"] == "DC":
            missing = [o for o in outputs if o not in r]
            if missing or "index" not in r:
                raise IcmilError(f"DC record without index or {', '.join(missing) or 'index'}: {r}")
            levels[int(r["index"])] = {o: r[o] for o in outputs}
    return levels


def point_deck(deck, n, levels):
    """The deck that runs only its n-th simulated point (1-based, in the order the session runs
    them): the truth-table operating points are replaced by the session's levels of every output,
    and every transient run (its `option` line to its `destroy all`) runs only when a counter
    reaches n."""
    def dc(m):
        lines = []
        for line in m.group(1).splitlines():
            var, i, out = _SET_RE.match(line).groups()
            i = int(i)
            if out not in levels.get(i, {}):
                raise IcmilError(f"no DC level of {out} at truth-table row {i} for the one-point decks")
            lines.append(f'set {var}_{i} = "{levels[i][out]}"')
        return "\n".join(lines)
    text, k = _DC_RE.subn(dc, deck)
    if k != len(levels):
        raise IcmilError(f"one-point deck: {k} truth-table blocks in the deck, {len(levels)} DC levels")

    def guard(m):
        ind = m.group(1)
        body = "".join(ind + "  " + line[len(ind):] + "\n" for line in m.group(0).splitlines())
        return f"{ind}let ipt = ipt + 1\n{ind}if ipt eq {n}\n{body}{ind}end\n"
    text, runs = _RUN_RE.subn(guard, text)
    if not runs:
        raise IcmilError("one-point deck: no transient run found in the deck")
    begin = 'echo "ICMIL_BEGIN"\n'
    if text.count(begin) != 1:
        raise IcmilError("one-point deck: no single ICMIL_BEGIN line")
    return text.replace(begin, begin + "let ipt = 0\n")


# ---- figures ---------------------------------------------------------------------------------
def figures(stdout, meta):
    """{key: (unit, value)} of every figure in a session's records: per timing record the delay and
    slew of the input rise and of the input fall (ps); per pin-capacitance record its capacitance
    (fF); per switching pin-capacitance run its Miller-vs-slew value (switching minus the least
    holding value of that pin, edge and slew, or the least source value where none holds)."""
    th, vdd = meta["thresholds"], meta["vdd"]
    dq = (th["upper"] - th["lower"]) * vdd
    fig, caps = {}, []

    def num(r, k):
        try:
            return float(r[k])
        except (KeyError, ValueError):
            raise IcmilError(f"{meta['cell']} ({meta['kind']}, {meta['corner']}): record "
                             f"{r.get('tag')} {r.get('pin')} {r.get('state')} has no value for {k}") from None

    def add(key, unit, value):
        if key in fig:
            raise IcmilError(f"{meta['cell']}: {fmt_key(key)} measured twice")
        fig[key] = (unit, value)
    for r in ch._parse_lines(stdout):
        if r["tag"] == "TR":
            sl, cl = num(r, "sl") * 1e12, num(r, "cl") * 1e15
            out = r.get("out") or meta["outputs"][0]
            for e, edge in (("r", "rise"), ("f", "fall")):
                key = ("timing", r["pin"], r["state"], out, round(sl, 6), round(cl, 6), edge)
                add(key + ("delay",), "ps", (num(r, f"to_{e}") - num(r, f"ti_{e}")) * 1e12)
                add(key + ("slew",), "ps", abs(num(r, f"tu_{e}") - num(r, f"tl_{e}")) * 1e12 / th["derate"])
        elif r["tag"] == "CAP":
            sl = round(num(r, "sl") * 1e12, 6)
            c = abs(num(r, "q")) / dq * 1e15
            add(("cap", r["kind"], r["pin"], r["state"], r["edge"], sl), "fF", c)
            caps.append((r["kind"], r["pin"], r["state"], r["edge"], sl, c))
    for kind, pin, state, edge, sl, c in caps:
        if kind != "switching":
            continue
        same = [x for x in caps if (x[1], x[3], x[4]) == (pin, edge, sl)]
        held = [x[5] for x in same if x[0] == "holding"] or [x[5] for x in same if x[0] == "source"]
        if not held:
            raise IcmilError(f"{meta['cell']}: pin {pin} input {edge} slew {sl:g} ps has no holding or "
                             f"source run: no Miller-vs-slew value")
        add(("miller", pin, state, edge, sl), "fF", c - min(held))
    return fig


def bound(unit, value, tenth):
    """The bound of one figure: max(relative term x |value|, the absolute floor of its unit)."""
    rel, abs_ps, abs_ff = tenth
    floor = {"ps": abs_ps, "fF": abs_ff}[unit]
    return max(rel * abs(value), floor)


def largest_change(a, b, tenth):
    """The largest change of any figure from a to b (same keys), as a multiple of its bound:
    dict(ratio, key, unit, a, b) or None where there are no figures. A figure in one and not the
    other raises IcmilError."""
    missing = sorted(map(str, set(a) ^ set(b)))
    if missing:
        raise IcmilError(f"figures differ in kind: {len(missing)} only on one side, e.g. {missing[:3]}")
    worst = None
    for key in sorted(a, key=str):
        unit, va = a[key]
        vb = b[key][1]
        ratio = abs(vb - va) / bound(unit, va, tenth)
        if worst is None or ratio > worst["ratio"]:
            worst = dict(ratio=ratio, key=key, unit=unit, a=va, b=vb)
    return worst


def fmt_key(key):
    if key[0] == "timing":
        _, pin, state, out, sl, cl, edge, what = key
        return f"{what} of pin {pin} to {out} (side {state}), input {edge}, slew {sl:g} ps, load {cl:g} fF"
    if key[0] == "cap":
        _, kind, pin, state, edge, sl = key
        return f"pin capacitance ({kind} run) of pin {pin} (side {state}), input {edge}, slew {sl:g} ps"
    _, pin, state, edge, sl = key
    return f"Miller-vs-slew value of pin {pin} (side {state}), input {edge}, slew {sl:g} ps"


def fmt_change(w):
    if w is None:
        return "no figures"
    if w["ratio"] == 0:
        return "0 (every figure equal)"
    d = w["b"] - w["a"]
    rel = f", {100 * d / w['a']:+.3g} %" if w["a"] else ""
    return (f"{w['ratio']:.2f} x bound: {fmt_key(w['key'])}: {w['a']:.5g} -> {w['b']:.5g} {w['unit']} "
            f"({d:+.3g} {w['unit']}{rel})")


# ---- running ---------------------------------------------------------------------------------
def run_session(deck, netlist_text, run_dir):
    """Run one deck in a fresh run folder; (stdout, ngspice wall seconds)."""
    run_dir = Path(run_dir)
    stdout, wall = ngspice.run_fresh(run_dir, deck, netlist_text)
    if "ICMIL_END" not in stdout:
        raise IcmilError(f"{run_dir / 'deck.sp'} did not run to its end ({ngspice.first_error(stdout)})")
    return stdout, wall


def run_of(r):
    """The transient run a record belongs to: a pin-capacitance record is a run of its own; the
    timing records of one run (ICMIL_TR where an output switches, ICMIL_TRH where it holds, one
    per output) share its pin, side state, slew and load."""
    if r["tag"] == "CAP":
        return ("CAP", r.get("kind"), r.get("pin"), r.get("state"), r.get("edge"), r.get("sl"))
    return ("TR", r.get("pin"), r.get("state"), r.get("sl"), r.get("cl"))


def run_records(stdout):
    """{run: [records]} of the transient runs of a session's records, in their order."""
    runs = {}
    for r in ch._parse_lines(stdout):
        if r["tag"] in ("TR", "TRH", "CAP"):
            runs.setdefault(run_of(r), []).append(r)
    return runs


def count_points(stdout):
    """Simulated points of a session: its transient runs (a timing run of a two-output cell prints
    one record per output and counts once)."""
    return len(run_records(stdout))


def bench_one(cell, corner, kind, root, log=print):
    """The three runs of one cell, corner and kind: a dict of points, seconds and figures."""
    where = f"{cell} {corner} {kind}"
    deck_b, nl, meta = build(cell, corner, kind, BASELINE)
    deck_n, nl_n, meta_n = build(cell, corner, kind, current_settings())
    base_out, base_s = run_session(deck_b, nl, root / "baseline" / f"{cell}_{corner}_{kind}")
    new_out, new_s = run_session(deck_n, nl_n, root / "new" / f"{cell}_{corner}_{kind}")
    points = count_points(new_out)
    if count_points(base_out) != points or points == 0:
        raise IcmilError(f"{where}: baseline ran {count_points(base_out)} points, new {points}")
    levels = dc_levels(new_out, meta_n["outputs"])
    pp_s, pp_out = 0.0, []
    for n in range(1, points + 1):
        out, s = run_session(point_deck(deck_n, n, levels), nl_n, root / "per_point" / f"{cell}_{corner}_{kind}")
        runs = run_records(out)
        if len(runs) != 1:
            raise IcmilError(f"{where}: one-point deck {n} of {points} ran {len(runs)} points")
        (recs,) = runs.values()
        if recs[0]["tag"] != "CAP" and len(recs) != len(meta_n["outputs"]):
            raise IcmilError(f"{where}: one-point deck {n} of {points} gave {len(recs)} timing records "
                             f"for {len(meta_n['outputs'])} outputs")
        pp_s += s
        pp_out += [l for l in out.splitlines() if l.startswith(("ICMIL_TR", "ICMIL_CAP"))]
    row = dict(cell=cell, corner=corner, kind=kind, points=points, baseline_s=base_s, new_s=new_s,
               per_point_s=pp_s, fig_baseline=figures(base_out, meta), fig_new=figures(new_out, meta),
               fig_per_point=figures("\n".join(pp_out), meta))
    log(f"  {where}: {points} points, baseline {base_s:.1f} s, new {new_s:.1f} s, "
        f"one process per point {pp_s:.1f} s")
    return row


# ---- report ----------------------------------------------------------------------------------
def per_point(seconds, points):
    if points <= 0:
        raise IcmilError("no simulated points: seconds per point undefined")
    return seconds / points


def ratio(a, b):
    return a / b if b > 0 else math.inf


def report(rows, tenth, profile_text):
    """The report text of bench rows (dicts of bench_one, figures included)."""
    if not rows:
        raise IcmilError("no bench rows")
    lines = ["Icmil bench: ngspice seconds per simulated point (wall time of one-thread ngspice processes, "
             "run one at a time)", ""]
    lines += profile_text
    lines += ["", f"{'cell':24s} {'corner':6s} {'kind':9s} {'points':>6s}  {'baseline':>9s} {'new':>9s} "
              f"{'1/point':>9s}   baseline:new:1/point (s/point)"]
    tot = dict(points=0, baseline_s=0.0, new_s=0.0, per_point_s=0.0)
    for r in rows:
        b, n, p = (per_point(r[k], r["points"]) for k in ("baseline_s", "new_s", "per_point_s"))
        lines.append(f"{r['cell']:24s} {r['corner']:6s} {r['kind']:9s} {r['points']:6d}  {b:9.4f} {n:9.4f} "
                     f"{p:9.4f}   {ratio(b, n):.2f} : 1 : {ratio(p, n):.2f}")
        for k in tot:
            tot[k] += r[k]
    b, n, p = (per_point(tot[k], tot["points"]) for k in ("baseline_s", "new_s", "per_point_s"))
    lines.append(f"{'all':24s} {'':6s} {'':9s} {tot['points']:6d}  {b:9.4f} {n:9.4f} {p:9.4f}   "
                 f"{ratio(b, n):.2f} : 1 : {ratio(p, n):.2f}")
    lines += ["", f"All points: baseline {tot['baseline_s']:.1f} s, new {tot['new_s']:.1f} s, one process per "
              f"point {tot['per_point_s']:.1f} s; new / baseline = {ratio(n, b):.3f} "
              f"({ratio(b, n):.1f} times less), one process per point / new = {ratio(p, n):.2f}", ""]
    rel, abs_ps, abs_ff = tenth
    lines.append(f"Largest change of any figure, as a multiple of its bound max({100 * rel:g} %, {abs_ps:g} ps | "
                 f"{abs_ff:g} fF) (a tenth of the Icmil specification, [accuracy] unseen and pin-cap limits):")
    worst = {}
    for r in rows:
        where = f"{r['cell']} {r['corner']} {r['kind']}"
        for label, a, bk in (("baseline -> new", "fig_baseline", "fig_new"),
                             ("new -> one process per point", "fig_new", "fig_per_point")):
            lines.append(f"  {where:40s} {label:29s} {fmt_change(largest_change(r[a], r[bk], tenth))}")
            for part, units in (("", ("ps", "fF")), (" (delays and slews)", ("ps",)),
                                (" (capacitances and Miller values)", ("fF",))):
                w = largest_change({k: v for k, v in r[a].items() if v[0] in units},
                                   {k: v for k, v in r[bk].items() if v[0] in units}, tenth)
                key = label + part
                if w is not None and (worst.get(key) is None or w["ratio"] > worst[key]["ratio"]):
                    worst[key] = dict(w, where=where)
                worst.setdefault(key, None)
    for label, w in worst.items():
        lines.append(f"Largest, {label}: " + ("no figures" if w is None else f"{w['where']}: {fmt_change(w)}"))
    return "\n".join(lines) + "\n"


def profile_lines():
    new = current_settings()
    out = []
    for label, prof in (("baseline (the deck before commit 3d4468a)", BASELINE), ("new (icmil.characterise)", new)):
        out.append(f"{label}: .options {prof['SPICE_OPTIONS']}; timing runs `option "
                   f"{prof['RUN_OPTIONS']['timing']}`, largest step {prof['TMAX_S']['timing']:g} s; "
                   f"pin-capacitance runs `option {prof['RUN_OPTIONS']['cap']}`, largest step "
                   f"{prof['TMAX_S']['cap']:g} s; tstep {prof['TSTEP_S']:g} s")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="+", default=list(unmet.DEFAULT_CELLS))
    ap.add_argument("--corners", nargs="+", default=["TT"])
    ap.add_argument("--kinds", nargs="+", default=list(unmet.NETLIST_KINDS))
    ap.add_argument("--out", help="report file (default build/reports/bench.txt)")
    a = ap.parse_args(argv)
    out = Path(a.out) if a.out else build_dir() / "reports" / "bench.txt"
    root = build_dir() / "bench"
    t0 = time.time()
    try:
        tenth = tenth_of_spec()
        for c in a.corners:
            spec.corner(c)
        rows = [bench_one(cell, corner, kind, root, log=lambda s: print(s, flush=True))
                for corner in a.corners for cell in a.cells for kind in a.kinds]
        text = report(rows, tenth, profile_lines())
    except IcmilError as e:
        print(f"icmil bench: {e}", file=sys.stderr)
        return 1
    text += f"\nbench wall time {time.time() - t0:.0f} s; {os.cpu_count()} cores on the machine\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
