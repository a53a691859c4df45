"""Characterise one cell at one corner from one kind of kit netlist with ONE ngspice session.

The deck (templates/char_*.sp/.ctl) loads the BSIM-CMG OSDI model and the corner's model card once;
its control script runs the DC truth table, then for every input pin and side-input state:
- where the state lets the output switch (it sensitises the pin): the timing runs, one per input
  slew and output load of the cell's shipped index grid, each one rising and one falling input
  ramp; then the pin-capacitance runs;
- where the state holds the output: the pin-capacitance runs.
Pin capacitance (Icmil specification, [pin_capacitance]): every pin-capacitance run is ONE input
edge (rise or fall), a transient run that starts from the DC operating point of its initial state.
Input slew = the geometric middle of the cell's index_1, sqrt(smallest * largest) (40 ps on the
kit's 5..320 ps grid), used as computed when it is not a grid value; load = the smallest entry of
the cell's index_2 on the output. C = |integral of the input source current| between the
input's crossings of the header's slew_lower and slew_upper thresholds / ((upper - lower) * VDD).
Where no side state of a pin holds the output (INV, BUF, XOR2), each of its side states gets one
more run per edge with the output held at its starting level (kind "source"): a 100 nF capacitor
on the output, charged to that level by the run's DC operating point, stands in for an ideal
voltage source, and the run checks that the output moved by at most 0.1 % of VDD. The same runs are repeated at the smallest and largest slew of index_1
for the Miller-vs-slew report (result key "miller_vs_slew").
Every run checks that the output settled at a rail and that it switched or held as the truth
table says; a failed or missing run fails the cell. Results are cached by a key over the deck
text, the model card, the OSDI file, the netlist text and the ngspice version.
"""
import argparse
import hashlib
import json
import math
import sys
import time
from itertools import product
from pathlib import Path

from . import REPO, IcmilError, build_dir
from . import boolfn, kit, liberty_io, netlist, ngspice, spec

