"""The Icmil delay calculator: NLDM table look-up over a flat gate-level netlist.

The calculator works on the typed cell model (icmil.cellmodel.CellModel.from_liberty): every
timing arc of a cell, keyed by output, related pin, `when`, timing sense and type. For every arc
of every instance, input edge and analysis (max | min) it computes the load of the driven net,
the arc delay and the output slew, and propagates slews in topological order. The rules follow
OpenSTA 3.1.0 (checked against `report_dcalc` by icmil/gates/dcalc.py):

- every arc is calculated: an unconditional arc, each `when` arc and the default arc (no `when`
  next to `when` arcs of the same pins). OpenSTA makes one timing edge per Liberty timing group
  and, with its variable sta_cond_default_arcs_enabled at its default 1, uses the default arc as
  well as the `when` arcs; report_dcalc -from -to prints one block per timing group. No `when` is
  evaluated: the netlist has no constant, so every condition may hold.
- a row is named by its instance and the arc's label, arc.key.label(), with " (default)" after
  the label of a default arc: "u4/A1->Y when A2 & B1 & !B2", "u4/A1->Y (default)", "u2/A->Y"
  (an unconditional arc); then the edges and the analysis (ARC_NAME_RULE, row_name()).
- load = sum over the pins on the net of the pin capacitance for the driver's OUTPUT edge
  (rise -> rise_capacitance, fall -> fall_capacitance), -max taking the upper and -min the lower
  end of rise/fall_capacitance_range where one is written; without a range rise/fall_capacitance,
  else capacitance. The driver's own output-pin capacitance is included the same way (OpenSTA
  adds it). A primary output adds the Icmil specification [sta] output_load_fF. A cell with two
  outputs (FAx1: CON and SN) drives two nets; each output's arcs see the load of its own net.
- primary inputs carry the Icmil specification [sta] input_transition_ps on both edges.
- timing_sense picks the output edge(s): positive_unate same, negative_unate opposite,
  non_unate both (XOR2's and FAx1 SN's default arcs).
- table look-up: bilinear in the grid cell holding the point; outside the grid the first or
  last two index points are used, i.e. linear extrapolation (OpenSTA TableModel behaviour).
  Which index is slew and which is load is read from the table's lu_table_template
  (icmil.reference.judge.table_axes). Negative output slews are clipped to 0, as OpenSTA does.
- several arcs ending on one net (other input pins, and the `when` and default arcs of one pin):
  -max keeps the largest slew per edge, -min the smallest.
- no wires (no SPEF given): a receiver's input slew is its driver's output slew.
- wires (a SPEF, icmil.spef, bound to the netlist by Wires: every SPEF net a net of the netlist
  with exactly its pins and ports): each net's wire capacitance is its ground capacitors and the
  coupling capacitors its section lists, grounded at full value (OpenSTA read_spef's default).
  Mode "lumped": the driver's load is the wire capacitance plus the pin capacitances above, the
  wire has no delay and the receiver's slew is the driver's (OpenSTA 3.1.0's lumped_cap, read in
  its LumpedCapDelayCalc and measured: tests/test_gate_dcalc.py). Mode "ceff": icmil.ceff, the
  driver's effective capacitance on the net's pi model and the Elmore wire delay and slew at each
  receiver (the method of OpenSTA's dmp_ceff_elmore); the receivers' slews are kept per receiver
  pin, -max the largest and -min the smallest over the arcs driving the net. A net the SPEF does
  not name has no wire. Each row gains WIRE_COLUMNS.

CLI: python -m icmil.calc --liberty L --verilog V --top TOP --out REPORT.csv [--min|--max|--both]
                          [--spef SPEF [--mode lumped|ceff]]
"""
import argparse
import bisect
import csv
import sys
from pathlib import Path

from . import IcmilError, ceff, liberty_io, spec, spef, verilog
from .cellmodel import TABLE_TYPES, CellModel
from .reference import judge

COLUMNS = ("instance", "cell", "from_pin", "to_pin", "when", "default", "timing_sense", "arc",
           "in_edge", "out_edge", "in_slew_ps", "load_fF", "delay_ps", "out_slew_ps", "analysis")
WIRE_COLUMNS = ("mode", "wire_fF", "wire_delay_ps", "receiver_slew_ps", "receivers", "c_near_fF",
                "r_pi_ohm", "c_far_fF", "ceff_algorithm", "table_slew_ps")
WIRE_ROW_COLUMNS = ("driver", "receiver", "edge", "analysis", "wire_delay_ps", "receiver_slew_ps",
                    "mode")
MODES = ("lumped", "ceff")
ARC_NAME_RULE = ("<instance>/<arc.key.label()>[ (default)]: 'u4/A1->Y when A2 & B1 & !B2', "
                 "'u4/A1->Y (default)', 'u2/A->Y'")
