"""Multi-corner gate: one OpenSTA session over every corner (Icmil specification, [corners]), the
timed paths and SDF per corner, and the delay calculator per corner against report_dcalc.

Session (sta/multicorner.tcl, run once): define_corners with the corners given; each corner's
library, named by the corner table sta/corners.tcl (icmil_<CORNER>_<kind>.lib in the library
folder, or the one library of another cell list, icmil_<CORNER>_<kind>_<tag>.lib, where the
default list's is not there: the FF and SS libraries of the CI sample), read with read_liberty
-corner. Then each timed-path design (tests/cases/path_*.v whose cells every corner's library
holds; a design with a cell some corner's library lacks and was not built for is listed, not
timed; loaded by the timed-path gate's design reading, icmil.reference.path, with the timed-path
gate's SDC sta/icmil.sdc and held inputs) is linked in turn and timed at every corner (the latest arrival at
the path output for a rising and a falling path input), SDF is written per corner (write_sdf
-scene), every corner's SDF is read back (read_sdf -scene), every arc must be annotated
(report_annotated_delay -scene) and every path is timed again. Last the calculator's netlist
(the first of the dcalc gate's netlists, icmil.gates.dcalc.NETLISTS, whose cells are in every
corner's library: tests/cases/dcalc_sample_ff_ss.v when TT holds the nine cells of the first list
and FF and SS the four of the CI sample, dcalc_all_cells.v when every corner holds all nine) is
linked with the dcalc gate's SDC (icmil.gates.dcalc.sdc_text) and report_dcalc is printed per
corner (-scene), in the dcalc gate's format: one block per timing edge, `when` and default arcs
each their own (sta/dcalc.tcl).

Items, every corner:
- "<corner> library": the library file the session read is the one the corner table names, its
  header fits the corner (nom_voltage and nom_temperature of the Icmil specification, [corners],
  thresholds and units read; icmil.gates.timed_path.check_header), the SDF OpenSTA wrote for the
  corner carries the corner's VOLTAGE and TEMPERATURE and report_dcalc's "P = V = T =" lines the
  corner's supply and temperature. (OpenSTA 3.1.0's report_dcalc names, in its "Library:" line,
  the library the design was linked against, the first corner's, at every scene; the P/V/T line
  and the table values it prints are the scene's.)
- "<corner> <design> path <name> input <edge>": the session's arrival equals, within MATCH_PS, the
  single-corner timed-path gate's OpenSTA arrival of the same library (build/gates/
  timed_path_<corner>_<kind>.json, "sta_ps"; absent, unreadable, without that path edge or older
  than the library: the item fails "not comparable"); the arrival after read_sdf equals it within
  the timed-path gate's SDF_MATCH_PS; the path's pins are the design's stages; no arc unannotated.
- "<corner> dcalc <arc>": icmil.calc on the corner's library against report_dcalc -scene <corner>
  of the session, every arc, edge pair, -max and -min, parsed and compared by the dcalc gate
  (icmil.gates.dcalc.parse_report, compare) within the Icmil specification, [accuracy]
  dcalc_vs_opensta_rel, each `when` arc and default arc its own item (conditions compared by
  logic, icmil.gates.dcalc.cond_resolver); an arc the cell's function needs (per side state) that
  the corner's library lacks fails (icmil.gates.dcalc.required_arc_items).
- "ALL dcalc <cell> not in the dcalc netlist": a cell every corner's library holds that the
  chosen netlist does not instantiate fails (its arcs would go unchecked at every corner).
- "OpenSTA session": any warning or error line, an output line not read, a non-zero exit, a
  time-out or a script that stops before its end fails it.
- "<corner> arrivals", "<corner> dcalc": a corner at which no path edge was timed, or no
  calculator item was compared with report_dcalc, fails (nothing compared is no pass).
Figure: the worst calculator relative error over every corner (limit dcalc_vs_opensta_rel). The
summary starts with the verdict figure: the largest error as a fraction of its bound over every
item (arrivals against MATCH_PS and SDF_MATCH_PS, the calculator against
dcalc_vs_opensta_rel), with its item; the worst relative (calculator) and worst absolute
(arrival) errors follow.
Result: build/gates/multicorner_ALL_<kind>.json (corner "ALL" when every corner of the
specification is given, else the corners joined by "-"), the session's run folder
build/gates/multicorner_<ALL or corners>_<kind>/ (SDF, calculator CSV per corner, OpenSTA log).

CLI: python -m icmil.gates.multicorner --netlist KIND [--corners TT FF SS] [--liberty-dir DIR]
"""
import argparse
import json
import math
import re
import sys
import traceback
from pathlib import Path

