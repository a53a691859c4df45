"""Yosys gate: Yosys maps small combinational designs (tests/cases/map_*.v) with the written
library and maps adders (tests/cases/adder_*.v) onto its full-adder cell FAx1_ASAP7_75t_R; each
mapped netlist uses only cells the library defines, Yosys proves it equal to the design, and
Yosys (with its ABC) prints no warning and no error.

Mapping, per design (yosys/map.tcl, with TMPDIR set to the short path /tmp: Yosys's abc hangs
where TERM is unset or dumb and TMPDIR is long, as the developers' guide says): read_liberty -lib,
synth -top T -noabc, abc -liberty L -script +strash;map;topo, write_json; then the equivalence
proof (yosys/prove.tcl: miter -equiv + sat -prove-asserts) against the cell functions read with
read_liberty without -lib, i.e. each cell's behaviour is the `function` its library writes. synth
runs without its own ABC call, which prints "Warning: The network is combinational" for any
combinational design; with -noabc the only ABC run is the one with the library, so every warning
left concerns the library or the mapping. ABC's mapper takes single-output cells and warns
"Detected N multi-output cells" for a library that holds one; the library's cells with more than
one output (read from the Liberty here) are therefore given to abc as -dont_use: they are mapped
by the adder part, not by ABC. A library without an inverter cell fails every design with that
reason named (ABC's mapper needs an inverter; it warns, or its library conversion fails).

Adder part, per design (yosys/map_fa.tcl): synth -noabc, `extract_fa -fa` (Yosys's full adders
$fa), the techmap yosys/fa_to_fax1.v (each bit onto FAx1_ASAP7_75t_R, whose outputs are CON = NOT
carry and SN = NOT sum, so an inverter follows each), abc for the rest, then the same proof, in
which FAx1's behaviour is the library's own `function` of CON and SN. The adder item fails when
the library has no FAx1_ASAP7_75t_R, when no FAx1_ASAP7_75t_R is in the mapped netlist, or when
the proof does not pass.

One ABC message is accepted, only under two conditions checked here: "genlib library reader
cannot detect the buffer gate" (ABC says some parts of its supergate mapper may not work
correctly) when the library truly has no buffer cell, and only when the equivalence proof of
the mapped netlist succeeds. It is listed in the result as accepted, with that reason. Every
other line carrying the word warning or error fails.

Figure: the failing warning/error lines plus the failing items (a crash, a time-out or a proof
that did not pass fails an item with no line), limit 0; the summary starts with it.

CLI: python -m icmil.gates.yosys_map --liberty L --netlist extracted --corner TT [--design V ...]
                                     [--adder V ...]
"""
import json
import re
import sys
from collections import Counter
from pathlib import Path

from .. import IcmilError
from .. import liberty_io
from ..reference import logic
from . import tools

GATE = "yosys_map"
SCRIPT = tools.repo_path("yosys", "map.tcl")
FA_SCRIPT = tools.repo_path("yosys", "map_fa.tcl")
FA_TECHMAP = tools.repo_path("yosys", "fa_to_fax1.v")
PROVE_SCRIPT = tools.repo_path("yosys", "prove.tcl")
FA_CELL = "FAx1_ASAP7_75t_R"          # the cell yosys/fa_to_fax1.v maps Yosys's $fa onto
DESIGN_GLOB = "map_*.v"
ADDER_GLOB = "adder_*.v"
TIMEOUT_S = 600
NO_BUFFER_MSG = re.compile(r"^ABC: Warnings?: genlib library reader cannot detect the buffer gate\.?$")


def default_designs():
    return sorted(tools.repo_path("tests", "cases").glob(DESIGN_GLOB))