EDGES = ("rise", "fall")
ANALYSES = ("max", "min")
SLEW_VARS = ("input_net_transition", "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)
TIME_TO_PS = {"1ps": 1.0, "10ps": 10.0, "100ps": 100.0, "1ns": 1000.0, "1fs": 1e-3}
CAP_TO_FF = {"ff": 1.0, "pf": 1000.0}


# ----------------------------------------------------------------------------- table look-up

def _axis_index(axis, x):
    """Lower index of the interval used for x (OpenSTA TableAxis::findAxisIndex)."""
    n = len(axis)
    if n <= 1 or x <= axis[0]:
        return 0
    if x >= axis[-1]:
        return n - 2
    return bisect.bisect_right(axis, x) - 1


def _check_axis(axis, name):
    if not axis:
        raise IcmilError(f"table {name} is empty")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise IcmilError(f"table {name} is not strictly increasing: {axis}")


def lookup(table, x1=None, x2=None):
    """Value of an NLDM table at (x1 on index_1, x2 on index_2).

    Bilinear inside the grid; outside it the first/last two index points of that axis are used,
    which is linear extrapolation. An axis of one point is constant along it. A table without
    index_2 is one-dimensional (values in one row); without index_1 it is a scalar.
    `table` is a dict {'index_1', 'index_2', 'values'} as icmil.liberty_io returns it.
    """
    values = table["values"]
    i1 = table.get("index_1")
    i2 = table.get("index_2")
    if i1 is None:
        flat = [v for row in values for v in (row if isinstance(row, list) else [row])]
        if len(flat) != 1:
            raise IcmilError(f"table without index_1 has {len(flat)} values, not one")
        return float(flat[0])
    _check_axis(i1, "index_1")
    if x1 is None:
        raise IcmilError("table with index_1 looked up without a value")
    if i2 is None:
        row = [v for r in values for v in (r if isinstance(r, list) else [r])]
        if len(row) != len(i1):
            raise IcmilError(f"1-D table has {len(row)} values for {len(i1)} index_1 points")
        rows = [[v] for v in row]
        i2 = [0.0]
        x2 = 0.0
    else:
        _check_axis(i2, "index_2")
        rows = values
        if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
            raise IcmilError(f"table values are not {len(i1)} x {len(i2)} as its indices say")
        if x2 is None:
            raise IcmilError("two-dimensional table looked up with one value")
    n1, n2 = len(i1), len(i2)
    k1 = _axis_index(i1, x1)
    k2 = _axis_index(i2, x2)
    dx1 = 0.0 if n1 == 1 else (x1 - i1[k1]) / (i1[k1 + 1] - i1[k1])
    dx2 = 0.0 if n2 == 1 else (x2 - i2[k2]) / (i2[k2 + 1] - i2[k2])
    y00 = rows[k1][k2]
    y10 = rows[k1 + 1][k2] if n1 > 1 else 0.0
    y01 = rows[k1][k2 + 1] if n2 > 1 else 0.0
    y11 = rows[k1 + 1][k2 + 1] if n1 > 1 and n2 > 1 else 0.0
    return float((1 - dx1) * (1 - dx2) * y00 + dx1 * (1 - dx2) * y10
                 + dx1 * dx2 * y11 + (1 - dx1) * dx2 * y01)


def template_variables(templates):
    """{template name: [variable_1, variable_2, ...]} from the header's lu_table_template entries
    as icmil.liberty_io reads them (header["templates"])."""
    return {name: [t[k] for k in ("variable_1", "variable_2", "variable_3") if t.get(k) is not None]
            for name, t in (templates or {}).items()}


def table_value(table, slew, load, variables, templates=None):
    """Look a delay/transition table up at (input slew, output load), honouring the template's
    variable order. `variables` is template_variables(); `templates` the header templates
    (indices used when the table itself writes none). A two-variable table is read through
    icmil.reference.judge.table_axes (input_net_transition and total_output_net_capacitance in
    either order, anything else refused), then looked up with slew on the first axis."""
    name = table.get("template")
    t = dict(table)
    if name in (None, "scalar") and "index_1" not in table:
        return lookup(t)
    if name not in variables:
        raise IcmilError(f"table template {name!r} is not defined by an lu_table_template")
    vs = variables[name]
    if len(vs) == 2:
        tm = dict((templates or {}).get(name, {}))
        tm.update(variable_1=vs[0], variable_2=vs[1])
        tm.pop("variable_3", None)
        s_idx, l_idx, vals = judge.table_axes({"templates": {name: tm}}, table)
        return lookup({"index_1": s_idx, "index_2": l_idx, "values": vals}, slew, load)
    if len(vs) != 1:
        raise IcmilError(f"table template {name} has {len(vs)} variables; 1 or 2 are read")
    if "index_1" not in t and templates and name in templates and "index_1" in templates[name]:
        t["index_1"] = templates[name]["index_1"]
    if vs[0] in SLEW_VARS:
        x = slew
    elif vs[0] in LOAD_VARS:
        x = load
    else:
        raise IcmilError(f"table template {name}: variable {vs[0]} is not a delay-table axis")
    t.pop("index_2", None)
    return lookup(t, x)


# ----------------------------------------------------------------------------- library

class Library:
    """The parts of a Liberty the calculator uses, with its units."""

    def __init__(self, path):
        p = Path(path)
        if not p.is_file():
            raise IcmilError(f"Liberty not found: {p}")
        lib = liberty_io.read_file(p)
        self.path = p
        self.header = lib["header"]
        self.cells = lib["cells"]
        self.templates = self.header.get("templates", {})
        self.variables = template_variables(self.templates)
        tu = str(self.header.get("time_unit", "")).replace(" ", "").lower()
        if tu not in TIME_TO_PS:
            raise IcmilError(f"{p}: time_unit {self.header.get('time_unit')!r} not read "
                             f"(one of {', '.join(TIME_TO_PS)})")
        self.time_ps = TIME_TO_PS[tu]
        clu = self.header.get("capacitive_load_unit")
        if not clu or clu[1] not in CAP_TO_FF:
            raise IcmilError(f"{p}: capacitive_load_unit {clu!r} not read (ff or pf)")
        self.cap_fF = clu[0] * CAP_TO_FF[clu[1]]

    def cell(self, name):
        if name not in self.cells:
            raise IcmilError(f"cell {name} is not in the Liberty {self.path}")
        return self.cells[name]

    def model(self, name):
        """The typed model of a cell (icmil.cellmodel.CellModel.from_liberty), built from the cell
        as it is now (tests edit self.cells). A table that writes no index takes its template's;
        a delay or transition table that still lacks index_1 or index_2 is an error naming the
        arc, so that no table is dropped unseen."""
        cell = self.cell(name)
        arcs = []
        for a in cell.get("arcs", []):
            tabs = {}
            for tn, t in a.get("tables", {}).items():
                tm = self.templates.get(t.get("template"), {})
                t = dict(t)
                for k in ("index_1", "index_2"):
                    if k not in t and k in tm:
                        t[k] = tm[k]
                if tn in TABLE_TYPES and not ("index_1" in t and "index_2" in t):
                    raise IcmilError(f"cell {name} arc {a.get('related_pin')}->{a.get('pin')}: "
                                     f"{tn} has no index_1 and index_2 (in the table or its "
                                     f"template): one-dimensional delay tables are not read")
                tabs[tn] = t
            arcs.append(dict(a, tables=tabs))
        m = CellModel.from_liberty(dict(cell, name=name, arcs=arcs))
        return m


def arc_label(arc):
    """A row's arc name: arc.key.label(), with " (default)" after a default arc's label."""
    return arc.key.label() + (" (default)" if arc.is_default else "")


def row_name(r):
    """'<instance>/<arc> <in_edge>-><out_edge> <analysis>' of a calculator row."""
    return f"{r['instance']}/{r['arc']} {r['in_edge']}->{r['out_edge']} {r['analysis']}"


def _table_dict(t):
    return {"index_1": list(t.index_1), "index_2": list(t.index_2), "values": t.as_lists(),
            "template": t.template}


def pin_cap(pin, edge, analysis, pin_name="?", required=True):
    """Capacitance of a pin for a signal edge ('rise'|'fall') and analysis ('max'|'min'), lib units.

    Range upper end for max, lower end for min; else rise/fall_capacitance; else capacitance.
    A pin with none of them: error when required (receivers), 0 otherwise (driver pins)."""
    if edge not in EDGES or analysis not in ANALYSES:
        raise IcmilError(f"bad edge/analysis {edge!r}/{analysis!r}")
    rng = pin.get(f"{edge}_capacitance_range")
    if rng is not None:
        lo, hi = rng
        if lo > hi:
            raise IcmilError(f"pin {pin_name}: {edge}_capacitance_range ({lo}, {hi}) is not "
                             f"(smaller, larger)")
        return hi if analysis == "max" else lo
    for k in (f"{edge}_capacitance", "capacitance"):
        if pin.get(k) is not None:
            return float(pin[k])
    if required:
        raise IcmilError(f"pin {pin_name} has no capacitance for its {edge} edge")
    return 0.0


def out_edges(sense, timing_type, in_edge):
    if sense == "positive_unate":
        edges = [in_edge]
    elif sense == "negative_unate":
        edges = ["fall" if in_edge == "rise" else "rise"]
    elif sense == "non_unate":
        edges = list(EDGES)
    else:
        raise IcmilError(f"timing_sense {sense!r} not read (positive_unate, negative_unate, non_unate)")
    if timing_type == "combinational":
        return edges
    if timing_type in ("combinational_rise", "combinational_fall"):
        want = timing_type.split("_")[1]
        return [e for e in edges if e == want]
    raise IcmilError(f"timing_type {timing_type!r} is not a combinational arc")


# ----------------------------------------------------------------------------- netlist

class Design:
    """Nets of a flat module bound to the library: driver, receivers, primary output flag."""

    def __init__(self, lib, mod):
        self.lib, self.mod = lib, mod
        self.driver = {}      # net -> ('port', name) | (inst, pin)
        self.loads = {}       # net -> [(inst, pin)]
        self.pins_on = {}     # net -> [(inst, pin)] every instance pin on the net
        self.po = set(mod.outputs)
        for p in mod.inputs:
            self.driver[p] = ("port", p)
        for inst in mod.instances:
            cell = lib.cell(inst.cell)
            for pin, net in inst.conns.items():
                if pin not in cell["pins"]:
                    raise IcmilError(f"instance {inst.name}: cell {inst.cell} has no pin {pin}")
                d = cell["pins"][pin].get("direction")
                self.pins_on.setdefault(net, []).append((inst, pin))
                if d == "output":
                    if net in self.driver:
                        raise IcmilError(f"net {net} has two drivers ({self._dname(net)} and "
                                         f"{inst.name}/{pin})")
                    self.driver[net] = (inst, pin)
                elif d == "input":
                    self.loads.setdefault(net, []).append((inst, pin))
                else:
                    raise IcmilError(f"instance {inst.name} pin {pin}: direction {d!r} not read")
            for pin, pd in cell["pins"].items():
                if pd.get("direction") == "input" and pin not in inst.conns:
                    raise IcmilError(f"instance {inst.name}: input pin {pin} is not connected")
        for net in self.loads:
            if net not in self.driver:
                raise IcmilError(f"net {net} has receivers but no driver")
        for net in self.po:
            if net not in self.driver:
                raise IcmilError(f"primary output {net} has no driver")
        self.order = self._topo()

    def _dname(self, net):
        d = self.driver[net]
        return f"port {d[1]}" if d[0] == "port" else f"{d[0].name}/{d[1]}"

    def _topo(self):
        insts = list(self.mod.instances)
        done_nets = set(self.mod.inputs)
        order, placed = [], set()
        while len(order) < len(insts):
            progress = False
            for inst in insts:
                if inst.name in placed:
                    continue
                cell = self.lib.cell(inst.cell)
                ins = [n for p, n in inst.conns.items() if cell["pins"][p].get("direction") == "input"]
                if all(n in done_nets for n in ins):
                    order.append(inst)
                    placed.add(inst.name)
                    progress = True
                    for p, n in inst.conns.items():
                        if cell["pins"][p].get("direction") == "output":
                            done_nets.add(n)
            if not progress:
                left = [i.name for i in insts if i.name not in placed]
                raise IcmilError(f"combinational loop or undriven input through: {', '.join(left)}")
        return order

    def load(self, net, edge, analysis, output_load_lib):
        """Total capacitance on a net for the driver's output edge, lib units."""
        total = 0.0
        for inst, pin in self.pins_on.get(net, []):
            pd = self.lib.cell(inst.cell)["pins"][pin]
            receiver = pd.get("direction") == "input"
            total += pin_cap(pd, edge, analysis, f"{inst.cell}/{pin}", required=receiver)
        if net in self.po:
            total += output_load_lib
        return total


# ----------------------------------------------------------------------------- wires

class Wires:
    """A SPEF (icmil.spef.Spef) bound to a Design: each SPEF net is a net of the module, and its
    *CONN lists exactly the pins and ports on that net in the netlist (an instance output pin or
    an input port as O / I driver, the rest as receivers); anything else is an IcmilError. Nets of
    the module the SPEF does not name carry no wire (`unannotated` lists those with a receiver or
    a primary output)."""

    def __init__(self, design, spf):
        self.design, self.spef = design, spf
        mod, lib = design.mod, design.lib
        names = set(design.pins_on) | set(mod.inputs) | set(mod.outputs)
        self.nets = {}
        for name, n in spf.nets.items():
            if name not in names:
                raise IcmilError(f"{spf.path}: *D_NET {name} (line {n.line}) is not a net of "
                                 f"module {mod.name}")
            want = {}
            for inst, pin in design.pins_on.get(name, []):
                d = lib.cell(inst.cell)["pins"][pin].get("direction")
                want[spef.Node("pin", inst.name, pin)] = "O" if d == "output" else "I"
            if name in mod.inputs:
                want[spef.Node("port", name)] = "I"
            if name in mod.outputs:
                want[spef.Node("port", name)] = "O"
            got = {c.node: c.direction for c in n.conns}
            missing = sorted(str(k) for k in want if k not in got)
            extra = sorted(str(k) for k in got if k not in want)
            if missing or extra:
                raise IcmilError(f"{spf.path}: *D_NET {name} (line {n.line}): its *CONN does not "
                                 f"list the pins of net {name} in the netlist"
                                 + (f"; missing {', '.join(missing)}" if missing else "")
                                 + (f"; not on the net {', '.join(extra)}" if extra else ""))
            wrong = sorted(f"{k} {got[k]} (the netlist: {v})" for k, v in want.items()
                           if got[k] != v and got[k] != "B")
            if wrong:
                raise IcmilError(f"{spf.path}: *D_NET {name}: direction of {', '.join(wrong)}")
            self.nets[name] = n
        self.unannotated = sorted(n for n in names if n not in self.nets
                                  and (design.loads.get(n) or n in design.po))
        self._trees = {}

    def wire_fF(self, net):
        n = self.nets.get(net)
        return 0.0 if n is None else n.wire_fF()

    def driver_node(self, net):
        d = self.design.driver[net]
        return spef.Node("port", net) if d[0] == "port" else spef.Node("pin", d[0].name, d[1])

    def tree(self, net, edge, analysis, output_load_fF):
        """The net's RCTree with the pin capacitances of the driver's output edge and analysis
        (receivers, the driver's own output pin, the primary output's load), or None without
        parasitics."""
        if net not in self.nets:
            return None
        key = (net, edge, analysis)
        if key not in self._trees:
            lib = self.design.lib
            caps = {}
            for inst, pin in self.design.pins_on.get(net, []):
                pd = lib.cell(inst.cell)["pins"][pin]
                caps[spef.Node("pin", inst.name, pin)] = pin_cap(
                    pd, edge, analysis, f"{inst.cell}/{pin}",
                    required=pd.get("direction") == "input") * lib.cap_fF
            if net in self.design.po:
                caps[spef.Node("port", net)] = output_load_fF
            self._trees[key] = self.nets[net].tree(self.driver_node(net), caps)
        return self._trees[key]

    def receivers(self, net):
        """[(receiver key, Node)]: (instance name, pin) of each cell input on the net, and
        ('port', name) of a primary output."""
        out = [((inst.name, pin), spef.Node("pin", inst.name, pin))
               for inst, pin in self.design.loads.get(net, [])]
        if net in self.design.po:
            out.append((("port", net), spef.Node("port", net)))
        return out


def thresholds(lib, edge, kind="output"):
    """icmil.ceff.Thresholds of the library header for an edge: `kind` output (the driver's vth)
    or input (a receiver's); the slew thresholds and slew_derate_from_library."""
    h = lib.header

    def pct(k):
        v = h.get(f"{k}_{edge}")
        if v is None:
            raise IcmilError(f"{lib.path}: header has no {k}_{edge}")
        return float(v) / 100.0
    return ceff.Thresholds(pct(f"{kind}_threshold_pct"), pct("slew_lower_threshold_pct"),
                           pct("slew_upper_threshold_pct"),
                           float(h.get("slew_derate_from_library", 1.0)))


# ----------------------------------------------------------------------------- calculation

def calculate(lib, mod, analyses=ANALYSES, input_transition_ps=None, output_load_fF=None,
              parasitics=None, mode="lumped", wire_rows=None):
    """Per-arc rows (dicts with COLUMNS, values in ps and fF) for each analysis requested.

    input_transition_ps / output_load_fF default to the Icmil specification [sta] values.
    parasitics: an icmil.spef.Spef of the module (None: no wires). mode (with parasitics):
    "lumped" (the net's wire capacitance is added to its load; no wire delay, the receiver's
    slew is the driver's) or "ceff" (icmil.ceff: the effective capacitance on the pi model, the
    Elmore wire delay and slew at each receiver). With parasitics each row also carries
    WIRE_COLUMNS; wire_rows (a list) receives one row per driver, receiver, output edge and
    analysis with the wire delay and receiver slew kept for it (the largest over the arcs driving
    the net for max, the smallest for min, as the slews)."""
    sta_spec = spec.load()["sta"]
    if input_transition_ps is None:
        input_transition_ps = float(sta_spec["input_transition_ps"])
    if output_load_fF is None:
        output_load_fF = float(sta_spec["output_load_fF"])
    for a in analyses:
        if a not in ANALYSES:
            raise IcmilError(f"analysis {a!r} is not max or min")
    if mode not in MODES:
        raise IcmilError(f"wire mode {mode!r} is not one of {', '.join(MODES)}")
    design = Design(lib, mod)
    wires = Wires(design, parasitics) if parasitics is not None else None
    in_slew_lib = input_transition_ps / lib.time_ps
    out_load_lib = output_load_fF / lib.cap_fF
    models = {name: lib.model(name) for name in sorted({i.cell for i in mod.instances})}
    ceff_mode = wires is not None and mode == "ceff"
    rows = []
    for analysis in analyses:
        pick = max if analysis == "max" else min
        slew = {(p, e): in_slew_lib for p in mod.inputs for e in EDGES}
        rslew = {}          # ((instance, pin) | ('port', name), edge) -> receiver slew, lib units
        wire_kept = {}      # (driver, receiver, edge) -> (wire delay ps, receiver slew ps, arc)
        if wires is not None:
            for p in mod.inputs:
                for e in EDGES:
                    tr = wires.tree(p, e, analysis, output_load_fF)
                    for rkey, node in wires.receivers(p):
                        if tr is None or not ceff_mode:
                            wd, rs = 0.0, input_transition_ps
                        else:
                            wd, rs = ceff.input_port(input_transition_ps, tr.elmore_ps(node),
                                                     thresholds(lib, e, "input"))
                        rslew[(rkey, e)] = rs / lib.time_ps
                        wire_kept[(p, rkey, e)] = (wd, rs)
        for inst in design.order:
            cell = lib.cell(inst.cell)
            model = models[inst.cell]
            new, new_r = {}, {}
            for arc in model.arcs:
                from_pin, to_pin = arc.related_pin, arc.output
                if from_pin not in cell["pins"]:
                    raise IcmilError(f"cell {inst.cell}: arc related_pin {from_pin} is not a pin")
                if from_pin not in inst.conns:
                    raise IcmilError(f"instance {inst.name}: pin {from_pin} of arc "
                                     f"{arc_label(arc)} is not connected")
                out_net = inst.conns.get(to_pin)
                in_net = inst.conns[from_pin]
                for in_edge in EDGES:
                    rk = ((inst.name, from_pin), in_edge)
                    if rk in rslew:
                        s_in = rslew[rk]
                    elif (in_net, in_edge) in slew:
                        s_in = slew[(in_net, in_edge)]
                    else:
                        raise IcmilError(f"no slew reaches {inst.name}/{from_pin} ({in_edge})")
                    for oe in out_edges(arc.timing_sense, arc.timing_type, in_edge):
                        if out_net is None:
                            own = cell["pins"][to_pin]
                            load = pin_cap(own, oe, analysis, required=False)
                        else:
                            load = design.load(out_net, oe, analysis, out_load_lib)
                            if wires is not None:
                                load += wires.wire_fF(out_net) / lib.cap_fF
                        dname, sname = f"cell_{oe}", f"{oe}_transition"
                        for tn in (dname, sname):
                            if tn not in arc.tables:
                                raise IcmilError(f"cell {inst.cell} arc {arc_label(arc)} "
                                                 f"has no {tn} table")
                        dt_, st_ = _table_dict(arc.tables[dname]), _table_dict(arc.tables[sname])

                        def look(c_lib, s_in=s_in, dt_=dt_, st_=st_):
                            d = table_value(dt_, s_in, c_lib, lib.variables, lib.templates)
                            s = table_value(st_, s_in, c_lib, lib.variables, lib.templates)
                            return d, max(s, 0.0)
                        tree = (wires.tree(out_net, oe, analysis, output_load_fF)
                                if wires is not None and out_net is not None else None)
                        extra = {}
                        recv = []       # (receiver key, wire delay ps, slew ps)
                        if ceff_mode and tree is not None:
                            c_near, r_pi, c_far = tree.pi()

                            def table_ps(c_fF, look=look):
                                d, s = look(c_fF / lib.cap_fF)
                                return d * lib.time_ps, s * lib.time_ps
                            # the driver's thresholds for its waveform and its receivers'
                            # (OpenSTA's DmpAlg; one library, so no threshold adjustment)
                            drv = ceff.driver(table_ps, c_near, r_pi / 1000.0, c_far,
                                              thresholds(lib, oe))
                            d, s = drv.delay / lib.time_ps, drv.slew / lib.time_ps
                            load = drv.ceff / lib.cap_fF
                            th = thresholds(lib, oe)
                            for rkey, node in wires.receivers(out_net):
                                wd, rs = ceff.receiver(drv, tree.elmore_ps(node), th)
                                recv.append((rkey, wd, rs))
                            extra = dict(c_near_fF=c_near, r_pi_ohm=r_pi, c_far_fF=c_far,
                                         ceff_algorithm=drv.algorithm,
                                         table_slew_ps=drv.table_slew)
                        else:
                            d, s = look(load)
                            if wires is not None and out_net is not None:
                                recv = [(rkey, 0.0, s * lib.time_ps)
                                        for rkey, _ in wires.receivers(out_net)]
                        row = dict(
                            instance=inst.name, cell=inst.cell, from_pin=from_pin,
                            to_pin=to_pin, when=arc.when or "", default=arc.is_default,
                            timing_sense=arc.timing_sense, arc=arc_label(arc),
                            in_edge=in_edge, out_edge=oe,
                            in_slew_ps=s_in * lib.time_ps, load_fF=load * lib.cap_fF,
                            delay_ps=d * lib.time_ps, out_slew_ps=s * lib.time_ps,
                            analysis=analysis)
                        if wires is not None:
                            row.update(mode=mode, wire_fF=(wires.wire_fF(out_net)
                                                          if out_net is not None else 0.0),
                                       **extra)
                            row.update(_receiver_columns(recv))
                        rows.append(row)
                        if out_net is not None:
                            key = (out_net, oe)
                            new[key] = pick(new[key], s) if key in new else s
                            for rkey, wd, rs in recv:
                                k2 = (rkey, oe)
                                new_r[k2] = pick(new_r[k2], rs) if k2 in new_r else rs
                                wk = (f"{inst.name}/{to_pin}", rkey, oe)
                                old = wire_kept.get(wk)
                                wire_kept[wk] = ((wd, rs) if old is None else
                                                 (pick(old[0], wd), pick(old[1], rs)))
            slew.update(new)
            rslew.update({k: v / lib.time_ps for k, v in new_r.items()})
        if wire_rows is not None:
            for (drv_name, rkey, e), (wd, rs) in wire_kept.items():
                wire_rows.append(dict(driver=drv_name, receiver=_rname(rkey), edge=e,
                                      analysis=analysis, wire_delay_ps=wd, receiver_slew_ps=rs,
                                      mode=mode))
    return rows


def _rname(rkey):
    return rkey[1] if rkey[0] == "port" else f"{rkey[0]}/{rkey[1]}"


def _receiver_columns(recv):
    """wire_delay_ps and receiver_slew_ps (the largest over the net's receivers for this arc) and
    receivers ('<receiver> <wire delay>/<slew> ps' for each)."""
    if not recv:
        return dict(wire_delay_ps=0.0, receiver_slew_ps=None, receivers="")
    return dict(wire_delay_ps=max(r[1] for r in recv), receiver_slew_ps=max(r[2] for r in recv),
                receivers="; ".join(f"{_rname(k)} {wd:.4g}/{rs:.4g}" for k, wd, rs in recv))


def run(liberty, verilog_path, top, analyses=ANALYSES, **kw):
    lib = Library(liberty)
    mod = verilog.read_file(verilog_path, top)
    return calculate(lib, mod, analyses, **kw)


def write_csv(rows, path, columns=COLUMNS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=columns)
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{r[k]:.6g}" if isinstance(r.get(k), float) else r.get(k, ""))
                        for k in columns})


