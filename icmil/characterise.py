"""Characterise one cell at one corner from one kind of kit netlist with ONE ngspice session.

The deck (templates/char_*.sp/.ctl) loads the BSIM-CMG OSDI model and the corner's model card once;
its control script runs the DC truth table, then for every input pin and side-input state either
(switching state) loops over every input slew and output load of the cell's shipped index grid,
each run being one rising and one falling input ramp, plus one pin-capacitance run, or (holding
state) one pin-capacitance run. Results are cached by a key over the deck text, the model card,
the OSDI file, the netlist text and the ngspice version.
"""
import argparse
import hashlib
import json
import shutil
import sys
import time
from itertools import product
from pathlib import Path

from . import REPO, IcmilError, build_dir
from . import boolfn, kit, liberty_io, netlist, ngspice, spec

TEMPLATES = REPO / "templates"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
TABLE_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Pin-capacitance measurement condition (one place; the pincap gate reads these):
PINCAP_SLEW_PS = 20.0        # input slew, lower to upper slew threshold
PINCAP_LOAD_INDEX = 3        # output load = this entry (0-based) of the cell's index_2
# Simulation settings
TD_S = 20e-12                # time before the first input edge
# Time left after an input ramp for the output to settle: a base, the ramp again and a part that
# grows with the load, reaching SETTLE_AT_MAX_S at the cell's max_capacitance. Every run checks
# that the output did settle (SETTLE_TOL); a run that did not fails the cell.
SETTLE_BASE_S = 250e-12
SETTLE_AT_MAX_S = 2e-9
TSTEP_S = 0.1e-12
TMAX_S = 1e-12               # largest internal time step
SETTLE_TOL = 0.02            # settled = within this fraction of VDD of the DC level


def _tpl(name):
    return (TEMPLATES / name).read_text()


