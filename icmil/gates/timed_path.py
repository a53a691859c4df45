"""Timed-path gate: whole paths of the built cells timed by OpenSTA with the written library,
against the independent reference's transistor-level run of the same paths (Icmil specification,
[accuracy] timed_path_rel and timed_path_scope).

Designs: tests/cases/path_*.v, read by the reference (icmil.reference.path: `// icmil-hold PORT
VALUE` and `// icmil-path NAME INPUT OUTPUT [INSTANCE ...]` comment lines, stages traced with the
kit netlists' pin roles; a stage of a cell with several outputs leaves on one, the others are its
side outputs, loaded as the design connects them). Designs given by name (--design) are all timed:
a cell the library lacks fails. The default designs are picked by the library's cell list: a
design whose cells the library all holds is timed; one with a cell the library was not built for
(declared_cells: the Makefile's header comment of a library of another cell list, else its
default list) is not timed and each of its paths is written to the "listed" rows with the cells
it lacks; a missing cell the library was built for fails.
Arcs: per stage, the arc the held side state selects is found from the cell's function with the
reference's own parser (icmil.reference.logic), not from the arcs the library wrote (stage_arc):
a pin that switches its output in one side state must have one timing group without `when`, one
that switches it in several must have one `when` group true in the held state, with the sense of
the function there. OpenSTA gets the same held values by set_case_analysis; OpenSTA 3.1.0 then
disables every `when` group that is false and the group without `when` when another is true, and
times the stage with the one left (sta/timed_path.tcl prints each group with its state; the gate
requires exactly one enabled, the same by logic and sense, sta_arc_reasons). Each per-stage row
names that arc (arc.key.label(), " (default)" for a default arc) and the one OpenSTA used. The
output slew OpenSTA 3.1.0 gives such a stage is the largest over every timing group from the
stage's input pin to its output pin, the disabled ones too (seen on XOR2xp5 held at B=0: the
rising output slew was the `when B` group's), and over the groups of a side input held by
set_case_analysis on a port, at input slew 0; side inputs tied to 1'b0 / 1'b1 in the Verilog
have no groups in its timing graph. The per-stage rows show the slews against SPICE's.
OpenSTA (sta/timed_path.tcl) reads the Liberty, the design and sta/icmil.sdc (Icmil specification,
[sta]: held inputs by set_case_analysis and without input transition, the input transition on the
data inputs, the output load, the derates) and gives, for a rising and a falling path input, the
latest arrival at the path output and the path's report_checks: per stage the input slew, the arc
delay, the output slew and the load on the stage's output net. It then writes SDF, reads it back
and times the paths again (no warning allowed, every arc annotated, the same arrivals).
The reference (icmil.reference.path) runs each path and input edge in ngspice with its own
netlist reading, deck and measurement, and gives per stage the delay, the input and output slews.
Scope: a path and input edge is in scope when at every stage OpenSTA's input slew and load lie
inside the index ranges (slew and load axes read through the table's lu_table_template,
icmil.reference.judge.table_axes) of the delay and transition tables of its output edge of the
arc the held state selects. In scope: pass when |STA - SPICE| <= timed_path_rel * SPICE for the
path delay (path input at its input threshold to path output at its output threshold, both from
the Liberty header).
Out of scope: timed, reported and written to the result's "listed" rows with its error and the
stages outside their grids; not judged against the limit.
Any run that fails, any warning or error of OpenSTA, an unread report line, a waveform that does
not switch cleanly or settle, a stage edge that differs between STA and SPICE, a stage whose arc
is missing or is not the one OpenSTA used, or a scope that cannot be decided fails the gate, in
scope or not. No path in scope fails the gate.
The summary starts with the verdict figure: the largest |STA - SPICE| / (timed_path_rel * SPICE)
over the in-scope path edges, with its item; the worst relative and worst absolute errors follow.
Wires: a design with a SPEF (tests/cases/wired_*.v with an `icmil-spef` line, and the blocks'
path lists tests/cases/wired_*.paths: a routed block's netlist and SPEF with the paths chosen once
by tests/cases/wired_block_select.py, side inputs held by pin) is timed with its wires on both
sides: OpenSTA reads the SPEF (read_spef; its default calculator dmp_ceff_elmore), the path's
drivers must all be annotated (report_parasitic_annotation), each path is found through its
stage input pins (-through) with its held pins set by set_case_analysis while it is timed, and
per stage the report gives the cell delay, the wire delay to the pin the stage drives on the path
and the slew there, and report_dcalc the Ceff of the stage's arc; the reference simulates every
net's RC network (icmil.reference.path). Per stage the table shows both sides' cell delay, wire
delay and slews; a stage of a wired design is inside its grid when its input slew lies in
index_1 and its load (the net's total capacitance) and its Ceff lie in index_2. The default
designs are path_*.v, then wired_*.v and wired_*.paths (gate_designs; the multi-corner gate times
path_*.v only, without wires).
Writes build/gates/timed_path_<corner>_<kind>.json (items: one per path and input edge, each with
its per-stage table; not_timed; wall_s, the gate's wall time) and
build/reports/timed_path_<corner>_<kind>.txt (the per-stage tables).

CLI: python -m icmil.gates.timed_path --liberty L --netlist extracted --corner TT [--design V ...]
"""
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itertools import product

from .. import IcmilError, build_dir
from .. import liberty_io, spec
from ..cellmodel import CellModel
from ..reference import judge as rjudge
from ..reference import logic as rlogic
from ..reference import path as rpath
from ..reference.cell import Thresholds
from . import tools

GATE = "timed_path"
SCRIPT = tools.repo_path("sta", "timed_path.tcl")
SDC = tools.repo_path("sta", "icmil.sdc")
DESIGN_GLOB = "path_*.v"
WIRED_GLOB = "wired_*.v"
BLOCK_GLOB = "wired_*.paths"
STA_TIMEOUT_S = 600
MAX_WORKERS = 2             # OpenSTA and ngspice processes at once (each single-threaded)
SDF_MATCH_PS = 1e-3         # SDF is written with 6 decimals in ps; read-back arrivals agree to this
REPORT_MATCH_PS = 1e-4      # report_checks' last arrival (6 decimals) against the path arrival
EDGES = ("rise", "fall")


def timed_path_rel():
    acc = spec.accuracy()
    if "timed_path_rel" not in acc:
        raise IcmilError("Icmil specification, [accuracy] has no timed_path_rel")
    return float(acc["timed_path_rel"])


def default_designs():
    """The timed-path designs without wires (tests/cases/path_*.v; the multi-corner gate times
    these too)."""
    return sorted(tools.repo_path("tests", "cases").glob(DESIGN_GLOB))


def wired_designs():
    """The timed-path designs with wires: tests/cases/wired_*.v (each naming its SPEF), then the
    blocks' path lists tests/cases/wired_*.paths (icmil.reference.path.load_paths)."""
    cases = tools.repo_path("tests", "cases")
    return sorted(cases.glob(WIRED_GLOB)) + sorted(cases.glob(BLOCK_GLOB))


def gate_designs():
    """The gate's default designs: those without wires, then those with wires."""
    return default_designs() + wired_designs()


