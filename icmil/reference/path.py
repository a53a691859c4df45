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
"""
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import IcmilError
from .. import spec
from . import kitread, measure, sim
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


@dataclass
class Design:
    file: str
    top: str
    module: Module
    holds: dict
    paths: list


# ---------------------------------------------------------------- Verilog --------------------

def read_verilog(text, src):
    """The one module of a flat structural Verilog text (this reader's subset; anything else is
    an IcmilError naming it)."""
    body = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    body = re.sub(r"//[^\n]*", " ", body)
    m = re.fullmatch(rf"\s*module\s+({_ID})\s*\(([^)]*)\)\s*;(.*)\bendmodule\s*", body, re.S)
    if not m:
        raise IcmilError(f"{src}: not one `module NAME (ports); ... endmodule` block")
    name, ports_text, stmts = m.groups()
    ports = [p.strip() for p in ports_text.split(",")] if ports_text.strip() else []
    for p in ports:
        if not re.fullmatch(_ID, p):
            raise IcmilError(f"{src}: cannot read port {p!r} (scalar names only)")
    inputs, outputs, wires, insts = [], [], [], []
    for s in (" ".join(x.split()) for x in stmts.split(";")):
        if not s:
            continue
        d = re.fullmatch(rf"(input|output|wire)\s+({_ID}(?:\s*,\s*{_ID})*)", s)
        if d:
            names = [n.strip() for n in d.group(2).split(",")]
            {"input": inputs, "output": outputs, "wire": wires}[d.group(1)].extend(names)
            continue
        c = re.fullmatch(rf"({_ID})\s+({_ID})\s*\((.*)\)", s)
        if not c or c.group(1) in ("module", "assign", "input", "output", "wire", "inout", "reg"):
            raise IcmilError(f"{src}: cannot read statement {s[:100]!r}")
        conns = {}
        for part in c.group(3).split(","):
            pm = re.fullmatch(rf"\s*\.({_ID})\s*\(\s*({_ID}|1'b[01])\s*\)\s*", part)
            if not pm:
                raise IcmilError(f"{src}: cannot read connection {part.strip()!r} of {c.group(2)} "
                                 f"(.PIN(net) with a plain net name, 1'b0 or 1'b1)")
            if pm.group(1) in conns:
                raise IcmilError(f"{src}: pin {pm.group(1)} of {c.group(2)} connected twice")
            conns[pm.group(1)] = pm.group(2)
        insts.append(Inst(c.group(2), c.group(1), conns))
    names = [i.name for i in insts]
    if len(set(names)) != len(names):
        raise IcmilError(f"{src}: an instance name is used twice")
    if sorted(ports) != sorted(inputs + outputs) or set(inputs) & set(outputs):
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
    return Module(name, ports, inputs, outputs, insts)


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


def trace(mod, holds, p, roles, where):
    """The stages of path p (list of Stage): the chains of instances from p.inp to p.out; exactly
    one, or the one whose instances are p.via."""
    inst_by = {i.name: i for i in mod.instances}
    for n in p.via:
        if n not in inst_by:
            raise IcmilError(f"{where}: path {p.name} names instance {n}, which the module lacks")
    chains = []

    def walk(net, chain, seen):
        if net == p.out:
            chains.append(list(chain))
            return
        if len(chains) > 50:
            return
        for inst in mod.instances:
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
            if n not in holds:
                raise IcmilError(f"{where}: path {p.name}: side input {s.inst}/{q} is on net {n}, "
                                 f"not on a held primary input or a constant")
            s.side[q] = holds[n]
        s.side_outputs = {q: inst.conns[q] for q in sorted(outs) if q != s.out_pin}
    return stages


def side_nets(p):
    """The side-output nets of p's stages, in stage order."""
    return [n for s in p.stages for n in s.side_outputs.values()]