TEMPLATES = REPO / "templates"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
TABLE_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Simulation settings
TD_S = 20e-12                # time before the first input edge
# Time left after an input ramp for the output to settle: a base, the ramp again and a part that
# grows with the load, reaching SETTLE_AT_MAX_S at the cell's max_capacitance. Every run checks
# that the output did settle (SETTLE_TOL); a run that did not fails the cell.
SETTLE_BASE_S = 250e-12
SETTLE_AT_MAX_S = 2e-9
TSTEP_S = 0.1e-12
# The ngspice settings of the deck: its .options line (SPICE_OPTIONS), and per kind of run
# ("timing": the two-edge timing runs; "cap": the pin-capacitance runs) the options that ngspice's
# `option` command sets right before each transient run of that kind (RUN_OPTIONS) and the largest
# internal time step of its `tran` (TMAX_S). icmil/bench.py (`make bench`) keeps the issue-5
# settings as BASELINE and prints the two side by side.
# Chosen by measurement (ngspice 45) on NAND2xp5_ASAP7_75t_R, OR2x2_ASAP7_75t_R, INVx8_ASAP7_75t_R,
# BUFx4_ASAP7_75t_SL and AOI22xp5_ASAP7_75t_SL at TT, FF and SS on both netlist kinds (FAx1_ASAP7_75t_R
# is refused before its deck is built). The bound of a figure (every delay, slew, pin capacitance and
# Miller-vs-slew value): 0.5 % or 0.2 ps / 0.002 fF, whichever is larger, a tenth of the Icmil
# specification's [accuracy] unseen_rel / unseen_abs_ps and pin_cap_rel / pin_cap_abs_fF. Against
# the issue-5 deck no timing figure of these 30 decks moved by more than 0.81 of its bound. The
# issue-5 deck's 1 ps step is itself up to 2.6 bounds off in the pin-capacitance runs at the 5 ps
# slew (a 5 ps charge window): against the same deck run with klu at a 0.25 ps step (0.1 ps in the
# pin-capacitance runs) these settings stay within 0.67 of the bound on every timing figure and
# within 0.37 on every capacitance and Miller value, the issue-5 deck within 0.79 and 2.61.
# - klu: with the default sparse solver the 1e-5 ohm resistor of OR2x2_ASAP7_75t_R's extracted
#   netlist costs 7.9 Newton iterations per step and rejected steps (the timing study of issue 6);
#   klu alone, at the 1 ps step, moved no timing figure of that cell (TT) by more than 0.05 bound.
# - noopiter: the DC operating point of every run failed ngspice's direct Newton iteration (100
#   iterations) before gmin stepping found it; noopiter starts with gmin stepping. Over the truth
#   tables of the 30 decks: 10865 Newton iterations with it, 15247 without.
# - chgtol / trtol: with the default chgtol (1e-14 C) the truncation-error control never limited
#   the step, so every run stepped at the step bound. chgtol is the floor of the charge a node's
#   tolerance is taken relative to: at 1e-18 C, nodes passing near zero charge held the timing runs
#   at 0.1-0.2 ps steps through every edge. Timing runs at TT (figures against the 0.25 ps run,
#   in bounds): chgtol 1e-15 with trtol 0.1 moved a slew by 1.40, chgtol 1e-16 with trtol 0.3 by
#   1.12, with trtol 1 by 2.74; chgtol 3e-16 with trtol 0.05 by at most 0.50. The pin-capacitance
#   runs with the timing runs' options moved a Miller value at the 320 ps slew by 1.45 (OR2x2,
#   extracted); with chgtol 1e-18 and trtol 1 by at most 0.37.
# - step bound: the truncation-error control sets the step through the edges; TMAX_S bounds it
#   where the output is flat. 50 ps in the timing runs took 1-7 % fewer Newton iterations than
#   20 ps (the eight TT decks) and moved no timing figure by more than 0.50 bound against the
#   0.25 ps run.
SPICE_OPTIONS = "reltol=1e-4 klu noopiter"
RUN_OPTIONS = {"timing": "chgtol=3e-16 trtol=0.05", "cap": "chgtol=1e-18 trtol=1"}
TMAX_S = {"timing": 50e-12, "cap": 20e-12}
# The output hold of the "source" pin-capacitance runs (where no side state of the pin holds the
# output): the capacitor CHOLD on the output is HOLD_CAP_F in those runs (0 in every other run, so
# no other run's circuit differs). The transient run starts from the DC operating point, which
# charges it to the output's starting level; it then holds the output there as a voltage source.
# Each source run checks that its output moved by at most HOLD_TOL * VDD (a capacitor in place
# of an added voltage source: a voltage source with a series switch resistor on the output made
# the DC operating point of OR2x2_ASAP7_75t_R (extracted, A=0 B=0) fail to converge in ngspice 45).
HOLD_CAP_F = 1e-7
HOLD_TOL = 1e-3
# Units the characteriser scales by (times in ps, capacitances in fF); a shipped header in other
# units is refused.
TIME_UNIT = "1ps"
CAP_UNIT = (1.0, "ff")
SETTLE_TOL = 0.02            # settled = within this fraction of VDD of the DC level


def _tpl(name):
    return (TEMPLATES / name).read_text()


def check_units(header, where):
    """Refuse a header whose time_unit or capacitive_load_unit is not the one the characteriser
    scales by (1ps, 1ff): every slew, delay and load is written in ps and fF."""
    tu = header.get("time_unit")
    if tu is None or str(tu).strip().strip('"').replace(" ", "").lower() != TIME_UNIT:
        raise IcmilError(f"{where}: time_unit {tu!r} is not {TIME_UNIT!r}; the characteriser "
                         f"writes times in ps and converts no other unit")
    cu = header.get("capacitive_load_unit")
    try:
        ok = float(cu[0]) == CAP_UNIT[0] and str(cu[1]).strip().lower() == CAP_UNIT[1]
    except (TypeError, ValueError, IndexError):
        ok = False
    if not ok:
        raise IcmilError(f"{where}: capacitive_load_unit {cu!r} is not (1, 'ff'); the characteriser "
                         f"writes capacitances in fF and converts no other unit")


