"""The calculator's own SPEF reader (IEEE 1481 Standard Parasitic Exchange Format), the subset the
flow's extractor (OpenRCX) writes, and the reduction of a net's RC tree to what the delay
calculator (icmil/calc.py) uses.

Read: the header (*SPEF, *DESIGN, *DATE, *VENDOR, *PROGRAM, *VERSION, *DESIGN_FLOW, *DIVIDER,
*DELIMITER, *BUS_DELIMITER, *T_UNIT, *C_UNIT, *R_UNIT, *L_UNIT; the four units are required),
*NAME_MAP (*<index> <name>), *POWER_NETS / *GROUND_NETS, *PORTS (<port> <I|O|B> [attributes]) and
one *D_NET <net> <total> per net with *CONN (*P <port> <dir> / *I <instance><delimiter><pin>
<dir>, with the attributes *C x y, *L cap, *S r f, *D cell), *CAP (<id> <node> <cap>: a ground
capacitor; <id> <node> <node> <cap>: a coupling capacitor), *RES (<id> <node> <node> <res>) and
*END. Comments (// to the end of a line) are dropped. Anything else (*R_NET, *D_PNET, *INDUC,
min:typ:max triplets, a *DESIGN_FLOW PIN_CAP other than NONE, a line that does not read, a
*D_NET without *END, a node of another net in a ground capacitor or resistor, a name-map index not
defined) is an IcmilError naming the file and line: nothing unread is passed over.

Units: every value is converted to fF, ohm and ps from the header's *C_UNIT (PF, FF), *R_UNIT
(OHM, KOHM) and *T_UNIT (NS, PS) with their multipliers (the flow writes 1 NS, 1 PF, 1 OHM).
Names: a name-map index is replaced by its name; a backslash escape is dropped (d\\[0\\] and d[0]
are the same name); a node is a port (<port>), an instance pin (<instance><delimiter><pin>, the
instance named in the net's *CONN) or an internal node of the net (<net><delimiter><number>).

Coupling capacitors: each is grounded at full value (factor 1) on the node(s) it joins that belong
to the net whose section lists it, and counted once for every section that lists it (the SPEF
lists one in the sections of both nets it joins, so each net carries it once). This is what
OpenSTA 3.1.0's read_spef does by default (without -keep_capacitive_coupling; the coupling
reduction factor 1.0), read in its SpefReader (makeCapacitor of two nodes) and measured with
tests/cases/spef_small.spef: report_dcalc under lumped_cap gives net n2 4.858375 fF for a
falling output at -max = its ground capacitors 2.84 fF + the coupling capacitor to n3 0.12 fF +
its receivers' fall_capacitance 1.898375 fF. A coupling capacitor that joins no node of the net
whose section lists it is an error (OpenSTA would drop it silently).

Reduction (Net.tree, RCTree): from the driver's node through the resistors, every node reached
once (a resistor loop, or a node or receiver no resistor path reaches, is an error: OpenSTA's
reduction would skip part of the net). The downstream capacitance of each node (its capacitors
and the pin capacitances placed on it), the Elmore delay to each receiver (sum over the path of
resistance times the capacitance downstream of it) and the driving-point admittance moments
y1, y2, y3 give the pi model of P. R. O'Brien and T. L. Savarino ("Modeling the driving-point
characteristic of resistive interconnect for accurate delay estimation", ICCAD 1989):
c_far = y2^2 / y3, c_near = y1 - c_far, r_pi = -y3^2 / y2^3 (c_near = y1 and no resistance
when y2 = y3 = 0).

CLI: python -m icmil.spef FILE   (prints the nets with their capacitance and resistance)
"""
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import IcmilError

CAP_TO_FF = {"PF": 1000.0, "FF": 1.0}
RES_TO_OHM = {"OHM": 1.0, "KOHM": 1000.0}
TIME_TO_PS = {"NS": 1000.0, "PS": 1.0}
IND_UNITS = ("HENRY", "MH", "UH")
HEADER_KEYS = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
               "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
REQUIRED = ("*SPEF", "*DIVIDER", "*DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT")
NOT_READ = ("*R_NET", "*D_PNET", "*R_PNET", "*INDUC", "*DEFINE", "*PDEFINE", "*VARIATION_PARAMETERS")
DIRECTIONS = ("I", "O", "B")
_NUM_RE = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def unescape(name):
    """A SPEF name without its backslash escapes (d\\[0\\] -> d[0])."""
    return re.sub(r"\\(.)", r"\1", name)


