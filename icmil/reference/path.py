"""Whole-path transistor-level reference for the timed-path gate (icmil/gates/timed_path.py).

Its own reading of the path designs (tests/cases/path_*.v), of the kit's cell netlists
(icmil.reference.kitread), its own deck (templates/reference_path.sp, run by icmil.reference.sim)
and its own measurement (icmil.reference.measure); nothing of the characteriser, icmil/netlist.py,
icmil/verilog.py or the characteriser's templates.

A design is one flat structural Verilog module (scalar ports, `CELL inst (.PIN(net), ...);`, a
pin tied to a constant by `.PIN(1'b0)` or `.PIN(1'b1)`) with comment lines
  // icmil-hold PORT VALUE                  a primary input held at 0 or 1
  // icmil-path NAME INPUT OUTPUT [INST ...] a timed path from a primary input to a primary output
A path's stages are the chain of cell instances from INPUT to OUTPUT, each entered on one input pin
and left on one of its output pins. When the netlist holds one such chain it is found; with
fan-out that leads to OUTPUT along several chains, the INST list names the path's instances in
order. Which pin of a cell is an input and which is an output is read from the kit's plain
netlist (kitread.port_roles). Every other input of a stage is a held port or tied to a constant
(both "held" below): the stage's side state
(Stage.side, pin -> 0/1), which selects the `when` arc of a pin that switches its output in
several side states (the gate reads which; OpenSTA gets the same values, by set_case_analysis on
a held port and from the constant on a tied pin).
A stage's other outputs (a cell with several outputs, e.g. FAx1's CON and SN) are its side
outputs (Stage.side_outputs, pin -> net): their nets are simulated with every instance input they
drive, as the design connects them. Nets of a path: its input and every stage's output; loaded
nets: those and the side-output nets. Fan-out receivers (instances with an input on a loaded net
that are not stages) have every other input on a held port. Each net is driven by one instance
output at most, never a primary input; a side-output net is no path net and feeds no stage.

The SPICE run of a path holds every instance that has a pin on a loaded net (stages and fan-out
receivers, so each such net carries the load the netlist gives it; their netlists with the
resistors below 1e-3 ohm written as shorts, as the reference's cell runs have them,
cell.short_tiny_resistors), the held ports as DC sources, pins tied to 1'b0 or 1'b1 on the
supply's ground or VDD node, the Icmil specification [sta] output_load_fF on every primary output
among the simulated nets, and
on the path input an ideal linear ramp whose time between the slew thresholds of its edge is the
[sta] input_transition_ps times slew_derate_from_library. A net driven by a simulated receiver may
be a primary output or go nowhere; one that feeds another cell is refused (its load would not be
simulated). One run per input edge, each from the DC operating point of its initial state.

Measured at every stage (thresholds from the Liberty header, class cell.Thresholds): the stage
delay, from the stage input crossing input_threshold_pct_<its edge> to the stage output crossing
output_threshold_pct_<its edge>; the stage output slew, the time between the slew thresholds of
the output edge divided by slew_derate_from_library; the stage input slew likewise; the path
delay, from the path input to the path output. Every path net must start and end on a rail
(within SETTLE_TOL_FRAC of the supply) and cross each threshold once, and every side-output net
must end on a rail; anything else is an IcmilError, never a value.

Wires. A design with the comment line `// icmil-spef FILE` (tests/cases/wired_*.v) or a block's
path list with one (tests/cases/wired_*.paths, load_paths) has its nets' parasitics in that SPEF,
read by the reference's own reader (icmil.reference.spef) and checked against the module
(check_parasitics: each *D_NET a net of the module with exactly its pins and ports; every path
net and side-output net has one). In the SPICE run every net of a simulated instance that the
SPEF holds is its RC network (wire_lines): every *RES element a resistor and every *CAP element
a capacitor to ground, in ohm and farad, a coupling capacitor to ground on the node of the net
whose section lists it (as OpenSTA 3.1.0 reads SPEF by default); each instance pin sits on its
own node of the network (pin_node), the path input's ramp and the [sta] output load on the port
nodes. The driver of each net is the cell's transistor netlist of the kind run (plain .cdl or
extracted .sp) and each receiving pin the cell itself. Measured then per stage (points): the cell
delay from the stage's input pin to its output pin, the wire delay from its output pin to the pin
it drives on the path (the next stage's input pin, or the path output port; crossing
input_threshold_pct of that pin's edge, output_threshold_pct at the port), the slews at the input
pin, the output pin and that receiving pin, and the path input's wire (port to the first stage's
input pin); cell delays, wires and the input wire add up to the path delay.
"""
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import IcmilError
from .. import spec
from . import kitread, measure, sim, spef
from .cell import Thresholds, short_tiny_resistors

MIN_STAGES = 3
SETTLE_TOL_FRAC = 0.02          # a net counts as on its rail within 2 % of VDD
TSTOP_PER_STAGE_S = 100e-12     # first stop time: input ramp + this per stage + TAIL_S
TAIL_S = 100e-12                #   (doubled while a path net has not settled)
MAX_TSTOP_DOUBLINGS = 4
TEMPLATE = "reference_path.sp"

_ID = r"[A-Za-z_][A-Za-z0-9_]*"
CONSTANTS = {"1'b0": 0, "1'b1": 1}     # Verilog constants a pin may be tied to
_HOLD_RE = re.compile(rf"^\s*//\s*icmil-hold\s+({_ID})\s+([01])\s*$")
_PATH_RE = re.compile(rf"^\s*//\s*icmil-path\s+({_ID})\s+({_ID})\s+({_ID})((?:\s+{_ID})*)\s*$")
_SPEF_RE = re.compile(r"^\s*//\s*icmil-spef\s+([A-Za-z0-9_.-]+)\s*$")


