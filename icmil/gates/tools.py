"""Shared helpers of the sign-off gates: run an outside tool with a time-out, find its Warning and
Error lines, write the gate result JSON.

A gate that cannot run (tool missing, file missing, crash, time-out, unreadable output) fails:
`gate_main` turns every IcmilError into a failed result with the error as its summary.
"""
import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from .. import REPO, IcmilError, build_dir
from .. import kit, spec

# Words that mark a problem line in a tool's output (OpenSTA: "Warning 1294: ...", "Error: ...";
# Yosys: "Warning: ...", "ERROR: ..."; ABC inside Yosys: "ABC: Warning: ...", "ABC: Error: ...").
PROBLEM_RE = re.compile(r"\b(warnings?|errors?)\b", re.I)


@dataclass
class ToolRun:
    argv: list
    returncode: int            # None when the run was stopped at its time-out
    stdout: str
    stderr: str
    seconds: float
    timed_out: bool = False
    log_path: str = None
    problems: list = field(default_factory=list)

    @property
    def output(self):
        return self.stdout + ("\n" if self.stdout and self.stderr else "") + self.stderr


def require_tool(name):
    """Absolute path of an executable on PATH; IcmilError naming it when it is not there."""
    exe = shutil.which(name)
    if not exe:
        raise IcmilError(f"{name} not found on PATH: this gate cannot run without it")
    return exe


