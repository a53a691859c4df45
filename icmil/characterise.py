"""Characterise one cell at one corner from one kind of kit netlist with ONE ngspice session.

The deck (templates/char_*.sp/.ctl) loads the BSIM-CMG OSDI model and the corner's model card once;
its control script runs the DC truth table of every output, then for every input pin and side-input
state:
- where the state lets some output switch (it sensitises the pin): the timing runs, one per input
  slew and output load of the cell's shipped index grid, each one rising and one falling input
  ramp, with that load on EVERY output (FAx1: CON and SN alike, as the kit's tables assume); every
  output that switches is measured, every other output is checked to hold; then the
  pin-capacitance runs;
- where no output switches: the pin-capacitance runs.
The cell model (icmil/cellmodel.py) follows from the truth tables: per output and input pin, one
arc without `when` where a single side state sensitises the pin, else one `when` arc per state
(its own timing_sense) and a default arc (cellmodel.default_arc).
Pin capacitance (Icmil specification, [pin_capacitance]): every pin-capacitance run is ONE input
edge (rise or fall), a transient run that starts from the DC operating point of its initial state.
Input slew = the geometric middle of the cell's index_1, sqrt(smallest * largest) (40 ps on the
kit's 5..320 ps grid), used as computed when it is not a grid value; load = the smallest entry of
the cell's index_2 on every output. C = |integral of the input source current| between the
input's crossings of the header's slew_lower and slew_upper thresholds / ((upper - lower) * VDD).
Where no side state of a pin holds the outputs (INV, BUF, XOR2, FAx1), each of its side states gets
one more run per edge with every output held at its starting level (kind "source"): a voltage source
at that level (from the DC truth table) through HOLD_R_OHM (0.1 ohm) on each output, and the run checks that no
output moved by more than 0.1 % of VDD. The same
runs are repeated at the smallest and largest slew of index_1 for the Miller-vs-slew report
(result key "miller_vs_slew").
Every run checks that the outputs settled at a rail and that they switched or held as the truth
tables say; a failed or missing run fails the cell, and so does an output off the rails in a DC
state (named). Results are cached by a key over the deck text, the model card, the OSDI file, the
netlist text and the ngspice version.
"""
import argparse
import hashlib
import json
import math
import os
import shutil
import sys
import time
import uuid
from itertools import product
from pathlib import Path

from . import REPO, IcmilError, build_dir
from . import boolfn, cellmodel, kit, liberty_io, netlist, ngspice, spec