def receivers(mod, holds, p, roles, where):
    """(instance, pin, net) of every instance input on a loaded net (a path net or a stage's
    side-output net) that is not the path's own stage input; such an instance's other inputs must
    be held ports, and its outputs must be primary outputs or feed no cell."""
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
            if q2 in ins and q2 != q and n2 not in holds:
                raise IcmilError(f"{where}: path {p.name}: fan-out receiver input {inst.name}/{q2} "
                                 f"is on net {n2}, not on a held primary input or a constant")
        for q2 in sorted(outs):
            n2 = inst.conns[q2]
            if n2 in loaded:
                raise IcmilError(f"{where}: path {p.name}: fan-out receiver {inst.name} drives "
                                 f"path or side-output net {n2}")
            fed = [i.name for i in mod.instances if any(
                i.conns.get(x) == n2 for x in roles(i.cell)[0])]
            if fed:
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
    """Design of one path file: its held ports and its paths, each traced into stages."""
    path = Path(path)
    if not path.is_file():
        raise IcmilError(f"timed-path design not found: {path}")
    text = path.read_text()
    holds, paths = {}, []
    for n, line in enumerate(text.splitlines(), 1):
        if not re.match(r"^\s*//\s*icmil-", line):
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
        raise IcmilError(f"{path}:{n}: cannot read {line.strip()!r} (// icmil-hold PORT 0|1 or "
                         f"// icmil-path NAME INPUT OUTPUT [INSTANCE ...])")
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
    cache = {}

    def roles(cell):
        return _roles(cell, cache)

    for inst in mod.instances:
        _check_pins(inst, roles(inst.cell), str(path))
    _check_drivers(mod, roles, str(path))
    held = {**holds, **CONSTANTS}
    for p in paths:
        p.stages = trace(mod, held, p, roles, str(path))
        if len(p.stages) < MIN_STAGES:
            raise IcmilError(f"{path}: path {p.name} has {len(p.stages)} stages "
                             f"(at least {MIN_STAGES})")
        p.receivers = receivers(mod, held, p, roles, str(path))
    return Design(str(path), mod.name, mod, holds, paths)


# ---------------------------------------------------------------- deck -----------------------

def node(net):
    """The SPICE node of a net; a pin tied to 1'b1 or 1'b0 is on the VDD or ground node."""
    if net in CONSTANTS:
        return "vdd_r" if CONSTANTS[net] else "vss_r"
    return "w_" + net.lower()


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