def header_and_grid(cell, corner_name):
    """Header values and the cell's grids, limits and pin set, read from the shipped Liberty."""
    header, shipped, path = liberty_io.shipped_cell(cell, corner_name)
    c = spec.corner(corner_name)
    if abs(float(header["nom_voltage"]) - c["vdd_V"]) > 1e-9:
        raise IcmilError(f"shipped {corner_name} Liberty nom_voltage {header['nom_voltage']} "
                         f"differs from the specification's {c['vdd_V']} V")
    if abs(float(header["nom_temperature"]) - c["temperature_C"]) > 1e-9:
        raise IcmilError(f"shipped {corner_name} Liberty nom_temperature {header['nom_temperature']} "
                         f"differs from the specification's {c['temperature_C']} C")
    for a, b in (("input_threshold_pct_rise", "input_threshold_pct_fall"),
                 ("output_threshold_pct_rise", "output_threshold_pct_fall"),
                 ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
                 ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")):
        if header[a] != header[b]:
            raise IcmilError(f"{a} != {b} in {path}: separate rise/fall thresholds are not built yet")
    grids = {(tuple(t["index_1"]), tuple(t["index_2"]))
             for arc in shipped["arcs"] for t in arc["tables"].values()}
    if len(grids) != 1:
        raise IcmilError(f"{cell}: shipped tables use {len(grids)} different grids; one is built")
    (i1, i2), = grids
    pins = {}
    for name, p in shipped["pins"].items():
        pins[name] = {"direction": p["direction"]}
        if p["direction"] == "input":
            pins[name]["max_transition"] = p["max_transition"]
        else:
            pins[name]["max_capacitance"] = p["max_capacitance"]
    return header, {"index_1": list(i1), "index_2": list(i2)}, pins, str(path)


def pin_directions(cell):
    """Inputs and outputs from the schematic netlist: a port on a source/drain is an output."""
    nl = netlist.cell_netlist(cell, "plain")
    sd = set()
    for line in nl.text.splitlines():
        t = line.split()
        if t and t[0][0] in "Nn":
            sd.update(n.upper() for n in (t[1], t[3]))
    ins, outs = [], []
    for p in nl.ports:
        if p.upper() in SUPPLIES:
            continue
        (outs if p.upper() in sd else ins).append(p)
    return ins, outs


def _fmt(x):
    return f"{x:.6g}"


def build_deck(cell, corner_name, kind):
    c = spec.corner(corner_name)
    header, grid, shipped_pins, shipped_path = header_and_grid(cell, corner_name)
    nl = netlist.cell_netlist(cell, kind)
    ins, outs = pin_directions(cell)
    if set(ins) | set(outs) != set(shipped_pins):
        raise IcmilError(f"{cell}: netlist pins {sorted(ins + outs)} differ from the shipped "
                         f"Liberty's {sorted(shipped_pins)}")
    if len(outs) != 1:
        raise IcmilError(f"{cell}: cells with {len(outs)} outputs are not built yet")
    out = outs[0]
    max_cap = float(shipped_pins[out]["max_capacitance"])
    vdd = c["vdd_V"]
    in_th = header["input_threshold_pct_rise"] / 100
    out_th = header["output_threshold_pct_rise"] / 100
    lo = header["slew_lower_threshold_pct_rise"] / 100
    hi = header["slew_upper_threshold_pct_rise"] / 100
    derate = float(header["slew_derate_from_library"])
    ramp_per_slew = derate / (hi - lo)     # full 0-100 % ramp time per table slew
    port_nodes = " ".join(SUPPLIES.get(p.upper(), p) for p in nl.ports)
    # Static levels are flat pulses with a 1 s width and 2 s period: in ngspice 45 a transient
    # run ended early (at a period boundary) when flat pulses of ns period were altered in the loop.
    sources = "\n".join(f"V{p} {p} 0 pulse(0 0 0 1p 1p 1 2)" for p in ins)
    static = lambda p, v: f"alter @V{p}[pulse] = [ {v} {v} 0 1p 1p 1 2 ]"

    ctl = []
    dc_t = _tpl("char_dc.ctl")
    n = len(ins)
    for idx in range(2 ** n):
        bits = [(idx >> (n - 1 - k)) & 1 for k in range(n)]
        ctl.append(dc_t.format(index=idx, out=out,
                               assign=" ".join(f"{p}={b}" for p, b in zip(ins, bits)),
                               alters="\n".join(static(p, _fmt(b * vdd)) for p, b in zip(ins, bits))))
    edge_t, timing_t, state_t = _tpl("char_edge.ctl"), _tpl("char_timing.ctl"), _tpl("char_state.ctl")
    slews = " ".join(f"{_fmt(s)}e-12" for s in grid["index_1"])
    loads = " ".join(f"{_fmt(l)}e-15" for l in grid["index_2"])
    cap_load = grid["index_2"][PINCAP_LOAD_INDEX]
    timing_echo = "".join(f" {k}_{e}=$&{k}_{e}" for e in "rf" for k in ("ti", "to", "tl", "tu"))
    levels = dict(vin=_fmt(in_th * vdd), vout=_fmt(out_th * vdd), vlo=_fmt(lo * vdd), vhi=_fmt(hi * vdd))
    for k, pin in enumerate(ins):
        side = [p for p in ins if p != pin]
        for sv in product((0, 1), repeat=len(side)):
            state = ",".join(f"{p}={b}" for p, b in zip(side, sv)) or "-"
            val = dict(zip(side, sv))
            def index(v):
                val[pin] = v
                return sum(val[p] << (n - 1 - j) for j, p in enumerate(ins))
            i0, i1 = index(0), index(1)
            common = dict(pin=pin, state=state, out=out, vdd=_fmt(vdd), td=TD_S, settle_base=SETTLE_BASE_S,
                          settle_per_load=_fmt(SETTLE_AT_MAX_S / (max_cap * 1e-15)),
                          ramp_per_slew=_fmt(ramp_per_slew), lower_frac=_fmt(lo), upper_frac=_fmt(hi),
                          tstep=TSTEP_S, tmax=TMAX_S)
            timing = timing_t.format(pin=pin, out=out, **levels)
            ctl.append(state_t.format(
                pin=pin, state=state, i0=i0, i1=i1, vhalf=_fmt(vdd / 2), slews=slews, loads=loads,
                cap_slew=f"{_fmt(PINCAP_SLEW_PS)}e-12", cap_load=f"{_fmt(cap_load)}e-15",
                alters="\n".join(static(p, _fmt(b * vdd)) for p, b in zip(side, sv)),
                edge_switch=edge_t.format(tag="TR", timing_meas=timing, timing_echo=timing_echo, **common),
                edge_switch_cap=edge_t.format(tag="CAPSW", timing_meas="", timing_echo="", **common),
                edge_hold_cap=edge_t.format(tag="CAPHOLD", timing_meas="", timing_echo="", **common)))
    deck = _tpl("char_cell.sp").format(
        cell=cell, kind=kind, corner=corner_name, model_card=kit.model_card(corner_name),
        temperature=_fmt(c["temperature_C"]), vdd=_fmt(vdd), input_sources=sources,
        port_nodes=port_nodes, out=out, control="\n".join(ctl))
    meta = dict(cell=cell, corner=corner_name, kind=kind, vdd=vdd, inputs=ins, output=out,
                header={k: v for k, v in header.items() if k not in ("templates", "name")},
                shipped_liberty=shipped_path, grid=grid, shipped_pins=shipped_pins,
                thresholds=dict(input=in_th, output=out_th, lower=lo, upper=hi, derate=derate),
                netlist_source=nl.source, pincap=dict(slew_ps=PINCAP_SLEW_PS, load_fF=cap_load))
    return deck, nl.text, meta


def cache_key(deck, netlist_text, corner_name):
    h = hashlib.sha256()
    for part in (deck.encode(), netlist_text.encode(), kit.model_card(corner_name).read_bytes(),
                 kit.osdi().read_bytes(), ngspice.version().encode()):
        h.update(hashlib.sha256(part).digest())
    return h.hexdigest()[:24]


def _parse_lines(stdout):
    recs = []
    for line in stdout.splitlines():
        if not line.startswith("ICMIL_"):
            continue
        tag, *kv = line.split()
        rec = {"tag": tag[6:]}
        for item in kv:
            if "=" not in item:
                raise IcmilError(f"unparsed ngspice result line: {line!r}")
            k, v = item.split("=", 1)
            rec[k] = v
        recs.append(rec)
    return recs


def _num(rec, key, where, errors):
    try:
        return float(rec[key])
    except (KeyError, ValueError):
        raise IcmilError(f"{where}: ngspice gave no value for {key} "
                         f"({errors or 'no ngspice message'})") from None


def parse_results(stdout, meta, deck_path):
    vdd = meta["vdd"]
    th = meta["thresholds"]
    errors = "; ".join(dict.fromkeys(l.strip() for l in stdout.splitlines()
                                     if l.strip().startswith("Error") or "failed" in l))[:500]
    recs = _parse_lines(stdout)
    tags = [r["tag"] for r in recs]
    if "BEGIN" not in tags or "END" not in tags:
        raise IcmilError(f"{meta['cell']}: deck {deck_path} did not run to its end "
                         f"({errors or ngspice.first_error(stdout)})")
    where = f"{meta['cell']} ({meta['kind']}, {meta['corner']}), deck {deck_path}"
    tt = {}
    for r in recs:
        if r["tag"] == "DC":
            v = _num(r, meta["output"], where, errors)
            if min(abs(v), abs(v - vdd)) > SETTLE_TOL * vdd:
                raise IcmilError(f"{where}: DC output {v:.4g} V at row {r['index']} is not at a rail")
            tt[int(r["index"])] = int(v > vdd / 2)
    ins = meta["inputs"]
    if len(tt) != 2 ** len(ins):
        raise IcmilError(f"{where}: truth table incomplete ({len(tt)} of {2 ** len(ins)} rows)")
    function = boolfn.function_string(ins, tt)
    dq = (th["upper"] - th["lower"]) * vdd
    caps, arcs = {}, {}
    i1, i2 = meta["grid"]["index_1"], meta["grid"]["index_2"]
    for r in recs:
        if r["tag"] not in ("TR", "CAPSW", "CAPHOLD"):
            continue
        pin, state = r["pin"], r["state"]
        pw = f"{where}, pin {pin}, side {state}, slew {r['sl']}, load {r['cl']}"
        val = {k: _num(r, k, pw, errors) for k in ("q_r", "q_f", "y0", "y1", "y2")}
        switching = r["tag"] != "CAPHOLD"
        y_lo, y_hi = val["y0"], val["y1"]
        for name, y in (("before the rising input", val["y0"]), ("before the falling input", val["y1"]),
                        ("at the end", val["y2"])):
            if min(abs(y), abs(y - vdd)) > SETTLE_TOL * vdd:
                raise IcmilError(f"{pw}: output not settled {name} ({y:.4g} V)")
        toggles = abs(y_hi - y_lo) > vdd / 2
        if toggles != switching:
            raise IcmilError(f"{pw}: output {'held' if not toggles else 'switched'} "
                             f"where the truth table says otherwise")
        c_r, c_f = -val["q_r"] / dq * 1e15, val["q_f"] / dq * 1e15
        if c_r <= 0 or c_f <= 0:
            raise IcmilError(f"{pw}: non-positive input charge (rise {c_r:.4g} fF, fall {c_f:.4g} fF)")
        if r["tag"] in ("CAPSW", "CAPHOLD"):
            for edge, cv in (("rise", c_r), ("fall", c_f)):
                caps.setdefault(pin, {}).setdefault(edge, []).append(
                    {"state": state, "kind": "switching" if switching else "holding", "C_fF": cv})
            continue
        positive = y_hi > y_lo     # output follows the rising input
        arc = arcs.setdefault((pin, state), {
            "related_pin": pin, "pin": meta["output"], "state": state,
            "timing_sense": "positive_unate" if positive else "negative_unate",
            **{k: [[None] * len(i2) for _ in i1] for k in TABLE_KEYS}})
        sl, cl = float(r["sl"]) * 1e12, float(r["cl"]) * 1e15
        a = min(range(len(i1)), key=lambda k: abs(i1[k] - sl))
        b = min(range(len(i2)), key=lambda k: abs(i2[k] - cl))
        for e, in_edge in (("r", "rise"), ("f", "fall")):
            t = {k: _num(r, f"{k}_{e}", pw + f", input {in_edge}", errors) for k in ("ti", "to", "tl", "tu")}
            out_rise = positive == (in_edge == "rise")
            delay = (t["to"] - t["ti"]) * 1e12
            slew = ((t["tu"] - t["tl"]) if out_rise else (t["tl"] - t["tu"])) * 1e12 / th["derate"]
            if slew <= 0:
                raise IcmilError(f"{pw}, input {in_edge}: output crossed its slew thresholds "
                                 f"in the wrong order")
            oe = "rise" if out_rise else "fall"
            arc[f"cell_{oe}"][a][b] = round(delay, 5)
            arc[f"{oe}_transition"][a][b] = round(slew, 5)
    for key, arc in arcs.items():
        for k in TABLE_KEYS:
            if any(v is None for row in arc[k] for v in row):
                raise IcmilError(f"{where}: arc {key} table {k} has unmeasured points")
    by_pin = {}
    for (pin, state), arc in arcs.items():
        by_pin.setdefault(pin, []).append(arc)
    for pin in ins:
        if pin not in by_pin:
            raise IcmilError(f"{where}: input {pin} never switches the output")
        if len(by_pin[pin]) > 1:
            raise IcmilError(f"{where}: input {pin} switches the output in {len(by_pin[pin])} side "
                             f"states; several-state arcs (when conditions) are not built yet")
    return function, tt, caps, [a for pin in ins for a in by_pin[pin]]


def characterise(cell, corner_name, kind, kit_name="asap7", use_cache=True, work=None):
    kit.check_kit(kit_name)
    spec.corner(corner_name)
    t0 = time.time()
    deck, nl_text, meta = build_deck(cell, corner_name, kind)
    key = cache_key(deck, nl_text, corner_name)
    root = Path(work) if work else build_dir() / "runs" / corner_name / kind / cell
    cached = build_dir() / "cache" / f"{cell}_{corner_name}_{kind}_{key}.out"
    ran = False
    if use_cache and cached.is_file():
        stdout = cached.read_text()
    else:
        if root.exists():
            shutil.rmtree(root)
        ngspice.prepare(root)
        (root / "cell.sp").write_text(nl_text)
        (root / "deck.sp").write_text(deck)
        stdout, _ = ngspice.run(root)
        ran = True
    function, tt, caps, arcs = parse_results(stdout, meta, root / "deck.sp")
    if ran:
        cached.parent.mkdir(parents=True, exist_ok=True)
        cached.write_text(stdout)
    points = sum(1 for l in stdout.splitlines() if l.startswith(("ICMIL_TR", "ICMIL_CAP")))
    return dict(meta, function=function, truth_table={str(k): v for k, v in sorted(tt.items())},
                caps=caps, arcs=arcs, area=kit.lef_area(cell), cache_key=key, ngspice=ngspice.version(),
                ran_ngspice=ran, wall_s=round(time.time() - t0, 2), points=points)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", default="TT")
    ap.add_argument("--netlist", default="extracted", choices=kit.NETLIST_KINDS)
    ap.add_argument("--kit", default=kit.KIT_NAME)
    ap.add_argument("--no-cache", action="store_true")
    ap.add_argument("--out", help="result JSON (default build/<corner>/<netlist>/<cell>.json)")
    a = ap.parse_args(argv)
    out = Path(a.out) if a.out else build_dir() / a.corner / a.netlist / f"{a.cell}.json"
    try:
        res = characterise(a.cell, a.corner, a.netlist, a.kit, use_cache=not a.no_cache)
    except IcmilError as e:
        out.unlink(missing_ok=True)
        print(f"icmil characterise: {a.cell} {a.corner} {a.netlist}: {e}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(res, indent=1))
    tmp.replace(out)
    print(f"{a.cell} {a.corner} {a.netlist}: {res['points']} points, "
          f"{'ngspice ran' if res['ran_ngspice'] else 'from cache'}, {res['wall_s']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