@dataclass
class Inst:
    name: str
    cell: str
    conns: dict                 # pin -> net


@dataclass
class Module:
    name: str
    ports: list
    inputs: list
    outputs: list
    instances: list


@dataclass
class Stage:
    inst: str
    cell: str
    in_pin: str
    out_pin: str
    in_net: str
    out_net: str
    side: dict = field(default_factory=dict)            # other input pin -> held value 0/1
    side_outputs: dict = field(default_factory=dict)    # other output pin -> its net


@dataclass
class Path_:
    name: str
    inp: str
    out: str
    via: list = field(default_factory=list)         # instance names given on the comment line
    stages: list = field(default_factory=list)      # Stage
    receivers: list = field(default_factory=list)   # (instance, pin, net): fan-out off the path
    pin_holds: dict = field(default_factory=dict)   # (instance, pin) -> 0/1: held pins (blocks)


@dataclass
class Design:
    file: str
    top: str
    module: Module
    holds: dict
    paths: list
    spef: str = None            # the SPEF file of a design with wires (its icmil-spef line)
    parasitics: object = None   # that file as the reference's own reader gives it (spef.Spef)
    netlist: str = None         # the Verilog file (a path design: the design file itself)
    block: bool = False         # paths of a block (a .paths file): held pins, see load_paths


# ---------------------------------------------------------------- Verilog --------------------

_NET = rf"(?:{_ID}(?:\[\d+\])?|\\\S+)"      # a name, a bit of a bus, or an escaped name
_DECL = rf"(?:{_ID}|\\[^\s,]+)"               # a declared name: plain or escaped
_RANGE_RE = re.compile(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]")


def _net_name(text):
    """A net reference as the reader keeps it: an escaped name without its backslash, a bus bit
    as name[i] (no blanks)."""
    text = text.strip()
    if text.startswith("\\"):
        return text[1:]
    return re.sub(r"\s+", "", text)


def read_verilog(text, src):
    """The one module of a flat structural Verilog text (this reader's subset; anything else is
    an IcmilError naming it): `module NAME (ports);`, `input`, `output` and `wire` declarations
    of scalar names or of buses `[msb:lsb]` (each bit the net name[i]), cell instances
    `CELL inst (.PIN(net), ...);` with a net, a bus bit, an escaped name `\\name ` or 1'b0/1'b1."""
    body = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    body = re.sub(r"//[^\n]*", " ", body)
    m = re.fullmatch(rf"\s*module\s+({_ID})\s*\(([^)]*)\)\s*;(.*)\bendmodule\s*", body, re.S)
    if not m:
        raise IcmilError(f"{src}: not one `module NAME (ports); ... endmodule` block")
    name, ports_text, stmts = m.groups()
    ports = [p.strip() for p in ports_text.split(",")] if ports_text.strip() else []
    for p in ports:
        if not re.fullmatch(_ID, p):
            raise IcmilError(f"{src}: cannot read port {p!r} (plain names only)")
    inputs, outputs, wires, insts = [], [], [], []
    bases = {}                                  # declared name -> its nets (a bus: every bit)
    for s in (" ".join(x.split()) for x in stmts.split(";")):
        if not s:
            continue
        d = re.fullmatch(rf"(input|output|wire)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*"
                         rf"({_DECL}(?:\s*,\s*{_DECL})*)", s)
        if d:
            for n in (_net_name(x) for x in d.group(3).split(",")):
                if d.group(2):
                    a, b = map(int, _RANGE_RE.fullmatch(d.group(2)).groups())
                    step = -1 if a >= b else 1
                    bits = [f"{n}[{i}]" for i in range(a, b + step, step)]
                else:
                    bits = [n]
                if n in bases and d.group(1) != "wire":
                    raise IcmilError(f"{src}: {n} declared twice")
                bases.setdefault(n, bits)
                {"input": inputs, "output": outputs, "wire": wires}[d.group(1)].extend(bits)
            continue
        c = re.fullmatch(rf"({_ID})\s+({_NET})\s*\((.*)\)", s)
        if not c or c.group(1) in ("module", "assign", "input", "output", "wire", "inout", "reg"):
            raise IcmilError(f"{src}: cannot read statement {s[:100]!r}")
        inst_name = _net_name(c.group(2))
        conns = {}
        for part in c.group(3).split(","):
            pm = re.fullmatch(rf"\s*\.({_ID})\s*\(\s*({_NET}|1'b[01])\s*\)\s*", part)
            if not pm:
                raise IcmilError(f"{src}: cannot read connection {part.strip()!r} of {inst_name} "
                                 f"(.PIN(net) with a plain net name, 1'b0 or 1'b1)")
            if pm.group(1) in conns:
                raise IcmilError(f"{src}: pin {pm.group(1)} of {inst_name} connected twice")
            conns[pm.group(1)] = _net_name(pm.group(2))
        insts.append(Inst(inst_name, c.group(1), conns))
    names = [i.name for i in insts]
    if len(set(names)) != len(names):
        raise IcmilError(f"{src}: an instance name is used twice")
    port_nets = [b for p in ports for b in bases.get(p, [p])]
    if sorted(port_nets) != sorted(inputs + outputs) or set(inputs) & set(outputs):
        raise IcmilError(f"{src}: ports {ports} are not the declared inputs {inputs} and "
                         f"outputs {outputs}")
    declared = set(inputs) | set(outputs) | set(wires)
    for i in insts:
        for n in i.conns.values():
            if n not in declared and n not in CONSTANTS:
                raise IcmilError(f"{src}: net {n} of {i.name} is not declared")
    lower = {}
    for n in declared:
        if lower.setdefault(n.lower(), n) != n:
            raise IcmilError(f"{src}: nets {n} and {lower[n.lower()]} differ only in case "
                             f"(one SPICE node)")
    return Module(name, port_nets, inputs, outputs, insts)