def default_adders():
    return sorted(tools.repo_path("tests", "cases").glob(ADDER_GLOB))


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
    'inverters': [cells whose one output is the inverse of their one input, by the reference's
    own reading of the function] or None when unknown, 'multi_output': [cells with more than one
    output pin] or None when unknown, 'parse_error': message or None}."""
    text = Path(lib).read_text(errors="replace")
    cells = set(liberty_io.cell_names(text))
    info = {"cells": cells, "buffers": None, "inverters": None, "multi_output": None,
            "parse_error": None}
    try:
        parsed = liberty_io.parse_text(text)
    except IcmilError as e:
        info["parse_error"] = str(e)
        return info
    bufs, invs, multi = [], [], []
    for name, cell in parsed["cells"].items():
        ins = [p for p, d in cell["pins"].items() if d.get("direction") == "input"]
        outs = [d for p, d in cell["pins"].items() if d.get("direction") in ("output", "inout")]
        if len(outs) > 1:
            multi.append(name)
        if len(ins) == 1 and len(outs) == 1:
            f = re.sub(r"[\s()\"]", "", str(outs[0].get("function", "")))
            if f == ins[0]:
                bufs.append(name)
            try:
                e = logic.parse_function(str(outs[0].get("function", "")))
                if e.pins() == ins and [e.evaluate({ins[0]: b}) for b in (0, 1)] == [1, 0]:
                    invs.append(name)
            except IcmilError:
                pass                  # a function that does not read is no inverter
    info["buffers"] = bufs
    info["inverters"] = invs
    info["multi_output"] = sorted(multi)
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


def _run_flow(script, lib, design, info, work_dir, timeout_s, extra_env=None, redact_more=()):
    """Run one Yosys script on one design: (item without its verdict, reasons it fails, failing
    warning/error lines, accepted lines). timeout_s None: TIMEOUT_S (read when called)."""
    timeout_s = TIMEOUT_S if timeout_s is None else timeout_s
    tools.require_tool("yosys")
    for f in (script, PROVE_SCRIPT):
        if not Path(f).is_file():
            raise IcmilError(f"Yosys script missing: {f}")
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
           "ICMIL_DONT_USE": " ".join(info.get("multi_output") or []),
           # a setting, not a file written by the project: Yosys's abc hangs where TERM is unset
           # or dumb and TMPDIR is long (the developers' guide), so its runs get the short /tmp
           "TMPDIR": "/tmp"}
    env.update(extra_env or {})
    run = tools.run_tool(["yosys", "-q", "-l", log, "-c", script], cwd=work, timeout_s=timeout_s,
                         env=env, log_path=work / "yosys.run")
    # the log holds every message; Yosys -q repeats warnings and errors on stderr, so only
    # output lines the log lacks are added (a crash message, for one)
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    in_log = set(l.strip() for l in log_text.splitlines())
    text = log_text + "\n" + "\n".join(l for l in run.output.splitlines()
                                        if l.strip() not in in_log)
    redact = [env["ICMIL_LIBERTY"], str(lib), str(design), str(work), str(script)] + list(redact_more)
    failing, accepted = classify_log(text, redact, info["buffers"])
    reasons = []
    failure = tools.run_failure(run, "Yosys")
    if failure:
        reasons.append(failure)
    lines = log_text.splitlines()
    if not log.is_file():
        reasons.append("Yosys wrote no log")
    elif "ICMIL DONE" not in lines:
        reasons.append("the script did not reach its end")
    if log.is_file() and "ICMIL PROVEN" not in lines:
        reasons.append("the equivalence proof of the mapped netlist did not pass")
    if failing:
        reasons.append(f"{len(failing)} warning/error line(s): " + " | ".join(failing[:4]))
    if info["parse_error"]:
        reasons.append(f"Liberty does not parse: {info['parse_error']}")
    elif info["inverters"] == []:
        reasons.append("the library has no inverter cell: ABC's mapper needs one (it prints "
                       "\"cannot detect the invertor gate\")")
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
    item = {"item": f"{design.name} ({top})", "design": str(design), "top": top,
            "cells": dict(sorted(types.items(), key=lambda kv: str(kv[0]))),
            "dont_use": env["ICMIL_DONT_USE"].split(),
            "mapped": str(mapped_v), "log": str(log), "seconds": round(run.seconds, 2)}
    return item, reasons, failing, accepted


def _finish(item, reasons, failing, accepted):
    if reasons and accepted:            # the acceptance holds only for a passing, proven mapping
        failing, accepted = failing + accepted, []
    item.update({"value": len(failing), "warnings_failing": failing, "warnings_accepted": accepted,
                 "passed": not reasons, "verdict": "pass" if not reasons else "; ".join(reasons)})
    if accepted:
        item["accepted_reason"] = ("ABC's no-buffer message: the library has no buffer cell, "
                                   "and the equivalence proof of the mapped netlist passed")
    return item


def map_design(lib, design, info, work_dir, timeout_s=None):
    """Map a design onto the library's single-output cells and prove it equal (yosys/map.tcl)."""
    item, reasons, failing, accepted = _run_flow(SCRIPT, lib, design, info, work_dir, timeout_s)
    item["part"] = "map"
    return _finish(item, reasons, failing, accepted)