def pincap_condition(grid):
    """The pin-capacitance condition (Icmil specification, [pin_capacitance]) of one cell's grid:
    input slew = geometric middle of index_1, sqrt(smallest * largest), rounded to 6 significant
    digits and used as is when it is not a grid value; load = the smallest entry of index_2; the
    Miller-vs-slew slews = smallest, that middle and largest of index_1."""
    i1, i2 = grid["index_1"], grid["index_2"]
    if not i1 or not i2 or min(i1) <= 0 or min(i2) <= 0:
        raise IcmilError(f"index_1 {i1} / index_2 {i2}: the pin-capacitance condition needs "
                         f"positive slews and loads")
    mid = float(_fmt(math.sqrt(min(i1) * max(i1))))
    slews = [mid] + [s for s in (min(i1), max(i1)) if s != mid]
    slews = list(dict.fromkeys(slews))
    return dict(slew_ps=mid, slew_rule="sqrt(smallest * largest index_1), geometric middle",
                load_fF=min(i2), load_rule="smallest index_2",
                miller_slews_ps=sorted(slews))


def check_table_axes(header, lib_cell, where):
    """Every table of the cell must index slew by index_1 and load by index_2: its
    lu_table_template says variable_1 = input_net_transition, variable_2 =
    total_output_net_capacitance (the grid is read that way)."""
    for arc in lib_cell["arcs"]:
        for name, t in arc["tables"].items():
            tmpl = header.get("templates", {}).get(t.get("template"))
            got = (tmpl or {}).get("variable_1"), (tmpl or {}).get("variable_2")
            if got != ("input_net_transition", "total_output_net_capacitance"):
                raise IcmilError(f"{where}: {lib_cell['name']} {arc['related_pin']}->{arc['pin']} {name} "
                                 f"uses template {t.get('template')!r} with variables {got}; the "
                                 f"characteriser reads index_1 as input_net_transition and index_2 "
                                 f"as total_output_net_capacitance")


def header_and_grid(cell, corner_name):
    """Header values and the cell's grids, limits and pin set, read from the shipped Liberty."""
    header, shipped, path = liberty_io.shipped_cell(cell, corner_name)
    check_units(header, f"shipped {corner_name} Liberty {path}")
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
    check_table_axes(header, shipped, f"shipped {corner_name} Liberty {path}")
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