# ---------------------------------------------------------------- design ---------------------

def _roles(cell, cache):
    """(inputs, outputs) of a cell by pin name, read from the kit's plain netlist."""
    if cell not in cache:
        ins, outs = kitread.port_roles(cell)
        cache[cell] = (set(ins), set(outs))
    return cache[cell]


def _check_pins(inst, roles, where):
    ins, outs = roles
    if set(inst.conns) != ins | outs:
        raise IcmilError(f"{where}: {inst.name} ({inst.cell}) connects pins {sorted(inst.conns)}; "
                         f"the kit netlist has {sorted(ins | outs)}")


def held_value(holds, p, inst, pin, net):
    """The value a held pin is held at (a held pin of path p, else its net's held port or
    constant), or None."""
    v = p.pin_holds.get((inst, pin))
    return holds.get(net) if v is None else v


def trace(mod, holds, p, roles, where):
    """The stages of path p (list of Stage): the chains of instances from p.inp to p.out; exactly
    one, or the one whose instances are p.via."""
    inst_by = {i.name: i for i in mod.instances}
    for n in p.via:
        if n not in inst_by:
            raise IcmilError(f"{where}: path {p.name} names instance {n}, which the module lacks")
    chains = []
    via = set(p.via)        # named instances: the chains through them only

    def walk(net, chain, seen):
        if net == p.out:
            chains.append(list(chain))
            return
        if len(chains) > 50:
            return
        for inst in mod.instances:
            if via and inst.name not in via:
                continue
            ins, outs = roles(inst.cell)
            for pin in sorted(ins):
                if inst.conns.get(pin) != net or inst.name in seen:
                    continue
                for out_pin in sorted(outs):
                    onet = inst.conns[out_pin]
                    chain.append(Stage(inst.name, inst.cell, pin, out_pin, net, onet))
                    walk(onet, chain, seen | {inst.name})
                    chain.pop()

    walk(p.inp, [], frozenset())
    if p.via:
        chains = [c for c in chains if [s.inst for s in c] == p.via]
        if not chains:
            raise IcmilError(f"{where}: path {p.name}: the named instances {' '.join(p.via)} are "
                             f"not a chain from {p.inp} to {p.out}")
        if len(chains) > 1:
            raise IcmilError(f"{where}: path {p.name}: {len(chains)} chains through the named "
                             f"instances {' '.join(p.via)} lead from {p.inp} to {p.out} on other "
                             f"pins (reconvergence is not timed here)")
    elif len(chains) != 1:
        raise IcmilError(f"{where}: path {p.name}: {len(chains)} chains of instances lead from "
                         f"{p.inp} to {p.out} (one expected; name the path's instances on its "
                         f"icmil-path line)")
    stages = chains[0]
    for s in stages:
        inst = inst_by[s.inst]
        ins, outs = roles(inst.cell)
        for q in sorted(ins):
            n = inst.conns[q]
            if q == s.in_pin:
                continue
            v = held_value(holds, p, s.inst, q, n)
            if v is None:
                raise IcmilError(f"{where}: path {p.name}: side input {s.inst}/{q} is on net {n}, "
                                 f"not on a held primary input or a constant"
                                 + (" and not a held pin" if p.pin_holds else ""))
            s.side[q] = v
        s.side_outputs = {q: inst.conns[q] for q in sorted(outs) if q != s.out_pin}
    return stages


def side_nets(p):
    """The side-output nets of p's stages, in stage order."""
    return [n for s in p.stages for n in s.side_outputs.values()]


def receivers(mod, holds, p, roles, where, block=False):
    """(instance, pin, net) of every instance input on a loaded net (a path net or a stage's
    side-output net) that is not the path's own stage input; such an instance's other inputs must
    be held ports (in a block: held pins), and its outputs must be primary outputs or feed no
    cell (in a block they may feed cells: the run holds the receiver's output net's wires, not
    the cells it feeds)."""
    path_nets = [p.inp] + [s.out_net for s in p.stages]
    for s in p.stages:
        for q, n in s.side_outputs.items():
            if n in path_nets:
                raise IcmilError(f"{where}: path {p.name}: side output {s.inst}/{q} is on path net "
                                 f"{n} (reconvergence is not timed here)")
    loaded = path_nets + side_nets(p)
    on_path = {s.inst for s in p.stages}
    out = []
    for inst in mod.instances:
        ins, outs = roles(inst.cell)
        hits = [(q, inst.conns[q]) for q in sorted(ins) if inst.conns.get(q) in loaded]
        if inst.name in on_path:
            stage = next(s for s in p.stages if s.inst == inst.name)
            extra = [(q, n) for q, n in hits if q != stage.in_pin]
            if extra:
                what = "path" if extra[0][1] in path_nets else "side-output"
                raise IcmilError(f"{where}: path {p.name}: {inst.name}/{extra[0][0]} is on {what} "
                                 f"net {extra[0][1]} too (reconvergence is not timed here)")
            continue
        if not hits:
            continue
        if len(hits) > 1:
            raise IcmilError(f"{where}: path {p.name}: fan-out receiver {inst.name} has "
                             f"{len(hits)} inputs on path or side-output nets (one expected)")
        q, n = hits[0]
        for q2, n2 in inst.conns.items():
            if q2 in ins and q2 != q and held_value(holds, p, inst.name, q2, n2) is None:
                raise IcmilError(f"{where}: path {p.name}: fan-out receiver input {inst.name}/{q2} "
                                 f"is on net {n2}, not on a held primary input or a constant")
        for q2 in sorted(outs):
            n2 = inst.conns[q2]
            if n2 in loaded:
                raise IcmilError(f"{where}: path {p.name}: fan-out receiver {inst.name} drives "
                                 f"path or side-output net {n2}")
            fed = [i.name for i in mod.instances if any(
                i.conns.get(x) == n2 for x in roles(i.cell)[0])]
            if fed and not block:
                raise IcmilError(f"{where}: path {p.name}: net {n2} of fan-out receiver "
                                 f"{inst.name} feeds {', '.join(fed)}, which the path's SPICE run "
                                 f"would not hold (make it a primary output or leave it open)")
        out.append((inst.name, q, n))
    return out


