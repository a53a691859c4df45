"""What CI prints after the tests: each gate's figure, the characterisation wall time per cell,
the ngspice seconds per simulated point (a benchmark figure, not a timed test) and the unmet list."""
import argparse
import json
import sys

from . import build_dir, unmet


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run-seconds", type=float)
    a = ap.parse_args(argv)
    b = build_dir()
    print("=" * 78)
    print("GATE FIGURES")
    for corner in unmet.BUILT_CORNERS:
        for kind in unmet.NETLIST_KINDS:
            for gate in unmet.GATES:
                p = b / "gates" / f"{gate}_{corner}_{kind}.json"
                if not p.is_file():
                    print(f"  {gate:11s} {corner} {kind:9s} NOT RUN")
                    continue
                d = json.loads(p.read_text())
                print(f"  {gate:11s} {corner} {kind:9s} {'PASS' if d.get('passed') is True else 'FAIL'}  "
                      f"{d.get('summary')}")
    print("CHARACTERISATION (fresh, no cache)")
    tot_s = tot_pts = 0
    for corner in unmet.BUILT_CORNERS:
        for kind in unmet.NETLIST_KINDS:
            for cell in unmet.BUILT_CELLS:
                p = b / corner / kind / f"{cell}.json"
                if not p.is_file():
                    print(f"  {cell} {corner} {kind}: no result")
                    continue
                d = json.loads(p.read_text())
                print(f"  {cell:22s} {corner} {kind:9s} {d['wall_s']:7.1f} s wall, {d['points']} points"
                      f"{'' if d['ran_ngspice'] else ' (from cache)'}")
                if d["ran_ngspice"]:
                    tot_s += d["wall_s"]
                    tot_pts += d["points"]
    wall = b / "gates" / "characterisation_wall_s.txt"
    if wall.is_file():
        print(f"  characterisation wall time (all cells, both netlist kinds, make -j): "
              f"{float(wall.read_text()):.1f} s")
    if tot_pts:
        print(f"  ngspice seconds per simulated point (benchmark): {tot_s / tot_pts:.3f} s "
              f"({tot_pts} points, {tot_s:.0f} s in one-thread ngspice sessions)")
    if a.run_seconds is not None:
        print(f"WHOLE CI RUN: {a.run_seconds:.0f} s")
    print("=" * 78)
    unmet.main([])
    return 0


if __name__ == "__main__":
    sys.exit(main())