def check_header(header, corner_name):
    """Reasons why the library's header does not fit this gate: the corner's supply and
    temperature (Icmil specification, [corners]), readable thresholds and units."""
    c = spec.corner(corner_name)
    bad = []
    for k, v in (("nom_voltage", float(c["vdd_V"])), ("nom_temperature", float(c["temperature_C"]))):
        got = header.get(k)
        if not isinstance(got, float) or abs(got - v) > 1e-9:
            bad.append(f"{k} = {got!r}, corner {corner_name} has {v:g} (Icmil specification, [corners])")
    for f in (Thresholds.from_header, rjudge.time_unit_s, rjudge.cap_unit_f):
        try:
            f(header)
        except IcmilError as e:
            bad.append(str(e))
    return bad


def cell_models(lib_cells):
    """{cell: CellModel} of every cell of the library (icmil.cellmodel.CellModel.from_liberty)."""
    return {name: CellModel.from_liberty(dict(c, name=name)) for name, c in lib_cells.items()}


def _side_states(pins):
    return [dict(zip(pins, bits)) for bits in product((0, 1), repeat=len(pins))]


def same_logic(a, b, pins):
    """True when the `when` texts a and b (None: no `when`) are the same function of pins (read
    with the reference's own parser, icmil.reference.logic)."""
    if a is None or b is None:
        return a is None and b is None
    ea, eb = rlogic.parse_function(a), rlogic.parse_function(b)
    return all(ea.evaluate(st) == eb.evaluate(st) for st in _side_states(list(pins)))


def arc_label(arc):
    """The per-stage name of an arc: arc.key.label(), with " (default)" for a default arc."""
    return arc.key.label() + (" (default)" if arc.is_default else "")


def stage_arc(models, stage):
    """The Liberty arc the stage's held side state selects, found from the cell's function (read
    with the reference's own parser) and not from the arcs the library wrote:
    (arc or None, reasons, facts). A pin that switches the output in one side state must have one
    timing group without `when`; one that switches it in several must have one `when` group that
    is true in the held state (OpenSTA then times the stage with it and disables the others). The
    arc's timing_sense must be the sense of the function in the held state. facts: states (the
    number of side states in which the pin switches the output), sense (positive_unate or
    negative_unate in the held state). A cell not in the library, an output without a function or
    a design whose side inputs are not the cell's is an IcmilError (the path cannot be timed)."""
    model = models.get(stage.cell)
    if model is None:
        raise IcmilError(f"cell {stage.cell} of {stage.inst} is not in the Liberty")
    func = model.functions.get(stage.out_pin)
    if func is None:
        raise IcmilError(f"{stage.cell}: output {stage.out_pin} has no function in the Liberty")
    inputs = list(model.inputs)
    side = [q for q in inputs if q != stage.in_pin]
    if stage.in_pin not in inputs or set(side) != set(stage.side):
        raise IcmilError(f"{stage.inst} ({stage.cell}): enters on {stage.in_pin} with side inputs "
                         f"{sorted(stage.side)}; the Liberty cell has inputs {inputs}")
    e = rlogic.parse_function(func)
    stray = [q for q in e.pins() if q not in inputs]
    if stray:
        raise IcmilError(f"{stage.cell}: function of {stage.out_pin} ({func}) names "
                         f"{', '.join(stray)}, not an input pin")

    def out(state, v):
        return e.evaluate({**state, stage.in_pin: v})

    held = dict(stage.side)
    held_text = ",".join(f"{q}={held[q]}" for q in side) or "-"
    if out(held, 0) == out(held, 1):
        raise IcmilError(f"{stage.inst} ({stage.cell}): in the held side state {held_text} "
                         f"{stage.in_pin} does not switch {stage.out_pin} ({stage.out_pin} = {func})")
    sense = "positive_unate" if out(held, 1) == 1 else "negative_unate"
    n_states = sum(out(st, 0) != out(st, 1) for st in _side_states(side))
    facts = {"states": n_states, "sense": sense, "side": held_text}
    reasons = []
    arcs = [a for a in model.arcs_between(stage.in_pin, stage.out_pin)
            if a.timing_type == "combinational"]
    pair = f"{stage.in_pin}->{stage.out_pin}"
    true_when = []
    for a in arcs:
        if a.when is None:
            continue
        try:
            if rlogic.parse_function(a.when).evaluate(held) == 1:
                true_when.append(a)
        except IcmilError as err:
            reasons.append(f"{stage.cell} arc {a.key.label()}: `when` not read: {err}")
    plain = [a for a in arcs if a.when is None]
    arc = None
    if n_states == 1:
        if true_when:
            reasons.append(f"{stage.cell} {pair} switches in one side state, but `when` arc(s) "
                           f"{'; '.join(a.key.label() for a in true_when)} hold in it (one timing "
                           f"group without `when` expected)")
        elif len(plain) != 1:
            reasons.append(f"{stage.cell} has {len(plain)} timing groups {pair} without `when` "
                           f"(one expected: {stage.in_pin} switches {stage.out_pin} in one side "
                           f"state)")
        else:
            arc = plain[0]
    elif len(true_when) != 1:
        reasons.append(f"{stage.cell} has {len(true_when)} `when` arcs {pair} true in the held "
                       f"side state {held_text} (one expected: {stage.in_pin} switches "
                       f"{stage.out_pin} in {n_states} side states, one `when` arc each)")
    else:
        arc = true_when[0]
    if arc is not None and arc.timing_sense != sense:
        reasons.append(f"{stage.cell} arc {arc_label(arc)}: timing_sense {arc.timing_sense}, the "
                       f"function gives {sense} in the held side state {held_text}")
    return arc, reasons, facts


def sta_arc_reasons(model, stage, arc, edges):
    """Why OpenSTA's timing of the stage does not use `arc` (the arc the held side state
    selects): edges are OpenSTA's arc sets of the stage (ICMIL EDGE lines); exactly one must be
    enabled, with the same `when` (compared by logic over the cell's inputs) and sense.
    Returns (reasons, text naming the arc OpenSTA used or None)."""
    mine = [x for x in edges if (x["from"], x["to"]) == (f"{stage.inst}/{stage.in_pin}",
                                                          f"{stage.inst}/{stage.out_pin}")]
    if not mine:
        return ["OpenSTA listed no timing arc of the stage"], None
    n_lib = len([a for a in model.arcs_between(stage.in_pin, stage.out_pin)
                 if a.timing_type == "combinational"])
    reasons = []
    if len(mine) != n_lib:
        reasons.append(f"OpenSTA has {len(mine)} timing arcs {stage.in_pin}->{stage.out_pin}, the "
                       f"Liberty {n_lib}")
    on = [x for x in mine if not x["disabled"] and not x["cond_default"]]
    if len(on) != 1:
        return reasons + [f"OpenSTA left {len(on)} timing arcs of the stage enabled (one "
                          f"expected)"], None
    used = on[0]
    used_text = (f"{stage.in_pin}->{stage.out_pin}" + (f" when {used['when']}" if used["when"] else "")
                 + f" ({used['sense']})")
    if arc is not None:
        try:
            same = same_logic(used["when"] or None, arc.when, model.inputs)
        except IcmilError as err:
            same = False
            reasons.append(f"OpenSTA's `when` {used['when']!r} not read: {err}")
        if not same or used["sense"] != arc.timing_sense:
            reasons.append(f"OpenSTA timed it with {used_text}, the held side state selects "
                           f"{arc_label(arc)} ({arc.timing_sense})")
    return reasons, used_text


def arc_grid_tables(arc):
    """The arc's tables as the dicts grid_of reads (template, index_1, index_2, values)."""
    return {"tables": {k: {"template": t.template, "index_1": list(t.index_1),
                           "index_2": list(t.index_2), "values": t.as_lists()}
                       for k, t in arc.tables.items()}}


