"""OpenSTA read gate: OpenSTA reads every Liberty file given (and every SDF file given, with the
netlist it belongs to, and every SPEF the project commits, with its netlist) with no error and no
warning.

Per corner (--corner TT): the libraries given (default build/icmil_<CORNER>_<kind>.lib), each of
which must declare the corner's supply and temperature (nom_voltage, nom_temperature; Icmil
specification, [corners]). All corners at once (--corner ALL [--corners TT FF SS]): one library
per corner, in the order of --corners (default: the specification's [corners], files
build/icmil_<CORNER>_<kind>.lib), read into one OpenSTA session that defines the corners
(define_corners) and reads each file for its own corner (read_liberty -corner); each library must
declare its corner's supply and temperature; result build/gates/sta_read_ALL_<kind>.json, each
library's items naming their corner.

SPEF: every SPEF the project commits (tests/cases/*.spef, each with the netlist of the
same stem: icmil.gates.dcalc.spef_designs), or those given with --spef, is read after the
libraries with its netlist linked, per corner with read_spef and in the session over all corners
once per corner with read_spef -corner (the platform's one RC set pairs with every corner: Icmil
specification, [corners] rc; sta/read_check.tcl says why not once for all). Items per SPEF: its
netlist links ("spef_netlist"), the SPEF reads with no output line ("spef": read_spef prints
nothing for a clean file), and report_parasitic_annotation finds 0 unannotated and 0 partially
unannotated drivers ("spef_annotation"). A SPEF whose netlist uses a cell the library (a corner's,
in the session over all corners) lacks is not read there: listed (the result's "listed" rows)
when the library was not built for that cell (a corner's CI sample), failed when it was or when
the SPEF was given with --spef.

The whole output of one `sta` run (sta/read_check.tcl) is read: every line carrying the word
warning or error fails the file it was printed for (between the script's marker lines), or the
run when printed outside them; no message is accepted. Reading a clean Liberty file prints
nothing, so any other line printed while a Liberty file is read fails it as well. Each failing
item and the summary name the lines (paths replaced by <path>). A crash, a non-zero exit, a time-out, a missing file, a file the
script never reached or a Liberty file that added no cell fails as well.
Figure: the failing message lines plus the failing items (a crash, a time-out or a file not
reached fails an item with no line), limit 0; the summary starts with it.

CLI: python -m icmil.gates.sta_read --liberty L [L ...] [--sdf S --verilog V --top T]
                                    [--spef P [P ...] | --no-spef] --netlist extracted --corner TT
     python -m icmil.gates.sta_read --corner ALL [--corners TT FF SS] [--liberty L_TT L_FF L_SS]
                                    --netlist extracted
"""
import re
import sys
import tempfile
from pathlib import Path

from .. import IcmilError, liberty_io, spec
from .. import verilog as verilog_reader
from . import dcalc, timed_path, tools

GATE = "sta_read"
SCRIPT = tools.repo_path("sta", "read_check.tcl")
TIMEOUT_S = 600
MARK_RE = re.compile(r"^ICMIL (BEGIN|END) (corners|liberty|netlist|sdf|annotation|spef_netlist|spef|"
                     r"spef_annotation) (\d+)(?: (\w+) (\d+))?\s*$")
ALL = "ALL"      # --corner ALL: every corner's library in one session


def _split_blocks(text):
    """{(kind, index): [lines]} of the output between marker lines, the END counts, the lines
    outside any block, and whether the script reached its last line."""
    blocks, counts, outside = {}, {}, []
    cur, done = None, False
    for line in text.splitlines():
        m = MARK_RE.match(line)
        if m:
            what, kind, idx = m.group(1), m.group(2), int(m.group(3))
            if what == "BEGIN":
                cur = (kind, idx)
                blocks[cur] = []
            else:
                if cur != (kind, idx):
                    outside.append(f"marker out of order: {line}")
                if m.group(4):
                    counts[(kind, idx)] = (m.group(4), int(m.group(5)))
                counts.setdefault((kind, idx), ("end", 0))
                cur = None
            continue
        if line.strip() == "ICMIL DONE":
            done = True
            continue
        (blocks[cur] if cur else outside).append(line)
    return blocks, counts, outside, done