from .. import IcmilError, build_dir, calc, kit, liberty_io, spec, verilog
from ..reference import path as rpath
from . import dcalc, timed_path, tools

GATE = "multicorner"
SCRIPT = tools.repo_path("sta", "multicorner.tcl")
CORNERS_TCL = tools.repo_path("sta", "corners.tcl")
STA_TIMEOUT_S = 900
# The session's arrival against the single-corner timed-path gate's arrival of the same library:
# both are OpenSTA's arrival of the same path, library and SDC, printed with 10 significant
# digits, so they agree to far below this.
MATCH_PS = 1e-3
SDF_MATCH_PS = timed_path.SDF_MATCH_PS
EDGES = timed_path.EDGES
# write_sdf prints VOLTAGE and TEMPERATURE with 3 decimals; report_dcalc prints P, V, T with 6.
SDF_PVT_ABS = 1e-3
DCALC_PVT_ABS = 1e-6


def dcalc_limit():
    acc = spec.accuracy()
    if "dcalc_vs_opensta_rel" not in acc:
        raise IcmilError("Icmil specification, [accuracy] has no dcalc_vs_opensta_rel")
    return float(acc["dcalc_vs_opensta_rel"])


def corner_tag(corners):
    """'ALL' when the corners are every corner of the specification, else them joined by '-'."""
    return "ALL" if sorted(corners) == sorted(spec.load()["corners"]) else "-".join(corners)


def liberty_paths(lib_dir, corners, kind):
    """{corner: library file} as the corner table sta/corners.tcl names them (evaluated by Tcl)."""
    if not CORNERS_TCL.is_file():
        raise IcmilError(f"corner table not found: {CORNERS_TCL}")
    try:
        import tkinter
    except ImportError as e:
        raise IcmilError(f"Python's tkinter (its Tcl interpreter reads sta/corners.tcl) is "
                         f"missing: {e}") from e
    t = tkinter.Tcl()
    try:
        t.eval(f"source {{{CORNERS_TCL}}}")
        return {c: Path(t.eval(f"icmil_liberty {{{Path(lib_dir)}}} {{{c}}} {{{kind}}}"))
                for c in corners}
    except tkinter.TclError as e:
        raise IcmilError(f"sta/corners.tcl: {e}") from e


def read_libraries(paths):
    """{corner: liberty_io library}; IcmilError naming every corner whose library is missing
    and then any that does not parse."""
    missing = [f"corner {c}: {p}" for c, p in paths.items() if not Path(p).is_file()]
    if missing:
        raise IcmilError("library not found for " + "; ".join(missing))
    out = {}
    for c, p in paths.items():
        try:
            out[c] = liberty_io.read_file(p)
        except IcmilError as e:
            raise IcmilError(f"corner {c}: library {p} does not read: {e}") from e
    units = {c: (str(l["header"].get("time_unit")), str(l["header"].get("capacitive_load_unit")))
             for c, l in out.items()}
    if len(set(units.values())) > 1:
        raise IcmilError("the corners' libraries differ in time_unit or capacitive_load_unit "
                         f"({units}): one OpenSTA session reports them in one set of units")
    return out


# ---------------------------------------------------------------- OpenSTA output -------------

_PHASE_RE = re.compile(r"^ICMIL PHASE (\S.*?)\s*$")
_LIB_RE = re.compile(r"^ICMIL LIBERTY (\S+) (.+?)\s*$")
_ARR_RE = re.compile(r"^ICMIL ARRIVAL (sta|sdf) (\S+) (\S+) (\S+) (rise|fall) (\S+) (\^|v) (.*\S)\s*$")
_NPATH_RE = re.compile(r"^ICMIL PATHS (sta|sdf) (\S+) (\S+) (\S+) (rise|fall) (\d+)\s*$")
_SDF_RE = re.compile(r"^ICMIL SDF (\S+) (\S+) (.+?)\s*$")
_DCALC_RE = re.compile(r"^ICMIL DCALC (\S+)\s*$")
_DCALC_END_RE = re.compile(r"^ICMIL DCALC_END (\S+)\s*$")
_ANN_KNOWN = [re.compile(p) for p in (
    r"^\s*Not\s*$", r"^Delay type\s+Total\s+Annotated\s+Annotated\s*$", r"^-+$",
    r"^[a-z][a-z ]*[a-z]\s+\d+\s+\d+\s+\d+\s*$", r"^\s*$")]
_ANN_TOTAL_RE = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
_PVT_RE = re.compile(r"^P = (\S+) V = (\S+) T = (\S+)[ \t]*$", re.M)


