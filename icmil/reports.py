"""Reports of one corner: the charge-split CSV, the calculator's per-arc delay and slew report on
the small test netlist, and error histograms per class of arc and per class of pin (text + PNG).

Inputs are the characterisation results (build/<corner>/<kind>/<cell>.json), the merged
libraries and the gate results in build/gates (kit_median, unseen, pincap); a missing input is an
error, not an empty report.
"""
import argparse
import csv
import json
import sys
from collections import defaultdict

import numpy as np

from . import REPO, IcmilError, build_dir
from .unmet import BUILT_CELLS, NETLIST_KINDS

BINS = [0, 0.005, 0.01, 0.02, 0.03, 0.05, 0.1, 0.25, float("inf")]


def charge_split_rows(results):
    rows = []
    for r in results:
        for pin in r["inputs"]:
            for edge in ("rise", "fall"):
                states = r["caps"][pin][edge]
                hold = [s["C_fF"] for s in states if s["kind"] == "holding"]
                sw = [s["C_fF"] for s in states if s["kind"] == "switching"]
                if not sw:
                    raise IcmilError(f"{r['cell']} {pin} {edge}: no switching-state measurement")
                held = min(hold) if hold else None
                switching = max(sw)
                rows.append(dict(corner=r["corner"], netlist=r["kind"], cell=r["cell"], pin=pin, edge=edge,
                                 held_output_fF=_r(held), switching_fF=_r(switching),
                                 miller_fF=_r(switching - held) if held is not None else "",
                                 holding_states=";".join(s["state"] for s in states if s["kind"] == "holding")
                                 or "none (no side input)",
                                 switching_states=";".join(s["state"] for s in states if s["kind"] == "switching"),
                                 slew_ps=r["pincap"]["slew_ps"], load_fF=r["pincap"]["load_fF"]))
    return rows


def _r(x):
    return "" if x is None else round(x, 6)


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)


def histogram_line(errors):
    counts, _ = np.histogram(np.asarray(errors, float), bins=BINS)
    return " ".join(f"{c:4d}" for c in counts)


def _gate(name, corner, kind):
    p = build_dir() / "gates" / f"{name}_{corner}_{kind}.json"
    if not p.is_file():
        raise IcmilError(f"gate result missing: {p} (run the gate first)")
    return json.loads(p.read_text())


def error_classes(corner, kind):
    """{(source, class): [relative errors]} from the gate results."""
    classes = defaultdict(list)
    km = _gate("kit_median", corner, kind)
    for key, errs in km["point_errors"].items():
        cell, table = key.split(":")
        edge = "rise" if "rise" in table else "fall"
        classes[("arc vs kit", f"{cell} {table} ({edge})")].extend(errs)
    for it in _gate("unseen", corner, kind)["items"]:
        for pt in it.get("points", []):
            edge = "rise" if "rise" in it["table"] else "fall"
            classes[("arc vs SPICE", f"{it['cell']} {it['table']} ({edge})")].append(abs(pt["rel_error"]))
    for it in _gate("pincap", corner, kind)["items"]:
        if "rel_error" not in it:
            continue
        edge = "rise" if "rise" in it["attribute"] else "fall"
        if it["attribute"].endswith("range[0]"):
            state = "smaller state"
        elif it["attribute"].endswith("range[1]") or it["attribute"] in ("rise_capacitance", "fall_capacitance"):
            state = "larger state"
        else:
            state = "capacitance"
        classes[("pin vs SPICE", f"{it['cell']} {it['pin']} {edge} {state}")].append(abs(it["rel_error"]))
    return classes


def histograms(corner, out_dir):
    lines = [f"Error histograms, {corner} corner: count of |relative error| per bin",
             "bins: " + " ".join(f"<{b:g}" if b != float('inf') else ">=0.25" for b in BINS[1:])]
    all_classes = {}
    for kind in NETLIST_KINDS:
        cl = error_classes(corner, kind)
        all_classes[kind] = cl
        lines.append(f"\n[{kind} netlists]")
        for (src, name), errs in sorted(cl.items()):
            lines.append(f"{src:13s} {name:55s} n={len(errs):4d} max={max(errs):.4f}  {histogram_line(errs)}")
    (out_dir / f"error_histograms_{corner}.txt").write_text("\n".join(lines) + "\n")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(len(NETLIST_KINDS), 3, figsize=(15, 4 * len(NETLIST_KINDS)), squeeze=False)
    for i, kind in enumerate(NETLIST_KINDS):
        for j, src in enumerate(("arc vs kit", "arc vs SPICE", "pin vs SPICE")):
            ax = axes[i][j]
            for (s, name), errs in sorted(all_classes[kind].items()):
                if s == src:
                    ax.hist(np.asarray(errs) * 100, bins=20, histtype="step", label=name)
            ax.set_title(f"{kind}: {src}")
            ax.set_xlabel("|relative error| (%)")
            ax.legend(fontsize=5)
    fig.tight_layout()
    fig.savefig(out_dir / f"error_histograms_{corner}.png", dpi=90)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="TT")
    ap.add_argument("--cells", nargs="+", default=list(BUILT_CELLS))
    a = ap.parse_args(argv)
    out = build_dir() / "reports"
    out.mkdir(parents=True, exist_ok=True)
    try:
        for kind in NETLIST_KINDS:
            results = []
            for cell in a.cells:
                p = build_dir() / a.corner / kind / f"{cell}.json"
                if not p.is_file():
                    raise IcmilError(f"characterisation result missing: {p}")
                results.append(json.loads(p.read_text()))
            write_csv(out / f"charge_split_{a.corner}_{kind}.csv", charge_split_rows(results))
            lib = build_dir() / f"icmil_{a.corner}_{kind}.lib"
            from . import calc
            rc = calc.main(["--liberty", str(lib), "--verilog", str(REPO / "tests/cases/dcalc_small.v"),
                            "--top", "dcalc_small", "--out", str(out / f"dcalc_{a.corner}_{kind}.csv")])
            if rc:
                raise IcmilError(f"calculator failed on {lib}")
        histograms(a.corner, out)
    except IcmilError as e:
        print(f"icmil reports: {e}", file=sys.stderr)
        return 1
    print(f"reports written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
