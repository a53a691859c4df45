"""Yosys gate: Yosys maps small combinational designs (tests/cases/map_*.v) with the written
library, the mapped netlist uses only cells the library defines, Yosys proves it equal to the
design, and Yosys (with its ABC) prints no warning and no error.

Run per design (yosys/map.tcl, with TMPDIR set to the short path /tmp: Yosys's abc hangs where TERM
is unset or dumb and TMPDIR is long, as the developers' guide says): read_liberty -lib, synth -top T
-noabc, abc -liberty L -script +strash;map;topo, write_json; then the equivalence proof (miter +
sat) against the cell functions read with read_liberty. synth runs without its own ABC call, which
prints "Warning: The network is combinational" for any combinational design; with -noabc the only
ABC run is the one with the library, so every warning left concerns the library or the mapping.
One ABC message is accepted, only under two conditions checked here: "genlib library reader
cannot detect the buffer gate" (ABC says some parts of its supergate mapper may not work
correctly) when the library truly has no buffer cell, and only when the equivalence proof of
the mapped netlist succeeds. It is listed in the result as accepted, with that reason. Every
other line carrying the word warning or error fails.

CLI: python -m icmil.gates.yosys_map --liberty L --netlist extracted --corner TT [--design V ...]
"""
import json
import re
import sys
from collections import Counter
from pathlib import Path

from .. import IcmilError
from .. import liberty_io
from . import tools

GATE = "yosys_map"
SCRIPT = tools.repo_path("yosys", "map.tcl")
DESIGN_GLOB = "map_*.v"
TIMEOUT_S = 600
NO_BUFFER_MSG = re.compile(r"^ABC: Warnings?: genlib library reader cannot detect the buffer gate\.?$")


def default_designs():
    return sorted(tools.repo_path("tests", "cases").glob(DESIGN_GLOB))