def parse_output(text, redact=()):
    """The session's output read line by line. Returns dict(libraries {corner: file}, arrivals
    {(stage, corner, top, path, edge): {arrival_ps, end_edge, pins (start first)}}, counts
    [lines], sdf {(corner, top): file}, annotation {(top, corner): (total, annotated, not) or
    None}, units (text of the ICMIL_UNITS block), dcalc {corner: text}, problems [(phase, line)]
    (warning/error lines and lines not read), phases, done)."""
    libraries, arrivals, counts, sdf, ann_lines, dcalc_text = {}, {}, [], {}, {}, {}
    problems, phases = [], []
    phase, done, units, block = "start", False, None, None     # block: None | "units" | corner
    for line in text.splitlines():
        for p in tools.problem_lines(line, redact):
            problems.append((phase, p))
        if block == "units":
            units.append(line)
            if line == "ICMIL_UNITS_END":
                block = None
            continue
        if block is not None:
            m = _DCALC_END_RE.match(line)
            if m:
                if m.group(1) != block:
                    problems.append((phase, f"calculator report of {block} ends as {m.group(1)}"))
                block = None
                continue
            dcalc_text[block].append(line)
            continue
        if line == "ICMIL_UNITS":
            if units is not None:
                problems.append((phase, "report_units printed twice"))
            units, block = [line], "units"
            continue
        m = _DCALC_RE.match(line)
        if m:
            if m.group(1) in dcalc_text:
                problems.append((phase, f"calculator report of {m.group(1)} printed twice"))
            block = m.group(1)
            dcalc_text[block] = []
            continue
        m = _PHASE_RE.match(line)
        if m:
            phase = m.group(1)
            phases.append(phase)
            continue
        if line.strip() == "ICMIL DONE":
            done = True
            continue
        m = _LIB_RE.match(line)
        if m:
            libraries[m.group(1)] = m.group(2)
            continue
        m = _ARR_RE.match(line)
        if m:
            stage, corner, top, name, edge, val, end, pins = m.groups()
            arrival, problem = timed_path.arrival_record(val, end, pins, line)
            if problem:
                problems.append((phase, problem))
                continue
            key = (stage, corner, top, name, edge)
            if key in arrivals:
                problems.append((phase, f"arrival printed twice: {line}"))
            arrivals[key] = arrival
            continue
        m = _NPATH_RE.match(line)
        if m:
            counts.append(line)
            continue
        m = _SDF_RE.match(line)
        if m:
            sdf[(m.group(1), m.group(2))] = m.group(3)
            continue
        if phase.startswith("annotation "):
            parts = phase.split()
            if len(parts) == 3 and any(p.match(line) for p in _ANN_KNOWN + [_ANN_TOTAL_RE]):
                ann_lines.setdefault((parts[1], parts[2]), []).append(line)
                continue
        if line.strip():
            problems.append((phase, f"output line not read: {line.strip()}"))
    if block is not None:
        problems.append((phase, f"{'report_units' if block == 'units' else 'calculator report of ' + block}"
                                f" has no end"))
    annotation = {}
    for key, lines in ann_lines.items():
        totals = [tuple(int(x) for x in m.groups()) for m in map(_ANN_TOTAL_RE.match, lines) if m]
        annotation[key] = totals[-1] if totals else None
    return dict(libraries=libraries, arrivals=arrivals, counts=counts, sdf=sdf,
                annotation=annotation, units="\n".join(units or []),
                dcalc={c: "\n".join(v) for c, v in dcalc_text.items()}, problems=problems,
                phases=phases, done=done)


def dcalc_netlist(libraries):
    """(path, top, cells) of the calculator's netlist of the session: the first of the dcalc
    gate's netlists whose cells are in every corner's library (icmil.gates.dcalc.choose_netlist)."""
    return dcalc.choose_netlist([set(l["cells"]) for l in libraries.values()])