def _check_drivers(mod, roles, where):
    """Each net driven by one instance output at most, and no primary input or constant driven."""
    driver = {}
    for inst in mod.instances:
        for q in sorted(roles(inst.cell)[1]):
            n = inst.conns[q]
            if n in CONSTANTS:
                raise IcmilError(f"{where}: output {inst.name}/{q} is tied to {n}")
            if n in mod.inputs:
                raise IcmilError(f"{where}: output {inst.name}/{q} drives primary input {n}")
            if n in driver:
                raise IcmilError(f"{where}: net {n} is driven by {driver[n]} and {inst.name}/{q}")
            driver[n] = f"{inst.name}/{q}"


def load_design(path):
    """Design of one path file: its held ports and its paths, each traced into stages. A file
    named *.paths is a block's path list (load_paths)."""
    path = Path(path)
    if not path.is_file():
        raise IcmilError(f"timed-path design not found: {path}")
    if path.suffix == ".paths":
        return load_paths(path)
    text = path.read_text()
    holds, paths, spef_file = {}, [], None
    for n, line in enumerate(text.splitlines(), 1):
        if not re.match(r"^\s*//\s*icmil-", line):
            continue
        m = _SPEF_RE.match(line)
        if m:
            if spef_file is not None:
                raise IcmilError(f"{path}:{n}: a second icmil-spef line")
            spef_file = path.parent / m.group(1)
            continue
        m = _HOLD_RE.match(line)
        if m:
            if m.group(1) in holds:
                raise IcmilError(f"{path}:{n}: {m.group(1)} held twice")
            holds[m.group(1)] = int(m.group(2))
            continue
        m = _PATH_RE.match(line)
        if m:
            paths.append(Path_(m.group(1), m.group(2), m.group(3), m.group(4).split()))
            continue
        raise IcmilError(f"{path}:{n}: cannot read {line.strip()!r} (// icmil-hold PORT 0|1, "
                         f"// icmil-path NAME INPUT OUTPUT [INSTANCE ...] or // icmil-spef FILE)")
    mod = read_verilog(text, str(path))
    if not paths:
        raise IcmilError(f"{path}: no // icmil-path line")
    names = [p.name for p in paths]
    if len(set(names)) != len(names):
        raise IcmilError(f"{path}: a path name is used twice")
    for port in holds:
        if port not in mod.inputs:
            raise IcmilError(f"{path}: held port {port} is not an input of {mod.name}")
    starts = set()
    for p in paths:
        if p.inp not in mod.inputs or p.inp in holds:
            raise IcmilError(f"{path}: path {p.name}: {p.inp} is not a free input of {mod.name}")
        if p.out not in mod.outputs:
            raise IcmilError(f"{path}: path {p.name}: {p.out} is not an output of {mod.name}")
        if p.inp in starts:
            raise IcmilError(f"{path}: input {p.inp} starts two paths")
        starts.add(p.inp)
    loose = [i for i in mod.inputs if i not in holds and i not in starts]
    if loose:
        raise IcmilError(f"{path}: input(s) {', '.join(loose)} neither held nor a path input")
    return _design(path, mod, holds, paths, spef_file, path, block=False)


_WORD = r"[^\s]+"