def _run_settings(run):
    """Template fields of one kind of run's simulation settings (RUN_OPTIONS, TMAX_S)."""
    return dict(run_options=RUN_OPTIONS[run], tmax=_fmt(TMAX_S[run]))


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
    cap_t, pin_t = _tpl("char_cap.ctl"), _tpl("char_pin.ctl")
    slews = " ".join(f"{_fmt(s)}e-12" for s in grid["index_1"])
    loads = " ".join(f"{_fmt(l)}e-15" for l in grid["index_2"])
    pc = pincap_condition(grid)
    # the condition's own slew first: its runs give the written values
    cap_slews = " ".join(f"{_fmt(s)}e-12" for s in [pc["slew_ps"]] +
                         [s for s in pc["miller_slews_ps"] if s != pc["slew_ps"]])
    cap_load = f"{_fmt(pc['load_fF'])}e-15"
    settle_per_load = _fmt(SETTLE_AT_MAX_S / (max_cap * 1e-15))
    timing_echo = "".join(f" {k}_{e}=$&{k}_{e}" for e in "rf" for k in ("ti", "to", "tl", "tu"))
    levels = dict(vin=_fmt(in_th * vdd), vout=_fmt(out_th * vdd), vlo=_fmt(lo * vdd), vhi=_fmt(hi * vdd))
    c_hold = _fmt(HOLD_CAP_F)
    for k, pin in enumerate(ins):
        side = [p for p in ins if p != pin]
        states = []
        for sv in product((0, 1), repeat=len(side)):
            val = dict(zip(side, sv))
            def index(v):
                val[pin] = v
                return sum(val[p] << (n - 1 - j) for j, p in enumerate(ins))
            states.append((sv, ",".join(f"{p}={b}" for p, b in zip(side, sv)) or "-", index(0), index(1)))
        counts = "\n".join(f"if abs(($tt_{i1}) - ($tt_{i0})) lt {_fmt(vdd / 2)}\n"
                           f"  let nhold_{k} = nhold_{k} + 1\nend" for _, _, i0, i1 in states)
        ctl.append(pin_t.format(pin=pin, k=k, counts=counts))
        for sv, state, i0, i1 in states:
            common = dict(pin=pin, state=state, out=out, vdd=_fmt(vdd), td=TD_S, settle_base=SETTLE_BASE_S,
                          settle_per_load=settle_per_load, ramp_per_slew=_fmt(ramp_per_slew),
                          tstep=TSTEP_S)

            def caps(kind):
                runs = []
                for edge, v0, v1, qa, qb in (("rise", 0, vdd, lo, hi), ("fall", vdd, 0, 1 - hi, 1 - lo)):
                    runs.append(cap_t.format(kind=kind, edge=edge, v0=_fmt(v0), v1=_fmt(v1),
                                             qa_frac=_fmt(qa), qb_frac=_fmt(qb), load=cap_load,
                                             **_run_settings("cap"), **common))
                return "".join(runs).rstrip("\n")
            timing = timing_t.format(pin=pin, out=out, **levels)
            ctl.append(state_t.format(
                pin=pin, state=state, k=k, i0=i0, i1=i1, vhalf=_fmt(vdd / 2), slews=slews, loads=loads,
                cap_slews=cap_slews, c_hold=c_hold,
                alters="\n".join(static(p, _fmt(b * vdd)) for p, b in zip(side, sv)),
                edge_switch=edge_t.format(timing_meas=timing, timing_echo=timing_echo,
                                          **_run_settings("timing"), **common).rstrip("\n"),
                cap_switch=caps("switching"), cap_source=caps("source"), cap_hold=caps("holding")))
    deck = _tpl("char_cell.sp").format(
        cell=cell, kind=kind, corner=corner_name, model_card=kit.model_card(corner_name),
        temperature=_fmt(c["temperature_C"]), vdd=_fmt(vdd), options=SPICE_OPTIONS, input_sources=sources,
        port_nodes=port_nodes, out=out, c_hold=c_hold, control="\n".join(ctl))
    meta = dict(cell=cell, corner=corner_name, kind=kind, vdd=vdd, inputs=ins, output=out,
                header={k: v for k, v in header.items() if k not in ("templates", "name")},
                shipped_liberty=shipped_path, grid=grid, shipped_pins=shipped_pins,
                thresholds=dict(input=in_th, output=out_th, lower=lo, upper=hi, derate=derate),
                netlist_source=nl.source, pincap=pc)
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


def _rail(y, vdd):
    return min(abs(y), abs(y - vdd)) <= SETTLE_TOL * vdd


def _state_bits(state, pin, ins, where):
    """Side state text ("A=1,B=0" or "-") -> {pin: bit} of every input but `pin`."""
    vals = {}
    if state != "-":
        for item in state.split(","):
            name, _, bit = item.partition("=")
            if bit not in ("0", "1"):
                raise IcmilError(f"{where}: side state {state!r} does not parse")
            vals[name] = int(bit)
    if set(vals) != set(ins) - {pin}:
        raise IcmilError(f"{where}: side state {state!r} does not set exactly the other inputs of {pin}")
    return vals


def _row(vals, ins):
    n = len(ins)
    return sum(vals[p] << (n - 1 - j) for j, p in enumerate(ins))


def held_output(entries, out):
    """Held-output part of one pin and input edge (Icmil specification, [pin_capacitance]) from its
    measured runs [{state, kind, C_fF}...]: the least holding-state value; where no side state holds
    the output, the least of the runs with the output held at its starting level (CHOLD, see HOLD_CAP_F).
    Returns (value, how held)."""
    for kind in ("holding", "source"):
        runs = [e for e in entries if e["kind"] == kind]
        if runs:
            least = min(runs, key=lambda e: e["C_fF"])
            how = (f"side state {least['state']}" if kind == "holding"
                   else f"source ({HOLD_CAP_F * 1e9:g} nF on {out}, charged to its starting level)")
            return least["C_fF"], how
    raise IcmilError("no holding or source run: the held-output part is unknown")