def deck(design, p, kind, env, th, rising, tstop, outfile):
    """(deck text, vectors) of one run of path p: the path input ramps up (rising) or down.
    vectors: the path nets, then the side-output nets."""
    slew_s, load_f = sta_values()
    insts = simulated(design, p)
    nets = {}
    for inst in insts:
        if inst.cell not in nets:
            nets[inst.cell] = short_tiny_resistors(kitread.read_cell(inst.cell, kind))
    lines, used = [], set()
    for inst in insts:
        nl = nets[inst.cell]
        by_upper = {k.upper(): v for k, v in inst.conns.items()}
        nodes = []
        for port in nl.ports:
            u = port.upper()
            if u == "VDD":
                nodes.append("vdd_r")
            elif u == "VSS":
                nodes.append("vss_r")
            elif u in by_upper:
                nodes.append(node(by_upper[u]))
                used.add(by_upper[u])
            else:
                raise IcmilError(f"{design.file}: port {port} of {inst.name} ({inst.cell}, {kind} "
                                 f"netlist) is not connected")
        if len(by_upper) != len(nl.ports) - 2:
            raise IcmilError(f"{design.file}: {inst.name} connects pins {sorted(inst.conns)}; the "
                             f"{kind} netlist of {inst.cell} has ports {nl.ports}")
        lines.append(f"X{inst.name} {' '.join(nodes)} {nl.cell}")
    held = [f"VHOLD_{port} {node(port)} 0 {env.vdd * v:.9g}" for port, v in design.holds.items()
            if port in used]
    loads = [f"CLOAD_{n} {node(n)} 0 {load_f:.9g}" for n in design.module.outputs if n in used]
    v0, v1 = (0.0, env.vdd) if rising else (env.vdd, 0.0)
    ramp = th.ramp_time(slew_s, rising)
    path_nets = [p.inp] + [s.out_net for s in p.stages]
    vectors = [f"v({node(n)})" for n in path_nets + side_nets(p)]
    text = sim.template(TEMPLATE).format(
        design=Path(design.file).name, path=p.name, kind=kind, edge="rise" if rising else "fall",
        model_card=env.model_card, temp_c=f"{env.temp_c:g}",
        netlist="".join(nets[c].text for c in sorted(nets)), vdd=f"{env.vdd:.9g}",
        in_net=node(p.inp), pwl=sim.pwl(v0, v1, sim.T0_S, ramp), held_sources="\n".join(held),
        instances="\n".join(lines), loads="\n".join(loads), tstep=f"{sim.TMAX_S:.6g}",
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


def measure_path(t, waves, p, vdd, th, what):
    """Per-stage delay and slews of one run (t in s, waves {net: volts}); every path net must
    start and end on a rail and switch once. Returns dict(stages=[...], delay_s, out_rising,
    in_slew_s)."""
    nets = [p.inp] + [s.out_net for s in p.stages]
    rising = {}
    for n in nets:
        a = _level(waves[n][0], vdd, f"{what}: net {n} at the start")
        b = _level(waves[n][-1], vdd, f"{what}: net {n} at the end")
        if a == b:
            raise IcmilError(f"{what}: net {n} does not switch (starts and ends at {a})")
        rising[n] = b == 1

    def cross(n, pct):
        return measure.edge_time(t, waves[n], vdd * pct / 100.0, rising[n], f"{what}: net {n}")

    def slew(n):
        lo, hi = th.slew_levels(rising[n])
        return measure.transition_time(t, waves[n], lo * vdd, hi * vdd, rising[n],
                                       f"{what}: net {n}") / th.derate

    def in_pct(n):
        return th.input_rise if rising[n] else th.input_fall

    def out_pct(n):
        return th.output_rise if rising[n] else th.output_fall

    rows = []
    for k, s in enumerate(p.stages):
        t_in = cross(s.in_net, in_pct(s.in_net))
        t_out = cross(s.out_net, out_pct(s.out_net))
        rows.append(dict(stage=k + 1, inst=s.inst, cell=s.cell, arc=f"{s.in_pin}->{s.out_pin}",
                         side=dict(s.side), in_edge="rise" if rising[s.in_net] else "fall",
                         out_edge="rise" if rising[s.out_net] else "fall",
                         in_slew_s=slew(s.in_net), delay_s=t_out - t_in, out_slew_s=slew(s.out_net)))
    t0 = cross(p.inp, in_pct(p.inp))
    t1 = cross(p.out, out_pct(p.out))
    return dict(stages=rows, delay_s=t1 - t0, out_rising=rising[p.out], in_slew_s=slew(p.inp))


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
        nets = [p.inp] + [s.out_net for s in p.stages] + side_nets(p)
        waves = {n: data[v] for n, v in zip(nets, vectors)}
        if all(abs(w[-1] - round(w[-1] / env.vdd) * env.vdd) <= SETTLE_TOL_FRAC * env.vdd
               for w in waves.values()):
            break
        tstop *= 2
    else:
        raise IcmilError(f"{what}: path and side-output nets not settled by {tstop * 1e12:.4g} ps")
    for n in side_nets(p):
        _level(waves[n][-1], env.vdd, f"{what}: side-output net {n} at the end")
    r = measure_path(data["time"], waves, p, env.vdd, th, what)
    r.update(deck=str(run_dir / "deck.sp"), tstop_s=tstop,
             seconds=round(time.monotonic() - t_start, 2))
    return r
