"""Gate: the Icmil delay calculator (icmil/calc.py) against OpenSTA report_dcalc.

Both read the same Liberty and flat gate-level netlist with the Icmil specification [sta] values
(input transition on primary inputs, load on primary outputs, derates). For every timing arc,
edge pair and analysis (max, min) the calculator's delay, output slew, input slew and load are
compared with OpenSTA's: |calc - sta| / |sta| <= dcalc_vs_opensta_rel (Icmil specification,
[accuracy]). The gate fails on any OpenSTA Warning/Error line, any output line the parser does
not know, any stderr output, an arc present on one side only, a crash or a time-out.

`when` and default arcs (OpenSTA 3.1.0, read in its source and run here): OpenSTA makes one timing
edge per Liberty timing group, so a pin pair with `when` arcs and a default arc has several edges
(LibertyCell::findDefaultCondArcs marks the group without `when` "cond default"). With its Tcl
variable sta_cond_default_arcs_enabled at the default 1 every edge, the default one included,
takes part in the delay calculation and slew propagation (set to 0, the default edge's slew no
longer reaches the next stage). `report_dcalc -from P -to Q` prints one block per edge of the pair
(the loop of sta::report_dcalc_cmd over the from-vertex's out edges), each headed "Library:",
"Cell:", "Arc sense:", "Arc type:", and does not print the edge's `when`. sta/dcalc.tcl therefore
lists each pair's edges, in that loop's order, with OpenSTA's text of their `when` ($edge cond),
before its report_dcalc, and prints sta_cond_default_arcs_enabled (the gate requires 1: the
calculator counts every default arc). A `when` is compared by logic, not by text: the Liberty's
"A2 & !B1 & B2" and OpenSTA's "(A2*!B1)*B2" are read by the reference's parser
(icmil.reference.logic.parse_function) into the rows of the cell's truth table where they hold
(cond_resolver). An item is named "<instance>/<arc> <in_edge>-><out_edge> <analysis>", the arc as
the calculator names it (icmil.calc.ARC_NAME_RULE: "u4/A1->Y when A2 & B1 & !B2",
"u4/A1->Y (default)", "u2/A->Y").

Arcs a cell must have (cell_arc_items), derived from its functions by the reference's own logic,
per side state: an input that flips an output in one state of the other inputs needs one timing
group without `when` (item "<cell> <in>-><out>"); one that flips it in several states needs per
state a `when` arc holding in exactly that state with the state's sense ("<cell> <in>-><out>
when <state>") and a default arc whose sense is the states' common one or non_unate ("<cell>
<in>-><out> (default)"). Each missing or wrong one fails by name (both sides would otherwise agree
on its absence), as does a function or `when` that is missing or does not parse. The calculator
reads which table index is slew and which is load through judge.table_axes.

Netlist: given by --verilog/--top, or chosen for the library (choose_netlist, NETLISTS): the
first of tests/cases/dcalc_all_cells.v (every cell of the first list: the TT libraries),
dcalc_sample_ff_ss.v (NAND2, AOI22, XOR2, FAx1, INVx8, BUFx4: the FF and SS libraries CI builds) and
dcalc_small.v (INVx8, NAND2, OR2) whose cells are all in the library; a chosen netlist must then
instantiate every cell of the library, and the library must hold every cell it is built for.

The summary starts with the verdict figure: the largest |calc - sta| / |sta| over the items as a
fraction of dcalc_vs_opensta_rel, with its item; the worst relative and the worst absolute errors
(ps, fF) follow. No arc compared fails the gate.

Wires: with the netlist chosen, every SPEF the project commits (tests/cases/*.spef,
each with the netlist of the same stem and, where one exists, its SDC: spef_designs), or the one
given with --spef, is compared too. OpenSTA reads the netlist, its SDC, the gate's SDC and the
SPEF (read_spef, coupling capacitors grounded at factor 1) in two runs: under lumped_cap against
the calculator's lumped mode (icmil.calc), every arc, edge pair and analysis and every wire edge
(wire delay and receiver slew from get_property, sta/dcalc.tcl) judged at dcalc_vs_opensta_rel
like the arcs above (items "<design> lumped: ..."; measured there: lumped_cap gives every wire
no delay and each receiver its driver's slew); under dmp_ceff_elmore (OpenSTA's default) against
the calculator's Ceff mode (icmil.ceff), compared the same way with report_dcalc's "Driver
waveform slew" as the driver's slew and Ceff as the load, but as a figure, not a gate: its worst
and median relative error per arc and over the wires go to extra["spef"], to
build/reports/dcalc_ceff_<tag>_<design>.csv/.txt, and, while any of them misses
dcalc_vs_opensta_rel, to the result's "listed" rows (icmil.unmet prints them). A SPEF whose
netlist uses a cell the library lacks is listed, not compared, where the library was not built
for that cell (a corner's CI sample), and fails where it was or when given with --spef.

Result: build_dir()/gates/dcalc_<CORNER>_<kind>.json; run folder build_dir()/gates/dcalc_<tag>/
(SDC, OpenSTA log, the calculator's report CSV and text; per SPEF <design>_lumped/ and
<design>_ceff/ with the calculator's rows and wires and OpenSTA's log).
CLI: python -m icmil.gates.dcalc --liberty L [--verilog V --top T] --tag TT_extracted
                                 [--spef S [--spef-verilog V --spef-top T --spef-sdc F] | --no-spef]
"""
import argparse
import csv
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import REPO, IcmilError, build_dir, calc, kit, liberty_io, spec, spef, verilog
from ..reference import logic
from . import timed_path, tools

GATE = "dcalc"
TCL = REPO / "sta" / "dcalc.tcl"
DEFAULT_TIMEOUT_S = 300
QUANTITIES = ("delay_ps", "out_slew_ps", "in_slew_ps", "load_fF")
WIRE_QUANTITIES = ("wire_delay_ps", "receiver_slew_ps")      # with a SPEF, per wire edge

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
    rf"Driver waveform slew = {_NUM}",            # outside an arc block (in one it is read)
    rf"PVT scale factor = {_NUM}",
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
    """'1ns' -> its size in units of `base` (1e-12 for ps, 1e-15 for fF; 1 for ohm: '1kohm')."""
    m = re.fullmatch(r"(\d+(?:\.\d*)?)?([fpnum]?)(s|F)", text)
    if m:
        return float(m.group(1) or 1.0) * _PREFIX[m.group(2)] / base
    m = re.fullmatch(r"(\d+(?:\.\d*)?)?([kKM]?)ohm", text)
    if m and base == 1.0:
        return float(m.group(1) or 1.0) * {"": 1.0, "k": 1e3, "K": 1e3, "M": 1e6}[m.group(2)]
    raise IcmilError(f"OpenSTA output line {line_no}: unit {text!r} not read")