def run_session(corners, kind, lib_dir, designs, work_dir, timeout_s=STA_TIMEOUT_S,
                dcalc_net=None):
    """Run sta/multicorner.tcl once. dcalc_net: (netlist, top) of the calculator's design
    (dcalc_netlist). Returns (parsed output, session reasons, ToolRun)."""
    tools.require_tool("sta")
    if dcalc_net is None:
        raise IcmilError("no calculator netlist given for the session")
    dcalc_verilog, dcalc_top = Path(dcalc_net[0]), dcalc_net[1]
    for f in (SCRIPT, CORNERS_TCL, timed_path.SDC, dcalc.TCL, dcalc_verilog):
        if not Path(f).is_file():
            raise IcmilError(f"OpenSTA input missing: {f}")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    sdf_dir = work_dir / "sdf"
    sdf_dir.mkdir(exist_ok=True)
    dcalc_sdc = work_dir / "icmil_dcalc.sdc"
    dcalc_sdc.write_text(dcalc.sdc_text())
    env = {"ICMIL_MC_CORNERS": " ".join(corners), "ICMIL_MC_KIND": kind,
           "ICMIL_MC_LIBERTY_DIR": str(Path(lib_dir).resolve()),
           "ICMIL_MC_SDC": str(timed_path.SDC),
           "ICMIL_MC_DESIGNS": "\n".join(f"{k} {d.top} {Path(d.file).resolve()}"
                                         for k, d in enumerate(designs)),
           "ICMIL_MC_HOLDS": "\n".join(f"{k} {port} {v}" for k, d in enumerate(designs)
                                       for port, v in d.holds.items()),
           "ICMIL_MC_PATHS": "\n".join(f"{k} {p.name} {p.inp} {p.out}" for k, d in enumerate(designs)
                                       for p in d.paths),
           "ICMIL_MC_SDF_DIR": str(sdf_dir.resolve()),
           "ICMIL_MC_DCALC_VERILOG": str(dcalc_verilog), "ICMIL_MC_DCALC_TOP": dcalc_top,
           "ICMIL_MC_DCALC_SDC": str(dcalc_sdc.resolve())}
    run = tools.run_tool(["sta", "-no_init", "-no_splash", "-exit", SCRIPT], cwd=work_dir,
                         timeout_s=timeout_s, env=env, merge=True, log_path=work_dir / "sta.log")
    redact = [env["ICMIL_MC_LIBERTY_DIR"], str(lib_dir), env["ICMIL_MC_SDC"], str(SCRIPT),
              str(tools.repo_path("sta")), str(dcalc_sdc), str(sdf_dir), str(work_dir),
              str(dcalc_verilog)] + [d.file for d in designs] + [str(Path(d.file).resolve())
                                                                 for d in designs]
    out = parse_output(run.output, redact)
    return out, session_reasons(out, run), run


session_reasons = timed_path.session_reasons


# ---------------------------------------------------------------- single-corner results ------

def single_corner(corner, kind, lib):
    """({timed-path item name: item}, None) from build/gates/timed_path_<corner>_<kind>.json, or
    ({}, why it is not comparable)."""
    p = tools.result_path(timed_path.GATE, corner, kind)
    if not p.is_file():
        return {}, f"not comparable: no single-corner timed-path result {p.name} in this build"
    try:
        doc = json.loads(p.read_text())
        items = {i["item"]: i for i in doc["items"]}
    except (ValueError, KeyError, TypeError) as e:
        return {}, f"not comparable: {p.name} does not read ({type(e).__name__}: {e})"
    if Path(lib).stat().st_mtime > p.stat().st_mtime:
        return {}, (f"not comparable: the library {Path(lib).name} is newer than {p.name} "
                    f"(that result is of an earlier library)")
    return items, None


def sdf_pvt(path):
    """(VOLTAGE, TEMPERATURE) of an SDF header, each the (min::max) pair as floats."""
    text = Path(path).read_text()[:4000]
    out = []
    for key in ("VOLTAGE", "TEMPERATURE"):
        m = re.search(rf"\({key} (\S+?)::(\S+?)\)", text)
        if not m:
            raise IcmilError(f"SDF {Path(path).name} has no ({key} min::max) in its header")
        out.append((float(m.group(1)), float(m.group(2))))
    return tuple(out)


# ---------------------------------------------------------------- items ----------------------

