"""Gate: the Icmil delay calculator (icmil/calc.py) against OpenSTA report_dcalc.

Both read the same Liberty and flat gate-level netlist with the Icmil specification [sta] values
(input transition on primary inputs, load on primary outputs, derates). For every timing arc,
edge pair and analysis (max, min) the calculator's delay, output slew, input slew and load are
compared with OpenSTA's: |calc - sta| / |sta| <= dcalc_vs_opensta_rel (Icmil specification,
[accuracy]). The gate fails on any OpenSTA Warning/Error line, any output line the parser does
not know, any stderr output, an arc present on one side only, a crash or a time-out.

Arcs: for every cell the netlist instantiates, the arcs its functions require are derived by
icmil.reference.logic (each input an output's function depends on); each one without a timing
group in the Liberty fails as an item "<cell> <input>-><output>" (both sides would otherwise
agree on the arc's absence), as does a function that is missing or does not parse. The
calculator reads which table index is slew and which is load through judge.table_axes.

Result: build_dir()/gates/dcalc_<CORNER>_<kind>.json; run folder build_dir()/gates/dcalc_<tag>/
(SDC, OpenSTA log, the calculator's report CSV and text).
CLI: python -m icmil.gates.dcalc --liberty L --verilog V --top T --tag TT_extracted
"""
import argparse
import math
import re
import sys
from pathlib import Path

from .. import REPO, IcmilError, calc, kit, liberty_io, spec, verilog
from ..reference import logic
from . import tools

GATE = "dcalc"
TCL = REPO / "sta" / "dcalc.tcl"
DEFAULT_TIMEOUT_S = 300
QUANTITIES = ("delay_ps", "out_slew_ps", "in_slew_ps", "load_fF")

_NUM = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VAR = r"[a-z_]+"
_EDGE = {"^": "rise", "v": "fall"}
SLEW_VARS = calc.SLEW_VARS
LOAD_VARS = calc.LOAD_VARS

# report_dcalc lines that carry nothing the gate uses but are known (OpenSTA 3.1.0 format).
_KNOWN = [re.compile(p) for p in (
    rf"P = {_NUM} V = {_NUM} T = {_NUM}",
    rf"\|\s+{_NUM}(\s+{_NUM})?",                  # axis-2 points of the 2-D look-up
    r"v\s+-+",
    rf"{_NUM} \| {_NUM}(\s+{_NUM})?",             # table rows around the point
    rf"Table value = {_NUM}",
    rf"PVT scale factor = {_NUM}",
    rf"Driver waveform slew = {_NUM}",
    r"Table is indexed by",                       # 1-D table report
    rf"\s+{_NUM}(\s+{_NUM})?",
    r"\s+-+",
    r"\.{10,}",
    r"",
)]


def sdc_text():
    """SDC from the Icmil specification [sta]; units ps and fF (sta/dcalc.tcl sets set_cmd_units)."""
    s = spec.load()["sta"]
    return ("# Written by icmil/gates/dcalc.py from the Icmil specification [sta] (ps, fF).\n"
            f"set_input_transition {float(s['input_transition_ps'])} [all_inputs]\n"
            f"set_load {float(s['output_load_fF'])} [all_outputs]\n"
            f"set_timing_derate -early -cell_delay {float(s['derate_cell_early'])}\n"
            f"set_timing_derate -late -cell_delay {float(s['derate_cell_late'])}\n"
            f"set_timing_derate -early -net_delay {float(s['derate_net_early'])}\n"
            f"set_timing_derate -late -net_delay {float(s['derate_net_late'])}\n")


def check_derates():
    """The calculator applies no derate; a specification derate other than 1 cannot be compared."""
    s = spec.load()["sta"]
    for k in ("derate_cell_early", "derate_cell_late", "derate_net_early", "derate_net_late"):
        if float(s[k]) != 1.0:
            raise IcmilError(f"Icmil specification [sta] {k} = {s[k]}: the calculator applies no "
                             f"derate, so this comparison cannot be made")