def map_adder(lib, design, info, work_dir, techmap=FA_TECHMAP, timeout_s=None):
    """Map an adder onto FAx1_ASAP7_75t_R (extract_fa -fa and the techmap `techmap`) and the rest
    onto the library's single-output cells, and prove it equal (yosys/map_fa.tcl). Fails when
    the library has no FAx1_ASAP7_75t_R or none is in the mapped netlist."""
    techmap = Path(techmap).resolve()
    if not techmap.is_file():
        raise IcmilError(f"techmap file missing: {techmap}")
    item, reasons, failing, accepted = _run_flow(
        FA_SCRIPT, lib, design, info, work_dir / "adder", timeout_s,
        {"ICMIL_TECHMAP": str(techmap)}, [str(techmap)])
    n_fa = item["cells"].get(FA_CELL, 0)
    if FA_CELL not in info["cells"]:
        reasons.insert(0, f"the library has no {FA_CELL}: the adder cannot be mapped onto it")
    elif n_fa == 0:
        reasons.insert(0, f"no {FA_CELL} in the mapped netlist")
    item.update({"part": "adder", "fa_cell": FA_CELL, "fa_cells": n_fa, "techmap": str(techmap)})
    return _finish(item, reasons, failing, accepted)


def parser():
    ap = tools.base_parser(GATE, __doc__.splitlines()[0])
    ap.add_argument("--design", nargs="+", type=Path,
                    help=f"designs to map (default: tests/cases/{DESIGN_GLOB})")
    ap.add_argument("--adder", nargs="+", type=Path,
                    help=f"adder designs to map onto {FA_CELL} (default: tests/cases/{ADDER_GLOB})")
    return ap


def check(lib, designs, work_dir, adders=()):
    tools.require_tool("yosys")
    if not designs:
        raise IcmilError("no design to map")
    info = library_info(lib)
    if not info["cells"]:
        raise IcmilError(f"{lib}: no cell group found")
    items = [map_design(lib, d, info, work_dir) for d in designs]
    items += [map_adder(lib, d, info, work_dir) for d in adders]
    return items, info


def run(args):
    libs = tools.check_inputs(args)
    if len(libs) != 1:
        raise IcmilError("the Yosys gate takes one Liberty file")
    designs = args.design or default_designs()
    adders = args.adder or default_adders()
    if not adders:
        raise IcmilError(f"no adder design to map onto {FA_CELL}")
    work = tools.gates_dir() / f"{GATE}_{args.corner}_{args.netlist}"
    items, info = check(libs[0], designs, work, adders)
    passed = all(i["passed"] for i in items)
    # the verdict figure: failing warning/error lines and failing items, against the limit 0 (an
    # item can fail with no line: a crash, a time-out, a proof that did not pass)
    n_lines = sum(i["value"] for i in items)
    n_bad = sum(not i["passed"] for i in items)
    figure = n_lines + n_bad
    maps = [i for i in items if i["part"] == "map"]
    adds = [i for i in items if i["part"] == "adder"]
    used = sorted({t for i in maps for t in i["cells"]}, key=str)
    n_acc = sum(len(i["warnings_accepted"]) for i in items)
    fa_counts = ", ".join(f"{i['top']}: {i['fa_cells']} {FA_CELL}" for i in adds)
    summary = (tools.count_text(figure, "line(s) and item(s)")
               + f" ({n_lines} warning/error line(s), {n_bad} of {len(items)} item(s) failing); "
               f"{sum(i['passed'] for i in maps)}/{len(maps)} design(s) mapped to library cells "
               f"only and proven equal; cells used: {', '.join(map(str, used)) or 'none'}; "
               f"{sum(i['passed'] for i in adds)}/{len(adds)} adder(s) mapped onto {FA_CELL} and "
               f"proven equal ({fa_counts})"
               + (f"; {n_acc} accepted no-buffer ABC line(s)" if n_acc else ""))
    if not passed:
        summary += "; failing: " + "; ".join(f"{i['item']}: {i['verdict']}"
                                             for i in items if not i["passed"])
    return figure, 0, passed, items, summary, {"library_cells": sorted(info["cells"]),
                                              "library_buffers": info["buffers"],
                                              "abc_dont_use": info["multi_output"]}


def main(argv=None):
    return tools.gate_main(GATE, parser(), run, argv, limit_for_failure=0)


if __name__ == "__main__":
    sys.exit(main())