TEMPLATES = REPO / "templates"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
TABLE_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Simulation settings
TD_S = 20e-12                # time before the first input edge
# Time left after an input ramp for the output to settle: a base, the ramp again and a part that
# grows with the load, reaching SETTLE_AT_MAX_S at the cell's max_capacitance. Every run checks
# that the output did settle (SETTLE_TOL); a run that did not fails the cell. SETTLE_AT_MAX_S was
# 2 ns before FAx1_ASAP7_75t_R was built (commit d97b2f1): its SN (SS, plain) had not settled 0.75 ns after an edge into
# 11.52 fF (its max_capacitance is 46.08 fF, its output transitions reach 1.9 ns at SS). At 4 ns
# AOI22xp5_ASAP7_75t_SL (TT, plain) took 2 % more ngspice seconds and no figure moved by more than
# 0.25 of the bound below (the flat tail is stepped at TMAX_S).
SETTLE_BASE_S = 250e-12
SETTLE_AT_MAX_S = 5e-9
TSTEP_S = 0.1e-12
# The ngspice settings of the deck: its .options line (SPICE_OPTIONS), and per kind of run
# ("timing": the two-edge timing runs; "cap": the pin-capacitance runs) the options that ngspice's
# `option` command sets right before each transient run of that kind (RUN_OPTIONS) and the largest
# internal time step of its `tran` (TMAX_S). icmil/bench.py (`make bench`) keeps the settings of the
# deck before that measurement (commit 3d4468a) as BASELINE and prints the two side by side.
# Chosen by measurement (ngspice 45, commit 3d4468a) on NAND2xp5_ASAP7_75t_R, OR2x2_ASAP7_75t_R, INVx8_ASAP7_75t_R,
# BUFx4_ASAP7_75t_SL and AOI22xp5_ASAP7_75t_SL at TT, FF and SS on both netlist kinds (before
# FAx1_ASAP7_75t_R was built; rshunt was added for it in commit d97b2f1, see below). The bound of a figure (every delay, slew, pin capacitance and
# Miller-vs-slew value): 0.5 % or 0.2 ps / 0.002 fF, whichever is larger, a tenth of the Icmil
# specification's [accuracy] unseen_rel / unseen_abs_ps and pin_cap_rel / pin_cap_abs_fF. Against
# the deck before (BASELINE) no timing figure of these 30 decks moved by more than 0.81 of its bound. The
# BASELINE deck's 1 ps step is itself up to 2.6 bounds off in the pin-capacitance runs at the 5 ps
# slew (a 5 ps charge window): against the same deck run with klu at a 0.25 ps step (0.1 ps in the
# pin-capacitance runs) these settings stay within 0.67 of the bound on every timing figure and
# within 0.37 on every capacitance and Miller value, the BASELINE deck within 0.79 and 2.61.
# - klu: with the default sparse solver the 1e-5 ohm resistor of OR2x2_ASAP7_75t_R's extracted
#   netlist costs 7.9 Newton iterations per step and rejected steps (the timing study of commit 3d4468a);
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
# - rshunt, OUTPUT_LEAK_OHM and the resistor floor of icmil/netlist.py (R_FLOOR_OHM), commit d97b2f1:
#   ngspice 45 with KLU found no DC operating point of FAx1_ASAP7_75t_R (TT) in some input states:
#   NaN node voltages after gmin and source stepping (plain: a singular Jacobian column at CON;
#   extracted: at gate nodes behind the kit's two 1e-5 ohm resistors). A 1e12 ohm resistor from every
#   node to ground (rshunt), a resistor from every output to VDD/2 (OUTPUT_LEAK_OHM) and the 0.01 ohm floor
#   together let all 1026 runs of both its TT decks converge. Refused by measurement: rshunt at 1e10
#   ohm moved holding-state pin capacitances by up to 39 bounds (the nodes of an off transistor stack
#   float, set by leakage); rshunt at 1e11 ohm still failed the extracted deck; without KLU (ngspice's
#   default solver) the FAx1 FF plain deck failed 19 operating points as well (and AOI22xp5 extracted
#   took the same ngspice seconds, 50.7 against 50.6 s, run side by side). Against the deck of commit 3d4468a, these settings and the settle time and source hold of commit d97b2f1
#   below moved no figure of the other eight cells of the first list (TT, both netlist kinds) by more
#   than 0.71 of the bound above (the largest: XOR2xp5 plain, rise_transition at 320 ps and 0.36 fF,
#   45.10 -> 45.26 ps, from the output leak resistor).
# - OPTRAN (commit d97b2f1): ngspice's last resort for an operating point that Newton, gmin and source
#   stepping did not find: a transient run from the supplies on, held for OPTRAN's time. With its
#   default (100 ns steps for 10 us) FAx1_ASAP7_75t_R (plain, FF) still failed the DC operating point
#   of A=B=CI=0 and 29 transient runs' operating points; at 1 ps steps for 1 ns every operating point
#   converged but SN at 46.08 fF had not settled (0.7445 V of 0.77 V); at 2 ps steps for 4 ns all
#   882 timing records and every pin-capacitance run of its FF plain deck passed, and no figure moved
#   by more than 0.21 of the bound above against 1 ps steps for 5 ns (194 operating points of that
#   deck came from it; 1.4 times less ngspice time). Operating points found that way are that
#   transient's end state (the nodes of an off stack keep the charge the 4 ns left them); every
#   operating point that the first three methods find is unchanged by it.
SPICE_OPTIONS = "reltol=1e-4 klu noopiter rshunt=1e12"
# OUTPUT_LEAK_OHM: 1e10 ohm was enough for FAx1's operating points; 1e7 ohm (35 nA at a rail) is what
# makes an output that no transistor drives sit off the rails so that the truth table refuses it: an
# INVx8_ASAP7_75t_R netlist without its pull-down (tests/cases/floating_output.cdl) read Y = 0.695 V
# at A=1 with 1e10 ohm (the off pMOS's leakage), 0.377 V with 1e8 ohm and 0.353 V with 1e7 ohm at TT,
# and 0.425 V with 1e7 ohm on the SS model card at 100 C.
OUTPUT_LEAK_OHM = 1e7
OPTRAN = "0 1 1 2p 4n 0"       # noopiter, gmin stepping, source stepping, step, time, no supply ramp
RUN_OPTIONS = {"timing": "chgtol=3e-16 trtol=0.05", "cap": "chgtol=1e-18 trtol=1"}
TMAX_S = {"timing": 50e-12, "cap": 20e-12}
# The output hold of the "source" pin-capacitance runs (where no side state of the pin holds the
# outputs): every output is tied through RHOLD_<output> to a voltage source VHOLD_<output> set to its
# starting level (the DC truth table's value of the run's initial state). RHOLD is HOLD_R_OHM in those
# runs and OPEN_R_OHM (an open switch) in every other run. Each source run checks that every output
# moved by at most HOLD_TOL * VDD. Before commit d97b2f1 a 100 nF capacitor charged by the run's DC operating
# point held the output; where ngspice's operating point fell back to its 1 ns transient (OPTRAN,
# FAx1_ASAP7_75t_R at FF) that capacitor was not charged and the output started at 0 V. (Before commit 3d4468a
# a voltage source behind a switched resistor had failed the DC operating point of OR2x2_ASAP7_75t_R,
# extracted; that was before the resistor floor of icmil/netlist.py, and it converges now.) At 1 ohm
# INVx8_ASAP7_75t_R's output moved 0.86 mV against its own driver (more than HOLD_TOL); at 0.1 ohm
# a tenth of that.
HOLD_R_OHM = 0.1
OPEN_R_OHM = 1e12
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