def grid_of(header, arc, out_edge):
    """((slew lo, hi), (load lo, hi)) in library units: the ranges that hold for both tables of
    the output edge (cell_<edge>, <edge>_transition), axes read through table_axes."""
    slo, shi, llo, lhi = -math.inf, math.inf, -math.inf, math.inf
    for t in (f"cell_{out_edge}", f"{out_edge}_transition"):
        table = arc["tables"].get(t)
        if table is None:
            raise IcmilError(f"no {t} table")
        s_idx, l_idx, _v = rjudge.table_axes(header, table)
        slo, shi = max(slo, s_idx[0]), min(shi, s_idx[-1])
        llo, lhi = max(llo, l_idx[0]), min(lhi, l_idx[-1])
    return (slo, shi), (llo, lhi)


# ---------------------------------------------------------------- OpenSTA --------------------

_ARR_RE = re.compile(r"^ICMIL ARRIVAL (sta|sdf) (\S+) (rise|fall) (\S+) (\^|v) (.*)$")
_NPATH_RE = re.compile(r"^ICMIL PATHS (sta|sdf) (\S+) (rise|fall) (\d+)\s*$")
_PHASE_RE = re.compile(r"^ICMIL PHASE (\w+)\s*$")
_REPORT_RE = re.compile(r"^ICMIL REPORT (\S+) (rise|fall)\s*$")
_EDGE_RE = re.compile(r"^ICMIL EDGE (\S+) (rise|fall) (\S+) (\S+) (\S+) ([01]) ([01]) ?(.*)$")
_DCALC_RE = re.compile(r"^ICMIL DCALC (\S+) (rise|fall) (\S+) (\S+)\s*$")
_DCALC_ARC_RE = re.compile(r"^\S+ ([\^v]) -> \S+ ([\^v])\s*$")
_CEFF_RE = re.compile(r"^Pi model .*\bCeff=(\S+)\s*$")
_FOUND_RE = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$")
_NUM = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_ROW_RE = re.compile(rf"^\s*((?:{_NUM}\s+){{3,4}})([\^v])\s+(\S+)\s+\(([^()]*)\)\s*$")
_REPORT_OTHER_RE = re.compile(
    rf"^\s*$|^(Startpoint|Endpoint|Path Group|Path Type): |^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$"
    rf"|^-+$|^\s*{_NUM}\s+{_NUM}\s+[\^v] input external delay\s*$|^\s*{_NUM}\s+data arrival time\s*$"
    rf"|^\(Path is unconstrained\)\s*$")


def parse_report(lines):
    """report_checks rows [{pin, edge, cap, slew, delay, time}] (cap None on input pins and the
    output port); (rows, unread lines)."""
    rows, unread = [], []
    for line in lines:
        m = _ROW_RE.match(line)
        if m:
            nums = [float(x) for x in m.group(1).split()]
            cap = nums[0] if len(nums) == 4 else None
            slew, delay, time = nums[-3:]
            rows.append({"pin": m.group(3), "edge": "rise" if m.group(2) == "^" else "fall",
                         "cap": cap, "slew": slew, "delay": delay, "time": time})
        elif not _REPORT_OTHER_RE.match(line):
            unread.append(line)
    return rows, unread


def arrival_record(val, end, pins, line):
    """({arrival_ps, end_edge, pins}, None) from the fields of an ICMIL ARRIVAL line (arrival in
    seconds, end edge ^ or v, pins end first), or (None, why) when the arrival is not a finite
    number. The multi-corner gate reads its arrival lines with this too."""
    try:
        arr_ps = float(val) * 1e12
    except ValueError:
        return None, f"arrival does not parse: {line}"
    if not math.isfinite(arr_ps):
        return None, f"arrival not finite: {line}"
    return {"arrival_ps": arr_ps, "end_edge": "rise" if end == "^" else "fall",
            "pins": list(reversed(pins.split()))}, None


def parse_dcalc(lines):
    """{(input edge, output edge): Ceff in library units} of one report_edge_dcalc text (an edge
    pair without a Pi model line, i.e. without wires, is left out); (ceffs, unread Ceff lines)."""
    out, unread, pair = {}, [], None
    for line in lines:
        m = _DCALC_ARC_RE.match(line.strip())
        if m:
            pair = tuple("rise" if x == "^" else "fall" for x in m.groups())
            continue
        m = _CEFF_RE.match(line.strip())
        if m:
            try:
                v = float(m.group(1).rstrip(","))
            except ValueError:
                v = None
            if pair is None or v is None or not math.isfinite(v) or pair in out:
                unread.append(line)
            else:
                out[pair] = v
    return out, unread


def parse_annotation(lines):
    """{'unannotated': [driver], 'partially unannotated': [driver]} of report_parasitic_annotation
    -report_unannotated, or None when its two counts are not read or do not match the names."""
    out, cur, counts = {}, None, {}
    for line in lines:
        m = _FOUND_RE.match(line.strip())
        if m:
            cur = m.group(2)
            counts[cur] = int(m.group(1))
            out[cur] = []
            continue
        if line.strip() and cur is not None:
            out[cur].append(line.strip())
    if set(counts) != {"unannotated", "partially unannotated"} or any(
            counts[k] != len(out[k]) for k in counts):
        return None
    return out


def parse_sta_output(text, redact=()):
    """dict(arrivals {(stage, path, edge): {...}}, reports {(path, edge): rows}, edges
    {(path, edge): [{from, to, sense, disabled, cond_default, when}]} (OpenSTA's arc sets of each
    cell stage), ceff {(path, edge, from pin, to pin): {(input edge, output edge): Ceff}} (with a
    SPEF: the enabled arc set's report_edge_dcalc), annotation (with a SPEF: parse_annotation of
    its block, None when not read), problems [(phase, line)], phases, done, not_annotated (count
    or None), counts [lines])."""
    arrivals, reports, problems, phases, counts, edges = {}, {}, [], [], [], {}
    ceff, annotation, block = {}, None, None
    phase, done, ann_lines, report = "start", False, [], None
    for line in text.splitlines():
        if block is not None:
            if line.strip() in ("ICMIL DCALC_END", "ICMIL ANNOTATION_END"):
                if block[0] == "dcalc" and line.strip() == "ICMIL DCALC_END":
                    vals, unread = parse_dcalc(block[2])
                    ceff[block[1]] = vals
                    problems += [(phase, f"report_dcalc Ceff line not read: {u.strip()}")
                                 for u in unread]
                elif block[0] == "annotation" and line.strip() == "ICMIL ANNOTATION_END":
                    annotation = parse_annotation(block[2])
                    if annotation is None:
                        problems.append((phase, "report_parasitic_annotation not read"))
                else:
                    problems.append((phase, f"{line.strip()} ends a {block[0]} block"))
                block = None
                continue
            block[2].append(line)
            for p in tools.problem_lines(line, redact):
                problems.append((phase, p))
            continue
        m = _DCALC_RE.match(line)
        if m:
            block = ("dcalc", m.groups(), [])
            continue
        if line.strip() == "ICMIL ANNOTATION":
            block = ("annotation", None, [])
            continue
        if report is not None:
            if line.strip() == "ICMIL REPORT_END":
                rows, unread = parse_report(report[1])
                reports[report[0]] = rows
                problems += [(phase, f"report_checks line not read: {u.strip()}") for u in unread]
                report = None
                continue
            report[1].append(line)
            for p in tools.problem_lines(line, redact):
                problems.append((phase, p))
            continue
        m = _REPORT_RE.match(line)
        if m:
            report = ((m.group(1), m.group(2)), [])
            continue
        m = _PHASE_RE.match(line)
        if m:
            phase = m.group(1)
            phases.append(phase)
            continue
        if line.strip() == "ICMIL DONE":
            done = True
            continue
        m = _ARR_RE.match(line)
        if m:
            stage, name, edge, val, end, pins = m.groups()
            arrival, problem = arrival_record(val, end, pins, line)
            if problem:
                problems.append((phase, problem))
                continue
            arrivals[(stage, name, edge)] = arrival
            continue
        m = _NPATH_RE.match(line)
        if m:
            counts.append(line)
            continue
        m = _EDGE_RE.match(line)
        if m:
            name, edge, frm, to, sense, dis, cdef, when = m.groups()
            edges.setdefault((name, edge), []).append(
                {"from": frm, "to": to, "sense": sense, "disabled": dis == "1",
                 "cond_default": cdef == "1", "when": when.strip()})
            continue
        if phase == "annotation":
            ann_lines.append(line)
        for p in tools.problem_lines(line, redact):
            problems.append((phase, p))
    if report is not None:
        problems.append((phase, f"report of {report[0]} has no end"))
    if block is not None:
        problems.append((phase, f"{block[0]} block has no end"))
    rows = [l.split() for l in ann_lines if re.fullmatch(r"\s*\d+\s+\d+\s+\d+\s*", l)]
    not_annotated = int(rows[-1][2]) if rows else None
    return dict(arrivals=arrivals, reports=reports, edges=edges, problems=problems, phases=phases,
                done=done, not_annotated=not_annotated, counts=counts, ceff=ceff,
                annotation=annotation)