def load_paths(path):
    """Design of a block's path list: a file of comment lines only (blank lines and other `//`
    lines are skipped; anything else is an IcmilError):
      // icmil-netlist FILE                   the block's Verilog (read_verilog), next to the list
      // icmil-spef FILE                      its SPEF (optional)
      // icmil-path NAME INPUT OUTPUT INST... a path through the named instances, in order
      // icmil-hold-pin NAME INST PIN 0|1     an input pin held at 0 or 1 while path NAME runs: each
                                              side input of its stages and every other input of its
                                              fan-out receivers, none of them else
    In the SPICE run a held pin is on its own node driven by an ideal source (its net is not
    simulated unless another simulated pin is on it); OpenSTA holds it by set_case_analysis on
    the pin while it times that path. A fan-out receiver's output may feed cells of the block:
    the run holds its output net's wires, not those cells. Ports that start no path are left
    as they are; two paths may start at one input."""
    text = path.read_text()
    netlist, spef_file, paths, holds = None, None, [], []
    for n, line in enumerate(text.splitlines(), 1):
        t = line.split()
        if not t or (t[0].startswith("//") and not re.match(r"^//\s*icmil-", line.strip())):
            continue
        if t[0] != "//" or len(t) < 2:
            raise IcmilError(f"{path}:{n}: cannot read {line.strip()!r} (comment lines only)")
        key, args = t[1], t[2:]
        if key == "icmil-netlist" and len(args) == 1 and netlist is None:
            netlist = path.parent / args[0]
        elif key == "icmil-spef" and len(args) == 1 and spef_file is None:
            spef_file = path.parent / args[0]
        elif key == "icmil-path" and len(args) >= 3 + MIN_STAGES:
            paths.append(Path_(args[0], args[1], args[2], args[3:]))
        elif key == "icmil-hold-pin" and len(args) == 4 and args[3] in ("0", "1"):
            holds.append((n, args[0], args[1], args[2], int(args[3])))
        else:
            raise IcmilError(f"{path}:{n}: cannot read {line.strip()!r} (// icmil-netlist FILE, "
                             f"// icmil-spef FILE, // icmil-path NAME INPUT OUTPUT INST... with at "
                             f"least {MIN_STAGES} instances, // icmil-hold-pin NAME INST PIN 0|1; "
                             f"netlist and SPEF once)")
    if netlist is None:
        raise IcmilError(f"{path}: no // icmil-netlist line")
    if not netlist.is_file():
        raise IcmilError(f"{path}: netlist {netlist.name} of its icmil-netlist line not found")
    if not paths:
        raise IcmilError(f"{path}: no // icmil-path line")
    mod = read_verilog(netlist.read_text(), str(netlist))
    by_name = {p.name: p for p in paths}
    if len(by_name) != len(paths):
        raise IcmilError(f"{path}: a path name is used twice")
    insts = {i.name: i for i in mod.instances}
    for n, name, inst, pin, v in holds:
        if name not in by_name:
            raise IcmilError(f"{path}:{n}: hold of path {name}, which the list does not name")
        if inst not in insts or pin not in insts[inst].conns:
            raise IcmilError(f"{path}:{n}: {inst}/{pin} is not a pin of {mod.name}")
        if (inst, pin) in by_name[name].pin_holds:
            raise IcmilError(f"{path}:{n}: {inst}/{pin} held twice for path {name}")
        by_name[name].pin_holds[(inst, pin)] = v
    for p in paths:
        if p.inp not in mod.inputs:
            raise IcmilError(f"{path}: path {p.name}: {p.inp} is not an input of {mod.name}")
        if p.out not in mod.outputs:
            raise IcmilError(f"{path}: path {p.name}: {p.out} is not an output of {mod.name}")
    d = _design(path, mod, {}, paths, spef_file, netlist, block=True)
    cache = {}
    for p in d.paths:
        used = {(s.inst, q) for s in p.stages for q in s.side}
        for r_inst, r_pin, _net in p.receivers:
            ins, _outs = _roles(insts[r_inst].cell, cache)
            used |= {(r_inst, q) for q in ins if q != r_pin}
        stray = sorted(set(p.pin_holds) - used)
        if stray:
            raise IcmilError(f"{path}: path {p.name}: held pin(s) "
                             f"{', '.join('/'.join(x) for x in stray)} are no side input of its "
                             f"stages or its fan-out receivers")
    return d


def _design(path, mod, holds, paths, spef_file, netlist, block):
    """The Design: pins and drivers checked, each path traced with its fan-out receivers, and
    the SPEF read and checked against the module (check_parasitics)."""
    cache = {}

    def roles(cell):
        return _roles(cell, cache)

    for inst in mod.instances:
        _check_pins(inst, roles(inst.cell), str(netlist))
    _check_drivers(mod, roles, str(netlist))
    held = {**holds, **CONSTANTS}
    for p in paths:
        p.stages = trace(mod, held, p, roles, str(path))
        if len(p.stages) < MIN_STAGES:
            raise IcmilError(f"{path}: path {p.name} has {len(p.stages)} stages "
                             f"(at least {MIN_STAGES})")
        p.receivers = receivers(mod, held, p, roles, str(path), block=block)
    design = Design(str(path), mod.name, mod, holds, paths, netlist=str(netlist), block=block)
    if spef_file is not None:
        if not spef_file.is_file():
            raise IcmilError(f"{path}: SPEF file {spef_file.name} of its icmil-spef line not found")
        design.spef = str(spef_file)
        design.parasitics = spef.read(spef_file)
        check_parasitics(design)
    return design


# ---------------------------------------------------------------- wires ----------------------

def check_parasitics(design):
    """The SPEF fits the design: its *DESIGN is the module; each *D_NET is a net of the module
    whose *CONN section lists exactly the instance pins and ports the module connects to it, its
    elements on its own nodes and joined by its resistors (spef.check_net); every path net and
    side-output net of every path has a *D_NET (its wires are what the path is timed with)."""
    sp, mod = design.parasitics, design.module
    where = f"{design.file}: SPEF {Path(sp.file).name}"
    if sp.design != mod.name:
        raise IcmilError(f"{where}: *DESIGN {sp.design!r} is not the module {mod.name}")
    pins_of = {}
    for inst in mod.instances:
        for q, n in inst.conns.items():
            pins_of.setdefault(n, set()).add((inst.name, q))
    for name, net in sp.nets.items():
        if name in CONSTANTS or (name not in pins_of and name not in mod.ports):
            raise IcmilError(f"{where}: *D_NET {name} (line {net.line}) is not a net of {mod.name}")
        want_pins = pins_of.get(name, set())
        if len(set(net.pins)) != len(net.pins) or set(net.pins) != want_pins:
            raise IcmilError(f"{where}: *D_NET {name} (line {net.line}) connects "
                             f"{sorted('/'.join(x) for x in net.pins)}; the module connects "
                             f"{sorted('/'.join(x) for x in want_pins)} to it")
        want_ports = [name] if name in mod.ports else []
        if sorted(net.ports) != want_ports:
            raise IcmilError(f"{where}: *D_NET {name} (line {net.line}) has ports {net.ports}; "
                             f"the module {want_ports}")
        spef.check_net(net, where)
    for p in design.paths:
        for n in [p.inp] + [s.out_net for s in p.stages] + side_nets(p):
            if n not in sp.nets:
                raise IcmilError(f"{where}: path {p.name}: net {n} has no *D_NET")