def header_and_grid(cell, corner):
    """Header values and the cell's grids, limits and pin set, read from the shipped Liberty of
    the corner (a spec.Corner)."""
    corner_name = corner.name
    header, shipped, path = liberty_io.shipped_cell(cell, corner_name)
    check_units(header, f"shipped {corner_name} Liberty {path}")
    c = corner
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


def build_deck(cell, corner, kind):
    """(deck text, netlist text, meta) of one cell at one corner (a spec.Corner) from one netlist kind."""
    header, grid, shipped_pins, shipped_path = header_and_grid(cell, corner)
    nl = netlist.cell_netlist(cell, kind)
    ins, outs = pin_directions(cell)
    if set(ins) | set(outs) != set(shipped_pins):
        raise IcmilError(f"{cell}: netlist pins {sorted(ins + outs)} differ from the shipped "
                         f"Liberty's {sorted(shipped_pins)}")
    if not outs:
        raise IcmilError(f"{cell}: no output pin in the netlist")
    # the output that settles slowest sets the settle time: the smallest max_capacitance
    max_cap = min(float(shipped_pins[o]["max_capacitance"]) for o in outs)
    vdd = corner.vdd_V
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
    vhalf = _fmt(vdd / 2)

    ctl = []
    dc_t = _tpl("char_dc.ctl")
    n = len(ins)
    for idx in range(2 ** n):
        bits = [(idx >> (n - 1 - k)) & 1 for k in range(n)]
        ctl.append(dc_t.format(
            index=idx, assign=" ".join(f"{p}={b}" for p, b in zip(ins, bits)),
            alters="\n".join(static(p, _fmt(b * vdd)) for p, b in zip(ins, bits)),
            sets="\n".join(f'set tt{o}_{idx} = "$&v({out})"' for o, out in enumerate(outs)),
            echo_outs="".join(f" {out}=$&v({out})" for out in outs)))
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
    levels = dict(vin=_fmt(in_th * vdd), vout=_fmt(out_th * vdd), vlo=_fmt(lo * vdd), vhi=_fmt(hi * vdd))

    def load_alters(value, ind):
        return "\n".join(f"{ind}alter CLOAD_{out} {value}" for out in outs)

    def hold_alters(value, ind):
        return "\n".join(f"{ind}alter RHOLD_{out} {value}" for out in outs)

    def differs(i0, i1, o):
        return f"abs(($tt{o}_{i1}) - ($tt{o}_{i0})) gt {vhalf}"

    for k, pin in enumerate(ins):
        side = [p for p in ins if p != pin]
        states = []
        for sv in product((0, 1), repeat=len(side)):
            val = dict(zip(side, sv))
            def index(v):
                val[pin] = v
                return sum(val[p] << (n - 1 - j) for j, p in enumerate(ins))
            states.append((sv, ",".join(f"{p}={b}" for p, b in zip(side, sv)) or "-", index(0), index(1)))
        counts = []
        for _, _, i0, i1 in states:
            counts.append("let anysw = 0")
            counts += [f"if {differs(i0, i1, o)}\n  let anysw = 1\nend" for o in range(len(outs))]
            counts.append(f"if anysw eq 0\n  let nhold_{k} = nhold_{k} + 1\nend")
        ctl.append(pin_t.format(pin=pin, k=k, counts="\n".join(counts)))
        for sv, state, i0, i1 in states:
            common = dict(pin=pin, state=state, vdd=_fmt(vdd), td=TD_S, settle_base=SETTLE_BASE_S,
                          settle_per_load=settle_per_load, ramp_per_slew=_fmt(ramp_per_slew),
                          tstep=TSTEP_S)

            def caps(kind):
                runs = []
                for edge, v0, v1, qa, qb in (("rise", 0, vdd, lo, hi), ("fall", vdd, 0, 1 - hi, 1 - lo)):
                    start = i0 if edge == "rise" else i1
                    levels_ = ("\n".join(f"    alter @VHOLD_{out}[dc] = $tt{o}_{start}" for o, out in enumerate(outs))
                               if kind == "source" else "    * (outputs not held)")
                    runs.append(cap_t.format(hold_levels=levels_,
                        kind=kind, edge=edge, v0=_fmt(v0), v1=_fmt(v1), qa_frac=_fmt(qa), qb_frac=_fmt(qb),
                        load=cap_load, load_alters=load_alters(cap_load, "    "),
                        out_meas="\n".join(f"    meas tran y0o{o} find v({out}) at={TD_S}\n"
                                           f"    meas tran y1o{o} find v({out}) at=$&tend"
                                           for o, out in enumerate(outs)),
                        out_echo="".join(f" y0_{out}=$&y0o{o} y1_{out}=$&y1o{o}" for o, out in enumerate(outs)),
                        **_run_settings("cap"), **common))
                return "".join(runs).rstrip("\n")
            timing = "".join(timing_t.format(o=o, out=out, **levels, **common) for o, out in enumerate(outs))
            flags = "\n".join(f"let sw{o} = 0\nif {differs(i0, i1, o)}\n  let sw{o} = 1\n  let nsw = nsw + 1\nend"
                              for o in range(len(outs)))
            ctl.append(state_t.format(
                pin=pin, state=state, k=k, slews=slews, loads=loads, cap_slews=cap_slews, flags=flags,
                alters="\n".join(static(p, _fmt(b * vdd)) for p, b in zip(side, sv)),
                edge_switch=edge_t.format(load_alters=load_alters("$cl", "      "), outputs=timing.rstrip("\n"),
                                          **_run_settings("timing"), **common).rstrip("\n"),
                hold_on=hold_alters(_fmt(HOLD_R_OHM), "    "), hold_off=hold_alters(_fmt(OPEN_R_OHM), "    "),
                cap_switch=caps("switching"), cap_source=caps("source"), cap_hold=caps("holding")))
    deck = _tpl("char_cell.sp").format(
        cell=cell, kind=kind, corner=corner.name, model_card=corner.model_card,
        temperature=_fmt(corner.temperature_C), vdd=_fmt(vdd), options=SPICE_OPTIONS, input_sources=sources,
        port_nodes=port_nodes, control="\n".join(ctl), r_hold=_fmt(HOLD_R_OHM),
        load_caps="\n".join(f"CLOAD_{out} {out} 0 1f" for out in outs),
        leak_res="\n".join(f"RLEAK_{out} {out} vmid {OUTPUT_LEAK_OHM:g}" for out in outs), optran=OPTRAN,
        vmid=_fmt(vdd / 2), r_leak=_fmt(OUTPUT_LEAK_OHM),
        hold_src="\n".join(f"RHOLD_{out} {out} hold_{out} {_fmt(OPEN_R_OHM)}\nVHOLD_{out} hold_{out} 0 0"
                             for out in outs))
    meta = dict(cell=cell, corner=corner.name, kind=kind, vdd=vdd, inputs=ins, outputs=outs,
                header={k: v for k, v in header.items() if k not in ("templates", "name")},
                shipped_liberty=shipped_path, grid=grid, shipped_pins=shipped_pins,
                thresholds=dict(input=in_th, output=out_th, lower=lo, upper=hi, derate=derate),
                netlist_source=nl.source, pincap=pc,
                resistors_raised=[list(r) for r in nl.raised])
    return deck, nl.text, meta