def session_reasons(out, run):
    """Why an OpenSTA session as a whole fails: the run, its end, warning/error/unread lines, path
    counts (the multi-corner gate judges its session with this too)."""
    reasons = []
    failure = tools.run_failure(run, "OpenSTA")
    if failure:
        reasons.append(failure)
    if not out["done"]:
        reasons.append("the script did not reach its end"
                       + (f" (last step: {out['phases'][-1]})" if out["phases"] else ""))
    if out["problems"]:
        reasons.append(f"{len(out['problems'])} warning/error/unread line(s): "
                       + "; ".join(f"[{ph}] {ln}" for ph, ln in out["problems"][:5]))
    if out["counts"]:
        reasons.append("path ends found not one: " + "; ".join(out["counts"]))
    return reasons


def path_line(design, p):
    """The ICMIL_PATHS line of path p: "NAME INPUT OUTPUT", with a SPEF followed by the stage
    input pins (the script's -through pins)."""
    line = f"{p.name} {p.inp} {p.out}"
    if design.spef:
        line += "".join(f" {s.inst}/{s.in_pin}" for s in p.stages)
    return line


def annotation_reasons(design, annotation):
    """Why OpenSTA's SPEF reading does not cover the paths: report_parasitic_annotation not read,
    or a driver of a path net or side-output net among its unannotated or partially unannotated
    drivers."""
    if annotation is None:
        return ["report_parasitic_annotation not read"]
    out = []
    for p in design.paths:
        drivers = [p.inp] + [f"{s.inst}/{q}" for s in p.stages for q in
                             [s.out_pin, *s.side_outputs]]
        for kind, names in annotation.items():
            bad = [d for d in drivers if d in names]
            if bad:
                out.append(f"path {p.name}: OpenSTA lists {', '.join(bad)} among the {kind} "
                           f"drivers after read_spef")
    return out


def run_sta(lib, design, work_dir, timeout_s=None):
    """One OpenSTA run of sta/timed_path.tcl on one design. timeout_s None: STA_TIMEOUT_S (read
    when called)."""
    timeout_s = STA_TIMEOUT_S if timeout_s is None else timeout_s
    tools.require_tool("sta")
    for f in (SCRIPT, SDC):
        if not f.is_file():
            raise IcmilError(f"OpenSTA input missing: {f}")
    sdf = Path(work_dir) / f"{design.top}.sdf"
    if sdf.exists():
        sdf.unlink()
    env = {"ICMIL_LIBERTY": str(Path(lib).resolve()),
           "ICMIL_VERILOG": str(Path(design.netlist or design.file).resolve()),
           "ICMIL_TOP": design.top, "ICMIL_SDC": str(SDC),
           "ICMIL_HOLDS": "\n".join(f"{k} {v}" for k, v in design.holds.items()),
           "ICMIL_PATHS": "\n".join(path_line(design, p) for p in design.paths),
           "ICMIL_SDF_OUT": str(sdf.resolve())}
    if design.spef:
        env["ICMIL_SPEF"] = str(Path(design.spef).resolve())
    pin_holds = [f"{p.name} {i}/{q} {v}" for p in design.paths for (i, q), v in p.pin_holds.items()]
    if pin_holds:
        env["ICMIL_PIN_HOLDS"] = "\n".join(pin_holds)
    run = tools.run_tool(["sta", "-no_init", "-no_splash", "-exit", SCRIPT], cwd=work_dir,
                         timeout_s=timeout_s, env=env, merge=True,
                         log_path=Path(work_dir) / f"{design.top}_sta.log")
    redact = [env["ICMIL_LIBERTY"], env["ICMIL_VERILOG"], env["ICMIL_SDF_OUT"], str(SCRIPT),
              str(SDC), str(lib), design.file, str(work_dir), env.get("ICMIL_SPEF"), design.spef,
              design.netlist]
    out = parse_sta_output(run.output, redact)
    reasons = session_reasons(out, run)
    if design.spef and out["done"]:
        reasons += annotation_reasons(design, out["annotation"])
    if out["done"] and out["not_annotated"] != 0:
        reasons.append("report_annotated_delay total not read" if out["not_annotated"] is None
                       else f"{out['not_annotated']} delay arc(s) not annotated from the SDF")
    if out["done"] and not sdf.is_file():
        reasons.append("write_sdf wrote no file")
    return {"arrivals": out["arrivals"], "reports": out["reports"], "edges": out["edges"],
            "ceff": out["ceff"], "reasons": reasons,
            "problems": out["problems"], "log": run.log_path, "seconds": round(run.seconds, 2),
            "sdf": str(sdf)}


def sta_stages(p, report, t_unit, c_unit, arrival_ps):
    """Per-stage OpenSTA values from the path's report rows (ps, fF, library units kept for the
    grid): [dict(in_edge, out_edge, in_slew, delay, out_slew, load, wire, recv_slew, *_lib)], or
    IcmilError. delay: the row of the stage's output pin (the cell's arc); wire and recv_slew:
    the delay and slew of the next row, the pin the stage drives on the path (the next stage's
    input pin or the path output; with wires the net's delay to it, without wires 0 and the
    output slew). The path input's wire (to the first stage's input pin) is
    input_wire_ps(report)."""
    pins = [r["pin"] for r in report]
    expect = [p.inp] + [x for s in p.stages for x in (f"{s.inst}/{s.in_pin}", f"{s.inst}/{s.out_pin}")] \
        + [p.out]
    if pins != expect:
        raise IcmilError(f"report_checks pins {pins} are not the path {expect}")
    if abs(report[-1]["time"] * t_unit * 1e12 - arrival_ps) > REPORT_MATCH_PS:
        raise IcmilError(f"report_checks arrival {report[-1]['time']} differs from the path arrival "
                         f"{arrival_ps:.6f} ps")
    out = []
    for k, s in enumerate(p.stages):
        ri, ro = report[1 + 2 * k], report[2 + 2 * k]
        if ro["cap"] is None:
            raise IcmilError(f"report_checks gives no load on {ro['pin']}")
        rn = report[3 + 2 * k]
        out.append(dict(in_edge=ri["edge"], out_edge=ro["edge"], in_slew_lib=ri["slew"],
                        load_lib=ro["cap"], in_slew_ps=ri["slew"] * t_unit * 1e12,
                        delay_ps=ro["delay"] * t_unit * 1e12, out_slew_ps=ro["slew"] * t_unit * 1e12,
                        load_fF=ro["cap"] * c_unit * 1e15, wire_ps=rn["delay"] * t_unit * 1e12,
                        recv_slew_ps=rn["slew"] * t_unit * 1e12))
    return out