def parse_report(text):
    """Parse the output of sta/dcalc.tcl.

    Returns {(instance, from_pin, to_pin, cond, in_edge, out_edge, analysis): {'delay_ps',
    'out_slew_ps', 'in_slew_ps', 'load_fF'}}, scaled from the library units OpenSTA's report_units
    printed to ps and fF; cond is the edge's condition as OpenSTA prints it ("" for an edge without
    `when`). The blocks report_dcalc prints for one pin pair are given, in order, to the edges the
    script listed before it (ICMIL_EDGE lines); each block's "Arc sense:" must be its edge's sense.
    Raises IcmilError on any line it does not know, a block without delay, slew, input slew or
    load, a repeated block, more or fewer blocks than listed edges, missing units, a
    sta_cond_default_arcs_enabled other than 1, or a missing/contradicting end marker."""
    res = {}
    edges_seen = set()
    arc = None            # dict(inst, from, to, mm, n, edges [(sense, cond)], blocks, line)
    edge = None           # (sense, cond) of the block being read
    sub = None            # dict of the current edge block
    end = None
    units = None          # None before ICMIL_UNITS, dict while/after reading them
    in_units = False
    scale = {}
    cond_default = None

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

    def close_arc():
        if arc is None:
            return
        where = f"{arc['inst']}/{arc['from']} -> {arc['to']} {arc['mm']}"
        if len(arc["edges"]) != arc["n"]:
            raise IcmilError(f"OpenSTA listed {len(arc['edges'])} of {arc['n']} edges of {where}")
        if arc["blocks"] != arc["n"]:
            raise IcmilError(f"report_dcalc printed {arc['blocks']} blocks for the {arc['n']} "
                             f"timing edges of {where}")
        for k, (sense, cond) in enumerate(arc["edges"]):
            if not any(key[:4] == (arc["inst"], arc["from"], arc["to"], cond) and key[6] == arc["mm"]
                       for key in res):
                raise IcmilError(f"OpenSTA printed no edge for {where}"
                                 + (f" when {cond}" if cond else ""))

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
                scale = {"delay_ps": t, "out_slew_ps": t, "in_slew_ps": t, "load_fF": c,
                         "drvr_slew_ps": t, "c_near_fF": c, "c_far_fF": c, "ceff_fF": c,
                         "r_pi_ohm": units.get("resistance")}
                continue
            m = re.fullmatch(r"\s*(time|capacitance|resistance|voltage|current|power|distance)"
                             r"\s+(\S+)", line)
            if not m:
                raise IcmilError(f"OpenSTA output line {n} not read: {line!r}")
            if m.group(1) == "time":
                units["time"] = _unit_scale(m.group(2), 1e-12, n)
            elif m.group(1) == "capacitance":
                units["capacitance"] = _unit_scale(m.group(2), 1e-15, n)
            elif m.group(1) == "resistance":
                units["resistance"] = _unit_scale(m.group(2), 1.0, n)
            continue
        m = re.fullmatch(r"ICMIL_COND_DEFAULT (\S+)", line)
        if m and cond_default is None and arc is None:
            cond_default = m.group(1)
            if cond_default != "1":
                raise IcmilError(f"OpenSTA's sta_cond_default_arcs_enabled is {cond_default}: the "
                                 f"calculator counts every default arc as OpenSTA does at 1")
            continue
        m = re.fullmatch(r"ICMIL_ARC (\S+)/(\S+) (\S+)/(\S+) (max|min) (\d+)", line)
        if m:
            close_sub()
            close_arc()
            if not scale:
                raise IcmilError(f"OpenSTA output line {n}: arc report before the units")
            if cond_default is None:
                raise IcmilError(f"OpenSTA output line {n}: arc report before ICMIL_COND_DEFAULT")
            i1, fp, i2, tp, mm, count = m.groups()
            if i1 != i2:
                raise IcmilError(f"OpenSTA output line {n}: arc between two instances: {line!r}")
            if int(count) < 1:
                raise IcmilError(f"OpenSTA output line {n}: a pin pair without edges: {line!r}")
            arc = dict(inst=i1, **{"from": fp}, to=tp, mm=mm, n=int(count), edges=[], blocks=0)
            edge = None
            continue
        m = re.fullmatch(r"ICMIL_EDGE (\d+) (\S+) ?(.*)", line)
        if m and arc is not None and arc["blocks"] == 0:
            k, sense, cond = int(m.group(1)), m.group(2), m.group(3).strip()
            if k != len(arc["edges"]) + 1 or k > arc["n"]:
                raise IcmilError(f"OpenSTA output line {n}: edge {k} out of order: {line!r}")
            arc["edges"].append((sense, cond))
            edges_seen.add((arc["inst"], arc["from"], arc["to"], k))
            continue
        m = re.fullmatch(r"ICMIL_END (\d+)", line)
        if m:
            close_sub()
            close_arc()
            end = int(m.group(1))
            continue
        if arc is None:
            if line.strip():
                raise IcmilError(f"OpenSTA output line {n} not read: {line!r}")
            continue
        m = re.fullmatch(r"Library: \S+", line)
        if m:
            close_sub()
            if len(arc["edges"]) != arc["n"]:
                raise IcmilError(f"OpenSTA output line {n}: report before all {arc['n']} edges "
                                 f"of {arc['inst']}/{arc['from']} -> {arc['to']} were listed")
            arc["blocks"] += 1
            if arc["blocks"] > arc["n"]:
                raise IcmilError(f"OpenSTA output line {n}: more report_dcalc blocks than the "
                                 f"{arc['n']} edges of {arc['inst']}/{arc['from']} -> {arc['to']}")
            edge = arc["edges"][arc["blocks"] - 1]
            continue
        m = re.fullmatch(r"Arc sense: (\S+)", line)
        if m and sub is None and edge is not None:
            if m.group(1) != edge[0]:
                raise IcmilError(f"OpenSTA output line {n}: block {arc['blocks']} of "
                                 f"{arc['inst']}/{arc['from']} -> {arc['to']} has sense "
                                 f"{m.group(1)}, its listed edge {edge[0]}")
            continue
        m = re.fullmatch(r"(Cell|Arc type): \S+", line)
        if m and sub is None and edge is not None:
            continue
        m = re.fullmatch(r"(\S+) ([\^v]) -> (\S+) ([\^v])", line)
        if m:
            close_sub()
            fp, fe, tp, te = m.groups()
            if (fp, tp) != (arc["from"], arc["to"]) or edge is None:
                raise IcmilError(f"OpenSTA output line {n}: {line!r} inside the block of "
                                 f"{arc['inst']}/{arc['from']} -> {arc['to']}")
            key = (arc["inst"], arc["from"], arc["to"], edge[1], _EDGE[fe], _EDGE[te], arc["mm"])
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
            m = re.fullmatch(rf"Driver waveform slew = ({_NUM})", line)
            if m:
                put("drvr_slew_ps", float(m.group(1)), n)
                continue
            m = re.fullmatch(rf"Pi model C2=({_NUM}) Rpi=({_NUM}) C1=({_NUM}), Ceff=({_NUM})", line)
            if m:
                if scale.get("r_pi_ohm") is None:
                    raise IcmilError(f"OpenSTA output line {n}: a pi model without the "
                                     f"resistance unit")
                for k, v in zip(("c_near_fF", "r_pi_ohm", "c_far_fF", "ceff_fF"), m.groups()):
                    put(k, float(v), n)
                continue
        if any(p.fullmatch(line) for p in _KNOWN):
            continue
        raise IcmilError(f"OpenSTA output line {n} not read: {line!r}")
    close_sub()
    if end is None:
        raise IcmilError("OpenSTA output has no end marker (ICMIL_END): cut short")
    if end != len(edges_seen):
        raise IcmilError(f"OpenSTA counted {end} timing edges but reported {len(edges_seen)}")
    if not res:
        raise IcmilError("OpenSTA reported no arc")
    return res