def arrival_item(corner, d, p, edge, out, single, single_why, annotation, sdf_written):
    """One item: a path and input edge at one corner."""
    name = f"{Path(d.file).name} path {p.name} input {edge}"
    a = out["arrivals"].get(("sta", corner, d.top, p.name, edge))
    b = out["arrivals"].get(("sdf", corner, d.top, p.name, edge))
    expect = [p.inp] + [x for s in p.stages for x in (f"{s.inst}/{s.in_pin}", f"{s.inst}/{s.out_pin}")] \
        + [p.out]
    reasons = []
    it = {"item": f"{corner} {name}", "kind": "arrival", "corner": corner, "design": d.file,
          "path": p.name, "input_edge": edge, "multi_ps": a["arrival_ps"] if a else None,
          "sdf_ps": b["arrival_ps"] if b else None, "single_ps": None, "value": None}
    if a is None:
        reasons.append("the session gave no arrival")
    else:
        it["output_edge"] = a["end_edge"]
        if a["pins"] != expect:
            reasons.append(f"OpenSTA path {a['pins']} is not the netlist path {expect}")
    if b is None:
        reasons.append("no arrival after read_sdf")
    elif a is not None and abs(b["arrival_ps"] - a["arrival_ps"]) > SDF_MATCH_PS:
        reasons.append(f"arrival after read_sdf {b['arrival_ps']:.6f} ps differs from "
                       f"{a['arrival_ps']:.6f} ps (limit {SDF_MATCH_PS:g} ps)")
    if not sdf_written:
        reasons.append("write_sdf wrote no file")
    if annotation is None:
        reasons.append("report_annotated_delay total not read")
    elif annotation[2] != 0 or annotation[0] != annotation[1] or annotation[0] == 0:
        reasons.append(f"SDF annotation: {annotation[1]} of {annotation[0]} arcs annotated, "
                       f"{annotation[2]} not")
    ref = single.get(name)
    if single_why:
        reasons.append(single_why)
    elif ref is None:
        reasons.append(f"not comparable: the single-corner timed-path result has no item {name!r}")
    elif not (isinstance(ref.get("sta_ps"), (int, float)) and not isinstance(ref.get("sta_ps"), bool)
              and math.isfinite(ref["sta_ps"])):
        reasons.append(f"not comparable: the single-corner timed-path result gives no arrival "
                       f"for {name!r} ({ref.get('sta_ps')!r})")
    else:
        it["single_ps"] = float(ref["sta_ps"])
        if a is not None:
            diff = a["arrival_ps"] - it["single_ps"]
            it["value"] = diff
            if abs(diff) > MATCH_PS:
                reasons.insert(0, f"arrival {a['arrival_ps']:.6f} ps is {abs(diff):.6f} ps "
                                  f"{'above' if diff > 0 else 'below'} the single-corner timed-path "
                                  f"gate's {it['single_ps']:.6f} ps (limit {MATCH_PS:g} ps)")
            if ref.get("output_edge") not in (None, a["end_edge"]):
                reasons.append(f"output edge {a['end_edge']}, single-corner {ref['output_edge']}")
    it["passed"] = not reasons
    it["verdict"] = "pass" if not reasons else "; ".join(reasons)
    return it


def library_item(corner, lib_path, library, out, sdf_files):
    """The corner's library and what OpenSTA shows of it: header, file read, SDF and report_dcalc
    supply and temperature."""
    c = spec.corner(corner)
    vdd, temp = float(c["vdd_V"]), float(c["temperature_C"])
    reasons = list(timed_path.check_header(library["header"], corner))
    read = out["libraries"].get(corner)
    if read is None:
        reasons.append("the session read no library for this corner")
    elif Path(read).resolve() != Path(lib_path).resolve():
        reasons.append(f"the session read {Path(read).name}, the corner table names {Path(lib_path).name}")
    for f in sdf_files:
        try:
            (v0, v1), (t0, t1) = sdf_pvt(f)
        except (IcmilError, OSError, ValueError) as e:
            reasons.append(f"SDF {Path(f).name}: {e}")
            continue
        if max(abs(v0 - vdd), abs(v1 - vdd)) > SDF_PVT_ABS or max(abs(t0 - temp), abs(t1 - temp)) > SDF_PVT_ABS:
            reasons.append(f"SDF {Path(f).name}: VOLTAGE {v0:g}::{v1:g}, TEMPERATURE {t0:g}::{t1:g}; "
                           f"corner {corner} has {vdd:g} V, {temp:g} C")
    pvts = set(_PVT_RE.findall(out["dcalc"].get(corner, "")))
    for _p, v, t in sorted(pvts):
        try:
            off = abs(float(v) - vdd) > DCALC_PVT_ABS or abs(float(t) - temp) > DCALC_PVT_ABS
        except ValueError:
            off = True
        if off:
            reasons.append(f"report_dcalc -scene {corner} shows V = {v}, T = {t}; corner {corner} "
                           f"has {vdd:g} V, {temp:g} C")
    if corner in out["dcalc"] and not pvts:
        reasons.append(f"report_dcalc -scene {corner} shows no P/V/T line")
    return {"item": f"{corner} library", "kind": "library", "corner": corner,
            "liberty": str(lib_path), "value": None, "passed": not reasons,
            "verdict": "pass" if not reasons else "; ".join(reasons)}