def input_wire_ps(report, t_unit):
    """The delay of the path input's net to the first stage's input pin (report row 2), ps."""
    return report[1]["delay"] * t_unit * 1e12


# ---------------------------------------------------------------- judge ----------------------

def judge(rows, rel):
    """rows: dicts with 'item', 'sta_ps', 'spice_ps', 'in_scope' (True, False or None when not
    decided) and 'reasons' (anything else is kept). An in-scope row passes when it has no reason
    and |sta - spice| <= rel * spice; a row out of scope passes when it has no reason (it is
    listed, not judged against the limit); an undecided scope fails. Returns (figure = worst
    |sta - spice| / spice over the in-scope rows or None, passed, items, worst in-scope item).
    No in-scope row with a value: not passed."""
    if not rows:
        raise IcmilError("no timed path to judge")
    if not (isinstance(rel, float) and rel > 0):
        raise IcmilError(f"unusable limit {rel!r}")
    items = []
    for r in rows:
        it = dict(r)
        sta, ref, scope = r.get("sta_ps"), r.get("spice_ps"), r.get("in_scope")
        reasons = list(r.get("reasons", []))
        if scope not in (True, False):
            reasons.append("scope not decided (stage slews and loads against the grids)")
        ok_nums = all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                      for x in (sta, ref))
        if not ok_nums or ref <= 0:
            it["value"] = None
            reasons.insert(0, f"no usable pair of delays (STA {sta!r}, SPICE {ref!r})")
        else:
            err = (sta - ref) / ref
            it["value"] = err
            if scope is True and abs(sta - ref) > rel * ref:
                reasons.insert(0, f"STA {'slower' if sta > ref else 'faster'} than SPICE by "
                                  f"{abs(err):.2%} (limit {rel:.0%})")
        it["passed"] = not reasons
        it["verdict"] = ("pass" if scope is True else "listed: outside its grid, not judged") \
            if not reasons else "; ".join(reasons)
        items.append(it)
    judged = [i for i in items if i.get("in_scope") is True and i["value"] is not None]
    worst = None
    for i in judged:
        if worst is None or abs(i["value"]) > abs(worst["value"]):
            worst = i
    figure = abs(worst["value"]) if worst else None
    passed = worst is not None and all(i["passed"] for i in items)
    return figure, passed, items, worst


# ---------------------------------------------------------------- gate -----------------------

def parser():
    ap = tools.base_parser(GATE, __doc__.splitlines()[0])
    ap.add_argument("--design", nargs="+", type=Path,
                    help=f"path netlists or block path lists (default: tests/cases/{DESIGN_GLOB}, "
                         f"{WIRED_GLOB} and {BLOCK_GLOB})")
    ap.add_argument("--workers", type=int, default=MAX_WORKERS,
                    help="OpenSTA and ngspice processes at once")
    return ap


def _outcome(future):
    """A run's result dict, or {'error': message} when it raised IcmilError (the item fails)."""
    try:
        return future.result()
    except IcmilError as e:
        return {"error": str(e)}


def _stage_rows(p, sta, spice, models, header, sta_edges, ceffs=None, c_unit=None):
    """Per-stage table of one path and input edge, the stages outside their grids and reasons.
    Each row names the arc the held side state selects (arc, arc.key.label(), " (default)" for a
    default arc) and the arc OpenSTA timed the stage with (sta_arc); the grid is that arc's.
    ceffs (a design with wires): {(from pin, to pin): {(input edge, output edge): Ceff}} of
    OpenSTA's enabled arc sets; each stage's row then has its Ceff, its wire (the delay to the
    pin it drives on the path) and the slew there, from OpenSTA and from SPICE, and a stage is
    inside its grid when its input slew lies in index_1 and both its load (the net's total
    capacitance) and its Ceff (the load the table is read at) lie in index_2."""
    rows, outside, reasons = [], [], []
    wired = ceffs is not None
    for k, s in enumerate(p.stages):
        r = {"stage": k + 1, "inst": s.inst, "cell": s.cell, "pins": f"{s.in_pin}->{s.out_pin}"}
        arc, arc_reasons, facts = stage_arc(models, s)
        r.update(arc=arc_label(arc) if arc is not None else f"{s.in_pin}->{s.out_pin} (no arc)",
                 side=facts["side"], states=facts["states"], sense=facts["sense"])
        reasons += [f"stage {k + 1} {s.inst}: {x}" for x in arc_reasons]
        if sta is not None:
            st_reasons, used = sta_arc_reasons(models[s.cell], s, arc, sta_edges or [])
            r["sta_arc"] = used
            reasons += [f"stage {k + 1} {s.inst}: {x}" for x in st_reasons]
        a = sta[k] if sta else None
        b = spice["stages"][k] if spice else None
        if a:
            r.update(in_edge=a["in_edge"], out_edge=a["out_edge"], sta_in_slew_ps=a["in_slew_ps"],
                     sta_delay_ps=a["delay_ps"], sta_out_slew_ps=a["out_slew_ps"],
                     load_fF=a["load_fF"])
            ceff = None
            if wired:
                r.update(sta_wire_ps=a["wire_ps"], sta_recv_slew_ps=a["recv_slew_ps"])
                ceff = ceffs.get((f"{s.inst}/{s.in_pin}", f"{s.inst}/{s.out_pin}"), {}).get(
                    (a["in_edge"], a["out_edge"]))
                if ceff is None:
                    reasons.append(f"stage {k + 1} {s.inst}: OpenSTA gave no Ceff for "
                                   f"{a['in_edge']}->{a['out_edge']}")
                else:
                    r["ceff_fF"] = ceff * c_unit * 1e15
            try:
                if arc is None:
                    raise IcmilError("no arc selected (above)")
                (slo, shi), (llo, lhi) = grid_of(header, arc_grid_tables(arc), a["out_edge"])
            except IcmilError as e:
                r["in_grid"] = None
                reasons.append(f"stage {k + 1} {s.inst}: grid not read: {e}")
            else:
                r["slew_grid"], r["load_grid"] = [slo, shi], [llo, lhi]
                why = []
                if not slo <= a["in_slew_lib"] <= shi:
                    why.append(f"input slew {a['in_slew_lib']:g} outside {slo:g}..{shi:g}")
                if not llo <= a["load_lib"] <= lhi:
                    why.append(f"load {a['load_lib']:g} outside {llo:g}..{lhi:g}")
                if ceff is not None and not llo <= ceff <= lhi:
                    why.append(f"Ceff {ceff:g} outside {llo:g}..{lhi:g}")
                r["in_grid"] = (not why) if (ceff is not None or not wired) else None
                if why:
                    outside.append(f"stage {k + 1} {s.inst} ({s.cell} {r['arc']}, "
                                   f"output {a['out_edge']}): {', '.join(why)} (library units)")
        if b:
            r.update(spice_in_slew_ps=b["in_slew_s"] * 1e12, spice_delay_ps=b["delay_s"] * 1e12,
                     spice_out_slew_ps=b["out_slew_s"] * 1e12)
            if wired:
                if b.get("wire_s") is None or b.get("recv_slew_s") is None:
                    reasons.append(f"stage {k + 1} {s.inst}: the reference gave no wire delay")
                else:
                    r.update(spice_wire_ps=b["wire_s"] * 1e12,
                             spice_recv_slew_ps=b["recv_slew_s"] * 1e12)
            if a and (a["in_edge"], a["out_edge"]) != (b["in_edge"], b["out_edge"]):
                reasons.append(f"stage {k + 1} {s.inst}: edges STA {a['in_edge']}->{a['out_edge']}, "
                               f"SPICE {b['in_edge']}->{b['out_edge']}")
        if a and b:
            r["delay_error"] = (r["sta_delay_ps"] - r["spice_delay_ps"]) / r["spice_delay_ps"]
            r["slew_error"] = (r["sta_out_slew_ps"] - r["spice_out_slew_ps"]) / r["spice_out_slew_ps"]
            if "sta_wire_ps" in r and "spice_wire_ps" in r:
                r["wire_diff_ps"] = r["sta_wire_ps"] - r["spice_wire_ps"]
                r["recv_slew_error"] = ((r["sta_recv_slew_ps"] - r["spice_recv_slew_ps"])
                                        / r["spice_recv_slew_ps"])
        rows.append(r)
    return rows, outside, reasons


