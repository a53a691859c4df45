"""OpenSTA read gate: OpenSTA reads every Liberty file given (and every SDF file given, with the
netlist it belongs to) with no error and no warning.

The whole output of one `sta` run (sta/read_check.tcl) is read: every line carrying the word
warning or error fails the file it was printed for (between the script's marker lines), or the
run when printed outside them. A crash, a non-zero exit, a time-out, a missing file, a file the
script never reached or a Liberty file that added no cell fails as well.

CLI: python -m icmil.gates.sta_read --liberty L [L ...] [--sdf S --verilog V --top T]
                                    --netlist extracted --corner TT
"""
import re
import sys
import tempfile
from pathlib import Path

from .. import IcmilError
from . import tools

GATE = "sta_read"
SCRIPT = tools.repo_path("sta", "read_check.tcl")
TIMEOUT_S = 600
MARK_RE = re.compile(r"^ICMIL (BEGIN|END) (liberty|netlist|sdf|annotation) (\d+)(?: (\w+) (\d+))?\s*$")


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


def check(libs, sdfs=(), verilog=None, top=None, timeout_s=TIMEOUT_S, work_dir=None):
    """Run OpenSTA on the files; returns (passed, items, run)."""
    libs = [Path(p) for p in libs]
    sdfs = [Path(p) for p in sdfs]
    if not libs:
        raise IcmilError("no Liberty file given")
    if sdfs and not (verilog and top):
        raise IcmilError("an SDF file needs the netlist (--verilog) and its top module (--top)")
    files = libs + sdfs + ([Path(verilog)] if verilog else [])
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
           "ICMIL_TOP": top or ""}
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
            reasons.append(f"{len(problems)} warning/error line(s)")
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

    for k, p in enumerate(libs):
        item("liberty", k, p, lib_cells)
    if sdfs:
        item("netlist", 0, Path(verilog),
             lambda c, _l: None if c[1] > 0 else "netlist linked with no instance")
        for k, p in enumerate(sdfs):
            item("sdf", k, p)
        item("annotation", 0, "report_annotated_delay",
             lambda _c, l: (None if _annotation_missing(l) == 0 else
                            "report_annotated_delay total not read" if _annotation_missing(l) is None
                            else f"{_annotation_missing(l)} delay arc(s) not annotated by the SDF"))

    run_problems = tools.problem_lines("\n".join(outside), redact)
    reasons = []
    failure = tools.run_failure(run, "OpenSTA")
    if failure:
        reasons.append(failure)
    if not done:
        reasons.append("the script did not reach its end")
    if run_problems:
        reasons.append(f"{len(run_problems)} warning/error line(s) outside any file")
    items.append({"item": "OpenSTA run", "kind": "run", "value": len(run_problems),
                  "problems": run_problems, "exit": run.returncode, "seconds": round(run.seconds, 2),
                  "passed": not reasons, "verdict": "pass" if not reasons else "; ".join(reasons)})
    return all(i["passed"] for i in items), items, run


def parser():
    ap = tools.base_parser(GATE, __doc__.splitlines()[0])
    ap.add_argument("--sdf", nargs="+", type=Path, default=[], help="SDF file(s) to read")
    ap.add_argument("--verilog", type=Path, help="netlist the SDF files belong to")
    ap.add_argument("--top", help="top module of --verilog")
    return ap


def run(args):
    libs = tools.check_inputs(args)
    work = tools.gates_dir() / f"{GATE}_{args.corner}_{args.netlist}"
    work.mkdir(parents=True, exist_ok=True)
    passed, items, r = check(libs, args.sdf, args.verilog, args.top, work_dir=work)
    figure = sum(i["value"] for i in items)
    bad = [i for i in items if not i["passed"]]
    summary = (f"{len(libs)} Liberty and {len(args.sdf)} SDF file(s) read; "
               f"{figure} warning/error line(s)"
               + ("" if passed else "; failing: " + "; ".join(f"{i['item']}: {i['verdict']}"
                                                               for i in bad)))
    return figure, 0, passed, items, summary, {"sta_log": r.log_path}


def main(argv=None):
    return tools.gate_main(GATE, parser(), run, argv, limit_for_failure=0)


if __name__ == "__main__":
    sys.exit(main())