def dcalc_items(corner, lib_path, out, limit, run_dir, net, library):
    """Items of the calculator against report_dcalc -scene <corner> on the netlist net (path,
    top), names prefixed by the corner; (items, worst relative error or None)."""
    verilog_path, top = net[0], net[1]
    rows = calc.run(lib_path, verilog_path, top)
    calc.write_csv(rows, Path(run_dir) / f"calc_{corner}.csv")
    text = out["dcalc"].get(corner)
    try:
        if text is None:
            raise IcmilError("the session printed no report_dcalc for this corner")
        sta = dcalc.parse_report(out["units"] + "\n" + text)
    except IcmilError as e:
        return [{"item": f"{corner} dcalc report", "kind": "dcalc", "corner": corner, "value": None,
                 "passed": False, "verdict": f"report_dcalc -scene {corner} not read: {e}"}], None
    canon = dcalc.cond_resolver(library["cells"], verilog.read_file(verilog_path, top))
    items, worst, _passed = dcalc.compare(rows, sta, limit, canon)
    items = dcalc.required_arc_items(lib_path, verilog_path, top) + items
    for i in items:
        i["item"] = f"{corner} dcalc {i['item']}"
        i["kind"], i["corner"] = "dcalc", corner
        bad = [q for q in dcalc.QUANTITIES if isinstance(i.get(q), dict) and not i[q]["passed"]]
        if i["passed"]:
            i["verdict"] = "pass"
        elif bad:
            i["verdict"] = "outside limit: " + "; ".join(
                f"{q} calculator {i[q]['calc']:.6g}, OpenSTA {i[q]['sta']:.6g}, |calc - sta| / |sta| "
                + ("undecided" if i[q]["rel"] is None else f"{100 * i[q]['rel']:.4g} %")
                + f" (limit {100 * limit:g} %)" for q in bad)
        else:
            i["verdict"] = i.get("reason", "failed")
    return items, worst


def worst_abs(values):
    """The greatest |value|; None when there is none or any is None (not decided)."""
    values = list(values)
    if not values or any(v is None for v in values):
        return None
    return max(abs(v) for v in values)


def prepare(corners, kind, lib_dir, designs, pick=False):
    """Everything the session needs, checked: (paths {corner: file}, libraries, loaded designs).

    pick False (designs given by name): every design's cells must be in every corner's library.
    pick True (the default designs): a design is timed when every corner's library holds its
    cells; one that a corner's library lacks a cell of, and that library was not built for, is
    left out (listed_designs names it); a cell missing from a library built for it is an
    IcmilError (icmil.gates.timed_path.select_designs, per corner)."""
    dcalc.check_derates()
    if not corners:
        raise IcmilError("no corner given")
    if len(set(corners)) != len(corners):
        raise IcmilError(f"a corner is given twice: {corners}")
    for c in corners:
        spec.corner(c)
    if kind not in kit.NETLIST_KINDS:
        raise IcmilError(f"netlist kind {kind!r} is not one of {kit.NETLIST_KINDS}")
    paths = liberty_paths(lib_dir, corners, kind)
    libraries = read_libraries(paths)
    loaded = [rpath.load_design(d) for d in designs]
    if not loaded:
        raise IcmilError("no timed-path design given or found")
    listed = []
    for c in corners:
        declared = timed_path.declared_cells(Path(paths[c]).read_text()) if pick else None
        try:
            timed, rows = timed_path.select_designs(loaded, libraries[c]["cells"], declared)
        except IcmilError as e:
            raise IcmilError(f"corner {c}: {e}") from e
        keep = {d.file for d in timed}
        for r in rows:
            listed.append({"name": f"{Path(r['design']).name} path {r['path']}",
                           "why": f"not timed in the multi-corner session: cell(s) "
                                  f"{', '.join(r['missing'])} not in the {c} library "
                                  f"{Path(paths[c]).name} (not built for them)"})
        loaded = [d for d in loaded if d.file in keep]
    if not loaded:
        raise IcmilError("no timed-path design has its cells in every corner's library"
                         + (": " + "; ".join(f"{r['name']}: {r['why']}" for r in listed) if listed else ""))
    tops = [d.top for d in loaded] + [dcalc_netlist(libraries)[1]]
    if len(set(tops)) != len(tops):
        raise IcmilError(f"two designs of the session have the same top module ({tops})")
    return paths, libraries, Designs(loaded, listed)


class Designs(list):
    """The designs of a session (a list), with .listed: {name, why} of each path left out."""

    def __init__(self, designs, listed=()):
        super().__init__(designs)
        self.listed = list(listed)


def listed_designs(loaded):
    """The {name, why} rows of the paths prepare() left out of the session of `loaded`."""
    return list(getattr(loaded, "listed", []))