# The header comment the Makefile writes into a library of another cell list than its default
# one (its LIST_TAG / tag_of rule; tests/test_gate_timed_path.py reads the Makefile's line).
_CELL_LIST_RE = re.compile(r"/\*\s*Icmil: cells of this library \(CELLS, not the default list of "
                           r"the Makefile\):([^*]*)\*/")


def declared_cells(lib_text):
    """The cells a library is built for: the names of its Makefile header comment (a library of
    another cell list than the default), else the Makefile's default cell list
    (icmil.unmet.DEFAULT_CELLS); (cells, where the list was read)."""
    found = _CELL_LIST_RE.findall(lib_text)
    if len(found) > 1:
        raise IcmilError("the library names its cell list twice")
    if found:
        cells = tuple(found[0].split())
        if not cells:
            raise IcmilError("the library's cell-list comment names no cell")
        return cells, "its header comment"
    from ..unmet import DEFAULT_CELLS
    return tuple(DEFAULT_CELLS), "the Makefile's DEFAULT_CELLS"


def select_designs(loaded, lib_cells, declared=None):
    """(timed designs, not-timed rows). Every design is timed when declared is None (designs
    given by name): a cell the library lacks is an IcmilError. With declared = (cells, where)
    (the default designs), a design whose cells the library all holds is timed; one with a cell
    the library lacks and was not built for is not timed: one row {design, path, stages, missing}
    per path; a missing cell the library was built for is an IcmilError (never a silent skip)."""
    timed, rows = [], []
    for d in loaded:
        missing = sorted({i.cell for i in d.module.instances} - set(lib_cells))
        if not missing:
            timed.append(d)
            continue
        first = next(i for i in d.module.instances if i.cell == missing[0])
        if declared is None:
            raise IcmilError(f"{d.file}: cell {missing[0]} of {first.name} is not in the Liberty")
        should = [c for c in missing if c in declared[0]]
        if should:
            raise IcmilError(f"{d.file}: cell(s) {', '.join(should)} not in the Liberty, which "
                             f"is built for them ({declared[1]})")
        for p in d.paths:
            rows.append({"design": d.file, "path": p.name, "missing": missing,
                         "cells": [s.cell for s in p.stages]})
    return timed, rows


def check(lib, designs, corner_name, kind, work_dir, workers=MAX_WORKERS, pick=False):
    """Run OpenSTA and the reference on every design; returns (figure, passed, items, worst,
    extra). pick: the designs are the defaults and the library's cell list picks those timed
    (select_designs); extra["not_timed"] lists the others."""
    rel = timed_path_rel()
    tools.require_tool("sta")
    tools.require_tool("ngspice")
    library = liberty_io.read_file(lib)
    header, lib_cells = library["header"], library["cells"]
    bad_header = check_header(header, corner_name)
    if bad_header:
        raise IcmilError(f"{lib}: library header does not fit: " + "; ".join(bad_header))
    t_unit, c_unit = rjudge.time_unit_s(header), rjudge.cap_unit_f(header)
    models = cell_models(lib_cells)
    loaded = [rpath.load_design(d) for d in designs]
    if not loaded:
        raise IcmilError("no timed-path design given or found")
    declared = declared_cells(Path(lib).read_text()) if pick else None
    loaded, not_timed = select_designs(loaded, lib_cells, declared)
    if not loaded:
        raise IcmilError(f"no timed-path design uses only cells of the library (cells "
                         f"{', '.join(sorted(lib_cells))})")
    for d in loaded:
        for p in d.paths:
            for s in p.stages:
                stage_arc(models, s)        # the path can be timed: cells, functions, states
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    if not (isinstance(workers, int) and workers >= 1):
        raise IcmilError(f"--workers {workers!r}: at least 1")
    rows, extra = [], {"sta": [], "spice": [], "not_timed": not_timed,
                       "declared_cells": list(declared[0]) if declared else None}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sta_jobs = {d.file: pool.submit(run_sta, lib, d, work_dir) for d in loaded}
        spice_jobs = {(d.file, p.name, e): pool.submit(rpath.run_path, d, p, kind, corner_name,
                                                       header, work_dir / "spice", e == "rise")
                      for d in loaded for p in d.paths for e in EDGES}
        sta_res = {k: _outcome(f) for k, f in sta_jobs.items()}
        spice_res = {k: _outcome(f) for k, f in spice_jobs.items()}
    for d in loaded:
        sres = sta_res[d.file]
        extra["sta"].append({"design": d.file, **{k: sres.get(k) for k in
                                                  ("log", "seconds", "sdf", "error")}})
        for p in d.paths:
            expect = [p.inp] + [x for s in p.stages for x in (f"{s.inst}/{s.in_pin}",
                                                               f"{s.inst}/{s.out_pin}")] + [p.out]
            for edge in EDGES:
                pres = spice_res[(d.file, p.name, edge)]
                extra["spice"].append({"design": d.file, "path": p.name, "input_edge": edge,
                                       **{k: pres.get(k) for k in ("deck", "error", "seconds")}})
                a = sres.get("arrivals", {}).get(("sta", p.name, edge))
                b = sres.get("arrivals", {}).get(("sdf", p.name, edge))
                rep = sres.get("reports", {}).get((p.name, edge))
                reasons = list(sres.get("reasons", []))
                if "error" in sres:
                    reasons.append(f"OpenSTA run: {sres['error']}")
                sp = None if "error" in pres else pres
                if sp is None:
                    reasons.append(f"ngspice run: {pres['error']}")
                sta_st = None
                if a is None:
                    reasons.append("OpenSTA gave no arrival")
                else:
                    if a["pins"] != expect:
                        reasons.append(f"OpenSTA path {a['pins']} is not the netlist path {expect}")
                    if sp is not None and a["end_edge"] != ("rise" if sp["out_rising"] else "fall"):
                        reasons.append(f"output edge: OpenSTA {a['end_edge']}, SPICE "
                                       f"{'rise' if sp['out_rising'] else 'fall'}")
                    if rep is None:
                        reasons.append("OpenSTA gave no path report")
                    else:
                        try:
                            sta_st = sta_stages(p, rep, t_unit, c_unit, a["arrival_ps"])
                        except IcmilError as e:
                            reasons.append(f"OpenSTA path report: {e}")
                if b is None:
                    reasons.append("no arrival after read_sdf")
                elif a is not None and abs(b["arrival_ps"] - a["arrival_ps"]) > SDF_MATCH_PS:
                    reasons.append(f"arrival after read_sdf {b['arrival_ps']:.6f} ps differs from "
                                   f"{a['arrival_ps']:.6f} ps")
                edges = sres.get("edges", {}).get((p.name, edge))
                ceffs = ({(k[2], k[3]): v for k, v in sres.get("ceff", {}).items()
                          if k[:2] == (p.name, edge)} if d.spef else None)
                stages, outside, st_reasons = _stage_rows(p, sta_st, sp, models, header, edges,
                                                          ceffs, c_unit)
                reasons += st_reasons
                wires = None
                if d.spef:
                    wires = {"spef": Path(d.spef).name,
                             "sta_in_wire_ps": (input_wire_ps(rep, t_unit)
                                                if sta_st is not None else None),
                             "spice_in_wire_ps": (sp["in_wire_s"] * 1e12
                                                  if sp and sp.get("in_wire_s") is not None
                                                  else None)}
                    if sp is not None and wires["spice_in_wire_ps"] is None:
                        reasons.append("the reference gave no input wire delay")
                if sta_st is None or any(r.get("in_grid") is None for r in stages):
                    scope = None
                else:
                    scope = not outside
                rows.append({"item": f"{Path(d.file).name} path {p.name} input {edge}",
                             "design": d.file, "path": p.name, "input_edge": edge,
                             "output_edge": a["end_edge"] if a else None,
                             "cells": [s.cell for s in p.stages],
                             "arcs": [r["arc"] for r in stages],
                             "sta_ps": a["arrival_ps"] if a else None,
                             "sta_sdf_ps": b["arrival_ps"] if b else None,
                             "spice_ps": sp["delay_s"] * 1e12 if sp else None,
                             "in_scope": scope, "outside": outside, "stages": stages,
                             "receivers": [f"{i}/{q}" for i, q, _n in p.receivers],
                             "wires": wires, "reasons": reasons})
    figure, passed, items, worst = judge(rows, rel)
    return figure, passed, items, worst, extra