def _cap_results(recs, meta, tt, where, errors):
    """caps[pin][edge] (runs at the pin-capacitance slew) and the miller_vs_slew rows from the
    ICMIL_CAP records; every expected run must be there exactly once, and no other."""
    vdd, ins, out = meta["vdd"], meta["inputs"], meta["output"]
    dq = (meta["thresholds"]["upper"] - meta["thresholds"]["lower"]) * vdd
    pc = meta["pincap"]
    slews = pc["miller_slews_ps"]
    runs = {}
    for r in recs:
        pin, state, edge, kind = r.get("pin"), r.get("state"), r.get("edge"), r.get("kind")
        pw = f"{where}, pin-capacitance run ({kind}), pin {pin}, side {state}, input {edge}, slew {r.get('sl')}"
        if pin not in ins or edge not in ("rise", "fall") or kind not in ("switching", "holding", "source"):
            raise IcmilError(f"{pw}: record does not name a known pin, edge and kind")
        side = _state_bits(state, pin, ins, pw)
        v = {k: _num(r, k, pw, errors) for k in ("sl", "cl", "q", "y0", "y1")}
        slew = v["sl"] * 1e12
        match = [s for s in slews if abs(s - slew) <= 1e-6 * s]
        if not match:
            raise IcmilError(f"{pw}: slew {slew:.6g} ps is none of the condition's {slews}")
        if abs(v["cl"] * 1e15 - pc["load_fF"]) > 1e-6 * pc["load_fF"]:
            raise IcmilError(f"{pw}: load {v['cl'] * 1e15:.6g} fF is not the condition's {pc['load_fF']} fF")
        start = tt[_row({**side, pin: 0 if edge == "rise" else 1}, ins)]
        end = tt[_row({**side, pin: 1 if edge == "rise" else 0}, ins)]
        sensitised = start != end
        if sensitised != (kind in ("switching", "source")):
            raise IcmilError(f"{pw}: a {kind} run where the truth table says the output "
                             f"{'switches' if sensitised else 'holds'}")
        expect_end = end if kind == "switching" else start
        for name, y, level in (("before the input edge", v["y0"], start), ("at the end", v["y1"], expect_end)):
            if not _rail(y, vdd):
                raise IcmilError(f"{pw}: output not settled {name} ({y:.4g} V)")
            if int(y > vdd / 2) != level:
                raise IcmilError(f"{pw}: output {y:.4g} V {name} where the truth table says "
                                 f"{level * vdd:g} V ({'switch' if kind == 'switching' else 'hold'})")
        if kind == "source" and abs(v["y1"] - v["y0"]) > HOLD_TOL * vdd:
            raise IcmilError(f"{pw}: output moved {abs(v['y1'] - v['y0']) * 1e3:.3g} mV with the hold "
                             f"capacitor on it (at most {HOLD_TOL * vdd * 1e3:.3g} mV)")
        c = (-v["q"] if edge == "rise" else v["q"]) / dq * 1e15
        if c <= 0:
            raise IcmilError(f"{pw}: non-positive input charge ({c:.4g} fF)")
        key = (pin, edge, state, kind, match[0])
        if key in runs:
            raise IcmilError(f"{pw}: measured twice")
        runs[key] = c
    # the runs the deck must have made: every side state at every slew and edge, and a source run
    # for every side state of a pin that no side state holds
    want = set()
    for pin in ins:
        kinds = {}
        for bits in product((0, 1), repeat=len(ins) - 1):
            side = dict(zip([p for p in ins if p != pin], bits))
            state = ",".join(f"{p}={b}" for p, b in side.items()) or "-"
            kinds[state] = "switching" if tt[_row({**side, pin: 0}, ins)] != tt[_row({**side, pin: 1}, ins)] \
                else "holding"
        holds = "holding" in kinds.values()
        for state, kind in kinds.items():
            for edge in ("rise", "fall"):
                for sl in slews:
                    want.add((pin, edge, state, kind, sl))
                    if not holds:
                        want.add((pin, edge, state, "source", sl))
    missing, extra = sorted(want - set(runs)), sorted(set(runs) - want)
    if missing or extra:
        raise IcmilError(f"{where}: pin-capacitance runs missing {missing[:4]}"
                         f"{' ...' if len(missing) > 4 else ''}, unexpected {extra[:4]}")
    caps, miller = {}, []
    for pin in ins:
        for edge in ("rise", "fall"):
            for sl in slews:
                entries = [dict(state=st, kind=kd, C_fF=c, slew_ps=sl, load_fF=pc["load_fF"])
                           for (p, e, st, kd, s), c in sorted(runs.items()) if (p, e, s) == (pin, edge, sl)]
                try:
                    held, how = held_output(entries, out)
                except IcmilError as e:
                    raise IcmilError(f"{where}, pin {pin}, input {edge}, slew {sl:g} ps: {e}") from None
                if sl == pc["slew_ps"]:
                    caps.setdefault(pin, {})[edge] = entries
                for m in entries:
                    if m["kind"] == "switching":
                        miller.append(dict(pin=pin, edge=edge, state=m["state"], slew_ps=sl, C_fF=m["C_fF"],
                                           held_fF=held, miller_fF=m["C_fF"] - held, held_by=how))
    return caps, miller