def wired(design, net):
    """The SPEF's Net of `net` when the design has wires and the SPEF holds it, else None."""
    if design.parasitics is None:
        return None
    return design.parasitics.nets.get(net)


def point(design, inst, pin, net):
    """The measurement point of an instance pin: "inst/pin" on a net with wires, else the net."""
    return f"{inst}/{pin}" if wired(design, net) is not None else net


# ---------------------------------------------------------------- deck -----------------------

def _san(name):
    """A name as a part of a SPICE node: lower case, every character other than a-z, 0-9 and _
    written as _xHH (so that a[0] and a_0 stay apart)."""
    return re.sub(r"[^a-z0-9_]", lambda m: f"_x{ord(m.group(0)):02x}", name.lower())


def node(net):
    """The SPICE node of a net; a pin tied to 1'b1 or 1'b0 is on the VDD or ground node. On a
    net with wires it is the node of the net's port (the path input or output)."""
    if net in CONSTANTS:
        return "vdd_r" if CONSTANTS[net] else "vss_r"
    return "w_" + _san(net)


def pin_node(design, inst, pin, net):
    """The SPICE node of an instance pin: on a net with wires the pin's own node of the net's RC
    network, else the net's node."""
    if wired(design, net) is None:
        return node(net)
    return f"w_{_san(net)}__{_san(inst)}__{_san(pin)}"


def hold_node(inst, pin):
    """The SPICE node of a held pin (a block's path list): its own node, driven by a source."""
    return f"h_{_san(inst)}__{_san(pin)}"


def spef_node(design, net, nd):
    """The SPICE node of a node of the SPEF Net `net` (a port, an instance pin or <net>:<n>)."""
    kind = net.node_kind(nd)
    if kind == "port":
        return node(nd)
    left, right = spef.split_node(nd, net.delim)
    if kind == "pin":
        return pin_node(design, left, right, net.name)
    if kind == "internal":
        return f"w_{_san(net.name)}__{right}"
    raise IcmilError(f"{design.file}: SPEF node {nd} is not a node of net {net.name}")


def wire_lines(design, nets):
    """SPICE lines of the RC networks of `nets` (net names; those without a *D_NET are left
    out): every resistor of the net's *RES section and every capacitor of its *CAP section, in
    ohm and farad (the SPEF's units applied by the reader), each capacitor to ground (a coupling
    capacitor to ground on this net's node, as OpenSTA 3.1.0 reads it by default)."""
    out = []
    for k, name in enumerate(nets):
        net = wired(design, name)
        if net is None:
            continue
        out.append(f"* net {name}: SPEF *D_NET at line {net.line}, {len(net.res)} R, "
                   f"{len(net.caps)} C to ground, {len(net.couplings)} coupling C to ground")
        for j, (a, b, r) in enumerate(net.res, 1):
            out.append(f"RW{k}_{j} {spef_node(design, net, a)} {spef_node(design, net, b)} {r:.9g}")
        for j, (a, c) in enumerate(net.ground_caps(), 1):
            out.append(f"CW{k}_{j} {spef_node(design, net, a)} 0 {c:.9g}")
    return out


def sta_values():
    s = spec.load().get("sta")
    if not s:
        raise IcmilError("Icmil specification has no [sta] section")
    for k in ("input_transition_ps", "output_load_fF"):
        if not isinstance(s.get(k), (int, float)) or isinstance(s.get(k), bool):
            raise IcmilError(f"Icmil specification, [sta] has no numeric {k}")
    slew, load = float(s["input_transition_ps"]), float(s["output_load_fF"])
    if not (slew > 0 and load >= 0):
        raise IcmilError(f"Icmil specification, [sta]: unusable input_transition_ps {slew} or "
                         f"output_load_fF {load}")
    return slew * 1e-12, load * 1e-15


def simulated(design, p):
    """The instances of p's SPICE run: its stages and its fan-out receivers, in netlist order."""
    names = {s.inst for s in p.stages} | {r[0] for r in p.receivers}
    return [i for i in design.module.instances if i.name in names]


def points(design, p):
    """(points, probes) of path p. points: dict(inp, out, stages=[dict(inp, drv, recv)], side)
    naming what each measurement reads: the path input and output (their nets' port nodes), per
    stage its input pin, its output (driver) pin and the pin it drives on the path (the next
    stage's input pin, or the path output), and the side-output nets' driver pins. A point is
    "inst/pin" on a net with wires and the net's name elsewhere, so without wires the stage's
    input and output are its nets and recv is None (no wire to measure). probes: {point: SPICE
    node}, in that order: the path input, each stage's input and output, the path output, the
    side outputs."""
    has = design.parasitics is not None
    stages = []
    for k, s in enumerate(p.stages):
        if has:
            nxt = p.stages[k + 1] if k + 1 < len(p.stages) else None
            recv = point(design, nxt.inst, nxt.in_pin, nxt.in_net) if nxt else p.out
        else:
            recv = None
        stages.append(dict(inp=point(design, s.inst, s.in_pin, s.in_net),
                           drv=point(design, s.inst, s.out_pin, s.out_net), recv=recv))
    side = [point(design, s.inst, q, n) for s in p.stages for q, n in s.side_outputs.items()]
    pts = dict(inp=p.inp, out=p.out, stages=stages, side=side)
    probes = {p.inp: node(p.inp)}
    for s, st in zip(p.stages, stages):
        probes[st["inp"]] = pin_node(design, s.inst, s.in_pin, s.in_net)
        probes[st["drv"]] = pin_node(design, s.inst, s.out_pin, s.out_net)
    probes[p.out] = node(p.out)
    for s in p.stages:
        for q, n in s.side_outputs.items():
            probes[point(design, s.inst, q, n)] = pin_node(design, s.inst, q, n)
    return pts, probes