# ----------------------------------------------------------------------------- OpenSTA output

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _unit_scale(text, base, line_no):
    """'1ns' -> its size in units of `base` (1e-12 for ps, 1e-15 for fF)."""
    m = re.fullmatch(r"(\d+(?:\.\d*)?)?([fpnum]?)(s|F)", text)
    if not m:
        raise IcmilError(f"OpenSTA output line {line_no}: unit {text!r} not read")
    return float(m.group(1) or 1.0) * _PREFIX[m.group(2)] / base


def parse_report(text):
    """Parse the output of sta/dcalc.tcl.

    Returns {(instance, from_pin, to_pin, in_edge, out_edge, analysis): {'delay_ps', 'out_slew_ps',
    'in_slew_ps', 'load_fF'}}, scaled from the library units OpenSTA's report_units printed to
    ps and fF. Raises IcmilError on any line it does not know, a block without delay, slew, input
    slew or load, a repeated block, missing units, or a missing/contradicting end marker."""
    res = {}
    arcs_seen = set()
    arc = None            # (inst, from_pin, to_pin, analysis)
    sub = None            # dict of the current edge block
    end = None
    units = None          # None before ICMIL_UNITS, dict while/after reading them
    in_units = False
    scale = {}

    def close_sub():
        nonlocal sub
        if sub is None:
            return
        missing = [k for k in QUANTITIES if k not in sub["v"]]
        if missing:
            raise IcmilError(f"OpenSTA report for {sub['key']} lacks {', '.join(missing)}")
        if sub["key"] in res:
            raise IcmilError(f"OpenSTA reported {sub['key']} twice")
        res[sub["key"]] = sub["v"]
        sub = None

    def put(name, val, line_no):
        val = val * scale[name]
        old = sub["v"].get(name)
        if old is not None and old != val:
            raise IcmilError(f"OpenSTA output line {line_no}: {name} {val} differs from {old} "
                             f"given earlier for {sub['key']}")
        sub["v"][name] = val

    def check_block_had_edges():
        if arc is not None and not any(k[:3] == arc[:3] and k[5] == arc[3] for k in res):
            raise IcmilError(f"OpenSTA printed no edge for {arc[0]}/{arc[1]} -> {arc[2]} {arc[3]}")

    for n, line in enumerate(text.splitlines(), 1):
        if end is not None:
            if line.strip():
                raise IcmilError(f"OpenSTA output line {n} after the end marker: {line!r}")
            continue
        if line == "ICMIL_UNITS" and units is None:
            units, in_units = {}, True
            continue
        if in_units:
            if line == "ICMIL_UNITS_END":
                in_units = False
                if "time" not in units or "capacitance" not in units:
                    raise IcmilError("OpenSTA report_units gave no time or capacitance unit")
                t, c = units["time"], units["capacitance"]
                scale = {"delay_ps": t, "out_slew_ps": t, "in_slew_ps": t, "load_fF": c}
                continue
            m = re.fullmatch(r"\s*(time|capacitance|resistance|voltage|current|power|distance)"
                             r"\s+(\S+)", line)
            if not m:
                raise IcmilError(f"OpenSTA output line {n} not read: {line!r}")
            if m.group(1) == "time":
                units["time"] = _unit_scale(m.group(2), 1e-12, n)
            elif m.group(1) == "capacitance":
                units["capacitance"] = _unit_scale(m.group(2), 1e-15, n)
            continue
        m = re.fullmatch(r"ICMIL_ARC (\S+)/(\S+) (\S+)/(\S+) (max|min)", line)
        if m:
            close_sub()
            check_block_had_edges()
            if not scale:
                raise IcmilError(f"OpenSTA output line {n}: arc report before the units")
            i1, fp, i2, tp, mm = m.groups()
            if i1 != i2:
                raise IcmilError(f"OpenSTA output line {n}: arc between two instances: {line!r}")
            arc = (i1, fp, tp, mm)
            arcs_seen.add((i1, fp, tp))
            continue
        m = re.fullmatch(r"ICMIL_END (\d+)", line)
        if m:
            close_sub()
            check_block_had_edges()
            end = int(m.group(1))
            continue
        if arc is None:
            if line.strip():
                raise IcmilError(f"OpenSTA output line {n} not read: {line!r}")
            continue
        m = re.fullmatch(r"(Library|Cell|Arc sense|Arc type): \S+", line)
        if m and sub is None:
            continue
        m = re.fullmatch(r"(\S+) ([\^v]) -> (\S+) ([\^v])", line)
        if m:
            close_sub()
            fp, fe, tp, te = m.groups()
            if (fp, tp) != (arc[1], arc[2]):
                raise IcmilError(f"OpenSTA output line {n}: {line!r} inside the block of "
                                 f"{arc[0]}/{arc[1]} -> {arc[2]}")
            key = (arc[0], arc[1], arc[2], _EDGE[fe], _EDGE[te], arc[3])
            sub = {"key": key, "v": {}}
            continue
        if sub is not None:
            m = re.fullmatch(rf"(?:-------|\|      |  )\s*({_VAR}) = ({_NUM})", line)
            if m:
                var, val = m.group(1), float(m.group(2))
                if var in SLEW_VARS:
                    put("in_slew_ps", val, n)
                elif var in LOAD_VARS:
                    put("load_fF", val, n)
                else:
                    raise IcmilError(f"OpenSTA output line {n}: table variable {var} not read")
                continue
            if line == "Negative slew clipped to 0.0":
                # report_dcalc prints the table's negative slew, then this line; the slew
                # OpenSTA propagates is 0.
                if sub["v"].get("out_slew_ps", 0.0) >= 0.0:
                    raise IcmilError(f"OpenSTA output line {n}: clipping without a negative slew")
                sub["v"]["out_slew_ps"] = 0.0
                continue
            m = re.fullmatch(rf"(Delay|Slew) = ({_NUM})", line)
            if m:
                put("delay_ps" if m.group(1) == "Delay" else "out_slew_ps", float(m.group(2)), n)
                continue
        if any(p.fullmatch(line) for p in _KNOWN):
            continue
        raise IcmilError(f"OpenSTA output line {n} not read: {line!r}")
    close_sub()
    if end is None:
        raise IcmilError("OpenSTA output has no end marker (ICMIL_END): cut short")
    if end != len(arcs_seen):
        raise IcmilError(f"OpenSTA counted {end} timing edges but reported {len(arcs_seen)}")
    if not res:
        raise IcmilError("OpenSTA reported no arc")
    return res