# ----------------------------------------------------------------------------- report

def axis_ranges(lib, table):
    """{'slew': (least, greatest), 'load': (least, greatest)} of a delay or transition table's
    indices, lib units, the axis named by its lu_table_template variables; an axis the table does
    not have is absent."""
    name = table.get("template")
    if name in (None, "scalar") and "index_1" not in table:
        return {}
    if name not in lib.variables:
        raise IcmilError(f"table template {name!r} is not defined by an lu_table_template")
    tm = lib.templates.get(name, {})
    out = {}
    for k, v in enumerate(lib.variables[name][:2], start=1):
        idx = table.get(f"index_{k}", tm.get(f"index_{k}"))
        if not idx:
            raise IcmilError(f"table of template {name}: index_{k} missing in the table and its template")
        if v in SLEW_VARS:
            out["slew"] = (min(idx), max(idx))
        elif v in LOAD_VARS:
            out["load"] = (min(idx), max(idx))
        else:
            raise IcmilError(f"table template {name}: variable {v} is not a delay-table axis")
    return out


def outside_grid(lib, row):
    """Where a row's input slew or load lies outside the indices of the arc's delay and transition
    tables (the look-up extrapolates there), as text such as 'load 0.52 fF < 5.76 fF'; '' when
    both lie inside every table. The arc is the row's own: its pins and its `when` (a row without
    "when" stands for an arc without one)."""
    cell = lib.cell(row["cell"])
    when = row.get("when") or ""
    tables = [a["tables"][t] for a in cell["arcs"]
              if a["pin"] == row["to_pin"] and row["from_pin"] in str(a["related_pin"]).split()
              and (a.get("when") or "") == when
              for t in (f"cell_{row['out_edge']}", f"{row['out_edge']}_transition") if t in a["tables"]]
    if not tables:
        raise IcmilError(f"cell {row['cell']} arc {row['from_pin']}->{row['to_pin']}"
                         + (f" when {when}" if when else "")
                         + f": no {row['out_edge']} table to place the row on")
    x = {"slew": row["in_slew_ps"] / lib.time_ps, "load": row["load_fF"] / lib.cap_fF}
    unit = {"slew": (lib.time_ps, "ps"), "load": (lib.cap_fF, "fF")}
    flags = []
    for t in tables:
        for axis, (lo, hi) in axis_ranges(lib, t).items():
            f, u = unit[axis]
            if x[axis] < lo:
                flags.append(f"{axis} {x[axis] * f:.4g} {u} < {lo * f:.4g} {u}")
            elif x[axis] > hi:
                flags.append(f"{axis} {x[axis] * f:.4g} {u} > {hi * f:.4g} {u}")
    return "; ".join(dict.fromkeys(flags))