def deck(design, p, kind, env, th, rising, tstop, outfile):
    """(deck text, vectors) of one run of path p: the path input ramps up (rising) or down.
    vectors: the SPICE nodes of points(design, p)'s probes, in that order (without wires: the
    path nets, then the side-output nets). A design with wires (its SPEF) has, on every net of a
    simulated instance that the SPEF holds, that net's RC network (wire_lines), each instance pin
    on its own node of it."""
    slew_s, load_f = sta_values()
    insts = simulated(design, p)
    nets = {}
    for inst in insts:
        if inst.cell not in nets:
            nets[inst.cell] = short_tiny_resistors(kitread.read_cell(inst.cell, kind))
    lines, used, pin_held = [], [], []
    for inst in insts:
        nl = nets[inst.cell]
        by_upper = {k.upper(): (k, v) for k, v in inst.conns.items()}
        nodes = []
        for port in nl.ports:
            u = port.upper()
            if u == "VDD":
                nodes.append("vdd_r")
            elif u == "VSS":
                nodes.append("vss_r")
            elif u in by_upper:
                pin, net = by_upper[u]
                if (inst.name, pin) in p.pin_holds:
                    hn = hold_node(inst.name, pin)
                    nodes.append(hn)
                    pin_held.append(f"VHOLDP_{_san(inst.name)}__{_san(pin)} {hn} 0 "
                                    f"{env.vdd * p.pin_holds[(inst.name, pin)]:.9g}")
                    continue
                nodes.append(pin_node(design, inst.name, pin, net))
                if net not in used:
                    used.append(net)
            else:
                raise IcmilError(f"{design.file}: port {port} of {inst.name} ({inst.cell}, {kind} "
                                 f"netlist) is not connected")
        if len(by_upper) != len(nl.ports) - 2:
            raise IcmilError(f"{design.file}: {inst.name} connects pins {sorted(inst.conns)}; the "
                             f"{kind} netlist of {inst.cell} has ports {nl.ports}")
        lines.append(f"X{_san(inst.name)} {' '.join(nodes)} {nl.cell}")
    wires = wire_lines(design, [n for n in used if n not in CONSTANTS])
    names = {}
    for ln in lines + wires:
        if ln.startswith("*"):
            continue
        for nd in (ln.split()[1:-1] if ln.startswith("X") else ln.split()[1:3]):
            if nd != "0":
                names.setdefault(nd.lower(), set()).add(nd)
    clash = [sorted(v) for v in names.values() if len(v) > 1]
    if clash:
        raise IcmilError(f"{design.file}: SPICE nodes {clash[0]} differ only in case")
    held = [f"VHOLD_{_san(port)} {node(port)} 0 {env.vdd * v:.9g}"
            for port, v in design.holds.items() if port in used] + pin_held
    loads = [f"CLOAD_{_san(n)} {node(n)} 0 {load_f:.9g}" for n in design.module.outputs
             if n in used]
    v0, v1 = (0.0, env.vdd) if rising else (env.vdd, 0.0)
    ramp = th.ramp_time(slew_s, rising)
    _pts, probes = points(design, p)
    vectors = [f"v({nd})" for nd in probes.values()]
    text = sim.template(TEMPLATE).format(
        design=Path(design.file).name, path=p.name, kind=kind, edge="rise" if rising else "fall",
        model_card=env.model_card, temp_c=f"{env.temp_c:g}",
        netlist="".join(nets[c].text for c in sorted(nets)), vdd=f"{env.vdd:.9g}",
        in_net=node(p.inp), pwl=sim.pwl(v0, v1, sim.T0_S, ramp), held_sources="\n".join(held),
        instances="\n".join(lines + wires),
        loads="\n".join(loads), tstep=f"{sim.TMAX_S:.6g}",
        tstop=f"{tstop:.9g}", tmax=f"{sim.TMAX_S:.6g}", outfile=outfile,
        vectors=" ".join(vectors))
    return sim.with_aids(text), vectors


# ---------------------------------------------------------------- measurement ----------------

def _level(v, vdd, what):
    if abs(v) <= SETTLE_TOL_FRAC * vdd:
        return 0
    if abs(v - vdd) <= SETTLE_TOL_FRAC * vdd:
        return 1
    raise IcmilError(f"{what}: {v:.4g} V is not within {SETTLE_TOL_FRAC:.0%} of a rail")