def judge(corners, kind, paths, libraries, loaded, out, reasons, work_dir):
    """Items of a session's parsed output. Returns (figure, limit, passed, items, per_corner)."""
    limit = dcalc_limit()
    items = [{"item": "OpenSTA session", "kind": "session", "corner": "ALL", "value": None,
              "passed": not reasons, "verdict": "pass" if not reasons else "; ".join(reasons)}]
    per_corner = {}
    net = dcalc_netlist(libraries)
    common = set.intersection(*[set(libraries[c]["cells"]) for c in corners])
    for i in dcalc.coverage_items(common, net[2], Path(net[0]).name):
        i.update(item=f"ALL dcalc {i['item']}", kind="dcalc", corner="ALL", verdict=i["reason"])
        items.append(i)
    for c in corners:
        sdf_files = [out["sdf"][(c, d.top)] for d in loaded if (c, d.top) in out["sdf"]
                     and Path(out["sdf"][(c, d.top)]).is_file()]
        items.append(library_item(c, paths[c], libraries[c], out, sdf_files))
        single, why = single_corner(c, kind, paths[c])
        arr = []
        for d in loaded:
            written = (c, d.top) in out["sdf"] and Path(out["sdf"][(c, d.top)]).is_file()
            for p in d.paths:
                for e in EDGES:
                    arr.append(arrival_item(c, d, p, e, out, single, why,
                                            out["annotation"].get((d.top, c)), written))
        items += arr
        dc, worst = dcalc_items(c, paths[c], out, limit, work_dir, net, libraries[c])
        items += dc
        # a corner with nothing compared fails: its worst error of no item is not 0
        if not arr:
            items.append({"item": f"{c} arrivals", "kind": "arrival", "corner": c, "value": None,
                          "passed": False, "verdict": "no path edge timed at this corner"})
        if not any(isinstance(i.get(q), dict) for i in dc for q in dcalc.QUANTITIES):
            items.append({"item": f"{c} dcalc", "kind": "dcalc", "corner": c, "value": None,
                          "passed": False,
                          "verdict": "no calculator item compared with report_dcalc at this corner"})
            worst = None
        per_corner[c] = {
            "liberty": str(paths[c]), "path_edges": len(arr),
            "arrival_worst_ps": worst_abs(i["value"] for i in arr),
            "sdf_worst_ps": worst_abs(None if i["sdf_ps"] is None or i["multi_ps"] is None
                                      else i["sdf_ps"] - i["multi_ps"] for i in arr),
            "dcalc_items": len(dc), "dcalc_worst_rel": worst,
            "failing": sum(not i["passed"] for i in items if i.get("corner") == c)}
    figure = worst_abs(v["dcalc_worst_rel"] for v in per_corner.values())
    passed = figure is not None and bool(per_corner) and all(i["passed"] for i in items)
    return figure, limit, passed, items, per_corner


def verdict_figures(items, limit):
    """The summary's first figures over every item with a bound: the largest error as a fraction
    of its bound (arrival: |multi - single| / MATCH_PS and |SDF read-back - multi| / SDF_MATCH_PS;
    calculator: |calc - sta| / |sta| / dcalc_vs_opensta_rel), its item, and the worst absolute
    arrival difference |multi - single| (ps) with its item."""
    out = dict(worst_ratio_to_limit=None, worst_ratio_item=None, worst_abs_ps=None,
               worst_abs_item=None)

    def put(ratio, name):
        if out["worst_ratio_to_limit"] is None or ratio > out["worst_ratio_to_limit"]:
            out["worst_ratio_to_limit"], out["worst_ratio_item"] = ratio, name
    for i in items:
        if i.get("kind") == "arrival":
            if i.get("value") is not None:
                put(abs(i["value"]) / MATCH_PS, i["item"])
                if out["worst_abs_ps"] is None or abs(i["value"]) > out["worst_abs_ps"]:
                    out["worst_abs_ps"], out["worst_abs_item"] = abs(i["value"]), i["item"]
            if i.get("sdf_ps") is not None and i.get("multi_ps") is not None:
                put(abs(i["sdf_ps"] - i["multi_ps"]) / SDF_MATCH_PS, f"{i['item']} (SDF read-back)")
        elif i.get("kind") == "dcalc" and i.get("value") is not None:
            put(i["value"] / limit, i["item"])
    return out


