"""What `make check` prints after the tests: each gate's figure, the characterisation wall time per
cell, the ngspice seconds per simulated point (a benchmark figure, not a timed test) and the unmet
list. With --run-seconds (as .ci/run calls it) it judges the whole run's wall time against the
Icmil specification, [ci] time_limit_min, and exits 1 when the run took longer."""
import argparse
import json
import os
import sys

from . import IcmilError, build_dir, spec, unmet


def time_limit_s():
    """[ci] time_limit_min of the specification, in seconds; IcmilError when it does not read."""
    ci = spec.load().get("ci")
    v = ci.get("time_limit_min") if isinstance(ci, dict) else None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
        raise IcmilError(f"Icmil specification, [ci] time_limit_min: {v!r} is not a positive number of minutes")
    return 60.0 * v


def judge_run_time(run_s, limit_s):
    """(passed, line) for a whole CI run of run_s seconds against limit_s seconds."""
    if not isinstance(run_s, (int, float)) or run_s < 0:
        return False, f"WHOLE CI RUN: wall time {run_s!r} does not read: FAIL"
    ok = run_s <= limit_s
    return ok, (f"WHOLE CI RUN: {run_s:.0f} s wall ({run_s / 60:.1f} min), limit {limit_s / 60:g} min "
                f"(Icmil specification, [ci] time_limit_min), {os.cpu_count()} cores: "
                f"{'within' if ok else 'FAIL: over'} the limit")


def gate_lines(b, built):
    lines = []
    for corner, kind in sorted(built):
        for gate in unmet.GATES:
            p = b / "gates" / f"{gate}_{corner}_{kind}.json"
            if not p.is_file():
                lines.append(f"  {gate:11s} {corner} {kind:9s} NOT RUN")
                continue
            try:
                d = json.loads(p.read_text())
            except ValueError:
                lines.append(f"  {gate:11s} {corner} {kind:9s} FAIL  result file does not parse")
                continue
            lines.append(f"  {gate:11s} {corner} {kind:9s} {'PASS' if d.get('passed') is True else 'FAIL'}  "
                         f"{d.get('summary')}")
    return lines


def characterisation_lines(b, built):
    lines = []
    tot_s = tot_pts = 0
    for corner, kind in sorted(built):
        for cell in built[(corner, kind)]["cells"]:
            p = b / corner / kind / f"{cell}.json"
            d = json.loads(p.read_text())
            lines.append(f"  {cell:22s} {corner} {kind:9s} {d['wall_s']:7.1f} s wall, {d['points']} points"
                         f"{'' if d['ran_ngspice'] else ' (from cache)'}")
            if d["ran_ngspice"]:
                tot_s += d["wall_s"]
                tot_pts += d["points"]
    wall = b / "gates" / "characterisation_wall_s.txt"
    if wall.is_file():
        lines.append(f"  characterisation wall time (all cells, both netlist kinds, make -j): "
                     f"{float(wall.read_text()):.1f} s")
    if tot_pts:
        lines.append(f"  ngspice seconds per simulated point (benchmark): {tot_s / tot_pts:.3f} s "
                     f"({tot_pts} points, {tot_s:.0f} s in one-thread ngspice sessions)")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run-seconds", type=float,
                    help="whole CI run so far: print the gate figures, the unmet list and judge the "
                         "time against [ci] time_limit_min")
    ap.add_argument("--time-only", action="store_true", help="with --run-seconds: only the time line")
    a = ap.parse_args(argv)
    rc = 0
    if not a.time_only:
        b = build_dir()
        built = unmet.built(b)
        print("=" * 78)
        print("GATE FIGURES")
        print("\n".join(gate_lines(b, built)) if built else "  no merged library in the build folder")
        print("CHARACTERISATION")
        print("\n".join(characterisation_lines(b, built)))
        print("=" * 78)
        unmet.main(["--build", str(b)])
    if a.run_seconds is not None:
        try:
            ok, line = judge_run_time(a.run_seconds, time_limit_s())
        except IcmilError as e:
            ok, line = False, f"WHOLE CI RUN: {a.run_seconds:.0f} s; the limit does not read: {e}: FAIL"
        print(line)
        rc = 0 if ok else 1
    elif a.time_only:
        print("ci_summary: --time-only needs --run-seconds", file=sys.stderr)
        rc = 2
    return rc


if __name__ == "__main__":
    sys.exit(main())
