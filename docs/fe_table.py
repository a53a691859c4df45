"""Markdown tables of a ferroelectric study result (B/fe/<sample>/study.json, icmil.fe.study):
the hysteresis table (device and cell, each thickness and zeta, transient verdict and gap; the
static verdict of the devices), the kept thicknesses, the gain at VDD, the damping (zeta) table and
the buffer delay against thickness beside the paper's Table II.

  python docs/fe_table.py B/fe/full/study.json > table.md
  python docs/fe_table.py B/fe/full/part2.json        (part 2: V_match, pin capacitance, imbalance)
  python docs/fe_table.py B/fe/full/vopt.json         (part 2: fin scaling, V_opt search, power, library)
"""
import json
import sys


def _gap(r):
    if r["gap_V"] is None:
        return "-"
    return f"{r['gap_V'] * 1e3:+.3f}"


def tables(doc):
    out = []
    plan = doc["plan"]
    ts, zs = plan["thickness_nm"], plan["zeta"]
    rows = [r for r in doc["hysteresis"] if "error" not in r and not r["tunnelling"]]
    names = []
    for r in rows:
        if (r["level"], r["name"]) not in names:
            names.append((r["level"], r["name"]))
    out.append("### Hysteresis: transient verdict (gap in mV at the deciding ramp; F free, H hysteresis, U undecided)\n")
    out.append("| level | sweep | zeta (Ohm*m) | " + " | ".join(f"{t:g} nm" for t in ts) + " |")
    out.append("|---|---|---|" + "---|" * len(ts))
    for level, name in names:
        for z in zs:
            cells = []
            for t in ts:
                m = [r for r in rows if r["level"] == level and r["name"] == name and r["t_nm"] == t and r["zeta"] == z]
                if not m:
                    cells.append("not run")
                else:
                    r = m[0]
                    cells.append(f"{r['state'][0].upper()} {_gap(r)}"
                                 + (f" @{r['ramp_s'] * 1e9:g} ns" if r["ramp_s"] else ""))
            out.append(f"| {level} | {name} | {z:g} | " + " | ".join(cells) + " |")
    out.append("")
    st = doc.get("static") or []
    if st:
        out.append("### Hysteresis: static verdict of the devices (fold of V_G(V_GI); width in mV)\n")
        out.append("| device | " + " | ".join(f"{t:g} nm" for t in ts) + " |")
        out.append("|---|" + "---|" * len(ts))
        for kind in sorted({s["device"] for s in st}):
            cells = []
            for t in ts:
                m = [s for s in st if s["device"] == kind and s["t_nm"] == t]
                cells.append("-" if not m else ("FOLD " + f"{m[0]['fold_width_V'] * 1e3:.3f}" if m[0]["folds"] else "no fold"))
            out.append(f"| {kind} | " + " | ".join(cells) + " |")
        out.append("")
    tun = [r for r in doc["hysteresis"] if "error" not in r and r["tunnelling"]]
    if tun:
        out.append("### Devices with the model card as shipped (gate tunnelling on): gap in mV per ramp, no verdict\n")
        out.append("| device | t (nm) | gaps |")
        out.append("|---|---|---|")
        for r in tun:
            out.append(f"| {r['name']} | {r['t_nm']:g} | " + ", ".join(
                f"{x[0] * 1e9:g} ns: " + ("-" if x[1] is None else f"{x[1] * 1e3:+.4f}") for x in r["runs"]) + " |")
        out.append("")
    out.append(f"**Kept thicknesses:** {', '.join(f'{t:g} nm' for t in doc['kept_thickness_nm']) or 'none'}\n")
    g = doc.get("gain") or []
    if g:
        vmax = max(r["vg_V"] for r in g)
        out.append("### Gain at Vg = VDD (formula with C_int from the device's simulated gate charge | simulated dV(GI)/dV(G))\n")
        out.append("| device | t (nm) | V(GI) (V) | C_int (F/m^2) | C_fe (F/m^2) | formula | simulated | difference |")
        out.append("|---|---|---|---|---|---|---|---|")
        for r in g:
            if abs(r["vg_V"] - vmax) < 1e-12:
                out.append(f"| {r['device']} | {r['t_nm']:g} | {r['vgi_V']:.4f} | {r['c_int_F_per_m2']:.5f} | "
                           f"{r['c_fe_F_per_m2']:.4f} | {r['gain_formula']:.4f} | {r['gain_simulated']:.4f} | "
                           f"{r['rel_diff'] * 100:+.2f} % |")
        out.append("")
    d = doc.get("damping") or []
    if d:
        out.append(f"### Damping: mean of rise and fall delay (ps) at t = {doc['conditions']['t_damping_nm']:g} nm, "
                   f"slew {doc['conditions']['delay_slew_s'] * 1e12:g} ps, load {doc['conditions']['delay_load_f'] * 1e15:g} fF\n")
        out.append("| cell | " + " | ".join(f"zeta {z:g}" for z in zs) + " | plain | largest zeta within iso_delay_rel of the smallest |")
        out.append("|---|" + "---|" * (len(zs) + 2))
        for x in d:
            if "by_zeta" not in x:
                out.append(f"| {x['cell']} | {x.get('why')} |")
                continue
            plain = [r for r in doc["delay"] if r["cell"] == x["cell"] and r["t_nm"] is None]
            line = f"| {x['cell']} | " + " | ".join(
                f"{x['by_zeta'][str(z)] * 1e12:.2f}" if str(z) in x["by_zeta"] else "-" for z in zs)
            line += f" | {plain[0]['mean_s'] * 1e12:.2f} |" if plain else " | - |"
            line += f" {x['zeta_within']:g} |" if x["zeta_within"] is not None else " none |"
            out.append(line)
        out.append("")
    b = doc.get("buffer") or []
    if b:
        out.append("### Buffer delay against thickness (smallest zeta), ps\n")
        out.append("| t (nm) | rise | fall | mean |")
        out.append("|---|---|---|---|")
        for r in sorted(b, key=lambda r: -1 if r["t_nm"] is None else r["t_nm"]):
            tt = "plain" if r["t_nm"] is None else f"{r['t_nm']:g}"
            out.append(f"| {tt} | {r['rise_s'] * 1e12:.3f} | "
                       f"{r['fall_s'] * 1e12:.3f} | {r['mean_s'] * 1e12:.3f} |")
        paper = doc.get("paper", {}).get("buffer_delay_s", {})
        if paper:
            out.append("\nBeside \"" + doc["paper"]["thickness"] + "\", Table II (14 nm FDSOI, TCAD; reported, not a "
                       "pass mark): " + ", ".join(f"{k}: {v * 1e12:.2f} ps" for k, v in paper.items()) + ".")
        out.append("")
    if doc.get("errors"):
        out.append(f"**Run errors ({len(doc['errors'])}):** " + "; ".join(str(e) for e in doc["errors"]))
    return "\n".join(out) + "\n"