@dataclass(frozen=True)
class Node:
    """A node of a net's RC network: kind 'port' (name), 'pin' (instance, pin) or 'int' (net, id)."""
    kind: str
    name: str
    sub: str = ""

    def __str__(self):
        return {"port": self.name, "pin": f"{self.name}/{self.sub}",
                "int": f"{self.name}:{self.sub}"}[self.kind]


@dataclass
class Conn:
    kind: str           # 'P' (a port of the design) or 'I' (an instance pin)
    node: Node
    direction: str      # 'I', 'O' or 'B'
    line: int


@dataclass
class Net:
    name: str
    total_fF: float                                 # the *D_NET line's total (not used by OpenSTA)
    line: int
    conns: list = field(default_factory=list)       # [Conn]
    ground: list = field(default_factory=list)      # [(Node, fF, line)]
    coupling: list = field(default_factory=list)    # [(Node, Node, fF, line)] as listed here
    res: list = field(default_factory=list)         # [(Node, Node, ohm, line)]

    def owns(self, node):
        """The node belongs to this net: an internal node of it, or a port or pin of its *CONN."""
        if node.kind == "int":
            return node.name == self.name
        return any(c.node == node for c in self.conns)

    def node_caps(self):
        """{Node: fF}: ground capacitors, and each coupling capacitor listed here grounded at full
        value on the node(s) of this net it joins (see the module text)."""
        caps = {}
        for n, c, _ in self.ground:
            caps[n] = caps.get(n, 0.0) + c
        for n1, n2, c, line in self.coupling:
            own = [n for n in (n1, n2) if self.owns(n)]
            if not own:
                raise IcmilError(f"line {line}: coupling capacitor of net {self.name} joins no "
                                 f"node of the net ({n1}, {n2})")
            for n in own:
                caps[n] = caps.get(n, 0.0) + c
        return caps

    def wire_fF(self):
        """The net's wire capacitance: every ground capacitor and every coupling capacitor its
        section lists (grounded, factor 1)."""
        return sum(self.node_caps().values())

    def drivers(self):
        """Nodes that drive the net: output instance pins and input ports (ports of direction I)."""
        return [c.node for c in self.conns
                if (c.kind == "I" and c.direction in ("O", "B"))
                or (c.kind == "P" and c.direction in ("I", "B"))]

    def tree(self, driver, pin_caps=None):
        """The RC tree from node `driver` (RCTree); pin_caps {Node: fF} are added on their nodes."""
        return RCTree(self, driver, pin_caps or {})


class RCTree:
    """A net's RC network walked from its driver: downstream capacitance, Elmore delays, the
    O'Brien/Savarino pi model (module text). Capacitance in fF, resistance in ohm, Elmore in ps."""

    def __init__(self, net, driver, pin_caps):
        self.net, self.driver = net, driver
        caps = net.node_caps()
        for n, c in pin_caps.items():
            caps[n] = caps.get(n, 0.0) + c
        adj = {}
        for idx, (n1, n2, r, line) in enumerate(net.res):
            if n1 == n2:
                raise IcmilError(f"line {line}: resistor of net {net.name} from {n1} to itself")
            adj.setdefault(n1, []).append((n2, r, line, idx))
            adj.setdefault(n2, []).append((n1, r, line, idx))
        nodes = set(caps) | set(adj) | {c.node for c in net.conns}
        if driver not in nodes:
            raise IcmilError(f"net {net.name}: driver {driver} is not a node of its parasitics")
        # depth-first from the driver over the resistors; every node reached once (a tree)
        self.parent, self.r_up, order = {driver: None}, {driver: 0.0}, []
        via = {driver: None}
        stack = [driver]
        while stack:
            n = stack.pop()
            order.append(n)
            for m, r, line, idx in adj.get(n, []):
                if idx == via[n]:
                    continue
                if m in self.parent:
                    raise IcmilError(f"net {net.name}: resistor loop through {n} and {m} (line "
                                     f"{line}): a tree is read, not a mesh")
                self.parent[m], self.r_up[m], via[m] = n, r, idx
                stack.append(m)
        unreached = sorted(str(n) for n in nodes if n not in self.parent)
        if unreached:
            raise IcmilError(f"net {net.name}: node(s) {', '.join(unreached[:5])} not reached from "
                             f"the driver {driver} through resistors")
        self.order = order
        self.cap = {n: caps.get(n, 0.0) for n in order}
        down = dict(self.cap)
        y2 = {n: 0.0 for n in order}
        y3 = {n: 0.0 for n in order}
        y1 = dict(self.cap)
        for n in reversed(order):
            p = self.parent[n]
            if p is None:
                continue
            r = self.r_up[n]
            # admittance moments seen through a series resistor, then added in parallel
            a1, a2, a3 = y1[n], y2[n], y3[n]
            y1[p] += a1
            y2[p] += a2 - r * a1 * a1
            y3[p] += a3 - 2.0 * r * a1 * a2 + r * r * a1 ** 3
            down[p] += down[n]
        self.down = down
        self.y = (y1[driver], y2[driver], y3[driver])
        self.elmore_fs = {}          # ohm * fF = 1e-15 s
        for n in order:
            p = self.parent[n]
            self.elmore_fs[n] = 0.0 if p is None else self.elmore_fs[p] + self.r_up[n] * down[n]

    @property
    def total_fF(self):
        return self.down[self.driver]

    def elmore_ps(self, node):
        if node not in self.elmore_fs:
            raise IcmilError(f"net {self.net.name}: {node} is not a node of its parasitics")
        return self.elmore_fs[node] * 1e-3

    def pi(self):
        """(c_near fF, r_pi ohm, c_far fF): the O'Brien/Savarino pi model at the driver."""
        y1, y2, y3 = self.y
        if y2 == 0.0 and y3 == 0.0:
            return y1, 0.0, 0.0
        c_far = y2 * y2 / y3
        return y1 - c_far, -y3 * y3 / (y2 ** 3), c_far