def top_of(design):
    p = Path(design)
    if not p.is_file():
        raise IcmilError(f"design not found: {p}")
    text = re.sub(r"/\*.*?\*/", " ", p.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    mods = re.findall(r"\bmodule\s+([A-Za-z_]\w*)", text)
    if len(mods) != 1:
        raise IcmilError(f"{p}: {len(mods)} modules (one expected)")
    return mods[0]


def library_info(lib):
    """{'cells': set of cell names, 'buffers': [cells that are buffers] or None when unknown,
    'parse_error': message or None}."""
    text = Path(lib).read_text(errors="replace")
    cells = set(liberty_io.cell_names(text))
    info = {"cells": cells, "buffers": None, "parse_error": None}
    try:
        parsed = liberty_io.parse_text(text)
    except IcmilError as e:
        info["parse_error"] = str(e)
        return info
    bufs = []
    for name, cell in parsed["cells"].items():
        ins = [p for p, d in cell["pins"].items() if d.get("direction") == "input"]
        outs = [d for p, d in cell["pins"].items() if d.get("direction") == "output"]
        if len(ins) == 1 and len(outs) == 1:
            f = re.sub(r"[\s()\"]", "", str(outs[0].get("function", "")))
            if f == ins[0]:
                bufs.append(name)
    info["buffers"] = bufs
    return info


def check_mapped(doc, top, lib_cells):
    """Cell types of the mapped top module and the reasons it is not a netlist of library cells."""
    mods = doc.get("modules") if isinstance(doc, dict) else None
    if not isinstance(mods, dict) or top not in mods:
        return Counter(), [f"mapped netlist has no module {top}"]
    cells = mods[top].get("cells", {})
    types = Counter(c.get("type") for c in cells.values())
    reasons = []
    if not types:
        reasons.append("mapped netlist has no cell")
    internal = sorted(t for t in types if not isinstance(t, str) or t.startswith("$"))
    if internal:
        reasons.append(f"Yosys internal cell(s) left: {', '.join(map(str, internal))}")
    foreign = sorted(t for t in types if isinstance(t, str) and not t.startswith("$")
                     and t not in lib_cells)
    if foreign:
        reasons.append(f"cell(s) not in the library: {', '.join(foreign)}")
    return types, reasons


def classify_log(text, redact, buffers):
    """(failing lines, accepted lines). The no-buffer ABC message is accepted only when the
    library is known to hold no buffer cell (buffers == [])."""
    failing, accepted = [], []
    for line in tools.problem_lines(text, redact):
        if NO_BUFFER_MSG.match(line) and buffers == []:
            accepted.append(line)
        else:
            failing.append(line)
    return failing, accepted


def map_design(lib, design, info, work_dir, timeout_s=TIMEOUT_S):
    tools.require_tool("yosys")
    if not SCRIPT.is_file():
        raise IcmilError(f"Yosys script missing: {SCRIPT}")
    design = Path(design).resolve()
    top = top_of(design)
    work = Path(work_dir) / top
    work.mkdir(parents=True, exist_ok=True)
    mapped_v, mapped_json, log = work / "mapped.v", work / "mapped.json", work / "yosys.log"
    for f in (mapped_v, mapped_json, log):
        if f.exists():
            f.unlink()
    env = {"ICMIL_LIBERTY": str(Path(lib).resolve()), "ICMIL_DESIGN": str(design),
           "ICMIL_TOP": top, "ICMIL_MAPPED_V": str(mapped_v), "ICMIL_MAPPED_JSON": str(mapped_json),
           # a setting, not a file written by the project: Yosys's abc hangs where TERM is unset
           # or dumb and TMPDIR is long (the developers' guide), so its runs get the short /tmp
           "TMPDIR": "/tmp"}
    run = tools.run_tool(["yosys", "-q", "-l", log, "-c", SCRIPT], cwd=work, timeout_s=timeout_s,
                         env=env, log_path=work / "yosys.run")
    # the log holds every message; Yosys -q repeats warnings and errors on stderr, so only
    # output lines the log lacks are added (a crash message, for one)
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    in_log = set(l.strip() for l in log_text.splitlines())
    text = log_text + "\n" + "\n".join(l for l in run.output.splitlines()
                                        if l.strip() not in in_log)
    redact = [env["ICMIL_LIBERTY"], str(lib), str(design), str(work), str(SCRIPT)]
    failing, accepted = classify_log(text, redact, info["buffers"])
    reasons = []
    failure = tools.run_failure(run, "Yosys")
    if failure:
        reasons.append(failure)
    if not log.is_file():
        reasons.append("Yosys wrote no log")
    elif "ICMIL DONE" not in log_text.splitlines():
        reasons.append("the script did not reach its end")
    if failing:
        reasons.append(f"{len(failing)} warning/error line(s): " + " | ".join(failing[:4]))
    if info["parse_error"]:
        reasons.append(f"Liberty does not parse: {info['parse_error']}")
    types = Counter()
    if mapped_json.is_file():
        try:
            doc = json.loads(mapped_json.read_text())
        except ValueError as e:
            doc = None
            reasons.append(f"mapped JSON does not parse: {e}")
        if doc is not None:
            types, why = check_mapped(doc, top, info["cells"])
            reasons += why
    else:
        reasons.append("no mapped netlist written")
    if reasons and accepted:            # the acceptance holds only for a passing, proven mapping
        failing, accepted = failing + accepted, []
    item = {"item": f"{design.name} ({top})", "design": str(design), "top": top,
            "cells": dict(sorted(types.items(), key=lambda kv: str(kv[0]))),
            "value": len(failing), "warnings_failing": failing, "warnings_accepted": accepted,
            "mapped": str(mapped_v), "log": str(log), "seconds": round(run.seconds, 2),
            "passed": not reasons, "verdict": "pass" if not reasons else "; ".join(reasons)}
    if accepted:
        item["accepted_reason"] = ("ABC's no-buffer message: the library has no buffer cell, "
                                   "and the equivalence proof of the mapped netlist passed")
    return item


def parser():
    ap = tools.base_parser(GATE, __doc__.splitlines()[0])
    ap.add_argument("--design", nargs="+", type=Path,
                    help=f"designs to map (default: tests/cases/{DESIGN_GLOB})")
    return ap


def check(lib, designs, work_dir):
    tools.require_tool("yosys")
    if not designs:
        raise IcmilError("no design to map")
    info = library_info(lib)
    if not info["cells"]:
        raise IcmilError(f"{lib}: no cell group found")
    items = [map_design(lib, d, info, work_dir) for d in designs]
    return items, info


def run(args):
    libs = tools.check_inputs(args)
    if len(libs) != 1:
        raise IcmilError("the Yosys gate takes one Liberty file")
    designs = args.design or default_designs()
    work = tools.gates_dir() / f"{GATE}_{args.corner}_{args.netlist}"
    items, info = check(libs[0], designs, work)
    passed = all(i["passed"] for i in items)
    figure = sum(i["value"] for i in items) + sum(not i["passed"] for i in items)
    used = sorted({t for i in items for t in i["cells"]}, key=str)
    n_acc = sum(len(i["warnings_accepted"]) for i in items)
    summary = (f"{sum(i['passed'] for i in items)}/{len(items)} design(s) mapped to library cells "
               f"only and proven equal; cells used: {', '.join(map(str, used)) or 'none'}; "
               f"{sum(i['value'] for i in items)} failing warning/error line(s)"
               + (f", {n_acc} accepted no-buffer ABC line(s)" if n_acc else ""))
    if not passed:
        summary += "; failing: " + "; ".join(f"{i['item']}: {i['verdict']}"
                                             for i in items if not i["passed"])
    return figure, 0, passed, items, summary, {"library_cells": sorted(info["cells"]),
                                              "library_buffers": info["buffers"]}


def main(argv=None):
    return tools.gate_main(GATE, parser(), run, argv, limit_for_failure=0)


if __name__ == "__main__":
    sys.exit(main())