def run_sta(liberty, verilog_path, top, run_dir, timeout_s=DEFAULT_TIMEOUT_S):
    """Run sta/dcalc.tcl and parse its report (see sta_output and parse_report)."""
    return parse_report(sta_output(liberty, verilog_path, top, run_dir, timeout_s))


def sta_output(liberty, verilog_path, top, run_dir, timeout_s=DEFAULT_TIMEOUT_S, spef_path=None,
               calculator=None, design_sdc=None):
    """Run sta/dcalc.tcl; returns its stdout. IcmilError when OpenSTA is missing, fails,
    times out, writes to stderr or prints any Warning/Error line. spef_path, calculator and
    design_sdc: the netlist's SPEF, the delay calculator and the netlist's own SDC (sta/dcalc.tcl)."""
    tools.require_tool("sta")
    if not TCL.is_file():
        raise IcmilError(f"OpenSTA script not found: {TCL}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sdc = run_dir / "icmil_dcalc.sdc"
    sdc.write_text(sdc_text())
    env = {"ICMIL_DCALC_LIBERTY": Path(liberty).resolve(),
           "ICMIL_DCALC_VERILOG": Path(verilog_path).resolve(),
           "ICMIL_DCALC_TOP": top, "ICMIL_DCALC_SDC": sdc.resolve(),
           "ICMIL_DCALC_SPEF": Path(spef_path).resolve() if spef_path else "",
           "ICMIL_DCALC_CALCULATOR": calculator or "",
           "ICMIL_DCALC_DESIGN_SDC": Path(design_sdc).resolve() if design_sdc else ""}
    for k in ("ICMIL_DCALC_SPEF", "ICMIL_DCALC_DESIGN_SDC"):
        if env[k] and not Path(env[k]).is_file():
            raise IcmilError(f"{k[12:].lower()} file not found: {env[k]}")
    run = tools.run_tool(["sta", "-no_init", "-no_splash", "-exit", TCL], cwd=run_dir,
                         timeout_s=timeout_s, env=env, log_path=run_dir / "sta.log")
    why = tools.run_failure(run, "OpenSTA")
    problems = tools.problem_lines(run.output, redact=[str(v) for v in env.values() if str(v)]
                                   + [str(TCL)])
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
    """(instance, from_pin, to_pin, when text or "", in_edge, out_edge, analysis) of a row."""
    return (r["instance"], r["from_pin"], r["to_pin"], r.get("when") or "", r["in_edge"],
            r["out_edge"], r["analysis"])


def cond_resolver(lib_cells, mod):
    """canon(instance, text): a condition compared by logic, not by text. "" (no `when`) gives
    (); a `when` gives ("when", rows...) with the rows of the instance's cell's input truth table
    (first input most significant) where it holds, read by the reference's own parser
    (icmil.reference.logic.parse_function): the Liberty text "A2 & B1 & !B2" and OpenSTA's
    "(A2*B1)*!B2" are the same condition. IcmilError for a text that does not parse or names a
    pin that is no input of the cell."""
    cell_of = {i.name: i.cell for i in mod.instances}
    memo = {}

    def canon(instance, text):
        text = (text or "").strip()
        if not text:
            return ()
        cname = cell_of.get(instance)
        if cname is None or cname not in lib_cells:
            raise IcmilError(f"condition {text!r} of instance {instance}: its cell is unknown")
        if (cname, text) in memo:
            return memo[(cname, text)]
        ins = [q for q, d in lib_cells[cname]["pins"].items() if d.get("direction") == "input"]
        e = logic.parse_function(text)
        stray = [q for q in e.pins() if q not in ins]
        if stray:
            raise IcmilError(f"{cname}: condition {text!r} names {', '.join(stray)}, not an "
                             f"input pin of the cell")
        rows = tuple(k for k, bits in enumerate(itertools.product((0, 1), repeat=len(ins)))
                     if e.evaluate(dict(zip(ins, bits))))
        memo[(cname, text)] = ("when",) + rows
        return memo[(cname, text)]
    return canon


def _label(k, calc_row=None):
    if calc_row is not None and calc_row.get("arc"):
        return calc_row["arc"]
    return f"{k[1]}->{k[2]}" + (f" when {k[3]}" if k[3] else "")


def compare(calc_rows, sta, limit, canon=None):
    """Items (one per arc, edge pair and analysis), worst relative error, passed.

    Rows and OpenSTA blocks are paired by instance, pins, condition, edges and analysis; the
    condition through canon(instance, text) (cond_resolver: by logic), or by its text where canon
    is None. An item is named "<instance>/<arc> <in_edge>-><out_edge> <analysis>", the arc as the
    calculator names it (icmil.calc.ARC_NAME_RULE)."""
    canon = canon or (lambda inst, text: text or "")
    items = []
    calc_by, calc_raw = {}, {}
    for r in calc_rows:
        raw = row_key(r)
        k = raw[:3] + (canon(raw[0], raw[3]),) + raw[4:]
        if k in calc_by:
            raise IcmilError(f"calculator gave {calc_raw[k]} twice"
                             + (f" (and {raw})" if raw != calc_raw[k] else ""))
        calc_by[k], calc_raw[k] = r, raw
    sta_by, sta_raw = {}, {}
    for raw, v in sta.items():
        k = raw[:3] + (canon(raw[0], raw[3]),) + raw[4:]
        if k in sta_by:
            raise IcmilError(f"OpenSTA gave {sta_raw[k]} twice"
                             + (f" (and {raw})" if raw != sta_raw[k] else ""))
        sta_by[k], sta_raw[k] = v, raw
    worst, n_compared = 0.0, 0

    def order(k):
        return (k[0], k[1], k[2], str(k[3]), k[4], k[5], k[6])
    for k in sorted(set(calc_by) | set(sta_by), key=order):
        c = calc_by.get(k)
        raw = calc_raw.get(k) or sta_raw.get(k)
        label = _label(raw, c)
        name = f"{k[0]}/{label} {k[4]}->{k[5]} {k[6]}"
        item = {"item": name, "instance": k[0], "from_pin": k[1], "to_pin": k[2],
                "when": raw[3], "arc": label, "in_edge": k[4], "out_edge": k[5], "analysis": k[6]}
        if c is not None:
            for f in ("cell", "timing_sense", "default"):
                if f in c:
                    item[f] = c[f]
        if k in sta_raw:
            item["sta_cond"] = sta_raw[k][3]
        if k not in sta_by or k not in calc_by:
            item.update(value=None, passed=False,
                        reason="missing in OpenSTA report" if k not in sta_by else "missing in calculator")
            items.append(item)
            continue
        s = sta_by[k]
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
        n_compared += 1
        items.append(item)
    passed = n_compared > 0 and all(i["passed"] for i in items)
    # no pair compared: no worst error (None), not 0
    return items, (None if math.isinf(worst) or not n_compared else worst), passed


TIME_QUANTITIES = ("delay_ps", "out_slew_ps", "in_slew_ps", "wire_delay_ps", "receiver_slew_ps")


def verdict_figures(items, limit):
    """The summary's figures over the compared items: the largest |calc - sta| / |sta| as a
    fraction of the bound `limit` (the verdict figure; "undecided" where OpenSTA gives 0 and the
    calculator does not), the worst relative error, and the worst absolute error in ps (delay and
    slews) and in fF (load), each with its item."""
    out = dict(worst_ratio_to_limit=None, worst_ratio_item=None, undecided_item=None,
               worst_abs_ps=None, worst_abs_ps_item=None, worst_abs_fF=None,
               worst_abs_fF_item=None)
    for i in items:
        qs = [q for q in QUANTITIES + WIRE_QUANTITIES if isinstance(i.get(q), dict)]
        if not qs:
            continue
        if any(i[q]["rel"] is None for q in qs) and out["undecided_item"] is None:
            out["undecided_item"] = i["item"]
        v = i.get("value")
        if v is not None and (out["worst_ratio_to_limit"] is None
                              or v / limit > out["worst_ratio_to_limit"]):
            out["worst_ratio_to_limit"], out["worst_ratio_item"] = v / limit, i["item"]
        for q in qs:
            d = abs(i[q]["calc"] - i[q]["sta"])
            unit = "ps" if q in TIME_QUANTITIES else "fF"
            if out[f"worst_abs_{unit}"] is None or d > out[f"worst_abs_{unit}"]:
                out[f"worst_abs_{unit}"], out[f"worst_abs_{unit}_item"] = d, f"{i['item']} {q}"
    return out


def verdict_summary(vf, worst):
    """The first words of a summary: the verdict figure with its item, the worst relative and
    the worst absolute errors (vf: verdict_figures)."""
    if vf["undecided_item"]:
        head = (f"largest error/bound undecided ({vf['undecided_item']}; OpenSTA gives 0 where "
                f"the calculator does not)")
    else:
        head = tools.verdict_text(vf["worst_ratio_to_limit"], vf["worst_ratio_item"])
    rel = ("n/a" if worst is None else f"{100 * worst:.3g} %"
           + (f" ({vf['worst_ratio_item']})" if vf["worst_ratio_item"] else ""))
    absl = ", ".join(f"{vf[f'worst_abs_{u}']:.4g} {u} ({vf[f'worst_abs_{u}_item']})"
                     for u in ("ps", "fF") if vf[f"worst_abs_{u}"] is not None) or "n/a"
    return f"{head}; worst relative |calc-sta|/|sta| {rel}; worst absolute {absl}"


# ----------------------------------------------------------------------------- required arcs

def _state_text(state):
    """{pin: bit} -> 'A2 & B1 & !B2' (the pins in the cell's input order)."""
    return " & ".join(q if b else f"!{q}" for q, b in state.items())


def _truth(expr, pins):
    """The rows (first pin most significant) where expr holds, over every assignment of pins."""
    return frozenset(k for k, bits in enumerate(itertools.product((0, 1), repeat=len(pins)))
                     if expr.evaluate(dict(zip(pins, bits))))


def required_arcs_of(cname, lib_cell):
    """What the cell's functions require, read by the reference's own logic
    (icmil.reference.logic.parse_function): [(output, input, states, function text)] for every
    output and every input whose flip flips it in some state of the other inputs; states =
    [(state {side pin: bit}, positive)] in binary count order (the first side input most
    significant), positive when the output follows the input. IcmilError for a cell without an
    output, an output without a function, or a function that does not parse or names a pin that
    is no input of the cell."""
    pins = lib_cell.get("pins", {})
    ins = [q for q, d in pins.items() if d.get("direction") == "input"]
    outs = [q for q, d in pins.items() if d.get("direction") in ("output", "inout")]
    if not outs:
        raise IcmilError(f"{cname}: no output pin: the arcs it must have are unknown")
    req = []
    for out in outs:
        func = pins[out].get("function")
        if func is None or str(func).strip() == "":
            raise IcmilError(f"{cname}: output {out} has no function: the arcs it must have are unknown")
        e = logic.parse_function(str(func))
        stray = [q for q in e.pins() if q not in ins]
        if stray:
            raise IcmilError(f"{cname}: function of {out} ({func}) names {', '.join(stray)}, "
                             f"not an input pin of the cell")
        for pin in ins:
            side = [q for q in ins if q != pin]
            states = []
            for bits in itertools.product((0, 1), repeat=len(side)):
                st = dict(zip(side, bits))
                lo, hi = e.evaluate({**st, pin: 0}), e.evaluate({**st, pin: 1})
                if lo != hi:
                    states.append((st, hi == 1))
            if states:
                req.append((out, pin, states, str(func)))
    return req


def cell_arc_items(cname, lib_cell):
    """Failed items, one per arc the cell's functions require that the cell does not have:
    - an input that flips an output in ONE side state: one timing group without `when`
      (item "<cell> <in>-><out>");
    - an input that flips it in several states: per state a `when` arc whose condition holds in
      exactly that state (compared by logic: icmil.reference.logic reads the `when`) and whose
      timing_sense is the state's (positive_unate where the output follows the input), item
      "<cell> <in>-><out> when <state>"; and one default arc without `when`, whose sense is the
      states' common sense or non_unate where they differ, item "<cell> <in>-><out> (default)".
    A `when` that does not parse or names a pin that is no input fails its pin pair."""
    items = []
    try:
        req = required_arcs_of(cname, lib_cell)
    except IcmilError as e:
        return [{"item": f"{cname} required arcs", "cell": cname, "value": None,
                 "passed": False, "reason": str(e)}]
    ins = [q for q, d in lib_cell["pins"].items() if d.get("direction") == "input"]
    for out, pin, states, func in req:
        arcs = [a for a in lib_cell.get("arcs", [])
                if a.get("pin") == out and pin in str(a.get("related_pin") or "").split()]
        dep = f"arc {pin}->{out} (function {out} = {func} depends on {pin})"

        def fail(label, reason, **kw):
            items.append({"item": f"{cname} {label}", "cell": cname, "from_pin": pin, "to_pin": out,
                          "value": None, "passed": False, "reason": reason, **kw})
        sense_of = {True: "positive_unate", False: "negative_unate"}
        if not arcs:
            if len(states) == 1:
                fail(f"{pin}->{out}", f"{dep} has no timing group")
            else:
                for st, pos in states:
                    fail(f"{pin}->{out} when {_state_text(st)}",
                         f"{dep} has no timing group: no `when` arc for the state "
                         f"{_state_text(st)}", when=_state_text(st))
                fail(f"{pin}->{out} (default)", f"{dep} has no timing group: no default arc")
            continue
        plain = [a for a in arcs if a.get("when") is None]
        if len(states) == 1:
            st, pos = states[0]
            if not plain:
                fail(f"{pin}->{out}", f"{dep} in one state ({_state_text(st) or 'no side input'}): "
                     f"it needs a timing group without `when`; the cell has only `when` arcs")
            elif all(a.get("timing_sense") != sense_of[pos] for a in plain):
                fail(f"{pin}->{out}", f"{dep}: timing_sense "
                     f"{', '.join(sorted({str(a.get('timing_sense')) for a in plain}))}; the "
                     f"function gives {sense_of[pos]}")
            continue
        truths = []
        for a in arcs:
            if a.get("when") is None:
                continue
            try:
                e = logic.parse_function(str(a["when"]))
                stray = [q for q in e.pins() if q not in ins]
                if stray:
                    raise IcmilError(f"names {', '.join(stray)}, not an input pin")
                truths.append((_truth(e, ins), a))
            except IcmilError as err:
                fail(f"{pin}->{out} when {a['when']}", f"`when` {a['when']!r} of arc {pin}->{out} "
                     f"does not read: {err}", when=a["when"])
        for st, pos in states:
            want = _truth(logic.parse_function(_state_text(st)), ins)
            hits = [a for t, a in truths if t == want]
            label = f"{pin}->{out} when {_state_text(st)}"
            if not hits:
                fail(label, f"{dep} in {len(states)} states; no `when` arc holds in exactly the "
                            f"state {_state_text(st)}", when=_state_text(st))
            elif all(a.get("timing_sense") != sense_of[pos] for a in hits):
                fail(label, f"`when` arc {hits[0]['when']!r}: timing_sense "
                            f"{hits[0].get('timing_sense')}; in that state the output "
                            f"{'follows' if pos else 'inverts'} {pin} ({sense_of[pos]})",
                     when=_state_text(st))
        senses = {sense_of[pos] for _, pos in states}
        want_sense = senses.pop() if len(senses) == 1 else "non_unate"
        if not plain:
            fail(f"{pin}->{out} (default)", f"{dep} in {len(states)} states; no default arc "
                                            f"(a timing group without `when`)")
        elif all(a.get("timing_sense") != want_sense for a in plain):
            fail(f"{pin}->{out} (default)", f"default arc: timing_sense "
                 f"{', '.join(sorted({str(a.get('timing_sense')) for a in plain}))}; the states' "
                 f"senses give {want_sense}")
    return items


def required_arc_items(liberty, verilog_path, top):
    """Failed items, one per arc a cell of the netlist must have (cell_arc_items) that the
    Liberty lacks, or per cell whose functions cannot be read."""
    lib = liberty_io.read_file(liberty)
    mod = verilog.read_file(verilog_path, top)
    items = []
    for cname in sorted({i.cell for i in mod.instances}):
        if cname not in lib["cells"]:
            continue                    # the calculator names a cell missing from the Liberty
        items += cell_arc_items(cname, lib["cells"][cname])
    return items


# ----------------------------------------------------------------------------- netlists

# The calculator's netlists, (file under tests/cases, top), in the order they are tried; each
# instantiates only cells of the specification's first list. The gate uses the first whose cells
# are all in the library (every library the gate reads: one here, every corner's in the
# multi-corner session):
#   dcalc_all_cells.v     every cell of the first list (the TT libraries: nine cells)
#   dcalc_sample_ff_ss.v  NAND2, AOI22, XOR2, FAx1, INVx8, BUFx4 (what CI builds at FF and SS: the Icmil
#                         specification's [ci] fresh_sample_FF_SS and icmil.unmet.MAPPING_CELLS; also
#                         the multi-corner session over TT, FF, SS)
#   dcalc_small.v         INVx8, NAND2, OR2 (the older three-cell libraries and test libraries)
NETLISTS = (("dcalc_all_cells.v", "dcalc_all_cells"),
            ("dcalc_sample_ff_ss.v", "dcalc_sample_ff_ss"),
            ("dcalc_small.v", "dcalc_small"))


def netlist_cells(path, top):
    return sorted({i.cell for i in verilog.read_file(path, top).instances})


def choose_netlist(cell_sets, cases_dir=None):
    """(path, top, cells) of the first netlist of NETLISTS whose cells are in every one of
    cell_sets (the cells of each library read); IcmilError naming the cells when none is."""
    cases = Path(cases_dir) if cases_dir else REPO / "tests" / "cases"
    common = set.intersection(*[set(c) for c in cell_sets]) if cell_sets else set()
    tried = []
    for name, top in NETLISTS:
        path = cases / name
        if not path.is_file():
            raise IcmilError(f"dcalc netlist not found: {path}")
        cells = netlist_cells(path, top)
        if set(cells) <= common:
            return path, top, cells
        tried.append(f"{name} (needs {', '.join(sorted(set(cells) - common))})")
    raise IcmilError(f"no dcalc netlist has its cells in the library ({', '.join(sorted(common)) or 'none'}):"
                     f" {'; '.join(tried)}")


def declared_items(liberty, lib_cells):
    """Failed items, one per cell the library is built for (its Makefile header comment, else the
    Makefile's default list: icmil.gates.timed_path.declared_cells) that it does not hold."""
    declared, where = timed_path.declared_cells(Path(liberty).read_text())
    return [{"item": f"{c} not in the Liberty", "cell": c, "value": None, "passed": False,
             "reason": f"the library is built for {c} ({where}) but holds no cell {c}"}
            for c in declared if c not in lib_cells]


def coverage_items(lib_cells, used, netlist_name):
    """Failed items, one per cell of the library that the chosen netlist does not instantiate
    (its arcs would go unchecked)."""
    return [{"item": f"{c} not in the dcalc netlist", "cell": c, "value": None, "passed": False,
             "reason": f"cell {c} of the library is instantiated by no instance of {netlist_name}: "
                       f"its arcs are not compared"}
            for c in sorted(set(lib_cells) - set(used))]


def parse_tag(tag):
    m = re.fullmatch(r"([A-Za-z0-9]+)_([a-z]+)", tag or "")
    if not m:
        raise IcmilError(f"tag {tag!r} is not <CORNER>_<kind> (e.g. TT_extracted)")
    corner, kind = m.groups()
    spec.corner(corner)
    if kind not in kit.NETLIST_KINDS:
        raise IcmilError(f"tag {tag!r}: netlist kind {kind!r} is not one of {kit.NETLIST_KINDS}")
    return corner, kind


# ----------------------------------------------------------------------------- wires (SPEF)

# The calculator's wire mode -> the OpenSTA delay calculator it is compared with.
CALCULATORS = {"lumped": "lumped_cap", "ceff": "dmp_ceff_elmore"}


@dataclass
class SpefDesign:
    """A netlist with its SPEF (and its own SDC, or None)."""
    name: str
    verilog: Path
    top: str
    spef: Path
    sdc: Path = None


def spef_design(spef_path, verilog_path=None, top=None, sdc=None):
    """The SpefDesign of a SPEF: the netlist given or the .v of the same stem beside it, its top
    given or its one module, the SDC given or the .sdc of the same stem where one exists."""
    sp = Path(spef_path)
    if not sp.is_file():
        raise IcmilError(f"SPEF not found: {sp}")
    v = Path(verilog_path) if verilog_path else sp.with_suffix(".v")
    if not v.is_file():
        raise IcmilError(f"{sp.name}: its netlist {v} is not there")
    if top is None:
        mods = verilog.parse_text(v.read_text(), str(v))
        if len(mods) != 1:
            raise IcmilError(f"{v.name}: {len(mods)} modules; one (the top of {sp.name}) expected")
        top = next(iter(mods))
    if sdc is None and sp.with_suffix(".sdc").is_file():
        sdc = sp.with_suffix(".sdc")
    return SpefDesign(sp.stem, v, top, sp, Path(sdc) if sdc else None)


def spef_designs(cases_dir=None):
    """Every SPEF the project commits in tests/cases (*.spef), each with the netlist of the same
    stem (.v, one module) and its SDC of the same stem where one exists (spef_design)."""
    cases = Path(cases_dir) if cases_dir else REPO / "tests" / "cases"
    return [spef_design(p) for p in sorted(cases.glob("*.spef"))]


def split_wires(text):
    """(the text without the wire block and the calculator line, {(driver, receiver, edge,
    analysis): (wire delay ps, receiver slew ps)}, the calculator OpenSTA was set to or None) of
    sta/dcalc.tcl's output; IcmilError on a wire line that does not read."""
    keep, wires, calculator = [], {}, None
    inside, seen = False, False
    order = (("max", "rise"), ("max", "fall"), ("min", "rise"), ("min", "fall"))
    for n, line in enumerate(text.splitlines(), 1):
        if line == "ICMIL_WIRES":
            if seen:
                raise IcmilError(f"OpenSTA output line {n}: a second wire block")
            inside = seen = True
            continue
        if line == "ICMIL_WIRES_END":
            if not inside:
                raise IcmilError(f"OpenSTA output line {n}: wire block end without its start")
            inside = False
            continue
        m = re.fullmatch(r"ICMIL_CALCULATOR (\S+)", line)
        if m:
            if calculator is not None:
                raise IcmilError(f"OpenSTA output line {n}: the calculator named twice")
            calculator = m.group(1)
            continue
        if inside:
            parts = line.split()
            if len(parts) != 11 or parts[0] != "ICMIL_WIRE" or not all(
                    re.fullmatch(_NUM, x) for x in parts[3:]):
                raise IcmilError(f"OpenSTA output line {n}: wire line not read: {line!r}")
            vals = [float(x) for x in parts[3:]]
            for k, (an, e) in enumerate(order):
                key = (parts[1], parts[2], e, an)
                if key in wires:
                    raise IcmilError(f"OpenSTA output line {n}: wire {parts[1]} -> {parts[2]} twice")
                wires[key] = (vals[k], vals[4 + k])
            continue
        keep.append(line)
    if inside:
        raise IcmilError("OpenSTA output: the wire block has no end (cut short)")
    return "\n".join(keep) + "\n", wires, calculator


def compare_wires(calc_wires, sta_wires, limit):
    """Items, one per driver, receiver, edge and analysis: the calculator's wire delay and
    receiver slew (calc.calculate's wire_rows) against OpenSTA's (split_wires), each judged by
    judge() at `limit`; a wire on one side only fails."""
    by = {}
    for r in calc_wires:
        k = (r["driver"], r["receiver"], r["edge"], r["analysis"])
        if k in by:
            raise IcmilError(f"calculator gave wire {k} twice")
        by[k] = r
    items = []
    for k in sorted(set(by) | set(sta_wires)):
        d, rcv, e, an = k
        it = {"item": f"wire {d} -> {rcv} {e} {an}", "driver": d, "receiver": rcv, "edge": e,
              "analysis": an}
        if k not in by or k not in sta_wires:
            it.update(value=None, passed=False, reason="missing in OpenSTA" if k not in sta_wires
                      else "missing in calculator")
            items.append(it)
            continue
        ok_all, vals = True, []
        for q, sv in zip(WIRE_QUANTITIES, sta_wires[k]):
            cv = by[k][q]
            r, ok = judge(cv, sv, limit)
            it[q] = {"calc": cv, "sta": sv, "rel": r, "passed": ok}
            ok_all &= ok
            vals.append(math.inf if r is None else r)
        v = max(vals)
        it["value"] = None if math.isinf(v) else v
        it["passed"] = ok_all
        if not ok_all:
            it["reason"] = "outside limit: " + ", ".join(q for q in WIRE_QUANTITIES
                                                         if not it[q]["passed"])
        items.append(it)
    return items


def _median(xs):
    xs = sorted(xs)
    if not xs:
        return None
    m = len(xs) // 2
    return xs[m] if len(xs) % 2 else 0.5 * (xs[m - 1] + xs[m])


def _pct(x):
    return "n/a" if x is None else f"{100 * x:.3g} %"


def ceff_figures(arc_items, wire_items):
    """The Ceff mode's distance from dmp_ceff_elmore: per arc item its largest relative error
    over delay, driver slew, input slew and Ceff (item "value"); worst and median over the arc
    items, per quantity, and over the wires (wire delay and receiver slew, relative and in ps)."""
    def stats(vals):
        vals = [v for v in vals if v is not None]
        return {"worst": max(vals) if vals else None, "median": _median(vals), "n": len(vals)}
    out = {"arc": stats([i.get("value") for i in arc_items]),
           "not_compared": sum(1 for i in arc_items + wire_items if i.get("value") is None)}
    worst_item = max((i for i in arc_items if i.get("value") is not None),
                     key=lambda i: i["value"], default=None)
    out["arc"]["worst_item"] = worst_item["item"] if worst_item else None
    for q in QUANTITIES:
        out[q] = stats([i[q]["rel"] for i in arc_items if isinstance(i.get(q), dict)])
    for q in WIRE_QUANTITIES:
        out[q] = stats([i[q]["rel"] for i in wire_items if isinstance(i.get(q), dict)])
        out[q]["worst_abs_ps"] = max((abs(i[q]["calc"] - i[q]["sta"]) for i in wire_items
                                      if isinstance(i.get(q), dict)), default=None)
    return out


def _prefix(items, name):
    for i in items:
        i["item"] = f"{name}: {i['item']}"
        i["design"] = name.split(" ")[0]
    return items


def _cells_of_wires(items, mod):
    """A wire item's cell: its driver's (a primary input drives none)."""
    cell_of = {i.name: i.cell for i in mod.instances}
    for it in items:
        inst = it.get("driver", "").rsplit("/", 1)[0] if "/" in it.get("driver", "") else None
        if inst in cell_of:
            it["cell"] = cell_of[inst]
    return items


def ceff_report(design, tag, items, wires, figs, limit):
    """build/reports/dcalc_ceff_<tag>_<design>.csv (one row per arc item and wire item) and .txt
    (the figures); returns the text path."""
    out = build_dir() / "reports"
    out.mkdir(parents=True, exist_ok=True)
    stem = out / f"dcalc_ceff_{tag}_{design.name}"
    qs = QUANTITIES + WIRE_QUANTITIES
    with open(stem.with_suffix(".csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["item", "largest_rel"] + [f"{q}_{x}" for q in qs for x in ("calc", "sta", "rel")])
        for i in items + wires:
            row = [i["item"], "" if i.get("value") is None else f"{i['value']:.6g}"]
            for q in qs:
                d = i.get(q)
                row += ([f"{d['calc']:.6g}", f"{d['sta']:.6g}",
                         "" if d["rel"] is None else f"{d['rel']:.6g}"]
                        if isinstance(d, dict) else ["", "", ""])
            w.writerow(row)
    a = figs["arc"]
    lines = [
        f"Icmil calculator, Ceff mode (icmil.ceff) against OpenSTA dmp_ceff_elmore (report_dcalc, "
        f"wire edges), {design.name} ({design.verilog.name}, {design.spef.name}), {tag}",
        f"a figure, not a gate; the aim is {100 * limit:g} % (Icmil specification [accuracy] "
        f"dcalc_vs_opensta_rel)",
        f"arc rows: {a['n']}; largest relative error per row over delay, driver slew, input slew "
        f"and Ceff: worst {_pct(a['worst'])} ({a['worst_item']}), median {_pct(a['median'])}",
    ]
    for q in QUANTITIES:
        lines.append(f"  {q:18} worst {_pct(figs[q]['worst'])}, median {_pct(figs[q]['median'])}")
    for q in WIRE_QUANTITIES:
        lines.append(f"wires {q:16} worst {_pct(figs[q]['worst'])}, median "
                     f"{_pct(figs[q]['median'])}, worst absolute "
                     + ("n/a" if figs[q]["worst_abs_ps"] is None else f"{figs[q]['worst_abs_ps']:.4g} ps")
                     + f" ({figs[q]['n']} wires)")
    lines.append(f"not compared (on one side only or undecided): {figs['not_compared']}")
    stem.with_suffix(".txt").write_text("\n".join(lines) + "\n")
    return stem.with_suffix(".txt")


def run_spef_design(liberty, lib, design, tag, run_dir, timeout_s, limit):
    """The calculator against OpenSTA on a netlist with its SPEF. Returns (gated items: lumped
    mode vs lumped_cap, every arc and wire; the Ceff figures (ceff_figures) or None; listed rows).
    Gated items are named "<design> lumped: <item>"."""
    mod = verilog.read_file(design.verilog, design.top)
    spf = spef.read_file(design.spef)
    clib = calc.Library(liberty)
    canon = cond_resolver(lib["cells"], mod)
    out = {}
    for mode, calculator in CALCULATORS.items():
        sub = Path(run_dir) / f"{design.name}_{mode}"
        wr = []
        rows = calc.calculate(clib, mod, parasitics=spf, mode=mode, wire_rows=wr)
        calc.write_csv(rows, sub / "calc.csv", calc.COLUMNS + calc.WIRE_COLUMNS)
        calc.write_csv(wr, sub / "calc_wires.csv", calc.WIRE_ROW_COLUMNS)
        text = sta_output(liberty, design.verilog, design.top, sub, timeout_s, design.spef,
                          calculator, design.sdc)
        rest, sta_w, named = split_wires(text)
        if named != calculator:
            raise IcmilError(f"OpenSTA ran with delay calculator {named}, not {calculator}")
        sta = parse_report(rest)
        if mode == "ceff":
            sta = {k: (dict(v, out_slew_ps=v["drvr_slew_ps"]) if "drvr_slew_ps" in v else v)
                   for k, v in sta.items()}
        items, _, _ = compare(rows, sta, limit, canon)
        wires = _cells_of_wires(compare_wires(wr, sta_w, limit), mod)
        out[mode] = (items, wires)
    gated = _prefix(out["lumped"][0] + out["lumped"][1], f"{design.name} lumped")
    c_items, c_wires = out["ceff"]
    figs = ceff_figures(c_items, c_wires)
    figs["report"] = str(ceff_report(design, tag, c_items, c_wires, figs, limit))
    listed = []
    worst = [figs["arc"]["worst"]] + [figs[q]["worst"] for q in WIRE_QUANTITIES]
    if figs["not_compared"] or any(w is None or w > limit for w in worst):
        listed.append({"name": f"{design.name} Ceff mode vs OpenSTA dmp_ceff_elmore",
                       "why": (f"a figure, not a gate (aim {100 * limit:g} %): per arc the largest "
                               f"relative error over delay, driver slew, input slew and Ceff, worst "
                               f"{_pct(figs['arc']['worst'])} ({figs['arc']['worst_item']}), median "
                               f"{_pct(figs['arc']['median'])} over {figs['arc']['n']} arc rows; "
                               f"wire delay worst {_pct(figs['wire_delay_ps']['worst'])}, receiver "
                               f"slew worst {_pct(figs['receiver_slew_ps']['worst'])}"
                               + (f"; {figs['not_compared']} not compared" if figs['not_compared']
                                  else "")
                               + f" (report {Path(figs['report']).name})")})
    return gated, figs, listed


def select_spef_designs(designs, lib_cells, liberty, given):
    """(designs to run, failed items, listed rows): a design whose cells the library all holds
    runs; one with a cell the library lacks fails when the design was given (--spef) or the
    library was built for that cell, and is listed, not compared, when the library was not built
    for it (a corner's CI sample)."""
    declared, where = timed_path.declared_cells(Path(liberty).read_text())
    run, failed, listed = [], [], []
    for d in designs:
        cells = {i.cell for i in verilog.read_file(d.verilog, d.top).instances}
        missing = sorted(cells - set(lib_cells))
        if not missing:
            run.append(d)
        elif given or any(c in declared for c in missing):
            failed.append({"item": f"{d.name} cells", "design": d.name, "value": None,
                           "passed": False, "reason": f"{d.verilog.name} uses {', '.join(missing)}, "
                           f"not in the Liberty" + ("" if given else f" (built for them: {where})")})
        else:
            listed.append({"name": f"{d.name} with SPEF: not compared at this corner",
                           "why": f"{d.verilog.name} uses {', '.join(missing)}, which this library "
                                  f"was not built for ({where})"})
    return run, failed, listed


def evaluate(liberty, verilog_path, top, tag, timeout_s=DEFAULT_TIMEOUT_S, spef_list=None):
    """Run both sides and compare. Returns (figure, limit, passed, items, summary, extra).

    verilog_path None: the netlist is chosen by choose_netlist from the library's cells; every
    cell of the library that it does not instantiate fails (coverage_items), as does every cell
    the library is built for and lacks (declared_items). A netlist given is used as it is; the
    library's cells it leaves out are named in extra["cells_not_in_netlist"].
    Wires: spef_list (SpefDesign list; None with a chosen netlist: every SPEF the project commits,
    spef_designs(); None with a netlist given: none) are compared too: the calculator's lumped
    mode against lumped_cap (gated items, every arc and wire, "<design> lumped: ..."), and its
    Ceff mode against dmp_ceff_elmore (a figure: extra["spef"], the result's "listed" rows while it
    misses the limit, and build/reports/dcalc_ceff_<tag>_<design>.csv/.txt)."""
    limit = float(spec.accuracy()["dcalc_vs_opensta_rel"])
    check_derates()
    if not Path(liberty).is_file():
        raise IcmilError(f"Liberty not found: {liberty}")
    lib = liberty_io.read_file(liberty)
    chosen = verilog_path is None
    given_spef = spef_list is not None
    if chosen:
        verilog_path, top, _ = choose_netlist([set(lib["cells"])])
        if spef_list is None:
            spef_list = spef_designs()
    spef_list = list(spef_list or [])
    if not Path(verilog_path).is_file():
        raise IcmilError(f"Verilog netlist not found: {verilog_path}")
    if top is None:
        raise IcmilError("a netlist given needs its top module (--top)")
    mod = verilog.read_file(verilog_path, top)
    used = sorted({i.cell for i in mod.instances})
    run_dir = tools.gates_dir() / f"{GATE}_{tag}"
    run_dir.mkdir(parents=True, exist_ok=True)
    rows = calc.run(liberty, verilog_path, top)
    calc.write_csv(rows, run_dir / "calc.csv")
    (run_dir / "calc.txt").write_text(calc.text_report(rows))
    sta = run_sta(liberty, verilog_path, top, run_dir, timeout_s)
    items, worst, passed = compare(rows, sta, limit, cond_resolver(lib["cells"], mod))
    arc_items = required_arc_items(liberty, verilog_path, top)
    cover = (declared_items(liberty, lib["cells"])
             + coverage_items(lib["cells"], used, Path(verilog_path).name)) if chosen else []
    # wires
    spef_run, spef_failed, listed = select_spef_designs(spef_list, lib["cells"], liberty,
                                                         given_spef)
    spef_items, spef_figs = [], {}
    for d in spef_run:
        try:
            gated, figs, rows_listed = run_spef_design(liberty, lib, d, tag, run_dir, timeout_s,
                                                       limit)
        except IcmilError as e:
            spef_failed.append({"item": f"{d.name} with SPEF", "design": d.name, "value": None,
                                "passed": False, "reason": f"cannot run: {e}"})
            continue
        spef_items += gated
        spef_figs[d.name] = figs
        listed += rows_listed
    items = cover + arc_items + spef_failed + items + spef_items
    compared = [i for i in items if any(isinstance(i.get(q), dict)
                                        for q in QUANTITIES + WIRE_QUANTITIES)]
    passed = bool(compared) and all(i["passed"] for i in items)
    # the worst relative error over every compared item; None (undecided) where one has no value
    worst = (None if not compared or any(i.get("value") is None for i in compared)
             else max(i["value"] for i in compared))
    n_bad = sum(not i["passed"] for i in items)
    first_bad = next((i for i in items if not i["passed"]), None)
    n_arcs = len({(r["instance"], r["arc"]) for r in rows})
    vf = verdict_figures(items, limit)
    wire_text = "".join(
        f"; with SPEF {name}: lumped mode vs lumped_cap "
        f"{sum(1 for i in spef_items if i.get('design') == name)} arc and wire items; Ceff mode vs "
        f"dmp_ceff_elmore (a figure, not a gate) worst {_pct(f['arc']['worst'])}, median "
        f"{_pct(f['arc']['median'])} per arc, wire delay worst {_pct(f['wire_delay_ps']['worst'])}"
        for name, f in spef_figs.items())
    summary = (verdict_summary(vf, worst) + f"; {len(items)} arc/edge/analysis items "
               f"({n_arcs} arcs of {len(used)} cells, netlist {Path(verilog_path).name}"
               f"{' chosen for the library' if chosen else ''}; limit {100 * limit:g} %, Icmil "
               f"specification [accuracy] dcalc_vs_opensta_rel)" + wire_text + f"; {n_bad} failing"
               + (f", first {first_bad['item']}: {first_bad.get('reason')}" if first_bad else "")
               + (f"; {len(listed)} listed" if listed else ""))
    extra = {"liberty": str(Path(liberty).resolve()), "verilog": str(Path(verilog_path).resolve()),
             "top": top, "netlist_chosen": chosen, "cells": used,
             "cells_not_in_netlist": sorted(set(lib["cells"]) - set(used)),
             "arcs": n_arcs, "run_dir": str(run_dir), "listed": listed,
             "spef": {d.name: {"verilog": str(d.verilog), "spef": str(d.spef),
                               "sdc": str(d.sdc) if d.sdc else None,
                               "ceff": spef_figs.get(d.name)} for d in spef_list}, **vf}
    return worst, limit, passed, items, summary, extra


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m icmil.gates.dcalc",
                                 description="Icmil delay calculator vs OpenSTA report_dcalc")
    ap.add_argument("--liberty", required=True)
    ap.add_argument("--verilog", default=None,
                    help="flat gate-level netlist (default: the first of tests/cases/"
                         + ", ".join(n for n, _ in NETLISTS) + " whose cells are all in the library)")
    ap.add_argument("--top", default=None, help="top module of --verilog")
    ap.add_argument("--tag", required=True, help="<CORNER>_<kind>, names the result file")
    ap.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT_S,
                    help="OpenSTA time-out in seconds (a time-out fails the gate)")
    ap.add_argument("--spef", default=None,
                    help="a SPEF to compare with wires (default with the netlist chosen: every "
                         "tests/cases/*.spef with the .v and .sdc of the same stem)")
    ap.add_argument("--spef-verilog", default=None, help="the SPEF's netlist (default: the .v of "
                    "the same stem)")
    ap.add_argument("--spef-top", default=None, help="its top module (default: its one module)")
    ap.add_argument("--spef-sdc", default=None, help="its own SDC (default: the .sdc of the same "
                    "stem where one exists), read before the gate's")
    ap.add_argument("--no-spef", action="store_true", help="compare no netlist with wires")
    args = ap.parse_args(argv)
    try:
        corner, kind = parse_tag(args.tag)
    except IcmilError as e:
        print(f"{GATE}: FAIL: cannot run: {e}")
        return 1
    limit = None
    try:
        limit = float(spec.accuracy()["dcalc_vs_opensta_rel"])
        if (args.verilog is None) != (args.top is None):
            raise IcmilError("--verilog and --top go together (neither: the netlist is chosen "
                             "for the library)")
        if args.no_spef and (args.spef or args.spef_verilog or args.spef_top or args.spef_sdc):
            raise IcmilError("--no-spef with a SPEF option")
        if (args.spef_verilog or args.spef_top or args.spef_sdc) and not args.spef:
            raise IcmilError("--spef-verilog, --spef-top and --spef-sdc go with --spef")
        spef_list = ([] if args.no_spef else
                     [spef_design(args.spef, args.spef_verilog, args.spef_top, args.spef_sdc)]
                     if args.spef else None)
        figure, limit, passed, items, summary, extra = evaluate(
            args.liberty, args.verilog, args.top, args.tag, args.timeout, spef_list)
    except IcmilError as e:
        tools.write_result(GATE, corner, kind, None, limit, False, [], f"cannot run: {e}",
                           error=str(e))
        return 1
    tools.write_result(GATE, corner, kind, figure, limit, passed, items, summary, **extra)
    return 0 if passed and items else 1


if __name__ == "__main__":
    sys.exit(main())