def _annotation_missing(lines):
    """Not-annotated count of the total line of report_annotated_delay (None: not found)."""
    rows = [l.split() for l in lines if re.fullmatch(r"\s*\d+\s+\d+\s+\d+\s*", l)]
    if not rows:
        return None
    return int(rows[-1][2])


# Blocks in which OpenSTA prints nothing when all is well: reading a Liberty file (read_liberty
# prints no line for a clean file), linking a netlist and reading a SPEF (read_verilog,
# link_design and read_spef print no line for the committed SPEFs), so any line there is a message
# and fails, with or without the word warning or error.
SILENT_KINDS = ("liberty", "spef_netlist", "spef")


def _redacted(lines, redact):
    """The lines with every path in `redact` replaced by <path>, stripped."""
    keys = sorted((str(r) for r in redact if r), key=len, reverse=True)
    out = []
    for line in lines:
        for k in keys:
            line = line.replace(k, "<path>")
        out.append(line.strip())
    return out


def spef_annotation(lines):
    """({'unannotated': n, 'partially unannotated': m}, the drivers named) from
    report_parasitic_annotation -report_unannotated; None for the counts when either line is not
    there."""
    found = {}
    for l in lines:
        m = re.fullmatch(r"\s*Found (\d+) (unannotated|partially unannotated) drivers\.\s*", l)
        if m:
            found[m.group(2)] = int(m.group(1))
    named = [l.strip() for l in lines if l.strip() and not l.strip().startswith("Found ")]
    if set(found) != {"unannotated", "partially unannotated"}:
        return None, named
    return found, named