def not_timed_rows(not_timed, corner, kind, lib):
    """Contract rows {"name", "why"} of the paths not timed because the library, built for
    another cell list, lacks a cell of their design (select_designs)."""
    return [{"name": f"timed_path {corner} {kind} {Path(r['design']).name} path {r['path']}",
             "why": f"not timed: the library {Path(lib).name} holds no {', '.join(r['missing'])} "
                    f"(of its design; not in the cell list it was built for); stages "
                    f"{' -> '.join(r['cells'])}"}
            for r in not_timed]


def listed_rows(items, corner, kind):
    """Contract rows {"name", "why"} of the path edges outside their grids."""
    out = []
    for i in items:
        if i.get("in_scope") is not False:
            continue
        err = (f"error {i['value']:+.2%} (STA {i['sta_ps']:.2f} ps, SPICE {i['spice_ps']:.2f} ps)"
               if i.get("value") is not None else "no error: " + i["verdict"])
        out.append({"name": f"timed_path {corner} {kind} {i['item']}",
                    "why": f"{err}; outside the grid (Icmil specification, [accuracy] "
                           f"timed_path_scope, timed and reported, not gated): "
                           + "; ".join(i["outside"])})
    return out


def _f(v, fmt="{:.2f}"):
    return fmt.format(v) if isinstance(v, (int, float)) and not isinstance(v, bool) else "-"


def report_text(lib, corner, kind, rel, items, summary, not_timed=()):
    """The per-stage tables: per stage the arc the held side state selects (its label, " (default)"
    for a default arc), the side state, the edges, STA and SPICE slews and delays, the load, the
    grid verdict and the arc OpenSTA timed the stage with."""
    lines = [f"Icmil timed paths, corner {corner}, {kind} netlists, library {lib}",
             f"limit |STA - SPICE| <= {rel:g} * SPICE on paths in scope (Icmil specification, "
             f"[accuracy] timed_path_rel, timed_path_scope); STA = OpenSTA with this library, "
             f"SPICE = icmil.reference.path", summary, ""]
    rows = [r for i in items for r in i.get("stages", [])]
    aw = max([len("arc")] + [len(str(r.get("arc", ""))) for r in rows])
    sw = max([len("side state")] + [len(str(r.get("side", ""))) for r in rows])
    head = (f"{'stage':>5} {'instance':<8} {'cell':<22} {'arc':<{aw}} {'side state':<{sw}} "
            f"{'in':<4} {'out':<4} "
            f"{'STA in slew':>11} {'STA delay':>9} {'STA slew':>8} {'SPICE in slew':>13} "
            f"{'SPICE delay':>11} {'SPICE slew':>10} {'delay err':>9} {'load fF':>8} grid "
            f"OpenSTA arc")
    # with wires: per stage the cell (input pin to output pin), the wire (output pin to the pin it
    # drives on the path) and the slews at the input pin, the output pin and that receiving pin
    wire_head = (f"{'stage':>5} {'instance':<8} {'cell':<22} {'arc':<{aw}} {'side state':<{sw}} "
                 f"{'in':<4} {'out':<4} "
                 + " ".join(f"{h:>7}" for h in (
                     "STA in", "STA", "STA drv", "STA", "STA rcv", "SPC in", "SPICE", "SPC drv",
                     "SPICE", "SPC rcv", "cell", "wire", "rcv"))
                 + f" {'load':>7} {'Ceff':>7} grid OpenSTA arc\n  "
                 + " " * (5 + 1 + 8 + 1 + 22 + 1 + aw + 1 + sw + 1 + 5 + 5)
                 + " ".join(f"{h:>7}" for h in (
                     "slew", "cell", "slew", "wire", "slew", "slew", "cell", "slew", "wire",
                     "slew", "err", "diff ps", "slew err"))
                 + f" {'fF':>7} {'fF':>7}")
    for i in items:
        scope = {True: "in scope", False: "OUTSIDE its grid (listed)", None: "scope undecided"}[
            i.get("in_scope")]
        lines.append(f"{i['item']}: {scope}; STA {_f(i.get('sta_ps'))} ps, SPICE "
                     f"{_f(i.get('spice_ps'))} ps, error "
                     f"{_f(i.get('value'), '{:+.2%}')}; {'PASS' if i['passed'] else 'FAIL'}: "
                     f"{i['verdict']}")
        if i.get("receivers"):
            lines.append(f"  fan-out receivers: {' '.join(i['receivers'])}")
        if i.get("wires"):
            w = i["wires"]
            lines.append(f"  wires: {w['spef']} (each net's RC network; in SPICE every *RES and "
                         f"*CAP element, coupling capacitors to ground); input wire (path input port to the "
                         f"first stage's input pin) STA "
                         f"{_f(w.get('sta_in_wire_ps'), '{:.3f}')} ps, SPICE "
                         f"{_f(w.get('spice_in_wire_ps'), '{:.3f}')} ps")
            lines.append("  " + wire_head)
            for r in i.get("stages", []):
                grid = {True: "in", False: "OUT", None: "?"}[r.get("in_grid")]
                lines.append(
                    f"  {r['stage']:>5} {r['inst']:<8} {r['cell']:<22} {r['arc']:<{aw}} "
                    f"{r.get('side', '-'):<{sw}} {r.get('in_edge', '-'):<4} {r.get('out_edge', '-'):<4} "
                    f"{_f(r.get('sta_in_slew_ps')):>7} {_f(r.get('sta_delay_ps')):>7} "
                    f"{_f(r.get('sta_out_slew_ps')):>7} {_f(r.get('sta_wire_ps'), '{:.3f}'):>7} "
                    f"{_f(r.get('sta_recv_slew_ps')):>7} "
                    f"{_f(r.get('spice_in_slew_ps')):>7} {_f(r.get('spice_delay_ps')):>7} "
                    f"{_f(r.get('spice_out_slew_ps')):>7} {_f(r.get('spice_wire_ps'), '{:.3f}'):>7} "
                    f"{_f(r.get('spice_recv_slew_ps')):>7} "
                    f"{_f(r.get('delay_error'), '{:+.1%}'):>7} {_f(r.get('wire_diff_ps'), '{:+.3f}'):>7} "
                    f"{_f(r.get('recv_slew_error'), '{:+.1%}'):>7} "
                    f"{_f(r.get('load_fF'), '{:.3f}'):>7} {_f(r.get('ceff_fF'), '{:.3f}'):>7} "
                    f"{grid:<4} {r.get('sta_arc') or '-'}")
            for o in i.get("outside", []):
                lines.append(f"  outside: {o}")
            lines.append("")
            continue
        lines.append("  " + head)
        for r in i.get("stages", []):
            grid = {True: "in", False: "OUT", None: "?"}[r.get("in_grid")]
            lines.append(f"  {r['stage']:>5} {r['inst']:<8} {r['cell']:<22} {r['arc']:<{aw}} "
                         f"{r.get('side', '-'):<{sw}} "
                         f"{r.get('in_edge', '-'):<4} {r.get('out_edge', '-'):<4} "
                         f"{_f(r.get('sta_in_slew_ps')):>11} {_f(r.get('sta_delay_ps')):>9} "
                         f"{_f(r.get('sta_out_slew_ps')):>8} {_f(r.get('spice_in_slew_ps')):>13} "
                         f"{_f(r.get('spice_delay_ps')):>11} {_f(r.get('spice_out_slew_ps')):>10} "
                         f"{_f(r.get('delay_error'), '{:+.1%}'):>9} {_f(r.get('load_fF'), '{:.3f}'):>8} "
                         f"{grid:<4} {r.get('sta_arc') or '-'}")
        for o in i.get("outside", []):
            lines.append(f"  outside: {o}")
        lines.append("")
    for r in not_timed:
        lines.append(f"{Path(r['design']).name} path {r['path']}: NOT TIMED (listed): the library "
                     f"holds no {', '.join(r['missing'])}")
    return "\n".join(lines) + "\n"