def check(corners, kind, lib_dir, designs, work_dir, timeout_s=STA_TIMEOUT_S, pick=False):
    """Run the session and judge it. Returns (figure, limit, passed, items, per_corner, extra).
    pick: the designs are the defaults (see prepare)."""
    dcalc_limit()
    paths, libraries, loaded = prepare(corners, kind, lib_dir, designs, pick)
    net = dcalc_netlist(libraries)
    out, reasons, run = run_session(corners, kind, lib_dir, loaded, work_dir, timeout_s, net[:2])
    figure, limit, passed, items, per_corner = judge(corners, kind, paths, libraries, loaded, out,
                                                     reasons, work_dir)
    extra = {"corners": list(corners), "per_corner": per_corner, "log": run.log_path,
             "seconds": round(run.seconds, 2), "run_dir": str(work_dir),
             "dcalc_netlist": str(net[0]), "dcalc_cells": list(net[2]),
             "designs": [d.file for d in loaded], "listed": listed_designs(loaded),
             **verdict_figures(items, limit)}
    return figure, limit, passed, items, per_corner, extra


def _num(v, fmt):
    return "n/a" if v is None else fmt.format(v)


def summary_line(per_corner, figure, limit, items):
    vf = verdict_figures(items, limit)
    head = (tools.verdict_text(vf["worst_ratio_to_limit"], vf["worst_ratio_item"])
            + f"; worst relative: calculator {_num(None if figure is None else 100 * figure, '{:.3g}')} %"
            + "; worst absolute: arrival |multi - single| "
            + (f"{vf['worst_abs_ps']:.6f} ps ({vf['worst_abs_item']})" if vf["worst_abs_item"]
               else "n/a") + "; ")
    parts = [f"{c}: arrivals worst |multi - single| {_num(v['arrival_worst_ps'], '{:.6f}')} ps over "
             f"{v['path_edges']} path edges, SDF read-back worst {_num(v['sdf_worst_ps'], '{:.6f}')} ps, "
             f"calculator worst {_num(None if v['dcalc_worst_rel'] is None else 100 * v['dcalc_worst_rel'], '{:.3g}')} %"
             f" over {v['dcalc_items']} items" for c, v in per_corner.items()]
    bad = [i for i in items if not i["passed"]]
    s = (head + "; ".join(parts) + f" (limits {MATCH_PS:g} ps against the single-corner timed-path gate, "
         f"{100 * limit:g} % Icmil specification, [accuracy] dcalc_vs_opensta_rel); worst calculator "
         f"{_num(None if figure is None else 100 * figure, '{:.3g}')} %; {len(bad)} of {len(items)} items failing")
    if bad:
        s += ": " + "; ".join(f"{i['item']}: {i['verdict']}" for i in bad[:4])
    return s


def parser():
    ap = argparse.ArgumentParser(prog=f"python -m icmil.gates.{GATE}", description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", choices=kit.NETLIST_KINDS, default="extracted",
                    help="netlist kind of the libraries (names them and the result)")
    ap.add_argument("--corners", nargs="+", default=None,
                    help="corners of the Icmil specification [corners] (default: every one)")
    ap.add_argument("--liberty-dir", type=Path, default=None,
                    help="folder holding icmil_<CORNER>_<kind>.lib (default: the build folder)")
    ap.add_argument("--design", nargs="+", type=Path,
                    help=f"timed-path designs (default: tests/cases/{timed_path.DESIGN_GLOB})")
    ap.add_argument("--timeout", type=float, default=STA_TIMEOUT_S,
                    help="OpenSTA time-out in seconds (a time-out fails the gate)")
    return ap


def main(argv=None):
    args = parser().parse_args(argv)
    kind = args.netlist
    try:
        corners = args.corners or list(spec.load()["corners"])
        tag = corner_tag(corners)
    except IcmilError as e:
        corners, tag = args.corners or [], "ALL"
        print(f"{GATE}: cannot read the corners: {e}")
    limit = None
    try:
        limit = dcalc_limit()
        lib_dir = args.liberty_dir or build_dir()
        designs = args.design or timed_path.default_designs()
        work = tools.gates_dir() / f"{GATE}_{tag}_{kind}"
        figure, limit, passed, items, per_corner, extra = check(corners, kind, lib_dir, designs,
                                                                work, args.timeout,
                                                                pick=not args.design)
    except IcmilError as e:
        tools.write_result(GATE, tag, kind, None, limit, False, [], f"cannot run: {e}",
                           error=str(e), corners=corners)
        return 1
    except Exception as e:          # a defect of the gate itself: still a failed, written result
        traceback.print_exc()
        tools.write_result(GATE, tag, kind, None, limit, False, [],
                           f"cannot run: internal error {type(e).__name__}: {e}",
                           error=f"{type(e).__name__}: {e}", corners=corners)
        return 1
    tools.write_result(GATE, tag, kind, figure, limit, passed, items,
                       summary_line(per_corner, figure, limit, items), **extra)
    return 0 if passed and items else 1


if __name__ == "__main__":
    sys.exit(main())