@dataclass
class Spef:
    path: str
    header: dict
    name_map: dict
    ports: dict                 # port name -> direction
    nets: dict                  # net name -> Net
    cap_fF: float               # one *C_UNIT in fF
    res_ohm: float
    time_ps: float
    delimiter: str
    divider: str

    def net(self, name):
        if name not in self.nets:
            raise IcmilError(f"{self.path}: no *D_NET for net {name}")
        return self.nets[name]


def _value(tok, path, line, what):
    if ":" in tok and not tok.startswith("*"):
        raise IcmilError(f"{path} line {line}: {what} {tok!r} is a min:typ:max triplet: not read")
    if not _NUM_RE.fullmatch(tok):
        raise IcmilError(f"{path} line {line}: {what} {tok!r} is not a number")
    return float(tok)


def _unit(toks, table, path, line):
    if len(toks) != 3 or toks[2].upper() not in table:
        raise IcmilError(f"{path} line {line}: {' '.join(toks)!r}: unit not read "
                         f"(one of {', '.join(table)})")
    v = _value(toks[1], path, line, "unit multiplier")
    if v <= 0:
        raise IcmilError(f"{path} line {line}: unit multiplier {v} is not positive")
    return v * table[toks[2].upper()]


def parse_text(text, path="<spef>"):
    """The Spef of a SPEF text (module text); IcmilError on anything not read."""
    header, name_map, ports, nets = {}, {}, {}, {}
    section = "header"
    net = None
    insts = set()
    raw_caps, raw_res = [], []          # (net, tokens, line): nodes resolved once insts are known

    def lookup(tok, line):
        if tok.startswith("*"):
            if not re.fullmatch(r"\*\d+", tok):
                raise IcmilError(f"{path} line {line}: name {tok!r} is not a name-map index")
            if tok not in name_map:
                raise IcmilError(f"{path} line {line}: name-map index {tok} is not defined")
            return name_map[tok]
        return unescape(tok)

    def node(tok, line):
        delim = header["*DELIMITER"]
        if delim in tok:
            pre, suf = tok.rsplit(delim, 1)
            name = lookup(pre, line)
            if not suf:
                raise IcmilError(f"{path} line {line}: node {tok!r} does not read")
            if name in insts:
                return Node("pin", name, unescape(suf))
            if re.fullmatch(r"\d+", suf):
                return Node("int", name, suf)
            raise IcmilError(f"{path} line {line}: node {tok!r}: {name} is no instance of a "
                             f"*CONN and {suf!r} no internal node number")
        return Node("port", lookup(tok, line))

    for k, raw in enumerate(text.splitlines(), 1):
        s = raw.split("//", 1)[0].strip()
        if not s:
            continue
        toks = s.split()
        key = toks[0]
        if key in NOT_READ:
            raise IcmilError(f"{path} line {k}: {key} is not read by Icmil's SPEF reader")
        if section == "header" and key in HEADER_KEYS:
            if key in header:
                raise IcmilError(f"{path} line {k}: {key} given twice")
            if key in ("*DIVIDER", "*DELIMITER"):
                if len(toks) != 2 or len(toks[1]) != 1:
                    raise IcmilError(f"{path} line {k}: {key} takes one character: {s!r}")
                header[key] = toks[1]
            elif key == "*T_UNIT":
                header[key] = _unit(toks, TIME_TO_PS, path, k)
            elif key == "*C_UNIT":
                header[key] = _unit(toks, CAP_TO_FF, path, k)
            elif key == "*R_UNIT":
                header[key] = _unit(toks, RES_TO_OHM, path, k)
            elif key == "*L_UNIT":
                header[key] = _unit(toks, {u: 1.0 for u in IND_UNITS}, path, k)
            elif key == "*DESIGN_FLOW":
                flow = re.findall(r'"([^"]*)"', s)
                if not flow or s.count('"') != 2 * len(flow):
                    raise IcmilError(f"{path} line {k}: *DESIGN_FLOW {s!r} does not read")
                for f_ in flow:
                    ws = f_.split()
                    if ws[:1] == ["PIN_CAP"] and ws[1:] != ["NONE"]:
                        raise IcmilError(f"{path} line {k}: *DESIGN_FLOW {f_!r}: pin capacitance "
                                         f"inside the SPEF is not read (PIN_CAP NONE expected)")
                header[key] = flow
            else:
                header[key] = " ".join(toks[1:]).strip('"')
            continue
        if key.startswith("*") and not re.fullmatch(r"\*\d+", key):
            if section == "header":
                missing = [r for r in REQUIRED if r not in header]
                if missing:
                    raise IcmilError(f"{path} line {k}: header lacks {', '.join(missing)}")
            if key in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"):
                if net is not None:
                    raise IcmilError(f"{path} line {k}: {key} inside *D_NET {net.name} (no *END)")
                if len(toks) != 1:
                    raise IcmilError(f"{path} line {k}: {s!r} does not read")
                section = key
                continue
            if key == "*D_NET":
                if net is not None:
                    raise IcmilError(f"{path} line {k}: *D_NET before the *END of *D_NET "
                                     f"{net.name} (line {net.line})")
                if len(toks) != 3:
                    raise IcmilError(f"{path} line {k}: {s!r}: *D_NET <net> <total> expected")
                name = lookup(toks[1], k)
                if name in nets:
                    raise IcmilError(f"{path} line {k}: *D_NET {name} given twice (line "
                                     f"{nets[name].line})")
                total = _value(toks[2], path, k, "total capacitance") * header["*C_UNIT"]
                net = Net(name, total, k)
                section = "*D_NET"
                continue
            if key in ("*CONN", "*CAP", "*RES"):
                if net is None:
                    raise IcmilError(f"{path} line {k}: {key} outside a *D_NET")
                if len(toks) != 1:
                    raise IcmilError(f"{path} line {k}: {s!r} does not read")
                order = ("*D_NET", "*CONN", "*CAP", "*RES")
                if order.index(key) <= order.index(section):
                    raise IcmilError(f"{path} line {k}: {key} after {section} in *D_NET {net.name}")
                section = key
                continue
            if key == "*END":
                if net is None or len(toks) != 1:
                    raise IcmilError(f"{path} line {k}: *END without a *D_NET")
                if not net.conns:
                    raise IcmilError(f"{path} line {k}: *D_NET {net.name} has no *CONN entry")
                nets[net.name] = net
                net, section = None, "nets"
                continue
            if key in ("*P", "*I") and section == "*CONN":
                if len(toks) < 3 or toks[2] not in DIRECTIONS:
                    raise IcmilError(f"{path} line {k}: {s!r}: {key} <name> <I|O|B> expected")
                if key == "*I":
                    delim = header["*DELIMITER"]
                    if delim not in toks[1]:
                        raise IcmilError(f"{path} line {k}: instance pin {toks[1]!r} has no "
                                         f"delimiter {delim!r}")
                    pre, pin = toks[1].rsplit(delim, 1)
                    inst = lookup(pre, k)
                    if not pin:
                        raise IcmilError(f"{path} line {k}: instance pin {toks[1]!r} names no pin")
                    insts.add(inst)
                    nd = Node("pin", inst, unescape(pin))
                else:
                    nd = Node("port", lookup(toks[1], k))
                    if ports and nd.name not in ports:
                        raise IcmilError(f"{path} line {k}: port {nd.name} is not in *PORTS")
                rest = toks[3:]
                while rest:
                    a = rest[0]
                    n_args = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}.get(a)
                    if n_args is None or len(rest) < 1 + n_args:
                        raise IcmilError(f"{path} line {k}: connection attribute {' '.join(rest)!r} "
                                         f"does not read (*C x y, *L cap, *S r f, *D cell)")
                    if a != "*D":
                        for t in rest[1:1 + n_args]:
                            _value(t, path, k, f"{a} value")
                    rest = rest[1 + n_args:]
                if any(c.node == nd for c in net.conns):
                    raise IcmilError(f"{path} line {k}: {nd} connected twice to net {net.name}")
                net.conns.append(Conn(key[1], nd, toks[2], k))
                continue
            raise IcmilError(f"{path} line {k}: {key} not read here (section {section})")
        # a data line
        if section == "header":
            raise IcmilError(f"{path} line {k}: {s!r} does not read (header)")
        if section == "*NAME_MAP":
            if len(toks) != 2 or not re.fullmatch(r"\*\d+", toks[0]):
                raise IcmilError(f"{path} line {k}: name-map entry {s!r} does not read")
            if toks[0] in name_map:
                raise IcmilError(f"{path} line {k}: name-map index {toks[0]} given twice")
            name_map[toks[0]] = unescape(toks[1])
            continue
        if section == "*PORTS":
            if len(toks) < 2 or toks[1] not in DIRECTIONS:
                raise IcmilError(f"{path} line {k}: port entry {s!r} does not read")
            ports[lookup(toks[0], k)] = toks[1]
            continue
        if section in ("*POWER_NETS", "*GROUND_NETS"):
            continue
        if section in ("*CAP", "*RES"):
            if not re.fullmatch(r"\d+", toks[0]) or len(toks) not in ((3, 4) if section == "*CAP"
                                                                      else (4,)):
                raise IcmilError(f"{path} line {k}: {section[1:]} entry {s!r} does not read")
            v = _value(toks[-1], path, k, "value")
            if v < 0:
                raise IcmilError(f"{path} line {k}: negative value {toks[-1]}")
            (raw_caps if section == "*CAP" else raw_res).append((net, toks, k, v))
            continue
        raise IcmilError(f"{path} line {k}: {s!r} does not read (in {section})")
    if net is not None:
        raise IcmilError(f"{path}: *D_NET {net.name} (line {net.line}) has no *END")
    missing = [r for r in REQUIRED if r not in header]
    if missing:
        raise IcmilError(f"{path}: header lacks {', '.join(missing)}")
    if not nets:
        raise IcmilError(f"{path}: no *D_NET")
    # nodes, now that every instance of every *CONN is known
    for n, toks, k, v in raw_caps:
        if len(toks) == 3:
            nd = node(toks[1], k)
            if not n.owns(nd):
                raise IcmilError(f"{path} line {k}: ground capacitor on {nd}, not a node of net "
                                 f"{n.name}")
            n.ground.append((nd, v * header["*C_UNIT"], k))
        else:
            n.coupling.append((node(toks[1], k), node(toks[2], k), v * header["*C_UNIT"], k))
    for n, toks, k, v in raw_res:
        n1, n2 = node(toks[1], k), node(toks[2], k)
        for nd in (n1, n2):
            if not n.owns(nd):
                raise IcmilError(f"{path} line {k}: resistor on {nd}, not a node of net {n.name}")
        n.res.append((n1, n2, v * header["*R_UNIT"], k))
    for n in nets.values():
        try:
            n.node_caps()       # a coupling capacitor that joins no node of its net fails here
        except IcmilError as e:
            raise IcmilError(f"{path} {e}") from None
    return Spef(path=str(path), header=header, name_map=name_map, ports=ports, nets=nets,
                cap_fF=header["*C_UNIT"], res_ohm=header["*R_UNIT"], time_ps=header["*T_UNIT"],
                delimiter=header["*DELIMITER"], divider=header["*DIVIDER"])


def read_file(path):
    p = Path(path)
    if not p.is_file():
        raise IcmilError(f"SPEF not found: {p}")
    return parse_text(p.read_text(errors="replace"), str(p))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m icmil.spef FILE", file=sys.stderr)
        return 2
    try:
        s = read_file(argv[0])
    except IcmilError as e:
        print(f"icmil.spef: error: {e}", file=sys.stderr)
        return 1
    print(f"{s.path}: {len(s.nets)} nets; units 1 C = {s.cap_fF:g} fF, 1 R = {s.res_ohm:g} ohm, "
          f"1 T = {s.time_ps:g} ps")
    for n in s.nets.values():
        print(f"  {n.name:20} wire {n.wire_fF():9.4f} fF (ground {sum(c for _, c, _ in n.ground):.4f}, "
              f"coupling {sum(c for *_, c, _ in n.coupling):.4f}), {len(n.res)} resistors "
              f"{sum(r for *_, r, _ in n.res):.1f} ohm, {len(n.conns)} connections")
    return 0


if __name__ == "__main__":
    sys.exit(main())