def run_tool(argv, cwd, timeout_s, env=None, log_path=None, merge=False):
    """Run argv in cwd (own process group, killed whole at the time-out); never raises on a
    non-zero exit: the caller judges returncode, timed_out and problem lines.
    merge: stderr joins stdout in one stream (keeps the order of messages and marker lines)."""
    exe = require_tool(argv[0]) if os.sep not in str(argv[0]) else str(argv[0])
    argv = [exe] + [str(a) for a in argv[1:]]
    full_env = dict(os.environ)
    if env:
        full_env.update({k: str(v) for k, v in env.items()})
    t0 = time.monotonic()
    try:
        p = subprocess.Popen(argv, cwd=cwd, env=full_env, stdin=subprocess.DEVNULL,
                             stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT if merge else subprocess.PIPE, text=True,
                             errors="replace", start_new_session=True)
    except OSError as e:
        raise IcmilError(f"cannot start {argv[0]}: {e}") from e
    timed_out = False
    try:
        out, err = p.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        timed_out = True
        try:
            os.killpg(p.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        out, err = p.communicate()
    run = ToolRun(argv, None if timed_out else p.returncode, out or "", err or "",
                  time.monotonic() - t0, timed_out)
    if log_path:
        log_path = Path(log_path)
        log_path.parent.mkdir(parents=True, exist_ok=True)
        log_path.write_text(f"$ {' '.join(argv)}\n(cwd {cwd})\n--- stdout ---\n{run.stdout}"
                            f"\n--- stderr ---\n{run.stderr}\n--- exit {run.returncode}"
                            f"{' (time-out)' if timed_out else ''} ---\n")
        run.log_path = str(log_path)
    return run


def problem_lines(text, redact=()):
    """Lines of a tool's output that carry the word warning or error (any case).

    `redact`: strings (file paths the caller passed in) replaced by <path> before the search, so
    that a file or folder whose name holds one of the words does not count as a message."""
    out = []
    for k in sorted((str(r) for r in redact if r), key=len, reverse=True):
        text = text.replace(k, "<path>")
    for n, line in enumerate(text.splitlines(), 1):
        if PROBLEM_RE.search(line):
            out.append(line.strip())
    return out


def exit_text(returncode):
    """How a process ended, in words: "exited with status 3", "was killed by signal 11
    (SIGSEGV): it crashed", or for a status above 128 (a shell's code for a child killed by a
    signal) "exited with status 139 (128 + signal 11, SIGSEGV: a crash)"."""
    def name(n):
        try:
            return signal.Signals(n).name
        except ValueError:
            return "unknown signal"
    if returncode is None:
        return "gave no exit status"
    if returncode < 0:
        return f"was killed by signal {-returncode} ({name(-returncode)}): it crashed"
    if 128 < returncode < 128 + 65:
        return (f"exited with status {returncode} (128 + signal {returncode - 128}, "
                f"{name(returncode - 128)}: a crash)")
    return f"exited with status {returncode}"


def run_failure(run, what):
    """A sentence saying why a tool run did not complete, or None when it exited 0 in time."""
    if run.timed_out:
        return f"{what} did not finish within {run.seconds:.0f} s (stopped)"
    if run.returncode != 0:
        return f"{what} {exit_text(run.returncode)}"
    return None


def verdict_text(ratio, item, detail=None):
    """The verdict figure as a summary starts with it, in the unseen gate's words: the largest
    error as a fraction of its bound over the gate's items, and that item ("largest error/bound
    0.683 (<item>[; detail])"; below 0.0005, two significant digits: "2.8e-06"); "n/a" when no
    item was judged against a bound."""
    if ratio is None:
        return "largest error/bound n/a (no item judged against a bound)"
    text = f"{ratio:.3f}" if ratio == 0 or abs(ratio) >= 5e-4 else f"{ratio:.1e}"
    return f"largest error/bound {text} ({item}{'; ' + detail if detail else ''})"


def count_text(figure, what):
    """The verdict figure of a gate that counts failing lines or items against the limit 0, as
    its summary starts with it."""
    return f"{figure} failing {what} (limit 0)"


def gates_dir():
    d = build_dir() / "gates"
    d.mkdir(parents=True, exist_ok=True)
    return d


def result_path(gate, corner, kind):
    return gates_dir() / f"{gate}_{corner}_{kind}.json"


def write_result(gate, corner, kind, figure, limit, passed, items, summary, **extra):
    """Write build_dir()/gates/<gate>_<corner>_<kind>.json and print the one-line summary. A
    passing verdict over zero items is written as failed: nothing judged is no pass."""
    if not isinstance(passed, bool):
        raise IcmilError(f"gate {gate}: verdict {passed!r} is not a boolean")
    if passed and not items:
        passed = False
        summary = f"no item judged (a gate with zero items fails); {summary}"
    doc = {"gate": gate, "corner": corner, "netlist": kind, "figure": figure, "limit": limit,
           "passed": passed, "summary": summary, "items": items}
    doc.update(extra)
    path = result_path(gate, corner, kind)
    path.write_text(json.dumps(doc, indent=1, default=str) + "\n")
    one_line = " ".join(str(summary).split())
    print(f"{gate} {corner} {kind}: {'PASS' if passed else 'FAIL'}: {one_line}")
    return path


def default_liberty(corner, kind):
    return build_dir() / f"icmil_{corner}_{kind}.lib"


def base_parser(gate, description):
    ap = argparse.ArgumentParser(prog=f"python -m icmil.gates.{gate}", description=description)
    ap.add_argument("--liberty", nargs="+", type=Path,
                    help="Liberty file(s) (default: build_dir()/icmil_<CORNER>_<kind>.lib)")
    ap.add_argument("--netlist", choices=kit.NETLIST_KINDS, default="extracted",
                    help="netlist kind the library was characterised from (names the result)")
    ap.add_argument("--corner", default="TT", help="corner of the Icmil specification [corners]")
    return ap


def check_inputs(args):
    """Resolve the corner and the Liberty list; IcmilError when either is unusable."""
    spec.corner(args.corner)
    libs = args.liberty or [default_liberty(args.corner, args.netlist)]
    for lib in libs:
        if not Path(lib).is_file():
            raise IcmilError(f"Liberty file not found: {lib}")
    return [Path(lib).resolve() for lib in libs]


def gate_main(gate, parser, run, argv, limit_for_failure=None):
    """Common CLI body: parse arguments, call run(args) -> (figure, limit, passed, items, summary,
    extra), write the result; a gate that cannot run is written as failed. Returns the exit code."""
    args = parser.parse_args(argv)
    corner, kind = args.corner, args.netlist
    try:
        figure, limit, passed, items, summary, extra = run(args)
    except IcmilError as e:
        write_result(gate, corner, kind, None, limit_for_failure, False, [],
                     f"cannot run: {e}", error=str(e))
        return 1
    except Exception as e:          # a defect of the gate itself: still a failed, written result
        traceback.print_exc()
        write_result(gate, corner, kind, None, limit_for_failure, False, [],
                     f"cannot run: internal error {type(e).__name__}: {e}",
                     error=f"{type(e).__name__}: {e}")
        return 1
    write_result(gate, corner, kind, figure, limit, passed, items, summary, **extra)
    return 0 if passed and items else 1


def repo_path(*parts):
    return REPO.joinpath(*parts)