def cache_key(deck, netlist_text, corner):
    h = hashlib.sha256()
    for part in (deck.encode(), netlist_text.encode(), corner.model_card.read_bytes(),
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
    try:
        vals = cellmodel.parse_state(state)
    except IcmilError as e:
        raise IcmilError(f"{where}: {e}") from None
    if set(vals) != set(ins) - {pin}:
        raise IcmilError(f"{where}: side state {state!r} does not set exactly the other inputs of {pin}")
    return vals


def _row(vals, ins):
    return cellmodel.row_of(vals, ins)


def held_output(entries, outputs):
    """Held-output part of one pin and input edge (Icmil specification, [pin_capacitance]) from its
    measured runs [{state, kind, C_fF}...]: the least holding-state value (a state in which no
    output switches); where no side state holds the outputs, the least of the runs with every output
    held at its starting level by a source (VHOLD, see HOLD_R_OHM). Returns (value, how held)."""
    outputs = [outputs] if isinstance(outputs, str) else list(outputs)
    for kind in ("holding", "source"):
        runs = [e for e in entries if e["kind"] == kind]
        if runs:
            least = min(runs, key=lambda e: e["C_fF"])
            how = (f"side state {least['state']}" if kind == "holding"
                   else f"source ({', '.join(outputs)} held at the starting level by a voltage source "
                        f"through {HOLD_R_OHM:g} ohm)")
            return least["C_fF"], how
    raise IcmilError("no holding or source run: the held-output part is unknown")


def _pin_state_kinds(tts, ins, pin):
    """{state text: 'switching' | 'holding'} of every side state of `pin`: switching where some
    output's truth table flips with the pin."""
    kinds = {}
    for st in cellmodel.side_states(ins, pin):
        sw = any(tt[_row({**st, pin: 0}, ins)] != tt[_row({**st, pin: 1}, ins)] for tt in tts.values())
        kinds[cellmodel.state_text(st)] = "switching" if sw else "holding"
    return kinds


def _cap_results(recs, meta, tts, where, errors):
    """caps[pin][edge] (runs at the pin-capacitance slew) and the miller_vs_slew rows from the
    ICMIL_CAP records; every expected run must be there exactly once, and no other."""
    vdd, ins, outs = meta["vdd"], meta["inputs"], meta["outputs"]
    dq = (meta["thresholds"]["upper"] - meta["thresholds"]["lower"]) * vdd
    pc = meta["pincap"]
    slews = pc["miller_slews_ps"]
    kinds_of = {pin: _pin_state_kinds(tts, ins, pin) for pin in ins}
    runs = {}
    for r in recs:
        pin, state, edge, kind = r.get("pin"), r.get("state"), r.get("edge"), r.get("kind")
        pw = f"{where}, pin-capacitance run ({kind}), pin {pin}, side {state}, input {edge}, slew {r.get('sl')}"
        if pin not in ins or edge not in ("rise", "fall") or kind not in ("switching", "holding", "source"):
            raise IcmilError(f"{pw}: record does not name a known pin, edge and kind")
        side = _state_bits(state, pin, ins, pw)
        v = {k: _num(r, k, pw, errors) for k in ("sl", "cl", "q")}
        slew = v["sl"] * 1e12
        match = [s for s in slews if abs(s - slew) <= 1e-6 * s]
        if not match:
            raise IcmilError(f"{pw}: slew {slew:.6g} ps is none of the condition's {slews}")
        if abs(v["cl"] * 1e15 - pc["load_fF"]) > 1e-6 * pc["load_fF"]:
            raise IcmilError(f"{pw}: load {v['cl'] * 1e15:.6g} fF is not the condition's {pc['load_fF']} fF")
        state_kind = kinds_of[pin][cellmodel.state_text(side)]
        if (state_kind == "switching") != (kind in ("switching", "source")):
            raise IcmilError(f"{pw}: a {kind} run where the truth table says the outputs "
                             f"{'switch' if state_kind == 'switching' else 'hold'}")
        for out in outs:
            tt = tts[out]
            start = tt[_row({**side, pin: 0 if edge == "rise" else 1}, ins)]
            end = tt[_row({**side, pin: 1 if edge == "rise" else 0}, ins)]
            expect_end = end if kind != "source" else start
            y0, y1 = (_num(r, f"{k}_{out}", pw, errors) for k in ("y0", "y1"))
            for name, y, level in (("before the input edge", y0, start), ("at the end", y1, expect_end)):
                if not _rail(y, vdd):
                    raise IcmilError(f"{pw}: output {out} not settled {name} ({y:.4g} V)")
                if int(y > vdd / 2) != level:
                    raise IcmilError(f"{pw}: output {out} {y:.4g} V {name} where the truth table says "
                                     f"{level * vdd:g} V")
            if kind == "source" and abs(y1 - y0) > HOLD_TOL * vdd:
                raise IcmilError(f"{pw}: output {out} moved {abs(y1 - y0) * 1e3:.3g} mV with the hold "
                                 f"source on it (at most {HOLD_TOL * vdd * 1e3:.3g} mV)")
        c = (-v["q"] if edge == "rise" else v["q"]) / dq * 1e15
        if c <= 0:
            raise IcmilError(f"{pw}: non-positive input charge ({c:.4g} fF)")
        key = (pin, edge, cellmodel.state_text(side), kind, match[0])
        if key in runs:
            raise IcmilError(f"{pw}: measured twice")
        runs[key] = c
    # the runs the deck must have made: every side state at every slew and edge, and a source run
    # for every side state of a pin that no side state holds
    want = set()
    for pin in ins:
        kinds = kinds_of[pin]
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
                    held, how = held_output(entries, outs)
                except IcmilError as e:
                    raise IcmilError(f"{where}, pin {pin}, input {edge}, slew {sl:g} ps: {e}") from None
                if sl == pc["slew_ps"]:
                    caps.setdefault(pin, {})[edge] = entries
                for m in entries:
                    if m["kind"] == "switching":
                        miller.append(dict(pin=pin, edge=edge, state=m["state"], slew_ps=sl, C_fF=m["C_fF"],
                                           held_fF=held, miller_fF=m["C_fF"] - held, held_by=how))
    return caps, miller


def _truth_tables(recs, meta, where, errors):
    """{output: {row: 0/1}} from the ICMIL_DC records; an output not at a rail in some row fails,
    naming the cell, the output and the input state."""
    vdd, ins, outs = meta["vdd"], meta["inputs"], meta["outputs"]
    tts = {o: {} for o in outs}
    for r in recs:
        if r["tag"] != "DC":
            continue
        idx = int(r["index"])
        state = " ".join(f"{p}={r.get(p, '?')}" for p in ins)
        for o in outs:
            v = _num(r, o, f"{where}, DC state {state}", errors)
            if not _rail(v, vdd):
                raise IcmilError(f"{where}: output {o} is {v:.4g} V in the DC state {state}, not at a "
                                 f"rail (within {SETTLE_TOL * 100:g} % of VDD): the function cannot be read")
            tts[o][idx] = int(v > vdd / 2)
    for o, tt in tts.items():
        if sorted(tt) != list(range(2 ** len(ins))):
            raise IcmilError(f"{where}: truth table of {o} incomplete ({len(tt)} of {2 ** len(ins)} rows)")
    return tts


def _timing_arcs(recs, meta, tts, where, errors):
    """The measured arcs: one per output, input pin and side state in which the pin switches that
    output, keyed (output, pin, state text), each with its sense and four tables."""
    vdd, ins, th = meta["vdd"], meta["inputs"], meta["thresholds"]
    i1, i2 = meta["grid"]["index_1"], meta["grid"]["index_2"]
    arcs = {}
    for r in recs:
        if r["tag"] not in ("TR", "TRH"):
            continue
        pin, state, out = r.get("pin"), r.get("state"), r.get("out")
        pw = f"{where}, pin {pin}, side {state}, output {out}, slew {r.get('sl')}, load {r.get('cl')}"
        if pin not in ins or out not in tts:
            raise IcmilError(f"{pw}: record does not name a known pin and output")
        val = {k: _num(r, k, pw, errors) for k in ("y0", "y1", "y2")}
        for name, y in (("before the rising input", val["y0"]), ("before the falling input", val["y1"]),
                        ("at the end", val["y2"])):
            if not _rail(y, vdd):
                raise IcmilError(f"{pw}: output not settled {name} ({y:.4g} V)")
        side = _state_bits(state, pin, ins, pw)
        tt = tts[out]
        lo, hi = tt[_row({**side, pin: 0}, ins)], tt[_row({**side, pin: 1}, ins)]
        y_lo, y_hi = val["y0"], val["y1"]
        if r["tag"] == "TRH":
            if lo != hi:
                raise IcmilError(f"{pw}: a held-output record where the truth table says {out} switches")
            if abs(y_hi - y_lo) > vdd / 2 or int(y_lo > vdd / 2) != lo:
                raise IcmilError(f"{pw}: output {out} moved where the truth table says it holds")
            continue
        if lo == hi:
            raise IcmilError(f"{pw}: a timing record in a side state that holds {out}")
        if abs(y_hi - y_lo) <= vdd / 2:
            raise IcmilError(f"{pw}: output held where the truth table says it switches")
        positive = y_hi > y_lo     # output follows the rising input
        if positive != (hi == 1):
            raise IcmilError(f"{pw}: output moved against the truth table")
        arc = arcs.setdefault((out, pin, cellmodel.state_text(side)), {
            "positive": positive, "side": side,
            **{k: [[None] * len(i2) for _ in i1] for k in TABLE_KEYS}})
        sl, cl = float(r["sl"]) * 1e12, float(r["cl"]) * 1e15
        a = min(range(len(i1)), key=lambda k: abs(i1[k] - sl))
        b = min(range(len(i2)), key=lambda k: abs(i2[k] - cl))
        if abs(i1[a] - sl) > 1e-6 * i1[a] or abs(i2[b] - cl) > 1e-6 * i2[b]:
            raise IcmilError(f"{pw}: slew or load is not a grid point")
        for e, in_edge in (("r", "rise"), ("f", "fall")):
            t = {k: _num(r, f"{k}_{e}", pw + f", input {in_edge}", errors) for k in ("ti", "to", "tl", "tu")}
            out_rise = positive == (in_edge == "rise")
            delay = (t["to"] - t["ti"]) * 1e12
            slew = ((t["tu"] - t["tl"]) if out_rise else (t["tl"] - t["tu"])) * 1e12 / th["derate"]
            if slew <= 0:
                raise IcmilError(f"{pw}, input {in_edge}: output crossed its slew thresholds "
                                 f"in the wrong order")
            oe = "rise" if out_rise else "fall"
            if arc[f"cell_{oe}"][a][b] is not None:
                raise IcmilError(f"{pw}: measured twice")
            arc[f"cell_{oe}"][a][b] = round(delay, 5)
            arc[f"{oe}_transition"][a][b] = round(slew, 5)
    return arcs


def cell_model(cell, meta, tts, measured):
    """The CellModel of the measured cell: per output and input pin, the side states in which the
    pin switches that output (from the truth table) must all have been measured; one such state
    gives one arc without `when`, several give one `when` arc each plus the default arc
    (cellmodel.default_arc). The function of each output comes from its truth table."""
    ins, outs, grid = meta["inputs"], meta["outputs"], meta["grid"]
    arcs = []
    for out in outs:
        for pin in ins:
            want = cellmodel.sensitising(tts[out], ins, pin)
            got = {k[2] for k in measured if k[:2] == (out, pin)}
            names = [cellmodel.state_text(st) for st, _ in want]
            if set(names) != got:
                raise IcmilError(f"{cell}: {pin}->{out} measured in side states {sorted(got)}, "
                                 f"the truth table sensitises {names}")
            if not want:
                continue
            pin_arcs = []
            for st, positive in want:
                m = measured[(out, pin, cellmodel.state_text(st))]
                for k in TABLE_KEYS:
                    if any(v is None for row in m[k] for v in row):
                        raise IcmilError(f"{cell}: {pin}->{out} side {cellmodel.state_text(st)} table {k} "
                                         f"has unmeasured points")
                key = cellmodel.ArcKey(out, pin, cellmodel.when_text(st) if len(want) > 1 else None,
                                       "positive_unate" if positive else "negative_unate")
                tables = {k: cellmodel.Table.make(grid["index_1"], grid["index_2"], m[k]) for k in TABLE_KEYS}
                pin_arcs.append(cellmodel.Arc(key, tables, tuple(st.items())))
            arcs += pin_arcs
            if len(pin_arcs) > 1:
                arcs.append(cellmodel.default_arc(pin_arcs))
    for pin in ins:
        if not any(a.related_pin == pin for a in arcs):
            raise IcmilError(f"{cell}: input {pin} never switches an output")
    funcs = {o: boolfn.function_string(ins, tts[o]) for o in outs}
    return cellmodel.CellModel(cell, tuple(ins), tuple(outs), funcs, tuple(arcs))


# A transition whose first-crossing value differs from the written (last-crossing) one by more
# than both of these is recorded in the result's "first_crossing_moved" list.
MOVED_ABS_PS = 0.5
MOVED_REL = 0.02


def first_crossing_moved(stdout, meta):
    """The transitions the output's LAST crossing in its direction moved away from the FIRST
    crossing after the input edge (which a fast input edge's coupling into the output can carry
    past a threshold early): [{pin, state, out, slew_ps, load_fF, edge, last_ps, first_ps}] of every
    timing record where the two differ by more than MOVED_ABS_PS and MOVED_REL."""
    derate = meta["thresholds"]["derate"]
    out = []
    for r in _parse_lines(stdout):
        if r["tag"] != "TR" or "tl1_r" not in r:
            continue
        try:
            v = {k: float(r[k]) for k in ("y0", "y1", "tl_r", "tu_r", "tl_f", "tu_f",
                                          "tl1_r", "tu1_r", "tl1_f", "tu1_f")}
        except (KeyError, ValueError):
            continue          # parse_results names a record without values
        positive = v["y1"] > v["y0"]
        for e, in_edge in (("r", "rise"), ("f", "fall")):
            out_rise = positive == (in_edge == "rise")
            sign = 1 if out_rise else -1
            last = sign * (v[f"tu_{e}"] - v[f"tl_{e}"]) * 1e12 / derate
            first = sign * (v[f"tu1_{e}"] - v[f"tl1_{e}"]) * 1e12 / derate
            if abs(first - last) > max(MOVED_ABS_PS, MOVED_REL * abs(last)):
                out.append({"pin": r["pin"], "state": r["state"], "out": r["out"],
                            "slew_ps": round(float(r["sl"]) * 1e12, 6), "load_fF": round(float(r["cl"]) * 1e15, 6),
                            "edge": "rise" if out_rise else "fall", "last_ps": round(last, 5),
                            "first_ps": round(first, 5)})
    return out


def parse_results(stdout, meta, deck_path):
    """(CellModel, truth tables, caps, miller_vs_slew rows) from the deck's ngspice output."""
    errors = "; ".join(dict.fromkeys(l.strip() for l in stdout.splitlines()
                                     if l.strip().startswith("Error") or "failed" in l))[:500]
    recs = _parse_lines(stdout)
    tags = [r["tag"] for r in recs]
    if "BEGIN" not in tags or "END" not in tags:
        raise IcmilError(f"{meta['cell']}: deck {deck_path} did not run to its end "
                         f"({errors or ngspice.first_error(stdout)})")
    where = f"{meta['cell']} ({meta['kind']}, {meta['corner']}), deck {deck_path}"
    tts = _truth_tables(recs, meta, where, errors)
    caps, miller = _cap_results([r for r in recs if r["tag"] == "CAP"], meta, tts, where, errors)
    measured = _timing_arcs(recs, meta, tts, where, errors)
    model = cell_model(meta["cell"], meta, tts, measured)
    return model, tts, caps, miller


def characterise(cell, corner, kind, kit_name="asap7", use_cache=True, work=None):
    """Characterise `cell` at `corner` (a spec.Corner, or its name, resolved here once)."""
    kit.check_kit(kit_name)
    if isinstance(corner, str):
        corner = spec.corner(corner)
    t0 = time.time()
    deck, nl_text, meta = build_deck(cell, corner, kind)
    key = cache_key(deck, nl_text, corner)
    root = Path(work) if work else build_dir() / "runs" / corner.name / kind / cell
    cached = build_dir() / "cache" / f"{cell}_{corner.name}_{kind}_{key}.out"
    ran, ngspice_s = False, None
    run_dir = root
    if use_cache and cached.is_file():
        stdout = cached.read_text()
    else:
        # its own folder beside root (two processes may run the same cell, corner and kind in one
        # build folder), moved to root once ngspice has run; a failed run stays in its own folder
        own = root.parent / f"{root.name}.tmp-{os.getpid()}-{uuid.uuid4().hex}"
        stdout, ngspice_s = ngspice.run_fresh(own, deck, nl_text)
        run_dir = _publish_run(own, root)
        ran = True
    model, tts, caps, miller = parse_results(stdout, meta, run_dir / "deck.sp")
    if ran:
        cached.parent.mkdir(parents=True, exist_ok=True)
        tmp = cached.with_name(f"{cached.name}.tmp-{os.getpid()}-{uuid.uuid4().hex}")
        tmp.write_text(stdout)
        os.replace(tmp, cached)
    points = sum(1 for l in stdout.splitlines() if l.startswith(("ICMIL_TR ", "ICMIL_CAP")))
    return dict(meta, functions=dict(model.functions),
                truth_table={o: {str(k): v for k, v in sorted(tt.items())} for o, tt in tts.items()},
                caps=caps, miller_vs_slew=miller, arcs=[a.to_json() for a in model.arcs],
                first_crossing_moved=first_crossing_moved(stdout, meta),
                area=kit.lef_area(cell), cache_key=key, ngspice=ngspice.version(),
                ran_ngspice=ran, wall_s=round(time.time() - t0, 2),
                ngspice_s=None if ngspice_s is None else round(ngspice_s, 2), points=points)


def _publish_run(own, root):
    """Move the run folder `own` to `root`, an earlier run there removed; returns where the run's
    folder is (`own` when another process put its run at `root` in between)."""
    old = root.parent / f"{root.name}.old-{os.getpid()}-{uuid.uuid4().hex}"
    try:
        os.rename(root, old)
    except FileNotFoundError:
        old = None
    try:
        os.rename(own, root)
    except OSError:
        return own
    finally:
        if old is not None:
            shutil.rmtree(old, ignore_errors=True)
    return root


def model_of(res):
    """The CellModel of a characterisation result (dict from characterise or its JSON)."""
    arcs = tuple(cellmodel.Arc.from_json(a, res["grid"]) for a in res["arcs"])
    return cellmodel.CellModel(res["cell"], tuple(res["inputs"]), tuple(res["outputs"]),
                               dict(res["functions"]), arcs)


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
        res = characterise(a.cell, spec.corner(a.corner), a.netlist, a.kit, use_cache=not a.no_cache)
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
