"""Per cell, corner, netlist kind and table type: the unseen gate's worst error (as a fraction of
the allowed error, and the worst relative error) and the kit median, from one build's gate JSONs."""
import json, sys
from pathlib import Path
b = Path(sys.argv[1]) / "gates"
T = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
rows = {}
for corner in ("TT", "FF", "SS"):
    for kind in ("plain", "extracted"):
        km = json.loads((b / f"kit_median_{corner}_{kind}.json").read_text())
        for it in km["items"]:
            if "table" in it and "median_rel" in it:
                rows.setdefault((corner, it["cell"]), {}).setdefault(kind, {}).setdefault(it["table"], {})["km"] = it["median_rel"] * 100
        un = json.loads((b / f"unseen_{corner}_{kind}.json").read_text())
        for it in un["items"]:
            cell, table = it.get("cell"), it.get("table")
            pts = it.get("points") or []
            if not cell or table not in T or not pts:
                continue
            d = rows.setdefault((corner, cell), {}).setdefault(kind, {}).setdefault(table, {})
            for p in pts:
                if p.get("error_ps") is None:
                    continue
                r = p["error_ps"] / p["allowed_ps"]
                d["ratio"] = max(d.get("ratio", 0), r)
                d["rel"] = max(d.get("rel", 0), p["error_ps"] / abs(p["ref_ps"]) * 100)
                d["abs"] = max(d.get("abs", 0), p["error_ps"])
for corner in ("TT", "FF", "SS"):
    print(f"\n{corner}: unseen worst error / allowed (worst abs ps) ; kit median %   [plain | extracted]")
    print("| cell | " + " | ".join(f"{t} plain | {t} extracted" for t in T) + " |")
    print("|---|" + "---|" * 8)
    for (c, cell), v in sorted(rows.items()):
        if c != corner:
            continue
        cols = []
        for t in T:
            for kind in ("plain", "extracted"):
                d = v.get(kind, {}).get(t, {})
                cols.append(f"{d.get('ratio', float('nan')):.2f} ({d.get('abs', float('nan')):.2f}) ; {d.get('km', float('nan')):.1f}")
        print(f"| {cell.split('_')[0]} | " + " | ".join(cols) + " |")