def run_sta(liberty, verilog_path, top, run_dir, timeout_s=DEFAULT_TIMEOUT_S):
    """Run sta/dcalc.tcl and parse its report (see sta_output and parse_report)."""
    return parse_report(sta_output(liberty, verilog_path, top, run_dir, timeout_s))


def sta_output(liberty, verilog_path, top, run_dir, timeout_s=DEFAULT_TIMEOUT_S):
    """Run sta/dcalc.tcl; returns its stdout. IcmilError when OpenSTA is missing, fails,
    times out, writes to stderr or prints any Warning/Error line."""
    tools.require_tool("sta")
    if not TCL.is_file():
        raise IcmilError(f"OpenSTA script not found: {TCL}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sdc = run_dir / "icmil_dcalc.sdc"
    sdc.write_text(sdc_text())
    env = {"ICMIL_DCALC_LIBERTY": Path(liberty).resolve(),
           "ICMIL_DCALC_VERILOG": Path(verilog_path).resolve(),
           "ICMIL_DCALC_TOP": top, "ICMIL_DCALC_SDC": sdc.resolve()}
    run = tools.run_tool(["sta", "-no_init", "-no_splash", "-exit", TCL], cwd=run_dir,
                         timeout_s=timeout_s, env=env, log_path=run_dir / "sta.log")
    why = tools.run_failure(run, "OpenSTA")
    problems = tools.problem_lines(run.output, redact=[str(v) for v in env.values()] + [str(TCL)])
    if why or problems:
        raise IcmilError("; ".join(([why] if why else [])
                                   + [f"OpenSTA: {p}" for p in problems[:5]])
                         + f" (log {run.log_path})")
    if run.stderr.strip():
        raise IcmilError(f"OpenSTA wrote to stderr: {run.stderr.strip().splitlines()[0][:200]!r} "
                         f"(log {run.log_path})")
    return run.stdout


# ----------------------------------------------------------------------------- comparison

def rel_error(calc_v, sta_v):
    """|calc - sta| / |sta|; None when OpenSTA's value is 0 and the two differ (undecided)."""
    if sta_v == 0:
        return 0.0 if calc_v == 0 else None
    return abs(calc_v - sta_v) / abs(sta_v)


def judge(calc_v, sta_v, limit):
    """(relative error, within limit). An undecided relative error is not within the limit."""
    r = rel_error(calc_v, sta_v)
    return r, (r is not None and r <= limit)


def row_key(r):
    return (r["instance"], r["from_pin"], r["to_pin"], r["in_edge"], r["out_edge"], r["analysis"])


def compare(calc_rows, sta, limit):
    """Items (one per arc, edge pair and analysis), worst relative error, passed."""
    items = []
    calc_by = {}
    for r in calc_rows:
        k = row_key(r)
        if k in calc_by:
            raise IcmilError(f"calculator gave {k} twice")
        calc_by[k] = r
    worst = 0.0
    for k in sorted(set(calc_by) | set(sta)):
        name = f"{k[0]}/{k[1]}->{k[2]} {k[3]}->{k[4]} {k[5]}"
        item = {"item": name, "instance": k[0], "from_pin": k[1], "to_pin": k[2],
                "in_edge": k[3], "out_edge": k[4], "analysis": k[5]}
        if k not in sta or k not in calc_by:
            item.update(value=None, passed=False,
                        reason="missing in OpenSTA report" if k not in sta else "missing in calculator")
            items.append(item)
            continue
        c, s = calc_by[k], sta[k]
        if "cell" in c:
            item["cell"] = c["cell"]
        ok_all, vals = True, []
        for q in QUANTITIES:
            r, ok = judge(c[q], s[q], limit)
            item[q] = {"calc": c[q], "sta": s[q], "rel": r, "passed": ok}
            ok_all &= ok
            vals.append(math.inf if r is None else r)
        v = max(vals)
        item["value"] = None if math.isinf(v) else v
        item["passed"] = ok_all
        if not ok_all:
            bad = [q for q in QUANTITIES if not item[q]["passed"]]
            item["reason"] = "outside limit: " + ", ".join(bad)
        worst = max(worst, v)
        items.append(item)
    passed = bool(items) and all(i["passed"] for i in items)
    return items, (None if math.isinf(worst) else worst), passed


# ----------------------------------------------------------------------------- gate

def required_arc_items(liberty, verilog_path, top):
    """Failed items, one per arc a cell of the netlist must have (icmil.reference.logic) that has
    no timing group in the Liberty, or per cell whose functions cannot be read."""
    lib = liberty_io.read_file(liberty)
    mod = verilog.read_file(verilog_path, top)
    items = []
    for cname in sorted({i.cell for i in mod.instances}):
        if cname not in lib["cells"]:
            continue                    # the calculator names a cell missing from the Liberty
        lc = lib["cells"][cname]
        try:
            missing = logic.missing_arcs(lc)
            required = logic.required_arcs(lc)
        except IcmilError as e:
            items.append({"item": f"{cname} required arcs", "cell": cname, "value": None,
                          "passed": False, "reason": str(e)})
            continue
        for rel, out in required:
            msg = [m for m in missing if f" arc {rel}->{out} " in m]
            if msg:
                items.append({"item": f"{cname} {rel}->{out}", "cell": cname, "from_pin": rel,
                              "to_pin": out, "value": None, "passed": False, "reason": msg[0]})
    return items


def parse_tag(tag):
    m = re.fullmatch(r"([A-Za-z0-9]+)_([a-z]+)", tag or "")
    if not m:
        raise IcmilError(f"tag {tag!r} is not <CORNER>_<kind> (e.g. TT_extracted)")
    corner, kind = m.groups()
    spec.corner(corner)
    if kind not in kit.NETLIST_KINDS:
        raise IcmilError(f"tag {tag!r}: netlist kind {kind!r} is not one of {kit.NETLIST_KINDS}")
    return corner, kind


def evaluate(liberty, verilog_path, top, tag, timeout_s=DEFAULT_TIMEOUT_S):
    """Run both sides and compare. Returns (figure, limit, passed, items, summary, extra)."""
    limit = float(spec.accuracy()["dcalc_vs_opensta_rel"])
    check_derates()
    for what, p in (("Liberty", liberty), ("Verilog netlist", verilog_path)):
        if not Path(p).is_file():
            raise IcmilError(f"{what} not found: {p}")
    run_dir = tools.gates_dir() / f"{GATE}_{tag}"
    run_dir.mkdir(parents=True, exist_ok=True)
    rows = calc.run(liberty, verilog_path, top)
    calc.write_csv(rows, run_dir / "calc.csv")
    (run_dir / "calc.txt").write_text(calc.text_report(rows))
    sta = run_sta(liberty, verilog_path, top, run_dir, timeout_s)
    items, worst, passed = compare(rows, sta, limit)
    arc_items = required_arc_items(liberty, verilog_path, top)
    items = arc_items + items
    passed = passed and not arc_items
    n_bad = sum(not i["passed"] for i in items)
    worst_txt = "undecided" if worst is None else f"{100 * worst:.3g} %"
    first_bad = next((i for i in items if not i["passed"]), None)
    summary = (f"worst |calc-sta|/|sta| {worst_txt} over {len(items)} arc/edge/analysis items "
               f"(limit {100 * limit:g} %, Icmil specification [accuracy] dcalc_vs_opensta_rel); "
               f"{n_bad} failing" + (f", first {first_bad['item']}: {first_bad.get('reason')}"
                                     if first_bad else ""))
    extra = {"liberty": str(Path(liberty).resolve()), "verilog": str(Path(verilog_path).resolve()),
             "top": top, "run_dir": str(run_dir)}
    return worst, limit, passed, items, summary, extra


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m icmil.gates.dcalc",
                                 description="Icmil delay calculator vs OpenSTA report_dcalc")
    ap.add_argument("--liberty", required=True)
    ap.add_argument("--verilog", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--tag", required=True, help="<CORNER>_<kind>, names the result file")
    ap.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT_S,
                    help="OpenSTA time-out in seconds (a time-out fails the gate)")
    args = ap.parse_args(argv)
    try:
        corner, kind = parse_tag(args.tag)
    except IcmilError as e:
        print(f"{GATE}: FAIL: cannot run: {e}")
        return 1
    limit = None
    try:
        limit = float(spec.accuracy()["dcalc_vs_opensta_rel"])
        figure, limit, passed, items, summary, extra = evaluate(
            args.liberty, args.verilog, args.top, args.tag, args.timeout)
    except IcmilError as e:
        tools.write_result(GATE, corner, kind, None, limit, False, [], f"cannot run: {e}",
                           error=str(e))
        return 1
    tools.write_result(GATE, corner, kind, figure, limit, passed, items, summary, **extra)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