def part2_tables(doc):
    out = []
    out.append("### V_match (supply at which the device with its layer carries the plain device's on-current at VDD)\n")
    out.append("| t (nm) | V_match n (V) | V_match p (V) | n - p (mV) | I_ON n at V_match,p | I_ON p at V_match,n |")
    out.append("|---|---|---|---|---|---|")
    vm = {(r["device"], r["t_nm"]): r for r in doc["v_match"]}
    asym = {(a["device"], a["t_nm"]): a for a in doc["asymmetry"]}
    for t in sorted({r["t_nm"] for r in doc["v_match"]}):
        n, p = vm.get(("n", t)), vm.get(("p", t))
        an, ap = asym.get(("n", t)), asym.get(("p", t))
        out.append(f"| {t:g} | {n['v_match_V']:.4f} | {p['v_match_V']:.4f} | {(n['v_match_V'] - p['v_match_V']) * 1e3:+.2f} | "
                   f"{an['rel_to_plain'] * 100:.2f} % | {ap['rel_to_plain'] * 100:.2f} % |")
    pv = doc["paper"]["v_match_V"]
    out.append(f"\nBeside \"{doc['paper']['title']}\", Section III-B (its device and thickness): V_match n "
               f"{pv['n']} V, p {pv['p']} V.\n")
    out.append("### Pin capacitance with the layer (Liberty-style: the larger edge, the greatest side state), fF\n")
    out.append("| cell | pin | t (nm) | supply | with layer | plain, same supply | rise |")
    out.append("|---|---|---|---|---|---|---|")
    for r in sorted(doc["pin_cap_summary"], key=lambda r: (r["cell"], r["pin"], r["t_nm"], r["supply"])):
        out.append(f"| {r['cell']} | {r['pin']} | {r['t_nm']:g} | {r['supply']} {r['vdd_V']:.4f} V | "
                   f"{r['cap_fe_fF']:.4f} | {r['cap_plain_fF']:.4f} | x{r['ratio']:.3f} |")
    imb = doc.get("imbalance") or {}
    if imb.get("table"):
        pt1 = doc["paper"].get("table_I", {})
        pt3 = doc["paper"].get("table_III", {})
        out.append(f"\n### The imbalance at t = {imb['t_nm']:g} nm: delay (ps), plain at the nominal supply against the layer at V_match,p\n")
        out.append("| cell | pin | edge | point (slew, load) | plain | layer at V_match,p | ratio | paper 0.7 V FinFET | paper 0.47 V NCFET |")
        out.append("|---|---|---|---|---|---|---|---|---|")
        for r in imb["table"]:
            short = r["cell"].split("_")[0]
            pp = (pt1 if r["point"] == "worst" else pt3).get(f"{short} {r['pin']} {r['edge']}")
            out.append(f"| {short} | {r['pin']} | {r['edge']} | {r['point']} ({r['slew_ps']:g} ps, {r['load_fF']:g} fF) | "
                       f"{r['plain_nominal_ps']:.2f} | {r['fe_v_match_p_ps']:.2f} | x{r['ratio']:.3f} | "
                       + (f"{pp[0]} | {pp[1]} |" if pp else "- | - |"))
    if imb.get("within"):
        out.append("\n### Grid points no more than iso_delay_rel slower than the plain cell (49 per pin and edge)\n")
        out.append("| cell | pin | edge | within |")
        out.append("|---|---|---|---|")
        tot = {}
        for c in imb["within"]:
            out.append(f"| {c['cell']} | {c['pin']} | {c['edge']} | {c['within']}/{c['points']} |")
            a = tot.setdefault(c["cell"], [0, 0])
            a[0] += c["within"]
            a[1] += c["points"]
        pw = doc["paper"].get("within_at_v_match_p", {})
        out.append("\nIn all: " + "; ".join(f"{c} {n}/{m}" + (f" (paper, its V_match,p: {pw[c.split('_')[0]][0]}/{pw[c.split('_')[0]][1]})"
                                                                if c.split("_")[0] in pw else "") for c, (n, m) in tot.items()) + ".")
    if doc.get("errors"):
        out.append(f"\n**Run errors ({len(doc['errors'])}):** " + "; ".join(e["error"] for e in doc["errors"]))
    return "\n".join(out) + "\n"