def measure_path(t, waves, p, vdd, th, what, pts=None):
    """Per-stage delays and slews of one run (t in s, waves {point: volts}, pts as points()
    gives them; None: the path's nets, no wires); every point must start and end on a rail and
    switch once. Per stage: delay_s, its input pin crossing input_threshold_pct to its output pin
    crossing output_threshold_pct of their edges (the cell's delay); in_slew_s and out_slew_s at
    those pins; with wires, wire_s, from the output pin's crossing to the crossing of the pin it
    drives on the path (input_threshold_pct of that pin's edge; output_threshold_pct at the path
    output, as for the path delay), and recv_slew_s, the slew there (None without wires).
    Returns dict(stages=[...], delay_s (path input to path output), out_rising, in_slew_s,
    in_wire_s (path input port to the first stage's input pin; None without wires))."""
    if pts is None:
        pts = dict(inp=p.inp, out=p.out, side=[],
                   stages=[dict(inp=s.in_net, drv=s.out_net, recv=None) for s in p.stages])
    keys = [pts["inp"]] + [x for st in pts["stages"] for x in (st["inp"], st["drv"])] + [pts["out"]]
    keys = list(dict.fromkeys(keys))
    rising = {}
    for n in keys:
        a = _level(waves[n][0], vdd, f"{what}: {_what(n)} at the start")
        b = _level(waves[n][-1], vdd, f"{what}: {_what(n)} at the end")
        if a == b:
            raise IcmilError(f"{what}: {_what(n)} does not switch (starts and ends at {a})")
        rising[n] = b == 1

    def cross(n, pct):
        return measure.edge_time(t, waves[n], vdd * pct / 100.0, rising[n], f"{what}: {_what(n)}")

    def slew(n):
        lo, hi = th.slew_levels(rising[n])
        return measure.transition_time(t, waves[n], lo * vdd, hi * vdd, rising[n],
                                       f"{what}: {_what(n)}") / th.derate

    def in_pct(n):
        return th.input_rise if rising[n] else th.input_fall

    def out_pct(n):
        return th.output_rise if rising[n] else th.output_fall

    rows = []
    for k, (s, st) in enumerate(zip(p.stages, pts["stages"])):
        t_in = cross(st["inp"], in_pct(st["inp"]))
        t_out = cross(st["drv"], out_pct(st["drv"]))
        row = dict(stage=k + 1, inst=s.inst, cell=s.cell, arc=f"{s.in_pin}->{s.out_pin}",
                   side=dict(s.side), in_edge="rise" if rising[st["inp"]] else "fall",
                   out_edge="rise" if rising[st["drv"]] else "fall",
                   in_slew_s=slew(st["inp"]), delay_s=t_out - t_in, out_slew_s=slew(st["drv"]),
                   wire_s=None, recv_slew_s=None)
        r = st.get("recv")
        if r is not None:
            if rising[r] != rising[st["drv"]]:
                raise IcmilError(f"{what}: {_what(r)} and {_what(st['drv'])} of one net switch "
                                 f"the opposite ways")
            pct = out_pct(r) if r == pts["out"] else in_pct(r)
            row.update(wire_s=cross(r, pct) - t_out, recv_slew_s=slew(r))
        rows.append(row)
    t0 = cross(pts["inp"], in_pct(pts["inp"]))
    t1 = cross(pts["out"], out_pct(pts["out"]))
    in_wire = None
    if pts["stages"] and pts["stages"][0].get("recv") is not None:
        first = pts["stages"][0]["inp"]
        if rising[first] != rising[pts["inp"]]:
            raise IcmilError(f"{what}: {_what(first)} and {_what(pts['inp'])} of one net switch "
                             f"the opposite ways")
        in_wire = cross(first, in_pct(first)) - t0
    return dict(stages=rows, delay_s=t1 - t0, out_rising=rising[pts["out"]],
                in_slew_s=slew(pts["inp"]), in_wire_s=in_wire)


def _what(point_name):
    return f"pin {point_name}" if "/" in point_name else f"net {point_name}"


def stop_time(t):
    """The stop time at or after t that lies half-way between two multiples of the largest time
    step. With stop times on a multiple of it, ngspice 45 ended several settled path runs with
    "Timestep too small" at the stop time itself; half-way ones ended cleanly."""
    return (math.ceil(t / sim.TMAX_S - 0.5 - 1e-9) + 0.5) * sim.TMAX_S


def run_path(design, p, kind, corner, header, run_root, rising):
    """One ngspice run of path p for one input edge, in run_root/<top>_<path>_<edge>/.
    header: the Liberty header (thresholds, nom_voltage, nom_temperature)."""
    from . import judge
    t_start = time.monotonic()
    env = sim.env_for(corner)
    judge.check_corner(header, env)
    th = Thresholds.from_header(header)
    slew_s, _ = sta_values()
    edge = "rise" if rising else "fall"
    what = f"{Path(design.file).name} path {p.name} {kind} input {edge}"
    ramp = th.ramp_time(slew_s, rising)
    tstop = sim.T0_S + ramp + TSTOP_PER_STAGE_S * len(p.stages) + TAIL_S
    run_dir = Path(run_root) / sim.safe_name(f"{design.top}_{p.name}_{edge}")
    for _ in range(MAX_TSTOP_DOUBLINGS + 1):
        tstop = stop_time(tstop)
        text, vectors = deck(design, p, kind, env, th, rising, tstop, "wave.txt")
        out = sim.run_deck(text, run_dir, "wave.txt", env=env)
        data = measure.read_wrdata(out, vectors)
        pts, probes = points(design, p)
        waves = {n: data[v] for n, v in zip(probes, vectors)}
        if all(abs(w[-1] - round(w[-1] / env.vdd) * env.vdd) <= SETTLE_TOL_FRAC * env.vdd
               for w in waves.values()):
            break
        tstop *= 2
    else:
        raise IcmilError(f"{what}: path and side-output nets not settled by {tstop * 1e12:.4g} ps")
    for n in pts["side"]:
        _level(waves[n][-1], env.vdd, f"{what}: side output {_what(n)} at the end")
    r = measure_path(data["time"], waves, p, env.vdd, th, what, pts)
    r.update(deck=str(run_dir / "deck.sp"), tstop_s=tstop,
             seconds=round(time.monotonic() - t_start, 2))
    return r