def parse_results(stdout, meta, deck_path):
    """(function, truth table, caps, miller_vs_slew rows, arcs) from the deck's ngspice output."""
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
            if not _rail(v, vdd):
                raise IcmilError(f"{where}: DC output {v:.4g} V at row {r['index']} is not at a rail")
            tt[int(r["index"])] = int(v > vdd / 2)
    ins = meta["inputs"]
    if sorted(tt) != list(range(2 ** len(ins))):
        raise IcmilError(f"{where}: truth table incomplete ({len(tt)} of {2 ** len(ins)} rows)")
    function = boolfn.function_string(ins, tt)
    caps, miller = _cap_results([r for r in recs if r["tag"] == "CAP"], meta, tt, where, errors)
    arcs = {}
    i1, i2 = meta["grid"]["index_1"], meta["grid"]["index_2"]
    for r in recs:
        if r["tag"] != "TR":
            continue
        pin, state = r["pin"], r["state"]
        pw = f"{where}, pin {pin}, side {state}, slew {r['sl']}, load {r['cl']}"
        val = {k: _num(r, k, pw, errors) for k in ("y0", "y1", "y2")}
        y_lo, y_hi = val["y0"], val["y1"]
        for name, y in (("before the rising input", val["y0"]), ("before the falling input", val["y1"]),
                        ("at the end", val["y2"])):
            if not _rail(y, vdd):
                raise IcmilError(f"{pw}: output not settled {name} ({y:.4g} V)")
        side = _state_bits(state, pin, ins, pw)
        if tt[_row({**side, pin: 0}, ins)] == tt[_row({**side, pin: 1}, ins)]:
            raise IcmilError(f"{pw}: a timing run in a side state that holds the output")
        if abs(y_hi - y_lo) <= vdd / 2:
            raise IcmilError(f"{pw}: output held where the truth table says it switches")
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
    return function, tt, caps, miller, [a for pin in ins for a in by_pin[pin]]


def characterise(cell, corner_name, kind, kit_name="asap7", use_cache=True, work=None):
    kit.check_kit(kit_name)
    spec.corner(corner_name)
    t0 = time.time()
    deck, nl_text, meta = build_deck(cell, corner_name, kind)
    key = cache_key(deck, nl_text, corner_name)
    root = Path(work) if work else build_dir() / "runs" / corner_name / kind / cell
    cached = build_dir() / "cache" / f"{cell}_{corner_name}_{kind}_{key}.out"
    ran, ngspice_s = False, None
    if use_cache and cached.is_file():
        stdout = cached.read_text()
    else:
        stdout, ngspice_s = ngspice.run_fresh(root, deck, nl_text)
        ran = True
    function, tt, caps, miller, arcs = parse_results(stdout, meta, root / "deck.sp")
    if ran:
        cached.parent.mkdir(parents=True, exist_ok=True)
        cached.write_text(stdout)
    points = sum(1 for l in stdout.splitlines() if l.startswith(("ICMIL_TR", "ICMIL_CAP")))
    return dict(meta, function=function, truth_table={str(k): v for k, v in sorted(tt.items())},
                caps=caps, miller_vs_slew=miller, arcs=arcs, area=kit.lef_area(cell), cache_key=key, ngspice=ngspice.version(),
                ran_ngspice=ran, wall_s=round(time.time() - t0, 2),
                ngspice_s=None if ngspice_s is None else round(ngspice_s, 2), points=points)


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