def vopt_tables(doc):
    out = []
    ss = doc["s_values"]
    for c, o in doc["cells"].items():
        short = c.split("_")[0]
        out.append(f"\n### {short}: the search (worst delay ratio to the plain cell at the nominal supply at the "
                   f"decision points / total power in nW; * iso-delay; best s per supply in bold)\n")
        out.append("| supply (V) | " + " | ".join(f"s={s:g}" for s in ss) + " |")
        out.append("|---|" + "---|" * len(ss))
        for st in o["trace"]:
            cells = []
            for d in st["designs"]:
                if "error" in d:
                    cells.append("error")
                    continue
                txt = f"x{d['worst_ratio']:.3f}{'*' if d['iso'] else ''} / {d['total_W'] * 1e9:.2f}"
                cells.append(f"**{txt}**" if d["s"] == st["best_s"] else txt)
            out.append(f"| {st['vdd_V']:.4f} | " + " | ".join(cells) + " |")
        fg = o.get("full_grid") or {}
        out.append(f"\nV_opt {o['v_opt_V']:.4f} V, s = {o['s']:g}" if o["v_opt_V"] is not None else "\nno V_opt")
        if o["v_opt_V"] is not None:
            out[-1] += (f"; deciding point {o['row']['deciding_point']} (slew ps, load fF), worst ratio "
                        f"x{o['row']['worst_ratio']:.3f}; full grid {fg.get('within')}/{fg.get('points')} within "
                        f"iso_delay_rel; stop: {o['stop']}.")
    out.append("\n### Power at the worst-case condition (largest slew, smallest load), per pin and output edge\n")
    out.append("| cell | pin | edge | plain 0.7 V: fJ / nW | V_opt design: V, s, fJ / nW | paper Table II: FinFET 0.7 V / its chosen design (nW) |")
    out.append("|---|---|---|---|---|---|")
    rows = {}
    for r in doc["power_table"]:
        rows.setdefault((r["cell"], r["pin"], r["edge"]), {})[r["design"]] = r
    pt = doc["paper"]["table_II_nW"]
    for (c, pin, e), d in rows.items():
        short = c.split("_")[0]
        a, b = d.get("plain"), d.get("v_opt")
        pp = pt.get(f"{short} {pin} {e}")
        out.append(f"| {short} | {pin} | {e} | {a['energy_fJ']:.4f} / {a['total_nW']:.3f} | "
                   + (f"{b['vdd_V']:.4f}, {b['s']:g}, {b['energy_fJ']:.4f} / {b['total_nW']:.3f} |" if b else "- |")
                   + (f" {pp[0]} / {pp[1]} |" if pp else " - |"))
    out.append("\n### Total power of each cell (mean over arcs and edges at the worst-case condition x toggle rate + mean leakage)\n")
    out.append("| cell | plain at the nominal supply (nW) | V_opt design (nW) | change |")
    out.append("|---|---|---|---|")
    for c, o in doc["cells"].items():
        plain = doc.get("plain_power", {}).get(c)
        if o["row"] and plain:
            out.append(f"| {c.split('_')[0]} | {plain['total_W'] * 1e9:.3f} | {o['row']['total_W'] * 1e9:.3f} | "
                       f"{(o['row']['total_W'] / plain['total_W'] - 1) * 100:+.1f} % |")
    lib = doc.get("library")
    if lib:
        out.append(f"\n### The V_opt library\n")
        out.append(f"Supply {lib['vdd_V']:.4f} V (the cells' V_opt weighted by occurrence: {lib['weights']}, mean "
                   f"{lib['weighted_mean_V']:.4f} V, set onto the search's supply grid); s: "
                   + ", ".join(f"{c.split('_')[0]} {s:g}" for c, s in lib["s"].items()) + "; full grid at that supply: "
                   + ", ".join(f"{c.split('_')[0]} {g['within']}/{g['points']} (worst x{g['worst_ratio']:.3f})"
                               for c, g in lib["full_grid"].items() if g) + ".")
    if doc.get("errors"):
        out.append(f"\n**Run errors ({len(doc['errors'])}):** " + "; ".join(e["error"] for e in doc["errors"]))
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    d = json.loads(open(sys.argv[1]).read())
    if "v_match" in d:
        print(part2_tables(d), end="")
    elif "s_values" in d:
        print(vopt_tables(d), end="")
    else:
        print(tables(d), end="")