def check(libs, sdfs=(), verilog=None, top=None, timeout_s=None, work_dir=None, corners=None,
          spefs=()):
    """Run OpenSTA on the files; returns (passed, items, run). corners: one corner name per
    Liberty file: the session defines them and reads each file for its corner. spefs:
    icmil.gates.dcalc.SpefDesign, each read with its netlist. timeout_s None: TIMEOUT_S (read
    when called)."""
    timeout_s = TIMEOUT_S if timeout_s is None else timeout_s
    libs = [Path(p) for p in libs]
    sdfs = [Path(p) for p in sdfs]
    spefs = list(spefs)
    corners = list(corners or [])
    if not libs:
        raise IcmilError("no Liberty file given")
    if corners and len(corners) != len(libs):
        raise IcmilError(f"{len(corners)} corner(s) for {len(libs)} Liberty file(s): one corner per file")
    if any(not re.fullmatch(r"[A-Za-z0-9_]+", c) for c in corners) or len(set(corners)) != len(corners):
        raise IcmilError(f"corner names {corners} are not distinct plain names")
    if sdfs and not (verilog and top):
        raise IcmilError("an SDF file needs the netlist (--verilog) and its top module (--top)")
    files = (libs + sdfs + ([Path(verilog)] if verilog else [])
             + [Path(f) for d in spefs for f in (d.spef, d.verilog)])
    for p in files:
        if not p.is_file():
            raise IcmilError(f"input file not found: {p}")
    if any("\n" in str(p) for p in files):
        raise IcmilError("a file path holds a line break")
    if not SCRIPT.is_file():
        raise IcmilError(f"OpenSTA script missing: {SCRIPT}")
    tools.require_tool("sta")
    env = {"ICMIL_LIBERTY": "\n".join(str(p.resolve()) for p in libs),
           "ICMIL_SDF": "\n".join(str(p.resolve()) for p in sdfs),
           "ICMIL_VERILOG": str(Path(verilog).resolve()) if verilog else "",
           "ICMIL_TOP": top or "", "ICMIL_CORNERS": "\n".join(corners),
           "ICMIL_SPEF_FILE": "\n".join(str(Path(d.spef).resolve()) for d in spefs),
           "ICMIL_SPEF_VERILOG": "\n".join(str(Path(d.verilog).resolve()) for d in spefs),
           "ICMIL_SPEF_TOP": "\n".join(d.top for d in spefs)}
    if any(re.search(r"\s", d.top) for d in spefs):
        raise IcmilError("a SPEF's top module name holds white space")
    with tempfile.TemporaryDirectory(prefix="icmil_sta_read_") as tmp:
        cwd = work_dir or tmp
        log = Path(work_dir) / "sta_read.log" if work_dir else None
        run = tools.run_tool(["sta", "-no_init", "-no_splash", "-exit", SCRIPT], cwd=cwd,
                             timeout_s=timeout_s, env=env, log_path=log, merge=True)
    redact = [str(p.resolve()) for p in files] + [str(p) for p in files] + [str(SCRIPT)]
    blocks, counts, outside, done = _split_blocks(run.output)

    items = []

    def item(kind, idx, path, extra_check=None):
        key = (kind, idx)
        lines = blocks.get(key)
        problems = tools.problem_lines("\n".join(lines or []), redact)
        reasons = []
        if lines is None:
            reasons.append("not reached (the run stopped before this file)")
        elif key not in counts:
            reasons.append("reading did not complete")
        if problems:
            reasons.append(f"{len(problems)} warning/error line(s): " + " | ".join(problems[:3])
                           + (" | ..." if len(problems) > 3 else ""))
        if kind in SILENT_KINDS:
            other = [l for l in _redacted(lines or [], redact) if l.strip()
                     and l.strip() not in problems]
            if other:
                problems = problems + other
                reasons.append(f"{len(other)} other output line(s) (a clean read prints "
                               f"none): " + " | ".join(other[:3]))
        if extra_check and lines is not None and key in counts:
            r = extra_check(counts[key], lines)
            if r:
                reasons.append(r)
        it = {"item": f"{kind} {path}", "file": str(path), "kind": kind,
              "value": len(problems), "problems": problems, "passed": not reasons,
              "verdict": "pass" if not reasons else "; ".join(reasons)}
        if key in counts and counts[key][0] != "end":
            it[counts[key][0]] = counts[key][1]
        items.append(it)

    def lib_cells(count, _lines):
        return None if count[1] > 0 else "no cell read from this Liberty file"

    if corners:
        item("corners", 0, "define_corners " + " ".join(corners),
             lambda c, _l: None if c[1] == len(corners) else f"{c[1]} corner(s) defined")
    for k, p in enumerate(libs):
        item("liberty", k, p, lib_cells)
        if corners:
            items[-1]["corner"] = corners[k]
    if sdfs:
        item("netlist", 0, Path(verilog),
             lambda c, _l: None if c[1] > 0 else "netlist linked with no instance")
        for k, p in enumerate(sdfs):
            item("sdf", k, p)
        item("annotation", 0, "report_annotated_delay",
             lambda _c, l: (None if _annotation_missing(l) == 0 else
                            "report_annotated_delay total not read" if _annotation_missing(l) is None
                            else f"{_annotation_missing(l)} delay arc(s) not annotated by the SDF"))

    for k, d in enumerate(spefs):
        item("spef_netlist", k, Path(d.verilog),
             lambda c, _l: None if c[1] > 0 else "netlist linked with no instance")
        item("spef", k, Path(d.spef))
        item("spef_annotation", k, f"report_parasitic_annotation {Path(d.spef).name}",
             lambda _c, l: (None if spef_annotation(l)[0] is not None
                            else "report_parasitic_annotation's counts not read"))
        # drivers the SPEF gives no parasitics are recorded, not failed: a SPEF may leave nets
        # out on purpose (tests/cases/wired_path.spef: its held inputs and fan-out outputs)
        n_unann, named = spef_annotation(blocks.get(("spef_annotation", k)) or [])
        items[-1].update(unannotated=n_unann, unannotated_drivers=named)
        for it in items[-3:]:
            it["design"] = d.name
            if corners:
                it["corners"] = list(corners)

    run_problems = tools.problem_lines("\n".join(outside), redact)
    reasons = []
    failure = tools.run_failure(run, "OpenSTA")
    if failure:
        reasons.append(failure)
    if not done:
        reasons.append("the script did not reach its end")
    if run_problems:
        reasons.append(f"{len(run_problems)} warning/error line(s) outside any file: "
                       + " | ".join(run_problems[:3]))
    items.append({"item": "OpenSTA run", "kind": "run", "value": len(run_problems),
                  "problems": run_problems, "exit": run.returncode, "seconds": round(run.seconds, 2),
                  "passed": not reasons, "verdict": "pass" if not reasons else "; ".join(reasons)})
    return all(i["passed"] for i in items), items, run