def report_header(lib, verilog_path, mod, analyses, input_transition_ps, output_load_fF,
                  parasitics=None, mode=None, unannotated=()):
    """Lines naming what the report was computed from (with parasitics: the SPEF, the wire mode
    and the nets it gives no parasitics)."""
    clu = lib.header.get("capacitive_load_unit")
    clu = f"{clu[0]:g}{clu[1]}" if isinstance(clu, (tuple, list)) and len(clu) == 2 else clu
    counts = {}
    for inst in mod.instances:
        counts[inst.cell] = counts.get(inst.cell, 0) + 1
    return [
        "Icmil delay calculator report (python -m icmil.calc)",
        f"library:          {lib.path} (time_unit {lib.header.get('time_unit')}, "
        f"capacitive_load_unit {clu})",
        f"netlist:          {verilog_path}, top {mod.name}",
        f"cells used:       " + ", ".join(f"{c} x{n}" for c, n in sorted(counts.items())),
        f"input transition: {input_transition_ps:g} ps on both edges of every primary input "
        f"({', '.join(mod.inputs)}) (Icmil specification, [sta] input_transition_ps)",
        f"output load:      {output_load_fF:g} fF on every primary output ({', '.join(mod.outputs)}) "
        f"(Icmil specification, [sta] output_load_fF)",
        f"analyses:         {', '.join(analyses)}",
        f"arcs:             every timing arc: unconditional, each `when` arc and the default arc "
        f"(no `when` next to `when` arcs of the same pins); a row is named {ARC_NAME_RULE}",
    ] + ([] if parasitics is None else [
        f"parasitics:       {parasitics.path} ({len(parasitics.nets)} nets; coupling capacitors "
        f"grounded at full value); wire mode {mode}: "
        + ("load = wire capacitance + pin capacitances, no wire delay, receiver slew = driver slew"
           if mode == "lumped" else
           "load = Ceff on the net's pi model (icmil.ceff), Elmore wire delay and slew at each "
           "receiver")
        + "; wire_delay_ps and receiver_slew_ps: the largest over the net's receivers, each in "
          "'receivers' as <receiver> <wire delay>/<slew> ps",
        f"without wires:    {len(unannotated)} net(s) the SPEF gives no parasitics"
        + (f" ({', '.join(unannotated[:8])}{', ...' if len(unannotated) > 8 else ''})"
           if unannotated else ""),
    ])


