"""What `make check` prints after the tests: each gate's figure per corner and netlist kind (and of
the gates over all corners), the characterisation wall time per cell, per corner and of the whole
[ci] sample, the ngspice seconds per simulated point (a benchmark figure, not a timed test) and
the unmet list, and whether every output of the specification's [outputs] is present and
non-empty in the build folder (icmil.outputs; exits 1 when one is not). With
--run-seconds (as .ci/run calls it) it judges the whole run's wall time against the Icmil
specification, [ci] time_limit_min, and prints the cores the run could use; exits 1 when the run
took longer."""
import argparse
import json
import os
import sys

from . import IcmilError, build_dir, outputs, spec, unmet


def usable_cores():
    """Cores this process may run on (a taskset limit included; os.cpu_count() ignores it)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count()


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
                f"(Icmil specification, [ci] time_limit_min), {usable_cores()} usable cores "
                f"(of {os.cpu_count()}): "
                f"{'within' if ok else 'FAIL: over'} the limit")


def _gate_line(b, gate, corner, kind):
    p = b / "gates" / f"{gate}_{corner}_{kind}.json"
    if not p.is_file():
        return f"  {gate:11s} {corner:3s} {kind:9s} NOT RUN"
    try:
        d = json.loads(p.read_text())
    except ValueError:
        return f"  {gate:11s} {corner:3s} {kind:9s} FAIL  result file does not parse"
    if not isinstance(d, dict):
        return f"  {gate:11s} {corner:3s} {kind:9s} FAIL  result file does not parse"
    return (f"  {gate:11s} {corner:3s} {kind:9s} {'PASS' if d.get('passed') is True else 'FAIL'}  "
            f"{d.get('summary')}")


def gate_lines(b, built):
    """Every per-corner gate of each built corner and kind (corners in the specification's order),
    then the gates over all corners of each netlist kind built at any corner."""
    lines = []
    for corner, kind in sorted(built, key=unmet._corner_order):
        x = built[(corner, kind)]
        lines.append(f"  {corner} {kind}: {len(x['cells'])} cells built "
                     f"({', '.join(p.name for p in x['libraries'])})")
        lines += [_gate_line(b, gate, corner, kind) for gate in unmet.GATES]
    for kind in unmet.NETLIST_KINDS:
        if any(k == kind for _, k in built):
            lines += [_gate_line(b, gate, "ALL", kind) for gate in unmet.ALL_GATES]
    return lines


def characterisation_lines(b, built):
    """Per cell, corner and kind its wall time and points; per corner the cells built, the summed
    wall time of its cells and the ngspice seconds of those that ran ngspice; the wall time of the
    fixture's one make over every corner and kind (build/gates/characterisation_wall.json); the
    ngspice seconds per simulated point over every cell that ran ngspice."""
    lines = []
    tot_s = tot_pts = no_ng = 0
    per_corner = {}
    for corner, kind in sorted(built, key=unmet._corner_order):
        for cell in built[(corner, kind)]["cells"]:
            p = b / corner / kind / f"{cell}.json"
            try:
                d = json.loads(p.read_text())
                wall_s, points, ran = float(d["wall_s"]), int(d["points"]), d["ran_ngspice"]
            except (ValueError, KeyError, TypeError):
                lines.append(f"  {cell:22s} {corner:3s} {kind:9s} result does not read")
                continue
            ng = d.get("ngspice_s")      # the ngspice process alone (icmil.characterise)
            lines.append(f"  {cell:22s} {corner:3s} {kind:9s} {wall_s:7.1f} s wall"
                         f"{'' if ng is None else f', {float(ng):.1f} s ngspice'}, {points} points"
                         f"{'' if ran else ' (from cache)'}")
            c = per_corner.setdefault(corner, dict(cells=set(), wall=0.0, sim=0.0, points=0))
            c["cells"].add(cell)
            c["wall"] += wall_s
            if ran:
                sim_s = wall_s if ng is None else float(ng)
                no_ng += ng is None
                tot_s += sim_s
                tot_pts += points
                c["sim"] += sim_s
                c["points"] += points
    for corner in spec.corner_names():
        if corner not in per_corner:
            continue
        c = per_corner[corner]
        lines.append(f"  characterisation {corner}: {len(c['cells'])} cells, {c['wall']:.0f} s of cell wall "
                     f"time (summed over cells and kinds); "
                     + (f"{c['sim']:.0f} s in one-thread ngspice sessions, {c['points']} points"
                        if c["points"] else "no ngspice run"))
    wf = b / "gates" / "characterisation_wall.json"
    if wf.is_file():
        try:
            doc = json.loads(wf.read_text())
            wall, cores = float(doc["wall_s"]), doc.get("cores")
            sample = {k: list(v) for k, v in doc["cells"].items()}
            lines.append(f"  characterisation wall time, the [ci] sample ("
                         + ", ".join(f"{c} {len(v)} cells" for c, v in sample.items())
                         + f", both netlist kinds): {wall:.1f} s (one make -j{cores} over every corner and kind)")
        except (ValueError, KeyError, TypeError, AttributeError):
            lines.append(f"  {wf.name} does not read")
    else:
        lines.append("  characterisation wall time not recorded (no fresh characterisation in this build)")
    if tot_pts:
        lines.append(f"  ngspice seconds per simulated point (benchmark): {tot_s / tot_pts:.3f} s "
                     f"({tot_pts} points, {tot_s:.0f} s in one-thread ngspice sessions"
                     + (f"; {no_ng} results hold no ngspice time: their characterisation wall time counted"
                        if no_ng else "") + ")")
    return lines


def fe_lines(b):
    """The ferroelectric study's lines: the sample run, its kept thicknesses, the INVx1 and device
    verdicts, and its gate against the reference (B/fe/<sample>/study.json, fe_reference)."""
    lines = []
    for sample in unmet.FE_SAMPLES:
        p = b / "fe" / sample / "study.json"
        if not p.is_file():
            continue
        try:
            d = json.loads(p.read_text())
            states = {}
            for r in d["hysteresis"]:
                if "error" not in r and not r["tunnelling"]:
                    states.setdefault(r["state"], 0)
                    states[r["state"]] += 1
            lines.append(f"  study {sample}: thicknesses {d['plan']['thickness_nm']} nm, zeta {d['plan']['zeta']}; "
                         f"points {dict(sorted(states.items()))}; kept {d['kept_thickness_nm']} nm; "
                         f"run errors {len(d['errors'])}")
        except (ValueError, KeyError, TypeError):
            lines.append(f"  study {sample}: FAIL  {p} does not read")
    if not lines:
        lines.append("  study: NOT RUN (no B/fe/<sample>/study.json)")
    lines.append(_gate_line(b, unmet.FE_GATE, "TT", "plain"))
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
        print("FERROELECTRIC STUDY (part 1)")
        print("\n".join(fe_lines(b)))
        print("OUTPUTS (Icmil specification, [outputs])")
        if outputs.main(["--build", str(b)]) != 0:
            rc = 1
        print("=" * 78)
        unmet.main(["--build", str(b)])
    if a.run_seconds is not None:
        try:
            ok, line = judge_run_time(a.run_seconds, time_limit_s())
        except IcmilError as e:
            ok, line = False, f"WHOLE CI RUN: {a.run_seconds:.0f} s; the limit does not read: {e}: FAIL"
        print(line)
        rc = rc or (0 if ok else 1)
    elif a.time_only:
        print("ci_summary: --time-only needs --run-seconds", file=sys.stderr)
        rc = 2
    return rc


if __name__ == "__main__":
    sys.exit(main())