def verdict_figures(items, rel):
    """The summary's figures over the in-scope path edges judged: the largest |STA - SPICE| as a
    fraction of its bound rel * SPICE (the verdict figure), the worst relative and the worst
    absolute error, each with its item; None where no path edge was judged."""
    judged = [i for i in items if i.get("in_scope") is True and i.get("value") is not None]
    if not judged:
        return dict(worst_ratio_to_limit=None, worst_ratio_item=None, worst_abs_ps=None,
                    worst_abs_item=None)
    wq = max(judged, key=lambda i: abs(i["sta_ps"] - i["spice_ps"]) / (rel * i["spice_ps"]))
    wa = max(judged, key=lambda i: abs(i["sta_ps"] - i["spice_ps"]))
    return dict(worst_ratio_to_limit=abs(wq["sta_ps"] - wq["spice_ps"]) / (rel * wq["spice_ps"]),
                worst_ratio_item=wq["item"], worst_abs_ps=abs(wa["sta_ps"] - wa["spice_ps"]),
                worst_abs_item=wa["item"])


def run(args):
    t_start = time.monotonic()
    libs = tools.check_inputs(args)
    if len(libs) != 1:
        raise IcmilError("the timed-path gate takes one Liberty file")
    designs = args.design or gate_designs()
    work = tools.gates_dir() / f"{GATE}_{args.corner}_{args.netlist}"
    rel = timed_path_rel()
    figure, passed, items, worst, extra = check(libs[0], designs, args.corner, args.netlist, work,
                                                workers=args.workers, pick=not args.design)
    n_in = sum(i.get("in_scope") is True for i in items)
    paths = {(i["design"], i["path"]) for i in items}
    paths_in = {k for k in paths if all(i.get("in_scope") is True for i in items
                                        if (i["design"], i["path"]) == k)}
    n_ok = sum(i["passed"] and i.get("in_scope") is True for i in items)
    w = (f" ({worst['item']}: STA {worst['sta_ps']:.2f} ps, SPICE {worst['spice_ps']:.2f} ps)"
         if worst else "")
    vf = verdict_figures(items, rel)
    summary = (tools.verdict_text(vf["worst_ratio_to_limit"], vf["worst_ratio_item"],
                                  f"bound {rel:.0%} of SPICE")
               + "; worst relative: in-scope |STA - SPICE| / SPICE = "
               + (f"{figure:.2%}" if figure is not None else "n/a (no path edge in scope)") + w
               + "; worst absolute: "
               + (f"{vf['worst_abs_ps']:.2f} ps ({vf['worst_abs_item']})"
                  if vf["worst_abs_item"] else "n/a")
               + f"; limit {rel:.0%} (Icmil specification, [accuracy] timed_path_rel); "
               f"{len(paths_in)}/{len(paths)} paths in scope ({n_in}/{len(items)} path edges); "
               f"{n_ok}/{n_in} in-scope path edges pass")
    listed = listed_rows(items, args.corner, args.netlist)
    if listed:
        summary += f"; {len(listed)} path edge(s) outside their grids listed"
    skipped = not_timed_rows(extra["not_timed"], args.corner, args.netlist, libs[0])
    if skipped:
        summary += (f"; {len(skipped)} path(s) not timed, listed (their designs use cells the "
                    f"library was not built for: "
                    + ", ".join(sorted({c for r in extra["not_timed"] for c in r["missing"]})) + ")")
        listed += skipped
    if not passed:
        bad = [i for i in items if not i["passed"]]
        summary += "; failing: " + ("; ".join(f"{i['item']}: {i['verdict']}" for i in bad[:4])
                                    if bad else "no path edge in scope, nothing judged")
    rep = build_dir() / "reports" / f"{GATE}_{args.corner}_{args.netlist}.txt"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(report_text(libs[0], args.corner, args.netlist, rel, items, summary,
                               extra["not_timed"]))
    extra.update(listed=listed, report=str(rep), wall_s=round(time.monotonic() - t_start, 1), **vf)
    return figure, rel, passed, items, summary, extra


def main(argv=None):
    try:
        limit = timed_path_rel()
    except IcmilError:
        limit = None
    return tools.gate_main(GATE, parser(), run, argv, limit_for_failure=limit)


if __name__ == "__main__":
    sys.exit(main())