def parser():
    ap = tools.base_parser(GATE, __doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+",
                    help="with --corner ALL: the corners, one per --liberty file in the same order "
                         "(default: the specification's [corners])")
    ap.add_argument("--sdf", nargs="+", type=Path, default=[], help="SDF file(s) to read")
    ap.add_argument("--verilog", type=Path, help="netlist the SDF files belong to")
    ap.add_argument("--top", help="top module of --verilog")
    ap.add_argument("--spef", nargs="+", type=Path, default=None,
                    help="SPEF file(s), each with the netlist of the same stem (.v) (default: "
                         "every tests/cases/*.spef)")
    ap.add_argument("--no-spef", action="store_true", help="read no SPEF")
    return ap


HEADER_RE = {k: re.compile(rf"^\s*{k}\s*:\s*([^;]+?)\s*;", re.M) for k in ("nom_voltage", "nom_temperature")}


def header_reasons(path, corner_name):
    """Why the library's header is not the corner's: its nom_voltage and nom_temperature
    (library level, before the first cell group) against the corner's vdd_V and temperature_C
    (Icmil specification, [corners]); [] when both equal."""
    c = spec.corner(corner_name)
    text = Path(path).read_text(errors="replace")
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[:m.start()] if m else text
    out = []
    for key, want in (("nom_voltage", c.vdd_V), ("nom_temperature", c.temperature_C)):
        found = HEADER_RE[key].findall(head)
        if len(found) != 1:
            out.append(f"{key}: {len(found)} library-level value(s) found, one expected")
            continue
        try:
            got = float(found[0].strip('"'))
        except ValueError:
            out.append(f"{key} {found[0]!r} is not a number")
            continue
        if abs(got - want) > 1e-9 * max(1.0, abs(want)):
            out.append(f"{key} {got:g} is not corner {corner_name}'s {want:g} (Icmil specification, [corners])")
    return out


def resolve(args):
    """(libraries, corners): corners is None per corner, the corner of each library with ALL."""
    if args.corner != ALL:
        if args.corners:
            raise IcmilError("--corners goes with --corner ALL only")
        return tools.check_inputs(args), None
    corners = list(args.corners or spec.corner_names())
    for c in corners:
        spec.corner(c)
    if len(set(corners)) != len(corners):
        raise IcmilError(f"--corners {corners}: a corner named twice")
    libs = args.liberty or [tools.default_liberty(c, args.netlist) for c in corners]
    if len(libs) != len(corners):
        raise IcmilError(f"--corner ALL: {len(libs)} Liberty file(s) for {len(corners)} corner(s) "
                         f"({' '.join(corners)}): one per corner, in that order")
    for c, lib in zip(corners, libs):
        if not Path(lib).is_file():
            raise IcmilError(f"Liberty file of corner {c} not found: {lib}")
    return [Path(lib).resolve() for lib in libs], corners