def text_report(rows, header=None):
    """The per-arc table; with `header` (report_header lines) those lines first, and rows carrying
    'outside_grid' are marked and counted: an arc whose input slew or load lies outside its table
    is extrapolated by the look-up."""
    flagged = header is not None
    wired = any("wire_delay_ps" in r for r in rows)
    head = (f"{'analysis':8} {'arc':44} {'edges':11} {'in_slew_ps':>10} {'load_fF':>8} "
            f"{'delay_ps':>9} {'out_slew_ps':>11}"
            + (f" {'wire_ps':>8} {'rcv_slew_ps':>11}" if wired else "")
            + ("  outside its table (extrapolated)" if flagged else ""))
    lines = []
    if flagged:
        n = sum(1 for r in rows if r.get("outside_grid"))
        lines += header + [f"extrapolated:     {n} of {len(rows)} arc rows have an input slew or load "
                           f"outside their table's indices (marked in the last column)", ""]
    lines += [head, "-" * len(head)]
    for r in rows:
        arc = f"{r['instance']}/{r.get('arc') or (r['from_pin'] + '->' + r['to_pin'])}"
        edges = f"{r['in_edge'][0]}->{r['out_edge'][0]}"
        wires = ""
        if wired:
            rs = r.get("receiver_slew_ps")
            wires = (f" {r.get('wire_delay_ps', 0.0):8.3f} "
                     + (f"{rs:11.3f}" if rs is not None else f"{'-':>11}"))
        lines.append((f"{r['analysis']:8} {arc:44} {edges:11} {r['in_slew_ps']:10.3f} "
                      f"{r['load_fF']:8.4f} {r['delay_ps']:9.3f} {r['out_slew_ps']:11.3f}" + wires
                      + (f"  {r.get('outside_grid', '')}" if flagged else "")).rstrip())
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m icmil.calc", description=__doc__.splitlines()[0])
    ap.add_argument("--liberty", required=True)
    ap.add_argument("--verilog", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True, help="report CSV; a .txt of the same stem (with a header "
                    "naming the library, netlist, cells, input transition and output load) is written too")
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--max", dest="analyses", action="store_const", const=("max",))
    g.add_argument("--min", dest="analyses", action="store_const", const=("min",))
    g.add_argument("--both", dest="analyses", action="store_const", const=ANALYSES)
    ap.add_argument("--spef", default=None, help="the netlist's SPEF: wires (the report gains the "
                    "wire columns, and <out stem>_wires.csv one row per driver, receiver, edge and "
                    "analysis)")
    ap.add_argument("--mode", choices=MODES, default="lumped",
                    help="wire mode with --spef (default lumped)")
    args = ap.parse_args(argv)
    analyses = args.analyses or ANALYSES
    wires = []
    try:
        if args.spef is None and args.mode != "lumped":
            raise IcmilError("--mode goes with --spef")
        sta_spec = spec.load()["sta"]
        tin, lout = float(sta_spec["input_transition_ps"]), float(sta_spec["output_load_fF"])
        lib = Library(args.liberty)
        mod = verilog.read_file(args.verilog, args.top)
        spf = spef.read_file(args.spef) if args.spef else None
        rows = calculate(lib, mod, analyses, input_transition_ps=tin, output_load_fF=lout,
                         parasitics=spf, mode=args.mode, wire_rows=wires)
        for r in rows:
            r["outside_grid"] = outside_grid(lib, r)
        unann = Wires(Design(lib, mod), spf).unannotated if spf is not None else ()
        header = report_header(lib, args.verilog, mod, analyses, tin, lout, spf, args.mode, unann)
    except IcmilError as e:
        print(f"icmil.calc: error: {e}", file=sys.stderr)
        return 1
    out = Path(args.out)
    write_csv(rows, out, COLUMNS + (WIRE_COLUMNS if spf is not None else ()) + ("outside_grid",))
    out.with_suffix(".txt").write_text(text_report(rows, header))
    if spf is not None:
        write_csv(wires, out.with_name(out.stem + "_wires.csv"), WIRE_ROW_COLUMNS)
    print(f"icmil.calc: {len(rows)} arc rows ({sum(1 for r in rows if r['outside_grid'])} outside "
          f"their table) -> {out} and {out.with_suffix('.txt')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