def select_spefs(libs, corners, designs, given):
    """(SPEF designs to read, failed items, listed rows): a design whose netlist's cells the
    libraries hold (each corner's library in a session over several corners; the libraries
    together otherwise) is read; one with a cell missing is failed when it was given (--spef) or
    a library lacking the cell was built for it (icmil.gates.timed_path.declared_cells), else
    listed, not read."""
    texts = [Path(l).read_text(errors="replace") for l in libs]
    held = [set(liberty_io.cell_names(t)) for t in texts]
    built = [timed_path.declared_cells(t) for t in texts]
    groups = ([(c, [k]) for k, c in enumerate(corners)] if corners
              else [(None, list(range(len(libs))))])
    run_, failed, listed = [], [], []
    for d in designs:
        cells = {i.cell for i in verilog_reader.read_file(d.verilog, d.top).instances}
        lacks = []
        for corner, ks in groups:
            missing = sorted(cells - set().union(*(held[k] for k in ks)))
            if missing:
                was_built = any(c in built[k][0] for k in ks for c in missing)
                lacks.append((corner, missing, was_built, built[ks[0]][1]))
        if not lacks:
            run_.append(d)
            continue
        where = "; ".join(f"{'corner ' + c + ': ' if c else ''}{', '.join(m)}" for c, m, _, _ in lacks)
        if given or any(b for _, _, b, _ in lacks):
            failed.append({"item": f"spef {d.spef}", "file": str(d.spef), "kind": "spef",
                           "design": d.name, "value": 0, "problems": [], "passed": False,
                           "verdict": f"not read: {d.verilog.name} uses cells the library lacks "
                                      f"({where})" + ("" if given else ", built for them")})
        else:
            listed.append({"name": f"{d.name} SPEF not read at {'this corner' if not corners else 'every corner'}",
                           "why": f"{d.verilog.name} uses cells the library was not built for "
                                  f"({where}; {lacks[0][3]})"})
    return run_, failed, listed


def run(args):
    libs, corners = resolve(args)
    work = tools.gates_dir() / f"{GATE}_{args.corner}_{args.netlist}"
    work.mkdir(parents=True, exist_ok=True)
    if args.no_spef and args.spef:
        raise IcmilError("--no-spef with --spef")
    given = args.spef is not None
    designs = ([] if args.no_spef else [dcalc.spef_design(p) for p in args.spef] if given
               else dcalc.spef_designs())
    spefs, spef_failed, listed = select_spefs(libs, corners, designs, given)
    passed, items, r = check(libs, args.sdf, args.verilog, args.top, work_dir=work, corners=corners,
                             spefs=spefs)
    items = spef_failed + items
    for k, lib in enumerate(libs):
        corner = corners[k] if corners else args.corner
        why = header_reasons(lib, corner)
        items.append({"item": f"header {lib} ({corner})", "file": str(lib), "kind": "header",
                      "corner": corner, "value": len(why), "problems": why, "passed": not why,
                      "verdict": "pass" if not why else "; ".join(why)})
    passed = all(i["passed"] for i in items)
    bad = [i for i in items if not i["passed"]]
    n_lines = sum(i["value"] for i in items)
    # the verdict figure: failing lines and failing items, against the limit 0 (an item can fail
    # with no line: a crash, a time-out, a file not reached)
    figure = n_lines + len(bad)
    n_head = sum(i["value"] for i in items if i["kind"] == "header")
    summary = (tools.count_text(figure, "line(s) and item(s)")
               + f" ({n_lines} line(s), {len(bad)} of {len(items)} item(s) failing); "
               + f"{len(libs)} Liberty, {len(args.sdf)} SDF and {len(spefs)} SPEF file(s) read"
               + (f" ({', '.join(Path(d.spef).name for d in spefs)}"
                  + (", read_spef -corner for each corner" if corners else "") + ")" if spefs else "")
               + (f"; {len(listed)} SPEF(s) not read, listed" if listed else "")
               + "".join(f"; {Path(i['item'].split()[-1]).stem}: {i['unannotated']['unannotated']} "
                         f"driver(s) without parasitics" for i in items
                         if i.get("kind") == "spef_annotation" and i.get("unannotated")
                         and i["unannotated"]["unannotated"])
               + (f" in one session over corners {' '.join(corners)} (define_corners)" if corners else "")
               + f"; {n_lines - n_head} message line(s) (warning, error or other output while reading), "
                 f"{n_head} header value(s) not the corner's"
               + ("" if passed else "; failing: " + "; ".join(f"{i['item']}: {i['verdict']}"
                                                               for i in bad)))
    return figure, 0, passed, items, summary, {"sta_log": r.log_path, "listed": listed}


def main(argv=None):
    return tools.gate_main(GATE, parser(), run, argv, limit_for_failure=0)


if __name__ == "__main__":
    sys.exit(main())
